* small extracted core whose halves differ: OUTN carries twice the wiring of OUTP,
* and OUTP alone couples to VBN
.subckt core VDD VSS OUTP OUTN VBN
Cw0 OUTP VSS 4e-15
Cw1 OUTN VSS 1e-14
Cw2 OUTP VBN 3e-15
Cw3 OUTN VDD 1e-15
.ends core

* small extracted core with known wiring capacitance
.subckt core VDD VSS OUTP OUTN VBN
X0 OUTP VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0p as=0p pd=0u ps=0u
X1 OUTN VBN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0p as=0p pd=0u ps=0u
X2 OUTP VSS cap_cmim l=4.4u w=4.4u
Cw0 OUTP VSS 3e-15
Cw1 outn VSS 3.0f
Cw2 OUTP VBN 5e-16
Cw3 VBN OUTN 5e-16
Cw4 OUTP OUTN 2.5e-16
Cw5 OUTP VSS 1e-15
Cw6 VDD VBN
+ 1.2e-15
.ends core

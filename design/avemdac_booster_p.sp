* avemdac_booster_p: booster of the PMOS cascodes, NMOS input

.subckt avemdac_booster_p VDD VSS INP INN OUTP OUTN VBP VBPC VBN VBNC CMOUT CMGATE

* Current sources and cascodes are built from the bias replica fingers (2.5 uA each),
* so their currents ratio exactly to the OTA and their drains sit at its levels.

* tail and input pair
XMtail TAILSINK VBN VSS VSS sg13_lv_nmos w=6u l=1u ng=4 $ 10 uA, four replica fingers
XMtailcas TAIL VBNC TAILSINK VSS sg13_lv_nmos w=6u l=1u ng=4 $ holds the tail drain at the replica level, else it carries 25% more; L from the device sweep
XMinp FOLDP INP TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=2 $ 0.3 uA per square for gm/Id above 20; inputs sit 0.2 V below VDD
XMinn FOLDN INN TAIL VSS sg13_lv_nmos w=8u l=0.5u ng=2 $ as XMinp

* PMOS sources and cascodes
XMsrcp FOLDP VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=4 $ 10 uA, four replica fingers
XMsrcn FOLDN VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=4 $ as XMsrcp
XMpcasp OUTP VBPC FOLDP VDD sg13_lv_pmos w=4u l=0.5u ng=2 $ 5 uA, two replica fingers; L from the device sweep
XMpcasn OUTN VBPC FOLDN VDD sg13_lv_pmos w=4u l=0.5u ng=2 $ as XMpcasp

* NMOS cascodes and sinks, half of each sink on the common-mode loop
XMncasp OUTP VBNC BOTP VSS sg13_lv_nmos w=3u l=1u ng=2 $ 5 uA, two replica fingers; L from the device sweep
XMncasn OUTN VBNC BOTN VSS sg13_lv_nmos w=3u l=1u ng=2 $ as XMncasp
XMsinkp BOTP VBN VSS VSS sg13_lv_nmos w=1.5u l=1u $ 2.5 uA, one replica finger
XMsinkn BOTN VBN VSS VSS sg13_lv_nmos w=1.5u l=1u $ as XMsinkp
XMcmp BOTP CMGATE VSS VSS sg13_lv_nmos w=1.5u l=1u $ as XMsinkp, its nominal gate is VBN
XMcmn BOTN CMGATE VSS VSS sg13_lv_nmos w=1.5u l=1u $ as XMsinkp

* output common mode against VBPC
* The pairs are PMOS because VBPC is too low for an NMOS pair at slow_cold. Both
* halves of each pair see a diode, so that their drains sit at the same voltage.
XMcmtaila CMTAILA VBP VDD VDD sg13_lv_pmos w=5u l=1u $ 2.5 uA, one replica finger
XMcmtailb CMTAILB VBP VDD VDD sg13_lv_pmos w=5u l=1u $ as XMcmtaila
XMcmoutp CMDUMMY OUTP CMTAILA CMTAILA sg13_lv_pmos w=4u l=1u $ weak inversion, long for a low VSG
XMcmrefa CMOUT VBPC CMTAILA CMTAILA sg13_lv_pmos w=4u l=1u $ as XMcmoutp
XMcmoutn CMDUMMY OUTN CMTAILB CMTAILB sg13_lv_pmos w=4u l=1u $ as XMcmoutp
XMcmrefb CMOUT VBPC CMTAILB CMTAILB sg13_lv_pmos w=4u l=1u $ as XMcmoutp
XMcmdiode CMOUT CMOUT VSS VSS sg13_lv_nmos w=1.5u l=1u $ one replica finger, so 2.5 uA gives VBN
XMcmdummy CMDUMMY CMDUMMY VSS VSS sg13_lv_nmos w=1.5u l=1u $ as XMcmdiode

* compensation
* The booster folding node sits near 400 MHz, so each output carries a little extra
* load to hold the loop's phase margin above 60 degrees at every corner.
XCcompp OUTP VSS cap_cmim w=4.4u l=4.4u mm_ok=1 $ 30 fF
XCcompn OUTN VSS cap_cmim w=4.4u l=4.4u mm_ok=1 $ 30 fF

.ends avemdac_booster_p

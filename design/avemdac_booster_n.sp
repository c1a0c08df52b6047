* avemdac_booster_n: booster of the NMOS cascodes, PMOS input

.subckt avemdac_booster_n VDD VSS INP INN OUTP OUTN VBP VBPC VBN VBNC CMOUT CMGATE

* Current sources and cascodes are built from the bias replica fingers (2.5 uA each),
* so their currents ratio exactly to the OTA and their drains sit at its levels.

* tail and input pair
XMtail TAILSRC VBP VDD VDD sg13_lv_pmos w=40u l=1u ng=8 $ 20 uA, eight replica fingers
XMtailcas TAIL VBPC TAILSRC VDD sg13_lv_pmos w=16u l=0.5u ng=8 $ holds the tail drain at the replica level; L from the device sweep
XMinp FOLDP INP TAIL TAIL sg13_lv_pmos w=12u l=0.3u ng=2 $ 10 uA near gm/Id 18; short to keep the booster folding node light
XMinn FOLDN INN TAIL TAIL sg13_lv_pmos w=12u l=0.3u ng=2 $ as XMinp

* NMOS sinks and cascodes
XMsinkp FOLDP VBN VSS VSS sg13_lv_nmos w=9u l=1u ng=6 $ 15 uA, six replica fingers
XMsinkn FOLDN VBN VSS VSS sg13_lv_nmos w=9u l=1u ng=6 $ as XMsinkp
XMncasp OUTP VBNC FOLDP VSS sg13_lv_nmos w=3u l=1u ng=2 $ 5 uA, two replica fingers, for 100 uS against the folding-node load; L from the device sweep
XMncasn OUTN VBNC FOLDN VSS sg13_lv_nmos w=3u l=1u ng=2 $ as XMncasp

* PMOS sources, half of each on the common-mode loop
XMsrcp TOPP VBP VDD VDD sg13_lv_pmos w=5u l=1u $ 2.5 uA, one replica finger
XMsrcn TOPN VBP VDD VDD sg13_lv_pmos w=5u l=1u $ as XMsrcp
XMcmp TOPP CMGATE VDD VDD sg13_lv_pmos w=5u l=1u $ as XMsrcp, its nominal gate is VBP
XMcmn TOPN CMGATE VDD VDD sg13_lv_pmos w=5u l=1u $ as XMsrcp
XMpcasp OUTP VBPC TOPP VDD sg13_lv_pmos w=4u l=0.5u ng=2 $ 5 uA, two replica fingers; L from the device sweep
XMpcasn OUTN VBPC TOPN VDD sg13_lv_pmos w=4u l=0.5u ng=2 $ as XMpcasp

* output common mode against VBNC
* The pairs are NMOS because VBNC is too high for a PMOS pair at slow_cold. Both
* halves of each pair see a diode, so that their drains sit at the same voltage.
XMcmtaila CMTAILA VBN VSS VSS sg13_lv_nmos w=1.5u l=1u $ 2.5 uA, one replica finger
XMcmtailb CMTAILB VBN VSS VSS sg13_lv_nmos w=1.5u l=1u $ as XMcmtaila
XMcmoutp CMDUMMY OUTP CMTAILA VSS sg13_lv_nmos w=2u l=1u $ weak inversion, long for a low VGS
XMcmrefa CMOUT VBNC CMTAILA VSS sg13_lv_nmos w=2u l=1u $ as XMcmoutp
XMcmoutn CMDUMMY OUTN CMTAILB VSS sg13_lv_nmos w=2u l=1u $ as XMcmoutp
XMcmrefb CMOUT VBNC CMTAILB VSS sg13_lv_nmos w=2u l=1u $ as XMcmoutp
XMcmdiode CMOUT CMOUT VDD VDD sg13_lv_pmos w=5u l=1u $ one replica finger, so 2.5 uA gives VBP
XMcmdummy CMDUMMY CMDUMMY VDD VDD sg13_lv_pmos w=5u l=1u $ as XMcmdiode

* compensation
* The booster folding node sits near 400 MHz, so each output carries a little extra
* load to hold the loop's phase margin above 60 degrees at every corner.
XCcompp OUTP VSS cap_cmim w=4.4u l=4.4u mm_ok=1 $ 30 fF
XCcompn OUTN VSS cap_cmim w=4.4u l=4.4u mm_ok=1 $ 30 fF

.ends avemdac_booster_n

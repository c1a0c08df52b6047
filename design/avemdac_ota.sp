* avemdac_ota: PMOS-input folded cascode with boosted cascodes

.subckt avemdac_ota VDD VSS XP XN OUTP OUTN VBP VBN CMGATE NGATEP NGATEN PGATEP PGATEN
+ FOLDP FOLDN TOPP TOPN

* tail and input pair
XMtail TAIL VBP VDD VDD sg13_lv_pmos w=320u l=1u ng=64 $ 160 uA, 64 fingers of the bias replica, 0.5 uA per square
XMinp FOLDP XP TAIL TAIL sg13_lv_pmos w=24u l=0.3u ng=4 $ 80 uA at 1 uA per square gives 0.99 mS at slow_cold; short to keep Cp,X low
XMinn FOLDN XN TAIL TAIL sg13_lv_pmos w=24u l=0.3u ng=4 $ as XMinp

* PMOS current sources and cascodes
XMsrcp TOPP VBP VDD VDD sg13_lv_pmos w=160u l=1u ng=32 $ 80 uA, 32 replica fingers; 0.5 uA per square keeps it saturated at fast_hot
XMsrcn TOPN VBP VDD VDD sg13_lv_pmos w=160u l=1u ng=32 $ as XMsrcp
XMpcasp OUTP PGATEP TOPP VDD sg13_lv_pmos w=64u l=0.5u ng=32 $ 0.6 uA per square leaves 0.19 V at 0.75 V out, slow_cold; L from the device sweep
XMpcasn OUTN PGATEN TOPN VDD sg13_lv_pmos w=64u l=0.5u ng=32 $ as XMpcasp

* NMOS cascodes
XMncasp OUTP NGATEP FOLDP VSS sg13_lv_nmos w=48u l=1u ng=32 $ 80 uA in weak inversion; L 1 um from the device sweep for gm/gds near 24, VGS 0.45 V at slow_cold
XMncasn OUTN NGATEN FOLDN VSS sg13_lv_nmos w=48u l=1u ng=32 $ as XMncasp

* NMOS sinks, half on the bias and half on the common-mode loop
XMsinkp FOLDP VBN VSS VSS sg13_lv_nmos w=48u l=1u ng=32 $ 80 uA, 32 replica fingers; long for output resistance
XMsinkn FOLDN VBN VSS VSS sg13_lv_nmos w=48u l=1u ng=32 $ as XMsinkp
XMcmp FOLDP CMGATE VSS VSS sg13_lv_nmos w=48u l=1u ng=32 $ same density as XMsinkp, so its nominal gate is VBN
XMcmn FOLDN CMGATE VSS VSS sg13_lv_nmos w=48u l=1u ng=32 $ as XMcmp

.ends avemdac_ota

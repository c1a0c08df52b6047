* avemdac_cmfb: switched-capacitor common-mode feedback of the OTA

.subckt avemdac_cmfb VDD VSS OUTP OUTN VCM VBN VBNC CMOUT P1D P2D

* sense capacitors
XCsensep OUTP CMOUT cap_cmim w=8.1u l=8.1u mm_ok=1 $ 100 fF
XCsensen OUTN CMOUT cap_cmim w=8.1u l=8.1u mm_ok=1 $ 100 fF

* refresh capacitors
* They are charged to VCM - VBN in P2 and shared with the sense capacitors in P1, the
* reverse of the usual order, so that they load the outputs only while the outputs are
* shorted and never during the amplify phase.
XCrefp RTOPP RBOTP cap_cmim w=5.72u l=5.72u mm_ok=1 $ 50 fF
XCrefn RTOPN RBOTN cap_cmim w=5.72u l=5.72u mm_ok=1 $ 50 fF

* refresh in P2
* Every switch is a lone NMOS at L 0.5 um from the device sweep, because each one only
* ever closes onto a node near 0.55 V or below (VCM, the shorted outputs, VBN, CMOUT).
XMrefvcmp RTOPP P2D VCM VSS sg13_lv_nmos w=1u l=0.5u $ 50 fF in well under 1 ns
XMrefvcmn RTOPN P2D VCM VSS sg13_lv_nmos w=1u l=0.5u $ as XMrefvcmp
XMrefvbnp RBOTP P2D VBN VSS sg13_lv_nmos w=1u l=0.5u $ as XMrefvcmp
XMrefvbnn RBOTN P2D VBN VSS sg13_lv_nmos w=1u l=0.5u $ as XMrefvcmp

* share in P1
XMshoutp RTOPP P1D OUTP VSS sg13_lv_nmos w=1u l=0.5u $ as XMrefvcmp
XMshoutn RTOPN P1D OUTN VSS sg13_lv_nmos w=1u l=0.5u $ as XMrefvcmp
XMshcmp RBOTP P1D CMOUT VSS sg13_lv_nmos w=1u l=0.5u $ as XMrefvcmp
XMshcmn RBOTN P1D CMOUT VSS sg13_lv_nmos w=1u l=0.5u $ as XMrefvcmp

* DC anchor
* A long device barely on (gate at VBNC, about 0.25 V above VBN) ties CMOUT to VBN
* through several Mohm. Without it CMOUT has no DC path, so the operating point that
* starts every transient would leave the sinks at an arbitrary gate voltage.
XManchor CMOUT VBNC VBN VSS sg13_lv_nmos w=0.15u l=10u $ several Mohm, weak beside the 1 Mohm of the refresh capacitors at 10 MHz

* plate parasitics
Cpsensep CMOUT VSS 2f $ wire estimate
Cprefp RBOTP VSS 1f $ wire estimate
Cprefn RBOTN VSS 1f $ wire estimate
Cpref1p RTOPP VSS 1f $ wire estimate
Cpref1n RTOPN VSS 1f $ wire estimate

.ends avemdac_cmfb

* avemdac_cmfb: switched-capacitor common-mode feedback of the OTA

.subckt avemdac_cmfb VDD VSS OUTP OUTN VCM VBN CMOUT P1D P2D P2DB

* sense capacitors
XCsensep OUTP CMOUT cap_cmim w=8.1u l=8.1u mm_ok=1 $ 100 fF
XCsensen OUTN CMOUT cap_cmim w=8.1u l=8.1u mm_ok=1 $ 100 fF

* refresh capacitors
XCrefp RTOPP RBOTP cap_cmim w=5.72u l=5.72u mm_ok=1 $ 50 fF
XCrefn RTOPN RBOTN cap_cmim w=5.72u l=5.72u mm_ok=1 $ 50 fF

* output reset in P1
* The outputs are tied to VCM while they are shorted. Without this the output common
* mode has no DC path at the start of a transient, and at slow_cold the operating
* point did not converge.
XMresetp OUTP P1D VCM VSS sg13_lv_nmos w=2u l=0.5u $ holds VCM against a few uA of OTA imbalance; L from the device sweep
XMresetn OUTN P1D VCM VSS sg13_lv_nmos w=2u l=0.5u $ as XMresetp

* refresh to VCM - VBN in P1
* The switches on the bottom plates (RBOT) are weak on purpose. These plates carry the
* charge that reaches CMOUT, and with 1 um switches the edges at the end of each phase
* moved that charge and held the output common mode 20 to 46 mV below VCM. A few ns on
* 50 fF is slow against the edges and still settles well within a phase.
XMrefvcmp RTOPP P1D VCM VSS sg13_lv_nmos w=1u l=0.5u $ 50 fF in well under 1 ns at 0.55 V; L from the device sweep
XMrefvcmn RTOPN P1D VCM VSS sg13_lv_nmos w=1u l=0.5u $ as XMrefvcmp
XMrefvbnp RBOTP P1D VBN VSS sg13_lv_nmos w=0.15u l=1.6u $ longer than XMshcmp, so its injection cancels that of XMshcmp and of the P2D wiring over RBOT
XMrefvbnn RBOTN P1D VBN VSS sg13_lv_nmos w=0.15u l=1.6u $ as XMrefvbnp

* share with the sense capacitors in P2
XMshoutnp RTOPP P2D OUTP VSS sg13_lv_nmos w=1u l=0.5u $ transmission gate, the output swings 0.35 to 0.75 V; L from the device sweep
XMshoutpp RTOPP P2DB OUTP VDD sg13_lv_pmos w=5u l=0.5u $ five times the NMOS for the upper half of the swing
XMshoutnn RTOPN P2D OUTN VSS sg13_lv_nmos w=1u l=0.5u $ as XMshoutnp
XMshoutpn RTOPN P2DB OUTN VDD sg13_lv_pmos w=5u l=0.5u $ as XMshoutpp
XMshcmp RBOTP P2D CMOUT VSS sg13_lv_nmos w=0.15u l=1u $ CMOUT sits near VBN, so a lone NMOS; weak, see XMrefvbnp
XMshcmn RBOTN P2D CMOUT VSS sg13_lv_nmos w=0.15u l=1u $ as XMshcmp

* DC anchor
* Four devices in triode, gates on VDD, tie CMOUT to VBN through a few Mohm.
* Without a real DC path on CMOUT the stage's operating point did not converge at
* slow_cold. A stronger anchor pulls CMOUT back to VBN in every P1 and multiplies the
* output common-mode error of a mismatched bias, and 2.5 um devices let it spread over
* 12 mV across eight seeds. At 10 um the gates leak into the channel with 1 V across the
* oxide, which holds the common mode about 6 mV low at fast_hot.
XManchor1 CMOUT VDD ANCHOR1 VSS sg13_lv_nmos w=0.15u l=10u $ long for a weak anchor, see above
XManchor2 ANCHOR1 VDD ANCHOR2 VSS sg13_lv_nmos w=0.15u l=10u $ as XManchor1
XManchor3 ANCHOR2 VDD ANCHOR3 VSS sg13_lv_nmos w=0.15u l=10u $ as XManchor1
XManchor4 ANCHOR3 VDD VBN VSS sg13_lv_nmos w=0.15u l=10u $ as XManchor1

.ends avemdac_cmfb

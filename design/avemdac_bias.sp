* avemdac_bias: wide-swing cascode bias and summing-node level

.subckt avemdac_bias VDD VSS IBIAS VBP VBPC VBN VBNC VCMX CMC GNP GNN GPP GPN PD PDB

* Every replica is made of fingers of the OTA device that it sets (2.5 uA a finger), so
* each gate voltage tracks that device across corners. The PMOS cascode sources sit
* the drop across XRptop below VDD.

* bench current
* Each copy is a self-cascode (a long device over the replica), so that its current
* does not follow its drain, which sits anywhere from 0.3 to 0.7 V.
XMin IBIAS IBIAS INSTACK VSS sg13_lv_nmos w=1.5u l=4u $ upper half of the self-cascode, long for output resistance
XMinlow INSTACK IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=4 $ sink replica, 10 uA
XMmirc VBPC IBIAS MCSTACK VSS sg13_lv_nmos w=1.5u l=4u $ as XMin
XMmirclow MCSTACK IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=4 $ as XMinlow
XMmirp VBP IBIAS MPSTACK VSS sg13_lv_nmos w=1.5u l=4u $ as XMin
XMmirplow MPSTACK IBIAS VSS VSS sg13_lv_nmos w=6u l=1u ng=4 $ as XMinlow

* PMOS cascode gate
XRptop VDD PTOP VSS rppd w=0.5u l=39u $ 20 kohm, 0.2 V of drain room for the PMOS sources
XMpcdiode VBPC VBPC PTOP VDD sg13_lv_pmos w=8u l=0.5u ng=4 $ PMOS cascode replica, 10 uA; L from the device sweep

* PMOS source gate, self-biased through its cascode
XMpsrc PSTACK VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=4 $ PMOS source replica, 10 uA
XMpcas VBP VBPC PSTACK VDD sg13_lv_pmos w=8u l=0.5u ng=4 $ PMOS cascode replica; L from the device sweep

* currents for the NMOS side
XMpsrcc NCFEED VBP VDD VDD sg13_lv_pmos w=20u l=1u ng=4 $ PMOS source replica, 10 uA
XMpcasc VBNC VBPC NCFEED VDD sg13_lv_pmos w=8u l=0.5u ng=4 $ PMOS cascode replica; L from the device sweep
XMpsrcn NSFEED VBP VDD VDD sg13_lv_pmos w=80u l=1u ng=16 $ PMOS source replica, 40 uA, see XMnsink
XMpcasn VBN VBPC NSFEED VDD sg13_lv_pmos w=32u l=0.5u ng=16 $ PMOS cascode replica, 40 uA; L from the device sweep

* NMOS cascode gate
* A narrow diode at the cascode's length puts VBNC one cascode VGS above a folding
* node that follows the sink's vdsat, 19 to 34 mV above it over the corners. A
* resistor drop of 0.21 V held the sinks with 12 to 100 mV to spare and cost the
* cascode its saturation at a 0.35 V output at 105 C.
XMncdiode VBNC VBNC VSS VSS sg13_lv_nmos w=0.8u l=1u $ 7.5 times the cascode's current density; W from a sweep of 0.6 to 1.5 um

* NMOS sink gate, self-biased through its cascode
* The CMFB refreshes its control node to VBN, so a mismatch between this replica and
* the OTA's sinks moves the output common mode in P2 several times over. Sixteen
* fingers instead of four took the spread over eight seeds at tt from -6.2 to +10.1 mV
* down to -4.2 to +8.6 mV, for 36 uW.
XMncas VBN VBNC NSTACK VSS sg13_lv_nmos w=24u l=1u ng=16 $ NMOS cascode replica, 40 uA; L from the device sweep
XMnsink NSTACK VBN VSS VSS sg13_lv_nmos w=24u l=1u ng=16 $ NMOS sink replica, 40 uA

* summing-node level, a quarter of VDD
* 20 uA through the divider gives 11 kohm, which the 2 pF recharges from in well
* under one conversion.
XRcmx1 VDD CMX1 VSS rhigh w=0.5u l=4.5u $ 15 kohm units, one material so the ratio holds at every corner
XRcmx2 CMX1 CMX2 VSS rhigh w=0.5u l=4.5u $ as XRcmx1
XRcmx3 CMX2 VCMX VSS rhigh w=0.5u l=4.5u $ as XRcmx1
XRcmx4 VCMX CMXCUT VSS rhigh w=0.5u l=4.5u $ as XRcmx1
XMcmxcut CMXCUT PDB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ opens the divider in power-down; 80 ohm, which lifts VCMX by 1.2 mV
XCcmx1 VCMX VSS cap_cmim w=18.2u l=18.2u mm_ok=1 $ 0.5 pF, four make the 2 pF
XCcmx2 VCMX VSS cap_cmim w=18.2u l=18.2u mm_ok=1 $ as XCcmx1
XCcmx3 VCMX VSS cap_cmim w=18.2u l=18.2u mm_ok=1 $ as XCcmx1
XCcmx4 VCMX VSS cap_cmim w=18.2u l=18.2u mm_ok=1 $ as XCcmx1

* power-down
* The chip stops IBIAS while PD is high. The shunt keeps a source that is still on
* in compliance and pulls the mirror gates to VSS, and every other bias gate goes to
* the rail that turns its devices off.
XMibshunt IBIAS PD VSS VSS sg13_lv_nmos w=1u l=0.5u $ 10 uA at 14 to 22 mV over the corners
XMvbpoff VBP PDB VDD VDD sg13_lv_pmos w=1u l=0.5u $ static and small, off while running
XMvbpcoff VBPC PDB VDD VDD sg13_lv_pmos w=1u l=0.5u $ as XMvbpoff
XMvbnoff VBN PD VSS VSS sg13_lv_nmos w=1u l=0.5u $ as XMvbpoff
XMvbncoff VBNC PD VSS VSS sg13_lv_nmos w=1u l=0.5u $ as XMvbpoff

* The OTA's common-mode sinks take CMC from the CMFB, which is refreshed only in P2
* and otherwise held through Mohm, so it is pulled down too. Left alone it decays
* over microseconds and holds the sinks partly on.
XMcmcoff CMC PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ small, because CMC is the CMFB's sense node

* The boosters' outputs, the OTA's cascode gates, keep their charge for microseconds
* once the boosters stop. The cascodes then stay on, and at fast_hot the OTA's off
* sinks leaked 1.4 uA more from VCM through the held outputs than with the cascodes
* off and stacked on them.
XMgnpoff GNP PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ small, on a booster output
XMgnnoff GNN PD VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ as XMgnpoff
XMgppoff GPP PDB VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ as XMgnpoff
XMgpnoff GPN PDB VDD VDD sg13_lv_pmos w=0.3u l=0.5u $ as XMgnpoff

.ends avemdac_bias

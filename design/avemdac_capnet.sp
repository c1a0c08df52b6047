* avemdac_capnet: Cs, Cf and trim array per side with their switches

.subckt avemdac_capnet VDD VSS INP INN XP XN OUTP OUTN VREFP VREFN VCM VCMX
+ P1D P1DB P1ED P2D P2DB SP SPB SZ SZB SN SNB
+ TS0 TS1 TS2 TS3 TS4 TS5 TSB0 TSB1 TSB2 TSB3 TSB4 TSB5
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TZ0 TZ1 TZ2 TZ3 TZ4 TZ5 TZB0 TZB1 TZB2 TZB3 TZB4 TZB5

* Capacitor arithmetic (cap_cmim is 1.5 fF/um2 plus 0.04 fF/um of edge)
*   Cs    4 units of 9.075 x 9.075 um = 4 x (123.53 + 1.45) = 499.94 fF
*   Cf    3 such units and one of 9.075 x 8.22 um = 374.94 + 111.89 + 1.38 = 488.21 fF
*   Cu    1.58 x 1.58 um = 3.745 + 0.253 = 3.997 fF, 63 of them = 251.8 fF
*   Cc    3.98 x 3.98 um = 23.76 + 0.64 = 24.40 fF
*   Cs and Cf are drawn as equal units in a common-centroid array, and the short Cf unit
*   carries the length adjustment. Code 32 adds 32 d of feedback.
*   d = Cc Cu / (Cc + 63 Cu + Cp,T). The drawn network gives T 36 fF of wiring, 19 fF
*   of it to the trim bottom plates (0.3 fF a unit) and 17 fF mostly to VSS, so
*   d = 24.40 * 3.997 / (24.40 + 251.8 + 36) = 0.312 fF.
*   The gain 1 + Cs / (Cf + code d) falls by less each code as the code rises, so code 63
*   is the tighter end. Cc stays one device, since six trim units would give 23.98 fF.
*   With Cc 3.9 um and Cf's short unit 8.295 um long, the extracted stage read +1.07% and
*   -0.99% from code 32 at every corner, and code 32 sat 0.05 to 0.08% below two, which
*   left code 0 at +0.99% and code 63 at -0.99% against two. Cc was widened for 3.6%
*   more step and Cf shortened by 1.0 fF, 0.6 fF to bring code 32 to two and 0.4 fF for
*   the 32 larger steps.

* P side capacitors
XCsp_0 XP bsp cap_cmim w=9.075u l=9.075u mm_ok=1 $ one of four equal units of the common-centroid array
XCsp_1 XP bsp cap_cmim w=9.075u l=9.075u mm_ok=1 $ as XCsp_0
XCsp_2 XP bsp cap_cmim w=9.075u l=9.075u mm_ok=1 $ as XCsp_0
XCsp_3 XP bsp cap_cmim w=9.075u l=9.075u mm_ok=1 $ as XCsp_0
XCfp_0 XP bfp cap_cmim w=9.075u l=9.075u mm_ok=1 $ as XCsp_0
XCfp_1 XP bfp cap_cmim w=9.075u l=9.075u mm_ok=1 $ as XCsp_0
XCfp_2 XP bfp cap_cmim w=9.075u l=9.075u mm_ok=1 $ as XCsp_0
XCfp_3 XP bfp cap_cmim w=9.075u l=8.22u mm_ok=1 $ the length adjustment unit, at the array's centre
XCcp XP tp cap_cmim w=3.98u l=3.98u mm_ok=1 $ sets d = 0.312 fF, both ends of the code beyond 1.0% from a gain of two

* P side input switches
* At slow_cold both devices are within about 0.1 V of threshold from 0.55 to 0.65 V,
* so the gate's resistance peaks there. The rise of the tracking time constant at
* that peak is what makes the third harmonic, so the widths are set by the peak.
* 20u/72u hold the time constant of Cs plus Cf within 0.45 to 0.58 ns at slow_cold.
XMninsp INP P1D bsp VSS sg13_lv_nmos w=20u l=0.5u $ L from the device sweep, one 20 um finger (narrow fingers raise Vth), W set by the mid-scale peak
XMpinsp INP P1DB bsp VDD sg13_lv_pmos w=72u l=0.3u ng=16 $ L from the device sweep (Vth within 16 mV of 0.5 um), W for the upper half of the range
XMninfp INP P1D bfp VSS sg13_lv_nmos w=20u l=0.5u $ as XMninsp
XMpinfp INP P1DB bfp VDD sg13_lv_pmos w=72u l=0.3u ng=16 $ as XMpinsp

* P side flip and DAC switches
* L 0.5 um from the device sweep: at slow_cold NMOS Vth 0.30 V and PMOS 0.45 V keep
* the gate on over 0.35 to 0.75 V. The PMOS is five times wider because it carries the
* upper half of the range at a third of the mobility.
XMnflipp bfp P2D OUTP VSS sg13_lv_nmos w=10u l=0.5u ng=4
XMpflipp bfp P2DB OUTP VDD sg13_lv_pmos w=54u l=0.5u ng=12
XMndacpp bsp SP VREFP VSS sg13_lv_nmos w=10u l=0.5u ng=4
XMpdacpp bsp SPB VREFP VDD sg13_lv_pmos w=54u l=0.5u ng=12
XMndacnp bsp SN VREFN VSS sg13_lv_nmos w=10u l=0.5u ng=4
XMpdacnp bsp SNB VREFN VDD sg13_lv_pmos w=54u l=0.5u ng=12
XMndaczp bsp SZ VCM VSS sg13_lv_nmos w=10u l=0.5u ng=4
XMpdaczp bsp SZB VCM VDD sg13_lv_pmos w=54u l=0.5u ng=12

* summing-node switch at VCMX
* L 0.13 um: at 0.3 V the gate has 0.84 V against a 0.47 V threshold at slow_cold
XMsump XP P1ED VCMX VSS sg13_lv_nmos w=8u l=0.13u ng=4

* trim node reset
* Reset on P1E rather than P1, so that T opens together with the summing node and the
* trim units keep bottom-plate sampling. L 0.13 um as for the summing-node switch.
XMtresp tp P1ED VCMX VSS sg13_lv_nmos w=2u l=0.13u $ 1 kohm on the 0.28 pF of T at slow_cold, so the trim units track within 1 ns

* trim groups: TG widths follow the group capacitance to keep the input time constant
* group 0, 1 unit
XMntsp0 INP TS0 tbp0 VSS sg13_lv_nmos w=0.15u l=0.5u
XMptsp0 INP TSB0 tbp0 VDD sg13_lv_pmos w=0.5u l=0.5u
XMntap0 tbp0 TA0 OUTP VSS sg13_lv_nmos w=0.15u l=0.5u
XMptap0 tbp0 TAB0 OUTP VDD sg13_lv_pmos w=0.5u l=0.5u
XMntzp0 tbp0 TZ0 VCM VSS sg13_lv_nmos w=0.15u l=0.5u
XMptzp0 tbp0 TZB0 VCM VDD sg13_lv_pmos w=0.5u l=0.5u
XCup0_0 tp tbp0 cap_cmim w=1.58u l=1.58u mm_ok=1
* group 1, 2 units
XMntsp1 INP TS1 tbp1 VSS sg13_lv_nmos w=0.16u l=0.5u
XMptsp1 INP TSB1 tbp1 VDD sg13_lv_pmos w=0.86u l=0.5u
XMntap1 tbp1 TA1 OUTP VSS sg13_lv_nmos w=0.16u l=0.5u
XMptap1 tbp1 TAB1 OUTP VDD sg13_lv_pmos w=0.86u l=0.5u
XMntzp1 tbp1 TZ1 VCM VSS sg13_lv_nmos w=0.16u l=0.5u
XMptzp1 tbp1 TZB1 VCM VDD sg13_lv_pmos w=0.86u l=0.5u
XCup1_0 tp tbp1 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup1_1 tp tbp1 cap_cmim w=1.58u l=1.58u mm_ok=1
* group 2, 4 units
XMntsp2 INP TS2 tbp2 VSS sg13_lv_nmos w=0.32u l=0.5u
XMptsp2 INP TSB2 tbp2 VDD sg13_lv_pmos w=1.72u l=0.5u
XMntap2 tbp2 TA2 OUTP VSS sg13_lv_nmos w=0.32u l=0.5u
XMptap2 tbp2 TAB2 OUTP VDD sg13_lv_pmos w=1.72u l=0.5u
XMntzp2 tbp2 TZ2 VCM VSS sg13_lv_nmos w=0.32u l=0.5u
XMptzp2 tbp2 TZB2 VCM VDD sg13_lv_pmos w=1.72u l=0.5u
XCup2_0 tp tbp2 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup2_1 tp tbp2 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup2_2 tp tbp2 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup2_3 tp tbp2 cap_cmim w=1.58u l=1.58u mm_ok=1
* group 3, 8 units
XMntsp3 INP TS3 tbp3 VSS sg13_lv_nmos w=0.63u l=0.5u
XMptsp3 INP TSB3 tbp3 VDD sg13_lv_pmos w=3.4u l=0.5u
XMntap3 tbp3 TA3 OUTP VSS sg13_lv_nmos w=0.63u l=0.5u
XMptap3 tbp3 TAB3 OUTP VDD sg13_lv_pmos w=3.4u l=0.5u
XMntzp3 tbp3 TZ3 VCM VSS sg13_lv_nmos w=0.63u l=0.5u
XMptzp3 tbp3 TZB3 VCM VDD sg13_lv_pmos w=3.4u l=0.5u
XCup3_0 tp tbp3 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup3_1 tp tbp3 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup3_2 tp tbp3 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup3_3 tp tbp3 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup3_4 tp tbp3 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup3_5 tp tbp3 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup3_6 tp tbp3 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup3_7 tp tbp3 cap_cmim w=1.58u l=1.58u mm_ok=1
* group 4, 16 units
XMntsp4 INP TS4 tbp4 VSS sg13_lv_nmos w=1.25u l=0.5u
XMptsp4 INP TSB4 tbp4 VDD sg13_lv_pmos w=6.75u l=0.5u
XMntap4 tbp4 TA4 OUTP VSS sg13_lv_nmos w=1.25u l=0.5u
XMptap4 tbp4 TAB4 OUTP VDD sg13_lv_pmos w=6.75u l=0.5u
XMntzp4 tbp4 TZ4 VCM VSS sg13_lv_nmos w=1.25u l=0.5u
XMptzp4 tbp4 TZB4 VCM VDD sg13_lv_pmos w=6.75u l=0.5u
XCup4_0 tp tbp4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup4_1 tp tbp4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup4_2 tp tbp4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup4_3 tp tbp4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup4_4 tp tbp4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup4_5 tp tbp4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup4_6 tp tbp4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup4_7 tp tbp4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup4_8 tp tbp4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup4_9 tp tbp4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup4_10 tp tbp4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup4_11 tp tbp4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup4_12 tp tbp4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup4_13 tp tbp4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup4_14 tp tbp4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup4_15 tp tbp4 cap_cmim w=1.58u l=1.58u mm_ok=1
* group 5, 32 units
XMntsp5 INP TS5 tbp5 VSS sg13_lv_nmos w=2.5u l=0.5u
XMptsp5 INP TSB5 tbp5 VDD sg13_lv_pmos w=13.5u l=0.5u
XMntap5 tbp5 TA5 OUTP VSS sg13_lv_nmos w=2.5u l=0.5u
XMptap5 tbp5 TAB5 OUTP VDD sg13_lv_pmos w=13.5u l=0.5u
XMntzp5 tbp5 TZ5 VCM VSS sg13_lv_nmos w=2.5u l=0.5u
XMptzp5 tbp5 TZB5 VCM VDD sg13_lv_pmos w=13.5u l=0.5u
XCup5_0 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_1 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_2 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_3 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_4 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_5 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_6 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_7 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_8 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_9 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_10 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_11 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_12 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_13 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_14 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_15 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_16 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_17 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_18 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_19 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_20 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_21 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_22 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_23 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_24 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_25 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_26 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_27 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_28 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_29 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_30 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCup5_31 tp tbp5 cap_cmim w=1.58u l=1.58u mm_ok=1

* N side capacitors
XCsn_0 XN bsn cap_cmim w=9.075u l=9.075u mm_ok=1 $ as XCsp_0
XCsn_1 XN bsn cap_cmim w=9.075u l=9.075u mm_ok=1 $ as XCsp_0
XCsn_2 XN bsn cap_cmim w=9.075u l=9.075u mm_ok=1 $ as XCsp_0
XCsn_3 XN bsn cap_cmim w=9.075u l=9.075u mm_ok=1 $ as XCsp_0
XCfn_0 XN bfn cap_cmim w=9.075u l=9.075u mm_ok=1 $ as XCsp_0
XCfn_1 XN bfn cap_cmim w=9.075u l=9.075u mm_ok=1 $ as XCsp_0
XCfn_2 XN bfn cap_cmim w=9.075u l=9.075u mm_ok=1 $ as XCsp_0
XCfn_3 XN bfn cap_cmim w=9.075u l=8.22u mm_ok=1 $ as XCfp_3
XCcn XN tn cap_cmim w=3.98u l=3.98u mm_ok=1 $ as XCcp

* N side input switches
* At slow_cold both devices are within about 0.1 V of threshold from 0.55 to 0.65 V,
* so the gate's resistance peaks there. The rise of the tracking time constant at
* that peak is what makes the third harmonic, so the widths are set by the peak.
* 20u/72u hold the time constant of Cs plus Cf within 0.45 to 0.58 ns at slow_cold.
XMninsn INN P1D bsn VSS sg13_lv_nmos w=20u l=0.5u $ L from the device sweep, one 20 um finger (narrow fingers raise Vth), W set by the mid-scale peak
XMpinsn INN P1DB bsn VDD sg13_lv_pmos w=72u l=0.3u ng=16 $ L from the device sweep (Vth within 16 mV of 0.5 um), W for the upper half of the range
XMninfn INN P1D bfn VSS sg13_lv_nmos w=20u l=0.5u $ as XMninsn
XMpinfn INN P1DB bfn VDD sg13_lv_pmos w=72u l=0.3u ng=16 $ as XMpinsn

* N side flip and DAC switches
* L 0.5 um from the device sweep: at slow_cold NMOS Vth 0.30 V and PMOS 0.45 V keep
* the gate on over 0.35 to 0.75 V. The PMOS is five times wider because it carries the
* upper half of the range at a third of the mobility.
XMnflipn bfn P2D OUTN VSS sg13_lv_nmos w=10u l=0.5u ng=4
XMpflipn bfn P2DB OUTN VDD sg13_lv_pmos w=54u l=0.5u ng=12
XMndacpn bsn SP VREFN VSS sg13_lv_nmos w=10u l=0.5u ng=4
XMpdacpn bsn SPB VREFN VDD sg13_lv_pmos w=54u l=0.5u ng=12
XMndacnn bsn SN VREFP VSS sg13_lv_nmos w=10u l=0.5u ng=4
XMpdacnn bsn SNB VREFP VDD sg13_lv_pmos w=54u l=0.5u ng=12
XMndaczn bsn SZ VCM VSS sg13_lv_nmos w=10u l=0.5u ng=4
XMpdaczn bsn SZB VCM VDD sg13_lv_pmos w=54u l=0.5u ng=12

* summing-node switch at VCMX
* L 0.13 um: at 0.3 V the gate has 0.84 V against a 0.47 V threshold at slow_cold
XMsumn XN P1ED VCMX VSS sg13_lv_nmos w=8u l=0.13u ng=4

* trim node reset
* Reset on P1E rather than P1, so that T opens together with the summing node and the
* trim units keep bottom-plate sampling. L 0.13 um as for the summing-node switch.
XMtresn tn P1ED VCMX VSS sg13_lv_nmos w=2u l=0.13u $ 1 kohm on the 0.28 pF of T at slow_cold, so the trim units track within 1 ns

* trim groups: TG widths follow the group capacitance to keep the input time constant
* group 0, 1 unit
XMntsn0 INN TS0 tbn0 VSS sg13_lv_nmos w=0.15u l=0.5u
XMptsn0 INN TSB0 tbn0 VDD sg13_lv_pmos w=0.5u l=0.5u
XMntan0 tbn0 TA0 OUTN VSS sg13_lv_nmos w=0.15u l=0.5u
XMptan0 tbn0 TAB0 OUTN VDD sg13_lv_pmos w=0.5u l=0.5u
XMntzn0 tbn0 TZ0 VCM VSS sg13_lv_nmos w=0.15u l=0.5u
XMptzn0 tbn0 TZB0 VCM VDD sg13_lv_pmos w=0.5u l=0.5u
XCun0_0 tn tbn0 cap_cmim w=1.58u l=1.58u mm_ok=1
* group 1, 2 units
XMntsn1 INN TS1 tbn1 VSS sg13_lv_nmos w=0.16u l=0.5u
XMptsn1 INN TSB1 tbn1 VDD sg13_lv_pmos w=0.86u l=0.5u
XMntan1 tbn1 TA1 OUTN VSS sg13_lv_nmos w=0.16u l=0.5u
XMptan1 tbn1 TAB1 OUTN VDD sg13_lv_pmos w=0.86u l=0.5u
XMntzn1 tbn1 TZ1 VCM VSS sg13_lv_nmos w=0.16u l=0.5u
XMptzn1 tbn1 TZB1 VCM VDD sg13_lv_pmos w=0.86u l=0.5u
XCun1_0 tn tbn1 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun1_1 tn tbn1 cap_cmim w=1.58u l=1.58u mm_ok=1
* group 2, 4 units
XMntsn2 INN TS2 tbn2 VSS sg13_lv_nmos w=0.32u l=0.5u
XMptsn2 INN TSB2 tbn2 VDD sg13_lv_pmos w=1.72u l=0.5u
XMntan2 tbn2 TA2 OUTN VSS sg13_lv_nmos w=0.32u l=0.5u
XMptan2 tbn2 TAB2 OUTN VDD sg13_lv_pmos w=1.72u l=0.5u
XMntzn2 tbn2 TZ2 VCM VSS sg13_lv_nmos w=0.32u l=0.5u
XMptzn2 tbn2 TZB2 VCM VDD sg13_lv_pmos w=1.72u l=0.5u
XCun2_0 tn tbn2 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun2_1 tn tbn2 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun2_2 tn tbn2 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun2_3 tn tbn2 cap_cmim w=1.58u l=1.58u mm_ok=1
* group 3, 8 units
XMntsn3 INN TS3 tbn3 VSS sg13_lv_nmos w=0.63u l=0.5u
XMptsn3 INN TSB3 tbn3 VDD sg13_lv_pmos w=3.4u l=0.5u
XMntan3 tbn3 TA3 OUTN VSS sg13_lv_nmos w=0.63u l=0.5u
XMptan3 tbn3 TAB3 OUTN VDD sg13_lv_pmos w=3.4u l=0.5u
XMntzn3 tbn3 TZ3 VCM VSS sg13_lv_nmos w=0.63u l=0.5u
XMptzn3 tbn3 TZB3 VCM VDD sg13_lv_pmos w=3.4u l=0.5u
XCun3_0 tn tbn3 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun3_1 tn tbn3 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun3_2 tn tbn3 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun3_3 tn tbn3 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun3_4 tn tbn3 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun3_5 tn tbn3 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun3_6 tn tbn3 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun3_7 tn tbn3 cap_cmim w=1.58u l=1.58u mm_ok=1
* group 4, 16 units
XMntsn4 INN TS4 tbn4 VSS sg13_lv_nmos w=1.25u l=0.5u
XMptsn4 INN TSB4 tbn4 VDD sg13_lv_pmos w=6.75u l=0.5u
XMntan4 tbn4 TA4 OUTN VSS sg13_lv_nmos w=1.25u l=0.5u
XMptan4 tbn4 TAB4 OUTN VDD sg13_lv_pmos w=6.75u l=0.5u
XMntzn4 tbn4 TZ4 VCM VSS sg13_lv_nmos w=1.25u l=0.5u
XMptzn4 tbn4 TZB4 VCM VDD sg13_lv_pmos w=6.75u l=0.5u
XCun4_0 tn tbn4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun4_1 tn tbn4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun4_2 tn tbn4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun4_3 tn tbn4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun4_4 tn tbn4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun4_5 tn tbn4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun4_6 tn tbn4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun4_7 tn tbn4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun4_8 tn tbn4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun4_9 tn tbn4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun4_10 tn tbn4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun4_11 tn tbn4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun4_12 tn tbn4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun4_13 tn tbn4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun4_14 tn tbn4 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun4_15 tn tbn4 cap_cmim w=1.58u l=1.58u mm_ok=1
* group 5, 32 units
XMntsn5 INN TS5 tbn5 VSS sg13_lv_nmos w=2.5u l=0.5u
XMptsn5 INN TSB5 tbn5 VDD sg13_lv_pmos w=13.5u l=0.5u
XMntan5 tbn5 TA5 OUTN VSS sg13_lv_nmos w=2.5u l=0.5u
XMptan5 tbn5 TAB5 OUTN VDD sg13_lv_pmos w=13.5u l=0.5u
XMntzn5 tbn5 TZ5 VCM VSS sg13_lv_nmos w=2.5u l=0.5u
XMptzn5 tbn5 TZB5 VCM VDD sg13_lv_pmos w=13.5u l=0.5u
XCun5_0 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_1 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_2 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_3 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_4 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_5 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_6 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_7 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_8 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_9 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_10 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_11 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_12 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_13 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_14 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_15 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_16 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_17 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_18 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_19 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_20 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_21 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_22 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_23 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_24 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_25 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_26 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_27 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_28 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_29 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_30 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1
XCun5_31 tn tbn5 cap_cmim w=1.58u l=1.58u mm_ok=1

* output reset
* L 0.5 um for the same reason as the input switches; it only equalises the outputs in P1
XMnrst OUTP P1D OUTN VSS sg13_lv_nmos w=4u l=0.5u ng=2
XMprst OUTP P1DB OUTN VDD sg13_lv_pmos w=20u l=0.5u ng=4

.ends avemdac_capnet

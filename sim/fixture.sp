* avemdac stage fixture: the bench sources, the stage and its next-stage load
.include sim/sources.sp

* the stage
xdut vdd 0 inp inn outp outn vrefp vrefn vcm ibias p1 p1e p2
+ trim0 trim1 trim2 trim3 trim4 trim5 dh dl pd avemdac

* next-stage sampling load: transmission gate, 0.5 pF, bottom plate opened by P2E.
* The bottom-plate switch is kept small and the gate strong: the switch's channel
* charge splits through the gate's signal-dependent resistance, and with an 8 um
* switch that put 1.3 mV on a full-scale residue even with an ideal stage.
* Benches read the held residue at 97.5 ns, after P2E and before P2 opens the gate,
* whose edge would otherwise lift the floating plates above the supply.
Bnext_src next_src 0 v = 0.3 * v(ramp)
Rnext next_src nextcm 25
Cnext nextcm 0 20p
xload_np outp p2 ltp 0 sg13_lv_nmos w=10u l=0.3u
xload_pp outp p2b ltp vddb sg13_lv_pmos w=20u l=0.3u
xload_cp ltp lbp cap_cmim w=18.2u l=18.2u mm_ok=1
xload_bp lbp p2e nextcm 0 sg13_lv_nmos w=2u l=0.13u
xload_nn outn p2 ltn 0 sg13_lv_nmos w=10u l=0.3u
xload_pn outn p2b ltn vddb sg13_lv_pmos w=20u l=0.3u
xload_cn ltn lbn cap_cmim w=18.2u l=18.2u mm_ok=1
xload_bn lbn p2e nextcm 0 sg13_lv_nmos w=2u l=0.13u

* next stage's amplify phase, during our P1
* Both plates go to the next stage's common level, as its own switches would take
* them. Without a path here the plates float in P1, and at slow_cold the operating
* point failed for six of eight mismatch seeds.
xload_rtp ltp p1 nextcm 0 sg13_lv_nmos w=2u l=0.13u
xload_rbp lbp p1 nextcm 0 sg13_lv_nmos w=2u l=0.13u
xload_rtn ltn p1 nextcm 0 sg13_lv_nmos w=2u l=0.13u
xload_rbn lbn p1 nextcm 0 sg13_lv_nmos w=2u l=0.13u


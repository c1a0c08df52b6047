* avemdac bench sources: references, bias current, input network, phases and trim levels
* A deck defines the supply (vdd) and the differential input (vin), and may
* override the parameters below after including this file.

.param tamp=50n
.param tconv={tamp + 50n}
.param code=32
.param ramped=0
.param tramp=1u

* supply ramp for the fixture's own sources: 1 from the start unless ramped=1
Vramp ramp 0 pwl(0 {1 - ramped} {tramp} 1)

* the fixture's own gates run from a copy of VDD, so that the deck's VDD source
* carries the stage's current alone
Bbench vddb 0 v = v(vdd)

* reference model: 25 ohm and 20 pF on each line, and an ammeter at the pin
Bcm_src vcm_src 0 v = 0.55 * v(ramp)
Rcm vcm_src vcm_line 25
Ccm vcm_line 0 20p
Vcm_pin vcm_line vcm 0
Brefp_src vrefp_src 0 v = 0.75 * v(ramp)
Rrefp vrefp_src vrefp_line 25
Crefp vrefp_line 0 20p
Vrefp_pin vrefp_line vrefp 0
Brefn_src vrefn_src 0 v = 0.35 * v(ramp)
Rrefn vrefn_src vrefn_line 25
Crefn vrefn_line 0 20p
Vrefn_pin vrefn_line vrefn 0

* power-down from tpd_on to tpd_off, conversion boundaries; never unless a deck sets them
.param tpd_on=1 tpd_off=2 tibias_lag=100n
Vpd_src pd_src 0 pwl(0 0 {tpd_on - 50p} 0 {tpd_on + 50p} {vdd} {tpd_off - 50p} {vdd} {tpd_off + 50p} 0)
xpd_a pd_a pd_src vddb 0 sg13g2_inv_1
xpd_b pd pd_a vddb 0 sg13g2_inv_1

* bias current into the stage: 10 uA with 10 Mohm across it
* The chip stops the source, its 10 Mohm included, tibias_lag after PD rises, and
* starts it again as PD falls.
Vibias_on ibias_on 0 pwl(0 1 {tpd_on + tibias_lag - 50p} 1 {tpd_on + tibias_lag + 50p} 0
+ {tpd_off - 50p} 0 {tpd_off + 50p} 1)
Bibias vdd ibias_src i = (10u * v(ramp) + (v(vdd) - v(ibias_src)) / 10meg) * v(ibias_on)
Vibias_pin ibias_src ibias 0

* input: 0.55 V common mode, 50 ohm per side
Binp_src inp_src 0 v = (0.55 + v(vin) / 2) * v(ramp)
Rinp inp_src inp 50
Binn_src inn_src 0 v = (0.55 - v(vin) / 2) * v(ramp)
Rinn inn_src inn 50

* phases with 100 ps edges through kit inverters; edges centred on
* P1 0..46 ns, P1E 0..45 ns, P2 48..48+tamp, P2E 48..47+tamp
Vp1_pulse p1_pulse 0 pulse({vdd} 0 {46n - 50p} 100p 100p {tconv - 46n - 100p} {tconv})
Vp1e_pulse p1e_pulse 0 pulse({vdd} 0 {45n - 50p} 100p 100p {tconv - 45n - 100p} {tconv})
Vp2_pulse p2_pulse 0 pulse(0 {vdd} {48n - 50p} 100p 100p {tamp - 100p} {tconv})
Vp2e_pulse p2e_pulse 0 pulse(0 {vdd} {48n - 50p} 100p 100p {tamp - 1n - 100p} {tconv})

* The chip's phase generator holds P1 high and P2 low while PD is high, so that the
* next stage stops sampling the held outputs.
Bp1_src p1_src 0 v = max(v(p1_pulse), v(pd_src))
Bp1e_src p1e_src 0 v = max(v(p1e_pulse), v(pd_src))
Bp2_src p2_src 0 v = min(v(p2_pulse), {vdd} - v(pd_src))
Bp2e_src p2e_src 0 v = min(v(p2e_pulse), {vdd} - v(pd_src))
xp1_a p1_a p1_src vddb 0 sg13g2_inv_1
xp1_b p1 p1_a vddb 0 sg13g2_inv_4
xp1e_a p1e_a p1e_src vddb 0 sg13g2_inv_1
xp1e_b p1e p1e_a vddb 0 sg13g2_inv_4
xp2_a p2_a p2_src vddb 0 sg13g2_inv_1
xp2_b p2 p2_a vddb 0 sg13g2_inv_4
xp2e_a p2e_a p2e_src vddb 0 sg13g2_inv_1
xp2e_b p2e p2e_a vddb 0 sg13g2_inv_4
xp2_c p2b p2 vddb 0 sg13g2_inv_4

* trim code as static levels through kit inverters
Vtrim0_src trim0_src 0 {vdd * (1 - (floor(code / 1) - 2 * floor(code / 2)))}
Vtrim1_src trim1_src 0 {vdd * (1 - (floor(code / 2) - 2 * floor(code / 4)))}
Vtrim2_src trim2_src 0 {vdd * (1 - (floor(code / 4) - 2 * floor(code / 8)))}
Vtrim3_src trim3_src 0 {vdd * (1 - (floor(code / 8) - 2 * floor(code / 16)))}
Vtrim4_src trim4_src 0 {vdd * (1 - (floor(code / 16) - 2 * floor(code / 32)))}
Vtrim5_src trim5_src 0 {vdd * (1 - (floor(code / 32) - 2 * floor(code / 64)))}
xtrim0 trim0 trim0_src vddb 0 sg13g2_inv_1
xtrim1 trim1 trim1_src vddb 0 sg13g2_inv_1
xtrim2 trim2 trim2_src vddb 0 sg13g2_inv_1
xtrim3 trim3 trim3_src vddb 0 sg13g2_inv_1
xtrim4 trim4 trim4_src vddb 0 sg13g2_inv_1
xtrim5 trim5 trim5_src vddb 0 sg13g2_inv_1

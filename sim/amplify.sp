* avemdac amplify configuration for the small-signal benches: static P2, chosen D, trim code
* A deck may override decision (-1, 0, +1) and code after including this file.

.param decision=0
.param code=32
.param swing=0

* supply and static levels
vdd vdd 0 {vdd}
Vhigh high 0 {vdd}

* reference model: 25 ohm and 20 pF on each line
Vcm_src vcm_src 0 0.55
Rcm vcm_src vcm 25
Ccm vcm 0 20p
Vrefp_src vrefp_src 0 0.75
Rrefp vrefp_src vrefp 25
Crefp vrefp 0 20p
Vrefn_src vrefn_src 0 0.35
Rrefn vrefn_src vrefn 25
Crefn vrefn 0 20p

* bias current into the stage
Ibias vdd ibias 10u
Ribias vdd ibias 10meg

* input held at the common mode, 50 ohm per side
Vinp_src inp_src 0 0.55
Rinp inp_src inp 50
Vinn_src inn_src 0 0.55
Rinn inn_src inn 50

* DAC select
Vsp sp 0 {decision > 0.5 ? vdd : 0}
Vspb spb 0 {decision > 0.5 ? 0 : vdd}
Vsz sz 0 {abs(decision) < 0.5 ? vdd : 0}
Vszb szb 0 {abs(decision) < 0.5 ? 0 : vdd}
Vsn sn 0 {decision < -0.5 ? vdd : 0}
Vsnb snb 0 {decision < -0.5 ? 0 : vdd}

* trim bits: a unit whose bit is set flips with Cf, the others stay on VCM
Vbit0 bit0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vbit1 bit1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vbit2 bit2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vbit3 bit3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vbit4 bit4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Vbit5 bit5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
Bbitb0 bitb0 0 v = v(high) - v(bit0)
Bbitb1 bitb1 0 v = v(high) - v(bit1)
Bbitb2 bitb2 0 v = v(high) - v(bit2)
Bbitb3 bitb3 0 v = v(high) - v(bit3)
Bbitb4 bitb4 0 v = v(high) - v(bit4)
Bbitb5 bitb5 0 v = v(high) - v(bit5)

* undrawn blocks
* The analog configuration of the core lists avemdac_amp alone, so the deck brings
* these itself; the models configuration drops the copies and supplies its own.
.include design/avemdac_bias.sp
.include design/avemdac_capnet.sp

* the stage in P2: P1D, P1ED and every TS low
xbias vdd 0 ibias vbp vbpc vbn vbnc vcmx cmgate ngatep ngaten pgatep pgaten 0 vdd
+ avemdac_bias
xcapnet vdd 0 inp inn xp xn loadp loadn vrefp vrefn vcm vcmx
+ 0 high 0 high 0 sp spb sz szb sn snb
+ 0 0 0 0 0 0 high high high high high high
+ bit0 bit1 bit2 bit3 bit4 bit5 bitb0 bitb1 bitb2 bitb3 bitb4 bitb5
+ bitb0 bitb1 bitb2 bitb3 bitb4 bitb5 bit0 bit1 bit2 bit3 bit4 bit5
+ avemdac_capnet
xamp vdd_amp 0 xgatep xgaten outp outn vcm vbp vbpc vbn vbnc 0 high high 0
+ bnoutp bnoutn ngatep ngaten bpoutp bpoutn pgatep pgaten
+ cmout cmgate bncmout bncmgate bpcmout bpcmgate
+ avemdac_amp

* amplifier supply, read as the operating-point witness of its current
* The extracted core has no device names to probe, so the decks read the current here.
Vampsupply vdd vdd_amp 0

* loop joins
* Each is a zero-volt source with its positive end on the driven side, so that the
* stability bench can inject into it. The output pair joins the amplifier to the
* capacitor network and the next-stage load.
Voutp loadp outp 0
Voutn loadn outn 0
Vngatep ngatep bnoutp 0
Vngaten ngaten bnoutn 0
Vpgatep pgatep bpoutp 0
Vpgaten pgaten bpoutn 0
Vcmgate cmgate cmout 0
Vbncm bncmgate bncmout 0
Vbpcm bpcmgate bpcmout 0

* amplifier-input joins
* The summing nodes meet the input pair here, so that the stability bench can read the
* amplify loop by voltage injection at the input pair's gates.
Vxgatep xgatep xp 0
Vxgaten xgaten xn 0

* next-stage sampling load with its gate and bottom plate on
Vnext_src next_src 0 0.3
Rnext next_src nextcm 25
Cnext nextcm 0 20p
xload_np loadp high ltp 0 sg13_lv_nmos w=10u l=0.3u
xload_pp loadp 0 ltp vdd sg13_lv_pmos w=20u l=0.3u
xload_cp ltp lbp cap_cmim w=18.2u l=18.2u mm_ok=1
xload_bp lbp high nextcm 0 sg13_lv_nmos w=2u l=0.13u
xload_nn loadn high ltn 0 sg13_lv_nmos w=10u l=0.3u
xload_pn loadn 0 ltn vdd sg13_lv_pmos w=20u l=0.3u
xload_cn ltn lbn cap_cmim w=18.2u l=18.2u mm_ok=1
xload_bn lbn high nextcm 0 sg13_lv_nmos w=2u l=0.13u

* switched-capacitor steady state at DC
* Cf holds VCM - VCMX, T sits at VCMX, and the CMFB sense capacitors hold the refresh
* voltage VCM - VBN. The summing nodes and CMOUT are reached through inductors, which
* drop nothing at DC and are out of the way above a few hundred Hz. 1 Gohm would not
* do for either. The input-pair gate current (16 pA at tt, 60 pA at fast_hot) would
* lift each summing node by 16 mV to 60 mV, and the CMFB's own anchor, which ties
* CMOUT to VBN through several Mohm, would win and leave the output common mode with
* no DC feedback. A nonzero swing holds each output that far from VCM, OUTP above.
Ecfp loadp cfp vcm vcmx 1
Vswingp cfp cfswp {swing}
Lcfp cfswp xp 1g
Ecfn loadn cfn vcm vcmx 1
Vswingn cfswn cfn {swing}
Lcfn cfswn xn 1g
Rtp xcapnet.tp vcmx 1g noisy=0
Rtn xcapnet.tn vcmx 1g noisy=0
Bcmref cmref 0 v = (v(outp) + v(outn)) / 2 - v(vcm) + v(vbn)
Lcmref cmref cmout 1meg

* starting guess
* Without it the amp_ac and stb decks found no operating point at slow_cold.
.nodeset v(outp)=0.55 v(outn)=0.55 v(xp)=0.3 v(xn)=0.3 v(cmout)=0.3

* At slow_cold the extracted core reaches its operating point only by source stepping,
* and each analysis after the first failed there within the default 100 iterations.
.option itl1=1000

* operating-point witness
* A transient operating point, ngspice's last resort, starts from zero and leaves this
* node far below 1 V, so the decks reject it.
Vwitness witness_src 0 1
Rwitness witness_src witness 1meg noisy=0
Cwitness witness 0 1u

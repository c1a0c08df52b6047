* avemdac tracking bench: held charge of a full-scale 1.09 MHz sine, and the tracking time constant
.include sim/sources.sp

vdd vdd 0 {vdd}

* print step, which is also the grid that the held charge is read from
.param tstep=0.1n
.csparam tstep={tstep}

* 7 cycles in 64 conversions, 0.8 Vpp differential
.param fsig = {7 / (64 * tconv)}
Vin vin 0 dc 0 ac 1 sin(0 0.4 {fsig})

* amplifier ports as in P1: VCMX from a bench source, outputs held at VCM
Vcmx_src vcmx_src 0 0.3
Rcmx vcmx_src vcmx 100
Ccmx vcmx 0 2p
Routp outp vcm 200
Routn outn vcm 200

* decisions held at D = 0, so Cs returns to VCM in P2
Vdh_src dh_src 0 {vdd}
Vdl_src dl_src 0 0
xdh dh dh_src vddb 0 sg13g2_inv_1
xdl dl dl_src vddb 0 sg13g2_inv_1

xdrive vdd 0 p1 p1e p2 dh dl trim0 trim1 trim2 trim3 trim4 trim5
+ p1d p1db p1ed p2d p2db clkc sp spb sz szb sn snb
+ ts0 ts1 ts2 ts3 ts4 ts5 tsb0 tsb1 tsb2 tsb3 tsb4 tsb5
+ ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5
+ tz0 tz1 tz2 tz3 tz4 tz5 tzb0 tzb1 tzb2 tzb3 tzb4 tzb5 pd pdb
+ avemdac_drive

xcapnet vdd 0 inp inn xp xn outp outn vrefp vrefn vcm vcmx
+ p1d p1db p1ed p2d p2db sp spb sz szb sn snb
+ ts0 ts1 ts2 ts3 ts4 ts5 tsb0 tsb1 tsb2 tsb3 tsb4 tsb5
+ ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5
+ tz0 tz1 tz2 tz3 tz4 tz5 tzb0 tzb1 tzb2 tzb3 tzb4 tzb5
+ avemdac_capnet

.control
set num_threads=1

* tracking time constant of the charge on Cs plus Cf, from its phase at 1 MHz
* against the source behind the 50 ohm, with INP at each level in turn
set tau_max = -1
set tau_min = 1
foreach level 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75
  let vin_level = 2 * ($level - 0.55)
  alter vin dc = $&vin_level
  op
  ac lin 1 1meg 1meg
  let charge = v(xcapnet.bsp) + v(xcapnet.bfp) - 2 * v(xp)
  let tau_ns = real(ph(v(inp_src) / charge) / (2 * pi * 1e6)) * 1e9
  echo "tracking_tau $level $&tau_ns"
  if tau_ns > $tau_max
    set tau_max = "$&tau_ns"
  end
  if tau_ns < $tau_min
    set tau_min = "$&tau_ns"
  end
  if $level = 0.35
    set tau_035 = "$&tau_ns"
  end
  if $level = 0.55
    set tau_055 = "$&tau_ns"
  end
  if $level = 0.75
    set tau_075 = "$&tau_ns"
  end
end
let tau_035_ns = $tau_035
let tau_055_ns = $tau_055
let tau_075_ns = $tau_075
let tau_max_ns = $tau_max
let tau_spread_ns = $tau_max - $tau_min
print tau_035_ns tau_055_ns tau_075_ns tau_max_ns tau_spread_ns

* the sine, four warm-up conversions and 64 recorded ones
alter vin dc = 0
save v(xcapnet.bsp) v(xcapnet.bfp) v(xp) v(xcapnet.bsn) v(xcapnet.bfn) v(xn)
tran $&tstep 6800n 0 1n
linearize v(xcapnet.bsp) v(xcapnet.bfp) v(xp) v(xcapnet.bsn) v(xcapnet.bfn) v(xn)

* The summing nodes open on P1E at 45 ns and freeze the charge that is held. The
* bottom plates stay on the input until P1 falls at 46 ns, so at 45.7 ns the
* voltage across Cs plus Cf carries that charge, less a part that is linear in the
* input, and no bottom-plate injection from the input gates yet.
let held = v(xcapnet.bsp) + v(xcapnet.bfp) - 2 * v(xp) - v(xcapnet.bsn) - v(xcapnet.bfn) + 2 * v(xn)
let step = time[1] - time[0]
let conversion = 4
while conversion < 68
  let index = floor((conversion * 100n + 45.7n) / step + 0.5)
  let sample = held[index]
  echo "tracking_sample $&conversion $&sample"
  let conversion = conversion + 1
end
.endc

.end

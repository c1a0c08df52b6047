* avemdac drive bench: DAC selections of the four decision pairs against the logic's code
.include sim/sources.sp

vdd vdd 0 {vdd}

* print and largest step; a 0.1 ns run at slow_cold gave the same selections and plate levels
.param tstep=0.5n
.csparam tstep={tstep}

Vin vin 0 0

* amplifier ports as in the tracking bench: VCMX from a bench source, outputs at VCM
Vcmx_src vcmx_src 0 0.3
Rcmx vcmx_src vcmx 100
Ccmx vcmx 0 2p
Routp outp vcm 200
Routn outn vcm 200

* decision pairs (DH, DL) = (0, 0), (0, 1), (1, 1), (1, 0) in conversions 0 to 3, each
* changing 0.5 ns after P1 falls, where the comparators' latches change; the sources
* are inverted by the kit gates
Vdh_src dh_src 0 pwl(0 {vdd} 246.4n {vdd} 246.6n 0)
Vdl_src dl_src 0 pwl(0 {vdd} 146.4n {vdd} 146.6n 0 346.4n 0 346.6n {vdd})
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
save v(dh) v(dl) v(sp) v(spb) v(sz) v(szb) v(sn) v(snb) v(xcapnet.bsp) v(xcapnet.bsn) v(vdd)
tran $&tstep 430n

* the code that avemdac_ctrl gives each pair, the bubble (1, 0) read as 0
let code = vector(4)
let code[0] = -1
let code[1] = 0
let code[2] = 1
let code[3] = 0

* A conversion counts once if, in P2, the select lines are not the one-hot of the
* code or the Cs plates miss D Vref by more than 20 mV, or if, in the
* P1 that follows, any select line is high.
let wrong = 0
let conversion = 0
while conversion lt 4
  let t_amplify = conversion * 100n + 95n
  let t_sample = conversion * 100n + 120n
  let d = code[conversion]
  meas tran supply find v(vdd) at=$&t_amplify
  meas tran high find v(dh) at=$&t_amplify
  meas tran low find v(dl) at=$&t_amplify
  meas tran plus find v(sp) at=$&t_amplify
  meas tran plusb find v(spb) at=$&t_amplify
  meas tran zero find v(sz) at=$&t_amplify
  meas tran zerob find v(szb) at=$&t_amplify
  meas tran minus find v(sn) at=$&t_amplify
  meas tran minusb find v(snb) at=$&t_amplify
  meas tran plate_p find v(xcapnet.bsp) at=$&t_amplify
  meas tran plate_n find v(xcapnet.bsn) at=$&t_amplify
  let plates = plate_p - plate_n
  meas tran plus_p1 find v(sp) at=$&t_sample
  meas tran zero_p1 find v(sz) at=$&t_sample
  meas tran minus_p1 find v(sn) at=$&t_sample
  let half = supply / 2
  let selected = (plus gt half) - (minus gt half)
  let lines = (plus gt half) + (zero gt half) + (minus gt half)
  let complements = (plusb lt half) + (zerob lt half) + (minusb lt half)
  let differs = (lines ne 1) + (complements ne 1) + (selected ne d)
  let differs = differs + ((zero gt half) ne (d eq 0))
  let differs = differs + (abs(plates - d * 0.4) gt 0.02)
  let differs = differs + (plus_p1 gt half) + (zero_p1 gt half) + (minus_p1 gt half)
  echo "pair $&conversion: DH $&high DL $&low, code $&d, selected $&selected, plates $&plates V, differences $&differs"
  if differs gt 0
    let wrong = wrong + 1
  end
  let conversion = conversion + 1
end
echo "wrong_selections = $&wrong"
.endc
.end

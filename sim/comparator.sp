* avemdac comparator thresholds and decision time

.param highdiff1=0.1 highdiff2=0.1 highdiff3=0.1
.param lowdiff1=-0.1 lowdiff2=-0.1 lowdiff3=-0.1
.param tconv=100n

vdd vdd 0 {vdd}

* reference model: 25 ohm and 20 pF on each line
Vrefp_src vrefp_src 0 0.75
Rrefp vrefp_src vrefp 25
Crefp vrefp 0 20p
Vrefn_src vrefn_src 0 0.35
Rrefn vrefn_src vrefn 25
Crefn vrefn 0 20p

* each comparator gets its own input, 0.55 V common mode and 50 ohm per side
* Three conversions with a step between each, so that the second and third
* decisions move the latch both ways.
Vhighp_src highp_src 0 pwl(0 {0.55 + highdiff1 / 2} {tconv - 1n} {0.55 + highdiff1 / 2}
+ {tconv} {0.55 + highdiff2 / 2} {2 * tconv - 1n} {0.55 + highdiff2 / 2}
+ {2 * tconv} {0.55 + highdiff3 / 2})
Vhighn_src highn_src 0 pwl(0 {0.55 - highdiff1 / 2} {tconv - 1n} {0.55 - highdiff1 / 2}
+ {tconv} {0.55 - highdiff2 / 2} {2 * tconv - 1n} {0.55 - highdiff2 / 2}
+ {2 * tconv} {0.55 - highdiff3 / 2})
Vlowp_src lowp_src 0 pwl(0 {0.55 + lowdiff1 / 2} {tconv - 1n} {0.55 + lowdiff1 / 2}
+ {tconv} {0.55 + lowdiff2 / 2} {2 * tconv - 1n} {0.55 + lowdiff2 / 2}
+ {2 * tconv} {0.55 + lowdiff3 / 2})
Vlown_src lown_src 0 pwl(0 {0.55 - lowdiff1 / 2} {tconv - 1n} {0.55 - lowdiff1 / 2}
+ {tconv} {0.55 - lowdiff2 / 2} {2 * tconv - 1n} {0.55 - lowdiff2 / 2}
+ {2 * tconv} {0.55 - lowdiff3 / 2})
Rhighp highp_src highp 50
Rhighn highn_src highn 50
Rlowp lowp_src lowp 50
Rlown lown_src lown 50

* phases as in the stage, through kit inverters
Vp1_src p1_src 0 pulse({vdd} 0 {46n - 50p} 100p 100p {tconv - 46n - 100p} {tconv})
Vp1e_src p1e_src 0 pulse({vdd} 0 {45n - 50p} 100p 100p {tconv - 45n - 100p} {tconv})
Vp2_src p2_src 0 pulse(0 {vdd} {48n - 50p} 100p 100p {50n - 100p} {tconv})
xp1_a p1_a p1_src vdd 0 sg13g2_inv_1
xp1_b p1 p1_a vdd 0 sg13g2_inv_4
xp1e_a p1e_a p1e_src vdd 0 sg13g2_inv_1
xp1e_b p1e p1e_a vdd 0 sg13g2_inv_4
xp2_a p2_a p2_src vdd 0 sg13g2_inv_1
xp2_b p2 p2_a vdd 0 sg13g2_inv_4

* comparators clocked by the drive block, as in the stage
xdrive vdd 0 p1 p1e p2 dh dl vdd vdd vdd vdd vdd vdd
+ p1d p1db p1ed p2d p2db clkc sp spb sz szb sn snb
+ ts0 ts1 ts2 ts3 ts4 ts5 tsb0 tsb1 tsb2 tsb3 tsb4 tsb5
+ ta0 ta1 ta2 ta3 ta4 ta5 tab0 tab1 tab2 tab3 tab4 tab5
+ tz0 tz1 tz2 tz3 tz4 tz5 tzb0 tzb1 tzb2 tzb3 tzb4 tzb5 0 pdb
+ avemdac_drive
xcmphigh vdd 0 highp highn vrefp vrefn clkc dh dhb 0 pdb avemdac_comparator
xcmplow vdd 0 lowp lown vrefn vrefp clkc dl dlb 0 pdb avemdac_comparator

.control
set num_threads=1
save p1 clkc dh dl vdd

* bisection on the first decision of each comparator
* Bounds live in shell variables, because every tran opens a new plot.
set highlow = 0
set highhigh = 0.2
set lowlow = -0.2
set lowhigh = 0
repeat 13
  let highmid = ($highlow + $highhigh) / 2
  let lowmid = ($lowlow + $lowhigh) / 2
  alterparam highdiff1 = $&highmid
  alterparam lowdiff1 = $&lowmid
  reset
  tran 20p 50n
  meas tran supply find v(vdd) at=49n
  meas tran qhigh find v(dh) at=49n
  meas tran qlow find v(dl) at=49n
  if qhigh > supply / 2
    set highhigh = "$&highmid"
  else
    set highlow = "$&highmid"
  end
  if qlow > supply / 2
    set lowhigh = "$&lowmid"
  else
    set lowlow = "$&lowmid"
  end
  destroy all
end

let high_threshold = ($highlow + $highhigh) / 2
let low_threshold = ($lowlow + $lowhigh) / 2
let high_threshold_mv = 1000 * high_threshold
let low_threshold_mv = 1000 * low_threshold
let high_error_mv = high_threshold_mv - 100
let low_error_mv = low_threshold_mv + 100
echo "high_threshold_mv = $&high_threshold_mv"
echo "low_threshold_mv = $&low_threshold_mv"
echo "high_error_mv = $&high_error_mv"
echo "low_error_mv = $&low_error_mv"

* decision time at 5 mV overdrive, from the fall of P1 to the output
* Far below, then 5 mV above, then 5 mV below each threshold.
let high_step1 = high_threshold - 0.05
let high_step2 = high_threshold + 0.005
let high_step3 = high_threshold - 0.005
let low_step1 = low_threshold - 0.05
let low_step2 = low_threshold + 0.005
let low_step3 = low_threshold - 0.005
alterparam highdiff1 = $&high_step1
alterparam highdiff2 = $&high_step2
alterparam highdiff3 = $&high_step3
alterparam lowdiff1 = $&low_step1
alterparam lowdiff2 = $&low_step2
alterparam lowdiff3 = $&low_step3
reset
tran 20p 250n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran p1fall2 when v(p1)=$&half fall=2
meas tran p1fall3 when v(p1)=$&half fall=3
meas tran highrise when v(dh)=$&half rise=1 from=100n
meas tran highfall when v(dh)=$&half fall=1 from=200n
meas tran lowrise when v(dl)=$&half rise=1 from=100n
meas tran lowfall when v(dl)=$&half fall=1 from=200n
let decision_high_rise = highrise - p1fall2
let decision_high_fall = highfall - p1fall3
let decision_low_rise = lowrise - p1fall2
let decision_low_fall = lowfall - p1fall3
let decision = decision_high_rise
if decision_high_fall > decision
  let decision = decision_high_fall
end
if decision_low_rise > decision
  let decision = decision_low_rise
end
if decision_low_fall > decision
  let decision = decision_low_fall
end
let decision_high_rise_ns = 1e9 * decision_high_rise
let decision_high_fall_ns = 1e9 * decision_high_fall
let decision_low_rise_ns = 1e9 * decision_low_rise
let decision_low_fall_ns = 1e9 * decision_low_fall
let decision_ns = 1e9 * decision
echo "decision_high_rise_ns = $&decision_high_rise_ns"
echo "decision_high_fall_ns = $&decision_high_fall_ns"
echo "decision_low_rise_ns = $&decision_low_rise_ns"
echo "decision_low_fall_ns = $&decision_low_fall_ns"
echo "decision_ns = $&decision_ns"
.endc
.end

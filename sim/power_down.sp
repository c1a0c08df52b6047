* avemdac power-down bench: two conversions, 25 in power-down, then the wake-up
.include sim/fixture.sp
.include design/avemdac.sp

vdd vdd 0 {vdd}

* PD rises at the boundary of conversion 2 and falls at that of conversion 27. The
* slowest mode of a cut ladder's taps is about 0.42 us, so 2.5 us leaves them drifted
* to the far end.
.param tpd_on=200n tpd_off=2700n
.csparam tpd_on={tpd_on}
.csparam tpd_off={tpd_off}
.csparam supply={vdd}

* print and largest step, chosen against a 0.1 ns run
.param tstep=1n
.csparam tstep={tstep}

* input levels 0.39, -0.05, +0.05, -0.39 V in turn, changed at each conversion boundary
* The two small levels sit between a threshold and zero, so a comparator whose taps
* have not recharged decides them wrong.
Vin_fast vin_half 0 pulse(0.22 -0.22 100.1n 0.1n 0.1n 99.9n 200n)
Vin_slow vin vin_half pulse(0.17 -0.17 200.1n 0.1n 0.1n 199.9n 400n)

.control
set num_threads=1
save v(vin) v(dh) v(dl) v(ltp) v(lbp) v(ltn) v(lbn) v(ibias)
save i(vdd) i(vibias_pin) i(vrefp_pin) i(vrefn_pin) i(vcm_pin)
tran $&tstep 3900n

* pin currents, averaged over the last four conversions in power-down
* The input keeps moving while the stage is down, and its steps move charge through
* the sampling capacitors into VCM. Four conversions hold the whole cycle of levels,
* so that charge cancels and the leakage is left. The bench's bias source draws from
* vdd, so the VDD pin is the supply less that.
let t_from = tpd_off - 400n
let t_to = tpd_off - 1n
let vdd_pin = -i(vdd) - i(vibias_pin)
meas tran current_vdd avg vdd_pin from=$&t_from to=$&t_to
meas tran current_vrefp avg i(vrefp_pin) from=$&t_from to=$&t_to
meas tran current_vrefn avg i(vrefn_pin) from=$&t_from to=$&t_to
meas tran current_vcm avg i(vcm_pin) from=$&t_from to=$&t_to
meas tran current_ibias avg i(vibias_pin) from=$&t_from to=$&t_to
let vdd_na = current_vdd * 1e9
let vrefp_na = current_vrefp * 1e9
let vrefn_na = current_vrefn * 1e9
let vcm_na = current_vcm * 1e9
let ibias_na = current_ibias * 1e9
echo "pin VDD $&vdd_na nA, VREFP $&vrefp_na nA, VREFN $&vrefn_na nA, VCM $&vcm_na nA, IBIAS $&ibias_na nA"
let down_current_ua = (abs(current_vdd) + abs(current_vrefp) + abs(current_vrefn) + abs(current_vcm) + abs(current_ibias)) * 1e6
echo "down_current_ua = $&down_current_ua"

* IBIAS while the shunt still carries the source, before the chip stops it
let t_shunt = tpd_on + 90n
meas tran shunt_level find v(ibias) at=$&t_shunt
let shunt_mv = shunt_level * 1000
echo "shunt_mv = $&shunt_mv"

* residue of each conversion after release, against the ideal decision
* The record ends twelve conversions after release. A stage that is still out of
* the limit at its end is given 99, because the count is then unknown.
let held = v(ltp) - v(lbp) - v(ltn) + v(lbn)
let first = tpd_off / 100n
let conversion = first
let wake_conversions = 0
let worst_late = 0
while conversion < 39
  let t_hold = conversion * 100n + 97.5n
  let t_decide = conversion * 100n + 60n
  meas tran level find v(vin) at=$&t_hold
  meas tran residue find held at=$&t_hold
  meas tran high find v(dh) at=$&t_decide
  meas tran low find v(dl) at=$&t_decide
  let decision = (high gt supply / 2) + (low gt supply / 2) - 1
  let ideal = (level gt 0.1) - (level lt -0.1)
  let error_mv = (residue - (2 * level - ideal * 0.4)) * 1000
  let count = conversion - first + 1
  echo "wake conversion $&count: input $&level V, D $&decision (ideal $&ideal), error $&error_mv mV"
  if abs(error_mv) gt 5
    let wake_conversions = count
  end
  if count gt 8
    if abs(error_mv) gt worst_late
      let worst_late = abs(error_mv)
    end
  end
  let conversion = conversion + 1
end
if wake_conversions eq 12
  let wake_conversions = 99
end
echo "wake_conversions = $&wake_conversions"
echo "wake_late_error_mv = $&worst_late"
.endc
.end

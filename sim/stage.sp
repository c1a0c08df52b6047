* avemdac stage bench: residue error at eight levels and supply power
.include sim/fixture.sp
.include design/avemdac.sp

vdd vdd 0 {vdd}

* four warm-up conversions, then the eight levels, alternating in sign
Vin vin 0 pwl(0 0.39
+ 100.1n 0.39  100.2n -0.39  200.1n -0.39  200.2n 0.15  300.1n 0.15  300.2n -0.15
+ 400.1n -0.15  400.2n 0.39  500.1n 0.39  500.2n -0.39  600.1n -0.39  600.2n 0.25
+ 700.1n 0.25  700.2n -0.25  800.1n -0.25  800.2n 0.15  900.1n 0.15  900.2n -0.15
+ 1000.1n -0.15  1000.2n 0.05  1100.1n 0.05  1100.2n -0.05)

.control
set num_threads=1
save v(vin) v(dh) v(dl) v(ltp) v(lbp) v(ltn) v(lbn) v(vdd) i(vdd)
tran 0.1n 1200n

let held = v(ltp) - v(lbp) - v(ltn) + v(lbn)
* every level lies 50 mV or more from a threshold, so the expected residue uses
* the ideal decision and a comparator slip shows as a residue error
let worst = 0
let wrong = 0
let conversion = 4
while conversion < 12
  let t_hold = conversion * 100n + 97.5n
  let t_decide = conversion * 100n + 60n
  meas tran level find v(vin) at=$&t_hold
  meas tran residue find held at=$&t_hold
  meas tran high find v(dh) at=$&t_decide
  meas tran low find v(dl) at=$&t_decide
  meas tran supply find v(vdd) at=$&t_decide
  let decision = (high gt supply / 2) + (low gt supply / 2) - 1
  let ideal = (level gt 0.1) - (level lt -0.1)
  let error = residue - (2 * level - ideal * 0.4)
  let error_mv = error * 1000
  echo "conversion $&conversion: input $&level V, D $&decision (ideal $&ideal), residue $&residue V, error $&error_mv mV"
  if abs(error) gt worst
    let worst = abs(error)
  end
  if decision ne ideal
    let wrong = wrong + 1
  end
  let conversion = conversion + 1
end

meas tran supply_current avg i(vdd) from=400n to=1200n
meas tran supply_voltage avg v(vdd) from=400n to=1200n
let residue_error_mv = worst * 1000
let power_mw = -supply_current * supply_voltage * 1000
echo "residue_error_mv = $&residue_error_mv"
echo "wrong_decisions = $&wrong"
echo "power_mw = $&power_mw"
.endc
.end

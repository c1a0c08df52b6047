* avemdac stage bench: residue error at eight levels and supply power
.include sim/fixture.sp
.include design/avemdac.sp

* every block, for a configuration that supplies only one of them; signoff drops the
* copies of the blocks that a configuration supplies
.include design/avemdac_amp.sp
.include design/avemdac_capnet.sp
.include design/avemdac_comparator.sp
.include design/avemdac_bias.sp
.include design/avemdac_drive.sp

vdd vdd 0 {vdd}

* print and largest step, chosen against a 0.1 ns run
.param tstep=1n
.csparam tstep={tstep}

* KLU gave every printed figure the same at all three corners, 52 CPU s against 54 s at tt
.option klu

* four warm-up conversions, then the eight levels, alternating in sign
Vin vin 0 pwl(0 0.39
+ 100.1n 0.39  100.2n -0.39  200.1n -0.39  200.2n 0.15  300.1n 0.15  300.2n -0.15
+ 400.1n -0.15  400.2n 0.39  500.1n 0.39  500.2n -0.39  600.1n -0.39  600.2n 0.25
+ 700.1n 0.25  700.2n -0.25  800.1n -0.25  800.2n 0.15  900.1n 0.15  900.2n -0.15
+ 1000.1n -0.15  1000.2n 0.05  1100.1n 0.05  1100.2n -0.05)

.control
set num_threads=1
save v(vin) v(dh) v(dl) v(ltp) v(lbp) v(ltn) v(lbn) v(outp) v(outn) v(vcm) v(vdd) i(vdd)
tran $&tstep 1200n

let held = v(ltp) - v(lbp) - v(ltn) + v(lbn)
* every level lies 50 mV or more from a threshold, so the expected residue uses
* the ideal decision and a comparator slip shows as a residue error
let worst = 0
let wrong = 0
let error_high = 0
let count_high = 0
let error_low = 0
let count_low = 0
let cm_worst = 0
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
  if ideal gt 0.5
    let error_high = error_high + error
    let count_high = count_high + 1
  end
  if ideal lt -0.5
    let error_low = error_low + error
    let count_low = count_low + 1
  end

  * output common mode at the end of P2
  meas tran outp_end find v(outp) at=$&t_hold
  meas tran outn_end find v(outn) at=$&t_hold
  meas tran vcm_end find v(vcm) at=$&t_hold
  let cm_error = (outp_end + outn_end) / 2 - vcm_end
  if abs(cm_error) gt abs(cm_worst)
    let cm_worst = cm_error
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

* DAC step error: half the difference of the mean residue errors at D = +1 and D = -1
let dac_step_error_mv = (error_high / count_high - error_low / count_low) / 2 * 1000
let output_cm_p2_error_mv = cm_worst * 1000
echo "dac_step_error_mv = $&dac_step_error_mv"
echo "output_cm_p2_error_mv = $&output_cm_p2_error_mv"
.endc
.end

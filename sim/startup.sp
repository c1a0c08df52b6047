* avemdac start-up bench: every source and node from zero, VDD ramped in 1 us
.include sim/fixture.sp
.include design/avemdac.sp

* every block, for a configuration that supplies only one of them; signoff drops the
* copies of the blocks that a configuration supplies
.include design/avemdac_amp.sp
.include design/avemdac_capnet.sp
.include design/avemdac_comparator.sp
.include design/avemdac_bias.sp
.include design/avemdac_drive.sp
.param ramped=1 tramp=1u

vdd vdd 0 pwl(0 0 1u {vdd})

* print and largest step, chosen against a 0.1 ns run
.param tstep=1n
.csparam tstep={tstep}

* levels repeat through full scale; conversions 16 to 20 are judged
Vin vin 0 pwl(0 0.39
+ 1600.1n 0.39  1600.2n -0.39  1700.1n -0.39  1700.2n 0.25  1800.1n 0.25  1800.2n -0.15
+ 1900.1n -0.15  1900.2n 0.05)

.control
set num_threads=1
save v(vin) v(dh) v(dl) v(ltp) v(lbp) v(ltn) v(lbn) v(vdd)
tran $&tstep 2000n uic

let held = v(ltp) - v(lbp) - v(ltn) + v(lbn)
let worst = 0
let conversion = 15
while conversion < 20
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
  let conversion = conversion + 1
end
let residue_error_mv = worst * 1000
echo "residue_error_mv = $&residue_error_mv"
.endc
.end

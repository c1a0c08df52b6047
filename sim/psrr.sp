* avemdac supply-rejection bench: 20 mVpp 1 MHz on VDD, 40 held residues
.include sim/fixture.sp
.include design/avemdac.sp

vdd vdd 0 dc {vdd} sin({vdd} 10m 1meg)
Vin vin 0 0.25

* print and largest step, chosen against a 0.1 ns run
.param tstep=0.5n
.csparam tstep={tstep}
.csparam supply_nominal={vdd}

.control
set num_threads=1
save v(ltp) v(lbp) v(ltn) v(lbn) v(vdd)
tran $&tstep 4400n

* the residue is frozen from the fall of P2E (97 ns); the supply is read there
* and the held residue just after it
* Each is echoed less its nominal value, because echo keeps six digits, and six
* digits of the whole 0.1 V residue are a 1 uV step on a disturbance of 25 uVpp.
let held = v(ltp) - v(lbp) - v(ltn) + v(lbn)
let conversion = 4
while conversion < 44
  let t_hold = conversion * 100n + 97.5n
  let t_sample = conversion * 100n + 97n
  meas tran residue find held at=$&t_hold
  meas tran supply find v(vdd) at=$&t_sample
  let residue_offset = residue - 0.1
  let supply_offset = supply - supply_nominal
  echo "psrr_sample $&conversion $&residue_offset $&supply_offset"
  let conversion = conversion + 1
end
.endc
.end

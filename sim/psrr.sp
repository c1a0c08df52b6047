* avemdac supply-rejection bench: 20 mVpp 1 MHz on VDD, 40 held residues
.include sim/fixture.sp
.include design/avemdac.sp

vdd vdd 0 dc {vdd} sin({vdd} 10m 1meg)
Vin vin 0 0.25

.control
set num_threads=1
save v(ltp) v(lbp) v(ltn) v(lbn) v(vdd)
tran 0.1n 4400n

* the residue is frozen from the fall of P2E (97 ns); the supply is read there
* and the held residue just after it
let held = v(ltp) - v(lbp) - v(ltn) + v(lbn)
let conversion = 4
while conversion < 44
  let t_hold = conversion * 100n + 97.5n
  let t_sample = conversion * 100n + 97n
  meas tran residue find held at=$&t_hold
  meas tran supply find v(vdd) at=$&t_sample
  echo "psrr_sample $&conversion $&residue $&supply"
  let conversion = conversion + 1
end
.endc
.end

* avemdac supply-rejection bench: 20 mVpp 1 MHz on VDD, 20 held residues
.include sim/fixture.sp
.include design/avemdac.sp

vdd vdd 0 dc {vdd} sin({vdd} 10m 1meg)
Vin vin 0 0.25

* print and largest step, chosen against a 0.1 ns run
* With the drawn network, 0.5 ns read 0.78 dB low at slow_cold and 0.25 ns 0.09 dB.
.param tstep=0.25n
.csparam tstep={tstep}

* KLU ran the bench 19 to 22% faster, the rejection within 0.001 dB
.option klu
.csparam supply_nominal={vdd}

.control
set num_threads=1
save v(ltp) v(lbp) v(ltn) v(lbn) v(vdd)
tran $&tstep 2200n

* the residue is frozen from the fall of P2E (97 ns); the supply is read there
* and the held residue just after it
* Each is echoed less its nominal value, because echo keeps six digits, and six
* digits of the whole 0.1 V residue are a 1 uV step on a disturbance of 25 uVpp.
let held = v(ltp) - v(lbp) - v(ltn) + v(lbn)

* two warm-up conversions, then 20 held residues, two periods of the tone
* Over the three corners and eight seeds, 20 residues read within 0.13 dB of 40,
* inside 1% of the limit, for 29 to 41% less time a run. A later start does not
* help, because at fast_hot and at some seeds the held residue still settles over
* the first conversions and a start at 3 or 4 moved the figure by up to 1.4 dB.
let conversion = 2
while conversion < 22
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

* avemdac settling waveform of a full-scale step, for the datasheet curve
.include sim/fixture.sp
.include design/avemdac.sp

vdd vdd 0 {vdd}

* four conversions at -0.39 V, a step to +0.39 V and a step back
Vin vin 0 pwl(0 -0.39 {4 * tconv + 0.1n} -0.39 {4 * tconv + 0.2n} 0.39
+ {5 * tconv + 0.1n} 0.39 {5 * tconv + 0.2n} -0.39)

.control
set num_threads=1
save v(outp) v(outn) v(ltp) v(lbp) v(ltn) v(lbn)

* the stage's own timing, written from the step on
tran 0.1n 600n 400n
let residue = v(outp) - v(outn)
let held = v(ltp) - v(lbp) - v(ltn) + v(lbn)
wrdata plot_settling.txt residue held
meas tran up_fast find held at=497.5n
meas tran down_fast find held at=597.5n
set up_fast = "$&up_fast"
set down_fast = "$&down_fast"

* settled values from an amplify phase ten times as long
alterparam tamp=500n
reset
tran 0.5n 3300n
let held = v(ltp) - v(lbp) - v(ltn) + v(lbn)
meas tran up_slow find held at=2747.5n
meas tran down_slow find held at=3297.5n
let up_error_mv = 1000 * ($up_fast - up_slow)
let down_error_mv = 1000 * ($down_fast - down_slow)
echo "settled_up_v = $&up_slow"
echo "settled_down_v = $&down_slow"
echo "up_error_mv = $&up_error_mv"
echo "down_error_mv = $&down_error_mv"
.endc
.end

* avemdac settling bench: full-scale steps against a tenfold amplify phase
.include sim/fixture.sp
.include design/avemdac.sp

vdd vdd 0 {vdd}

* print and largest step, chosen against a 0.1 ns run
.param tstep=0.5n
.csparam tstep={tstep}

* four conversions at -0.39 V, a step to +0.39 V and a step back
Vin vin 0 pwl(0 -0.39 {4 * tconv + 0.1n} -0.39 {4 * tconv + 0.2n} 0.39
+ {5 * tconv + 0.1n} 0.39 {5 * tconv + 0.2n} -0.39)

.control
set num_threads=1
save v(ltp) v(lbp) v(ltn) v(lbn)

* the stage's own timing, then an amplify phase ten times as long
tran $&tstep 600n
let held = v(ltp) - v(lbp) - v(ltn) + v(lbn)
meas tran up_fast find held at=497.5n
meas tran down_fast find held at=597.5n
set up_fast = "$&up_fast"
set down_fast = "$&down_fast"

alterparam tamp=500n
reset
tran $&tstep 3300n
let held = v(ltp) - v(lbp) - v(ltn) + v(lbn)
meas tran up_slow find held at=2747.5n
meas tran down_slow find held at=3297.5n

let error_mv = 1000 * abs($up_fast - up_slow)
if 1000 * abs($down_fast - down_slow) gt error_mv
  let error_mv = 1000 * abs($down_fast - down_slow)
end
echo "error_mv = $&error_mv"
.endc
.end

* avemdac amplify-phase noise spectrum and its contributors, for the datasheet curve
* An estimate from .noise of the amplify phase held static, as in noise.sp.
.include sim/amplify.sp

* reference source of the noise analysis; only the output noise is read
Vnoise_ref noise_ref 0 dc 0 ac 1
Rnoise_ref noise_ref 0 1k noisy=0

.control
set num_threads=1
set filetype=ascii

* operating point
op
let output_cm = (v(outp) + v(outn)) / 2
let output_cm_error_mv = (output_cm - v(vcm)) * 1000
let witness = v(witness)
echo "op_output_cm_error_mv = $&output_cm_error_mv"
let op_bad = (abs(output_cm_error_mv) gt 10) + (witness lt 0.99)

if op_bad > 0
  echo "operating point rejected: output common mode $&output_cm V, witness $&witness V"
else
  * one summary a point keeps every device's own spectrum and total
  noise v(outp, outn) vnoise_ref dec 20 1k 100g 1
  write plot_noise_totals.raw
  setplot previous
  write plot_noise_spectrum.raw

  * transfer onto the next stage's capacitors, the weighting of noise.sp
  alter voutp acmag = 0.5
  alter voutn acmag = 0.5
  alter voutn acphase = 180
  ac dec 20 1k 100g
  let held = mag((v(xload_cp.1) - v(lbp) - v(xload_cn.1) + v(lbn)) / (v(loadp) - v(loadn)))
  wrdata plot_noise_held.txt held
end
.endc

.end

* avemdac input-referred noise of the sampling and amplify phases
* ngspice has no periodic noise analysis and its devices are silent in transient, so
* this is an estimate from .noise of each phase held static.
.include sim/amplify.sp

* sampling phase: a second capacitor network in P1, input through 50 ohm per side
Vsinp_src sinp_src 0 dc 0.55 ac 1
Rsinp sinp_src sinp 50
Vsinn_src sinn_src 0 0.55
Rsinn sinn_src sinn 50
xsample vdd 0 sinp sinn sxp sxn soutp soutn vrefp vrefn vcm vcmx
+ high 0 high 0 high 0 high 0 high 0 high
+ bit0 bit1 bit2 bit3 bit4 bit5 bitb0 bitb1 bitb2 bitb3 bitb4 bitb5
+ 0 0 0 0 0 0 high high high high high high
+ bitb0 bitb1 bitb2 bitb3 bitb4 bitb5 bit0 bit1 bit2 bit3 bit4 bit5
+ avemdac_capnet
Rsoutp soutp vcm 1g noisy=0
Rsoutn soutn vcm 1g noisy=0

* charge sampled on Cs and Cf, as a differential voltage across their sum
* It is read across the capacitors' terminals, because the drawn network's MIM units
* have no names to reach inside. Each capacitor's 14 mohm of plate resistance then adds
* a flat 4kTR, about 5 uV rms up to 100 GHz, which raises the figure by under 0.2 uV.
* The trim units add about 1% through Cc and are left out.
.param cs=499.94f cf=488.21f
Bsampled sampled 0 v = (cs * v(xsample.bsp, sxp) + cf * v(xsample.bfp, sxp)
+ - cs * v(xsample.bsn, sxn) - cf * v(xsample.bfn, sxn)) / (cs + cf)

.control
set num_threads=1

* operating point
op
let output_cm = (v(outp) + v(outn)) / 2
let output_cm_error_mv = (output_cm - v(vcm)) * 1000
let summing = (v(xp) + v(xn)) / 2
let amp_supply_ua = i(vampsupply) * 1e6
let witness = v(witness)
echo "op_output_cm_v = $&output_cm"
echo "op_output_cm_error_mv = $&output_cm_error_mv"
echo "op_summing_node_v = $&summing"
echo "op_amp_supply_current_ua = $&amp_supply_ua"
* figures count only at a true DC solution with the output common mode within 10 mV of VCM
let op_bad = (abs(output_cm_error_mv) gt 10) + (witness lt 0.99)

* 1 kHz is the first bin of a 10,000-conversion record, longer than the SNDR test's 4096
set bounds = ( 1k 100 )
set tags = ( noise noise_from_100hz )
if op_bad > 0
  echo "operating point rejected: output common mode $&output_cm V, witness $&witness V"
else
  foreach index 1 2
    set bound = $bounds[$index]
    set tag = $tags[$index]
    noise v(sampled) vsinp_src dec 40 $bound 100g
    let sampling_uv = onoise_total * 1e6
    set sampling = $&sampling_uv

    * amplify phase at the outputs
    noise v(outp, outn) vsinp_src dec 40 $bound 100g
    let unfiltered_uv = onoise_total / 2 * 1e6
    set unfiltered = $&unfiltered_uv
    setplot previous
    set spectrum_plot = $curplot

    * The next stage samples the residue through its transmission gate, which passes
    * nothing of the switch and plate-resistor noise that reaches the outputs at tens
    * of GHz, so the output spectrum is weighted by the transfer onto its capacitors.
    alter voutp acmag = 0.5
    alter voutn acmag = 0.5
    alter voutn acphase = 180
    ac dec 40 $bound 100g
    alter voutp acmag = 0
    alter voutn acmag = 0
    let held = (v(xload_cp.1) - v(lbp) - v(xload_cn.1) + v(lbn)) / (v(loadp) - v(loadn))
    let density = ({$spectrum_plot}.onoise_spectrum * mag(held)) ^ 2
    let points = length(density)
    let f = real(frequency)
    let width = f[1, points - 1] - f[0, points - 2]
    let power = mean(width * (density[1, points - 1] + density[0, points - 2]) / 2) * (points - 1)
    let amplify_uv = sqrt(power) / 2 * 1e6
    let sampling_uv = $sampling
    let unfiltered_uv = $unfiltered
    let input_uv = sqrt(sampling_uv ^ 2 + amplify_uv ^ 2)
    echo "sampling_{$tag}_uv = $&sampling_uv"
    echo "amplify_{$tag}_uv = $&amplify_uv"
    echo "amplify_unfiltered_{$tag}_uv = $&unfiltered_uv"
    echo "input_{$tag}_uv = $&input_uv"
  end

  * DC paths out of the band: the density at 100 Hz with their inductors 100 times larger
  * Below 1 kHz most of the density is the input pair's gate-current noise, integrated on
  * the summing nodes. The stage resets those nodes in every P1, so .noise over-reads it.
  noise v(outp, outn) vsinp_src dec 10 100 1k
  setplot previous
  let density = onoise_spectrum[0]
  set as_drawn = $&density
  alter lcfp = 100g
  alter lcfn = 100g
  alter lcmref = 100meg
  noise v(outp, outn) vsinp_src dec 10 100 1k
  setplot previous
  let change_pct = abs(onoise_spectrum[0] / $as_drawn - 1) * 100
  echo "dc_path_change_100hz_pct = $&change_pct"
end
.endc

.end

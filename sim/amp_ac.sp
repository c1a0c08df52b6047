* avemdac amplifier open-loop gain at 1 Hz in the amplify configuration
.include sim/amplify.sp

* cascode-gate holds, open in the boosted run
* For the unboosted run they become 1 F, which holds each booster output and the
* cascode gates that it drives at their DC level while the booster keeps its bias.
Choldnp ngatep 0 0
Choldnn ngaten 0 0
Choldpp pgatep 0 0
Choldpn pgaten 0 0

.control
set num_threads=1

* balanced outputs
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

if op_bad > 0
  echo "operating point rejected: output common mode $&output_cm V, witness $&witness V"
else
  * the loop is driven in series at the outputs, so the gain reads across the amplifier alone
  alter voutp acmag = 0.5
  alter voutn acmag = 0.5
  alter voutn acphase = 180
  ac lin 1 1 1
  let gain = -(v(outp) - v(outn)) / (v(xp) - v(xn))
  let dc_gain_db = db(gain)
  let dc_gain_phase_deg = ph(gain) * 180 / pi
  let booster_n_gain_db = db((v(bnoutp) - v(bnoutn)) / (v(xamp.foldp) - v(xamp.foldn)))
  let booster_p_gain_db = db((v(bpoutp) - v(bpoutn)) / (v(xamp.topp) - v(xamp.topn)))
  echo "dc_gain_db = $&dc_gain_db"
  echo "dc_gain_phase_deg = $&dc_gain_phase_deg"
  echo "booster_n_gain_db = $&booster_n_gain_db"
  echo "booster_p_gain_db = $&booster_p_gain_db"

  alter choldnp = 1
  alter choldnn = 1
  alter choldpp = 1
  alter choldpn = 1
  ac lin 1 1 1
  let unboosted_gain_db = db((v(outp) - v(outn)) / (v(xp) - v(xn)))
  echo "unboosted_gain_db = $&unboosted_gain_db"
end

* gain at full-scale swing, each output held 0.2 V from VCM both ways
* alterparam takes a reset, which also takes the holds out again.
* the worst lives in shell variables, because every analysis opens a new plot
set fullscale_worst = 1000
set fullscale_bad = 0
foreach level 0.2 -0.2
  alterparam swing = $level
  reset
  if $level > 0
    set name = swing_high
  else
    set name = swing_low
  end
  op
  let output_cm_error_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1000
  let output_diff = v(outp) - v(outn)
  echo "op_{$name}_output_diff_v = $&output_diff"
  echo "op_{$name}_output_cm_error_mv = $&output_cm_error_mv"
  if (abs(output_cm_error_mv) gt 10) + (v(witness) lt 0.99) > 0
    echo "operating point rejected at $name: output common mode error $&output_cm_error_mv mV"
    set fullscale_bad = 1
  else
    alter voutp acmag = 0.5
    alter voutn acmag = 0.5
    alter voutn acphase = 180
    ac lin 1 1 1
    let gain_db = db(-(v(outp) - v(outn)) / (v(xp) - v(xn)))
    echo "dc_gain_{$name}_db = $&gain_db"
    if gain_db < $fullscale_worst
      set fullscale_worst = "$&gain_db"
    end
  end
end
if $fullscale_bad = 0
  echo "dc_gain_fullscale_db = $fullscale_worst"
end

.endc

.end

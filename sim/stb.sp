* avemdac loop stability: Tian's method at every loop of the amplify configuration
.include sim/amplify.sp

* current injection at the driving end of each loop join
Ioutp 0 outp dc 0 ac 0
Ioutn 0 outn dc 0 ac 0
Ingatep 0 bnoutp dc 0 ac 0
Ingaten 0 bnoutn dc 0 ac 0
Ipgatep 0 bpoutp dc 0 ac 0
Ipgaten 0 bpoutn dc 0 ac 0
Icmgate 0 cmout dc 0 ac 0
Ibncm 0 bncmout dc 0 ac 0
Ibpcm 0 bpcmout dc 0 ac 0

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

* loops, each with its join sources, injection sources and the nodes on either side.
* The differential loops are driven equal and opposite on both sides, the common-mode
* loops at their single join. The amplify common-mode loop opens at the CMFB pair,
* because a source at the outputs would leave the CMFB closed behind it.
set loops = ( amplify booster_n booster_p amplify_cm booster_n_cm booster_p_cm )
set sides = ( 2 2 2 1 1 1 )
set vsrc_p = ( voutp vngatep vpgatep vcmgate vbncm vbpcm )
set vsrc_n = ( voutn vngaten vpgaten none none none )
set isrc_p = ( ioutp ingatep ipgatep icmgate ibncm ibpcm )
set isrc_n = ( ioutn ingaten ipgaten none none none )
set drive_p = ( outp bnoutp bpoutp cmout bncmout bpcmout )
set drive_n = ( outn bnoutn bpoutn cmout bncmout bpcmout )
set gate_p = ( loadp ngatep pgatep cmgate bncmgate bpcmgate )
set gate_n = ( loadn ngaten pgaten cmgate bncmgate bpcmgate )

* joins at the driver's own input, where a loop has one the bench can reach
set inputs = ( 2 0 0 0 0 0 )
set input_p = ( vxgatep none none none none none )
set input_n = ( vxgaten none none none none none )
set return_p = ( xp none none none none none )
set return_n = ( xn none none none none none )
set pin_p = ( xgatep none none none none none )
set pin_n = ( xgaten none none none none none )

if op_bad > 0
  echo "operating point rejected: output common mode $&output_cm V, witness $&witness V"
else
  foreach index 1 2 3 4 5 6
    set loop = $loops[$index]
    set two = $sides[$index]
    set vp = $vsrc_p[$index]
    set vn = $vsrc_n[$index]
    set ip = $isrc_p[$index]
    set inn = $isrc_n[$index]
    set xp = $drive_p[$index]
    set xn = $drive_n[$index]
    set yp = $gate_p[$index]
    set yn = $gate_n[$index]
    set input = $inputs[$index]
    set wp = $input_p[$index]
    set wn = $input_n[$index]
    set rp = $return_p[$index]
    set rn = $return_n[$index]
    set gp = $pin_p[$index]
    set gn = $pin_n[$index]

    * voltage injection at the driver's own input
    * The joins leave closed any path from the driver's output back to its own input
    * that bypasses them (the drawn core couples each output to a summing node), and that path's own return
    * difference comes off their low-frequency reading. At the input pins every return
    * path lands on the driving side. The pins' own current lifts this reading by about
    * their capacitance over the summing node's, so the margin still comes from the joins.
    if $input > 0
      alter $wp acmag = 1
      if $input eq 2
        alter $wn acmag = 1
        alter $wn acphase = 180
      end
      ac lin 1 1k 1k
      if $input eq 2
        let returned = -(v($rp) - v($rn)) / (v($gp) - v($gn))
      else
        let returned = -v($rp) / v($gp)
      end
      let returned_db = db(returned)
      echo "loop_gain_{$loop}_1k_db = $&returned_db"
      alter $wp acmag = 0
      if $input eq 2
        alter $wn acmag = 0
      end
    end

    * voltage injection: the join source lifts the gate side against the driving side
    alter $vp acmag = 1
    if $two eq 2
      alter $vn acmag = 1
      alter $vn acphase = 180
    end
    ac dec 40 1 100g
    if $two eq 2
      let tv = -(v($xp) - v($xn)) / (v($yp) - v($yn))
    else
      let tv = -v($xp) / v($yp)
    end
    set vplot = $curplot
    alter $vp acmag = 0
    if $two eq 2
      alter $vn acmag = 0
    end

    * current injection into the joined node
    alter $ip acmag = 1
    if $two eq 2
      alter $inn acmag = 1
      alter $inn acphase = 180
    end
    ac dec 40 1 100g
    if $two eq 2
      let into_gate = -(i($vp) - i($vn))
    else
      let into_gate = -i($vp)
    end
    let into_drive = $two - into_gate
    alter $ip acmag = 0
    if $two eq 2
      alter $inn acmag = 0
    end

    * Tian's combination of the two runs, with Ti = into_drive / into_gate multiplied
    * through, so that a gate side that draws no current stays finite
    let tv = {$vplot}.tv
    let gain = (tv * into_drive - into_gate) / (tv * into_gate + into_drive + 2 * into_gate)
    let magnitude = mag(gain)
    let phase_deg = cph(gain) * 180 / pi
    let low_db = db(magnitude[0])
    echo "loop_gain_{$loop}_db = $&low_db"
    meas ac join_1k find magnitude at = 1k
    let join_1k_db = db(join_1k)
    echo "loop_gain_{$loop}_join_1k_db = $&join_1k_db"
    let last = length(magnitude) - 1

    * The last fall through unity is the crossover. The amplify common-mode loop
    * also dips below unity between a few tens of Hz and tens of kHz, where the CMFB
    * anchor holds CMOUT against the DC path and the sense capacitors alone, and its
    * phase turns a whole circle there. The margin is therefore the angle between
    * the loop gain at the crossover and -1, with the phase taken modulo 360 degrees.
    if (vecmax(magnitude) gt 1) and (magnitude[last] lt 1)
      meas ac crossover_hz when magnitude = 1 fall = last
      meas ac crossover_phase_deg find phase_deg when magnitude = 1 fall = last
      let unity_mhz = crossover_hz / 1e6
      let wrapped = crossover_phase_deg - 360 * floor((crossover_phase_deg + 180) / 360)
      let margin = 180 - abs(wrapped)
      echo "ugf_{$loop}_mhz = $&unity_mhz"
      echo "pm_{$loop}_deg = $&margin"
    else
      echo "loop $loop never crosses unity gain between 1 Hz and 100 GHz"
    end
  end

  * open-loop gain at 1 Hz as the amp_ac bench reads it, times the feedback factor
  alter voutp acmag = 0.5
  alter voutn acmag = 0.5
  alter voutn acphase = 180
  ac lin 1 1 1
  let open_loop_db = db(-(v(outp) - v(outn)) / (v(xp) - v(xn)))
  set open_loop = $&open_loop_db
  alter voutp acmag = 0
  alter voutn acmag = 0
  alter vxgatep acmag = 1
  alter vxgaten acmag = 1
  alter vxgaten acphase = 180
  ac lin 1 1k 1k
  let feedback = mag((v(xp) - v(xn)) / (v(loadp) - v(loadn)))
  let open_loop_db = $open_loop
  let expected_db = open_loop_db + db(feedback)
  echo "open_loop_gain_db = $&open_loop_db"
  echo "feedback_factor_amplify = $&feedback"
  echo "loop_gain_amplify_from_dc_gain_db = $&expected_db"
end
.endc

.end

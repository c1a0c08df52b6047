* avemdac loop gain of the amplify and booster loops, for the datasheet curves
.include sim/amplify.sp

* current injection at the driving end of each differential loop join
Ioutp 0 outp dc 0 ac 0
Ioutn 0 outn dc 0 ac 0
Ingatep 0 bnoutp dc 0 ac 0
Ingaten 0 bnoutn dc 0 ac 0
Ipgatep 0 bpoutp dc 0 ac 0
Ipgaten 0 bpoutn dc 0 ac 0

.control
set num_threads=1

* operating point
op
let output_cm = (v(outp) + v(outn)) / 2
let output_cm_error_mv = (output_cm - v(vcm)) * 1000
let witness = v(witness)
echo "op_output_cm_error_mv = $&output_cm_error_mv"
let op_bad = (abs(output_cm_error_mv) gt 10) + (witness lt 0.99)

* the three differential loops of stb.sp, each written to plot_loop_NAME.txt
set loops = ( amplify booster_n booster_p )
set vsrc_p = ( voutp vngatep vpgatep )
set vsrc_n = ( voutn vngaten vpgaten )
set isrc_p = ( ioutp ingatep ipgatep )
set isrc_n = ( ioutn ingaten ipgaten )
set drive_p = ( outp bnoutp bpoutp )
set drive_n = ( outn bnoutn bpoutn )
set gate_p = ( loadp ngatep pgatep )
set gate_n = ( loadn ngaten pgaten )

if op_bad > 0
  echo "operating point rejected: output common mode $&output_cm V, witness $&witness V"
else
  foreach index 1 2 3
    set loop = $loops[$index]
    set vp = $vsrc_p[$index]
    set vn = $vsrc_n[$index]
    set ip = $isrc_p[$index]
    set inn = $isrc_n[$index]
    set xp = $drive_p[$index]
    set xn = $drive_n[$index]
    set yp = $gate_p[$index]
    set yn = $gate_n[$index]

    * voltage injection
    alter $vp acmag = 1
    alter $vn acmag = 1
    alter $vn acphase = 180
    ac dec 40 1 100g
    let tv = -(v($xp) - v($xn)) / (v($yp) - v($yn))
    set vplot = $curplot
    alter $vp acmag = 0
    alter $vn acmag = 0

    * current injection
    alter $ip acmag = 1
    alter $inn acmag = 1
    alter $inn acphase = 180
    ac dec 40 1 100g
    let into_gate = -(i($vp) - i($vn))
    let into_drive = 2 - into_gate
    alter $ip acmag = 0
    alter $inn acmag = 0

    * Tian's combination, as in stb.sp
    let tv = {$vplot}.tv
    let gain = (tv * into_drive - into_gate) / (tv * into_gate + into_drive + 2 * into_gate)
    let magnitude_db = db(gain)
    let phase_deg = cph(gain) * 180 / pi
    wrdata plot_loop_{$loop}.txt magnitude_db phase_deg
  end

  * amplify loop by voltage injection at the input pins, as stb.sp reads it at 1 kHz
  alter vxgatep acmag = 1
  alter vxgaten acmag = 1
  alter vxgaten acphase = 180
  ac dec 40 1 100g
  let returned = -(v(xp) - v(xn)) / (v(xgatep) - v(xgaten))
  let magnitude_db = db(returned)
  let phase_deg = cph(returned) * 180 / pi
  wrdata plot_loop_amplify_input.txt magnitude_db phase_deg
end
.endc

.end

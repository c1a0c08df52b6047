* Tian's method on loops of ideal elements whose loop gain is known in closed form

* differential two-pole loop, broken between drivep/driven and gatep/gaten
* The 20 kohm across the driving nodes loads the differential mode only, so a
* common-mode answer in place of the differential one would show.
Rinp gatep 0 100k
Cinp gatep 0 20f
Rinn gaten 0 100k
Cinn gaten 0 20f
G1p o1p 0 gatep 0 100u
R1p o1p 0 1meg
C1p o1p 0 1p
G1n o1n 0 gaten 0 100u
R1n o1n 0 1meg
C1n o1n 0 1p
G2p 0 drivep o1p 0 1m
R2p drivep 0 10k
C2p drivep 0 20f
G2n 0 driven o1n 0 1m
R2n driven 0 10k
C2n driven 0 20f
Rdm drivep driven 20k
Vjoinp gatep drivep dc 0 ac 0
Vjoinn gaten driven dc 0 ac 0
Ijoinp 0 drivep dc 0 ac 0
Ijoinn 0 driven dc 0 ac 0

* single-ended two-pole loop, broken between drive and gate
Rin gate 0 100k
Cin gate 0 20f
G1 o1 0 gate 0 100u
R1 o1 0 1meg
C1 o1 0 1p
G2 0 drive o1 0 1m
R2 drive 0 10k
C2 drive 0 20f
Vjoin gate drive dc 0 ac 0
Ijoin 0 drive dc 0 ac 0

* a loop below unity gain everywhere, which must print no margin
Rweak_in weak_gate 0 100k
G1weak weak_o1 0 weak_gate 0 1u
R1weak weak_o1 0 100k
G2weak 0 weak_drive weak_o1 0 10u
R2weak weak_drive 0 10k
Vweak weak_gate weak_drive dc 0 ac 0
Iweak 0 weak_drive dc 0 ac 0

.control
set num_threads=1
set loops = ( differential single weak )
set sides = ( 2 1 1 )
set vsrc_p = ( vjoinp vjoin vweak )
set vsrc_n = ( vjoinn none none )
set isrc_p = ( ijoinp ijoin iweak )
set isrc_n = ( ijoinn none none )
set drive_p = ( drivep drive weak_drive )
set drive_n = ( driven drive weak_drive )
set gate_p = ( gatep gate weak_gate )
set gate_n = ( gaten gate weak_gate )
set inputs = ( 0 0 0 )
set input_p = ( none none none )
set input_n = ( none none none )
set return_p = ( none none none )
set return_n = ( none none none )
set pin_p = ( none none none )
set pin_n = ( none none none )

* method, as in the stability bench
  foreach index 1 2 3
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

* closed forms: gm1 Z1 gm2 Zdrive, with the gate side's own load across the driving node
let s = 2 * pi * j(frequency)
let first = 100u / (1 / 1meg + s * 1p)
let exact_differential = first * 1m / (1 / 10k + s * 20f + 1 / 100k + s * 20f + 2 / 20k)
let exact_single = first * 1m / (1 / 10k + s * 20f + 1 / 100k + s * 20f)
foreach loop differential single
  let magnitude = mag(exact_{$loop})
  let phase_deg = cph(exact_{$loop}) * 180 / pi
  meas ac unity when magnitude = 1 fall = 1
  meas ac phase_unity find phase_deg when magnitude = 1 fall = 1
  let unity_mhz = unity / 1e6
  let margin = 180 + phase_unity
  let low_db = db(magnitude[0])
  echo "expected_loop_gain_{$loop}_db = $&low_db"
  echo "expected_ugf_{$loop}_mhz = $&unity_mhz"
  echo "expected_pm_{$loop}_deg = $&margin"
end
.endc

.end

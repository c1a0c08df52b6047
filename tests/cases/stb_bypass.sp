* Tian's method on a loop whose driver couples its output back to its own input

* differential two-stage loop with a high-impedance output, like a folded cascode
* The joins at the outputs (drive and load) and at the driver's input pins (pin and
* sum) are zero-volt sources. Each half's 1 fF from drive to pin is inside the driver,
* so it bypasses both joins, and with 120 dB of open-loop gain it closes a loop of
* about 59 dB around the driver alone.
G1p o1p 0 pinp 0 1m
R1p o1p 0 10k
C1p o1p 0 20f
G2p 0 drivep o1p 0 1m
R2p drivep 0 100meg
C2p drivep 0 100f
Cgp pinp 0 2f
Cxp drivep pinp 1f
Vjoinp loadp drivep dc 0 ac 0
Ijoinp 0 drivep dc 0 ac 0
CLp loadp 0 1p
Cfp loadp sump 0.5p
Csp sump 0 0.6p
Rsump sump 0 1t
Vpinp pinp sump dc 0 ac 0

G1n o1n 0 pinn 0 1m
R1n o1n 0 10k
C1n o1n 0 20f
G2n 0 driven o1n 0 1m
R2n driven 0 100meg
C2n driven 0 100f
Cgn pinn 0 2f
Cxn driven pinn 1f
Vjoinn loadn driven dc 0 ac 0
Ijoinn 0 driven dc 0 ac 0
CLn loadn 0 1p
Cfn loadn sumn 0.5p
Csn sumn 0 0.6p
Rsumn sumn 0 1t
Vpinn pinn sumn dc 0 ac 0

.control
set num_threads=1
set loops = ( bypass )
set sides = ( 2 )
set vsrc_p = ( vjoinp )
set vsrc_n = ( vjoinn )
set isrc_p = ( ijoinp )
set isrc_n = ( ijoinn )
set drive_p = ( drivep )
set drive_n = ( driven )
set gate_p = ( loadp )
set gate_n = ( loadn )
set inputs = ( 2 )
set input_p = ( vpinp )
set input_n = ( vpinn )
set return_p = ( sump )
set return_n = ( sumn )
set pin_p = ( pinp )
set pin_n = ( pinn )

* method, as in the stability bench
  foreach index 1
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

* closed form: the return ratio of the first transconductor, with every path of the
* half circuit in place, outputs joined to loads and pins to sums
let s = 2 * pi * j(frequency)
let first = 1m / (1 / 10k + s * 20f)
let output = 1 / 100meg + s * (100f + 1p + 0.5p + 1f)
let summing = 1 / 1t + s * (0.6p + 2f + 0.5p + 1f)
let coupling = s * (0.5p + 1f)
let exact = first * 1m * coupling / (output * summing - coupling ^ 2)
let magnitude = mag(exact)
let phase_deg = cph(exact) * 180 / pi
meas ac unity when magnitude = 1 fall = 1
meas ac phase_unity find phase_deg when magnitude = 1 fall = 1
meas ac exact_1k find magnitude at = 1k
let unity_mhz = unity / 1e6
let margin = 180 + phase_unity
let low_db = db(magnitude[0])
let exact_1k_db = db(exact_1k)
echo "expected_loop_gain_bypass_db = $&low_db"
echo "expected_loop_gain_bypass_1k_db = $&exact_1k_db"
echo "expected_ugf_bypass_mhz = $&unity_mhz"
echo "expected_pm_bypass_deg = $&margin"
.endc

.end

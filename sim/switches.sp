* avemdac switches: on-resistance and tracking time constant of every switch type

vdd vdd 0 {vdd}

* levels, each with a copy 1 mV above it for the forced nodes
vsig sig 0 0.55
vsigd sigd sig 1m
vcmx vcmx 0 0.3
vcmxd vcmxd vcmx 1m
vcm vcm 0 0.55
vcmd vcmd vcm 1m
vrefp vrefp 0 0.75
vrefpd vrefpd vrefp 1m
vrefn vrefn 0 0.35
vrefnd vrefnd vrefn 1m

* sampling phase, code 63
xs vdd 0 sig sig s_xp vcmx sig s_on vrefp vrefn vcm vcmx
+ vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0
+ 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd
+ avemdac_capnet
vins xs.bsp sigd 0
vinf xs.bfp sigd 0
vrst s_on sigd 0
vts0 xs.tbp0 sigd 0
vts5 xs.tbp5 sigd 0
vsum s_xp vcmxd 0
vtres xs.tp vcmxd 0

* amplify phase with D = +1, code 63
xf vdd 0 sig sig vcmx vcmx sig sig vrefp vrefn vcm vcmx
+ 0 vdd 0 vdd 0 vdd 0 0 vdd 0 vdd
+ 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0
+ 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd
+ avemdac_capnet
vflip xf.bfp sigd 0
vta0 xf.tbp0 sigd 0
vta5 xf.tbp5 sigd 0
vdpp xf.bsp vrefpd 0
vdpn xf.bsn vrefnd 0
rftp xf.tp vcmx 1g
rftn xf.tn vcmx 1g

* amplify phase with D = -1, code 63
xn vdd 0 sig sig vcmx vcmx sig sig vrefp vrefn vcm vcmx
+ 0 vdd 0 vdd 0 0 vdd 0 vdd vdd 0
+ 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0
+ 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd
+ avemdac_capnet
vdnp xn.bsp vrefnd 0
vdnn xn.bsn vrefpd 0
rntp xn.tp vcmx 1g
rntn xn.tn vcmx 1g

* amplify phase with D = 0, code 0
xz vdd 0 sig sig vcmx vcmx sig sig vrefp vrefn vcm vcmx
+ 0 vdd 0 vdd 0 0 vdd vdd 0 0 vdd
+ 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0
+ avemdac_capnet
vdz xz.bsp vcmd 0
vtz0 xz.tbp0 vcmd 0
vtz5 xz.tbp5 vcmd 0
rztp xz.tp vcmx 1g
rztn xz.tn vcmx 1g

* tracking in place: sampling phase, code 63, differential drive through 50 ohm per side
et t_src 0 sig 0 1
vacp t_p t_src dc 0 ac 1
vacn t_n t_src dc 0 ac 1 180
rinp t_p t_inp 50
rinn t_n t_inn 50
xt vdd 0 t_inp t_inn t_xp t_xn t_op t_on vrefp vrefn vcm vcmx
+ vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0
+ 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd
+ avemdac_capnet
rtop t_op vcm 1g
rton t_on vcm 1g

.control
set num_threads=1

* on-resistance from 1 mV across each forced switch, over the signal range
dc vsig 0.35 0.75 0.01
let r_in_cs = 1m / abs(i(vins))
let r_in_cf = 1m / abs(i(vinf))
let r_flip = 1m / abs(i(vflip))
let r_reset = 1m / abs(i(vrst))
let r_trim_unit_sample = 1m / abs(i(vts0))
let r_trim_unit_flip = 1m / abs(i(vta0))
let r_trim_group5_sample = 1m / abs(i(vts5))
let r_trim_group5_flip = 1m / abs(i(vta5))
let r_dac_refp = 1m / abs(i(vdpp))
let r_dac_refn = 1m / abs(i(vdpn))
let r_dac_refn_swap = 1m / abs(i(vdnp))
let r_dac_refp_swap = 1m / abs(i(vdnn))
let r_dac_cm = 1m / abs(i(vdz))
let r_trim_unit_cm = 1m / abs(i(vtz0))
let r_trim_group5_cm = 1m / abs(i(vtz5))
let r_summing = 1m / abs(i(vsum))
let r_trim_reset = 1m / abs(i(vtres))

let input_r_max_ohm = vecmax(r_in_cs)
let input_r_min_ohm = vecmin(r_in_cs)
let input_cf_r_max_ohm = vecmax(r_in_cf)
let flip_r_max_ohm = vecmax(r_flip)
let flip_r_min_ohm = vecmin(r_flip)
let reset_r_max_ohm = vecmax(r_reset)
let reset_r_min_ohm = vecmin(r_reset)
let trim_unit_sample_r_max_ohm = vecmax(r_trim_unit_sample)
let trim_unit_flip_r_max_ohm = vecmax(r_trim_unit_flip)
let trim_group5_sample_r_max_ohm = vecmax(r_trim_group5_sample)
let trim_group5_flip_r_max_ohm = vecmax(r_trim_group5_flip)
let dac_refp_r_ohm = vecmax(r_dac_refp)
let dac_refn_r_ohm = vecmax(r_dac_refn)
let dac_refn_swap_r_ohm = vecmax(r_dac_refn_swap)
let dac_refp_swap_r_ohm = vecmax(r_dac_refp_swap)
let dac_cm_r_ohm = vecmax(r_dac_cm)
let trim_unit_cm_r_ohm = vecmax(r_trim_unit_cm)
let trim_group5_cm_r_ohm = vecmax(r_trim_group5_cm)
let summing_r_ohm = vecmax(r_summing)
let trim_reset_r_ohm = vecmax(r_trim_reset)

* amplify-phase time constants on Cf (0.49 pF) and Cs (0.5 pF)
let flip_tau_max_ns = flip_r_max_ohm * 0.49e-12 * 1e9
let flip_tau_spread_ns = (flip_r_max_ohm - flip_r_min_ohm) * 0.49e-12 * 1e9
let dac_r_worst = vecmax(r_dac_refp)
let dac_r_worst = max(dac_r_worst, vecmax(r_dac_refn))
let dac_r_worst = max(dac_r_worst, vecmax(r_dac_refn_swap))
let dac_r_worst = max(dac_r_worst, vecmax(r_dac_refp_swap))
let dac_r_worst = max(dac_r_worst, vecmax(r_dac_cm))
let dac_tau_max_ns = dac_r_worst * 0.5e-12 * 1e9

foreach name input_r_max_ohm input_r_min_ohm input_cf_r_max_ohm flip_r_max_ohm flip_r_min_ohm flip_tau_max_ns flip_tau_spread_ns reset_r_max_ohm reset_r_min_ohm trim_unit_sample_r_max_ohm trim_unit_flip_r_max_ohm trim_group5_sample_r_max_ohm trim_group5_flip_r_max_ohm dac_refp_r_ohm dac_refn_r_ohm dac_refn_swap_r_ohm dac_refp_swap_r_ohm dac_cm_r_ohm dac_tau_max_ns trim_unit_cm_r_ohm trim_group5_cm_r_ohm summing_r_ohm trim_reset_r_ohm
  let value = {$name}
  echo "$name = $&value"
end

* tracking delay of the charge on each capacitor at 1 MHz, from the phase of
* the voltage across it. The extremes are kept in shell variables because every
* analysis starts a new plot and takes the vectors of the last one out of scope.
set cs_max = -1
set cs_min = 1
set cf_max = -1
set cf_min = 1
set unit_max = -1
set unit_min = 1
set group5_max = -1
set group5_min = 1
foreach level 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75
  alter vsig dc = $level
  op
  ac lin 1 1meg 1meg
  let omega = 2 * pi * 1e6
  let tau_cs = real(-ph(v(xt.bsp) - v(t_xp)) / omega)
  let tau_cf = real(-ph(v(xt.bfp) - v(t_xp)) / omega)
  let tau_unit = real(-ph(v(xt.tbp0) - v(xt.tp)) / omega)
  let tau_group5 = real(-ph(v(xt.tbp5) - v(xt.tp)) / omega)
  let tau_cs_ns = tau_cs * 1e9
  let tau_cf_ns = tau_cf * 1e9
  let tau_unit_ns = tau_unit * 1e9
  let tau_group5_ns = tau_group5 * 1e9
  echo "level $level V: tau Cs $&tau_cs_ns ns, Cf $&tau_cf_ns ns, trim unit $&tau_unit_ns ns, group 5 $&tau_group5_ns ns"
  if tau_cs > $cs_max
    set cs_max = "$&tau_cs"
  end
  if tau_cs < $cs_min
    set cs_min = "$&tau_cs"
  end
  if tau_cf > $cf_max
    set cf_max = "$&tau_cf"
  end
  if tau_cf < $cf_min
    set cf_min = "$&tau_cf"
  end
  if tau_unit > $unit_max
    set unit_max = "$&tau_unit"
  end
  if tau_unit < $unit_min
    set unit_min = "$&tau_unit"
  end
  if tau_group5 > $group5_max
    set group5_max = "$&tau_group5"
  end
  if tau_group5 < $group5_min
    set group5_min = "$&tau_group5"
  end
end

* the spread is taken on each capacitor, and the worst of Cs and Cf printed
let input_tau_max_ns = max($cs_max, $cf_max) * 1e9
let input_tau_spread_ns = max($cs_max - $cs_min, $cf_max - $cf_min) * 1e9
let trim_tau_max_ns = max($unit_max, $group5_max) * 1e9
let trim_tau_spread_ns = max($unit_max - $unit_min, $group5_max - $group5_min) * 1e9
foreach name input_tau_max_ns input_tau_spread_ns trim_tau_max_ns trim_tau_spread_ns
  let value = {$name}
  echo "$name = $&value"
end
.endc

.end

* avemdac operating point: amplifier and bias held at the amplify-phase steady state

vdd vdd 0 {vdd}

* bench current and common mode
Iibias vdd ibias 10u
Ribias vdd ibias 10meg
Vvcm vcm 0 0.55

* bias and amplifier in the amplify phase, loop pairs joined as in the stage
xbias vdd 0 ibias vbp vbpc vbn vbnc vcmx cmc gnp gnn gpp gpn 0 vdd avemdac_bias
xamp vdd 0 xp xn outp outn vcm vbp vbpc vbn vbnc 0 vdd vdd 0
+ gnp gnn gnp gnn gpp gpn gpp gpn cmc cmc bncm bncm bpcm bpcm avemdac_amp

* switched-capacitor steady state at DC
* Each Cf is replaced by its steady voltage VCM - VCMX behind a resistor, and the
* refresh capacitors by their mean conductance (2 x 50 fF at 10 MHz, 1 Mohm) from the
* refresh voltage. We use 1 Mohm and not 1 Gohm for the summing nodes too, because the
* gate leakage of the sinks on CMC (about 40 pA at tt) would drop 40 mV across 1 Gohm.
Bcfp cfp xp v = v(vcm) - v(vcmx)
Rcfp outp cfp 1meg
Bcfn cfn xn v = v(vcm) - v(vcmx)
Rcfn outn cfn 1meg
Brefresh refresh 0 v = (v(outp) + v(outn)) / 2 - v(vcm) + v(vbn)
Rrefresh refresh cmc 1meg

.control
set num_threads=1
op

* levels
let folding_node_v = (v(xamp.foldp) + v(xamp.foldn)) / 2
let pmos_cascode_source_v = (v(xamp.topp) + v(xamp.topn)) / 2
let booster_n_output_v = (v(gnp) + v(gnn)) / 2
let booster_p_output_v = (v(gpp) + v(gpn)) / 2
let booster_n_error_mv = 1000 * (booster_n_output_v - v(vbnc))
let booster_p_error_mv = 1000 * (booster_p_output_v - v(vbpc))
let vcmx_v = v(vcmx)
let output_cm_v = (v(outp) + v(outn)) / 2
let output_cm_error_mv = 1000 * (output_cm_v - v(vcm))
let summing_node_v = (v(xp) + v(xn)) / 2
let tail_current_ua = 1e6 * @n.xamp.xota.xmtail.nsg13_lv_pmos[ids]
let input_gm_ms = 1000 * @n.xamp.xota.xminp.nsg13_lv_pmos[gm]
let supply_current_ua = -1e6 * i(vdd)
echo "folding_node_v = $&folding_node_v"
echo "pmos_cascode_source_v = $&pmos_cascode_source_v"
echo "booster_n_output_v = $&booster_n_output_v"
echo "booster_p_output_v = $&booster_p_output_v"
echo "vbnc_v = $&v(vbnc)"
echo "vbpc_v = $&v(vbpc)"
echo "booster_n_error_mv = $&booster_n_error_mv"
echo "booster_p_error_mv = $&booster_p_error_mv"
echo "vcmx_v = $&vcmx_v"
echo "summing_node_v = $&summing_node_v"
echo "output_cm_v = $&output_cm_v"
echo "output_cm_error_mv = $&output_cm_error_mv"
echo "tail_current_ua = $&tail_current_ua"
echo "input_gm_ms = $&input_gm_ms"
echo "supply_current_ua = $&supply_current_ua"

* vds - vdsat of the OTA, then of each booster
* PSP reports vds and vdss as magnitudes for either polarity.
set block = xota
set pmos_list = ( xmtail xminp xminn xmsrcp xmsrcn xmpcasp xmpcasn )
set nmos_list = ( xmncasp xmncasn xmsinkp xmsinkn xmcmp xmcmn )
let worst = 1
set worst_device = none
foreach device $pmos_list
  let margin = @n.xamp.{$block}.{$device}.nsg13_lv_pmos[vds] - @n.xamp.{$block}.{$device}.nsg13_lv_pmos[vdss]
  let margin_mv = 1000 * margin
  echo "margin $block $device $&margin_mv mV"
  if margin lt worst
    let worst = margin
    set worst_device = $device
  end
end
foreach device $nmos_list
  let margin = @n.xamp.{$block}.{$device}.nsg13_lv_nmos[vds] - @n.xamp.{$block}.{$device}.nsg13_lv_nmos[vdss]
  let margin_mv = 1000 * margin
  echo "margin $block $device $&margin_mv mV"
  if margin lt worst
    let worst = margin
    set worst_device = $device
  end
end
let vdsat_margin_min_mv = 1000 * worst
echo "worst OTA device: $worst_device"
echo "vdsat_margin_min_mv = $&vdsat_margin_min_mv"

set block = xboostn
set pmos_list = ( xmtail xmtailcas xminp xminn xmsrcp xmsrcn xmcmp xmcmn xmpcasp xmpcasn )
set nmos_list = ( xmsinkp xmsinkn xmncasp xmncasn )
let worst = 1
foreach device $pmos_list
  let margin = @n.xamp.{$block}.{$device}.nsg13_lv_pmos[vds] - @n.xamp.{$block}.{$device}.nsg13_lv_pmos[vdss]
  if margin lt worst
    let worst = margin
    set worst_device = $device
  end
end
foreach device $nmos_list
  let margin = @n.xamp.{$block}.{$device}.nsg13_lv_nmos[vds] - @n.xamp.{$block}.{$device}.nsg13_lv_nmos[vdss]
  if margin lt worst
    let worst = margin
    set worst_device = $device
  end
end
let booster_n_margin_min_mv = 1000 * worst
echo "worst booster_n device: $worst_device"
echo "booster_n_margin_min_mv = $&booster_n_margin_min_mv"

set block = xboostp
set pmos_list = ( xmsrcp xmsrcn xmpcasp xmpcasn )
set nmos_list = ( xmtail xmtailcas xminp xminn xmncasp xmncasn xmsinkp xmsinkn xmcmp xmcmn )
let worst = 1
foreach device $pmos_list
  let margin = @n.xamp.{$block}.{$device}.nsg13_lv_pmos[vds] - @n.xamp.{$block}.{$device}.nsg13_lv_pmos[vdss]
  if margin lt worst
    let worst = margin
    set worst_device = $device
  end
end
foreach device $nmos_list
  let margin = @n.xamp.{$block}.{$device}.nsg13_lv_nmos[vds] - @n.xamp.{$block}.{$device}.nsg13_lv_nmos[vdss]
  if margin lt worst
    let worst = margin
    set worst_device = $device
  end
end
let booster_p_margin_min_mv = 1000 * worst
echo "worst booster_p device: $worst_device"
echo "booster_p_margin_min_mv = $&booster_p_margin_min_mv"
.endc
.end

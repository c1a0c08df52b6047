* avemdac device sweep: threshold and gm/Id of sg13_lv devices against channel length
* Every device is W = 10 um at |VDS| = 0.6 V, its gate swept from 0 to vdd. The
* figures are read where the drain current is 0.1, 1 and 10 uA per square, and
* gm/Id comes from the gate voltages at 10% above and below that current.

vdd vdd 0 {vdd}
vgate gn 0 0
Egate vdd gp gn 0 1

.subckt nprobe g vss len=1u
Vdrain d vss 0.6
XM d g vss vss sg13_lv_nmos w=10u l={len}
.ends

.subckt pprobe g vdd len=1u
Vdrain vdd d 0.6
XM d g vdd vdd sg13_lv_pmos w=10u l={len}
.ends

xn_0p13 gn 0 nprobe len=0.13u
xn_0p2  gn 0 nprobe len=0.2u
xn_0p3  gn 0 nprobe len=0.3u
xn_0p5  gn 0 nprobe len=0.5u
xn_0p75 gn 0 nprobe len=0.75u
xn_1    gn 0 nprobe len=1u
xn_2    gn 0 nprobe len=2u
xn_3    gn 0 nprobe len=3u
xn_5    gn 0 nprobe len=5u
xn_10   gn 0 nprobe len=10u
xp_0p13 gp vdd pprobe len=0.13u
xp_0p2  gp vdd pprobe len=0.2u
xp_0p3  gp vdd pprobe len=0.3u
xp_0p5  gp vdd pprobe len=0.5u
xp_0p75 gp vdd pprobe len=0.75u
xp_1    gp vdd pprobe len=1u
xp_2    gp vdd pprobe len=2u
xp_3    gp vdd pprobe len=3u
xp_5    gp vdd pprobe len=5u
xp_10   gp vdd pprobe len=10u

.control
set num_threads=1
dc vgate 0 1.2 2m

* device length in um for each name, to turn current density into current
let len_0p13 = 0.13
let len_0p2 = 0.2
let len_0p3 = 0.3
let len_0p5 = 0.5
let len_0p75 = 0.75
let len_1 = 1
let len_2 = 2
let len_3 = 3
let len_5 = 5
let len_10 = 10

foreach len 0p13 0p2 0p3 0p5 0p75 1 2 3 5 10
  foreach kind n p
    let id = abs(i(v.x{$kind}_{$len}.vdrain))
    let squares = 10 / len_{$len}
    let target0 = 0.1e-6 * squares
    let target1 = 1e-6 * squares
    let target10 = 10e-6 * squares
    meas dc vth_{$kind}_l{$len} find v(gn) when id = target0
    meas dc vgs1_{$kind}_l{$len} find v(gn) when id = target1
    meas dc vgs10_{$kind}_l{$len} find v(gn) when id = target10
    meas dc vlo1 find v(gn) when id = target1/1.1
    meas dc vhi1 find v(gn) when id = target1*1.1
    meas dc vlo10 find v(gn) when id = target10/1.1
    meas dc vhi10 find v(gn) when id = target10*1.1
    let gmid1 = ln(1.21) / (vhi1 - vlo1)
    let gmid10 = ln(1.21) / (vhi10 - vlo10)
    echo "gmid1_{$kind}_l{$len} = $&gmid1"
    echo "gmid10_{$kind}_l{$len} = $&gmid10"
  end
end
.endc
.end

* avemdac_comparator: StrongARM latch with equal signal and reference pairs

.subckt avemdac_comparator VDD VSS INP INN VREFP VREFN CLK Q QB PD PDB

* reference ladder, taps at 5/8 and 3/8 of VREFN to VREFP
* Eight equal units keep the tap ratio independent of sheet resistance. The ladder
* hangs on the DAC reference lines, so it is kept under 1 uA at every corner: with
* 8 uA in each ladder the 25 ohm of the reference cut the DAC step by 0.83 mV.
XR1 LADDERTOP ladder1 VSS rppd w=0.5u l=115u b=0 $ 54 to 62 kohm a unit, 0.8 to 0.93 uA in the ladder
XR2 ladder1 ladder2 VSS rppd w=0.5u l=115u b=0 $ unit
XR3 ladder2 TAPHI VSS rppd w=0.5u l=115u b=0 $ unit
XR4 TAPHI ladder4 VSS rppd w=0.5u l=115u b=0 $ unit
XR5 ladder4 TAPLO VSS rppd w=0.5u l=115u b=0 $ unit
XR6 TAPLO ladder6 VSS rppd w=0.5u l=115u b=0 $ unit
XR7 ladder6 ladder7 VSS rppd w=0.5u l=115u b=0 $ unit
XR8 ladder7 VREFN VSS rppd w=0.5u l=115u b=0 $ unit

* ladder cut in power-down
* A transmission gate, because the low comparator has its ends swapped and this end
* sits on VREFN there.
XMcutn VREFP PDB LADDERTOP VSS sg13_lv_nmos w=2u l=0.13u $ passes the 0.35 V end
XMcutp VREFP PD LADDERTOP VDD sg13_lv_pmos w=4u l=0.13u $ passes the 0.75 V end

* tap decoupling
* Keep about 1 pF on each tap, because the taps are 110 kohm nodes and the
* signal gates see 50 ohm. With 100 fF the kickback pulled both taps about
* 40 mV down during the decision and the threshold fell to 84 mV. The tap time
* constant is now about one conversion, so the droop is not fully recovered
* before the next decision. The stage bench made no wrong decision with it.
XCTH TAPHI VSS cap_cmim w=26u l=26u mm_ok=1 $ 1 pF, kickback droop 10 mV
XCTL TAPLO VSS cap_cmim w=26u l=26u mm_ok=1 $ 1 pF, kickback droop 10 mV

* clocked tail
XM0 TAIL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ shortest L, pulls the tail down within 50 ps

* input pairs; each side sums a signal and a reference device
* L from the slow_cold sweep: Vth 0.34 V at 0.3 um against 0.47 V at 0.13 um,
* so the 0.55 V common mode still gives 0.43 V of VGS at 1 uA/sq
XM1 DN INP TAIL VSS sg13_lv_nmos w=8u l=0.3u ng=4 $ 2.4 um2, 2.5 mV sigma of Vth
XM2 DP INN TAIL VSS sg13_lv_nmos w=8u l=0.3u ng=4 $ same as XM1
XM3 DN TAPLO TAIL VSS sg13_lv_nmos w=8u l=0.3u ng=4 $ equal to the signal pair
XM4 DP TAPHI TAIL VSS sg13_lv_nmos w=8u l=0.3u ng=4 $ equal to the signal pair

* cross-coupled latch
XM5 XL XR DN VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ shortest L for speed, wide for latch offset
XM6 XR XL DP VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ same as XM5
XM7 XL XR VDD VDD sg13_lv_pmos w=2u l=0.13u $ shortest L for regeneration speed
XM8 XR XL VDD VDD sg13_lv_pmos w=2u l=0.13u $ same as XM7

* reset to VDD while CLK is low
XM9 XL CLK VDD VDD sg13_lv_pmos w=1u l=0.13u $ small, reset has 46 ns
XM10 XR CLK VDD VDD sg13_lv_pmos w=1u l=0.13u $ small, reset has 46 ns
XM11 DN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u $ clears the input-pair drains
XM12 DP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u $ clears the input-pair drains

* output buffers, equal loads on both latch nodes
XM13 SETL XL VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ light load on the latch
XM14 SETL XL VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS for a mid-rail trip
XM15 SETR XR VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ light load on the latch
XM16 SETR XR VDD VDD sg13_lv_pmos w=1u l=0.13u $ twice the NMOS for a mid-rail trip

* NOR latch holds the decision through reset
XM17 Q SETR VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum, Q drives only the decode
XM18 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum
XM19 QSTACK SETR VDD VDD sg13_lv_pmos w=2u l=0.13u $ wide, two in series
XM20 Q QB QSTACK VDD sg13_lv_pmos w=2u l=0.13u $ wide, two in series
XM21 QB SETL VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum
XM22 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum
XM23 QBSTACK SETL VDD VDD sg13_lv_pmos w=2u l=0.13u $ wide, two in series
XM24 QB Q QBSTACK VDD sg13_lv_pmos w=2u l=0.13u $ wide, two in series

.ends avemdac_comparator

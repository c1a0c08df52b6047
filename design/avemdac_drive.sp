* avemdac_drive: phase buffers, comparator clock, DAC decode and trim gating

.subckt avemdac_drive VDD VSS P1 P1E P2 DH DL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ P1D P1DB P1ED P2D P2DB CLKC SP SPB SZ SZB SN SNB
+ TS0 TS1 TS2 TS3 TS4 TS5 TSB0 TSB1 TSB2 TSB3 TSB4 TSB5
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TZ0 TZ1 TZ2 TZ3 TZ4 TZ5 TZB0 TZB1 TZB2 TZB3 TZB4 TZB5 PD PDB

* power-down holds the sampling phase
* Every gate that takes P1, P1E or P2 also takes PD, so the switches hold their P1
* state and the comparators stay in reset while the phases keep running. The PD
* device of each gate sits at the rail and is wide, so the clocked edges keep their
* speed.
XPDB PDB PD VDD VSS drive_inv wn=0.5u wp=1u $ static, minimum

* P1 and its complement
XP1A P1N P1 PD VDD VSS drive_inv_low wn=1u wp=2u $ tapers the kit inverter into XP1T
XP1T P1D P1N VDD VSS drive_inv wn=6u wp=12u $ about 260 fF of NMOS gates, 0.15 ns fall at slow_cold
XP1C P1DB P1 PD VDD VSS drive_inv_low wn=5u wp=10u ng=2 $ about 170 fF of PMOS gates, 0.38 ns rise at slow_cold

* early P1; two stages like P1D, so its fall stays 1 ns ahead of P1D
XP1EA P1EN P1E PD VDD VSS drive_inv_low wn=1u wp=2u $ as XP1A
XP1ET P1ED P1EN VDD VSS drive_inv wn=3u wp=6u $ bottom-plate NMOS gates, 120 ps edges

* P2 and its complement
XP2A P2N P2 PDB VDD VSS drive_inv_high wn=1u wp=2u $ as XP1A
XP2T P2D P2N VDD VSS drive_inv wn=3u wp=6u $ flip NMOS gates, 120 ps edges
XP2C P2DB P2 PDB VDD VSS drive_inv_high wn=3u wp=6u $ flip PMOS gates, 170 ps edges

* comparator clock, high while P1 is low
XCLK CLKC P1 PD VDD VSS drive_inv_low wn=2u wp=4u $ two comparator tails and resets, 90 ps edges

* DAC decode gated by P2
* The NAND outputs are the complements, so exactly one of SP, SZ and SN is
* high in P2 for any DH and DL. The bubble (DH, DL) = (1, 0) selects VCM, as
* avemdac_ctrl reads it as D = 0; SZ is P2 and DH xor DL.
XDHB DHB DH VDD VSS drive_inv wn=0.5u wp=1u $ minimum, settles long before P2
XDLB DLB DL VDD VSS drive_inv wn=0.5u wp=1u $ minimum, settles long before P2
XBOTH BOTHB DH DL VDD VSS drive_nand2 wn=0.5u wp=0.5u $ minimum, settles long before P2
XEITHER EITHER DHB DLB VDD VSS drive_nand2 wn=0.5u wp=0.5u $ minimum, settles long before P2
XSPN SPB P2 DH DL PDB VDD VSS drive_nand3_high wn=3u wp=3u $ three in series like XSZN, so the three selects switch alike
XSP SP SPB VDD VSS drive_inv wn=1u wp=2u $ DAC NMOS gates
XSZN SZB P2 BOTHB EITHER PDB VDD VSS drive_nand3_high wn=3u wp=3u $ as XSPN
XSZ SZ SZB VDD VSS drive_inv wn=1u wp=2u $ as XSP
XSNN SNB P2 DLB DHB PDB VDD VSS drive_nand3_high wn=3u wp=3u $ as XSPN
XSN SN SNB VDD VSS drive_inv wn=1u wp=2u $ as XSP

* trim units that sample with Cf in P1
* Gates grow with the bit, because bit k switches 2^k unit capacitors.
XTS0N TSB0 P1 TRIM0 PD VDD VSS drive_nand2_p1 wn=1u wp=1u $ 1 unit switch
XTS0 TS0 TSB0 VDD VSS drive_inv wn=0.5u wp=1u $ half the NAND, drives the NMOS gates
XTS1N TSB1 P1 TRIM1 PD VDD VSS drive_nand2_p1 wn=1u wp=1u $ 2 unit switches
XTS1 TS1 TSB1 VDD VSS drive_inv wn=0.5u wp=1u $ half the NAND, drives the NMOS gates
XTS2N TSB2 P1 TRIM2 PD VDD VSS drive_nand2_p1 wn=1u wp=1u $ 4 unit switches
XTS2 TS2 TSB2 VDD VSS drive_inv wn=0.5u wp=1u $ half the NAND, drives the NMOS gates
XTS3N TSB3 P1 TRIM3 PD VDD VSS drive_nand2_p1 wn=1u wp=1u $ 8 unit switches
XTS3 TS3 TSB3 VDD VSS drive_inv wn=0.5u wp=1u $ half the NAND, drives the NMOS gates
XTS4N TSB4 P1 TRIM4 PD VDD VSS drive_nand2_p1 wn=2u wp=2u $ 16 unit switches
XTS4 TS4 TSB4 VDD VSS drive_inv wn=1u wp=2u $ half the NAND, drives the NMOS gates
XTS5N TSB5 P1 TRIM5 PD VDD VSS drive_nand2_p1 wn=3u wp=4u $ 32 unit switches, 200 ps edges
XTS5 TS5 TSB5 VDD VSS drive_inv wn=1.5u wp=3u $ half the NAND, drives the NMOS gates

* trim units that flip with Cf in P2
XTA0N TAB0 P2 TRIM0 PDB VDD VSS drive_nand2_high wn=1u wp=1u $ 1 unit switch
XTA0 TA0 TAB0 VDD VSS drive_inv wn=0.5u wp=1u $ half the NAND, drives the NMOS gates
XTA1N TAB1 P2 TRIM1 PDB VDD VSS drive_nand2_high wn=1u wp=1u $ 2 unit switches
XTA1 TA1 TAB1 VDD VSS drive_inv wn=0.5u wp=1u $ half the NAND, drives the NMOS gates
XTA2N TAB2 P2 TRIM2 PDB VDD VSS drive_nand2_high wn=1u wp=1u $ 4 unit switches
XTA2 TA2 TAB2 VDD VSS drive_inv wn=0.5u wp=1u $ half the NAND, drives the NMOS gates
XTA3N TAB3 P2 TRIM3 PDB VDD VSS drive_nand2_high wn=1u wp=1u $ 8 unit switches
XTA3 TA3 TAB3 VDD VSS drive_inv wn=0.5u wp=1u $ half the NAND, drives the NMOS gates
XTA4N TAB4 P2 TRIM4 PDB VDD VSS drive_nand2_high wn=2u wp=2u $ 16 unit switches
XTA4 TA4 TAB4 VDD VSS drive_inv wn=1u wp=2u $ half the NAND, drives the NMOS gates
XTA5N TAB5 P2 TRIM5 PDB VDD VSS drive_nand2_high wn=3u wp=4u $ 32 unit switches
XTA5 TA5 TAB5 VDD VSS drive_inv wn=1.5u wp=3u $ half the NAND, drives the NMOS gates

* static select of units left on VCM
XTZ0 TZ0 TRIM0 VDD VSS drive_inv wn=0.5u wp=1u $ minimum, static
XTZB0 TZB0 TZ0 VDD VSS drive_inv wn=0.5u wp=1u $ minimum, static
XTZ1 TZ1 TRIM1 VDD VSS drive_inv wn=0.5u wp=1u $ minimum, static
XTZB1 TZB1 TZ1 VDD VSS drive_inv wn=0.5u wp=1u $ minimum, static
XTZ2 TZ2 TRIM2 VDD VSS drive_inv wn=0.5u wp=1u $ minimum, static
XTZB2 TZB2 TZ2 VDD VSS drive_inv wn=0.5u wp=1u $ minimum, static
XTZ3 TZ3 TRIM3 VDD VSS drive_inv wn=0.5u wp=1u $ minimum, static
XTZB3 TZB3 TZ3 VDD VSS drive_inv wn=0.5u wp=1u $ minimum, static
XTZ4 TZ4 TRIM4 VDD VSS drive_inv wn=0.5u wp=1u $ minimum, static
XTZB4 TZB4 TZ4 VDD VSS drive_inv wn=0.5u wp=1u $ minimum, static
XTZ5 TZ5 TRIM5 VDD VSS drive_inv wn=0.5u wp=1u $ minimum, static
XTZB5 TZB5 TZ5 VDD VSS drive_inv wn=0.5u wp=1u $ minimum, static

.ends avemdac_drive

* gates of the drive block, all at the shortest length for speed
.subckt drive_inv Y A VDD VSS wn=0.5u wp=1u ng=1
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends drive_inv

.subckt drive_nand2 Y A B VDD VSS wn=1u wp=1u
XMNA Y A STACK VSS sg13_lv_nmos w={wn} l=0.13u
XMNB STACK B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends drive_nand2

* gates that take a phase
* In the inverters the clocked device is 1.25 times its plain size and the PD device
* five times, so the stack drives as the plain gate. In the NANDs the PD device is four
* times the others and adds a quarter of one device to the stack.
* output held low while PD is high
.subckt drive_inv_low Y A PD VDD VSS wn=0.5u wp=1u ng=1
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}
XMNPD Y PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP Y A STACK VDD sg13_lv_pmos w={1.25 * wp} l=0.13u ng={ng}
XMPPD STACK PD VDD VDD sg13_lv_pmos w={5 * wp} l=0.13u ng={4 * ng}
.ends drive_inv_low

* output held high while PDB is low
.subckt drive_inv_high Y A PDB VDD VSS wn=0.5u wp=1u ng=1
XMN Y A STACK VSS sg13_lv_nmos w={1.25 * wn} l=0.13u ng={ng}
XMNPD STACK PDB VSS VSS sg13_lv_nmos w={5 * wn} l=0.13u ng={4 * ng}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}
XMPPD Y PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends drive_inv_high

* NAND of A and B with A read as high while PD is high
.subckt drive_nand2_p1 Y A B PD VDD VSS wn=1u wp=1u
XMNA Y A STACK VSS sg13_lv_nmos w={wn} l=0.13u
XMNPD Y PD STACK VSS sg13_lv_nmos w=0.5u l=0.13u
XMNB STACK B VSS VSS sg13_lv_nmos w={wn} l=0.13u
XMPA Y A PSTACK VDD sg13_lv_pmos w={1.25 * wp} l=0.13u
XMPPD PSTACK PD VDD VDD sg13_lv_pmos w={5 * wp} l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends drive_nand2_p1

* NAND2 and NAND3 with their output held high while PDB is low
.subckt drive_nand2_high Y A B PDB VDD VSS wn=1u wp=1u
XMNA Y A STACK1 VSS sg13_lv_nmos w={wn} l=0.13u
XMNB STACK1 B STACK2 VSS sg13_lv_nmos w={wn} l=0.13u
XMNPD STACK2 PDB VSS VSS sg13_lv_nmos w={4 * wn} l=0.13u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPPD Y PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends drive_nand2_high

.subckt drive_nand3_high Y A B C PDB VDD VSS wn=1.5u wp=1u
XMNA Y A STACK1 VSS sg13_lv_nmos w={wn} l=0.13u
XMNB STACK1 B STACK2 VSS sg13_lv_nmos w={wn} l=0.13u
XMNC STACK2 C STACK3 VSS sg13_lv_nmos w={wn} l=0.13u
XMNPD STACK3 PDB VSS VSS sg13_lv_nmos w={4 * wn} l=0.13u
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u
XMPPD Y PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends drive_nand3_high

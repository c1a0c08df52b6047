* avemdac: first 1.5-bit MDAC stage of a 10-bit 10 MS/s pipeline

.subckt avemdac VDD VSS INP INN OUTP OUTN VREFP VREFN VCM IBIAS P1 P1E P2
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 DH DL PD

* bias
xbias VDD VSS IBIAS VBP VBPC VBN VBNC VCMX CMC GNP GNN GPP GPN PD PDB
+ avemdac_bias

* phases, decode and switch drivers
xdrive VDD VSS P1 P1E P2 DH DL TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ P1D P1DB P1ED P2D P2DB CLKC SP SPB SZ SZB SN SNB
+ TS0 TS1 TS2 TS3 TS4 TS5 TSB0 TSB1 TSB2 TSB3 TSB4 TSB5
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TZ0 TZ1 TZ2 TZ3 TZ4 TZ5 TZB0 TZB1 TZB2 TZB3 TZB4 TZB5 PD PDB
+ avemdac_drive

* comparators at +Vref/4 and -Vref/4; the low one has its ladder ends swapped
xcmphigh VDD VSS INP INN VREFP VREFN CLKC DH DHB PD PDB avemdac_comparator
xcmplow VDD VSS INP INN VREFN VREFP CLKC DL DLB PD PDB avemdac_comparator

* sampling and feedback capacitors, trim array and switches
xcapnet VDD VSS INP INN XP XN OUTP OUTN VREFP VREFN VCM VCMX
+ P1D P1DB P1ED P2D P2DB SP SPB SZ SZB SN SNB
+ TS0 TS1 TS2 TS3 TS4 TS5 TSB0 TSB1 TSB2 TSB3 TSB4 TSB5
+ TA0 TA1 TA2 TA3 TA4 TA5 TAB0 TAB1 TAB2 TAB3 TAB4 TAB5
+ TZ0 TZ1 TZ2 TZ3 TZ4 TZ5 TZB0 TZB1 TZB2 TZB3 TZB4 TZB5
+ avemdac_capnet

* amplifier; each loop-break port pair is joined here by sharing one net, so that
* the stability bench can open the booster and common-mode loops at these points
xamp VDD VSS XP XN OUTP OUTN VCM VBP VBPC VBN VBNC P1D P1DB P2D P2DB
+ GNP GNN GNP GNN GPP GPN GPP GPN CMC CMC BNCM BNCM BPCM BPCM
+ avemdac_amp

.ends avemdac

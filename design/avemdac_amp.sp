* avemdac_amp: gain-boosted OTA, its two boosters and its common-mode feedback

.include avemdac_ota.sp
.include avemdac_booster_n.sp
.include avemdac_booster_p.sp
.include avemdac_cmfb.sp

.subckt avemdac_amp VDD VSS XP XN OUTP OUTN VCM VBP VBPC VBN VBNC P1D P1DB P2D P2DB
+ BNOUTP BNOUTN NGATEP NGATEN BPOUTP BPOUTN PGATEP PGATEN
+ CMOUT CMGATE BNCMOUT BNCMGATE BPCMOUT BPCMGATE

* Each loop closes only through a port pair that avemdac joins, so that the stability
* bench can open it there. Nothing inside this cell may tie the two ends of a pair.

* main amplifier
xota VDD VSS XP XN OUTP OUTN VBP VBN CMGATE NGATEP NGATEN PGATEP PGATEN
+ FOLDP FOLDN TOPP TOPN avemdac_ota

* boosters
xboostn VDD VSS FOLDP FOLDN BNOUTP BNOUTN VBP VBPC VBN VBNC BNCMOUT BNCMGATE
+ avemdac_booster_n
xboostp VDD VSS TOPP TOPN BPOUTP BPOUTN VBP VBPC VBN VBNC BPCMOUT BPCMGATE
+ avemdac_booster_p

* output common mode
xcmfb VDD VSS OUTP OUTN VCM VBN CMOUT P1D P2D P2DB avemdac_cmfb

.ends avemdac_amp

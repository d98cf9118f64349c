* escflash_core: the six comparators and the three tap multiplexers (the block that is drawn).
* Hand-written. Comparators c1..c3 (coarse) compare the held input VH with ladder taps 4, 8 and 12; mux k
* (k = 1, 2, 3) passes tap 4s + k to fine comparator f_k, selected by the one-hot S0..S3 from escflash_decode,
* and is precharged from VIN (pin P) while TRK is high. Each comparator is its own instance (own mismatch).
* Pin order: held input, taps, selects, precharge and clocks, bias, decisions, supplies.
.subckt escflash_core VH T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ S0 S1 S2 S3 S0B S1B S2B S3B VIN TRK TRKB CKBC CKBF VBP
+ C1 C2 C3 F1 F2 F3 VDD VSS
* coarse comparators: reset while CKBC is high, evaluate from CKBC's fall to FRZ
xc1 VH T4  CKBC VBP C1 c1b VDD VSS escflash_comp
xc2 VH T8  CKBC VBP C2 c2b VDD VSS escflash_comp
xc3 VH T12 CKBC VBP C3 c3b VDD VSS escflash_comp
* tap multiplexers: mux k takes taps k, 4+k, 8+k, 12+k
xm1 T1 T5 T9  T13 S0 S1 S2 S3 S0B S1B S2B S3B VIN TRK TRKB Y1 VDD VSS escflash_mux4
xm2 T2 T6 T10 T14 S0 S1 S2 S3 S0B S1B S2B S3B VIN TRK TRKB Y2 VDD VSS escflash_mux4
xm3 T3 T7 T11 T15 S0 S1 S2 S3 S0B S1B S2B S3B VIN TRK TRKB Y3 VDD VSS escflash_mux4
* fine comparators: evaluate from CKBF's fall to CLK's rise, on the settled mux outputs
xf1 VH Y1 CKBF VBP F1 f1b VDD VSS escflash_comp
xf2 VH Y2 CKBF VBP F2 f2b VDD VSS escflash_comp
xf3 VH Y3 CKBF VBP F3 f3b VDD VSS escflash_comp
.ends escflash_core

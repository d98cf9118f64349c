* escflash: the macro. 4-bit, 200 MS/s coarse-fine flash ADC on IHP SG13G2, 1.2 V.
* Hand-written top level above the leaf cells (netlist/escflash_*.spice, generated from schematics/) and
* escflash_core. Ports: VDD VSS VREFH VREFL VIN CLK TEST SEG1 SEG0 D3 D2 D1 D0.
* CLK high = track; the input is sampled at CLK's fall and its code is registered on D[3:0] at the next rise.
* TEST high: the coarse decision is replaced by SEG[1:0] (sampled at CLK's fall), code = 4 SEG + fine count.
* The decode samples TEST and SEG at the fall of CKR, the buffered clock.
.include escflash_core.spice
.include escflash_th.spice
.include escflash_ladder.spice
.include escflash_bias.spice
.include escflash_comp.spice
.include escflash_mux4.spice
.include escflash_decode.spice
.include escflash_clkgen.spice
.include escflash_enc.spice
.subckt escflash VDD VSS VREFH VREFL VIN CLK TEST SEG1 SEG0 D3 D2 D1 D0
xclk  CLK TRK TRKB CKBC FRZ SEL CKBF CKR VDD VSS escflash_clkgen
xth   VIN VH TRK TRKB VDD VSS escflash_th
xlad  VREFH VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS escflash_ladder
xbias VBP VDD VSS escflash_bias
xcore VH T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ S0 S1 S2 S3 S0B S1B S2B S3B VIN TRK TRKB CKBC CKBF VBP
+ C1 C2 C3 F1 F2 F3 VDD VSS escflash_core
xdec  C1 C2 C3 TEST SEG1 SEG0 CKR FRZ SEL Q1 Q0 S0 S1 S2 S3 S0B S1B S2B S3B VDD VSS escflash_decode
xenc  Q1 Q0 F1 F2 F3 CKR D3 D2 D1 D0 VDD VSS escflash_enc
.ends escflash

escflash model characterisation: the fifteen comparators' trip points in their converter surroundings
* One escflash_comp for each transition k = 1..15, each with its own escflash_bias and its own escflash_ladder fed
* from the reference sources through rs_ref. A coarse comparator (k = 4, 8, 12) reads its bare tap and is clocked
* on CKBC (evaluates from t_ckbc to t_frz); a fine one reads tap k through a conducting gate of an escflash_mux4
* whose other inputs sit on their own taps (precharge gate off) and is clocked on CKBF (from t_ckbf to CKBF's rise
* after CLK's rise). Clock edges are ideal, 50 ps, at the phases measured on escflash_clkgen (model_th_clock.sp).
* The held input comes from a source through rs_in onto a third of escflash_th's hold capacitance: the three
* coarse, and then the three fine, comparators evaluate together, so each one's kick lands on a third of C_H. The
* sampling switch is ideal because the T/H's own pedestal is characterised in model_th_clock.sp.
* Four conversions a transient: vbot (forces a low decision), va (test), vtop (forces high), vb (test). The
* decision is read a quarter period after the CLK rise that ends its hold phase, from the comparator's SR latch.
* The bisection (meas/characterise.py) moves va and vb between transients: va converges on the trip point after
* a low decision and vb on the one after a high decision.
.param tp = {1/fclk}
.param te = 50p
.param vbot = {vrefl}
.param vtop = {vrefh}
.param wch = {30u/sqrt(3)}

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vrh rh 0 {vrefh}
vrl rl 0 {vrefl}

* CLK high = track; TRK low from t_trk after CLK's fall to 0.2 ns after CLK's rise
vtrk trk 0 pulse({vdd} 0 {tp/2 + t_trk - te/2} {te} {te} {tp/2 - t_trk + 0.2n - te} {tp})
vckbc ckbc 0 pulse({vdd} 0 {tp/2 + t_ckbc - te/2} {te} {te} {t_frz - t_ckbc - te} {tp})
vckbf ckbf 0 pulse({vdd} 0 {tp/2 + t_ckbf - te/2} {te} {te} {tp/2 + ckbf_rise - t_ckbf - te} {tp})

* held input and comparator: source through rs_in (VIN pin, also the mux precharge input), switch, a third of C_H
.subckt model_site SRC VIN INN CKB TRK OUT VDD VSS
rin SRC VIN {rs_in}
ssample VIN vh TRK VSS sample
xch vh VSS cap_cmim w={wch} l={wch}
xbias vbp VDD VSS escflash_bias
xdut vh INN CKB vbp OUT outb VDD VSS escflash_comp
* the decode or encoder input that each output drives
cout OUT VSS 5f
coutb outb VSS 5f
.ends model_site
.model sample sw vt={vdd/2} vh=0 ron=100 roff=1e12

* transition 1 (fine, mux 1 on segment 0)
vsrc1 src1 0 pwl(0 {vbot} {1*tp} {vbot} {1*tp + te} {va1} {2*tp} {va1} {2*tp + te} {vtop} {3*tp} {vtop} {3*tp + te} {vb1})
rrh1 rh refh1 {rs_ref}
rrl1 rl refl1 {rs_ref}
xlad1 refh1 refl1 a1_1 a1_2 a1_3 a1_4 a1_5 a1_6 a1_7 a1_8 a1_9 a1_10 a1_11 a1_12 a1_13 a1_14 a1_15 0 escflash_ladder
xm1 a1_1 a1_5 a1_9 a1_13 hi lo lo lo lo hi hi hi vin1 lo hi y1 vdd 0 escflash_mux4
xs1 src1 vin1 y1 ckbf trk out1 vdd 0 model_site
* transition 2 (fine, mux 2 on segment 0)
vsrc2 src2 0 pwl(0 {vbot} {1*tp} {vbot} {1*tp + te} {va2} {2*tp} {va2} {2*tp + te} {vtop} {3*tp} {vtop} {3*tp + te} {vb2})
rrh2 rh refh2 {rs_ref}
rrl2 rl refl2 {rs_ref}
xlad2 refh2 refl2 a2_1 a2_2 a2_3 a2_4 a2_5 a2_6 a2_7 a2_8 a2_9 a2_10 a2_11 a2_12 a2_13 a2_14 a2_15 0 escflash_ladder
xm2 a2_2 a2_6 a2_10 a2_14 hi lo lo lo lo hi hi hi vin2 lo hi y2 vdd 0 escflash_mux4
xs2 src2 vin2 y2 ckbf trk out2 vdd 0 model_site
* transition 3 (fine, mux 3 on segment 0)
vsrc3 src3 0 pwl(0 {vbot} {1*tp} {vbot} {1*tp + te} {va3} {2*tp} {va3} {2*tp + te} {vtop} {3*tp} {vtop} {3*tp + te} {vb3})
rrh3 rh refh3 {rs_ref}
rrl3 rl refl3 {rs_ref}
xlad3 refh3 refl3 a3_1 a3_2 a3_3 a3_4 a3_5 a3_6 a3_7 a3_8 a3_9 a3_10 a3_11 a3_12 a3_13 a3_14 a3_15 0 escflash_ladder
xm3 a3_3 a3_7 a3_11 a3_15 hi lo lo lo lo hi hi hi vin3 lo hi y3 vdd 0 escflash_mux4
xs3 src3 vin3 y3 ckbf trk out3 vdd 0 model_site
* transition 4 (coarse, bare tap)
vsrc4 src4 0 pwl(0 {vbot} {1*tp} {vbot} {1*tp + te} {va4} {2*tp} {va4} {2*tp + te} {vtop} {3*tp} {vtop} {3*tp + te} {vb4})
rrh4 rh refh4 {rs_ref}
rrl4 rl refl4 {rs_ref}
xlad4 refh4 refl4 a4_1 a4_2 a4_3 a4_4 a4_5 a4_6 a4_7 a4_8 a4_9 a4_10 a4_11 a4_12 a4_13 a4_14 a4_15 0 escflash_ladder
xs4 src4 vin4 a4_4 ckbc trk out4 vdd 0 model_site
* transition 5 (fine, mux 1 on segment 1)
vsrc5 src5 0 pwl(0 {vbot} {1*tp} {vbot} {1*tp + te} {va5} {2*tp} {va5} {2*tp + te} {vtop} {3*tp} {vtop} {3*tp + te} {vb5})
rrh5 rh refh5 {rs_ref}
rrl5 rl refl5 {rs_ref}
xlad5 refh5 refl5 a5_1 a5_2 a5_3 a5_4 a5_5 a5_6 a5_7 a5_8 a5_9 a5_10 a5_11 a5_12 a5_13 a5_14 a5_15 0 escflash_ladder
xm5 a5_1 a5_5 a5_9 a5_13 lo hi lo lo hi lo hi hi vin5 lo hi y5 vdd 0 escflash_mux4
xs5 src5 vin5 y5 ckbf trk out5 vdd 0 model_site
* transition 6 (fine, mux 2 on segment 1)
vsrc6 src6 0 pwl(0 {vbot} {1*tp} {vbot} {1*tp + te} {va6} {2*tp} {va6} {2*tp + te} {vtop} {3*tp} {vtop} {3*tp + te} {vb6})
rrh6 rh refh6 {rs_ref}
rrl6 rl refl6 {rs_ref}
xlad6 refh6 refl6 a6_1 a6_2 a6_3 a6_4 a6_5 a6_6 a6_7 a6_8 a6_9 a6_10 a6_11 a6_12 a6_13 a6_14 a6_15 0 escflash_ladder
xm6 a6_2 a6_6 a6_10 a6_14 lo hi lo lo hi lo hi hi vin6 lo hi y6 vdd 0 escflash_mux4
xs6 src6 vin6 y6 ckbf trk out6 vdd 0 model_site
* transition 7 (fine, mux 3 on segment 1)
vsrc7 src7 0 pwl(0 {vbot} {1*tp} {vbot} {1*tp + te} {va7} {2*tp} {va7} {2*tp + te} {vtop} {3*tp} {vtop} {3*tp + te} {vb7})
rrh7 rh refh7 {rs_ref}
rrl7 rl refl7 {rs_ref}
xlad7 refh7 refl7 a7_1 a7_2 a7_3 a7_4 a7_5 a7_6 a7_7 a7_8 a7_9 a7_10 a7_11 a7_12 a7_13 a7_14 a7_15 0 escflash_ladder
xm7 a7_3 a7_7 a7_11 a7_15 lo hi lo lo hi lo hi hi vin7 lo hi y7 vdd 0 escflash_mux4
xs7 src7 vin7 y7 ckbf trk out7 vdd 0 model_site
* transition 8 (coarse, bare tap)
vsrc8 src8 0 pwl(0 {vbot} {1*tp} {vbot} {1*tp + te} {va8} {2*tp} {va8} {2*tp + te} {vtop} {3*tp} {vtop} {3*tp + te} {vb8})
rrh8 rh refh8 {rs_ref}
rrl8 rl refl8 {rs_ref}
xlad8 refh8 refl8 a8_1 a8_2 a8_3 a8_4 a8_5 a8_6 a8_7 a8_8 a8_9 a8_10 a8_11 a8_12 a8_13 a8_14 a8_15 0 escflash_ladder
xs8 src8 vin8 a8_8 ckbc trk out8 vdd 0 model_site
* transition 9 (fine, mux 1 on segment 2)
vsrc9 src9 0 pwl(0 {vbot} {1*tp} {vbot} {1*tp + te} {va9} {2*tp} {va9} {2*tp + te} {vtop} {3*tp} {vtop} {3*tp + te} {vb9})
rrh9 rh refh9 {rs_ref}
rrl9 rl refl9 {rs_ref}
xlad9 refh9 refl9 a9_1 a9_2 a9_3 a9_4 a9_5 a9_6 a9_7 a9_8 a9_9 a9_10 a9_11 a9_12 a9_13 a9_14 a9_15 0 escflash_ladder
xm9 a9_1 a9_5 a9_9 a9_13 lo lo hi lo hi hi lo hi vin9 lo hi y9 vdd 0 escflash_mux4
xs9 src9 vin9 y9 ckbf trk out9 vdd 0 model_site
* transition 10 (fine, mux 2 on segment 2)
vsrc10 src10 0 pwl(0 {vbot} {1*tp} {vbot} {1*tp + te} {va10} {2*tp} {va10} {2*tp + te} {vtop} {3*tp} {vtop} {3*tp + te} {vb10})
rrh10 rh refh10 {rs_ref}
rrl10 rl refl10 {rs_ref}
xlad10 refh10 refl10 a10_1 a10_2 a10_3 a10_4 a10_5 a10_6 a10_7 a10_8 a10_9 a10_10 a10_11 a10_12 a10_13 a10_14 a10_15 0 escflash_ladder
xm10 a10_2 a10_6 a10_10 a10_14 lo lo hi lo hi hi lo hi vin10 lo hi y10 vdd 0 escflash_mux4
xs10 src10 vin10 y10 ckbf trk out10 vdd 0 model_site
* transition 11 (fine, mux 3 on segment 2)
vsrc11 src11 0 pwl(0 {vbot} {1*tp} {vbot} {1*tp + te} {va11} {2*tp} {va11} {2*tp + te} {vtop} {3*tp} {vtop} {3*tp + te} {vb11})
rrh11 rh refh11 {rs_ref}
rrl11 rl refl11 {rs_ref}
xlad11 refh11 refl11 a11_1 a11_2 a11_3 a11_4 a11_5 a11_6 a11_7 a11_8 a11_9 a11_10 a11_11 a11_12 a11_13 a11_14 a11_15 0 escflash_ladder
xm11 a11_3 a11_7 a11_11 a11_15 lo lo hi lo hi hi lo hi vin11 lo hi y11 vdd 0 escflash_mux4
xs11 src11 vin11 y11 ckbf trk out11 vdd 0 model_site
* transition 12 (coarse, bare tap)
vsrc12 src12 0 pwl(0 {vbot} {1*tp} {vbot} {1*tp + te} {va12} {2*tp} {va12} {2*tp + te} {vtop} {3*tp} {vtop} {3*tp + te} {vb12})
rrh12 rh refh12 {rs_ref}
rrl12 rl refl12 {rs_ref}
xlad12 refh12 refl12 a12_1 a12_2 a12_3 a12_4 a12_5 a12_6 a12_7 a12_8 a12_9 a12_10 a12_11 a12_12 a12_13 a12_14 a12_15 0 escflash_ladder
xs12 src12 vin12 a12_12 ckbc trk out12 vdd 0 model_site
* transition 13 (fine, mux 1 on segment 3)
vsrc13 src13 0 pwl(0 {vbot} {1*tp} {vbot} {1*tp + te} {va13} {2*tp} {va13} {2*tp + te} {vtop} {3*tp} {vtop} {3*tp + te} {vb13})
rrh13 rh refh13 {rs_ref}
rrl13 rl refl13 {rs_ref}
xlad13 refh13 refl13 a13_1 a13_2 a13_3 a13_4 a13_5 a13_6 a13_7 a13_8 a13_9 a13_10 a13_11 a13_12 a13_13 a13_14 a13_15 0 escflash_ladder
xm13 a13_1 a13_5 a13_9 a13_13 lo lo lo hi hi hi hi lo vin13 lo hi y13 vdd 0 escflash_mux4
xs13 src13 vin13 y13 ckbf trk out13 vdd 0 model_site
* transition 14 (fine, mux 2 on segment 3)
vsrc14 src14 0 pwl(0 {vbot} {1*tp} {vbot} {1*tp + te} {va14} {2*tp} {va14} {2*tp + te} {vtop} {3*tp} {vtop} {3*tp + te} {vb14})
rrh14 rh refh14 {rs_ref}
rrl14 rl refl14 {rs_ref}
xlad14 refh14 refl14 a14_1 a14_2 a14_3 a14_4 a14_5 a14_6 a14_7 a14_8 a14_9 a14_10 a14_11 a14_12 a14_13 a14_14 a14_15 0 escflash_ladder
xm14 a14_2 a14_6 a14_10 a14_14 lo lo lo hi hi hi hi lo vin14 lo hi y14 vdd 0 escflash_mux4
xs14 src14 vin14 y14 ckbf trk out14 vdd 0 model_site
* transition 15 (fine, mux 3 on segment 3)
vsrc15 src15 0 pwl(0 {vbot} {1*tp} {vbot} {1*tp + te} {va15} {2*tp} {va15} {2*tp + te} {vtop} {3*tp} {vtop} {3*tp + te} {vb15})
rrh15 rh refh15 {rs_ref}
rrl15 rl refl15 {rs_ref}
xlad15 refh15 refl15 a15_1 a15_2 a15_3 a15_4 a15_5 a15_6 a15_7 a15_8 a15_9 a15_10 a15_11 a15_12 a15_13 a15_14 a15_15 0 escflash_ladder
xm15 a15_3 a15_7 a15_11 a15_15 lo lo lo hi hi hi hi lo vin15 lo hi y15 vdd 0 escflash_mux4
xs15 src15 vin15 y15 ckbf trk out15 vdd 0 model_site

.tran 5p {4*tp + tp/4 + 50p} 0 20p
.control
save v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)
run
set wr_singlescale
set wr_vecnames
wrdata model_offsets.txt v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7) v(out8) v(out9) v(out10) v(out11) v(out12) v(out13) v(out14) v(out15)
.endc
.end

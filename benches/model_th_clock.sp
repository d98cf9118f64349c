escflash model characterisation: clock phases, track-and-hold, mux settling and register, loaded as in the converter
* escflash_clkgen from a CLK source through rs_clk (50 ps edges, CLK high = track, falls at T/2 + n T) drives
* escflash_th, the three escflash_mux4 (precharge and, through escflash_decode, selects), escflash_decode,
* escflash_enc and the three coarse comparators on CKBC. VH carries the six comparators' inputs: the coarse ones
* convert against taps 4, 8 and 12, so VH at CKBF's fall holds what their evaluation leaves on it, and the fine
* ones stay in reset (CKB high, tails on) against the mux outputs, with 75 fF on CKBF for their clock pins.
* The coarse bits into the decode are ideal thermometer levels set 200 ps after each CLK fall.
* Periods 1 to 6 hold the input on 0, 2, 6, 10, 14 and 16 LSB above vrefl, away from the coarse taps, in segments
* 0, 0, 1, 2, 3, 3, so the mux outputs move up to 3 LSB from their precharge to their taps. In each period the
* source first moves 25 mV away at the period's start and steps onto the level 0.7 ns later, inside the track
* phase (tau from two points after the step). F1 toggles every period, so D0 changes at each register edge.
.param tp = {1/fclk}
.param dv = 0.025
.param tstep = 0.7n
.param vl1 = {vrefl} vl2 = {vrefl + 2*(vrefh - vrefl)/16} vl3 = {vrefl + 6*(vrefh - vrefl)/16}
.param vl4 = {vrefl + 10*(vrefh - vrefl)/16} vl5 = {vrefl + 14*(vrefh - vrefl)/16} vl6 = {vrefh}
vdd vdd 0 {vdd}
vss vss 0 0

* clock and phases
vclk clks 0 pulse({vdd} 0 {tp/2 - 25p} 50p 50p {tp/2 - 50p} {tp})
rclk clks clk {rs_clk}
xclk clk trk trkb ckbc frz sel ckbf ckr vdd vss escflash_clkgen
cckbf ckbf 0 75f

* references and ladder
vrh rh 0 {vrefh}
rrh rh refh {rs_ref}
vrl rl 0 {vrefl}
rrl rl refl {rs_ref}
xlad refh refl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss escflash_ladder

* input through rs_in
vsrc src 0 pwl(0 {vl3}
+ {1*tp} {vl3} {1*tp + 20p} {vl1 + dv} {1*tp + tstep} {vl1 + dv} {1*tp + tstep + 20p} {vl1}
+ {2*tp} {vl1} {2*tp + 20p} {vl2 - dv} {2*tp + tstep} {vl2 - dv} {2*tp + tstep + 20p} {vl2}
+ {3*tp} {vl2} {3*tp + 20p} {vl3 - dv} {3*tp + tstep} {vl3 - dv} {3*tp + tstep + 20p} {vl3}
+ {4*tp} {vl3} {4*tp + 20p} {vl4 - dv} {4*tp + tstep} {vl4 - dv} {4*tp + tstep + 20p} {vl4}
+ {5*tp} {vl4} {5*tp + 20p} {vl5 - dv} {5*tp + tstep} {vl5 - dv} {5*tp + tstep + 20p} {vl5}
+ {6*tp} {vl5} {6*tp + 20p} {vl6 - dv} {6*tp + tstep} {vl6 - dv} {6*tp + tstep + 20p} {vl6})
rin src vin {rs_in}
xth vin vh trk trkb vdd vss escflash_th

* coarse bits: segment 0 0 1 2 3 3 in periods 1 to 6, set 200 ps after CLK's fall
.param tc = {tp/2 + 175p}
vc1 c1 0 pwl(0 0 {3*tp + tc} 0 {3*tp + tc + 50p} {vdd})
vc2 c2 0 pwl(0 0 {4*tp + tc} 0 {4*tp + tc + 50p} {vdd})
vc3 c3 0 pwl(0 0 {5*tp + tc} 0 {5*tp + tc + 50p} {vdd})
xdec c1 c2 c3 vss vss vss ckr frz sel q1 q0 s0 s1 s2 s3 s0b s1b s2b s3b vdd vss escflash_decode
xm1 t1 t5 t9 t13 s0 s1 s2 s3 s0b s1b s2b s3b vin trk trkb y1 vdd vss escflash_mux4
xm2 t2 t6 t10 t14 s0 s1 s2 s3 s0b s1b s2b s3b vin trk trkb y2 vdd vss escflash_mux4
xm3 t3 t7 t11 t15 s0 s1 s2 s3 s0b s1b s2b s3b vin trk trkb y3 vdd vss escflash_mux4

* six comparators on VH: the coarse ones converting, the fine ones in reset
vckb ckbh 0 {vdd}
xbias vbp vdd vss escflash_bias
xc1 vh t4 ckbc vbp c1o c1b vdd vss escflash_comp
xc2 vh t8 ckbc vbp c2o c2b vdd vss escflash_comp
xc3 vh t12 ckbc vbp c3o c3b vdd vss escflash_comp
cc1 c1o 0 5f
cc2 c2o 0 5f
cc3 c3o 0 5f
xf1 vh y1 ckbh vbp f1o f1b vdd vss escflash_comp
xf2 vh y2 ckbh vbp f2o f2b vdd vss escflash_comp
xf3 vh y3 ckbh vbp f3o f3b vdd vss escflash_comp

* register: F1 toggles in every hold phase
vf1 f1 0 pulse(0 {vdd} {tp/2 + 1.5n} 50p 50p {tp - 50p} {2*tp})
xenc q1 q0 f1 vss vss ckr d3 d2 d1 d0 vdd vss escflash_enc
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f

.nodeset v(trk)={vdd} v(trkb)=0 v(ckbc)={vdd} v(frz)={vdd} v(sel)=0 v(ckbf)={vdd} v(ckr)={vdd}
.ic v(xdec.xl1)={vdd} v(xdec.xl2)={vdd} v(xdec.xl3)={vdd} v(xdec.tqb_st)=0 v(xdec.s1qb_st)=0 v(xdec.s0qb_st)=0
.tran 2p {7*tp + 1n} 0 5p
.control
save v(clk) v(trk) v(ckbc) v(frz) v(sel) v(ckbf) v(ckr) v(d0) v(vh) v(src) v(y1) v(y2) v(y3)
+ v(t1) v(t2) v(t3) v(t5) v(t6) v(t7) v(t9) v(t10) v(t11) v(t13) v(t14) v(t15)
run
set wr_singlescale
set wr_vecnames
wrdata model_th_clock.txt v(clk) v(trk) v(ckbc) v(frz) v(sel) v(ckbf) v(ckr) v(d0) v(vh) v(src) v(y1) v(y2) v(y3)
+ v(t1) v(t2) v(t3) v(t5) v(t6) v(t7) v(t9) v(t10) v(t11) v(t13) v(t14) v(t15)
.endc
.end

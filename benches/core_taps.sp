escflash_core alone: six decisions per conversion with VH stepped across coarse taps 4, 8, 12 and the mux outputs
* escflash_core (its extraction once drawn) on escflash_ladder from vrefl/vrefh through rs_ref and one
* escflash_bias. VH and VIN (the muxes' precharge P) from one source through rs_in each, VH held on 0.25 pF.
* One conversion a period T = 1/fclk, clocked as the converter (shared/architecture.md, timing table):
* TRK high in the first half; CKBC low from T/2 + 120 ps to T/2 + 600 ps; the one-hot selects of the segment,
* ideal, rise from T/2 + 700 ps to T/2 + 750 ps (as benches/mux_settle.sp: SEL at 600 ps, the decode's 100 to
* 150 ps) and fall at the period's end; CKBF low from T/2 + 1.2 ns to T.
* Period n has VH = vrefl + (m + 0.5) LSB, m from the list below: either side of taps 4, 8 and 12 (the coarse
* thresholds), then one code in each segment (the fine comparators on the mux outputs).
* Expected: C_k = (m >= 4k); segment s = C1 + C2 + C3; F_k = (m >= 4s + k). Each output is read 100 ps before
* the period's end. core_errors: the number of wrong decisions over the ten periods (6 a period).
.include ../netlist/escflash_core.spice
.include ../netlist/escflash_comp.spice
.include ../netlist/escflash_mux4.spice
.include ../netlist/escflash_ladder.spice
.include ../netlist/escflash_bias.spice
.param tp = {1/fclk}
.param te = 50p
.param lsb = {(vrefh - vrefl)/16}
.param d = 20p
* the codes m of periods 0..9 (the list in .control must be the same)
.param m0=3 m1=4 m2=7 m3=8 m4=11 m5=12 m6=1 m7=6 m8=9 m9=14
vdd vdd 0 {vdd}
vrh rh 0 {vrefh}
vrl rl 0 {vrefl}
rrh rh refh {rs_ref}
rrl rl refl {rs_ref}
xlad refh refl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 escflash_ladder
xbias vbp vdd 0 escflash_bias
vtrk trk 0 pulse(0 {vdd} 0 {te} {te} {tp/2 - te} {tp})
vtrkb trkb 0 pulse({vdd} 0 0 {te} {te} {tp/2 - te} {tp})
vckbc ckbc 0 pulse({vdd} 0 {tp/2 + 120p} {te} {te} {480p - te} {tp})
vckbf ckbf 0 pulse({vdd} 0 {tp/2 + 1.2n} {te} {te} {tp/2 - 1.2n - 2*te} {tp})
vsel sel 0 pulse(0 {vdd} {tp/2 + 700p} {te} {te} {tp/2 - 700p - 2*te} {tp})
* the code m of each period, changing at the period's start
vm mcode 0 pwl(0 {m0} {1*tp} {m0} {1*tp+d} {m1} {2*tp} {m1} {2*tp+d} {m2} {3*tp} {m2} {3*tp+d} {m3}
+ {4*tp} {m3} {4*tp+d} {m4} {5*tp} {m4} {5*tp+d} {m5} {6*tp} {m5} {6*tp+d} {m6} {7*tp} {m6} {7*tp+d} {m7}
+ {8*tp} {m7} {8*tp+d} {m8} {9*tp} {m8} {9*tp+d} {m9})
bsrc src 0 v = {vrefl} + (v(mcode) + 0.5) * {lsb}
rvh src vh {rs_in}
chold vh 0 0.25p
rvin src vin {rs_in}
* segment of each period and its one-hot selects in the select window
bseg seg 0 v = (v(mcode) > 3.5 ? 1 : 0) + (v(mcode) > 7.5 ? 1 : 0) + (v(mcode) > 11.5 ? 1 : 0)
bs0 s0 0 v = v(sel) * (abs(v(seg) - 0) < 0.5 ? 1 : 0)
bs1 s1 0 v = v(sel) * (abs(v(seg) - 1) < 0.5 ? 1 : 0)
bs2 s2 0 v = v(sel) * (abs(v(seg) - 2) < 0.5 ? 1 : 0)
bs3 s3 0 v = v(sel) * (abs(v(seg) - 3) < 0.5 ? 1 : 0)
bs0b s0b 0 v = {vdd} - v(s0)
bs1b s1b 0 v = {vdd} - v(s1)
bs2b s2b 0 v = {vdd} - v(s2)
bs3b s3b 0 v = {vdd} - v(s3)
xcore vh t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ s0 s1 s2 s3 s0b s1b s2b s3b vin trk trkb ckbc ckbf vbp
+ c1 c2 c3 f1 f2 f3 vdd 0 escflash_core
* the decode's latch and the encoder's inputs on the decisions (estimate, as comp_coarse)
cc1 c1 0 5f
cc2 c2 0 5f
cc3 c3 0 5f
cf1 f1 0 5f
cf2 f2 0 5f
cf3 f3 0 5f
* decisions start low
.ic v(c1)=0 v(c2)=0 v(c3)=0 v(f1)=0 v(f2)=0 v(f3)=0
* the mux outputs float until TRK rises: they start at the first period's input
.ic v(xcore.y1)={vrefl + (m0 + 0.5) * lsb} v(xcore.y2)={vrefl + (m0 + 0.5) * lsb} v(xcore.y3)={vrefl + (m0 + 0.5) * lsb}
.save v(vh) v(c1) v(c2) v(c3) v(f1) v(f2) v(f3) v(ckbc) v(ckbf)
.tran 2p {10*tp} 0 5p
.csparam vddv = {vdd}
.csparam tper = {tp}
.control
run
let half = vddv/2
compose codes values 3 4 7 8 11 12 1 6 9 14
let errs = 0
let n = 0
while n < 10
  let m = codes[n]
  let s = (m ge 4) + (m ge 8) + (m ge 12)
  let tm = (n + 1)*tper - 100e-12
  meas tran vc1 find v(c1) at=$&tm
  meas tran vc2 find v(c2) at=$&tm
  meas tran vc3 find v(c3) at=$&tm
  meas tran vf1 find v(f1) at=$&tm
  meas tran vf2 find v(f2) at=$&tm
  meas tran vf3 find v(f3) at=$&tm
  let e = ((vc1 gt half) ne (m ge 4)) + ((vc2 gt half) ne (m ge 8)) + ((vc3 gt half) ne (m ge 12))
  let e = e + ((vf1 gt half) ne (m ge 4*s + 1)) + ((vf2 gt half) ne (m ge 4*s + 2)) + ((vf3 gt half) ne (m ge 4*s + 3))
  echo "period $&n code $&m: C $&vc1 $&vc2 $&vc3 F $&vf1 $&vf2 $&vf3 wrong $&e"
  let errs = errs + e
  let n = n + 1
end
echo "core_errors = $&errs"
.endc
.end

escflash_comp decision delay at 1 mV overdrive near the top of the range (DR7)
* INN at tap 15 (0.425 V) and at 0.45 V, INP 1 mV above and below, from ideal sources.
* Each measured decision follows one forced the other way, so OUT always moves.
* Cycle k (period T = 1/fclk): inputs change at k*T (reset, CKB high);
* CKB low from T/2 + 1.2 ns to T, as a fine comparator's CKBF.
.include ../netlist/escflash_comp.spice
.include ../netlist/escflash_bias.spice
.param T = {1/fclk}
.param tr = 50p
.param tev = {T/2 + 1.2n}
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vckb ckb 0 pulse({vdd} 0 {tev} {tr} {tr} {T - tev - tr} {T})
* INN: tap 15 for cycles 0..3, 0.45 V for cycles 4..8, mid range for cycle 9
vinn inn 0 pwl(0 0.425 {4*T} 0.425 {4*T+100p} 0.45 {9*T} 0.45 {9*T+100p} 0.25)
* INP: force high, -1 mV, force low, +1 mV; same at 0.45 V; then equal to INN
vinp inp 0 pwl(0 0.445
+ {1*T} 0.445 {1*T+100p} 0.424
+ {2*T} 0.424 {2*T+100p} 0.405
+ {3*T} 0.405 {3*T+100p} 0.426
+ {4*T} 0.426 {4*T+100p} 0.47
+ {5*T} 0.47  {5*T+100p} 0.449
+ {6*T} 0.449 {6*T+100p} 0.43
+ {7*T} 0.43  {7*T+100p} 0.451
+ {8*T} 0.451 {8*T+100p} 0.45
+ {9*T} 0.45  {9*T+100p} 0.25)
xbias vbp vddb 0 escflash_bias
xdut inp inn ckb vbp out outb vddc 0 escflash_comp
* the encoder-side load a comparator output drives (estimate: two gate inputs)
cout out 0 5f
coutb outb 0 5f
.ic v(xdut.q)=0 v(xdut.qb)={vdd}
.save v(xdut.q) v(xdut.qb) v(ckb) v(out) v(outb) v(inp) v(inn) v(xdut.cs) v(xdut.la) v(xdut.lb) v(xdut.d1) v(xdut.d2) i(vddc) i(vddb)
.tran 2p {10*T} 0 5p
.csparam vddv = {vdd}
.csparam tper = {1/fclk}
.csparam tevp = {tev}
.control
run
let half = vddv/2
let t1 = tper
let t3 = 3*tper
let t5 = 5*tper
let t7 = 7*tper
let ttop = 8*tper + tevp - 0.1n
let tmid = 9*tper + tevp - 0.1n
meas tran d_t15_fall trig v(ckb) val=$&half fall=2 targ v(out) val=$&half fall=1 td=$&t1
meas tran d_t15_rise trig v(ckb) val=$&half fall=4 targ v(out) val=$&half rise=1 td=$&t3
meas tran d_top_fall trig v(ckb) val=$&half fall=6 targ v(out) val=$&half fall=1 td=$&t5
meas tran d_top_rise trig v(ckb) val=$&half fall=8 targ v(out) val=$&half rise=1 td=$&t7
let t_dec_ps = 1e12*max(max(d_t15_fall, d_t15_rise), max(d_top_fall, d_top_rise))
echo "t_dec_ps = $&t_dec_ps"
* reset state (a DC state) with both inputs at 0.45 V, just before CKB falls in cycle 8
meas tran vcs_top find v(xdut.cs) at=$&ttop
let tail_drop_mv = 1000*(vddv - vcs_top)
echo "tail_drop_mv = $&tail_drop_mv"
meas tran iddc_top find i(vddc) at=$&ttop
meas tran iddc_mid find i(vddc) at=$&tmid
meas tran iddb find i(vddb) at=$&tmid
let itail_top_ua = -1e6*iddc_top
let itail_mid_ua = -1e6*iddc_mid
let ibias_ua = -1e6*iddb
echo "itail_top_ua = $&itail_top_ua"
echo "itail_mid_ua = $&itail_mid_ua"
echo "ibias_ua = $&ibias_ua"
.endc
.end

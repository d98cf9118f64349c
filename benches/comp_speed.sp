escflash_comp decision delay at 1 mV overdrive, fed as in the converter (DR7, DR13, DR15)
* A fine comparator: CKB low from T/2 + 1.2 ns (CKBF's fall) to T (CLK's rise); CLK high (track) in the first
* half of each period, TRK falls 60 ps after CLK. INP is VH: the source through rs_in and the T/H switch
* (150 ohm, open while TRK is low) onto its share of the hold capacitance (0.25 pF), so a kick stays on it.
* INN is a mux output: the tap source through about 1.5 kohm (tap plus NMOS gate) with 40 fF at the node.
* Levels 0.075, 0.25, 0.425 (tap 15) and 0.45 V; at each: force OUT high (+20 mV), decide -1 mV, force low
* (-20 mV), decide +1 mV, so every measured decision flips OUT. Inputs change at each period's start.
* Then reset-state cycles with INP = INN at 0.45 V (tail drop), 0.05 V (V(CS) - V(D1)) and 0.25 V (tail
* current), and two large decisions (+-50 mV) so that each delay measure finds its edge.
* t_dec_ps: worst of the 0.425 and 0.45 V decisions; t_dec_lo_ps at 0.075 V; t_dec_mid_ps at 0.25 V.
.include ../netlist/escflash_comp.spice
.include ../netlist/escflash_bias.spice
.param T = {1/fclk}
.param tr = 50p
.param tev = {T/2 + 1.2n}
.param ttrk = {T/2 + 60p}
.param d = 100p
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vckb ckb 0 pulse({vdd} 0 {tev} {tr} {tr} {T - tev - tr} {T})
vtrk trk 0 pulse({vdd} 0 {ttrk} {tr} {tr} {T - ttrk - tr} {T})
* INN source: 0.075 V in periods 0..4, 0.25 V in 5..8, 0.425 V in 9..12, 0.45 V in 13..16, then
* 0.45 V (17), 0.05 V (18), 0.25 V (19..21)
vnsrc nsrc 0 pwl(0 0.075 {5*T+d} 0.075 {5*T+2*d} 0.25 {9*T+d} 0.25 {9*T+2*d} 0.425
+ {13*T+d} 0.425 {13*T+2*d} 0.45 {18*T+d} 0.45 {18*T+2*d} 0.05 {19*T+d} 0.05 {19*T+2*d} 0.25)
rmux nsrc inn 1.5k
cmux inn 0 40f
* INP source: period 0 at +30 mV; then per level +20 mV, -1 mV, -20 mV, +1 mV; then equal, equal, equal, +50, -50
vpsrc psrc 0 pwl(0 0.105 {1*T+d} 0.105
+ {1*T+2*d} 0.095 {2*T+d} 0.095 {2*T+2*d} 0.074 {3*T+d} 0.074 {3*T+2*d} 0.055 {4*T+d} 0.055 {4*T+2*d} 0.076
+ {5*T+d} 0.076 {5*T+2*d} 0.27 {6*T+d} 0.27 {6*T+2*d} 0.249 {7*T+d} 0.249 {7*T+2*d} 0.23 {8*T+d} 0.23 {8*T+2*d} 0.251
+ {9*T+d} 0.251 {9*T+2*d} 0.445 {10*T+d} 0.445 {10*T+2*d} 0.424 {11*T+d} 0.424 {11*T+2*d} 0.405 {12*T+d} 0.405 {12*T+2*d} 0.426
+ {13*T+d} 0.426 {13*T+2*d} 0.47 {14*T+d} 0.47 {14*T+2*d} 0.449 {15*T+d} 0.449 {15*T+2*d} 0.43 {16*T+d} 0.43 {16*T+2*d} 0.451
+ {17*T+d} 0.451 {17*T+2*d} 0.45 {18*T+d} 0.45 {18*T+2*d} 0.05 {19*T+d} 0.05 {19*T+2*d} 0.25
+ {20*T+d} 0.25 {20*T+2*d} 0.30 {21*T+d} 0.30 {21*T+2*d} 0.20)
rin psrc pin {rs_in}
sth pin inp trk 0 swth
.model swth sw vt={vdd/2} vh=0 ron=150 roff=1e12
chold inp 0 0.25p
xbias vbp vddb 0 escflash_bias
xdut inp inn ckb vbp out outb vddc 0 escflash_comp
* the encoder-side load a comparator output drives (two gate inputs)
cout out 0 5f
coutb outb 0 5f
.ic v(xdut.q)=0 v(xdut.qb)={vdd}
.save v(ckb) v(out) v(outb) v(inp) v(inn) v(xdut.cs) v(xdut.d1) v(xdut.d2) v(xdut.la) v(xdut.lb) i(vddc) i(vddb)
.tran 2p {22*T} 0 5p
.csparam vddv = {vdd}
.csparam tper = {1/fclk}
.csparam tevp = {tev}
.control
run
let half = vddv/2
* CKB crosses VDD/2 at tev + 25 ps in each period
let tck = tevp + 25e-12
* decisions: -1 mV in periods 2, 6, 10, 14 (OUT falls); +1 mV in periods 4, 8, 12, 16 (OUT rises)
let tf = 2*tper + tck
meas tran d_lo_fall trig at=$&tf targ v(out) val=$&half fall=1 td=$&tf
let tf = 4*tper + tck
meas tran d_lo_rise trig at=$&tf targ v(out) val=$&half rise=1 td=$&tf
let tf = 6*tper + tck
meas tran d_mid_fall trig at=$&tf targ v(out) val=$&half fall=1 td=$&tf
let tf = 8*tper + tck
meas tran d_mid_rise trig at=$&tf targ v(out) val=$&half rise=1 td=$&tf
let tf = 10*tper + tck
meas tran d_t15_fall trig at=$&tf targ v(out) val=$&half fall=1 td=$&tf
let tf = 12*tper + tck
meas tran d_t15_rise trig at=$&tf targ v(out) val=$&half rise=1 td=$&tf
let tf = 14*tper + tck
meas tran d_top_fall trig at=$&tf targ v(out) val=$&half fall=1 td=$&tf
let tf = 16*tper + tck
meas tran d_top_rise trig at=$&tf targ v(out) val=$&half rise=1 td=$&tf
let t_dec_ps = 1e12*max(max(d_t15_fall, d_t15_rise), max(d_top_fall, d_top_rise))
let t_dec_mid_ps = 1e12*max(d_mid_fall, d_mid_rise)
let t_dec_lo_ps = 1e12*max(d_lo_fall, d_lo_rise)
echo "t_dec_ps = $&t_dec_ps"
echo "t_dec_mid_ps = $&t_dec_mid_ps"
echo "t_dec_lo_ps = $&t_dec_lo_ps"
* reset states (DC), 100 ps before CKB falls: INP = INN = 0.45 V (period 17), 0.05 V (18), 0.25 V (19)
let tr17 = 17*tper + tevp - 100e-12
let tr18 = 18*tper + tevp - 100e-12
let tr19 = 19*tper + tevp - 100e-12
meas tran vcs_top find v(xdut.cs) at=$&tr17
let tail_drop_mv = 1000*(vddv - vcs_top)
echo "tail_drop_mv = $&tail_drop_mv"
meas tran vcs_lo find v(xdut.cs) at=$&tr18
meas tran vd1_lo find v(xdut.d1) at=$&tr18
let vcsd_lo_mv = 1000*(vcs_lo - vd1_lo)
echo "vcsd_lo_mv = $&vcsd_lo_mv"
meas tran iddc_mid find i(vddc) at=$&tr19
meas tran iddb find i(vddb) at=$&tr19
let itail_ua = -1e6*iddc_mid
let ibias_ua = -1e6*iddb
echo "itail_ua = $&itail_ua"
echo "ibias_ua = $&ibias_ua"
.endc
.end

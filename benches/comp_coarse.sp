escflash_comp as a coarse comparator: a 2.5 mV decision within CKBC's low time (DR12)
* Three comparators as c1..c3: INN on ladder taps 4, 8 and 12 (escflash_ladder from vrefl/vrefh through rs_ref,
* bare taps as in the converter), one escflash_bias for all. Each INP is VH: the tap's own static voltage plus
* an overdrive, through rs_in and the T/H switch (150 ohm, open while TRK is low) onto 0.25 pF, so a kick stays.
* Clocking as the converter: CLK high (track) in each period's first half; TRK falls 60 ps after CLK, CKB (as CKBC)
* falls 120 ps after CLK and rises 600 ps after it: 480 ps of evaluation, then reset.
* Overdrive per period: 0: +30 mV, 1: +20 mV (force OUT high), 2: -2.5 mV (OUT falls), 3: -20 mV (force low),
* 4: +2.5 mV (OUT rises), 5: +50 mV, 6: -50 mV (so that each delay measure finds an edge).
* t_coarse_ps: worst delay from CKB's fall to OUT crossing VDD/2 over the six 2.5 mV decisions;
* coarse_late: how many of them are not through the SR latch within the 480 ps (late or wrong).
.include ../netlist/escflash_comp.spice
.include ../netlist/escflash_bias.spice
.include ../netlist/escflash_ladder.spice
.param T = {1/fclk}
.param tr = 50p
.param tev = {T/2 + 120p}
.param tfrz = {T/2 + 600p}
.param ttrk = {T/2 + 60p}
.param d = 100p
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vckb ckb 0 pulse({vdd} 0 {tev} {tr} {tr} {tfrz - tev - tr} {T})
vtrk trk 0 pulse({vdd} 0 {ttrk} {tr} {tr} {T - ttrk - tr} {T})
vrh rh 0 {vrefh}
vrl rl 0 {vrefl}
rrh rh refh {rs_ref}
rrl rl refl {rs_ref}
xlad refh refl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 escflash_ladder
* overdrive, changing at each period's start while the comparators are in reset
vovd ovd 0 pwl(0 0.03 {1*T+d} 0.03 {1*T+2*d} 0.02 {2*T+d} 0.02 {2*T+2*d} -0.0025 {3*T+d} -0.0025
+ {3*T+2*d} -0.02 {4*T+d} -0.02 {4*T+2*d} 0.0025 {5*T+d} 0.0025 {5*T+2*d} 0.05 {6*T+d} 0.05 {6*T+2*d} -0.05)
.model swth sw vt={vdd/2} vh=0 ron=150 roff=1e12
bp4 ps4 0 v = v(t4) + v(ovd)
rin4 ps4 pin4 {rs_in}
sth4 pin4 inp4 trk 0 swth
chold4 inp4 0 0.25p
bp8 ps8 0 v = v(t8) + v(ovd)
rin8 ps8 pin8 {rs_in}
sth8 pin8 inp8 trk 0 swth
chold8 inp8 0 0.25p
bp12 ps12 0 v = v(t12) + v(ovd)
rin12 ps12 pin12 {rs_in}
sth12 pin12 inp12 trk 0 swth
chold12 inp12 0 0.25p
xbias vbp vddb 0 escflash_bias
xc4 inp4 t4 ckb vbp out4 outb4 vddc 0 escflash_comp
xc8 inp8 t8 ckb vbp out8 outb8 vddc 0 escflash_comp
xc12 inp12 t12 ckb vbp out12 outb12 vddc 0 escflash_comp
* the decode's freeze-latch input each output drives (estimate)
cout4 out4 0 5f
coutb4 outb4 0 5f
cout8 out8 0 5f
coutb8 outb8 0 5f
cout12 out12 0 5f
coutb12 outb12 0 5f
.ic v(xc4.q)=0 v(xc4.qb)={vdd} v(xc8.q)=0 v(xc8.qb)={vdd} v(xc12.q)=0 v(xc12.qb)={vdd}
.save v(ckb) v(out4) v(out8) v(out12) v(inp4) v(inp8) v(inp12) v(t4) v(t8) v(t12)
.tran 2p {7*T} 0 5p
.csparam vddv = {vdd}
.csparam tper = {1/fclk}
.csparam tevp = {tev}
.control
run
let half = vddv/2
let tck = tevp + 25e-12
let t2 = 2*tper + tck
let t4 = 4*tper + tck
meas tran d4_fall trig at=$&t2 targ v(out4) val=$&half fall=1 td=$&t2
meas tran d4_rise trig at=$&t4 targ v(out4) val=$&half rise=1 td=$&t4
meas tran d8_fall trig at=$&t2 targ v(out8) val=$&half fall=1 td=$&t2
meas tran d8_rise trig at=$&t4 targ v(out8) val=$&half rise=1 td=$&t4
meas tran d12_fall trig at=$&t2 targ v(out12) val=$&half fall=1 td=$&t2
meas tran d12_rise trig at=$&t4 targ v(out12) val=$&half rise=1 td=$&t4
let t_coarse_ps = 1e12*max(max(max(d4_fall, d4_rise), max(d8_fall, d8_rise)), max(d12_fall, d12_rise))
echo "t_coarse_ps = $&t_coarse_ps"
let win = 480e-12
let coarse_late = (d4_fall gt win) + (d4_rise gt win) + (d8_fall gt win) + (d8_rise gt win) + (d12_fall gt win) + (d12_rise gt win)
echo "coarse_late = $&coarse_late"
.endc
.end

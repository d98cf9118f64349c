escflash_comp offset and memory by bisection, fed as a fine comparator
* Each bisection step is one transient: a lead-in at 0.45 V, a conversion at 0.05 V, a test at va, a conversion
* at 0.45 V and a test at vb. va then converges on the trip point after a low decision and vb on the one after a
* high decision, so memory_lsb = |vb - va| / LSB and vos_mv = (va + vb) / 2 - vcm.
.include ../netlist/escflash_comp.spice
.include ../netlist/escflash_bias.spice
.include ../netlist/escflash_ladder.spice
.include ../netlist/escflash_mux4.spice
.include ../netlist/escflash_th.spice

* the reference's level; a row sets it with at = {vcm = [...]}, and this default serves a run without one
.param vcm = 0.25
.param T = {1/fclk}
.param te = 50p
.param tsamp = {T/2 + 60p}
.param tev = {T/2 + 1.2n}
.param vbot = {vrefl}
.param vtop = {vrefh}
* the two test levels, moved by the bisection below between transients
.param va = {vcm}
.param vb = {vcm}

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* held input
vsrc src 0 pwl(0 {vtop}
+ {1*T} {vtop} {1*T+te} {vbot}
+ {2*T} {vbot} {2*T+te} {va}
+ {3*T} {va}   {3*T+te} {vtop}
+ {4*T} {vtop} {4*T+te} {vb})
rin src vin {rs_in}
* track-and-hold at one sixth, as six comparators share VH
vtrk trk 0 pulse({vdd} 0 {tsamp - te/2} {te} {te} {T/2 - te} {T})
vtrkb trkb 0 pulse(0 {vdd} {tsamp - te/2} {te} {te} {T/2 - te} {T})
xth vin vh trk trkb vdd 0 escflash_th m={1/6}

* reference through the middle tap and one mux gate
vref refsrc 0 {vcm}
rrefh refsrc refh {rs_ref}
rrefl refsrc refl {rs_ref}
xlad refh refl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 escflash_ladder
vs0 s0 0 {vdd}
vs1 s1 0 0
vs0b s0b 0 0
vs1b s1b 0 {vdd}
vpre0 pre 0 0
vpre1 preb 0 {vdd}
xmux t8 t9 t10 t11 s0 s1 s1 s1 s0b s1b s1b s1b refsrc pre preb inn vdd 0 escflash_mux4

* comparator in the fine phase
vckb ckb 0 pulse({vdd} 0 {tev - te/2} {te} {te} {T/2 - 1.2n - te} {T})
xbias vbp vddb 0 escflash_bias
xdut vh inn ckb vbp out outb vdd 0 escflash_comp
* encoder input load
cout out 0 5f
coutb outb 0 5f
.ic v(out)=0 v(outb)={vdd}

.tran 5p {5*T} 0 20p
.csparam vcmv = {vcm}
.csparam tper = {T}
.csparam vddv = {vdd}
.csparam lsbv = {(vrefh - vrefl)/16}
.control
save v(out)
* the loop's state lives in variables (set), since each run opens a new plot
let half = vddv/2
set half = "$&half"
let lsbs = lsbv
set lsb = "$&lsbs"
let v0 = vcmv
set vcm0 = "$&v0"
let ta = 3*tper - 20p
set ta = "$&ta"
let tb = 5*tper - 20p
set tb = "$&tb"
let tf2 = 2*tper - 20p
set tf2 = "$&tf2"
let tf4 = 4*tper - 20p
set tf4 = "$&tf4"
* bisection intervals for the two histories
let x = vcmv - 0.1
set alo = "$&x"
set blo = "$&x"
let x = vcmv + 0.1
set ahi = "$&x"
set bhi = "$&x"
set forced = 0
let n = 0
set n = 0
while $n < 14
  let vam = ($alo + $ahi)/2
  let vbm = ($blo + $bhi)/2
  set vam = "$&vam"
  set vbm = "$&vbm"
  alterparam va = $vam
  alterparam vb = $vbm
  reset
  run
  meas tran oa find v(out) at=$ta
  meas tran ob find v(out) at=$tb
  meas tran of2 find v(out) at=$tf2
  meas tran of4 find v(out) at=$tf4
  * the forced conversions must have said low (at 0.05 V) and high (at 0.45 V)
  let f = $forced
  if of2 > $half
    let f = f + 1
  end
  if of4 < $half
    let f = f + 1
  end
  set forced = "$&f"
  if oa > $half
    set ahi = "$vam"
  else
    set alo = "$vam"
  end
  if ob > $half
    set bhi = "$vbm"
  else
    set blo = "$vbm"
  end
  let k = $n + 1
  set n = "$&k"
  destroy all
end
let trip_a = ($alo + $ahi)/2
let trip_b = ($blo + $bhi)/2
let vos_mv = 1000*((trip_a + trip_b)/2 - $vcm0)
let memory_lsb = abs(trip_b - trip_a)/$lsb
let trip_lo_mv = 1000*(trip_a - $vcm0)
let trip_hi_mv = 1000*(trip_b - $vcm0)
* a bisection that ran into its window's edge found no trip point: that is an error, not a figure
let edge = 0
if abs(trip_a - $vcm0) > 0.0995
  let edge = 1
end
if abs(trip_b - $vcm0) > 0.0995
  let edge = 1
end
echo "forced_wrong = $forced"
echo "window_edge = $&edge"
* figures only from a comparator that converted the forced conversions and whose trip points lie inside the window
if edge = 0
  if $forced = 0
    echo "vos_mv = $&vos_mv"
    echo "memory_lsb = $&memory_lsb"
    echo "trip_lo_mv = $&trip_lo_mv"
    echo "trip_hi_mv = $&trip_hi_mv"
  else
    echo "error: a forced conversion at 0.05 V or 0.45 V gave the wrong decision; no trip point"
  end
else
  echo "error: a trip point lies at the bisection window's edge (vcm +- 100 mV); no figure"
end
.endc
.end

* escflash: a coarse decision with no overdrive must give code 4k-1 or 4k (design review DR4; second review, case 1)
* The whole converter (netlist/escflash.spice) at 200 MS/s. The input is set, by bisection, onto the point where the
* coarse comparator on tap 4k (k = 1, 2, 3 for taps 4, 8, 12; parameter tap) trips in the converter: the tap plus that
* comparator's offset and kick, where its decision is undecided at the freeze. On a fixed tap voltage with no
* overdrive the comparator's offset would decide it, so the bisection runs on the converter's own transition 4k:
* near tap 4k the fine comparators face taps at least one LSB away and decide, so the code's step from 4k-1 to 4k
* is the coarse decision alone.
* Each bisection step is one transient of five conversions: a lead-in at the centre of code 4k-2, a test at vx
* (after a conversion below, as a step from below), a conversion at the centre of code 4k+1, a test at vx (a step
* from above), and a test at vx again (a ramp: the previous conversion at the same level). The first transient
* tests the ideal tap and measures the real one; fifteen steps then bisect the tap +- 20 mV down to 1.2 uV.
* A last transient converts at the trip point and at +-1 and +-10 uV from it, after a conversion below, after one
* above and after one at the same level, and at the tap itself +-10 uV on VH (input corrected by the pedestal
* measured in the first transient).
* Prints dr4_bad_codes: test conversions (all within 20 mV of the tap) whose code is neither 4k-1 nor 4k, with a
* line for each; trip_mv: the trip point minus the tap (input side); window_uv: the last bisection interval;
* pedestal_mv: VH - VIN at the first test.
.include ../netlist/escflash.spice

* which coarse tap (4, 8 or 12); a row sets it with at = {tap = [...]}
.param tap = 8
.param T = {1/fclk}
.param te = 50p
.param lsb = {(vrefh - vrefl)/16}
.param vbelow = {vrefl + (tap - 1.5)*lsb}
.param vabove = {vrefl + (tap + 1.5)*lsb}
* the bisection's test level: the ideal tap until the first run has measured the real one
.param vx = {vrefl + tap*lsb}
* the test levels of a transient; the bisection moves w1 = w2 = w3 = vx, the last transient sets all eight
.param w1 = {vx}
.param w2 = {vx}
.param w3 = {vx}
.param w4 = {vx}
.param w5 = {vx}
.param w6 = {vx}
.param w7 = {vx}
.param w8 = {vx}

vdd vdd 0 {vdd}
vrefh_src refh_src 0 {vrefh}
rrefh refh_src vrefh {rs_ref}
vrefl_src refl_src 0 {vrefl}
rrefl refl_src vrefl {rs_ref}
vclk_src clk_src 0 pulse({vdd} 0 {0.5/fclk - 25p} 50p 50p {0.5/fclk - 50p} {1/fclk})
rclk clk_src clk {rs_clk}
* one input record for both kinds of transient: conversions 0 below, 1 w1, 2 above, 3 w2, 4 w3, then pairs
* (below or above, w4..w8); the bisection runs the first five with w1 = w2 = w3 = vx
vsrc vsrc 0 pwl(0 {vbelow}
+ {1*T} {vbelow} {1*T+te} {w1} {2*T} {w1} {2*T+te} {vabove} {3*T} {vabove} {3*T+te} {w2} {4*T} {w2} {4*T+te} {w3}
+ {5*T} {w3} {5*T+te} {vbelow} {6*T} {vbelow} {6*T+te} {w4} {7*T} {w4} {7*T+te} {vabove} {8*T} {vabove} {8*T+te} {w5}
+ {9*T} {w5} {9*T+te} {vbelow} {10*T} {vbelow} {10*T+te} {w6} {11*T} {w6} {11*T+te} {vabove} {12*T} {vabove} {12*T+te} {w7}
+ {13*T} {w7} {13*T+te} {vbelow} {14*T} {vbelow} {14*T+te} {w8})
rin vsrc vin {rs_in}
vtest test 0 0
vseg1 seg1 0 0
vseg0 seg0 0 0

xdut vdd 0 vrefh vrefl vin clk test seg1 seg0 d3 d2 d1 d0 escflash
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
.ic v(xdut.c1)=0 v(xdut.c2)=0 v(xdut.c3)=0 v(xdut.f1)=0 v(xdut.f2)=0 v(xdut.f3)=0

* the converter decks' speed settings (design review DR11; see benches/ramp.sp)
.options reltol=1e-3 klu
.tran 10p {5.6*T} 0 100p
.csparam tper = {T}
.csparam vddv = {vdd}
.csparam lsbv = {lsb}
.csparam tapk = {tap}
.csparam vrl = {vrefl}
.control
save v(d3) v(d2) v(d1) v(d0) v(vin) v(xdut.vh) v(xdut.t4) v(xdut.t8) v(xdut.t12)
let half = vddv/2
set half = "$&half"
let x = tapk
set k = "$&x"
let x = 4*tper
set t4 = "$&x"
let x = lsbv
set lsb = "$&x"
* code of conversion n is read at (n + 1.5) T; the three test conversions are n = 1, 3, 4
let x = 2.5*tper
set r1 = "$&x"
let x = 4.5*tper
set r3 = "$&x"
let x = 5.5*tper
set r4 = "$&x"
* VH and the tap are read 120 ps after conversion 1's sampling edge (CLK falls at 1.5 T): the switch and its
* dummies have shut, and the coarse comparators have not yet left reset
let x = 1.5*tper + 120p
set th1 = "$&x"
* the codes allowed: 4k-1 and 4k
let x = tapk - 1
set clo = "$&x"
set bad = 0
set tested = 0
set first = 1
let n = 0
set n = 0
while $n < 16
  reset
  run
  if $first = 1
    * the real tap (loaded ladder, both ends through rs_ref) and the pedestal VH - VIN at the first test
    if $k = 4
      meas tran vt find v(xdut.t4) at=$th1
    end
    if $k = 8
      meas tran vt find v(xdut.t8) at=$th1
    end
    if $k = 12
      meas tran vt find v(xdut.t12) at=$th1
    end
    meas tran vhs find v(xdut.vh) at=$th1
    meas tran vis find v(vin) at=$th1
    let x = vhs - vis
    set ped = "$&x"
    set vtap = "$&vt"
    let x = vt - 0.02
    set lo = "$&x"
    let x = vt + 0.02
    set hi = "$&x"
    set first = 0
  end
  * the three test codes of this transient (the first transient tested the ideal tap)
  set nr = 0
  foreach rt $r1 $r3 $r4
    meas tran b3 find v(d3) at=$rt
    meas tran b2 find v(d2) at=$rt
    meas tran b1 find v(d1) at=$rt
    meas tran b0 find v(d0) at=$rt
    let cv = 8*(b3 gt $half) + 4*(b2 gt $half) + 2*(b1 gt $half) + (b0 gt $half)
    let t = $tested + 1
    set tested = "$&t"
    if cv ne $clo
      if cv ne $k
        let t = $bad + 1
        set bad = "$&t"
        echo "bad code $&cv at bisection step $n, test $nr"
      end
    end
    let t = $nr + 1
    set nr = "$&t"
    * the step from above (second test) decides the bisection's direction, with the step from below
    if $nr = 2
      let c2 = cv
    end
    if $nr = 1
      let c1 = cv
    end
  end
  * either history said 4k (or above): the trip point lies below vx
  let up = (c1 ge $k) + (c2 ge $k)
  let x = ($lo + $hi)/2
  * the first transient tested the ideal tap: it only measured the real tap, the bracket starts after it
  if $n > 0
    if up > 0
      set hi = "$&x"
    else
      set lo = "$&x"
    end
  end
  let x = ($lo + $hi)/2
  set vxn = "$&x"
  alterparam w1 = $vxn
  alterparam w2 = $vxn
  alterparam w3 = $vxn
  let t = $n + 1
  set n = "$&t"
  destroy all
end
let trip = ($lo + $hi)/2
let trip_mv = 1000*(trip - $vtap)
let window_uv = 1e6*($hi - $lo)
* the last transient (15 conversions): trip - 10 uV after a conversion below, trip + 10 uV after one above, the
* trip point after trip + 10 uV (a ramp), trip - 1 uV after below, trip + 1 uV after above, the trip point after
* below, and the tap itself -+ 10 uV on VH (input corrected by the pedestal) after above and after below
let w = vector(8)
let w[0] = trip - 10e-6
let w[1] = trip + 10e-6
let w[2] = trip
let w[3] = trip - 1e-6
let w[4] = trip + 1e-6
let w[5] = trip
let w[6] = $vtap - $ped - 10e-6
let w[7] = $vtap - $ped + 10e-6
let x = w[0]
set x1 = "$&x"
let x = w[1]
set x2 = "$&x"
let x = w[2]
set x3 = "$&x"
let x = w[3]
set x4 = "$&x"
let x = w[4]
set x5 = "$&x"
let x = w[5]
set x6 = "$&x"
let x = w[6]
set x7 = "$&x"
let x = w[7]
set x8 = "$&x"
alterparam w1 = $x1
alterparam w2 = $x2
alterparam w3 = $x3
alterparam w4 = $x4
alterparam w5 = $x5
alterparam w6 = $x6
alterparam w7 = $x7
alterparam w8 = $x8
let x = 15.6*tper
set tstop = "$&x"
reset
tran 10p $tstop 0 100p
* the test conversions 1, 3, 4, 6, 8, 10, 12, 14, each read at (n + 1.5) T
let tests = vector(8)
let tests[0] = 1
let tests[1] = 3
let tests[2] = 4
let tests[3] = 6
let tests[4] = 8
let tests[5] = 10
let tests[6] = 12
let tests[7] = 14
let m = 0
while m < 8
  let rt = (tests[m] + 1.5)*tper
  set rts = "$&rt"
  meas tran b3 find v(d3) at=$rts
  meas tran b2 find v(d2) at=$rts
  meas tran b1 find v(d1) at=$rts
  meas tran b0 find v(d0) at=$rts
  let cv = 8*(b3 gt $half) + 4*(b2 gt $half) + 2*(b1 gt $half) + (b0 gt $half)
  let t = $tested + 1
  set tested = "$&t"
  if cv ne $clo
    if cv ne $k
      let t = $bad + 1
      set bad = "$&t"
      echo "bad code $&cv in the last transient, conversion $&m"
    end
  end
  let m = m + 1
end
echo "tested_conversions = $tested"
echo "dr4_bad_codes = $bad"
echo "trip_mv = $&trip_mv"
echo "window_uv = $&window_uv"
let pm = 1000*$ped
echo "pedestal_mv = $&pm"
.endc
.end

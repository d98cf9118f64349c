escflash_mux4 settling on the ladder (DR5, second review case 4)
* escflash_ladder from vrefh/vrefl through rs_ref; three escflash_mux4 on its taps as in the converter
* (mux k: A0..A3 = taps k, 4+k, 8+k, 12+k), each Y loaded by 40 fF for the fine comparator.
* P (the macro's VIN) from a source through rs_in; Y precharges to it while TRK is high.
* One conversion a period (T = 1/fclk, TRK high = track, 50 ps edges). CLK falls 60 ps before TRK's mid-fall and
* SEL rises at t0 = CLK fall + 600 ps; the selects are ideal, rising from t0 + 100 ps to t0 + 150 ps (the decode's
* budget), off from the period's end (SEL low from CLK's rise). All three muxes switch together.
* Periods 1-4: segment 0 1 2 3 with P at the far end of the range (the brief's worst start): mux_err_lsb.
* Periods 5-12: each segment with P on its lower and then its upper edge tap (4s and 4s+4; also the DR4 case of a
*   sample on a coarse threshold frozen to either segment): mux_err_seg_lsb.
* Error of each Y at t0 + 550 ps (and at t0 + 1050 ps: *_1050_lsb) against its tap's static value, read just
* before the selects open; the worst over the three muxes and the periods of each group.
.include ../netlist/escflash_ladder.spice
.include ../netlist/escflash_mux4.spice
.param tp={1/fclk} te=50p lsb={(vrefh-vrefl)/16}
.param t0={tp/2+25p-60p+600p}
.param vlo={vrefl} vhi={vrefh}
VDD vdd 0 {vdd}
VSS vss 0 0
VTP ntp 0 {tp}
VT0 nt0 0 {t0}
VLSB nlsb 0 {lsb}
VRH rh 0 {vrefh}
VRL rl 0 {vrefl}
RRH rh refh {rs_ref}
RRL rl refl {rs_ref}
XL refh refl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss escflash_ladder
VTRK trk 0 PULSE(0 {vdd} 0 {te} {te} {tp/2-te} {tp})
VTRKB trkb 0 PULSE({vdd} 0 0 {te} {te} {tp/2-te} {tp})
* select window: rises t0+100p..t0+150p, falls at the period's end
VG gate 0 PULSE(0 {vdd} {t0+100p} {te} {te} {tp-t0-100p-te} {tp})
* segment number and P level, changing at each period's start (period n from n*tp)
.param d=20p
VSEG seg 0 PWL(0 0 {2*tp} 0 {2*tp+d} 1 {3*tp} 1 {3*tp+d} 2 {4*tp} 2 {4*tp+d} 3 {5*tp} 3 {5*tp+d} 0
+ {7*tp} 0 {7*tp+d} 1 {9*tp} 1 {9*tp+d} 2 {11*tp} 2 {11*tp+d} 3)
VP psrc 0 PWL(0 {vhi} {3*tp} {vhi} {3*tp+d} {vlo} {5*tp} {vlo} {5*tp+d} {vlo}
+ {6*tp} {vlo} {6*tp+d} {vlo+4*lsb} {8*tp} {vlo+4*lsb} {8*tp+d} {vlo+8*lsb} {10*tp} {vlo+8*lsb} {10*tp+d} {vlo+12*lsb}
+ {12*tp} {vlo+12*lsb} {12*tp+d} {vhi})
RP psrc p {rs_in}
BS0 s0 0 V = v(gate) * (abs(v(seg) - 0) < 0.5 ? 1 : 0)
BS1 s1 0 V = v(gate) * (abs(v(seg) - 1) < 0.5 ? 1 : 0)
BS2 s2 0 V = v(gate) * (abs(v(seg) - 2) < 0.5 ? 1 : 0)
BS3 s3 0 V = v(gate) * (abs(v(seg) - 3) < 0.5 ? 1 : 0)
ES0B s0b 0 vol='vdd - v(s0)'
ES1B s1b 0 vol='vdd - v(s1)'
ES2B s2b 0 vol='vdd - v(s2)'
ES3B s3b 0 vol='vdd - v(s3)'
XM1 t1 t5 t9 t13 s0 s1 s2 s3 s0b s1b s2b s3b p trk trkb y1 vdd vss escflash_mux4
XM2 t2 t6 t10 t14 s0 s1 s2 s3 s0b s1b s2b s3b p trk trkb y2 vdd vss escflash_mux4
XM3 t3 t7 t11 t15 s0 s1 s2 s3 s0b s1b s2b s3b p trk trkb y3 vdd vss escflash_mux4
CY1 y1 0 40f
CY2 y2 0 40f
CY3 y3 0 40f
.save v(y1) v(y2) v(y3) v(t1) v(t2) v(t3) v(t5) v(t6) v(t7) v(t9) v(t10) v(t11) v(t13) v(t14) v(t15) v(seg) v(ntp) v(nt0) v(nlsb)
.tran 2p {13*tp}
.control
run
let tp = v(ntp)[0]
let t0 = v(nt0)[0]
let lsb = v(nlsb)[0]
* the budget's instant (t0 + 550 ps) and, to show the time the ladder needs, t0 + 1050 ps
foreach dtm 550p 1050p
let wfar = 0
let wseg = 0
let n = 1
while n <= 12
  let tmeas = n*tp + t0 + $dtm
  let tref = n*tp + t0 + 90p
  meas tran sg FIND v(seg) AT=$&tref
  let sgi = floor(sg + 0.5)
  let k = 1
  let wn = 0
  while k <= 3
    let tap = 4*sgi + k
    meas tran yv FIND v(y$&k) AT=$&tmeas
    meas tran tv FIND v(t$&tap) AT=$&tref
    let e = abs(yv - tv)/lsb
    if e > wn
      let wn = e
    end
    let k = k + 1
  end
  if n <= 4
    if wn > wfar
      let wfar = wn
    end
  else
    if wn > wseg
      let wseg = wn
    end
  end
  let n = n + 1
end
if $dtm = 550p
  echo "mux_err_lsb = $&wfar"
  echo "mux_err_seg_lsb = $&wseg"
else
  echo "mux_err_1050_lsb = $&wfar"
  echo "mux_err_seg_1050_lsb = $&wseg"
end
end
.endc
.end

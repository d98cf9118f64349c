escflash_mux4 settling on the ladder at CKBF's fall, timed by the converter's clock generator and decode (DR5, second review case 4)
* escflash_ladder from vrefh/vrefl through rs_ref; three escflash_mux4 on its taps as in the converter
* (mux k: A0..A3 = taps k, 4+k, 8+k, 12+k), each Y loaded by 40 fF for the fine comparator.
* P (the macro's VIN) from a source through rs_in; Y precharges to it while TRK is high.
* The phases are the real ones of this corner: escflash_clkgen from a CLK source through rs_clk (period T = 1/fclk,
* CLK high = track, starting high), loaded by escflash_th on TRK/TRKB (VIN = P), 75 fF on CKBC and on CKBF, the decode
* on FRZ, SEL and CKR and escflash_enc on CKR. The selects come from escflash_decode, whose C1..C3 (ideal, 50 ps
* edges) take the period's segment as a thermometer 200 ps after CLK's fall (inside the coarse window at every
* corner), TEST = SEG = 0. All three muxes switch together.
* Periods 1-4: segment 0 1 2 3 with P at the far end of the range (test mode, start-up: 9 to 15 LSB moves).
* Periods 5-12: each segment with P on its lower and then its upper edge tap (4s and 4s+4; also the DR4 case of a
*   sample on a coarse threshold frozen to either segment): the converter's one-segment moves.
* Error of each Y at CKBF's fall (mid-supply) of that period against its tap's static value, read at CLK's fall
* (the selects have then been off for half a period, and no select edge has yet come: the decode's S_kB edges
* start before SEL's mid-rise and already pull the taps by 1 to 5 mV there, so SEL's rise is no static point);
* the worst over the three muxes and the periods of each group:
*   mux_err_seg_lsb  one-segment moves (periods 5-12): the DR5 figure, <= 0.1 LSB
*   mux_err_far_lsb  far-end moves (periods 1-4): printed, not gated
* (a wrong select at CKBF's fall or a missing SEL or CKBF edge sets mux_err_seg_lsb to 99)
*   ckbf_after_sel_ps: CKBF's fall after SEL's rise (mean over periods 1-12); sel_bad: periods whose selected
*   mux input is not the expected segment's (must be 0).
.include ../netlist/escflash_ladder.spice
.include ../netlist/escflash_mux4.spice
.include ../netlist/escflash_clkgen.spice
.include ../netlist/escflash_decode.spice
.include ../netlist/escflash_th.spice
.include ../netlist/escflash_enc.spice
.param tp={1/fclk} te=50p lsb={(vrefh-vrefl)/16}
.param vlo={vrefl} vhi={vrefh}
VDD vdd 0 {vdd}
VSS vss 0 0
VTP ntp 0 {tp}
VLSB nlsb 0 {lsb}
VVD nvd 0 {vdd}
VRH rh 0 {vrefh}
VRL rl 0 {vrefl}
RRH rh refh {rs_ref}
RRL rl refl {rs_ref}
XL refh refl t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss escflash_ladder
* clock: high until tp/2 (mid-fall at tp/2), low until tp
VCLK clks 0 PULSE({vdd} 0 {tp/2-te/2} {te} {te} {tp/2-te} {tp})
RCLK clks clk {rs_clk}
XCG clk trk trkb ckbc frz sel ckbf ckr vdd vss escflash_clkgen
CCKBC ckbc 0 75f
CCKBF ckbf 0 75f
* segment of period n, changing 200 ps after that period's CLK fall (ramp 50 ps)
.param d=50p
VSEG seg 0 PWL(0 0
+ {2*tp+tp/2+175p} 0 {2*tp+tp/2+175p+d} 1 {3*tp+tp/2+175p} 1 {3*tp+tp/2+175p+d} 2
+ {4*tp+tp/2+175p} 2 {4*tp+tp/2+175p+d} 3 {5*tp+tp/2+175p} 3 {5*tp+tp/2+175p+d} 0
+ {7*tp+tp/2+175p} 0 {7*tp+tp/2+175p+d} 1 {9*tp+tp/2+175p} 1 {9*tp+tp/2+175p+d} 2
+ {11*tp+tp/2+175p} 2 {11*tp+tp/2+175p+d} 3)
BC1 c1 0 V = {vdd} * min(max(v(seg), 0), 1)
BC2 c2 0 V = {vdd} * min(max(v(seg) - 1, 0), 1)
BC3 c3 0 V = {vdd} * min(max(v(seg) - 2, 0), 1)
* P level of period n, changing at the period's start (track)
.param dp=20p
VP psrc 0 PWL(0 {vhi} {3*tp} {vhi} {3*tp+dp} {vlo} {5*tp} {vlo} {5*tp+dp} {vlo}
+ {6*tp} {vlo} {6*tp+dp} {vlo+4*lsb} {8*tp} {vlo+4*lsb} {8*tp+dp} {vlo+8*lsb} {10*tp} {vlo+8*lsb} {10*tp+dp} {vlo+12*lsb}
+ {12*tp} {vlo+12*lsb} {12*tp+dp} {vhi})
RP psrc p {rs_in}
XDEC c1 c2 c3 vss vss vss ckr frz sel q1 q0 s0 s1 s2 s3 s0b s1b s2b s3b vdd vss escflash_decode
XTH p vh trk trkb vdd vss escflash_th
XENC q1 q0 vss vss vss ckr d3 d2 d1 d0 vdd vss escflash_enc
CD3 d3 0 10f
CD2 d2 0 10f
CD1 d1 0 10f
CD0 d0 0 10f
XM1 t1 t5 t9 t13 s0 s1 s2 s3 s0b s1b s2b s3b p trk trkb y1 vdd vss escflash_mux4
XM2 t2 t6 t10 t14 s0 s1 s2 s3 s0b s1b s2b s3b p trk trkb y2 vdd vss escflash_mux4
XM3 t3 t7 t11 t15 s0 s1 s2 s3 s0b s1b s2b s3b p trk trkb y3 vdd vss escflash_mux4
CY1 y1 0 40f
CY2 y2 0 40f
CY3 y3 0 40f
* select wiring, 5 fF each
CW0 s0 0 5f
CW1 s1 0 5f
CW2 s2 0 5f
CW3 s3 0 5f
CW0B s0b 0 5f
CW1B s1b 0 5f
CW2B s2b 0 5f
CW3B s3b 0 5f
* start-up state with CLK high (track); decode latches hold C = 0, its TEST/SEG latches 0
.nodeset v(trk)={vdd} v(trkb)=0 v(ckbc)={vdd} v(frz)={vdd} v(sel)=0 v(ckbf)={vdd} v(ckr)={vdd}
.ic v(xdec.xl1)={vdd} v(xdec.xl2)={vdd} v(xdec.xl3)={vdd} v(xdec.tqb_st)=0 v(xdec.s1qb_st)=0 v(xdec.s0qb_st)=0
.save v(y1) v(y2) v(y3) v(t1) v(t2) v(t3) v(t5) v(t6) v(t7) v(t9) v(t10) v(t11) v(t13) v(t14) v(t15)
+ v(clk) v(sel) v(ckbf) v(s0) v(s1) v(s2) v(s3) v(ntp) v(nlsb) v(nvd)
.tran 2p {13*tp} 0 5p
.control
run
let tp = v(ntp)[0]
let lsb = v(nlsb)[0]
let vd = v(nvd)[0]
let h = vd/2
let wfar = 0
let wseg = 0
let sdel = 0
let selbad = 0
let n = 1
while n <= 12
  let tdf = n*tp + tp/2 - 0.2n
  let tclk = n*tp + tp/2
  meas tran tsel WHEN v(sel)=$&h RISE=1 TD=$&tdf
  meas tran tck WHEN v(ckbf)=$&h FALL=1 TD=$&tdf
  let sdel = sdel + (tck - tsel)
  * a missing edge keeps an old measure: such a period fails the run
  if tsel < tdf
    let selbad = selbad + 10
  end
  if tck < tsel
    let selbad = selbad + 10
  end
  * the period's segment: 0 0 0 0 ... as scheduled (periods 1-4: 0 1 2 3; 5-12: 0 0 1 1 2 2 3 3)
  if n <= 4
    let sgi = n - 1
  else
    let sgi = floor((n - 5)/2)
  end
  * the selected mux input must be that segment's: S_sgi high at CKBF's fall, the others low
  let k = 0
  while k <= 3
    meas tran sv FIND v(s$&k) AT=$&tck
    if k = sgi
      if sv < 0.9*vd
        let selbad = selbad + 1
      end
    else
      if sv > 0.1*vd
        let selbad = selbad + 1
      end
    end
    let k = k + 1
  end
  let k = 1
  let wn = 0
  while k <= 3
    let tap = 4*sgi + k
    meas tran yv FIND v(y$&k) AT=$&tck
    meas tran tv FIND v(t$&tap) AT=$&tclk
    let e = abs(yv - tv)/lsb
    if e > wn
      let wn = e
    end
    let k = k + 1
  end
  echo "period $&n: segment $&sgi, CKBF - SEL = $&tck - $&tsel s, worst error $&wn LSB"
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
let ckbf_after_sel_ps = 1e12*sdel/12
* a wrong selection or a missing edge makes the gated figure fail
if selbad > 0
  let wseg = 99
end
echo "mux_err_seg_lsb = $&wseg"
echo "mux_err_far_lsb = $&wfar"
echo "ckbf_after_sel_ps = $&ckbf_after_sel_ps"
echo "sel_bad = $&selbad"
.endc
.end

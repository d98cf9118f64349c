escflash_clkgen timing, edges and power, loaded as in the converter
* CLK from a 0..VDD source through rs_clk (50 ps edges, period 1/fclk, starting high: track first).
* Loads: escflash_th on TRK/TRKB (VIN at mid-range); three escflash_mux4 with their precharge gates on TRK/TRKB
* (Y with 40 fF); CKBC and CKBF 75 fF each (three comparator CKB pins at <= 25 fF); FRZ, SEL and CKR into the real
* escflash_decode (C1..C3, TEST, SEG at VSS: segment 0); the decode's selects drive the three muxes' select gates as
* in escflash_core (taps and VIN at the same 0.25 V); CKR also into escflash_enc.
* The clock generator has its own supply VDDC; the loads are on VDDL.
* Measured over periods 2..4 (period 0-1 is start-up), the mean over the three periods, in ps:
*   after the CLK pin's fall (mid-supply to mid-supply): trk_fall_ps trkb_rise_ps ckbc_fall_ps ckbc_rise_ps
*     frz_fall_ps frz_rise_ps sel_rise_ps ckbf_fall_ps ckr_fall_ps
*   after the CLK pin's rise: sel_fall_ps trk_rise_ps trkb_fall_ps ckbf_rise_ps ckr_rise_ps
*   derived: ckbc_after_trk_ps (CKBC fall - TRK fall), window_ps (CKBC low), frz_skew_ps (FRZ against CKBC,
*     worst edge), sel_after_frz_ps, ckbf_after_sel_ps, bbm_ps (TRK rise - SEL fall), trkb_skew_s_ps (TRKB's
*     rise - TRK's fall, the sampling edge) and trkb_skew_t_ps (TRKB's fall - TRK's rise, the track start)
*   bbm_sel_n_ps, bbm_sel_p_ps: break before make at the track start, the worst of the three periods: TRK's rise
*     past 10 % of VDD after the decode's select S0 is down to 10 % (NMOS gates: mux precharge against select), and
*     TRKB's fall past 90 % after S0B is up to 90 % (PMOS gates); both must stay positive (VIN never meets a tap)
*   edge_max_ps: the worst 10-90 % edge time of TRK TRKB CKBC FRZ SEL CKBF CKR, both edges, all three periods
*   clk_mw: mean power from VDDC over the three periods (the whole clock tree, its loads' gate charge included)
.include ../netlist/escflash_clkgen.spice
.include ../netlist/escflash_th.spice
.include ../netlist/escflash_mux4.spice
.include ../netlist/escflash_enc.spice
.include ../netlist/escflash_decode.spice
.param tp = {1/fclk} te = 50p
VDDC vddc 0 {vdd}
VDDL vddl 0 {vdd}
VSS vss 0 0
* CLK: high until tp/2 (mid-fall at tp/2), low until tp (mid-rise at tp)
VCLK clks 0 PULSE({vdd} 0 {tp/2-te/2} {te} {te} {tp/2-te} {tp})
RCLK clks clk {rs_clk}
XDUT clk trk trkb ckbc frz sel ckbf ckr vddc vss escflash_clkgen
* loads
VIN vin 0 0.25
VA vtap 0 0.25
XTH vin vh trk trkb vddl vss escflash_th
XM1 vtap vtap vtap vtap ds0 ds1 ds2 ds3 ds0b ds1b ds2b ds3b vin trk trkb y1 vddl vss escflash_mux4
XM2 vtap vtap vtap vtap ds0 ds1 ds2 ds3 ds0b ds1b ds2b ds3b vin trk trkb y2 vddl vss escflash_mux4
XM3 vtap vtap vtap vtap ds0 ds1 ds2 ds3 ds0b ds1b ds2b ds3b vin trk trkb y3 vddl vss escflash_mux4
CY1 y1 0 40f
CY2 y2 0 40f
CY3 y3 0 40f
CCKBC ckbc 0 75f
CCKBF ckbf 0 75f
XDEC vss vss vss vss vss vss ckr frz sel dq1 dq0 ds0 ds1 ds2 ds3 ds0b ds1b ds2b ds3b vddl vss escflash_decode
CDQ1 dq1 0 5f
CDQ0 dq0 0 5f
XENC vss vss vss vss vss ckr d3 d2 d1 d0 vddl vss escflash_enc
CD3 d3 0 10f
CD2 d2 0 10f
CD1 d1 0 10f
CD0 d0 0 10f
* start-up state with CLK high (track): helps the operating point at the slow corner
.ic v(xdec.xl1)={vdd} v(xdec.xl2)={vdd} v(xdec.xl3)={vdd} v(xdec.tqb_st)=0 v(xdec.s1qb_st)=0 v(xdec.s0qb_st)=0
.nodeset v(trk)={vdd} v(trkb)=0 v(ckbc)={vdd} v(frz)={vdd} v(sel)=0 v(ckbf)={vdd} v(ckr)={vdd}
.save v(clk) v(trk) v(trkb) v(ckbc) v(frz) v(sel) v(ckbf) v(ckr) v(ds0) v(ds0b) i(vddc)
.tran 1p {6*tp} 0 5p
.csparam vddv = {vdd}
.csparam tper = {1/fclk}
.control
run
let h = vddv/2
let v10 = 0.1*vddv
let v90 = 0.9*vddv
* mean delays over periods 2..4
let s_trk_fall = 0
let s_trkb_rise = 0
let s_ckbc_fall = 0
let s_ckbc_rise = 0
let s_frz_fall = 0
let s_frz_rise = 0
let s_sel_rise = 0
let s_ckbf_fall = 0
let s_ckr_fall = 0
let s_sel_fall = 0
let s_trk_rise = 0
let s_trkb_fall = 0
let s_ckbf_rise = 0
let s_ckr_rise = 0
let w_frz_skew = 0
let edge_max = 0
let w_bbm_n = 1
let w_bbm_p = 1
let p = 2
while p <= 4
  let tdf = p*tper + tper/2 - 0.2n
  let tdr = (p+1)*tper - 0.2n
  meas tran d1 trig v(clk) val=$&h fall=1 td=$&tdf targ v(trk) val=$&h fall=1 td=$&tdf
  meas tran d2 trig v(clk) val=$&h fall=1 td=$&tdf targ v(trkb) val=$&h rise=1 td=$&tdf
  meas tran d3 trig v(clk) val=$&h fall=1 td=$&tdf targ v(ckbc) val=$&h fall=1 td=$&tdf
  meas tran d4 trig v(clk) val=$&h fall=1 td=$&tdf targ v(ckbc) val=$&h rise=1 td=$&tdf
  meas tran d5 trig v(clk) val=$&h fall=1 td=$&tdf targ v(frz) val=$&h fall=1 td=$&tdf
  meas tran d6 trig v(clk) val=$&h fall=1 td=$&tdf targ v(frz) val=$&h rise=1 td=$&tdf
  meas tran d7 trig v(clk) val=$&h fall=1 td=$&tdf targ v(sel) val=$&h rise=1 td=$&tdf
  meas tran d8 trig v(clk) val=$&h fall=1 td=$&tdf targ v(ckbf) val=$&h fall=1 td=$&tdf
  meas tran d9 trig v(clk) val=$&h fall=1 td=$&tdf targ v(ckr) val=$&h fall=1 td=$&tdf
  meas tran e1 trig v(clk) val=$&h rise=1 td=$&tdr targ v(sel) val=$&h fall=1 td=$&tdr
  meas tran e2 trig v(clk) val=$&h rise=1 td=$&tdr targ v(trk) val=$&h rise=1 td=$&tdr
  meas tran e3 trig v(clk) val=$&h rise=1 td=$&tdr targ v(trkb) val=$&h fall=1 td=$&tdr
  meas tran e4 trig v(clk) val=$&h rise=1 td=$&tdr targ v(ckbf) val=$&h rise=1 td=$&tdr
  meas tran e5 trig v(clk) val=$&h rise=1 td=$&tdr targ v(ckr) val=$&h rise=1 td=$&tdr
  meas tran b1 trig v(clk) val=$&h rise=1 td=$&tdr targ v(ds0) val=$&v10 fall=1 td=$&tdr
  meas tran b2 trig v(clk) val=$&h rise=1 td=$&tdr targ v(trk) val=$&v10 rise=1 td=$&tdr
  meas tran b3 trig v(clk) val=$&h rise=1 td=$&tdr targ v(ds0b) val=$&v90 rise=1 td=$&tdr
  meas tran b4 trig v(clk) val=$&h rise=1 td=$&tdr targ v(trkb) val=$&v90 fall=1 td=$&tdr
  let w_bbm_n = min(w_bbm_n, b2 - b1)
  let w_bbm_p = min(w_bbm_p, b4 - b3)
  let s_trk_fall = s_trk_fall + d1
  let s_trkb_rise = s_trkb_rise + d2
  let s_ckbc_fall = s_ckbc_fall + d3
  let s_ckbc_rise = s_ckbc_rise + d4
  let s_frz_fall = s_frz_fall + d5
  let s_frz_rise = s_frz_rise + d6
  let s_sel_rise = s_sel_rise + d7
  let s_ckbf_fall = s_ckbf_fall + d8
  let s_ckr_fall = s_ckr_fall + d9
  let s_sel_fall = s_sel_fall + e1
  let s_trk_rise = s_trk_rise + e2
  let s_trkb_fall = s_trkb_fall + e3
  let s_ckbf_rise = s_ckbf_rise + e4
  let s_ckr_rise = s_ckr_rise + e5
  let k1 = abs(d5 - d3)
  let k2 = abs(d6 - d4)
  let w_frz_skew = max(w_frz_skew, max(k1, k2))
* 10-90 % edges of each output, the one rise and one fall in the period from CLK's fall
  foreach sig trk trkb ckbc frz sel ckbf ckr
    meas tran tr trig v($sig) val=$&v10 rise=1 td=$&tdf targ v($sig) val=$&v90 rise=1 td=$&tdf
    meas tran tf trig v($sig) val=$&v90 fall=1 td=$&tdf targ v($sig) val=$&v10 fall=1 td=$&tdf
    let edge_max = max(edge_max, max(tr, tf))
  end
  let p = p + 1
end
let trk_fall_ps = 1e12*s_trk_fall/3
let trkb_rise_ps = 1e12*s_trkb_rise/3
let ckbc_fall_ps = 1e12*s_ckbc_fall/3
let ckbc_rise_ps = 1e12*s_ckbc_rise/3
let frz_fall_ps = 1e12*s_frz_fall/3
let frz_rise_ps = 1e12*s_frz_rise/3
let sel_rise_ps = 1e12*s_sel_rise/3
let ckbf_fall_ps = 1e12*s_ckbf_fall/3
let ckr_fall_ps = 1e12*s_ckr_fall/3
let sel_fall_ps = 1e12*s_sel_fall/3
let trk_rise_ps = 1e12*s_trk_rise/3
let trkb_fall_ps = 1e12*s_trkb_fall/3
let ckbf_rise_ps = 1e12*s_ckbf_rise/3
let ckr_rise_ps = 1e12*s_ckr_rise/3
let ckbc_after_trk_ps = ckbc_fall_ps - trk_fall_ps
let window_ps = ckbc_rise_ps - ckbc_fall_ps
let frz_skew_ps = 1e12*w_frz_skew
let sel_after_frz_ps = sel_rise_ps - frz_rise_ps
let ckbf_after_sel_ps = ckbf_fall_ps - sel_rise_ps
let bbm_ps = trk_rise_ps - sel_fall_ps
let trkb_skew_s_ps = trkb_rise_ps - trk_fall_ps
let trkb_skew_t_ps = trkb_fall_ps - trk_rise_ps
let edge_max_ps = 1e12*edge_max
let bbm_sel_n_ps = 1e12*w_bbm_n
let bbm_sel_p_ps = 1e12*w_bbm_p
let t2 = 2*tper
let t5 = 5*tper
meas tran iavg avg i(vddc) from=$&t2 to=$&t5
let clk_mw = -1e3*iavg*vddv
echo "trk_fall_ps = $&trk_fall_ps"
echo "trkb_rise_ps = $&trkb_rise_ps"
echo "ckbc_fall_ps = $&ckbc_fall_ps"
echo "ckbc_rise_ps = $&ckbc_rise_ps"
echo "frz_fall_ps = $&frz_fall_ps"
echo "frz_rise_ps = $&frz_rise_ps"
echo "sel_rise_ps = $&sel_rise_ps"
echo "ckbf_fall_ps = $&ckbf_fall_ps"
echo "ckr_fall_ps = $&ckr_fall_ps"
echo "sel_fall_ps = $&sel_fall_ps"
echo "trk_rise_ps = $&trk_rise_ps"
echo "trkb_fall_ps = $&trkb_fall_ps"
echo "ckbf_rise_ps = $&ckbf_rise_ps"
echo "ckr_rise_ps = $&ckr_rise_ps"
echo "ckbc_after_trk_ps = $&ckbc_after_trk_ps"
echo "window_ps = $&window_ps"
echo "frz_skew_ps = $&frz_skew_ps"
echo "sel_after_frz_ps = $&sel_after_frz_ps"
echo "ckbf_after_sel_ps = $&ckbf_after_sel_ps"
echo "bbm_ps = $&bbm_ps"
echo "trkb_skew_s_ps = $&trkb_skew_s_ps"
echo "trkb_skew_t_ps = $&trkb_skew_t_ps"
echo "bbm_sel_n_ps = $&bbm_sel_n_ps"
echo "bbm_sel_p_ps = $&bbm_sel_p_ps"
echo "edge_max_ps = $&edge_max_ps"
echo "clk_mw = $&clk_mw"
.endc
.end

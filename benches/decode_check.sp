escflash_decode: freeze, ones count, TEST/SEG register and select window on the converter's timing
* The decode from ideal 0..VDD sources with 50 ps edges, one conversion a period T = 1/fclk: CKR = CLK (high =
* track; falls at tf = n T + T/2), FRZ low from tf+120p to tf+600p, SEL high from tf+650p to the next CLK rise.
* Its selects drive three real escflash_mux4 (A on ideal ladder taps, P at mid range, TRK low, TRKB high) with
* 5 fF of wire on every select. C1..C3 change at tf+200p (FRZ low) unless late; TEST and SEG at the times
* listed (ps after the conversion's CKR fall; 4900 = 100 ps before the next fall).
* Checks of each conversion n >= 1 (dec_errors counts conversions with any failure):
*   Q1 Q0 at tf+700p, tf+1.6n and just after the next CKR rise equal, full levels, and the expected s
*   (or its alternative: a late C gives s or s+1 only); at tf+1.6n S_k > 0.9 VDD for k = Q only, the
*   others < 0.1 VDD, S_kB their complements; at tf+400p and at the next CLK rise + 400p every S_k < 0.1 VDD and
*   every S_kB > 0.9 VDD (SEL low). A failed conversion is echoed with the last failed check: 1 Q moved after
*   the freeze, 2 Q moved before the register edge, 3 Q not at a full level, 4 wrong Q, 5 selects not the
*   one-hot of Q, 6 a select on before SEL, 7 a select still on 400 ps after SEL's fall.
* sel_settle_ps: worst SEL rise (mid) to the selected S_k's last rise through 0.9 VDD, C settled before FRZ's rise;
*   sel_settle_late_ps the same for the late C conversions (printed, the latch's resolution is in it).
* sel_off_ps: worst SEL fall (mid) to the selected S_k's last fall through 0.1 VDD.
* selb_settle_ps, selb_off_ps: the same for its S_kB (through 0.1 VDD falling, 0.9 VDD rising).
* overlap: 1 if two selects are ever above VDD/2 together. dec_mw: the decode's supply power over the run.
* Schedule (conversion: C1C2C3, expected s[/alternative], note):
*   0: 000 s=0    start-up, not checked
*   1: 000 s=0    thermometer 000
*   2: 100 s=1    thermometer 100
*   3: 110 s=2    thermometer 110
*   4: 111 s=3    thermometer 111
*   5: 010 s=1    bubble 010
*   6: 101 s=2    bubble 101
*   7: 001 s=1    bubble 001
*   8: 011 s=2    bubble 011
*   9: 000 s=0    TEST, SEG 11 set 100 ps after this CKR fall: still normal
*  10: 000 s=3    test SEG 11; SEG 00 set 100 ps before the next fall
*  11: 111 s=0    test SEG 00 (count 3 ignored); SEG 01 set 100 ps after this fall
*  12: 110 s=1    test SEG 01; SEG 10 set mid-window (SEL high)
*  13: 100 s=2    test SEG 10; SEG 11 set 100 ps before the next fall
*  14: 111 s=3    test SEG 11; TEST low 100 ps before the next fall
*  15: 010 s=1    normal again: bubble 010
*  16: 101 s=2    normal 101; TEST high, SEG 01 set mid-conversion
*  17: 110 s=1    test SEG 01; TEST low 100 ps after this fall
*  18: 000 s=0    normal 000
*  19: 100 s=1    normal 100
*  20: 100 s=1/2  late C2, mid -40 ps from FRZ's rise
*  21: 100 s=1/2  late C2, mid -25 ps from FRZ's rise
*  22: 100 s=1/2  late C2, mid -15 ps from FRZ's rise
*  23: 100 s=1/2  late C2, mid -10 ps from FRZ's rise
*  24: 100 s=1/2  late C2, mid -6 ps from FRZ's rise
*  25: 100 s=1/2  late C2, mid -3 ps from FRZ's rise
*  26: 100 s=1/2  late C2, mid +0 ps from FRZ's rise
*  27: 100 s=1/2  late C2, mid +3 ps from FRZ's rise
*  28: 100 s=1/2  late C2, mid +6 ps from FRZ's rise
*  29: 100 s=1/2  late C2, mid +10 ps from FRZ's rise
*  30: 100 s=1/2  late C2, mid +15 ps from FRZ's rise
*  31: 100 s=1/2  late C2, mid +25 ps from FRZ's rise
*  32: 100 s=1/2  late C2, mid +40 ps from FRZ's rise
*  33: 110 s=2/3  late C3, mid -10 ps from FRZ's rise
*  34: 110 s=2/3  late C3, mid -3 ps from FRZ's rise
*  35: 110 s=2/3  late C3, mid +0 ps from FRZ's rise
*  36: 110 s=2/3  late C3, mid +3 ps from FRZ's rise
*  37: 110 s=2/3  late C3, mid +10 ps from FRZ's rise
*  38: 000 s=0    end: 000
.include ../netlist/escflash_decode.spice
.include ../netlist/escflash_mux4.spice
.param tp={1/fclk} te=50p lsb={(vrefh-vrefl)/16}
.param nconv=39
VDDD vddd 0 {vdd}
VDDM vddm 0 {vdd}
VTP ntp 0 {tp}
VNC nnc 0 {nconv}
VVD nvd 0 {vdd}
* converter phases
VCKR ckr 0 PULSE({vdd} 0 {tp/2-te/2} {te} {te} {tp/2-te} {tp})
VFRZ frz 0 PULSE({vdd} 0 {tp/2+120p-te/2} {te} {te} {480p-te} {tp})
VSEL sel 0 PULSE(0 {vdd} {tp/2+650p-te/2} {te} {te} {tp/2-650p-te} {tp})
* comparator outputs and the TEST/SEG pins
VC1 c1 0 PWL(0 {0*vdd}
+ {2*tp+tp/2+200p-25p} {0*vdd} {2*tp+tp/2+200p+25p} {1*vdd}
+ {5*tp+tp/2+200p-25p} {1*vdd} {5*tp+tp/2+200p+25p} {0*vdd}
+ {6*tp+tp/2+200p-25p} {0*vdd} {6*tp+tp/2+200p+25p} {1*vdd}
+ {7*tp+tp/2+200p-25p} {1*vdd} {7*tp+tp/2+200p+25p} {0*vdd}
+ {11*tp+tp/2+200p-25p} {0*vdd} {11*tp+tp/2+200p+25p} {1*vdd}
+ {15*tp+tp/2+200p-25p} {1*vdd} {15*tp+tp/2+200p+25p} {0*vdd}
+ {16*tp+tp/2+200p-25p} {0*vdd} {16*tp+tp/2+200p+25p} {1*vdd}
+ {18*tp+tp/2+200p-25p} {1*vdd} {18*tp+tp/2+200p+25p} {0*vdd}
+ {19*tp+tp/2+200p-25p} {0*vdd} {19*tp+tp/2+200p+25p} {1*vdd}
+ {38*tp+tp/2+200p-25p} {1*vdd} {38*tp+tp/2+200p+25p} {0*vdd})
VC2 c2 0 PWL(0 {0*vdd}
+ {3*tp+tp/2+200p-25p} {0*vdd} {3*tp+tp/2+200p+25p} {1*vdd}
+ {6*tp+tp/2+200p-25p} {1*vdd} {6*tp+tp/2+200p+25p} {0*vdd}
+ {8*tp+tp/2+200p-25p} {0*vdd} {8*tp+tp/2+200p+25p} {1*vdd}
+ {9*tp+tp/2+200p-25p} {1*vdd} {9*tp+tp/2+200p+25p} {0*vdd}
+ {11*tp+tp/2+200p-25p} {0*vdd} {11*tp+tp/2+200p+25p} {1*vdd}
+ {13*tp+tp/2+200p-25p} {1*vdd} {13*tp+tp/2+200p+25p} {0*vdd}
+ {14*tp+tp/2+200p-25p} {0*vdd} {14*tp+tp/2+200p+25p} {1*vdd}
+ {16*tp+tp/2+200p-25p} {1*vdd} {16*tp+tp/2+200p+25p} {0*vdd}
+ {17*tp+tp/2+200p-25p} {0*vdd} {17*tp+tp/2+200p+25p} {1*vdd}
+ {18*tp+tp/2+200p-25p} {1*vdd} {18*tp+tp/2+200p+25p} {0*vdd}
+ {20*tp+tp/2+560p-25p} {0*vdd} {20*tp+tp/2+560p+25p} {1*vdd}
+ {21*tp+tp/2+200p-25p} {1*vdd} {21*tp+tp/2+200p+25p} {0*vdd}
+ {21*tp+tp/2+575p-25p} {0*vdd} {21*tp+tp/2+575p+25p} {1*vdd}
+ {22*tp+tp/2+200p-25p} {1*vdd} {22*tp+tp/2+200p+25p} {0*vdd}
+ {22*tp+tp/2+585p-25p} {0*vdd} {22*tp+tp/2+585p+25p} {1*vdd}
+ {23*tp+tp/2+200p-25p} {1*vdd} {23*tp+tp/2+200p+25p} {0*vdd}
+ {23*tp+tp/2+590p-25p} {0*vdd} {23*tp+tp/2+590p+25p} {1*vdd}
+ {24*tp+tp/2+200p-25p} {1*vdd} {24*tp+tp/2+200p+25p} {0*vdd}
+ {24*tp+tp/2+594p-25p} {0*vdd} {24*tp+tp/2+594p+25p} {1*vdd}
+ {25*tp+tp/2+200p-25p} {1*vdd} {25*tp+tp/2+200p+25p} {0*vdd}
+ {25*tp+tp/2+597p-25p} {0*vdd} {25*tp+tp/2+597p+25p} {1*vdd}
+ {26*tp+tp/2+200p-25p} {1*vdd} {26*tp+tp/2+200p+25p} {0*vdd}
+ {26*tp+tp/2+600p-25p} {0*vdd} {26*tp+tp/2+600p+25p} {1*vdd}
+ {27*tp+tp/2+200p-25p} {1*vdd} {27*tp+tp/2+200p+25p} {0*vdd}
+ {27*tp+tp/2+603p-25p} {0*vdd} {27*tp+tp/2+603p+25p} {1*vdd}
+ {28*tp+tp/2+200p-25p} {1*vdd} {28*tp+tp/2+200p+25p} {0*vdd}
+ {28*tp+tp/2+606p-25p} {0*vdd} {28*tp+tp/2+606p+25p} {1*vdd}
+ {29*tp+tp/2+200p-25p} {1*vdd} {29*tp+tp/2+200p+25p} {0*vdd}
+ {29*tp+tp/2+610p-25p} {0*vdd} {29*tp+tp/2+610p+25p} {1*vdd}
+ {30*tp+tp/2+200p-25p} {1*vdd} {30*tp+tp/2+200p+25p} {0*vdd}
+ {30*tp+tp/2+615p-25p} {0*vdd} {30*tp+tp/2+615p+25p} {1*vdd}
+ {31*tp+tp/2+200p-25p} {1*vdd} {31*tp+tp/2+200p+25p} {0*vdd}
+ {31*tp+tp/2+625p-25p} {0*vdd} {31*tp+tp/2+625p+25p} {1*vdd}
+ {32*tp+tp/2+200p-25p} {1*vdd} {32*tp+tp/2+200p+25p} {0*vdd}
+ {32*tp+tp/2+640p-25p} {0*vdd} {32*tp+tp/2+640p+25p} {1*vdd}
+ {38*tp+tp/2+200p-25p} {1*vdd} {38*tp+tp/2+200p+25p} {0*vdd})
VC3 c3 0 PWL(0 {0*vdd}
+ {4*tp+tp/2+200p-25p} {0*vdd} {4*tp+tp/2+200p+25p} {1*vdd}
+ {5*tp+tp/2+200p-25p} {1*vdd} {5*tp+tp/2+200p+25p} {0*vdd}
+ {6*tp+tp/2+200p-25p} {0*vdd} {6*tp+tp/2+200p+25p} {1*vdd}
+ {9*tp+tp/2+200p-25p} {1*vdd} {9*tp+tp/2+200p+25p} {0*vdd}
+ {11*tp+tp/2+200p-25p} {0*vdd} {11*tp+tp/2+200p+25p} {1*vdd}
+ {12*tp+tp/2+200p-25p} {1*vdd} {12*tp+tp/2+200p+25p} {0*vdd}
+ {14*tp+tp/2+200p-25p} {0*vdd} {14*tp+tp/2+200p+25p} {1*vdd}
+ {15*tp+tp/2+200p-25p} {1*vdd} {15*tp+tp/2+200p+25p} {0*vdd}
+ {16*tp+tp/2+200p-25p} {0*vdd} {16*tp+tp/2+200p+25p} {1*vdd}
+ {17*tp+tp/2+200p-25p} {1*vdd} {17*tp+tp/2+200p+25p} {0*vdd}
+ {33*tp+tp/2+590p-25p} {0*vdd} {33*tp+tp/2+590p+25p} {1*vdd}
+ {34*tp+tp/2+200p-25p} {1*vdd} {34*tp+tp/2+200p+25p} {0*vdd}
+ {34*tp+tp/2+597p-25p} {0*vdd} {34*tp+tp/2+597p+25p} {1*vdd}
+ {35*tp+tp/2+200p-25p} {1*vdd} {35*tp+tp/2+200p+25p} {0*vdd}
+ {35*tp+tp/2+600p-25p} {0*vdd} {35*tp+tp/2+600p+25p} {1*vdd}
+ {36*tp+tp/2+200p-25p} {1*vdd} {36*tp+tp/2+200p+25p} {0*vdd}
+ {36*tp+tp/2+603p-25p} {0*vdd} {36*tp+tp/2+603p+25p} {1*vdd}
+ {37*tp+tp/2+200p-25p} {1*vdd} {37*tp+tp/2+200p+25p} {0*vdd}
+ {37*tp+tp/2+610p-25p} {0*vdd} {37*tp+tp/2+610p+25p} {1*vdd}
+ {38*tp+tp/2+200p-25p} {1*vdd} {38*tp+tp/2+200p+25p} {0*vdd})
VTEST test 0 PWL(0 {0*vdd}
+ {9*tp+tp/2+100p-25p} {0*vdd} {9*tp+tp/2+100p+25p} {1*vdd}
+ {14*tp+tp/2+4900p-25p} {1*vdd} {14*tp+tp/2+4900p+25p} {0*vdd}
+ {16*tp+tp/2+1000p-25p} {0*vdd} {16*tp+tp/2+1000p+25p} {1*vdd}
+ {17*tp+tp/2+100p-25p} {1*vdd} {17*tp+tp/2+100p+25p} {0*vdd})
VSEG1 seg1 0 PWL(0 {0*vdd}
+ {9*tp+tp/2+100p-25p} {0*vdd} {9*tp+tp/2+100p+25p} {1*vdd}
+ {10*tp+tp/2+4900p-25p} {1*vdd} {10*tp+tp/2+4900p+25p} {0*vdd}
+ {12*tp+tp/2+1500p-25p} {0*vdd} {12*tp+tp/2+1500p+25p} {1*vdd}
+ {16*tp+tp/2+1000p-25p} {1*vdd} {16*tp+tp/2+1000p+25p} {0*vdd})
VSEG0 seg0 0 PWL(0 {0*vdd}
+ {9*tp+tp/2+100p-25p} {0*vdd} {9*tp+tp/2+100p+25p} {1*vdd}
+ {10*tp+tp/2+4900p-25p} {1*vdd} {10*tp+tp/2+4900p+25p} {0*vdd}
+ {11*tp+tp/2+100p-25p} {0*vdd} {11*tp+tp/2+100p+25p} {1*vdd}
+ {12*tp+tp/2+1500p-25p} {1*vdd} {12*tp+tp/2+1500p+25p} {0*vdd}
+ {13*tp+tp/2+4900p-25p} {0*vdd} {13*tp+tp/2+4900p+25p} {1*vdd})
* expected segment of each conversion and its alternative (late C)
VEXP exp 0 PWL(0 0
+ {2*tp+tp/2-1n} 0 {2*tp+tp/2-1n+1p} 1
+ {3*tp+tp/2-1n} 1 {3*tp+tp/2-1n+1p} 2
+ {4*tp+tp/2-1n} 2 {4*tp+tp/2-1n+1p} 3
+ {5*tp+tp/2-1n} 3 {5*tp+tp/2-1n+1p} 1
+ {6*tp+tp/2-1n} 1 {6*tp+tp/2-1n+1p} 2
+ {7*tp+tp/2-1n} 2 {7*tp+tp/2-1n+1p} 1
+ {8*tp+tp/2-1n} 1 {8*tp+tp/2-1n+1p} 2
+ {9*tp+tp/2-1n} 2 {9*tp+tp/2-1n+1p} 0
+ {10*tp+tp/2-1n} 0 {10*tp+tp/2-1n+1p} 3
+ {11*tp+tp/2-1n} 3 {11*tp+tp/2-1n+1p} 0
+ {12*tp+tp/2-1n} 0 {12*tp+tp/2-1n+1p} 1
+ {13*tp+tp/2-1n} 1 {13*tp+tp/2-1n+1p} 2
+ {14*tp+tp/2-1n} 2 {14*tp+tp/2-1n+1p} 3
+ {15*tp+tp/2-1n} 3 {15*tp+tp/2-1n+1p} 1
+ {16*tp+tp/2-1n} 1 {16*tp+tp/2-1n+1p} 2
+ {17*tp+tp/2-1n} 2 {17*tp+tp/2-1n+1p} 1
+ {18*tp+tp/2-1n} 1 {18*tp+tp/2-1n+1p} 0
+ {19*tp+tp/2-1n} 0 {19*tp+tp/2-1n+1p} 1
+ {33*tp+tp/2-1n} 1 {33*tp+tp/2-1n+1p} 2
+ {38*tp+tp/2-1n} 2 {38*tp+tp/2-1n+1p} 0)
VALT alt 0 PWL(0 0
+ {2*tp+tp/2-1n} 0 {2*tp+tp/2-1n+1p} 1
+ {3*tp+tp/2-1n} 1 {3*tp+tp/2-1n+1p} 2
+ {4*tp+tp/2-1n} 2 {4*tp+tp/2-1n+1p} 3
+ {5*tp+tp/2-1n} 3 {5*tp+tp/2-1n+1p} 1
+ {6*tp+tp/2-1n} 1 {6*tp+tp/2-1n+1p} 2
+ {7*tp+tp/2-1n} 2 {7*tp+tp/2-1n+1p} 1
+ {8*tp+tp/2-1n} 1 {8*tp+tp/2-1n+1p} 2
+ {9*tp+tp/2-1n} 2 {9*tp+tp/2-1n+1p} 0
+ {10*tp+tp/2-1n} 0 {10*tp+tp/2-1n+1p} 3
+ {11*tp+tp/2-1n} 3 {11*tp+tp/2-1n+1p} 0
+ {12*tp+tp/2-1n} 0 {12*tp+tp/2-1n+1p} 1
+ {13*tp+tp/2-1n} 1 {13*tp+tp/2-1n+1p} 2
+ {14*tp+tp/2-1n} 2 {14*tp+tp/2-1n+1p} 3
+ {15*tp+tp/2-1n} 3 {15*tp+tp/2-1n+1p} 1
+ {16*tp+tp/2-1n} 1 {16*tp+tp/2-1n+1p} 2
+ {17*tp+tp/2-1n} 2 {17*tp+tp/2-1n+1p} 1
+ {18*tp+tp/2-1n} 1 {18*tp+tp/2-1n+1p} 0
+ {19*tp+tp/2-1n} 0 {19*tp+tp/2-1n+1p} 1
+ {20*tp+tp/2-1n} 1 {20*tp+tp/2-1n+1p} 2
+ {33*tp+tp/2-1n} 2 {33*tp+tp/2-1n+1p} 3
+ {38*tp+tp/2-1n} 3 {38*tp+tp/2-1n+1p} 0)
XDUT c1 c2 c3 test seg1 seg0 ckr frz sel q1 q0 s0 s1 s2 s3 s0b s1b s2b s3b vddd 0 escflash_decode
* encoder inputs (two flop inputs and wire)
CQ1 q1 0 5f
CQ0 q0 0 5f
* ladder taps, ideal
VT0 t0 0 {vrefl+0*lsb}
VT1 t1 0 {vrefl+1*lsb}
VT2 t2 0 {vrefl+2*lsb}
VT3 t3 0 {vrefl+3*lsb}
VT4 t4 0 {vrefl+4*lsb}
VT5 t5 0 {vrefl+5*lsb}
VT6 t6 0 {vrefl+6*lsb}
VT7 t7 0 {vrefl+7*lsb}
VT8 t8 0 {vrefl+8*lsb}
VT9 t9 0 {vrefl+9*lsb}
VT10 t10 0 {vrefl+10*lsb}
VT11 t11 0 {vrefl+11*lsb}
VT12 t12 0 {vrefl+12*lsb}
VT13 t13 0 {vrefl+13*lsb}
VT14 t14 0 {vrefl+14*lsb}
VT15 t15 0 {vrefl+15*lsb}
VP p 0 {(vrefl+vrefh)/2}
VTRK trk 0 0
VTRKB trkb 0 {vdd}
XM1 t1 t5 t9 t13 s0 s1 s2 s3 s0b s1b s2b s3b p trk trkb y1 vddm 0 escflash_mux4
XM2 t2 t6 t10 t14 s0 s1 s2 s3 s0b s1b s2b s3b p trk trkb y2 vddm 0 escflash_mux4
XM3 t3 t7 t11 t15 s0 s1 s2 s3 s0b s1b s2b s3b p trk trkb y3 vddm 0 escflash_mux4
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
* defined start: freeze latches hold C = 0 (X = C_kB = 1), register slaves hold 0
.ic v(xdut.xl1)={vdd} v(xdut.xl2)={vdd} v(xdut.xl3)={vdd} v(xdut.tqb_st)=0 v(xdut.s1qb_st)=0 v(xdut.s0qb_st)=0
.save v(q1) v(q0) v(s0) v(s1) v(s2) v(s3) v(s0b) v(s1b) v(s2b) v(s3b) v(exp) v(alt) v(sel) i(vddd) v(ntp) v(nnc) v(nvd)
.tran 1p {(nconv+0.2)*tp} 0 5p
.control
run
let tp = v(ntp)[0]
let nc = v(nnc)[0]
let vd = v(nvd)[0]
let half = vd/2
let hi = 0.9*vd
let lo = 0.1*vd
let errs = 0
let wset = 0
let woff = 0
let wlate = 0
let wbset = 0
let wboff = 0
let n = 1
while n < nc
  let tf = n*tp + tp/2
  let bad = 0
  * Q at three instants: after the freeze, mid-window, just after the encoder's register edge
  let tq1 = tf + 700p
  let tq2 = tf + 1.6n
  let tq3 = (n+1)*tp + 50p
  meas tran qa1 FIND v(q1) AT=$&tq1
  meas tran qa0 FIND v(q0) AT=$&tq1
  meas tran qb1 FIND v(q1) AT=$&tq2
  meas tran qb0 FIND v(q0) AT=$&tq2
  meas tran qc1 FIND v(q1) AT=$&tq3
  meas tran qc0 FIND v(q0) AT=$&tq3
  let qa = 2*(qa1 gt half) + (qa0 gt half)
  let qb = 2*(qb1 gt half) + (qb0 gt half)
  let qc = 2*(qc1 gt half) + (qc0 gt half)
  if qa <> qb
    let bad = 1
  end
  if qc <> qb
    let bad = 2
  end
  if abs(qb1 - half) < 0.4*vd
    let bad = 3
  end
  if abs(qb0 - half) < 0.4*vd
    let bad = 3
  end
  meas tran ex FIND v(exp) AT=$&tq2
  meas tran al FIND v(alt) AT=$&tq2
  let ex = floor(ex + 0.5)
  let al = floor(al + 0.5)
  if qb <> ex
    if qb <> al
      let bad = 4
    end
  end
  * selects: one-hot of Q mid-window, all off while SEL is low (before SEL's rise and after its fall)
  let toff1 = tf + 400p
  let toff2 = (n+1)*tp + 400p
  let k = 0
  while k <= 3
    meas tran sm FIND v(s$&k) AT=$&tq2
    meas tran smb FIND v(s{$&k}b) AT=$&tq2
    if k = qb
      if sm < hi
        let bad = 5
      end
      if smb > lo
        let bad = 5
      end
    else
      if sm > lo
        let bad = 5
      end
      if smb < hi
        let bad = 5
      end
    end
    meas tran so1 FIND v(s$&k) AT=$&toff1
    meas tran so2 FIND v(s$&k) AT=$&toff2
    meas tran sob1 FIND v(s{$&k}b) AT=$&toff1
    meas tran sob2 FIND v(s{$&k}b) AT=$&toff2
    if so1 > lo
      let bad = 6
    end
    if so2 > lo
      let bad = 7
    end
    if sob1 < hi
      let bad = 6
    end
    if sob2 < hi
      let bad = 7
    end
    let k = k + 1
  end
  if bad > 0
    let errs = errs + 1
    echo "conversion $&n: failed (check $&bad), q = $&qb, expected $&ex (or $&al)"
  else
    * timing of the selected S_k; the checks above make both crossings exist
    let tson = tf + 650p
    let tsoff = (n+1)*tp
    meas tran tr WHEN v(s$&qb)=$&hi RISE=LAST FROM=$&toff1 TO=$&tq2
    meas tran tfl WHEN v(s$&qb)=$&lo FALL=LAST FROM=$&tq2 TO=$&toff2
    meas tran tbr WHEN v(s{$&qb}b)=$&lo FALL=LAST FROM=$&toff1 TO=$&tq2
    meas tran tbf WHEN v(s{$&qb}b)=$&hi RISE=LAST FROM=$&tq2 TO=$&toff2
    let dset = (tr - tson)*1e12
    let doff = (tfl - tsoff)*1e12
    let dbset = (tbr - tson)*1e12
    let dboff = (tbf - tsoff)*1e12
    if al = ex
      if dset > wset
        let wset = dset
      end
      if dbset > wbset
        let wbset = dbset
      end
    else
      if dset > wlate
        let wlate = dset
      end
    end
    if doff > woff
      let woff = doff
    end
    if dboff > wboff
      let wboff = dboff
    end
  end
  let n = n + 1
end
* two selects above VDD/2 together at any time point
let ov = 0
let pr = (v(s0) gt half)*(v(s1) gt half) + (v(s0) gt half)*(v(s2) gt half) + (v(s0) gt half)*(v(s3) gt half)
let pr = pr + (v(s1) gt half)*(v(s2) gt half) + (v(s1) gt half)*(v(s3) gt half) + (v(s2) gt half)*(v(s3) gt half)
if vecmax(pr) > 0
  let ov = 1
end
let tend = nc*tp
meas tran idd AVG i(vddd) FROM=$&tp TO=$&tend
let pmw = -idd*vd*1e3
echo "dec_errors = $&errs"
echo "sel_settle_ps = $&wset"
echo "sel_off_ps = $&woff"
echo "sel_settle_late_ps = $&wlate"
echo "selb_settle_ps = $&wbset"
echo "selb_off_ps = $&wboff"
echo "overlap = $&ov"
echo "dec_mw = $&pmw"
.endc
.end

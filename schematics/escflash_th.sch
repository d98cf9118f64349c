v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=VIN}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=VH}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=TRK}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=TRKB}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VSS}
T {escflash_th: CMOS transmission gate VIN -> VH onto C_H, tracking while TRK is high. Dummies on VH take back the channel charge} -400 -200 0 0 0.2 0.2 {}
T {that the switch leaves on VH and cancel its gate overlap feedthrough; their gates come from local inverters, so they open only} -400 -230 0 0 0.2 0.2 {}
T {after the switch has shut (driven straight from TRKB they draw part of their charge through the closing switch from VIN).} -400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.13u w=36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VH}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=TRK}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W 36u: R_on about 220 ohm at ss -40 C 1.08 V, VIN 0.45 V (body effect, PMOS off): full-scale step to 0.05 LSB in 1.5 ns; VH on the drain (fewer stripes)} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 lab=VH}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 lab=TRKB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
T {W 8u: conducts only above about 0.45 V; the CMOS gate keeps VH tracking an over-range input} 300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MND l=0.13u w=22u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=VH}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 lab=VH}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=DN}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {W 22u = 0.61 MN, not 0.5: about 60 % of MN's channel charge lands on VH here; pedestal varies 0.08-0.09 LSB over 0.05..0.45 V at fast and slow (0.15 LSB with MN/2)} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=MPD l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=VH}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=VH}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 lab=DP}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=VDD}
T {W 5u: dummy of MP, same ratio} 820 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=MI1N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=DN}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=TRK}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=VSS}
T {inverter TRK -> DN (W 8u/16u): MND's gate rises about 25 ps after TRK has crossed VDD/2, at slow, whatever TRK/TRKB skew; VH then moves 0.03 mV over the rest of the hold (th_settle, slow)} 1080 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MI1P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l22 lab=DN}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l23 lab=TRK}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 lab=DP}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l27 lab=TRKB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=VSS}
T {inverter TRKB -> DP for MPD, same reason} 1600 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l30 lab=DP}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l31 lab=TRKB}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=CH model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -30 0 0 {name=l33 lab=VH}
C {devices/lab_pin.sym} 2080 30 0 0 {name=l34 lab=VSS}
T {C_H 23x23 um, about 0.8 pF: comparator kick budgeted as charge, so large; bounded by the 1.5 ns settling through rs_in and R_on} 2120 -60 0 0 0.2 0.2 {}

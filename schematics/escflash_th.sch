v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 100 0 0 {name=p1 lab=VIN}
C {devices/opin.sym} 900 -130 0 0 {name=p2 lab=VH}
C {devices/ipin.sym} -300 400 0 0 {name=p3 lab=TRK}
C {devices/ipin.sym} -300 440 0 0 {name=p4 lab=TRKB}
C {devices/iopin.sym} -300 480 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 520 0 0 {name=p6 lab=VSS}
T {escflash_th: CMOS transmission gate VIN -> VH onto C_H, tracking while TRK is high. Dummies on VH take back the channel charge} -300 -260 0 0 0.2 0.2 {}
T {that the switch leaves on VH and cancel its gate overlap feedthrough; their gates come from local inverters, so they open only} -300 -290 0 0 0.2 0.2 {}
T {after the switch has shut (driven straight from TRKB they draw part of their charge through the closing switch from VIN).} -300 -320 0 0 0.2 0.2 {}
T {Signal path: VIN -> transmission gate MN/MP -> VH (C_H and the dummies MND/MPD); DN and DP drive the dummies from local inverters.} -300 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.13u w=36u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 1 {name=l1 lab=TRK}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 0 0 1 {name=l3 lab=TRKB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VDD}
N -300 100 20 100 {lab=VIN}
N 20 30 20 100 {lab=VIN}
N 20 100 120 100 {lab=VIN}
N 120 100 120 -80 {lab=VIN}
N 120 -80 220 -80 {lab=VIN}
N 220 -80 220 -30 {lab=VIN}
N 20 -30 20 -130 {lab=VH}
N 20 -130 300 -130 {lab=VH}
N 220 30 220 60 {lab=VH}
N 220 60 300 60 {lab=VH}
N 300 60 300 -130 {lab=VH}
N 300 -130 420 -130 {lab=VH}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MND l=0.13u w=22u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 0 0 0 {name=l5 lab=VSS}
N 420 -30 420 -130 {lab=VH}
N 420 30 420 60 {lab=VH}
N 420 60 480 60 {lab=VH}
N 480 60 480 -130 {lab=VH}
N 420 -130 480 -130 {lab=VH}
N 480 -130 620 -130 {lab=VH}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPD l=0.13u w=5.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 0 0 0 {name=l6 lab=VDD}
N 620 -30 620 -130 {lab=VH}
N 620 30 620 60 {lab=VH}
N 620 60 680 60 {lab=VH}
N 680 60 680 -130 {lab=VH}
N 620 -130 680 -130 {lab=VH}
N 680 -130 800 -130 {lab=VH}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CH model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 0 {name=l7 lab=VSS}
N 800 -30 800 -130 {lab=VH}
N 800 -130 900 -130 {lab=VH}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 250 0 0 {name=MI1P l=0.13u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 350 220 0 0 {name=l8 lab=VDD}
C {devices/lab_pin.sym} 350 250 0 0 {name=l9 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 350 0 0 {name=MI1N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 350 380 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 350 350 0 0 {name=l11 lab=VSS}
N 310 250 310 350 {lab=TRK}
C {devices/lab_pin.sym} 310 250 0 1 {name=l12 lab=TRK}
N 350 280 350 300 {lab=DN}
N 350 300 350 320 {lab=DN}
N 350 300 380 300 {lab=DN}
N 380 300 380 0 {lab=DN}
C {sg13g2_pr/sg13_lv_pmos.sym} 530 250 0 0 {name=MI2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 550 220 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 550 250 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 530 350 0 0 {name=MI2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 550 380 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 550 350 0 0 {name=l16 lab=VSS}
N 510 250 510 350 {lab=TRKB}
C {devices/lab_pin.sym} 510 250 0 1 {name=l17 lab=TRKB}
N 550 280 550 300 {lab=DP}
N 550 300 550 320 {lab=DP}
N 550 300 580 300 {lab=DP}
N 580 300 580 0 {lab=DP}
T {W 36u: R_on about 220 ohm at ss -40 C 1.08 V, VIN 0.45 V (body effect, PMOS off): full-scale step to 0.05 LSB in 1.5 ns; VH on the drain (fewer stripes)} -300 -180 0 0 0.2 0.2 {}
T {W 8u: conducts only above about 0.45 V; the CMOS gate keeps VH tracking an over-range input} -300 -160 0 0 0.2 0.2 {}
T {W 22u = 0.61 MN, not 0.5: about 60 % of MN's channel charge lands on VH here; pedestal varies 0.08-0.09 LSB over 0.05..0.45 V at fast and slow (0.15 LSB with MN/2)} -300 -140 0 0 0.2 0.2 {}
T {W 5u: dummy of MP, same ratio} -300 -120 0 0 0.2 0.2 {}
T {inverter TRK -> DN (W 8u/16u): MND's gate rises about 25 ps after TRK has crossed VDD/2, at slow, whatever TRK/TRKB skew; VH then moves 0.03 mV over the rest of the hold (th_settle, slow)} 620 230 0 0 0.2 0.2 {}
T {inverter TRKB -> DP for MPD, same reason} 620 330 0 0 0.2 0.2 {}
T {C_H 23x23 um, about 0.8 pF: comparator kick budgeted as charge, so large; bounded by the 1.5 ns settling through rs_in and R_on} 920 -60 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 380 300 0 0 {name=l90 sig_type=std_logic lab=DN}
C {devices/lab_wire.sym} 580 300 0 0 {name=l91 sig_type=std_logic lab=DP}

v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=VIN}
C {devices/opin.sym} -600 40 0 0 {name=p2 lab=VH}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=TRK}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=TRKB}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=VSS}
T {escflash_th: bootstrapped NMOS switch VIN -> VH onto C_H, tracking while TRK is high (architecture DR6 fallback: no size of a plain} -600 -420 0 0 0.2 0.2 {}
T {transmission gate settles at ss -40 C 1.08 V, VIN = 0.45 V, where the PMOS is off). C_B, charged to VDD in the hold phase, is put between} -600 -395 0 0 0.2 0.2 {}
T {VIN and G while tracking, so Vgs(MN) = Vgd(MN) ~ 0.94 VDD whatever VIN; no gate-source, gate-drain or drain-source pair above VDD.} -600 -370 0 0 0.2 0.2 {}
T {No PMOS switch: with the bootstrap the NMOS passes 0..VDD, and a PMOS would only add a VIN-dependent charge and a late dummy.} -600 -345 0 0 0.2 0.2 {}
T {Sampling edge: TRK pulls G down itself through MGC (gate VDD, source TRK), so MN is off by TRK through 10 % of VDD, before the} -600 -320 0 0 0.2 0.2 {}
T {hold read (TRK at 10 % + 30 ps, meas/post.py) and before CKBC; the pull-down through a local inverter (DN, MGD) came 50 ps later.} -600 -295 0 0 0.2 0.2 {}
T {MBI (gate TRK) lets B follow VIN while tracking and lets go of it at the edge, so C_B discharging into G pulls B, not VIN.} -600 -270 0 0 0.2 0.2 {}
T {B is pulled down two inverters later (DND), once G is low. C_C, from TRKB, puts back on VH the charge that MN leaves there.} -600 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.13u w=36u ng=9 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 1 {name=l1 lab=G}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l2 lab=VH}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VIN}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {MN 36u: R_on against rs_in 50 ohm into C_H: full-scale step to 0.035 LSB in 1.5 ns at slow (th_settle; 24u: 0.044 with C_H 28x28)} -80 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CC model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=VH}
C {devices/lab_pin.sym} 600 30 0 0 {name=l6 lab=TRKB}
T {C_C 4.8x4.8 um from TRKB (rises as MN shuts): +C_C VDD against MN channel charge; pedestal +1 mV at tt, +6 at slow, -6 at fast} 520 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CH model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l7 lab=VH}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l8 lab=VSS}
T {C_H 30x30 um: the fine comparators kick VH through their gates (DR1, 0.046 LSB at tt, step); 28x28 gave 0.049; larger misses the settling} 1120 60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CB model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l9 lab=T}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l10 lab=B}
T {C_B 23x23 um: about 10x the G node (MN 36u, MGC, MT0, MGT): G - VIN ~ 0.94 VDD} 1720 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MT0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 400 0 1 {name=l11 lab=G}
C {devices/lab_pin.sym} 20 370 0 0 {name=l12 lab=T}
C {devices/lab_pin.sym} 20 430 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l14 lab=T}
T {MT0 4u: recharges C_B to VDD in the hold phase (G low); bulk T, its n-well with MGT} -80 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MGT l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 580 400 0 1 {name=l15 lab=P}
C {devices/lab_pin.sym} 620 370 0 0 {name=l16 lab=T}
C {devices/lab_pin.sym} 620 430 0 0 {name=l17 lab=G}
C {devices/lab_pin.sym} 620 400 0 0 {name=l18 lab=T}
T {MGT 8u: T onto G at the track start (G up in about 50 ps at slow); larger leaks more of C_B into TRK at the edge} 520 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 400 0 1 {name=l19 lab=TRK}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l21 lab=P}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l22 lab=VDD}
T {MPP 8u: P to VDD as TRK falls, MGT off (Vsg = VIN at most); 16u slowed P at the track start} 1120 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MPB1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 400 0 1 {name=l23 lab=TRK}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l24 lab=P}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l25 lab=B}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l26 lab=VSS}
T {MPB1 4u: P to B while tracking (MGT on, Vsg(MGT) = VDD); with 2u P fell 80 ps after TRK at slow_hot and G rose late} 1720 460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MBI l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 1 {name=l27 lab=TRK}
C {devices/lab_pin.sym} 20 770 0 0 {name=l28 lab=B}
C {devices/lab_pin.sym} 20 830 0 0 {name=l29 lab=VIN}
C {devices/lab_pin.sym} 20 800 0 0 {name=l30 lab=VSS}
T {MBI 8u, gate TRK: B follows VIN while tracking, off before G falls (gate G: pedestal variation 0.048 LSB at slow_hot, gate TRK 0.017)} -80 860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MB0 l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 800 0 1 {name=l31 lab=DND}
C {devices/lab_pin.sym} 620 770 0 0 {name=l32 lab=B}
C {devices/lab_pin.sym} 620 830 0 0 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 620 800 0 0 {name=l34 lab=VSS}
T {MB0 7u on DND: B to VSS in the hold phase once G is low (on DN it drew VIN down through B)} 520 860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MGC l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 800 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l40 lab=G}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l41 lab=TRK}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l42 lab=VSS}
T {MGC 24u, gate VDD, source TRK: G follows TRK down at the edge (12u left VH moving 1 mV after the hold read); off while TRK is high} 1720 860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 1 {name=l43 lab=TRK}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l45 lab=DN}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l46 lab=VDD}
T {DN = not TRK, small: only DNX on it} -80 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MI1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1200 0 1 {name=l47 lab=TRK}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l48 lab=DN}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l50 lab=VSS}
T {} 520 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MI3P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1180 1200 0 1 {name=l51 lab=DN}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l53 lab=DNX}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l54 lab=VDD}
T {DNX, DND skewed: DND falls fast at the track start (B let go), rises slowly at the hold start (after G)} 1120 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MI3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1200 0 1 {name=l55 lab=DN}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l56 lab=DNX}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l58 lab=VSS}
T {} 1720 1260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MI4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -20 1600 0 1 {name=l59 lab=DNX}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l61 lab=DND}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l62 lab=VDD}
T {} -80 1660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MI4N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 580 1600 0 1 {name=l63 lab=DNX}
C {devices/lab_pin.sym} 620 1570 0 0 {name=l64 lab=DND}
C {devices/lab_pin.sym} 620 1630 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 620 1600 0 0 {name=l66 lab=VSS}
T {} 520 1660 0 0 0.15 0.15 {}

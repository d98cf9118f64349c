v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=CKB}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=OUTB}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=CS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VBP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {tail, always on: 4x the bias diode (about 100 uA at tt, 6 x 0.12 mW); wide for a small drop at INP = INN = 0.45 V} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1 l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=CS}
C {devices/lab_pin.sym} 420 30 0 0 {name=l6 lab=D1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=INP}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=CS}
T {input pair, own n-well at CS: 4.8 um2 for sigma(dVt) 1.4 mV; W/L 53 for weak inversion (high gm/Id, low |Vgs| at 0.45 V)} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M2 l=0.3u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=CS}
C {devices/lab_pin.sym} 820 30 0 0 {name=l10 lab=D2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l11 lab=INN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=CS}
T {input pair, matched to M1 (common-centroid fingers)} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MI1 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=D1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=LA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=D1}
T {isolation, gate at VSS, in a well of its own tied to D1: no body effect, so D1 sits lower and the pair keeps more Vsd at INP = 0.05 V (DR15); D1 stays put while LA moves (low kick)} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MI2 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=D2}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l18 lab=LB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=D2}
T {isolation for D2, own well at D2, matched to MI1} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN1 l=0.2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=LA}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l23 lab=LB}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
T {cross-coupled: 0.8 um2 (sigma(dVt) 6.2 mV, divided by the integration gain at the input); wide so the common level where it regenerates stays about 0.45 V, under D1 at INP = 0.075 V} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN2 l=0.2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 0 {name=l25 lab=LB}
C {devices/lab_pin.sym} 20 280 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -20 250 0 0 {name=l27 lab=LA}
C {devices/lab_pin.sym} 20 250 0 0 {name=l28 lab=VSS}
T {cross-coupled, matched to MN1} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=MR1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l29 lab=LA}
C {devices/lab_pin.sym} 420 280 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 380 250 0 0 {name=l31 lab=CKB}
C {devices/lab_pin.sym} 420 250 0 0 {name=l32 lab=VSS}
T {reset while CKB high: sinks the half tail current and holds LA near 0.15 V, a DC state whatever the last decision; 0.2u lets the cross pair latch in reset at slow_hot} 440 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l33 lab=LB}
C {devices/lab_pin.sym} 820 280 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 780 250 0 0 {name=l35 lab=CKB}
C {devices/lab_pin.sym} 820 250 0 0 {name=l36 lab=VSS}
T {reset for LB} 840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l38 lab=CKI}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l39 lab=CKB}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l40 lab=VDD}
T {local clock inverter: CKI high while evaluating} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l41 lab=CKI}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l43 lab=CKB}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l44 lab=VSS}
T {local clock inverter} 1640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 250 0 0 {name=MPA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 220 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l46 lab=SA}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l47 lab=CKI}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l48 lab=VDD}
T {second stage: precharges SA to VDD in reset, the same state on both sides whatever the last decision} 2040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 20 530 0 0 {name=l50 lab=SB}
C {devices/lab_pin.sym} -20 500 0 0 {name=l51 lab=CKI}
C {devices/lab_pin.sym} 20 500 0 0 {name=l52 lab=VDD}
T {precharges SB} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MNA l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l53 lab=SA}
C {devices/lab_pin.sym} 420 530 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 380 500 0 0 {name=l55 lab=LA}
C {devices/lab_pin.sym} 420 500 0 0 {name=l56 lab=VSS}
T {second-stage input, source at VSS: discharges SA once LA passes Vtn (a common level, not LA - LB > Vtn); strong enough to overturn an early wrong split of the weak SA/SB latch} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MNB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l57 lab=SB}
C {devices/lab_pin.sym} 820 530 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 780 500 0 0 {name=l59 lab=LB}
C {devices/lab_pin.sym} 820 500 0 0 {name=l60 lab=VSS}
T {second-stage input for SB; loads LB as MNA loads LA} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MXPA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l62 lab=SA}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l63 lab=SB}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l64 lab=VDD}
T {second-stage cross-coupled PMOS: restores the losing side to VDD; weak, so that the first stage's final split always wins (0.5u held a wrong early split at 0.075 V in mismatch)} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MXPB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l66 lab=SB}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l67 lab=SA}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l68 lab=VDD}
T {cross-coupled PMOS for SB} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=MXNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l69 lab=SA}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l70 lab=F}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l71 lab=SB}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l72 lab=VSS}
T {second-stage cross-coupled NMOS: full-rail split of SA/SB} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MXNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l73 lab=SB}
C {devices/lab_pin.sym} 20 780 0 0 {name=l74 lab=F}
C {devices/lab_pin.sym} -20 750 0 0 {name=l75 lab=SA}
C {devices/lab_pin.sym} 20 750 0 0 {name=l76 lab=VSS}
T {cross-coupled NMOS for SB} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 0 {name=l77 lab=F}
C {devices/lab_pin.sym} 420 780 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 380 750 0 0 {name=l79 lab=CKI}
C {devices/lab_pin.sym} 420 750 0 0 {name=l80 lab=VSS}
T {footer: the cross NMOS draw no current against the precharge in reset} 440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=MIAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 720 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 820 780 0 0 {name=l82 lab=R}
C {devices/lab_pin.sym} 780 750 0 0 {name=l83 lab=SA}
C {devices/lab_pin.sym} 820 750 0 0 {name=l84 lab=VDD}
T {R = not SA, threshold low (PMOS 1u against NMOS 1u): ignores the common fall of SA and SB (to about 0.45 V at tt, 0.35 V at slow) before they split} 840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MIAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l85 lab=R}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l87 lab=SA}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l88 lab=VSS}
T {holds R low through the common fall} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 750 0 0 {name=MIBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l90 lab=S}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l91 lab=SB}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l92 lab=VDD}
T {S = not SB, as R} 1640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=MIBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l93 lab=S}
C {devices/lab_pin.sym} 2020 780 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l95 lab=SB}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l96 lab=VSS}
T {holds S low through the common fall} 2040 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MSA1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l98 lab=XA}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l99 lab=S}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l100 lab=VDD}
T {NOR A: QB = NOR(S, Q)} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MSA2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l101 lab=XA}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l102 lab=QB}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l103 lab=Q}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l104 lab=VDD}
T {NOR A} 440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MSA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l105 lab=QB}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l107 lab=S}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l108 lab=VSS}
T {NOR A: S pulls QB down at once} 840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MSA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l109 lab=QB}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l111 lab=Q}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l112 lab=VSS}
T {NOR A} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MSB1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l114 lab=XB}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l115 lab=R}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l116 lab=VDD}
T {NOR B: Q = NOR(R, QB)} 1640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MSB2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l117 lab=XB}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l118 lab=Q}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l119 lab=QB}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l120 lab=VDD}
T {NOR B} 2040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MSB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l121 lab=Q}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l123 lab=R}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l124 lab=VSS}
T {NOR B: R pulls Q down at once} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=MSB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1220 0 0 {name=l125 lab=Q}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 380 1250 0 0 {name=l127 lab=QB}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l128 lab=VSS}
T {NOR B} 440 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1250 0 0 {name=MOP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1220 0 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l130 lab=XO}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l131 lab=R}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l132 lab=VDD}
T {output OUT = NOR(R, QB), a replica of Q's gate: R pulls OUT down one gate after SA} 840 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1250 0 0 {name=MOP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1220 0 0 {name=l133 lab=XO}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l134 lab=OUT}
C {devices/lab_pin.sym} 1180 1250 0 0 {name=l135 lab=QB}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l136 lab=VDD}
T {output NOR} 1240 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1250 0 0 {name=MON1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1220 0 0 {name=l137 lab=OUT}
C {devices/lab_pin.sym} 1620 1280 0 0 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 1580 1250 0 0 {name=l139 lab=R}
C {devices/lab_pin.sym} 1620 1250 0 0 {name=l140 lab=VSS}
T {output NOR} 1640 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1250 0 0 {name=MON2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1220 0 0 {name=l141 lab=OUT}
C {devices/lab_pin.sym} 2020 1280 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1980 1250 0 0 {name=l143 lab=QB}
C {devices/lab_pin.sym} 2020 1250 0 0 {name=l144 lab=VSS}
T {output NOR} 2040 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MOBP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l145 lab=VDD}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l146 lab=XOB}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l147 lab=S}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l148 lab=VDD}
T {OUTB = NOR(S, Q): loads S and Q as OUT's gate loads R and QB} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MOBP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l149 lab=XOB}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l150 lab=OUTB}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l151 lab=Q}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l152 lab=VDD}
T {OUTB NOR} 440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MOBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l153 lab=OUTB}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l155 lab=S}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l156 lab=VSS}
T {OUTB NOR} 840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MOBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l157 lab=OUTB}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l159 lab=Q}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l160 lab=VSS}
T {OUTB NOR} 1240 1540 0 0 0.2 0.2 {}

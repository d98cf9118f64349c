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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=CS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VBP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {tail, always on: 2x the bias diode (about 50 uA at tt); wide so it keeps its current with about 0.1 V at INP=INN=0.45 V, slow} 40 40 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MI1 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=D1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l14 lab=LA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=CS}
T {isolation cascode, gate at VSS: holds D1 near one |Vgs| in reset and while the latch nodes rise (low kick); small for low latch-node C} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MI2 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=D2}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l18 lab=LB}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=CS}
T {isolation cascode for D2} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN1 l=0.2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=LA}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l23 lab=LB}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
T {cross-coupled: 0.4 um2, sigma(dVt) 8.7 mV, divided by the integration gain (about 10) at the input} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MN2 l=0.2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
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
T {reset while CKB high: sinks the half tail current, keeps LA below 50 mV} 440 290 0 0 0.2 0.2 {}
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
T {local clock inverter for the sense precharge} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l41 lab=CKI}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l43 lab=CKB}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l44 lab=VSS}
T {local clock inverter} 1640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 250 0 0 {name=MPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 220 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l46 lab=SA}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l47 lab=CKI}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l48 lab=VDD}
T {precharges SA to VDD in reset, same state on both sides whatever the last decision} 2040 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 20 530 0 0 {name=l50 lab=SB}
C {devices/lab_pin.sym} -20 500 0 0 {name=l51 lab=CKI}
C {devices/lab_pin.sym} 20 500 0 0 {name=l52 lab=VDD}
T {precharges SB} 40 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MDA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l53 lab=SA}
C {devices/lab_pin.sym} 420 530 0 0 {name=l54 lab=LB}
C {devices/lab_pin.sym} 380 500 0 0 {name=l55 lab=LA}
C {devices/lab_pin.sym} 420 500 0 0 {name=l56 lab=VSS}
T {differential sense: on only when LA exceeds LB by Vtn, so the common rise of LA and LB is ignored} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MDB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l57 lab=SB}
C {devices/lab_pin.sym} 820 530 0 0 {name=l58 lab=LA}
C {devices/lab_pin.sym} 780 500 0 0 {name=l59 lab=LB}
C {devices/lab_pin.sym} 820 500 0 0 {name=l60 lab=VSS}
T {differential sense for SB; loads LA and LB alike with MDA} 840 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MIAP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l62 lab=R}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l63 lab=SA}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l64 lab=VDD}
T {R = not SA: reset input of the SR latch} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MIAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l65 lab=R}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l67 lab=SA}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l68 lab=VSS}
T {inverter} 1640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MIBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 2020 530 0 0 {name=l70 lab=S}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l71 lab=SB}
C {devices/lab_pin.sym} 2020 500 0 0 {name=l72 lab=VDD}
T {S = not SB: set input of the SR latch} 2040 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MIBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l73 lab=S}
C {devices/lab_pin.sym} 20 780 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} -20 750 0 0 {name=l75 lab=SB}
C {devices/lab_pin.sym} 20 750 0 0 {name=l76 lab=VSS}
T {inverter} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 750 0 0 {name=MSA1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 420 780 0 0 {name=l78 lab=XA}
C {devices/lab_pin.sym} 380 750 0 0 {name=l79 lab=S}
C {devices/lab_pin.sym} 420 750 0 0 {name=l80 lab=VDD}
T {NOR A: QB = NOR(S, Q)} 440 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 750 0 0 {name=MSA2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 720 0 0 {name=l81 lab=XA}
C {devices/lab_pin.sym} 820 780 0 0 {name=l82 lab=QB}
C {devices/lab_pin.sym} 780 750 0 0 {name=l83 lab=Q}
C {devices/lab_pin.sym} 820 750 0 0 {name=l84 lab=VDD}
T {NOR A} 840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MSA3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l85 lab=QB}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l87 lab=S}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l88 lab=VSS}
T {NOR A} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=MSA4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l89 lab=QB}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l90 lab=VSS}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l91 lab=Q}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l92 lab=VSS}
T {NOR A} 1640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 750 0 0 {name=MSB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2020 780 0 0 {name=l94 lab=XB}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l95 lab=R}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l96 lab=VDD}
T {NOR B: Q = NOR(R, QB)} 2040 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MSB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l97 lab=XB}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l99 lab=QB}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l100 lab=VDD}
T {NOR B} 40 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MSB3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l101 lab=Q}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l103 lab=R}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l104 lab=VSS}
T {NOR B} 440 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MSB4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l105 lab=Q}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l107 lab=QB}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l108 lab=VSS}
T {NOR B} 840 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l110 lab=OUT}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l111 lab=QB}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l112 lab=VDD}
T {output inverter: OUT = Q, isolates the SR latch from the outside load} 1240 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l113 lab=OUT}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l114 lab=VSS}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l115 lab=QB}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l116 lab=VSS}
T {output inverter} 1640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MOBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l118 lab=OUTB}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l119 lab=Q}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l120 lab=VDD}
T {OUTB inverter: loads Q as OUT's inverter loads QB} 2040 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=MOBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l121 lab=OUTB}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l123 lab=Q}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l124 lab=VSS}
T {OUTB inverter} 40 1290 0 0 0.2 0.2 {}

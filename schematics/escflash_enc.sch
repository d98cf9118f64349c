v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=Q1}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=Q0}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=F1}
C {devices/ipin.sym} -600 120 0 0 {name=p4 lab=F2}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=F3}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=CKR}
C {devices/opin.sym} -600 240 0 0 {name=p7 lab=D3}
C {devices/opin.sym} -600 280 0 0 {name=p8 lab=D2}
C {devices/opin.sym} -600 320 0 0 {name=p9 lab=D1}
C {devices/opin.sym} -600 360 0 0 {name=p10 lab=D0}
C {devices/iopin.sym} -600 400 0 0 {name=p11 lab=VDD}
C {devices/iopin.sym} -600 440 0 0 {name=p12 lab=VSS}
T {escflash_enc (82 devices; 102 before, kit cells counted): D3 D2 D1 D0 <= Q1, Q0, maj(F1, F2, F3), F1 xor F2 xor F3 at CKR's rise.} -600 -200 0 0 0.2 0.2 {}
T {Ones count as a mirror carry gate (MAJB = not maj) and a mirror sum gate (XORB = not xor, from F and MAJB); the D1 and D0 masters take them through clocked inverters.} -600 -230 0 0 0.2 0.2 {}
T {Four static master-slave flip-flops with weak keepers (L 0.5u); master open while CKR is low, slave while CKR is high. No reset: the first CKR rise sets them.} -600 -260 0 0 0.2 0.2 {}
T {Local clock chain CN, CP, CD: one small load on CKR; the latches switch two to three gates after the pin's edge, which gives F the setup of 0.3 ns at slow.} -600 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=CN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CKR}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {CN = not CKR: local clock chain, one small load on the CKR net} -80 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MCNP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=CKR}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=CN}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VDD}
T {its pull-up} 520 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MCPN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=CP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=CN}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSS}
T {CP = CKR two gates later} 1120 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MCPP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=CN}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l15 lab=CP}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VDD}
T {its pull-up} 1720 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MCDN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l17 lab=CD}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l18 lab=CP}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l20 lab=VSS}
T {CD = not CP: the latches switch two to three gates after the pin's edge (setup at the pins)} 2320 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MCDP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=CP}
C {devices/lab_pin.sym} 20 430 0 1 {name=l23 lab=CD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l24 lab=VDD}
T {its pull-up} -80 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MCN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l25 lab=MAJB}
C {devices/lab_pin.sym} 580 400 0 0 {name=l26 lab=F1}
C {devices/lab_pin.sym} 620 430 0 1 {name=l27 lab=CA_n}
C {devices/lab_pin.sym} 620 400 0 1 {name=l28 lab=VSS}
T {MAJB pull-down: F1 and F2} 520 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MCN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l29 lab=CA_n}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l30 lab=F2}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l32 lab=VSS}
T {(two in series)} 1120 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MCN3 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l33 lab=MAJB}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l34 lab=F3}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l35 lab=CB_n}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l36 lab=VSS}
T {or F3 and (F1 or F2)} 1720 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MCN4 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l37 lab=CB_n}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l38 lab=F1}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l40 lab=VSS}
T {part of the same gate as the device before it} 2320 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MCN5 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l41 lab=CB_n}
C {devices/lab_pin.sym} -20 800 0 0 {name=l42 lab=F2}
C {devices/lab_pin.sym} 20 830 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l44 lab=VSS}
T {part of the same gate as the device before it} -80 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=MCP1 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l45 lab=CA_p}
C {devices/lab_pin.sym} 580 800 0 0 {name=l46 lab=F1}
C {devices/lab_pin.sym} 620 830 0 1 {name=l47 lab=MAJB}
C {devices/lab_pin.sym} 620 800 0 1 {name=l48 lab=VDD}
T {MAJB pull-up, the mirror of the pull-down} 520 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MCP2 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l50 lab=F2}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l51 lab=CA_p}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l52 lab=VDD}
T {part of the same gate as the device before it} 1120 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MCP3 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l53 lab=CB_p}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l54 lab=F3}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l55 lab=MAJB}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l56 lab=VDD}
T {part of the same gate as the device before it} 1720 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MCP4 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l58 lab=F1}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l59 lab=CB_p}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l60 lab=VDD}
T {part of the same gate as the device before it} 2320 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MCP5 l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l62 lab=F2}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l63 lab=CB_p}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l64 lab=VDD}
T {part of the same gate as the device before it} -80 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l65 lab=XORB}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l66 lab=F1}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l67 lab=SA_n1}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l68 lab=VSS}
T {XORB pull-down: all three} 520 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l69 lab=SA_n1}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l70 lab=F2}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l71 lab=SA_n2}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l72 lab=VSS}
T {part of the same gate as the device before it} 1120 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MSN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l73 lab=SA_n2}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l74 lab=F3}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l76 lab=VSS}
T {part of the same gate as the device before it} 1720 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MSN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l77 lab=XORB}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l78 lab=MAJB}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l79 lab=SB_n}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l80 lab=VSS}
T {or one or more, with MAJB (fewer than two)} 2320 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MSN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l81 lab=SB_n}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l82 lab=F1}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l84 lab=VSS}
T {part of the same gate as the device before it} -80 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MSN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l85 lab=SB_n}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l86 lab=F2}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l88 lab=VSS}
T {part of the same gate as the device before it} 520 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MSN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l89 lab=SB_n}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l90 lab=F3}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l92 lab=VSS}
T {part of the same gate as the device before it} 1120 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1600 0 0 {name=MSP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l93 lab=SA_p1}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l94 lab=F1}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l95 lab=XORB}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l96 lab=VDD}
T {XORB pull-up, the mirror of the pull-down} 1720 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1600 0 0 {name=MSP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1570 0 1 {name=l97 lab=SA_p2}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l98 lab=F2}
C {devices/lab_pin.sym} 2420 1630 0 1 {name=l99 lab=SA_p1}
C {devices/lab_pin.sym} 2420 1600 0 1 {name=l100 lab=VDD}
T {part of the same gate as the device before it} 2320 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MSP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l102 lab=F3}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l103 lab=SA_p2}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l104 lab=VDD}
T {part of the same gate as the device before it} -80 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=MSP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l105 lab=SB_p}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l106 lab=MAJB}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l107 lab=XORB}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l108 lab=VDD}
T {part of the same gate as the device before it} 520 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=MSP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l110 lab=F1}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l111 lab=SB_p}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l112 lab=VDD}
T {part of the same gate as the device before it} 1120 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=MSP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l114 lab=F2}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l115 lab=SB_p}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l116 lab=VDD}
T {part of the same gate as the device before it} 1720 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2000 0 0 {name=MSP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1970 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=l118 lab=F3}
C {devices/lab_pin.sym} 2420 2030 0 1 {name=l119 lab=SB_p}
C {devices/lab_pin.sym} 2420 2000 0 1 {name=l120 lab=VDD}
T {part of the same gate as the device before it} 2320 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MW3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l121 lab=M3}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l122 lab=CD}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l123 lab=Q1}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l124 lab=VSS}
T {master gate: Q1 in while CKR is low} -80 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MW3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l125 lab=Q1}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l126 lab=CP}
C {devices/lab_pin.sym} 620 2430 0 1 {name=l127 lab=M3}
C {devices/lab_pin.sym} 620 2400 0 1 {name=l128 lab=VDD}
T {its PMOS half} 520 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MI3N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l129 lab=MB3}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l130 lab=M3}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l132 lab=VSS}
T {master inverter} 1120 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2400 0 0 {name=MI3P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l134 lab=M3}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l135 lab=MB3}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l136 lab=VDD}
T {its pull-up} 1720 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=MK3N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2370 0 1 {name=l137 lab=M3}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=l138 lab=MB3}
C {devices/lab_pin.sym} 2420 2430 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 2420 2400 0 1 {name=l140 lab=VSS}
T {master keeper (L 0.5u): the input overrides it} 2320 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MK3P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l142 lab=MB3}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l143 lab=M3}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l144 lab=VDD}
T {its pull-up} -80 2870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2800 0 0 {name=MT3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2770 0 1 {name=l145 lab=S3}
C {devices/lab_pin.sym} 580 2800 0 0 {name=l146 lab=CP}
C {devices/lab_pin.sym} 620 2830 0 1 {name=l147 lab=MB3}
C {devices/lab_pin.sym} 620 2800 0 1 {name=l148 lab=VSS}
T {slave gate: open while CKR is high} 520 2870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2800 0 0 {name=MT3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2770 0 1 {name=l149 lab=MB3}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l150 lab=CD}
C {devices/lab_pin.sym} 1220 2830 0 1 {name=l151 lab=S3}
C {devices/lab_pin.sym} 1220 2800 0 1 {name=l152 lab=VDD}
T {its PMOS half} 1120 2870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2800 0 0 {name=MO3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2770 0 1 {name=l153 lab=D3}
C {devices/lab_pin.sym} 1780 2800 0 0 {name=l154 lab=S3}
C {devices/lab_pin.sym} 1820 2830 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 1820 2800 0 1 {name=l156 lab=VSS}
T {D3 = not S3: the macro's pin (10 fF)} 1720 2870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2800 0 0 {name=MO3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2770 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 2380 2800 0 0 {name=l158 lab=S3}
C {devices/lab_pin.sym} 2420 2830 0 1 {name=l159 lab=D3}
C {devices/lab_pin.sym} 2420 2800 0 1 {name=l160 lab=VDD}
T {its pull-up} 2320 2870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=ML3N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l161 lab=S3}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l162 lab=D3}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l164 lab=VSS}
T {slave keeper (L 0.5u)} -80 3270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3200 0 0 {name=ML3P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3170 0 1 {name=l165 lab=VDD}
C {devices/lab_pin.sym} 580 3200 0 0 {name=l166 lab=D3}
C {devices/lab_pin.sym} 620 3230 0 1 {name=l167 lab=S3}
C {devices/lab_pin.sym} 620 3200 0 1 {name=l168 lab=VDD}
T {its pull-up} 520 3270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=MW2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3170 0 1 {name=l169 lab=M2}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=l170 lab=CD}
C {devices/lab_pin.sym} 1220 3230 0 1 {name=l171 lab=Q0}
C {devices/lab_pin.sym} 1220 3200 0 1 {name=l172 lab=VSS}
T {master gate: Q0 in while CKR is low} 1120 3270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3200 0 0 {name=MW2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 3170 0 1 {name=l173 lab=Q0}
C {devices/lab_pin.sym} 1780 3200 0 0 {name=l174 lab=CP}
C {devices/lab_pin.sym} 1820 3230 0 1 {name=l175 lab=M2}
C {devices/lab_pin.sym} 1820 3200 0 1 {name=l176 lab=VDD}
T {its PMOS half} 1720 3270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3200 0 0 {name=MI2N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3170 0 1 {name=l177 lab=MB2}
C {devices/lab_pin.sym} 2380 3200 0 0 {name=l178 lab=M2}
C {devices/lab_pin.sym} 2420 3230 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 2420 3200 0 1 {name=l180 lab=VSS}
T {master inverter} 2320 3270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MI2P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l182 lab=M2}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l183 lab=MB2}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l184 lab=VDD}
T {its pull-up} -80 3670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3600 0 0 {name=MK2N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3570 0 1 {name=l185 lab=M2}
C {devices/lab_pin.sym} 580 3600 0 0 {name=l186 lab=MB2}
C {devices/lab_pin.sym} 620 3630 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 620 3600 0 1 {name=l188 lab=VSS}
T {master keeper (L 0.5u): the input overrides it} 520 3670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3600 0 0 {name=MK2P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3570 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l190 lab=MB2}
C {devices/lab_pin.sym} 1220 3630 0 1 {name=l191 lab=M2}
C {devices/lab_pin.sym} 1220 3600 0 1 {name=l192 lab=VDD}
T {its pull-up} 1120 3670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3600 0 0 {name=MT2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 3570 0 1 {name=l193 lab=S2}
C {devices/lab_pin.sym} 1780 3600 0 0 {name=l194 lab=CP}
C {devices/lab_pin.sym} 1820 3630 0 1 {name=l195 lab=MB2}
C {devices/lab_pin.sym} 1820 3600 0 1 {name=l196 lab=VSS}
T {slave gate: open while CKR is high} 1720 3670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3600 0 0 {name=MT2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3570 0 1 {name=l197 lab=MB2}
C {devices/lab_pin.sym} 2380 3600 0 0 {name=l198 lab=CD}
C {devices/lab_pin.sym} 2420 3630 0 1 {name=l199 lab=S2}
C {devices/lab_pin.sym} 2420 3600 0 1 {name=l200 lab=VDD}
T {its PMOS half} 2320 3670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4000 0 0 {name=MO2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3970 0 1 {name=l201 lab=D2}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l202 lab=S2}
C {devices/lab_pin.sym} 20 4030 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 20 4000 0 1 {name=l204 lab=VSS}
T {D2 = not S2: the macro's pin (10 fF)} -80 4070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4000 0 0 {name=MO2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3970 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 580 4000 0 0 {name=l206 lab=S2}
C {devices/lab_pin.sym} 620 4030 0 1 {name=l207 lab=D2}
C {devices/lab_pin.sym} 620 4000 0 1 {name=l208 lab=VDD}
T {its pull-up} 520 4070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4000 0 0 {name=ML2N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3970 0 1 {name=l209 lab=S2}
C {devices/lab_pin.sym} 1180 4000 0 0 {name=l210 lab=D2}
C {devices/lab_pin.sym} 1220 4030 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 1220 4000 0 1 {name=l212 lab=VSS}
T {slave keeper (L 0.5u)} 1120 4070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4000 0 0 {name=ML2P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 3970 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 1780 4000 0 0 {name=l214 lab=D2}
C {devices/lab_pin.sym} 1820 4030 0 1 {name=l215 lab=S2}
C {devices/lab_pin.sym} 1820 4000 0 1 {name=l216 lab=VDD}
T {its pull-up} 1720 4070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 4000 0 0 {name=MW1P1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3970 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 2380 4000 0 0 {name=l218 lab=MAJB}
C {devices/lab_pin.sym} 2420 4030 0 1 {name=l219 lab=W1_p}
C {devices/lab_pin.sym} 2420 4000 0 1 {name=l220 lab=VDD}
T {master input: clocked inverter, M1 = not MAJB} 2320 4070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4400 0 0 {name=MW1P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4370 0 1 {name=l221 lab=W1_p}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l222 lab=CP}
C {devices/lab_pin.sym} 20 4430 0 1 {name=l223 lab=M1}
C {devices/lab_pin.sym} 20 4400 0 1 {name=l224 lab=VDD}
T {its clock device (open while CKR is low)} -80 4470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4400 0 0 {name=MW1N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 4370 0 1 {name=l225 lab=M1}
C {devices/lab_pin.sym} 580 4400 0 0 {name=l226 lab=CD}
C {devices/lab_pin.sym} 620 4430 0 1 {name=l227 lab=W1_n}
C {devices/lab_pin.sym} 620 4400 0 1 {name=l228 lab=VSS}
T {its clock device} 520 4470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4400 0 0 {name=MW1N1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 4370 0 1 {name=l229 lab=W1_n}
C {devices/lab_pin.sym} 1180 4400 0 0 {name=l230 lab=MAJB}
C {devices/lab_pin.sym} 1220 4430 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 1220 4400 0 1 {name=l232 lab=VSS}
T {its data device} 1120 4470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4400 0 0 {name=MI1N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 4370 0 1 {name=l233 lab=MB1}
C {devices/lab_pin.sym} 1780 4400 0 0 {name=l234 lab=M1}
C {devices/lab_pin.sym} 1820 4430 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 1820 4400 0 1 {name=l236 lab=VSS}
T {master inverter} 1720 4470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 4400 0 0 {name=MI1P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 4370 0 1 {name=l237 lab=VDD}
C {devices/lab_pin.sym} 2380 4400 0 0 {name=l238 lab=M1}
C {devices/lab_pin.sym} 2420 4430 0 1 {name=l239 lab=MB1}
C {devices/lab_pin.sym} 2420 4400 0 1 {name=l240 lab=VDD}
T {its pull-up} 2320 4470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4800 0 0 {name=MK1N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4770 0 1 {name=l241 lab=M1}
C {devices/lab_pin.sym} -20 4800 0 0 {name=l242 lab=MB1}
C {devices/lab_pin.sym} 20 4830 0 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 20 4800 0 1 {name=l244 lab=VSS}
T {master keeper (L 0.5u): the input overrides it} -80 4870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4800 0 0 {name=MK1P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 4770 0 1 {name=l245 lab=VDD}
C {devices/lab_pin.sym} 580 4800 0 0 {name=l246 lab=MB1}
C {devices/lab_pin.sym} 620 4830 0 1 {name=l247 lab=M1}
C {devices/lab_pin.sym} 620 4800 0 1 {name=l248 lab=VDD}
T {its pull-up} 520 4870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4800 0 0 {name=MT1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 4770 0 1 {name=l249 lab=S1}
C {devices/lab_pin.sym} 1180 4800 0 0 {name=l250 lab=CP}
C {devices/lab_pin.sym} 1220 4830 0 1 {name=l251 lab=MB1}
C {devices/lab_pin.sym} 1220 4800 0 1 {name=l252 lab=VSS}
T {slave gate: open while CKR is high} 1120 4870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4800 0 0 {name=MT1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 4770 0 1 {name=l253 lab=MB1}
C {devices/lab_pin.sym} 1780 4800 0 0 {name=l254 lab=CD}
C {devices/lab_pin.sym} 1820 4830 0 1 {name=l255 lab=S1}
C {devices/lab_pin.sym} 1820 4800 0 1 {name=l256 lab=VDD}
T {its PMOS half} 1720 4870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 4800 0 0 {name=MO1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 4770 0 1 {name=l257 lab=D1}
C {devices/lab_pin.sym} 2380 4800 0 0 {name=l258 lab=S1}
C {devices/lab_pin.sym} 2420 4830 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 2420 4800 0 1 {name=l260 lab=VSS}
T {D1 = not S1: the macro's pin (10 fF)} 2320 4870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5200 0 0 {name=MO1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5170 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} -20 5200 0 0 {name=l262 lab=S1}
C {devices/lab_pin.sym} 20 5230 0 1 {name=l263 lab=D1}
C {devices/lab_pin.sym} 20 5200 0 1 {name=l264 lab=VDD}
T {its pull-up} -80 5270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5200 0 0 {name=ML1N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 5170 0 1 {name=l265 lab=S1}
C {devices/lab_pin.sym} 580 5200 0 0 {name=l266 lab=D1}
C {devices/lab_pin.sym} 620 5230 0 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 620 5200 0 1 {name=l268 lab=VSS}
T {slave keeper (L 0.5u)} 520 5270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 5200 0 0 {name=ML1P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 5170 0 1 {name=l269 lab=VDD}
C {devices/lab_pin.sym} 1180 5200 0 0 {name=l270 lab=D1}
C {devices/lab_pin.sym} 1220 5230 0 1 {name=l271 lab=S1}
C {devices/lab_pin.sym} 1220 5200 0 1 {name=l272 lab=VDD}
T {its pull-up} 1120 5270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 5200 0 0 {name=MW0P1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 5170 0 1 {name=l273 lab=VDD}
C {devices/lab_pin.sym} 1780 5200 0 0 {name=l274 lab=XORB}
C {devices/lab_pin.sym} 1820 5230 0 1 {name=l275 lab=W0_p}
C {devices/lab_pin.sym} 1820 5200 0 1 {name=l276 lab=VDD}
T {master input: clocked inverter, M0 = not XORB} 1720 5270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 5200 0 0 {name=MW0P2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 5170 0 1 {name=l277 lab=W0_p}
C {devices/lab_pin.sym} 2380 5200 0 0 {name=l278 lab=CP}
C {devices/lab_pin.sym} 2420 5230 0 1 {name=l279 lab=M0}
C {devices/lab_pin.sym} 2420 5200 0 1 {name=l280 lab=VDD}
T {its clock device (open while CKR is low)} 2320 5270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5600 0 0 {name=MW0N2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5570 0 1 {name=l281 lab=M0}
C {devices/lab_pin.sym} -20 5600 0 0 {name=l282 lab=CD}
C {devices/lab_pin.sym} 20 5630 0 1 {name=l283 lab=W0_n}
C {devices/lab_pin.sym} 20 5600 0 1 {name=l284 lab=VSS}
T {its clock device} -80 5670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5600 0 0 {name=MW0N1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 5570 0 1 {name=l285 lab=W0_n}
C {devices/lab_pin.sym} 580 5600 0 0 {name=l286 lab=XORB}
C {devices/lab_pin.sym} 620 5630 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 620 5600 0 1 {name=l288 lab=VSS}
T {its data device} 520 5670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5600 0 0 {name=MI0N l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 5570 0 1 {name=l289 lab=MB0}
C {devices/lab_pin.sym} 1180 5600 0 0 {name=l290 lab=M0}
C {devices/lab_pin.sym} 1220 5630 0 1 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 1220 5600 0 1 {name=l292 lab=VSS}
T {master inverter} 1120 5670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 5600 0 0 {name=MI0P l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 5570 0 1 {name=l293 lab=VDD}
C {devices/lab_pin.sym} 1780 5600 0 0 {name=l294 lab=M0}
C {devices/lab_pin.sym} 1820 5630 0 1 {name=l295 lab=MB0}
C {devices/lab_pin.sym} 1820 5600 0 1 {name=l296 lab=VDD}
T {its pull-up} 1720 5670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 5600 0 0 {name=MK0N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 5570 0 1 {name=l297 lab=M0}
C {devices/lab_pin.sym} 2380 5600 0 0 {name=l298 lab=MB0}
C {devices/lab_pin.sym} 2420 5630 0 1 {name=l299 lab=VSS}
C {devices/lab_pin.sym} 2420 5600 0 1 {name=l300 lab=VSS}
T {master keeper (L 0.5u): the input overrides it} 2320 5670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6000 0 0 {name=MK0P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5970 0 1 {name=l301 lab=VDD}
C {devices/lab_pin.sym} -20 6000 0 0 {name=l302 lab=MB0}
C {devices/lab_pin.sym} 20 6030 0 1 {name=l303 lab=M0}
C {devices/lab_pin.sym} 20 6000 0 1 {name=l304 lab=VDD}
T {its pull-up} -80 6070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 6000 0 0 {name=MT0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 5970 0 1 {name=l305 lab=S0}
C {devices/lab_pin.sym} 580 6000 0 0 {name=l306 lab=CP}
C {devices/lab_pin.sym} 620 6030 0 1 {name=l307 lab=MB0}
C {devices/lab_pin.sym} 620 6000 0 1 {name=l308 lab=VSS}
T {slave gate: open while CKR is high} 520 6070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 6000 0 0 {name=MT0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 5970 0 1 {name=l309 lab=MB0}
C {devices/lab_pin.sym} 1180 6000 0 0 {name=l310 lab=CD}
C {devices/lab_pin.sym} 1220 6030 0 1 {name=l311 lab=S0}
C {devices/lab_pin.sym} 1220 6000 0 1 {name=l312 lab=VDD}
T {its PMOS half} 1120 6070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 6000 0 0 {name=MO0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 5970 0 1 {name=l313 lab=D0}
C {devices/lab_pin.sym} 1780 6000 0 0 {name=l314 lab=S0}
C {devices/lab_pin.sym} 1820 6030 0 1 {name=l315 lab=VSS}
C {devices/lab_pin.sym} 1820 6000 0 1 {name=l316 lab=VSS}
T {D0 = not S0: the macro's pin (10 fF)} 1720 6070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 6000 0 0 {name=MO0P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 5970 0 1 {name=l317 lab=VDD}
C {devices/lab_pin.sym} 2380 6000 0 0 {name=l318 lab=S0}
C {devices/lab_pin.sym} 2420 6030 0 1 {name=l319 lab=D0}
C {devices/lab_pin.sym} 2420 6000 0 1 {name=l320 lab=VDD}
T {its pull-up} 2320 6070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6400 0 0 {name=ML0N l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 6370 0 1 {name=l321 lab=S0}
C {devices/lab_pin.sym} -20 6400 0 0 {name=l322 lab=D0}
C {devices/lab_pin.sym} 20 6430 0 1 {name=l323 lab=VSS}
C {devices/lab_pin.sym} 20 6400 0 1 {name=l324 lab=VSS}
T {slave keeper (L 0.5u)} -80 6470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 6400 0 0 {name=ML0P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 6370 0 1 {name=l325 lab=VDD}
C {devices/lab_pin.sym} 580 6400 0 0 {name=l326 lab=D0}
C {devices/lab_pin.sym} 620 6430 0 1 {name=l327 lab=S0}
C {devices/lab_pin.sym} 620 6400 0 1 {name=l328 lab=VDD}
T {its pull-up} 520 6470 0 0 0.15 0.15 {}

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
T {escflash_enc: the fine ones count F1 + F2 + F3 (D1 = majority, D0 = XOR of the three) and the output register.} -600 -200 0 0 0.2 0.2 {}
T {Four static master-slave flip-flops (transmission-gate latches with clocked feedback) take D3 D2 D1 D0 <= Q1 Q0 maj(F) xor3(F) at CKR's rise;} -600 -230 0 0 0.2 0.2 {}
T {16 devices a flip-flop, against 34 in the kit's dfrbp_1 with its unused reset: the converter's transient run time grows with its device count (DR11).} -600 -260 0 0 0.2 0.2 {}
T {Master transparent while CKR is low (CP low, CN high), slave while CKR is high. No reset: the first CKR rise sets them.} -600 -290 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 0 0 0 0 {name=XX1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -60 -20 0 0 {name=l1 lab=F1}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 lab=F2}
C {devices/lab_pin.sym} 60 0 0 1 {name=l3 lab=X12}
T {xor2_1: F1 xor F2} -80 70 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_xor2_1.sym} 600 0 0 0 {name=XX2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 540 -20 0 0 {name=l4 lab=X12}
C {devices/lab_pin.sym} 540 20 0 0 {name=l5 lab=F3}
C {devices/lab_pin.sym} 660 0 0 1 {name=l6 lab=XOR3}
T {xor2_1: the count's low bit} 520 70 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1200 0 0 0 {name=XM1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1140 -20 0 0 {name=l7 lab=F1}
C {devices/lab_pin.sym} 1140 20 0 0 {name=l8 lab=F2}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l9 lab=M12N}
T {nand2_1: not (F1 and F2)} 1120 70 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1800 0 0 0 {name=XM2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1720 -40 0 0 {name=l10 lab=F1}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l11 lab=F2}
C {devices/lab_pin.sym} 1720 40 0 0 {name=l12 lab=F3}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l13 lab=M3N}
T {o21ai_1: not (F3 and (F1 or F2))} 1720 70 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2400 0 0 0 {name=XM3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2340 -20 0 0 {name=l14 lab=M12N}
C {devices/lab_pin.sym} 2340 20 0 0 {name=l15 lab=M3N}
C {devices/lab_pin.sym} 2460 0 0 1 {name=l16 lab=MAJ}
T {nand2_1: majority, the count's high bit (faster than three nand2 into a nand3, measured at slow)} 2320 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MCKN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l17 lab=CN}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 lab=CKR}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 lab=VSS}
T {local clock: CN = not CKR, drives 8 gates of 0.3-0.6u (about 8 fF)} -80 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MCKP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 1 {name=l21 lab=CN}
C {devices/lab_pin.sym} 580 400 0 0 {name=l22 lab=CKR}
C {devices/lab_pin.sym} 620 370 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 620 400 0 1 {name=l24 lab=VDD}
T {CN's pull-up, twice the NMOS for equal edges} 520 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MCPN l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l25 lab=CP}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l26 lab=CN}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l28 lab=VSS}
T {CP = CKR buffered, the slave's open phase} 1120 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MCPP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l29 lab=CP}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l30 lab=CN}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l32 lab=VDD}
T {CP's pull-up} 1720 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MTM3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l33 lab=M3}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l34 lab=CN}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l35 lab=Q1}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l36 lab=VSS}
T {master gate Q1 -> M3, on while CKR is low} 2320 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MTM3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l37 lab=M3}
C {devices/lab_pin.sym} -20 800 0 0 {name=l38 lab=CP}
C {devices/lab_pin.sym} 20 770 0 1 {name=l39 lab=Q1}
C {devices/lab_pin.sym} 20 800 0 1 {name=l40 lab=VDD}
T {its PMOS half: passes the high level} -80 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MIM3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l41 lab=MB3}
C {devices/lab_pin.sym} 580 800 0 0 {name=l42 lab=M3}
C {devices/lab_pin.sym} 620 830 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 620 800 0 1 {name=l44 lab=VSS}
T {MB3 = not M3; drives the slave gate and the feedback} 520 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MIM3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l45 lab=MB3}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l46 lab=M3}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l48 lab=VDD}
T {pull-up, twice the NMOS} 1120 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MFM3P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l49 lab=FA3}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l50 lab=MB3}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l52 lab=VDD}
T {clocked feedback MB3 -> M3, on while CKR is high: weak (0.3u), so the master gate overrides it} 1720 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MFM3P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l53 lab=M3}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l54 lab=CN}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l55 lab=FA3}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l56 lab=VDD}
T {feedback's clock device (CN low while CKR is high)} 2320 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MFM3N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l57 lab=M3}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l58 lab=CP}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l59 lab=FB3}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l60 lab=VSS}
T {feedback's clock device (CP high while CKR is high)} -80 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MFM3N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l61 lab=FB3}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l62 lab=MB3}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l64 lab=VSS}
T {feedback's data device} 520 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MTS3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l65 lab=S3}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l66 lab=CP}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l67 lab=MB3}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l68 lab=VSS}
T {slave gate MB3 -> S3, on while CKR is high} 1120 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MTS3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l69 lab=S3}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l70 lab=CN}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l71 lab=MB3}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l72 lab=VDD}
T {its PMOS half} 1720 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MIS3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l73 lab=D3}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l74 lab=S3}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l76 lab=VSS}
T {output D3 = not S3 = the sampled input; drives the macro's pin (about 10 fF)} 2320 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MIS3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l77 lab=D3}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l78 lab=S3}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l80 lab=VDD}
T {output pull-up, twice the NMOS} -80 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MFS3P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l81 lab=FC3}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l82 lab=D3}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l84 lab=VDD}
T {clocked feedback D3 -> S3, on while CKR is low: weak, the slave gate overrides it} 520 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MFS3P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l85 lab=S3}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l86 lab=CP}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l87 lab=FC3}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l88 lab=VDD}
T {feedback's clock device (CP low while CKR is low)} 1120 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1600 0 0 {name=MFS3N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l89 lab=S3}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l90 lab=CN}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l91 lab=FD3}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l92 lab=VSS}
T {feedback's clock device (CN high while CKR is low)} 1720 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1600 0 0 {name=MFS3N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1570 0 1 {name=l93 lab=FD3}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l94 lab=D3}
C {devices/lab_pin.sym} 2420 1630 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 2420 1600 0 1 {name=l96 lab=VSS}
T {feedback's data device} 2320 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MTM2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l97 lab=M2}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l98 lab=CN}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l99 lab=Q0}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l100 lab=VSS}
T {master gate Q0 -> M2, on while CKR is low} -80 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2000 0 0 {name=MTM2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2030 0 1 {name=l101 lab=M2}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l102 lab=CP}
C {devices/lab_pin.sym} 620 1970 0 1 {name=l103 lab=Q0}
C {devices/lab_pin.sym} 620 2000 0 1 {name=l104 lab=VDD}
T {its PMOS half: passes the high level} 520 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MIM2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l105 lab=MB2}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l106 lab=M2}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l108 lab=VSS}
T {MB2 = not M2; drives the slave gate and the feedback} 1120 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2000 0 0 {name=MIM2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l109 lab=MB2}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l110 lab=M2}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l112 lab=VDD}
T {pull-up, twice the NMOS} 1720 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2000 0 0 {name=MFM2P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2030 0 1 {name=l113 lab=FA2}
C {devices/lab_pin.sym} 2380 2000 0 0 {name=l114 lab=MB2}
C {devices/lab_pin.sym} 2420 1970 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 2420 2000 0 1 {name=l116 lab=VDD}
T {clocked feedback MB2 -> M2, on while CKR is high: weak (0.3u), so the master gate overrides it} 2320 2070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MFM2P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l117 lab=M2}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l118 lab=CN}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l119 lab=FA2}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l120 lab=VDD}
T {feedback's clock device (CN low while CKR is high)} -80 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=MFM2N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2370 0 1 {name=l121 lab=M2}
C {devices/lab_pin.sym} 580 2400 0 0 {name=l122 lab=CP}
C {devices/lab_pin.sym} 620 2430 0 1 {name=l123 lab=FB2}
C {devices/lab_pin.sym} 620 2400 0 1 {name=l124 lab=VSS}
T {feedback's clock device (CP high while CKR is high)} 520 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MFM2N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l125 lab=FB2}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l126 lab=MB2}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l128 lab=VSS}
T {feedback's data device} 1120 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=MTS2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l129 lab=S2}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l130 lab=CP}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l131 lab=MB2}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l132 lab=VSS}
T {slave gate MB2 -> S2, on while CKR is high} 1720 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2400 0 0 {name=MTS2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2430 0 1 {name=l133 lab=S2}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=l134 lab=CN}
C {devices/lab_pin.sym} 2420 2370 0 1 {name=l135 lab=MB2}
C {devices/lab_pin.sym} 2420 2400 0 1 {name=l136 lab=VDD}
T {its PMOS half} 2320 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MIS2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l137 lab=D2}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l138 lab=S2}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l140 lab=VSS}
T {output D2 = not S2 = the sampled input; drives the macro's pin (about 10 fF)} -80 2870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2800 0 0 {name=MIS2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2830 0 1 {name=l141 lab=D2}
C {devices/lab_pin.sym} 580 2800 0 0 {name=l142 lab=S2}
C {devices/lab_pin.sym} 620 2770 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 620 2800 0 1 {name=l144 lab=VDD}
T {output pull-up, twice the NMOS} 520 2870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2800 0 0 {name=MFS2P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2830 0 1 {name=l145 lab=FC2}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l146 lab=D2}
C {devices/lab_pin.sym} 1220 2770 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 1220 2800 0 1 {name=l148 lab=VDD}
T {clocked feedback D2 -> S2, on while CKR is low: weak, the slave gate overrides it} 1120 2870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2800 0 0 {name=MFS2P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2830 0 1 {name=l149 lab=S2}
C {devices/lab_pin.sym} 1780 2800 0 0 {name=l150 lab=CP}
C {devices/lab_pin.sym} 1820 2770 0 1 {name=l151 lab=FC2}
C {devices/lab_pin.sym} 1820 2800 0 1 {name=l152 lab=VDD}
T {feedback's clock device (CP low while CKR is low)} 1720 2870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2800 0 0 {name=MFS2N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2770 0 1 {name=l153 lab=S2}
C {devices/lab_pin.sym} 2380 2800 0 0 {name=l154 lab=CN}
C {devices/lab_pin.sym} 2420 2830 0 1 {name=l155 lab=FD2}
C {devices/lab_pin.sym} 2420 2800 0 1 {name=l156 lab=VSS}
T {feedback's clock device (CN high while CKR is low)} 2320 2870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=MFS2N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 1 {name=l157 lab=FD2}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l158 lab=D2}
C {devices/lab_pin.sym} 20 3230 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 20 3200 0 1 {name=l160 lab=VSS}
T {feedback's data device} -80 3270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3200 0 0 {name=MTM1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3170 0 1 {name=l161 lab=M1}
C {devices/lab_pin.sym} 580 3200 0 0 {name=l162 lab=CN}
C {devices/lab_pin.sym} 620 3230 0 1 {name=l163 lab=MAJ}
C {devices/lab_pin.sym} 620 3200 0 1 {name=l164 lab=VSS}
T {master gate MAJ -> M1, on while CKR is low} 520 3270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3200 0 0 {name=MTM1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3230 0 1 {name=l165 lab=M1}
C {devices/lab_pin.sym} 1180 3200 0 0 {name=l166 lab=CP}
C {devices/lab_pin.sym} 1220 3170 0 1 {name=l167 lab=MAJ}
C {devices/lab_pin.sym} 1220 3200 0 1 {name=l168 lab=VDD}
T {its PMOS half: passes the high level} 1120 3270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3200 0 0 {name=MIM1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 3170 0 1 {name=l169 lab=MB1}
C {devices/lab_pin.sym} 1780 3200 0 0 {name=l170 lab=M1}
C {devices/lab_pin.sym} 1820 3230 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 1820 3200 0 1 {name=l172 lab=VSS}
T {MB1 = not M1; drives the slave gate and the feedback} 1720 3270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3200 0 0 {name=MIM1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3230 0 1 {name=l173 lab=MB1}
C {devices/lab_pin.sym} 2380 3200 0 0 {name=l174 lab=M1}
C {devices/lab_pin.sym} 2420 3170 0 1 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 2420 3200 0 1 {name=l176 lab=VDD}
T {pull-up, twice the NMOS} 2320 3270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MFM1P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3630 0 1 {name=l177 lab=FA1}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l178 lab=MB1}
C {devices/lab_pin.sym} 20 3570 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 20 3600 0 1 {name=l180 lab=VDD}
T {clocked feedback MB1 -> M1, on while CKR is high: weak (0.3u), so the master gate overrides it} -80 3670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3600 0 0 {name=MFM1P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3630 0 1 {name=l181 lab=M1}
C {devices/lab_pin.sym} 580 3600 0 0 {name=l182 lab=CN}
C {devices/lab_pin.sym} 620 3570 0 1 {name=l183 lab=FA1}
C {devices/lab_pin.sym} 620 3600 0 1 {name=l184 lab=VDD}
T {feedback's clock device (CN low while CKR is high)} 520 3670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=MFM1N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 3570 0 1 {name=l185 lab=M1}
C {devices/lab_pin.sym} 1180 3600 0 0 {name=l186 lab=CP}
C {devices/lab_pin.sym} 1220 3630 0 1 {name=l187 lab=FB1}
C {devices/lab_pin.sym} 1220 3600 0 1 {name=l188 lab=VSS}
T {feedback's clock device (CP high while CKR is high)} 1120 3670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3600 0 0 {name=MFM1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 3570 0 1 {name=l189 lab=FB1}
C {devices/lab_pin.sym} 1780 3600 0 0 {name=l190 lab=MB1}
C {devices/lab_pin.sym} 1820 3630 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 1820 3600 0 1 {name=l192 lab=VSS}
T {feedback's data device} 1720 3670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3600 0 0 {name=MTS1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 3570 0 1 {name=l193 lab=S1}
C {devices/lab_pin.sym} 2380 3600 0 0 {name=l194 lab=CP}
C {devices/lab_pin.sym} 2420 3630 0 1 {name=l195 lab=MB1}
C {devices/lab_pin.sym} 2420 3600 0 1 {name=l196 lab=VSS}
T {slave gate MB1 -> S1, on while CKR is high} 2320 3670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=MTS1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4030 0 1 {name=l197 lab=S1}
C {devices/lab_pin.sym} -20 4000 0 0 {name=l198 lab=CN}
C {devices/lab_pin.sym} 20 3970 0 1 {name=l199 lab=MB1}
C {devices/lab_pin.sym} 20 4000 0 1 {name=l200 lab=VDD}
T {its PMOS half} -80 4070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4000 0 0 {name=MIS1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 3970 0 1 {name=l201 lab=D1}
C {devices/lab_pin.sym} 580 4000 0 0 {name=l202 lab=S1}
C {devices/lab_pin.sym} 620 4030 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 620 4000 0 1 {name=l204 lab=VSS}
T {output D1 = not S1 = the sampled input; drives the macro's pin (about 10 fF)} 520 4070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4000 0 0 {name=MIS1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 4030 0 1 {name=l205 lab=D1}
C {devices/lab_pin.sym} 1180 4000 0 0 {name=l206 lab=S1}
C {devices/lab_pin.sym} 1220 3970 0 1 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 1220 4000 0 1 {name=l208 lab=VDD}
T {output pull-up, twice the NMOS} 1120 4070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4000 0 0 {name=MFS1P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 4030 0 1 {name=l209 lab=FC1}
C {devices/lab_pin.sym} 1780 4000 0 0 {name=l210 lab=D1}
C {devices/lab_pin.sym} 1820 3970 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 1820 4000 0 1 {name=l212 lab=VDD}
T {clocked feedback D1 -> S1, on while CKR is low: weak, the slave gate overrides it} 1720 4070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 4000 0 0 {name=MFS1P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 4030 0 1 {name=l213 lab=S1}
C {devices/lab_pin.sym} 2380 4000 0 0 {name=l214 lab=CP}
C {devices/lab_pin.sym} 2420 3970 0 1 {name=l215 lab=FC1}
C {devices/lab_pin.sym} 2420 4000 0 1 {name=l216 lab=VDD}
T {feedback's clock device (CP low while CKR is low)} 2320 4070 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4400 0 0 {name=MFS1N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4370 0 1 {name=l217 lab=S1}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l218 lab=CN}
C {devices/lab_pin.sym} 20 4430 0 1 {name=l219 lab=FD1}
C {devices/lab_pin.sym} 20 4400 0 1 {name=l220 lab=VSS}
T {feedback's clock device (CN high while CKR is low)} -80 4470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 4400 0 0 {name=MFS1N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 4370 0 1 {name=l221 lab=FD1}
C {devices/lab_pin.sym} 580 4400 0 0 {name=l222 lab=D1}
C {devices/lab_pin.sym} 620 4430 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 620 4400 0 1 {name=l224 lab=VSS}
T {feedback's data device} 520 4470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4400 0 0 {name=MTM0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 4370 0 1 {name=l225 lab=M0}
C {devices/lab_pin.sym} 1180 4400 0 0 {name=l226 lab=CN}
C {devices/lab_pin.sym} 1220 4430 0 1 {name=l227 lab=XOR3}
C {devices/lab_pin.sym} 1220 4400 0 1 {name=l228 lab=VSS}
T {master gate XOR3 -> M0, on while CKR is low} 1120 4470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4400 0 0 {name=MTM0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 4430 0 1 {name=l229 lab=M0}
C {devices/lab_pin.sym} 1780 4400 0 0 {name=l230 lab=CP}
C {devices/lab_pin.sym} 1820 4370 0 1 {name=l231 lab=XOR3}
C {devices/lab_pin.sym} 1820 4400 0 1 {name=l232 lab=VDD}
T {its PMOS half: passes the high level} 1720 4470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 4400 0 0 {name=MIM0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 4370 0 1 {name=l233 lab=MB0}
C {devices/lab_pin.sym} 2380 4400 0 0 {name=l234 lab=M0}
C {devices/lab_pin.sym} 2420 4430 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 2420 4400 0 1 {name=l236 lab=VSS}
T {MB0 = not M0; drives the slave gate and the feedback} 2320 4470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4800 0 0 {name=MIM0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 4830 0 1 {name=l237 lab=MB0}
C {devices/lab_pin.sym} -20 4800 0 0 {name=l238 lab=M0}
C {devices/lab_pin.sym} 20 4770 0 1 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 20 4800 0 1 {name=l240 lab=VDD}
T {pull-up, twice the NMOS} -80 4870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 4800 0 0 {name=MFM0P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 4830 0 1 {name=l241 lab=FA0}
C {devices/lab_pin.sym} 580 4800 0 0 {name=l242 lab=MB0}
C {devices/lab_pin.sym} 620 4770 0 1 {name=l243 lab=VDD}
C {devices/lab_pin.sym} 620 4800 0 1 {name=l244 lab=VDD}
T {clocked feedback MB0 -> M0, on while CKR is high: weak (0.3u), so the master gate overrides it} 520 4870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4800 0 0 {name=MFM0P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 4830 0 1 {name=l245 lab=M0}
C {devices/lab_pin.sym} 1180 4800 0 0 {name=l246 lab=CN}
C {devices/lab_pin.sym} 1220 4770 0 1 {name=l247 lab=FA0}
C {devices/lab_pin.sym} 1220 4800 0 1 {name=l248 lab=VDD}
T {feedback's clock device (CN low while CKR is high)} 1120 4870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4800 0 0 {name=MFM0N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 4770 0 1 {name=l249 lab=M0}
C {devices/lab_pin.sym} 1780 4800 0 0 {name=l250 lab=CP}
C {devices/lab_pin.sym} 1820 4830 0 1 {name=l251 lab=FB0}
C {devices/lab_pin.sym} 1820 4800 0 1 {name=l252 lab=VSS}
T {feedback's clock device (CP high while CKR is high)} 1720 4870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 4800 0 0 {name=MFM0N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 4770 0 1 {name=l253 lab=FB0}
C {devices/lab_pin.sym} 2380 4800 0 0 {name=l254 lab=MB0}
C {devices/lab_pin.sym} 2420 4830 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 2420 4800 0 1 {name=l256 lab=VSS}
T {feedback's data device} 2320 4870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5200 0 0 {name=MTS0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5170 0 1 {name=l257 lab=S0}
C {devices/lab_pin.sym} -20 5200 0 0 {name=l258 lab=CP}
C {devices/lab_pin.sym} 20 5230 0 1 {name=l259 lab=MB0}
C {devices/lab_pin.sym} 20 5200 0 1 {name=l260 lab=VSS}
T {slave gate MB0 -> S0, on while CKR is high} -80 5270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 5200 0 0 {name=MTS0P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 5230 0 1 {name=l261 lab=S0}
C {devices/lab_pin.sym} 580 5200 0 0 {name=l262 lab=CN}
C {devices/lab_pin.sym} 620 5170 0 1 {name=l263 lab=MB0}
C {devices/lab_pin.sym} 620 5200 0 1 {name=l264 lab=VDD}
T {its PMOS half} 520 5270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5200 0 0 {name=MIS0N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 5170 0 1 {name=l265 lab=D0}
C {devices/lab_pin.sym} 1180 5200 0 0 {name=l266 lab=S0}
C {devices/lab_pin.sym} 1220 5230 0 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 1220 5200 0 1 {name=l268 lab=VSS}
T {output D0 = not S0 = the sampled input; drives the macro's pin (about 10 fF)} 1120 5270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 5200 0 0 {name=MIS0P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 5230 0 1 {name=l269 lab=D0}
C {devices/lab_pin.sym} 1780 5200 0 0 {name=l270 lab=S0}
C {devices/lab_pin.sym} 1820 5170 0 1 {name=l271 lab=VDD}
C {devices/lab_pin.sym} 1820 5200 0 1 {name=l272 lab=VDD}
T {output pull-up, twice the NMOS} 1720 5270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 5200 0 0 {name=MFS0P1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 5230 0 1 {name=l273 lab=FC0}
C {devices/lab_pin.sym} 2380 5200 0 0 {name=l274 lab=D0}
C {devices/lab_pin.sym} 2420 5170 0 1 {name=l275 lab=VDD}
C {devices/lab_pin.sym} 2420 5200 0 1 {name=l276 lab=VDD}
T {clocked feedback D0 -> S0, on while CKR is low: weak, the slave gate overrides it} 2320 5270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5600 0 0 {name=MFS0P2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 5630 0 1 {name=l277 lab=S0}
C {devices/lab_pin.sym} -20 5600 0 0 {name=l278 lab=CP}
C {devices/lab_pin.sym} 20 5570 0 1 {name=l279 lab=FC0}
C {devices/lab_pin.sym} 20 5600 0 1 {name=l280 lab=VDD}
T {feedback's clock device (CP low while CKR is low)} -80 5670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 5600 0 0 {name=MFS0N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 5570 0 1 {name=l281 lab=S0}
C {devices/lab_pin.sym} 580 5600 0 0 {name=l282 lab=CN}
C {devices/lab_pin.sym} 620 5630 0 1 {name=l283 lab=FD0}
C {devices/lab_pin.sym} 620 5600 0 1 {name=l284 lab=VSS}
T {feedback's clock device (CN high while CKR is low)} 520 5670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5600 0 0 {name=MFS0N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 5570 0 1 {name=l285 lab=FD0}
C {devices/lab_pin.sym} 1180 5600 0 0 {name=l286 lab=D0}
C {devices/lab_pin.sym} 1220 5630 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 1220 5600 0 1 {name=l288 lab=VSS}
T {feedback's data device} 1120 5670 0 0 0.15 0.15 {}

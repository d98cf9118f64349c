v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=A1}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=A2}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=A3}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=S0}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=S1}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=S2}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=S3}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=S0B}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=S1B}
C {devices/ipin.sym} -400 400 0 0 {name=p11 lab=S2B}
C {devices/ipin.sym} -400 440 0 0 {name=p12 lab=S3B}
C {devices/ipin.sym} -400 480 0 0 {name=p13 lab=P}
C {devices/ipin.sym} -400 520 0 0 {name=p14 lab=TRK}
C {devices/ipin.sym} -400 560 0 0 {name=p15 lab=TRKB}
C {devices/opin.sym} -400 600 0 0 {name=p16 lab=Y}
C {devices/iopin.sym} -400 640 0 0 {name=p17 lab=VDD}
C {devices/iopin.sym} -400 680 0 0 {name=p18 lab=VSS}
T {escflash_mux4: four CMOS transmission gates A_j -> Y (on while S_j high, S_jB low) and a fifth P -> Y on while TRK is high,} -400 -200 0 0 0.2 0.2 {}
T {which precharges Y from the macro's VIN during track. Y is every gate's drain (ng even where ng > 1: the fewer, inner stripes) to keep C_Y small.} -400 -230 0 0 0.2 0.2 {}
T {Each gate's NMOS draws its channel charge from Y and the tap when it opens; the three muxes open together on neighbouring taps,} -400 -260 0 0 0.2 0.2 {}
T {so that charge would come through the ladder (about 1 kohm) and settle slowly. A dummy NMOS on the tap side, driven by S_jB, gives} -400 -290 0 0 0.2 0.2 {}
T {part of that charge back as it shuts (sized against the decode's real select timing, see its device note); the precharge gate has a half-size dummy on Y for its charge at TRK's fall.} -400 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN0 l=0.13u w=6.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=Y}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=A0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=S0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {W 6u ng 4: R_on at the top taps at slow; at 3u a one-segment move at slow was 0.43 LSB off 550 ps after ideal selects (old mux_settle deck, h_timing run). Wider adds drain junction on Y and charge into the taps} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP0 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l5 lab=A0}
C {devices/lab_pin.sym} 280 30 0 0 {name=l6 lab=Y}
C {devices/lab_pin.sym} 240 0 0 0 {name=l7 lab=S0B}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
T {W 1u: small; its S_jB charge adds to the dummy's on the tap side, which the decode's S_jB (one gate ahead of S_j) puts in first} 300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=MD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l9 lab=A0}
C {devices/lab_pin.sym} 540 30 0 0 {name=l10 lab=A0}
C {devices/lab_pin.sym} 500 0 0 0 {name=l11 lab=S0B}
C {devices/lab_pin.sym} 540 0 0 0 {name=l12 lab=VSS}
T {W 0.5u, drain and source on the tap: with the real decode S_jB falls one gate before S_j rises; a dummy equal to MN pushed the tap 4 LSB down and left 0.69 LSB at CKBF at tt (6u), 0.33 (2u), 0.13 (0.5u)} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MN1 l=0.13u w=6.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l13 lab=Y}
C {devices/lab_pin.sym} 800 30 0 0 {name=l14 lab=A1}
C {devices/lab_pin.sym} 760 0 0 0 {name=l15 lab=S1}
C {devices/lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=MP1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l17 lab=A1}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l18 lab=Y}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l19 lab=S1B}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l21 lab=A1}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l22 lab=A1}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l23 lab=S1B}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 0 0 0 {name=MN2 l=0.13u w=6.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l25 lab=Y}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l26 lab=A2}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l27 lab=S2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=MP2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 0 {name=l29 lab=A2}
C {devices/lab_pin.sym} 1840 30 0 0 {name=l30 lab=Y}
C {devices/lab_pin.sym} 1800 0 0 0 {name=l31 lab=S2B}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 0 0 0 {name=MD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 0 {name=l33 lab=A2}
C {devices/lab_pin.sym} 2100 30 0 0 {name=l34 lab=A2}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l35 lab=S2B}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 0 0 0 {name=MN3 l=0.13u w=6.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 -30 0 0 {name=l37 lab=Y}
C {devices/lab_pin.sym} 2360 30 0 0 {name=l38 lab=A3}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l39 lab=S3}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MP3 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l41 lab=A3}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l42 lab=Y}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l43 lab=S3B}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 0 0 0 {name=MD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2880 -30 0 0 {name=l45 lab=A3}
C {devices/lab_pin.sym} 2880 30 0 0 {name=l46 lab=A3}
C {devices/lab_pin.sym} 2840 0 0 0 {name=l47 lab=S3B}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNP l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l49 lab=Y}
C {devices/lab_pin.sym} 20 230 0 0 {name=l50 lab=P}
C {devices/lab_pin.sym} -20 200 0 0 {name=l51 lab=TRK}
C {devices/lab_pin.sym} 20 200 0 0 {name=l52 lab=VSS}
T {W 1u: precharge; Y follows P within the 2.4 ns track; small for C_Y and for its charge} 40 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 200 0 0 {name=MPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 170 0 0 {name=l53 lab=P}
C {devices/lab_pin.sym} 280 230 0 0 {name=l54 lab=Y}
C {devices/lab_pin.sym} 240 200 0 0 {name=l55 lab=TRKB}
C {devices/lab_pin.sym} 280 200 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 200 0 0 {name=MNPD l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=l57 lab=Y}
C {devices/lab_pin.sym} 540 230 0 0 {name=l58 lab=Y}
C {devices/lab_pin.sym} 500 200 0 0 {name=l59 lab=TRKB}
C {devices/lab_pin.sym} 540 200 0 0 {name=l60 lab=VSS}
T {W 0.35u: dummy of MNP on Y; with MNP/2 Y starts 5 mV above P, without it below} 560 140 0 0 0.2 0.2 {}

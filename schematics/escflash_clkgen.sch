v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} -600 40 0 0 {name=p2 lab=TRK}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=TRKB}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=CKBC}
C {devices/opin.sym} -600 160 0 0 {name=p5 lab=FRZ}
C {devices/opin.sym} -600 200 0 0 {name=p6 lab=SEL}
C {devices/opin.sym} -600 240 0 0 {name=p7 lab=CKBF}
C {devices/opin.sym} -600 280 0 0 {name=p8 lab=CKR}
C {devices/iopin.sym} -600 320 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -600 360 0 0 {name=p10 lab=VSS}
T {escflash_clkgen: the converter's clock phases from the CLK pin (CLK high = track). Kit standard cells, a transistor NAND and two RC delays.} -600 -200 0 0 0.2 0.2 {}
T {TRK = CLK and SELDB, two gates from the pin: falls at CLK's fall; rises only after SEL has fallen, the decode's selects are off and SELDB, three gates later, follows (break before make: bbm_sel_n_ps in clkgen_timing).} -600 -230 0 0 0.2 0.2 {}
T {TRKB: two fast inverters from TRKN against TRK's one heavily loaded one, skewed to speed the sampling edge, so that TRKB rises close to TRK's fall.} -600 -260 0 0 0.2 0.2 {}
T {CKBC = FRZ = not (CLKB2 and XB): low from CLK's fall (six gates: 117 ps after TRK at tt, 184 at slow, 80 at fast, after the T/H's sampling-edge transient) until the delay R1-MC1 has passed and XB falls (window 558 ps at slow, 398 at tt, 312 at fast; clkgen_timing, h_conv run).} -600 -290 0 0 0.2 0.2 {}
T {SEL = not (CLK or XB): rises after FRZ (three gates from XB each, SEL's load heavier: 84 ps at tt, 144 at slow, 53 at fast), falls at CLK's rise. CKBF = not (CLKB and YR): falls after SEL by the delay R2-MC2 (the mux settling), rises at CLK's rise.} -600 -320 0 0 0.2 0.2 {}
T {Each delay is an rppd into a PMOS gate capacitance, falling through a receiver with a strong NMOS (alone: +25 % at slow, -10 % at fast,} -600 -350 0 0 0.2 0.2 {}
T {against +44 % and -20 % for cap_cmim into inv_1). In the block the window moves +43 % / -24 % from tt: the gates around the delay dominate (clkgen_timing, h_timing run).} -600 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=TRKN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=NS1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {TRKN = not (CLK and SELDB), a NAND of transistors (32u: three inv_16 on TRK, about 110 fF of their inputs); CLK nearest the output} -80 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 lab=NS1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=SELDB}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=VSS}
T {SELDB: static at CLK's edges; its rise starts TRK's rise} 520 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MP1 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l9 lab=TRKN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VDD}
T {W 32u: TRKN's rise is TRK's fall, the sampling edge} 1120 70 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l13 lab=TRKN}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l14 lab=SELDB}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l16 lab=VDD}
T {W 1u: SELDB falls only while CLK is low, when MP1 already holds TRKN high} 1720 70 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 2400 0 0 0 {name=XT VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2360 0 0 0 {name=l17 lab=TRKN}
C {devices/lab_pin.sym} 2440 0 0 1 {name=l18 lab=TRK}
T {inv_16, with XT2 and XT3 in parallel: TRK pulls the bootstrapped T/H gate down itself (escflash_th MGC: about 100 fC at the sampling edge), its bootstrap gates, three precharge gates; TRK's edges 36 / 42 ps at slow_hot (clkgen_timing, h_T run)} 2320 70 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 0 400 0 0 {name=XT2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 400 0 0 {name=l19 lab=TRKN}
C {devices/lab_pin.sym} 40 400 0 1 {name=l20 lab=TRK}
T {inv_16: second third of TRK's driver} -80 470 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 0 600 0 0 {name=XT3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 600 0 0 {name=l19b lab=TRKN}
C {devices/lab_pin.sym} 40 600 0 1 {name=l20b lab=TRK}
T {inv_16: last third of TRK's driver (two gave TRK edges of 61-66 ps at slow_hot)} -80 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MTB1N l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l21 lab=TB1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l22 lab=TRKN}
C {devices/lab_pin.sym} 620 430 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 400 0 1 {name=l24 lab=VSS}
T {TRKB path, one stage more than TRK's: skewed for the sampling edge; strong NMOS, TB1 falls early as TRKN rises} 520 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MTB1P l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l25 lab=TB1}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l26 lab=TRKN}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l28 lab=VDD}
T {PMOS 8u: TB1's rise (track start) drives MTB2P 24u; 4u gave TRKB's fall 67 ps at slow_hot} 1120 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MTB2P l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l29 lab=TRKB}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l30 lab=TB1}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l32 lab=VDD}
T {TRKB's driver: strong PMOS 24u, TRKB rises with TRK's fall; the T/H's C_C (about 35 fF) must land on VH before the hold read (16u: DR1 kick 0.048 -> 0.043 LSB at tt), three precharge PMOS} 1720 470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MTB2N l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l33 lab=TRKB}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l34 lab=TB1}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l36 lab=VSS}
T {NMOS 10u: TRKB's fall within 60 ps at slow_hot with the T/H's C_C on TRKB (6u: 61.5 ps)} 2320 470 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 0 800 0 0 {name=XIN VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 800 0 0 {name=l37 lab=CLK}
C {devices/lab_pin.sym} 40 800 0 1 {name=l38 lab=CLKB}
T {inv_16: input buffer for CKR, CKBF's NAND and XDL1 (CKBC and the window delay)} -80 870 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 600 800 0 0 {name=XCKR VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 560 800 0 0 {name=l39 lab=CLKB}
C {devices/lab_pin.sym} 640 800 0 1 {name=l40 lab=CKR}
T {inv_8: CKR, seven flip-flops and wiring, ~35 fF} 520 870 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1200 800 0 0 {name=XD VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1160 800 0 0 {name=l41 lab=CLKB2}
C {devices/lab_pin.sym} 1240 800 0 1 {name=l42 lab=CLKD}
T {inv_4: drives R1 (falls at CLKB2's rise); strong so that R1 sets the window, not the driver; from CLKB2 so that the window keeps its length} 1120 870 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 800 0 0 {name=R1 w=0.5u l=14u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 770 0 0 {name=l43 lab=CLKD}
C {devices/lab_pin.sym} 1800 830 0 0 {name=l44 lab=X1}
T {rppd 0.5u x 14u: the coarse window with MC1, 556 ps at slow and 396 ps at tt (9u gave 325 ps at tt: coarse decisions late in the converter, step at tt; 19u gave 652 ps at slow and CKBF at 1.76 ns)} 1720 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 800 0 0 {name=MC1 l=1.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l45 lab=X1}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l48 lab=VDD}
T {PMOS gate as C, inverted below ~0.8 V} 2320 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MX1N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l49 lab=XR}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l50 lab=X1}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l52 lab=VSS}
T {receiver NMOS 3u: XR rises as X1 falls below about Vtn} -80 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MX1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l53 lab=XR}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l54 lab=X1}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l56 lab=VDD}
T {receiver PMOS 1u} 520 1270 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1200 1200 0 0 {name=XX2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1160 1200 0 0 {name=l57 lab=XR}
C {devices/lab_pin.sym} 1240 1200 0 1 {name=l58 lab=XB}
T {inv_4: XB high until the window ends; drives MCN2, MCP2, XX3} 1120 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MCN1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l59 lab=CKN}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l60 lab=CLKB2}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l61 lab=NC1}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l62 lab=VSS}
T {CKN = not (CLKB2 and XB), low from CLKB2's rise to XB's fall: NAND of transistors, the kit's nand2_2 falls in 160 ps into inv_8; CLKB2 nearest the output} 1720 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MCN2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l63 lab=NC1}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l64 lab=XB}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l66 lab=VSS}
T {XB: high through CLKB's rise; 12u: CKN's fall is CKBC's fall} 2320 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MCP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l67 lab=CKN}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l68 lab=CLKB2}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l70 lab=VDD}
T {W 2u: CKN's rise at CLK's rise is not timed} -80 1670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MCP2 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l71 lab=CKN}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l72 lab=XB}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l74 lab=VDD}
T {W 12u: XB's fall ends the window (CKBC's and FRZ's rise) into XC1's inv_16} 520 1670 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1200 1600 0 0 {name=XC1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1160 1600 0 0 {name=l75 lab=CKN}
C {devices/lab_pin.sym} 1240 1600 0 1 {name=l76 lab=CKNB}
T {inv_16: CKBC's driver input; inv_8 left CKBC's rise at 63 ps at slow_hot} 1120 1670 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1800 1600 0 0 {name=XC2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1760 1600 0 0 {name=l77 lab=CKNB}
C {devices/lab_pin.sym} 1840 1600 0 1 {name=l78 lab=CKBC}
T {inv_16: three comparators' CKB, ~75 fF, edge <= 60 ps at slow} 1720 1670 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 2400 1600 0 0 {name=XF1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2360 1600 0 0 {name=l79 lab=CKN}
C {devices/lab_pin.sym} 2440 1600 0 1 {name=l80 lab=FRZB}
T {inv_4} 2320 1670 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 0 2000 0 0 {name=XF2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 2000 0 0 {name=l81 lab=FRZB}
C {devices/lab_pin.sym} 40 2000 0 1 {name=l82 lab=FRZ}
T {inv_8: the decode's freeze latches and latch enables, about 25 fF; FRZ within 20 ps of CKBC} -80 2070 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 600 2000 0 0 {name=XSP VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 540 1980 0 0 {name=l83 lab=XB}
C {devices/lab_pin.sym} 540 2020 0 0 {name=l84 lab=CLK}
C {devices/lab_pin.sym} 660 2000 0 1 {name=l85 lab=SELP}
T {nor2_2: SEL = CLK low and window over, three gates from XB like FRZ; the SEL load (the decode, about 30 fF) puts it after FRZ; CLK nearest the output} 520 2070 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 1200 2000 0 0 {name=XS1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1160 2000 0 0 {name=l86 lab=SELP}
C {devices/lab_pin.sym} 1240 2000 0 1 {name=l87 lab=SELQ}
T {inv_8: taper to XS2; also drives R2} 1120 2070 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 1800 2000 0 0 {name=XS2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1760 2000 0 0 {name=l88 lab=SELQ}
C {devices/lab_pin.sym} 1840 2000 0 1 {name=l89 lab=SEL}
T {inv_16: the decode's SEL input (four select NANDs, about 50 fF; inv_8 gave 95 ps edges at slow)} 1720 2070 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 2000 0 0 {name=XSD1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 2360 2000 0 0 {name=l90 lab=SEL}
C {devices/lab_pin.sym} 2440 2000 0 1 {name=l91 lab=SELD1}
T {inv_1: SELDB lags SEL's fall by the decode's turn-off: TRK leaves 10 % 30 / 60 / 52 / 20 ps after select S0 reaches 10 % at tt / slow / slow_hot / fast (clkgen_timing bbm_sel_n_ps, muxes on the selects, h_th3 run)} 2320 2070 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 2400 0 0 {name=XSD2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 2400 0 0 {name=l92 lab=SELD1}
C {devices/lab_pin.sym} 40 2400 0 1 {name=l93 lab=SELD2}
T {inv_1} -80 2470 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 600 2400 0 0 {name=XSD3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 560 2400 0 0 {name=l94 lab=SELD2}
C {devices/lab_pin.sym} 640 2400 0 1 {name=l95 lab=SELDB}
T {inv_4 (was inv_2): drives MN2 and MP2, ~40 fF; TRK rises 430 ps after CLK at slow (477 with inv_2 and two inv_16)} 520 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 2400 0 0 {name=R2 w=0.5u l=26u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l96 lab=SELQ}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l97 lab=Y1}
T {rppd 0.5u x 26u: SEL to CKBF, the decode and mux settling (748 ps at slow, 542 at tt; 16u gave 412 ps at tt, where the mux outputs had not settled and the step at tt had 7 code errors)} 1120 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2400 0 0 {name=MC2 l=1.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l98 lab=Y1}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l101 lab=VDD}
T {PMOS gate as C} 1720 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2400 0 0 {name=MY1N l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2370 0 1 {name=l102 lab=YR}
C {devices/lab_pin.sym} 2380 2400 0 0 {name=l103 lab=Y1}
C {devices/lab_pin.sym} 2420 2430 0 1 {name=l104 lab=VSS}
C {devices/lab_pin.sym} 2420 2400 0 1 {name=l105 lab=VSS}
T {receiver NMOS 3u} 2320 2470 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MY1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l106 lab=YR}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l107 lab=Y1}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l109 lab=VDD}
T {receiver PMOS 1u} -80 2870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2800 0 0 {name=MFN1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 2770 0 1 {name=l110 lab=CKFN}
C {devices/lab_pin.sym} 580 2800 0 0 {name=l111 lab=YR}
C {devices/lab_pin.sym} 620 2830 0 1 {name=l112 lab=NF1}
C {devices/lab_pin.sym} 620 2800 0 1 {name=l113 lab=VSS}
T {CKFN = not (CLKB and YR), low from YR's rise to CLK's rise: NAND of transistors; YR nearest the output (the timed fall)} 520 2870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=MFN2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2770 0 1 {name=l114 lab=NF1}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l115 lab=CLKB}
C {devices/lab_pin.sym} 1220 2830 0 1 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 1220 2800 0 1 {name=l117 lab=VSS}
T {CLKB: high since CLK's fall; 8u: CKFN's fall into XB2's inv_16} 1120 2870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2800 0 0 {name=MFP1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 2830 0 1 {name=l118 lab=CKFN}
C {devices/lab_pin.sym} 1780 2800 0 0 {name=l119 lab=CLKB}
C {devices/lab_pin.sym} 1820 2770 0 1 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 1820 2800 0 1 {name=l121 lab=VDD}
T {W 12u: CLKB's fall is CKBF's rise at CLK's rise} 1720 2870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2800 0 0 {name=MFP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2830 0 1 {name=l122 lab=CKFN}
C {devices/lab_pin.sym} 2380 2800 0 0 {name=l123 lab=YR}
C {devices/lab_pin.sym} 2420 2770 0 1 {name=l124 lab=VDD}
C {devices/lab_pin.sym} 2420 2800 0 1 {name=l125 lab=VDD}
T {W 2u: YR falls only while CLKB is low} 2320 2870 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 0 3200 0 0 {name=XB2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 3200 0 0 {name=l126 lab=CKFN}
C {devices/lab_pin.sym} 40 3200 0 1 {name=l127 lab=CKFB}
T {inv_16: CKBF's driver input; inv_8 left CKBF's rise at 62 ps at slow_hot} -80 3270 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 600 3200 0 0 {name=XB3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 560 3200 0 0 {name=l128 lab=CKFB}
C {devices/lab_pin.sym} 640 3200 0 1 {name=l129 lab=CKBF}
T {inv_16: three comparators' CKB, ~75 fF, edge <= 60 ps at slow} 520 3270 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 0 3600 0 0 {name=XDL1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -40 3600 0 0 {name=l9001 lab=CLKB}
C {devices/lab_pin.sym} 40 3600 0 1 {name=l9002 lab=CLKBD1}
T {inv_4: CKBC's delay from TRK, first stage (inv_4 into inv_16: CKBC 80 ps after TRK at fast; 38 ps let the coarse pair decide on the T/H edge's kick, a wrong coarse bit at fast in the step, h_conv)} -80 3670 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 600 3600 0 0 {name=XDL2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 560 3600 0 0 {name=l9003 lab=CLKBD1}
C {devices/lab_pin.sym} 640 3600 0 1 {name=l9004 lab=CLKB2}
T {inv_16: CLKB2 drives MCN1, MCP1 and XD (about 20 fF); CKBC falls after the T/H's sampling-edge transient has left the coarse pair's drains} 520 3670 0 0 0.15 0.15 {}

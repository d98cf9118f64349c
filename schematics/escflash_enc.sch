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
T {Four kit flip-flops take D3 D2 D1 D0 <= Q1 Q0 maj(F) xor3(F) at CKR's rise; their reset is tied off (RESET_B high): the first CKR rise sets them.} -600 -230 0 0 0.2 0.2 {}
T {All minimum-size cells: the outputs drive only the macro's pins (~10 fF), and F settles ~0.9 ns before CKR rises (setup budget 0.3 ns at slow).} -600 -260 0 0 0.2 0.2 {}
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
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 400 0 0 {name=XF3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} -90 380 0 0 {name=l17 lab=CKR}
C {devices/lab_pin.sym} -90 400 0 0 {name=l18 lab=Q1}
C {devices/lab_pin.sym} -90 420 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 90 380 0 1 {name=l20 lab=D3}
C {devices/lab_pin.sym} 90 400 0 1 {name=l21 lab=D3N}
T {dfrbp_1: D3 <= Q1} -80 470 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 400 0 0 {name=XF2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 510 380 0 0 {name=l22 lab=CKR}
C {devices/lab_pin.sym} 510 400 0 0 {name=l23 lab=Q0}
C {devices/lab_pin.sym} 510 420 0 0 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 690 380 0 1 {name=l25 lab=D2}
C {devices/lab_pin.sym} 690 400 0 1 {name=l26 lab=D2N}
T {dfrbp_1: D2 <= Q0} 520 470 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 400 0 0 {name=XF1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1110 380 0 0 {name=l27 lab=CKR}
C {devices/lab_pin.sym} 1110 400 0 0 {name=l28 lab=MAJ}
C {devices/lab_pin.sym} 1110 420 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 1290 380 0 1 {name=l30 lab=D1}
C {devices/lab_pin.sym} 1290 400 0 1 {name=l31 lab=D1N}
T {dfrbp_1: D1 <= maj(F)} 1120 470 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 400 0 0 {name=XF0 VDD=VDD VSS=VSS prefix=sg13g2_}
C {devices/lab_pin.sym} 1710 380 0 0 {name=l32 lab=CKR}
C {devices/lab_pin.sym} 1710 400 0 0 {name=l33 lab=XOR3}
C {devices/lab_pin.sym} 1710 420 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1890 380 0 1 {name=l35 lab=D0}
C {devices/lab_pin.sym} 1890 400 0 1 {name=l36 lab=D0N}
T {dfrbp_1: D0 <= xor3(F); Q_N unused} 1720 470 0 0 0.15 0.15 {}

v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=REFH}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=REFL}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=T1}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=T2}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=T3}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=T4}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=T5}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=T6}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=T7}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=T8}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=T9}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=T10}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=T11}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=T12}
C {devices/opin.sym} -400 560 0 0 {name=p15 lab=T13}
C {devices/opin.sym} -400 600 0 0 {name=p16 lab=T14}
C {devices/opin.sym} -400 640 0 0 {name=p17 lab=T15}
C {devices/iopin.sym} -400 680 0 0 {name=p18 lab=VSS}
T {escflash_ladder: 16 rppd segments in series from REFL (tap 0) to REFH (tap 16); each segment its own instance, so each draws its own mismatch.} -400 -200 0 0 0.2 0.2 {}
T {Segment w 11u l 4u: 260 ohm/sq x 4/11 + 70 ohm um / w = 101 ohm typical, 1.62 kohm in all (design review DR14: the three muxes settle on the} -400 -230 0 0 0.2 0.2 {}
T {shared ladder, about 0.4 kohm from the middle taps). The end drop through 25 ohm grows to about 6 mV = 0.25 LSB, a gain error (budget move). Area 44 um2 a segment.} -400 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=11.0e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=T1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=REFL}
T {body to VSS; segment between taps 0 and 1} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=R2 w=11.0e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l3 lab=T2}
C {devices/lab_pin.sym} 260 30 0 0 {name=l4 lab=T1}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R3 w=11.0e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=T3}
C {devices/lab_pin.sym} 520 30 0 0 {name=l6 lab=T2}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R4 w=11.0e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l7 lab=T4}
C {devices/lab_pin.sym} 780 30 0 0 {name=l8 lab=T3}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=R5 w=11.0e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l9 lab=T5}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l10 lab=T4}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R6 w=11.0e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l11 lab=T6}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l12 lab=T5}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=R7 w=11.0e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l13 lab=T7}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l14 lab=T6}
C {sg13g2_pr/rppd.sym} 1820 0 0 0 {name=R8 w=11.0e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l15 lab=T8}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l16 lab=T7}
C {sg13g2_pr/rppd.sym} 2080 0 0 0 {name=R9 w=11.0e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2080 -30 0 0 {name=l17 lab=T9}
C {devices/lab_pin.sym} 2080 30 0 0 {name=l18 lab=T8}
C {sg13g2_pr/rppd.sym} 2340 0 0 0 {name=R10 w=11.0e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2340 -30 0 0 {name=l19 lab=T10}
C {devices/lab_pin.sym} 2340 30 0 0 {name=l20 lab=T9}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=R11 w=11.0e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l21 lab=T11}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l22 lab=T10}
C {sg13g2_pr/rppd.sym} 2860 0 0 0 {name=R12 w=11.0e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2860 -30 0 0 {name=l23 lab=T12}
C {devices/lab_pin.sym} 2860 30 0 0 {name=l24 lab=T11}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R13 w=11.0e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l25 lab=T13}
C {devices/lab_pin.sym} 0 230 0 0 {name=l26 lab=T12}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=R14 w=11.0e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 170 0 0 {name=l27 lab=T14}
C {devices/lab_pin.sym} 260 230 0 0 {name=l28 lab=T13}
C {sg13g2_pr/rppd.sym} 520 200 0 0 {name=R15 w=11.0e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 170 0 0 {name=l29 lab=T15}
C {devices/lab_pin.sym} 520 230 0 0 {name=l30 lab=T14}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=R16 w=11.0e-6 l=4.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 170 0 0 {name=l31 lab=REFH}
C {devices/lab_pin.sym} 780 230 0 0 {name=l32 lab=T15}
T {body to VSS; segment between taps 15 and 16} 820 140 0 0 0.2 0.2 {}

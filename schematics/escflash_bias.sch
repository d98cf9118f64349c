v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} -400 0 0 0 {name=p1 lab=VBP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=VBP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {diode 16u: one tenth of each 160u tail} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RB w=0.5u l=58u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l5 lab=VBP}
C {devices/lab_pin.sym} 400 30 0 0 {name=l6 lab=VSS}
T {sets the reference current: 58u (53u before) trims the six tails by about 8 % so that the macro stays under 2.5 mW with the bootstrapped T/H (power at tt 2.45 mW)} 440 40 0 0 0.2 0.2 {}

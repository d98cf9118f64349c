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
T {escflash_comp, fourth cut. Signal path left to right: tail MT -> input pair M1 M2 -> isolation MI1 MI2 -> latch nodes LA LB (cross pair MN1 MN2, resets MR1 MR2) -> second stage SA SB -> R S -> NOR SR latch Q QB -> OUT OUTB. Internal nets are wires, each named once by a tag on its track.} -400 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=0.5u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MT: tail, always on (DR1, DR3): 10x the bias diode, about 240 uA at tt and 155 uA at slow, for a faster first stage (DR7, DR13)} -20 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 0 0 0 {name=M1 l=0.4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M1: input pair, own n-well at CS: 10u/0.4u, 4 um2 for sigma(dVt) 1.1 mV; W/L 25 raises |Vgs| so V(CS) - V(D1) >= 100 mV at 0.05 V (DR15)} 220 64 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=INP}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=M2 l=0.4u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {M2: input pair, matched to M1} 460 78 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 460 0 0 0 {name=l5 lab=INN}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=MI1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MI1: isolation, gate at VSS, own well at D1: 6u/0.13u; wider lowers D1 (offset at 0.075 V) but loads LA (4u: faster, sigma 12 mV at 0.075 V)} 700 92 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 700 0 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MI2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MI2: isolation for D2, matched to MI1} 940 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 940 0 0 0 {name=l7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN1 l=0.2u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN1: latch cross pair 3u/0.2u: small capacitance on LA and LB for regeneration at slow (2u: sigma(Vos) 4.6 mV at 0.25 V)} 1180 64 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l9 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MN2 l=0.2u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN2: latch cross pair, matched to MN1} 1420 78 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l11 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MR1 l=0.26u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MR1: reset while CKB high: 1.2u/0.26u, 0.31 um2 (sigma(dVt) 7 mV): 0.6u/0.13u gave a -23.6 mV sample at vcm 0.25 V; strong enough against the latch at every corner} 1660 92 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l12 lab=VSS}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l13 lab=CKB}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 0 0 0 {name=MR2 l=0.26u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MR2: reset for LB} 1900 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l16 lab=CKB}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 0 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MCP: local clock inverter: CKI high while evaluating} 2140 64 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l19 lab=CKI}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l20 lab=CKB}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l21 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MCN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MCN: local clock inverter} 2380 78 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l22 lab=CKI}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l24 lab=CKB}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 0 0 0 {name=MPA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPA: precharges SA to VDD in reset} 2620 92 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2660 -30 0 0 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l27 lab=CKI}
C {devices/lab_pin.sym} 2660 0 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 0 0 0 {name=MPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MPB: precharges SB to VDD in reset} 2860 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l30 lab=CKI}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 0 0 0 {name=MNA l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNA: second-stage input 1u/0.2u: lower Vt than 0.13u, discharges SA as LA rises; loads LA lightly} 3100 64 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3140 30 0 0 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 3140 0 0 0 {name=l33 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 0 0 0 {name=MNB l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MNB: second-stage input for SB, loads LB as MNA loads LA} 3340 78 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3380 30 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MXPA l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MXPA: second-stage cross PMOS 0.2u, weak: the first stage's split wins (1u latched early wrong splits at 0.075 V in mismatch)} 3580 92 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l37 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 0 0 0 {name=MXPB l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MXPB: second-stage cross PMOS for SB} 3820 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 3860 -30 0 0 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 3860 0 0 0 {name=l39 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 0 0 0 {name=MXNA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MXNA: second-stage cross NMOS: full-rail split of SA and SB} 4060 64 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4100 0 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4320 0 0 0 {name=MXNB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MXNB: second-stage cross NMOS for SB} 4300 78 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4340 0 0 0 {name=l41 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 0 0 0 {name=MF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MF: footer: the cross NMOS draw no current against the precharge in reset} 4540 92 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4580 30 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 4540 0 0 0 {name=l43 lab=CKI}
C {devices/lab_pin.sym} 4580 0 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=MIAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MIAP: R = not SA; PMOS 2u for a fast rise of R (OUT falls from R)} 4780 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 4820 -30 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 4820 0 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 0 0 0 {name=MIAN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MIAN: R = not SA} 5020 64 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5060 30 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 5060 0 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 0 0 0 {name=MIBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MIBP: S = not SB; PMOS 2u as MIAP} 5260 78 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5300 -30 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 5300 0 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 5520 0 0 0 {name=MIBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MIBN: S = not SB} 5500 92 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5540 30 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 5540 0 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5760 0 0 0 {name=MSA1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MSA1: NOR latch: QB = NOR(S, Q)} 5740 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 5780 -30 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 5780 0 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 0 0 0 {name=MSA2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MSA2: NOR latch: QB = NOR(S, Q)} 5980 64 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6020 0 0 0 {name=l55 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6240 0 0 0 {name=MSA3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSA3: NOR latch: QB = NOR(S, Q)} 6220 78 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6260 30 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 6260 0 0 0 {name=l57 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 6480 0 0 0 {name=MSA4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSA4: NOR latch: QB = NOR(S, Q)} 6460 92 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6500 30 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 6500 0 0 0 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6720 0 0 0 {name=MSB1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MSB1: NOR latch: Q = NOR(R, QB)} 6700 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6740 -30 0 0 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 6740 0 0 0 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6960 0 0 0 {name=MSB2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MSB2: NOR latch: Q = NOR(R, QB)} 6940 64 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 6980 0 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 0 0 0 {name=MSB3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSB3: NOR latch: Q = NOR(R, QB)} 7180 78 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 7220 30 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 7220 0 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7440 0 0 0 {name=MSB4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MSB4: NOR latch: Q = NOR(R, QB)} 7420 92 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 7460 30 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 7460 0 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7680 0 0 0 {name=MOP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MOP1: OUT = NOT(R + QB.SB): rises straight from SB's fall (one gate, not three), falls from R} 7660 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 7700 -30 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 7700 0 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7920 0 0 0 {name=MOP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MOP2: OUT = NOT(R + QB.SB): rises straight from SB's fall (one gate, not three), falls from R} 7900 64 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 7940 30 0 0 {name=l69 lab=OUT}
C {devices/lab_pin.sym} 7940 0 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 8160 0 0 0 {name=MOP3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MOP3: OUT = NOT(R + QB.SB): rises straight from SB's fall (one gate, not three), falls from R} 8140 78 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8180 30 0 0 {name=l71 lab=OUT}
C {devices/lab_pin.sym} 8180 0 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 0 0 0 {name=MON1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MON1: OUT = NOT(R + QB.SB): rises straight from SB's fall (one gate, not three), falls from R} 8380 92 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8420 -30 0 0 {name=l73 lab=OUT}
C {devices/lab_pin.sym} 8420 30 0 0 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 8420 0 0 0 {name=l75 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8640 0 0 0 {name=MON2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MON2: OUT = NOT(R + QB.SB): rises straight from SB's fall (one gate, not three), falls from R} 8620 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8660 -30 0 0 {name=l76 lab=OUT}
C {devices/lab_pin.sym} 8660 0 0 0 {name=l77 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8880 0 0 0 {name=MON3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MON3: OUT = NOT(R + QB.SB): rises straight from SB's fall (one gate, not three), falls from R} 8860 64 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 8900 30 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 8900 0 0 0 {name=l79 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9120 0 0 0 {name=MOBP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MOBP1: OUTB = NOT(S + Q.SA): rises straight from SA's fall, falls from S; loads like OUT's gate} 9100 78 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 9140 -30 0 0 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 9140 0 0 0 {name=l81 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 9360 0 0 0 {name=MOBP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MOBP2: OUTB = NOT(S + Q.SA): rises straight from SA's fall, falls from S; loads like OUT's gate} 9340 92 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 9380 30 0 0 {name=l82 lab=OUTB}
C {devices/lab_pin.sym} 9380 0 0 0 {name=l83 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 9600 0 0 0 {name=MOBP3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MOBP3: OUTB = NOT(S + Q.SA): rises straight from SA's fall, falls from S; loads like OUT's gate} 9580 50 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 9620 30 0 0 {name=l84 lab=OUTB}
C {devices/lab_pin.sym} 9620 0 0 0 {name=l85 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 9840 0 0 0 {name=MOBN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MOBN1: OUTB = NOT(S + Q.SA): rises straight from SA's fall, falls from S; loads like OUT's gate} 9820 64 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 9860 -30 0 0 {name=l86 lab=OUTB}
C {devices/lab_pin.sym} 9860 30 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 9860 0 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 10080 0 0 0 {name=MOBN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MOBN2: OUTB = NOT(S + Q.SA): rises straight from SA's fall, falls from S; loads like OUT's gate} 10060 78 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 10100 -30 0 0 {name=l89 lab=OUTB}
C {devices/lab_pin.sym} 10100 0 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 10320 0 0 0 {name=MOBN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MOBN3: OUTB = NOT(S + Q.SA): rises straight from SA's fall, falls from S; loads like OUT's gate} 10300 92 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 10340 30 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 10340 0 0 0 {name=l92 lab=VSS}
C {devices/lab_wire.sym} 260 -120 0 0 {name=l93 lab=CS}
C {devices/lab_wire.sym} 740 -140 0 0 {name=l94 lab=D1}
C {devices/lab_wire.sym} 980 -160 0 0 {name=l95 lab=D2}
C {devices/lab_wire.sym} 4580 -180 0 0 {name=l96 lab=F}
C {devices/lab_wire.sym} 1220 -200 0 0 {name=l97 lab=LA}
C {devices/lab_wire.sym} 1140 -220 0 0 {name=l98 lab=LB}
C {devices/lab_wire.sym} 5940 -240 0 0 {name=l99 lab=Q}
C {devices/lab_wire.sym} 6260 -260 0 0 {name=l100 lab=QB}
C {devices/lab_wire.sym} 5060 -280 0 0 {name=l101 lab=R}
C {devices/lab_wire.sym} 5540 -300 0 0 {name=l102 lab=S}
C {devices/lab_wire.sym} 3140 -320 0 0 {name=l103 lab=SA}
C {devices/lab_wire.sym} 3380 -340 0 0 {name=l104 lab=SB}
C {devices/lab_wire.sym} 6020 -360 0 0 {name=l105 lab=XA}
C {devices/lab_wire.sym} 6980 -380 0 0 {name=l106 lab=XB}
C {devices/lab_wire.sym} 7940 -400 0 0 {name=l107 lab=XO}
C {devices/lab_wire.sym} 9380 -420 0 0 {name=l108 lab=XOB}
C {devices/lab_wire.sym} 8900 -440 0 0 {name=l109 lab=YO}
C {devices/lab_wire.sym} 10340 -460 0 0 {name=l110 lab=YOB}
N 260 0 300 0 {}
N 500 0 540 0 {}
N 740 0 780 0 {}
N 980 0 1020 0 {}
N 1180 0 1140 0 {}
N 1420 0 1380 0 {}
N 3100 0 3060 0 {}
N 3340 0 3300 0 {}
N 3580 0 3540 0 {}
N 3820 0 3780 0 {}
N 4060 0 4020 0 {}
N 4300 0 4260 0 {}
N 4780 0 4740 0 {}
N 5020 0 4980 0 {}
N 5260 0 5220 0 {}
N 5500 0 5460 0 {}
N 5740 0 5700 0 {}
N 5980 0 5940 0 {}
N 6220 0 6180 0 {}
N 6460 0 6420 0 {}
N 6700 0 6660 0 {}
N 6940 0 6900 0 {}
N 7180 0 7140 0 {}
N 7420 0 7380 0 {}
N 7660 0 7620 0 {}
N 7900 0 7860 0 {}
N 8140 0 8100 0 {}
N 8380 0 8340 0 {}
N 8620 0 8580 0 {}
N 8860 0 8820 0 {}
N 9100 0 9060 0 {}
N 9340 0 9300 0 {}
N 9580 0 9540 0 {}
N 9820 0 9780 0 {}
N 10060 0 10020 0 {}
N 10300 0 10260 0 {}
N 260 -30 260 -120 {}
N 500 -30 500 -120 {}
N 20 30 20 120 {}
N 300 0 300 120 {}
N 540 0 540 120 {}
N 10660 -120 10660 120 {}
N 260 -120 10660 -120 {}
N 20 120 10660 120 {}
N 740 -30 740 -140 {}
N 260 30 260 140 {}
N 780 0 780 140 {}
N 10700 -140 10700 140 {}
N 740 -140 10700 -140 {}
N 260 140 10700 140 {}
N 980 -30 980 -160 {}
N 500 30 500 160 {}
N 1020 0 1020 160 {}
N 10740 -160 10740 160 {}
N 980 -160 10740 -160 {}
N 500 160 10740 160 {}
N 4580 -30 4580 -180 {}
N 4100 30 4100 180 {}
N 4340 30 4340 180 {}
N 10780 -180 10780 180 {}
N 4580 -180 10780 -180 {}
N 4100 180 10780 180 {}
N 1220 -30 1220 -200 {}
N 1380 0 1380 -200 {}
N 1700 -30 1700 -200 {}
N 3060 0 3060 -200 {}
N 740 30 740 200 {}
N 10820 -200 10820 200 {}
N 1220 -200 10820 -200 {}
N 740 200 10820 200 {}
N 1140 0 1140 -220 {}
N 1460 -30 1460 -220 {}
N 1940 -30 1940 -220 {}
N 3300 0 3300 -220 {}
N 980 30 980 220 {}
N 10860 -220 10860 220 {}
N 1140 -220 10860 -220 {}
N 980 220 10860 220 {}
N 5940 0 5940 -240 {}
N 6420 0 6420 -240 {}
N 7220 -30 7220 -240 {}
N 7460 -30 7460 -240 {}
N 9300 0 9300 -240 {}
N 10020 0 10020 -240 {}
N 6980 30 6980 240 {}
N 10900 -240 10900 240 {}
N 5940 -240 10900 -240 {}
N 6980 240 10900 240 {}
N 6260 -30 6260 -260 {}
N 6500 -30 6500 -260 {}
N 6900 0 6900 -260 {}
N 7380 0 7380 -260 {}
N 7860 0 7860 -260 {}
N 8580 0 8580 -260 {}
N 6020 30 6020 260 {}
N 10940 -260 10940 260 {}
N 6260 -260 10940 -260 {}
N 6020 260 10940 260 {}
N 5060 -30 5060 -280 {}
N 6660 0 6660 -280 {}
N 7140 0 7140 -280 {}
N 7620 0 7620 -280 {}
N 8340 0 8340 -280 {}
N 4820 30 4820 280 {}
N 10980 -280 10980 280 {}
N 5060 -280 10980 -280 {}
N 4820 280 10980 280 {}
N 5540 -30 5540 -300 {}
N 5700 0 5700 -300 {}
N 6180 0 6180 -300 {}
N 9060 0 9060 -300 {}
N 9780 0 9780 -300 {}
N 5300 30 5300 300 {}
N 11020 -300 11020 300 {}
N 5540 -300 11020 -300 {}
N 5300 300 11020 300 {}
N 3140 -30 3140 -320 {}
N 3780 0 3780 -320 {}
N 4100 -30 4100 -320 {}
N 4260 0 4260 -320 {}
N 4740 0 4740 -320 {}
N 4980 0 4980 -320 {}
N 9540 0 9540 -320 {}
N 10260 0 10260 -320 {}
N 2660 30 2660 320 {}
N 3620 30 3620 320 {}
N 11060 -320 11060 320 {}
N 3140 -320 11060 -320 {}
N 2660 320 11060 320 {}
N 3380 -30 3380 -340 {}
N 3540 0 3540 -340 {}
N 4020 0 4020 -340 {}
N 4340 -30 4340 -340 {}
N 5220 0 5220 -340 {}
N 5460 0 5460 -340 {}
N 8100 0 8100 -340 {}
N 8820 0 8820 -340 {}
N 2900 30 2900 340 {}
N 3860 30 3860 340 {}
N 11100 -340 11100 340 {}
N 3380 -340 11100 -340 {}
N 2900 340 11100 340 {}
N 6020 -30 6020 -360 {}
N 5780 30 5780 360 {}
N 11140 -360 11140 360 {}
N 6020 -360 11140 -360 {}
N 5780 360 11140 360 {}
N 6980 -30 6980 -380 {}
N 6740 30 6740 380 {}
N 11180 -380 11180 380 {}
N 6980 -380 11180 -380 {}
N 6740 380 11180 380 {}
N 7940 -30 7940 -400 {}
N 8180 -30 8180 -400 {}
N 7700 30 7700 400 {}
N 11220 -400 11220 400 {}
N 7940 -400 11220 -400 {}
N 7700 400 11220 400 {}
N 9380 -30 9380 -420 {}
N 9620 -30 9620 -420 {}
N 9140 30 9140 420 {}
N 11260 -420 11260 420 {}
N 9380 -420 11260 -420 {}
N 9140 420 11260 420 {}
N 8900 -30 8900 -440 {}
N 8660 30 8660 440 {}
N 11300 -440 11300 440 {}
N 8900 -440 11300 -440 {}
N 8660 440 11300 440 {}
N 10340 -30 10340 -460 {}
N 10100 30 10100 460 {}
N 11340 -460 11340 460 {}
N 10340 -460 11340 -460 {}
N 10100 460 11340 460 {}

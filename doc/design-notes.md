# escflash design notes

Each design failure met while building the converter: what failed, its cause and its fix. Figures name the
run that made them (bench, corner, and the signoff command). Budget moves between blocks are written here too.

## Budget and interface moves from the plan

- **Freeze on C1..C3, not on the count** (second review of the plan, case 1). The plan froze the ones count
  s; a count whose two bits settle at different times can freeze to 00 or 11 while C2 rises, giving codes 3 or
  12 for an input on tap 8. escflash_decode freezes each C_k in its own regenerating latch and derives the
  count, the test-mode choice, the one-hot selects and Q1 Q0 from the frozen bits only.
- **Mux precharge from VIN and selects off until FRZ** (second review, case 2). escflash_mux4 gains a fifth
  gate P -> Y (P = the VIN pin) on while TRK is high, and the selects are held off from CLK's rise until SEL
  rises, so each fine reference is within four LSB of VH when VH is sampled and moves at most that far
  afterwards. Ports added: escflash_mux4 P TRK TRKB; escflash_decode SEL; escflash_clkgen SEL.
- **FRZ has CKBC's timing.** The freeze latches are transparent exactly while the coarse comparators evaluate
  (FRZ low) and hold otherwise, through the register edge at CLK's rise: a coarse latch that resolves late can
  no longer change Q1 Q0 under the encoder's flip-flops. The select enable SEL is the separate signal that the
  plan's FRZ also carried.
- **The decode takes TEST and SEG on CKR** (the buffered clock), not on the CLK pin, to keep the pin's load
  to one buffer: three latches that follow the pins while CKR is high (track) and close at CKR's fall, so the
  value in force is the one at the conversion's start and holds through it (DR8). They are latches, not
  master-slave flip-flops: their outputs are read only through the freeze latches, which are shut while CKR is
  high, so a flip-flop would add devices and no function.
- **Comparator tails doubled** (third cut of escflash_comp): 103 uA each at tt, six tails about 0.74 mW
  against the 0.4 mW of the plan (+0.34 mW), to speed the first stage. The macro's estimate stays far under
  2.5 mW (the power row gives the figure).
- **Ladder at 1.62 kohm, not 4.4 kohm** (design review DR14): the end drop through 25 ohm grows from 0.1 to
  about 0.25 LSB at each end, a gain error only.
- **Clock phases at tt** (escflash_clkgen, `clkgen_timing`): TRK falls 60 ps after CLK's fall, CKBC and FRZ
  low from 139 to 605 ps (window 467 ps, 652 ps at slow, 374 ps at fast), SEL rises at 805 ps (200 ps after
  FRZ, for the decode's count after a late coarse decision), CKBF falls at 1214 ps (1756 ps at slow, later
  than the plan's 1.2 ns: the fine decision then ends after CLK's rise at slow, a miss listed with the slow
  rows).



## Failures met while building the converter (issue: whole converter at transistor level)

Figures come from `signoff sim CONFIG BENCH --corner C` runs of 2026-12-22 on the bench named; CONFIG was
signoff/escflash.toml or a private copy of it that lists the same cells (each block's designer ran one).

- **Comparator too slow for its windows** (DR7, DR12, DR13). First cut: 710 ps at tt and 1005 ps at slow for a
  1 mV decision (`comp_speed`). Cause: the latch nodes charge from 0 V to the NMOS threshold before they
  regenerate, and the detector (gate LA, source LB) needs LA - LB above a threshold, which the low latch swing
  at the bottom of the range gives slowly. Fix, two cuts: twice the tail current and wider isolation devices
  (second cut: 546 ps at tt), then a double-tail detector: LA and LB drive NMOS inputs of a second-stage CMOS
  latch precharged high, which needs only LA, LB above a threshold (third cut: 428 / 426 / 490 ps at 0.45 /
  0.25 / 0.075 V at tt; 685 ps at slow, still over 400 ps; `comp_coarse`: no late 2.5 mV coarse decision at
  tt, 4 of 6 late at slow). Tried and dropped: a PMOS-input second stage (its drain coupled back into LB and
  turned a 1 mV decision at fast); weaker resets (the reset became bistable at slow_hot); an LA-LB equaliser.
- **DR15 still open.** V(CS) - V(D1) at 0.05 V is 71 mV at tt and 47 mV at slow against 100 mV
  (`comp_speed`): the isolation PMOS with its gate at VSS needs more |Vgs| than the pair. Its own well tied to
  its source (no body effect) gave 4 mV; a larger pair |Vgs| would break the tail-drop budget at slow.
- **The DR1 kick read inside the switch's edge.** The step bench first read VH at TRK's mid-fall and reported
  0.7 to 1.0 LSB; VH there is still inside the T/H switch's own feedthrough (it dips 8 mV and returns). Fix:
  the held value is read once TRK is below 10 % of VDD plus 30 ps for the dummies (meas/post.py, with a
  test). What remains is the real figure (0.08 LSB at tt, against 0.05: listed).
- **Coarse window too short at tt.** The first clock generator gave a 376 ps coarse window at tt
  (`clkgen_timing`) against 407 ps for a 2.5 mV coarse decision; in the ramp at tt (`ramp`) a coarse bit kept
  its previous value up to about 1.25 LSB past taps 4, 8 and 12 and codes 4, 5, 8 and 12 were missing.
  Fix: the window's rppd from 12 to 19 um (467 ps at tt).
- **Taps dragged by the three muxes** (DR5, DR14). In the step at tt the fine references were still 15 to
  30 mV off at CKBF's fall after a change of segment. Cause: the 4.4 kohm ladder and the mux nodes; the
  three muxes draw from the shared ladder together. Fix: ladder segments w 11 um (1.62 kohm): `mux_settle` at
  tt 0.31 -> 0.043 LSB for one-segment moves 550 ps after the selects.
- **Decode too slow: a wrong segment selected for 100 ps.** First cut (222 devices): a coarse bit that settled
  about 150 ps before FRZ's rise reached Q about 500 ps later; SEL rose first, so the previous segment's
  select came on, dragged Y by 26 mV, and the code was one LSB high (step at tt). A second cut by another
  hand (150 devices) turned its selects off too slowly. Fix, third cut (170 devices): a transmission-gate
  freeze latch behind a small input inverter (the comparator's output drives 2.4 fF), the count's thermometer
  one gate from the latch nodes, selects as NAND(SEL, ...) and an inverter; SEL moved to 200 ps after FRZ.
  `decode_check`: 0 errors at tt, 1 at fast (a coarse bit changing within 40 ps of FRZ's rise: Q settles
  later than the bench's 100 ps check), more at slow (listed).
- **Nodes shorted by letter case.** The decode's stack nodes U1b, S1b, U3b and S2b were the outputs U1B, S1B,
  U3B and S2B to ngspice, which ignores case: the run drew 2 mA. Fix: stack nodes named NAME_m1, NAME_m2.
- **Encoder setup at slow.** With the kit's dfrbp_1, 12 of 32 codes failed with the inputs 0.3 ns before the
  register edge at slow (`enc_check`). Fix: own static master-slave flip-flops of 16 devices: 0 errors at tt
  and slow, and 68 fewer devices in the converter.
- **Clock generator** (from its block runs): TRK fell 181 ps after CLK through the kit's nand2_2 into two
  inv_16 (fix: a NAND of transistors, 60 ps); the RC delays still move +43 % / -23 % from tt over corners
  (partly fixed: falling RC node into a strong-NMOS receiver; open); the operating point failed at slow
  (fix: .nodeset in the bench); edges reach 62.6 ps at slow_hot against 60 (listed).
- **Simulation time** (DR11). At the configuration's reltol 1e-4 one conversion of the whole converter took
  11 s (a 256-conversion ramp about 48 min on one core). With reltol 1e-3, the KLU solver and a 100 ps step
  limit, set in the converter decks only: 3.2 s a conversion; VH held at sampling moved by 0.7 to 0.9 mV
  (0.03 LSB), the same for every code, against the 1e-4 run (step deck, tt, seven conversions compared; 3e-4
  gave 0.2 to 0.3 mV). The ramp at tt then took about 13 minutes of wall time on one core while other runs
  shared the machine (18:31 to 18:44); the signoff run holds about 39 ramp-lengths (31 ramps at tt, 4 corner
  ramps, the 250 MS/s ramp, the test-mode bench of about two ramps, steps). The clean-clone CI run of 2026-12-22 took 4580 s on 8 cores
  (the test-mode bench, about two ramps long, runs last and sets the end).

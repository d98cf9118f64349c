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

## Failures met in closing the corners and drawing the core (issue: corners, mismatch, drawn core)

Figures come from `signoff sim CONFIG BENCH --corner C` runs of 2026-12-22, on the bench named; CONFIG was
signoff/escflash.toml or a private copy of it listing the same cells, with trial netlists where said.

**Comparator, fourth cut** (escflash_comp, 44 devices). Tail 160u (243 uA at tt), pair 10u/0.4u, isolation
6u, cross pair 3u, resets 1.2u/0.26u, detector inputs 1u/0.2u, and an output gate OUT = not (R + QB SB) that
rises one gate after the detector instead of three. `comp_speed`: 350 / 417 / 458 ps (top / mid / bottom) at tt,
592 / 391 / 411 ps at slow (third cut 685 / 615 / 702); DR15 V(CS) - V(D1) 194 mV at tt, 135 mV at slow (was 71
and 47); `comp_coarse`: no late 2.5 mV coarse decision at any corner (t_coarse 285 / 392 / 407 / 214 ps at
tt / slow / slow_hot / fast). Offset over 10 samples at tt: sigma 8.06 / 3.36 / 2.53 mV at vcm 0.075 / 0.25 /
0.425 V, mean -9.4 / -8.4 / -8.3 mV. Failures met on the way:
- *Reset latched with twice the tail current*: the 0.3u resets could not hold LA and LB against the cross pair at
  slow (LA 0.05 V, LB 0.73 V with CKB high). Fix: resets 1.2u/0.26u.
- *Three gates from the detector to OUT* (S, QB, OUT): about 185 ps at slow, rising decisions 120 ps slower
  than falling ones. Fix: the output gate above (483 -> 407 ps on that trial).
- *Wider isolation devices lower D1 but slow the latch*: 24u isolation gave DR15 116 mV but 1049 ps at slow; the
  latch nodes must climb to the NMOS threshold from D1's level. Not fixed in this topology.
- *Longer latch and detector devices* (L 0.5u for the lower threshold): 911 ps from the added capacitance.
- *A strong detector cross PMOS (1u)* latched early wrong splits: forced conversions wrong at vcm 0.075 V in 2 of
  5 samples. Fix: back to 0.2u.
- *Strong-inversion pairs at the bottom of the range*: 12u and 16u pairs at L 0.5u gave wrong 1 mV decisions at
  0.075 V: INN, behind 1.5 kohm and 40 fF, moves +9 mV in the first 50 ps of evaluation against +3 mV on the held
  INP, a 6 mV differential kick. 8u and 10u pairs at L 0.4u decide right.
- *An offset outlier from the resets*: 0.6u/0.13u resets (sigma Vt about 14 mV) gave one sample at -23.6 mV at vcm
  0.25 V. Fix: 1.2u/0.26u.
- *DR15 met in reset does not keep the pair saturated while it evaluates*: D1 follows LA up; at 0.075 V the
  isolation devices' overdrive sets sigma (4u: about 12 mV and a sample with no trip point; 6u: 8.1 mV; 12u/0.26u:
  6.2 mV on 5 samples but 793 / 587 / 935 ps at slow). Open: offset_sigma at 0.075 V.
- Tried and dropped: the isolation well tied to its drain (DR15 105-141 mV, but the losing side forward-biases and
  decisions were lost); a differential detector for the R/S hazard (twice the delay, a wrong decision at fast); an
  LA-LB equaliser (sigma 5.2 mV and slower); L 0.13u detector inputs; a shorter tail.
- Open, the architecture's rule that the SR latch ignore the common rise of both latch nodes: SA and SB fall
  together before they split, and min(R, S) reaches 1.05 V at tt, 0.17 V at slow, 0.85 V at slow_hot, 1.31 V at
  fast (scratch deck of the comparator alone); the decision still ends right.

**Clock generator, decode and mux** (timing at the slow corners).
- *CKBF at 1.76 ns at slow*: the 19u window gave 652 ps at slow, six inverters put SEL 327 ps after FRZ, CKBC fell
  121 ps after TRK. Fix: SEL three gates from the window's end like FRZ, a stronger input buffer and NANDs, the
  window rppd driven by an inv_4. A first cut with a 9u window and a 16u CKBF delay (window 325 ps at tt, CKBF
  942 ps at tt, 1369 ps at slow) broke the converter at tt: step 7 code errors and a VH kick of 0.23 LSB
  (`step`, tt), against 0 with the earlier clock generator and the new decode and mux (trial configs mixing old
  and new netlists). Fix: window 14u, CKBF delay 26u (CKBC 117-513 ps, SEL 600, CKBF 1142 at tt; 177-733, 881,
  1629 at slow): step 0 code errors at tt and at slow.
- *Edges above 60 ps* (62.6 ps at slow_hot, 95 ps on SEL once its bench carried the real decode). Fix: larger
  drivers and smaller select NANDs: worst edge 53.6 ps at slow with the 14u/26u delays.
- *The mux bench's ideal selects hid a tap kick*: with the real decode and clock generator the old mux read 0.57 LSB
  at tt: the decode's S_kB falls one gate before S_k rises, and the tap-side dummy (as large as the NMOS) and the
  PMOS overlap pull the tap about 4 LSB down; it recovers through the ladder in about 100 ps. Fix: dummy 0.5u,
  PMOS 1u (dummy 6u / 3u / 2u / 1u / 0.5u: 0.69 / 0.45 / 0.33 / 0.21 / 0.13 LSB at tt).
- *Mux slow at the top taps at slow* (0.43 LSB with the 3u NMOS). Fix: NMOS 6u ng 4; a 16u ladder segment helped
  little (0.136 -> 0.116 LSB).
- *Decode slow at slow* (18 errors at slow, 16 at slow_hot, `decode_check`): seven gates from C to Q0 and the latch
  written through a transmission gate from a 0.6u inverter. Fix, partial: clocked inverters write the latch from
  the pin, Q1 one gate from the latch node, the select terms on their own rail (186 devices): 5 errors at slow
  and slow_hot, all the bench's check 1 (Q0 settles 140-170 ps after FRZ against 100 ps). The comparator's
  output now drives about 5 fF a C pin (2.4 fF before).
- *Select hazard with late terms*: a term settling after SEL turned a wrong select on, held by 1.5u pull-ups.
  Fix: 2u pull-ups and stronger term gates.

**Simulation time, DR4 and the T/H bench.**
- **Trapezoidal integration breaks at fast.** To shorten the ramp, the converter decks were tried with
  method=trap (ramp deck cut to 28 conversions, `signoff sim build/lead/speed.toml`, private copy): 50 s
  against 73 s with gear at tt, VH within -0.35..+0.66 mV of a reltol 1e-4 run (gear at 1e-3: +0.5..+1.0 mV),
  but at fast it stopped at 0.1 ns with 'timestep too small' (node vrefl). Kept: gear. Also tried at tt,
  no gain: a 200 ps step limit (71.9 s), vntol 1e-5 with abstol 1e-10 (71.7 s), trtol 10 (71.2 s). Device
  evaluation is 93 % of the run (644 MOS: comparators 240, decode 176, encoder 102, clock generator 72).
- **DR4: a coarse decision on its trip point gives codes 5 and 6 for an input on tap 8** (`dr4_freeze`, tt,
  before this issue's block changes): with the input bisected to within 1.2 uV of the converter's transition 8,
  after a conversion above (code 9), the fine comparators saw references that had not settled: 3 of 56 test
  conversions read 5 or 6. An undecided C2 at FRZ's rise reaches the freeze latch undecided, and the latch
  and the count resolve late, so the selects and the mux outputs come late. At slow, with the fourth-cut
  comparator and the 14u/26u delays, 5 / 6 / 5 of 56 test conversions were wrong at taps 4 / 8 / 12, most after
  a conversion above, reading far below 4k-1 (`dr4_freeze`, slow). Not mended; the row is listed.
- **T/H bench unloaded and ideally clocked** (issue repair 3). benches/th_settle.sp drove TRK from ideal 50 ps
  edges and left VH bare. Fed by escflash_clkgen through rs_clk and loaded by the six comparators' inputs and
  the three muxes' precharge gates, the full-scale step settles to 0.29 LSB at 1.5 ns at slow (0.003 at tt),
  against 0.05, with the clock generator of that moment (9u/16u delays): TRK rises 442 ps after CLK's rise at slow (its NAND waits for the delayed select-off signal,
  break before make), which leaves the switch about 1.06 ns. Its droop measure also spanned a track phase;
  it now runs over one hold. Pedestal variation 0.18 LSB at tt, 0.15 at slow (the budget says 0.1).

**Converter step at slow_hot and fast** (after the 14u/26u delays: step 0 / 0 / 3 / 1 code errors at tt / slow /
slow_hot / fast on schematics).
- *Coarse decision taken during the sampling edge's disturbance at fast* (11 -> 4 read 3): VH dips about 30 mV at
  TRK's fall (the switch's feedthrough) and returns 25 ps later; while it is low, c1's pair drain D1 charged 12 mV
  above D2, and with CKBC falling only 38 ps after TRK that charge went into LA and decided the latch against a
  +10 mV input. Fix: an inverter pair ahead of the window NAND and its driver; CKBC now falls 117 / 184 / 80 ps
  after TRK at tt / slow / fast (outside the plan's 50-100 ps at tt and slow; its lower end was the real limit).
- *Select terms after SEL at slow_hot* (5 -> 10 read 11, 14 -> 7 read 6, 6 -> 8 read 10): a coarse bit resolving
  about 250 ps before FRZ reached the select terms about 430 ps after FRZ through a slow latch write and an
  under-sized term rail into about 20 fF, so the previous segment's select came on. Fix: term rail 2.5u/5u,
  clocked inverters' enables 3u/6u, NMAJ pull-downs 2.5u, Q1's majority gate off the latch node (188 devices).
  Select settling 438 -> 174 ps at slow (`decode_check`); Q now settles later after the freeze, so the bench's
  check 1 (Q 100 ps after FRZ) counts 17 errors at slow and slow_hot (5 before). Step: 0 code errors at all four
  corners (`signoff sim` of a private copy, schematics); CKBF falls at 1205 / 1728 / 1639 / 939 ps at tt / slow
  / slow_hot / fast; 250 MS/s at slow still 15 errors (CKBF too late for a 2 ns period).

**The drawn core** (layout/escflash.tcl; `signoff run signoff/escflash_core.toml`: DRC, LVS and core_decisions met,
SIGNOFF PASS). Failures met, first pass then second:
- *Metal2 too close on small devices*: the generator's gate via sat too close to the drain via under 0.58 um a
  finger. Fix: gate contact moved 0.45 um out, with an own via.
- *pSD.i / pSD.j*: with the gate contact on top only, the guard ring came within 0.22 um of the gate. Fix: ring
  pushed 0.45 um away.
- *M1.b and M1.d*: adjacent gate pads at minimum pitch, too little Metal1 on small devices' contacts. Fix: narrow
  own gate vias, Metal1 patches.
- *Wrong device width*: Tcl's integer division (6/4 gave 1); LVS caught it. Fix: double().
- *Latch nodes at about 90 fF*: every net's vertical at the cell's right edge. Fix: verticals near their devices,
  aligned device groups (19.5 fF).
- *Clock coupling*: CKB coupled 3.25 fF onto LB, 14 wrong decisions at tt in `core_taps`. Fix: clock tracks behind
  a VSS shield track.
- *Pair imbalance and SA-SB coupling (10.4 fF)*: neighbouring tracks and spines 0.6 um apart. Fix: no neighbour
  track beside a pair net, mates three slots apart, an LA trim chosen with `core_taps` at slow (4.7 fF).
- *F3 always 0*: Y3's track ran beside CKBF (11.6 fF). Fix: mux outputs on the lowest levels behind an empty
  level; comparator-only nets above the muxes at 4.5 um pitch.
- *core_decisions 5 at slow and slow_hot* (first pass, +0.5 LSB decisions read 0): wiring on LA/LB 19.5 fF, SA/SB
  30.5 fF, Y 42 fF. Fix (second pass): LA/LB 18.2/19.1, SA/SB 19.7/19.6, Y 33 fF: 0 at every corner.
- *Dummies impossible with ng = 2 drawn A B B A*: each pair device drawn as 4 fingers of W/4, sources outside,
  shorted dummies at both ends; LVS sums parallel widths.
- *Open: the extracted comparator is too slow at slow.* `comp_coarse` on the extraction: 2.5 mV decisions in 664
  to 852 ps against 392 ps on the schematic; on the first pass the rising 1 mV decisions of `comp_speed` were
  lost at slow. Every node carries 14 to 20 fF, from a device a ring and a stub to a channel track for every
  terminal; a compact comparator (shared diffusion, compact latch cells) is the next step. Until then the
  converter's rows run on the schematics (pending: extracted_core).
- *Extraction size*: Magic writes every finger as a device: the core's extraction holds 615 transistors for the
  schematic's 309, which would make every converter run about 1.5 times longer. layout/merge_fingers.py joins each
  transistor's fingers (same model, gate, bulk, length, source and drain nets) into one device; on the first
  extracted comparator `comp_speed` at tt gave 682 ps merged against 719 ps unmerged (5 %).
- *Power with the wiring*: `power` at tt on the first pass's extraction gave 2.83 mW against 2.5 (2.47 mW on the
  schematics); a 120u tail gave 2.08 mW on schematics but a code error at tt in the step. Kept 160u; the power of
  the extracted core stays to be judged once it is simulated in the converter.

**Third layout, decode and encoder, mux bench** (runs of 2026-12-23: `signoff sim CONFIG BENCH --corner C`, CONFIG
signoff/escflash.toml or a private copy naming trial netlists or extractions; extractions by `make extract`).
- *The extracted comparator, third layout* (layout/escflash.tcl: devices of one type and body share one guard ring
  drawn by the script, each row mirror-symmetric about the cell's axis with mirrored tracks and spines, the cross
  pair as mirror images side by side; 37.1 x 77.5 -> 19.9 x 70.1 um). Wiring per node (merged extraction): LA/LB
  16.5/16.0 -> 8.1/8.0 fF, SA/SB 17.3/17.2 -> 9.4/9.4, R/S 13.2/13.8 -> 7.6/7.5, Q/QB about 12.5 -> 7.4, CS 49.7 ->
  30.7 (about 20 fF of it the tail's own strips). `comp_coarse` on the extraction: 504 to 551 ps at slow (6 of 6
  late in the 480 ps window; the second layout 618 to 761), 384 ps at tt, 527 to 572 ps at slow_hot (6 late), 280
  ps at fast; `comp_speed` at slow 803 / 542 / 605 ps (top / mid / bottom; schematic 592 / 391 / 411); offset at tt
  without mismatch -7.8 to -8.2 mV (schematic -8.3); `core_taps` 0 at every corner; `signoff run
  signoff/escflash_core.toml`: SIGNOFF PASS. Failures met: contact cuts of neighbouring generator rings overlapped
  (Cnt.b, pSD; fix: ringless devices in one drawn ring); pairs' tracks crossing the axis on neighbouring levels
  saw different neighbours (LA-CKB 1.28 against LB-CKB 0.42 fF; fix: the levels beside them kept free); CKB's
  spine beside INP and INN (4.2 fF each; fix: clock spines placed first with three free slots either side); a trim
  past the cell's edge shorted LB to the next comparator in the core (fix: trims towards the axis); CKB on one side
  of the LA/LB crossing moved the offset by about 16 mV and no single trim suited tt and slow (fix: a clock track
  on each side, about 30 ps slower at slow).
- *Which wiring costs the time* (`comp_coarse` at slow on the schematic comparator with the second layout's wiring
  added to ground per group of nodes, private configs): none 392 ps; LA/LB 16 fF 595 ps (5 late); SA/SB 17 fF 493
  (2 late); the SR latch and output nodes 481 (1 late); CS, D1, D2 404; CKI and F 400; all together every
  decision late. The latch nodes cost about 12 ps a fF, the detector nodes about 6.
- *The converter on the third layout's extraction* (private copy of signoff/escflash.toml with the two [[cell]]
  entries, T/H and clock generator of that hour): `step` 9 code errors at tt and 13 at slow (the second layout: 17
  and 16); with the final T/H, clock generator, decode and bias, 11 at tt. At tt the coarse outputs cross mid-supply 443 to 501 ps after CLK's fall (schematic 353 to 393), 90 to 150
  ps before FRZ's rise; the freeze latches then resolve late, the decode's selects rise 350 to 450 ps after SEL
  and a wrong one comes on first for up to 100 ps (0 -> code 3 for an input of 5.5 LSB), and the mux outputs are
  0.4 to 0.9 LSB off at CKBF's fall. Not mended; the converter's rows stay on the schematics (pending:
  extracted_core).
- *T/H: the bootstrapped switch* (DR6, DR1; escflash_th and the TRK driver in escflash_clkgen). A first cut (C_B 20 x
  20 um, NMOS 16u, the PMOS kept) settled to 0.028 LSB at slow (`th_settle`), but VH moved 0.37 LSB at tt between
  the hold read and CKBF's fall (`step`; 0.54 at slow): its gate was pulled down through an inverter and a
  cascode, so the switch shut about 50 ps after the read; the bootstrap capacitor's bottom plate was pulled down
  while its input device still conducted, dragging VIN 42 mV; and the PMOS dummy, two stages behind TRK, moved VH
  4 mV around the read. Fix: the gate pulled down by TRK itself through a 24u cascode (gate VDD), the bottom plate
  released only after the gate is low, the PMOS and its dummy removed, NMOS 36u, C_H 30 x 30 um for DR1 (28 x 28
  gave 0.049), C_B 23 x 23, the compensation capacitor on TRKB. Then TRK's edges were 86 to 95 ps (the gate's
  charge flows into TRK): a 32u NAND into three inv_16. Also met: a 32u NMOS without a scaled compensation
  capacitor (pedestal -12.8 mV, 11 code errors in the step at tt); a 4.55 um compensation capacitor (-8.8 mV at
  fast, 3 code errors there; 4.8 um: -6 mV, 0); the gate pulled down from TRKB instead (too late, 0.37 LSB).
  Result: `th_settle` 0.033 / 0.037 LSB at slow / slow_hot, pedestal variation 0.018 LSB at slow, droop 0.007
  LSB at slow_hot; `step` vh_kick 0.047 LSB at tt (0.10 at slow and slow_hot, printed), 0 code errors at every
  corner. The macro's power rose to 2.56 mW at tt; the bias resistor 53u -> 58u (tails about 8 % lower) brought
  it to 2.45 mW (`power`, tt) with the 1 mV decision at slow 592 -> 597 ps. Terminal pairs at fast (scratch deck
  of th_settle with every node saved): gate-source, gate-drain and drain-source within VDD plus 0.15 V of edge
  overshoot, as in the plain inverters; the switch's gate-bulk and the cascode's drain-bulk reach VDD + VIN.
  After the clean-clone run of 06:25 the two parallel bottom-plate pull-downs (1u and 6u, the same nets since the
  1u one moved to DND) became one 7u device; `th_settle` 0.033 / 0.037 LSB at slow / slow_hot, `step` 0 code
  errors at every corner with vh_kick 0.047 LSB at tt, `power` 2.448 mW at tt, `ramp` (no mismatch) at the four
  corners below: the same figures to the digits quoted here.
- *Decode and encoder, fewer devices* (for CI time, DR11): escflash_decode 188 -> 134 transistors (test mode through
  the freeze latches' inputs, SEG0, SEG1, SEG1 whose ones count is SEG; transmission-gate test writers; weak
  keepers in the TEST/SEG latches; Q1 and Q0 from the select terms' rail), escflash_enc 102 -> 82 (mirror carry
  and sum gates, four static 12-device flip-flops with a local clock chain); the converter has about 576
  transistors (650 before). `decode_check`: 0 / 8 / 7 / 0 errors at tt / slow / slow_hot / fast (17 at slow and
  slow_hot before), all check 1 (Q later than 100 ps after FRZ's rise, after a falling coarse bit: five gates from C
  to Q0); `enc_check` 0 at every corner; `step` 0 code errors at every corner. Failures met: count and selects hung
  on the latch nodes (about 20 fF each: writes of 250 ps at slow); a test-mode transmission gate in C's path (+60
  ps); a select tree with a shared SEL foot (its inner nodes stay charged: over 300 ps at slow); writers clocked by
  FRZ directly (a C 40 ps before FRZ half-taken at fast); the write enable's NOR pull-ups of 2.4u opened the
  writers about 250 ps after FRZ's fall at slow (a fault of the earlier decode; fix: 6u, errors at slow 15 -> 8);
  encoder latches switched at CKR's own edge (16 setup errors at slow; fix: three gates of local clock, 0).
  The bench's sel_settle_ps times only conversions that pass every check, so it rose (174 -> 229 ps at slow) as
  more conversions passed; over all 38 conversions at slow the worst SEL-to-select time fell from 414 to 317 ps
  (the decode designer's copy of the deck). Its overlap figure (two selects above VDD/2 together) is 1 at slow
  and slow_hot, with the earlier decode too: printed, no row (design review table, F6).
- *The mux bench read its reference inside a select edge* (DR5). `mux_settle` compared each Y at CKBF's fall with
  its tap read at SEL's mid-rise; the decode's S_kB edges start before that and pull the taps by 1 to 5 mV there,
  which return to their static value within about 1 ns (tap 6 at tt: +1.50 mV from its ideal value before SEL,
  +2.2 to +5 mV at SEL's rise, +1.50 mV again once settled). Against the tap at CLK's fall (the selects off for
  half a period, no select edge yet) the one-segment moves are 0.070 / 0.055 / 0.060 / 0.087 LSB at tt / slow /
  slow_hot / fast (0.133 / 0.144 / 0.112 / 0.144 against the old reference); the far-end moves 0.16 / 0.09 / 0.14 /
  0.19 (printed). Fix: the bench reads the tap at CLK's fall.
- *Tried for simulation time, no gain*: gear maxord 3 and 4, and bypass=1, in the step deck (eight conversions
  at tt: the same 1375 time points, 25 to 27 s each).

## Failures met in building the model, the test logic and the datasheet

Figures come from `signoff sim CONFIG BENCH --corner C` runs of 2026-12-23 on the bench named; CONFIG was
signoff/escflash.toml or a copy of it listing the same cells and benches.

**The model** (model/escflash.sv, meas/characterise.py, meas/model.py).
- *Pedestal read with the coarse comparators in reset*: the first characterisation read the T/H's pedestal with
  the coarse comparators idle, so it missed what their evaluation leaves on VH (DR1's kick); the model's fine
  transitions sat one ramp step low and `model_levels` gave 0.125 LSB at tt. Fix: the clock and T/H deck lets the
  coarse comparators convert and reads the pedestal at CKBF's fall; the coarse offsets take VH's move between
  CKBC's fall and CKBF's fall. `model_levels` 0.0625 LSB at tt, the worst transition one ramp step off.
- *Model noise against a noiseless transient*: ngspice's devices are silent in transient, so `model_levels`
  compares the model with its noise at zero; with the noise the figure moves by one ramp step (0.125 LSB, printed
  as level_err_with_noise_lsb).
- *Noise bandwidth*: 1/(2 t0) gave 2.6 mV, but t0 depends on the chosen V_swing. Fix: 1/(2 t_d), t_d the decision
  time at 1 mV: 0.64 mV at tt and 0.52 mV at slow, an estimate from .noise.
- *Mux time constant read at CKBF's fall*: at tt the mux had settled below the resolution there. Fix: mux_tau is
  half the time from SEL's rise to e^-2 of the move. At 0.45 V the mux settles with 130 to 150 ps at tt against
  35 to 50 ps lower in the range; the model takes the largest.
- *Simulators' quirks*: Icarus 13 compares a byte with an escaped literal such as "\t" wrongly and crashed on a
  string index past the end; Verilator's $sscanf returns -1 on a line with fewer fields than its format. Fix: the
  parameter reader splits each line by character codes.
- *A command bench starts in the project's root with no .spiceinit*: its first probe wrote files there. Fix: the
  characterisation works in its run folder and writes its own .spiceinit (one thread, the kit's OSDI models).
- *Offsets in the surroundings against the offset bench*: the characterisation finds +0.1 to +0.7 mV for every
  comparator (a third of the present C_H, the real T/H's pedestal taken apart), where `offset` gives a mean of
  about -9 mV with its share of the first T/H's switch and 23 um capacitor. The transistor ramp agrees with the
  characterisation (`model_levels`); F3's cause is reopened for the comparator's next cut, whose offset bench
  takes escflash_th's own netlist.
- Cost, one core: characterisation 4.2 core-minutes at tt and 4.4 at slow; `model_levels` about 16 (its
  transistor ramp 11 to 13, run after the characterisation so that the bench holds one core); `model_sndr` about
  5; DR9 (`make model-dr9`) about 9.

**The test logic** (rtl/escflash_test.sv, tests/logic/, flow/).
- *One incrementer behind a 16:1 mux of the counters*: a 4.3 ns path at the slow Liberty corner (setup slack 0.39
  ns of 5 ns with the 5 % derate). Fix: a saturating incrementer for each counter, enabled by a one-hot of the
  registered code: setup slack 0.85 ns at slow.
- *Hold at the fast corner*: with HOLD_SLACK_MARGIN 0.05 the worst hold slack at fast was 0.072 ns (the reset
  synchroniser); 0.1 gives 0.117 ns (`flow`).
- *Detailed routing sets the flow's cost*: about 4.5 of its 6 single-thread minutes, with 600 to 1000 Metal2
  shorts and spacing faults in the first pass that clear by the fourth; 30 % utilisation instead of 40 % did not
  help (9.3 minutes).
- *Icarus 13*: no associative array indexed by a string (the bench keeps its parameters in two arrays), and an
  element of an automatic task's local array passed as an output read X and once crashed vvp (read into a scalar
  first).
- Cost, one core: `test_logic` 0.2 core-minutes, `flow` 6.

**The datasheet's runs.**
- *Power split against the power bench*: the group totals of `power_split` give 2.4448 mW against `power`'s
  2.4484 mW at tt. Both decks at reltol 1e-4 (copies) give 2.446 mW and no group moves by more than 1 uW, so the
  gap is the step control at the converter decks' reltol of 1e-3, not the wiring.
- *Ramp at 250 MS/s without mismatch*: 0 code errors at tt, slow_hot and fast, 3 at slow (`ramp --samples 0` at
  the four corners).

## Crossings (`make crossings`, outside CI)

Run on 2026-12-22 (part 1, clock generator with its 14u/26u delays before the last change) and 2026-12-23
(part 2, the final clock generator and decode) on the schematics (comparator fourth cut), corners of signoff/crossings.toml: x_ss_cold (ss, 1.08 V, -40 C, typical passives), x_ff_lowv_hot
(ff, 1.08 V, 105 C), x_ss_bcs (ss, 1.08 V, -40 C, bcs resistors and capacitors), x_ff_wcs (ff, 1.32 V, -40 C,
wcs). Part 1 (`signoff sim signoff/crossings.toml th_settle comp_speed comp_coarse enc_check --corner ...`):

| bench | x_ss_cold | x_ff_lowv_hot | x_ss_bcs | x_ff_wcs | budget |
|---|---|---|---|---|---|
| th_settle settle_err_lsb | 0.262 | 0.0016 | 0.215 | 0.0030 | 0.05: fails at both ss crossings, as at slow (F2) |
| comp_speed t_dec_ps (top) | 587 | 536 | 582 | 323 | 400: fails at three, as at slow (R1) |
| comp_speed vcsd_lo_mv | 140 | - | - | 219 (least 140) | 100: met |
| comp_coarse coarse_late | 0 | 0 | 0 | 0 | 0: met (t_coarse 386 / 458 / 380 / 230 ps) |
| enc_check enc_errors_setup | 0 | 0 | 0 | 0 | 0: met |

Part 2, on the final clock generator and decode (`signoff sim signoff/crossings.toml mux_settle clkgen_timing
decode_check --corner ... -j 1`):

| bench | x_ss_cold | x_ff_lowv_hot | x_ss_bcs | x_ff_wcs | budget |
|---|---|---|---|---|---|
| mux_settle mux_err_seg_lsb | 0.138 | 0.107 | 0.132 | 0.152 | 0.1: fails at all four, as at the locked corners (R2) |
| mux_settle mux_err_far_lsb (printed) | 0.185 | 0.184 | 0.179 | 0.240 | printed |
| decode_check dec_errors | 17 | 0 | 17 | 0 | 0: fails at both ss crossings, as at slow (check 1) |
| decode_check sel_settle_ps | 174 | 129 | 174 | 86 | 150 |
| clkgen_timing edge_max_ps | 53.6 | 38.8 | 53.6 | 25.7 | 60: met |
| clkgen_timing CKBC low / SEL / CKBF (ps) | 274-810 / 958 / 1669 | 181-579 / 659 / 1213 | 274-787 / 936 / 1609 | 124-473 / 528 / 1040 | |

No block stops working at a crossing; the misses are the same as at the slow corner and stay listed under their
rows (dr5_mux_settle, dr6_th_settle, dr7_comp_speed, decode_errors). The crossings add no row. At x_ff_lowv_hot the comparator's rising decisions are the slow ones
(579 ps at the bottom of the range against 276 ps falling).

Part 3, on 2026-12-23 after the bootstrapped T/H, its TRK driver, the 134-transistor decode, the 82-transistor
encoder, the 58u bias resistor and the mux bench's new reference (`make crossings`, all seven benches):

| bench | x_ss_cold | x_ff_lowv_hot | x_ss_bcs | x_ff_wcs | budget |
|---|---|---|---|---|---|
| th_settle settle_err_lsb | 0.026 | 0.0019 | 0.022 | 0.0023 | 0.05: met |
| th_settle pedestal_var_lsb | 0.020 | 0.0044 | 0.025 | 0.049 | 0.1: met |
| th_settle droop_lsb | 0.0080 | 0.013 | 0.0085 | 0.026 | 0.02 at slow_hot (printed here) |
| mux_settle mux_err_seg_lsb | 0.068 | 0.074 | 0.085 | 0.088 | 0.1: met |
| mux_settle mux_err_far_lsb (printed) | 0.088 | 0.174 | 0.088 | 0.191 | printed |
| comp_speed t_dec_ps (top) | 591 | 540 | 586 | 331 | 400: fails at three (R1) |
| comp_speed vcsd_lo_mv | 136 | 213 | 141 | 177 | 100: met |
| comp_coarse coarse_late (t_coarse_ps) | 0 (391) | 0 (465) | 0 (384) | 0 (239) | 0: met |
| clkgen_timing edge_max_ps | 53.7 | 40.8 | 53.7 | 26.6 | 60: met |
| clkgen_timing bbm_sel_n / bbm_sel_p (ps) | 98 / 175 | 54 / 102 | 98 / 175 | 36 / 66 | positive: met |
| decode_check dec_errors (sel_settle_ps, overlap) | 8 (229, 1) | 0 (126, 0) | 8 (229, 1) | 0 (86, 0) | 0: fails at both ss crossings, as at slow |
| enc_check enc_errors_setup | 0 | 0 | 0 | 0 | 0: met |

No block stops working at a crossing; the misses are those of the slow corner (dr7_comp_speed, decode_errors).

## CI wall time (DR11)

The clean-clone run of `.ci/run` on 2026-12-23 (00:38 to 01:57 UTC) took 4722 s on 8 cores, exit 0, SIGNOFF PASS
for signoff/escflash_core.toml and SIGNOFF OPEN for signoff/escflash.toml: over the 75-minute ceiling of the plan
and far over its 30-minute aim. The 35 ramps (30 mismatch samples, four corners, 250 MS/s) took about 13 to 14
minutes of one core each, the test-mode bench (two ramps long) started at 01:30 and ended last, and the DR4 bench
added three runs of about 10 minutes at slow. A converter conversion cost about 3 s of one core, 93 % of it in the
644 transistors' model evaluation; trapezoidal integration (30 % faster) failed at fast.

The next clean-clone run (2026-12-23, 06:25 to 07:50 UTC, after the smaller decode and encoder and the
bootstrapped T/H) took 5064 s: longer, not shorter. The converter has about 576 transistors (650 before), but a
ramp now has 46950 time points (44407 before: the bootstrap's own fast edges) and took about 15 minutes of one core
with eight runs sharing the machine; the test-mode bench started about 60 minutes in and ended last, at 84 minutes.
That run's verdict was SIGNOFF FAIL for one item, the pending row codes_ramp under which nothing failed any more
(removed since); SIGNOFF PASS for signoff/escflash_core.toml. Open: CI over the 75-minute ceiling; the levers left
are the converter decks' time points (edges of the clock phases and the bootstrap) and the test-mode bench's
place in the schedule.

The clean-clone run of 2026-12-23, 17:35 to 19:37 UTC (commit a875111, with the model, the test logic and its
flow) took 7341 s: over CI's 120 minutes. Its spec check took 6836 s and its faults 391 s (the ladder fault's
model characterisation at slow set that). The 35 ramps took about 18 minutes of one core each with eight runs
sharing the machine (638 core-minutes of about 790); the test-mode bench, queued behind them by the locked rows'
order, started 78 minutes in and ran 37, and every other run had ended 9 minutes before it. Changed after that
run, not yet timed by a whole run: the core's configuration runs beside the converter's on two cores (it took 94
s), and the ladder fault is planted at release runs only. Cost by bench in that run (core-minutes, wall time of
each run under that load): ramp 638, offset 44, model_levels 26, dr4_freeze 24, flow 9, model_sndr 8, decode_check
7, mux_settle 6, power 6, step 5, enc_check 3, clkgen_timing 2, the rest under 1; testmode 37. The lever left is the
converter decks' cost per conversion.

CI's landing run of commit 6ccac29 (2026-12-23) passed in 5951 s: under CI's 120 minutes, over the plan's 75.

We then looked for a cheaper step control. The step deck (20 conversions, tt) was run on one core with the
converter decks' options changed in private copies, each against a reference at reltol 1e-4. We compared VH
200 ps after TRK's fall, VH at CKBF's fall, CKBF's fall and the codes of 18 conversions.

| options (with KLU, gear) | time points | analysis time | VH held | VH at CKBF↓ | CKBF↓ | codes differing |
|---|---|---|---|---|---|---|
| reltol 1e-4 (reference) | 11437 | 152 s | | | | |
| reltol 1e-3 (the decks now) | 4858 | 65 s | 0.38 mV | 0.42 mV | 2 ps | 0 |
| reltol 3e-4, chgtol 1e-13 | 3388 | 55 s | 1.00 mV | 1.06 mV | 6.5 ps | 0 |
| reltol 1e-3, trtol 20 | 2896 | 44 s | 0.77 mV | 1.17 mV | 33 ps | 0 |
| reltol 1e-3, chgtol 1e-13 | 2202 | 38 s | 1.08 mV | 2.39 mV | 16 ps | 2 of 18 |
| reltol 1e-3, chgtol 1e-13, trtol 15 | 1760 | 33 s | 2.31 mV | 3.22 mV | 33 ps | 2 of 18 |
| reltol 1e-3, chgtol 1e-12 | | | | | | stopped at 54 ns, 'timestep too small' (vrefh) |

itl4 = 40 and gmin = 1e-10 left the time points and iterations unchanged (eight conversions). Each looser step
control that saves a third of the time moves the clock generator's edges by 16 to 33 ps or changes codes, so the
decks keep reltol 1e-3. A profile of the same deck (perf, four conversions) puts 58 % of the time in PSP103's
evaluation and another 14 % in its pow, log and exp calls: a conversion costs in proportion to the transistors
and their Newton iterations (about 3.9 per time point, a quarter of the time points rejected by the truncation
error). The converter has 574 transistors: comparators 264, decode 134, encoder 82, clock generator 64, muxes 45,
T/H 14. The lever left is the transistor count of the comparator's fifth cut, the decode and the encoder.

CI's run of commit a567b2b and the clean-clone run of commit ed7275a (2026-12-24, both with the step at 23
conversions, the row codes_step_fast_hot and the shorter ladder end segments of attempt 1 below) took 6066 s and
5763 s; the latter's spec check took 5581 s. Cost by bench in the latter, in core-minutes from each run folder's
deck to its log with eight runs sharing the machine: ramp 517 (35 runs of 13.5 to 15.8 minutes), offset 55 (93
runs), testmode 28, dr4_freeze 20, step 9.5 (six runs of 23 conversions, 1.3 to 1.8 minutes each), decode_check
6, mux_settle 5.5, power 4, the rest under 3 each; the project's commands (model_sndr, model_levels, test_logic,
flow) are not timed this way.

The largest time step of the converter decks (100 ps) does not set their cost. Private copies of `step` and `ramp`
with 250 and 500 ps, run through `signoff sim` on 2026-12-25 with three or four runs sharing the machine: the step at
tt took 85 / 79 / 77 s for 100 / 250 / 500 ps (4406 / 4097 / 4023 time points), the same codes, VH 200 ps after
TRK's fall within 0.19 mV and TRK's fall within 0.4 ps; at fast with 105 C 81 and 82 s for 100 and 500 ps, the
same code error; the ramp at tt 918 and 900 s, with the same fifteen transitions, DNL and INL. The time points
sit at the clock phases' edges, which the largest step does not bound, so the decks keep 100 ps.

**core_taps' operating point.** signoff noted that the core's bench reached its operating point only by
ngspice's transient fallback. At slow and fast the gmin and source stepping failed even with the decision
latches started low: with TRK low and the selects off at time zero, the three mux outputs float. Fix: each mux
output starts at the first period's input (`.ic`), and the operating point converges directly at slow and fast
(`signoff sim signoff/escflash_core.toml core_taps`, extracted core, 0 decision errors at both).

## Failures met in the comparator's fifth cut (issue: comparator fifth cut)

Figures come from `signoff sim signoff/escflash.toml BENCH --corner C` on a copy of the project that held the
cell, 2026-12-23, unless a private deck is named. The converter keeps the fourth cut until a fifth cut meets the
speed at slow.

**First attempt** (46 devices). The pair drives 4.2 kohm rppd loads (1u x 16u) from a 128u/0.5u always-on
tail. A clocked latch with PMOS inputs (4u/0.2u, tail 8u/0.13u on CKB) reads D1 and D2 straight onto LA and LB,
with an NMOS cross pair (2u/0.2u) and no current in reset. NMOS differential detectors pull the precharged SA or
SB low once LA and LB are a threshold apart, so the common rise of both latch nodes never reaches the SR latch,
which is the fourth cut's with its output gates.

| figure | tt | slow | slow_hot | fast | budget |
|---|---|---|---|---|---|
| 1 mV decision, top / mid / bottom (ps) | 396 / 403 / 410 | 519 / 547 / 560 | 626 / 646 / 655 | 260 / 265 / 283 | <= 400 at slow |
| pair V_SD at 0.05 V (mV) | 196 | 323 | 238 | 133 | >= 100 |
| tail current (uA) | 185 | 122 | 138 | 252 | +-35 % of tt |
| late 2.5 mV coarse decisions | 0 | 4 | 6 | 0 | 0 |

- Offset over 30 samples at tt: sigma 2.74 / 2.54 / 2.56 mV at vcm 0.075 / 0.25 / 0.425 V, means within
  0.26 mV (the fourth cut: about -8.4 mV), memory at most 0.023 LSB. With the mismatch of the tail, the pair and
  the loads switched off, sigma is 1.32 mV: the latch's own offset of about 4.5 mV divided by the preamplifier's
  gain of 3.4. The offset runs took about 9 core-minutes a vcm.
- Preamplifier in reset (private .ac deck): gain 2.9 to 3.5 and bandwidth 1.5 to 1.9 GHz at tt and slow; input
  capacitance 24 to 31 fF against 29 to 42 fF for the fourth cut. Noise from .noise (KLU off, fclk/1024 to
  1.25 GHz): 0.28 mV rms at tt, 0.26 to 0.27 at slow; ideal resistors in place of the rppd loads give the same.
  Power 0.27 mW a comparator at tt (0.28 for the fourth cut).
- `step`: 1 code error at tt and 3 at slow (the fourth cut: 0 and 0). At tt a 12.5 mV coarse bit reached C2 only
  90 ps before FRZ rose.

Failures on the way:
- *The latch's common kick reached the reference.* The latch tail lifts its common node by 0.42 V as CKB falls,
  and the input devices' gate charge lifts D1 and D2 by about 90 mV. M2's C_GD carried this to INN (1.5 kohm,
  40 fF) three times more than to the held INP: +2.1 mV offset and wrong 1 mV decisions. Fix: a PMOS gate
  capacitor from CKB to each drain (1u/0.2u), which gives its charge back as CKB falls; the offset stays within
  0.6 mV at every corner (1.2u overcompensated at fast).
- *VH followed the preamplifier's output.* While the muxes settle, the fine preamplifiers' drains swing by up to
  0.3 V, and their C_GD moved VH by +0.02 to -0.11 LSB with the code (2 code errors in `step` at tt). Fix:
  cap_cmim of about C_GD from each input to the opposite drain. VH then moves by a flat -0.07 LSB at tt, over
  dr1_vh_kick's 0.05.
- *PMOS StrongARM at 1.08 V* (cross PMOS in series with the inputs): 1274 ps at slow, its metastable point near
  VDD/2, about one threshold at ss, -40 C. Replaced by the NMOS cross pair.
- *PMOS differential detectors*: 645 to 704 ps at slow. Replaced by the precharged NMOS detectors.
- *Open: speed at slow.* The latch runs on tens of uA because its PMOS inputs see about 0.68 V of |V_GS| with the
  drains at 0.34 to 0.44 V. At slow the decision splits into about 125 ps of integration, 175 of regeneration,
  110 in the detector and 120 in the gates; wider inputs, lower drains, a larger latch tail and lighter gates
  each gained at most 30 ps.

**First attempt, drawn** (layout/escflash.tcl's table-driven plan, on the attempt's netlist; not committed). The
rows from the foot: tail, input pair in common centroid with dummies, the two rppd loads (each two 8 um segments in
series, drawn dummy A B B A dummy), the clock inverter, the latch, the SR latch and output gates; 16.3 x 80.8 um.
DRC and LVS were clean with EXTBlock and pSD added over each rppd after Magic, which writes rppd without them.
`core_decisions` gave 1 late coarse decision at slow_hot on the extraction (0 on the schematic core).
- *Latch nodes at 7 to 10 fF of wiring, not 3.* Wiring from the extraction: LA/LB 7.5/7.4, Q/QB 7.0/7.0, SA/SB
  7.9/8.0, R/S 10.4/10.1 fF. A track in each channel and a spine for every node, with clock tracks either side
  of a crossing pair, can't reach 3 fF. The latch cluster must be drawn by hand with local Metal1 and Metal2.
- *The extraction is 110 to 210 ps slower than the schematic at slow* (`comp_speed`, falling 205 to 210, rising
  111 to 124; `comp_coarse` 117 to 176), against 60.
- *Offset from the drawing.* -1.5 to -3.3 mV at tt from CKB and CKI onto LA and LB (0.1 to 0.2 fF apart where
  the pair crosses the axis on two levels), enough to lose the falling 1 mV decisions. The left net of a
  crossing pair on the upper level in every channel and a 3.2 um longer LA track gave back the schematic's
  offset within 0.2 mV, a trim that must be tuned again for any size change.

**Second attempt** (35 devices, schematic only, not yet in the converter: the drawn core still holds the fourth
cut). The preamplifier is the first attempt's. At ss, -40 C and 1.08 V, Vtn + |Vtp| is about VDD, so a CMOS cross
pair has no gain at its common level (an NMOS StrongARM fed by PMOS followers stalled with both outputs at 0.55 V)
and the NMOS cross pair under the PMOS inputs must do all the regenerating. The first attempt's decision at slow
split into about 100 ps of common rise from ground, 150 of regeneration, 140 in the detectors and 150 in the
output gates. Changes:
- LA and LB are equalized in reset (one 0.3u device) instead of pulled to ground, so they start near Vtn
  (0.38 V at slow).
- The cross pair at minimum length, 2u/0.13u (-30 ps); the detectors 1u (-40 ps, less load and less charge
  returned into the losing node); the latch tail 12u; the kick-cancelling gate capacitors 0.7u.
- A NAND SR latch on SA and SB, with R and S driving pull-downs on OUT and OUTB, in place of the NOR latch and
  its 12 output-gate devices. OUT rises one gate after SB and falls one inverter after SA.

| figure | tt | slow | slow_hot | fast | budget |
|---|---|---|---|---|---|
| 1 mV decision, top / mid / bottom (ps) | 282 / 287 / 291 | 388 / 391 / 397 | 435 / 446 / 452 | 194 / 197 / 219 | <= 400 at slow |
| pair V_SD at 0.05 V (mV) | 197 | 323 | 238 | 133 | >= 100 |
| late 2.5 mV coarse decisions (slowest, ps) | 0 (271) | 0 (373) | 0 (411) | 0 (189) | 0 |

- Offset over 30 samples at tt: sigma 3.13 / 2.83 / 2.85 mV at vcm 0.075 / 0.25 / 0.425 V (aim 3.0, row 4),
  means within 0.26 mV, memory at most 0.013 LSB. The smaller cross-pair area costs the 0.075 V figure; a 3u/0.13u
  pair gives 368 / 390 / 400 ps at slow in a short trial (offset not run).
- `step`: 0 code errors at tt and at slow (the fourth cut: 0 and 0), 14 at slow at 250 MS/s (stretch).
  dr1_vh_kick 0.070 LSB at tt against 0.05 (the fourth cut 0.047): not traced yet.
- Power 275 uW a comparator at tt (comp_speed deck, periods 5 to 8).
- Tried without gain: a PMOS cross pair from the latch tail beside the inputs (460 to 560 ps, wrong decisions at
  2u); lower drains (R 12u: the latch's kick onto D outweighed the smaller preamplifier output, wrong 1 mV
  decisions); detectors writing OUT and OUTB onto a keeper (the decision then depended on the previous output);
  a weak always-on precharge in place of the clocked one; 1.5u kick-cancelling capacitors (overcancel).
- Next: the drawing, with the latch cluster by hand (3 fF a latch node), then the converter on it.

**Second attempt, drawn** (on a copy of the project, 2026-12-24; not yet on main). The tail, the pair and the
loads stay in the table-driven rows. The latch core with its detectors and equalizer, the R/S inverters and the
NAND inputs form one hand-placed, mirror-symmetric cluster wired in Metal1 and Metal2, one item of the table.
The cell is 20.2 x 70.5 um, and `signoff run signoff/escflash_core.toml` gives SIGNOFF PASS (DRC, LVS,
core_decisions 0 at the four corners on the extraction, the layout fault caught).

| on the extraction against the schematic, slow | extraction | schematic |
|---|---|---|
| `comp_coarse`, 2.5 mV decisions | 415 to 449 ps, 0 late | 355 to 373 ps |
| `comp_speed`, 1 mV falling | 494 to 515 ps | 378 to 393 ps |
| `comp_speed`, 1 mV rising | 433 to 445 ps | 384 to 397 ps |
| `offset` at tt without mismatch, vcm 0.075 / 0.25 / 0.425 V | -1.16 / -1.19 / -0.92 mV | -0.45 / -0.44 / -0.16 mV |

Wiring per node from the extraction: LA/LB 6.2, SA/SB 3.0, OUT/OUTB 10.2/10.4, R/S 6.6/6.3 fF.
- *SA and SB at 7.7 fF* while the inverters and NAND inputs stood beside the cluster as table devices (a 7 um
  drop and a Metal3 track to four gates). Fix: those four devices of each side moved into the cluster with their
  gates on SA's Metal1 level: SA/SB 3.0 fF, OUT/OUTB 12.7 to 10.2 fF, the cell 37 to 20 um wide.
- *The offset moved with the clock's wiring.* CKB's spine on the axis ran over the pair's gates and took 0.47 fF
  from INP and from INN; INN recovers through the ladder and the mux but INP holds the kick (-1.78 mV at tt).
  Found by scaling groups of the extraction's capacitors, since making the asymmetric ones symmetric changed
  nothing. Fix: CKB's spines outside the tail's gates (-1.20 mV).
- *TopMetal1 spacing between the MIM pads* with INP and INN near the axis; moving the spines out brought VBP
  within 1.2 um (VBP to INP/INN 0.6 to 2.0 fF) and lost falling 1 mV decisions. Fix: each pad shifted 0.5 um
  outward on Metal5.
- *Open.* The falling 1 mV decision is about 120 ps slower than the schematic (dr7 at 496 ps), the coarse one 60 to
  86 ps; LA and LB keep 6.2 fF of the cluster's own strips (LA to TL 1.5 fF, LA to LB 1.0 fF); CKB to D1 and D2
  (0.82 fF each) adds to the kick-cancelling capacitors and accounts for about 0.34 mV of the offset's shift.

## Code errors at fast transistors, 1.32 V and 105 C

Figures come from `signoff sim signoff/escflash.toml BENCH --corner C` runs of 2026-12-24 (`--at temp=105` where
105 C is named), or from scratch copies of the step deck that convert an input on tap 4 plus an offset, each
after the centre of a chosen code, in alternation. No document listed fast transistors at 1.32 V and 105 C among
the corners, and the four locked corners hold fast only with -40 C.

- *The step did not cross every coarse tap in both directions.* A coarse comparator keeps its previous bit until
  it decides, so a decision that ends after FRZ's rise only gives a wrong code when the bit changes. The step
  held code 8 after code 6, code 12 after code 3, code 3 after code 4 and code 7 after code 14, but no code 4
  after a lower code and no code 11 after a higher one. Fix: four conversions appended to the step (8, then 3,
  4, 12, 11) and a test that the order crosses each coarse tap both ways; the row codes_step_fast_hot runs the
  step at fast with 105 C. Before the circuit changes below, the longer step gave 0 code errors at the four
  corners and 1 at ff, 1.32 V, 105 C (code 4 after code 3 read 3). The step deck now takes 23 conversions
  instead of 19: 72 to 84 s of one core a run at the four corners and at 105 C, seven runs sharing the machine.
- *Cause.* At ff, 1.32 V, 105 C transition 4 lay more than 16 mV above the ideal tap when the previous
  conversion was code 3 (code 4's centre is 12.5 mV above it). Three parts added up. The ladder's end drop
  through the 25 ohm reference sources put tap 4 3.4 mV high. The T/H left VH 5.3 to 6.2 mV under VIN
  (`th_settle`: pedestal +0.8 to +1.3 mV at tt, +5.5 to +5.9 at slow, -5.1 to -6.2 at fast). The coarse
  comparator's rising decision at the bottom of the range was slow on a fast, hot die: `comp_coarse` gave 383
  ps at fast and 463 ps at tt with 105 C (223 and 295 ps at their own temperatures), while the converter's coarse
  window is 328 ps and 399 ps there (`clkgen_timing`). Inside the window SA and SB first fell together, to about
  0.5 V, as LA and LB rose past the low NMOS threshold, and R = not SA stayed high until the losing latch node
  had fallen back; OUT can rise only once R is low.
- *Attempt 1, not adopted: the ladder's end segments.* R1 and R16 2.94 um long, 25 ohm short of a segment, so
  that through the reference sources every tap sits on its ideal level. A DC deck of the ladder put taps 1 and
  15 within 0.006 mV of ideal at tt, 0.59 mV at bcs and 0.50 mV at wcs (6 mV with the equal segments). Transition
  4 from below at ff, 1.32 V, 105 C moved to between +14 and +16 mV; the step still gave 1 code error there. It
  was committed, and CI then showed what it cost (below): the ladder is back to sixteen equal segments.
- *Attempt 2, not adopted: a pedestal that follows the supply.* With its compensation capacitor removed, the
  switch's charge leaves -25.5 mV at tt, -18.4 at slow, -34.5 at fast and -23.4 at ff, 1.08 V, 105 C, the same
  at -40 and 105 C (copies of `th_settle`): about 35 to 39 mV a volt of VDD, as VDD - 0.47 V, where the
  compensation from TRKB grows as VDD. A second capacitor on a node that falls from VREFH to VSS at sampling
  gave +2.3 / +5.3 / -2.9 mV at tt / slow / fast. The part that follows the process (about 5 mV between ss and
  ff at one supply) remains, the fast corner gains 3 mV, and the T/H would need a reference pin. A single
  compensating node pulled between VREFH and VDD was worse: its NMOS to VREFH sits at threshold at ss and left a
  settling error of 0.15 LSB.
- *Attempt 3, not adopted: R/S inverters skewed low.* MIAP and MIBP 1.5u (2u), MIAN and MIBN 2u (1u), so that the
  common fall of SA and SB leaves R and S low and OUT follows the winning side. With the end segments of attempt 1
  the step gave 0 code errors at the four corners and at ff, 1.32 V, 105 C, and transition 4 from below moved to
  between +9.5 and +10 mV there (from above +6 to +8). But the ramp at fast gave 1 code error (`ramp --corner fast
  --samples 0`): code 5 at the first conversion past transition 4. On that input C1 rose slowly, from 0.3 to 1.2 V
  over the 150 ps before FRZ's rise, and the decode first selected segment 0. Each change alone kept the ramp at
  fast right (transition 4 at 4.3125 LSB with the ladder, 4.375 with the inverters), and the skew also raised
  dr4_freeze at slow from 1 / 2 / 5 to 2 / 5 / 5, so the inverters stay at 2u / 1u. It was drawn (table widths in
  layout/escflash.tcl; SIGNOFF PASS of signoff/escflash_core.toml) before the ramp was run.

| figure | before (now) | attempt 1 | attempts 1 and 3 |
|---|---|---|---|
| `step` code errors at tt / slow / slow_hot / fast | 0 / 0 / 0 / 0 | 0 / 0 / 0 / 0 | 0 / 0 / 0 / 0 |
| `step` code errors at ff, 1.32 V, 105 C | 1 | 1 | 0 |
| transition 4 from below at ff, 1.32 V, 105 C (scratch decks, mV from the ideal tap) | above +16 | +14 to +16 | +9.5 to +10 |
| `ramp` code errors at fast | 0 | 0 | 1 |
| `comp_coarse` t_coarse at tt / slow / slow_hot / fast (ps) | 295 / 400 / 414 / 223 | the same | 296 / 412 / 425 / 220 |
| `comp_coarse` t_coarse at tt and fast with 105 C (ps) | 463 / 383 | the same | 307 / 238 |
| `comp_speed` top / mid / bottom at slow (ps) | 597 / 403 / 426 | the same | 604 / 405 / 461 |
| `dr4_freeze` wrong codes at taps 4 / 8 / 12, slow | 0 / 1 / 4 | 1 / 2 / 5 | 2 / 5 / 5 |

- *dr4_freeze moved with the ladder.* Its test conversions sit within 1 uV of a coarse trip point. The end
  segments do not touch the coarse path, yet the count went from 0 / 1 / 4 to 1 / 2 / 5: which of the 56 marginal
  conversions resolve late follows the exact trip point.
- *Missing codes in two mismatch samples, attempt 1 withdrawn.* CI's run of commit a567b2b (2026-12-24, 6066 s,
  exit 2) failed missing_codes, a row that had held: 2 of the 30 mismatch samples at tt missed a code. Sample 23
  never showed code 0 (its transition 1 at or below the ramp's first input, about 24 mV under the ideal level),
  sample 24 never showed code 2 (transitions 2 and 3 on one level). The same 30 samples missed no code in the
  clean-clone run of fcafd71, before the end segments lowered the taps near VREFL by up to 3.4 mV. DNL went from
  1.19 to 1.25 LSB and INL from 1.17 to 1.21 LSB (clean-clone run of ed7275a, the same circuits), and dr4_freeze
  from 0 / 1 / 4 to 1 / 2 / 5. The spread of transition 1 over the samples (0 to 1.44 LSB in samples 1 to 24) is
  the comparator offset at the bottom of the range (offset_sigma, DR10). A fix that breaks a row that held and
  worsens a listed miss is left out, so R1 and R16 are 4 um again, and the documents' plots and ramp figures are
  again those of the runs of 2026-12-23 on the same circuits. With the equal segments and the longer step, `step` at tt, slow, slow_hot and
  fast gives 0 code errors, at fast with 105 C 1, and at slow with 250 MS/s 18 (stretch); `power` gives 2.448 mW on
  the schematics and 2.5635 mW with the extracted core (2026-12-24, 21:13 UTC).
- *Left open.* codes_step_fast_hot stays unmet with 1 code error after these three attempts. The coarse decision
  at small overdrive is the open part: with the pedestal at -6 mV, a rising coarse decision
  at the bottom of the range on a fast, hot die ends before FRZ's rise only from about 9 mV of overdrive (a
  falling one from about 3 mV), and an input on a coarse trip point can still
  reach the freeze latch undecided (dr4_freeze). Both belong to the freeze by completion and the comparator's
  next cut. The offset error at slow and fast is mostly the pedestal's spread over corners (-6 to +6 mV) with the
  ladder's end drop.

Design review: findings and the runs that show them
===================================================

One row for each finding of the design review of the plan (DR1 to DR11), of the review of the changed plan
(DR12 to DR15), of the second review's cases 1 to 4, of the repairs that the corners issue asked for (R1 to
R6) and of the findings met while closing the corners (F1 to F7) and at ff, 1.32 V, 105 C (F8), in the project's own words. A figure names
its run: "CI" is ``signoff run -j 8 signoff/escflash.toml`` from ``.ci/run`` on a clean clone of 2026-12-23, 06:25
to 07:50 UTC, "earlier CI" the clean-clone run of 00:38 the same day; a bench name alone is ``signoff sim signoff/escflash.toml BENCH --corner C`` (or a
private copy listing the same cells) of the same day. The converter's rows run on schematics: the drawn core
is checked by ``signoff run signoff/escflash_core.toml`` but not yet simulated in the converter (F4).

Severity: *high* gives wrong codes; *medium* eats a limit's margin; *low* costs time or clarity.

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 26 20 14

   * - Finding
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Figure and status
   * - DR1
     - Kick of the coarse input pairs left on the floating hold node shifts the fine decision.
     - high
     - Tails always on, NMOS resets steer the current; coarse comparators back in reset (CKBC = FRZ) before
       CKBF's fall.
     - ``step`` at tt: VH at CKBF's fall minus VH held at sampling, over all 12 segment changes
       (row dr1_vh_kick).
     - 0.047 LSB at tt (``step``, tt, 2026-12-23): met. The cause of the earlier 0.074 was the fine pairs, not
       the coarse ones: after SEL each mux output moves from VIN's value to its tap, each fine pair in reset
       follows (VH + Y)/2 at its common source, and the VH-side gate capacitance carries it onto VH (the kick's
       sign followed the sum of tap - VH over the three fine taps). Fix: C_H 30 x 30 um (23 x 23), which the
       bootstrapped switch (DR6) settles in time. At slow and slow_hot VH still moves 0.10 LSB (printed in
       ``step``; the row is at tt).
   * - DR2
     - The same kick on references of unequal impedance gives tap-dependent offsets.
     - medium
     - Isolation devices between pair and latch; the offset bench drives the reference through the middle
       tap's ladder resistance and one mux gate.
     - ``offset``: mean over 30 samples per vcm (row dr2_offset_mean, printed).
     - -10.2 / -9.2 / -9.1 mV at vcm 0.075 / 0.25 / 0.425 V (CI), printed: the reference's larger kick
       behind the mux and ladder (F3).
   * - DR3
     - A switched tail makes the trip point depend on the previous sample.
     - high
     - Continuous tail: the reset state is a DC state.
     - ``offset``: trip point after a conversion at 0.05 V against one at 0.45 V (row dr3_memory).
     - 0.031 LSB worst over the three vcm at tt (CI): met.
   * - DR4
     - A coarse decision finishing during the fine decision changes the segment under it.
     - high
     - Each C_k frozen in its own regenerating latch at FRZ (second review, case 1).
     - ``decode_check`` (row decode_errors); ``dr4_freeze``: the converter with its input bisected onto each
       coarse trip point at slow (row dr4_freeze, see F1).
     - 1 / 1 / 6 wrong of 56 at taps 4 / 8 / 12 at slow (CI; 3 / 0 / 4 in the earlier CI): unmet, listed.
   * - DR5
     - Mux settling misses its window.
     - high
     - Ladder at 1.62 kohm (DR14); mux NMOS 6u, dummies 0.5u; CKBF's fall after SEL by the RC delay R2 (26u).
     - ``mux_settle`` at every corner with the real decode and clock generator (row dr5_mux_settle, one-segment
       moves; dr5_mux_far printed), all three muxes switching.
     - 0.070 / 0.055 / 0.060 / 0.087 LSB at tt / slow / slow_hot / fast (``mux_settle``, 2026-12-23): met, once
       the bench read each tap's static value before the first select edge (F7); it had read 0.133 to 0.144.
   * - DR6
     - The T/H switch's dead zone at the top of the range at slow.
     - high
     - The architecture's fallback: the NMOS gate boosted (C_B 23 x 23 um charged to VDD in hold and put between
       VIN and the gate while tracking; NMOS 36u, the PMOS dropped), its gate pulled down by TRK itself so the
       switch is off by TRK's 10 % point. Terminal pairs (scratch deck of th_settle with every node saved, fast):
       gate-source, gate-drain and drain-source within VDD plus the 0.15 V edge overshoot that the plain
       inverters show too; the switch's gate-bulk and the cascode's drain-bulk reach VDD + VIN (1.67 V at fast)
       while the switch's channel is on (the oxide sees its Vgs) or across a reverse junction. This reading of
       "no terminal pair above VDD" (gate, drain and source pairs) is the project's; gate-bulk is not held to it.
     - ``th_settle`` at every corner (row dr6_th_settle), clocked by the clock generator and loaded (R3).
     - 0.033 / 0.037 LSB at slow / slow_hot, 0.001 at tt (``th_settle``, 2026-12-23): met; pedestal variation
       0.018 LSB at slow, 0.045 at fast; droop 0.007 LSB at slow_hot (budget 0.02). Crossings: 0.026 at x_ss_cold.
   * - DR7
     - PMOS input pair starved at the top of the range at slow.
     - high
     - Tail drop budget; fourth cut of the comparator (R1).
     - ``comp_speed`` at slow, inputs fed as in the converter (row dr7_comp_speed).
     - 597 ps against 400 (fourth cut with the tails 8 % lower, CI): unmet after four recorded attempts, listed.
   * - DR8
     - TEST or SEG changing inside a conversion mixes old and new.
     - high
     - TEST and SEG taken by latches that close at CKR's fall and hold through the conversion.
     - ``seg_toggle`` at tt (row dr8_seg_toggle).
     - 0 mixed codes at tt (CI): met.
   * - DR9
     - The model can't meet 0.15 LSB, and its SNDR would be optimistic.
     - medium
     - Model parameters from block characterisation in the converter's surroundings at the row's corner
       (T/H tau and pedestal against VH with the coarse comparators converting, fifteen in-context offsets,
       decision delay, clock phases, mux settling), never from the converter's ramp.
     - ``model_levels`` at tt (row model_levels); ``make model-dr9``: 64 conversions of a sine at 31/64 fclk
       at slow on transistors and on the model.
     - 0.0625 LSB at tt against the schematic transistors (``model_levels``, 2026-12-23): met. DR9 at slow: 11
       of 64 codes differ, each by one code (rms 0.41 LSB); SNDR 25.73 dB on transistors, 25.78 dB on the
       model (``make model-dr9``, 2026-12-23).
   * - DR10
     - 4 mV offset is no fallback for DNL and INL.
     - high
     - In-converter sigma ceiling 3.0 mV.
     - offset_sigma beside the dnl and inl rows in the README table.
     - Offset sigma 6.72 / 2.96 / 2.40 mV at vcm 0.075 / 0.25 / 0.425 V; DNL 1.19 LSB (3 of 30 over), INL
       1.17 LSB (7 of 30 over) (clean-clone CI run of commit fcafd71, 2026-12-23 23:48): unmet.
   * - DR11
     - Simulation time never measured.
     - medium
     - Converter decks at reltol 1e-3 with KLU and a 100 ps step limit (measured cost 0.03 LSB on VH);
       encoder flip-flops of 16 devices.
     - Times in the design notes; CI's wall time printed by ``.ci/run``.
     - CI 5064 s on 8 cores (earlier CI 4722 s), over the 75-minute ceiling and the 30-minute aim: unmet. A
       ramp about 15 minutes of one core; the decode and encoder lost 74 transistors but the bootstrapped T/H
       added 6 % time points. Trapezoidal integration (30 % faster) failed at fast; the extraction's fingers are
       joined for simulation (layout/merge_fingers.py).
   * - DR12
     - An unfinished coarse decision keeps the previous conversion's bit.
     - high
     - Fourth-cut comparator; coarse window 398 ps at tt, 558 ps at slow (``clkgen_timing``).
     - ``comp_coarse`` at every corner (row dr12_coarse), with the architecture's 480 ps window (R3: open).
     - 0 late at every corner on the schematic (t_coarse 285 / 392 / 407 / 214 ps); the extracted comparator is
       late at slow (F4).
   * - DR13
     - The comparator's time goes into charging its latch nodes.
     - high
     - Double-tail detector: the second stage needs LA, LB above a threshold, not their difference.
     - ``comp_speed``, ``comp_coarse``.
     - 350 ps at tt for 1 mV at the top (first cut 710): partly mended; slow still over budget (R1).
   * - DR14
     - Mux settling is set by the shared ladder.
     - high
     - Ladder at 1.62 kohm; end drop 0.25 LSB a gain error (budget move in the design notes).
     - ``mux_settle`` (row dr5_mux_settle).
     - 0.31 -> 0.043 LSB at tt.
   * - DR15
     - Input pair in triode at the bottom of the range.
     - medium
     - Pair 10u/0.4u (more ``|Vgs|``) against isolation 6u in wells tied to their sources.
     - ``comp_speed``: V(CS) - V(D1) at 0.05 V (row dr15_headroom).
     - 188 mV at tt, 131 mV at slow (CI): met. The pair still leaves saturation while it evaluates
       at the bottom of the range (offset sigma at 0.075 V, design notes).
   * - Case 1
     - Freezing the count, not C1..C3, can select a segment far from the input.
     - high
     - Three freeze latches on C1..C3; the count from the frozen bits only.
     - ``decode_check`` late-coarse-bit conversions.
     - fixed (0 errors at tt).
   * - Case 2
     - Switching the fine references after sampling kicks VH through the fine pairs.
     - high
     - Selects off from CLK's rise to SEL; each Y precharged from VIN while TRK is high.
     - ``step`` (row dr1_vh_kick, which covers all 12 segment changes).
     - Built; the kick row is met at tt (see DR1).
   * - Case 3
     - The rows for the extracted core run on the hand-written core netlist.
     - high
     - Once drawn, escflash_core and escflash_comp are listed with their layout keys so that every converter
       deck simulates the extraction.
     - The core is drawn and checked (``signoff run signoff/escflash_core.toml``: DRC, LVS, core_decisions);
       the converter on the third layout's extraction gives 11 code errors at tt in ``step`` (private copy of
       the configuration with the two cells' extractions, 2026-12-23), so its rows still run on the schematics
       (F4; pending: extracted_core).
     - open
   * - Case 4
     - Mux settling budget ignores three muxes loading the ladder together.
     - high
     - ``mux_settle`` switches all three muxes together on the real ladder; ladder at 1.62 kohm.
     - ``mux_settle`` at every corner.
     - As DR5.
   * - R1
     - Repair 1 of the corners issue: comparator decision 1005 ps at 1 mV at slow against 400 (first cut).
     - high
     - Four cuts: tails doubled and wider isolation (second), a double-tail detector (third), then tail 160u,
       pair 10u/0.4u, resets 1.2u/0.26u and a one-gate output from the detector (fourth). The kick rule kept:
       tails always on.
     - ``comp_speed`` at slow, INN through 1.5 kohm and 40 fF, INP on its share of C_H (row dr7_comp_speed).
     - 1005 / 685 / 592 ps at slow for the first, third and fourth cuts (``comp_speed``, slow); 350 ps at tt; 597 ps at slow with the tails 8 % lower (CI).
       Unmet after four recorded attempts (doc/design-notes.md): the stack at 1.08 V, -40 C puts the tail in
       triode at 0.45 V while DR15 and the offset at the bottom of the range ask for more pair ``|Vgs|``.
   * - R2
     - Repair 2: the converter's real mux move is one segment; the row gated the far-end move.
     - high
     - Row dr5_mux_settle now gates the one-segment moves at each corner's own CKBF fall, with the real decode
       and clock generator; the 16-LSB move is printed (dr5_mux_far, stretch). Mux NMOS 6u, dummies 0.5u.
     - ``mux_settle`` at every corner.
     - One-segment moves met at every corner (DR5, F7); far-end moves 0.09 to 0.19 LSB (printed).
   * - R3
     - Repair 3: block benches fed from ideal sources and unloaded.
     - medium
     - ``th_settle``: clocked by escflash_clkgen through rs_clk, VH loaded by the six comparators and TRK by the
       three muxes; ``mux_settle`` and ``clkgen_timing``: the real decode and clock generator; ``comp_speed`` and
       ``offset`` already fed as in the converter. ``comp_coarse`` still uses ideal clocks with the
       architecture's 480 ps window (the clock generator gives 396 ps at tt and 556 ps at slow): open.
     - The benches named.
     - ``th_settle`` at slow went from 0.048 to 0.29 LSB once loaded and clocked (F2), then to 0.033 with the
       bootstrapped switch (DR6).
   * - R4
     - Repair 4: the review table in the file and format that the specification names.
     - low
     - This file, reStructuredText, in doc/ (docs/ moved).
     - Read in full while writing it.
     - done
   * - R5
     - Repair 5: schematics that read as circuits.
     - low
     - escflash_comp and escflash_th drawn with wires along the signal path, labels only on supplies, clocks,
       bias and ports; their netlists are unchanged by the redrawing (the T/H's compared line by line).
     - ``make check-netlist`` in CI.
     - done
   * - R6
     - Repair 6: a run for each finding of the review of the changed plan.
     - medium
     - DR12 ``comp_coarse``, DR13 ``comp_speed``, DR14 ``mux_settle``, DR15 ``comp_speed``; DR4 ``dr4_freeze``.
     - The rows named in the rows above.
     - See DR12 to DR15 and F1.
   * - F1
     - DR4 in the converter: the input bisected onto a coarse comparator's trip point (1.2 uV) gives codes 5 and 6
       for tap 8 at tt: the undecided coarse bit reaches the freeze latch undecided, the count and selects come
       late and the fine references have not settled.
     - high
     - None yet in the decode; the bench ``dr4_freeze`` (taps 4, 8, 12; after a conversion below, above and at
       the same level; trip point +-1 and +-10 uV) is a row at slow.
     - ``dr4_freeze`` at slow (row dr4_freeze).
     - 3 of 56 test conversions wrong at tt (``dr4_freeze``, tt, before this issue's block changes); 1 / 1 / 6
       of 56 at taps 4 / 8 / 12 at slow (CI): unmet, listed.
   * - F2
     - The T/H loaded and clocked as in the converter misses its settling at slow: TRK rises late after CLK's rise
       (its NAND waits for the select-off signal, break before make), and VH carries the six input pairs.
     - high
     - The bootstrapped switch (DR6) and a stronger TRK driver (a 32u NAND into three inv_16).
     - ``th_settle`` at every corner (row dr6_th_settle).
     - 0.31 LSB at slow before (CI of 2026-12-23, 00:38); 0.033 LSB at slow after (``th_settle``): met.
       Pedestal variation 0.018 LSB at slow and 0.017 at tt (0.18 before).
   * - F3
     - A systematic offset of about -8.4 mV in every comparator fed as a fine one: INN behind the mux and ladder
       moves more than the held INP at the start of evaluation (a differential kick), 0.34 LSB against the
       0.05 LSB of the kick budget (DR2). It takes most of a fine decision's margin in the step bench.
     - high
     - None yet (a matched source impedance or less kick from the pair's drains).
     - ``offset`` (row dr2_offset_mean, printed).
     - -8.4 mV at tt at each vcm on schematic and extraction alike (``offset``, tt, no mismatch). The model's
       characterisation, with a third of the present C_H and the real T/H's pedestal taken apart, finds +0.1 to
       +0.7 mV for every comparator, and the transistor ramp agrees with it within one ramp step
       (``model_levels``, 2026-12-23). With the offset bench sampling through escflash_th at one sixth
       (``offset``, tt, 30 samples, 2026-12-23 23:40) the mean is -1.85 / -0.94 / -0.60 mV at vcm 0.075 / 0.25 /
       0.425 V and the no-mismatch offset -0.65 / -0.45 / -0.28 mV: the -8.4 mV came from the bench's copy of the
       first T/H. The ramp's transitions 4, 8 and 12 against the others stay to be read again (DR18). Open.
   * - F4
     - The extracted comparator is slower than its schematic at slow: a 2.5 mV coarse decision takes 664 to
       852 ps against 392 ps (every node carries 14 to 20 fF of wiring), and on the first layout its rising
       1 mV decisions were lost at slow.
     - high
     - Third layout (shared guard rings, mirror-symmetric rows, 19.9 x 70.1 um): latch nodes 16 -> 8 fF; a
       2.5 mV coarse decision at slow 504 to 551 ps (second layout 618 to 761, schematic 392). Not enough: the
       converter's step on the extraction has 11 code errors at tt (coarse outputs 90 to 150 ps before FRZ's
       rise, late freeze and selects). The latch nodes cost about 12 ps a fF at slow (design notes). The
       converter's rows stay on the schematics (pending: extracted_core).
     - ``signoff run signoff/escflash_core.toml``; ``comp_coarse``, ``comp_speed`` and ``step`` on the extraction.
     - core_decisions 0 at all four corners, DRC and LVS clean (SIGNOFF PASS, 2026-12-23); converter on the
       extraction: open.
   * - F5
     - Power: the fourth cut's tails (243 uA each at tt) bring the macro to 2.47 mW on schematics against 2.5,
       and to 2.83 mW with the first layout's wiring.
     - medium
     - Kept 160u: a 120u tail gave 2.08 mW but a code error at tt in the step (fine decisions' margin, F3).
       The bootstrapped T/H's TRK driver brought the macro to 2.56 mW at tt; the bias resistor 53u -> 58u lowers
       the six tails by about 8 % (2.45 mW; 1 mV decision at slow 592 -> 597 ps, ``comp_speed``).
     - ``power`` at tt (row power).
     - 2.45 mW at tt on the schematics: met; 2.56 mW with the extracted core in place of its schematic, over
       the limit (``power`` at tt, the second through a copy of the configuration listing the extracted core,
       2026-12-24).
   * - F6
     - Two selects above VDD/2 together at slow and slow_hot on the decode's bench (its ``overlap`` figure is 1),
       with the earlier decode as with the present one: the break-before-make that the architecture asks of the
       decode is not kept at the slow corners.
     - medium
     - None yet; printed by ``decode_check``, no row.
     - ``decode_check`` at slow (printed figure overlap).
     - 1 at slow and slow_hot, 0 at tt and fast (2026-12-23): open.
   * - F7
     - The mux bench read each tap's reference value at SEL's mid-rise, inside the decode's first select edge
       (the taps are pulled 1 to 5 mV there and return to their static value): DR5 read 0.13 to 0.14 LSB.
     - medium
     - The bench reads the tap at CLK's fall, with the selects off for half a period and before any select edge.
     - ``mux_settle`` (row dr5_mux_settle).
     - 0.070 LSB at tt and 0.055 at slow against the static tap (design notes): met.
   * - DR16
     - The extracted comparator is slow because its regenerating nodes carry the wiring (12 ps a fF on a latch
       node at slow).
     - high
     - Fifth cut drawn with the latch, detectors, R/S inverters and NAND inputs as one hand-placed,
       mirror-symmetric cluster in Metal1 and Metal2; tail, pair and loads in the table-driven rows. Not on main
       yet.
     - ``signoff run signoff/escflash_core.toml``; ``comp_coarse`` and ``comp_speed`` at slow on the extraction
       against the schematic (private configuration listing the extracted comparator, 2026-12-24).
     - Second attempt: SIGNOFF PASS; LA/LB 6.2 fF, SA/SB 3.0 fF of wiring (aim 3); falling 1 mV decision 494 to
       515 ps against 378 to 393, coarse 415 to 449 ps against 355 to 373 (aim within 60 ps). Open.
   * - DR20
     - The comparator's stack does not fit 1.08 V with the isolation devices: the miss moves between the top
       (DR7) and the bottom (DR15, offset at 0.075 V).
     - high
     - Fifth cut: the pair drives rppd loads as a continuous preamplifier, read by a clocked latch with PMOS
       inputs; LA and LB equalized in reset; a NAND SR latch. Not on main yet: the converter keeps the fourth cut.
     - ``comp_speed`` at slow at 0.075, 0.25 and 0.45 V; ``comp_speed`` at tt and slow for dr15; ``offset`` at tt
       over 30 samples (a copy of the project holding the cell, 2026-12-24).
     - Second attempt on the schematic: 388 / 391 / 397 ps at slow, pair V_SD 323 mV at slow, sigma 3.13 / 2.83 /
       2.85 mV. Extracted: 496 ps at slow. Fourth cut on main (CI run of fcafd71): 597 ps, 6.72 mV at 0.075 V.
       Open.
   * - F8
     - ff, 1.32 V, 105 C: code 4 after code 3 reads 3.
     - high
     - Three attempts, none kept (design notes).
     - ``step`` at fast, 105 C (row codes_step_fast_hot).
     - 1 code error (2026-12-24): open, listed.

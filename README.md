# escflash

escflash is a 4-bit, 200 MS/s coarse-fine flash ADC hard macro on IHP SG13G2 (1.2 V, sg13_lv devices) for a
microcontroller's current-sense path. Input 0.05 to 0.45 V single-ended (LSB 25 mV). Three coarse comparators
on the quarter taps of an rppd ladder pick, through 4:1 multiplexers, the taps for three fine comparators. A
test mode lets a tester read every comparator threshold. **State: second cut, not complete.** The whole
converter exists at transistor level (schematics of every leaf cell, the two hand-written levels above) and its
core (six comparators, three muxes) is drawn in Magic, DRC and LVS clean, with its own row met at every corner
on the extraction. The converter's rows still run on the schematics: the extracted comparator is too slow for
the coarse window (the converter on the extraction gives 11 code errors at tt in the step; doc/design_review.rst,
F4). A timed real-number model (model/escflash.sv), the test logic (rtl/escflash_test.sv) with its OpenROAD
flow, and the datasheet (doc/datasheet.md) stand beside the circuits. Open (signoff/pending): the converter on
its extraction (its power among its figures), the comparator's offset at the bottom of the range with DNL and
INL, the slow corner's comparator speed, freeze and decode timing, and the step at ff, 1.32 V, 105 C.

```
 VIN -/\/- [T/H] - VH -+- 3 coarse comp (taps 4, 8, 12) - C1..C3 - decode - S0..S3 - 3 x mux4 - Y1..Y3
 VREFH/VREFL - ladder (16 rppd) - taps        +- 3 fine comp (VH against Y1..Y3) - F1..F3 - encoder - D[3:0]
 CLK - clkgen - TRK, CKBC, FRZ, SEL, CKBF, CKR          bias - VBP (tails of the six comparators)
```

Blocks (schematics/, netlisted into netlist/ by `make netlist`): escflash_th (a bootstrapped NMOS switch onto a
30 x 30 um cap_cmim hold capacitor), escflash_ladder (16 rppd segments, 1.62 kohm), escflash_bias, escflash_comp (PMOS input pair with
isolation devices, NMOS cross-coupled first stage, a double-tail detector, a NOR SR latch and a one-gate output;
tail always on), escflash_mux4 (four transmission gates and a precharge gate from VIN), escflash_decode (freeze
latches on C1..C3 written by clocked inverters, TEST/SEG latches, ones count, one-hot selects gated by SEL; 134
transistors), escflash_clkgen (kit buffers, transistor NANDs and two rppd delays), escflash_enc (mirror carry and
sum gates and four static flip-flops; 82 transistors). netlist/escflash_core.spice and netlist/escflash.spice are hand-written. layout/escflash.tcl draws
escflash_mux4, escflash_comp (common-centroid pairs with dummies) and escflash_core with the kit's Magic device
generators; signoff/escflash_core.toml checks them.

The model takes its parameters from block simulations at the corner that it stands for: meas/characterise.py
runs the ladder, the T/H with the real clock generator, the fifteen comparators in their surroundings, the
decision delay, the mux and a .noise estimate of the comparator noise, writes a parameter file and runs the model
in Icarus and in Verilator (meas/model.py). The test logic steps SEG through 0..3 with TEST high, drops the two
conversions in flight after each change, counts hits per code and flags missing codes; its bench runs around the
model in Icarus (tests/logic/), and flow/ takes it through the kit's stock OpenROAD flow. The datasheet gives the
pins, conditions, every figure with its corner, source and run, the timing, the test logic's registers and the
power of each block group, with plots made by meas/plots.py (`make plots`). The design notes (doc/design-notes.md) hold each failure met,
each budget moved and the crossings; the design-review findings and their runs are in doc/design_review.rst.

## Results

From `signoff run -j 8 signoff/escflash.toml` in `.ci/run` on a clean clone of commit 4094163, 2026-12-24 21:26 to
23:03 UTC: exit 0, SIGNOFF OPEN (every failing item on the pending list), every planted fault caught, and
`signoff/escflash_core.toml` SIGNOFF PASS. Its wall time was 5798 s on 8 cores. Every converter row is on the
**schematics**: the core is drawn and
checked on its own (DRC and LVS clean, core_decisions 0 wrong decisions at all four corners on the **extracted**
core), but the converter does not simulate its extraction yet (pending: extracted_core; 11 code errors at tt in
the step on the third layout's extraction). Worst figure and where it occurs; pending rows are in
signoff/pending with their reasons.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| codes_step | 0 | 0 code errors | every corner (schematic) | met |
| codes_ramp | 0 | 0 code errors | every corner (schematic) | met |
| offset_sigma | <= 4 mV | 6.72 / 2.96 / 2.40 mV at vcm 0.075 / 0.25 / 0.425 V, mean -1.85 / -0.94 / -0.60 mV | tt, 30 samples (schematic) | pending |
| missing_codes | 0 | 0 in each of 30 samples | tt, 30 samples (schematic) | met |
| dnl | <= 0.9 LSB | 1.19 LSB (3 of 30 samples over) | tt, 30 samples (schematic) | pending |
| inl | <= 0.65 LSB | 1.17 LSB (7 of 30 samples over) | tt, 30 samples (schematic) | pending |
| sndr | >= 23 dB | 25.50 dB, Icarus and Verilator alike | slow (model) | met |
| power | <= 2.5 mW | 2.45 mW on the schematics; 2.56 mW with the extracted core (`power` at tt through a configuration listing the extracted core, 2026-12-24) | tt | met on the schematic; unmet on the extracted core |
| testmode | <= 0.2 LSB | 0.0625 LSB | tt (schematic) | met |
| model_levels | <= 0.15 LSB | 0.0625 LSB | tt (model against the schematic) | met |
| logic_bench, logic_reset | 0 | 0 failed checks, 0 unknown outputs | Icarus | met |
| flow_violations | 0 | 0 | OpenROAD flow | met |
| flow_slack_slow, flow_slack_fast | >= 0 ns | 0.387 ns, 0.117 ns (both hold) | slow and fast Liberty, 5 % derate | met |
| codes_step_250 (stretch) | 0 | 18 | slow, 250 MS/s | printed |
| codes_ramp_250 (stretch) | 0 | 3 | slow, 250 MS/s | printed |
| core_decisions (escflash_core.toml) | 0 | 0 wrong decisions | every corner (extracted) | met |
| codes_step_fast_hot (project) | 0 | 1 (code 4 after code 3 reads 3) | ff, 1.32 V, 105 C, bcs (schematic) | pending |
| dr1_vh_kick (project) | <= 0.05 LSB | 0.047 LSB | tt (schematic) | met |
| dr3_memory (project) | <= 0.05 LSB | 0.011 LSB | tt (schematic) | met |
| dr4_freeze (project) | 0 | 4 of 56 wrong at tap 12 (0 at tap 4, 1 at tap 8; 1 / 1 / 6 in the run of 06:25) | slow (schematic) | pending |
| dr5_mux_settle (project) | <= 0.1 LSB | 0.087 LSB (0.070 tt, 0.054 slow, 0.060 slow_hot) | fast (schematic) | met |
| dr6_th_settle (project) | <= 0.05 LSB | 0.033 LSB | slow (schematic) | met |
| dr7_comp_speed (project) | <= 400 ps | 597 ps (357 ps at tt) | slow (schematic) | pending |
| dr8_seg_toggle (project) | 0 | 0 mixed codes | tt (schematic) | met |
| dr12_coarse (project) | 0 | 0 late | every corner (schematic) | met |
| dr15_headroom (project) | >= 100 mV | 131 mV (188 at tt) | slow (schematic) | met |
| decode_errors (project) | 0 | 8 (7 at slow_hot, 0 at tt and fast) | slow (schematic) | pending |
| enc_errors (project) | 0 | 0 | every corner (schematic) | met |
| clk_edges (project) | <= 60 ps | 58.0 ps (38 at tt) | slow_hot (schematic) | met |

The offset bench samples INP through escflash_th at one sixth. With it the mean offset is -1.85 / -0.94 / -0.60 mV
in the run above, where the bench's former copy of the first T/H gave -9 to -10 mV (doc/design_review.rst, F3).

## Use

Set-up and tests on a fresh machine (CI: `bash .ci/run`):

    make test       # netlists regenerated and compared, pytest on meas/, the layout, then signoff run of
                    # signoff/escflash_core.toml (DRC, LVS, core row, layout fault) and signoff/escflash.toml
    make layout     # layout/escflash.tcl in Magic: build/layout/escflash_{mux4,comp,core}.{mag,gds}
    make render     # doc/escflash_core_layout.png from the core's GDS (KLayout)
    make extract    # the drawn cells' extractions, fingers joined (layout/merge_fingers.py), build/extracted/merged/
    make crossings  # each block's shortest bench at the four crossing corners of signoff/crossings.toml (not in CI)
    make demo       # the 256-conversion ramp at tt (also at 250 MS/s): prints the codes, DNL and INL
    make model      # the model in Icarus and Verilator on round parameters, the two simulators' codes compared
    make model-dr9  # 64 conversions of a sine at slow on transistors and on the model (DR9; about 9 core-minutes)
    make logic      # the test logic's benches around the model (Icarus)
    make flow       # the test logic through the kit's OpenROAD flow in build/flow (about 6 core-minutes)
    make plots      # a tt ramp and the model's sine into build/plots/, then doc/escflash_*.png (matplotlib)
    make power-split  # the power of each block group at tt (benches/power_split.sp)

`make test` took 97 minutes on 8 cores in the run above (5798 s, against CI's 120 and the plan's 75): the 35 ramps
dominate, 13.5 to 15.8 minutes of one core each while seven others run (517 core-minutes in the clean-clone run of
2026-12-24 that the design notes time). `make demo` takes about 15 minutes.

The design tools come with the machine (ngspice, xschem, Magic, Netgen, KLayout, Icarus, Verilator, Yosys, OpenROAD
and its flow scripts in $FLOW_HOME), and `.ci/run` stops if one is missing. The project needs `signoff`, the sign-off tool on this machine. The last line of its output is the verdict:
only SIGNOFF PASS is signed off.

# escflash datasheet

escflash is a 4-bit, 200 MS/s coarse-fine flash ADC hard macro on IHP SG13G2, built from sg13_lv devices for a
1.2 V supply. It converts a single-ended input of 0.05 to 0.45 V (1 LSB = 25 mV) for a microcontroller's
current-sense path. A bootstrapped NMOS track-and-hold samples the input onto a cap_cmim hold capacitor. Three
coarse comparators on taps 4, 8 and 12 of a 16-segment rppd ladder pick the segment, and three 4:1 multiplexers
then hand the three taps inside that segment to three fine comparators. Six comparators give sixteen codes in
one clock, and the code is registered on D[3:0] at the end of the hold phase. A test mode replaces the coarse
decision with a segment set on two pins, so a tester can read every fine threshold.

The macro is a second cut. The whole converter exists at transistor level and the core (six comparators and
three multiplexers) is drawn, DRC and LVS clean. The converter's rows below still run on the schematics,
because the extracted comparator is too slow for the coarse window (see Electrical characteristics). A timed
real-number model (model/escflash.sv) stands for the macro in logic simulation and carries the SNDR row, and a
small test logic block (rtl/escflash_test.sv) runs the test mode from a tester.

## Pins

| pin | type | function |
|---|---|---|
| VDD | supply | 1.2 V. Feeds the comparators, the bias, the clock generator, the T/H drivers and all logic |
| VSS | ground | ground and substrate |
| VREFH | analog input | ladder top, 0.45 V |
| VREFL | analog input | ladder bottom, 0.05 V |
| VIN | analog input | converter input, 0.05 to 0.45 V. Also precharges the three mux outputs while CLK is high |
| CLK | digital input | sample clock. High = track. VIN is sampled at the falling edge |
| TEST | digital input | high selects test mode |
| SEG1, SEG0 | digital input | segment used in test mode (code = 4 SEG + fine count) |
| D3..D0 | digital output | output code, D3 is the MSB, registered at CLK's rising edge |

## Operating conditions

These are the conditions of every bench. The ladder ends, the clock and the input come through real source
impedances.

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| VREFL (from a source of 25 ohm) | | 0.05 | | V |
| VREFH (from a source of 25 ohm) | | 0.45 | | V |
| VIN range | 0.05 | | 0.45 | V |
| VIN source impedance | | 50 | | ohm |
| clock frequency | | 200 | | MHz |
| clock swing, duty, edges | | 0 to VDD, 50 %, 50 ps | | |
| clock source impedance | | 50 | | ohm |
| load on each D pin | | 10 | | fF |

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, resistors and capacitors wcs), slow_hot (ss, 1.08 V,
105 C, wcs) and fast (ff, 1.32 V, -40 C, bcs). The step is also run at fast with 105 C.

## Electrical characteristics

Each figure gives its corner, its source (schematic, extracted layout or model) and the run that made it. The
runs are:

- **CI**: `signoff run -j 8 signoff/escflash.toml` (and `signoff/escflash_core.toml`) in `.ci/run` on a clean
  clone of commit 4094163, 2026-12-24 21:26 to 23:03 UTC. It also confirmed the model and test-logic rows:
  SNDR 25.50 dB, model levels 0.0625 LSB, the logic bench and reset test 0, the flow 0 violations with 0.387 ns
  and 0.117 ns of slack.
- **ramp**: `signoff sim signoff/escflash.toml ramp --corner tt --samples 0 --out build/doc/sim-ramp`,
  2026-12-23 15:33 to 15:53 UTC (no mismatch; the same command also runs the ramp at 250 MS/s).
- **step**: `signoff sim signoff/escflash.toml step` at tt, slow, slow_hot and fast, at fast with `--at temp=105`
  and at slow with `--at fclk=250e6`, 2026-12-24 21:13 UTC (the step of 23 conversions).
- **power**: `signoff sim build/doc/escflash.toml power --corner tt` and `... power_split --corner tt`,
  2026-12-23 15:39 to 15:50 UTC, through a copy of the configuration that adds the power_split bench
  (`make power-split` runs the same bench). The extracted core's figure is from the power bench at tt through a
  copy of the configuration that lists the extracted escflash_core and escflash_comp, 2026-12-24 21:13 UTC.
- **ramp corners**: `signoff sim -j 2 signoff/escflash.toml ramp --corner slow,slow_hot,fast --samples 0`,
  2026-12-23 16:18 to 16:53 UTC (no mismatch).
- **model**: `signoff sim signoff/escflash.toml model_sndr --corner slow --out build/plots/sim-model_sndr`,
  2026-12-23 17:22 UTC, and `model_levels --corner tt` through a copy of the configuration listing the same
  cells and benches, 2026-12-23 (both characterise the blocks at their corner, then run the model in Icarus and
  Verilator, which gave the same codes).
- **design notes**: the run that the design notes name for that figure.

Acceptance rows of the specification:

| parameter | limit | figure | corner | source | run | status |
|---|---|---|---|---|---|---|
| code errors, step at 200 MS/s | 0, extracted core | 0 | every corner | schematic | step | met on the schematic |
| code errors, step at 200 MS/s | 0, extracted core | 11 | tt | extracted core | design notes (third layout) | unmet |
| code errors, ramp at 200 MS/s | 0, extracted core | 0 | every corner | schematic | CI | met on the schematic, not run on the extraction |
| comparator offset sigma | ≤ 4 mV | 6.72 / 2.96 / 2.40 mV at vcm 0.075 / 0.25 / 0.425 V | tt, 30 samples | schematic | CI | unmet at 0.075 V |
| missing codes | 0 in each of 30 samples | 0 | tt, 30 samples | schematic | CI | met |
| DNL | ≤ 0.9 LSB in each of 30 samples | 1.19 LSB (3 of 30 samples over) | tt, 30 samples | schematic | CI | unmet |
| INL | ≤ 0.65 LSB in each of 30 samples | 1.17 LSB (7 of 30 samples over) | tt, 30 samples | schematic | CI | unmet |
| SNDR, -0.5 dBFS at 97.07 MHz | ≥ 23 dB | 25.50 dB | slow | model | model | met |
| power at 200 MS/s | ≤ 2.5 mW | 2.45 mW on the schematics, 2.56 mW with the extracted core | tt | schematic, extracted core | CI, power | met on the schematic; unmet on the extracted core |
| test-mode thresholds against normal transitions | ≤ 0.2 LSB | 0.0625 LSB | tt | schematic | CI | met |
| model levels against extracted transistors | ≤ 0.15 LSB | 0.0625 LSB | tt | model against schematic | model | met against the schematic, not yet the extraction |
| code errors, step at 250 MS/s (stretch) | 0 | 18 | slow | schematic | step | unmet (printed) |
| code errors, ramp at 250 MS/s (stretch) | 0 | 3 | slow | schematic | CI | unmet (printed) |
| comparator offset sigma (stretch) | ≤ 2.5 mV | 6.72 / 2.96 / 2.40 mV | tt, 30 samples | schematic | CI | unmet (printed) |

Further figures:

| parameter | figure | corner | source | run |
|---|---|---|---|---|
| code errors, ramp without mismatch | 0 (0 at 250 MS/s) | tt | schematic | ramp |
| DNL, ramp without mismatch | 0.125 LSB (0.125 at 250 MS/s) | tt | schematic | ramp |
| INL, ramp without mismatch | 0.094 LSB (0.143 at 250 MS/s) | tt | schematic | ramp |
| offset error (transition 1 against 1 LSB) | +0.1875 LSB (+4.7 mV) at tt, -0.0625 at slow and slow_hot, +0.4375 at fast | each corner | schematic | ramp, ramp corners |
| full-scale error (transition 15 against 15 LSB) | -0.25 LSB (-6.25 mV) at tt, -0.375 at slow and slow_hot, 0 at fast | each corner | schematic | ramp, ramp corners |
| gain error (T15 - T1 against 14 LSB) | -0.4375 LSB (-10.9 mV) at tt, -0.3125 at slow and slow_hot, -0.4375 at fast | each corner | schematic | ramp, ramp corners |
| CLK's rise to D[3:0] at mid-supply, 10 fF | 250 to 373 ps | tt | schematic | ramp |
| comparator decision at 1 mV | 357 ps at tt, 597 ps at slow (budget 400) | tt, slow | schematic | CI |
| coarse decisions at 2.5 mV past the 480 ps window, extracted core | 6 of 6 late (504 to 551 ps) | slow | extracted | design notes (third layout) |
| wrong decisions of the drawn core on its own | 0 | every corner | extracted | CI (escflash_core.toml) |

The ramp's transitions are found by the histogram method on a grid of 1/16 LSB, so each figure of the ramp is a
multiple of 0.0625 LSB. The gain error comes mostly from the ladder's end drop: the ladder draws 238 µA (the
power run), which drops about 6 mV (0.24 LSB) across each 25 ohm reference source.

These rows of the project's own budgets are unmet:

| row | budget | figure | corner | source | run |
|---|---|---|---|---|---|
| codes_step_fast_hot: the step's code errors at ff, 1.32 V, 105 C, bcs passives | 0 | 1 (code 4 after code 3 reads 3) | fast with 105 C | schematic | step |
| dr4_freeze: input on a coarse trip point gives a code other than 4k-1 or 4k | 0 | 0 / 1 / 4 of 56 test conversions at taps 4 / 8 / 12 | slow | schematic | CI |
| dr7_comp_speed: 1 mV decision at the top of the range | ≤ 400 ps | 597 ps | slow | schematic | CI |
| decode_errors: decode's Q later than 100 ps after FRZ's rise | 0 | 8 (7 at slow_hot, 0 at tt and fast) | slow | schematic | CI |

![Transfer curve at tt](escflash_transfer.png)

![DNL and INL at tt](escflash_linearity.png)

Both plots are from the ramp run (tt, schematic, no mismatch).

![Output spectrum of the model at slow](escflash_spectrum.png)

The spectrum is the model's, at the slow corner with its parameters characterised there (model run, Icarus).
The plots are made by `make plots` (meas/plots.py) from those runs' records.

## Model

model/escflash.sv is a timed real-number model with the macro's pins. Its parameters come from block
simulations at the corner in question, never from the converter's own ramp: the ladder's segments, the T/H's
time constant and pedestal against VH, each comparator's threshold in its surroundings (one offset for each of
the fifteen taps), the decision delay t0 + tau ln(V_swing / |overdrive|), the clock phases, the mux time
constant and the comparator noise. The noise is an estimate from .noise (an input-referred figure over the
decision's bandwidth, 0.52 mV rms at slow), because ngspice's devices are silent in transient; the model draws
it as a seeded Gaussian. At slow the characterisation gives offsets of +0.25 to +0.6 mV, a T/H time constant of
142 to 149 ps and a pedestal of 6.7 to 5.1 mV over the range, t0 193 ps and tau 28 ps (model run).

- Model levels at tt: the model's fifteen transitions and those of the transistors on the same ramp differ by
  at most one ramp step, 0.0625 LSB (model run; 0.125 LSB with the model's noise on).
- Against the transistors on a 64-conversion sine at 31/64 fclk at slow (`make model-dr9`, 2026-12-23), 11 of
  64 codes differ, each by one code (rms 0.41 LSB), and the SNDR is 25.73 dB on transistors against 25.78 dB on
  the model.

## Timing

CLK high is the track phase. VIN is sampled when the T/H switch opens after CLK's fall, and the code of that
sample is registered on D[3:0] at the next rise of CLK, half a period later. It then stays on D for one period.
Every phase of the hold is made inside escflash_clkgen from CLK's fall. The diagram is drawn at tt, one character
being 50 ps from CLK's fall at the pin:

```
           0         0.5       1.0       1.5       2.0       2.5 ns
CLK   ‾‾‾‾‾\_________________________________________________/‾‾‾‾‾‾‾‾
CKR   ‾‾‾‾‾\_________________________________________________/‾‾‾‾‾‾‾‾
TRK   ‾‾‾‾‾‾\______________________________________________________/‾‾
CKBC  ‾‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
FRZ   ‾‾‾‾‾‾‾‾\_______/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
SEL   __________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______
CKBF  ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________________________/‾‾‾‾‾‾
D     ============================================================XXX=
```

The times below are mid-supply crossings after CLK's mid-fall at the pin, from the clock generator's own bench
with its real loads (T/H, three muxes, decode, encoder, 75 fF on CKBC and CKBF): `signoff sim -j 1
signoff/escflash.toml clkgen_timing --corner tt,slow,slow_hot,fast --out build/doc/sim-clkgen_timing`, 2026-12-23
16:06 UTC, schematic. The last column is the plan's budget at the slow corners.

| event | tt | slow | slow_hot | fast | plan (slow) |
|---|---|---|---|---|---|
| CKR falls, TEST and SEG latches close | 49 | 72 | 69 | 36 | 60 |
| TRK falls, VH held | 58 | 86 | 84 | 43 | 60 |
| CKBC falls, coarse comparators evaluate | 179 | 274 | 271 | 125 | 120 |
| FRZ falls, freeze latches follow C1..C3 | 186 | 285 | 281 | 130 | |
| CKBC rises, coarse comparators back in reset | 577 | 833 | 804 | 437 | 600 |
| FRZ rises, C1..C3 frozen | 582 | 841 | 812 | 441 | 600 |
| SEL rises, selects turn on | 663 | 981 | 940 | 492 | 650 |
| CKBF falls, fine comparators evaluate | 1206 | 1729 | 1640 | 939 | 1200 |
| CLK rises, D registered | 2500 | 2500 | 2500 | 2500 | 2500 |
| CKBF rises, fine comparators reset (after CLK's rise) | 109 | 165 | 165 | 77 | |
| SEL falls, selects off (after CLK's rise) | 109 | 167 | 164 | 78 | |
| TRK rises, track (after CLK's rise) | 303 | 471 | 465 | 209 | |

All times are in ps. The coarse window (CKBC low) is 398 / 558 / 533 / 312 ps at tt / slow / slow_hot / fast.
TRK rises only after the selects are off, so VIN never meets a tap: the NMOS side of this break-before-make
is 54 ps at tt and 36 ps at fast. The worst 10-90 % edge of the phases is 58.0 ps at slow_hot (38.2 at tt).

At slow, a 1 mV fine decision at the top of the range takes 597 ps from CKBF's fall (CI), so it ends about
2.33 ns after CLK's fall, inside the 2.5 ns hold but later than the plan's 1.6 ns. D[3:0] changes 250 to 373 ps
after CLK's rise at the source at tt with 10 fF a pin (ramp), and holds from then to the next such change.

Codes are valid once the comparators' bias node VBP has settled after VDD comes up. After a fast supply step the
first conversions must be discarded, even with the clock running.

## Test mode

With TEST high, the coarse decision is replaced by SEG[1:0] and the code is 4 SEG plus the number of fine
comparators that say high. The coarse comparators keep converting, so the hold node carries the same kick as in
normal mode. TEST and SEG are taken by latches that follow the pins while the buffered clock CKR is high and close
at its fall, so a change on these pins takes effect from the next conversion and never within one.

A tester reads the three coarse thresholds as the normal-mode transitions 4, 8 and 12, and the twelve fine
thresholds in test mode, with a ramp over each segment in turn (16 conversions a code). At tt each fine threshold
read in test mode lies within 0.0625 LSB of the same transition found in normal conversion (CI, schematic).

## Test logic

The test logic (rtl/escflash_test.sv) steps SEG through 0 to 3 with TEST high, drops the conversions in flight
after each change, counts the hits of each code over a tester ramp and flags missing codes. It runs on the
converter's CLK. A run starts on a rising edge of start. Each segment then lasts length + 2 clocks: SEG (and TEST,
at the start) changes at a rise of CLK, the next `length` conversions are counted, and the two conversions still
in flight at the next change, taken with the old setting, are dropped. A code outside the forced segment counts
as stray. A missing flag is set for a code of a measured segment with no hit.

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | converter CLK |
| reset_n | in | 1 | asynchronous reset, active low, released through two registers |
| start | in | 1 | a rising edge starts a run when the logic is idle |
| length | in | 12 | conversions counted per segment, taken at start |
| code | in | 4 | converter D3..D0 |
| address | in | 5 | register address |
| read_data | out | 8 | register data, one clock after address |
| test | out | 1 | to TEST, high during a run |
| seg | out | 2 | to SEG1, SEG0: 0, 1, 2, 3 in turn |
| busy | out | 1 | run in progress |
| done | out | 1 | results valid; cleared at start |
| window | out | 1 | the conversion sampled at this cycle's CLK fall is counted |
| missing_any | out | 1 | a measured code has no hit |

The registers are read-only and reset to 0.

| address | name | content |
|---|---|---|
| 0x00 to 0x0F | HITS0 to HITS15 | hits of code k, 8 bits, held at 255 |
| 0x10 | MISSING_LO | missing flags of codes 7 to 0 |
| 0x11 | MISSING_HI | missing flags of codes 15 to 8 |
| 0x12 | STRAY | counted conversions outside the forced segment, held at 255 |
| 0x13 | STATUS | bit 0 busy, 1 done, 2 missing_any, 3 saturated, 5:4 seg |
| 0x14 to 0x1F | none | read 0 |

Its bench runs around the model in Icarus (tests/logic/): a round-value ramp with no missing code, a ramp with
the fine comparator on tap 15 moved 2 LSB up so that code 15 is missing, and a DC input that saturates a
counter, each checked against the codes that the bench reads from the model; a reset test fails on any unknown
output. Through the kit's OpenROAD flow at 200 MHz (flow/, one routing and antenna check, both Liberty corners
with a 5 % derate) it routes with no violation, and its worst slack is 0.387 ns at slow and 0.117 ns at fast,
both hold (`signoff sim` of the flow bench, 2026-12-23). The flow assumes D valid from 0 to 1.0 ns after CLK's
rise and TEST and SEG set up 0.3 ns before CLK's fall.

## Power

On the schematics the macro takes 2.445 mW at tt and 200 MS/s while it converts the power row's sine (-0.5 dBFS
at 497/1024 fclk, 64 conversions after eight lead-in ones). The drawn core takes more: with the extracted
escflash_core in place of its schematic the same bench gives 2.56 mW, over the limit of 2.5 mW, and this is the
figure for the chip. The comparators' always-on tails dominate. Each group below was fed
from its own VDD source, with the ladder on VREFH and VREFL (benches/power_split.sp, the power run):

| group | cells | power (mW) | share |
|---|---|---|---|
| comparators and muxes | escflash_core (six tails, latches, three muxes) | 1.689 | 69.1 % |
| bias | escflash_bias | 0.029 | 1.2 % |
| clock generator and T/H drivers | escflash_clkgen | 0.468 | 19.1 % |
| track-and-hold | escflash_th (bootstrap) | 0.036 | 1.5 % |
| decode | escflash_decode | 0.099 | 4.0 % |
| encoder | escflash_enc | 0.029 | 1.2 % |
| ladder | VREFH 0.107 mW, VREFL -0.012 mW | 0.095 | 3.9 % |
| total | | 2.445 | |

- The power bench gives 2.448 mW for the whole macro in the same conditions (2.45 mW in CI, 2.448 mW again on
  2026-12-24). The 3.6 µW
  difference is the simulator's step control at the converter decks' reltol of 1e-3: with copies of both decks
  at 1e-4 (2026-12-23 15:54 UTC) the totals agree at 2.446 mW, and no group moves by more than 1 µW.
- The clock generator's share includes the gate charge of everything it drives (T/H switch and its bootstrap,
  mux precharge gates, comparator clocks, the decode and encoder clocks).
- VREFL takes current back from the ladder, so its figure is negative. VIN and CLK deliver 0.008 mW and
  0.013 mW into their pins, which the power row does not count.

## Layout

![escflash_core layout](escflash_core_layout.png)

The drawn core holds the six comparators and the three multiplexers (Magic, the kit's device generators). Each
comparator's input pair is drawn in common centroid with dummies. The core is DRC and LVS clean, and the
converter does not yet simulate its extraction.

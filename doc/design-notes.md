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
- **The decode samples TEST and SEG on CKR** (the buffered clock), not on the CLK pin, to keep the pin's load
  to one buffer.

## Failures met, still open

- **Mux settling misses its budget** (design review DR5; second review, case 4). In the run
  `signoff run -j 8 signoff/escflash.toml` of 2026-12-22, the worst error 550 ps after the selects turn on was
  1.83 LSB at slow and 0.98 LSB at best, against 0.1 LSB. That bench has all three muxes switching together
  on the shared ladder. The cause is not analysed yet. The first cut of escflash_mux4 has NMOS 4 um and
  PMOS 1 um per gate, a PMOS that is weak near the top of the range. The fix is open: wider gates or a lower
  C_Y, and possibly a later CKBF.
- **Comparator decision too slow at the top of the range** (design review DR7). The same run gives 1005 ps at
  1 mV overdrive at slow, against 400 ps. The cause is not analysed yet. The suspect is the PMOS input pair's
  headroom at VH = 0.45 V and 1.08 V, as DR7 predicted. The fix is open.

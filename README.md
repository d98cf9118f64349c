# escflash

escflash is a 4-bit, 200 MS/s coarse-fine flash ADC hard macro on IHP SG13G2 (1.2 V, sg13_lv devices) for a
microcontroller's current-sense path. Input 0.05 to 0.45 V single-ended (LSB 25 mV). Three coarse comparators
on the quarter taps of an rppd ladder pick, through 4:1 multiplexers, the taps for three fine comparators. A
test mode lets a tester read every comparator threshold. **State: first cut, not complete.** The T/H, ladder,
bias, comparator and multiplexer exist as schematics. The decode, clock generator and encoder do not exist
yet, so the converter does not convert yet (signoff/pending).

```
 VIN -/\/- [T/H] - VH -+- 3 coarse comp (taps 4, 8, 12) - C1..C3 - decode - S0..S3 - 3 x mux4 - Y1..Y3
 VREFH/VREFL - ladder (16 rppd) - taps        +- 3 fine comp (VH against Y1..Y3) - F1..F3 - encoder - D[3:0]
 CLK - clkgen - TRK, CKBC, FRZ, SEL, CKBF, CKR          bias - VBP (tails of the six comparators)
```

## Results

From `signoff run -j 8 signoff/escflash.toml` on 2026-12-22 (verdict SIGNOFF OPEN).

| row | limit | figure | corner | status |
|---|---|---|---|---|
| codes_step, codes_ramp, missing_codes, dnl, inl, power, testmode | specification | none | - | pending: converter not assembled |
| offset_sigma | <= 4 mV | none | tt | pending: offset bench not written |
| sndr, model_levels | specification | none | - | pending: model not built |
| dr6_th_settle (project) | <= 0.05 LSB | 0.0479 LSB | slow | met |
| dr5_mux_settle (project) | <= 0.1 LSB | 1.83 LSB | slow | pending |
| dr7_comp_speed (project) | <= 400 ps | 1005 ps | slow | pending |

## Use

Set-up and tests on a fresh machine (CI: `bash .ci/run`):

    make test      # netlists regenerated and compared, pytest on meas/, signoff run signoff/escflash.toml
    make demo      # the 256-conversion ramp at tt; it needs the converter, which is not complete yet

The project needs `signoff`, the sign-off tool on this machine. The last line of its output is the verdict:
only SIGNOFF PASS is signed off.

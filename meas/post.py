"""Post scripts of the converter benches: read what a deck wrote, print the rows' figures as `name = number`.

Usage (signoff runs it from the project's root, with SIGNOFF_DIR, SIGNOFF_FCLK and SIGNOFF_VDD set):
    python3 -m meas.post ramp|step|testmode|seg_toggle [--dir DIR]

Each deck writes `codes.txt` in its run folder with ngspice's wrdata (`set wr_singlescale`,
`set wr_vecnames`): a header line, then time and the vectors that the bench names. The codes are read
from D3..D0 halfway between rising clock edges (meas/stimulus.py gives the clock). Any missing file,
column or conversion stops with an error and prints no figure.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import adc, stimulus


# After TRK has fallen through 10 % of VDD, the T/H's dummies (gates driven through escflash_th's local
# inverters, about 25 ps behind TRK) still have to switch before VH is the held value.
HOLD_SETTLE = 30e-12


class BenchError(RuntimeError):
    """What the deck wrote can't give the figure."""


def read_table(path):
    """{name: array} from a wrdata file with a header line of vector names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing: the deck wrote no record")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: a line is not numbers: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or len(rows) < 2:
        raise BenchError(f"{path}: expected columns {names}, found shape {rows.shape}")
    table = {name.lower(): rows[:, i] for i, name in enumerate(names)}
    if "time" not in table:
        raise BenchError(f"{path}: no time column")
    return table


def column(table, *names):
    for name in names:
        if name.lower() in table:
            return table[name.lower()]
    raise BenchError(f"no column {names[0]} in the record (has {sorted(table)})")


def sample(table, name, times):
    """Values of a column at the given times, by linear interpolation; times must lie inside the record."""
    time = table["time"]
    times = np.asarray(times, dtype=float)
    if times.min() < time[0] or times.max() > time[-1]:
        raise BenchError(f"the record ends at {time[-1]:.4g} s, before the last read time {times.max():.4g} s")
    return np.interp(times, time, column(table, name, f"v({name})"))


def read_codes(table, conversions, period, vdd):
    """Codes of conversions 0..conversions-1, read at (n + 1.5) T from D3..D0 against vdd/2."""
    times = (np.arange(conversions) + 1.5) * period
    code = np.zeros(conversions, dtype=int)
    for bit, name in zip((8, 4, 2, 1), ("d3", "d2", "d1", "d0")):
        levels = sample(table, name, times)
        undecided = np.abs(levels - vdd / 2) < 0.2 * vdd
        if undecided.any():
            first = int(np.argmax(undecided))
            raise BenchError(f"{name.upper()} is {levels[first]:.3f} V at conversion {first}'s read time: no logic level")
        code += bit * (levels > vdd / 2)
    return code


def settings():
    try:
        return float(os.environ["SIGNOFF_FCLK"]), float(os.environ["SIGNOFF_VDD"]), \
            float(os.environ.get("SIGNOFF_VREFL", adc.VLOW)), float(os.environ.get("SIGNOFF_VREFH", adc.VHIGH))
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set: run the post script through signoff") from None


def show(name, value):
    """Print a figure; below a millionth it is rounding noise of the arithmetic and prints as 0."""
    value = round(float(value), 6) + 0.0
    print(f"{name} = {value:.6g}")


def ramp(folder):
    fclk, vdd, vrefl, vrefh = settings()
    lsb = (vrefh - vrefl) / adc.CODES
    lead, count = stimulus.RAMP_LEAD, adc.CODES * stimulus.RAMP_PER_CODE
    codes = read_codes(read_table(folder / "codes.txt"), lead + count, 1 / fclk, vdd)[lead:]
    figures = adc.ramp_figures(codes, vrefl, lsb / stimulus.RAMP_PER_CODE, count)
    for name in ("code_errors", "missing_codes", "dnl_lsb", "inl_lsb"):
        show(name, figures[name])
    for k, level in figures["levels"].items():
        show(f"t{k}_lsb", (level - vrefl) / lsb)
    print("codes: " + " ".join(map(str, codes)))


def step(folder):
    fclk, vdd, vrefl, vrefh = settings()
    lsb = (vrefh - vrefl) / adc.CODES
    table = read_table(folder / "codes.txt")
    levels = stimulus.step_levels()
    codes = read_codes(table, len(levels), 1 / fclk, vdd)
    counted = [i for i, (_, keep) in enumerate(levels) if keep]
    inputs = [vrefl + (levels[i][0] + 0.5) * lsb for i in counted]
    show("code_errors", adc.step_code_errors(codes[counted], inputs, vrefl, lsb))
    print("expected: " + " ".join(str(levels[i][0]) for i in counted))
    print("codes:    " + " ".join(str(codes[i]) for i in counted))
    # Design review DR1 and the second review's case 2: VH when the fine comparators start to decide,
    # against VH as held once the T/H's switch has shut (TRK through 10 % of VDD, plus HOLD_SETTLE for the
    # dummies, whose gates follow TRK through an inverter), over every counted conversion (all 12 segment
    # changes). Read at TRK's mid-fall, VH is still inside the switch's own edge, not yet the held value.
    period = 1 / fclk
    t_hold = [stimulus_time(table, "trk", period, i, falling=True, level=0.1) + HOLD_SETTLE for i in counted]
    t_fine = [stimulus_time(table, "ckbf", period, i, falling=True) for i in counted]
    vh_hold = sample(table, "vh", t_hold)
    vh_fine = sample(table, "vh", t_fine)
    kick = (vh_fine - vh_hold) / lsb
    show("vh_kick_lsb", float(np.max(np.abs(kick))))
    print("vh_kick_by_conversion_lsb: " + " ".join(f"{value:+.3f}" for value in kick))


def stimulus_time(table, name, period, n, falling, level=0.5):
    """The time at which a logic column crosses level * vdd within conversion n (from its clock fall to the next rise)."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, wave = table["time"], column(table, name, f"v({name})")
    start, end = period / 2 + n * period - 0.1 * period, (n + 1) * period
    inside = (time >= start) & (time <= end)
    t, v = time[inside], wave[inside]
    threshold = level * vdd
    above = v > threshold
    crossings = np.nonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])[0]
    if not crossings.size:
        raise BenchError(f"{name.upper()} does not {'fall' if falling else 'rise'} in conversion {n}")
    i = crossings[0]
    return float(t[i] + (threshold - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def testmode(folder):
    fclk, vdd, vrefl, vrefh = settings()
    lsb = (vrefh - vrefl) / adc.CODES
    step_v = lsb / stimulus.RAMP_PER_CODE
    codes = read_codes(read_table(folder / "codes.txt"), stimulus.testmode_total(), 1 / fclk, vdd)
    normal, errors = None, []
    for start, test, seg, lead, count, first_code in stimulus.testmode_schedule():
        piece = codes[start + lead:start + lead + count]
        base = vrefl + first_code * lsb
        if not test:
            normal = adc.transitions(piece, base, step_v, count)
            for k, level in normal.items():
                show(f"normal_t{k}_lsb", (level - vrefl) / lsb)
            continue
        found = adc.transitions(piece, base, step_v, count, 4 * seg + 1, 4 * seg + 3)
        for k, level in found.items():
            show(f"test_t{k}_lsb", (level - vrefl) / lsb)
            errors.append(abs(level - normal[k]) / lsb)
        print(f"segment {seg} codes: " + " ".join(map(str, piece)))
    show("fine_err_lsb", max(errors))


def seg_toggle(folder):
    """DR8: each conversion's code is wholly that of the SEG in force at its sampling, old or new, never mixed."""
    fclk, vdd, _, _ = settings()
    segments = stimulus.toggle_segments()
    codes = read_codes(read_table(folder / "codes.txt"), len(segments), 1 / fclk, vdd)
    mixed = 0
    for n in range(stimulus.TOGGLE_LEAD, len(segments)):
        allowed = {stimulus.toggle_code(segments[n]), stimulus.toggle_code(segments[n - 1])}
        mixed += int(codes[n] not in allowed)
    wrong = sum(int(codes[n] != stimulus.toggle_code(segments[n])) for n in range(stimulus.TOGGLE_LEAD, len(segments)))
    show("mixed_codes", mixed)
    show("seg_late_codes", wrong)
    print("segments: " + " ".join(map(str, segments[stimulus.TOGGLE_LEAD:])))
    print("codes:    " + " ".join(map(str, codes[stimulus.TOGGLE_LEAD:])))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=("ramp", "step", "testmode", "seg_toggle"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        {"ramp": ramp, "step": step, "testmode": testmode, "seg_toggle": seg_toggle}[args.bench](Path(args.dir))
    except (BenchError, adc.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The converter benches' stimulus: one source of truth for the decks' input files and the post scripts.

Clock of every converter bench (benches/*.sp): CLK starts high (track); its falls lie at T/2 + n T and its
rises at (n + 1) T, T = 1/fclk. Conversion n samples at the fall T/2 + n T; its code is registered at the
rise (n + 1) T and read halfway to the next rise, at (n + 1.5) T.

`python3 -m meas.stimulus` writes benches/step_input.inc and benches/testmode_input.inc (generated files,
committed; tests/test_stimulus.py fails when they differ from what this module writes). Their PWL times and
levels are expressions of the corner's parameters fclk, vrefl and vrefh, so one file serves every corner.
"""

from pathlib import Path

EDGE = "50p"  # bench source edges, as the clock's

# Step (specification, Definitions, Step): code centres visiting all 16 codes and each of the 12 ordered
# segment changes between consecutive conversions, among them 0 -> 15 and 15 -> 0. Segment pairs in order:
# 03 30 01 12 23 31 13 32 20 02 21 10, then 03 30 01 12 once more, then 20 01 13 32.
# Each coarse tap 4k is crossed both ways, code 4k after a code below it and code 4k - 1 after one above it.
# A coarse comparator keeps its previous bit until it decides, so a decision that ends after FRZ's rise only
# gives a wrong code when the bit changes.
STEP_LEAD = [7, 15]
STEP_CODES = [0, 15, 0, 5, 10, 14, 7, 13, 9, 2, 11, 4, 3, 12, 1, 6, 8, 3, 4, 12, 11]

# Test mode (specification, Definitions, Test mode): a normal-mode ramp over the full range, then for each
# segment s a ramp over that segment in test mode; each piece is preceded by lead-in conversions whose codes
# are dropped (the conversions in flight after a change of TEST or SEG).
RAMP_LEAD = 8
RAMP_PER_CODE = 16
TEST_LEAD = 4
TEST_SEGMENT_CONVERSIONS = 4 * RAMP_PER_CODE


# Design review DR8: in test mode, SEG changes just after the fine comparators start to decide
# (CKBF's fall, about 1.2 ns after CLK's fall), once every conversion; the input stays on one code centre.
TOGGLE_CODE = 6
TOGGLE_LEAD = 2
TOGGLE_SEGMENTS = [1, 2, 1, 0, 3, 0, 2, 3, 1, 3, 2, 0, 1]
TOGGLE_AFTER_FALL = "1.4n"  # after CLK's fall: past CKBF's fall at every corner, before CLK's rise


def toggle_code(segment, code=TOGGLE_CODE):
    """Test-mode code of an input on `code`'s centre with SEG = segment: 4 s plus the fine taps below it."""
    return 4 * segment + min(3, max(0, code - 4 * segment))


def segment_changes(codes):
    """The ordered segment changes (a, b), a != b, between consecutive codes."""
    return {(a // 4, b // 4) for a, b in zip(codes, codes[1:]) if a // 4 != b // 4}


def step_levels():
    """(code, counted) for each conversion of the step bench: lead-ins first, not counted."""
    return [(code, False) for code in STEP_LEAD] + [(code, True) for code in STEP_CODES]


def testmode_pieces():
    """[(test, seg, lead, conversions, first_code)]: the normal ramp, then one ramp a segment in test mode."""
    pieces = [(0, 0, RAMP_LEAD, 16 * RAMP_PER_CODE, 0)]
    pieces += [(1, s, TEST_LEAD, TEST_SEGMENT_CONVERSIONS, 4 * s) for s in range(4)]
    return pieces


def _level(code_half):
    return f"{{vrefl + {code_half} * (vrefh - vrefl) / 16}}"


def step_deck_lines():
    """PWL of the step bench's source: level n from the rise that starts conversion n's track phase."""
    points = []
    for n, (code, _) in enumerate(step_levels()):
        level = _level(f"{code}.5")
        if n == 0:
            points.append(f"+ 0 {level}")
        else:
            points.append(f"+ {{{n}/fclk}} {_level(f'{step_levels()[n - 1][0]}.5')} {{{n}/fclk + {EDGE}}} {level}")
    return points


def testmode_schedule():
    """[(first conversion, test, seg, lead, conversions, first_code)] with absolute conversion numbers."""
    n, found = 0, []
    for test, seg, lead, count, first_code in testmode_pieces():
        found.append((n, test, seg, lead, count, first_code))
        n += lead + count
    return found


def testmode_total():
    return sum(lead + count for _, _, lead, count, _ in testmode_pieces())


def testmode_deck_lines():
    """PWL of VIN (ramps), TEST, SEG1 and SEG0 for the test-mode bench."""
    vin, test, seg1, seg0 = [], [], [], []
    for start, t, s, lead, count, first_code in testmode_schedule():
        # The ramp of a piece: conversion start + lead + i samples the piece's first level + (i + 0.5) step,
        # step = LSB / 16; it runs through the lead-in conversions too, from the piece's first track phase.
        step = f"(vrefh - vrefl) / {16 * RAMP_PER_CODE}"
        base = f"vrefl + {first_code} * (vrefh - vrefl) / 16"
        t0, t1 = f"{start}/fclk", f"{start + lead + count}/fclk"
        v0 = f"{{{base} - {lead} * {step}}}"  # at the piece's first rise, half a period before its first fall
        v1 = f"{{{base} + {count} * {step}}}"
        if start == 0:
            vin.append(f"+ 0 {v0}")
        else:
            vin.append(f"+ {{{t0} + {EDGE}}} {v0}")
        vin.append(f"+ {{{t1}}} {v1}")
        # TEST and SEG change a quarter period into the piece's first track phase; sampled at the next fall.
        when = f"{{{start}/fclk + 0.25/fclk}}" if start else "0"
        after = f"{{{start}/fclk + 0.25/fclk + {EDGE}}}" if start else None
        for wave, level in ((test, t), (seg1, s >> 1), (seg0, s & 1)):
            volts = "{vdd}" if level else "0"
            if start == 0:
                wave.append(f"+ 0 {volts}")
            else:
                wave.append(f"+ {when} {{prev}}")
                wave.append(f"+ {after} {volts}")
    return vin, test, seg1, seg0


def _fill_previous(lines):
    """Replace the {prev} marker with the level before the change."""
    out, last = [], "0"
    for line in lines:
        if "{prev}" in line:
            line = line.replace("{prev}", last)
        else:
            last = line.split()[-1]
        out.append(line)
    return out


HEADER = "* Generated by 'python3 -m meas.stimulus' (meas/stimulus.py); do not edit.\n"


def step_include():
    lines = [HEADER.rstrip(), "* Step bench input: one code centre a conversion, changed at the start of each track phase.",
             f"* Conversions: {len(STEP_LEAD)} lead-in, then {len(STEP_CODES)} counted: codes {' '.join(map(str, STEP_CODES))}.",
             "vsrc vsrc 0 pwl(", *step_deck_lines(), "+ )"]
    return "\n".join(lines) + "\n"


def testmode_include():
    vin, test, seg1, seg0 = testmode_deck_lines()
    lines = [HEADER.rstrip(), "* Test-mode bench inputs: a normal ramp over the full range, then a ramp over each segment",
             f"* with TEST high and SEG = s; {testmode_total()} conversions in all.",
             "vsrc vsrc 0 pwl(", *vin, "+ )",
             "vtest test 0 pwl(", *_fill_previous(test), "+ )",
             "vseg1 seg1 0 pwl(", *_fill_previous(seg1), "+ )",
             "vseg0 seg0 0 pwl(", *_fill_previous(seg0), "+ )"]
    return "\n".join(lines) + "\n"


def toggle_include():
    """TEST high from the start; SEG of conversion n + 1 is set just after CKBF's fall in conversion n."""
    lines = [HEADER.rstrip(), "* SEG-toggle bench (design review DR8): TEST high, input on a code centre, SEG changed",
             f"* {TOGGLE_AFTER_FALL} after each clock fall, inside the conversion in flight.",
             f"vsrc vsrc 0 {{vrefl + {TOGGLE_CODE}.5 * (vrefh - vrefl) / 16}}", "vtest test 0 {vdd}"]
    segments = [TOGGLE_SEGMENTS[0]] * TOGGLE_LEAD + TOGGLE_SEGMENTS
    for bit, name in ((1, "seg1"), (0, "seg0")):
        points = [f"+ 0 {'{vdd}' if segments[0] >> bit & 1 else 0}"]
        for n in range(1, len(segments)):
            was, now = segments[n - 1] >> bit & 1, segments[n] >> bit & 1
            if was != now:
                when = f"{n - 1}/fclk + 0.5/fclk + {TOGGLE_AFTER_FALL}"
                points.append(f"+ {{{when}}} {'{vdd}' if was else 0} {{{when} + {EDGE}}} {'{vdd}' if now else 0}")
        lines += [f"v{name} {name} 0 pwl(", *points, "+ )"]
    return "\n".join(lines) + "\n"


def toggle_segments():
    """SEG of every conversion of the SEG-toggle bench, lead-ins first."""
    return [TOGGLE_SEGMENTS[0]] * TOGGLE_LEAD + TOGGLE_SEGMENTS


GENERATED = {"benches/step_input.inc": step_include, "benches/testmode_input.inc": testmode_include,
             "benches/seg_toggle_input.inc": toggle_include}


def main(root="."):
    for path, make in GENERATED.items():
        Path(root, path).write_text(make())
        print(path)


if __name__ == "__main__":
    main()

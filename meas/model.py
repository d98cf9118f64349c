"""Runs of the escflash model in Icarus and Verilator, and the figures that compare it with transistors.

Usage:
    python3 -m meas.model smoke [--params FILE] [--dir DIR]     both simulators on a ramp and a sine
    python3 -m meas.model levels      command bench model_levels: the model and the transistors on one ramp
    python3 -m meas.model sndr        command bench model_sndr: the model on a coherent sine
    python3 -m meas.model dr9         the transistors and the model on a short sine near 97 MHz (outside CI)

The benches run under signoff (its SIGNOFF_* settings), characterise the blocks at their corner
(meas/characterise.py) and leave codes_icarus.txt and codes_verilator.txt in $SIGNOFF_DIR.

The model (model/escflash.sv) and its testbench (model/escflash_tb.sv) are compiled into DIR; each run writes
one code a line, conversions in order. Any compile or run failure, or a short or garbled record, is an error.
"""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import adc, stimulus

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "escflash.sv", ROOT / "model" / "escflash_tb.sv"]
SIMULATORS = ("icarus", "verilator")
SINE_CYCLES, SINE_CONVERSIONS = 497, 1024


class ModelError(RuntimeError):
    """The model did not build or run, or its record can't give a figure."""


def show(name, value):
    """Print a figure as `name = number`; below a millionth it is rounding noise and prints as 0."""
    value = round(float(value), 6) + 0.0
    print(f"{name} = {value:.6g}")


def _call(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (Path(folder) / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().split("\n")[-3:]
        raise ModelError(f"{command[0]} failed (exit {result.returncode}): {' | '.join(tail)}")
    return result.stdout


def build(simulator, folder):
    """Compile the model and its testbench; returns the command that runs it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in SOURCES]
    if simulator == "icarus":
        _call(["iverilog", "-g2012", "-o", "escflash_tb.vvp", "-s", "escflash_tb"] + sources, folder, "icarus_build.log")
        return ["vvp", "-n", "escflash_tb.vvp"]
    if simulator == "verilator":
        _call(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal", "-Wno-ZERODLY", "--top-module",
               "escflash_tb", "-Mdir", "verilator_obj"] + sources, folder, "verilator_build.log")
        return ["./verilator_obj/Vescflash_tb"]
    raise ModelError(f"unknown simulator {simulator}")


def read_codes(path, expected):
    """Codes from a file of one integer a line; exactly `expected` of them, each 0..15."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing: the model wrote no codes")
    words = path.read_text().split()
    try:
        codes = [int(word) for word in words]
    except ValueError:
        raise ModelError(f"{path}: a line is not an integer code") from None
    if len(codes) != expected:
        raise ModelError(f"{path}: {len(codes)} codes, {expected} expected")
    if any(not 0 <= code < adc.CODES for code in codes):
        raise ModelError(f"{path}: a code outside 0..{adc.CODES - 1}")
    return np.array(codes)


def run(command, folder, params, stimulus, codes, corner, seed=1, cycles=SINE_CYCLES, conversions=SINE_CONVERSIONS):
    """Run a built model on a stimulus (ramp or sine) with a parameter file; returns its codes."""
    args = [f"+params={Path(params).resolve()}", f"+stimulus={stimulus}", f"+codes={codes}",
            f"+fclk={corner['fclk']!r}", f"+vrefl={corner['vrefl']!r}", f"+vrefh={corner['vrefh']!r}",
            f"+vdd={corner['vdd']!r}", f"+seed={seed}"]
    if stimulus == "sine":
        args += [f"+cycles={cycles}", f"+conversions={conversions}"]
    _call(command + args, folder, f"{Path(codes).stem}.log")
    expected = adc.RAMP_CONVERSIONS if stimulus == "ramp" else conversions
    return read_codes(Path(folder) / codes, expected)


def ramp_levels(codes, vrefl, vrefh):
    """Transitions {k: T_k} of a 256-conversion ramp record (histogram method)."""
    lsb = (vrefh - vrefl) / adc.CODES
    return adc.transitions(codes, vrefl, lsb / 16, adc.RAMP_CONVERSIONS)


def level_error_lsb(model_levels, transistor_levels, lsb):
    """The largest |difference| of the 15 transitions, in LSB."""
    if sorted(model_levels) != list(range(1, 16)) or sorted(transistor_levels) != list(range(1, 16)):
        raise ModelError("both records must give transitions 1..15")
    return max(abs(model_levels[k] - transistor_levels[k]) for k in range(1, 16)) / lsb


def smoke(params, folder):
    corner = {"fclk": 200e6, "vrefl": 0.05, "vrefh": 0.45, "vdd": 1.2}
    results = {}
    for simulator in SIMULATORS:
        command = build(simulator, Path(folder) / simulator)
        ramp = run(command, Path(folder) / simulator, params, "ramp", "codes_ramp.txt", corner)
        sine = run(command, Path(folder) / simulator, params, "sine", "codes_sine.txt", corner)
        results[simulator] = (ramp, sine)
        figures = adc.ramp_figures(ramp)
        print(f"{simulator}: ramp missing codes {figures['missing_codes']}, DNL {figures['dnl_lsb']:.3f} LSB, "
              f"INL {figures['inl_lsb']:.3f} LSB; sine SNDR {adc.sndr_db(sine, SINE_CYCLES):.2f} dB")
    same = all(np.array_equal(a, b) for a, b in zip(results["icarus"], results["verilator"]))
    print("icarus and verilator: " + ("the same codes" if same else "different codes"))
    return 0 if same else 1


# COMMAND BENCHES

def corner_settings(corner):
    return {"fclk": corner.fclk, "vrefl": corner.vrefl, "vrefh": corner.vrefh, "vdd": corner.vdd}


_built = {}


def run_both(corner, params, stimulus_name, **sine):
    """The model in Icarus and in Verilator on one stimulus; codes_<simulator>.txt in the run folder."""
    codes = {}
    for simulator in SIMULATORS:
        folder = corner.folder / f"model_{simulator}"
        if folder not in _built:
            _built[folder] = build(simulator, folder)
        command = _built[folder]
        codes[simulator] = run(command, folder, params, stimulus_name, "codes.txt", corner_settings(corner), **sine)
        (corner.folder / f"codes_{simulator}.txt").write_text("\n".join(map(str, codes[simulator])) + "\n")
    return codes


def start_converter(corner, template, name):
    """Start a transistor-level converter deck in the background; returns (process, deck, start time)."""
    from . import characterise
    deck = characterise.write_deck(corner, template, name)
    log = open(deck.with_suffix(".log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=corner.folder, stdout=log, stderr=subprocess.STDOUT)
    return process, deck, time.monotonic()


def finish_converter(corner, started, conversions):
    """Wait for a converter deck and read its codes from codes.txt (conversion n read at (n + 1.5) T)."""
    from . import characterise, post
    process, deck, start = started
    process.wait()
    minutes = (time.monotonic() - start) / 60
    text = deck.with_suffix(".log").read_text()
    if process.returncode != 0 or any(word in text.lower() for word in ("timestep too small", "simulation(s) aborted")):
        raise ModelError(f"{deck.name} failed (exit {process.returncode}); log in {deck.with_suffix('.log')}")
    table = post.read_table(corner.folder / "codes.txt")
    return post.read_codes(table, conversions, corner.period, corner.vdd), minutes


def quiet_copy(params, path):
    """The parameter file with the comparator noise at zero."""
    lines = [("cmp_noise_rms 0" if line.split()[:1] == ["cmp_noise_rms"] else line)
             for line in Path(params).read_text().split("\n")]
    Path(path).write_text("\n".join(lines))
    return Path(path)


def levels():
    """model_levels: transitions of the model against the transistors' on the same ramp.

    ngspice's devices are silent in transient, so the transistors' levels are noiseless, and the model is compared
    with its comparator noise at zero. With its noise, each transition's count moves by about one ramp step; that
    figure is printed as level_err_with_noise_lsb.
    """
    from . import characterise
    corner = characterise.Corner()
    characterise.spiceinit(corner)
    lead = stimulus.RAMP_LEAD
    params = corner.folder / "escflash.params"
    characterise.run(params, corner)
    noisy = run_both(corner, params, "ramp")
    codes = run_both(corner, quiet_copy(params, corner.folder / "escflash_quiet.params"), "ramp")

    # one core a bench: the transistor ramp runs after the characterisation, not beside it
    converter = start_converter(corner, "ramp.sp", "model_levels_ramp.sp")
    transistor, minutes = finish_converter(corner, converter, lead + adc.RAMP_CONVERSIONS)
    (corner.folder / "codes_transistors.txt").write_text("\n".join(map(str, transistor[lead:])) + "\n")
    reference = ramp_levels(transistor[lead:], corner.vrefl, corner.vrefh)
    worst, worst_noisy = 0.0, 0.0
    for simulator in SIMULATORS:
        found = ramp_levels(codes[simulator], corner.vrefl, corner.vrefh)
        error = level_error_lsb(found, reference, corner.lsb)
        worst = max(worst, error)
        worst_noisy = max(worst_noisy, level_error_lsb(ramp_levels(noisy[simulator], corner.vrefl, corner.vrefh),
                                                       reference, corner.lsb))
        show(f"level_err_{simulator}_lsb", error)
        print(f"{simulator} transitions (LSB): " + " ".join(f"{(found[k] - corner.vrefl) / corner.lsb:.4g}" for k in found))
    print("transistor transitions (LSB): " + " ".join(f"{(reference[k] - corner.vrefl) / corner.lsb:.4g}" for k in reference))
    show("level_err_with_noise_lsb", worst_noisy)
    show("transistor_ramp_core_min", minutes)
    show("level_err_lsb", worst)
    return 0


def sndr():
    from . import characterise
    corner = characterise.Corner()
    params = corner.folder / "escflash.params"
    characterise.run(params, corner)
    codes = run_both(corner, params, "sine")
    worst = None
    for simulator in SIMULATORS:
        figure = adc.sndr_db(codes[simulator], SINE_CYCLES)
        show(f"sndr_{simulator}_db", figure)
        worst = figure if worst is None else min(worst, figure)
    show("sndr_db", worst)
    return 0


# Design review DR9: a short sine near 97 MHz on transistors against the model with this corner's parameters.
DR9_CYCLES, DR9_CONVERSIONS = 31, 64


def dr9():
    from . import characterise
    corner = characterise.Corner()
    characterise.spiceinit(corner)
    lead = stimulus.RAMP_LEAD
    params = corner.folder / "escflash.params"
    characterise.run(params, corner)
    codes = run_both(corner, params, "sine", cycles=DR9_CYCLES, conversions=DR9_CONVERSIONS)
    converter = start_converter(corner, "model_dr9_sine.sp", "model_dr9_sine.sp")
    transistor, minutes = finish_converter(corner, converter, lead + DR9_CONVERSIONS)
    transistor = transistor[lead:]
    (corner.folder / "codes_transistors.txt").write_text("\n".join(map(str, transistor)) + "\n")
    show("dr9_sndr_transistors_db", adc.sndr_db(transistor, DR9_CYCLES))
    for simulator in SIMULATORS:
        difference = codes[simulator] - transistor
        show(f"dr9_sndr_{simulator}_db", adc.sndr_db(codes[simulator], DR9_CYCLES))
        show(f"dr9_code_differences_{simulator}", np.count_nonzero(difference))
        show(f"dr9_rms_difference_{simulator}_lsb", np.sqrt(np.mean(difference.astype(float) ** 2)))
    print("transistors: " + " ".join(map(str, transistor)))
    print("icarus:      " + " ".join(map(str, codes["icarus"])))
    show("transistor_sine_core_min", minutes)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("action", choices=("smoke", "levels", "sndr", "dr9"))
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "model_round.params"))
    parser.add_argument("--dir", default=str(ROOT / "build" / "model" / "smoke"))
    args = parser.parse_args(argv)
    from . import characterise, post
    try:
        if args.action == "levels":
            return levels()
        if args.action == "sndr":
            return sndr()
        if args.action == "dr9":
            return dr9()
        return smoke(args.params, args.dir)
    except (ModelError, adc.RecordError, characterise.CharacteriseError, post.BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

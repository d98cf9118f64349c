import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import adc, post, stimulus

SNDR_CONVERSIONS = 1024
SNDR_CYCLES = 497
SNDR_FCLK = 200e6  # the locked corners' sample rate
FULL_SCALE_CODES = adc.CODES / 2  # amplitude of a full-scale sine, in codes


class PlotError(RuntimeError):
    """An input that can't give the plot."""


# RUN FOLDERS

def run_folder(path, bench, corner, record):
    """The folder holding `record`: `path` itself, or its spec/BENCH/CORNER if it is a signoff --out folder."""
    path = Path(path)
    for folder in (path, path / "spec" / bench / corner):
        if (folder / record).is_file():
            return folder
    raise PlotError(f"no {record} in {path} or {path / 'spec' / bench / corner}: run the {bench} bench first")


def deck_parameters(folder, names=("vdd", "fclk", "vrefl", "vrefh")):
    """The corner's .param values from the run's deck (run.sp, as signoff writes it)."""
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise PlotError(f"{deck} is missing: the ramp's conditions can't be read")
    found = {}
    for line in deck.read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{deck}: .param {match.group(1)} = {match.group(2)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{deck}: no .param {', '.join(missing)}")
    title = deck.read_text().splitlines()[0]
    found["conditions"] = title[len("* run at "):] if title.startswith("* run at ") else ""
    return found


# RAMP

def ramp_result(folder):
    """Inputs, codes, transitions, DNL and INL of a ramp run, read as the ramp bench's post script reads them."""
    folder = run_folder(folder, "ramp", "tt", "codes.txt")
    parameters = deck_parameters(folder)
    lsb = (parameters["vrefh"] - parameters["vrefl"]) / adc.CODES
    step = lsb / stimulus.RAMP_PER_CODE
    count = adc.CODES * stimulus.RAMP_PER_CODE
    try:
        table = post.read_table(folder / "codes.txt")
        codes = post.read_codes(table, stimulus.RAMP_LEAD + count, 1 / parameters["fclk"], parameters["vdd"])
        codes = codes[stimulus.RAMP_LEAD:]
        levels = adc.transitions(codes, parameters["vrefl"], step, count)
    except (post.BenchError, adc.RecordError) as error:
        raise PlotError(f"{folder}: {error}") from None
    return {
        "folder": folder,
        "parameters": parameters,
        "lsb": lsb,
        "inputs": parameters["vrefl"] + (np.arange(count) + 0.5) * step,
        "codes": codes,
        "levels": levels,
        "dnl": adc.dnl(levels, lsb),
        "inl": adc.inl(levels, lsb),
    }


def ramp_errors(result):
    """Offset error (T1 against ideal) and gain error (T15 - T1 against 14 LSB), in LSB."""
    vrefl, lsb, levels = result["parameters"]["vrefl"], result["lsb"], result["levels"]
    offset = (levels[1] - vrefl) / lsb - 1
    full_scale = (levels[adc.CODES - 1] - vrefl) / lsb - (adc.CODES - 1)
    return {"offset_lsb": round(offset, 9) + 0.0, "gain_lsb": round(full_scale - offset, 9) + 0.0}


# SPECTRUM

def read_model_codes(folder):
    """The model_sndr bench's record (codes_icarus.txt, or the file given): one code 0..15 a line, 1024 lines."""
    path = Path(folder)
    if not path.is_file():
        path = run_folder(folder, "model_sndr", "slow", "codes_icarus.txt") / "codes_icarus.txt"
    words = path.read_text().split()
    try:
        values = [int(word) for word in words]
    except ValueError:
        bad = next(word for word in words if not re.fullmatch(r"[+-]?\d+", word))
        raise PlotError(f"{path}: '{bad}' is not a code") from None
    if len(values) != SNDR_CONVERSIONS:
        raise PlotError(f"{path}: {len(values)} codes, {SNDR_CONVERSIONS} expected")
    codes = np.array(values)
    if codes.min() < 0 or codes.max() >= adc.CODES:
        raise PlotError(f"{path}: codes run from {codes.min()} to {codes.max()}, not within 0..{adc.CODES - 1}")
    return path, codes


def spectrum(codes, cycles=SNDR_CYCLES):
    """Bin powers in dBFS (a full-scale sine's bin is 0 dBFS), DC left out, and the SNDR in dB."""
    codes = np.asarray(codes, dtype=float)
    try:
        sndr = adc.sndr_db(codes, cycles)
    except adc.RecordError as error:
        raise PlotError(str(error)) from None
    magnitude = np.abs(np.fft.rfft(codes))[1:]
    full_scale = codes.size * FULL_SCALE_CODES / 2
    return 20 * np.log10(np.maximum(magnitude, 1e-12) / full_scale), sndr


# DRAWING

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is not installed: `make plots` installs it into its own venv") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3, "savefig.dpi": 100})
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    figure.clf()
    print(f"wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def draw_transfer(result, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    vrefl, lsb = result["parameters"]["vrefl"], result["lsb"]
    ideal = adc.ideal_code(result["inputs"], vrefl, lsb)
    axes.step(result["inputs"], ideal, where="mid", color="0.6", linestyle="--", label="ideal")
    axes.step(result["inputs"], result["codes"], where="mid", color="C0", label="escflash")
    axes.set_xlabel("input VIN (V)")
    axes.set_ylabel("output code D[3:0]")
    axes.set_xlim(vrefl, result["parameters"]["vrefh"])
    axes.set_yticks(range(adc.CODES))
    axes.legend(loc="upper left")
    errors = ramp_errors(result)
    axes.set_title(f"Transfer curve, 256-conversion ramp at {result['parameters']['fclk'] / 1e6:.0f} MS/s, "
                   f"{result['parameters']['conditions'] or 'VDD %.2f V' % result['parameters']['vdd']}", fontsize=8)
    axes.text(0.98, 0.05, f"offset error {errors['offset_lsb']:+.3f} LSB\ngain error {errors['gain_lsb']:+.3f} LSB",
              transform=axes.transAxes, ha="right", va="bottom", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    save(figure, path)
    plt.close(figure)


def draw_linearity(result, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    dnl, inl = result["dnl"], result["inl"]
    top.bar(list(dnl), list(dnl.values()), color="C0", width=0.6)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"DNL and INL from the ramp (histogram, 1/16 LSB grid): "
                  f"|DNL| {max(map(abs, dnl.values())):.3f}, |INL| {max(map(abs, inl.values())):.3f} LSB",
                  fontsize=8)
    bottom.bar(list(inl), list(inl.values()), color="C1", width=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("transition k")
    bottom.set_xticks(range(1, adc.CODES))
    for axes in (top, bottom):
        axes.axhline(0, color="0.3", linewidth=0.8)
        limit = max(0.25, 1.2 * max(abs(value) for value in list(dnl.values()) + list(inl.values())))
        axes.set_ylim(-limit, limit)
    save(figure, path)
    plt.close(figure)


def draw_spectrum(codes, path, fclk=SNDR_FCLK, label="model, slow corner"):
    plt = pyplot()
    power, sndr = spectrum(codes)
    frequency = np.arange(1, power.size + 1) * fclk / len(codes) / 1e6
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(frequency, power, color="C0", linewidth=0.7)
    axes.set_ylim(-100, 5)
    axes.set_xlim(0, fclk / 2e6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"Output spectrum ({label}), {len(codes)} conversions at {fclk / 1e6:.0f} MS/s, no window",
                   fontsize=8)
    axes.text(0.02, 0.95, f"input {SNDR_CYCLES}/{len(codes)} fclk, -0.5 dBFS\nSNDR {sndr:.2f} dB",
              transform=axes.transAxes, va="top", fontsize=8, bbox={"facecolor": "white", "edgecolor": "0.7"})
    save(figure, path)
    plt.close(figure)
    return sndr


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's plots from the benches' run folders.")
    parser.add_argument("--ramp", help="ramp run folder (holds codes.txt and run.sp), or signoff's --out folder")
    parser.add_argument("--spectrum", help="model_sndr run folder (holds codes_icarus.txt), signoff's --out folder, or the record itself")
    parser.add_argument("--fclk", type=float, default=SNDR_FCLK, help="sample rate of the spectrum's record (Hz)")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    args = parser.parse_args(argv)
    if not args.ramp and not args.spectrum:
        parser.error("give --ramp, --spectrum or both")
    out = Path(args.out)
    try:
        if not out.is_dir():
            raise PlotError(f"{out} is not a folder")
        if args.ramp:
            result = ramp_result(args.ramp)
            draw_transfer(result, out / "escflash_transfer.png")
            draw_linearity(result, out / "escflash_linearity.png")
            errors = ramp_errors(result)
            print(f"ramp {result['folder']}: offset {errors['offset_lsb']:+.4f} LSB, gain {errors['gain_lsb']:+.4f} LSB, "
                  f"|DNL| {max(map(abs, result['dnl'].values())):.4f} LSB, "
                  f"|INL| {max(map(abs, result['inl'].values())):.4f} LSB")
        if args.spectrum:
            path, codes = read_model_codes(args.spectrum)
            sndr = draw_spectrum(codes, out / "escflash_spectrum.png", args.fclk)
            print(f"spectrum {path}: SNDR {sndr:.2f} dB")
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

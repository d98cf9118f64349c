"""Block characterisation for the escflash model: ngspice decks at the bench's corner, fitted into a parameter file.

Usage (a signoff command bench, from the project's root):
    python3 -m meas.characterise [--out FILE]

Every deck includes $SIGNOFF_HEADER, then $SIGNOFF_NETLIST, then netlist/escflash.spice, so the cells that
signoff lists (the extraction where one is drawn) come first and ngspice ignores the later copies. The decks run
in $SIGNOFF_DIR, one ngspice thread each. Nothing is read from a converter ramp.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import model
from .post import BenchError, read_table

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LEVELS = ROOT / "netlist" / "escflash.spice"

# Bisection of each comparator's trip point: window about its static tap, and steps (60 mV / 2^9 = 117 uV).
WINDOW = 0.03
STEPS = 9
# Overdrives of the decision-delay fit, in volts.
OVERDRIVES = (0.03, 0.01, 0.003, 0.001, 0.0003)
COARSE = (4, 8, 12)
# The converter decks' speed settings (benches/ramp.sp) for the fifteen-comparator transient.
SPEED = "reltol=1e-3 klu"


class CharacteriseError(RuntimeError):
    """A deck failed or gave what no working block gives: no parameter file."""


class Corner:
    """The bench's corner as signoff sets it in the environment."""

    def __init__(self, environ=os.environ):
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.fclk = float(environ["SIGNOFF_FCLK"])
            self.vrefl = float(environ["SIGNOFF_VREFL"])
            self.vrefh = float(environ["SIGNOFF_VREFH"])
            self.rs_ref = float(environ["SIGNOFF_RS_REF"])
            self.rs_in = float(environ["SIGNOFF_RS_IN"])
        except KeyError as error:
            raise CharacteriseError(f"{error.args[0]} is not set: run this through signoff") from None
        self.pdk = Path(environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        self.period = 1 / self.fclk
        self.lsb = (self.vrefh - self.vrefl) / 16
        self.cost = {}


# NGSPICE

def spiceinit(corner):
    """ngspice reads .spiceinit from its working folder: one thread, and the kit's compiled device models."""
    osdi = corner.pdk / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / name).is_file():
            raise CharacteriseError(f"{osdi / name} is missing")
        lines.append(f"osdi {osdi / name}")
    (corner.folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_deck(corner, template, name, params=None, options=None):
    """The template deck with the corner's includes after its title line, then `params` as .param lines."""
    # a template's own includes point at the committed netlists: the corner's cells come first instead
    lines = [line for line in (BENCHES / template).read_text().split("\n") if not line.lower().startswith(".include")]
    head = [f".include {corner.header}", f".include {corner.netlist}", f".include {LEVELS}"]
    for key, value in (params or {}).items():
        head.append(f".param {key} = {value!r}" if isinstance(value, float) else f".param {key} = {value}")
    if options:
        head.append(f".options {options}")
    deck = corner.folder / name
    deck.write_text("\n".join(lines[:1] + head + lines[1:]))
    return deck


def run_deck(corner, deck):
    """Run a deck in batch; any ngspice error or a missing output is a failure, never a figure."""
    log = deck.with_suffix(".log")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder, capture_output=True, text=True)
    corner.cost[deck.stem] = corner.cost.get(deck.stem, 0.0) + time.monotonic() - start
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    failed = [line for line in text.split("\n")
              if re.search(r"\berror\b|timestep too small|singular matrix|no such vector|simulation\(s\) aborted",
                           line, re.I) and "warning" not in line.lower()]
    if result.returncode != 0 or failed:
        raise CharacteriseError(f"{deck.name} failed (exit {result.returncode}): "
                                f"{failed[0] if failed else text.strip().split(chr(10))[-1]}; log in {log}")
    return text


def printed(text, names):
    """Values of `print` lines (name = value) from an ngspice log."""
    found = {}
    for line in text.split("\n"):
        match = re.match(r"^\s*([\w().#]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise CharacteriseError(f"the log holds no {missing[0]}")
    return [found[name.lower()] for name in names]


# LADDER

def ladder(corner):
    deck = write_deck(corner, "model_ladder.sp", "model_ladder.sp")
    text = run_deck(corner, deck)
    names = ["v(refl)"] + [f"v(t{k})" for k in range(1, 16)] + ["v(refh)", "i(vrh)"]
    values = printed(text, names)
    current = -values[-1]
    nodes = values[:17]
    if current <= 0:
        raise CharacteriseError("the ladder draws no current from VREFH")
    segments = [(nodes[i + 1] - nodes[i]) / current for i in range(16)]
    taps = {k: nodes[k] for k in range(1, 16)}
    return taps, segments


# CROSSINGS

def crossing(time_axis, wave, level, start, rising, end=None):
    """First time after `start` (and before `end`) at which `wave` crosses `level` in the given direction."""
    inside = (time_axis >= start) & ((time_axis <= end) if end is not None else True)
    t, v = time_axis[inside], wave[inside]
    above = v > level
    edges = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if not edges.size:
        raise CharacteriseError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V after {start:.4g} s")
    i = edges[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def value_at(table, name, when):
    return float(np.interp(when, table["time"], table[name]))


# CLOCK PHASES, TRACK-AND-HOLD, MUX, REGISTER

def th_clock(corner, taps):
    deck = write_deck(corner, "model_th_clock.sp", "model_th_clock.sp")
    run_deck(corner, deck)
    try:
        table = read_table(corner.folder / "model_th_clock.txt")
    except BenchError as error:
        raise CharacteriseError(str(error)) from None
    t, half, T = table["time"], corner.vdd / 2, corner.period
    phases = {"t_trk": [], "t_ckbc": [], "t_frz": [], "t_sel": [], "t_ckbf": [], "t_co": [], "ckbf_rise": []}
    levels = [corner.vrefl + code * corner.lsb for code in (0, 2, 6, 10, 14, 16)]
    segments = [0, 0, 1, 2, 3, 3]
    taus, peds, coarse_peds, vhs, mux_taus = [], [], [], [], []
    for n in range(1, 7):
        fall = crossing(t, table["v(clk)"], half, n * T + 0.3 * T, rising=False)
        rise = crossing(t, table["v(clk)"], half, fall + 0.2 * T, rising=True)
        trk = crossing(t, table["v(trk)"], half, fall - 0.1 * T, rising=False)
        ckbc = crossing(t, table["v(ckbc)"], half, fall, rising=False)
        frz = crossing(t, table["v(frz)"], half, ckbc, rising=True)
        sel = crossing(t, table["v(sel)"], half, fall, rising=True)
        ckbf = crossing(t, table["v(ckbf)"], half, sel, rising=False)
        ckbf_rise = crossing(t, table["v(ckbf)"], half, ckbf + 0.05 * T, rising=True)
        d0 = table["v(d0)"]
        co = crossing(t, d0, half, rise, rising=value_at(table, "v(d0)", rise) < half, end=rise + 0.4 * T)
        for key, when in (("t_trk", trk), ("t_ckbc", ckbc), ("t_frz", frz), ("t_sel", sel), ("t_ckbf", ckbf)):
            phases[key].append(when - fall)
        phases["t_co"].append(co - rise)
        phases["ckbf_rise"].append(ckbf_rise - rise)

        # tau from two points after the step onto the level, inside the track phase
        level = levels[n - 1]
        step = n * T + 0.7e-9 + 20e-12
        first, second = step + 0.15e-9, step + 0.45e-9
        e1 = value_at(table, "v(vh)", first) - level
        e2 = value_at(table, "v(vh)", second) - level
        if e1 * e2 <= 0 or abs(e2) >= abs(e1):
            raise CharacteriseError(f"VH does not settle towards {level:.3f} V after the step (errors {e1:.4g}, {e2:.4g} V)")
        taus.append((second - first) / math.log(e1 / e2))
        vhs.append(level)
        peds.append(value_at(table, "v(vh)", ckbf) - level)
        coarse_peds.append(value_at(table, "v(vh)", ckbc) - level)

        # each mux output from its precharge at TRK's fall towards its tap: tau is half the time from SEL to
        # e^-2 of the move, so the selects' own delay counts in it
        for k in (1, 2, 3):
            tap = value_at(table, f"v(t{4 * segments[n - 1] + k})", fall)
            start = value_at(table, f"v(y{k})", trk) - tap
            if abs(start) < 0.5 * corner.lsb:
                continue
            error = np.abs(table[f"v(y{k})"] - tap)
            after = np.nonzero((t > sel) & (t < rise) & (error < abs(start) * math.exp(-2)))[0]
            if not after.size:
                raise CharacteriseError(f"mux {k} does not settle towards tap {4 * segments[n - 1] + k} in period {n}")
            mux_taus.append((t[after[0]] - sel) / 2)

    found = {key: float(np.mean(values)) for key, values in phases.items()}
    tau1, tau0 = np.polyfit(vhs, taus, 1)
    ped2, ped1, ped0 = np.polyfit(vhs, peds, 2)
    # The fine comparators see VH after the coarse ones have evaluated and reset; the coarse ones see it at CKBC's
    # fall, before that. One pedestal serves both in the model, so the difference goes into the coarse offsets.
    found["coarse_shift"] = np.polyfit(vhs, np.array(peds) - np.array(coarse_peds), 2)
    found.update(th_tau0=float(tau0), th_tau1=float(tau1), th_ped0=float(ped0), th_ped1=float(ped1),
                 th_ped2=float(ped2), mux_tau=float(max(mux_taus)))
    detail = {"tau_ps": [1e12 * x for x in taus], "pedestal_mv": [1e3 * x for x in peds],
              "pedestal_ckbc_mv": [1e3 * x for x in coarse_peds],
              "mux_tau_ps": [1e12 * x for x in mux_taus]}
    return found, detail


# COMPARATORS

def timing_params(phases):
    return {key: phases[key] for key in ("t_trk", "t_ckbc", "t_frz", "t_ckbf", "ckbf_rise")}


def offsets(corner, taps, phases):
    """Trip point of each transition's comparator by bisection, all fifteen in one transient a step."""
    low = {k: [taps[k] - WINDOW, taps[k] + WINDOW] for k in range(1, 16)}
    high = {k: [taps[k] - WINDOW, taps[k] + WINDOW] for k in range(1, 16)}
    T, half = corner.period, corner.vdd / 2
    for step in range(STEPS):
        params = timing_params(phases)
        for k in range(1, 16):
            params[f"va{k}"] = sum(low[k]) / 2
            params[f"vb{k}"] = sum(high[k]) / 2
        deck = write_deck(corner, "model_offsets.sp", "model_offsets.sp", params, SPEED)
        run_deck(corner, deck)
        try:
            table = read_table(corner.folder / "model_offsets.txt")
        except BenchError as error:
            raise CharacteriseError(str(error)) from None
        for k in range(1, 16):
            forced_low, test_a, forced_high, test_b = (
                value_at(table, f"v(out{k})", (n + 1.25) * T) for n in range(4))
            if forced_low > half or forced_high < half:
                raise CharacteriseError(f"comparator {k}: a forced decision at {corner.vrefl} or {corner.vrefh} V "
                                        f"came out wrong in bisection step {step}")
            for interval, said in ((low[k], test_a), (high[k], test_b)):
                if abs(said - half) < 0.3 * corner.vdd:
                    raise CharacteriseError(f"comparator {k}: OUT at {said:.3f} V is no logic level")
                interval[1 if said > half else 0] = sum(interval) / 2
    trips, memory = {}, {}
    for k in range(1, 16):
        a, b = sum(low[k]) / 2, sum(high[k]) / 2
        for value in (a, b):
            if abs(value - taps[k]) > WINDOW - 2 * WINDOW / 2 ** STEPS:
                raise CharacteriseError(f"comparator {k}: trip point at the bisection window's edge")
        trips[k] = (a + b) / 2
        memory[k] = abs(b - a)
    return trips, memory


def delay(corner, phases, trip):
    """Decision delay of a fine comparator against overdrive: t = t0 + tau ln(vswing / od), vswing = VDD."""
    params = timing_params(phases)
    params["vtrip"] = trip
    deck = write_deck(corner, "model_delay.sp", "model_delay.sp", params)
    run_deck(corner, deck)
    try:
        table = read_table(corner.folder / "model_delay.txt")
    except BenchError as error:
        raise CharacteriseError(str(error)) from None
    t, half, T = table["time"], corner.vdd / 2, corner.period
    delays = []
    for i, overdrive in enumerate(OVERDRIVES):
        pair = []
        for n, rising in ((2 * i + 1, True), (2 * i + 2, False)):
            start = n * T + T / 2
            ckbf = crossing(t, table["v(ckbf)"], half, start, rising=False)
            out = crossing(t, table["v(out)"], half, ckbf, rising=rising, end=(n + 1) * T + phases["ckbf_rise"])
            pair.append(out - ckbf)
        delays.append(sum(pair) / 2)
    slope, intercept = np.polyfit([math.log(1 / od) for od in OVERDRIVES], delays, 1)
    if slope <= 0:
        raise CharacteriseError("the decision delay does not grow as the overdrive falls")
    t0 = intercept - slope * math.log(corner.vdd)
    return {"cmp_t0": float(t0), "cmp_tau": float(slope), "cmp_vswing": corner.vdd}, [1e12 * d for d in delays]


def noise(corner, trip, decision):
    """Input-referred comparator noise (rms) over fclk/1024 to 1/(2 t_d), t_d the decision time at 1 mV."""
    deck = write_deck(corner, "model_noise.sp", "model_noise.sp", {"vtrip": trip, "fnoise": 1 / (2 * decision)})
    text = run_deck(corner, deck)
    (rms,) = printed(text, ["inoise_total"])
    if not 0 < rms < 0.1:
        raise CharacteriseError(f"input-referred noise of {rms:.3g} V is no comparator's")
    return rms


# PARAMETER FILE

def characterise(corner):
    spiceinit(corner)
    taps, segments = ladder(corner)
    phases, detail = th_clock(corner, taps)
    trips, memory = offsets(corner, taps, phases)
    timing, delays = delay(corner, phases, trips[10])
    at_1mv = timing["cmp_t0"] + timing["cmp_tau"] * math.log(timing["cmp_vswing"] / 1e-3)
    rms = noise(corner, trips[10], at_1mv)
    values = {"rs_ref": corner.rs_ref}
    values.update({f"r_seg{i + 1}": r for i, r in enumerate(segments)})
    for key in ("th_tau0", "th_tau1", "th_ped0", "th_ped1", "th_ped2"):
        values[key] = phases[key]
    values.update({f"vos{k}": trips[k] - taps[k] for k in range(1, 16)})
    for k in COARSE:
        values[f"vos{k}"] += float(np.polyval(phases["coarse_shift"], taps[k]))
    values.update(timing)
    values["cmp_noise_rms"] = rms
    for key in ("mux_tau", "t_trk", "t_ckbc", "t_frz", "t_sel", "t_ckbf", "t_co"):
        values[key] = phases[key]
    detail.update(delay_ps=delays, cost_s=list(corner.cost.values()), memory_mv=[1e3 * memory[k] for k in range(1, 16)],
                  taps_v=[taps[k] for k in range(1, 16)])
    return values, detail


def write_params(values, path, corner):
    lines = [f"# escflash model parameters at corner {corner.name}, from block characterisation (meas/characterise.py)",
             "# cmp_noise_rms is an estimate from .noise"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def report(values, detail, corner):
    """Print the characterisation's figures as `name = number`, in readable units."""
    show = model.show
    for k in range(1, 16):
        show(f"vos{k}_mv", 1e3 * values[f"vos{k}"])
    show("th_tau_ps_at_0p05", 1e12 * (values["th_tau0"] + values["th_tau1"] * corner.vrefl))
    show("th_tau_ps_at_0p45", 1e12 * (values["th_tau0"] + values["th_tau1"] * corner.vrefh))
    show("pedestal_mv_at_0p05", detail["pedestal_mv"][0])
    show("pedestal_mv_at_0p45", detail["pedestal_mv"][-1])
    show("cmp_t0_ps", 1e12 * values["cmp_t0"])
    show("cmp_tau_ps", 1e12 * values["cmp_tau"])
    show("cmp_noise_uv", 1e6 * values["cmp_noise_rms"])
    show("mux_tau_ps", 1e12 * values["mux_tau"])
    for key in ("t_trk", "t_ckbc", "t_frz", "t_sel", "t_ckbf", "t_co"):
        show(f"{key}_ps", 1e12 * values[key])
    show("char_core_min", sum(corner.cost.values()) / 60)


def run(out=None, corner=None):
    """Characterise at the bench's corner and write the parameter file; returns (corner, path)."""
    corner = corner or Corner()
    values, detail = characterise(corner)
    path = Path(out) if out else corner.folder / "escflash.params"
    write_params(values, path, corner)
    report(values, detail, corner)
    print("detail: " + " ".join(f"{key}=[{', '.join(f'{x:.4g}' for x in value)}]" for key, value in detail.items()))
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default=None, help="parameter file (default: escflash.params in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        run(args.out)
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The post scripts read codes from a deck's record at the right instants and refuse a record that can't
give a figure."""

import numpy as np
import pytest

from meas import adc, post, stimulus

FCLK, VDD = 200e6, 1.2
T = 1 / FCLK


def record(codes, path, extra=None, end=None):
    """A wrdata-like file: D3..D0 hold code n from the rise (n + 1) T to the rise (n + 2) T, with 50 ps edges."""
    times, rows = [], []
    end = end if end is not None else (len(codes) + 1.6) * T
    grid = np.arange(0, end, 25e-12)
    value = np.zeros((grid.size, 4))
    for n, code in enumerate(codes):
        inside = grid >= (n + 1) * T + 50e-12
        for i, bit in enumerate((8, 4, 2, 1)):
            value[inside, i] = VDD if code & bit else 0.0
    columns = ["time", "v(d3)", "v(d2)", "v(d1)", "v(d0)"]
    data = np.column_stack([grid, value])
    if extra:
        for name, wave in extra.items():
            columns.append(name)
            data = np.column_stack([data, wave(grid)])
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in data) + "\n")


@pytest.fixture
def corner(monkeypatch):
    for name, value in (("SIGNOFF_FCLK", FCLK), ("SIGNOFF_VDD", VDD), ("SIGNOFF_VREFL", 0.05), ("SIGNOFF_VREFH", 0.45)):
        monkeypatch.setenv(name, str(value))


def test_read_codes_takes_each_conversion_at_its_read_time(tmp_path):
    codes = [3, 0, 15, 9, 6]
    record(codes, tmp_path / "codes.txt")
    table = post.read_table(tmp_path / "codes.txt")
    assert list(post.read_codes(table, len(codes), T, VDD)) == codes


def test_ramp_post_prints_figures_of_an_ideal_record(tmp_path, corner, capsys):
    v = 0.05 + (np.arange(256) + 0.5) * adc.LSB / 16
    record([0] * stimulus.RAMP_LEAD + list(adc.ideal_code(v)), tmp_path / "codes.txt")
    assert post.main(["ramp", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.split("\n") if " = " in line)
    assert figures["code_errors"] == "0" and figures["missing_codes"] == "0"
    assert float(figures["dnl_lsb"]) == 0 and float(figures["inl_lsb"]) == 0
    assert [float(figures[f"t{k}_lsb"]) for k in range(1, 16)] == list(range(1, 16))


def test_ramp_post_refuses_a_short_record(tmp_path, corner, capsys):
    codes = [0] * (stimulus.RAMP_LEAD + 200)
    record(codes, tmp_path / "codes.txt")
    assert post.main(["ramp", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "error:" in captured.err and "code_errors" not in captured.out


def test_missing_record_is_an_error(tmp_path, corner, capsys):
    assert post.main(["ramp", "--dir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_undecided_output_is_an_error(tmp_path, corner):
    codes = [1, 2, 3]
    record(codes, tmp_path / "codes.txt")
    table = post.read_table(tmp_path / "codes.txt")
    table["v(d0)"][:] = VDD / 2
    with pytest.raises(post.BenchError, match="no logic level"):
        post.read_codes(table, 3, T, VDD)


def test_step_post_reads_the_kick_from_the_held_value(tmp_path, corner, capsys):
    """VH dips inside TRK's own edge (the switch's feedthrough) and is then held; 1.2 ns later it is 2 mV
    higher. The kick is those 2 mV (0.08 LSB), not the larger change from the value inside the edge."""
    levels = stimulus.step_levels()
    codes = [code for code, _ in levels]

    def trk(t):
        # falls from VDD to 0 in 50 ps starting at each clock fall T/2 + n T, rises again at (n + 1) T
        phase = np.mod(t, T)
        return np.where(phase < T / 2, VDD, np.clip(VDD * (1 - (phase - T / 2) / 50e-12), 0, VDD))

    def ckbf(t):
        phase = np.mod(t, T)
        return np.where((phase > T / 2 + 1.2e-9) & (phase < T - 10e-12), 0.0, VDD)

    def vh(t):
        phase = np.mod(t, T)
        dip = np.where((phase > T / 2) & (phase < T / 2 + 50e-12), -0.01, 0.0)
        later = np.where(phase > T / 2 + 1.0e-9, 0.002, 0.0)
        return 0.25 + dip + later

    record(codes, tmp_path / "codes.txt", extra={"vh": vh, "trk": trk, "ckbf": ckbf})
    assert post.main(["step", "--dir", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert figures["code_errors"] == "0"
    assert float(figures["vh_kick_lsb"]) == pytest.approx(0.002 / adc.LSB, abs=0.005)

import shutil
from pathlib import Path

import numpy as np
import pytest

from meas import adc, characterise, model

ROOT = Path(__file__).resolve().parent.parent
ROUND = ROOT / "tests" / "cases" / "model_round.params"
CORNER = {"fclk": 200e6, "vrefl": 0.05, "vrefh": 0.45, "vdd": 1.2}
LSB = 0.025


def ideal_ramp():
    v = 0.05 + (np.arange(256) + 0.5) * LSB / 16
    return adc.ideal_code(v)


# RECORDS

def test_read_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("3\n15\n0\n")
    assert list(model.read_codes(path, 3)) == [3, 15, 0]


@pytest.mark.parametrize("text", ["3\nx\n0\n", "3\n16\n0\n", "3\n-1\n0\n", "3\n1.5\n0\n", "3\n15\n"])
def test_read_codes_garbled_or_short(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_codes(path, 3)


def test_read_codes_missing(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_codes(tmp_path / "none.txt", 3)


# LEVEL ERROR

def test_level_error_known_answer():
    reference = {k: 0.05 + k * LSB for k in range(1, 16)}
    shifted = dict(reference)
    shifted[5] += 0.1 * LSB
    shifted[11] -= 0.25 * LSB
    assert model.level_error_lsb(shifted, reference, LSB) == pytest.approx(0.25)
    assert model.level_error_lsb(reference, shifted, LSB) == pytest.approx(0.25)


def test_level_error_from_ramps_both_orders():
    ideal = ideal_ramp()
    late = ideal.copy()
    late[(ideal == 7).nonzero()[0][:3]] = 6  # transition 7 three grid steps late
    a = model.ramp_levels(ideal, 0.05, 0.45)
    b = model.ramp_levels(late, 0.05, 0.45)
    assert model.level_error_lsb(a, b, LSB) == pytest.approx(3 / 16)
    assert model.level_error_lsb(b, a, LSB) == pytest.approx(3 / 16)


def test_level_error_needs_fifteen():
    reference = {k: 0.05 + k * LSB for k in range(1, 16)}
    with pytest.raises(model.ModelError):
        model.level_error_lsb({k: v for k, v in reference.items() if k != 9}, reference, LSB)


def test_truncated_ramp_fails():
    with pytest.raises(adc.RecordError):
        model.ramp_levels(ideal_ramp()[:255], 0.05, 0.45)


# CHARACTERISATION HELPERS

def test_crossing_known_answer():
    t = np.linspace(0, 1e-9, 101)
    wave = np.where(t < 0.5e-9, t / 0.5e-9, 2 - t / 0.5e-9)
    assert characterise.crossing(t, wave, 0.5, 0, rising=True) == pytest.approx(0.25e-9)
    assert characterise.crossing(t, wave, 0.5, 0, rising=False) == pytest.approx(0.75e-9)
    with pytest.raises(characterise.CharacteriseError):
        characterise.crossing(t, wave, 0.5, 0.8e-9, rising=True)


def test_printed_values_and_missing():
    text = "v(t1) = 8.0e-02\nNoise: i(vrh) = -2.4e-04\ni(vrh) = -2.4e-04\n"
    assert characterise.printed(text, ["v(t1)", "i(vrh)"]) == [0.08, -2.4e-4]
    with pytest.raises(characterise.CharacteriseError):
        characterise.printed(text, ["v(t2)"])


def test_corner_needs_signoff():
    with pytest.raises(characterise.CharacteriseError):
        characterise.Corner({})


# THE MODEL IN ICARUS

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def taps(params):
    values = dict(line.split() for line in params.read_text().split("\n") if line and not line.startswith("#"))
    segments = [float(values[f"r_seg{i}"]) for i in range(1, 17)]
    rs = float(values["rs_ref"])
    total = sum(segments) + 2 * rs
    return {k: 0.05 + 0.4 * (rs + sum(segments[:k])) / total for k in range(1, 16)}


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.skip("Icarus Verilog is not installed")
    folder = tmp_path_factory.mktemp("icarus")
    return folder, model.build("icarus", folder)


@needs_icarus
def test_model_ramp_on_its_taps(icarus):
    folder, command = icarus
    codes = model.run(command, folder, ROUND, "ramp", "codes.txt", CORNER)
    found = model.ramp_levels(codes, 0.05, 0.45)
    for k, tap in taps(ROUND).items():
        assert abs(found[k] - tap) <= LSB / 16 + 1e-12


@needs_icarus
def test_model_offset_moves_its_transition(icarus, tmp_path):
    folder, command = icarus
    params = tmp_path / "shifted.params"
    params.write_text(ROUND.read_text().replace("vos5 0\n", "vos5 0.01\n").replace("vos11 0\n", "vos11 -0.005\n"))
    codes = model.run(command, folder, params, "ramp", "codes.txt", CORNER)
    found = model.ramp_levels(codes, 0.05, 0.45)
    expected = taps(ROUND)
    assert found[5] - expected[5] == pytest.approx(0.01, abs=LSB / 16)
    assert found[11] - expected[11] == pytest.approx(-0.005, abs=LSB / 16)
    assert found[6] - expected[6] == pytest.approx(0, abs=LSB / 16)


@needs_icarus
@pytest.mark.parametrize("change", [("th_tau1 0\n", ""), ("th_tau1 0\n", "th_tau1 0 0\n"),
                                    ("th_tau1 0\n", "th_tau1 1e-12x\n"), ("mux_tau 150e-12\n", "mux_taux 1\n")])
def test_model_stops_on_a_bad_parameter_file(icarus, tmp_path, change):
    folder, command = icarus
    params = tmp_path / "bad.params"
    text = ROUND.read_text()
    assert change[0] in text
    params.write_text(text.replace(change[0], change[1]))
    with pytest.raises(model.ModelError):
        model.run(command, folder, params, "ramp", "codes_bad.txt", CORNER)


@needs_icarus
def test_model_sine_near_ideal(icarus):
    folder, command = icarus
    codes = model.run(command, folder, ROUND, "sine", "codes_sine.txt", CORNER)
    assert 24 < adc.sndr_db(codes, model.SINE_CYCLES) < 27

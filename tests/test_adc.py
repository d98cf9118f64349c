"""Tests of the measurement code (meas/adc.py) on synthetic converters whose transitions are known."""

import numpy as np
import pytest

from meas import adc

LSB = adc.LSB
STEP = LSB / 16


def ramp_inputs(n=256, start=adc.VLOW, step=STEP):
    return start + (np.arange(n) + 0.5) * step


def quantise(v, levels):
    """A converter with transition k at levels[k - 1] (k = 1..15)."""
    return np.searchsorted(np.asarray(levels), v, side="right")


IDEAL = [adc.VLOW + k * LSB for k in range(1, 16)]


def test_ideal_quantiser_has_ideal_transitions_and_no_error():
    record = adc.ideal_code(ramp_inputs())
    figures = adc.ramp_figures(record)
    assert figures["levels"] == pytest.approx({k: IDEAL[k - 1] for k in range(1, 16)}, abs=1e-12)
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["missing_codes"] == 0
    assert figures["code_errors"] == 0


def test_quantise_helper_matches_ideal_code():
    v = ramp_inputs()
    assert np.array_equal(quantise(v, IDEAL), adc.ideal_code(v))


def test_shifted_transition_moves_one_level_and_two_dnl_entries():
    levels = list(IDEAL)
    levels[7] += 0.25 * LSB  # transition 8 a quarter LSB late
    figures = adc.ramp_figures(quantise(ramp_inputs(), levels))
    assert figures["levels"][8] == pytest.approx(IDEAL[7] + 0.25 * LSB, abs=1e-12)
    assert adc.dnl(figures["levels"])[7] == pytest.approx(0.25)
    assert adc.dnl(figures["levels"])[8] == pytest.approx(-0.25)
    assert figures["dnl_lsb"] == pytest.approx(0.25)
    assert figures["inl_lsb"] == pytest.approx(0.25)
    assert figures["code_errors"] == 0


def test_terminal_inl_ignores_gain_and_offset():
    levels = [adc.VLOW + 0.3 * LSB + k * LSB * 0.97 for k in range(1, 16)]
    levels = [round((level - adc.VLOW) / STEP) * STEP + adc.VLOW for level in levels]  # on the ramp's grid
    figures = adc.ramp_figures(quantise(ramp_inputs(), levels))
    assert figures["inl_lsb"] <= 1 / 16 + 1e-9


def test_unequal_code_widths_give_the_same_transitions_in_either_order():
    widths = np.array([16, 10, 22, 16, 16, 20, 12, 16, 16, 16, 24, 8, 16, 16, 18, 14])
    assert widths.sum() == 256
    record = np.repeat(np.arange(16), widths)
    ascending = adc.transitions(record, adc.VLOW, STEP)
    descending = adc.transitions(record[::-1], adc.VLOW, STEP)
    assert ascending == descending
    assert ascending[1] == pytest.approx(adc.VLOW + 16 * STEP)
    assert ascending[2] == pytest.approx(adc.VLOW + 26 * STEP)
    dnl = adc.dnl(ascending)
    assert dnl[1] == pytest.approx(10 / 16 - 1)
    assert dnl[2] == pytest.approx(22 / 16 - 1)


def test_truncated_record_raises_and_gives_no_figure():
    record = adc.ideal_code(ramp_inputs(255))
    with pytest.raises(adc.RecordError, match="truncated"):
        adc.ramp_figures(record)
    with pytest.raises(adc.RecordError, match="truncated"):
        adc.transitions(record, adc.VLOW, STEP)


def test_record_with_missing_code_reports_it():
    levels = list(IDEAL)
    levels[4] = levels[5]  # transitions 5 and 6 together: code 5 never appears
    record = quantise(ramp_inputs(), levels)
    assert adc.missing_codes(record) == [5]
    figures = adc.ramp_figures(record)
    assert figures["missing_codes"] == 1
    assert figures["dnl_lsb"] == pytest.approx(1.0)


def test_ramp_code_error_counts_codes_off_by_more_than_half_an_lsb():
    record = adc.ideal_code(ramp_inputs())
    record[100] += 2
    assert adc.ramp_code_errors(record, adc.VLOW, STEP) == 1
    record = adc.ideal_code(ramp_inputs())
    record[100] = 7  # conversion 100 samples 6.28 LSB: 5 and 6 are within half an LSB, 7 is not
    assert adc.ramp_code_errors(record, adc.VLOW, STEP) == 1


def test_step_code_errors():
    inputs = [adc.VLOW + (k + 0.5) * LSB for k in (0, 15, 3)]
    assert adc.step_code_errors([0, 15, 3], inputs) == 0
    assert adc.step_code_errors([0, 14, 3], inputs) == 1
    with pytest.raises(adc.RecordError):
        adc.step_code_errors([0, 15], inputs)


def test_impossible_codes_are_refused():
    with pytest.raises(adc.RecordError):
        adc.missing_codes([0, 16])
    with pytest.raises(adc.RecordError):
        adc.missing_codes([0.5, 1])


def test_sndr_of_ideal_4bit_quantiser_near_theory():
    n, cycles = 1024, 497
    amplitude = 0.2 * 10 ** (-0.5 / 20)
    v = 0.25 + amplitude * np.sin(2 * np.pi * cycles * np.arange(n) / n + 0.1)
    codes = adc.ideal_code(v)
    sndr = adc.sndr_db(codes, cycles)
    # 6.02 N + 1.76 dB for a full-scale sine, less the 0.5 dB back-off: about 25.3 dB
    assert 24.0 < sndr < 26.5


def test_sndr_of_pure_sine_is_very_high_and_noise_lowers_it():
    n, cycles = 1024, 497
    x = np.sin(2 * np.pi * cycles * np.arange(n) / n)
    assert adc.sndr_db(x, cycles) > 200
    noisy = x + np.random.default_rng(1).normal(0, 0.1, n)
    assert adc.sndr_db(noisy, cycles) == pytest.approx(10 * np.log10(0.5 / 0.01), abs=1.0)


def test_sndr_refuses_incoherent_record():
    with pytest.raises(adc.RecordError):
        adc.sndr_db(np.zeros(1024), 496)

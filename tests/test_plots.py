import numpy as np
import pytest

from meas import adc, plots, stimulus

FCLK, VDD, VREFL, VREFH = 200e6, 1.2, 0.05, 0.45
LSB = (VREFH - VREFL) / 16
IDEAL = [VREFL + k * LSB for k in range(1, 16)]


def ramp_folder(path, levels=IDEAL, params=None, conversions=None):
    """A ramp run folder: run.sp with the corner's .param lines and codes.txt as the ramp deck writes it."""
    params = params if params is not None else {"vdd": VDD, "fclk": FCLK, "vrefl": VREFL, "vrefh": VREFH}
    path.mkdir(parents=True, exist_ok=True)
    (path / "run.sp").write_text("* run at tt\n" + "".join(f".param {k}={v}\n" for k, v in params.items()))
    count = 16 * stimulus.RAMP_PER_CODE
    inputs = VREFL + (np.arange(count) + 0.5) * LSB / stimulus.RAMP_PER_CODE
    codes = np.concatenate([np.zeros(stimulus.RAMP_LEAD, int), np.searchsorted(levels, inputs, side="right")])
    codes = codes[:conversions] if conversions else codes
    period = 1 / FCLK
    grid = np.arange(0, (len(codes) + 1.6) * period, 50e-12)
    bits = np.zeros((grid.size, 4))
    for n, code in enumerate(codes):
        inside = grid >= (n + 1) * period + 50e-12
        for i, bit in enumerate((8, 4, 2, 1)):
            bits[inside, i] = VDD if code & bit else 0.0
    rows = np.column_stack([grid, bits])
    (path / "codes.txt").write_text("time v(d3) v(d2) v(d1) v(d0)\n"
                                    + "\n".join(" ".join(f"{x:.6e}" for x in row) for row in rows) + "\n")
    return path


def sine_codes(amplitude_dbfs=-0.5, cycles=497, n=1024):
    v = 0.25 + 0.2 * 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * cycles * np.arange(n) / n)
    return adc.ideal_code(v)


def model_folder(path, codes):
    path.mkdir(parents=True, exist_ok=True)
    (path / "codes_icarus.txt").write_text("\n".join(str(code) for code in codes) + "\n")
    return path


# RAMP

def test_ideal_ramp_has_no_offset_gain_or_nonlinearity(tmp_path):
    result = plots.ramp_result(ramp_folder(tmp_path))
    errors = plots.ramp_errors(result)
    assert errors["offset_lsb"] == pytest.approx(0, abs=1e-9)
    assert errors["gain_lsb"] == pytest.approx(0, abs=1e-9)
    assert max(map(abs, result["dnl"].values())) == pytest.approx(0, abs=1e-9)
    assert list(result["codes"][:3]) == [0, 0, 0] and result["codes"][-1] == 15


@pytest.mark.parametrize("first, last, offset, gain", [(0.25, 0, 0.25, -0.25), (0, 0.5, 0, 0.5),
                                                        (-0.5, 0.25, -0.5, 0.75)])
def test_offset_and_gain_errors_follow_the_end_transitions(tmp_path, first, last, offset, gain):
    levels = list(IDEAL)
    levels[0] += first * LSB
    levels[-1] += last * LSB
    errors = plots.ramp_errors(plots.ramp_result(ramp_folder(tmp_path, levels)))
    assert errors["offset_lsb"] == pytest.approx(offset)
    assert errors["gain_lsb"] == pytest.approx(gain)


def test_signoff_out_folder_is_searched_for_the_tt_run(tmp_path):
    ramp_folder(tmp_path / "spec" / "ramp" / "tt")
    assert plots.ramp_result(tmp_path)["folder"] == tmp_path / "spec" / "ramp" / "tt"


def test_missing_or_garbled_ramp_run_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no codes.txt"):
        plots.ramp_result(tmp_path)
    with pytest.raises(plots.PlotError, match="no .param fclk"):
        plots.ramp_result(ramp_folder(tmp_path / "a", params={"vdd": VDD, "vrefl": VREFL, "vrefh": VREFH}))
    with pytest.raises(plots.PlotError, match="record ends"):
        plots.ramp_result(ramp_folder(tmp_path / "b", conversions=200))
    garbled = ramp_folder(tmp_path / "c")
    garbled.joinpath("codes.txt").write_text(garbled.joinpath("codes.txt").read_text().replace("e-", "x-", 1))
    with pytest.raises(plots.PlotError, match="not numbers"):
        plots.ramp_result(garbled)


# SPECTRUM

def test_ideal_quantiser_spectrum_peaks_at_the_input_bin_at_its_level():
    power, sndr = plots.spectrum(sine_codes())
    assert int(np.argmax(power)) + 1 == 497
    assert power[496] == pytest.approx(-0.5, abs=0.3)
    assert 24 < sndr < 27  # 6.02 * 4 + 1.76 - 0.5 dB for an ideal 4-bit quantiser
    assert plots.spectrum(sine_codes(-6.5))[0][496] == pytest.approx(-6.5, abs=0.4)


def test_model_codes_missing_garbled_or_short_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="no codes_icarus.txt"):
        plots.read_model_codes(tmp_path)
    codes = list(sine_codes())
    with pytest.raises(plots.PlotError, match="1023 codes"):
        plots.read_model_codes(model_folder(tmp_path / "a", codes[:-1]))
    with pytest.raises(plots.PlotError, match="'x' is not a code"):
        plots.read_model_codes(model_folder(tmp_path / "b", codes[:-1] + ["x"]))
    with pytest.raises(plots.PlotError, match="not within 0..15"):
        plots.read_model_codes(model_folder(tmp_path / "c", codes[:-1] + [16]))
    folder = model_folder(tmp_path / "d" / "spec" / "model_sndr" / "slow", codes)
    assert plots.read_model_codes(tmp_path / "d")[0] == folder / "codes_icarus.txt"
    assert plots.read_model_codes(folder / "codes_icarus.txt")[1].size == 1024


# DRAWING (matplotlib comes with `make plots`)

def test_plots_are_written_small_and_the_command_fails_on_a_missing_run(tmp_path, capsys):
    pytest.importorskip("matplotlib", reason="matplotlib is installed by `make plots`, which runs this test")
    out = tmp_path / "out"
    out.mkdir()
    ramp = ramp_folder(tmp_path / "ramp")
    model = model_folder(tmp_path / "model", sine_codes())
    assert plots.main(["--ramp", str(ramp), "--spectrum", str(model), "--out", str(out)]) == 0
    for name in ("escflash_transfer.png", "escflash_linearity.png", "escflash_spectrum.png"):
        data = (out / name).read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 100_000
    assert "SNDR 25" in capsys.readouterr().out
    assert plots.main(["--ramp", str(tmp_path / "none"), "--out", str(out)]) == 1
    assert "run the ramp bench first" in capsys.readouterr().err

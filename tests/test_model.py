"""Real-number model tests"""

import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from model_tools import ROOT, model_params, sndr, stream


@pytest.fixture(scope="module")
def icarus(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    return sndr.build_model(tmp_path_factory.mktemp("icarus"), "icarus")


@pytest.fixture(scope="module")
def verilator(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    return sndr.build_model(tmp_path_factory.mktemp("verilator"), "verilator")


@pytest.fixture
def ideal(tmp_path):
    values, tables = model_params.ideal_parameters()
    model_params.write_parameters(tmp_path / "ideal", values, tables, "ideal set for a test")
    return tmp_path / "ideal" / "params.txt"


def run_model(command, params, path, clocks, **settings):
    return sndr.run_model(command, params, path, clocks, **settings)


def dt_loop_sqnr(amplitude):
    """SQNR of an ideal discrete-time loop with NTF (1 - 1/z)^2, measured as the model is."""
    count = sndr.SETTLE + sndr.RECORD
    tone = amplitude * np.sin(2 * np.pi * sndr.TONE_BIN * np.arange(count) / sndr.RECORD)
    bits = np.empty(count)
    last, before = 0.0, 0.0
    for n, value in enumerate(tone):
        wanted = value - 2 * last + before
        bits[n] = 1.0 if wanted >= 0 else -1.0
        before, last = last, bits[n] - wanted
    return sndr.measure_sndr(bits, sndr.tone_frequency())


# known answers of the ideal set
def test_ideal_set_is_complete(ideal):
    values, tables = model_params.read_parameters(ideal)
    assert values["i_dac_a"] / values["i_dac_a"] * 0.25 == pytest.approx(
        model_params.input_for_level(tables, 1.0, values["i_dac_a"]), rel=1e-9)
    assert values["int2_zero_s"] == pytest.approx(1.5 * values["clock_period_s"])


def test_ideal_dc_mean_at_half_scale(icarus, ideal, tmp_path):
    bits = run_model(icarus, ideal, tmp_path / "dc.txt", 30 + stream.TAPS, offset=0.125)
    assert stream.sinc2_mean(bits, 30) == pytest.approx(0.5, abs=0.002)


def test_ideal_dc_mean_follows_the_sign(icarus, ideal, tmp_path):
    bits = run_model(icarus, ideal, tmp_path / "dc.txt", 30 + stream.TAPS, offset=-0.0625)
    assert stream.sinc2_mean(bits, 30) == pytest.approx(-0.25, abs=0.002)


def test_range_high_raises_the_dac_level(icarus, ideal, tmp_path):
    bits = run_model(icarus, ideal, tmp_path / "dc.txt", 30 + stream.TAPS, offset=0.125, range_high=True)
    assert stream.sinc2_mean(bits, 30) == pytest.approx(0.4, abs=0.002)


def test_ideal_sqnr_equals_the_discrete_time_loop(verilator, ideal, tmp_path):
    tables = sndr.load_parameters(ideal)
    amplitude = sndr.tone_amplitude(tables, tables["values"]["i_dac_a"], 0.5)
    assert amplitude == pytest.approx(0.125, rel=1e-6)
    bits = run_model(verilator, ideal, tmp_path / "tone.txt", sndr.SETTLE + sndr.RECORD,
                     amplitude=amplitude, frequency=sndr.tone_frequency())
    model = sndr.measure_sndr(bits, sndr.tone_frequency())
    reference = dt_loop_sqnr(0.5)
    print(f"ideal model {model:.2f} dB, discrete-time loop {reference:.2f} dB")
    assert model == pytest.approx(reference, abs=2.0)


def test_icarus_and_verilator_give_one_stream(icarus, verilator, tmp_path):
    # with a DC input and the same noise draws, the two simulators agree bit for bit
    params = noisy_set(tmp_path / "noisy")
    first = run_model(icarus, params, tmp_path / "icarus.txt", 1000, offset=0.1, seed=11)
    second = run_model(verilator, params, tmp_path / "verilator.txt", 1000, offset=0.1, seed=11)
    assert np.array_equal(first, second)


# noise
def noisy_set(folder, white=1e-12, flicker=1e-12, dac=1e-10):
    values, tables = model_params.ideal_parameters()
    values.update(noise_white_v2_per_hz=white, noise_flicker_v2=flicker, dac_noise_white_per_hz=dac,
                  dac_noise_flicker=0.0, dac_noise_white_high_per_hz=dac, dac_noise_flicker_high=0.0)
    model_params.write_parameters(folder, values, tables, "noisy set for a test")
    return folder / "params.txt"


def test_noise_is_seeded(icarus, tmp_path):
    params = noisy_set(tmp_path / "noisy")
    runs = [run_model(icarus, params, tmp_path / f"run{index}.txt", 400, offset=0.01, seed=seed)
            for index, seed in enumerate([5, 5, 6])]
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])


def tone_sndr(command, params, folder):
    tables = sndr.load_parameters(params)
    amplitude = sndr.tone_amplitude(tables, tables["values"]["i_dac_a"], 0.5)
    bits = run_model(command, params, folder / "tone.txt", sndr.SETTLE + sndr.RECORD,
                     amplitude=amplitude, frequency=sndr.tone_frequency())
    return sndr.measure_sndr(bits, sndr.tone_frequency()), amplitude


def test_input_noise_sets_the_sndr(verilator, tmp_path):
    # 1e-12 V2/Hz white and 1e-12 V2 of 1/f give 62 uV rms in band against 88 mV rms of signal
    params = noisy_set(tmp_path / "noisy", white=1e-12, flicker=1e-12, dac=0.0)
    result, amplitude = tone_sndr(verilator, params, tmp_path)
    noise = math.sqrt(1e-12 * 3900 + 1e-12 * math.log(40))
    expected = 20 * math.log10(amplitude / math.sqrt(2) / noise)
    print(f"input noise: model {result:.2f} dB, expected {expected:.2f} dB")
    assert result == pytest.approx(expected, abs=1.0)


def test_dac_level_noise_scales_the_signal(verilator, tmp_path):
    # 1000 ppm of in-band level noise on a signal that uses half the DAC level gives about 60 dB
    params = noisy_set(tmp_path / "noisy", white=0.0, flicker=0.0, dac=1e-6 ** 2 * 1e6 / 3900)
    result, _ = tone_sndr(verilator, params, tmp_path)
    print(f"DAC level noise: model {result:.2f} dB, expected about 60 dB")
    assert result == pytest.approx(60.0, abs=2.0)


# parameter files that must stop the model
def broken_set(tmp_path, change):
    params = tmp_path / "params.txt"
    values, tables = model_params.ideal_parameters()
    model_params.write_parameters(tmp_path, values, tables, "broken set for a test")
    change(params)
    return params


def expect_stop(command, params, tmp_path, words):
    with pytest.raises(sndr.ModelError) as error:
        run_model(command, params, tmp_path / "out.txt", 10, offset=0.1)
    assert words in str(error.value)


def test_missing_parameter_file_stops_the_model(icarus, tmp_path):
    expect_stop(icarus, tmp_path / "absent.txt", tmp_path, "cannot open parameter file")


def test_empty_parameter_file_stops_the_model(icarus, tmp_path):
    params = broken_set(tmp_path, lambda path: path.write_text(""))
    expect_stop(icarus, params, tmp_path, "holds no parameters")


def test_garbled_line_stops_the_model(icarus, tmp_path):
    params = broken_set(tmp_path, lambda path: path.write_text(
        path.read_text().replace("c1_f = ", "c1_f := ")))
    expect_stop(icarus, params, tmp_path, "not a 'name = value' line")


def test_garbled_number_stops_the_model(icarus, tmp_path):
    params = broken_set(tmp_path, lambda path: path.write_text(
        path.read_text().replace("c1_f = 2.000000000e-11", "c1_f = 2.0e-11x")))
    expect_stop(icarus, params, tmp_path, "c1_f = 2.0e-11x is not a number")


def test_missing_name_stops_the_model(icarus, tmp_path):
    params = broken_set(tmp_path, lambda path: path.write_text(
        "\n".join(line for line in path.read_text().splitlines() if not line.startswith("int2_zero_s"))))
    expect_stop(icarus, params, tmp_path, "parameter int2_zero_s is missing")


def test_missing_table_stops_the_model(icarus, tmp_path):
    params = broken_set(tmp_path, lambda path: (path.parent / "gm_table_high.txt").unlink())
    expect_stop(icarus, params, tmp_path, "cannot open table")


def test_garbled_table_stops_the_model(icarus, tmp_path):
    def garble(path):
        table = path.parent / "gm_table.txt"
        lines = table.read_text().splitlines()
        lines[50] = lines[50].replace("e", "x", 1)
        table.write_text("\n".join(lines) + "\n")
    params = broken_set(tmp_path, garble)
    expect_stop(icarus, params, tmp_path, "expected 'v_id i_od'")


@pytest.mark.parametrize("change, words", [
    (lambda path: path.unlink(), "no such parameter file"),
    (lambda path: path.write_text(""), "holds no parameters"),
    (lambda path: path.write_text(path.read_text().replace("c1_f = ", "c1_f : ")), "not a 'name = value' line"),
    (lambda path: path.write_text(path.read_text().replace("= 2.000000000e-11", "= 2e-11x")), "is not a number"),
    (lambda path: path.write_text(path.read_text().replace("int2_zero_s =", "int2_zeros =")), "missing int2_zero_s"),
])
def test_parameter_reader_refuses(tmp_path, change, words):
    params = broken_set(tmp_path, change)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "model_params.py"), "check", str(params)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert words in result.stderr

"""SNDR measurement tests"""

import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from model_tools import ROOT, model_params, sndr, stream

TOOL = ROOT / "tools" / "stream.py"
RATE = 1.024e6
COUNT = 65536
TONE_BIN = 65
WIDE_BAND = 64000.0


def tone_in_noise(amplitude, sigma, seed=7, tone_bin=TONE_BIN):
    index = np.arange(COUNT)
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(2 * np.pi * tone_bin * index / COUNT + 0.3) + rng.normal(0, sigma, COUNT)


def expected_snr(amplitude, sigma, band):
    """SNR from the known powers over the bins that in_band_sndr counts as noise."""
    bin_width = RATE / COUNT
    in_band = int(band / bin_width)
    noise_bins = in_band - 4 - 9
    noise = sigma ** 2 * noise_bins / (COUNT / 2)
    return 10 * math.log10(amplitude ** 2 / 2 / noise)


def measured_snr(samples, band, tone=TONE_BIN * RATE / COUNT):
    frequency, power = stream.spectrum(samples, RATE)
    sndr, found = stream.in_band_sndr(frequency, power, band, tone)
    return sndr, found


# known tone in known white noise
def test_snr_of_a_tone_in_white_noise():
    amplitude, sigma = 0.5, 0.01
    sndr, found = measured_snr(tone_in_noise(amplitude, sigma), WIDE_BAND)
    assert found == pytest.approx(TONE_BIN * RATE / COUNT)
    assert sndr == pytest.approx(expected_snr(amplitude, sigma, WIDE_BAND), abs=0.5)


def test_snr_over_the_signal_band():
    # 4 kHz holds only 243 noise bins, so the figure scatters by about 0.4 dB
    amplitude, sigma = 0.5, 0.003
    results = [measured_snr(tone_in_noise(amplitude, sigma, seed), 4000.0)[0] for seed in range(8)]
    assert np.mean(results) == pytest.approx(expected_snr(amplitude, sigma, 4000.0), abs=0.5)


def test_twice_the_amplitude_is_6_db():
    sigma = 0.01
    half, _ = measured_snr(tone_in_noise(0.25, sigma), WIDE_BAND)
    full, _ = measured_snr(tone_in_noise(0.5, sigma), WIDE_BAND)
    assert full - half == pytest.approx(20 * math.log10(2), abs=0.3)

    # a tone of the wrong amplitude is caught against its known answer
    assert abs(half - expected_snr(0.5, sigma, WIDE_BAND)) > 5


def test_twice_the_noise_is_6_db():
    low, _ = measured_snr(tone_in_noise(0.5, 0.005), WIDE_BAND)
    high, _ = measured_snr(tone_in_noise(0.5, 0.01), WIDE_BAND)
    assert low - high == pytest.approx(20 * math.log10(2), abs=0.3)


def test_tone_off_its_bin_fails():
    samples = tone_in_noise(0.5, 0.001, tone_bin=TONE_BIN + 2)
    with pytest.raises(stream.StreamError, match="not on the tone's bin"):
        measured_snr(samples, 4000.0)


def test_tone_between_bins_fails():
    samples = tone_in_noise(0.5, 0.001)
    with pytest.raises(stream.StreamError, match="not on a bin"):
        measured_snr(samples, 4000.0, tone=(TONE_BIN + 0.5) * RATE / COUNT)


def test_ideal_second_order_loop_reaches_its_sqnr():
    # an error-feedback loop with NTF (1 - 1/z)^2 at OSR 128 and -6 dBFS gives about 84 dB
    index = np.arange(COUNT)
    tone = 0.5 * np.sin(2 * np.pi * TONE_BIN * index / COUNT)
    bits = np.empty(COUNT)
    last, before = 0.0, 0.0
    for n, value in enumerate(tone):
        wanted = value - 2 * last + before
        bits[n] = 1.0 if wanted >= 0 else -1.0
        before, last = last, bits[n] - wanted
    sndr, _ = measured_snr(bits, 4000.0)
    assert 80 < sndr < 90


# bit files
def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)], capture_output=True, text=True,
                          timeout=60)


def write_bits(path, bits):
    path.write_text("".join(f"{1 if bit > 0 else 0}\n" for bit in bits))
    return path


def test_bit_file_is_read_as_plus_minus_one(tmp_path):
    path = write_bits(tmp_path / "bits.txt", [1, -1, 1, 1])
    assert list(stream.read_bits(path)) == [1.0, -1.0, 1.0, 1.0]


def test_bit_file_spectrum_gives_the_sndr(tmp_path):
    samples = tone_in_noise(0.5, 0.3)
    bits = np.where(samples >= 0, 1.0, -1.0)
    path = write_bits(tmp_path / "bits.txt", bits)
    output = tmp_path / "spectrum.txt"
    result = run("spectrum", path, "--bits", "--tone", TONE_BIN * RATE / COUNT, "--name", "sndr_db",
                 "--output", output)
    assert result.returncode == 0, result.stderr
    label, value = result.stdout.strip().split(" = ")
    assert label == "sndr_db"
    assert float(value) == pytest.approx(measured_snr(bits, 4000.0)[0], abs=1e-3)
    assert output.read_text().startswith("# frequency_hz power_dbfs")


def test_bit_file_mean(tmp_path):
    path = write_bits(tmp_path / "bits.txt", [-1] * 30 + [1, 1, 1, -1] * 40)
    result = run("mean", path, "--bits", "--settle", 30, "--name", "mean_model")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "mean_model = 0.500000\n"


def test_missing_bit_file_fails(tmp_path):
    result = run("spectrum", tmp_path / "absent.txt", "--bits", "--name", "sndr_db")
    assert result.returncode != 0 and "no such file" in result.stderr
    assert result.stdout == ""


def test_empty_bit_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    result = run("spectrum", path, "--bits", "--name", "sndr_db")
    assert result.returncode != 0 and "empty" in result.stderr


def test_garbled_bit_file_fails(tmp_path):
    path = write_bits(tmp_path / "garbled.txt", [1, -1] * 200)
    lines = path.read_text().splitlines()
    lines[100] = "1x"
    path.write_text("\n".join(lines) + "\n")
    result = run("spectrum", path, "--bits", "--name", "sndr_db")
    assert result.returncode != 0 and "is not a bit" in result.stderr
    assert result.stdout == ""


def test_short_bit_file_fails_for_the_count(tmp_path):
    path = write_bits(tmp_path / "short.txt", [1, -1] * 300)
    result = run("spectrum", path, "--bits", "--count", 1024, "--name", "sndr_db")
    assert result.returncode != 0 and "fewer than" in result.stderr


# SNDR loss against the even DAC transition charge
def test_pulse_losses_are_taken_seed_by_seed():
    rows = [(0, 1, 72.0), (0, 2, 71.0), (100, 1, 71.9), (100, 2, 70.7), (-100, 2, 70.95), (-100, 1, 71.95)]
    losses = sndr.pulse_losses(rows)
    assert losses == {-100: pytest.approx(0.05), 0: 0.0, 100: pytest.approx(0.2)}


def test_charge_for_loss_fits_the_square_law_of_each_sign():
    # an added error power of (c / 1000 ppm)^2 of the noise, and of (c / 500 ppm)^2 below zero
    losses = {0: 0.0}
    losses.update({c: 10 * math.log10(1 + (c / 1000) ** 2) for c in (200, 400, 800)})
    losses.update({-c: 10 * math.log10(1 + (c / 500) ** 2) for c in (200, 400, 800)})
    expected = math.sqrt(10 ** 0.01 - 1)
    assert sndr.charge_for_loss(losses, 1) == pytest.approx(1000 * expected)
    assert sndr.charge_for_loss(losses, -1) == pytest.approx(-500 * expected)
    assert sndr.charge_for_loss(losses, 1, loss=1.0) == pytest.approx(1000 * math.sqrt(10 ** 0.1 - 1))


def test_pulse_losses_without_a_reference_fail():
    with pytest.raises(sndr.ModelError, match="no reference"):
        sndr.pulse_losses([(100, 1, 71.9), (-100, 1, 71.8)])
    with pytest.raises(sndr.ModelError, match="without a reference"):
        sndr.pulse_losses([(0, 1, 72.0), (100, 2, 71.9)])


def test_charge_without_loss_fails():
    with pytest.raises(sndr.ModelError, match="sign - lose no SNDR"):
        sndr.charge_for_loss({-100: -0.02, 0: 0.0, 100: 0.3}, -1)
    with pytest.raises(sndr.ModelError, match="no charge of sign -"):
        sndr.charge_for_loss({0: 0.0, 100: 0.3}, -1)


def test_pulse_sweep_runs_the_model_at_each_charge(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    values, tables = model_params.ideal_parameters()
    model_params.write_parameters(tmp_path / "ideal", values, tables, "ideal set for a test")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "sndr.py"), "pulse-sweep",
                             "--params", str(tmp_path / "ideal" / "params.txt"), "--charges", "0", "30000",
                             "-30000", "--seeds", "5", "--out", str(tmp_path / "sweep")],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["sndr_db_mean"]) > 80
    assert 0 < float(printed["even_ppm_positive"]) < 30000
    assert -30000 < float(printed["even_ppm_negative"]) < 0

    # every run holds its own charge, and 3 % a transition costs far more than 0.1 dB
    copied, _ = model_params.read_parameters(tmp_path / "sweep" / "even_+30000ppm" / "params.txt")
    assert copied["dac_pulse_even_ppm"] == 30000 and copied["c1_f"] == values["c1_f"]
    rows = (tmp_path / "sweep" / "pulse_sweep.csv").read_text().splitlines()
    assert rows[0] == "even_ppm,seed,sndr_db" and len(rows) == 4
    reference = float(rows[1].split(",")[2])
    assert all(float(row.split(",")[2]) < reference - 1 for row in rows[2:])


def test_pulse_sweep_without_zero_fails(tmp_path):
    values, tables = model_params.ideal_parameters()
    model_params.write_parameters(tmp_path / "ideal", values, tables, "ideal set for a test")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "sndr.py"), "pulse-sweep",
                             "--params", str(tmp_path / "ideal" / "params.txt"), "--charges", "100", "-100",
                             "--out", str(tmp_path / "sweep")], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "must hold 0" in result.stderr


def test_fixed_timing_switches_at_the_largest_time(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    values, tables = model_params.ideal_parameters()
    overdrive = tables["quantizer_table"][0]
    tables["quantizer_table"] = (overdrive, np.array([3e-9, 4e-9, 5e-9, 6e-9]), np.array([3e-9, 4e-9, 5e-9, 7e-9]))
    model_params.write_parameters(tmp_path / "timed", values, tables, "timed set for a test")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "sndr.py"), "pulse-sweep", "--fixed-timing",
                             "--params", str(tmp_path / "timed" / "params.txt"), "--charges", "0", "-30000",
                             "30000", "--seeds", "5", "--out", str(tmp_path / "sweep")],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    _, written = model_params.read_parameters(tmp_path / "sweep" / "even_+0ppm" / "params.txt")
    assert list(written["quantizer_table"][1]) == [7e-9] * 4
    assert list(written["quantizer_table"][2]) == [7e-9] * 4


def test_reference_alone_gives_its_mean(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    values, tables = model_params.ideal_parameters()
    model_params.write_parameters(tmp_path / "ideal", values, tables, "ideal set for a test")
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "sndr.py"), "pulse-sweep",
                             "--params", str(tmp_path / "ideal" / "params.txt"), "--charges", "0",
                             "--seeds", "5", "6", "--out", str(tmp_path / "sweep")],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr[-2000:]
    rows = (tmp_path / "sweep" / "pulse_sweep.csv").read_text().splitlines()[1:]
    mean = np.mean([float(row.split(",")[2]) for row in rows])
    assert result.stdout == f"sndr_db_mean = {mean:.3f}\n"

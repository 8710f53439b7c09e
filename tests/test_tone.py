"""Tone comparison tests"""

import math

import numpy as np
import pytest

from model_tools import ROOT, load

tone = load("tone", ROOT / "tools" / "tone.py")

RATE = tone.RATE
COUNT = tone.RECORD


def sine(amplitude, tone_bin, count=COUNT, phase=0.2):
    index = np.arange(count)
    return amplitude * np.sin(2 * np.pi * tone_bin * index / count + phase)


# known spectra
def test_sndr_of_a_tone_beside_a_smaller_one():
    samples = sine(0.5, 4) + sine(0.005, 13)
    figures, _ = tone.figures_of(samples)
    assert figures["sndr"] == pytest.approx(40.0, abs=0.05)


def test_twice_the_small_tone_is_6_db_less():
    small = tone.figures_of(sine(0.5, 4) + sine(0.005, 13))[0]["sndr"]
    large = tone.figures_of(sine(0.5, 4) + sine(0.01, 13))[0]["sndr"]
    assert small - large == pytest.approx(20 * math.log10(2), abs=0.05)


def test_harmonics_in_dbc_each_at_its_own_order():
    samples = sine(0.5, 4) + sine(0.0005, 12) + sine(0.005, 20)
    figures, _ = tone.figures_of(samples)
    assert figures["h3"] == pytest.approx(-60.0, abs=0.05)
    assert figures["h5"] == pytest.approx(-40.0, abs=0.05)
    assert figures["h2"] < -200 and figures["h4"] < -200


def test_shorter_record_puts_the_tone_on_bin_2():
    count = 2048
    samples = sine(0.5, 2, count) + sine(0.0005, 6, count) + sine(0.001, 100, count)
    figures, _ = tone.figures_of(samples)
    assert figures["h3"] == pytest.approx(-60.0, abs=0.05)
    assert figures["noise_16_64"] == pytest.approx(10 * math.log10(0.001 ** 2 / 2), abs=0.05)


def test_noise_bands_split_at_16_khz():
    low, high = sine(0.01, 40), sine(0.001, 100)
    figures, _ = tone.figures_of(sine(0.5, 4) + low + high)
    assert figures["noise_4_16"] == pytest.approx(10 * math.log10(0.01 ** 2 / 2), abs=0.05)
    assert figures["noise_16_64"] == pytest.approx(10 * math.log10(0.001 ** 2 / 2), abs=0.05)
    swapped, _ = tone.figures_of(sine(0.5, 4) + sine(0.001, 40) + sine(0.01, 100))
    assert swapped["noise_4_16"] == pytest.approx(10 * math.log10(0.001 ** 2 / 2), abs=0.05)
    assert swapped["noise_16_64"] == pytest.approx(10 * math.log10(0.01 ** 2 / 2), abs=0.05)


def test_noise_band_leaves_out_the_signal_band_and_beyond_64_khz():
    inside = tone.figures_of(sine(0.5, 4) + sine(0.01, 100) + sine(0.01, 12))[0]["noise_4_64"]
    outside = tone.figures_of(sine(0.5, 4) + sine(0.01, 100) + sine(0.01, 400))[0]["noise_4_64"]
    alone = tone.figures_of(sine(0.5, 4) + sine(0.01, 100))[0]["noise_4_64"]
    assert inside == pytest.approx(alone, abs=0.01)
    assert outside == pytest.approx(alone, abs=0.01)


def test_record_without_the_tone_on_a_bin_fails():
    with pytest.raises(tone.ToneError):
        tone.figures_of(sine(0.5, 1.0, 1000) + sine(0.005, 13, 1000))


def test_tone_that_is_not_the_largest_fails():
    with pytest.raises(tone.ToneError):
        tone.figures_of(sine(0.001, 4) + sine(0.5, 13))


# decks
def test_stop_time_covers_wake_up_settling_and_record():
    assert tone.stop_time(4096) == pytest.approx(1e-6 + (20 + 64 + 4096) / RATE)
    assert tone.stop_time(200, settle=0) == pytest.approx(1e-6 + 220 / RATE)


def test_replace_line_needs_exactly_one():
    lines = ["title", ".param tstop=1m vtone=0.125", ".end"]
    tone.replace_line(lines, ".param tstop=", lambda words: [words[0], "tstop=2m"] + words[2:])
    assert lines[1] == ".param tstop=2m vtone=0.125"
    with pytest.raises(tone.ToneError):
        tone.replace_line(lines, ".options reltol=", lambda words: words)
    with pytest.raises(tone.ToneError):
        tone.replace_line(lines + [lines[1]], ".param tstop=", lambda words: words)


# sequencer edges
def ramp(time, start, end, rising, high=1.8):
    level = np.clip((time - start) / (end - start), 0, 1) * high
    return level if rising else high - level


def write_sequencer(path, cmp_second=0.0):
    period = 1 / RATE
    corners = [2.9305e-6, 2.9308e-6, 10.7430e-6, 10.7432e-6, 4.8836e-6, 4.8837e-6, 11.7194e-6, 11.71948e-6,
               12.2078e-6, 12.20787e-6, 18.5555e-6, 18.5556e-6]
    corners += [value + period + cmp_second for value in corners[6:8]] + [value + period for value in corners[8:10]]
    time = np.unique(np.concatenate([np.linspace(0, 21e-6, 21001)]
                                    + [np.linspace(at - 1e-9, at + 1e-9, 2001) for at in corners]))
    clock = sum(ramp(time, k * period, k * period + 1e-9, True) - ramp(time, k * period + 0.489e-6,
                k * period + 0.490e-6, True) for k in range(1, 22))
    signals = {
        "bias_en": ramp(time, 2.9305e-6, 2.9308e-6, True),
        "rst": ramp(time, 10.7430e-6, 10.7432e-6, False),
        "boost": ramp(time, 2.9305e-6, 2.9306e-6, True) - ramp(time, 4.8836e-6, 4.8837e-6, True),
        "cmp_clk": (ramp(time, 11.7194e-6, 11.71948e-6, True) - ramp(time, 12.2078e-6, 12.20787e-6, True)
                    + ramp(time, 11.7194e-6 + period + cmp_second, 11.71948e-6 + period + cmp_second, True)
                    - ramp(time, 12.2078e-6 + period, 12.20787e-6 + period, True)),
        "valid_core": ramp(time, 18.5555e-6, 18.5556e-6, True),
    }
    columns = [time, clock] + [signals[name] for name in tone.SEQUENCER_OUTPUTS]
    header = "time v(clk) " + " ".join(f"v(xdut.{name})" for name in tone.SEQUENCER_OUTPUTS)
    np.savetxt(path, np.column_stack(columns), header=header, comments="", fmt="%.15e")


def test_sequencer_edges_repeat_the_ramps(tmp_path):
    path = tmp_path / "sequencer.txt"
    write_sequencer(path)
    edges = tone.sequencer_edges(path)
    assert edges["bias_en_on"] == pytest.approx(2.9305e-6, abs=2e-12)
    assert edges["bias_en_high"] == pytest.approx(2.9308e-6, abs=2e-12)
    assert edges["rst_off"] == pytest.approx(10.7430e-6, abs=2e-12)
    assert edges["boost_low"] == pytest.approx(4.8837e-6, abs=2e-12)
    assert edges["cmp_clk_on"] == pytest.approx(11.7194e-6, abs=2e-12)
    assert edges["cmp_clk_rise"] == pytest.approx(80e-12, abs=2e-12)
    assert edges["cmp_clk_fall"] == pytest.approx(70e-12, abs=2e-12)
    assert edges["cmp_clk_width"] == pytest.approx(12.2078e-6 - 11.71948e-6, abs=2e-12)


def test_sequencer_pulse_off_the_clock_period_fails(tmp_path):
    path = tmp_path / "sequencer.txt"
    write_sequencer(path, cmp_second=20e-12)
    with pytest.raises(tone.ToneError):
        tone.sequencer_edges(path)


def test_sequencer_without_an_output_fails(tmp_path):
    path = tmp_path / "sequencer.txt"
    path.write_text("time v(clk) v(xdut.bias_en)\n0 0 0\n1e-6 1.8 1.8\n")
    with pytest.raises(tone.ToneError):
        tone.sequencer_edges(path)


# model parameters with the noise off
def test_quiet_parameters_zero_every_noise_density(tmp_path):
    params = tmp_path / "params.txt"
    values, tables = tone.model_params.ideal_parameters()
    noisy = {**values, "noise_white_v2_per_hz": 1e-15, "dac_noise_flicker": 1e-9}
    tone.model_params.write_parameters(tmp_path, noisy, tables, "test")
    quiet = tone.quiet_parameters(params)
    read, _ = tone.model_params.read_parameters(quiet)
    assert all(read[name] == 0 for name in tone.QUIET)
    assert read["c1_f"] == pytest.approx(values["c1_f"])


def test_quiet_parameters_fail_on_a_missing_density(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("clock_period_s = 1e-6\n")
    with pytest.raises(tone.ToneError):
        tone.quiet_parameters(params)


# quantizer probe
def write_probe(path, delays_ns, v2_at_edges):
    period = 1 / RATE
    rows, level = [], 0.0
    for index, (delay, v2) in enumerate(zip(delays_ns, v2_at_edges)):
        edge = (index + 1) * period
        level = 1.8 - level
        for time_point, clock, dp in [(edge - 2e-9, 0.0, 1.8 - level), (edge - 1e-9, 0.0, 1.8 - level),
                                      (edge + 1e-9, 1.8, 1.8 - level),
                                      (edge + delay * 1e-9 - 0.1e-9, 1.8, 1.8 - level),
                                      (edge + delay * 1e-9 + 0.1e-9, 1.8, level),
                                      (edge + period / 2, 0.0, level)]:
            rows.append((time_point, clock, dp, 1.8 - dp, v2))
    lines = ["time v(xdut.cmp_clk) v(xdut.dp) v(xdut.dn) v2"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_probe_reads_known_switching_times_and_v2(tmp_path):
    path = tmp_path / "probe.txt"
    delays = [5.0, 7.0] * 40
    levels = [0.0005, -0.02] * 40
    write_probe(path, delays, levels)
    figures = tone.probe_figures(path)
    assert figures["dac_delay_min_ns"] == pytest.approx(5.0, abs=0.05)
    assert figures["dac_delay_max_ns"] == pytest.approx(7.0, abs=0.05)
    assert figures["dac_delay_sigma_ns"] == pytest.approx(1.0, abs=0.05)
    assert figures["v2_small_pct"] == pytest.approx(50.0, abs=2)
    assert figures["v2_min_mv"] == pytest.approx(-20.0, abs=0.5)


def test_probe_without_its_columns_fails(tmp_path):
    path = tmp_path / "probe.txt"
    path.write_text("time v(xdut.cmp_clk)\n0 0\n1e-6 1.8\n")
    with pytest.raises(tone.ToneError):
        tone.probe_figures(path)


# kit-cell and source-driven decks
def test_equal_probes_are_equivalent(tmp_path):
    write_probe(tmp_path / "cells.txt", [5.0, 7.0] * 10, [0.02, -0.02] * 10)
    write_probe(tmp_path / "sources.txt", [5.0, 7.0] * 10, [0.02, -0.02] * 10)
    figures = tone.equivalence(tmp_path / "cells.txt", tmp_path / "sources.txt", 20)
    assert figures["bit_mismatches"] == 0
    assert figures["edges_compared"] == 20
    assert figures["switch_within_50ps"] == 1
    assert figures["first_bit_mismatch"] == -1


def test_switching_100_ps_later_is_not_equivalent(tmp_path):
    write_probe(tmp_path / "cells.txt", [5.0, 7.0] * 10, [0.02, -0.02] * 10)
    write_probe(tmp_path / "sources.txt", [5.0, 7.1] * 10, [0.02, -0.02] * 10)
    figures = tone.equivalence(tmp_path / "cells.txt", tmp_path / "sources.txt", 20)
    assert figures["switch_diff_max_ps"] == pytest.approx(100, abs=1)
    assert figures["switch_within_50ps"] == 0
    figures = tone.equivalence(tmp_path / "sources.txt", tmp_path / "cells.txt", 20)
    assert figures["switch_diff_max_ps"] == pytest.approx(100, abs=1)


def test_comparison_stops_at_the_first_small_decision(tmp_path):
    levels = [0.02, -0.02] * 10
    small = list(levels)
    small[7] = 0.0004
    write_probe(tmp_path / "cells.txt", [5.0] * 20, levels)
    write_probe(tmp_path / "sources.txt", [5.0] * 20, small)
    figures = tone.equivalence(tmp_path / "cells.txt", tmp_path / "sources.txt", 20)
    assert figures["edges_compared"] == 7
    assert figures["small_v2_uv"] == pytest.approx(400, abs=1)


def test_short_probe_fails_the_comparison(tmp_path):
    write_probe(tmp_path / "cells.txt", [5.0] * 20, [0.02] * 20)
    write_probe(tmp_path / "sources.txt", [5.0] * 10, [0.02] * 10)
    with pytest.raises(tone.ToneError):
        tone.equivalence(tmp_path / "cells.txt", tmp_path / "sources.txt", 20)


def test_missing_stream_fails(tmp_path):
    with pytest.raises(tone.ToneError):
        tone.transistor_record(tmp_path / "stream.txt", 4096)


# model alignment: a record written from the model itself compares with no difference
@pytest.mark.parametrize("phase_deg", [0.0, 60.0])
def test_model_at_the_same_phase_matches_its_own_record(tmp_path, capsys, phase_deg):
    values, tables = tone.model_params.ideal_parameters()
    tone.model_params.write_parameters(tmp_path, values, tables, "test")
    params = tmp_path / "params.txt"
    run_command = tone.sndr.build_model(tmp_path / "model", "verilator")
    clocks = 2048
    bits = tone.sndr.run_model(run_command, params, tmp_path / "bits.txt", tone.SETTLE + clocks + 4,
                               amplitude=tone.AMPLITUDE, frequency=tone.TONE_FREQUENCY,
                               phase=math.radians(phase_deg))

    # write it as a simulator record: the model samples on falling edges from 16 T on
    period = 1 / RATE
    lines = ["time v(clk) v(dout) v(valid)"]
    for edge in range(tone.MODEL_FIRST_SAMPLE + bits.size):
        rise, fall = (edge + 0.5) * period, (edge + 1) * period
        sample = edge + 1 - tone.MODEL_FIRST_SAMPLE
        level = 1.8 if 0 <= sample < bits.size and bits[sample] > 0 else 0.0
        valid = 1.8 if edge >= tone.MODEL_FIRST_SAMPLE - 1 else 0.0
        for time_point, clock in ((rise - 1e-9, 0.0), (rise + 1e-9, 1.8), (fall - 1e-9, 1.8), (fall + 1e-9, 0.0)):
            lines.append(f"{time_point:.12e} {clock} {level} {valid}")
    record = tmp_path / "stream.txt"
    record.write_text("\n".join(lines) + "\n")

    tone.compare(record, params, tmp_path / "compare", run_command, clocks, phase_deg=phase_deg)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for name in ("sndr", "h3", "noise_4_16", "noise_16_64"):
        assert float(printed[f"{name}_model_same_phase"]) == pytest.approx(float(printed[f"{name}_transistor"]),
                                                                          abs=1e-3)

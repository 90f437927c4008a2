import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))

import gloss_measure as m  # noqa: E402

LAW = [0.07, 0.09, 0.11, 0.13, 0.15]


def test_exact_square_law_has_no_error():
    levels = {a: 0.8 * a * a for a in LAW}
    assert m.square_law_gain(LAW, [levels[a] for a in LAW]) == pytest.approx(0.8, rel=1e-12)
    assert m.square_law_error_db(levels, LAW, LAW) == pytest.approx(0.0, abs=1e-12)


def test_linear_law_is_caught():
    # a detector that is linear, not square, misses by several dB at the ends
    levels = {a: 0.01 * a for a in LAW}
    assert m.square_law_error_db(levels, LAW, LAW) > 1.0


def test_known_compression():
    # out = g A^2 (1 - A^2 / 0.5): the error at 150 mV against the fit is known in closed form
    levels = {a: a * a * (1 - a * a / 0.5) for a in LAW}
    logs = [math.log(1 - a * a / 0.5) for a in LAW]
    mean = sum(logs) / len(logs)
    expected = max(abs(10 / math.log(10) * (x - mean)) for x in logs)
    assert m.square_law_error_db(levels, LAW, LAW) == pytest.approx(expected, rel=1e-9)


def test_factor_of_two_in_one_level():
    levels = {a: a * a for a in LAW}
    levels[0.15] *= 2
    error = m.square_law_error_db(levels, LAW, LAW)
    assert 2.0 < error < 3.0


def test_judged_beyond_fit():
    levels = {a: a * a for a in LAW + [0.18]}
    levels[0.18] *= 0.5
    assert m.square_law_error_db(levels, LAW, LAW) == pytest.approx(0.0, abs=1e-12)
    assert m.square_law_error_db(levels, LAW, LAW + [0.18]) == pytest.approx(10 * math.log10(2), rel=1e-9)


def test_responses_are_the_gain_in_db():
    levels = {a: 7.5 * a * a for a in LAW}
    levels[0.15] *= 2
    responses = m.responses_db(levels, LAW)
    assert responses[:4] == pytest.approx([10 * math.log10(7.5)] * 4, rel=1e-12)
    assert responses[4] - responses[0] == pytest.approx(10 * math.log10(2), rel=1e-9)


def test_responses_follow_amplitude_order():
    levels = {0.07: 0.07 ** 2, 0.15: 2 * 0.15 ** 2}
    assert m.responses_db(levels, [0.15, 0.07]) == pytest.approx([10 * math.log10(2), 0.0], abs=1e-12)


def test_responses_need_every_positive_level():
    levels = {a: a * a for a in LAW}
    with pytest.raises(m.MeasureError):
        m.responses_db({a: levels[a] for a in LAW[1:]}, LAW)
    levels[0.11] = 0.0
    with pytest.raises(m.MeasureError):
        m.responses_db(levels, LAW)
    with pytest.raises(m.MeasureError):
        m.responses_db(levels, [])


def test_negative_output_fails():
    levels = {a: a * a for a in LAW}
    levels[0.09] = -1e-4
    with pytest.raises(m.MeasureError):
        m.square_law_error_db(levels, LAW, LAW)


def test_missing_amplitude_fails():
    levels = {a: a * a for a in LAW[:-1]}
    with pytest.raises(m.MeasureError):
        m.square_law_error_db(levels, LAW, LAW)


def test_smallest_rise_in_both_orders():
    rising = {0.0: 0.0, 0.02: 1.0, 0.07: 5.0, 0.09: 5.5}
    assert m.smallest_rise(rising) == pytest.approx(0.5)
    dip_early = {0.0: 0.0, 0.02: -0.25, 0.07: 5.0, 0.09: 9.0}
    dip_late = {0.0: 0.0, 0.02: 1.0, 0.07: 5.0, 0.09: 4.0}
    assert m.smallest_rise(dip_early) == pytest.approx(-0.25)
    assert m.smallest_rise(dip_late) == pytest.approx(-1.0)


def test_smallest_rise_needs_two_levels():
    with pytest.raises(m.MeasureError):
        m.smallest_rise({0.0: 0.0})


def test_residual_ratio_sign_and_scale():
    assert m.residual_ratio(0.1e-3, 0.5e-3) == pytest.approx(0.25)
    assert m.residual_ratio(-0.1e-3, 0.3e-3) == pytest.approx(0.25)
    assert m.residual_ratio(0.0, 0.4e-3) == 0.0


def test_residual_ratio_without_rise_fails():
    with pytest.raises(m.MeasureError):
        m.residual_ratio(0.3e-3, 0.2e-3)


def test_settling_error():
    assert m.settling_error_db(0.5, 1.0) == pytest.approx(10 * math.log10(2))
    assert m.settling_error_db(2.0, 1.0) == pytest.approx(10 * math.log10(2))
    assert m.settling_error_db(1.0, 1.0) == 0.0
    with pytest.raises(m.MeasureError):
        m.settling_error_db(-0.1, 1.0)


def test_largest_change_in_both_orders():
    assert m.largest_change_db([0.5, 1.1], 1.0) == pytest.approx(10 * math.log10(2))
    assert m.largest_change_db([1.1, 0.5], 1.0) == pytest.approx(10 * math.log10(2))
    assert m.largest_change_db([2.0, 0.9], 1.0) == pytest.approx(10 * math.log10(2))
    with pytest.raises(m.MeasureError):
        m.largest_change_db([], 1.0)
    with pytest.raises(m.MeasureError):
        m.largest_change_db([1.0], -1.0)


def _two_pole(frequencies, dc_gain, pole1, pole2):
    return [dc_gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in frequencies]


def _log_grid(start, stop, points_per_decade=200):
    count = int(round(math.log10(stop / start) * points_per_decade))
    return [start * 10 ** (i / points_per_decade) for i in range(count + 1)]


def test_phase_margin_of_two_pole_loop():
    frequencies = _log_grid(1e2, 1e10)
    dc_gain, pole1, pole2 = 1e4, 1e3, 5e6
    loop = _two_pole(frequencies, dc_gain, pole1, pole2)
    # closed form: unity crossing of |T|, then 180 - atan(f/p1) - atan(f/p2)
    low, high = 1e3, 1e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        value = abs(_two_pole([mid], dc_gain, pole1, pole2)[0])
        low, high = (mid, high) if value > 1 else (low, mid)
    crossing = math.sqrt(low * high)
    expected = 180 - math.degrees(math.atan(crossing / pole1) + math.atan(crossing / pole2))
    assert m.phase_margin_deg(frequencies, loop) == pytest.approx(expected, abs=0.2)


def test_phase_margin_sign_of_loop_matters():
    frequencies = _log_grid(1e2, 1e10)
    loop = _two_pole(frequencies, 1e4, 1e3, 5e6)
    inverted = [-t for t in loop]
    good = m.phase_margin_deg(frequencies, loop)
    assert good > 30
    assert abs(m.phase_margin_deg(frequencies, inverted) - good) == pytest.approx(180, abs=1e-6)


def test_phase_margin_without_crossing_fails():
    frequencies = _log_grid(1e2, 1e4)
    with pytest.raises(m.MeasureError):
        m.phase_margin_deg(frequencies, _two_pole(frequencies, 1e4, 1e3, 5e6))
    with pytest.raises(m.MeasureError):
        m.phase_margin_deg([1e3, 1e4], [cmath.rect(0.5, 0), cmath.rect(0.1, 0)])


def test_read_figures(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise line\nout_a = 1.5e-3\n  out_b = -2 \nout_c = 7\n")
    assert m.read_figures(log, ["out_a", "out_b"]) == {"out_a": 1.5e-3, "out_b": -2.0}


def test_read_figures_missing_or_garbled(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("out_a = 1.5e-3\nout_b = nan\nout_c = 1.2.3\n")
    with pytest.raises(m.MeasureError):
        m.read_figures(log, ["out_a", "out_d"])
    with pytest.raises(m.MeasureError):
        m.read_figures(log, ["out_b"])
    with pytest.raises(m.MeasureError):
        m.read_figures(log, ["out_c"])
    with pytest.raises(OSError):
        m.read_figures(tmp_path / "absent.log", ["out_a"])


def first_order(start, final, tau, t):
    return final + (start - final) * math.exp(-t / tau)


def test_slow_rise_fails_the_settling_bar():
    # a 400 ns first-order step from the 70 mV to the 150 mV output misses 1 dB at 500 ns
    low, high = 0.07 ** 2, 0.15 ** 2
    at = first_order(low, high, 400e-9, 500e-9)
    final = first_order(low, high, 400e-9, 3.5e-6)
    error = m.settling_error_db_timed(10e-6, 10.5e-6, at, 13.5e-6, final)
    assert error == pytest.approx(abs(10 * math.log10(at / final)), rel=1e-12)
    assert 1.05 < error < 1.15


def test_slow_fall_fails_the_settling_bar():
    low, high = 0.07 ** 2, 0.15 ** 2
    at = first_order(high, low, 400e-9, 500e-9)
    final = first_order(high, low, 400e-9, 3.5e-6)
    assert m.settling_error_db_timed(10e-6, 10.5e-6, at, 13.5e-6, final) > 1.0


def test_fast_step_passes_the_settling_bar():
    low, high = 0.07 ** 2, 0.15 ** 2
    at = first_order(low, high, 100e-9, 500e-9)
    final = first_order(low, high, 100e-9, 3.5e-6)
    assert m.settling_error_db_timed(10e-6, 10.502e-6, at, 13.5e-6, final) < 0.1


def test_late_final_is_refused():
    # a final taken 0.9 us after the step reads the 400 ns tail as -0.74 dB
    low, high = 0.07 ** 2, 0.15 ** 2
    at = first_order(low, high, 400e-9, 500e-9)
    final = first_order(low, high, 400e-9, 0.9e-6)
    assert m.change_db(at, final) < 1.0
    with pytest.raises(m.MeasureError):
        m.settling_error_db_timed(10e-6, 10.5e-6, at, 10.9e-6, final)


def test_reading_off_the_500_ns_point_is_refused():
    with pytest.raises(m.MeasureError):
        m.settling_error_db_timed(10e-6, 10.9e-6, 1.0, 13.5e-6, 1.0)
    with pytest.raises(m.MeasureError):
        m.settling_error_db_timed(10.5e-6, 10e-6, 1.0, 13.5e-6, 1.0)


def test_settling_factor_of_two():
    assert m.settling_error_db_timed(0.0, 500e-9, 2.0, 4e-6, 1.0) == pytest.approx(10 * math.log10(2))
    assert m.settling_error_db_timed(0.0, 500e-9, 0.5, 4e-6, 1.0) == pytest.approx(10 * math.log10(2))


def test_settling_garbled_input_is_refused():
    with pytest.raises(m.MeasureError):
        m.settling_error_db_timed(0.0, 500e-9, float("nan"), 4e-6, 1.0)
    with pytest.raises(m.MeasureError):
        m.settling_error_db_timed(0.0, 500e-9, -0.1, 4e-6, 1.0)


def _spectrum(shape, low=1e4, high=1e9, points_per_decade=100):
    count = int(round(math.log10(high / low) * points_per_decade))
    frequencies = [low * 10 ** (k / points_per_decade) for k in range(count + 1)]
    return frequencies, [shape(f) for f in frequencies]


def _band(centre, density=1e-6, floor=1e-15, width=0.01):
    return lambda f: density if abs(f / centre - 1) <= width else floor


def test_white_noise_sample_and_reading():
    frequencies, densities = _spectrum(lambda f: 50e-9)
    sample = m.averaged_noise_rms(frequencies, densities, 1, 1e-6, 1e4, 1e9)
    reading = m.averaged_noise_rms(frequencies, densities, 4, 1e-6, 1e4, 1e9)
    assert sample == pytest.approx(50e-9 * math.sqrt(1e9 - 1e4), rel=1e-3)
    # four independent samples halve the rms
    assert reading == pytest.approx(sample / 2, rel=0.01)


def test_noise_at_the_sample_rate_is_not_averaged():
    frequencies, densities = _spectrum(_band(1e6), points_per_decade=2000)
    sample = m.averaged_noise_rms(frequencies, densities, 1, 1e-6, 1e4, 1e9)
    reading = m.averaged_noise_rms(frequencies, densities, 4, 1e-6, 1e4, 1e9)
    assert reading == pytest.approx(sample, rel=0.02)


def test_slow_noise_is_not_averaged():
    frequencies, densities = _spectrum(_band(12e3, width=0.1))
    sample = m.averaged_noise_rms(frequencies, densities, 1, 1e-6, 1e4, 1e9)
    reading = m.averaged_noise_rms(frequencies, densities, 4, 1e-6, 1e4, 1e9)
    assert reading == pytest.approx(sample, rel=0.01)


def test_noise_at_the_averagers_null_is_removed():
    # a tone at 1 / (4 T) cancels in the mean of four, and the mean of two keeps half its power
    frequencies, densities = _spectrum(_band(250e3, width=0.002, floor=1e-18), points_per_decade=2000)
    sample = m.averaged_noise_rms(frequencies, densities, 1, 1e-6, 1e4, 1e9)
    four = m.averaged_noise_rms(frequencies, densities, 4, 1e-6, 1e4, 1e9)
    two = m.averaged_noise_rms(frequencies, densities, 2, 1e-6, 1e4, 1e9)
    assert four < 0.05 * sample
    assert two == pytest.approx(sample / math.sqrt(2), rel=0.02)


def test_flicker_noise_integral():
    # density^2 = k / f integrates to k ln(high / low)
    frequencies, densities = _spectrum(lambda f: math.sqrt(1e-10 / f))
    sample = m.averaged_noise_rms(frequencies, densities, 1, 1e-6, 1e4, 1e9)
    assert sample == pytest.approx(math.sqrt(1e-10 * math.log(1e5)), rel=1e-3)


def test_spectrum_faults():
    frequencies, densities = _spectrum(lambda f: 1e-8)
    with pytest.raises(m.MeasureError):
        m.averaged_noise_rms(frequencies[:1], densities[:1], 4, 1e-6, 1e4, 1e4)
    with pytest.raises(m.MeasureError):
        m.averaged_noise_rms(frequencies[::-1], densities[::-1], 4, 1e-6, 1e4, 1e9)
    with pytest.raises(m.MeasureError):
        m.averaged_noise_rms(frequencies, densities[:-1] + [float("nan")], 4, 1e-6, 1e4, 1e9)
    with pytest.raises(m.MeasureError):
        m.averaged_noise_rms(frequencies, densities, 4, 1e-6, 1e3, 1e9)
    with pytest.raises(m.MeasureError):
        m.averaged_noise_rms(frequencies, densities[:-1] + [0.0], 4, 1e-6, 1e4, 1e9)


def test_read_spectrum(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1.0e4  2.0e-6 \n 2.0e4  1.0e-6 \n")
    assert m.read_spectrum(str(good)) == ([1e4, 2e4], [2e-6, 1e-6])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0e4  2.0e-6 \n 2.0e4 \n")
    with pytest.raises(m.MeasureError):
        m.read_spectrum(str(garbled))
    words = tmp_path / "words.txt"
    words.write_text(" 1.0e4  nope \n")
    with pytest.raises(m.MeasureError):
        m.read_spectrum(str(words))
    with pytest.raises(OSError):
        m.read_spectrum(str(tmp_path / "missing.txt"))

"""Measurements that the GLOSS benches make on simulated waveforms and levels."""

import cmath
import math
import re


class MeasureError(ValueError):
    pass


def _check_levels(amplitudes, outputs):
    if len(amplitudes) != len(outputs) or not amplitudes:
        raise MeasureError("amplitudes and outputs must be non-empty and of equal length")
    for value in list(amplitudes) + list(outputs):
        if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value):
            raise MeasureError(f"not a finite number: {value!r}")


def square_law_gain(amplitudes, outputs):
    """Least-squares fit of log(out) = log(g) + 2 log(A), returns g."""
    _check_levels(amplitudes, outputs)
    if any(a <= 0 for a in amplitudes):
        raise MeasureError("amplitudes must be positive")
    if any(o <= 0 for o in outputs):
        raise MeasureError("an output at or below zero has no square-law fit")
    logs = [math.log(o) - 2.0 * math.log(a) for a, o in zip(amplitudes, outputs)]
    return math.exp(sum(logs) / len(logs))


def square_law_errors_db(amplitudes, outputs, gain):
    _check_levels(amplitudes, outputs)
    if gain <= 0:
        raise MeasureError("gain must be positive")
    errors = []
    for a, o in zip(amplitudes, outputs):
        if o <= 0:
            raise MeasureError(f"output at {a} is not positive: {o}")
        errors.append(10.0 * math.log10(o / (gain * a * a)))
    return errors


def square_law_error_db(levels, fit_amplitudes, judged_amplitudes):
    """Largest |10 log10(out / g A^2)| over judged_amplitudes, g fitted on fit_amplitudes.

    levels maps amplitude to output (output less replica level).
    """
    missing = [a for a in list(fit_amplitudes) + list(judged_amplitudes) if a not in levels]
    if missing:
        raise MeasureError(f"no output for amplitudes {missing}")
    gain = square_law_gain(list(fit_amplitudes), [levels[a] for a in fit_amplitudes])
    errors = square_law_errors_db(list(judged_amplitudes), [levels[a] for a in judged_amplitudes], gain)
    return max(abs(e) for e in errors)


def responses_db(levels, amplitudes):
    """10 log10(out / A^2) at each amplitude, in dB re 1/V: the log of the law's gain there."""
    missing = [a for a in amplitudes if a not in levels]
    if missing or not amplitudes:
        raise MeasureError(f"no output for amplitudes {missing or 'at all'}")
    outputs = [levels[a] for a in amplitudes]
    _check_levels(list(amplitudes), outputs)
    for a, o in zip(amplitudes, outputs):
        if a <= 0 or o <= 0:
            raise MeasureError(f"output {o} at {a} has no square-law response")
    return [10.0 * math.log10(o / (a * a)) for a, o in zip(amplitudes, outputs)]


def smallest_rise(levels):
    """Smallest output step between successive amplitudes (negative if it ever falls)."""
    if len(levels) < 2:
        raise MeasureError("need at least two levels")
    amplitudes = sorted(levels)
    _check_levels(amplitudes, [levels[a] for a in amplitudes])
    return min(levels[hi] - levels[lo] for lo, hi in zip(amplitudes, amplitudes[1:]))


def residual_ratio(zero_output, output_20mv):
    """|output with no RF| over the rise that 20 mV peak gives above it."""
    _check_levels([zero_output], [output_20mv])
    signal = output_20mv - zero_output
    if signal <= 0:
        raise MeasureError(f"20 mV peak gives no rise above the zero level ({signal})")
    return abs(zero_output) / signal


def change_db(value, reference):
    """|10 log10(value / reference)| for a mean-square output."""
    _check_levels([value], [reference])
    if value <= 0 or reference <= 0:
        raise MeasureError("a change in dB needs positive outputs")
    return abs(10.0 * math.log10(value / reference))


def settling_error_db(value, final):
    return change_db(value, final)


SETTLING_DELAY = 500e-9
SETTLING_TOLERANCE = 10e-9
FINAL_AFTER = 3e-6


def settling_error_db_timed(step_time, sample_time, value, final_time, final):
    """Settling error of a reading taken 500 ns after a step, against a final level taken
    at least 3 us after it.

    A final taken earlier would still hold part of a slow tail and hide it.
    """
    _check_levels([step_time, sample_time, final_time], [value, final, 0.0])
    delay = sample_time - step_time
    if abs(delay - SETTLING_DELAY) > SETTLING_TOLERANCE:
        raise MeasureError(f"reading taken {delay * 1e9:.1f} ns after the step, not 500 ns")
    if final_time - step_time < FINAL_AFTER:
        raise MeasureError(f"final level taken {(final_time - step_time) * 1e6:.2f} us after the step, under 3 us")
    return change_db(value, final)


def largest_change_db(values, reference):
    """Largest change_db of any value against the reference."""
    if not values:
        raise MeasureError("no values to compare")
    return max(change_db(value, reference) for value in values)


def phase_margin_deg(frequencies, loop_gain):
    """Phase margin at the first unity crossing of a complex loop gain T (negative feedback as 1 + T)."""
    if len(frequencies) != len(loop_gain) or len(frequencies) < 2:
        raise MeasureError("frequencies and loop gain must be of equal length, two points or more")
    if any(f2 <= f1 for f1, f2 in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    magnitudes = [abs(t) for t in loop_gain]
    if magnitudes[0] <= 1.0:
        raise MeasureError("loop gain is below one at the lowest frequency")
    phases = [cmath.phase(loop_gain[0])]
    for t in loop_gain[1:]:
        step = cmath.phase(t) - phases[-1]
        step -= 2.0 * math.pi * round(step / (2.0 * math.pi))
        phases.append(phases[-1] + step)
    for i in range(1, len(frequencies)):
        if magnitudes[i] <= 1.0 < magnitudes[i - 1]:
            x0, x1 = math.log(frequencies[i - 1]), math.log(frequencies[i])
            y0, y1 = math.log(magnitudes[i - 1]), math.log(magnitudes[i])
            share = (0.0 - y0) / (y1 - y0)
            phase = phases[i - 1] + share * (phases[i] - phases[i - 1])
            # the dc phase of T is 0 for negative feedback written as 1 + T
            offset = 2.0 * math.pi * round(phases[0] / (2.0 * math.pi))
            return 180.0 + math.degrees(phase - offset)
    raise MeasureError("loop gain never crosses one")


_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """Values of 'name = number' lines in a log; every name must be there exactly as a number."""
    with open(path, encoding="utf-8", errors="replace") as log:
        lines = log.read().splitlines()
    try:
        return figures_in_lines(lines, names)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def figures_in_lines(lines, names):
    """As read_figures, from lines already read; a later line of a name replaces an earlier one."""
    found = {}
    for line in lines:
        match = _FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"{match.group(1)} is not a number: {match.group(2)!r}") from error
            if math.isnan(value) or math.isinf(value):
                raise MeasureError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"missing {', '.join(missing)}")
    return found


def read_spectrum(path):
    """Frequency and density columns of an ngspice wrdata file of one noise vector."""
    frequencies, densities = [], []
    with open(path, encoding="utf-8", errors="replace") as table:
        for number, line in enumerate(table, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected frequency and density: {line.strip()!r}")
            try:
                frequency, density = float(fields[0]), float(fields[1])
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from error
            frequencies.append(frequency)
            densities.append(density)
    return frequencies, densities


def _density_squared(frequencies, densities):
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise MeasureError("a spectrum needs two points or more, with a density for each frequency")
    for value in list(frequencies) + list(densities):
        if math.isnan(value) or math.isinf(value):
            raise MeasureError(f"not a finite number in the spectrum: {value!r}")
    if frequencies[0] <= 0 or any(f2 <= f1 for f1, f2 in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must be positive and rise")
    if any(d <= 0 for d in densities):
        raise MeasureError("a noise density must be positive")
    logs_f = [math.log(f) for f in frequencies]
    logs_p = [2.0 * math.log(d) for d in densities]
    index = 0

    # power-law between points; the grid only rises, so the index only moves on
    def at(frequency):
        nonlocal index
        while index < len(frequencies) - 2 and frequency > frequencies[index + 1]:
            index += 1
        share = (math.log(frequency) - logs_f[index]) / (logs_f[index + 1] - logs_f[index])
        return math.exp(logs_p[index] + share * (logs_p[index + 1] - logs_p[index]))

    return at


def _integral(frequencies, densities, weight, low, high, finest):
    """Integral of density^2 times weight from low to high, the density a power law between points."""
    if not 0 < low < high:
        raise MeasureError("the band must be positive and rise")
    if low < frequencies[0] * (1 - 1e-9) or high > frequencies[-1] * (1 + 1e-9):
        raise MeasureError(f"the spectrum covers {frequencies[0]:g} to {frequencies[-1]:g} Hz, not {low:g} to {high:g}")
    power = _density_squared(frequencies, densities)

    # every spectrum point is a grid point, so no narrow feature is stepped over
    edges = [low] + [f for f in frequencies if low < f < high] + [high]
    total = 0.0
    for start, stop in zip(edges, edges[1:]):
        steps = max(1, math.ceil((stop - start) / min(0.01 * start, finest)))
        step = (stop - start) / steps
        previous = power(start) * weight(start)
        for k in range(1, steps + 1):
            frequency = start + k * step
            value = power(frequency) * weight(frequency)
            total += 0.5 * (previous + value) * step
            previous = value
    return total


def averaged_noise_rms(frequencies, densities, samples, spacing, low, high):
    """Rms of the mean of evenly spaced samples of a noise with the given density (per root Hz),
    integrated from low to high with the averager's weight |sin(N pi f T) / (N sin(pi f T))|^2."""
    if samples < 1 or spacing <= 0:
        raise MeasureError("the average needs one sample or more and a positive spacing")

    def weight(frequency):
        phase = math.pi * frequency * spacing
        if abs(math.sin(phase)) < 1e-12:
            return 1.0
        return (math.sin(samples * phase) / (samples * math.sin(phase))) ** 2

    # the weight's lobes are 1 / (N T) wide, so the grid resolves each with 32 steps
    return math.sqrt(_integral(frequencies, densities, weight, low, high, 1.0 / (samples * spacing) / 32.0))


def held_step_sigma(frequencies, gains, target_rms, step, low, high):
    """Sigma of independent random values held for step each that, through the given gain, give
    target_rms; such a source has a one-sided density of 2 sigma^2 step sinc^2(pi f step)."""
    if step <= 0 or not target_rms > 0:
        raise MeasureError("the step and the target must be positive")

    def weight(frequency):
        phase = math.pi * frequency * step
        return 1.0 if phase == 0 else (math.sin(phase) / phase) ** 2

    band = _integral(frequencies, gains, weight, low, high, 1.0 / step / 32.0)
    if not band > 0:
        raise MeasureError("the injection has no gain in the band")
    return target_rms / math.sqrt(2.0 * step * band)

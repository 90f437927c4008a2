"""Comparator offset with the swap low and high, decision time and input low-pass time constant."""

import math
import os
import sys

# widest bracket that a bisection may leave around the trip, in volts
RESOLUTION = 50e-6


class TrialError(ValueError):
    pass


def _numbers(fields, count, line):
    if len(fields) != count:
        raise TrialError(f"expected {count} numbers: {line!r}")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise TrialError(f"not a number in {line!r}") from error
    if not all(math.isfinite(value) for value in values):
        raise TrialError(f"not finite: {line!r}")
    return values


def read_log(lines):
    """Trials by swap state, decision runs and low-pass steps, from the echoed lines of the deck."""
    trials = {0: [], 1: []}
    decisions, lowpass = [], []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "trial":
            swap, differential, output, supply = _numbers(fields[1:], 4, line)
            if swap not in (0, 1):
                raise TrialError(f"swap state {swap} in {line!r}")
            trials[int(swap)].append([differential, output, supply])
        elif fields[0] == "decision":
            decisions.append(_numbers(fields[1:], 3, line))
        elif fields[0] == "lowpass":
            lowpass.append(_numbers(fields[1:], 2, line))
    return trials, decisions, lowpass


def offset(trials, swapped=False, resolution=RESOLUTION):
    """Trip point of inp - inn from (input, output, supply) trials.

    A high output means inp above inn with the swap low, and inp below inn with it high.
    """
    below_trip, above_trip = [], []
    for differential, output, supply in trials:
        if supply <= 0:
            raise TrialError(f"supply at {supply} V")
        if output < 0.1 * supply:
            high = False
        elif output > 0.9 * supply:
            high = True
        else:
            raise TrialError(f"output {output} V at {differential} V is at neither rail")
        (above_trip if high != swapped else below_trip).append(differential)
    if not below_trip or not above_trip:
        raise TrialError("the trials did not bracket the trip point")
    below, above = max(below_trip), min(above_trip)
    if below >= above:
        raise TrialError(f"decided above the trip at {above} V but below it at {below} V")
    if above - below > resolution:
        raise TrialError(f"bracket of {above - below} V is wider than {resolution} V")
    return (below + above) / 2


def decision_time(decisions):
    """Longest time from the strobe edge to the regenerated latch."""
    if not any(d[0] < 0 for d in decisions) or not any(d[0] > 0 for d in decisions):
        raise TrialError("need a decision run on each side of the trip")
    times = []
    for _, edge, regenerated in decisions:
        if regenerated <= edge:
            raise TrialError(f"latch regenerated at {regenerated} s, before the strobe at {edge} s")
        times.append(regenerated - edge)
    return max(times)


def time_constant(lowpass):
    if len(lowpass) != 1:
        raise TrialError(f"expected one low-pass step, found {len(lowpass)}")
    start, crossing = lowpass[0]
    if crossing <= start:
        raise TrialError(f"the low-pass crossed at {crossing} s, before its step at {start} s")
    return crossing - start


def figures(lines):
    trials, decisions, lowpass = read_log(lines)
    straight = offset(trials[0])
    swapped = offset(trials[1], swapped=True)
    return {
        "offset_mv": 1e3 * straight,
        "offset_swapped_mv": 1e3 * swapped,
        "swap_residual_mv": 1e3 * (straight + swapped) / 2,
        "decision_ns": 1e9 * decision_time(decisions),
        "lowpass_tau_ns": 1e9 * time_constant(lowpass),
    }


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    with open(log, encoding="utf-8", errors="replace") as text:
        results = figures(text)
    for name, value in results.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, TrialError) as error:
        sys.exit(f"comparator_post: {error}")

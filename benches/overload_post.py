"""Held output at each overload level and the smallest rise between them, from what overload.sp printed."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import gloss_measure as measure  # noqa: E402

AMPLITUDES_MV = [0, 150, 200, 250, 300, 400, 500, 600, 700]


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    names = ["cal_done_v"] + [f"held_{a:03d}" for a in AMPLITUDES_MV]
    figures = measure.read_figures(log, names)
    if figures["cal_done_v"] < 0.5 * float(os.environ["SIGNOFF_VDD"]):
        raise measure.MeasureError("calibration had not finished before the rf steps")
    held = {a / 1000.0: figures[f"held_{a:03d}"] for a in AMPLITUDES_MV}
    for amplitude in AMPLITUDES_MV:
        print(f"held_{amplitude:03d}_mv = {1000.0 * figures[f'held_{amplitude:03d}']:.2f}")
    print(f"held_min_rise_mv = {1000.0 * measure.smallest_rise(held):.4f}")


if __name__ == "__main__":
    main()

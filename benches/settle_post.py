"""Settling error in dB, 500 ns after each step, from the levels that settle.sp printed."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import gloss_measure as measure  # noqa: E402


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    names = ["cal_done_v", "rise_at", "rise_final", "fall_at", "fall_final"]
    figures = measure.read_figures(log, names)
    if figures["cal_done_v"] < 0.5 * float(os.environ["SIGNOFF_VDD"]):
        raise measure.MeasureError("calibration had not finished before the rf steps")
    print(f"rise_error_db = {measure.settling_error_db(figures['rise_at'], figures['rise_final']):.4f}")
    print(f"fall_error_db = {measure.settling_error_db(figures['fall_at'], figures['fall_final']):.4f}")


if __name__ == "__main__":
    main()

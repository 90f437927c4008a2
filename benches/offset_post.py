"""Residual after calibration over the rise for 20 mV peak, from the levels that offset.sp printed."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import gloss_measure as measure  # noqa: E402


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    figures = measure.read_figures(log, ["cal_done_v", "lvl_000", "lvl_020", "held_000", "held_020"])
    if figures["cal_done_v"] < 0.5 * float(os.environ["SIGNOFF_VDD"]):
        raise measure.MeasureError("calibration had not finished before the rf step")
    print(f"residual_ratio = {measure.residual_ratio(figures['lvl_000'], figures['lvl_020']):.4f}")
    print(f"held_residual_ratio = {measure.residual_ratio(figures['held_000'], figures['held_020']):.4f}")


if __name__ == "__main__":
    main()

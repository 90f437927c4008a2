"""Settling error in dB of the adc reading 500 ns after each step, from what settle.sp printed."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import gloss_measure as measure  # noqa: E402

MICRO = 1e-6


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    names = ["cal_done_v"]
    for edge in ("rise", "fall"):
        names += [f"{edge}_step_us", f"{edge}_close_us", f"{edge}_final_close_us", f"{edge}_at", f"{edge}_final"]
    figures = measure.read_figures(log, names)
    if figures["cal_done_v"] < 0.5 * float(os.environ["SIGNOFF_VDD"]):
        raise measure.MeasureError("calibration had not finished before the rf steps")
    for edge in ("rise", "fall"):
        error = measure.settling_error_db_timed(
            figures[f"{edge}_step_us"] * MICRO,
            figures[f"{edge}_close_us"] * MICRO, figures[f"{edge}_at"],
            figures[f"{edge}_final_close_us"] * MICRO, figures[f"{edge}_final"])
        print(f"{edge}_error_db = {error:.4f}")


if __name__ == "__main__":
    main()

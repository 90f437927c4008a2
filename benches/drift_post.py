"""Output drift over temperature at 100 mV peak, from the levels that drift.sp printed."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import gloss_measure as measure  # noqa: E402


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    figures = measure.read_figures(log, ["out_cold", "out_room", "out_hot"])
    drift = measure.largest_change_db([figures["out_cold"], figures["out_hot"]], figures["out_room"])
    print(f"drift_db = {drift:.4f}")


if __name__ == "__main__":
    main()

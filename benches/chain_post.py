"""Square-law error, smallest rise and calibrated zero from the levels that chain.sp printed."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import gloss_measure as measure  # noqa: E402

AMPLITUDES_MV = [0, 20, 70, 90, 110, 130, 150, 180]
LAW_MV = [70, 90, 110, 130, 150]


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    names = ["cal_done_v"] + [f"{kind}_{a:03d}" for kind in ("lvl", "held") for a in AMPLITUDES_MV]
    figures = measure.read_figures(log, names)
    if figures["cal_done_v"] < 0.5 * float(os.environ["SIGNOFF_VDD"]):
        raise measure.MeasureError("calibration had not finished before the rf steps")
    levels = {a / 1000.0: figures[f"lvl_{a:03d}"] for a in AMPLITUDES_MV}
    held = {a / 1000.0: figures[f"held_{a:03d}"] for a in AMPLITUDES_MV}
    law = [a / 1000.0 for a in LAW_MV]
    print(f"error_db = {measure.square_law_error_db(levels, law, law):.4f}")
    print(f"error180_db = {measure.square_law_error_db(levels, law, law + [0.18]):.4f}")
    print(f"min_rise_mv = {1000.0 * measure.smallest_rise(levels):.4f}")
    print(f"residual_ratio = {measure.residual_ratio(levels[0.0], levels[0.02]):.4f}")
    print(f"held_error_db = {measure.square_law_error_db(held, law, law):.4f}")
    print(f"held_residual_ratio = {measure.residual_ratio(held[0.0], held[0.02]):.4f}")


if __name__ == "__main__":
    main()

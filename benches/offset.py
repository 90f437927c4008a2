#!/usr/bin/env python3
"""Offset bench: a .noise run sizes the decision noise at the comparator, then the whole circuit
calibrates with it, at the same corner and mismatch sample."""
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import gloss_measure as measure  # noqa: E402
import gloss_spice as spice  # noqa: E402

# the held step of the transient's trrandom source, and the band of the .noise run
DECISION_STEP = 137.3e-9
LOW, HIGH = 10e3, 1e9
LAW_MV = [70, 90, 110, 130, 150]
LAW_FREQUENCY = 0.5e9
FIGURES = ["cal_done_v", "lvl_000", "lvl_020", "held_000", "held_020", "raw_offset_mv", "code"]
FIGURES += [f"lvl_{a:03d}" for a in LAW_MV]


def decision_sigma(folder, header, netlist):
    """Comparator noise and the sigma of the held values that reproduce it."""
    log = spice.simulate(spice.write_deck(ROOT / "benches" / "offset_noise.sp", folder, header, netlist))
    noise_uv = measure.figures_in_lines(log, ["comparator_noise_uv"])["comparator_noise_uv"]
    frequencies, gains = measure.read_spectrum(Path(folder) / "injection_gain.txt")
    sigma = measure.held_step_sigma(frequencies, gains, 1e-6 * noise_uv, DECISION_STEP, LOW, HIGH)
    return noise_uv, sigma


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"offset: {missing} is not set; the bench runs under signoff", file=sys.stderr)
        return 2

    try:
        noise_uv, sigma = decision_sigma(folder, header, netlist)
        frequency = float(os.environ.get("SIGNOFF_F_RF", LAW_FREQUENCY))
        (folder / "bench_parameters.spice").write_text(f".param decision_sigma={sigma:.6e}\n.param f_rf={frequency:.6e}\n")
        log = spice.simulate(spice.write_deck(ROOT / "benches" / "offset.sp", folder, header, netlist))
        figures = measure.figures_in_lines(log, FIGURES)
        if figures["cal_done_v"] < 0.5 * supply:
            raise measure.MeasureError("calibration had not finished before the rf step")
        residual = measure.residual_ratio(figures["lvl_000"], figures["lvl_020"])
        held = measure.residual_ratio(figures["held_000"], figures["held_020"])
        law = [a / 1000.0 for a in LAW_MV]
        levels = {a / 1000.0: figures[f"lvl_{a:03d}"] for a in LAW_MV}
        responses = measure.responses_db(levels, law)
        own_error = measure.square_law_error_db(levels, law, law)
    except (spice.DeckError, measure.MeasureError, OSError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1

    print(f"decision_noise_uv = {noise_uv:.2f}")
    print(f"decision_sigma_uv = {1e6 * sigma:.2f}")
    print(f"raw_offset_mv = {figures['raw_offset_mv']:.4f}")
    print(f"code = {figures['code']:.0f}")
    print(f"residual_ratio = {residual:.4f}")
    print(f"held_residual_ratio = {held:.4f}")

    # the law's gain of this sample at each amplitude, for the fit of one gain over all samples
    for response in responses:
        print(f"response_db = {response:.5f}")
    print(f"response_mean_db = {sum(responses) / len(responses):.5f}")
    print(f"responsivity = {levels[0.11] / 0.11 ** 2:.5f}")
    print(f"own_law_error_db = {own_error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

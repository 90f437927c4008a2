#!/usr/bin/env python3
"""Datasheet curves from the figures that the sign-off benches printed.

usage: gloss_plots.py SIGNOFF_OUT BAND_OUT DOC_FOLDER
SIGNOFF_OUT is the folder of `signoff run signoff/gloss.toml` (build/signoff/gloss),
BAND_OUT that of `make crossings` for the band ends (build/crossings/band).
"""
import re
import sys
from pathlib import Path

import gloss_measure as measure

CORNERS = ("tt_27C_1v80", "ss_m20C_1v62", "ss_85C_1v62", "ff_m20C_1v98")
AMPLITUDES_MV = (0, 20, 70, 90, 110, 130, 150, 180)
LAW_MV = (70, 90, 110, 130, 150)
STEP_US = {"51.598": "rise, 70 to 150 mV", "55.598": "fall, 150 to 70 mV"}
CURVE = re.compile(r"^curve\s+(\S+)\s+(-?\d+)\s+(\S+)\s*$")
CURVE_STEP_NS = 20.0


def chain_levels(run_log):
    names = [f"lvl_{a:03d}" for a in AMPLITUDES_MV]
    figures = measure.read_figures(run_log, names)
    return {a / 1000.0: figures[f"lvl_{a:03d}"] for a in AMPLITUDES_MV}


def law_errors_db(levels):
    law = [a / 1000.0 for a in LAW_MV]
    gain = measure.square_law_gain(law, [levels[a] for a in law])
    judged = [a for a in sorted(levels) if a >= law[0]]
    return judged, measure.square_law_errors_db(judged, [levels[a] for a in judged], gain)


def settle_curves(run_log):
    """Time from the step in ns and vout - vrep_out in V, for each step the bench printed."""
    curves = {}
    with open(run_log, encoding="utf-8", errors="replace") as log:
        for line in log:
            if not line.startswith("curve "):
                continue
            match = CURVE.match(line)
            if not match:
                raise measure.MeasureError(f"unreadable curve line: {line.strip()}")
            step, index, value = match.groups()
            if step not in STEP_US:
                raise measure.MeasureError(f"curve of an unknown step at {step} us")
            try:
                volts = float(value)
            except ValueError:
                raise measure.MeasureError(f"curve value is not a number: {value!r}") from None
            curves.setdefault(step, []).append((int(index) * CURVE_STEP_NS, volts))
    if sorted(curves) != sorted(STEP_US):
        raise measure.MeasureError(f"{run_log}: curves of steps {sorted(curves)}, expected {sorted(STEP_US)}")
    for step, points in curves.items():
        times = [time for time, _ in points]
        if times != sorted(times) or len(set(times)) != len(times):
            raise measure.MeasureError(f"{run_log}: curve of {step} us out of order")
    return curves


def offset_samples(offset_folder):
    """Residual over the 20 mV output, straight and held, for each mismatch sample."""
    samples = []
    for folder in sorted(Path(offset_folder).glob("*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1])):
        figures = measure.read_figures(folder / "command.log", ["residual_ratio", "held_residual_ratio"])
        samples.append((int(folder.name.rsplit("_", 1)[1]), figures["residual_ratio"],
                        figures["held_residual_ratio"]))
    if not samples:
        raise measure.MeasureError(f"no mismatch samples in {offset_folder}")
    return samples


def plot_law(spec, pyplot, output):
    figure, (levels_axis, error_axis) = pyplot.subplots(1, 2, figsize=(9, 3.6))
    for corner in CORNERS:
        levels = chain_levels(spec / "chain" / corner / "run.log")
        amplitudes = sorted(levels)
        levels_axis.plot([1e3 * a for a in amplitudes], [1e3 * levels[a] for a in amplitudes], "o-", label=corner)
        judged, errors = law_errors_db(levels)
        error_axis.plot([1e3 * a for a in judged], errors, "o-", label=corner)
    levels_axis.set_xlabel("tap amplitude (mV peak, 2 GHz)")
    levels_axis.set_ylabel("vout - vrep_out (mV)")
    for limit in (-0.5, 0.5):
        error_axis.axhline(limit, color="red", linestyle="--")
    error_axis.set_xlabel("tap amplitude (mV peak, 2 GHz)")
    error_axis.set_ylabel("law error (dB), gain fitted 70 to 150 mV")
    error_axis.set_ylim(-0.6, 0.6)
    for axis in (levels_axis, error_axis):
        axis.grid(True, alpha=0.3)
    levels_axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_settle(spec, pyplot, output):
    figure, axes = pyplot.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for corner in CORNERS:
        curves = settle_curves(spec / "settle" / corner / "run.log")
        for axis, step in zip(axes, sorted(STEP_US)):
            times, values = zip(*curves[step])
            axis.plot(times, [1e3 * v for v in values], label=corner)
    for axis, step in zip(axes, sorted(STEP_US)):
        axis.axvline(500, color="0.5", linestyle="--")
        axis.set_title(STEP_US[step], fontsize=9)
        axis.set_xlabel("time from the step (ns)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("vout - vrep_out (mV), 0.5 GHz")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_offset(spec, pyplot, output):
    samples = offset_samples(spec / "offset")
    figure, axis = pyplot.subplots(figsize=(6, 3.2))
    numbers = [s for s, _, _ in samples]
    axis.bar([n - 0.2 for n in numbers], [r for _, r, _ in samples], width=0.4, label="settled output")
    axis.bar([n + 0.2 for n in numbers], [h for _, _, h in samples], width=0.4, label="held by the adc")
    axis.axhline(1.0, color="red", linestyle="--")
    axis.set_xlabel("mismatch sample, ss_m20C_1v62")
    axis.set_ylabel("residual over the 20 mV output")
    axis.legend(fontsize=7)
    axis.grid(True, axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_band(spec, band, pyplot, output):
    points = {2e9: chain_levels(spec / "chain" / "tt_27C_1v80" / "run.log")}
    for frequency, folder in ((0.5e9, "tt_27C_1v80_f_rf_500000000.0"), (3e9, "tt_27C_1v80_f_rf_3000000000.0")):
        points[frequency] = chain_levels(band / "chain" / folder / "run.log")
    ft = measure.read_figures(spec / "loop" / "tt_27C_1v80" / "run.log", ["rectifier_ft_ghz"])["rectifier_ft_ghz"]
    figure, axis = pyplot.subplots(figsize=(6, 3.4))
    frequencies = sorted(points)
    for amplitude in (0.07, 0.11, 0.15):
        axis.plot([f / 1e9 for f in frequencies], [1e3 * points[f][amplitude] for f in frequencies], "o-",
                  label=f"{1e3 * amplitude:.0f} mV peak")
    axis.axvline(ft, color="0.4", linestyle="--")
    axis.text(ft, axis.get_ylim()[1] * 0.55, f" rectifier ft {ft:.2f} GHz", fontsize=7, rotation=90)
    axis.set_xlabel("frequency (GHz), tt_27C_1v80")
    axis.set_ylabel("vout - vrep_out (mV)")
    axis.set_title("the kit's BSIM4 transport current is quasi-static", fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(arguments):
    if len(arguments) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    spec, band, doc = (Path(argument) for argument in arguments)
    spec = spec / "spec" if (spec / "spec").is_dir() else spec
    band = band / "spec" if (band / "spec").is_dir() else band

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        plot_law(spec, pyplot, doc / "gloss_law.png")
        plot_settle(spec, pyplot, doc / "gloss_settle.png")
        plot_offset(spec, pyplot, doc / "gloss_offset.png")
        plot_band(spec, band, pyplot, doc / "gloss_band.png")
    except measure.MeasureError as error:
        print(f"gloss_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

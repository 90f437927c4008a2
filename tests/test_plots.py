import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import gloss_measure as measure  # noqa: E402
import gloss_plots as plots  # noqa: E402


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_settle_curves_in_time_order(tmp_path):
    log = write(tmp_path / "run.log", ["noise", "curve 51.598 -1 0.05", "curve 51.598 0 0.05",
                                       "curve 51.598 1 0.07", "curve 55.598 -1 0.2", "curve 55.598 0 0.18"])
    curves = plots.settle_curves(log)
    assert curves["51.598"] == [(-20.0, 0.05), (0.0, 0.05), (20.0, 0.07)]
    assert curves["55.598"] == [(-20.0, 0.2), (0.0, 0.18)]


def test_settle_curves_refuse_missing_garbled_or_shuffled(tmp_path):
    with pytest.raises(measure.MeasureError, match="expected"):
        plots.settle_curves(write(tmp_path / "a.log", ["curve 51.598 0 0.05"]))
    with pytest.raises(measure.MeasureError, match="unreadable"):
        plots.settle_curves(write(tmp_path / "b.log", ["curve 51.598 0"]))
    with pytest.raises(measure.MeasureError, match="not a number"):
        plots.settle_curves(write(tmp_path / "c.log", ["curve 51.598 0 $&curve_point"]))
    with pytest.raises(measure.MeasureError, match="order"):
        plots.settle_curves(write(tmp_path / "d.log", ["curve 51.598 1 0.05", "curve 51.598 0 0.05",
                                                       "curve 55.598 0 0.1"]))


def test_law_errors_of_a_square_law_and_a_doubled_point(tmp_path):
    lines = [f"lvl_{a:03d} = {2.0 * (a / 1000.0) ** 2}" for a in plots.AMPLITUDES_MV]
    levels = plots.chain_levels(write(tmp_path / "run.log", lines))
    amplitudes, errors = plots.law_errors_db(levels)
    assert amplitudes[0] == pytest.approx(0.07)
    assert max(abs(e) for e in errors) < 1e-9
    levels[0.18] *= 2.0
    _, errors = plots.law_errors_db(levels)
    assert errors[-1] == pytest.approx(3.0103, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        plots.chain_levels(write(tmp_path / "short.log", lines[:-1]))


def test_offset_samples_in_sample_order(tmp_path):
    for number, ratio in ((10, 0.5), (2, 0.25)):
        folder = tmp_path / f"ss_m20C_1v62_sample_{number}"
        folder.mkdir()
        write(folder / "command.log", [f"residual_ratio = {ratio}", f"held_residual_ratio = {2 * ratio}"])
    assert plots.offset_samples(tmp_path) == [(2, 0.25, 0.5), (10, 0.5, 1.0)]
    with pytest.raises(measure.MeasureError, match="no mismatch"):
        plots.offset_samples(tmp_path / "none")

"""Decision-noise sizing of the offset bench: the held-step formula, and the deck's source on an RC."""

import math
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "python"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import gloss_measure as m  # noqa: E402
import offset  # noqa: E402

DECK = os.path.join(ROOT, "benches", "offset.sp")
POLE = 1.0 / (2 * math.pi * 100e3 * 2.5e-12)


def rc_gain(points_per_decade=50):
    count = int(round(5 * points_per_decade))
    frequencies = [1e4 * 10 ** (k / points_per_decade) for k in range(count + 1)]
    return frequencies, [1.0 / math.sqrt(1 + (f / POLE) ** 2) for f in frequencies]


def deck_source():
    with open(DECK, encoding="utf-8") as deck:
        lines = [line for line in deck.read().splitlines() if re.match(r"^[vg]decision\s", line)]
    if len(lines) != 2:
        raise ValueError("the offset deck has no vdecision and gdecision lines")
    return "\n".join(lines).replace("xtop.xafe.xcomparator.", "")


def test_short_steps_are_white_noise():
    # steps far shorter than the pole: sigma^2 2 T times the rc's band from 10 kHz to 1 GHz
    frequencies, gains = rc_gain()
    band = POLE * (math.atan(1e9 / POLE) - math.atan(1e4 / POLE))
    sigma = m.held_step_sigma(frequencies, gains, 50e-6, 1e-9, 1e4, 1e9)
    assert sigma == pytest.approx(50e-6 / math.sqrt(2 * 1e-9 * band), rel=0.01)


def test_longer_steps_need_more_sigma():
    # the sinc^2 of 137.3 ns steps takes about 16% of the power out of a 637 kHz pole
    frequencies, gains = rc_gain()
    short = m.held_step_sigma(frequencies, gains, 50e-6, 1e-9, 1e4, 1e9) * math.sqrt(1e-9 / 137.3e-9)
    held = m.held_step_sigma(frequencies, gains, 50e-6, 137.3e-9, 1e4, 1e9)
    assert 1.06 < held / short < 1.12


def test_sizing_faults():
    frequencies, gains = rc_gain()
    with pytest.raises(m.MeasureError):
        m.held_step_sigma(frequencies, gains, 0.0, 137.3e-9, 1e4, 1e9)
    with pytest.raises(m.MeasureError):
        m.held_step_sigma(frequencies, gains, 50e-6, -1e-9, 1e4, 1e9)
    with pytest.raises(m.MeasureError):
        m.held_step_sigma(frequencies, gains, 50e-6, 137.3e-9, 1e3, 1e9)


def test_bench_step_matches_the_deck():
    assert re.search(r"trrandom\(2 (\S+)n ", deck_source()).group(1) == f"{offset.DECISION_STEP * 1e9:.1f}"


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")
def test_deck_source_on_an_rc(tmp_path):
    frequencies, gains = rc_gain()
    target = 60e-6
    sigma = m.held_step_sigma(frequencies, gains, target, offset.DECISION_STEP, 1e4, 1e9)
    deck = tmp_path / "rc.sp"
    deck.write_text(f"decision source on an rc\n.param decision_sigma={sigma:.6e}\n"
                    "rfilter 0 fp 100k\ncfilter fp 0 2.5p\nrother fn 0 1\n"
                    f"{deck_source()}\n.control\nset num_threads=1\ntran 10n 2004u\n"
                    "let across = v(fp) - v(fn)\nmeas tran injected rms across from=4.1u\n"
                    "echo \"injected_uv = $&injected\"\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", deck.name], capture_output=True, text=True, timeout=600, cwd=tmp_path)
    injected = m.figures_in_lines((run.stdout + run.stderr).splitlines(), ["injected_uv"])["injected_uv"]
    # about 4000 independent values in 2 ms leave about 1% of scatter
    assert injected == pytest.approx(target, rel=0.05)

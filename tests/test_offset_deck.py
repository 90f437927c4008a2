"""The offset deck's rf sources: the levels that the die-spread figures assume reach the tap."""

import os
import re
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import offset  # noqa: E402

DECK = os.path.join(ROOT, "benches", "offset.sp")
SOURCE = re.compile(r"^v(step|stop|law\d+)\s+\S+\s+\S+\s+sin\(0\s+(\S+)\s+(\S+)\s+(\S+)u\)", re.IGNORECASE)


def sources(text):
    found = []
    for line in text.splitlines():
        match = SOURCE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2)), match.group(3), float(match.group(4)) * 1e-6))
    return found


def tap_peaks(found, frequency):
    """Peak at the tap over each interval between source starts, for sources in phase (50 / 50 divider)."""
    frequencies = {"0.5G": 0.5e9, "{f_rf}": frequency}
    starts = sorted({start for *_, start in found})
    peaks = {}
    for start in starts:
        by_frequency = {}
        for _, amplitude, text, begin in found:
            if begin <= start:
                by_frequency[frequencies[text]] = by_frequency.get(frequencies[text], 0.0) + amplitude
        peaks[round(start * 1e9)] = {f: round(a / 2, 6) for f, a in by_frequency.items() if abs(a) > 1e-9}
    return peaks


def deck_text():
    with open(DECK, encoding="utf-8") as deck:
        return deck.read()


@pytest.mark.parametrize("frequency", [0.5e9, 2e9])
def test_levels_at_the_tap(frequency):
    peaks = tap_peaks(sources(deck_text()), frequency)
    expected = [0.02] + [a / 1000 for a in offset.LAW_MV]
    levels = [sum(level.values()) for _, level in sorted(peaks.items())]
    assert levels == pytest.approx(expected, abs=1e-9)
    # the 20 mV level is gone once the law levels start, so the reading holds one tone
    assert all(len(level) == 1 for level in peaks.values())


@pytest.mark.parametrize("frequency", [0.5e9, 2e9])
def test_sources_start_on_whole_periods(frequency):
    found = sources(deck_text())
    first = min(start for *_, start in found)
    for _, _, text, start in found:
        period = 1 / (0.5e9 if text == "0.5G" else frequency)
        cycles = (start - first) / period
        assert cycles == pytest.approx(round(cycles), abs=1e-6)


def test_garbled_deck_has_no_levels():
    text = deck_text().replace("vlaw090", "* vlaw090")
    levels = [sum(level.values()) for _, level in sorted(tap_peaks(sources(text), 0.5e9).items())]
    assert levels != pytest.approx([0.02] + [a / 1000 for a in offset.LAW_MV], abs=1e-9)

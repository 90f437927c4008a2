import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

import gloss_spice as spice  # noqa: E402

DECK = """title
.include header.spice
.include cells.spice
.include $ROOT/benches/adc_load.spice
.param answer=1
.end
"""


def test_deck_gets_header_netlist_and_inlined_project_files(tmp_path):
    source = tmp_path / "source" / "bench.sp"
    source.parent.mkdir()
    source.write_text(DECK)
    deck = spice.write_deck(source, tmp_path, "/corner/header.spice", "/corner/cells.spice",
                            replacements=[(".param answer=1", ".param answer=2")])
    text = deck.read_text()
    assert deck == tmp_path / "bench.sp"
    assert ".include /corner/header.spice" in text and ".include /corner/cells.spice" in text
    assert ".subckt gloss_adc_load" in text and "$ROOT" not in text
    assert ".param answer=2" in text


def test_deck_faults(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text(DECK.replace(".include cells.spice\n", ""))
    with pytest.raises(spice.DeckError, match="cells.spice"):
        spice.write_deck(source, tmp_path, "h", "c")
    source.write_text(DECK.replace("adc_load", "no_such_file"))
    with pytest.raises(spice.DeckError, match="missing include"):
        spice.write_deck(source, tmp_path, "h", "c")
    source.write_text(DECK)
    with pytest.raises(spice.DeckError, match="answer=3"):
        spice.write_deck(source, tmp_path, "h", "c", replacements=[(".param answer=3", "")])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")
def test_simulation_faults_are_refused(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"current_ma = $&v1#branch\"\n.endc\n.end\n")
    assert any(line.startswith("current_ma") for line in spice.simulate(good))
    failed_measure = tmp_path / "measure.sp"
    failed_measure.write_text("measure\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\n"
                              "meas tran x find v(nothing) at=5n\n.endc\n.end\n")
    with pytest.raises(spice.DeckError):
        spice.simulate(failed_measure)
    garbled = tmp_path / "garbled.sp"
    garbled.write_text("garbled\nq1 a b\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.DeckError):
        spice.simulate(garbled)

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import cell_netlist  # noqa: E402
import supply  # noqa: E402

CASES = ROOT / "tests" / "cases"


def analog_measures(**changes):
    measures = {
        "run_end": 49.55e-6, "half_dvdd": 0.9, "search_start": 5.2e-6, "search_end": 47.2e-6,
        "detect_end": 49.5e-6, "cal_vdd": -410e-6, "cal_dvdd": -4e-6, "detect_vdd": -400e-6,
        "detect_dvdd": -0.5e-6, "detect_done_min": 1.8, "detect_rf_pp": 0.2,
    }
    return measures | changes


def logic_measures(**changes):
    measures = {
        "run_end": 3.25e-6, "half_dvdd": 0.9, "window_end": 3.22e-6, "idle_dvdd": -3e-6,
        "search_dvdd": -5e-6, "idle_half_max": 1e-4, "search_half_min": 1.79,
        "search_strobe_max": 1.81, "cal_done_max": 1e-3,
    }
    return measures | changes


def measure_lines(measures):
    return [f"measure {name} = {value:g}" for name, value in measures.items()]


# parsing

def test_reads_measures_and_skips_other_lines():
    lines = ["search_end          =  4.720183e-05", "measure cal_vdd = -0.000414381",
             "measure detect_rf_pp = 0.199911", "Note: Simulation executed from .control section"]
    assert supply.read_measures(lines, ("cal_vdd", "detect_rf_pp")) == {
        "cal_vdd": -0.000414381, "detect_rf_pp": 0.199911}


@pytest.mark.parametrize("lines, message", [
    (["measure cal_vdd = -4e-4"], "missing measures: detect_vdd"),
    (["measure cal_vdd = -4e-4", "measure detect_vdd = "], "missing measures: detect_vdd"),
    (["measure cal_vdd = -4e-4", "measure detect_vdd = $&detect_vdd"], "unreadable"),
    (["measure cal_vdd = -4e-4", "measure detect_vdd = nan"], "not finite"),
    (["measure cal_vdd = -4e-4", "measure cal_vdd = -4e-4", "measure detect_vdd = -4e-4"], "twice"),
])
def test_missing_or_garbled_measures_fail(lines, message):
    with pytest.raises(supply.SupplyError, match=message):
        supply.read_measures(lines, ("cal_vdd", "detect_vdd"))


def test_recorded_logs_give_their_currents():
    analog = supply.analog_currents(supply.read_measures(
        (CASES / "supply_run.log").read_text().splitlines(), supply.ANALOG))
    logic = supply.logic_currents(supply.read_measures(
        (CASES / "supply_logic_run.log").read_text().splitlines(), supply.LOGIC))
    assert analog["detecting"] == pytest.approx(413.108149, abs=1e-5)
    assert analog["calibrating"] == pytest.approx(414.295771, abs=1e-5)
    assert logic["detecting"] == pytest.approx(3.37412, abs=1e-5)
    assert logic["calibrating"] == pytest.approx(4.29463, abs=1e-5)
    state, worst = supply.worst_state(supply.state_totals(analog, logic))
    assert state == "calibrating"
    assert worst == pytest.approx(418.590401, abs=1e-5)


def test_recorded_log_cut_short_fails():
    lines = (CASES / "supply_run.log").read_text().splitlines()
    cut = [line for line in lines if not line.startswith("measure detect_dvdd")]
    with pytest.raises(supply.SupplyError, match="detect_dvdd"):
        supply.read_measures(cut, supply.ANALOG)


@pytest.mark.parametrize("line", [
    "Error: measure  search_end  when(WHEN) : out of interval",
    " meas tran cal_vdd avg v.xenv.vsupply#branch from=5.2e-06 to=4.7e-05 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 4.8e-05, timestep = 1.25e-20: trouble with node",
])
def test_simulation_errors_in_a_log_fail(line):
    lines = (CASES / "supply_run.log").read_text().splitlines()
    supply.check_log(lines)
    with pytest.raises(supply.SupplyError):
        supply.check_log(lines + [line])


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert supply.main() == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# sign and sums

def test_delivered_current_is_the_negated_branch():
    assert supply.delivered_ua(-2.5e-6, "dvdd") == pytest.approx(2.5)
    with pytest.raises(supply.SupplyError, match="takes in"):
        supply.delivered_ua(2.5e-6, "dvdd")


def test_analog_states_add_both_supplies():
    currents = supply.analog_currents(analog_measures())
    assert currents == pytest.approx({"calibrating": 414.0, "detecting": 400.5})


def test_logic_states_read_idle_and_search():
    assert supply.logic_currents(logic_measures()) == pytest.approx({"detecting": 3.0, "calibrating": 5.0})


def test_totals_add_analog_and_logic_of_each_state():
    totals = supply.state_totals({"detecting": 400.5, "calibrating": 414.0}, {"detecting": 3.0, "calibrating": 5.0})
    assert totals == pytest.approx({"detecting": 403.5, "calibrating": 419.0})
    with pytest.raises(supply.SupplyError, match="states differ"):
        supply.state_totals({"detecting": 400.5}, {"calibrating": 5.0})


@pytest.mark.parametrize("totals, worst", [
    ({"detecting": 420.0, "calibrating": 410.0}, ("detecting", 420.0)),
    ({"detecting": 410.0, "calibrating": 420.0}, ("calibrating", 420.0)),
    ({"calibrating": 420.0, "detecting": 410.0}, ("calibrating", 420.0)),
    ({"calibrating": 410.0, "detecting": 420.0}, ("detecting", 420.0)),
])
def test_worst_state_is_the_larger_total(totals, worst):
    assert supply.worst_state(totals) == worst


def test_no_state_fails():
    with pytest.raises(supply.SupplyError, match="no state"):
        supply.worst_state({})


# runs that must not count

@pytest.mark.parametrize("changes, message", [
    ({"search_end": 5.0e-6}, "did not finish"),
    ({"detect_done_min": 0.2}, "cal_done fell"),
    ({"run_end": 48.0e-6}, "before the detecting window closed"),
    ({"detect_rf_pp": 0.4}, "200.0 mV peak"),
    ({"detect_rf_pp": 0.0}, "0.0 mV peak"),
    ({"cal_dvdd": 4e-6}, "takes in"),
])
def test_analog_run_refused(changes, message):
    with pytest.raises(supply.SupplyError, match=message):
        supply.analog_currents(analog_measures(**changes))


@pytest.mark.parametrize("changes, message", [
    ({"idle_half_max": 1.8}, "left idle"),
    ({"search_half_min": 0.0}, "did not hold"),
    ({"search_strobe_max": 0.0}, "no decision"),
    ({"cal_done_max": 1.8}, "cal_done rose"),
    ({"run_end": 3.0e-6}, "before the search window closed"),
])
def test_logic_run_refused(changes, message):
    with pytest.raises(supply.SupplyError, match=message):
        supply.logic_currents(logic_measures(**changes))


# decks

def test_deck_points_at_the_run_files(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = supply.write_deck("supply", tmp_path, "/run/header.spice", "/run/cells.spice").read_text()
    assert ".include /run/header.spice" in deck
    assert ".include /run/cells.spice" in deck
    assert ".include /kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in deck
    assert 'sim_args=["./gloss_cal.vvp"]' in deck
    assert (tmp_path / "gloss_cal.vvp").resolve() == supply.COSIM_IMAGE
    assert "$ROOT" not in deck and "$PDK_ROOT" not in deck
    assert ".subckt gloss_top " in deck and ".subckt gloss_bench_env " in deck


# controller cell netlist

KIT = """.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB
+ VPB VPWR Q
.ends
"""


def small_netlist(**nand):
    connections = {"A": [2], "B": ["1"], "Y": [5]} | nand
    return {"modules": {"top": {
        "ports": {"clk": {"direction": "input", "bits": [2]}, "rst_n": {"direction": "input", "bits": [3]},
                  "q": {"direction": "output", "bits": [4, 6]}},
        "cells": {"b_flop": {"type": "sky130_fd_sc_hd__dfrtp_1",
                             "connections": {"CLK": [2], "D": [5], "RESET_B": [3], "Q": [4]}},
                  "a_gate": {"type": "sky130_fd_sc_hd__nand2_1", "connections": connections}},
    }}}


def test_cells_get_kit_pin_order_and_supplies():
    kit_ports = cell_netlist.read_subckt_ports(KIT.splitlines())
    assert kit_ports["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]
    text = cell_netlist.to_spice(small_netlist(), "top", kit_ports)
    assert text.splitlines() == [
        ".subckt top dvdd vss clk rst_n q0 q1",
        "x0 clk dvdd vss vss dvdd dvdd n5 sky130_fd_sc_hd__nand2_1",
        "x1 clk n5 rst_n vss vss dvdd dvdd q0 sky130_fd_sc_hd__dfrtp_1",
        ".ends top",
    ]


@pytest.mark.parametrize("nand, message", [
    ({"B": []}, "pin B"),
    ({"C": [7]}, "no pins C"),
    ({"B": ["x"]}, "undefined bit"),
])
def test_bad_cell_connections_fail(nand, message):
    kit_ports = cell_netlist.read_subckt_ports(KIT.splitlines())
    with pytest.raises(cell_netlist.NetlistError, match=message):
        cell_netlist.to_spice(small_netlist(**nand), "top", kit_ports)


def test_cell_missing_from_the_kit_fails():
    kit_ports = cell_netlist.read_subckt_ports(KIT.splitlines()[:3])
    with pytest.raises(cell_netlist.NetlistError, match="does not hold"):
        cell_netlist.to_spice(small_netlist(), "top", kit_ports)

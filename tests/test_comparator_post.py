import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import comparator_post as post  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "comparator_run.log")
SUPPLY = 1.62
LOW_OUTPUT = 3e-7


def bisection(trip, swapped=False, low=-16e-3, high=16e-3, steps=11):
    """Trials as the deck makes them around a comparator that trips at inp - inn = trip."""
    def output(differential):
        return SUPPLY if (differential > trip) != swapped else LOW_OUTPUT

    trials = [[low, output(low), SUPPLY], [high, output(high), SUPPLY]]
    for _ in range(steps):
        middle = (low + high) / 2
        trials.append([middle, output(middle), SUPPLY])
        if middle > trip:
            high = middle
        else:
            low = middle
    return trials


def log_lines(straight, swapped, decisions=((-1e-3, 5e-9, 16e-9), (1e-3, 5e-9, 17e-9)),
              lowpass=((10.5e-9, 280.5e-9),)):
    lines = ["Doing analysis at TEMP = -20.000000 and TNOM = 27.000000", "No. of Data Rows : 742"]
    for state, trip in ((0, straight), (1, swapped)):
        for differential, output, supply in bisection(trip, swapped=bool(state)):
            lines.append(f"trial {state} {differential:.9g} {output:.6g} {supply}")
    for overdrive, edge, regenerated in decisions:
        lines.append(f"strobe_edge         =  {edge:e}")
        lines.append(f"decision {overdrive:g} {edge:.6e} {regenerated:.6e}")
    for start, crossing in lowpass:
        lines.append(f"lowpass_crossing    =  {crossing:e}")
        lines.append(f"lowpass {start:g} {crossing:.6e}")
    return lines


# offset

@pytest.mark.parametrize("trip", [0.8123e-3, -1.9e-3, 4.2e-3, 0.0])
@pytest.mark.parametrize("swapped", [False, True])
def test_offset_found_within_resolution(trip, swapped):
    assert post.offset(bisection(trip, swapped), swapped) == pytest.approx(trip, abs=8e-6)


def test_offset_sign_follows_inp_minus_inn():
    assert post.offset(bisection(1.5e-3)) > 1.4e-3
    assert post.offset(bisection(-1.5e-3)) < -1.4e-3
    assert post.offset(bisection(1.5e-3, True), True) > 1.4e-3
    assert post.offset(bisection(-1.5e-3, True), True) < -1.4e-3


def test_offset_independent_of_trial_order():
    trials = bisection(2.3e-3)
    assert post.offset(list(reversed(trials))) == post.offset(trials)


def test_swapped_trials_read_as_straight_fail():
    with pytest.raises(post.TrialError):
        post.offset(bisection(0.5e-3, swapped=True))
    with pytest.raises(post.TrialError):
        post.offset(bisection(0.5e-3), swapped=True)


def test_output_between_rails_fails():
    trials = bisection(0.5e-3)
    trials[4][1] = 0.5 * SUPPLY
    with pytest.raises(post.TrialError):
        post.offset(trials)


def test_trip_outside_the_range_fails():
    with pytest.raises(post.TrialError):
        post.offset(bisection(20e-3))


def test_search_too_short_fails():
    with pytest.raises(post.TrialError):
        post.offset(bisection(0.5e-3, steps=5))


def test_zero_supply_fails():
    trials = bisection(0.5e-3)
    trials[0][2] = 0.0
    with pytest.raises(post.TrialError):
        post.offset(trials)


def test_no_trials_fail():
    with pytest.raises(post.TrialError):
        post.offset([])


# figures of a whole log

def test_residual_is_the_mean_of_the_two_trips():
    results = post.figures(log_lines(1.2e-3, -0.8e-3))
    assert results["offset_mv"] == pytest.approx(1.2, abs=0.01)
    assert results["offset_swapped_mv"] == pytest.approx(-0.8, abs=0.01)
    assert results["swap_residual_mv"] == pytest.approx(0.2, abs=0.01)
    results = post.figures(log_lines(-0.8e-3, 1.2e-3))
    assert results["offset_mv"] == pytest.approx(-0.8, abs=0.01)
    assert results["swap_residual_mv"] == pytest.approx(0.2, abs=0.01)


def test_units_of_the_figures():
    results = post.figures(log_lines(1.2e-3, -1.2e-3))
    assert results["swap_residual_mv"] == pytest.approx(0.0, abs=0.01)
    assert results["decision_ns"] == pytest.approx(12.0)
    assert results["lowpass_tau_ns"] == pytest.approx(270.0)


def test_log_without_swapped_search_fails():
    lines = [line for line in log_lines(1e-3, -1e-3) if not line.startswith("trial 1")]
    with pytest.raises(post.TrialError):
        post.figures(lines)


# decision time

def test_decision_time_picks_the_longer_in_both_orders():
    slow, fast = [-1e-3, 5e-9, 29e-9], [1e-3, 5e-9, 17e-9]
    assert post.decision_time([slow, fast]) == pytest.approx(24e-9)
    assert post.decision_time([fast, slow]) == pytest.approx(24e-9)
    assert post.decision_time([[-1e-3, 5e-9, 17e-9], [1e-3, 5e-9, 29e-9]]) == pytest.approx(24e-9)


def test_decision_on_one_side_only_fails():
    with pytest.raises(post.TrialError):
        post.decision_time([[1e-3, 5e-9, 17e-9], [2e-3, 5e-9, 16e-9]])
    with pytest.raises(post.TrialError):
        post.decision_time([])


def test_regeneration_before_strobe_fails():
    with pytest.raises(post.TrialError):
        post.decision_time([[-1e-3, 5e-9, 4e-9], [1e-3, 5e-9, 17e-9]])


# low-pass

def test_time_constant_known():
    assert post.time_constant([[10.5e-9, 310.5e-9]]) == pytest.approx(300e-9)


def test_time_constant_needs_exactly_one_step():
    with pytest.raises(post.TrialError):
        post.time_constant([])
    with pytest.raises(post.TrialError):
        post.time_constant([[10.5e-9, 310.5e-9], [10.5e-9, 320e-9]])


def test_crossing_before_step_fails():
    with pytest.raises(post.TrialError):
        post.time_constant([[10.5e-9, 5e-9]])


# log lines

def test_garbled_lines_fail():
    for line in ["trial 0 0.001 1.62", "trial 0 0.001 high 1.62", "trial 2 0.001 1.62 1.62",
                 "trial 0.5 0.001 1.62 1.62", "decision 1e-3 5e-9 nan", "decision 1e-3 5e-9 $&latch_regenerated",
                 "lowpass 10.5e-9"]:
        with pytest.raises(post.TrialError):
            post.read_log([line])


def test_other_lines_are_ignored():
    trials, decisions, lowpass = post.read_log(
        ["lowpass_crossing    =  2.78e-07", "", "trials done", "trial 1 0.001 1.62 1.62"])
    assert trials == {0: [], 1: [[0.001, 1.62, 1.62]]} and decisions == [] and lowpass == []


# the post as the bench runs it

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "comparator_post.py")],
                          env=environment, capture_output=True, text=True)


def test_case_log_gives_known_figures(tmp_path):
    shutil.copy(CASE, tmp_path / "run.log")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["offset_mv"] == pytest.approx(-0.8828, abs=1e-4)
    assert figures["offset_swapped_mv"] == pytest.approx(0.5078, abs=1e-4)
    assert figures["swap_residual_mv"] == pytest.approx(-0.1875, abs=1e-4)
    assert figures["decision_ns"] == pytest.approx(10.9916, abs=1e-3)
    assert figures["lowpass_tau_ns"] == pytest.approx(267.518, abs=0.01)


def test_missing_log_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


@pytest.mark.parametrize("dropped", ["lowpass", "decision", "trial 1", "trial 0"])
def test_log_without_a_part_fails(tmp_path, dropped):
    with open(CASE) as case:
        lines = [line for line in case if not line.startswith(dropped)]
    (tmp_path / "run.log").write_text("".join(lines))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout


def test_log_cut_short_fails(tmp_path):
    with open(CASE) as case:
        lines = case.readlines()
    (tmp_path / "run.log").write_text("".join(lines[: len(lines) // 2]))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout

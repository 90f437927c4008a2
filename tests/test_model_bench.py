import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

VOV, GAIN, K, F_BIAS = 0.20, 17.0, 0.90, 8.0e6


def law_logs(vov=VOV, gain=GAIN, offset=1e-3):
    k_law = model.coupling(model.LAW_FREQUENCY, K, F_BIAS)
    return {
        "start_000": offset,
        "lvl_000": offset,
        "lvl_070": offset + gain * model.rise(k_law * 0.070, vov),
        "lvl_150": offset + gain * model.rise(k_law * 0.150, vov),
        "step_start": 1.5e-6,
        "step_crossing": 1.6e-6,
    }


def tap_logs():
    return {"k_2": model.coupling(2e9, K, F_BIAS), "f_bias_hz": F_BIAS}


def trim_logs(step=0.2e-3, gain=GAIN, offset=1e-3):
    return {
        "out_64": offset,
        "rep_64": 0.33,
        "out_33": offset + gain * step * (33 - 64),
        "out_94": offset + gain * step * (94 - 64),
    }


COMPARATOR = {"step_start": 10.5e-9, "lowpass_crossing": 230.5e-9}


def test_reads_figures_and_refuses_missing_or_garbled():
    lines = ["noise line", "k_2 = 0.9", "lvl_100 = 9.5E-02", "out_64 = -1.25e-3"]
    assert model.read_figures(lines, ("k_2", "lvl_100", "out_64")) == {
        "k_2": 0.9, "lvl_100": 0.095, "out_64": -0.00125}
    with pytest.raises(model.ModelError, match="missing"):
        model.read_figures(lines, ("k_2", "k_3"))
    with pytest.raises(model.ModelError, match="unreadable"):
        model.read_figures(["k_2 = $&k_2"], ("k_2",))
    with pytest.raises(model.ModelError, match="finite"):
        model.read_figures(["k_2 = nan"], ("k_2",))


def test_law_matches_its_series():
    # A^2 / (4 (M + 1) Vov) for a small gate amplitude
    assert model.rise(0.01, 0.2) == pytest.approx(0.01 ** 2 / (8 * 0.2), rel=1e-3)
    with pytest.raises(model.ModelError, match="cutoff"):
        model.rise(0.6, 0.2)


def test_fit_recovers_known_law():
    parameters = model.fit(tap_logs(), trim_logs(), COMPARATOR, law_logs())
    assert parameters["K"] == pytest.approx(K, rel=1e-9)
    assert parameters["VOV"] == pytest.approx(VOV, rel=1e-6)
    assert parameters["GAIN"] == pytest.approx(GAIN, rel=1e-6)
    assert parameters["TRIM_STEP"] == pytest.approx(0.2e-3, rel=1e-6)
    assert parameters["OFFSET"] == pytest.approx(1e-3 / GAIN, rel=1e-6)
    assert parameters["TAU_OUT_NS"] == pytest.approx(100.0)
    assert parameters["TAU_CMP_NS"] == pytest.approx(220.0)


def test_fit_follows_a_doubled_gain_and_a_lower_overdrive():
    doubled = model.fit(tap_logs(), trim_logs(gain=2 * GAIN), COMPARATOR, law_logs(gain=2 * GAIN))
    assert doubled["GAIN"] == pytest.approx(2 * GAIN, rel=1e-6)
    assert doubled["TRIM_STEP"] == pytest.approx(0.2e-3, rel=1e-6)
    lower = model.fit(tap_logs(), trim_logs(), COMPARATOR, law_logs(vov=0.12))
    assert lower["VOV"] == pytest.approx(0.12, rel=1e-6)


def test_fit_refuses_swapped_or_impossible_inputs():
    swapped = law_logs()
    swapped["lvl_070"], swapped["lvl_150"] = swapped["lvl_150"], swapped["lvl_070"]
    with pytest.raises(model.ModelError, match="grow"):
        model.fit(tap_logs(), trim_logs(), COMPARATOR, swapped)

    # a rise ratio below the square law has no overdrive
    flat = law_logs()
    flat["lvl_150"] = flat["lvl_000"] + 4.0 * (flat["lvl_070"] - flat["lvl_000"])
    with pytest.raises(model.ModelError, match="range"):
        model.fit(tap_logs(), trim_logs(), COMPARATOR, flat)

    with pytest.raises(model.ModelError, match="trim step"):
        model.fit(tap_logs(), trim_logs(step=-0.2e-3), COMPARATOR, law_logs())

    early = dict(COMPARATOR, lowpass_crossing=5e-9)
    with pytest.raises(model.ModelError, match="time constants"):
        model.fit(tap_logs(), trim_logs(), early, law_logs())


def test_error_in_both_orders():
    assert model.error_db(0.2, 0.1) == pytest.approx(10 * math.log10(2))
    assert model.error_db(0.1, 0.2) == pytest.approx(-10 * math.log10(2))
    with pytest.raises(model.ModelError):
        model.error_db(0.1, -0.1)


def test_settling_guard():
    model.settled(1e-3, 1e-3, 0.0950, 0.0951)
    with pytest.raises(model.ModelError, match="no-rf"):
        model.settled(1.0e-3, 1.2e-3, 0.0950, 0.0951)
    with pytest.raises(model.ModelError, match="not settled"):
        model.settled(1e-3, 1e-3, 0.0900, 0.0951)


def model_parameters():
    return {"K": K, "F_BIAS_HZ": F_BIAS, "VOV": VOV, "GAIN": GAIN, "TRIM_STEP": 0.2e-3,
            "OFFSET": 0.5e-3, "VREP": 0.33, "TAU_OUT_NS": 50.0, "TAU_CMP_NS": 220.0}


def expected_out(parameters):
    gate = model.coupling(model.JUDGED_FREQUENCY, K, F_BIAS) * model.JUDGED_AMPLITUDE
    return parameters["GAIN"] * (model.rise(gate, VOV) + parameters["OFFSET"])


def test_model_in_icarus_gives_its_equation(tmp_path):
    parameters = model_parameters()
    result = model.run_model(parameters, tmp_path)
    # after 19 output time constants the mean is the settled value
    assert result["model_out"] == pytest.approx(expected_out(parameters), rel=1e-6)
    assert result["model_rep"] == pytest.approx(0.33)
    doubled = model.run_model(dict(parameters, GAIN=2 * GAIN), tmp_path)
    assert doubled["model_out"] == pytest.approx(2 * result["model_out"], rel=1e-6)


def test_model_in_verilator_gives_its_equation(tmp_path):
    parameters = model_parameters()
    overrides = [f"-G{name}={value!r}" for name, value in parameters.items()]
    build = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "gloss_model_run",
                            "-Mdir", str(tmp_path / "obj"), *overrides, *map(str, model.MODEL_SOURCES)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run([str(tmp_path / "obj" / "Vgloss_model_run")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    figures = model.read_figures(run.stdout.splitlines(), ("model_out", "model_rep"))
    assert figures["model_out"] == pytest.approx(expected_out(parameters), rel=1e-6)

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import dac_post as post  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "dac_run.log")
LSB = 40e-9


def lines(currents):
    return [f"code {code} {current:.6E}" for code, current in currents.items()]


def ideal(lsb=LSB, offset=-5e-12):
    return {code: offset + code * lsb for code in post.CODES}


def run(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "dac_post.py")],
                          capture_output=True, text=True, env=env)


# known answers

def test_ideal_dac_has_no_step_error():
    lsb, errors = post.step_errors(post.read_currents(lines(ideal())))
    assert lsb == pytest.approx(LSB, rel=1e-6)
    assert all(abs(error) < 1e-5 for error in errors.values())


def test_lsb_group_low_by_a_tenth():
    # bits 0 to 2 at 0.9 of their weight: every major carry steps by 1 + 0.7 LSB
    currents = {code: LSB * ((code & 7) * 0.9 + (code & ~7)) for code in post.CODES}
    lsb, errors = post.step_errors(post.read_currents(lines(currents)))
    expected_lsb = LSB * (7 * 0.9 + 120) / 127
    assert lsb == pytest.approx(expected_lsb, rel=1e-6)
    for code, error in errors.items():
        assert error == pytest.approx((LSB * (8 - 7 * 0.9) - expected_lsb) / expected_lsb, rel=1e-4), code


def test_step_of_two_lsb_reads_one():
    currents = ideal()
    for code in (64, 127):
        currents[code] += LSB
    _, errors = post.step_errors(post.read_currents(lines(currents)))
    lsb = 128 * LSB / 127
    assert errors[64] == pytest.approx((2 * LSB - lsb) / lsb, rel=1e-4)
    assert errors[64] == pytest.approx(1.0, abs=0.03)


def test_sign_follows_the_step():
    small, large = ideal(), ideal()
    small[32] -= 0.3 * LSB
    large[32] += 0.3 * LSB
    _, low = post.step_errors(post.read_currents(lines(small)))
    _, high = post.step_errors(post.read_currents(lines(large)))
    assert low[32] == pytest.approx(-0.3, abs=1e-3)
    assert high[32] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("first, second", [(8, 64), (64, 8)])
def test_worst_carry_picked_in_both_orders(tmp_path, first, second):
    currents = ideal()
    currents[first] += 0.1 * LSB
    currents[second] -= 0.25 * LSB
    result = run(tmp_path, "\n".join(lines(currents)) + "\n")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["carry_error_lsb"]) == pytest.approx(0.25, abs=2e-3)
    assert float(figures[f"dnl_{first}_lsb"]) == pytest.approx(0.1, abs=2e-3)
    assert float(figures[f"dnl_{second}_lsb"]) == pytest.approx(-0.25, abs=2e-3)


def test_recorded_run(tmp_path):
    result = run(tmp_path, open(CASE).read())
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["lsb_na"]) == pytest.approx(39.992, abs=0.01)
    assert float(figures["carry_error_lsb"]) == pytest.approx(0.0032, abs=1e-4)


# inputs that must fail

def test_missing_code_fails(tmp_path):
    text = "\n".join(line for line in lines(ideal()) if not line.startswith("code 63 "))
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert "carry_error_lsb" not in result.stdout


@pytest.mark.parametrize("bad", ["code 63 nan", "code 63 2.5e-6 extra", "code 63 2.5e-6x", "code six 1e-6"])
def test_garbled_line_fails(tmp_path, bad):
    text = "\n".join(lines(ideal())) + "\n" + bad + "\n"
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert "carry_error_lsb" not in result.stdout


def test_repeated_code_fails():
    with pytest.raises(post.StepError):
        post.read_currents(lines(ideal()) + ["code 8 3.2e-07"])


def test_falling_range_fails():
    with pytest.raises(post.StepError):
        post.step_errors(post.read_currents(lines(ideal(lsb=-LSB))))


def test_empty_and_absent_logs_fail(tmp_path):
    assert run(tmp_path, "").returncode != 0
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "absent"))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "dac_post.py")],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert result.stdout == ""

"""Step errors of the dac at its major carries, from the currents that dac.sp printed."""

import math
import os
import sys

CARRIES = (7, 15, 31, 63)
FULL_SCALE = 127
CODES = sorted({0, FULL_SCALE} | set(CARRIES) | {code + 1 for code in CARRIES})


class StepError(ValueError):
    pass


def read_currents(lines):
    """Current sunk from the replica gate at each code, from the deck's 'code C I' lines."""
    currents = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != "code":
            continue
        if len(fields) != 3:
            raise StepError(f"expected a code and a current: {line!r}")
        try:
            code, current = int(fields[1]), float(fields[2])
        except ValueError as error:
            raise StepError(f"not a number in {line!r}") from error
        if not math.isfinite(current):
            raise StepError(f"not finite: {line!r}")
        if code in currents:
            raise StepError(f"code {code} printed twice")
        currents[code] = current
    missing = [code for code in CODES if code not in currents]
    if missing:
        raise StepError(f"no current for codes {missing}")
    return currents


def step_errors(currents):
    """Error of each carry step in LSB, the LSB taken from the same run's full range."""
    lsb = (currents[FULL_SCALE] - currents[0]) / FULL_SCALE
    if not lsb > 0:
        raise StepError(f"full range of {lsb * FULL_SCALE} A does not rise with the code")
    errors = {code + 1: (currents[code + 1] - currents[code] - lsb) / lsb for code in CARRIES}
    return lsb, errors


def main():
    log = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    with open(log, encoding="utf-8", errors="replace") as text:
        lsb, errors = step_errors(read_currents(text))
    print(f"lsb_na = {1e9 * lsb:.4f}")
    for code, error in errors.items():
        print(f"dnl_{code}_lsb = {error:.4f}")
    print(f"carry_error_lsb = {max(abs(error) for error in errors.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, StepError) as error:
        sys.exit(f"dac_post: {error}")

"""Controller benches in Icarus (logic, reset), compiled into $SIGNOFF_DIR, figures checked against their case lines."""

import os
import re
import subprocess
import sys

BENCHES = {
    "logic": {
        "sources": ["rtl/gloss_cal.sv", "model/gloss_afe_model.sv", "tests/controller/gloss_cal_tb.sv"],
        "plusargs": ["+cases=tests/cases/logic_nulls.txt"],
        "figures": ["cases", "calibration_cycles", "failures"],
    },
    "reset": {
        "sources": ["rtl/gloss_cal.sv", "tests/controller/gloss_cal_reset_tb.sv"],
        "plusargs": [],
        "figures": ["checked_bits", "unknown_outputs"],
    },
}

FIGURE = re.compile(r"^(\w+) = (.*)$")
TROUBLE = re.compile(r"error|fatal|warning|assert|segmentation|timeout|sorry", re.IGNORECASE)


class BenchError(ValueError):
    pass


def read_output(bench, text):
    """Case lines and figures from the simulator's output, checked against each other."""
    names = BENCHES[bench]["figures"]
    figures = {}
    verdicts = []
    unknown = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if TROUBLE.search(line):
            raise BenchError(f"simulator reported: {line!r}")
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            if name not in names:
                raise BenchError(f"unexpected figure: {line!r}")
            if name in figures:
                raise BenchError(f"figure {name} printed twice")
            if not re.fullmatch(r"\d+", value):
                raise BenchError(f"figure {name} is not a count: {line!r}")
            figures[name] = int(value)
            continue
        fields = line.split()
        if fields[0] not in ("pass", "FAIL") or len(fields) < 2:
            raise BenchError(f"unparsed line: {line!r}")
        if figures:
            raise BenchError(f"case line after the figures: {line!r}")
        verdicts.append(fields[0])
        if bench == "reset":
            if len(fields) != 8 or fields[4] != "checked" or fields[6] != "unknown":
                raise BenchError(f"unparsed line: {line!r}")
            if not (fields[5].isdigit() and fields[7].isdigit()):
                raise BenchError(f"unparsed counts: {line!r}")
            if (fields[0] == "pass") != (fields[7] == "0"):
                raise BenchError(f"verdict disagrees with its count: {line!r}")
            unknown += int(fields[7])

    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"missing figure {', '.join(missing)}")
    if not verdicts:
        raise BenchError("no case lines")
    if bench == "logic":
        if figures["cases"] != len(verdicts):
            raise BenchError(f"cases = {figures['cases']} but {len(verdicts)} case lines")
        if figures["failures"] != verdicts.count("FAIL"):
            raise BenchError(f"failures = {figures['failures']} but {verdicts.count('FAIL')} FAIL lines")
    else:
        if figures["checked_bits"] == 0:
            raise BenchError("no output bit was checked")
        if figures["unknown_outputs"] != unknown:
            raise BenchError(f"unknown_outputs = {figures['unknown_outputs']} but the lines add up to {unknown}")
    return figures


def run(command, log):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(log, "w", encoding="utf-8") as text:
        text.write(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        raise BenchError(f"usage: {argv[0]} {'|'.join(BENCHES)}")
    bench = argv[1]
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, f"{bench}.vvp")

    run(["iverilog", "-g2012", "-o", image] + BENCHES[bench]["sources"],
        os.path.join(folder, f"{bench}_compile.log"))
    output = run(["vvp", "-n", image] + BENCHES[bench]["plusargs"], os.path.join(folder, f"{bench}.log"))

    read_output(bench, output)
    sys.stdout.write(output)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, BenchError) as error:
        sys.exit(f"logic: {error}")

#!/usr/bin/env python3
"""Supply bench: the analog top with the controller in d_cosim, plus the controller's cell netlist alone."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COSIM_IMAGE = ROOT / "build" / "rtl" / "gloss_cal.vvp"
CELL_NETLIST = ROOT / "build" / "logic" / "gloss_cal_cells.spice"
MEASURE = re.compile(r"^measure\s+(\w+)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
SIM_ARGS = re.compile(r'(sim_args\s*=\s*\[\s*")\$ROOT/([^"]+)(")')
LOG_ERROR = re.compile(r"^\s*error\b|failed!|timestep too small|no such vector", re.IGNORECASE)

ANALOG = ("run_end", "half_dvdd", "search_start", "search_end", "detect_end", "cal_vdd", "cal_dvdd",
          "detect_vdd", "detect_dvdd", "detect_done_min", "detect_rf_pp")
LOGIC = ("run_end", "half_dvdd", "window_end", "idle_dvdd", "search_dvdd", "idle_half_max", "search_half_min",
         "search_strobe_max", "cal_done_max")
RF_PEAK = 0.100
RF_TOLERANCE = 0.15


class SupplyError(Exception):
    pass


def read_measures(lines, names):
    found = {}
    for line in lines:
        match = MEASURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise SupplyError(f"{name} printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise SupplyError(f"unreadable value in: {line.strip()}") from None
        if not math.isfinite(value):
            raise SupplyError(f"value is not finite in: {line.strip()}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SupplyError(f"missing measures: {', '.join(missing)}")
    return found


def check_log(lines):
    errors = [line.strip() for line in lines if LOG_ERROR.search(line)]
    if errors:
        raise SupplyError(errors[0])


def delivered_ua(branch, name):
    """Current that a supply delivers, from its source's branch current, negative when delivering."""
    current = -1e6 * branch
    if current < 0.0:
        raise SupplyError(f"{name} takes in {-current:.4g} uA instead of delivering it")
    return current


def analog_currents(measures):
    high = measures["half_dvdd"]
    if measures["search_end"] <= measures["search_start"]:
        raise SupplyError("the calibration did not finish after its search began")
    if measures["detect_end"] > measures["run_end"]:
        raise SupplyError(f"the run ended at {measures['run_end']:.4g} s, before the detecting window closed")
    if measures["detect_done_min"] < high:
        raise SupplyError("cal_done fell during the detecting window")
    peak = 0.5 * measures["detect_rf_pp"]
    if abs(peak - RF_PEAK) > RF_TOLERANCE * RF_PEAK:
        raise SupplyError(f"rf at the tap is {1e3 * peak:.1f} mV peak, not {1e3 * RF_PEAK:.0f} mV")
    return {
        "calibrating": delivered_ua(measures["cal_vdd"], "vdd") + delivered_ua(measures["cal_dvdd"], "dvdd"),
        "detecting": delivered_ua(measures["detect_vdd"], "vdd") + delivered_ua(measures["detect_dvdd"], "dvdd"),
    }


def logic_currents(measures):
    high = measures["half_dvdd"]
    if measures["window_end"] > measures["run_end"]:
        raise SupplyError(f"the run ended at {measures['run_end']:.4g} s, before the search window closed")
    if measures["idle_half_max"] > high:
        raise SupplyError("the controller left idle before cal rose")
    if measures["search_half_min"] < high:
        raise SupplyError("the controller's search did not hold through its window")
    if measures["search_strobe_max"] < high:
        raise SupplyError("the controller made no decision in its search window")
    if measures["cal_done_max"] > high:
        raise SupplyError("cal_done rose in the cell netlist's run")
    return {
        "detecting": delivered_ua(measures["idle_dvdd"], "dvdd"),
        "calibrating": delivered_ua(measures["search_dvdd"], "dvdd"),
    }


def state_totals(analog, logic):
    if set(analog) != set(logic):
        raise SupplyError(f"states differ: {sorted(analog)} and {sorted(logic)}")
    return {state: analog[state] + logic[state] for state in analog}


def worst_state(totals):
    if not totals:
        raise SupplyError("no state to judge")
    return max(totals.items(), key=lambda item: item[1])


# decks

def write_deck(name, folder, header, netlist):
    lines = []
    for line in (ROOT / "benches" / f"{name}.sp").read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        path = match.group(1)
        if path == "header.spice":
            lines.append(f".include {header}")
        elif path == "cells.spice":
            lines.append(f".include {netlist}")
        elif path.startswith("$ROOT/"):
            lines += (ROOT / path[len("$ROOT/"):]).read_text().splitlines()
        else:
            lines.append(f".include {path.replace('$PDK_ROOT', os.environ['PDK_ROOT'])}")
    text = "\n".join(lines) + "\n"

    # ngspice lowers the case of a sim_args path, so the image is linked beside the deck
    def link(match):
        image = folder / Path(match.group(2)).name
        image.unlink(missing_ok=True)
        image.symlink_to(ROOT / match.group(2))
        return f"{match.group(1)}./{image.name}{match.group(3)}"

    text = SIM_ARGS.sub(link, text).replace("$ROOT", str(ROOT))
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def simulate(name, folder, header, netlist, names):
    deck = write_deck(name, folder, header, netlist)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SupplyError(f"ngspice exited {result.returncode} on {name} (log in {log})")
    lines = log.read_text().splitlines()
    try:
        check_log(lines)
        return read_measures(lines, names)
    except SupplyError as error:
        raise SupplyError(f"{name}: {error} (log in {log})") from None


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        print(f"supply: {missing} is not set; the bench runs under signoff", file=sys.stderr)
        return 2
    for built in (COSIM_IMAGE, CELL_NETLIST):
        if not built.is_file():
            print(f"supply: {built.relative_to(ROOT)} is missing; run make all", file=sys.stderr)
            return 2

    try:
        analog_measures = simulate("supply", folder, header, netlist, ANALOG)
        analog = analog_currents(analog_measures)
        logic = logic_currents(simulate("supply_logic", folder, header, netlist, LOGIC))
        totals = state_totals(analog, logic)
        _, worst = worst_state(totals)
    except (SupplyError, OSError) as error:
        print(f"supply at {corner}: {error}", file=sys.stderr)
        return 1

    for state in ("detecting", "calibrating"):
        print(f"analog_{state}_ua = {analog[state]:.2f}")
        print(f"logic_{state}_ua = {logic[state]:.3f}")
        print(f"{state}_ua = {totals[state]:.2f}")
    print(f"calibration_us = {1e6 * (analog_measures['search_end'] - analog_measures['search_start']):.2f}")
    print(f"idd_ua = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

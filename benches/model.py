#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model's fit, and the model against the transistors."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("model_tap", "model_trim", "model_cmp", "model_law", "model_compare")
MODEL_SOURCES = (ROOT / "model" / "gloss_afe_model.sv", ROOT / "benches" / "model_run.sv")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

M = 1
LAW_LOW, LAW_HIGH, LAW_FREQUENCY = 0.070, 0.150, 0.5e9
TRIM_LOW, TRIM_HIGH = 33, 94
JUDGED_AMPLITUDE, JUDGED_FREQUENCY, JUDGED_CODE = 0.100, 2.0e9, 64
SETTLED_MV = 0.05
SETTLED_DB = 0.02


class ModelError(Exception):
    pass


def read_figures(lines, names):
    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"unreadable value in: {line.strip()}") from None
            if not math.isfinite(value):
                raise ModelError(f"value is not finite in: {line.strip()}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"missing figures: {', '.join(missing)}")
    return found


# type III law and the coupling, as the model writes them

def coupling(frequency, k, f_bias):
    x = frequency / f_bias
    return k * x / math.sqrt(1.0 + x * x)


def rise(gate, vov, m=M):
    root = vov * vov - gate * gate / (2.0 * (m + 1))
    if root <= 0.0:
        raise ModelError(f"{1e3 * gate:.1f} mV at the gate is past cutoff for Vov {1e3 * vov:.1f} mV")
    return vov - math.sqrt(root)


def fit_coupling(k_judged, f_bias, frequency=JUDGED_FREQUENCY):
    if not 0.0 < k_judged < 1.0:
        raise ModelError(f"coupling ratio {k_judged} outside 0 to 1")
    if not 0.0 < f_bias < frequency:
        raise ModelError(f"gate-bias corner {f_bias} Hz not below {frequency} Hz")
    x = frequency / f_bias
    return k_judged * math.sqrt(1.0 + x * x) / x


def fit_law(rise_low, rise_high, gate_low, gate_high):
    """Vov and gain that put the law through both rises."""
    if rise_low <= 0.0 or rise_high <= rise_low:
        raise ModelError(f"rises {rise_low} and {rise_high} V do not grow with amplitude")
    measured = rise_high / rise_low
    square = (gate_high / gate_low) ** 2

    # the ratio falls toward the square law as Vov grows
    def ratio(vov):
        return rise(gate_high, vov) / rise(gate_low, vov)

    low = gate_high / math.sqrt(2.0 * (M + 1)) * (1.0 + 1e-9)
    high = 100.0
    if not square < measured < ratio(low):
        raise ModelError(f"rise ratio {measured:.4f} outside the law's range {square:.4f} to {ratio(low):.4f}")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if ratio(middle) > measured:
            low = middle
        else:
            high = middle
    vov = math.sqrt(low * high)
    return vov, rise_low / rise(gate_low, vov)


def fit(tap, trim, comparator, law):
    k = fit_coupling(tap["k_2"], tap["f_bias_hz"])
    k_law = coupling(LAW_FREQUENCY, k, tap["f_bias_hz"])
    vov, gain = fit_law(law["lvl_070"] - law["lvl_000"], law["lvl_150"] - law["lvl_000"],
                        k_law * LAW_LOW, k_law * LAW_HIGH)
    tau_out = law["step_crossing"] - law["step_start"]
    tau_cmp = comparator["lowpass_crossing"] - comparator["step_start"]
    if tau_out <= 0.0 or tau_cmp <= 0.0:
        raise ModelError(f"time constants {tau_out} and {tau_cmp} s are not positive")
    step = (trim[f"out_{TRIM_HIGH}"] - trim[f"out_{TRIM_LOW}"]) / ((TRIM_HIGH - TRIM_LOW) * gain)
    if step <= 0.0:
        raise ModelError(f"trim step {step} V does not rise with the code")
    return {
        "K": k,
        "F_BIAS_HZ": tap["f_bias_hz"],
        "VOV": vov,
        "GAIN": gain,
        "TRIM_STEP": step,
        "OFFSET": trim["out_64"] / gain,
        "VREP": trim["rep_64"],
        "TAU_OUT_NS": 1e9 * tau_out,
        "TAU_CMP_NS": 1e9 * tau_cmp,
    }


def error_db(model_out, transistor_out):
    if model_out <= 0.0 or transistor_out <= 0.0:
        raise ModelError(f"outputs {model_out} and {transistor_out} V must both be positive")
    return 10.0 * math.log10(model_out / transistor_out)


def settled(start_zero, zero, early, late):
    """The no-rf level must hold still, and the judged level move by under SETTLED_DB between windows."""
    if abs(zero - start_zero) > 1e-3 * SETTLED_MV:
        raise ModelError(f"no-rf level moved from {1e3 * start_zero:.4f} to {1e3 * zero:.4f} mV")
    if early <= 0.0 or late <= 0.0 or abs(10.0 * math.log10(late / early)) > SETTLED_DB:
        raise ModelError(f"judged level not settled: {1e3 * early:.4f} then {1e3 * late:.4f} mV")


# runs

def write_deck(name, folder, header, netlist):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    text = text.replace(".include header.spice", f".include {header}")
    text = text.replace(".include cells.spice", f".include {netlist}")
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return deck


def simulate(name, folder, header, netlist):
    deck = write_deck(name, folder, header, netlist)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited {result.returncode} on {name} (log in {log})")
    return log.read_text().splitlines()


def run_model(parameters, folder):
    binary = folder / "model_run.vvp"
    overrides = [f"-Pgloss_model_run.{name}={value!r}" for name, value in parameters.items()]
    overrides += [f"-Pgloss_model_run.AMPLITUDE={JUDGED_AMPLITUDE!r}",
                  f"-Pgloss_model_run.FREQUENCY={JUDGED_FREQUENCY!r}",
                  f"-Pgloss_model_run.CODE={JUDGED_CODE}"]
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *overrides,
                                  *map(str, MODEL_SOURCES)], capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise ModelError(f"iverilog failed: {compile_run.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / "model_run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"vvp exited {result.returncode}")
    return read_figures(result.stdout.splitlines(), ("model_out", "model_rep"))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing} is not set; the bench runs under signoff", file=sys.stderr)
        return 2

    try:
        tap = read_figures(simulate("model_tap", folder, header, netlist), ("k_0p5", "k_2", "k_3", "f_bias_hz"))
        trim = read_figures(simulate("model_trim", folder, header, netlist),
                            ("out_64", "rep_64", f"out_{TRIM_LOW}", f"out_{TRIM_HIGH}"))
        comparator = read_figures(simulate("model_cmp", folder, header, netlist),
                                  ("step_start", "lowpass_crossing"))
        law = read_figures(simulate("model_law", folder, header, netlist),
                           ("start_000", "lvl_000", "lvl_070", "lvl_150", "step_start", "step_crossing"))
        judged = read_figures(simulate("model_compare", folder, header, netlist), ("early_100", "lvl_100"))
        settled(law["start_000"], law["lvl_000"], judged["early_100"], judged["lvl_100"])

        parameters = fit(tap, trim, comparator, law)
        model = run_model(parameters, folder)
        error = error_db(model["model_out"], judged["lvl_100"])
    except ModelError as error_text:
        print(f"model: {error_text}", file=sys.stderr)
        return 1

    print(f"k = {parameters['K']:.5f}")
    print(f"k_0p5 = {tap['k_0p5']:.5f}")
    print(f"k_3 = {tap['k_3']:.5f}")
    print(f"f_bias_mhz = {1e-6 * parameters['F_BIAS_HZ']:.3f}")
    print(f"vov_mv = {1e3 * parameters['VOV']:.2f}")
    print(f"gain = {parameters['GAIN']:.3f}")
    print(f"trim_step_uv = {1e6 * parameters['TRIM_STEP']:.2f}")
    print(f"offset_mv = {1e3 * parameters['OFFSET']:.4f}")
    print(f"vrep_v = {parameters['VREP']:.4f}")
    print(f"tau_out_ns = {parameters['TAU_OUT_NS']:.1f}")
    print(f"tau_cmp_ns = {parameters['TAU_CMP_NS']:.1f}")
    print(f"transistor_mv = {1e3 * judged['lvl_100']:.4f}")
    print(f"model_mv = {1e3 * model['model_out']:.4f}")
    print(f"signed_error_db = {error:.4f}")
    print(f"error_db = {abs(error):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

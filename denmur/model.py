import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .decay import fit_decay
from .pacing import parse_offsets, phase_spread
from .waves import MeasurementError, figure, read_table

ROOT = Path(__file__).resolve().parents[1]
LEAVES = {"ota.spice", "bias.spice", "cmfb.spice", "saf.spice", "clkgen.spice"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
TONE_HZ = 32.0
# The kit models no mismatch of junction leakage: a 30-sample run of the leakage deck at
# ff_hot moved a gate node's current by 0.02 fA (sigma) of its 4 fA. The model allows
# the two sides 50% apart instead.
LEAK_MISMATCH = 0.5
HOT, COLD = 70, -20


# DECKS
def expand(path, seen=()):
    """A deck's lines with its includes written in place, less the leaf cells that signoff supplies."""
    path = Path(path).resolve()
    if path in seen:
        raise MeasurementError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (path.parent / words[1].strip("'\"")).resolve()
            if target.name in LEAVES:
                continue
            lines.extend(expand(target, seen + (path,)))
        else:
            lines.append(line)
    return lines


def compose(deck, header, netlist, temp=None):
    """A runnable deck: the title, signoff's header and cells, then the deck's own body."""
    lines = expand(deck)
    title, body = lines[0], lines[1:]
    header_lines = header.splitlines()
    if temp is not None:
        if not any(line.startswith(".temp") for line in header_lines):
            raise MeasurementError("the header sets no .temp to replace")
        header_lines = [f".temp {temp}" if line.startswith(".temp") else line for line in header_lines]
    text = "\n".join([title] + header_lines + netlist.splitlines() + body) + "\n"
    return text.replace("$ROOT", str(ROOT))


def run_deck(folder, text, timeout=900):
    """Run one deck in its own folder and return the figures it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=timeout)
    output = (folder / "run.log").read_text()
    if result.returncode != 0:
        raise MeasurementError(f"{folder.name}: ngspice exited with {result.returncode}")
    if re.search(r"^\s*Error", output, re.MULTILINE):
        raise MeasurementError(f"{folder.name}: ngspice reported an error (see {folder / 'run.log'})")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise MeasurementError(f"{source} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# BLOCK FIGURES
def khold():
    match = re.search(r"^\.param\s+khold\s*=\s*(\S+)", (ROOT / "bench/hold.inc").read_text(), re.MULTILINE)
    if not match:
        raise MeasurementError("bench/hold.inc sets no khold")
    return float(match.group(1))


def saf_figures(figures):
    """Cc_eff, k, the references and the leakage per gate node from the leakage deck."""
    names = ["cc_eff_n_ff", "cc_eff_p_ff", "q_mid_n_fc", "q_mid_p_fc", "vrefn_v", "vrefp_v", "vcm_v",
             "leak_an_mid_fa", "leak_ap_mid_fa", "leak_bn_mid_fa", "leak_bp_mid_fa"]
    (cc_n, cc_p, q_n, q_p, vrefn, vrefp, vcm, an, ap, bn, bp) = need(figures, names, "the leakage deck")
    # With vb at vcm and the gate held at vref + khold (vcm - vref), one injection brings
    # Cc_eff (k - khold)(vcm - vref).
    k_n = khold() + q_n / (cc_n * (vcm - vrefn))
    k_p = khold() + q_p / (cc_p * (vcm - vrefp))
    return {"cc_eff_n": cc_n * 1e-15, "cc_eff_p": cc_p * 1e-15, "k_n": k_n, "k_p": k_p,
            "vrefn": vrefn, "vrefp": vrefp, "vcm": vcm,
            "leak_an": an * 1e-15, "leak_ap": ap * 1e-15, "leak_bn": bn * 1e-15, "leak_bp": bp * 1e-15}


def model_parameters(saf, capacitors, ac):
    cf, cs, cavg = need(capacitors, ["unit_pf", "cs_ff", "cavg_ff"], "the capacitor deck")
    gain_db, window_mv = need(ac, ["gain_db", "swing_min_mv"], "the ac deck")
    parameters = dict(saf)
    parameters.update(cin=8 * cf * 1e-12, cf=cf * 1e-12, cs=cs * 1e-15, cavg=cavg * 1e-15,
                      gain=10 ** (gain_db / 20), window=window_mv * 1e-3, leak_mismatch=LEAK_MISMATCH)
    return parameters


# MODEL RUNS
def run_model(folder, parameters, settings, binary, timeout=600):
    folder.mkdir(parents=True, exist_ok=True)
    arguments = [str(binary)]
    arguments += [f"+{name}={value:.9g}" for name, value in parameters.items()]
    arguments += [f"+{name}={value}" for name, value in settings.items()]
    (folder / "command.txt").write_text(" ".join(arguments) + "\n")
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True, timeout=timeout)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "cycles " not in result.stdout:
        raise MeasurementError(f"model run {folder.name} failed (see {folder / 'model.log'})")
    return result.stdout


def read_trace(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: not a two-column trace")
    return data[:, 0], data[:, 1]


def settle_time(time, signal, start, level):
    """Time from start until |signal| stays under level to the end of the trace."""
    outside = np.nonzero(np.abs(signal) >= level)[0]
    if len(outside) and outside[-1] == len(signal) - 1:
        raise MeasurementError(f"the signal does not settle under {level:g} by the end of the trace")
    last = outside[-1] + 1 if len(outside) else 0
    return time[last] - start


def hp_corner(text, period_s):
    """High-pass corner of each start state from its +-offset pairs, over the first whole modulation period.

    The even tone phases start high and the odd ones low, so half their difference has no
    leakage offset in it. Returns the corner in hertz for each start state.
    """
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] == "hp":
            values[(int(words[1]), int(words[2]), int(words[3]))] = float(words[4])
    states = sorted({key[0] for key in values})
    if not states:
        raise MeasurementError("no hp lines")
    corners = {}
    for state in states:
        try:
            start = values[(state, 0, 0)] - values[(state, 1, 0)]
            end = values[(state, 0, 1)] - values[(state, 1, 1)]
        except KeyError:
            raise MeasurementError(f"start state {state} lacks a whole modulation period") from None
        if start <= 0 or end <= 0 or end >= start:
            raise MeasurementError(f"start state {state}: the offset does not decay ({start:g} V to {end:g} V)")
        corners[state] = math.log(start / end) / (2 * math.pi * period_s)
    return corners


def modulation_period(binary):
    """Seconds in one modulation period, as the testbench reports it."""
    result = subprocess.run([str(binary), "+mode=none", "+run_s=0"], capture_output=True, text=True, timeout=60)
    match = re.search(r"^period (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise MeasurementError("the model testbench reports no modulation period")
    return int(match.group(1)) / 16e3


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner_temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        print(f"model bench: {missing} is not set", file=sys.stderr)
        sys.exit(1)
    binary = ROOT / "build/model/model_tb"
    if not binary.is_file():
        print(f"model bench: {binary} is not built (make build)", file=sys.stderr)
        sys.exit(1)
    try:
        measure(folder, header, netlist, corner_temp, binary)
    except (MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def measure(folder, header, netlist, corner_temp, binary):
    blocks = {
        "testmode": (ROOT / "bench/testmode.sp", None),
        "leakage": (ROOT / "bench/leakage.sp", None),
        "leakage_hot": (ROOT / "bench/leakage.sp", HOT),
        "leakage_cold": (ROOT / "bench/leakage.sp", COLD),
        "capacitors": (ROOT / "bench/model/capacitors.sp", None),
        "capacitors_hot": (ROOT / "bench/model/capacitors.sp", HOT),
        "capacitors_cold": (ROOT / "bench/model/capacitors.sp", COLD),
        "ac": (ROOT / "bench/ac.sp", None),
    }
    with ThreadPoolExecutor(max_workers=len(blocks)) as pool:
        runs = {name: pool.submit(run_deck, folder / name, compose(deck, header, netlist, temp))
                for name, (deck, temp) in blocks.items()}

        figures = {name: runs[name].result() for name in blocks if name != "testmode"}
        parameters = model_parameters(saf_figures(figures["leakage"]), figures["capacitors"], figures["ac"])
        hot = model_parameters(saf_figures(figures["leakage_hot"]), figures["capacitors_hot"], figures["ac"])
        cold = model_parameters(saf_figures(figures["leakage_cold"]), figures["capacitors_cold"], figures["ac"])

        period_s = modulation_period(binary)
        model_runs = {
            "phase": (parameters, {"mode": "phase", "tone_hz": TONE_HZ}),
            "decay": (parameters, {"mode": "decay", "run_s": 0.1, "trace": "decay.txt"}),
            "hp": (parameters, {"mode": "hp", "run_s": period_s + 0.01}),
            "hp_hot": (hot, {"mode": "hp", "run_s": period_s + 0.01}),
            "hp_cold": (cold, {"mode": "hp", "run_s": period_s + 0.01}),
            "powerup": (parameters, {"mode": "powerup", "start_gate": -0.5, "hold_s": 10, "run_s": 40,
                                  "trace": "powerup.txt"}),
        }
        outputs = {name: pool.submit(run_model, folder / f"model_{name}", values, settings, binary)
                   for name, (values, settings) in model_runs.items()}
        outputs = {name: future.result() for name, future in outputs.items()}
        runs["testmode"].result()

    # TEST MODE
    transistor = read_table(folder / "testmode/testmode.txt", ["time", "vod"])
    tau_transistor = fit_decay(transistor["time"], transistor["vod"], 0.25e-3, 6.25e-3)[0]
    time, vod = read_trace(folder / "model_decay/decay.txt")
    tau_model = fit_decay(time, vod, 0.25e-3, 6.25e-3)[0]
    figure("tau_transistor_ms", tau_transistor * 1e3)
    figure("tau_model_ms", tau_model * 1e3)
    figure("tau_error_pct", abs(tau_model - tau_transistor) / tau_transistor * 100)
    figure("test_settle_ms", settle_time(time, vod, 0.0, 0.1 * vod[0]) * 1e3)

    # NORMAL MODE
    corners = hp_corner(outputs["hp"], period_s)
    figure("hp_corner_mhz", corners[0] * 1e3)
    figure("hp_corner_min_mhz", min(corners.values()) * 1e3)
    figure("hp_corner_max_mhz", max(corners.values()) * 1e3)
    figure("hp_ratio_hot_cold", hp_corner(outputs["hp_hot"], period_s)[0] / hp_corner(outputs["hp_cold"], period_s)[0])

    offsets = parse_offsets(outputs["phase"])
    spread = phase_spread(offsets)
    figure("phase_offset_mvpp", max(spread.values()) * 1e3)
    figure("phase_offset_best_state_mvpp", min(spread.values()) * 1e3)
    figure("leakage_offset_abs_mv", abs(float(np.mean(list(offsets.values())))) * 1e3)

    # POWER-UP
    peaks = [line.split() for line in outputs["powerup"].splitlines() if line.startswith("powerup ")]
    if not peaks:
        raise MeasurementError("the power-up run printed no peaks")
    figure("powerup_gate_shift_mv", max(float(words[3]) for words in peaks) * 1e3)
    figure("powerup_swing_mv", max(float(words[4]) for words in peaks) * 1e3)

    # BLOCK FIGURES
    for name in ("cc_eff_n", "cc_eff_p"):
        figure(f"{name}_ff", parameters[name] * 1e15)
    # A gate node rests k (vcm - vref) from its reference with vb at vcm.
    figure("rest_n_mv", parameters["k_n"] * (parameters["vcm"] - parameters["vrefn"]) * 1e3)
    figure("rest_p_mv", parameters["k_p"] * (parameters["vcm"] - parameters["vrefp"]) * 1e3)
    for name in ("leak_an", "leak_ap", "leak_bn", "leak_bp"):
        figure(f"{name}_fa", parameters[name] * 1e15)
    figure("window_mv", parameters["window"] * 1e3)


if __name__ == "__main__":
    main()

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
LEAVES = {"ota.spice", "bias.spice", "cmfb.spice", "saf.spice", "clkgen.spice", "satdet.spice"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
TONE_HZ = 32.0
# The phase run averages over 13 modulation periods after its 26 s of settling, where the
# pacing sweep takes 400 s. The shorter mean keeps more of the controller's aperiodic residue,
# so the spread reads higher (0.70 mV against 0.48 mV at tt), at a third of the run time.
PHASE_AVERAGE_S = 104
# The kit models no mismatch of junction leakage: a 30-sample run of the leakage deck at
# ff_hot moved a gate node's current by 0.02 fA (sigma) of its 4 fA. The model allows
# the two sides 50% apart instead.
LEAK_MISMATCH = 0.5
HOT, COLD = 70, -20
RECOVERY_RUN_S = 40
STEP_RUN_S = 30
STEP_S = 0.1
FREE_RUN_S = 40
# Each deck and model run ends by itself. The guard only stops a hung simulator, so it sits
# above the bench's own bound rather than near the run's time on an idle machine.
HANG_S = 7200
EXIT_RUN_S = 2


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


def run_deck(folder, text, timeout=HANG_S):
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


def satdet_figures(figures):
    """Trip levels of the four decisions, each where it sets on an outward ramp, and the detector's load on vb."""
    names = ["trip_ah_up_mv", "trip_al_down_mv", "trip_bh_up_mv", "trip_bl_down_mv", "input_ff"]
    ah, al, bh, bl, input_ff = need(figures, names, "the satdet deck")
    trips = {"trip_ah": ah, "trip_al": -al, "trip_bh": bh, "trip_bl": -bl}
    for name, value in trips.items():
        if value <= 0:
            raise MeasurementError(f"the satdet deck gives {name} on the wrong side of vcm ({value:g} mV)")
    parameters = {name: value * 1e-3 for name, value in trips.items()}
    parameters["satdet_ff"] = input_ff
    return parameters


def cm_table(text):
    """Rows (shift, cm_n, cm_p) of the common-mode deck's 'cm' lines."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "cm":
            try:
                rows.append(tuple(float(word) for word in words[1:]))
            except ValueError:
                raise MeasurementError(f"garbled cm line: {line!r}") from None
            if len(rows[-1]) != 3 or not all(math.isfinite(value) for value in rows[-1]):
                raise MeasurementError(f"garbled cm line: {line!r}")
    if len(rows) < 3:
        raise MeasurementError("the common-mode deck printed fewer than three cm lines")
    steps = np.diff([row[0] for row in rows])
    if steps.min() <= 0 or steps.max() - steps.min() > 1e-6:
        raise MeasurementError("the common-mode deck's shifts are not a uniform rising grid")
    return rows


def common_mode_range(rows, level=0.05):
    """Gate shifts at which the output common mode first leaves +-level, NMOS downward and PMOS upward."""
    shifts = [row[0] for row in rows]
    centre = min(range(len(rows)), key=lambda index: abs(shifts[index]))
    low = next((shifts[index] for index in range(centre, -1, -1) if abs(rows[index][1]) > level), None)
    high = next((shifts[index] for index in range(centre, len(rows)) if abs(rows[index][2]) > level), None)
    if low is None or high is None:
        raise MeasurementError("the output common mode never leaves the CMFB's range in the sweep")
    return low, high


def model_parameters(saf, capacitors, ac, satdet):
    cf, cs, cavg = need(capacitors, ["unit_pf", "cs_ff", "cavg_ff"], "the capacitor deck")
    gain_db, window_mv = need(ac, ["gain_db", "swing_min_mv"], "the ac deck")
    parameters = dict(saf)
    detector = dict(satdet)
    # satdet's input capacitance sits on each averaging node beside Cavg.
    cavg_total = cavg + detector.pop("satdet_ff")
    parameters.update(detector)
    parameters.update(cin=8 * cf * 1e-12, cf=cf * 1e-12, cs=cs * 1e-15, cavg=cavg_total * 1e-15,
                      gain=10 ** (gain_db / 20), window=window_mv * 1e-3, leak_mismatch=LEAK_MISMATCH)
    return parameters


# MODEL RUNS
def run_model(folder, parameters, settings, binary, timeout=HANG_S):
    folder.mkdir(parents=True, exist_ok=True)
    arguments = [str(binary)]
    arguments += [f"+{name}={value:.9g}" if isinstance(value, float) else f"+{name}={value}"
                  for name, value in parameters.items()]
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


def lane_results(text, mode, lanes):
    """Per lane of a recovery, step or free run: (settle time in s, entries, recovering cycles, longest trip in s)."""
    results = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == mode:
            if len(words) != 6:
                raise MeasurementError(f"garbled {mode} line: {line!r}")
            results[int(words[1])] = (float(words[2]), int(words[3]), int(words[4]), float(words[5]))
    missing = [lane for lane in lanes if lane not in results]
    if missing:
        raise MeasurementError(f"the {mode} run printed no lane {missing}")
    return results


def tone_cycles(text):
    """Recovering cycles of each tone lane, keyed by (frequency, output amplitude in mV)."""
    tones = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "tone":
            if len(words) != 6:
                raise MeasurementError(f"garbled tone line: {line!r}")
            tones[(float(words[2]), float(words[3]))] = (int(words[4]), int(words[5]))
    if len(tones) != 4:
        raise MeasurementError(f"the tone run printed {len(tones)} tones, not 4")
    return tones


def exit_times(text):
    """Per tone of an exit run: (entry in s, entry to the fall of recovering in s, entries, still recovering)."""
    exits = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "exit":
            try:
                if len(words) != 7:
                    raise ValueError
                exits[float(words[2])] = (float(words[3]), float(words[4]), int(words[5]), int(words[6]) != 0)
            except ValueError:
                raise MeasurementError(f"garbled exit line: {line!r}") from None
    if len(exits) != 3:
        raise MeasurementError(f"the exit run printed {len(exits)} tones, not 3")
    for hertz, (_, _, entries, _) in exits.items():
        if entries == 0:
            raise MeasurementError(f"the {hertz:g} Hz exit lane never entered recovery")
    return exits


def recovering_cycles(text):
    """Recovering cycles summed over the lanes of a phase run."""
    counts = [line.split() for line in text.splitlines() if line.startswith("recovering ")]
    if not counts or any(len(words) != 4 for words in counts):
        raise MeasurementError("the phase run printed no recovering counts")
    return sum(int(words[3]) for words in counts)


def settled_within(time_s, run_s, name):
    """A settle time, flagged where the lane never settled before the run ended."""
    if time_s >= run_s - 2 / 16e3:
        print(f"{name}: not settled within the {run_s:g} s run, the figure is the run length")
    return time_s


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
    lanes = ROOT / "build/model/lanes_tb"
    for path in (binary, lanes):
        if not path.is_file():
            print(f"model bench: {path} is not built (make build)", file=sys.stderr)
            sys.exit(1)
    try:
        measure(folder, header, netlist, corner_temp, binary, lanes)
    except (MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def measure(folder, header, netlist, corner_temp, binary, lanes):
    blocks = {
        "testmode": (ROOT / "bench/testmode.sp", None),
        "leakage": (ROOT / "bench/leakage.sp", None),
        "leakage_hot": (ROOT / "bench/leakage.sp", HOT),
        "leakage_cold": (ROOT / "bench/leakage.sp", COLD),
        "capacitors": (ROOT / "bench/model/capacitors.sp", None),
        "capacitors_hot": (ROOT / "bench/model/capacitors.sp", HOT),
        "capacitors_cold": (ROOT / "bench/model/capacitors.sp", COLD),
        "ac": (ROOT / "bench/ac.sp", None),
        "satdet": (ROOT / "bench/satdet.sp", None),
        "cmrange": (ROOT / "bench/model/cmrange.sp", None),
    }
    # A corner at the hot or cold temperature already gives those runs.
    for suffix, temp in (("_hot", HOT), ("_cold", COLD)):
        if corner_temp == temp:
            del blocks["leakage" + suffix], blocks["capacitors" + suffix]
    with ThreadPoolExecutor(max_workers=len(blocks)) as pool:
        runs = {name: pool.submit(run_deck, folder / name, compose(deck, header, netlist, temp))
                for name, (deck, temp) in blocks.items()}

        figures = {name: runs[name].result() for name in blocks if name not in ("testmode", "cmrange")}
        for suffix in ("_hot", "_cold"):
            for name in ("leakage", "capacitors"):
                figures.setdefault(name + suffix, figures[name])
        detector = satdet_figures(figures["satdet"])
        parameters = model_parameters(saf_figures(figures["leakage"]), figures["capacitors"], figures["ac"], detector)
        hot = model_parameters(saf_figures(figures["leakage_hot"]), figures["capacitors_hot"], figures["ac"], detector)
        cold = model_parameters(saf_figures(figures["leakage_cold"]), figures["capacitors_cold"], figures["ac"],
                                detector)

        # The common-mode table is taken at the corner and serves the hot and cold runs too.
        runs["cmrange"].result()
        rows = cm_table((folder / "cmrange/run.log").read_text())
        table = folder / "cm_table.txt"
        table.write_text("".join(f"{shift:.9g} {n:.9g} {p:.9g}\n" for shift, n, p in rows))
        for values in (parameters, hot, cold):
            values["cm_table"] = str(table)
        cm_low, cm_high = common_mode_range(rows)

        period_s = modulation_period(binary)
        model_runs = {
            "phase": (parameters, {"mode": "phase", "tone_hz": TONE_HZ, "average_s": PHASE_AVERAGE_S}),
            "decay": (parameters, {"mode": "decay", "run_s": 0.1, "trace": "decay.txt"}),
            "hp": (parameters, {"mode": "hp", "run_s": period_s + 0.01}),
            "hp_hot": (hot, {"mode": "hp", "run_s": period_s + 0.01}),
            "hp_cold": (cold, {"mode": "hp", "run_s": period_s + 0.01}),
            "powerup": (parameters, {"mode": "powerup", "start_gate": -0.5, "hold_s": 10, "run_s": 40,
                                  "trace": "powerup.txt"}),
        }
        lane_runs = {
            "recovery": (parameters, {"mode": "recovery", "run_s": RECOVERY_RUN_S, "trace": "recovery.txt"}),
            "tones": (parameters, {"mode": "tones", "run_s": 2}),
            "exit": (parameters, {"mode": "exit", "run_s": EXIT_RUN_S}),
            "step": (parameters, {"mode": "step", "step_s": STEP_S, "run_s": STEP_RUN_S}),
            "free": (parameters, {"mode": "free", "start_gate": -0.5, "run_s": FREE_RUN_S}),
        }
        outputs = {name: pool.submit(run_model, folder / f"model_{name}", values, settings, binary)
                   for name, (values, settings) in model_runs.items()}
        outputs.update({name: pool.submit(run_model, folder / f"model_{name}", values, settings, lanes)
                        for name, (values, settings) in lane_runs.items()})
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

    # SATURATION RECOVERY
    # Lane 1 carries a differential charge error and lanes 3 and 5 a common-mode one of
    # either sign, each recovering; the even lane after each has satdet cut off.
    recovery = lane_results(outputs["recovery"], "recovery", range(7))
    figure("recovery_diff_ms", settled_within(recovery[1][0], RECOVERY_RUN_S, "recovery_diff_ms") * 1e3)
    figure("recovery_diff_off_s", settled_within(recovery[2][0], RECOVERY_RUN_S, "recovery_diff_off_s"))
    figure("recovery_cm_ms", max(settled_within(recovery[lane][0], RECOVERY_RUN_S, "recovery_cm_ms")
                                 for lane in (3, 5)) * 1e3)
    figure("recovery_cm_off_s", max(settled_within(recovery[lane][0], RECOVERY_RUN_S, "recovery_cm_off_s")
                                    for lane in (4, 6)))
    figure("recovery_entries", max(recovery[lane][1] for lane in (1, 3, 5)))

    tones = tone_cycles(outputs["tones"])
    for (hertz, millivolts), (entries, cycles) in sorted(tones.items()):
        print(f"tone {hertz:g} Hz, {millivolts:g} mV at the outputs: {entries} entries, {cycles} recovering cycles")
    figure("tone_recovery_cycles", sum(cycles for _, cycles in tones.values()))
    figure("phase_recovery_cycles", recovering_cycles(outputs["phase"]))

    # Each exit lane carries the differential error of the recovery run and a tone at the
    # clip level from the start. A lane still recovering at the end gives the time so far.
    exits = exit_times(outputs["exit"])
    for hertz, (entry_s, exit_s, entries, still) in sorted(exits.items()):
        if still:
            print(f"recovery_tone_exit_{hertz:g}hz_ms: still recovering at the end of the {EXIT_RUN_S:g} s run, "
                  f"{exit_s * 1e3:.2f} ms after the entry at {entry_s * 1e3:.2f} ms, {entries} entries")
        else:
            print(f"exit under {hertz:g} Hz at the clip level: entry at {entry_s * 1e3:.2f} ms, recovering fell "
                  f"{exit_s * 1e3:.2f} ms later, {entries} entries")
        figure(f"recovery_tone_exit_{hertz:g}hz_ms", exit_s * 1e3)
    figure("recovery_tone_exit_ms", max(exit_s for _, exit_s, _, _ in exits.values()) * 1e3)
    figure("recovery_tone_entries", max(entries for _, _, entries, _ in exits.values()))

    # Lanes 1 and 2 take a 100 mV step of the MEMS sources and lanes 3 and 4 a 500 mV
    # step, which clips the outputs.
    step = lane_results(outputs["step"], "step", range(5))
    for lane, (size, state) in {1: (100, "on"), 2: (100, "off"), 3: (500, "on"), 4: (500, "off")}.items():
        seconds, entries, _, longest = step[lane]
        settled = settled_within(seconds, STEP_RUN_S, f"step_{size}mv_{state}")
        figure(f"step_{size}mv_{state}_settle_s", max(settled - STEP_S, 0.0))
        figure(f"step_{size}mv_{state}_entries", entries)
        figure(f"step_{size}mv_{state}_trip_ms", longest * 1e3)

    free = lane_results(outputs["free"], "free", range(3))
    figure("free_start_ms", settled_within(free[1][0], FREE_RUN_S, "free_start_ms") * 1e3)
    figure("free_start_off_s", settled_within(free[2][0], FREE_RUN_S, "free_start_off_s"))
    figure("free_start_entries", free[1][1])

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
    for name in ("trip_ah", "trip_al", "trip_bh", "trip_bl"):
        figure(f"{name}_mv", parameters[name] * 1e3)
    # Common gate shifts from the settled levels at which the output common mode leaves
    # +-50 mV: the NMOS gates downward and the PMOS gates upward.
    figure("cm_range_n_mv", cm_low * 1e3)
    figure("cm_range_p_mv", cm_high * 1e3)


if __name__ == "__main__":
    main()

import sys
from pathlib import Path

import numpy as np

from .waves import MeasurementError, main, read_table

GATES = {"an": "vrefn", "ap": "vrefp", "bn": "vrefn", "bp": "vrefp"}
COLUMNS = ["time", "outp", "outn", *GATES, "vrefn", "vrefp", "vcm", "inp", "inn"]
GATE_BAND = 0.01
OUTPUT_WINDOW = 0.15
FINAL_SPAN = 5e-3


def window_mean(time, signal, start, stop):
    """Time-weighted mean over [start, stop], because the run has uneven steps."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / (2 * (stop - start)))


def final_mean(time, signal, span=FINAL_SPAN):
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time goes backward")
    if time[-1] - time[0] < 4 * span:
        raise MeasurementError(f"the run ({time[-1] - time[0]:g} s) is too short to judge settling over its last {span:g} s")
    return window_mean(time, signal, time[-1] - span, time[-1])


def settled_level(time, signal, name, span=FINAL_SPAN):
    """Mean over the last span and its change from the span before, refused while the node still moves.

    A node that moves more than a tenth of the band between the last two spans is
    still settling. At the 23 ms test-mode time constant that drift leaves under 5 mV to go.
    """
    level = final_mean(time, signal, span)
    drift = level - window_mean(time, signal, time[-1] - 2 * span, time[-1] - span)
    if abs(drift) > GATE_BAND / 10:
        raise MeasurementError(f"{name} still moves {drift * 1e3:.3g} mV over the last {span * 1e3:g} ms of the run")
    return level, drift


def settle_time(time, error, band, name, span=FINAL_SPAN):
    """Time after which |error| stays within band, interpolated at the last crossing of its edge."""
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1 or time[last + 1] > time[-1] - span:
        raise MeasurementError(f"{name} is still outside {band * 1e3:g} mV in the last {span * 1e3:g} ms of the run")
    before, after = abs(error[last]), abs(error[last + 1])
    share = (before - band) / (before - after)
    return float(time[last] + share * (time[last + 1] - time[last]))


def output_excursion(table, span=FINAL_SPAN):
    """Larger distance of outp and outn from vcm's level over the last span.

    vcm reaches the front end through 10 kohm, and the switches kick it by up to 0.3 V
    for under a nanosecond at each clk edge. The window is taken about its level, so
    that those kicks are not read as excursions of the outputs.
    """
    level = final_mean(table["time"], table["vcm"], span)
    return np.maximum(np.abs(table["outp"] - level), np.abs(table["outn"] - level))


def figures(table):
    time = table["time"]
    result = {}
    drifts = []
    for gate, reference in GATES.items():
        level, drift = settled_level(time, table[gate], gate)
        drifts.append(drift)
        result[f"{gate}_settle_ms"] = settle_time(time, table[gate] - level, GATE_BAND, gate) * 1e3
        result[f"{gate}_from_ref_mv"] = (level - final_mean(time, table[reference])) * 1e3
    result["gate_settle_ms"] = max(result[f"{gate}_settle_ms"] for gate in GATES)
    result["gate_drift_mv"] = max(drifts, key=abs) * 1e3

    # Both outputs inside the window around vcm
    vcm = table["vcm"]
    result["output_settle_ms"] = settle_time(time, output_excursion(table), OUTPUT_WINDOW, "an output") * 1e3
    result["vod_end_mv"] = final_mean(time, table["outp"] - table["outn"]) * 1e3
    result["vocm_end_mv"] = final_mean(time, (table["outp"] + table["outn"]) / 2 - vcm) * 1e3
    result["pin_end_mv"] = final_mean(time, (table["inp"] + table["inn"]) / 2 - vcm) * 1e3
    return result


def measure(folder):
    return figures(read_table(Path(folder) / "powerup.txt", COLUMNS))


def free_figures(table, span=FINAL_SPAN):
    """Power-up in normal mode with recovery: when recovery runs, when the outputs stay in the window, and the end state.

    Normal-mode injection moves the gates by about a thousandth of their error each
    second, so they are not judged settled here, only read at the end. The end state
    counts only once recovery is over, so the exit must come before the last span.
    """
    time = table["time"]
    # recovering comes through a dac_bridge at the digital supply, which reaches 1.62 V at least.
    high = table["recover"] > 0.8
    if high[0]:
        raise MeasurementError("fbctl is recovering at the start of the run, before its reset")
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    falls = np.flatnonzero(high[:-1] & ~high[1:]) + 1
    if len(rises) == 0:
        raise MeasurementError("fbctl never enters recovery")
    if high[-1]:
        raise MeasurementError("fbctl is still recovering at the end of the run")
    if time[falls[-1]] > time[-1] - span:
        raise MeasurementError(f"recovery ends in the last {span * 1e3:g} ms of the run, which leaves no end state")

    vcm = table["vcm"]
    excursion = output_excursion(table, span)
    result = {
        "recovery_entries": len(rises),
        "recovery_start_ms": float(time[rises[0]]) * 1e3,
        "recovery_end_ms": float(time[falls[-1]]) * 1e3,
        "output_settle_ms": settle_time(time, excursion, OUTPUT_WINDOW, "an output", span) * 1e3,
        "outp_end_mv": final_mean(time, table["outp"] - vcm, span) * 1e3,
        "outn_end_mv": final_mean(time, table["outn"] - vcm, span) * 1e3,
        "vod_end_mv": final_mean(time, table["outp"] - table["outn"], span) * 1e3,
        "vocm_end_mv": final_mean(time, (table["outp"] + table["outn"]) / 2 - vcm, span) * 1e3,
        "pin_end_mv": final_mean(time, (table["inp"] + table["inn"]) / 2 - vcm, span) * 1e3,
    }
    for gate, reference in GATES.items():
        level = final_mean(time, table[gate] - table[reference], span)
        result[f"{gate}_end_from_ref_mv"] = level * 1e3
    return result


def measure_free(folder):
    return free_figures(read_table(Path(folder) / "powerup.txt", COLUMNS + ["recover"]))


def plot(folder, path, caption, recovery=False, points=3000):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    columns = COLUMNS + ["recover"] if recovery else COLUMNS
    table = read_table(Path(folder) / "powerup.txt", columns)
    # Mean of each trace over each bin, so that the switching kicks on vcm and the outputs
    # do not land on the plot by chance
    time = table["time"]
    edges = np.linspace(time[0], time[-1], points + 1)
    trace = {}
    for name in columns[1:]:
        area = np.concatenate([[0.0], np.cumsum((table[name][1:] + table[name][:-1]) * np.diff(time) / 2)])
        trace[name] = np.diff(np.interp(edges, time, area)) / np.diff(edges)
    milliseconds = (edges[1:] + edges[:-1]) / 2 * 1e3

    figure, (gates, outputs) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for gate, style in zip(GATES, ("-", "-", "--", "--")):
        gates.plot(milliseconds, trace[gate], style, label=gate)
    for reference in ("vrefn", "vrefp"):
        gates.plot(milliseconds, trace[reference], "k:", linewidth=1, label=reference)
    gates.set_ylabel("gate node (V)")
    gates.legend(loc="lower right", fontsize=8, ncol=3)
    gates.grid(True, color="0.85")

    outputs.fill_between(milliseconds, trace["vcm"] - OUTPUT_WINDOW, trace["vcm"] + OUTPUT_WINDOW, color="0.9")
    if recovery:
        for axis in (gates, outputs):
            axis.fill_between(milliseconds, 0, 1, where=trace["recover"] > 0.8, transform=axis.get_xaxis_transform(),
                              color="tab:orange", alpha=0.12, linewidth=0, label="recovering" if axis is outputs else None)
    outputs.plot(milliseconds, trace["outp"], label="outp")
    outputs.plot(milliseconds, trace["outn"], "--", label="outn")
    outputs.plot(milliseconds, (trace["inp"] + trace["inn"]) / 2, label="pins")
    outputs.plot(milliseconds, trace["vcm"], "k", linewidth=0.8, label="vcm")
    outputs.set_xlabel("time (ms)")
    outputs.set_ylabel("voltage (V)")
    outputs.legend(loc="upper right", fontsize=8, ncol=4)
    outputs.grid(True, color="0.85")

    figure.text(0.01, 0.01, caption, fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


if __name__ == "__main__":
    if sys.argv[1:2] == ["plot"]:
        if len(sys.argv) != 5:
            sys.exit("usage: python3 -m denmur.powerup plot RUN_FOLDER PNG CORNER")
        folder, path, corner = sys.argv[2:]
        bench = Path(folder).parent.name
        plot(folder, path, f"Extracted OTA and CMFB, others schematic, {corner}. signoff sim bench/powerup.toml {bench} --corner {corner}",
             recovery=bench == "powerup_free")
    elif sys.argv[1:2] == ["free"]:
        main(measure_free)
    else:
        main(measure)

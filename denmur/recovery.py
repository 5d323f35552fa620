import numpy as np

from .pulses import decisions_at_edges, rising_edges
from .waves import MeasurementError, main, read_table

COLUMNS = ["time", "clock", "phi", "recover", "vod", "vocm", "vba_cm", "vbb_cm", "supply", "ah", "al", "bh", "bl"]
PERIOD = 62.5e-6


def recovery_figures(table):
    """Entry, injection and return of a recovery from a start beyond a trip level.

    Decisions are taken at each rising clk edge, as fbctl samples them. recovering and
    inject change at an edge, so recovering is read a quarter period after it, and the
    phi pulse of a cycle lies in the ph2 that follows.
    """
    time, supply = table["time"], table["supply"]
    level = float(np.max(supply)) / 2
    edges, decisions = decisions_at_edges(time, table["clock"], [table[name] for name in ("ah", "al", "bh", "bl")],
                                          supply)
    tripped = decisions.any(axis=1)
    if not tripped.any():
        raise MeasurementError("no decision is ever set: the start is not beyond a trip level")
    first = int(np.argmax(tripped))

    after = edges + PERIOD / 4
    inside = after < time[-1]
    recovering = np.interp(after[inside], time, table["recover"]) > level
    if not recovering.any():
        raise MeasurementError("fbctl never enters recovery")
    entry = int(np.argmax(recovering))
    exit_edges = np.nonzero(~recovering[entry:])[0]

    # Every cycle whose edge finds fbctl recovering carries one phi pulse in its ph2.
    pulses = rising_edges(time, table["phi"], level)
    missed = 0
    for index in np.nonzero(recovering)[0]:
        if index + 1 >= len(edges):
            continue
        if not np.any((pulses > edges[index]) & (pulses < edges[index + 1])):
            missed += 1
    early = int(np.sum(pulses < edges[entry]))

    # A decision still set at the last edge leaves return_ms at the end of the run, and
    # final_decision_cycles says so.
    last = int(np.nonzero(tripped)[0][-1])
    returned = edges[last + 1] if last + 1 < len(edges) else time[-1]
    return {
        "first_decision_ms": edges[first] * 1e3,
        "entry_decisions": entry - first + 1,
        "missed_injections": missed,
        "early_injections": early,
        "return_ms": returned * 1e3,
        "exit_ms": edges[entry + exit_edges[0]] * 1e3 if len(exit_edges) else time[-1] * 1e3,
        "final_decision_cycles": int(np.sum(tripped[-5:])),
        "start_vod_mv": table["vod"][0] * 1e3,
        "start_cm_mv": table["vocm"][0] * 1e3,
        "end_vod_mv": table["vod"][-1] * 1e3,
        "end_cm_mv": table["vocm"][-1] * 1e3,
        "end_vb_max_mv": max(abs(table["vba_cm"][-1]), abs(table["vbb_cm"][-1])) * 1e3,
    }


def measure(folder):
    return recovery_figures(read_table(folder / "recovery.txt", COLUMNS))


if __name__ == "__main__":
    main(measure)

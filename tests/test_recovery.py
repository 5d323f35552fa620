import numpy as np
import pytest

from denmur.recovery import COLUMNS, recovery_figures
from denmur.waves import MeasurementError

PERIOD = 62.5e-6
FIRST_EDGE = 20e-6


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def scenario(decided, recovering, injected, cycles=40, high=1.8):
    """A run in which satdet holds a decision through the listed edges, fbctl is recovering
    after the listed edges, and phi pulses in the ph2 after the listed edges."""
    time = np.arange(0, edge(cycles) + 10e-6, 0.25e-6)
    phase = np.mod(time - FIRST_EDGE, PERIOD)
    clock = np.where((time >= FIRST_EDGE) & (phase < PERIOD / 2), high, 0.0)
    decision = np.zeros_like(time)
    recover = np.zeros_like(time)
    phi = np.zeros_like(time)
    for cycle in decided:
        decision[(time >= edge(cycle) - 25e-6) & (time < edge(cycle) + 20e-6)] = high
    for cycle in recovering:
        recover[(time >= edge(cycle) + 0.1e-6) & (time < edge(cycle + 1) + 0.1e-6)] = high
    for cycle in injected:
        phi[(time >= edge(cycle) + 32e-6) & (time < edge(cycle) + 62e-6)] = high
    quiet = np.zeros_like(time)
    table = {"time": time, "clock": clock, "phi": phi, "recover": recover, "vod": np.full_like(time, 0.1),
             "vocm": np.zeros_like(time), "vba_cm": np.full_like(time, -0.05), "vbb_cm": np.full_like(time, 0.05),
             "supply": np.full_like(time, high), "ah": quiet, "al": decision, "bh": quiet, "bl": quiet}
    assert set(table) == set(COLUMNS)
    return table


def test_entry_after_eight_decisions():
    # Decisions at edges 2 to 20; the eighth (edge 9) starts recovery, which holds to edge 30.
    figures = recovery_figures(scenario(range(2, 21), range(9, 31), range(9, 31)))
    assert figures["entry_decisions"] == 8
    assert figures["missed_injections"] == 0
    assert figures["early_injections"] == 0
    assert figures["first_decision_ms"] == pytest.approx(edge(2) * 1e3, abs=1e-3)
    assert figures["return_ms"] == pytest.approx(edge(21) * 1e3, abs=1e-3)
    assert figures["exit_ms"] == pytest.approx(edge(31) * 1e3, abs=1e-3)
    assert figures["final_decision_cycles"] == 0


def test_late_entry_is_counted():
    figures = recovery_figures(scenario(range(2, 21), range(12, 31), range(12, 31)))
    assert figures["entry_decisions"] == 11


def test_missed_and_early_injections():
    injected = [cycle for cycle in range(9, 31) if cycle != 15] + [4]
    figures = recovery_figures(scenario(range(2, 21), range(9, 31), injected))
    assert figures["missed_injections"] == 1
    assert figures["early_injections"] == 1


def test_decision_held_to_the_end():
    figures = recovery_figures(scenario(range(2, 41), range(9, 41), range(9, 41)))
    assert figures["final_decision_cycles"] == 5


def test_no_decision_fails():
    with pytest.raises(MeasurementError, match="no decision"):
        recovery_figures(scenario([], [], []))


def test_no_entry_fails():
    with pytest.raises(MeasurementError, match="never enters"):
        recovery_figures(scenario(range(2, 21), [], []))

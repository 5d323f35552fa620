import math

import numpy as np
import pytest

from denmur.tone import gain, measure
from denmur.waves import MeasurementError


def clocked_time(stop=5e-3):
    """Uneven steps, dense around 16 kHz clock edges, as a clocked transient gives."""
    coarse = np.arange(0, stop, 2e-6)
    edges = np.concatenate([np.arange(0, stop, 31.25e-6) + offset for offset in (1e-9, 5e-9, 20e-9)])
    return np.unique(np.concatenate([coarse, edges[edges < stop], [stop]]))


def test_known_gain_and_phase():
    time = clocked_time()
    stimulus = 1e-3 * np.sin(2 * math.pi * 1e3 * time)
    response = 0.9 + 7.9e-3 * np.sin(2 * math.pi * 1e3 * time - 0.05) + 0.2e-3 * np.sign(np.sin(2 * math.pi * 16e3 * time))
    gain_db, phase_deg = gain(time, stimulus, response, 1e3, 1e-3, 5e-3)
    assert gain_db == pytest.approx(20 * math.log10(7.9), abs=0.02)
    assert phase_deg == pytest.approx(-math.degrees(0.05), abs=0.2)


def test_factor_of_two_is_seen():
    time = clocked_time()
    stimulus = np.sin(2 * math.pi * 1e3 * time)
    low, _ = gain(time, stimulus, 4 * stimulus, 1e3, 1e-3, 5e-3)
    high, _ = gain(time, stimulus, 8 * stimulus, 1e3, 1e-3, 5e-3)
    assert high - low == pytest.approx(20 * math.log10(2), abs=0.01)


def test_inverted_response_fails():
    time = clocked_time()
    stimulus = np.sin(2 * math.pi * 1e3 * time)
    with pytest.raises(MeasurementError, match="inverted"):
        gain(time, stimulus, -8 * stimulus, 1e3, 1e-3, 5e-3)


def test_drift_does_not_move_the_gain():
    time = clocked_time()
    stimulus = np.sin(2 * math.pi * 1e3 * time)
    gain_db, _ = gain(time, stimulus, 8 * stimulus + 3.0 * time, 1e3, 1e-3, 5e-3)
    assert gain_db == pytest.approx(20 * math.log10(8), abs=0.02)


def test_window_outside_run_fails():
    time = np.linspace(0, 3e-3, 3000)
    stimulus = np.sin(2 * math.pi * 1e3 * time)
    with pytest.raises(MeasurementError, match="not inside"):
        gain(time, stimulus, stimulus, 1e3, 1e-3, 5e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        measure(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "capture.txt").write_text("time vid vod phi supply clock ah al bh bl\n0 1 2 0 1.8 0 0 0 0 0\n"
                                          "1e-6 x 3 0 1.8 0 0 0 0 0\n")
    with pytest.raises(MeasurementError, match="not a number"):
        measure(tmp_path)


def test_missing_column_fails(tmp_path):
    (tmp_path / "capture.txt").write_text("time vid\n0 1\n1e-6 2\n")
    with pytest.raises(MeasurementError, match="no column vod"):
        measure(tmp_path)


def phi_pulses(time, starts, width=31e-6, high=1.8):
    signal = np.zeros_like(time)
    for start in starts:
        signal[(time >= start) & (time < start + width)] = high
    return signal


def clock_wave(time, high=1.8):
    """16 kHz clk, high in the first half of each cycle, first rising edge at 20 us."""
    phase = np.mod(time - 20e-6, 62.5e-6)
    return np.where((time >= 20e-6) & (phase < 31.25e-6), high, 0.0)


def write_capture(folder, time, phi, decisions=None):
    decisions = decisions if decisions is not None else [np.zeros_like(time)] * 4
    rows = np.column_stack([time, 1e-3 * np.sin(2 * math.pi * 1e3 * time), 8e-3 * np.sin(2 * math.pi * 1e3 * time),
                            phi, np.full_like(time, 1.8), clock_wave(time)] + list(decisions))
    np.savetxt(folder / "capture.txt", rows, header="time vid vod phi supply clock ah al bh bl", comments="")


def test_whole_file(tmp_path):
    time = clocked_time()
    write_capture(tmp_path, time, phi_pulses(time, [2.99e-3]))
    figures = measure(tmp_path)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(8), abs=0.02)
    assert figures["injections"] == 1
    assert figures["inject_ms"] == pytest.approx(2.99, abs=0.003)


def test_first_injection_in_the_window_is_reported(tmp_path):
    time = clocked_time()
    write_capture(tmp_path, time, phi_pulses(time, [0.5e-3, 3.5e-3, 2.1e-3]))
    figures = measure(tmp_path)
    assert figures["injections"] == 2
    assert figures["inject_ms"] == pytest.approx(2.1, abs=0.003)


def test_run_without_injection_fails(tmp_path):
    time = clocked_time()
    write_capture(tmp_path, time, np.zeros_like(time))
    with pytest.raises(MeasurementError, match="no injection"):
        measure(tmp_path)


def test_injection_before_the_window_fails(tmp_path):
    time = clocked_time()
    write_capture(tmp_path, time, phi_pulses(time, [0.4e-3]))
    with pytest.raises(MeasurementError, match="no injection"):
        measure(tmp_path)


# DECISIONS AT THE CLK EDGES
def held_decision(time, cycles, high=1.8):
    """A decision set in ph2 before each listed rising edge (counted from 0) and held through it."""
    signal = np.zeros_like(time)
    for cycle in cycles:
        edge = 20e-6 + cycle * 62.5e-6
        signal[(time >= edge - 25e-6) & (time < edge + 20e-6)] = high
    return signal


def test_decision_cycles_counted_at_the_edges(tmp_path):
    time = clocked_time()
    quiet = np.zeros_like(time)
    write_capture(tmp_path, time, phi_pulses(time, [2.99e-3]),
                  [held_decision(time, [3, 4]), quiet, held_decision(time, [4, 10]), quiet])
    figures = measure(tmp_path)
    assert figures["decision_cycles"] == 3
    assert figures["clk_edges"] == 80


def test_decision_between_edges_is_not_counted(tmp_path):
    time = clocked_time()
    quiet = np.zeros_like(time)
    # High only in ph1, after one edge and before the next: fbctl never sees it.
    between = np.zeros_like(time)
    between[(time >= 100e-6) & (time < 120e-6)] = 1.8
    write_capture(tmp_path, time, phi_pulses(time, [2.99e-3]), [quiet, between, quiet, quiet])
    assert measure(tmp_path)["decision_cycles"] == 0


def test_quiet_run_has_no_decision(tmp_path):
    time = clocked_time()
    write_capture(tmp_path, time, phi_pulses(time, [2.99e-3]))
    assert measure(tmp_path)["decision_cycles"] == 0

import numpy as np
import pytest

from denmur.pulses import measure, pulses_per_event, rising_edges, step_ratio
from denmur.waves import MeasurementError


def square(time, starts, width, high=1.8):
    signal = np.zeros_like(time)
    for start in starts:
        signal[(time >= start) & (time < start + width)] = high
    return signal


def test_rising_edges_not_falling():
    time = np.linspace(0, 10e-6, 10001)
    signal = square(time, [2e-6, 6e-6], 1e-6)
    edges = rising_edges(time, signal, 0.9)
    assert edges == pytest.approx([2e-6, 6e-6], abs=2e-9)


def test_counts_per_event_in_both_orders():
    events = np.array([1.0, 2.0, 3.0])
    assert pulses_per_event(events, np.array([1.5, 2.5, 2.6, 3.5]), 4.0) == ([1, 2, 1], 0)
    assert pulses_per_event(events, np.array([1.5, 1.6, 2.5, 3.5]), 4.0) == ([2, 1, 1], 0)
    assert pulses_per_event(events, np.array([0.5, 1.5, 3.5]), 4.0) == ([1, 0, 1], 1)


def test_no_event_fails():
    with pytest.raises(MeasurementError, match="no inject event"):
        pulses_per_event(np.array([]), np.array([1.0]), 2.0)


def test_step_ratio_sign():
    time = np.linspace(0, 1e-3, 100001)
    vba = np.full_like(time, 0.85)
    vbb = np.full_like(time, 0.95)
    expected = -0.01 * 0.1
    vod = np.where(time > 0.5e-3, 0.1 + expected, 0.1)
    assert step_ratio(time, vod, vba, vbb, [0.5e-3], 62.5e-6, 0.01) == pytest.approx(1.0, rel=1e-3)
    vod = np.where(time > 0.5e-3, 0.1 - expected, 0.1)
    assert step_ratio(time, vod, vba, vbb, [0.5e-3], 62.5e-6, 0.01) == pytest.approx(-1.0, rel=1e-3)
    vod = np.where(time > 0.5e-3, 0.1 + 2 * expected, 0.1)
    assert step_ratio(time, vod, vba, vbb, [0.5e-3], 62.5e-6, 0.01) == pytest.approx(2.0, rel=1e-3)


def write_run(folder, phi_starts, inject_starts):
    period = 62.5e-6
    time = np.linspace(0, 1e-3, 200001)
    inject = square(time, inject_starts, period)
    phi = square(time, phi_starts, period / 2 - 50e-9)
    vod = 0.1 - 1e-3 * np.array([np.sum(np.array(phi_starts) < moment) for moment in time])
    rows = np.column_stack([time, inject, phi, vod, np.full_like(time, 0.85), np.full_like(time, 0.95), np.full_like(time, 1.8)])
    np.savetxt(folder / "inject.txt", rows, header="time inj phi vod vba vbb supply", comments="")


def test_one_pulse_per_event(tmp_path):
    period = 62.5e-6
    events = [k * period + 10e-9 for k in (2, 5, 10)]
    write_run(tmp_path, [event + period / 2 + 100e-9 for event in events], events)
    figures = measure(tmp_path)
    assert figures["events"] == 3
    assert figures["pulses_per_event_max"] == 1
    assert figures["pulses_per_event_min"] == 1
    assert figures["stray_pulses"] == 0
    assert figures["step_ratio"] == pytest.approx(1.0, rel=0.05)


def test_glitch_at_the_edge_is_counted(tmp_path):
    period = 62.5e-6
    events = [k * period + 10e-9 for k in (2, 5, 10)]
    phis = [event + period / 2 + 100e-9 for event in events] + [events[1] + 5e-9]
    write_run(tmp_path, sorted(phis), events)
    assert measure(tmp_path)["pulses_per_event_max"] == 2


def test_missing_pulse_is_counted(tmp_path):
    period = 62.5e-6
    events = [k * period + 10e-9 for k in (2, 5, 10)]
    write_run(tmp_path, [events[0] + period / 2 + 100e-9, events[2] + period / 2 + 100e-9], events)
    assert measure(tmp_path)["pulses_per_event_min"] == 0


def test_missing_column_fails(tmp_path):
    (tmp_path / "inject.txt").write_text("time inj phi\n0 0 0\n1e-6 0 0\n")
    with pytest.raises(MeasurementError, match="no column"):
        measure(tmp_path)

import math

import numpy as np
import pytest

from denmur.decay import fit_decay, measure
from denmur.waves import MeasurementError


def staircase(tau, start=0.1, offset=0.002, stop=8e-3):
    """A decay that steps once per 16 kHz cycle, as test-mode injection gives."""
    time = np.sort(np.concatenate([np.arange(0, stop, 1e-6), np.arange(31.25e-6, stop, 62.5e-6) + 1e-9]))
    steps = np.floor((time - 31.25e-6) / 62.5e-6) + 1
    steps[time < 31.25e-6] = 0
    period = 62.5e-6
    return time, offset + (start - offset) * np.exp(-steps * period / tau)


@pytest.mark.parametrize("tau", [4e-3, 6.25e-3, 11e-3])
def test_known_time_constants(tau):
    time, signal = staircase(tau)
    fitted, amplitude, offset = fit_decay(time, signal, 0.25e-3, 6.25e-3)
    # The staircase lags a smooth exponential by half a step, which moves only a and c.
    assert fitted == pytest.approx(tau, rel=0.01)
    assert offset == pytest.approx(0.002, abs=2e-4)


def test_factor_of_two_is_seen():
    time, fast = staircase(4e-3)
    _, slow = staircase(8e-3)
    assert fit_decay(time, slow, 0.25e-3, 6.25e-3)[0] / fit_decay(time, fast, 0.25e-3, 6.25e-3)[0] == pytest.approx(2, rel=0.02)


def test_flat_signal_fails():
    time = np.linspace(0, 8e-3, 8001)
    with pytest.raises(MeasurementError):
        fit_decay(time, np.full_like(time, 0.05), 0.25e-3, 6.25e-3)


def test_growing_offset_fails(tmp_path):
    time, signal = staircase(6e-3)
    rows = np.column_stack([time, 0.102 - signal])
    np.savetxt(tmp_path / "testmode.txt", rows, header="time vod", comments="")
    with pytest.raises(MeasurementError, match="wrong sign"):
        measure(tmp_path)


def test_short_run_fails():
    time, signal = staircase(6e-3, stop=5e-3)
    with pytest.raises(MeasurementError, match="not inside"):
        fit_decay(time, signal, 0.25e-3, 6.25e-3)


def test_whole_file(tmp_path):
    time, signal = staircase(6e-3)
    np.savetxt(tmp_path / "testmode.txt", np.column_stack([time, signal]), header="time vod", comments="")
    figures = measure(tmp_path)
    assert figures["tau_ms"] == pytest.approx(6.0, rel=0.01)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "testmode.txt").write_text("time vod\n0 0.1\n1e-6\n")
    with pytest.raises(MeasurementError, match="values for"):
        measure(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        measure(tmp_path)

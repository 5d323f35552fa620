import math

import numpy as np

from .waves import MeasurementError, main, read_table


def fit_decay(time, signal, start, span, points=2000):
    """Fit a exp(-(t - start)/tau) + c over [start, start + span]; returns tau, a and c."""
    stop = start + span
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time does not increase")
    grid = np.linspace(start, stop, points)
    samples = np.interp(grid, time, signal)

    def residual(tau):
        basis = np.column_stack([np.exp(-(grid - start) / tau), np.ones_like(grid)])
        coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
        return float(np.sum((basis @ coefficients - samples) ** 2)), coefficients

    # Coarse logarithmic scan, then golden-section refinement around the best point.
    taus = span * np.logspace(-2, 2, 161)
    errors = [residual(tau)[0] for tau in taus]
    best = int(np.argmin(errors))
    if best in (0, len(taus) - 1):
        raise MeasurementError(f"no decay time constant between {taus[0]:g} and {taus[-1]:g} s fits")
    low, high = math.log(taus[best - 1]), math.log(taus[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if residual(math.exp(first))[0] < residual(math.exp(second))[0]:
            high = second
        else:
            low = first
    tau = math.exp((low + high) / 2)
    error, (amplitude, offset) = residual(tau)
    if abs(amplitude) <= 10 * math.sqrt(error / points):
        raise MeasurementError("the signal does not decay")
    return tau, amplitude, offset


def measure(folder):
    table = read_table(folder / "testmode.txt", ["time", "vod"])
    tau, amplitude, offset = fit_decay(table["time"], table["vod"], 0.25e-3, 6.25e-3)
    if amplitude < 0:
        raise MeasurementError("the offset grows toward the start value: the feedback has the wrong sign")
    return {"tau_ms": tau * 1e3, "start_mv": (amplitude + offset) * 1e3, "settled_mv": offset * 1e3}


if __name__ == "__main__":
    main(measure)

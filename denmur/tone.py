import math

import numpy as np

from .pulses import decisions_at_edges, rising_edges
from .waves import MeasurementError, main, read_table


def tone_phasor(time, signal, frequency, start, stop, points=4000):
    """Complex amplitude of the tone over [start, stop], with a DC level and a drift taken out."""
    if stop <= start or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the window {start:g} to {stop:g} s is not inside the run ({time[0]:g} to {time[-1]:g} s)")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time does not increase")
    grid = np.linspace(start, stop, points, endpoint=False)
    samples = np.interp(grid, time, signal)
    angle = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(grid), grid - grid.mean()])
    (cosine, sine, _, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return complex(cosine, -sine)


def gain(time, stimulus, response, frequency, start, stop):
    """Gain in dB and phase in degrees of response over stimulus at one frequency."""
    source = tone_phasor(time, stimulus, frequency, start, stop)
    if abs(source) == 0:
        raise MeasurementError("the stimulus carries no tone")
    ratio = tone_phasor(time, response, frequency, start, stop) / source
    if ratio.real <= 0:
        raise MeasurementError(f"the response is inverted or missing (phase {math.degrees(math.atan2(ratio.imag, ratio.real)):.1f} deg)")
    return 20 * math.log10(abs(ratio)), math.degrees(math.atan2(ratio.imag, ratio.real))


def injections(time, phi, supply, start, stop):
    """Times of the phi pulses inside [start, stop]; a run without one has not used the inject path."""
    pulses = rising_edges(time, phi, float(np.max(supply)) / 2)
    inside = pulses[(pulses >= start) & (pulses <= stop)]
    if len(inside) == 0:
        raise MeasurementError(f"no injection between {start:g} and {stop:g} s")
    return inside


def measure(folder):
    table = read_table(folder / "capture.txt", ["time", "vid", "vod", "phi", "supply", "clock", "ah", "al", "bh", "bl"])
    # Four whole periods at the end of the run, after the start-up transient.
    start, stop = 1e-3, 5e-3
    gain_db, phase_deg = gain(table["time"], table["vid"], table["vod"], 1e3, start, stop)
    moments = injections(table["time"], table["phi"], table["supply"], start, stop)
    edges, decisions = decisions_at_edges(table["time"], table["clock"],
                                          [table[name] for name in ("ah", "al", "bh", "bl")], table["supply"])
    return {"gain_db": gain_db, "phase_deg": phase_deg, "injections": len(moments), "inject_ms": moments[0] * 1e3,
            "clk_edges": len(edges), "decision_cycles": int(np.sum(decisions.any(axis=1)))}


if __name__ == "__main__":
    main(measure)

import numpy as np

from .waves import MeasurementError, main, read_table


def rising_edges(time, signal, level):
    """Times at which signal rises through level, by linear interpolation."""
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decisions_at_edges(time, clock, decisions, supply):
    """satdet's decisions as fbctl samples them: one row of 0 and 1 for each rising clk edge."""
    level = float(np.max(supply)) / 2
    edges = rising_edges(time, clock, level)
    if len(edges) == 0:
        raise MeasurementError("clk never rises")
    return edges, np.array([[np.interp(edge, time, decision) > level for decision in decisions] for edge in edges],
                           dtype=int)


def pulses_per_event(events, pulses, stop):
    """Pulses counted in each window from one event to the next (the last window ends at stop),
    and the pulses that come before the first event."""
    if len(events) == 0:
        raise MeasurementError("no inject event in the run")
    bounds = np.append(events, stop)
    counts = [int(np.sum((pulses >= begin) & (pulses < end))) for begin, end in zip(bounds[:-1], bounds[1:])]
    return counts, int(np.sum(pulses < events[0]))


def step_ratio(time, vod, vba, vbb, pulses, period, coupling):
    """Mean ratio of the differential output step across each pulse to -(Cc/Cf)(vbb - vba)."""
    ratios = []
    for moment in pulses:
        before, after = moment - period / 4, moment + 3 * period / 4
        if before < time[0] or after > time[-1]:
            continue
        step = np.interp(after, time, vod) - np.interp(before, time, vod)
        expected = -coupling * (np.interp(before, time, vbb) - np.interp(before, time, vba))
        if abs(expected) < 1e-5:
            raise MeasurementError(f"the expected step at {moment:g} s is too small to compare")
        ratios.append(step / expected)
    if not ratios:
        raise MeasurementError("no pulse with a whole cycle around it")
    return float(np.mean(ratios))


def measure(folder):
    table = read_table(folder / "inject.txt", ["time", "inj", "phi", "vod", "vba", "vbb", "supply"])
    time, level = table["time"], float(np.max(table["supply"])) / 2
    events = rising_edges(time, table["inj"], level)
    pulses = rising_edges(time, table["phi"], level)
    counts, early = pulses_per_event(events, pulses, time[-1])
    # The last window may be cut by the end of the run before its pulse, so it counts only
    # toward the maximum.
    whole = counts[:-1] if len(counts) > 1 else counts
    return {
        "events": len(events),
        "pulses_per_event_max": max(counts),
        "pulses_per_event_min": min(whole),
        "stray_pulses": early,
        "step_ratio": step_ratio(time, table["vod"], table["vba"], table["vbb"], pulses, 62.5e-6, 10e-15 / 1e-12),
    }


if __name__ == "__main__":
    main(measure)

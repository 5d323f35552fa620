import math
import re
from pathlib import Path

from .waves import MeasurementError

FS = 16e3


def lock_distance(frequency, x1, x2, fs=FS):
    """How far f x1 / fs and f x2 / fs are from whole numbers, the larger of the two, in tone cycles."""
    return max(abs(frequency * count / fs - round(frequency * count / fs)) for count in (x1, x2))


def screen(x1, x2, low=20.0, high=10e3, tolerance=0.08, fs=FS):
    """Tones from low to high at which both counts move the tone's phase by under tolerance of a cycle.

    Near such a tone f x1 / fs is close to n1 and f x2 / fs to n2, so n2 / n1 approximates x2 / x1.
    For each n1 the tone that balances the two misses is f = (n1 + n2) fs / (x1 + x2). Returns
    (frequency, distance) pairs in rising frequency.
    """
    if x1 <= 0 or x2 <= x1:
        raise ValueError("counts must satisfy 0 < x1 < x2")
    flagged = []
    for n1 in range(1, int(high * x1 / fs) + 2):
        n2 = round(n1 * x2 / x1)
        frequency = (n1 + n2) * fs / (x1 + x2)
        if low <= frequency <= high:
            distance = lock_distance(frequency, x1, x2, fs)
            if distance < tolerance:
                flagged.append((frequency, distance))
    return flagged


def parameter_defaults(path, names):
    """Integer defaults of the named parameters of a SystemVerilog file."""
    text = Path(path).read_text()
    values = {}
    for name in names:
        match = re.search(rf"(?:parameter|localparam) int {name} = (\d+)", text)
        if not match:
            raise MeasurementError(f"{path} gives no default {name}")
        values[name] = int(match.group(1))
    return values


def co_prime(x1, x2):
    return math.gcd(x1, x2) == 1


def parse_offsets(text):
    """Mean output per (start state, tone phase) from the model testbench's 'offset' lines, in volts."""
    offsets = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("offset "):
            continue
        words = line.split()
        if len(words) != 4:
            raise MeasurementError(f"line {number}: '{line}' is not 'offset STATE PHASE VALUE'")
        try:
            state, phase, value = int(words[1]), int(words[2]), float(words[3])
        except ValueError:
            raise MeasurementError(f"line {number}: '{line}' holds a value that is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"line {number}: the offset is not finite")
        offsets[(state, phase)] = value
    if not offsets:
        raise MeasurementError("no offset lines")
    return offsets


def phase_spread(offsets):
    """Peak-to-peak offset over the tone phases of each start state; every state must have every phase."""
    states = sorted({state for state, _ in offsets})
    phases = sorted({phase for _, phase in offsets})
    if len(phases) < 2:
        raise MeasurementError("fewer than two tone phases")
    spread = {}
    for state in states:
        values = []
        for phase in phases:
            if (state, phase) not in offsets:
                raise MeasurementError(f"start state {state} has no offset at phase {phase}")
            values.append(offsets[(state, phase)])
        spread[state] = max(values) - min(values)
    return spread

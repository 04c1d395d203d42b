"""Tester-style trim of the Rcomp code."""

from dataclasses import dataclass, field

# A trimmed die drifts about 10 Ohm up at ss_hot and 5 Ohm down at ff_cold, so the target
# sits below the window's centre.
TARGET_OHM = 28.0
FORCE_A = 50e-6
RESOLUTION_V = 50e-6
CODES = 16


def reading(voltage, resolution=RESOLUTION_V):
    """A voltmeter reading, rounded to the tester's resolution."""
    return round(voltage / resolution) * resolution


def chord(read_voltage, code, currents=(FORCE_A, -FORCE_A)):
    """Input resistance from V(in) read at two forced currents.

    read_voltage(code, current) gives V(in) with current forced into in
    (negative: drawn out of in). The default chord sits on the dark point.
    """
    high, low = max(currents), min(currents)
    if high == low:
        raise ValueError("a chord needs two different currents")
    return (reading(read_voltage(code, high)) - reading(read_voltage(code, low))) / (high - low)


@dataclass
class TrimResult:
    code: int
    chords: dict = field(default_factory=dict)

    @property
    def rin_ohm(self):
        return self.chords[self.code]


def search(measure, target=TARGET_OHM):
    """Successive approximation from the mid code, then the nearer of two neighbours.

    measure(code) gives the chord resistance at that code. Rin falls as the
    code rises, so a bit is kept while Rin is still above the target. The
    search ends on the highest code above the target, and the code closest
    to the target is kept of it and the next one up.
    """
    chords = {}

    def at(code):
        if code not in chords:
            chords[code] = measure(code)
        return chords[code]

    code = 0
    bit = CODES // 2
    while bit:
        if at(code | bit) > target:
            code |= bit
        bit //= 2
    if code + 1 < CODES and abs(at(code + 1) - target) < abs(at(code) - target):
        code += 1
    at(code)
    return TrimResult(code, chords)

"""Figures taken from ngspice vectors: bandwidth, margins, eye and settling."""

import numpy as np


class MeasureError(ValueError):
    """The data cannot give the figure asked for."""


def _check(x, y, what):
    x = np.asarray(x)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
        raise MeasureError(f"{what}: scale and data do not match")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what}: the scale does not rise")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(f"{what}: the data hold nan or inf")
    return x, y


def at(freq, values, point):
    """A complex response at one frequency, interpolated on a log scale."""
    freq, values = _check(freq, values, "at")
    if not freq[0] <= point <= freq[-1]:
        raise MeasureError(f"{point:g} Hz lies outside the sweep")
    logf = np.log10(freq)
    magnitude = np.interp(np.log10(point), logf, np.log10(np.abs(values) + 1e-300))
    phase = np.interp(np.log10(point), logf, np.unwrap(np.angle(values)))
    return 10 ** magnitude * np.exp(1j * phase)


def bandwidth(freq, values, reference=10e6):
    """The -3 dB frequency against the response at the reference frequency.

    Returns the first frequency above the reference where the magnitude falls
    below the reference value over root 2, interpolated in log frequency.
    """
    freq, values = _check(freq, values, "bandwidth")
    level = abs(at(freq, values, reference)) / np.sqrt(2)
    magnitude = np.abs(values)
    above = np.nonzero(freq > reference)[0]
    for index in above:
        if magnitude[index] < level:
            low, high = index - 1, index
            fraction = (np.log(level) - np.log(magnitude[low])) / (
                np.log(magnitude[high]) - np.log(magnitude[low]))
            return float(10 ** (np.log10(freq[low]) + fraction * (np.log10(freq[high]) - np.log10(freq[low]))))
    raise MeasureError("the response does not fall 3 dB within the sweep")


def db(value):
    return float(20 * np.log10(abs(value)))


def crossing_margin(freq, loop, negative_feedback=False):
    """Phase margin of a loop gain: 180 degrees less the phase lag at each unity crossing.

    The phase is unwrapped from the lowest frequency. Returns the worst margin
    over every downward crossing of |T| = 1 and the frequency where it stands.
    With negative_feedback, a loop whose gain is not positive at the lowest
    frequency is refused, because its margin would read from the wrong side.
    """
    freq, loop = _check(freq, loop, "phase margin")
    if negative_feedback and not loop[0].real > 0:
        raise MeasureError("the loop gain is not positive at the lowest frequency")
    magnitude = np.log(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(crossings) == 0:
        raise MeasureError("the loop gain does not cross unity within the sweep")
    worst = None
    for index in crossings:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        margin = 180.0 - abs(angle)
        point = 10 ** (np.log10(freq[index]) + fraction * np.log10(freq[index + 1] / freq[index]))
        if worst is None or margin < worst[0]:
            worst = (float(margin), float(point))
    return worst


def tian_return_ratio(probe_voltage, probe_current):
    """The loop's return ratio T from Tian's two injections, by Middlebrook's combination.

    The 0 V probe source sits in the loop with its plus side on the return
    and its minus side on the probe node, and a current source injects into
    the probe node. probe_voltage is V(probe) with 1 V in the probe source;
    probe_current is the current through the probe source, from the return
    to the probe node, with 1 A injected.
    """
    voltage = np.asarray(probe_voltage)
    current = np.asarray(probe_current)
    if voltage.shape != current.shape:
        raise MeasureError("Tian runs of different length")
    voltage_gain = -(voltage + 1.0) / voltage
    current_gain = -current / (current + 1.0)
    return (voltage_gain * current_gain - 1.0) / (voltage_gain + current_gain + 2.0)


def input_loop(freq, z_in, z_photodiode):
    """Phase margin of the loop that the input impedance closes with the photodiode.

    The loop gain is Zin/Zpd: the node rings where Zin = -Zpd. We read its
    inverse, Zpd/Zin, which falls through unity at the same frequency with the
    same phase magnitude, so the margin is the same.
    """
    freq, z_in = _check(freq, z_in, "input loop")
    _, z_photodiode = _check(freq, z_photodiode, "input loop")
    return crossing_margin(freq, z_photodiode / z_in)


def sample_bits(time, signal, bit_time, delay, count):
    """Values of a signal at the centre of each bit after a delay."""
    time, signal = _check(time, signal, "eye")
    points = delay + (np.arange(count) + 0.5) * bit_time
    if points[-1] > time[-1] or points[0] < time[0]:
        raise MeasureError("the transient is shorter than the pattern")
    return np.interp(points, time, signal)


def eye(time, signal, bits, bit_time, start, settle_bits=8, phases=32, max_delay_bits=4, tie=1e-4):
    """Errors and vertical eye opening of a received bit pattern.

    bits are the transmitted bits from time start, one every bit_time. The
    first settle_bits are not judged. The sampling phase and the whole-bit
    delay are searched for the widest opening; bits are decided there against
    the mean output. The opening is given as a percent of the mean swing at the
    same phase. Openings within tie times the swing of the widest count as
    equal, since a settled level makes the opening flat over many phases while
    the swing is not; of those the lowest percent is returned.
    Returns (errors, opening as a percent of the mean swing).
    """
    bits = np.asarray(bits, dtype=int)
    if bits.min() == bits.max():
        raise MeasureError("a pattern of one level has no eye")
    found = []
    judged = slice(settle_bits, None)
    for shift in range(max_delay_bits + 1):
        for step in range(phases):
            delay = start + (shift + step / phases - 0.5) * bit_time
            count = len(bits)
            if delay + count * bit_time > time[-1]:
                count = int((time[-1] - delay) / bit_time)
            if count <= settle_bits + 8:
                continue
            values = sample_bits(time, signal, bit_time, delay, count)[judged]
            sent = bits[:count][judged]
            ones, zeros = values[sent == 1], values[sent == 0]
            if len(ones) == 0 or len(zeros) == 0:
                continue
            swing = ones.mean() - zeros.mean()
            opening = ones.min() - zeros.max()
            threshold = np.mean(signal[(time >= delay) & (time <= delay + count * bit_time)])
            errors = int(np.sum((values > threshold) != (sent == 1)))
            found.append((opening, swing, errors))
    if not found:
        raise MeasureError("no sampling phase gave both levels")
    widest = max(opening for opening, _, _ in found)
    scale = max(abs(swing) for _, swing, _ in found)
    ties = [item for item in found if item[0] >= widest - tie * scale]
    if any(swing <= 0 for _, swing, _ in ties):
        raise MeasureError("the output does not follow the pattern's polarity")
    opening, swing, errors = min(ties, key=lambda item: item[0] / item[1])
    return errors, float(100.0 * opening / swing)


def settle_time(time, signal, start, band, final=None):
    """Time from start until the signal stays within band of its final value."""
    time, signal = _check(time, signal, "settle time")
    if final is None:
        final = signal[-1]
    outside = np.nonzero((np.abs(signal - final) > band) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the signal is still outside the band at the end of the run")
    return float(time[last + 1] - start)


def mean_power(time, voltage, current):
    """Mean of v times i over the run, by the trapezoid rule."""
    time, voltage = _check(time, voltage, "power")
    _, current = _check(time, current, "power")
    return float(np.trapezoid(voltage * current, time) / (time[-1] - time[0]))

"""What each bench prints, from the files its deck wrote."""

import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .prbs import BIT_TIME, START, prbs7
from .spice import SimulationError, table

MIDBAND = 10e6
NOISE_POINT = 50e6
SETTLE_BAND = 10e-3


def _vector(vectors, name, path):
    if name not in vectors:
        raise SimulationError(f"{Path(path).name} has no {name}")
    return vectors[name]


def read(folder, name, *wanted):
    path = Path(folder) / name
    scale, vectors = table(path)
    return (scale, *(_vector(vectors, want, path) for want in wanted))


def ac_response(freq, out):
    return {"zt_dbohm": measure.db(measure.at(freq, out, MIDBAND)),
            "bw_mhz": measure.bandwidth(freq, out, MIDBAND) / 1e6}


def ac(folder):
    return ac_response(*read(folder, "ac.txt", "v(out)"))


def input_(folder):
    freq, z_in, z_pd = read(folder, "input.txt", "v(in)", "v(pdref)")
    margin, crossing = measure.input_loop(freq, z_in, z_pd)
    return {"rin_ohm": float(measure.at(freq, z_in, MIDBAND).real),
            "pm_deg": margin, "crossing_mhz": crossing / 1e6}


def psr(folder):
    freq, out, x, supply = read(folder, "psr.txt", "v(out)", "v(in)", "v(vdd)")
    band = (freq >= 1e6 * (1 - 1e-9)) & (freq <= 100e6 * (1 + 1e-9))
    if band.sum() < 2:
        raise SimulationError("psr sweep does not cover 1 to 100 MHz")
    gain = np.abs(out[band] / supply[band])
    return {"gain_db": measure.db(gain.max()),
            "x_gain_db": measure.db(measure.at(freq, x / supply, 100e6))}


def noise(folder):
    freq, density = read(folder, "noise.txt", "inoise_spectrum")
    value = measure.at(freq, density.astype(complex), NOISE_POINT).real
    return {"in_pa": value * 1e12}


def tian(folder, name="tian", probe="probe"):
    """Phase margin, unity-gain frequency and DC gain of one loop from its two Tian runs."""
    freq, probe_voltage = read(folder, f"{name}_voltage.txt", f"v({probe})")
    freq2, probe_current = read(folder, f"{name}_current.txt", f"i(v{probe})")
    if len(freq) != len(freq2) or np.any(freq != freq2):
        raise SimulationError(f"the two Tian runs of {name} have different sweeps")
    loop_gain = measure.tian_return_ratio(probe_voltage, probe_current)
    margin, crossing = measure.crossing_margin(freq, loop_gain, negative_feedback=True)
    return {"pm_deg": margin, "unity_mhz": crossing / 1e6, "dc_gain_db": measure.db(loop_gain[0])}


def loop(folder):
    return tian(folder)


def loop_local(folder):
    """The conveyor's boost loop and level-shift servo; pm_deg is the worse margin."""
    values = {}
    for name, probe in (("boost", "probe"), ("servo", "probes")):
        for key, value in tian(folder, name, probe).items():
            values[f"{name}_{key}"] = value
    values["pm_deg"] = min(values["boost_pm_deg"], values["servo_pm_deg"])
    return values


def power(folder):
    time, voltage, current = read(folder, "power.txt", "v(vdd)", "i(vsupply)")
    return {"total_mw": -measure.mean_power(time, voltage, current) * 1e3}


def link(folder):
    time, out = read(folder, "link.txt", "v(out)")
    errors, opening = measure.eye(time, out, prbs7(), BIT_TIME, START)
    return {"errors": errors, "eye_pct": opening}


LIVE_SUPPLY_A = 1e-3


def startup(folder, level_band=SETTLE_BAND, current_share=0.05, drift=1e-3):
    """Settling after each supply ramp, held to the live operating point.

    A ramp whose end state differs from the operating point (output level or
    supply current), or whose output still moves at the end of the run, gives
    no figure: a bias that never started must not read as settled.
    """
    _, op_out, op_current = read(folder, "startup_op.txt", "v(out)", "i(vsupply)")
    live_out, live_current = float(op_out[0]), float(-op_current[0])
    if live_current < LIVE_SUPPLY_A:
        raise SimulationError(f"the operating point draws {live_current * 1e3:.3f} mA: it is not the live state")
    result = {"op_supply_ma": live_current * 1e3}
    worst = 0.0
    for ramp, name in ((1e-6, "startup_fast.txt"), (100e-6, "startup_slow.txt")):
        time, out, current = read(folder, name, "v(out)", "i(vsupply)")
        end_current = float(-current[-1])
        end_out = float(out[-1])
        if abs(end_out - live_out) > level_band:
            raise SimulationError(f"after the {ramp * 1e6:g} us ramp out ends at {end_out:.4f} V, "
                                  f"the operating point has {live_out:.4f} V")
        if abs(end_current - live_current) > current_share * live_current:
            raise SimulationError(f"after the {ramp * 1e6:g} us ramp the supply current ends at "
                                  f"{end_current * 1e3:.3f} mA, the operating point has "
                                  f"{live_current * 1e3:.3f} mA")
        tail = time >= time[-1] - 2e-6
        if np.ptp(out[tail]) > drift:
            raise SimulationError(f"out still moves at the end of the {ramp * 1e6:g} us ramp run")
        worst = max(worst, measure.settle_time(time, out, ramp, level_band, final=end_out))
    result["settle_us"] = worst * 1e6
    return result


def trim_settle(folder, steps=(2e-6, 22e-6), resolution=50e-6):
    """Time after each forced-current step until V(in) stays within the tester's resolution."""
    time, v_in = read(folder, "trim_settle.txt", "v(in)")
    values = {}
    for name, start, end in (("rise", steps[0], steps[1]), ("fall", steps[1], time[-1])):
        window = (time >= start) & (time <= end)
        final = float(v_in[window][-1])
        values[f"settle_{name}_us"] = measure.settle_time(time[window], v_in[window], start, resolution,
                                                          final=final) * 1e6
    values["settle_us"] = max(values["settle_rise_us"], values["settle_fall_us"])
    return values


DARK_PROBE = "i(v.xdut.vdark)"


def op(folder):
    """X, Y, the dark current from the conveyor's Z into the TIA and the smallest
    saturation margin, from op.txt and the replay's margins.txt."""
    path = Path(folder) / "op.txt"
    _, vectors = table(path)
    x = float(_vector(vectors, "v(in)", path)[0])
    y = float(_vector(vectors, "v(xdut.xcore.y)", path)[0])
    dark = float(_vector(vectors, DARK_PROBE, path)[0])
    margins_path = Path(folder) / "margins.txt"
    _, found = table(margins_path)
    margins = {name: float(value[0]) for name, value in found.items() if name.startswith("sat_")}
    if not margins:
        raise SimulationError("margins.txt has no saturation margins")
    values = {"x_v": x, "y_v": y, "level_shift_v": x - y, "dark_ua": dark * 1e6,
              "sat_margin_v": min(margins.values())}
    values.update(margins)
    return values


def emit(program, produce):
    """Print a bench's figures as name = value, or its error with a non-zero status.

    A figure that cannot be measured is never printed, so the run has no stale value.
    """
    try:
        values = produce()
    except (SimulationError, ValueError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


RAW_VARIABLE = re.compile(r"^\s*(\d+)\s+(.+?)\s+(\S+)\s*$")
# parts of a device's noise that ngspice lists beside the device's total
NOISE_PARTS = ("_thermal", "_flicker", "_ibd", "_ibs", "_idid", "_ididedge", "_igd", "_igig", "_igs",
               "_rbulk", "_rdrain", "_rgate", "_rjund", "_rjuns", "_rsource", "_rwell")


def read_raw(path):
    """The first plot of an ASCII raw file: names and a row of values per point."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    names, values, mode = [], [], None
    for line in path.read_text().splitlines():
        if line.startswith("Variables:"):
            mode = "variables"
        elif line.startswith("Values:"):
            mode = "values"
        elif mode == "variables":
            match = RAW_VARIABLE.match(line)
            if match:
                names.append(match.group(2))
        elif mode == "values" and line.strip():
            try:
                values.append(float(line.split()[-1]))
            except ValueError:
                raise SimulationError(f"{path.name} holds a value that is not a number") from None
    if not names or not values or len(values) % len(names):
        raise SimulationError(f"{path.name} is not a raw file that can be read")
    return names, np.array(values).reshape(-1, len(names))


def noise_contrib(folder):
    """Each device's output noise at 50 MHz, referred to the input by |Zt| there, in pA/rtHz."""
    freq, out = read(folder, "ac.txt", "v(out)")
    gain = abs(measure.at(freq, out, NOISE_POINT))
    names, data = read_raw(Path(folder) / "noise_contrib.raw")
    point = np.argmin(np.abs(data[:, 0] - NOISE_POINT))
    values = {"zt_50mhz_ohm": gain}
    total = 0.0
    for index, name in enumerate(names):
        if (name.startswith("onoise_") and " " not in name and name != "onoise_spectrum"
                and not name.endswith(NOISE_PARTS)):
            value = data[point, index] / gain * 1e12
            total += value ** 2
            values["pa_" + name[len("onoise_"):].replace(".", "_")] = value
    if len(values) < 2:
        raise SimulationError("noise_contrib.raw lists no device")
    values["total_pa"] = np.sqrt(total)
    return values


TRIMMED = {"ac": ac, "input": input_, "psr": psr, "noise": noise, "core": input_,
           "noise_contrib": noise_contrib}
POST = {"loop": loop, "loop_local": loop_local, "power": power, "link": link, "startup": startup,
        "trim_settle": trim_settle}

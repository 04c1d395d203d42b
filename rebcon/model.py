"""The model bench: block runs at the corner give the Verilog-A model's parameters.

python3 -m rebcon.model, started by the sign-off run for one corner and sample. It
trims the sample as the tester would, runs the conveyor block and the TIA block at
that code, fits the model, runs the model in the macro's fixture and runs the
transistors in the same fixture for the comparison.

The conveyor block measures the current into the TIA (iz) and the current into X (ix)
with the real TIA as its load, and the TIA block is driven by a current source, so
v(out)/ix = (iz/ix)*(v(out)/iz) holds exactly in the small signal. Fitted forms:

    Zin(s)  = (rin + rn*s) / (1 + d1*s + d2*s^2)                 1 MHz to 1.5 GHz
    A(s)    = ai / (1 + a1*s + a2*s^2 + a3*s^3)                  1 MHz to 1.5 GHz
    Zt(s)   = zt * (1 + c1*s + c2*s^2) / (1 + b1*s + b2*s^2 + b3*s^3)   1 MHz to 3 GHz

Zt is the TIA and driver's open-circuit transimpedance. The block is run with its
0.5 pF load, so the loaded response is multiplied by (1 + s*CL*rout), rout being the
real part of the output impedance at 10 MHz, and the model behind rout with the
same load gives the loaded response back. The clip levels and their knees are the
least-squares fit of

    out = lin - khi*ln(1 + exp((lin - vhi)/khi)) + klo*ln(1 + exp((vlo - lin)/klo))

to the TIA block's DC sweep, lin being the dark level plus the DC transimpedance
times the current's step from the dark current.
"""

import sys
from pathlib import Path

import numpy as np

from . import figures, fit, measure
from .bench import tester_code
from .deck import build, signoff_inputs
from .prbs import BIT_TIME, START, prbs15, source_text
from .spice import ROOT, SimulationError, run

LOAD_F = 0.5e-12
GAIN_BAND_HZ = 1.5e9
TIA_BAND_HZ = 3e9
ORDERS = {"input": (1, 2), "gain": (0, 3), "transimpedance": (2, 3)}
COMPRESSION_DB = 1.0
CARD_MARK = "* model card"
PATTERN_MARK = "* pattern"
MODEL_NAME = "rebcon_fit"


def conveyor_block(folder):
    """X in the dark, the dark current into the TIA, Zin and the current gain."""
    _, x, iz = figures.read(folder, "model_ccii_op.txt", "v(in)", "i(vpz)")
    freq, v_in, i_in, i_z = figures.read(folder, "model_ccii_ac.txt", "v(in)", "i(vpin)", "i(vpz)")
    return {"vx": float(x[0]), "iz_dark": float(iz[0]), "freq": freq,
            "zin": v_in / i_in, "gain": i_z / i_in}


def tia_block(folder):
    """Dark level, loaded transimpedance, output impedance and DC sweep of the TIA and driver."""
    _, out = figures.read(folder, "model_tia_op.txt", "v(out)")
    freq, zt = figures.read(folder, "model_tia_ac.txt", "v(out)")
    freq_out, z_out = figures.read(folder, "model_tia_zout.txt", "v(out)")
    if len(freq) != len(freq_out) or np.any(freq != freq_out):
        raise SimulationError("the TIA block's two AC runs have different sweeps")
    current, swing = figures.read(folder, "model_tia_dc.txt", "v(out)")
    return {"vdark": float(out[0]), "freq": freq, "zt": zt, "zout": z_out,
            "dc_current": current, "dc_out": swing}


def _band(freq, response, high):
    keep = np.asarray(freq) <= high * (1 + 1e-9)
    return np.asarray(freq)[keep], np.asarray(response)[keep]


def _stable_fit(freq, response, zeros, poles, what):
    """The fit at the highest order up to poles whose poles all lie in the left half
    plane and within 30 times the band's top; a response with fewer poles than the
    form gives a spurious fast pole otherwise. Unused coefficients are zero."""
    for order in range(poles, 0, -1):
        numerator, denominator = fit.rational(freq, response, zeros, order)
        found = fit.poles_hz(denominator)
        if all(pole.real < 0 and abs(pole) < 30 * freq[-1] for pole in found):
            return numerator, np.concatenate([denominator, np.zeros(poles - order)])
    raise measure.MeasureError(f"no stable fit of {what}")


def clip_levels(current, out, dark_current, slope, grid=(201, 121)):
    """vlo, vhi and their knees from a DC sweep of the output against input current.

    The sweep may run either way. Beyond its highest and its lowest output the stage
    can fold back, and the model does not, so each side is fitted from the dark current
    to its extreme only.
    """
    current = np.asarray(current, dtype=float)
    out = np.asarray(out, dtype=float)
    if current.ndim != 1 or current.shape != out.shape or len(current) < 10:
        raise measure.MeasureError("clip: the sweep is too short or its vectors differ")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(out))):
        raise measure.MeasureError("clip: the sweep holds nan or inf")
    order = np.argsort(current)
    current, out = current[order], out[order]
    if not current[0] < dark_current < current[-1]:
        raise measure.MeasureError("clip: the sweep does not span the dark current")
    dark_out = float(np.interp(dark_current, current, out))
    linear = dark_out + slope * (current - dark_current)
    knees = np.geomspace(1e-3, 0.3, grid[1])

    def best(side, sign):
        reach = out[side].max() if sign > 0 else out[side].min()
        levels = reach + sign * np.linspace(-0.15, 0.05, grid[0])
        lin = linear[side][None, None, :]
        level = levels[:, None, None]
        knee = knees[None, :, None]
        model = lin - sign * knee * fit.softplus(sign * (lin - level) / knee)
        error = ((model - out[side][None, None, :]) ** 2).sum(axis=2)
        row, column = np.unravel_index(np.argmin(error), error.shape)
        return float(levels[row]), float(knees[column])

    index = np.arange(len(current))
    high_end = int(np.argmax(np.where(current >= dark_current, out, -np.inf)))
    high_side = (index <= high_end) & (current >= dark_current)
    low_start = int(np.argmin(np.where(current <= dark_current, out, np.inf)))
    low_side = (index >= low_start) & (current <= dark_current)
    if high_side.sum() < 5 or low_side.sum() < 5:
        raise measure.MeasureError("clip: too few points on one side of the dark current")
    high, knee_high = best(high_side, +1)
    low, knee_low = best(low_side, -1)
    return {"vlo": low, "vhi": high, "klo": knee_low, "khi": knee_high}


def dc_slope(current, out, point, step=10e-6):
    order = np.argsort(current)
    current, out = np.asarray(current)[order], np.asarray(out)[order]
    return float((np.interp(point + step, current, out) - np.interp(point - step, current, out)) / (2 * step))


def parameters(conveyor, tia):
    """The model's parameters, and how closely each fit follows its block."""
    values = {"vx": conveyor["vx"], "vdark": tia["vdark"]}
    quality = {}

    freq, zin = _band(conveyor["freq"], conveyor["zin"], GAIN_BAND_HZ)
    numerator, denominator = _stable_fit(freq, zin, *ORDERS["input"], "the input impedance")
    values.update(rin=numerator[0], rn=numerator[1], d1=denominator[1], d2=denominator[2])
    quality["fit_input_db"] = fit.worst_error_db(numerator, denominator, freq, zin)

    freq, gain = _band(conveyor["freq"], conveyor["gain"], GAIN_BAND_HZ)
    numerator, denominator = _stable_fit(freq, gain, *ORDERS["gain"], "the current gain")
    values.update(ai=numerator[0], a1=denominator[1], a2=denominator[2], a3=denominator[3])
    quality["fit_gain_db"] = fit.worst_error_db(numerator, denominator, freq, gain)

    rout = float(measure.at(tia["freq"], 1 / (1 / tia["zout"] - 2j * np.pi * tia["freq"] * LOAD_F),
                            figures.MIDBAND).real)
    if rout <= 0:
        raise measure.MeasureError(f"the output resistance reads {rout:g} Ohm")
    freq, loaded = _band(tia["freq"], tia["zt"], TIA_BAND_HZ)
    open_circuit = loaded * (1 + 2j * np.pi * freq * LOAD_F * rout)
    numerator, denominator = _stable_fit(freq, open_circuit, *ORDERS["transimpedance"], "the transimpedance")
    values.update(zt=numerator[0], c1=numerator[1] / numerator[0], c2=numerator[2] / numerator[0],
                  b1=denominator[1], b2=denominator[2], b3=denominator[3], rout=rout)
    quality["fit_zt_db"] = fit.worst_error_db(numerator, denominator, freq, open_circuit)

    slope = dc_slope(tia["dc_current"], tia["dc_out"], conveyor["iz_dark"])
    values.update(clip_levels(tia["dc_current"], tia["dc_out"], conveyor["iz_dark"], slope))
    return values, quality


def card(values):
    """The .model card of the Verilog-A module rebcon with these parameters."""
    return f".model {MODEL_NAME} rebcon " + " ".join(f"{key}={value:.9g}" for key, value in values.items())


def compression_point(current, out, level_db=COMPRESSION_DB):
    """The input current at which the large-signal transimpedance falls level_db below its start.

    The gain at each point is the output's step from the dark level over the current;
    the start is the gain of the first step.
    """
    current, out = measure._check(current, out, "compression")
    if current[0] != 0:
        raise measure.MeasureError("compression: the sweep must start in the dark")
    small = (out[1] - out[0]) / current[1]
    if small == 0:
        raise measure.MeasureError("compression: the first step gives no output")
    loss = 20 * np.log10(np.abs((out[1:] - out[0]) / current[1:] / small))
    below = np.nonzero(loss <= -level_db)[0]
    if not len(below):
        raise measure.MeasureError(f"compression: no {level_db:g} dB loss up to {current[-1] * 1e6:g} uA")
    index = below[0]
    if index == 0:
        return float(current[1])
    low, high = index, index + 1
    fraction = (-level_db - loss[index - 1]) / (loss[index] - loss[index - 1])
    return float(current[low] + fraction * (current[high] - current[low]))


def bandwidth_error_pct(model_mhz, transistor_mhz):
    """How far the model's bandwidth lies from the transistors', either way, in percent."""
    if transistor_mhz <= 0 or model_mhz <= 0:
        raise measure.MeasureError("a bandwidth must be positive")
    return 100 * abs(model_mhz - transistor_mhz) / transistor_mhz


def model_deck(values, header, netlist, deck="model.sp", code=8, extra=""):
    text = build(ROOT / "benches" / deck, header, netlist, code=code)
    if f"\n{CARD_MARK}\n" not in text:
        raise SimulationError(f"benches/{deck} has no line '{CARD_MARK}'")
    text = text.replace(f"\n{CARD_MARK}\n", f"\n{card(values)}\n")
    if extra:
        if f"\n{PATTERN_MARK}\n" not in text:
            raise SimulationError(f"benches/{deck} has no line '{PATTERN_MARK}'")
        text = text.replace(f"\n{PATTERN_MARK}\n", f"\n{extra}\n")
    return text


def characterise(header, netlist, folder, code):
    run(build(ROOT / "benches" / "model_ccii.sp", header, netlist, code=code), folder, "model_ccii")
    conveyor = conveyor_block(folder)
    deck = build(ROOT / "benches" / "model_tia.sp", header, netlist)
    marker = ".param iz_dark=0"
    if marker not in deck:
        raise SimulationError(f"benches/model_tia.sp has no line '{marker}'")
    run(deck.replace(marker, f".param iz_dark={conveyor['iz_dark']:.9g}"), folder, "model_tia")
    return parameters(conveyor, tia_block(folder))


def fitted(header, netlist, folder):
    """Trim, then fit the model at the code; the card is left in the run folder."""
    code, results = tester_code(header, netlist, folder)
    values, quality = characterise(header, netlist, folder, code)
    (Path(folder) / "model_card.spice").write_text(card(values) + "\n")
    return results, values, quality, code


def model_bench(header, netlist, folder):
    results, values, quality, code = fitted(header, netlist, folder)
    run(model_deck(values, header, netlist, code=code), folder, "model")
    freq, out = figures.read(folder, "model_ac.txt", "v(out)")
    current, swing = figures.read(folder, "model_dc.txt", "v(out)")

    run(build(ROOT / "benches" / "ac.sp", header, netlist, code=code), folder, "ac")
    transistors = figures.ac(folder)

    bw_model = measure.bandwidth(freq, out, figures.MIDBAND) / 1e6
    results.update({
        "bw_mhz": bw_model,
        "bw_transistor_mhz": transistors["bw_mhz"],
        "bw_error_pct": bandwidth_error_pct(bw_model, transistors["bw_mhz"]),
        "zt_dbohm": measure.db(measure.at(freq, out, figures.MIDBAND)),
        "zt_transistor_dbohm": transistors["zt_dbohm"],
        "p1db_ua": compression_point(current, swing) * 1e6,
        "rin_ohm": values["rin"], "ai": values["ai"], "zt_ohm": values["zt"], "rout_ohm": values["rout"],
        "vdark_v": values["vdark"], "vlo_v": values["vlo"], "vhi_v": values["vhi"],
    })
    results.update(quality)
    return results


# records, too long for CI

RECORD_CURRENTS_UA = (50, 100, 150, 200, 300)


def linearity_pct(current, out, top):
    """The largest gap between the transfer and its end-point line from the dark to top,
    in percent of the output's step over that range."""
    current, out = measure._check(current, out, "linearity")
    if current[0] != 0 or not current[0] < top <= current[-1]:
        raise measure.MeasureError("linearity: the sweep must run from the dark past the top current")
    keep = current <= top * (1 + 1e-9)
    end = np.interp(top, current, out)
    step = end - out[0]
    if step == 0:
        raise measure.MeasureError("linearity: the output does not move")
    line = out[0] + step * current[keep] / top
    return float(100 * np.max(np.abs(out[keep] - line)) / abs(step))


def compression_loss_db(current, out, point):
    """How far the large-signal transimpedance at point lies below that of the first step, in dB."""
    current, out = measure._check(current, out, "compression")
    small = (out[1] - out[0]) / (current[1] - current[0])
    gain = (np.interp(point, current, out) - out[0]) / point
    return float(-20 * np.log10(abs(gain / small)))


def compression_record(header, netlist, folder):
    results, values, _, code = fitted(header, netlist, folder)
    run(model_deck(values, header, netlist, deck="model_sweep.sp", code=code), folder, "model_sweep")
    current, out = figures.read(folder, "model_sweep.txt", "v(out)")
    run(build(ROOT / "benches" / "transfer.sp", header, netlist, code=code), folder, "transfer")
    current_tr, out_tr = figures.read(folder, "transfer.txt", "v(out)")
    results["p1db_ua"] = compression_point(current, out) * 1e6
    results["p01db_ua"] = compression_point(current, out, level_db=0.1) * 1e6
    results["transistor_p1db_ua"] = compression_point(current_tr, out_tr) * 1e6
    results["vdark_v"] = values["vdark"]
    results["vhi_v"] = values["vhi"]
    for point in RECORD_CURRENTS_UA:
        results[f"loss_{point}ua_db"] = compression_loss_db(current, out, point * 1e-6)
        results[f"linearity_{point}ua_pct"] = linearity_pct(current, out, point * 1e-6)
    return results


def eye_record(header, netlist, folder):
    """PRBS-15 on the model, and the link bench's PRBS-7 on the model and on the transistors."""
    results, values, _, code = fitted(header, netlist, folder)
    bits = prbs15()
    run(model_deck(values, header, netlist, deck="model_eye.sp", code=code,
                   extra=source_text(bits, "PRBS-15")), folder, "model_eye")
    time, out = figures.read(folder, "model_eye.txt", "v(out)")
    errors, opening = measure.eye(time, out, bits, BIT_TIME, START)
    results.update({"bits": len(bits), "errors": errors, "eye_pct": opening})

    link = (ROOT / "benches" / "link_pattern.spice").read_text()
    deck = model_deck(values, header, netlist, deck="model_eye.sp", code=code, extra=link)
    for old, new in (("tran 0.05n 212u 0 0.1n", "tran 0.05n 1.2u 0 0.1n"), ("wrdata model_eye.txt", "wrdata link.txt")):
        if old not in deck:
            raise SimulationError(f"benches/model_eye.sp has no '{old}'")
        deck = deck.replace(old, new)
    run(deck, folder, "model_link")
    model_link = figures.link(folder)
    run(build(ROOT / "benches" / "link.sp", header, netlist, code=code), folder, "link")
    transistor_link = figures.link(folder)
    results.update({"prbs7_errors": model_link["errors"], "prbs7_eye_pct": model_link["eye_pct"],
                    "prbs7_transistor_errors": transistor_link["errors"],
                    "prbs7_transistor_eye_pct": transistor_link["eye_pct"]})
    return results


JOBS = {"bench": model_bench, "compression": compression_record, "eye": eye_record}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    job = argv[0] if argv else "bench"
    if len(argv) > 1 or job not in JOBS:
        raise SystemExit("usage: python3 -m rebcon.model [" + "|".join(JOBS) + "]")
    return figures.emit(f"rebcon.model {job}", lambda: JOBS[job](*signoff_inputs()))


if __name__ == "__main__":
    sys.exit(main())

"""Datasheet plots: python3 -m rebcon.plots writes doc/*.png from fresh signoff sim runs.

Every run has the conveyor and Rcomp string extracted, except the 200-sample trim run,
which is on the schematic as the recorded mismatch run is.
"""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import figures
from .bench import PHOTODIODE_PF
from .prbs import BIT_TIME, START
from .report import BUILD, LOCKED_CORNERS, workers
from .sim import RECORDS, read_run, samples, sim
from .spice import ROOT, SimulationError

DOC = ROOT / "doc"
OUT = BUILD / "plots"
DPI = 80
TRIM_SAMPLES = 200

# A Current-Conveyor Based Buffer for High-Bandwidth and Low Input-Impedance Outdoor WOC
# Applications, Section III-A, Table 1: the buffer alone, a 2 V design
PAPER_PF = (1, 10, 30, 40, 50)
PAPER_MHZ = (210.378, 189.671, 126.183, 108.143, 92.683)


def folder(bench, corner):
    return OUT / bench / corner / "spec" / bench / corner


def run(task):
    bench, corner, options = task
    return task, sim(bench, corner, OUT / bench / corner, samples=0, **options)


def fresh_runs():
    tasks = [(bench, corner, {}) for corner in LOCKED_CORNERS for bench in ("ac", "input", "noise", "psr", "link")]
    tasks.append(("photodiode", "tt", {"config": RECORDS}))
    with ThreadPoolExecutor(workers()) as pool:
        return {(task[0], task[1]): values for task, values in pool.map(run, tasks)}


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}")


def transimpedance(results):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner in LOCKED_CORNERS:
        freq, out = figures.read(folder("ac", corner), "ac.txt", "v(out)")
        freq_in, z_in = figures.read(folder("input", corner), "input.txt", "v(in)")
        code = int(results[("ac", corner)]["code"])
        top.semilogx(freq / 1e6, 20 * np.log10(np.abs(out)), label=f"{corner} (code {code})")
        bottom.semilogx(freq_in / 1e6, np.abs(z_in), label=corner)
    top.axhline(66, color="grey", linestyle=":")
    top.set_ylabel("|Zt| (dBOhm)")
    top.set_ylim(50, 75)
    top.legend(fontsize=8)
    top.grid(True, which="both", alpha=0.3)
    bottom.set_ylabel("|Zin| (Ohm)")
    bottom.set_xlabel("frequency (MHz)")
    bottom.set_ylim(0, 150)
    bottom.set_xlim(1, 3000)
    bottom.grid(True, which="both", alpha=0.3)
    figure.suptitle("Transimpedance and input impedance, trimmed, core extracted")
    save(figure, "transimpedance.png")


def corner_curves(curve, limit, label, title, name):
    """One curve a corner against frequency, with the specification's limit dotted."""
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in LOCKED_CORNERS:
        freq, values = curve(corner)
        axis.semilogx(freq / 1e6, values, label=corner)
    axis.axhline(limit, color="grey", linestyle=":")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel(label)
    axis.legend(fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(title)
    save(figure, name)


def noise():
    def curve(corner):
        freq, density = figures.read(folder("noise", corner), "noise.txt", "inoise_spectrum")
        return freq, np.abs(density) * 1e12
    corner_curves(curve, 20, "input-referred noise (pA/rtHz)",
                  "Input-referred noise current, trimmed, core extracted", "noise.png")


def supply_rejection():
    def curve(corner):
        freq, out, _, supply = figures.read(folder("psr", corner), "psr.txt", "v(out)", "v(in)", "v(vdd)")
        return freq, 20 * np.log10(np.abs(out / supply))
    corner_curves(curve, -20, "supply to output (dB)", "Supply rejection, trimmed, core extracted", "psr.png")


def eye(results):
    opening = {corner: results[("link", corner)]["eye_pct"] for corner in LOCKED_CORNERS}
    worst = min(opening, key=opening.get)
    shown = ["tt"] if worst == "tt" else ["tt", worst]
    figure, axes = plt.subplots(1, len(shown), figsize=(4 * len(shown), 3.5), sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], shown):
        time, out = figures.read(folder("link", corner), "link.txt", "v(out)")
        judged = time > START + 8 * BIT_TIME
        phase = np.mod(time[judged] - START, 2 * BIT_TIME)
        axis.plot(phase * 1e9, out[judged] * 1e3, ",", alpha=0.5)
        axis.set_xlabel("time in two bits (ns)")
        axis.set_title(f"{corner}: {opening[corner]:.1f}% open", fontsize=10)
    axes[0][0].set_ylabel("out (mV)")
    figure.suptitle("155 Mb/s PRBS-7, 10 to 60 uA, core extracted")
    save(figure, "eye.png")


def photodiode(results):
    values = results[("photodiode", "tt")]
    bandwidth = [values[f"bw_{picofarads}pf_mhz"] for picofarads in PHOTODIODE_PF]
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(PHOTODIODE_PF, bandwidth, "o-", label=f"rebcon, tt, code {int(values['code'])}")
    axis.plot(PAPER_PF, PAPER_MHZ, "s--", label="CCII buffer alone, source paper (2 V)")
    axis.axhline(100, color="grey", linestyle=":")
    axis.set_xlabel("photodiode capacitance (pF)")
    axis.set_ylabel("-3 dB bandwidth (MHz)")
    axis.set_ylim(0, None)
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.set_title("Bandwidth against photodiode capacitance, core extracted")
    save(figure, "bandwidth_photodiode.png")


def trim_codes():
    out = OUT / "trim_codes"
    try:
        sim("input", "tt", out, samples=TRIM_SAMPLES, schematic=True)
    except SimulationError as error:
        print(f"signoff sim reported: {error}", file=sys.stderr)
    codes = []
    for _, run_folder in samples(out, "input", "tt"):
        codes.append(int(read_run(run_folder)["code"]))
    if len(codes) != TRIM_SAMPLES:
        raise SimulationError(f"{len(codes)} of {TRIM_SAMPLES} samples gave a code")
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.hist(codes, bins=np.arange(17) - 0.5, rwidth=0.8)
    axis.set_xticks(range(16))
    axis.set_xlabel("trim code")
    axis.set_ylabel("samples")
    axis.set_title(f"Tester's code over {TRIM_SAMPLES} mismatch samples, schematic")
    save(figure, "trim_codes.png")


def layouts():
    for cell in ("ccii", "rcomp"):
        subprocess.run([sys.executable, str(ROOT / "layout" / "picture.py"), cell], cwd=ROOT, check=True)
        print(f"wrote doc/layout_{cell}.png")


def main():
    results = fresh_runs()
    transimpedance(results)
    noise()
    supply_rejection()
    eye(results)
    photodiode(results)
    trim_codes()
    layouts()


if __name__ == "__main__":
    main()

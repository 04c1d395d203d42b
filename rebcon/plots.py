"""Datasheet plots: python3 -m rebcon.plots writes doc/*.png from fresh signoff sim runs (drawn cells extracted)."""

from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import figures
from .prbs import BIT_TIME, START
from .report import BUILD, LOCKED_CORNERS, workers
from .sim import sim
from .spice import ROOT

DOC = ROOT / "doc"


def trimmed_ac(corner):
    folders = {}
    for name in ("ac", "input"):
        out = BUILD / "plots" / corner / name
        values = sim(name, corner, out, samples=0)
        folders[name] = out / "spec" / name / corner
    freq, out = figures.read(folders["ac"], "ac.txt", "v(out)")
    freq_in, z_in = figures.read(folders["input"], "input.txt", "v(in)")
    return corner, int(values["code"]), freq, out, freq_in, z_in


def link_run():
    out = BUILD / "plots" / "link"
    sim("link", "tt", out, samples=0)
    return figures.read(out / "spec" / "link" / "tt", "link.txt", "v(out)")


def main():
    with ThreadPoolExecutor(workers()) as pool:
        runs = list(pool.map(trimmed_ac, LOCKED_CORNERS))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner, code, freq, out, freq_in, z_in in runs:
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
    figure.suptitle("rebcon transimpedance and input impedance, trimmed, core extracted")
    figure.tight_layout()
    figure.savefig(DOC / "transimpedance.png", dpi=80)

    time, out = link_run()
    figure, axis = plt.subplots(figsize=(6, 4))
    judged = time > START + 8 * BIT_TIME
    phase = np.mod(time[judged] - START, 2 * BIT_TIME)
    axis.plot(phase * 1e9, out[judged] * 1e3, ",", alpha=0.5)
    axis.set_xlabel("time in two bits (ns)")
    axis.set_ylabel("out (mV)")
    axis.set_title("155 Mb/s PRBS-7, 10 to 60 uA, tt, core extracted")
    figure.tight_layout()
    figure.savefig(DOC / "eye.png", dpi=80)
    print("wrote doc/transimpedance.png and doc/eye.png")


if __name__ == "__main__":
    main()

"""Runs through `signoff sim`, so that corners, model headers and benches come from the configuration."""

import os
import subprocess
import tomllib
from pathlib import Path

from .spice import ROOT, SimulationError, figures

CONFIG = ROOT / "signoff" / "rebcon.toml"
RECORDS = ROOT / "benches" / "records.toml"


def sim(bench, corner, out, config=CONFIG, samples=None, at=None, environment=None, schematic=False):
    """One bench at one corner in its own folder; samples=0 leaves out the mismatch samples
    that a row of the bench would otherwise draw.

    Returns the figures of the nominal run, read from the run folder's logs.
    signoff sim exits non-zero when a row is missed too; that run still has its
    figures, and only a run without them is an error.
    """
    out = Path(out)
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(out)]
    if samples is not None:
        command += ["--samples", str(samples)]
    if schematic:
        command.append("--schematic")
    if at:
        command += ["--at", ",".join(f"{key}={value}" for key, value in at.items())]
    env = dict(os.environ, **(environment or {}))
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    out.mkdir(parents=True, exist_ok=True)
    (out / "signoff_sim.log").write_text(result.stdout + result.stderr)
    try:
        return read_run(out / "spec" / bench / corner)
    except SimulationError as error:
        raise SimulationError(f"signoff sim {bench} --corner {corner} exited with {result.returncode} "
                              f"and left no figures ({error}); see {out / 'signoff_sim.log'}") from None


def read_run(folder):
    """The figures of one run folder: a command bench's command.log or a deck's post.log."""
    folder = Path(folder)
    for name in ("command.log", "post.log"):
        path = folder / name
        if path.is_file():
            found = figures(path.read_text())
            if not found:
                raise SimulationError(f"{path} holds no figures")
            return found
    raise SimulationError(f"{folder} has no command.log or post.log")


def verdicts(out):
    """The lines in which signoff sim itself judged rows, as it printed them."""
    path = Path(out) / "signoff_sim.log"
    if not path.is_file():
        raise SimulationError(f"no {path}")
    return [line.strip() for line in path.read_text().splitlines() if line.startswith("row ")]


def samples(out, bench, corner):
    """The run folder of every mismatch sample of a run made with samples, by sample number."""
    base = Path(out) / "spec" / bench
    folders = sorted(base.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise SimulationError(f"no samples under {base}")
    return [(int(folder.name.rsplit("_", 1)[1]), folder) for folder in folders]


def bench_names(config=CONFIG):
    """The benches of a configuration and of the files it includes, in their order."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    names = bench_names(ROOT / data["include"]) if "include" in data else []
    return names + [bench["name"] for bench in data.get("bench", []) if bench["name"] not in names]

"""Running ngspice decks and reading what they write."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
# "source stepping failed" is ngspice's last word before it silently takes a transient's
# first point as the operating point, which leaves slow filter nodes unsettled.
FATAL = re.compile(r"^(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|is not available|source stepping failed", re.IGNORECASE)


class SimulationError(RuntimeError):
    """ngspice did not run to the end, or did not write what was asked."""


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models cannot be found")
    kit = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (kit / "models" / "cornerMOSlv.lib").is_file():
        raise SimulationError(f"no ihp-sg13g2 model files under {kit}")
    return kit


def prepare(folder):
    """Make a run folder with a start-up file beside the deck.

    Under the sign-off run it is the run's own, which also loads the configuration's
    compiled Verilog-A; elsewhere it is the kit's.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit_root() / ".spiceinit"
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and (Path(given) / ".spiceinit").is_file():
        init = Path(given) / ".spiceinit"
    if init.resolve() != (folder / ".spiceinit").resolve():
        shutil.copyfile(init, folder / ".spiceinit")
    return folder


KLU = re.compile(r"^\.option klu\s*$", re.IGNORECASE | re.MULTILINE)


def run(deck, folder, name):
    """Write deck as folder/name.sp, run it in batch mode and return its log.

    KLU's operating point fails on a few mismatch samples where the default solver
    converges, so a deck that asks for KLU and fails is run once more without it.
    """
    try:
        return _run_once(deck, folder, name)
    except SimulationError:
        if not KLU.search(deck):
            raise
        return _run_once(KLU.sub("* default solver, after KLU failed on this deck", deck), folder, name)


def _run_once(deck, folder, name):
    folder = prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {path}")
    bad = [line for line in log.splitlines() if FATAL.search(line.strip())]
    if bad:
        raise SimulationError(f"ngspice reported '{bad[0].strip()}' on {path}")
    return log


def figures(text):
    """The 'name = value' lines of a log, as floats. A garbled value is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            raise SimulationError(f"unreadable value in '{line.strip()}'") from None
    return found


def table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of vectors; a vector named twice in the header
    is complex (real and imaginary columns).
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise SimulationError(f"{path.name} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SimulationError(f"{path.name} holds a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path.name}: {len(names)} names but rows of another width")
    scale = data[:, 0]
    vectors = {}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds nan or inf")
    return scale, vectors

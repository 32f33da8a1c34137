"""Block benches of the model"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
MIRROR = ROOT / "bench" / "mirror.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class DeckError(Exception):
    pass


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise DeckError(f"not run by signoff: {', '.join(missing)} unset")
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.name = environ["SIGNOFF_CORNER"]
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.vdd = float(environ["SIGNOFF_VDD"])

        # Only the crossings set these, so the benches' own defaults stand otherwise.
        self.vocm = float(environ.get("SIGNOFF_VOCM_REF", "0.9"))
        self.icm = float(environ.get("SIGNOFF_ICM", "0"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise DeckError(f"{path} is missing")


def run(corner, template, name, params=None, lines=(), control=(), seed=None):
    """Write a deck from a template of model/ and run it in the corner's folder.

    lines go in after the includes and control ahead of the template's
    .endc. Returns the figures that the deck echoes as "name = value".
    """
    body = (HERE / template).read_text().splitlines()
    if control:
        end = body.index(".endc")
        body[end:end] = list(control)
    settings = [f".include {corner.header}", f".include {corner.netlist}", f".include {MIRROR}",
                f".include {HERE / 'ota_servo.spice'}"]
    settings += [f".param {key}={value!r}" for key, value in
                 {"vocm_ref": corner.vocm, "icm": corner.icm, **(params or {})}.items()]
    # ngspice keeps the first seed it reads, so a sample's own goes first.
    if seed is not None:
        settings.insert(0, f".option seed={seed}")
    deck = [body[0], *settings, *lines, *body[1:]]
    path = corner.folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")

    print(f"model: running {path.name}", file=sys.stderr, flush=True)
    environ = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, env=environ,
                            capture_output=True, text=True)
    log = corner.folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    failed = re.search(r"^(Error|.*[Ee]rror:|.*simulation\(s\) aborted|.*no convergence)",
                       result.stdout + result.stderr, re.MULTILINE)
    if result.returncode != 0 or failed:
        raise DeckError(f"{path.name} failed, see {log}")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise DeckError(f"{path.name}: unreadable figure {line!r}") from error
    return figures


def table(corner, name, columns):
    """A wrdata table of real and imaginary columns as complex vectors."""
    path = corner.folder / name
    if not path.is_file():
        raise DeckError(f"{path} is missing")
    with path.open() as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if not header or header[0] != "frequency":
        raise DeckError(f"{path}: no vector names on the first line")
    vectors = {"frequency": data[:, 0]}
    for column in columns:
        if column not in header:
            raise DeckError(f"{path}: no column {column}")
        index = header.index(column)
        vectors[column] = data[:, index] + 1j * data[:, index + 1]
    return vectors

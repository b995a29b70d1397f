"""Running ngspice decks in a sign-off run folder."""

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import rawfile

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
BENCHES = ROOT / "benches"

# Cells above the leaf blocks that signoff lists; the decks include them.
HIGHER_CELLS = ["wave_c1", "wave_l2", "wave_c3", "wave_core", "shelf_ladder"]

# Cells that the drawn core replaces: signoff hands its extracted netlist
# in place of these schematics.
CORE_CELLS = ["wave_c1", "wave_l2", "wave_c3", "wave_core"]


def defined_cells(text):
    """Names of the subcircuits that a netlist defines."""
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def higher_cells(netlist_text):
    """The higher cells a deck must include beside the given netlist."""
    if "wave_core" in defined_cells(netlist_text):
        return [cell for cell in HIGHER_CELLS if cell not in CORE_CELLS]
    return list(HIGHER_CELLS)

ERROR_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error\b",
        r"\berror:",
        r"could not find a valid modelname",
        r"singular matrix",
        r"timestep too small",
        r"no convergence",
        r"simulation\(s\) aborted",
        r"unknown subckt",
        r"unable to find definition",
    )
]


class SimulationError(RuntimeError):
    """An ngspice run failed or printed an error."""


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    vcm: float
    vref: float
    seed: int


def corner_from_environment():
    """Read the corner that signoff sets in the environment."""
    try:
        return Corner(
            name=os.environ["SIGNOFF_CORNER"],
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            vcm=float(os.environ["SIGNOFF_VCM"]),
            vref=float(os.environ["SIGNOFF_VREF"]),
            seed=int(os.environ.get("SIGNOFF_SEED") or 0),
        )
    except KeyError as error:
        raise SimulationError(f"signoff environment variable {error.args[0]} is not set") from error


class RunFolder:
    """A folder holding the header, the cells and the decks of one bench run."""

    def __init__(self, folder=None, header=None, netlist=None):
        self.folder = Path(folder or os.environ.get("SIGNOFF_DIR") or ".").resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        header = header or os.environ.get("SIGNOFF_HEADER")
        netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
        if not header or not Path(header).is_file():
            raise SimulationError(f"model header {header!r} is missing")
        if not netlist or not Path(netlist).is_file():
            raise SimulationError(f"cell netlist {netlist!r} is missing")

        # copy the header and collect the cells; signoff names its own files header.spice and cells.spice
        target = self.folder / "header.spice"
        if not target.exists() or not target.samefile(header):
            shutil.copyfile(header, target)
        self.netlist = Path(netlist).resolve()
        self.higher = higher_cells(self.netlist.read_text())
        lines = [f".include {self.netlist}"]
        for cell in self.higher:
            lines.append(f".include {CELLS / (cell + '.spice')}")
        (self.folder / "design.spice").write_text("\n".join(lines) + "\n")
        self.runs = 0

    def run(self, deck, params=None, name=None, extra=""):
        """Run a bench deck with the given parameters; return the run's log text."""
        deck = Path(deck)
        if not deck.is_absolute():
            deck = BENCHES / deck
        text = deck.read_text()
        self.runs += 1
        name = name or f"{deck.stem}_{self.runs:03d}"
        params = params or {}
        param_lines = [f".param {key}={value}" for key, value in params.items()]
        (self.folder / "params.spice").write_text("\n".join(param_lines) + "\n" + extra)
        run_deck = self.folder / f"{name}.sp"
        run_deck.write_text(text)

        # Delete the raw files of earlier runs, so that a run that writes nothing
        # cannot hand a stale waveform to the measurement.
        for stale in self.folder.glob("*.raw"):
            stale.unlink()
        log_path = self.folder / f"{name}.log"
        print(f"  ngspice {name} {' '.join(f'{k}={v}' for k, v in params.items())}", file=sys.stderr, flush=True)
        try:
            result = subprocess.run(
                ["ngspice", "-b", run_deck.name],
                cwd=self.folder,
                capture_output=True,
                text=True,
                timeout=1800,
            )
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"ngspice {name} timed out") from error
        except FileNotFoundError as error:
            raise SimulationError("ngspice is not on PATH") from error
        log = result.stdout + result.stderr
        log_path.write_text(log)
        if result.returncode != 0:
            raise SimulationError(f"ngspice {name} exited with {result.returncode}; see {log_path}")
        for line in log.splitlines():
            if any(pattern.search(line) for pattern in ERROR_PATTERNS):
                raise SimulationError(f"ngspice {name}: {line.strip()} (see {log_path})")
        return log

    def raw(self, filename, plot=""):
        return rawfile.read_plot(self.folder / filename, plot)


def code_params(code):
    """Split a 5-bit tuning code into pin levels for the decks."""
    if not 0 <= code <= 31:
        raise ValueError(f"tuning code {code} is outside 0..31")
    return {f"code{bit}": (code >> bit) & 1 for bit in range(5)}

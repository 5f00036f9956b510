"""Block decks through ngspice, on the corner's header and netlist that signoff writes for a command bench."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gleq.measure.waveform import MeasureError, read_table

FAILURE = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted|run simulation\(s\) aborted|"
                     r"no such vector|can't evaluate|measure .* failed|singular matrix", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+(?:nan|inf)?)\s*$")


class SimulationError(RuntimeError):
    """A block run that did not give its results."""


@dataclass
class Setting:
    """Where and at which corner the block decks run."""

    root: Path
    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    vddd: float

    @classmethod
    def from_environment(cls, root=None, folder=None):
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDD"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not started by signoff: {', '.join(missing)} unset")
        return cls(root=Path(root or os.getcwd()).resolve(),
                   folder=Path(folder or os.environ["SIGNOFF_DIR"]).resolve(),
                   header=Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                   netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                   corner=os.environ["SIGNOFF_CORNER"],
                   vdd=float(os.environ["SIGNOFF_VDD"]),
                   vddd=float(os.environ["SIGNOFF_VDDD"]))

    @classmethod
    def from_folder(cls, folder, root, out=None):
        """A setting from an earlier run's folder, which keeps its header and netlist."""
        folder = Path(folder).resolve()
        header, netlist = folder / "header.spice", folder / "cells.spice"
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")
        params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", header.read_text(), re.MULTILINE))
        corner = header.read_text().splitlines()[0].lstrip("* ").strip()
        if "vdd" not in params or "vddd" not in params:
            raise SimulationError(f"{header}: no .param vdd or vddd")
        return cls(root=Path(root).resolve(), folder=Path(out or folder).resolve(), header=header, netlist=netlist,
                   corner=corner, vdd=float(params["vdd"]), vddd=float(params["vddd"]))

    def deck(self, title, body):
        """A deck on the corner's models and the listed cells; the corner's parameters are stated last too."""
        corner = f".param vdd={self.vdd:g} vddd={self.vddd:g}"
        return "\n".join([f"* {title}", f".include {self.header}", f".include {self.netlist}", body, corner,
                          ".end", ""])


def init_lines(root):
    """The [spice] init lines of the sign-off configuration, so that block runs match the benches."""
    with open(Path(root) / "signoff" / "gleq.toml", "rb") as handle:
        return tomllib.load(handle).get("spice", {}).get("init", [])


def osdi_files(header):
    """The kit's compiled device models, beside the model libraries that the header names."""
    text = Path(header).read_text()
    found = re.search(r"^\.lib\s+(\S+)/models/\S+", text, re.MULTILINE)
    if not found:
        raise SimulationError(f"{header}: no model library")
    files = sorted((Path(found.group(1)) / "osdi").glob("*.osdi"))
    if not files:
        raise SimulationError(f"{found.group(1)}/osdi: no compiled models")
    return files


def prepare(folder, setting):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi_files(setting.header)]
    lines += init_lines(setting.root)
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def start(folder, name, text):
    """Writes NAME.sp and starts ngspice on it; the log goes to NAME.log."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    process.name, process.folder, process.log = name, folder, log
    return process


def finish(process):
    """Waits for a run and returns its log; a non-zero exit or an error line in the log fails it."""
    code = process.wait()
    process.log.close()
    text = (process.folder / f"{process.name}.log").read_text(errors="replace").replace("\r", "\n")
    bad = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if code != 0 or bad:
        reason = bad[0] if bad else f"ngspice exited with {code}"
        raise SimulationError(f"{process.folder / process.name}.sp: {reason}")
    return text


def run(folder, name, text):
    return finish(start(folder, name, text))


def printed(log, name):
    """The last value that a log printed under a name."""
    values = [match.group(2) for match in map(FIGURE.match, log.splitlines()) if match and match.group(1) == name]
    if not values:
        raise SimulationError(f"the run printed no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise SimulationError(f"{name} = {values[-1]} is not a number") from None


def table(folder, name, columns):
    try:
        return read_table(Path(folder) / name, columns)
    except MeasureError as error:
        raise SimulationError(str(error)) from None

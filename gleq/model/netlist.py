"""What the model reads from the cells' own netlists: one half's signal path and the devices' sizes."""

import re
from dataclasses import dataclass
from pathlib import Path

QUIESCENT_LOOP = ("gleq_lsu", "gleq_cp", "gleq_buf")
SIGNAL_PORTS = "in out fb vag vcorr nb pb cmpp cmpn vddo vsso vdd vddd vss"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    """A cell file that the model can't read."""


def logical_lines(text):
    """Lines with continuations joined and '$' and '*' comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt(text, name):
    lines = logical_lines(text)
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} definitions of {name}")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return lines[starts[0]], body
        body.append(line)
    raise NetlistError(f"{name} has no .ends")


def half_without(text, blocks, where="gleq_half"):
    """gleq_half's lines without its instances of the named blocks, one each, and the nets that the rest uses."""
    _, body = subckt(text, "gleq_half")
    kept, dropped = [], []
    for line in body:
        words = line.split()
        cell = next((word for word in reversed(words) if "=" not in word), "")
        (dropped if words[0].lower().startswith("x") and cell in blocks else kept).append(line)
    if sorted(line.split()[-1] for line in dropped) != sorted(blocks):
        raise NetlistError(f"{where}: expected one each of {', '.join(blocks)} in gleq_half")
    nodes = {word for line in kept for word in line.split()[1:] if "=" not in word}
    return kept, nodes


def signal_path(path):
    """gleq_half without its quiescent-current loop, VCORR a port: the main and local loops alone."""
    kept, nodes = half_without(Path(path).read_text(), QUIESCENT_LOOP, str(path))
    if "vcorr" not in nodes:
        raise NetlistError(f"{path}: no vcorr on the signal path")
    loose = {"hold", "rep", "up", "dn", "fast", "preset"} & nodes
    if loose:
        raise NetlistError(f"{path}: the signal path reaches {', '.join(sorted(loose))}")
    return "\n".join([f".subckt gleq_signal {SIGNAL_PORTS}", *kept, ".ends gleq_signal"])


def value(word):
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not found:
        raise NetlistError(f"not a value: {word}")
    return float(found.group(1)) * SCALE.get(found.group(2) or "", 1.0)


@dataclass
class Device:
    name: str
    model: str
    width_um: float
    length_um: float

    @property
    def area_um2(self):
        return self.width_um * self.length_um


def devices(path, cell):
    """The MOS devices of a cell by instance name; w is the total width over all fingers."""
    _, body = subckt(Path(path).read_text(), cell)
    found = {}
    for line in body:
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        models = [word for word in words[1:] if "=" not in word and word.startswith("sg13_")]
        if models and "w" in params and "l" in params:
            found[words[0].lower()] = Device(words[0].lower(), models[-1], value(params["w"]) * 1e6,
                                             value(params["l"]) * 1e6)
    if not found:
        raise NetlistError(f"{path}: no MOS devices in {cell}")
    return found

"""A command bench for a feedback loop inside a cell: its loop gain by double injection at a break that the
cell's own netlist is opened at, and its margins by gleq.measure.pm.

The named devices' gates leave the net at the break for a copy of it (NET_break), joined back by a 0 V source
(vprobe_NET, from the copy to the net) and fed by a 0 A current source into the net (iprobe_NET). The opened
cell is the same circuit as the cell, under the same name, until the deck gives one of the two sources an AC
magnitude, so the deck instantiates it as it would the cell. A drawn cell is opened in its schematic, since its
extracted netlist is flat.
"""

import argparse
import dataclasses
import sys
from pathlib import Path

from gleq.measure import pm
from gleq.measure.waveform import MeasureError
from gleq.model import spice
from gleq.model.netlist import NetlistError, half_without, subckt
from gleq.model.spice import SimulationError

HELD_PORTS = "in out fb vag hold nb pb cmpp cmpn vddo vsso vdd vddd vss"
PUMP = ("gleq_lsu", "gleq_cp")


def parse_break(text):
    """CELL:NET:DEVICE[,DEVICE...]"""
    parts = text.split(":")
    if len(parts) != 3 or not all(parts) or not all(parts[2].split(",")):
        raise NetlistError(f"a break is CELL:NET:DEVICE[,DEVICE], not {text!r}")
    return parts[0], parts[1], [device.lower() for device in parts[2].split(",")]


def open_cell(text, cell, breaks):
    """The cell's .subckt, under its own name, with each (net, devices) break made."""
    header, body = subckt(text, cell)
    lines = list(body)
    nets = {word for line in lines for word in line.split()[1:] if "=" not in word}
    for net, devices in breaks:
        copy = f"{net}_break"
        if net not in nets:
            raise NetlistError(f"{cell} has no net {net}")
        if copy in nets:
            raise NetlistError(f"{cell} already has a net {copy}")
        for device in devices:
            found = [i for i, line in enumerate(lines) if line.split()[0].lower() == device]
            if len(found) != 1:
                raise NetlistError(f"{cell} has {len(found)} devices named {device}")
            words = lines[found[0]].split()
            # a MOS instance of the kit: name, drain, gate, source, bulk, model
            if len(words) < 6 or words[2] != net:
                raise NetlistError(f"the gate of {device} in {cell} is not on {net}")
            words[2] = copy
            lines[found[0]] = " ".join(words)
        lines += [f"vprobe_{net} {copy} {net} dc 0 ac 0", f"iprobe_{net} 0 {net} dc 0 ac 0"]
    return "\n".join([header, *lines, f".ends {cell}"])


def replace_subckt(text, cell, opened):
    """The netlist with the cell's definition replaced by the opened one, or the opened one added."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell]]
    if len(starts) > 1:
        raise NetlistError(f"{len(starts)} definitions of {cell}")
    if not starts:
        return text.rstrip("\n") + "\n" + opened + "\n"
    ends = [i for i in range(starts[0], len(lines)) if lines[i].lower().startswith(".ends")]
    if not ends:
        raise NetlistError(f"{cell} has no .ends")
    return "\n".join(lines[:starts[0]] + opened.splitlines() + lines[ends[0] + 1:]) + "\n"


def held_half(text):
    """gleq_half without its charge pump and level shifters, HOLD a port for a bench source (gleq_half_held).

    A source on HOLD stands in for the pump, as in the main loop's AC benches, and the operating point then
    converges in a third of the time that it takes with the pump's switches in the circuit.
    """
    kept, nodes = half_without(text, PUMP)
    if "hold" not in nodes:
        raise NetlistError("gleq_half has no hold net outside its pump")
    loose = {"up", "dn", "fast", "preset"} & nodes
    if loose:
        raise NetlistError(f"gleq_half reaches {', '.join(sorted(loose))} outside its pump")
    return "\n".join([f".subckt gleq_half_held {HELD_PORTS}", *kept, ".ends gleq_half_held"])


def deck_body(path):
    """A bench deck's title and body: .end dropped, and its includes made absolute, since it runs elsewhere."""
    path = Path(path).resolve()
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise NetlistError(f"{path}: no title line")
    body = []
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".end"]:
            break
        if words[:1] == [".include"] and len(words) == 2:
            line = f".include {(path.parent / words[1]).resolve()}"
        body.append(line)
    return lines[0].lstrip("* ").strip(), "\n".join(body)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop gain and margins of a loop inside a cell")
    parser.add_argument("deck", type=Path, help="the bench deck, which writes loop_CASE.txt for each case")
    parser.add_argument("--break", dest="breaks", action="append", required=True, type=str,
                        help="CELL:NET:DEVICE[,DEVICE]: the devices whose gates leave NET for its copy")
    parser.add_argument("--schematic", action="append", default=[],
                        help="a cell to open in cells/CELL.spice instead of the configuration's netlist")
    parser.add_argument("--held-half", action="store_true",
                        help="add gleq_half_held, the half of cells/gleq_half.spice with HOLD from the bench")
    parser.add_argument("--cases", nargs="+", required=True, help="the cases that the deck writes")
    args = parser.parse_args(argv)

    try:
        setting = spice.Setting.from_environment()
        netlist = setting.netlist.read_text()
        cells = {}
        for text in args.breaks:
            cell, net, devices = parse_break(text)
            cells.setdefault(cell, []).append((net, devices))
        for cell, breaks in cells.items():
            source = (setting.root / "cells" / f"{cell}.spice").read_text() if cell in args.schematic else netlist
            netlist = replace_subckt(netlist, cell, open_cell(source, cell, breaks))
        if args.held_half:
            netlist += held_half((setting.root / "cells" / "gleq_half.spice").read_text()) + "\n"
        folder = spice.prepare(setting.folder, setting)
        (folder / "opened.spice").write_text(netlist)
        setting = dataclasses.replace(setting, netlist=folder / "opened.spice")
        title, body = deck_body(args.deck)
        log = spice.run(folder, "loop", setting.deck(title, body))
        cases = {}
        for name in args.cases:
            path = folder / f"loop_{name}.txt"
            try:
                cases[name] = pm.margins(*pm.read_loop(path))
            except MeasureError as error:
                raise MeasureError(f"{path.name}: {error}") from None
    except (SimulationError, MeasureError, NetlistError, OSError) as error:
        print(f"error: {error}")
        return 1
    for line in log.splitlines():
        if spice.FIGURE.match(line):
            print(line.strip())
    print("\n".join(pm.report(cases)))
    return 0


if __name__ == "__main__":
    sys.exit(main())

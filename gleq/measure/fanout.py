"""Flops that an input port reaches through combinational cells alone, in a flat gate-level netlist."""

import argparse
import re
import sys
from pathlib import Path

SEQUENTIAL_GROUPS = {"ff", "latch", "ff_bank", "latch_bank", "statetable"}

LIBERTY_TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)
VERILOG_NOISE = re.compile(r"/\*.*?\*/|\(\*.*?\*\)|//[^\n]*", re.S)
INSTANCE = re.compile(r"^([A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)$", re.S)
CONNECTION = re.compile(r"\.([A-Za-z_]\w*)\s*\(([^()]*)\)")
CONSTANT = re.compile(r"^\d*'[bBhHdDoO][0-9a-fA-FxXzZ_]+$|^\d+$")
DECLARATION = re.compile(r"^(input|output|inout|wire)\b\s*(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$", re.S)


class NetlistError(ValueError):
    """A netlist or library that can't give a count: missing, truncated, garbled or not flat."""


class Cell:
    def __init__(self, name):
        self.name = name
        self.inputs = set()
        self.outputs = set()
        self.sequential = False


def _liberty_tokens(text):
    for match in LIBERTY_TOKEN.finditer(text):
        token = match.group()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        yield token.strip('"') if token.startswith('"') else token


def read_liberty(path):
    """Each cell's input and output pins, and whether it stores state."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    tokens = list(_liberty_tokens(path.read_text(errors="replace")))
    cells = {}
    # kinds of the open groups
    stack = []
    cell = pin = None
    direction = None
    position = 0
    while position < len(tokens):
        token = tokens[position]
        if token == "}":
            if not stack:
                raise NetlistError(f"{path}: unbalanced braces")
            kind = stack.pop()
            if kind == "pin" and pin is not None:
                if direction == "input":
                    cell.inputs.add(pin)
                elif direction in ("output", "inout"):
                    cell.outputs.add(pin)
                    if direction == "inout":
                        cell.inputs.add(pin)
                pin = None
            elif kind == "cell":
                cells[cell.name] = cell
                cell = None
            position += 1
            continue
        following = tokens[position + 1] if position + 1 < len(tokens) else None
        if following == ":":
            if token == "direction" and pin is not None:
                direction = tokens[position + 2] if position + 2 < len(tokens) else None
            # the closing semicolon is optional
            position += 4 if position + 3 < len(tokens) and tokens[position + 3] == ";" else 3
            continue
        if following == "(":
            try:
                close = tokens.index(")", position)
            except ValueError:
                raise NetlistError(f"{path}: unclosed '(' after {token}") from None
            arguments = [word for word in tokens[position + 2:close] if word != ","]
            after = tokens[close + 1] if close + 1 < len(tokens) else None
            if after == "{":
                name = arguments[0] if arguments else ""
                if token == "cell":
                    cell = Cell(name)
                elif token == "pin" and cell is not None and stack and stack[-1] == "cell":
                    pin, direction = name, None
                elif token in SEQUENTIAL_GROUPS and cell is not None:
                    cell.sequential = True
                stack.append(token)
                position = close + 2
            else:
                position = close + (2 if after == ";" else 1)
            continue
        raise NetlistError(f"{path}: unexpected {token!r} near token {position}")
    if stack:
        raise NetlistError(f"{path}: {len(stack)} groups left open")
    if not cells:
        raise NetlistError(f"{path}: no cells")
    return cells


def _net(expression):
    """A connection's net: escaped names and bit selects written one way; None for a constant or nothing."""
    text = expression.strip()
    if not text or CONSTANT.match(text):
        return None
    if text.startswith("{"):
        raise NetlistError(f"concatenation {text[:60]!r} on a cell pin")
    if text.startswith("\\"):
        name, _, rest = text[1:].partition(" ")
        text = name + rest.strip()
    text = re.sub(r"\s+", "", text)
    if not re.fullmatch(r"[^\s\[\]]+(\[\d+\])?", text):
        raise NetlistError(f"unreadable net {expression.strip()[:60]!r}")
    return text


def read_netlist(path):
    """The one module of a flat netlist: its ports, its instances (type, name, pin to net) and its assigns."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    text = VERILOG_NOISE.sub(" ", path.read_text(errors="replace"))
    modules = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\);(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise NetlistError(f"{path}: {len(modules)} modules where a flat netlist has one")
    _, _, body = modules[0]
    ports, instances, assigns = set(), [], []
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        declaration = DECLARATION.match(statement)
        if declaration:
            kind, _, high, low, names = declaration.groups()
            if kind == "wire":
                continue
            for name in (word.strip().lstrip("\\") for word in names.split(",")):
                if high is None:
                    ports.add(name)
                else:
                    step = 1 if int(high) >= int(low) else -1
                    ports.update(f"{name}[{bit}]" for bit in range(int(low), int(high) + step, step))
            continue
        if statement.startswith("assign "):
            left, equals, right = statement[len("assign "):].partition("=")
            if not equals:
                raise NetlistError(f"{path}: unreadable assign {statement[:60]!r}")
            assigns.append((_net(left), _net(right)))
            continue
        instance = INSTANCE.match(statement)
        if not instance:
            raise NetlistError(f"{path}: unreadable statement {statement[:80]!r}")
        kind, name, pins = instance.groups()
        connections = {pin: _net(net) for pin, net in CONNECTION.findall(pins)}
        if not connections and pins.strip():
            raise NetlistError(f"{path}: instance {name} connects no pin by name")
        instances.append((kind, name.lstrip("\\"), connections))
    if not instances:
        raise NetlistError(f"{path}: no cell instances")
    return ports, instances, assigns


def flops_reached(ports, instances, assigns, cells, port):
    """Names of the storage cells whose inputs the port reaches through combinational cells and assigns."""
    if port not in ports:
        raise NetlistError(f"no port {port} among {len(ports)} port bits")
    loads = {}
    for kind, name, connections in instances:
        cell = cells.get(kind)
        if cell is None:
            raise NetlistError(f"instance {name}: cell {kind} is not in the library")
        for pin, net in connections.items():
            if pin not in cell.inputs and pin not in cell.outputs:
                raise NetlistError(f"instance {name}: {kind} has no signal pin {pin}")
            if net is not None and pin in cell.inputs:
                loads.setdefault(net, []).append((cell, name, connections))
    aliases = {}
    for left, right in assigns:
        if left is not None and right is not None:
            aliases.setdefault(right, []).append(left)

    reached, seen, pending = set(), {port}, [port]
    while pending:
        net = pending.pop()
        following = list(aliases.get(net, []))
        for cell, name, connections in loads.get(net, []):
            if cell.sequential:
                reached.add(name)
            else:
                following += [connections[pin] for pin in cell.outputs if connections.get(pin) is not None]
        for successor in following:
            if successor not in seen:
                seen.add(successor)
                pending.append(successor)
    return reached


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the flops that an input port reaches without a flop between")
    parser.add_argument("netlist", type=Path, help="flat gate-level Verilog netlist")
    parser.add_argument("--liberty", type=Path, required=True, help="Liberty file of the netlist's cells")
    parser.add_argument("--port", required=True, help="input port bit, for example 'in[6]'")
    parser.add_argument("--name", default="flops", help="name of the printed figure")
    args = parser.parse_args(argv)
    try:
        cells = read_liberty(args.liberty)
        ports, instances, assigns = read_netlist(args.netlist)
        reached = flops_reached(ports, instances, assigns, cells, args.port)
    except NetlistError as error:
        print(f"fanout: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {len(reached)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

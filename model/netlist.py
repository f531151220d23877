"""Sizes read from SPICE netlists, schematic or extracted."""

import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number such as 36u, 2.4g or 1e-15; units after the scale are ignored."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    params: dict

    def value(self, key):
        if key not in self.params:
            raise NetlistError(f"{self.name} has no {key}=")
        return number(self.params[key])


@dataclass
class Subckt:
    name: str
    ports: list
    params: dict = field(default_factory=dict)
    instances: list = field(default_factory=list)
    lines: list = field(default_factory=list)


def logical_lines(text):
    """Lines with comments removed and continuations joined, lower case."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return [line.lower() for line in joined]


def split_params(words):
    positional, params = [], {}
    text = " ".join(words)
    text = re.sub(r"\s*=\s*", "=", text)
    for word in text.split():
        if "=" in word:
            key, value = word.split("=", 1)
            params[key] = value
        else:
            positional.append(word)
    return positional, params


def parse(text):
    """Every subcircuit in the text, by name. The first definition of a name wins, as in ngspice."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0]
        if head == ".subckt":
            positional, params = split_params(words[1:])
            if len(positional) < 1:
                raise NetlistError(f"subckt without a name: {line!r}")
            current = Subckt(positional[0], positional[1:], params)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f".ends without .subckt: {line!r}")
            found.setdefault(current.name, current)
            current = None
        elif current is not None:
            current.lines.append(line)
            if head == ".param":
                current.params.update(split_params(words[1:])[1])
            elif head.startswith("x"):
                positional, params = split_params(words[1:])
                if len(positional) < 2:
                    raise NetlistError(f"instance without nodes: {line!r}")
                current.instances.append(Instance(head, positional[:-1], positional[-1], params))
    if current is not None:
        raise NetlistError(f"subckt {current.name} has no .ends")
    return found


def read(*paths):
    cells = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: netlist is missing")
        for name, cell in parse(path.read_text()).items():
            cells.setdefault(name, cell)
    return cells


def cell(cells, name):
    if name not in cells:
        raise NetlistError(f"subckt {name} is not in the netlist")
    return cells[name]


# CORE

@dataclass(frozen=True)
class Pair:
    width: float             # total over the fingers of one side
    length: float
    fingers: tuple           # (model, params, drain first) of each dp-side device

    def lines(self, prefix, drain, gate, source, bulk):
        """The dp-side device as instance lines of a deck of its own."""
        found = []
        for k, (model, params, drain_first) in enumerate(self.fingers):
            d, s = (drain, source) if drain_first else (source, drain)
            found.append(f"{prefix}{k} {d} {gate} {s} {bulk} {model} {params}")
        return found


def pair(core):
    """The device from dp to sp with its gate on the core's gate node.

    An extracted pair is a row of one-finger devices whose drain and source
    are drawn either way round, so both orders count.
    """
    def side(drain, source):
        return [i for i in core.instances
                if i.cell.endswith("nmos") and len(i.nodes) == 4 and i.nodes[1] == "gate"
                and {i.nodes[0], i.nodes[2]} == {drain, source}]

    found = side("dp", "sp")
    if not found:
        raise NetlistError(f"{core.name}: no device from dp to sp with its gate on gate")
    lengths = {round(i.value("l") * 1e9, 3) for i in found}
    if len(lengths) != 1:
        raise NetlistError(f"{core.name}: pair fingers of unequal length {sorted(lengths)} nm")
    models = {i.cell for i in found}
    if len(models) != 1:
        raise NetlistError(f"{core.name}: pair of mixed models {sorted(models)}")
    width = sum(i.value("w") for i in found)
    width_other = sum(i.value("w") for i in side("dn", "sn"))
    if abs(width_other - width) > 1e-3 * width:
        raise NetlistError(f"{core.name}: pair sides differ, {width * 1e6:.3f} um on dp and "
                           f"{width_other * 1e6:.3f} um on dn")
    fingers = tuple((i.cell, " ".join(f"{k}={v}" for k, v in i.params.items()), i.nodes[0] == "dp")
                    for i in found)
    return Pair(width, found[0].value("l"), fingers)


# TANK INDUCTORS

@dataclass(frozen=True)
class Inductors:
    l1: float
    l2: float
    q: float
    f_q: float


def inductors(analog, ind):
    """L1 on the drains and L2 on the sources of the parent, Q and its frequency from rocco_ind."""
    default = {k: number(v) for k, v in ind.params.items()}
    for key in ("l", "q", "f0"):
        if key not in default:
            raise NetlistError(f"{ind.name}: no default {key}")

    def value(node):
        found = [i for i in analog.instances if i.cell == ind.name and node in i.nodes]
        if not found:
            raise NetlistError(f"{analog.name}: no {ind.name} on {node}")
        values = {number(i.params.get("l", str(default["l"]))) for i in found}
        qs = {number(i.params.get("q", str(default["q"]))) for i in found}
        if len(values) != 1 or len(qs) != 1:
            raise NetlistError(f"{analog.name}: inductors on {node} differ")
        return values.pop(), qs.pop()

    l1, q1 = value("dp")
    l2, q2 = value("sp")
    for node in ("dn", "sn"):
        if value(node) != value({"dn": "dp", "sn": "sp"}[node]):
            raise NetlistError(f"{analog.name}: the inductors on {node} differ from their pair")
    if q1 != q2:
        raise NetlistError(f"{analog.name}: L1 and L2 have different Q")
    return Inductors(l1, l2, q1, default["f0"])

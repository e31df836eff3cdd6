"""Reading and flattening the SPICE netlists that the model's block simulations start from."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

__all__ = ["NetlistError", "Element", "Subckt", "logical_lines", "read_subckts", "flatten", "spice_number"]

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


class NetlistError(ValueError):
    """A netlist the model needs cannot be read."""


def spice_number(text: str) -> float:
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


@dataclass
class Element:
    name: str              # hierarchical, lower case: xcore.x$82
    nodes: list[str]       # hierarchical net names; ground is "0"
    model: str             # kit subcircuit or model name, or the value of an R, L or C
    params: str            # the instance's parameters, as written

    @property
    def kind(self) -> str:
        return self.name.rsplit(".", 1)[-1][0]

    def line(self, nodes: list[str] | None = None, prefix: str = "") -> str:
        base = self.name.replace(".", "_")
        return " ".join([prefix + base, *(nodes or self.nodes), self.model, self.params]).rstrip()


@dataclass
class Subckt:
    name: str
    ports: list[str]
    lines: list[list[str]]
    params: list[str]      # the defaults on the .subckt line, as name=value


def logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise NetlistError("a continuation line opens the netlist")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def read_subckts(path) -> dict[str, Subckt]:
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    subckts: dict[str, Subckt] = {}
    current: Subckt | None = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}: .subckt {words[1]} inside .subckt {current.name}")
            ports = [w.lower() for w in words[2:] if "=" not in w]
            current = Subckt(words[1].lower(), ports, [], [w for w in words[2:] if "=" in w])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends with no .subckt")
            subckts[current.name] = current
            current = None
        elif current is not None and not head.startswith("."):
            current.lines.append(words)
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    return subckts


def _split_instance(words: list[str], subckts: dict[str, Subckt]) -> tuple[list[str], str, str]:
    letter = words[0][0].lower()
    if letter in "rcl":
        if len(words) < 4:
            raise NetlistError(f"short element line: {' '.join(words)}")
        return words[1:3], words[3], " ".join(words[4:])
    if letter != "x":
        raise NetlistError(f"element kind {letter!r} is not read here: {' '.join(words)}")
    positional = [w for w in words[1:] if "=" not in w]
    if len(positional) < 2:
        raise NetlistError(f"short instance line: {' '.join(words)}")
    model = positional[-1]
    params = " ".join(w for w in words[1:] if "=" in w)
    return positional[:-1], model, params


def flatten(subckts: dict[str, Subckt], top: str, ground: tuple[str, ...] = ("vss", "0")) -> list[Element]:
    """Every leaf element of subcircuit `top`, with hierarchical names; `ground` nets become 0."""
    if top not in subckts:
        raise NetlistError(f"no .subckt {top} in the netlist")
    elements: list[Element] = []

    def walk(cell: Subckt, prefix: str, netmap: dict[str, str]) -> None:
        for words in cell.lines:
            nodes, model, params = _split_instance(words, subckts)
            name = prefix + words[0].lower()
            mapped = [netmap.get(n.lower(), prefix + n.lower().replace("\\", "")) for n in nodes]
            child = subckts.get(model.lower())
            if child is not None:
                if len(child.ports) != len(mapped):
                    raise NetlistError(f"{name}: {len(mapped)} nets for the {len(child.ports)} ports of {child.name}")
                walk(child, name + ".", dict(zip(child.ports, mapped)))
            else:
                elements.append(Element(name, mapped, model, params))

    root = subckts[top]
    walk(root, "", {p: ("0" if p in ground else p) for p in root.ports})
    return elements

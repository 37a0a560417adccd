import dataclasses
from dataclasses import dataclass, field

from . import kit

REGISTRY = {}
SUPPLIES = ("VDD", "VSS")


def length(default, low, high):
    """A size in um, on the kit grid, between low and high inclusive."""
    return field(default=default, metadata={"kind": "length", "low": low, "high": high})


def count(default, low, high):
    return field(default=default, metadata={"kind": "count", "low": low, "high": high})


def choice(default, options):
    return field(default=default, metadata={"kind": "choice", "options": tuple(options)})


def counts(default, low, high, most):
    """A list of whole numbers, each between low and high, with at least one and at most `most` entries."""
    return field(default=default, metadata={"kind": "counts", "low": low, "high": high, "most": most})


def check_length(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number of um, not {type(value).__name__} {value!r}")
    if value < low - 1e-9:
        raise ValueError(f"{name} = {value:g} um is below its limit of {low} um")
    if value > high + 1e-9:
        raise ValueError(f"{name} = {value:g} um is above its limit of {high} um")
    if not kit.on_grid(value):
        raise ValueError(f"{name} = {value:g} um is off the {kit.GRID * 1000:.0f} nm grid")


def check_count(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be a whole number, not {type(value).__name__} {value!r}")
    if value < low:
        raise ValueError(f"{name} = {value} is below its limit of {low}")
    if value > high:
        raise ValueError(f"{name} = {value} is above its limit of {high}")


def check_choice(name, value, options):
    if not isinstance(value, str) or value not in options:
        raise ValueError(f"{name} = {value!r} is not one of {', '.join(options)}")


def check_counts(name, value, low, high, most):
    if isinstance(value, (str, bytes)) or not isinstance(value, (tuple, list)):
        raise ValueError(f"{name} must be a list of whole numbers, not {type(value).__name__} {value!r}")
    if not value:
        raise ValueError(f"{name} is empty; at least one entry is needed")
    if len(value) > most:
        raise ValueError(f"{name} has {len(value)} entries, above its limit of {most}")
    for index, entry in enumerate(value):
        check_count(f"{name}[{index}]", entry, low, high)


@dataclass(frozen=True)
class Cell:
    """Base of every drawn cell: parameters are checked when the object is made."""

    name: str = "cell"

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"cell name must be an identifier, not {self.name!r}")
        for item in dataclasses.fields(self):
            kind = item.metadata.get("kind")
            value = getattr(self, item.name)
            if kind == "length":
                check_length(item.name, value, item.metadata["low"], item.metadata["high"])
            elif kind == "count":
                check_count(item.name, value, item.metadata["low"], item.metadata["high"])
            elif kind == "choice":
                check_choice(item.name, value, item.metadata["options"])
            elif kind == "counts":
                check_counts(item.name, value, item.metadata["low"], item.metadata["high"], item.metadata["most"])
        self.check()

    def check(self):
        """Rules that tie parameters together; a subclass raises ValueError."""

    ports = ()
    directions = {}             # port to LEF direction; the rest are INOUT

    def spice(self):
        raise NotImplementedError

    def draw(self, layout):
        """Draw the cell into a klayout.db.Layout and return the top cell."""
        raise NotImplementedError

    def matched(self, layout):
        """The generator's record of the matched arrays in the drawn cell: their cells and placed instances."""
        return {"cells": {}, "instances": []}


@dataclass(frozen=True)
class Composite(Cell):
    """A cell made of other cells; netlist() gives every instance as (name, cell, nets).

    The nets follow the cell's ports in order. Ports left over at the end must be supplies, and are joined to the
    supply of the same name.
    """

    def netlist(self):
        raise NotImplementedError

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for name, cell, nets in self.netlist():
            rest = lookup(cell).ports[len(nets):]
            if any(port not in SUPPLIES for port in rest):
                raise ValueError(f"{self.name}: instance {name} of {cell} leaves ports {', '.join(rest)} "
                                 "unconnected; only supplies may be left to join by name")
            lines.append(f"{name} {' '.join((*nets, *rest))} {cell}")
        return "\n".join(lines + [".ends", ""])


def hierarchy(name):
    """The cell's name and those of every cell under it, each once, parents first."""
    found = [name]
    cell = lookup(name)
    if isinstance(cell, Composite):
        for _, child, _ in cell.netlist():
            found += [entry for entry in hierarchy(child) if entry not in found]
    return found


def register(cell):
    if cell.name in REGISTRY:
        raise ValueError(f"cell {cell.name} is registered twice")
    REGISTRY[cell.name] = cell
    return cell


def lookup(name):
    if name not in REGISTRY:
        raise KeyError(f"no cell named {name!r}; known cells: {', '.join(sorted(REGISTRY))}")
    return REGISTRY[name]

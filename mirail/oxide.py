"""Worst gate-oxide voltage of the thick- and thin-oxide devices of our cells over a record."""

import re
from collections import namedtuple
from pathlib import Path

import numpy as np

from mirail.measure import MeasurementError

CELLS = Path(__file__).resolve().parents[1] / "cells"

OXIDES = {
    "sg13_hv_nmos": "thick",
    "sg13_hv_pmos": "thick",
    "sg13_lv_nmos": "thin",
    "sg13_lv_pmos": "thin",
}

# ngspice's ground keeps its name at every level, even where a subcircuit's port is called gnd
GLOBAL_NODES = {"0", "gnd"}

INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)
BRACES = re.compile(r"\{[^{}]*\}")

Subcircuit = namedtuple("Subcircuit", "name ports instances source")
Instance = namedtuple("Instance", "name nodes model")

# terminals are node names as ngspice prints them below the chip, e.g. xclamp12.xdrv.n1
Device = namedtuple("Device", "name model oxide drain gate source bulk")

# the worst sample of one oxide: volts, the device's name, its gate node and the node across from it
Worst = namedtuple("Worst", "volts device gate other")


class NetlistError(Exception):
    """A cell file that is missing, unreadable or not the netlist expected."""


COMMENT = re.compile(r"(^|\s)[$;].*$")


def _read(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise NetlistError(f"{path}: no such cell file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read the cell file ({error})") from None


def _lines(text, source):
    """Logical lines of SPICE text in lower case, continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = COMMENT.sub("", raw).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}: line {number} continues nothing")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse(text, source, subcircuits=None):
    """The subcircuits of SPICE text and of the files it includes (relative to source), by name."""
    source = Path(source)
    subcircuits = {} if subcircuits is None else subcircuits
    current = None
    for number, line in _lines(text, source):
        where = f"{source}: line {number}"
        include = INCLUDE.match(line)
        if include:
            path = source.parent / include.group(1).strip("\"'")
            parse(_read(path), path, subcircuits)
            continue

        fields = BRACES.sub("{}", line).split()
        keyword = fields[0]
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current.name}")
            ports = [field for field in fields[2:] if "=" not in field]
            if not ports:
                raise NetlistError(f"{where}: a .subckt needs a name and ports")
            current = Subcircuit(fields[1], ports, [], str(source))
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            if current.name in subcircuits:
                raise NetlistError(f"{where}: {current.name} is defined twice")
            subcircuits[current.name] = current
            current = None
        elif keyword.startswith("x") and current is not None:
            positional = [field for field in fields[1:] if "=" not in field]
            if len(positional) < 2:
                raise NetlistError(f"{where}: instance {keyword} needs nodes and a model")
            current.instances.append(Instance(keyword, positional[:-1], positional[-1]))
    if current is not None:
        raise NetlistError(f"{source}: {current.name} has no .ends")
    return subcircuits


def read(cell, folder=CELLS):
    """The subcircuits of cells/CELL.spice and its includes; the cell's own must be among them."""
    path = Path(folder) / f"{cell}.spice"
    subcircuits = parse(_read(path), path)
    if cell not in subcircuits:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    return subcircuits


def _node(prefix, nets, node):
    if node in GLOBAL_NODES:
        return "0"
    if node in nets:
        return nets[node]
    return f"{prefix}.{node}"


def _flatten(subcircuits, cell, path, nets, found):
    subcircuit = subcircuits[cell]
    for instance in subcircuit.instances:
        name = f"{path}.{instance.name}"
        nodes = [_node(path, nets, node) for node in instance.nodes]
        if instance.model in OXIDES:
            if len(nodes) != 4:
                raise NetlistError(f"{subcircuit.source}: {instance.name} has {len(nodes)} nodes, "
                                   "a MOS has drain, gate, source and bulk")
            found.append(Device(name, instance.model, OXIDES[instance.model], *nodes))
        elif instance.model in subcircuits:
            child = subcircuits[instance.model]
            if len(nodes) != len(child.ports):
                raise NetlistError(f"{subcircuit.source}: {instance.name} has {len(nodes)} nodes, "
                                   f"{child.name} has {len(child.ports)} ports")
            _flatten(subcircuits, child.name, name, dict(zip(child.ports, nodes)), found)
    return found


def _instance(subcircuits, cell, instance, nets):
    ports = subcircuits[cell].ports
    if sorted(nets) != sorted(ports):
        raise NetlistError(f"{cell} has ports {' '.join(ports)}, not {' '.join(nets)}")
    found = _flatten(subcircuits, cell, instance, nets, [])
    if not found:
        raise NetlistError(f"{subcircuits[cell].source}: no sg13 MOS in {cell}")
    return found


def devices(cell, instance, nets, folder=CELLS):
    """Every sg13 MOS inside instance of cell (cells/CELL.spice and its includes), blocks followed.

    nets maps each port of the cell to the node it sits on in the parent. Inner nodes are named
    below instance, as ngspice prints them (xclamp12.xdrv.n1).
    """
    cell = cell.lower()
    nets = {port.lower(): node.lower() for port, node in nets.items()}
    return _instance(read(cell, folder), cell, instance.lower(), nets)


def probed(cells, folder=CELLS):
    """Every sg13 MOS of several cell instances, given as {(cell, instance): nets}, in order."""
    return [device for (cell, instance), nets in cells.items() for device in devices(cell, instance, nets, folder)]


def devices_in(text, subcircuit, cells, folder=CELLS):
    """The devices of every instance of the named cells in one subcircuit of SPICE text, in order.

    Each instance's ports sit on the nets that its line in text gives them.
    """
    parent = parse(text, "deck").get(subcircuit.lower())
    if parent is None:
        raise NetlistError(f"no subcircuit {subcircuit} in the deck")
    found = []
    for instance in parent.instances:
        if instance.model in cells:
            subcircuits = read(instance.model, folder)
            ports = subcircuits[instance.model].ports
            if len(ports) != len(instance.nodes):
                raise NetlistError(f"{instance.name} has {len(instance.nodes)} nodes, "
                                   f"{instance.model} has {len(ports)} ports")
            found += _instance(subcircuits, instance.model, instance.name, dict(zip(ports, instance.nodes)))
    return found


def nodes(devices):
    """Node names that a deck must save to measure these devices, each once, in first-seen order."""
    seen = {}
    for device in devices:
        for node in (device.gate, device.drain, device.source, device.bulk):
            seen.setdefault(node, None)
    return list(seen)


def worst(time, waves, devices, oxide="thin"):
    """Largest |V(gate) - V(terminal)| over the record of the devices of one oxide ("thick" or "thin").

    waves maps node names to voltages at the samples of time. Ties go to the device listed first.
    """
    if oxide not in set(OXIDES.values()):
        raise ValueError(f"oxide is 'thick' or 'thin', not {oxide!r}")
    chosen = [device for device in devices if device.oxide == oxide]
    if not chosen:
        raise MeasurementError(f"no {oxide}-oxide device to measure")
    time = np.asarray(time, dtype=float)
    missing = [node for node in nodes(chosen) if node not in waves]
    if missing:
        raise MeasurementError(f"no waveform of node {', '.join(missing)}")

    best = None
    for device in chosen:
        gate = _wave(waves, device.gate, time)
        for other in (device.drain, device.source, device.bulk):
            volts = float(np.max(np.abs(gate - _wave(waves, other, time))))
            if best is None or volts > best.volts:
                best = Worst(volts, device.name, device.gate, other)
    return best


def _wave(waves, node, time):
    values = np.asarray(waves[node], dtype=float)
    if values.shape != time.shape:
        raise MeasurementError(f"node {node} has {values.size} samples, the record {time.size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"node {node} holds nan or inf")
    return values

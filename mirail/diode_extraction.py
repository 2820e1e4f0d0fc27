"""Extracted netlist of reverse_diode: the kit's diodevss_2kv as drawn, with Magic's wiring capacitance.

Magic has no device for the kit's ESD diodes, so its netlist of the drawn cell holds only the
capacitance of the metal. We run Magic on the flattened GDS for that capacitance, and write each
placed kit cell with the nets that the GDS's metal joins to its VDD, PAD and VSS pins.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

CELL = "reverse_diode"
PORTS = ("rail", "ground")
KIT_CELL = "diodevss_2kv"
TERMINALS = ("VDD", "PAD", "VSS")

# the kit cell's pin labels (TEXT) and pin shapes, each on its metal's pin datatype
KIT_TEXT = (63, 0)
PIN_DATATYPE = 2

MAGIC_SCRIPT = """gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o {out}
quit -noprompt
"""

CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([\d.]+(?:e[-+]?\d+)?)([fpn]?)\b", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}


class ExtractionError(Exception):
    pass


def capacitors(text):
    """(node, node, farad) of every capacitor line of a Magic netlist; other device lines fail."""
    found = []
    for line in text.splitlines():
        line = line.split("**")[0].strip()
        if not line or line.startswith("*") or line.lower().startswith((".subckt", ".ends", ".end")):
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise ExtractionError(f"not a capacitor line: {line}")
        first, second, value, prefix = match.groups()
        found.append((first, second, float(value) * SCALE[prefix.lower()]))
    return found


def devices(gds):
    """Device lines of every kit diode placed in the GDS, each terminal on the port whose metal
    reaches the kit cell's pin; a pin on no port fails."""
    import klayout.db as db

    from mirail.gds import METALS, Core, LayoutError

    try:
        core = Core(gds)
        ports = {core.net(port).cluster_id: port for port in PORTS}
    except LayoutError as error:
        raise ExtractionError(str(error)) from error
    layout, top = core.layout, core.top
    kit = layout.cell(KIT_CELL)
    if kit is None:
        raise ExtractionError(f"{gds}: no {KIT_CELL} placed")

    # the pin of each terminal: its label's point, on the metal whose pin shape holds it
    pins = {}
    text = layout.find_layer(*KIT_TEXT)
    for shape in (kit.shapes(text).each() if text is not None else []):
        if not shape.is_text() or shape.text_string not in TERMINALS:
            continue
        point = shape.text_pos
        for name, (layer, _) in METALS:
            index = layout.find_layer(layer, PIN_DATATYPE)
            if index is not None and any(pin.polygon.inside(point) for pin in kit.shapes(index).each()):
                pins[shape.text_string] = (name, point)
    missing = [terminal for terminal in TERMINALS if terminal not in pins]
    if missing:
        raise ExtractionError(f"{KIT_CELL}: no pin found for {', '.join(missing)}")

    lines = []
    placed = top.begin_instances_rec()
    while not placed.at_end():
        instance = placed.inst_cell()
        if instance.cell_index() == kit.cell_index():
            transform = placed.trans() * placed.inst_trans()
            nets = []
            for terminal in TERMINALS:
                metal, point = pins[terminal]
                probe = db.Polygon(db.Box(point, point).enlarged(5)).transformed(transform)
                try:
                    net = core.net_at(metal, probe)
                except LayoutError as error:
                    raise ExtractionError(f"{KIT_CELL} {terminal}: {error}") from error
                if net.cluster_id not in ports:
                    raise ExtractionError(f"{KIT_CELL} {terminal} reaches no port of {CELL}")
                nets.append(ports[net.cluster_id])
            lines.append(f"XD{len(lines) + 1} {' '.join(nets)} {KIT_CELL}")
        placed.next()
    if not lines:
        raise ExtractionError(f"{gds}: no {KIT_CELL} placed")
    return lines


def netlist(text, device_lines):
    """Our extracted subcircuit from Magic's netlist text and the kit devices: the capacitors
    between the ports; a capacitor on any other node fails."""
    lines = [f".subckt {CELL} {' '.join(PORTS)}", *device_lines]
    total = 0.0
    for index, (first, second, farad) in enumerate(capacitors(text)):
        strange = {first, second} - set(PORTS)
        if strange:
            raise ExtractionError(f"capacitor on {', '.join(sorted(strange))}, which is no port of {CELL}")
        if first == second:
            continue
        lines.append(f"C{index} {first} {second} {farad * 1e15:.6g}f")
        total += farad
    if total <= 0:
        raise ExtractionError("Magic's netlist holds no capacitance between the ports")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n", total


def magic_netlist(gds):
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "magic.spice"
        script = Path(folder) / "extract.tcl"
        script.write_text(MAGIC_SCRIPT.format(gds=Path(gds).resolve(), cell=CELL, out=out))
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)],
                             cwd=folder, capture_output=True, text=True)
        if run.returncode or not out.is_file():
            raise ExtractionError(f"magic failed on {gds}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        return out.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mirail.diode_extraction")
    parser.add_argument("gds", type=Path)
    parser.add_argument("out", type=Path)
    options = parser.parse_args(argv)
    try:
        if not options.gds.is_file():
            raise ExtractionError(f"{options.gds}: no such GDS")
        text, total = netlist(magic_netlist(options.gds), devices(options.gds))
    except ExtractionError as error:
        print(f"diode_extraction: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(f"* {CELL}, extracted by python3 -m mirail.diode_extraction from {options.gds}\n" + text)
    print(f"{CELL}: the kit's diodevss_2kv and {total * 1e15:.1f} fF of wiring, written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

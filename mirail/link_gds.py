"""Figures of the drawn ground link read from its GDS: the series resistance of each stress path,
the n-well taps against the sizing, and the wells' area and perimeter for their substrate junctions."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from mirail.gds import ACTIV, CONT, CUT_OHM, CUTS, METALS, NWELL, PSD, SHEET_OHM, Core, LayoutError
from mirail.sizing import ground_link as sizing

ROOT = Path(__file__).resolve().parents[1]
WELLS_INCLUDE = ROOT / "build" / "gds" / "ground_link_wells.spice"

# Series resistance that the benches carry on each side of the link (Rparasitic), so a stress
# path through the link may hold twice this. It must cover the wiring and the four n-well taps,
# whose ntap1 resistance the extraction drops because LVS reads ntap1 as a wire.
LINK_BUDGET_OHM = 0.040

NETS = ("gnda", "gndd", "mid_a", "mid_b")
OUTER = ("gnda", "gndd")
TOP_METALS = ("TopMetal1", "TopMetal2")

# a drawn tap may differ from the sizing's formula by this fraction
TAP_TOLERANCE = 0.01


@dataclass
class Well:
    device: str
    drain: str
    tie: str
    box: db.Box
    area_um2: float
    perimeter_um: float
    tap_ohm: float
    # {net: {part: ohm}}: cuts of each level in parallel, and the bars over the well
    sides: dict = field(default_factory=dict)


@dataclass
class Link:
    wells: dict
    # {(net, start, end): ohm} of the bars between a trunk and a well, or between two wells
    leads: dict
    # {string: (devices in stress order, {part: ohm})}
    paths: dict
    nets: dict
    failures: list


def interval_overlap(a0, a1, b0, b1):
    return max(0.0, min(a1, b1) - max(a0, b0))


def bars_of(core, net):
    """The net's top-metal rectangles as (metal, box in um), as drawn."""
    found = []
    for metal in TOP_METALS:
        region = core.shapes(net, metal)
        for polygon in core.boxes(dict(METALS)[metal]):
            if not (region & db.Region(polygon)).is_empty():
                box = polygon.bbox()
                found.append((metal, db.DBox(box.left * core.dbu, box.bottom * core.dbu,
                                             box.right * core.dbu, box.top * core.dbu)))
    return found


def well_side(core, net, well_region, contacts):
    """{part: ohm} of one net within one well: every cut level in parallel."""
    parts = {"Cont": CUT_OHM["Cont"] / contacts if contacts else math.inf}
    for cut, _ in CUTS:
        count = (core.shapes(net, cut) & well_region).count()
        parts[cut] = CUT_OHM[cut] / count if count else math.inf
    return parts


def find_wells(core, size, nets):
    """Each n-well with the device it holds, found from the nets of its p+ strips and its taps."""
    devices = {(drain, tie): name for name, drain, _, tie in sizing.DEVICES}
    wells = {}
    activ, psd, contacts = core.region(ACTIV), core.region(PSD), core.region(CONT)
    for polygon in core.region(NWELL).merged().each():
        region = db.Region(polygon)
        strips = {net: (core.shapes(handle, "pdiff") & region).count() for net, handle in nets.items()}
        holding = sorted(net for net, count in strips.items() if count)
        taps = ((activ - psd) & region).merged()
        tap_contacts = contacts & taps
        on = {net: (tap_contacts & core.shapes(handle, "Metal1")).count() for net, handle in nets.items()}
        ties = [net for net, count in on.items() if count]
        where = f"n-well at {polygon.bbox().to_dtype(core.dbu)}"
        if len(ties) != 1 or on[ties[0]] != tap_contacts.count():
            raise LayoutError(f"{where}: its {tap_contacts.count()} tap contacts sit on {on}")
        tie = ties[0]
        drains = [net for net in holding if net != tie]
        if len(drains) != 1 or tie not in holding:
            raise LayoutError(f"{where}: p+ strips on {holding or 'no labelled net'}, tap on {tie}")
        drain = drains[0]
        if (drain, tie) not in devices:
            raise LayoutError(f"{where}: drains on {drain} and taps on {tie} are no device of the link")
        name = devices[(drain, tie)]
        for net in (drain, tie):
            if strips[net] != size.instances:
                raise LayoutError(f"{name}: {strips[net]} p+ strips on {net}, the cell asks {size.instances}")

        drain_contacts = (contacts & core.shapes(nets[drain], "pdiff") & region).count()
        area, perimeter = taps.area() * core.dbu ** 2, taps.perimeter() * core.dbu
        well = Well(
            device=name, drain=drain, tie=tie, box=polygon.bbox().to_dtype(core.dbu),
            area_um2=region.area() * core.dbu ** 2, perimeter_um=region.perimeter() * core.dbu,
            tap_ohm=1 / sizing.tap_siemens(area, perimeter),
        )
        well.sides[drain] = well_side(core, nets[drain], region, drain_contacts)
        well.sides[tie] = well_side(core, nets[tie], region, tap_contacts.count())
        if name in wells:
            raise LayoutError(f"two wells hold {name}")
        wells[name] = well
    if sorted(wells) != sorted(name for name, *_ in sizing.DEVICES):
        raise LayoutError(f"the wells hold {sorted(wells)}, the link has four devices")
    return wells


def bar_figures(core, nets, wells):
    """Bars over each well by their mean drop, and the leads between a trunk and a well or two wells.

    A bar over a well feeds the well's instances evenly along its length, so it adds a third of its
    end-to-end resistance. A lead carries the whole current of its bar. Trunks (drawn taller than
    wide) are the bus.
    """
    leads = {}
    for net, handle in nets.items():
        found = bars_of(core, handle)
        trunks = [box for _, box in found if box.height() >= box.width()]
        conductance = {}
        for metal, box in found:
            if box.height() >= box.width():
                continue
            anchors = []
            for trunk in trunks:
                if interval_overlap(box.left, box.right, trunk.left, trunk.right) > 0:
                    anchors.append((trunk.left, trunk.right, "trunk"))
            for name, well in wells.items():
                if net not in well.sides or interval_overlap(box.bottom, box.top, well.box.bottom, well.box.top) <= 0:
                    continue
                inside = interval_overlap(box.left, box.right, well.box.left, well.box.right)
                if inside > 0:
                    anchors.append((max(box.left, well.box.left), min(box.right, well.box.right), name))
                    key = (name, "bars")
                    conductance[key] = conductance.get(key, 0.0) + box.height() / (SHEET_OHM[metal] * inside)
            anchors.sort()
            for (_, end, first), (start, _, second) in zip(anchors, anchors[1:]):
                if start - end > 0:
                    key = ("lead",) + tuple(sorted((first, second)))
                    conductance[key] = conductance.get(key, 0.0) + box.height() / (SHEET_OHM[metal] * (start - end))
        for key, value in conductance.items():
            if key[1] == "bars":
                wells[key[0]].sides[net]["bars"] = 1 / (3 * value)
            else:
                leads[(net, key[1], key[2])] = 1 / value
    for name, well in wells.items():
        for net, parts in well.sides.items():
            if "bars" not in parts:
                raise LayoutError(f"{name}: no top-metal bar of {net} over its well")
    return leads


def lead(leads, net, first, second):
    key = (net,) + tuple(sorted((first, second)))
    if key not in leads:
        raise LayoutError(f"no bar of {net} runs from {first} to {second}")
    return leads[key]


def stress_paths(wells, leads):
    """The junction path of each string: in at the drains of the device on an outer net, across
    its well to its taps, along the inner net to the other device's drains, and out at its taps."""
    paths = {}
    for string in sorted({name[0] for name in wells}):
        members = [well for name, well in wells.items() if name[0] == string]
        first = next(well for well in members if well.drain in OUTER)
        second = next(well for well in members if well is not first)
        if second.drain != first.tie or second.tie not in OUTER:
            raise LayoutError(f"string {string}: {first.device} and {second.device} are not in series")
        parts = {
            f"{first.drain} lead": lead(leads, first.drain, "trunk", first.device),
            f"{first.drain} over {first.device}": sum(first.sides[first.drain].values()),
            f"{first.device} taps": first.tap_ohm,
            f"{first.tie} over {first.device}": sum(first.sides[first.tie].values()),
            f"{first.tie} lead": lead(leads, first.tie, first.device, second.device),
            f"{second.drain} over {second.device}": sum(second.sides[second.drain].values()),
            f"{second.device} taps": second.tap_ohm,
            f"{second.tie} over {second.device}": sum(second.sides[second.tie].values()),
            f"{second.tie} lead": lead(leads, second.tie, second.device, "trunk"),
        }
        paths[string] = ((first.device, second.device), parts)
    return paths


def net_figures(wells, leads):
    """Wiring of each net alone: an outer net from its trunk to the worse of its two devices,
    an inner net from one device to the other."""
    figures = {}
    for net in NETS:
        sides = {name: sum(well.sides[net].values()) for name, well in wells.items() if net in well.sides}
        if net in OUTER:
            figures[net] = max(value + lead(leads, net, "trunk", name) for name, value in sides.items())
        else:
            first, second = sorted(sides)
            figures[net] = sides[first] + lead(leads, net, first, second) + sides[second]
    return figures


def cell_taps(text):
    """{device: ohm} of the ntap1 lines of the link's netlist."""
    found = {name: float(value) for name, value in re.findall(r"^XT(\w+) .* ntap1 R=(\S+)", text, re.MULTILINE)}
    if sorted(found) != sorted(name for name, *_ in sizing.DEVICES):
        raise LayoutError(f"the cell has ntap1 lines for {sorted(found)}, not for the four devices")
    return found


def measure(path, cell_text):
    size = sizing.cell_size(cell_text)
    taps = cell_taps(cell_text)
    core = Core(path)
    nets = {net: core.net(net) for net in NETS}
    wells = find_wells(core, size, nets)
    leads = bar_figures(core, nets, wells)
    paths = stress_paths(wells, leads)
    figures = net_figures(wells, leads)

    failures = []
    for name, well in sorted(wells.items()):
        if abs(well.tap_ohm - taps[name]) > TAP_TOLERANCE * taps[name]:
            failures.append(f"{name}: taps of {well.tap_ohm * 1e3:.2f} mohm, the cell's ntap1 is {taps[name] * 1e3:.2f}")
    for string, (_, parts) in sorted(paths.items()):
        total = sum(parts.values())
        if not total <= 2 * LINK_BUDGET_OHM:
            failures.append(f"string {string}: {total * 1e3:.1f} mohm in series, above twice the "
                            f"{LINK_BUDGET_OHM * 1e3:.0f} mohm a side that the benches carry")
    return Link(wells=wells, leads=leads, paths=paths, nets=figures, failures=failures)


def report(link):
    for name, well in sorted(link.wells.items()):
        print(f"well {name}: drains on {well.drain}, taps on {well.tie}, {well.area_um2:.0f} um2, "
              f"perimeter {well.perimeter_um:.1f} um, taps {well.tap_ohm * 1e3:.2f} mohm")
        for net, parts in well.sides.items():
            listed = ", ".join(f"{part} {value * 1e3:.2f}" for part, value in parts.items())
            print(f"  {net}: {sum(parts.values()) * 1e3:.2f} mohm ({listed})")
    for net, value in link.nets.items():
        print(f"wiring {net}: {value * 1e3:.1f} mohm")
    for string, (devices, parts) in sorted(link.paths.items()):
        listed = ", ".join(f"{part} {value * 1e3:.2f}" for part, value in parts.items())
        print(f"string {string} ({' then '.join(devices)}): {sum(parts.values()) * 1e3:.1f} mohm in series "
              f"against {2 * LINK_BUDGET_OHM * 1e3:.0f} ({listed})")


def write_wells(link, path, gds):
    """The include file of the glink bench: each well's area in um2 and perimeter in um.

    These are the units of the kit's dsub_2kv_mod, whose diodevdd_2kv passes its own n-well of
    224.96 um2 and 81.12 um as sub_A and sub_P.
    """
    lines = [f"* n-wells of the ground link measured from {Path(gds).name} (python3 -m mirail.link_gds), um2 and um"]
    for name, well in sorted(link.wells.items()):
        key = name.lower()
        lines.append(f".param well_{key}_area={well.area_um2:.6g} well_{key}_perimeter={well.perimeter_um:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mirail.link_gds")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", type=Path, default=sizing.CELL, help="the link's netlist, for its size")
    parser.add_argument("--wells", type=Path, help="write the wells' include file of the glink bench here")
    options = parser.parse_args(argv)
    try:
        link = measure(options.gds, Path(options.cell).read_text())
    except (LayoutError, ValueError, OSError) as error:
        print(f"link_gds: {error}", file=sys.stderr)
        return 1
    report(link)
    for failure in link.failures:
        print(f"FAIL {failure}")
    if link.failures:
        return 1
    if options.wells:
        write_wells(link, options.wells, options.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Draws the ground link as a regular tile of the kit's pmosHV: python3 layout/ground_link.py"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from layout.drawing import BUILD, CUT, Drawing, draw_picture, make_devices, mos_geometry  # noqa: E402
from mirail import link_gds  # noqa: E402
from mirail.sizing import ground_link as sizing  # noqa: E402

CELL = ROOT / "cells" / "ground_link.spice"

# Floorplan: string A above string B. The left column holds the devices on gnda and the right
# column those on gndd, so that the inner nets run straight across from one column to the other.
PLACES = {"A1": (0, 1), "A2": (1, 1), "B2": (0, 0), "B1": (1, 0)}
OUTER = {0: "gnda", 1: "gndd"}

# Wells reach 0.62 um beyond their taps (NW.e1, inside ThickGateOx) and lie at least 1.8 um apart
# (NW.b1); 4 um between meshes also leaves 2 um between the ends of the two outer bars.
WELL_MARGIN = 0.62
MESH_GAP = 4.0
TRUNK, TRUNK_SPACE = 20.0, 3.0
TM1_SPACE, TM2_SPACE, TM2_WIDEST = 1.64, 2.0, 5.0

# one column of contacts down the middle of every tap stripe
TAP_CONTACT_BAND = 0.34

# Vias go in groups of at most three columns, 0.3 um apart, since an array of more than three
# rows and columns needs 0.29 um between its cuts (V1.b1 to V4.b1). Magic reads a group at the
# plain spacing as one cut area, which keeps its extraction of the tile to minutes.
GROUP_COLUMNS, GROUP_SPACE = 3, 0.3


def via_groups(drawing, level, x0, y0, x1, y1, cell):
    """Fills a box with vias in groups of up to three columns."""
    name, size, space, enclosure = CUT[level]
    x, end = x0 + enclosure, x1 - enclosure
    while end - x >= size - 1e-9:
        columns = min(GROUP_COLUMNS, int((end - x - size) / (size + space) + 1e-6) + 1)
        width = columns * size + (columns - 1) * space
        drawing.cuts_in(level, x - enclosure, y0, x + width + enclosure, y1, cell=cell)
        x += width + GROUP_SPACE


def unit_geometry(mos, size):
    """The instance's cell of the tap mesh, in a frame with its origin on the tap crossing."""
    ax0, ay0, ax1, ay1 = mos["activ"]
    if len(mos["strips"]) != 2 or len(mos["gates"]) != 1:
        raise SystemExit("the tile holds single-finger instances only")
    width, height = ax1 - ax0, ay1 - ay0
    end = mos["gates"][0][0] - ax0
    if abs(end - sizing.END_DIFFUSION_UM) > 1e-6 or abs(width - sizing.instance_um(size)) > 1e-6:
        raise SystemExit(f"the PCell draws {width:.3f} um across with {end:.3f} um end diffusions; "
                         f"update END_DIFFUSION_UM in mirail/sizing/ground_link.py")
    if abs(height - sizing.finger_um(size)) > 1e-6:
        raise SystemExit(f"the PCell draws fingers of {height:.3f} um, the cell asks {sizing.finger_um(size):g} um")
    offset = sizing.TAP_WIDTH_UM + sizing.TAP_GAP_UM
    pitch_x, pitch_y = sizing.pitches_um(size)
    return {
        "offset": offset, "pitch_x": pitch_x, "pitch_y": pitch_y, "width": width, "height": height,
        "origin": (offset - ax0, offset - ay0),
        "source": offset + mos["strips"][0] - ax0, "drain": offset + mos["strips"][1] - ax0,
        "gate": (offset + mos["gates"][0][0] - ax0, offset + mos["gates"][0][1] - ax0),
    }


def bars(pitch_y):
    """TopMetal1 and TopMetal2 bars of one row, lower then upper, in the row's own frame."""
    tm1 = pitch_y / 2 - TM1_SPACE
    tm2 = pitch_y / 2 - TM2_SPACE
    if tm2 > TM2_WIDEST:
        raise SystemExit("TopMetal2 bars over 5 um need 5 um between them (TM2.bR)")
    return ([(TM1_SPACE / 2, TM1_SPACE / 2 + tm1), (pitch_y / 2 + TM1_SPACE / 2, pitch_y - TM1_SPACE / 2)],
            [(TM2_SPACE / 2, TM2_SPACE / 2 + tm2), (pitch_y / 2 + TM2_SPACE / 2, pitch_y - TM2_SPACE / 2)])


def stripes(unit):
    """Metal2 to Metal5 stripes of a mesh column: over the tap and source, and over the drain."""
    source = (-0.2, unit["source"] + 0.05)
    drain = (source[1] + 0.24, unit["pitch_x"] + source[0] - 0.24)
    if drain[0] > unit["drain"] - 0.4 or drain[1] < unit["drain"] + 0.6:
        raise SystemExit("the drain stripe misses the drain's vias")
    return source, drain


def draw_unit(drawing, unit):
    """One instance with its gate tied to the drain and both strips taken up to Metal2."""
    cell = drawing.new_cell("unit")
    drawing.array(drawing.device("mp"), *unit["origin"], cell=cell)
    top = unit["offset"] + unit["height"]
    g0, g1 = unit["gate"]
    centre = (g0 + g1) / 2

    # gate head, contacted clear of the active area (Cnt.e)
    drawing.rect("poly", g0, top, g1, top + 0.37, cell=cell)
    drawing.cuts_in(0, centre - 0.5, top + 0.07, centre + 0.5, top + 0.37, cell=cell)
    plate = (unit["drain"] - 0.25, sizing.TAP_WIDTH_UM + 0.25, unit["pitch_x"] - 0.33, top + 0.35)
    drawing.rect(1, centre - 0.47, top + 0.09, plate[0] + 0.1, top + 0.35, cell=cell)

    # drain plate and source plate, the latter joined to the tap stripe on its left
    drawing.rect(1, *plate, cell=cell)
    drawing.cuts_in(1, *plate, cell=cell)
    source = (0.0, unit["offset"], unit["source"] + 0.08, top)
    drawing.rect(1, sizing.TAP_WIDTH_UM - 0.1, source[1], source[2], source[3], cell=cell)
    via_groups(drawing, 1, source[0], source[1], source[2] - 0.03, source[3], cell)
    return cell


def draw_stack(drawing, unit, name, source_bar, drain_bar):
    """Via2 to TopVia1 from each stripe of a column up to the bar of its own net."""
    cell = drawing.new_cell(name)
    for (x0, x1), (y0, y1) in zip(stripes(unit), (source_bar, drain_bar)):
        for level in (2, 3, 4):
            via_groups(drawing, level, x0, y0, x1, y1, cell)
        drawing.cuts_in(5, x0, y0 + 0.32, x1, y1 - 0.32, cell=cell)
    return cell


def draw_mesh(drawing, x0, y0, size, unit, units, stack, edge_stack):
    """One device: its n+ tap mesh and well, the instances in its cells and the stripes over them."""
    columns, rows = sizing.mesh(size)
    pitch_x, pitch_y = unit["pitch_x"], unit["pitch_y"]
    tap = sizing.TAP_WIDTH_UM
    width, height = columns * pitch_x + tap, rows * pitch_y + tap

    # Taps. Only the columns carry metal and contacts: Metal1 across the rows would make each mesh
    # one polygon with 940 holes, on which the kit's V1.c check runs for minutes.
    band = (tap - TAP_CONTACT_BAND) / 2
    for k in range(columns + 1):
        x = x0 + k * pitch_x
        for layer in ("activ", 1):
            drawing.rect(layer, x, y0, x + tap, y0 + height)
        drawing.cuts_in(0, x + band, y0, x + tap - band, y0 + height, enclosure=0.09, array=True)
    for k in range(rows + 1):
        y = y0 + k * pitch_y
        drawing.rect("activ", x0, y, x0 + width, y + tap)
    drawing.rect("nwell", x0 - WELL_MARGIN, y0 - WELL_MARGIN, x0 + width + WELL_MARGIN, y0 + height + WELL_MARGIN)
    drawing.rect("tgo", x0 - WELL_MARGIN, y0 - WELL_MARGIN, x0 + width + WELL_MARGIN, y0 + height + WELL_MARGIN)

    # instances, row by row from the bottom
    full, rest = divmod(size.instances, columns)
    drawing.array(units, x0, y0, columns, full, pitch_x, pitch_y)
    if rest:
        drawing.array(units, x0, y0 + full * pitch_y, rest, 1, pitch_x)

    # stripes, and their vias up to the bars in every cell
    source, drain = stripes(unit)
    for k in range(columns + 1):
        x = x0 + k * pitch_x
        for level in (2, 3, 4, 5):
            if k < columns:
                drawing.rect(level, x + source[0], y0, x + source[1], y0 + height)
                drawing.rect(level, x + drain[0], y0, x + drain[1], y0 + height)
            else:
                drawing.rect(level, x + source[0], y0, x + tap - source[0], y0 + height)
    # the last column has no source plates beside it, so its own vias take it up
    drawing.cuts_in(1, x0 + columns * pitch_x, y0, x0 + columns * pitch_x + tap, y0 + height, array=True)
    drawing.array(stack, x0, y0, columns, rows, pitch_x, pitch_y)
    drawing.array(edge_stack, x0 + columns * pitch_x, y0, 1, rows, 0, pitch_y)
    return width, height


def draw_edge_stack(drawing, unit, bar):
    cell = drawing.new_cell(f"edge_stack_{bar[0]:g}")
    x0, x1 = -0.2, sizing.TAP_WIDTH_UM + 0.2
    for level in (2, 3, 4):
        via_groups(drawing, level, x0, bar[0], x1, bar[1], cell)
    drawing.cuts_in(5, x0, bar[0] + 0.32, x1, bar[1] - 0.32, cell=cell)
    return cell


def main():
    size = sizing.cell_size(CELL.read_text())
    if size.fingers != 1:
        raise SystemExit("the tile holds single-finger instances only")
    devices = {name: (drain, tie) for name, drain, _, tie in sizing.DEVICES}
    for name, (column, _) in PLACES.items():
        if OUTER[column] not in devices[name]:
            raise SystemExit(f"{name} touches neither {OUTER[column]}, the trunk of its column")

    make_devices("ground_link", {"mp": ["pmosHV", {"w": f"{sizing.finger_um(size):g}u",
                                                   "l": f"{size.length_um:g}u", "ng": 1}]})
    drawing = Drawing("ground_link")
    unit = unit_geometry(mos_geometry(drawing.device("mp")), size)
    pitch_y = unit["pitch_y"]
    tm1_bars, tm2_bars = bars(pitch_y)
    units = draw_unit(drawing, unit)

    # One stack a variant: a device whose drain is an outer net takes its drains up to the lower
    # bar and its taps to the upper one, and the other way round.
    stacks, edges = {}, {}
    for name, (drain, tie) in devices.items():
        drain_low = drain in OUTER.values()
        key = "drain_low" if drain_low else "drain_high"
        if key not in stacks:
            lower, upper = tm1_bars
            stacks[key] = draw_stack(drawing, unit, f"stack_{key}", upper if drain_low else lower,
                                     lower if drain_low else upper)
            edges[key] = draw_edge_stack(drawing, unit, upper if drain_low else lower)

    # four meshes
    columns, rows = sizing.mesh(size)
    width = columns * unit["pitch_x"] + sizing.TAP_WIDTH_UM
    height = rows * pitch_y + sizing.TAP_WIDTH_UM
    origins = {name: (column * (width + MESH_GAP), row * (height + MESH_GAP)) for name, (column, row) in PLACES.items()}
    for name, (drain, tie) in devices.items():
        key = "drain_low" if drain in OUTER.values() else "drain_high"
        drawn = draw_mesh(drawing, *origins[name], size, unit, units, stacks[key], edges[key])
        if any(abs(a - b) > 1e-6 for a, b in zip(drawn, sizing.mesh_um(size))):
            raise SystemExit(f"{name}: mesh of {drawn[0]:.2f} by {drawn[1]:.2f} um, the sizing takes "
                             f"{sizing.mesh_um(size)[0]:.2f} by {sizing.mesh_um(size)[1]:.2f} um")

    # trunks, and two bars a row: the outer net below, the inner net above
    total = 2 * height + MESH_GAP
    left = (-TRUNK_SPACE - TRUNK, -TRUNK_SPACE)
    right_edge = 2 * width + MESH_GAP
    right = (right_edge + TRUNK_SPACE, right_edge + TRUNK_SPACE + TRUNK)
    inner = (left[1] + TM2_SPACE, right[0] - TM2_SPACE)
    outer = [(left[0], width + MESH_GAP / 2 - TM2_SPACE / 2), (width + MESH_GAP / 2 + TM2_SPACE / 2, right[1])]
    for x0, x1 in (left, right):
        drawing.rect(6, x0, 0, x1, total)
        drawing.rect(7, x0, 0, x1, total)
        drawing.cuts_in(6, x0, 0, x1, total, array=True)
    for string in (0, 1):
        for k in range(rows):
            y = string * (height + MESH_GAP) + k * pitch_y
            for level, (lower, upper) in ((6, tm1_bars), (7, tm2_bars)):
                drawing.rect(level, inner[0], y + upper[0], inner[1], y + upper[1])
                for x0, x1 in outer:
                    drawing.rect(level, x0, y + lower[0], x1, y + lower[1])
            drawing.cuts_in(6, inner[0], y + tm2_bars[1][0], inner[1], y + tm2_bars[1][1], array=True)
            for x0, x1 in ((left[1] + 0.1, outer[0][1]), (outer[1][0], right[0] - 0.1)):
                drawing.cuts_in(6, x0, y + tm2_bars[0][0], x1, y + tm2_bars[0][1], array=True)
    middle = total / 2
    drawing.label(6, "gnda", sum(left) / 2, middle)
    drawing.label(6, "gndd", sum(right) / 2, middle)
    for name, net in (("A1", "mid_a"), ("B2", "mid_b")):
        y = origins[name][1] + (tm1_bars[1][0] + tm1_bars[1][1]) / 2
        drawing.label(6, net, width + MESH_GAP / 2, y)

    # Measure before the GDS takes its name, so that make never keeps a link that fails.
    target = BUILD / "ground_link.gds"
    scratch = BUILD / "ground_link.unchecked.gds"
    drawing.library.write_gds(scratch)
    try:
        link = link_gds.measure(scratch, CELL.read_text())
    except link_gds.LayoutError as error:
        print(f"ground_link: {error}", file=sys.stderr)
        return 1
    link_gds.report(link)
    if link.failures:
        for failure in link.failures:
            print(f"FAIL {failure}", file=sys.stderr)
        return 1
    os.replace(scratch, target)
    link_gds.write_wells(link, link_gds.WELLS_INCLUDE, target)

    drawing.left, drawing.bottom = left[0], 0
    drawing.width, drawing.height = right[1] - left[0], total
    draw_picture(drawing, ROOT / "doc" / "ground_link_layout.png", "ground_link (generated by layout/ground_link.py)")
    print(f"ground_link: {drawing.width:.1f} um x {drawing.height:.1f} um, {drawing.width * drawing.height:.0f} um2, "
          f"four meshes of {width:.2f} by {height:.2f} um, {4 * width * height:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Drawing of the clamp cores from the kit's PCells, shared by the layout scripts."""

import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from mirail import gds  # noqa: E402

BUILD = ROOT / "build" / "gds"
GRID = 0.005

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "mim": (36, 0), 1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0),
    "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "topvia1": (125, 0),
    7: (134, 0), "topvia2": (133, 0),
}
TEXT = 25
# cut between metal level and the next: layer, size, space, enclosure of both metals
CUT = {
    0: ("cont", 0.16, 0.18, 0.07),
    1: ("via1", 0.19, 0.22, 0.05),
    2: ("via2", 0.19, 0.22, 0.05),
    3: ("via3", 0.19, 0.22, 0.05),
    4: ("via4", 0.19, 0.22, 0.05),
    5: ("topvia1", 0.42, 0.42, 0.1),  # TopMetal1 must add 0.42 around it
    6: ("topvia2", 0.9, 1.06, 0.5),
}
# Via1 and Via2 to Via4 in an array of more than three by three: V1.b1 to V4.b1
ARRAY_SPACE = {"via1": 0.29, "via2": 0.29, "via3": 0.29, "via4": 0.29}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.devices = {}
        self.cuts = {}
        self.cut_cells = {}

    def rect(self, layer, x0, y0, x1, y1, cell=None):
        layer, datatype = LAYER[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        (cell or self.cell).add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def new_cell(self, name):
        return self.library.new_cell(f"{self.cell.name}_{name}")

    def array(self, child, x, y, columns=1, rows=1, dx=0.0, dy=0.0, cell=None):
        """An array reference of a child cell; a 1 by 1 array is a plain reference."""
        reference = gdstk.Reference(child, (snap(x), snap(y)), columns=columns, rows=rows,
                                    spacing=(snap(dx), snap(dy)))
        (cell or self.cell).add(reference)
        return reference

    def label(self, level, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[level][0], texttype=TEXT))

    def cuts_in(self, level, x0, y0, x1, y1, tag=None, enclosure=None, field=False, cell=None, array=False):
        """Fills a box with the cuts above a metal level, centred; returns how many.
        A field (more than three cuts each way) keeps the kit's wider array space across x.
        With array, the cuts are one array reference of a one-cut cell, which keeps a large GDS small."""
        name, size, space, default = CUT[level]
        enclosure = default if enclosure is None else enclosure
        pitches = (size + max(space, ARRAY_SPACE.get(name, 0)) if field else size + space, size + space)
        counts = []
        for (low, high), pitch in zip(((x0, x1), (y0, y1)), pitches):
            room = high - low - 2 * enclosure
            counts.append(int((room - size) / pitch + 1e-6) + 1 if room + 1e-6 >= size else 0)
        nx, ny = counts
        start_x = snap((x0 + x1) / 2 - ((nx - 1) * pitches[0] + size) / 2)
        start_y = snap((y0 + y1) / 2 - ((ny - 1) * pitches[1] + size) / 2)
        if array:
            if name not in self.cut_cells:
                self.cut_cells[name] = self.new_cell(name)
                self.rect(name, 0, 0, size, size, cell=self.cut_cells[name])
            if nx * ny:
                self.array(self.cut_cells[name], start_x, start_y, nx, ny, pitches[0], pitches[1], cell=cell)
        else:
            for i in range(nx):
                for j in range(ny):
                    x, y = start_x + i * pitches[0], start_y + j * pitches[1]
                    self.rect(name, x, y, x + size, y + size, cell=cell)
        if tag:
            self.cuts[tag] = self.cuts.get(tag, 0) + nx * ny
        return nx * ny

    def stack(self, x0, y0, x1, y1, low, high, field=False):
        """Metal on every level from low to high over one box, joined by cuts."""
        for level in range(low, high + 1):
            grow = 0.32 if level == 6 else 0
            self.rect(level, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
        for level in range(low, high):
            self.cuts_in(level, x0, y0, x1, y1, field=field)

    def ring(self, layer, x0, y0, x1, y1, width):
        self.rect(layer, x0, y0, x1, y0 + width)
        self.rect(layer, x0, y1 - width, x1, y1)
        self.rect(layer, x0, y0, x0 + width, y1)
        self.rect(layer, x1 - width, y0, x1, y1)

    def device(self, name):
        if name not in self.devices:
            source = gdstk.read_gds(BUILD / self.cell.name / "devices" / f"{name}.gds")
            cell = source.top_level()[0]
            self.library.add(cell)
            self.devices[name] = cell
        return self.devices[name]

    def place(self, name, x, y, mirror=False):
        """A device at (x, y); mirror flips it left to right about its origin."""
        reference = gdstk.Reference(self.device(name), (snap(x), snap(y)),
                                    rotation=math.pi if mirror else 0, x_reflection=mirror)
        self.cell.add(reference)
        return reference


def shapes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYER[layer]]


def mos_geometry(cell):
    """Strip centres (S/D contact columns) and gate fingers of a MOS PCell, in its own frame."""
    (ax0, ay0), (ax1, ay1) = max(shapes(cell, "activ"), key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
    strips = sorted({round((box[0][0] + box[1][0]) / 2, 3) for box in shapes(cell, "cont")})
    gates = sorted({(box[0][0], box[1][0]) for box in shapes(cell, "poly") if box[0][1] < ay0 and box[1][1] > ay1})
    contacts = len(shapes(cell, "cont"))
    return {"activ": (ax0, ay0, ax1, ay1), "strips": strips, "gates": gates, "contacts_per_strip": contacts // len(strips)}


# devices from the kit's PCells

MODELS = {"pmosHV": "sg13_hv_pmos", "nmosHV": "sg13_hv_nmos", "pmos": "sg13_lv_pmos", "nmos": "sg13_lv_nmos",
          "rppd": "rppd", "rhigh": "rhigh", "cmim": "cap_cmim"}
PMOS, NMOS = ("pmosHV", "pmos"), ("nmosHV", "nmos")


def check_table(table, netlist):
    """A table of {instance: (PCell, parameters, nets)} must describe a netlist device for device."""
    found = {}
    for line in netlist.read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].upper().startswith("X"):
            sizes = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            found[words[0].upper()] = (nodes[-1], sizes, " ".join(nodes[:-1]))
    drawn = {name: (MODELS[pcell], {key: str(value) for key, value in parameters.items()}, nets)
             for name, (pcell, parameters, nets) in table.items()}
    if found != drawn:
        changed = sorted(name for name in found.keys() | drawn.keys() if found.get(name) != drawn.get(name))
        raise SystemExit(f"{netlist.name} and the layout's device table differ in {', '.join(changed)}: update the table")


def make_devices(block, wanted):
    """Draws each wanted PCell variant into build/gds/BLOCK/devices/NAME.gds through KLayout."""
    folder = BUILD / block
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "devices.json").write_text(json.dumps(wanted, indent=1))
    # The kit's PCell library writes its preprocessed modules under fixed names in the temporary
    # folder and deletes them after loading, so two KLayouts started together (make -j) take each
    # other's files away. Each run gets a temporary folder of its own.
    with tempfile.TemporaryDirectory(prefix="pcells_") as scratch:
        environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout",
                           TMPDIR=scratch)
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "devices.py"), "-rd",
                        f"variants={folder / 'devices.json'}"], check=True, env=environment, stdout=subprocess.DEVNULL)

# tap rings

def tap_ring(drawing, x0, y0, x1, y1, kind):
    """A 1 um tap ring: p+ for GNDA, n+ in a 2.3 um n-well for VDDA. Corners belong to the bottom and top sides."""
    if kind == "n":
        drawing.ring("nwell", x0 - 0.65, y0 - 0.65, x1 + 0.65, y1 + 0.65, 2.3)
    else:
        drawing.ring("psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03, 1.06)
    drawing.ring("activ", x0, y0, x1, y1, 1.0)
    drawing.ring(1, x0, y0, x1, y1, 1.0)
    for y in (y0, y1 - 1.0):
        drawing.cuts_in(0, x0, y, x1, y + 1.0)
    for x in (x0, x1 - 1.0):
        drawing.cuts_in(0, x, y0 + 1.1, x + 1.0, y1 - 1.1)


# MOS rows and their channel tracks

TRACK, TRACK_PITCH = 0.6, 1.3


def resistor_pads(cell):
    """The two M1 terminal pads of a resistor PCell, bottom first, in its own frame."""
    pads = sorted(shapes(cell, 1), key=lambda box: box[0][1])
    return [pads[0], pads[-1]]


def strip_column(drawing, x, y0, y1, top):
    """M1 and the cuts up to metal level `top` along one source or drain strip."""
    drawing.rect(1, x - 0.15, y0, x + 0.15, y1)
    for level in range(1, top):
        drawing.rect(level + 1, x - 0.15, y0, x + 0.15, y1)
        drawing.cuts_in(level, x - 0.15, y0, x + 0.15, y1)


def draw_mos_row(drawing, row, kind, x_start, activ_edge, tracks, rail, oxide=False):
    """One row of MOS devices with their activ edge on the channel side at activ_edge.
    NMOS straps run on Metal2, PMOS straps on Metal4; the channel tracks are Metal3.
    With oxide, each thick-oxide device gets its own ThickGateOx box, for rows that mix both kinds."""
    below = kind == "n"  # the channel lies above an NMOS row and below a PMOS row
    strap, cut = (2, 2) if below else (4, 3)
    toward = 1 if below else -1
    x = x_start
    for name, (pcell, _, nets) in row:
        mos = mos_geometry(drawing.device(name))
        ax0, ay0, ax1, ay1 = mos["activ"]
        origin_x = x + 1.3 - mos["strips"][0]
        origin_y = activ_edge - ay1 if below else activ_edge - ay0
        drawing.place(name, origin_x, origin_y)
        y0, y1 = origin_y + ay0, origin_y + ay1
        if oxide and pcell.endswith("HV"):
            drawing.rect("tgo", origin_x + ax0 - 0.6, y0 - (0.55 if below else 0.9),
                         origin_x + ax1 + 0.6, y1 + (0.9 if below else 0.55))
        drain, gate, source, bulk = nets.split()
        if bulk != rail["net"]:
            raise SystemExit(f"{name}: bulk on {bulk}, but its row is tied to {rail['net']}")

        # gate contacts on the channel side, joined by a Metal1 bar
        edge = y1 if below else y0
        bar = (edge + 0.22, edge + 0.48) if below else (edge - 0.48, edge - 0.22)
        for g0, g1 in mos["gates"]:
            drawing.rect("poly", origin_x + g0, edge, origin_x + g1, edge + 0.5 * toward)
            centre = origin_x + (g0 + g1) / 2
            drawing.rect("cont", centre - 0.08, bar[0] + 0.05, centre + 0.08, bar[0] + 0.21)
            if g1 - g0 < 0.3:
                # a thin-oxide gate is narrower than a contact with its enclosure, so it ends in a head
                drawing.rect("poly", centre - 0.15, bar[0] - 0.02, centre + 0.15, bar[0] + 0.28)
        gate_x = origin_x + mos["strips"][0] - 0.8
        bar_end = max(origin_x + mos["gates"][-1][1], centre + 0.15)
        drawing.rect(1, gate_x - 0.2, bar[0], bar_end, bar[1])
        drawing.rect(1, gate_x - 0.2, bar[0] - 0.07, gate_x + 0.2, bar[1] + 0.07)
        for level in range(1, strap):
            drawing.rect(level + 1, gate_x - 0.2, bar[0] - 0.07, gate_x + 0.2, bar[1] + 0.07)
            drawing.cuts_in(level, gate_x - 0.2, bar[0] - 0.07, gate_x + 0.2, bar[1] + 0.07)
        track_y = tracks[gate]["y"]
        drawing.rect(strap, gate_x - 0.15, min(bar[0], track_y - TRACK / 2), gate_x + 0.15, max(bar[1], track_y + TRACK / 2))
        drawing.cuts_in(cut, gate_x - 0.15, track_y - TRACK / 2, gate_x + 0.15, track_y + TRACK / 2)
        tracks[gate]["xs"].append(gate_x)

        # source and drain strips, to the rail or to their track
        for k, strip in enumerate(mos["strips"]):
            sx = origin_x + strip
            net = source if k % 2 == 0 else drain
            strip_column(drawing, sx, y0, y1, strap)
            if net == rail["net"]:
                low, high = (rail["y0"], y1) if below else (y0, rail["y1"])
                drawing.rect(strap, sx - 0.15, low, sx + 0.15, high)
            else:
                track_y = tracks[net]["y"]
                low, high = (y0, track_y + TRACK / 2) if below else (track_y - TRACK / 2, y1)
                drawing.rect(strap, sx - 0.15, low, sx + 0.15, high)
                drawing.cuts_in(cut, sx - 0.15, track_y - TRACK / 2, sx + 0.15, track_y + TRACK / 2)
                tracks[net]["xs"].append(sx)
        x = origin_x + mos["strips"][-1] + 0.6
    return x


def riser(drawing, x, y_track, y_top, level_cut=3):
    """A Metal4 riser from y_top down to a channel track, with its Via3 onto the track."""
    drawing.rect(4, x - 0.3, y_track - TRACK / 2, x + 0.3, y_top)
    drawing.cuts_in(level_cut, x - 0.3, y_track - TRACK / 2, x + 0.3, y_track + TRACK / 2)


# Mn array

def draw_strap_cuts(drawing, array, topvias=5):
    """Via1 to Via4 along every strap, and its TopVia1 between the bus edge over the row and the half gap."""
    for row in array["straps"]:
        for x, net, bottom, top, middle, outward in row:
            for level in (1, 2, 3, 4):
                drawing.cuts_in(level, x - 0.25, bottom, x + 0.25, top, f"{net}/{CUT[level][0]}")
            for j in range(topvias):
                offset = 1.24 + 0.84 * j
                y = middle + offset if outward else middle - offset - 0.42
                drawing.rect("topvia1", x - 0.21, y, x + 0.21, y + 0.42)
                drawing.rect(5, x - 0.31, y - 0.1, x + 0.31, y + 0.52)
                array["topvias"][net] += 1


@dataclass
class Clamp:
    """A clamp core: its supply names, the driver's device table, the detector's and the array's PCells and counts."""
    name: str
    rail: str
    ground: str
    driver: dict
    detector: dict
    array: dict
    rows: int
    row_devices: int
    segments: int = 4  # straight rppd segments of the detector in series
    caps: int = 2  # detector cmims, since the kit allows at most 5625 um2 in one
    gap: float = 2.0  # between rows: gate contacts of both rows and a body tap


def draw_array(drawing, clamp):
    """Mn rows with their straps, gate and body lines; returns the frame that the rings and buses need."""
    rail, ground = clamp.rail, clamp.ground
    device = drawing.device("mn")
    mos = mos_geometry(device)
    ax0, ay0, ax1, ay1 = mos["activ"]
    finger = ay1 - ay0
    pitch = mos["strips"][1] - mos["strips"][0]
    fingers = len(mos["gates"])
    row_pitch = finger + clamp.gap
    strips = [mos["strips"][0] + k * pitch for k in range(fingers * clamp.row_devices + 1)]
    gates = [(mos["gates"][0][0] + k * pitch, mos["gates"][0][1] + k * pitch) for k in range(fingers * clamp.row_devices)]
    span = mos["strips"][-1] + mos["strips"][0]  # mirror axis shift, so end strips coincide

    counts = {rail: {"contacts": 0, "strips": 0}, ground: {"contacts": 0, "strips": 0}}
    straps = []
    for row in range(clamp.rows):
        y0 = row * row_pitch - ay0
        for index in range(clamp.row_devices):
            if index % 2:
                drawing.place("mn", index * fingers * pitch + span, y0, mirror=True)
            else:
                drawing.place("mn", index * fingers * pitch, y0)
        bottom, top = row * row_pitch, row * row_pitch + finger
        middle = (bottom + top) / 2
        drain_up = row % 2 == 0

        # gate contacts at both ends of every finger
        for g0, g1 in gates:
            for end in (top, bottom - 0.5):
                drawing.rect("poly", g0, end, g1, end + 0.5)
            centre = (g0 + g1) / 2
            for y in (top + 0.27, bottom - 0.43):
                drawing.rect("cont", centre - 0.08, y, centre + 0.08, y + 0.16)
        for y in (top + 0.22, bottom - 0.48):
            drawing.rect(1, strips[0] - 2.05, y, strips[-1] + 1.45, y + 0.26)

        # straps: M1 to M5 over every strip, up to the half gap on its own side
        straps.append([])
        for k, x in enumerate(strips):
            net = rail if k % 2 else ground
            counts[net]["contacts"] += mos["contacts_per_strip"]
            counts[net]["strips"] += 1
            outward = drain_up == (net == rail)  # this strip's bus lies above the row
            low, high = (bottom, top + clamp.gap / 2) if outward else (bottom - clamp.gap / 2, top)
            drawing.rect(1, x - 0.25, bottom, x + 0.25, top)
            for level in (2, 3, 4, 5):
                drawing.rect(level, x - 0.25, low, x + 0.25, high)
            straps[-1].append((x, net, bottom, top, middle, outward))
    array = {"straps": straps, "topvias": {rail: 0, ground: 0}}
    draw_strap_cuts(drawing, array)

    # body taps in every gap
    left, right = strips[0] - 2.05, strips[-1] + 1.45
    gate_x, body_x = (strips[-1] + 1.05, strips[-1] + 1.45), (strips[-1] + 2.05, strips[-1] + 2.45)
    for row in range(clamp.rows - 1):
        y = row * row_pitch + finger + clamp.gap / 2
        drawing.rect("activ", strips[0] - 0.5, y - 0.3, strips[-1] + 0.5, y + 0.3)
        drawing.rect("psd", strips[0] - 0.53, y - 0.33, strips[-1] + 0.53, y + 0.33)
        drawing.cuts_in(0, strips[0] - 0.5, y - 0.3, strips[-1] + 0.5, y + 0.3)
        drawing.rect(1, strips[0] - 0.5, y - 0.15, body_x[1], y + 0.15)
        drawing.cuts_in(1, body_x[0], y - 0.15, body_x[1], y + 0.15)

    # gate collectors on both sides, joined below and above the array
    height = clamp.rows * row_pitch - clamp.gap
    lowest, highest = -clamp.gap / 2 - 0.65, height + clamp.gap / 2 + 0.65
    for x0, x1 in ((left, left + 0.4), gate_x):
        drawing.rect(2, x0, lowest, x1, highest)
        for row in range(clamp.rows):
            for y in (row * row_pitch + finger + 0.22, row * row_pitch - 0.48):
                drawing.cuts_in(1, x0, y, x1, y + 0.26, enclosure=0.035)
    for y in (lowest, highest - 0.4):
        drawing.rect(2, left, y, gate_x[1], y + 0.4)
    drawing.rect(2, body_x[0], finger + clamp.gap / 2 - 0.15, body_x[1], height - finger - clamp.gap / 2 + 0.15)

    array.update({
        "left": left, "right": body_x[1], "bottom": lowest, "top": highest,
        "strips": strips, "finger": finger, "row_pitch": row_pitch,
        "gate_x": gate_x, "body_x": body_x, "counts": counts,
    })
    return array


# guard rings and TopMetal1 buses

TRUNK = 15.0  # width of the TopMetal1 trunks and bars
TM1_SPACE = 1.64


def draw_frame(drawing, clamp, array, draw_column):
    """Rings around the array and the TopMetal1 buses: the rail on the outside, the ground through the middle."""
    rail, ground = clamp.rail, clamp.ground
    strips, finger, row_pitch = array["strips"], array["finger"], array["row_pitch"]
    # The inner n-well ring puts the body taps in a p-region of their own. With ground taps in the
    # same region, LVS takes Mb for a device fed only through the substrate. Below the shallow
    # well the substrate still joins body to the ground, the spreading resistance XRSUB stands for.
    inner = (array["left"] - 1.6, array["bottom"] - 0.65, array["right"] + 1.3, array["top"] + 0.65)
    guard = (inner[0] - 2.3, inner[1] - 2.3, inner[2] + 2.3, inner[3] + 2.3)
    well = (guard[0] - 2.4, guard[1] - 2.4, guard[2] + 2.4, guard[3] + 2.4)
    tap_ring(drawing, *inner, "n")
    tap_ring(drawing, *guard, "p")
    tap_ring(drawing, *well, "n")
    drawing.rect("tgo", well[0] - 0.65, well[1] - 0.65, well[2] + 0.65, well[3] + 0.65)

    rail_right = strips[-2] + 0.63
    ground_left = strips[0] - 0.63
    rail_trunk = (ground_left - TM1_SPACE - 0.1 - TRUNK, ground_left - TM1_SPACE - 0.1)
    ground_trunk = (rail_right + TM1_SPACE + 0.1, rail_right + TM1_SPACE + 0.1 + TRUNK)
    ground_bar = (well[1] - 0.65 - TRUNK, well[1] - 0.65)
    column = draw_column(ground_trunk, ground_bar[1])
    rail_bar = (column["top"], column["top"] + TRUNK)
    top_ground = rail_bar[0] - TM1_SPACE - 0.1
    if top_ground < guard[3] + 0.5:
        raise SystemExit("the column is lower than the array")
    right = column["right"]

    # comb over the rows, fingers alternating between the two trunks
    middles = [row * row_pitch + finger / 2 for row in range(clamp.rows)]
    for pair in range(0, clamp.rows - 1, 2):
        drawing.rect(6, rail_trunk[0], middles[pair] + 0.82, rail_right, middles[pair + 1] - 0.82)
    for pair in range(1, clamp.rows - 1, 2):
        drawing.rect(6, ground_left, middles[pair] + 0.82, ground_trunk[1], middles[pair + 1] - 0.82)
    drawing.rect(6, ground_left, ground_bar[1], ground_trunk[1], middles[0] - 0.82)
    drawing.rect(6, ground_left, middles[-1] + 0.82, ground_trunk[1], top_ground)

    # trunks and bars
    drawing.rect(6, rail_trunk[0], ground_bar[1] + TM1_SPACE + 0.1, rail_trunk[1], rail_bar[1])
    drawing.rect(6, rail_trunk[0], rail_bar[0], right, rail_bar[1])
    drawing.rect(6, ground_trunk[0], ground_bar[0], ground_trunk[1], top_ground)
    drawing.rect(6, rail_trunk[0], ground_bar[0], right, ground_bar[1])
    drawing.label(6, rail, (rail_trunk[0] + rail_trunk[1]) / 2, (rail_bar[0] + rail_bar[1]) / 2)
    drawing.label(6, ground, (ground_trunk[0] + ground_trunk[1]) / 2, (ground_bar[0] + ground_bar[1]) / 2)

    # guard ring to the ground comb below and above, n-well rings to the rail trunk
    for y in (guard[1], guard[3] - 1.0):
        drawing.stack(ground_left + 0.5, y, guard[2] - 1.1, y + 1.0, 1, 6)
    for ring in (inner, well):
        drawing.stack(ring[0], max(ring[1] + 1.1, ground_bar[1] + TM1_SPACE + 0.6), ring[0] + 1.0, ring[3] - 1.1, 1, 6)

    return {"left": rail_trunk[0], "bottom": ground_bar[0], "right": right, "top": rail_bar[1],
            "comb_length": {rail: rail_right - rail_trunk[1], ground: ground_trunk[0] - ground_left},
            "comb_width": middles[1] - middles[0] - TM1_SPACE}


# detector and driver, in one column right of the ground trunk

CHANNEL_ORDER = ["gate", "body", "n2", "n1", "nz", "fd", "src1", "det"]


def draw_column(drawing, clamp, array, ground_trunk, y0):
    """Driver on the ground bar, detector and the driver's cmims above it, resistors and a rail trunk
    on the right; returns the frame it needs."""
    rail, ground, driver = clamp.rail, clamp.ground, clamp.driver
    x0 = ground_trunk[1] + 2.0
    kinds = {name: entry[0] for name, entry in driver.items()}
    pmos = [(name, driver[name]) for name in driver if kinds[name] in PMOS]
    nmos = [(name, driver[name]) for name in driver if kinds[name] in NMOS]
    mixed = any(not kinds[name].endswith("HV") for name, _ in pmos + nmos)
    resistors = [(name, driver[name]) for name in driver if kinds[name] in ("rppd", "rhigh")]
    short = [item for item in resistors if float(item[1][1]["l"][:-1]) < 9]
    long = [item for item in resistors if item not in short]
    caps = sorted([(name, driver[name]) for name in driver if kinds[name] == "cmim"], key=lambda item: item[1][2].split()[1] != ground)
    if len(pmos) + len(nmos) + len(resistors) + len(caps) != len(driver):
        raise SystemExit("the driver holds a device the floorplan has no place for")
    if caps and caps[0][1][2].split()[1] != ground:
        raise SystemExit(f"the lowest driver cmim must have its bottom plate on {ground}")
    for name, (_, _, nets) in long:
        if nets.split()[2] != ground or not {rail, ground} & set(nets.split()[:2]):
            raise SystemExit(f"{name}: a long resistor needs one end on a supply")
    channel = sorted({net for _, entry in driver.items() for net in entry[2].split()} - {rail, ground},
                     key=lambda net: (CHANNEL_ORDER + [net]).index(net))

    def finger(items):
        return max(mos_geometry(drawing.device(name))["activ"][3] for name, _ in items)

    # heights; the detector's cmim sets the columns
    (cx0, cy0), (cx1, cy1) = drawing.device("cdet").bounding_box()
    rail_g = {"net": ground, "y0": y0 - 1.3, "y1": y0 - 0.3}
    n_top = y0 + 0.6 + finger(nmos)
    tracks = {net: {"y": n_top + 1.3 + TRACK_PITCH * index, "xs": []} for index, net in enumerate(channel)}
    p_bottom = n_top + 1.3 + TRACK_PITCH * (len(channel) - 1) + TRACK / 2 + 1.0
    rail_v = {"net": rail, "y0": p_bottom + finger(pmos) + 0.8, "y1": p_bottom + finger(pmos) + 1.8}
    det_island = (rail_v["y1"] + 1.0, rail_v["y1"] + 2.8)
    cap_x, cap_y = x0, det_island[1] + 1.0
    plate = (cap_x, cap_y, cap_x + cx1 - cx0, cap_y + clamp.caps * (cy1 - cy0))
    det_x = plate[2] - 3.3
    sizes = [drawing.device(name).bounding_box() for name, _ in caps]
    strip_x = plate[2]
    strip_right = strip_x + max(box[1][0] - box[0][0] for box in sizes) + 5.5
    bank_x = strip_right + 1.5

    # detector: two cmim (the kit caps one MIM at 5625 um2) on a shared M5 plate
    (tx0, ty0), (tx1, ty1) = shapes(drawing.device("cdet"), 6)[0]
    top_plates = []
    for index in range(clamp.caps):
        y = cap_y + index * (cy1 - cy0)
        drawing.place("cdet", cap_x - cx0, y - cy0)
        top_plates.append((cap_x - cx0 + tx0, y - cy0 + ty0, cap_x - cx0 + tx1, y - cy0 + ty1))
    for lower, upper in zip(top_plates, top_plates[1:]):
        drawing.rect(6, lower[0], lower[3] - 0.5, lower[2], upper[1] + 0.5)
    drawing.rect(5, ground_trunk[0] + 1.0, plate[1] + 5.0, plate[0] + 1.0, plate[1] + 15.0)
    drawing.cuts_in(5, ground_trunk[0] + 1.0, plate[1] + 5.0, ground_trunk[1] - 0.32, plate[1] + 15.0)

    # resistors standing right of the cmims: ground-ended ones, the rppd chain, rail-ended ones
    to_ground = [(name, entry) for name, entry in long if ground in entry[2].split()[:2]]
    to_rail = [(name, entry) for name, entry in long if (name, entry) not in to_ground]
    bank = [(name, entry[2].split()[:2]) for name, entry in to_ground] + [("rdet", None)] * clamp.segments \
        + [(name, entry[2].split()[:2]) for name, entry in to_rail]
    pads_of = []
    for index, (name, _) in enumerate(bank):
        x = bank_x + 2.0 * index
        drawing.place(name, x, plate[1] + 0.61)
        pads_of.append([(x + box[0][0], plate[1] + 0.61 + box[0][1], x + box[1][0], plate[1] + 0.61 + box[1][1])
                        for box in resistor_pads(drawing.device(name))])
    chain = pads_of[len(to_ground):len(to_ground) + clamp.segments][::-1]  # from the rail end to det
    for index in range(clamp.segments - 1):
        end = 1 if index % 2 == 0 else 0
        a, b = chain[index][end], chain[index + 1][end]
        drawing.rect(1, b[0], min(a[1], b[1]), a[2], max(a[3], b[3]))
    rail_pad, det_pad = chain[0][0], chain[-1][0]
    trunk = (rail_pad[0] - 1.0, max(rail_pad[0] + 9.0, bank_x + 2.0 * len(bank) + 0.5))

    # ground-ended resistors: the bottom pad on a Metal5 spine along the cmim plates, a riser from the top
    spine_right = plate[2]
    for (name, nets), (bottom, top) in zip(bank, pads_of):
        if nets is None:
            continue
        signal = nets[0] if nets[1] in (rail, ground) else nets[1]
        if ground in nets:
            drawing.stack(bottom[0] - 0.1, bottom[1] - 0.1, bottom[2] + 0.1, bottom[3] + 0.1, 1, 5)
            spine_right = bottom[2] + 0.1
            x = bottom[0] - 0.65
            drawing.stack(top[0] - 0.1, top[1] - 0.1, top[2] + 0.1, top[3] + 0.1, 1, 4)
            drawing.rect(4, x - 0.3, top[1] - 0.1, top[2], top[3] + 0.1)
        else:
            drawing.stack(top[0] - 0.27, top[1] - 0.1, top[2] + 0.27, top[3] + 0.5, 1, 6)
            drawing.stack(bottom[0] - 0.1, bottom[1] - 0.1, bottom[2] + 0.1, bottom[3] + 0.1, 1, 4)
            x = (bottom[0] + bottom[2]) / 2
        riser(drawing, x, tracks[signal]["y"], top[3] if ground in nets else bottom[3])
        tracks[signal]["xs"].append(x)
    drawing.rect(5, plate[0], plate[1], spine_right, plate[1] + 0.6)

    # the chain's rail end to the trunk
    drawing.rect(1, rail_pad[0], rail_pad[1] - 1.5, rail_pad[2], rail_pad[3])
    drawing.stack(rail_pad[0] - 0.27, rail_pad[1] - 1.5, rail_pad[2] + 0.27, rail_pad[1] - 0.5, 1, 6)

    # det: top plate down to an M5 island, a riser to the channel, Metal2 to the chain below the pads
    drawing.rect(6, det_x - 2.0, det_island[0] - 0.3, det_x + 2.0, top_plates[0][1] + 1.0)
    drawing.rect(5, det_x - 1.6, det_island[0], det_x + 1.6, det_island[1])
    drawing.cuts_in(5, det_x - 1.6, det_island[0], det_x + 1.6, det_island[1])
    drawing.cuts_in(4, det_x - 0.3, det_island[0], det_x + 0.3, det_island[1])
    riser(drawing, det_x, tracks["det"]["y"], det_island[1])
    tracks["det"]["xs"].append(det_x)
    jog = det_pad[1] - 1.2
    drawing.rect(1, det_pad[0], jog - 0.15, det_pad[2], det_pad[3])
    drawing.stack(det_pad[0] - 0.1, jog - 0.25, det_pad[2] + 0.1, jog + 0.25, 1, 2)
    drawing.rect(2, det_x - 0.3, jog - 0.25, det_pad[2], jog + 0.25)
    drawing.stack(det_x - 0.3, jog - 0.3, det_x + 0.3, jog + 0.3, 2, 4)

    # the driver's cmims, stacked right of the detector; each top plate goes out to an M5 island on
    # the right, and a bottom plate off the ground goes down through its own corner
    y = cap_y
    for index, ((name, (_, _, nets)), ((mx0, my0), (mx1, my1))) in enumerate(zip(caps, sizes)):
        top_net, bottom_net = nets.split()
        x = strip_x if bottom_net == ground else strip_x + 1.0
        drawing.place(name, x - mx0, y - my0)
        (px0, py0), (px1, py1) = shapes(drawing.device(name), 6)[0]
        island_x = strip_right - 2.0 - 1.2 * index
        island_y = y + 3.0
        drawing.rect(6, x - mx0 + px1 - 1.0, island_y - 1.3, island_x + 1.3, island_y + 1.3)
        drawing.rect(5, island_x - 0.8, island_y - 0.8, island_x + 0.8, island_y + 0.8)
        drawing.cuts_in(5, island_x - 0.8, island_y - 0.8, island_x + 0.8, island_y + 0.8)
        drawing.cuts_in(4, island_x - 0.3, island_y - 0.8, island_x + 0.3, island_y + 0.8)
        riser(drawing, island_x, tracks[top_net]["y"], island_y + 0.8)
        tracks[top_net]["xs"].append(island_x)
        if bottom_net != ground:
            corner_x = x + mx1 - mx0 - 1.5
            drawing.cuts_in(4, corner_x - 0.3, y + 0.5, corner_x + 0.3, y + 1.5)
            riser(drawing, corner_x, tracks[bottom_net]["y"], y + 1.5)
            tracks[bottom_net]["xs"].append(corner_x)
        y += my1 - my0 + 1.0

    # driver: the NMOS row on the ground rail, the channel, the PMOS row under the supply rail
    n_end = draw_mos_row(drawing, nmos, "n", x0, n_top, tracks, rail_g, oxide=mixed)
    for name, (_, _, nets) in short:
        first, second, bulk = nets.split()
        if bulk != ground or first == ground:
            raise SystemExit(f"{name}: a short resistor sits on {ground} with its first end off it")
        pads = resistor_pads(drawing.device(name))
        origin_x, origin_y = n_end + 1.5 - pads[1][0][0], n_top - 0.1 - pads[1][1][1]
        drawing.place(name, origin_x, origin_y)
        (bx0, by0), (bx1, by1) = [(origin_x + x, origin_y + y) for x, y in pads[0]]
        (tx0, ty0), (tx1, ty1) = [(origin_x + x, origin_y + y) for x, y in pads[1]]
        centre = (tx0 + tx1) / 2
        straps = {first: centre} if second == ground else {first: centre + 0.27, second: centre - 0.27}
        if second != ground and tx1 - tx0 < 0.9:
            raise SystemExit(f"{name}: too narrow for two straps")
        for net, x in straps.items():
            low = ty0 if net == first else by0
            drawing.cuts_in(1, x - 0.13, low, x + 0.13, low + 0.3, enclosure=0.03)
            drawing.rect(2, x - 0.13, low, x + 0.13, tracks[net]["y"] + TRACK / 2)
            drawing.cuts_in(2, x - 0.13, tracks[net]["y"] - TRACK / 2, x + 0.13, tracks[net]["y"] + TRACK / 2, enclosure=0.03)
            tracks[net]["xs"].append(x)
        if second == ground:
            drawing.stack(bx0, by0, bx1, by1, 1, 2)
            drawing.rect(2, centre - 0.15, rail_g["y0"], centre + 0.15, by1)
        n_end = bx1 + 0.6
    p_end = draw_mos_row(drawing, pmos, "p", x0, p_bottom, tracks, rail_v, oxide=mixed)
    if p_end > det_x - 1.0:
        raise SystemExit("the PMOS row reaches the det riser")

    # rails, wells and oxide
    drawing.rect("activ", x0, rail_g["y0"], n_end, rail_g["y1"])
    drawing.rect("psd", x0 - 0.03, rail_g["y0"] - 0.03, n_end + 0.03, rail_g["y1"] + 0.03)
    drawing.cuts_in(0, x0, rail_g["y0"], n_end, rail_g["y1"])
    drawing.stack(x0, rail_g["y0"], n_end, rail_g["y1"], 1, 5)
    drawing.cuts_in(5, x0, rail_g["y0"], n_end, rail_g["y1"])
    drawing.rect("activ", x0 + 0.4, rail_v["y0"], p_end - 0.2, rail_v["y1"])
    drawing.cuts_in(0, x0 + 0.4, rail_v["y0"], p_end - 0.2, rail_v["y1"])
    drawing.stack(x0 + 0.4, rail_v["y0"], p_end - 0.2, rail_v["y1"], 1, 5)
    drawing.rect(5, p_end - 1.0, rail_v["y0"], trunk[1] - 0.5, rail_v["y1"])
    drawing.cuts_in(5, trunk[0] + 0.32, rail_v["y0"], trunk[1] - 0.5, rail_v["y1"])
    drawing.rect("nwell", x0 - 0.3, p_bottom - 0.8, p_end + 0.5, rail_v["y1"] + 0.65)
    if not mixed:
        drawing.rect("tgo", x0 - 0.7, rail_g["y0"] - 0.7, n_end + 0.3, rail_v["y1"] + 1.0)

    # channel tracks; gate and body run on to the array's collectors
    tracks["gate"]["xs"].append(array["gate_x"][0] + 0.2)
    tracks["body"]["xs"].append(array["body_x"][0] + 0.2)
    body_first = array["finger"] + clamp.gap / 2
    drawing.rect(2, array["body_x"][0], tracks["body"]["y"] - TRACK / 2, array["body_x"][1], body_first)
    for net, track in tracks.items():
        left, right = min(track["xs"]) - 0.3, max(track["xs"]) + 0.3
        drawing.rect(3, left, track["y"] - TRACK / 2, right, track["y"] + TRACK / 2)
        drawing.label(3, net, left + 0.3, track["y"])
    for net, collector in (("gate", array["gate_x"]), ("body", array["body_x"])):
        drawing.cuts_in(2, collector[0], tracks[net]["y"] - TRACK / 2, collector[1], tracks[net]["y"] + TRACK / 2)

    # rail trunk on the right edge
    top = plate[3] + 1.0
    drawing.rect(6, trunk[0], y0 + TM1_SPACE + 0.1, trunk[1], top + 1.0)
    return {"top": top, "right": trunk[1]}


# wiring resistance of the array, from the bus edge to the fingers

def wiring_resistance(drawing, clamp, array, frame):
    """{net: {part: ohm}}: cuts of one level in parallel, straps and comb fingers by their mean drop."""
    rail, ground = clamp.rail, clamp.ground
    found = {}
    stack = 1 / (0.5 / SHEET[1] + sum(0.5 / SHEET[level] for level in (2, 3, 4, 5)))  # ohm/um of a strap
    reach = array["finger"] / 2 + 1.24  # far end of a strip to its first TopVia1
    for net in (rail, ground):
        strips = array["counts"][net]["strips"]
        parts = {"contacts": R_CONT / array["counts"][net]["contacts"]}
        for level in (1, 2, 3, 4):
            parts[f"via{level}"] = R_VIA / drawing.cuts[f"{net}/via{level}"]
        parts["topvia1"] = R_TOPVIA1 / array["topvias"][net]
        parts["straps"] = stack * reach / 2 / strips
        fingers = clamp.rows / 2  # comb fingers of the net, the two half fingers at the array's edges as one
        parts["topmetal1"] = SHEET[6] * frame["comb_length"][net] / frame["comb_width"] / 2 / fingers
        found[net] = parts
    return found


# the whole core

# wiring budget and the kit's largest contact and via resistances, as the GDS measurement takes them
BUDGET = gds.WIRING_BUDGET_OHM
R_CONT, R_VIA, R_TOPVIA1 = gds.CUT_OHM["Cont"], gds.CUT_OHM["Via1"], gds.CUT_OHM["TopVia1"]
SHEET = {level: gds.SHEET_OHM[name] for level, (name, _) in enumerate(gds.METALS[:6], start=1)}


def check_counts(netlist, wanted):
    """A netlist must hold exactly `count` devices of each {PCell name: (PCell, parameters, count)} and no other
    device that the layout draws; ptap1 and the estimated wire loads are not drawn."""
    found = {}
    for line in netlist.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = [word for word in words[1:] if "=" not in word][-1]
        if model not in ("ptap1", "cparasitic"):
            sizes = tuple(sorted(tuple(word.split("=", 1)) for word in words if "=" in word))
            found[(model, sizes)] = found.get((model, sizes), 0) + 1
    drawn = {}
    for pcell, parameters, count in wanted.values():
        key = (MODELS[pcell], tuple(sorted((name, str(value)) for name, value in parameters.items())))
        drawn[key] = drawn.get(key, 0) + count
    if found != drawn:
        raise SystemExit(f"{netlist.name} holds {found}, the layout draws {drawn}: update the layout script")


def build(clamp, measure=True):
    """Draws the core into build/gds/NAME.gds and its picture into doc/NAME_layout.png; 1 when a check fails.
    With measure, python3 -m mirail.gds judges the GDS before it is put in place."""
    cells = ROOT / "cells"
    prefix = clamp.name.removesuffix("clamp")
    check_table(clamp.driver, cells / f"{prefix}driver.spice")
    check_counts(cells / f"{prefix}detector.spice", {"rdet": (*clamp.detector["rdet"], clamp.segments),
                                                    "cdet": (*clamp.detector["cdet"], clamp.caps)})
    check_counts(cells / f"{prefix}array.spice", {"mn": (*clamp.array["mn"], clamp.rows * clamp.row_devices)})
    wanted = {name: list(entry) for name, entry in {**clamp.array, **clamp.detector}.items()}
    wanted.update({name: [pcell, parameters] for name, (pcell, parameters, _) in clamp.driver.items()})
    make_devices(clamp.name, wanted)
    drawing = Drawing(clamp.name)
    array = draw_array(drawing, clamp)
    frame = draw_frame(drawing, clamp, array, lambda trunk, y0: draw_column(drawing, clamp, array, trunk, y0))

    # the wiring budget is checked before anything is written, so make never keeps a failed core
    over = False
    for net, parts in wiring_resistance(drawing, clamp, array, frame).items():
        total = sum(parts.values())
        print(f"{net} wiring {total * 1e3:.1f} mohm (" + ", ".join(f"{part} {value * 1e3:.2f}" for part, value in parts.items()) + ")")
        if total > BUDGET:
            print(f"{net}: over the {BUDGET * 1e3:.0f} mohm budget", file=sys.stderr)
            over = True
    if over:
        return 1

    target = BUILD / f"{clamp.name}.gds"
    if measure:
        unchecked = BUILD / clamp.name / "unchecked.gds"
        drawing.library.write_gds(unchecked)
        if gds.main([str(unchecked), "--rail", clamp.rail, "--ground", clamp.ground]):
            target.unlink(missing_ok=True)
            print(f"{clamp.name}: the GDS measurement failed, {target} not written", file=sys.stderr)
            return 1
        shutil.move(unchecked, target)
    else:
        drawing.library.write_gds(target)
    drawing.left, drawing.bottom = frame["left"], frame["bottom"]
    drawing.width, drawing.height = frame["right"] - frame["left"], frame["top"] - frame["bottom"]
    draw_picture(drawing, ROOT / "doc" / f"{clamp.name}_layout.png", f"{clamp.name} core (generated by layout/{clamp.name}.py)")
    print(f"{clamp.name}: {drawing.width:.1f} um x {drawing.height:.1f} um, {drawing.width * drawing.height:.0f} um2")
    return 0


# picture for the documentation

PICTURE = [("nwell", "#d9c27a", 0.5), ("activ", "#3c9a3c", 0.8), ("poly", "#c03030", 0.8),
           (1, "#3060d0", 0.25), (2, "#8050c0", 0.2), ("mim", "#e07020", 0.4), (6, "#909090", 0.35)]


def draw_picture(drawing, target, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    figure, axis = plt.subplots(figsize=(7, 7 * drawing.height / drawing.width + 0.5), dpi=110)
    for layer, colour, alpha in PICTURE:
        number, datatype = LAYER[layer]
        polygons = drawing.cell.get_polygons(layer=number, datatype=datatype)
        axis.add_collection(PolyCollection([polygon.points for polygon in polygons], facecolors=colour,
                                           edgecolors="none", alpha=alpha))
    for label in drawing.cell.labels:
        if label.layer == LAYER[6][0]:
            axis.annotate(label.text, label.origin, fontsize=8, ha="center", va="center")
    axis.set_xlim(drawing.left, drawing.left + drawing.width)
    axis.set_ylim(drawing.bottom, drawing.bottom + drawing.height)
    axis.set_aspect("equal")
    axis.set_xlabel("um")
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)



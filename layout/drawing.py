"""Drawing helpers that the layout scripts share: kit layers and cuts, placement of the kit's PCells,
tap rings, MOS rows with their channel tracks, and the picture for the documentation."""

import json
import math
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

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

    def cuts_in(self, level, x0, y0, x1, y1, tag=None, enclosure=None, cell=None, array=False):
        """Fills a box with the cuts above a metal level, centred; returns how many.
        With array, the cuts are one array reference of a one-cut cell, which keeps a large GDS small."""
        name, size, space, default = CUT[level]
        enclosure = default if enclosure is None else enclosure
        pitch = size + space
        counts = []
        for low, high in ((x0, x1), (y0, y1)):
            room = high - low - 2 * enclosure
            counts.append(int((room - size) / pitch + 1e-6) + 1 if room + 1e-6 >= size else 0)
        nx, ny = counts
        start_x = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
        start_y = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
        if array:
            if name not in self.cut_cells:
                self.cut_cells[name] = self.new_cell(name)
                self.rect(name, 0, 0, size, size, cell=self.cut_cells[name])
            if nx * ny:
                self.array(self.cut_cells[name], start_x, start_y, nx, ny, pitch, pitch, cell=cell)
        else:
            for i in range(nx):
                for j in range(ny):
                    x, y = start_x + i * pitch, start_y + j * pitch
                    self.rect(name, x, y, x + size, y + size, cell=cell)
        if tag:
            self.cuts[tag] = self.cuts.get(tag, 0) + nx * ny
        return nx * ny

    def stack(self, x0, y0, x1, y1, low, high):
        """Metal on every level from low to high over one box, joined by cuts."""
        for level in range(low, high + 1):
            grow = 0.32 if level == 6 else 0
            self.rect(level, x0 - grow, y0 - grow, x1 + grow, y1 + grow)
        for level in range(low, high):
            self.cuts_in(level, x0, y0, x1, y1)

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
    gates = sorted((box[0][0], box[1][0]) for box in shapes(cell, "poly") if box[0][1] < ay0 and box[1][1] > ay1)
    contacts = len(shapes(cell, "cont"))
    return {"activ": (ax0, ay0, ax1, ay1), "strips": strips, "gates": gates, "contacts_per_strip": contacts // len(strips)}


# devices from the kit's PCells

MODELS = {"pmosHV": "sg13_hv_pmos", "nmosHV": "sg13_hv_nmos", "rppd": "rppd", "rhigh": "rhigh", "cmim": "cap_cmim"}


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
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "devices.py"), "-rd", f"variants={folder / 'devices.json'}"],
                   check=True, env=environment, stdout=subprocess.DEVNULL)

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


def draw_mos_row(drawing, row, kind, x_start, activ_edge, tracks, rail):
    """One row of MOS devices with their activ edge on the channel side at activ_edge.
    NMOS straps run on Metal2, PMOS straps on Metal4; the channel tracks are Metal3."""
    below = kind == "n"  # the channel lies above an NMOS row and below a PMOS row
    strap, cut = (2, 2) if below else (4, 3)
    toward = 1 if below else -1
    x = x_start
    for name, (_, _, nets) in row:
        mos = mos_geometry(drawing.device(name))
        ax0, ay0, ax1, ay1 = mos["activ"]
        origin_x = x + 1.3 - mos["strips"][0]
        origin_y = activ_edge - ay1 if below else activ_edge - ay0
        drawing.place(name, origin_x, origin_y)
        y0, y1 = origin_y + ay0, origin_y + ay1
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
        gate_x = origin_x + mos["strips"][0] - 0.8
        drawing.rect(1, gate_x - 0.2, bar[0], origin_x + mos["gates"][-1][1], bar[1])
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



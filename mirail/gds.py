"""Figures of the drawn core read from its GDS: array wiring resistance, body connectivity, LU.b and wide-line spacing."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
from matplotlib.path import Path as MplPath

# kit layers (layer, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METALS = [("Metal1", (8, 0)), ("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)),
          ("Metal5", (67, 0)), ("TopMetal1", (126, 0)), ("TopMetal2", (134, 0))]
CUTS = [("Via1", (19, 0)), ("Via2", (29, 0)), ("Via3", (49, 0)), ("Via4", (66, 0)),
        ("TopVia1", (125, 0)), ("TopVia2", (133, 0))]
TEXT_DATATYPE = 25

# The largest contact and via resistances of the process specification (section 2.14), ohm a cut,
# and the sheet resistances (section 2.13), ohm a square.
CUT_OHM = {"Cont": 22.0, "Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0, "TopVia2": 2.2}
SHEET_OHM = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
             "TopMetal1": 0.018, "TopMetal2": 0.011}

WIRING_BUDGET_OHM = 0.040
LUB_LIMIT_UM = 20.0
LUB_GRID_UM = 0.2

# wide-line spacing: (layers, wide above, run above, least space)
WIDE_RULES = [
    (["Metal1"], 0.3, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


class Core:
    """The flattened top cell of a GDS, with a metal-only netlist named by its labels."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise LayoutError(f"{path}: no such GDS")
        self.layout = db.Layout()
        self.layout.read(str(path))
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
        self.top = tops[0]
        self.dbu = self.layout.dbu
        self._netlist()

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))

    def boxes(self, layer):
        """The drawn shapes of a layer, unmerged, as polygons in the top cell's frame."""
        index = self.layout.find_layer(*layer)
        if index is None:
            return []
        shapes = []
        iterator = self.top.begin_shapes_rec(index)
        while not iterator.at_end():
            shapes.append(iterator.shape().polygon.transformed(iterator.trans()))
            iterator.next()
        return shapes

    def _netlist(self):
        # Substrate, wells, poly and n+ diffusion are left out: only metal, cuts and p+ taps conduct
        # here, so a strap that only the substrate joins to GNDA shows as its own net.
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        drawn = {}
        for name, layer in [("activ", ACTIV), ("psd", PSD), ("nwell", NWELL), ("poly", GATPOLY), ("cont", CONT)] + METALS + CUTS:
            index = self.layout.find_layer(*layer)
            if index is None:
                index = self.layout.layer(*layer)
            drawn[name] = self.l2n.make_polygon_layer(index, name)
        ptap = (drawn["activ"] & drawn["psd"]) - drawn["nwell"]
        pdiff = ((drawn["activ"] & drawn["psd"]) & drawn["nwell"]) - drawn["poly"]
        self.layers = {name: drawn[name] for name, _ in METALS + CUTS}
        for name, region in (("ptap", ptap), ("pdiff", pdiff),
                             ("ptap_cont", drawn["cont"] & ptap), ("pdiff_cont", drawn["cont"] & pdiff)):
            self.l2n.register(region, name)
            self.layers[name] = region

        activ, psd, nwell, poly = (self.region(layer) for layer in (ACTIV, PSD, NWELL, GATPOLY))
        self.ptap = (activ & psd) - nwell
        self.pdiff = ((activ & psd) & nwell) - poly
        self.ndiff = activ - psd - nwell - poly
        self.diffusion_contacts = self.region(CONT) & self.ndiff
        self._shapes = {}

        for name in ("ptap", "pdiff"):
            self.l2n.connect(self.layers[name])
            self.l2n.connect(self.layers[name], self.layers[f"{name}_cont"])
            self.l2n.connect(self.layers[f"{name}_cont"], self.layers["Metal1"])
        for (metal, _), (cut, _), (upper, _) in zip(METALS, CUTS, METALS[1:]):
            self.l2n.connect(self.layers[metal])
            self.l2n.connect(self.layers[metal], self.layers[cut])
            self.l2n.connect(self.layers[cut], self.layers[upper])
        for name, (layer, _) in METALS:
            index = self.layout.find_layer(layer, TEXT_DATATYPE)
            if index is not None:
                text = self.l2n.make_text_layer(index, f"{name}_text")
                self.l2n.connect(self.layers[name], text)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().top_circuit()

    def net(self, label):
        """The net carrying a label; a label on two nets, or two labels on one net, fails."""
        found = [net for net in self.circuit.each_net() if label in net.name.split(",")]
        if len(found) != 1:
            raise LayoutError(f"label {label} is on {len(found)} metal nets")
        return found[0]

    def net_at(self, layer, polygon):
        """The net of the shapes of a connected layer that touch a polygon."""
        probe = db.Region(polygon)
        nets = {net.cluster_id: net for net in self.circuit.each_net()
                if not (self.l2n.shapes_of_net(net, self.layers[layer], True) & probe).is_empty()}
        if len(nets) != 1:
            raise LayoutError(f"{layer} at {polygon.bbox()} belongs to {len(nets)} nets")
        return next(iter(nets.values()))

    def shapes(self, net, layer):
        key = (net.cluster_id, layer)
        if key not in self._shapes:
            self._shapes[key] = self.l2n.shapes_of_net(net, self.layers[layer], True).merged()
        return self._shapes[key]


def guard_ring(core):
    """The p+ tap ring around the array: the tap polygon whose hole holds the most n+ area."""
    best, best_area = None, 0
    for polygon in core.ptap.merged().each():
        if polygon.holes() == 0:
            continue
        inside = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
        area = (core.ndiff & inside).area()
        if area > best_area:
            best, best_area = polygon, area
    if best is None:
        raise LayoutError("no p+ guard ring around any n+ area")
    return best, db.Region(db.Polygon(list(best.each_point_hole(0))))


def body_problems(core, ground="gnda"):
    """What is wrong with the body net in metal alone; an empty list is a pass."""
    problems = []
    body, grounded = core.net("body"), core.net(ground)
    if body.cluster_id == grounded.cluster_id:
        return [f"body metal touches {ground.upper()} metal"]

    _, inside = guard_ring(core)
    stripes = [polygon for polygon in (core.ptap & inside).merged().each()]
    if not stripes:
        problems.append("no body p+ stripe inside the guard ring")
    for stripe in stripes:
        net = core.net_at("ptap", stripe)
        if net.cluster_id == grounded.cluster_id:
            problems.append(f"body stripe at {stripe.bbox()} is strapped to {ground.upper()}")
        elif net.cluster_id != body.cluster_id:
            problems.append(f"body stripe at {stripe.bbox()} is not joined to the body net")
    if core.shapes(body, "pdiff").is_empty():
        problems.append("the body net reaches no PMOS drain (Mb)")
    return problems


def cuts_ohm(counts):
    """Resistance of {cut level: count}: the levels in series, every cut of a level in parallel, a level without cuts open."""
    return sum(CUT_OHM[cut] / count if count else math.inf for cut, count in counts.items())


def strap_resistance(core, net, strap):
    """Cut counts over one Metal1 strap, from the diffusion up to TopMetal1, and the strap's resistance.

    The cuts of each level are those of the net inside the strap's own outline, so a strap that
    shares its upper metal with a neighbour is still counted alone.
    """
    footprint = db.Region(strap)
    counts = {"Cont": (core.diffusion_contacts & footprint).merged().count()}
    for cut, _ in CUTS[:5]:
        counts[cut] = (core.shapes(net, cut) & footprint).count()
    cut_ohm = cuts_ohm(counts)

    # contacts feed the strap all along its length, so it adds a third of its end-to-end resistance
    box = strap.bbox()
    length, width = max(box.width(), box.height()), min(box.width(), box.height())
    metal_ohm = SHEET_OHM["Metal1"] * length / width / 3
    return counts, cut_ohm + metal_ohm


def wiring(core, label, supplies=("vdda", "gnda")):
    """Resistance of one net of the array from its TopMetal1 bars to the diffusion; supplies names both nets of the array."""
    net = core.net(label)
    supply_nets = {core.net(name).cluster_id for name in supplies}
    _, inside = guard_ring(core)
    contacts = core.diffusion_contacts & inside
    straps = [polygon for polygon in (core.region(METALS[0][1]) & inside).merged().each()
              if not (contacts & db.Region(polygon)).is_empty()]
    if not straps:
        raise LayoutError("no Metal1 strap on the array's diffusion")

    # A strap that reaches neither supply leaves its fingers open.
    conductance, totals, open_straps, own = 0.0, {}, 0, 0
    for strap in straps:
        strap_net = core.net_at("Metal1", strap)
        if strap_net.cluster_id not in supply_nets:
            open_straps += 1
            continue
        if strap_net.cluster_id != net.cluster_id:
            continue
        own += 1
        counts, ohm = strap_resistance(core, net, strap)
        for cut, count in counts.items():
            totals[cut] = totals.get(cut, 0) + count
        if math.isinf(ohm):
            open_straps += 1
        else:
            conductance += 1 / ohm

    # TopMetal1 bars across the rows that the straps' TopVia1 land on, each fed from the trunk at its end.
    # Trunks (drawn taller than wide) are the bus, and a bar's length is what it runs outside them.
    net_bars = [bar for bar in core.boxes(METALS[5][1])
                if not (core.shapes(net, "TopMetal1") & db.Region(bar)).is_empty()]
    trunks = db.Region([bar for bar in net_bars if bar.bbox().height() >= bar.bbox().width()])
    topvias = core.shapes(net, "TopVia1") & inside
    bar_conductance = 0.0
    for bar in net_bars:
        box = bar.bbox()
        if box.height() >= box.width() or (topvias & db.Region(bar)).is_empty():
            continue
        free = (db.Region(bar) - trunks).bbox().width()
        if free:
            bar_conductance += 3 * box.height() / (SHEET_OHM["TopMetal1"] * free)
        else:
            bar_conductance = math.inf
    if not bar_conductance and own:
        raise LayoutError(f"{label}: no TopMetal1 bar over the array's TopVia1")

    straps_ohm = 1 / conductance if conductance else math.inf
    return {
        "straps": own,
        "open_straps": open_straps,
        "cuts": totals,
        "straps_ohm": straps_ohm,
        "bars_ohm": 1 / bar_conductance if bar_conductance else math.inf,
        "ohm": straps_ohm + (1 / bar_conductance if bar_conductance else math.inf),
    }


def lub_distance(core):
    """Largest distance in um from any n+ area outside a well to a contacted p+ tap, on a grid."""
    contacts = core.region(CONT)
    ties = core.ptap.interacting(contacts)
    nplus = (core.region(ACTIV) - core.region(PSD) - core.region(NWELL)).merged()
    if nplus.is_empty():
        raise LayoutError("no n+ area outside a well")
    if ties.is_empty():
        raise LayoutError("no contacted substrate tie")

    edges = np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in ties.edges().each()], float) * core.dbu
    worst, where = 0.0, None
    for polygon in nplus.each():
        hull = np.array([(point.x, point.y) for point in polygon.each_point_hull()], float) * core.dbu
        box = polygon.bbox()
        xs = np.arange(box.left * core.dbu, box.right * core.dbu + LUB_GRID_UM / 2, LUB_GRID_UM)
        ys = np.arange(box.bottom * core.dbu, box.top * core.dbu + LUB_GRID_UM / 2, LUB_GRID_UM)
        grid = np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2)
        area = MplPath(hull)
        holes = [MplPath(np.array([(point.x, point.y) for point in polygon.each_point_hole(index)], float) * core.dbu)
                 for index in range(polygon.holes())]
        keep = area.contains_points(grid)
        for hole in holes:
            keep &= ~hole.contains_points(grid)
        points = np.concatenate([grid[keep], hull])
        distance = segment_distance(points, edges)
        index = int(np.argmax(distance))
        if distance[index] > worst:
            worst, where = float(distance[index]), tuple(points[index])
    return worst, where


def segment_distance(points, edges):
    """Least distance from each point to any of the segments (x1, y1, x2, y2)."""
    best = np.full(len(points), np.inf)
    for start in range(0, len(edges), 256):
        chunk = edges[start:start + 256]
        a, b = chunk[:, 0:2], chunk[:, 2:4]
        direction = b - a
        length2 = np.maximum((direction ** 2).sum(axis=1), 1e-18)
        offset = points[:, None, :] - a[None, :, :]
        t = np.clip((offset * direction[None]).sum(axis=2) / length2[None], 0, 1)
        nearest = a[None] + t[..., None] * direction[None]
        best = np.minimum(best, np.sqrt(((points[:, None, :] - nearest) ** 2).sum(axis=2)).min(axis=1))
    return best


def wide_spacing(core):
    """Least space beside a wide line for each rule and layer, as (layer, wide, run, rule, space or None)."""
    figures = []
    for layers, wide, run, rule in WIDE_RULES:
        for name in layers:
            metal = core.region(dict(METALS)[name]).merged()
            half = int(round(wide / 2 / core.dbu))
            wide_parts = metal.sized(-half).sized(half) & metal
            if wide_parts.is_empty():
                figures.append((name, wide, run, rule, None))
                continue
            outline = wide_parts.edges() & metal.edges()
            limit = int(round(max(4 * rule, 2.0) / core.dbu))
            pairs = outline.separation_check(metal.edges(), limit, False, db.Metrics.Projection, None,
                                             int(round(run / core.dbu)) + 1, None)
            spaces = [pair.distance() * core.dbu for pair in pairs.each()]
            figures.append((name, wide, run, rule, min(spaces) if spaces else None))
    return figures


def stack_resistance(core, label, cuts=("Via2", "Via3", "Via4", "TopVia1")):
    """Cut counts of one net's via stack from Metal2 to TopMetal1 and its resistance, the levels in
    series and every cut of a level in parallel."""
    net = core.net(label)
    counts = {cut: core.shapes(net, cut).count() for cut in cuts}
    return counts, cuts_ohm(counts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mirail.gds")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--rail", default="vdda", help="label of the clamped supply (default vdda)")
    parser.add_argument("--ground", default="gnda", help="label of its ground (default gnda)")
    options = parser.parse_args(argv)
    supplies = (options.rail, options.ground)

    failures = []
    try:
        core = Core(options.gds)
        for label in supplies:
            figures = wiring(core, label, supplies)
            cuts = ", ".join(f"{count} {cut}" for cut, count in figures["cuts"].items())
            print(f"wiring {label}: {figures['ohm'] * 1e3:.1f} mohm ({figures['straps_ohm'] * 1e3:.1f} in "
                  f"{figures['straps']} straps, {figures['bars_ohm'] * 1e3:.1f} in the TopMetal1 bars; {cuts})")
            if figures["open_straps"]:
                failures.append(f"wiring {label}: {figures['open_straps']} straps reach no TopMetal1")
            if figures["ohm"] > WIRING_BUDGET_OHM:
                failures.append(f"wiring {label}: {figures['ohm'] * 1e3:.1f} mohm, above {WIRING_BUDGET_OHM * 1e3:.0f}")

        problems = body_problems(core, options.ground)
        print("body: " + (f"metal joins every stripe to Mb's drain and stays apart from {options.ground.upper()}" if not problems
                          else "; ".join(problems)))
        failures += [f"body: {problem}" for problem in problems]

        distance, where = lub_distance(core)
        print(f"LU.b: n+ lies at most {distance:.2f} um from a substrate tie (at {where[0]:.1f}, {where[1]:.1f} um)")
        if distance > LUB_LIMIT_UM:
            failures.append(f"LU.b: {distance:.2f} um, above {LUB_LIMIT_UM:g}")

        for name, wide, run, rule, space in wide_spacing(core):
            if space is None:
                print(f"wide-line space {name} (wider than {wide:g} um, run above {run:g} um): no such line faces another")
                continue
            print(f"wide-line space {name} (wider than {wide:g} um, run above {run:g} um): {space:.3f} um, rule {rule:g} um")
            if space < rule - 1e-6:
                failures.append(f"wide-line space {name}: {space:.3f} um, below {rule:g}")
    except LayoutError as error:
        print(f"gds: {error}", file=sys.stderr)
        return 1

    for failure in failures:
        print(f"FAIL {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

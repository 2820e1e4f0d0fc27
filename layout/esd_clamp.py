"""Draws the esd_clamp core as one leaf cell from the kit's PCells: python3 layout/esd_clamp.py"""

import sys
from pathlib import Path

# driver devices, one line each: PCell, parameters, nets in the netlist's terminal order
DRIVER = {
    "XMP1": ("pmosHV", {"w": "4u", "l": "0.4u", "ng": 1}, "n1 det vdda vdda"),
    "XMN1": ("nmosHV", {"w": "4u", "l": "0.45u", "ng": 1}, "n1 det src1 gnda"),
    "XRS1": ("rhigh", {"w": "0.5u", "l": "60u", "b": 0}, "src1 gnda gnda"),
    "XMP2": ("pmosHV", {"w": "40u", "l": "0.4u", "ng": 4}, "n2 n1 vdda vdda"),
    "XMN2": ("nmosHV", {"w": "20u", "l": "0.45u", "ng": 2}, "n2 n1 gnda gnda"),
    "XMC2": ("nmosHV", {"w": "40u", "l": "10u", "ng": 4}, "gnda n2 gnda gnda"),
    "XCM": ("cmim", {"w": "25.8u", "l": "25.8u"}, "n1 nz"),
    "XRZ": ("rppd", {"w": "1u", "l": "1.5u", "b": 0}, "nz n2 gnda"),
    "XMK": ("pmosHV", {"w": "160u", "l": "0.4u", "ng": 16}, "n1 fd vdda vdda"),
    "XRF": ("rppd", {"w": "1u", "l": "40u", "b": 0}, "vdda fd gnda"),
    "XCF": ("cmim", {"w": "36.5u", "l": "36.5u"}, "fd gnda"),
    "XMP3": ("pmosHV", {"w": "410u", "l": "0.4u", "ng": 41}, "gate n2 vdda vdda"),
    "XMN3": ("nmosHV", {"w": "210u", "l": "0.45u", "ng": 21}, "gate n2 gnda gnda"),
    "XRPD": ("rppd", {"w": "1u", "l": "7.5u", "b": 0}, "gate gnda gnda"),
    "XMB": ("pmosHV", {"w": "3u", "l": "0.4u", "ng": 1}, "body n2 vdda vdda"),
}

# detector: rppd as straight segments in series, so that LVS and simulation see one length
DETECTOR_SEGMENTS = 4
DETECTOR = {
    "rdet": ("rppd", {"w": "0.5u", "l": "73u", "b": 0}),
    "cdet": ("cmim", {"w": "81.6u", "l": "40.8u"}),
}
DETECTOR_CAPS = 2

# array: Mn as 32 PCells of 15 fingers, four to a row
ARRAY = {"mn": ("nmosHV", {"w": "150u", "l": "0.45u", "ng": 15})}
ROWS, ROW_DEVICES = 8, 4
GAP = 2.0  # between rows: gate contacts of both rows and a body tap

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from layout.drawing import (CUT, TRACK, TRACK_PITCH, BUILD, Drawing, check_table, draw_mos_row,  # noqa: E402
                            draw_picture, make_devices, mos_geometry, resistor_pads, riser, shapes, tap_ring)
from mirail.gds import CUT_OHM, METALS, SHEET_OHM, WIRING_BUDGET_OHM  # noqa: E402

# wiring budget and the kit's largest contact and via resistances, as the GDS measurement takes them
BUDGET = WIRING_BUDGET_OHM
R_CONT, R_VIA, R_TOPVIA1 = CUT_OHM["Cont"], CUT_OHM["Via1"], CUT_OHM["TopVia1"]
SHEET = {level: SHEET_OHM[name] for level, (name, _) in enumerate(METALS[:6], start=1)}


def draw_array(drawing):
    """Mn rows with their straps, gate and body lines; returns the frame that the rings and buses need."""
    device = drawing.device("mn")
    mos = mos_geometry(device)
    ax0, ay0, ax1, ay1 = mos["activ"]
    finger = ay1 - ay0
    pitch = mos["strips"][1] - mos["strips"][0]
    fingers = len(mos["gates"])
    row_pitch = finger + GAP
    strips = [mos["strips"][0] + k * pitch for k in range(fingers * ROW_DEVICES + 1)]
    gates = [(mos["gates"][0][0] + k * pitch, mos["gates"][0][1] + k * pitch) for k in range(fingers * ROW_DEVICES)]
    span = mos["strips"][-1] + mos["strips"][0]  # mirror axis shift, so end strips coincide

    counts = {"vdda": {"contacts": 0, "strips": 0}, "gnda": {"contacts": 0, "strips": 0}}
    topvias = {"vdda": 0, "gnda": 0}
    for row in range(ROWS):
        y0 = row * row_pitch - ay0
        for index in range(ROW_DEVICES):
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
        for k, x in enumerate(strips):
            net = "vdda" if k % 2 else "gnda"
            counts[net]["contacts"] += mos["contacts_per_strip"]
            counts[net]["strips"] += 1
            outward = drain_up == (net == "vdda")  # this strip's bus lies above the row
            low, high = (bottom, top + GAP / 2) if outward else (bottom - GAP / 2, top)
            drawing.rect(1, x - 0.25, bottom, x + 0.25, top)
            for level in (2, 3, 4, 5):
                drawing.rect(level, x - 0.25, low, x + 0.25, high)
            for level in (1, 2, 3, 4):
                drawing.cuts_in(level, x - 0.25, bottom, x + 0.25, top, f"{net}/{CUT[level][0]}")
            # five TopVia1 a strip, between the bus edge over the row and the half gap
            for j in range(5):
                offset = 1.24 + 0.84 * j
                y = middle + offset if outward else middle - offset - 0.42
                drawing.rect("topvia1", x - 0.21, y, x + 0.21, y + 0.42)
                drawing.rect(5, x - 0.31, y - 0.1, x + 0.31, y + 0.52)
                topvias[net] += 1

    # body taps in every gap
    left, right = strips[0] - 2.05, strips[-1] + 1.45
    gate_x, body_x = (strips[-1] + 1.05, strips[-1] + 1.45), (strips[-1] + 2.05, strips[-1] + 2.45)
    for row in range(ROWS - 1):
        y = row * row_pitch + finger + GAP / 2
        drawing.rect("activ", strips[0] - 0.5, y - 0.3, strips[-1] + 0.5, y + 0.3)
        drawing.rect("psd", strips[0] - 0.53, y - 0.33, strips[-1] + 0.53, y + 0.33)
        drawing.cuts_in(0, strips[0] - 0.5, y - 0.3, strips[-1] + 0.5, y + 0.3)
        drawing.rect(1, strips[0] - 0.5, y - 0.15, body_x[1], y + 0.15)
        drawing.cuts_in(1, body_x[0], y - 0.15, body_x[1], y + 0.15)

    # gate collectors on both sides, joined below and above the array
    height = ROWS * row_pitch - GAP
    lowest, highest = -GAP / 2 - 0.65, height + GAP / 2 + 0.65
    for x0, x1 in ((left, left + 0.4), gate_x):
        drawing.rect(2, x0, lowest, x1, highest)
        for row in range(ROWS):
            for y in (row * row_pitch + finger + 0.22, row * row_pitch - 0.48):
                drawing.cuts_in(1, x0, y, x1, y + 0.26, enclosure=0.035)
    for y in (lowest, highest - 0.4):
        drawing.rect(2, left, y, gate_x[1], y + 0.4)
    drawing.rect(2, body_x[0], finger + GAP / 2 - 0.15, body_x[1], height - finger - GAP / 2 + 0.15)

    return {
        "left": left, "right": body_x[1], "bottom": lowest, "top": highest,
        "strips": strips, "finger": finger, "row_pitch": row_pitch,
        "gate_x": gate_x, "body_x": body_x, "counts": counts, "topvias": topvias,
    }


# guard rings and TopMetal1 buses

TRUNK = 15.0  # width of the TopMetal1 trunks and bars
TM1_SPACE = 1.64



def draw_frame(drawing, array, draw_column):
    """Rings around the array and the TopMetal1 buses: VDDA on the outside, GNDA through the middle."""
    strips, finger, row_pitch = array["strips"], array["finger"], array["row_pitch"]
    # The inner n-well ring puts the body taps in a p-region of their own. With GNDA taps in the
    # same region, LVS takes Mb for a device fed only through the substrate. Below the shallow
    # well the substrate still joins body to GNDA, the spreading resistance XRSUB stands for.
    inner = (array["left"] - 1.6, array["bottom"] - 0.65, array["right"] + 1.3, array["top"] + 0.65)
    guard = (inner[0] - 2.3, inner[1] - 2.3, inner[2] + 2.3, inner[3] + 2.3)
    well = (guard[0] - 2.4, guard[1] - 2.4, guard[2] + 2.4, guard[3] + 2.4)
    tap_ring(drawing, *inner, "n")
    tap_ring(drawing, *guard, "p")
    tap_ring(drawing, *well, "n")
    drawing.rect("tgo", well[0] - 0.65, well[1] - 0.65, well[2] + 0.65, well[3] + 0.65)

    vdda_right = strips[-2] + 0.63
    gnda_left = strips[0] - 0.63
    vdda_trunk = (gnda_left - TM1_SPACE - 0.1 - TRUNK, gnda_left - TM1_SPACE - 0.1)
    gnda_trunk = (vdda_right + TM1_SPACE + 0.1, vdda_right + TM1_SPACE + 0.1 + TRUNK)
    gnda_bar = (well[1] - 0.65 - TRUNK, well[1] - 0.65)
    column = draw_column(gnda_trunk, gnda_bar[1])
    vdda_bar = (column["top"], column["top"] + TRUNK)
    top_gnda = vdda_bar[0] - TM1_SPACE - 0.1
    if top_gnda < guard[3] + 0.5:
        raise SystemExit("the column is lower than the array")
    right = column["right"]

    # comb over the rows, fingers alternating between the two trunks
    middles = [row * row_pitch + finger / 2 for row in range(ROWS)]
    for pair in range(0, ROWS - 1, 2):
        drawing.rect(6, vdda_trunk[0], middles[pair] + 0.82, vdda_right, middles[pair + 1] - 0.82)
    for pair in range(1, ROWS - 1, 2):
        drawing.rect(6, gnda_left, middles[pair] + 0.82, gnda_trunk[1], middles[pair + 1] - 0.82)
    drawing.rect(6, gnda_left, gnda_bar[1], gnda_trunk[1], middles[0] - 0.82)
    drawing.rect(6, gnda_left, middles[-1] + 0.82, gnda_trunk[1], top_gnda)

    # trunks and bars
    drawing.rect(6, vdda_trunk[0], gnda_bar[1] + TM1_SPACE + 0.1, vdda_trunk[1], vdda_bar[1])
    drawing.rect(6, vdda_trunk[0], vdda_bar[0], right, vdda_bar[1])
    drawing.rect(6, gnda_trunk[0], gnda_bar[0], gnda_trunk[1], top_gnda)
    drawing.rect(6, vdda_trunk[0], gnda_bar[0], right, gnda_bar[1])
    drawing.label(6, "vdda", (vdda_trunk[0] + vdda_trunk[1]) / 2, (vdda_bar[0] + vdda_bar[1]) / 2)
    drawing.label(6, "gnda", (gnda_trunk[0] + gnda_trunk[1]) / 2, (gnda_bar[0] + gnda_bar[1]) / 2)

    # guard ring to the GNDA comb below and above, n-well rings to the VDDA trunk
    for y in (guard[1], guard[3] - 1.0):
        drawing.stack(gnda_left + 0.5, y, guard[2] - 1.1, y + 1.0, 1, 6)
    for ring in (inner, well):
        drawing.stack(ring[0], max(ring[1] + 1.1, gnda_bar[1] + TM1_SPACE + 0.6), ring[0] + 1.0, ring[3] - 1.1, 1, 6)

    return {"left": vdda_trunk[0], "bottom": gnda_bar[0], "right": right, "top": vdda_bar[1],
            "comb_length": {"vdda": vdda_right - vdda_trunk[1], "gnda": gnda_trunk[0] - gnda_left},
            "comb_width": middles[1] - middles[0] - TM1_SPACE}


# detector and driver, in one column right of the GNDA trunk

CHANNEL_ORDER = ["gate", "body", "n2", "n1", "nz", "fd", "src1", "det"]

def draw_column(drawing, array, gnda_trunk, y0):
    """Driver on the GNDA bar, detector and the driver's cmims above it, resistors and a VDDA trunk
    on the right; returns the frame it needs."""
    x0 = gnda_trunk[1] + 2.0
    kinds = {name: entry[0] for name, entry in DRIVER.items()}
    pmos = [(name, DRIVER[name]) for name in DRIVER if kinds[name] == "pmosHV"]
    nmos = [(name, DRIVER[name]) for name in DRIVER if kinds[name] == "nmosHV"]
    resistors = [(name, DRIVER[name]) for name in DRIVER if kinds[name] in ("rppd", "rhigh")]
    short = [item for item in resistors if float(item[1][1]["l"][:-1]) < 9]
    long = [item for item in resistors if item not in short]
    caps = sorted([(name, DRIVER[name]) for name in DRIVER if kinds[name] == "cmim"], key=lambda item: item[1][2].split()[1] != "gnda")
    if len(pmos) + len(nmos) + len(resistors) + len(caps) != len(DRIVER):
        raise SystemExit("the driver holds a device the floorplan has no place for")
    if caps and caps[0][1][2].split()[1] != "gnda":
        raise SystemExit("the lowest driver cmim must have its bottom plate on gnda")
    for name, (_, _, nets) in long:
        if nets.split()[2] != "gnda" or not {"vdda", "gnda"} & set(nets.split()[:2]):
            raise SystemExit(f"{name}: a long resistor needs one end on a supply")
    channel = sorted({net for _, entry in DRIVER.items() for net in entry[2].split()} - {"vdda", "gnda"},
                     key=lambda net: (CHANNEL_ORDER + [net]).index(net))

    def finger(items):
        return max(mos_geometry(drawing.device(name))["activ"][3] for name, _ in items)

    # heights; the detector's cmim sets the columns
    (cx0, cy0), (cx1, cy1) = drawing.device("cdet").bounding_box()
    rail_g = {"net": "gnda", "y0": y0 - 1.3, "y1": y0 - 0.3}
    n_top = y0 + 0.6 + finger(nmos)
    tracks = {net: {"y": n_top + 1.3 + TRACK_PITCH * index, "xs": []} for index, net in enumerate(channel)}
    p_bottom = n_top + 1.3 + TRACK_PITCH * (len(channel) - 1) + TRACK / 2 + 1.0
    rail_v = {"net": "vdda", "y0": p_bottom + finger(pmos) + 0.8, "y1": p_bottom + finger(pmos) + 1.8}
    det_island = (rail_v["y1"] + 1.0, rail_v["y1"] + 2.8)
    cap_x, cap_y = x0, det_island[1] + 1.0
    plate = (cap_x, cap_y, cap_x + cx1 - cx0, cap_y + DETECTOR_CAPS * (cy1 - cy0))
    det_x = plate[2] - 3.3
    sizes = [drawing.device(name).bounding_box() for name, _ in caps]
    strip_x = plate[2]
    strip_right = strip_x + max(box[1][0] - box[0][0] for box in sizes) + 5.5
    bank_x = strip_right + 1.5

    # detector: two cmim (the kit caps one MIM at 5625 um2) on a shared M5 plate
    (tx0, ty0), (tx1, ty1) = shapes(drawing.device("cdet"), 6)[0]
    top_plates = []
    for index in range(DETECTOR_CAPS):
        y = cap_y + index * (cy1 - cy0)
        drawing.place("cdet", cap_x - cx0, y - cy0)
        top_plates.append((cap_x - cx0 + tx0, y - cy0 + ty0, cap_x - cx0 + tx1, y - cy0 + ty1))
    for lower, upper in zip(top_plates, top_plates[1:]):
        drawing.rect(6, lower[0], lower[3] - 0.5, lower[2], upper[1] + 0.5)
    drawing.rect(5, gnda_trunk[0] + 1.0, plate[1] + 5.0, plate[0] + 1.0, plate[1] + 15.0)
    drawing.cuts_in(5, gnda_trunk[0] + 1.0, plate[1] + 5.0, gnda_trunk[1] - 0.32, plate[1] + 15.0)

    # resistors standing right of the cmims: gnda-ended ones, the rppd chain, vdda-ended ones
    to_gnda = [(name, entry) for name, entry in long if "gnda" in entry[2].split()[:2]]
    to_vdda = [(name, entry) for name, entry in long if (name, entry) not in to_gnda]
    bank = [(name, entry[2].split()[:2]) for name, entry in to_gnda] + [("rdet", None)] * DETECTOR_SEGMENTS \
        + [(name, entry[2].split()[:2]) for name, entry in to_vdda]
    pads_of = []
    for index, (name, _) in enumerate(bank):
        x = bank_x + 2.0 * index
        drawing.place(name, x, plate[1] + 0.61)
        pads_of.append([(x + box[0][0], plate[1] + 0.61 + box[0][1], x + box[1][0], plate[1] + 0.61 + box[1][1])
                        for box in resistor_pads(drawing.device(name))])
    chain = pads_of[len(to_gnda):len(to_gnda) + DETECTOR_SEGMENTS][::-1]  # from the VDDA end to det
    for index in range(DETECTOR_SEGMENTS - 1):
        end = 1 if index % 2 == 0 else 0
        a, b = chain[index][end], chain[index + 1][end]
        drawing.rect(1, b[0], min(a[1], b[1]), a[2], max(a[3], b[3]))
    vdda_pad, det_pad = chain[0][0], chain[-1][0]
    trunk = (vdda_pad[0] - 1.0, max(vdda_pad[0] + 9.0, bank_x + 2.0 * len(bank) + 0.5))

    # gnda-ended resistors: the bottom pad on a Metal5 spine along the cmim plates, a riser from the top
    spine_right = plate[2]
    for (name, nets), (bottom, top) in zip(bank, pads_of):
        if nets is None:
            continue
        signal = nets[0] if nets[1] in ("vdda", "gnda") else nets[1]
        if "gnda" in nets:
            drawing.stack(bottom[0] - 0.1, bottom[1] - 0.1, bottom[2] + 0.1, bottom[3] + 0.1, 1, 5)
            spine_right = bottom[2] + 0.1
            x = bottom[0] - 0.65
            drawing.stack(top[0] - 0.1, top[1] - 0.1, top[2] + 0.1, top[3] + 0.1, 1, 4)
            drawing.rect(4, x - 0.3, top[1] - 0.1, top[2], top[3] + 0.1)
        else:
            drawing.stack(top[0] - 0.27, top[1] - 0.1, top[2] + 0.27, top[3] + 0.5, 1, 6)
            drawing.stack(bottom[0] - 0.1, bottom[1] - 0.1, bottom[2] + 0.1, bottom[3] + 0.1, 1, 4)
            x = (bottom[0] + bottom[2]) / 2
        riser(drawing, x, tracks[signal]["y"], top[3] if "gnda" in nets else bottom[3])
        tracks[signal]["xs"].append(x)
    drawing.rect(5, plate[0], plate[1], spine_right, plate[1] + 0.6)

    # the chain's VDDA end to the trunk
    drawing.rect(1, vdda_pad[0], vdda_pad[1] - 1.5, vdda_pad[2], vdda_pad[3])
    drawing.stack(vdda_pad[0] - 0.27, vdda_pad[1] - 1.5, vdda_pad[2] + 0.27, vdda_pad[1] - 0.5, 1, 6)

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
    # the right, and a bottom plate off gnda goes down through its own corner
    y = cap_y
    for index, ((name, (_, _, nets)), ((mx0, my0), (mx1, my1))) in enumerate(zip(caps, sizes)):
        top_net, bottom_net = nets.split()
        x = strip_x if bottom_net == "gnda" else strip_x + 1.0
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
        if bottom_net != "gnda":
            corner_x = x + mx1 - mx0 - 1.5
            drawing.cuts_in(4, corner_x - 0.3, y + 0.5, corner_x + 0.3, y + 1.5)
            riser(drawing, corner_x, tracks[bottom_net]["y"], y + 1.5)
            tracks[bottom_net]["xs"].append(corner_x)
        y += my1 - my0 + 1.0

    # driver: the NMOS row on the GNDA rail, the channel, the PMOS row under the VDDA rail
    n_end = draw_mos_row(drawing, nmos, "n", x0, n_top, tracks, rail_g)
    for name, (_, _, nets) in short:
        first, second, bulk = nets.split()
        if bulk != "gnda" or first == "gnda":
            raise SystemExit(f"{name}: a short resistor sits on gnda with its first end off it")
        pads = resistor_pads(drawing.device(name))
        origin_x, origin_y = n_end + 1.5 - pads[1][0][0], n_top - 0.1 - pads[1][1][1]
        drawing.place(name, origin_x, origin_y)
        (bx0, by0), (bx1, by1) = [(origin_x + x, origin_y + y) for x, y in pads[0]]
        (tx0, ty0), (tx1, ty1) = [(origin_x + x, origin_y + y) for x, y in pads[1]]
        centre = (tx0 + tx1) / 2
        straps = {first: centre} if second == "gnda" else {first: centre + 0.27, second: centre - 0.27}
        if second != "gnda" and tx1 - tx0 < 0.9:
            raise SystemExit(f"{name}: too narrow for two straps")
        for net, x in straps.items():
            low = ty0 if net == first else by0
            drawing.cuts_in(1, x - 0.13, low, x + 0.13, low + 0.3, enclosure=0.03)
            drawing.rect(2, x - 0.13, low, x + 0.13, tracks[net]["y"] + TRACK / 2)
            drawing.cuts_in(2, x - 0.13, tracks[net]["y"] - TRACK / 2, x + 0.13, tracks[net]["y"] + TRACK / 2, enclosure=0.03)
            tracks[net]["xs"].append(x)
        if second == "gnda":
            drawing.stack(bx0, by0, bx1, by1, 1, 2)
            drawing.rect(2, centre - 0.15, rail_g["y0"], centre + 0.15, by1)
        n_end = bx1 + 0.6
    p_end = draw_mos_row(drawing, pmos, "p", x0, p_bottom, tracks, rail_v)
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
    drawing.rect("tgo", x0 - 0.7, rail_g["y0"] - 0.7, n_end + 0.3, rail_v["y1"] + 1.0)

    # channel tracks; gate and body run on to the array's collectors
    tracks["gate"]["xs"].append(array["gate_x"][0] + 0.2)
    tracks["body"]["xs"].append(array["body_x"][0] + 0.2)
    body_first = array["finger"] + GAP / 2
    drawing.rect(2, array["body_x"][0], tracks["body"]["y"] - TRACK / 2, array["body_x"][1], body_first)
    for net, track in tracks.items():
        left, right = min(track["xs"]) - 0.3, max(track["xs"]) + 0.3
        drawing.rect(3, left, track["y"] - TRACK / 2, right, track["y"] + TRACK / 2)
        drawing.label(3, net, left + 0.3, track["y"])
    for net, collector in (("gate", array["gate_x"]), ("body", array["body_x"])):
        drawing.cuts_in(2, collector[0], tracks[net]["y"] - TRACK / 2, collector[1], tracks[net]["y"] + TRACK / 2)

    # VDDA trunk on the right edge
    top = plate[3] + 1.0
    drawing.rect(6, trunk[0], y0 + TM1_SPACE + 0.1, trunk[1], top + 1.0)
    return {"top": top, "right": trunk[1]}


# wiring resistance of the array, from the bus edge to the fingers

def wiring_resistance(drawing, array, frame):
    """{net: {part: ohm}}: cuts of one level in parallel, straps and comb fingers by their mean drop."""
    found = {}
    stack = 1 / (0.5 / SHEET[1] + sum(0.5 / SHEET[level] for level in (2, 3, 4, 5)))  # ohm/um of a strap
    reach = array["finger"] / 2 + 1.24  # far end of a strip to its first TopVia1
    for net in ("vdda", "gnda"):
        strips = array["counts"][net]["strips"]
        parts = {"contacts": R_CONT / array["counts"][net]["contacts"]}
        for level in (1, 2, 3, 4):
            parts[f"via{level}"] = R_VIA / drawing.cuts[f"{net}/via{level}"]
        parts["topvia1"] = R_TOPVIA1 / array["topvias"][net]
        parts["straps"] = stack * reach / 2 / strips
        fingers = ROWS / 2  # comb fingers of the net, the two half fingers at the array's edges as one
        parts["topmetal1"] = SHEET[6] * frame["comb_length"][net] / frame["comb_width"] / 2 / fingers
        found[net] = parts
    return found


# picture for the documentation

def main():
    check_table(DRIVER, ROOT / "cells" / "esd_driver.spice")
    wanted = {name: list(entry) for name, entry in {**ARRAY, **DETECTOR}.items()}
    wanted.update({name: [pcell, parameters] for name, (pcell, parameters, _) in DRIVER.items()})
    make_devices("esd_clamp", wanted)
    drawing = Drawing("esd_clamp")
    array = draw_array(drawing)
    frame = draw_frame(drawing, array, lambda trunk, y0: draw_column(drawing, array, trunk, y0))

    # the wiring budget is checked before anything is written, so make never keeps a failed core
    over = False
    for net, parts in wiring_resistance(drawing, array, frame).items():
        total = sum(parts.values())
        print(f"{net} wiring {total * 1e3:.1f} mohm (" + ", ".join(f"{part} {value * 1e3:.2f}" for part, value in parts.items()) + ")")
        if total > BUDGET:
            print(f"{net}: over the {BUDGET * 1e3:.0f} mohm budget", file=sys.stderr)
            over = True
    if over:
        return 1

    drawing.library.write_gds(BUILD / "esd_clamp.gds")
    drawing.left, drawing.bottom = frame["left"], frame["bottom"]
    drawing.width, drawing.height = frame["right"] - frame["left"], frame["top"] - frame["bottom"]
    draw_picture(drawing, ROOT / "doc" / "esd_clamp_layout.png", "esd_clamp core (generated by layout/esd_clamp.py)")
    print(f"esd_clamp: {drawing.width:.1f} um x {drawing.height:.1f} um, {drawing.width * drawing.height:.0f} um2")
    return 0

if __name__ == "__main__":
    sys.exit(main())

"""Sizing sweep of the ground link: area against leakage at ff_hot and link voltage at 1.29 A at the slow corners."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from mirail.measure import MeasurementError, WaveformError, average, read_waveform
from mirail.measure import read_table as read_columns

ROOT = Path(__file__).resolve().parents[2]
CELL = ROOT / "cells" / "ground_link.spice"
SCRATCH = ROOT / "build" / "sizing" / "ground_link"
TABLE = ROOT / "build" / "tables" / "ground_link.csv"

LEAK_LIMIT_UA = 2.0
LEAK_MARGIN = 0.9
OFFSET_V = 0.3
STRESS_A = 1.29
VOLTAGE_TARGET_V = 3.5

# oxide budget
# In a stress that crosses the link the level shifter's worst thick oxide is the rest of the path
# plus the link, so each stress corner allows the link what the rest leaves of 7.0 V. The rest was
# measured with the 2200-instance link (glink: 4.13 V at ss_cold, 3.79 V at ss_hot at 1.29 A).
OXIDE_LIMIT_V = 7.0
# ls_vox_max_v of hbm_vdda_gndd (6.30 V and 6.23 V, whole chip, extracted core) less the link's voltage
CLAMP_SHARE_V = {"ss_cold": 2.17, "ss_hot": 2.45}
# +2 kV VDDA to VDDD reads this much above +2 kV VDDA to GNDD, because the floating input inverter's
# output follows VDDD part of the way below GNDD (whole-chip deck, run by hand)
SUPPLY_STEP_V = {"ss_cold": 0.22, "ss_hot": 0.32}
# left for the twelve-case matrix, which judges the chosen link against this estimate
MATRIX_MARGIN_V = 0.1

# corners
LEAK_CORNER = "ff_hot"
STRESS_CORNERS = ("ss_cold", "ss_hot")
CORNERS = {
    "ff_hot": {"process": "ff", "temp": 125, "passives": "wcs"},
    "ss_cold": {"process": "ss", "temp": -40, "passives": "bcs"},
    "ss_hot": {"process": "ss", "temp": 125, "passives": "bcs"},
}

# the kit's stated range of one finger's width
MODEL_FINGER_UM = (0.3, 10.0)


class Size(NamedTuple):
    width_um: float
    length_um: float
    fingers: int
    instances: int


def size_for(width_um, length_um, fingers, finger=MODEL_FINGER_UM[1]):
    """The size nearest width_um made of instances of the given number of fingers, each finger um wide."""
    instances = max(1, round(width_um / (fingers * finger)))
    return Size(instances * fingers * finger, length_um, fingers, instances)


# Sweep grid. At each length the widths climb in 100 um steps to the last one inside the leakage
# margin with single fingers, and one step beyond it; instances have one to three fingers.
WIDTHS_UM = {
    1.0: (4250, 4350, 4450, 4550, 4650),
    1.25: (5760, 5860, 5960, 6060, 6160),
    1.5: (7280, 7380, 7480, 7580, 7680),
    1.6: (7890, 7990, 8090, 8190, 8290),
    1.7: (8490, 8590, 8690, 8790, 8890),
    1.75: (8790, 8890, 8990, 9090, 9190),
    1.8: (9090, 9190, 9290, 9390, 9490),
    1.9: (9690, 9790, 9890, 9990, 10090),
    2.0: (10300, 10400, 10500, 10600, 10700),
    2.5: (13230, 13330, 13430, 13530, 13630),
    3.0: (16100, 16200, 16300, 16400, 16500),
    4.0: (21700, 21800, 21900, 22000, 22100),
}
FINGERS = (1, 2, 3)
GRID = [size_for(width, length, fingers)
        for length, widths in WIDTHS_UM.items() for width in widths for fingers in FINGERS]
GRID += [size_for(9090, 1.75, 1, finger=5.0)]

# leakage record
EDGE_S = 1e-6
HOLD_S = 40e-6
SETTLE_WINDOW_S = 10e-6
SETTLE_TOLERANCE = 0.02

# stress sweep
STRESS_STEPS = 129
CHECK_CURRENTS_A = (0.1, 0.5, STRESS_A)
CHECK_CORNER = "ss_cold"

# Multiplier check: the two forms may differ by the solver's reltol on the voltage plus 10 uV,
# because each DC point converges only that far.
MULTIPLIER_RELTOL = 1e-4
MULTIPLIER_ABSTOL_V = 1e-5

# Drawn geometry of the devices and their n-well taps. Every instance sits in its own cell of an
# n+ tap mesh, rows of instances across the fingers with a stripe on every side.
END_DIFFUSION_UM = 0.34
INNER_DIFFUSION_UM = 0.38
TAP_GAP_UM = 1.0
# the least width NBL.a allows for an ntap1
TAP_WIDTH_UM = 1.0

# each stress corner's link voltage is the worse of the two polarities
VOLTAGE_COLUMNS = {corner: f"vlink_{corner}_v" for corner in STRESS_CORNERS}
COLUMNS = ["width_um", "length_um", "fingers", "instances", "finger_um", "tap_ohm", "area_um2",
           "ileak_pos_ua", "ileak_neg_ua", *VOLTAGE_COLUMNS.values()]
INTEGER_COLUMNS = ("fingers", "instances")

# the four devices: name, drain and gate, source, and the net its tap ties the well to
DEVICES = (
    ("A1", "mid_a", "gnda", "gnda"),
    ("A2", "gndd", "mid_a", "mid_a"),
    ("B1", "mid_b", "gndd", "gndd"),
    ("B2", "gnda", "mid_b", "mid_b"),
)
DEVICE_NOTES = {
    "A1": "string A, channels from gnda to gndd",
    "A2": "matches A1 so each takes half the offset",
    "B1": "string B, mirror of A1, its drain junctions take the gnda to gndd stress",
    "B2": "mirror of A2, its drain junctions take the gnda to gndd stress",
}


class SweepError(Exception):
    """A simulation of the sweep failed or gave no figure."""


def tap_siemens(area_um2, perimeter_um):
    """Conductance of the kit's ntap1 from the area and perimeter of its n+ tap."""
    return area_um2 * 1e-12 / 9.8e-10 + perimeter_um * 1e-6 / 9.8e-4


def tap_ohm(width_um, length_um):
    """The kit's ntap1 resistance of a tap of w by l."""
    return 1.0 / tap_siemens(width_um * length_um, 2 * (width_um + length_um))


def budget_v(corner):
    """Highest link voltage at STRESS_A that keeps the level shifter's oxide inside OXIDE_LIMIT_V."""
    return OXIDE_LIMIT_V - CLAMP_SHARE_V[corner] - SUPPLY_STEP_V[corner] - MATRIX_MARGIN_V


def finger_um(size):
    return size.width_um / (size.fingers * size.instances)


def in_model_range(size):
    low, high = MODEL_FINGER_UM
    return low - 1e-9 <= finger_um(size) <= high + 1e-9


def instance_um(size):
    """Extent of one instance across its fingers, end diffusions included."""
    return size.fingers * size.length_um + (size.fingers - 1) * INNER_DIFFUSION_UM + 2 * END_DIFFUSION_UM


def pitches_um(size):
    clearance = 2 * TAP_GAP_UM + TAP_WIDTH_UM
    return instance_um(size) + clearance, finger_um(size) + clearance


def mesh(size):
    """Columns and rows of one device's tap mesh, laid out near square."""
    across, along = pitches_um(size)
    columns = min(size.instances, max(1, round(math.sqrt(size.instances * along / across))))
    rows = math.ceil(size.instances / columns)
    return columns, rows


def mesh_um(size):
    """Outer width and height of one device's tap mesh."""
    across, along = pitches_um(size)
    columns, rows = mesh(size)
    return columns * across + TAP_WIDTH_UM, rows * along + TAP_WIDTH_UM


def tap_resistance(size):
    """ntap1 resistance of one device's tap mesh, from its n+ area and perimeter."""
    across, along = pitches_um(size)
    columns, rows = mesh(size)
    width, height = mesh_um(size)
    hole_width, hole_height = across - TAP_WIDTH_UM, along - TAP_WIDTH_UM
    holes = columns * rows
    area = width * height - holes * hole_width * hole_height
    perimeter = 2 * (width + height) + holes * 2 * (hole_width + hole_height)
    return 1.0 / tap_siemens(area, perimeter)


def area_um2(size):
    """Area of the four wells to the outer edges of their tap meshes."""
    width, height = mesh_um(size)
    return 4 * width * height


def link_subckt(name, size, notes=None, repeat=False):
    """The link as a subcircuit, each device as one line with the kit's multiplier m, or with
    repeat as that many separate instances."""
    notes = notes or {}
    width = size.width_um / size.instances
    tap = tap_resistance(size)
    lines = [f".subckt {name} gnda gndd"]
    for device, drain, source, tie in DEVICES:
        lines.append("")
        lines.append(f"* {device}, {DEVICE_NOTES[device]}")
        shape = f"sg13_hv_pmos w={width:g}u l={size.length_um:g}u ng={size.fingers:d}"
        well = f"well_{device.lower()}"
        if repeat:
            for index in range(1, size.instances + 1):
                lines.append(f"X{device}_{index} {drain} {drain} {source} {well} {shape}")
        else:
            line = f"X{device} {drain} {drain} {source} {well} {shape} m={size.instances:d}"
            if device in notes:
                line += f" $ {notes[device]}"
            lines.append(line)
        tap_line = f"XT{device} {well} {tie} ntap1 R={tap:.4g}"
        if "tap" in notes:
            tap_line += f" $ {notes['tap']}"
        lines.append(tap_line)
    lines.append("")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def split_words(size):
    if size.fingers == 1:
        return f"{size.instances} single-finger instances"
    return f"{size.instances} instances of {size.fingers} fingers"


def cell_text(row):
    """cells/ground_link.spice for a table row, with the reasons for its size beside the devices."""
    size = size_of(row)
    low, high = MODEL_FINGER_UM
    if not in_model_range(size):
        raise ValueError(f"fingers of {finger_um(size):.4g} um lie outside the {low:g} to {high:g} um "
                         f"range of the model card")
    columns, rows = mesh(size)
    voltages = " and ".join(f"{voltage_of(row, corner):.3g} V ({corner})" for corner in STRESS_CORNERS)
    budgets = " and ".join(f"{budget_v(corner):.3g} V" for corner in STRESS_CORNERS)
    notes = {
        "A1": (f"{size.width_um:g} um at L = {size.length_um:g} um: {leakage_of(row):.4g} uA at "
               f"{LEAK_CORNER}, inside {LEAK_LIMIT_UA * LEAK_MARGIN:g} uA"),
        "B1": (f"{split_words(size)} of {finger_um(size):g} um give {voltages} at {STRESS_A:g} A, inside "
               f"the oxide budgets of {budgets}; the smallest such link, {row['area_um2'] / 1e6:.3g} mm2"),
        "tap": f"mesh of {columns} by {rows} cells, well to own source",
    }
    header = [
        "* Ground link between GNDA and GNDD",
        "* Generated by python3 -m mirail.sizing.ground_link --cell from the sweep's choice;",
        "* change the sweep, not this file.",
        "*",
        "* The kit's PSP body network puts 5000 L / W + 0.001 ng / W ohm behind the drain junction",
        "* of every instance, and its junction turns linear above 2.45 mA a finger. Each device is",
        f"* therefore {split_words(size)} with fingers of {finger_um(size):g} um, each instance in",
        f"* its own cell of an n+ tap mesh ({TAP_WIDTH_UM:g} um stripes {TAP_GAP_UM:g} um clear of the active area,",
        f"* {tap_resistance(size):.3g} ohm by the kit's ntap1 formula).",
        "* The instances are written with the kit's own m, which gives the same DC curve as",
        "* separate instances (python3 -m mirail.sizing.ground_link --check-multiplier).",
        "* Leave as and ad unset so that the kit computes the junction areas from w and ng.",
        "",
    ]
    return "\n".join(header) + "\n" + link_subckt("ground_link", size, notes)


def model_lines(corner):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SweepError("PDK_ROOT is not set")
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not models.is_dir():
        raise SweepError(f"no model folder {models}")
    setting = CORNERS[corner]
    process, passives = setting["process"], setting["passives"]
    libs = [
        ("cornerMOSlv.lib", f"mos_{process}"),
        ("cornerMOShv.lib", f"mos_{process}"),
        ("cornerRES.lib", f"res_{passives}"),
        ("cornerCAP.lib", f"cap_{passives}"),
        ("cornerDIO.lib", f"dio_{process}"),
    ]
    lines = [f".lib {models / name} {section}" for name, section in libs]
    lines.append(f".temp {setting['temp']}")
    lines.append(".option method=gear reltol=1e-4")
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SweepError("PDK_ROOT is not set")
    osdi = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / name).is_file():
            raise SweepError(f"no OSDI library {osdi / name}")
        lines.append(f"osdi '{osdi / name}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def leakage_deck(size, corner):
    hold_end = EDGE_S + HOLD_S
    stop = hold_end + EDGE_S + HOLD_S
    deck = "\n".join([
        f"ground link leakage at {corner}",
        model_lines(corner),
        link_subckt("link", size),
        f"Vdrive drive 0 pwl(0 0 {EDGE_S:g} {OFFSET_V:g} {hold_end:g} {OFFSET_V:g} "
        f"{hold_end + EDGE_S:g} {-OFFSET_V:g} {stop:g} {-OFFSET_V:g})",
        "Rsrc drive src 10",
        "Vsense src gnda 0",
        "Xlink gnda 0 link",
        ".control",
        f"tran 20n {stop:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata leakage.dat v(gnda) i(vsense)",
        ".endc",
        ".end",
    ])
    return deck + "\n", stop


def stress_deck(size, corner, repeat=False):
    # Sweep the current in DC rather than ramp it in time. Above about 12 V the two devices of a
    # string stop sharing the voltage evenly, and a transient run then often stops on a timestep too small.
    step = STRESS_A / STRESS_STEPS
    deck = "\n".join([
        f"ground link at {STRESS_A:g} A, {corner}",
        model_lines(corner),
        link_subckt("link", size, repeat=repeat),
        "Ipos 0 pos dc 0",
        "Xpos pos 0 link",
        "Ineg 0 neg dc 0",
        "Xneg 0 neg link",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"dc Ipos 0 {STRESS_A:g} {step:g}",
        f"meas dc vlink_pos find v(pos) at={STRESS_A:g}",
        "wrdata stress_pos.dat v(pos)",
        f"dc Ineg 0 {STRESS_A:g} {step:g}",
        f"meas dc vlink_neg find v(neg) at={STRESS_A:g}",
        "wrdata stress_neg.dat v(neg)",
        ".endc",
        ".end",
    ])
    return deck + "\n"


def run_ngspice(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", log.name],
                                cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SweepError("ngspice is not on PATH") from None
    text = log.read_text(errors="replace") if log.exists() else ""
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode} on {folder / name}.sp, see {log}")
    # ngspice can finish with exit 0 after an aborted analysis, so read its log as well
    for line in text.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "timestep too small" in line.lower():
            raise SweepError(f"{folder / name}.sp: {line.strip()}")


def measure_leakage(folder, stop):
    waves = read_waveform(folder / "leakage.dat", ["v(gnda)", "i(vsense)"], stop=stop)
    time, current = waves["time"], waves["i(vsense)"]
    figures = {}
    for sign, end in (("pos", EDGE_S + HOLD_S), ("neg", stop)):
        late = average(time, current, end - SETTLE_WINDOW_S, end)
        early = average(time, current, end - 2 * SETTLE_WINDOW_S, end - SETTLE_WINDOW_S)
        if abs(late - early) > SETTLE_TOLERANCE * abs(late) + 1e-9:
            raise SweepError(f"{folder}: the current has not settled at the {sign} offset "
                             f"({early * 1e6:.4g} uA, then {late * 1e6:.4g} uA)")
        offset = average(time, waves["v(gnda)"], end - SETTLE_WINDOW_S, end)
        if abs(abs(offset) - OFFSET_V) > 0.01 * OFFSET_V:
            raise SweepError(f"{folder}: the link sits at {offset:.4g} V, not {OFFSET_V:g} V")
        figures[sign] = abs(late) * 1e6
    return figures


def measure_stress(folder):
    text = (folder / "stress.log").read_text(errors="replace")
    figures = {}
    for sign in ("pos", "neg"):
        found = re.findall(rf"^vlink_{sign}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(found) != 1:
            raise SweepError(f"{folder}: no single vlink_{sign} in stress.log")
        try:
            figures[sign] = float(found[0])
        except ValueError:
            raise SweepError(f"{folder}: vlink_{sign} = {found[0]} is not a number") from None
    return figures


def stress_curves(folder):
    """Current and link voltage of each polarity's DC sweep."""
    curves = {}
    for sign in ("pos", "neg"):
        header, data = read_columns(folder / f"stress_{sign}.dat", "i-sweep")
        if [name.lower() for name in header] != ["i-sweep", f"v({sign})"]:
            raise SweepError(f"{folder}: stress_{sign}.dat has columns {' '.join(header)}")
        if len(data) != STRESS_STEPS + 1 or abs(data[-1, 0] - STRESS_A) > 1e-6 * STRESS_A:
            raise SweepError(f"{folder}: stress_{sign}.dat does not run from 0 to {STRESS_A:g} A "
                             f"in {STRESS_STEPS} steps")
        curves[sign] = (data[:, 0], data[:, 1])
    return curves


def cell_size(text):
    """The size written in a cell of the generator's form."""
    found = re.search(r"^XA1 .* w=(\S+)u l=(\S+)u ng=(\d+) m=(\d+)", text, re.MULTILINE)
    if not found:
        raise ValueError("no XA1 line with w, l, ng and m in the cell")
    width, length, fingers, instances = (float(found.group(1)), float(found.group(2)),
                                         int(found.group(3)), int(found.group(4)))
    return Size(width * instances, length, fingers, instances)


def check_multiplier(instances, scratch=SCRATCH):
    """DC sweeps of the link with each device as one line with m = instances and as that many
    separate instances, of the cell's own instance shape. Returns the two forms' curves."""
    shape = cell_size(CELL.read_text())
    size = Size(shape.width_um / shape.instances * instances, shape.length_um, shape.fingers, instances)
    curves = {}
    for form, repeat in (("multiplier", False), ("instances", True)):
        folder = Path(scratch) / f"multiplier_{instances}" / form
        run_ngspice(folder, "stress", stress_deck(size, CHECK_CORNER, repeat=repeat))
        curves[form] = stress_curves(folder)

    table = Path(scratch) / f"multiplier_{instances}" / "curves.csv"
    with table.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["current_a", "pos_m_v", "pos_instances_v", "neg_m_v", "neg_instances_v"])
        current = curves["multiplier"]["pos"][0]
        for index, amps in enumerate(current):
            writer.writerow([f"{amps:.6g}"] + [f"{curves[form][sign][1][index]:.7g}"
                                               for sign in ("pos", "neg") for form in ("multiplier", "instances")])
    return size, curves, table


def report_multiplier(size, curves, table):
    """Prints both forms at a few currents. True if they agree within the solver's tolerance."""
    print(f"multiplier check at {CHECK_CORNER}: {split_words(size)} of {finger_um(size):g} um at "
          f"L = {size.length_um:g} um, m = {size.instances} against {size.instances} instances")
    worst, excess = 0.0, 0.0
    for sign in ("pos", "neg"):
        current, with_m = curves["multiplier"][sign]
        other_current, separate = curves["instances"][sign]
        if len(current) != len(other_current) or abs(current - other_current).max() > 1e-9:
            raise SweepError("the two forms were swept over different currents")
        difference = abs(with_m - separate)
        allowed_v = MULTIPLIER_RELTOL * np.maximum(abs(with_m), abs(separate)) + MULTIPLIER_ABSTOL_V
        worst = max(worst, float(difference.max()))
        excess = max(excess, float((difference - allowed_v).max()))
        for amps in CHECK_CURRENTS_A:
            print(f"  {sign} {amps:g} A: {np.interp(amps, current, with_m):.5f} V with m, "
                  f"{np.interp(amps, current, separate):.5f} V as instances")
    print(f"  largest difference over both curves {worst:.3g} V, curves in {table}")
    return excess <= 0


def sweep(grid=GRID, scratch=SCRATCH):
    rows = []
    for index, size in enumerate(grid):
        folder = Path(scratch) / f"row{index}"

        deck, stop = leakage_deck(size, LEAK_CORNER)
        run_ngspice(folder / LEAK_CORNER, "leakage", deck)
        leakage = measure_leakage(folder / LEAK_CORNER, stop)

        row = dict(size._asdict())
        row.update({
            "finger_um": finger_um(size),
            "tap_ohm": tap_resistance(size),
            "area_um2": area_um2(size),
            "ileak_pos_ua": leakage["pos"],
            "ileak_neg_ua": leakage["neg"],
        })
        for corner in STRESS_CORNERS:
            run_ngspice(folder / corner, "stress", stress_deck(size, corner))
            row[VOLTAGE_COLUMNS[corner]] = max(measure_stress(folder / corner).values())
        rows.append(row)
        print(describe(row), flush=True)
    return rows


def size_of(row):
    return Size(float(row["width_um"]), float(row["length_um"]), int(row["fingers"]), int(row["instances"]))


def leakage_of(row):
    return max(float(row["ileak_pos_ua"]), float(row["ileak_neg_ua"]))


def voltage_of(row, corner=None):
    """Link voltage at STRESS_A at one stress corner, or the worst of them."""
    if corner is not None:
        return float(row[VOLTAGE_COLUMNS[corner]])
    return max(voltage_of(row, corner) for corner in STRESS_CORNERS)


def refusal(row):
    """Why a row cannot be the link, or None if it can."""
    size = size_of(row)
    if not in_model_range(size):
        low, high = MODEL_FINGER_UM
        return f"fingers of {finger_um(size):.3g} um lie outside the card's {low:g} to {high:g} um"
    limit = LEAK_LIMIT_UA * LEAK_MARGIN
    if leakage_of(row) > limit:
        return f"leaks {leakage_of(row):.4f} uA at {LEAK_CORNER}, above {limit:g} uA"
    excess = {corner: voltage_of(row, corner) - budget_v(corner) for corner in STRESS_CORNERS}
    corner = max(excess, key=excess.get)
    if excess[corner] > 0:
        return (f"{voltage_of(row, corner):.3f} V at {corner}, above the oxide budget of "
                f"{budget_v(corner):.3f} V")
    return None


def allowed(row):
    return refusal(row) is None


def choose(rows):
    """The smallest row inside the card's range, the leakage margin and the oxide budget, the
    lower link voltage between equal areas."""
    candidates = [row for row in rows if allowed(row)]
    if not candidates:
        budgets = ", ".join(f"{budget_v(corner):.3g} V at {corner}" for corner in STRESS_CORNERS)
        raise ValueError(f"none of {len(rows)} rows keeps its fingers inside the card, leaks "
                         f"{LEAK_LIMIT_UA * LEAK_MARGIN:g} uA or less and stays inside the oxide budget ({budgets})")
    return dict(min(candidates, key=lambda row: (row["area_um2"], voltage_of(row))))


def write_table(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def read_table(path=TABLE):
    rows = []
    with Path(path).open(newline="") as handle:
        for row in csv.DictReader(handle):
            parsed = {}
            for key in COLUMNS:
                if key not in row or row[key] in (None, ""):
                    raise ValueError(f"{path}: a row has no {key}")
                if key in INTEGER_COLUMNS:
                    parsed[key] = int(row[key])
                else:
                    parsed[key] = float(row[key])
            rows.append(parsed)
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def describe(row):
    voltages = ", ".join(f"{voltage_of(row, corner):.3f} V at {corner}" for corner in STRESS_CORNERS)
    return (f"W = {row['width_um']:g} um, L = {row['length_um']:g} um, {split_words(size_of(row))} "
            f"of {row['finger_um']:.3g} um, {row['area_um2'] / 1e6:.3f} mm2: "
            f"{leakage_of(row):.3f} uA at {LEAK_CORNER}, {voltages}")


def report(rows, chosen):
    limit = LEAK_LIMIT_UA * LEAK_MARGIN
    budgets = ", ".join(f"{budget_v(corner):.2f} V at {corner}" for corner in STRESS_CORNERS)
    print(f"oxide budget of the link at {STRESS_A:g} A: {budgets} ({OXIDE_LIMIT_V:g} V on the level shifter, "
          f"{MATRIX_MARGIN_V:g} V kept for the stress matrix)")
    print(f"chosen: {describe(chosen)}")
    print(f"  the smallest link inside {limit:g} uA and the oxide budget, every finger inside the card")

    # Each length: its smallest accepted row, and the smaller row inside the leakage margin that
    # comes closest to the oxide budget. Wider rows than the accepted ones leak too much.
    for length in sorted({row["length_um"] for row in rows}):
        family = [row for row in rows if row["length_um"] == length and in_model_range(size_of(row))]
        accepted = [row for row in family if allowed(row)]
        bound = math.inf
        if accepted:
            best = min(accepted, key=lambda row: row["area_um2"])
            bound = best["area_um2"]
            print(f"  smallest at L = {length:g} um: {describe(best)}")
        else:
            print(f"  nothing at L = {length:g} um is accepted")
        over = [row for row in family if row["area_um2"] < bound and not allowed(row)
                and leakage_of(row) <= limit]
        if over:
            near = min(over, key=lambda row: max(voltage_of(row, corner) - budget_v(corner)
                                                 for corner in STRESS_CORNERS))
            print(f"    refused: {split_words(size_of(near))}, W = {near['width_um']:g} um, "
                  f"{near['area_um2'] / 1e6:.3f} mm2, {refusal(near)}")

    outside = [row for row in rows if not in_model_range(size_of(row))]
    if outside:
        low, high = MODEL_FINGER_UM
        print(f"  {len(outside)} rows have fingers outside {low:g} to {high:g} um and were not considered")

    if voltage_of(chosen) > VOLTAGE_TARGET_V:
        print(f"  the chosen link misses the plan's {VOLTAGE_TARGET_V:g} V at {STRESS_A:g} A")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mirail.sizing.ground_link")
    parser.add_argument("--out", default=str(TABLE), help="CSV table to write, or to read with --from-table")
    parser.add_argument("--from-table", action="store_true", help="read the table instead of sweeping")
    parser.add_argument("--cell", action="store_true", help=f"write the chosen size to {CELL}")
    parser.add_argument("--check-multiplier", type=int, metavar="N",
                        help="compare m = N with N instances of the cell's own instance shape")
    options = parser.parse_args(argv)

    if options.check_multiplier is not None:
        if options.check_multiplier < 2:
            print("ground link multiplier check: N must be 2 or more", file=sys.stderr)
            return 1
        try:
            same = report_multiplier(*check_multiplier(options.check_multiplier))
        except (SweepError, WaveformError, ValueError, OSError) as error:
            print(f"ground link multiplier check: {error}", file=sys.stderr)
            return 1
        if not same:
            print(f"ground link multiplier check: m = {options.check_multiplier} differs from "
                  f"{options.check_multiplier} instances by more than the solver's tolerance", file=sys.stderr)
            return 1
        return 0

    try:
        if options.from_table:
            rows = read_table(options.out)
        else:
            rows = sweep()
            write_table(rows, options.out)
            print(f"wrote {options.out} ({len(rows)} rows)")
        chosen = choose(rows)
        text = cell_text(chosen)
    except (SweepError, WaveformError, MeasurementError, ValueError, OSError) as error:
        print(f"ground link sweep: {error}", file=sys.stderr)
        return 1
    report(rows, chosen)

    if options.cell:
        CELL.write_text(text)
        print(f"wrote {CELL}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

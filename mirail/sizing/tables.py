"""Device and inverter tables from ngspice, written as CSV for the sizing."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from mirail.measure import MeasurementError, crossing_time

SCRATCH = Path("build/scratch/tables")

CORNERS = [("tt", 27), ("ss", 125), ("ss", -40), ("ff", 125)]
OFF_CORNERS = [("tt", 27), ("ff", 125), ("ss", 125)]
DEVICES = [("sg13_hv_nmos", length) for length in (0.45, 0.5, 0.6, 0.8)] + [
    ("sg13_hv_pmos", length) for length in (0.4, 0.5, 0.6)
] + [("sg13_lv_nmos", 0.13)] + [("sg13_lv_pmos", length) for length in (0.13, 0.18, 0.5)]
WIDTH = 10.0
VGS_STEP = 0.05
VGS_STOP = 3.6
DELTA = 0.01
VDS_ON = 3.3
# both supply ranges, VDDD's 1.08 to 1.32 V and VDDA's 3.0 to 3.6 V, on one sweep
VDS_OFF = tuple(round(1.08 + 0.06 * step, 2) for step in range(43))

SUPPLIES = (3.0, 3.3, 3.6)
WIDTH_RATIOS = (0.5, 1, 2, 4, 8, 12, 16, 20, 25, 30, 40, 60)
NMOS_LENGTHS = (0.45, 1.0, 2.0, 4.0, 8.0)
GRID_NMOS_WIDTH = 2.0
PMOS_LENGTH = 0.4
DELAY_NMOS_WIDTHS = (2.0, 10.0, 50.0)
DELAY_RATIO = 2.5
LOADS_PF = (0.1, 1.0, 2.0, 13.0)
VIN_STEP = 0.005
HALF_PERIOD_NS = 200.0

# first stage: PMOS over a source-degenerated NMOS, rhigh of 0.5 um width
FIRST_PMOS = (4.0, 0.4)
FIRST_NMOS = (4.0, 0.45)
FIRST_RESISTOR_LENGTHS = (10.0, 20.0, 30.0, 40.0, 60.0)
FIRST_SUPPLIES = (1.0, 2.0, 3.0, 3.3, 3.6)
FIRST_RESISTOR_CORNERS = {"tt": "typ", "ss": "bcs", "ff": "wcs"}

FAILURE = re.compile(r"error|singular|timestep too small|aborted|no convergence", re.IGNORECASE)


class TableError(Exception):
    pass


# ngspice

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    return root


def ngspice_folder():
    return Path(pdk_root()) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def write_spiceinit():
    root = pdk_root()
    kit_init = ngspice_folder() / ".spiceinit"
    try:
        lines = kit_init.read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {kit_init}: {error}") from None
    osdi = [line.replace("$PDK_ROOT", root).replace("$PDK", "ihp-sg13g2")
            for line in lines if line.startswith("osdi")]
    if len(osdi) != 4:
        raise TableError(f"{kit_init}: expected 4 osdi lines, found {len(osdi)}")
    (SCRATCH / ".spiceinit").write_text("\n".join(["set num_threads=1", *osdi, ""]))


def run_deck(name, process, temp, netlist, analysis, vectors, resistors=None):
    """Runs one deck in the scratch folder and returns its wrdata columns, the scale first."""
    models = ngspice_folder() / "models"
    deck = SCRATCH / f"{name}.sp"
    data = SCRATCH / f"{name}.dat"
    log = SCRATCH / f"{name}.log"
    data.unlink(missing_ok=True)
    deck.write_text("\n".join([
        f"table {name}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        *[f".lib {models}/cornerRES.lib res_{resistors}"] * bool(resistors),
        f".temp {temp}",
        ".option method=gear reltol=1e-4",
        *netlist,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        analysis,
        f"wrdata {data.name} {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ]))

    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=SCRATCH,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or FAILURE.search(result.stdout + result.stderr):
        raise TableError(f"{name}: ngspice failed (exit {result.returncode}), see {log}")
    return read_wrdata(data, vectors)


def read_wrdata(path, vectors):
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise TableError(f"{path}: ngspice wrote no data") from None
    header = [name.lower() for name in lines[0].split()] if lines else []
    missing = [name for name in vectors if name.lower() not in header]
    if missing or len(lines) < 3:
        raise TableError(f"{path}: missing {' '.join(missing) or 'rows'}")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise TableError(f"{path}: unreadable row") from None
    if rows.ndim != 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise TableError(f"{path}: ragged or non-finite rows")
    columns = {"scale": rows[:, 0]}
    for name in vectors:
        columns[name] = rows[:, header.index(name.lower())]
    return columns


def check_sweep(name, scale, start, stop, step):
    expected = np.arange(round((stop - start) / step) + 1) * step + start
    if len(scale) != len(expected) or np.max(np.abs(scale - expected)) > step * 1e-3:
        raise TableError(f"{name}: the sweep has {len(scale)} points, expected {len(expected)}")
    return expected


def device_line(tag, drain, gate, source, device, width, length):
    fingers = max(1, math.ceil(width / 10.0 - 1e-9))
    return f"x{tag} {drain} {gate} {source} {source} {device} w={width:g}u l={length:g}u ng={fingers}"


def device_tag(device, length):
    return f"{device[5]}{device[-4]}{round(length * 1000)}"


# tables

def mos_iv():
    rows = []
    for process, temp in CORNERS:
        # PMOS rows give magnitudes, with the gate and drain driven negative
        # and source and bulk at ground, so both types share one sweep. Each
        # case has two more copies with the gate DELTA above and below, so
        # gm/ID is the partial derivative at fixed Vds on the diode line too.
        netlist = ["vg g 0 0", f"vd d 0 {VDS_ON}", "egn gn 0 g 0 -1", "edn dn 0 d 0 -1",
                   f"vgu gu g {DELTA}", f"vgl gl g {-DELTA}",
                   f"vgnu gnu gn {-DELTA}", f"vgnl gnl gn {DELTA}"]
        vectors = []
        for device, length in DEVICES:
            nmos = device.endswith("nmos")
            gates = ("g", "gu", "gl") if nmos else ("gn", "gnu", "gnl")
            for case, drain in (("fixed", "d" if nmos else "dn"), ("diode", gates[0])):
                for shift, gate in zip(("", "u", "l"), gates):
                    tag = f"{case}{shift}_{device_tag(device, length)}"
                    netlist += [f"v{tag} {drain} d{tag} 0",
                                device_line(tag, f"d{tag}", gate, "0", device, WIDTH, length)]
                    vectors.append(f"i(v{tag})")

        name = f"mos_iv_{process}_{temp}"
        columns = run_deck(name, process, temp, netlist, f"dc vg 0 {VGS_STOP} {VGS_STEP}", vectors)
        vgs = check_sweep(name, columns["scale"], 0.0, VGS_STOP, VGS_STEP)

        for device, length in DEVICES:
            sign = 1.0 if device.endswith("nmos") else -1.0
            for case in ("fixed", "diode"):
                current, upper, lower = (sign * columns[f"i(v{case}{shift}_{device_tag(device, length)})"]
                                         for shift in ("", "u", "l"))
                # The diode case starts one step up, since Vds = 0 carries no
                # current, and leaves Vgs = Vds = 3.3 V to the fixed-Vds case.
                if case == "fixed":
                    keep = np.ones_like(vgs, dtype=bool)
                    vds = np.full_like(vgs, VDS_ON)
                else:
                    keep = (vgs > 0) & ~np.isclose(vgs, VDS_ON)
                    vds = vgs
                # gm/ID may go slightly negative near Vgs = 0, where GIDL
                # falls as the gate opens, so only the current is checked.
                if np.any(current[keep] <= 0):
                    raise TableError(f"{name}: {device} L={length} has a non-positive drain current")
                gm_over_id = (upper - lower) / (2 * DELTA * np.where(keep, current, 1.0))
                for index in np.nonzero(keep)[0]:
                    rows.append([device, f"mos_{process}", temp, length,
                                 f"{vgs[index]:.3f}", f"{vds[index]:.3f}",
                                 f"{current[index] / WIDTH:.6e}", f"{gm_over_id[index]:.5g}"])
    return ["device", "corner", "temp", "l_um", "vgs", "vds", "id_per_um", "gm_over_id"], rows


def mos_off():
    rows = []
    for process, temp in OFF_CORNERS:
        netlist = [f"vd d 0 {VDS_OFF[0]}", "edn dn 0 d 0 -1"]
        vectors = []
        for device, length in DEVICES:
            tag = device_tag(device, length)
            drain = "d" if device.endswith("nmos") else "dn"
            netlist += [f"vs_{tag} {drain} ds_{tag} 0",
                        device_line(tag, f"ds_{tag}", "0", "0", device, WIDTH, length)]
            vectors.append(f"i(vs_{tag})")

        name = f"mos_off_{process}_{temp}"
        step = VDS_OFF[1] - VDS_OFF[0]
        columns = run_deck(name, process, temp, netlist,
                           f"dc vd {VDS_OFF[0]} {VDS_OFF[-1]} {step:g}", vectors)
        drain_voltages = check_sweep(name, columns["scale"], VDS_OFF[0], VDS_OFF[-1], step)

        for device, length in DEVICES:
            sign = 1.0 if device.endswith("nmos") else -1.0
            current = sign * columns[f"i(vs_{device_tag(device, length)})"]
            if np.any(current <= 0):
                raise TableError(f"{name}: {device} L={length} has a non-positive off-current")
            for vds, value in zip(drain_voltages, current):
                rows.append([device, f"mos_{process}", temp, length, f"{vds:.2f}",
                             f"{value / WIDTH:.6e}"])
    return ["device", "corner", "temp", "l_um", "vds", "ioff_per_um"], rows


def rail(supply):
    return f"s{round(supply * 10)}"


def switching_points(process, temp, sizes):
    """Vm/VDD of every size and supply, all on one input sweep."""
    netlist = ["vin in 0 0"]
    vectors = []
    for supply in SUPPLIES:
        netlist.append(f"v{rail(supply)} {rail(supply)} 0 {supply}")
        for number, (wn, ln, wp) in enumerate(sizes):
            out = f"o_{rail(supply)}_{number}"
            netlist += [device_line(f"n_{out}", out, "in", "0", "sg13_hv_nmos", wn, ln),
                        device_line(f"p_{out}", out, "in", rail(supply), "sg13_hv_pmos", wp, PMOS_LENGTH)]
            vectors.append(f"v({out})")

    name = f"inverter_dc_{process}_{temp}"
    columns = run_deck(name, process, temp, netlist, f"dc vin 0 {max(SUPPLIES)} {VIN_STEP}", vectors)
    vin = check_sweep(name, columns["scale"], 0.0, max(SUPPLIES), VIN_STEP)

    points = {}
    for supply in SUPPLIES:
        for number, size in enumerate(sizes):
            vout = columns[f"v(o_{rail(supply)}_{number})"]
            try:
                vm = crossing_time(vin, vout - vin, 0.0, "fall", stop=supply)
            except MeasurementError as error:
                raise TableError(f"{name}: no switching point for {size} at {supply} V ({error})") from None
            points[supply, size] = vm / supply
    return points


def delays(process, temp, sizes):
    """High-to-low and low-to-high delays in ns of every size, load and supply."""
    half = HALF_PERIOD_NS
    netlist = []
    vectors = []
    for supply in SUPPLIES:
        netlist += [f"v{rail(supply)} {rail(supply)} 0 {supply}",
                    f"vin_{rail(supply)} in_{rail(supply)} 0 "
                    f"pwl(0 0 1n 0 2n {supply} {half + 1:g}n {supply} {half + 2:g}n 0)"]
        vectors.append(f"v(in_{rail(supply)})")
    cases = [(supply, size, load) for supply in SUPPLIES for size in sizes for load in LOADS_PF]
    for number, (supply, (wn, ln, wp), load) in enumerate(cases):
        out = f"t{number}"
        netlist += [device_line(f"n_{out}", out, f"in_{rail(supply)}", "0", "sg13_hv_nmos", wn, ln),
                    device_line(f"p_{out}", out, f"in_{rail(supply)}", rail(supply), "sg13_hv_pmos",
                                wp, PMOS_LENGTH),
                    f"c_{out} {out} 0 {load:g}p"]
        vectors.append(f"v({out})")

    name = f"inverter_tran_{process}_{temp}"
    columns = run_deck(name, process, temp, netlist, f"tran 0.1n {2 * half:g}n 0 0.5n", vectors)
    time = columns["scale"]

    results = {}
    for number, (supply, size, load) in enumerate(cases):
        vin = columns[f"v(in_{rail(supply)})"]
        vout = columns[f"v(t{number})"]
        middle = supply / 2
        # A delay is only read once the output has reached its rail before the next edge.
        low_before_fall = np.interp((half + 1) * 1e-9, time, vout) < 0.1 * supply
        if not low_before_fall or vout[-1] < 0.9 * supply:
            raise TableError(f"{name}: {size} with {load} pF does not settle within {half:g} ns")
        try:
            input_rise = crossing_time(time, vin, middle, "rise")
            input_fall = crossing_time(time, vin, middle, "fall")
            output_fall = crossing_time(time, vout, middle, "fall", start=input_rise)
            output_rise = crossing_time(time, vout, middle, "rise", start=input_fall)
        except MeasurementError as error:
            raise TableError(f"{name}: {size} with {load} pF, {error}") from None
        results[supply, size, load] = ((output_fall - input_rise) * 1e9, (output_rise - input_fall) * 1e9)
    return results


def inverter():
    grid = [(GRID_NMOS_WIDTH, length, GRID_NMOS_WIDTH * ratio)
            for length in NMOS_LENGTHS for ratio in WIDTH_RATIOS]
    delay_sizes = [(width, NMOS_LENGTHS[0], width * DELAY_RATIO) for width in DELAY_NMOS_WIDTHS]

    # Switching-point rows leave load and delays empty.
    rows = []
    for process, temp in CORNERS:
        points = switching_points(process, temp, list(dict.fromkeys(grid + delay_sizes)))
        times = delays(process, temp, delay_sizes)
        for supply in SUPPLIES:
            for size in grid:
                rows.append(["switch", f"mos_{process}", temp, supply, *size, PMOS_LENGTH, "",
                             f"{points[supply, size]:.4f}", "", ""])
            for size in delay_sizes:
                for load in LOADS_PF:
                    fall, rise = times[supply, size, load]
                    rows.append(["delay", f"mos_{process}", temp, supply, *size, PMOS_LENGTH, load,
                                 f"{points[supply, size]:.4f}", f"{fall:.4g}", f"{rise:.4g}"])

    header = ["case", "corner", "temp", "vdd", "wn_um", "ln_um", "wp_um", "lp_um", "load_pf",
              "vm_over_vdd", "tphl_ns", "tplh_ns"]
    return header, rows


def first_stage():
    """Vm/VDD of the clamp's first inverter against the length of its NMOS source resistor."""
    rows = []
    for process, temp in CORNERS:
        netlist = ["vin in 0 0"]
        vectors = []
        for supply in FIRST_SUPPLIES:
            netlist.append(f"v{rail(supply)} {rail(supply)} 0 {supply}")
            for length in FIRST_RESISTOR_LENGTHS:
                out = f"o_{rail(supply)}_{round(length)}"
                netlist += [f"xp_{out} {out} in {rail(supply)} {rail(supply)} sg13_hv_pmos "
                            f"w={FIRST_PMOS[0]:g}u l={FIRST_PMOS[1]:g}u ng=1",
                            f"xn_{out} {out} in s_{out} 0 sg13_hv_nmos "
                            f"w={FIRST_NMOS[0]:g}u l={FIRST_NMOS[1]:g}u ng=1",
                            f"xr_{out} s_{out} 0 0 rhigh w=0.5u l={length:g}u b=0"]
                vectors.append(f"v({out})")

        name = f"first_stage_{process}_{temp}"
        columns = run_deck(name, process, temp, netlist, f"dc vin 0 {max(FIRST_SUPPLIES)} {VIN_STEP}",
                           vectors, FIRST_RESISTOR_CORNERS[process])
        vin = check_sweep(name, columns["scale"], 0.0, max(FIRST_SUPPLIES), VIN_STEP)
        for supply in FIRST_SUPPLIES:
            for length in FIRST_RESISTOR_LENGTHS:
                vout = columns[f"v(o_{rail(supply)}_{round(length)})"]
                try:
                    vm = crossing_time(vin, vout - vin, 0.0, "fall", stop=supply)
                except MeasurementError as error:
                    raise TableError(f"{name}: no switching point at {supply} V, {length} um ({error})") from None
                rows.append([f"mos_{process}", temp, supply, length, f"{vm / supply:.4f}"])
    return ["corner", "temp", "vdd", "resistor_l_um", "vm_over_vdd"], rows


# main

def write_csv(path, header, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mirail.sizing.tables")
    parser.add_argument("--out", default="build/tables", help="folder for the CSV tables")
    options = parser.parse_args(argv)

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(SCRATCH, ignore_errors=True)
    SCRATCH.mkdir(parents=True)

    # Nothing is written unless every table is complete, to avoid a mix of old and new tables.
    try:
        write_spiceinit()
        tables = {table.__name__: table() for table in (mos_iv, mos_off, inverter, first_stage)}
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    for name, (header, rows) in tables.items():
        write_csv(out / f"{name}.csv", header, rows)
        print(f"{out / name}.csv: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())

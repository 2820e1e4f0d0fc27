"""Sizes of the clamp and the ground link, from the ngspice tables in build/tables."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from mirail.sizing import ground_link

# stress and budgets
STRESS_A = 1.29
BUS_V = 0.65
WIRING_V = 0.1
OVERSHOOT_V = 0.35
STRETCH_V = 4.5
PEAK_MARGIN_V = 0.8
STANDBY_FF_HOT_UA = 5.0

# array: groups of 15 fingers of 20 um
FINGER_UM = 20.0
GROUP_FINGERS = 15
MN_LENGTHS = (0.45, 0.5, 0.6)

# thick oxide and gate charge
COX_FF_UM2 = 4.65
OVERLAP_FF_UM = 0.45
TURN_ON_NS = 1.1
GATE_SWING_V = 1.5
DRIVE_MARGIN = 1.4

# VDDD clamp
VDDD_MIN_V = 1.08
VDDD_MAX_V = 1.32
VDDD_OXIDE_V = 2.9
VDDD_MN_V = 2.15
VDDD_FINGER_UM = 10.0
VDDD_TRIGGER_V = 1.5
VDDD_GATE_SWING_V = 1.2
VDDD_TURN_ON_NS = 0.75

# detector
RC_US = 1.5
DETECTOR_PF = 10.0
CMIM_FF_UM2 = 1.5
RPPD_OHM_SQ = 260.0
RPPD_WIDTH_UM = 0.5
RPPD_WIDTH_GAIN_UM = 0.006
RPPD_HEAD_OHM_UM = 35.0
SWITCH_RANGE = (0.7, 0.8)

# substrate under the array: body stripes between the group columns, GNDA ring around
SUBSTRATE_OHM_M = 0.5
BODY_STRIPES = 5
ARRAY_HEIGHT_UM = 100.0
RING_DISTANCE_UM = 45.0
STRIPE_WIDTH_UM = 2.0
BODY_LIFT_V = 0.4


def read(path):
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except FileNotFoundError:
        sys.exit(f"size: {path} is missing, run make tables first")
    if not rows:
        sys.exit(f"size: {path} has no rows")
    return rows


def diode_curve(table, device, corner, temp, length):
    """Vgs = Vds against current per um, for a device with gate at drain."""
    points = sorted((float(row["vgs"]), float(row["id_per_um"])) for row in table
                    if row["device"] == device and row["corner"] == corner and int(row["temp"]) == temp
                    and math.isclose(float(row["l_um"]), length)
                    and math.isclose(float(row["vgs"]), float(row["vds"])))
    if len(points) < 10:
        sys.exit(f"size: no diode curve for {device} L={length} at {corner} {temp} C")
    volts, amps = np.array(points).T
    return volts, amps


def volts_at(curve, amps_per_um):
    volts, amps = curve
    if not amps[0] <= amps_per_um <= amps[-1]:
        return math.inf
    return float(np.interp(amps_per_um, amps, volts))


def amps_at(curve, volts):
    return float(np.interp(volts, *curve))


def off_current(table, device, corner, temp, length, vds):
    for row in table:
        if (row["device"] == device and row["corner"] == corner and int(row["temp"]) == temp
                and math.isclose(float(row["l_um"]), length) and math.isclose(float(row["vds"]), vds)):
            return float(row["ioff_per_um"])
    sys.exit(f"size: no off-current for {device} L={length} at {corner} {temp} C, {vds} V")


def clamp_transistor(iv, off):
    print("Mn: width and length against the ss_hot peak and the ff_hot standby")
    step = FINGER_UM * GROUP_FINGERS
    target = STRETCH_V - PEAK_MARGIN_V - BUS_V - WIRING_V - OVERSHOOT_V
    print(f"  Mn may drop {target:.2f} V at {STRESS_A} A, ss, 125 C, gate at drain")
    chosen = None
    for length in MN_LENGTHS:
        curve = diode_curve(iv, "sg13_hv_nmos", "mos_ss", 125, length)
        leak = off_current(off, "sg13_hv_nmos", "mos_ff", 125, length, 3.3)
        for groups in (8, 12, 16, 20):
            width = groups * step
            drop = volts_at(curve, STRESS_A / width)
            standby = leak * width * 1e6
            print(f"  L = {length:.2f} um, W = {width:5.0f} um: {drop:4.2f} V at {STRESS_A} A, "
                  f"{standby:5.3f} uA off at ff, 125 C")
            if chosen is None and drop <= target and standby <= STANDBY_FF_HOT_UA / 5:
                chosen = (length, width, groups)
    length, width, groups = chosen
    print(f"  chosen: L = {length} um, W = {width:.0f} um as {groups} groups of {GROUP_FINGERS} fingers of {FINGER_UM:g} um")
    return length, width


def driver(iv, length, width):
    print("driver")
    gate_pf = width * (length * COX_FF_UM2 + OVERLAP_FF_UM) / 1000
    charge_pc = gate_pf * GATE_SWING_V
    pmos = diode_curve(iv, "sg13_hv_pmos", "mos_ss", 125, 0.4)
    nmos = diode_curve(iv, "sg13_hv_nmos", "mos_ss", 125, 0.45)
    per_um = amps_at(pmos, 2.0)
    mp = math.ceil(DRIVE_MARGIN * charge_pc * 1e-12 / (TURN_ON_NS * 1e-9) / per_um / 10) * 10
    print(f"  Mn gate {gate_pf:.1f} pF, {charge_pc:.0f} pC to {GATE_SWING_V} V")
    print(f"  Mp: {per_um * 1e6:.0f} uA/um at 2 V, ss, 125 C, so W = {mp} um charges it in {TURN_ON_NS} ns with margin {DRIVE_MARGIN}")
    ratio = amps_at(pmos, 3.0) / amps_at(nmos, 3.0)
    mn3 = math.ceil(mp * ratio * 1.3 / 10) * 10
    print(f"  inv3 NMOS: {mn3} um, 1.3 times Mp's drive at 3 V, so the gate falls as fast as it rises")

    spreading = SUBSTRATE_OHM_M / (math.pi * BODY_STRIPES * ARRAY_HEIGHT_UM * 1e-6) * math.log(2 * RING_DISTANCE_UM / STRIPE_WIDTH_UM)
    mb = math.ceil(BODY_LIFT_V / spreading / amps_at(pmos, 3.0))
    print(f"  substrate spreading resistance {spreading:.0f} ohm ({BODY_STRIPES} body stripes of {ARRAY_HEIGHT_UM:g} um, ring {RING_DISTANCE_UM:g} um away)")
    print(f"  Mb: {mb} um lifts body by {BODY_LIFT_V} V through it at 3 V, ss, 125 C")
    return spreading, mb


def detector():
    print("detector")
    side = math.sqrt(DETECTOR_PF * 1000 / CMIM_FF_UM2)
    ohms = RC_US * 1e-6 / (DETECTOR_PF * 1e-12)
    length = (ohms - 2 * RPPD_HEAD_OHM_UM / RPPD_WIDTH_UM) / RPPD_OHM_SQ * (RPPD_WIDTH_UM + RPPD_WIDTH_GAIN_UM)
    print(f"  cap_cmim {side:.1f} um square ({DETECTOR_PF:g} pF), rppd {RPPD_WIDTH_UM} um by {length:.0f} um ({ohms / 1e3:.0f} kohm), RC {RC_US} us")


def first_stage(table):
    print("first stage: switching ratio against release and powered stress")
    corners = {("mos_tt", 27): 3.3, ("mos_ss", -40): 3.0, ("mos_ss", 125): 3.0, ("mos_ff", 125): 3.6}
    best = None
    for length in sorted({float(row["resistor_l_um"]) for row in table}):
        rows = [row for row in table if math.isclose(float(row["resistor_l_um"]), length)]
        ratio = {(row["corner"], int(row["temp"])): float(row["vm_over_vdd"]) for row in rows
                 if math.isclose(float(row["vdd"]), corners.get((row["corner"], int(row["temp"])), -1))}
        low = max(float(row["vm_over_vdd"]) for row in rows if math.isclose(float(row["vdd"]), 1.0))
        outside = max(SWITCH_RANGE[0] - min(ratio.values()), max(ratio.values()) - SWITCH_RANGE[1])
        print(f"  rhigh {length:4.0f} um: ratio {min(ratio.values()):.3f} to {max(ratio.values()):.3f} over the corners "
              f"at their own supply, at most {low:.3f} at 1 V; a 3.6 V supply at ff, 125 C fires on a stress "
              f"above {3.6 / ratio['mos_ff', 125]:.2f} V")
        if best is None or outside < best[1]:
            best = (length, outside)
    print(f"  chosen: rhigh 0.5 um by {best[0]:g} um, the least excursion outside {SWITCH_RANGE[0]} to {SWITCH_RANGE[1]}"
          + (f" ({best[1]:.3f} outside it)" if best[1] > 0 else ""))
    print("  A higher ratio holds the unpowered release later and fires a powered stress sooner, and a lower")
    print("  one speeds the release with the supply on. Below 1 V the ratio falls towards 0.5, so the 66 mV")
    print("  detector lag of the ramp still reads as high there.")


def device_class(iv, off):
    print("VDDD clamp: device class of the chain against the 1.08 to 1.32 V supply")
    for device, length in (("sg13_hv_nmos", 0.45), ("sg13_hv_pmos", 0.4), ("sg13_lv_nmos", 0.13), ("sg13_lv_pmos", 0.13)):
        curve = diode_curve(iv, device, "mos_ss", -40, length)
        leak = off_current(off, device, "mos_ff", 125, length, VDDD_MAX_V)
        print(f"  {device} L = {length} um: {amps_at(curve, VDDD_MIN_V) * 1e6:7.2f} uA/um at Vgs = Vds = {VDDD_MIN_V} V "
              f"(ss, -40 C), {amps_at(curve, VDDD_TRIGGER_V) * 1e6:6.1f} uA/um at {VDDD_TRIGGER_V} V, "
              f"{leak * 1e9:6.3f} nA/um off at {VDDD_MAX_V} V (ff, 125 C)")
    print("  The thick-oxide pair has Vtn + |Vtp| above the whole VDDD range, so a powered trigger in hv")
    print("  starts in weak inversion. The chain is thin oxide; Mn stays thick oxide for its leakage.")


def vddd_clamp_transistor(iv, off):
    print("VDDD Mn: width against the ss_hot rail and the ff_hot standby")
    step = VDDD_FINGER_UM * GROUP_FINGERS
    curve = diode_curve(iv, "sg13_hv_nmos", "mos_ss", 125, 0.45)
    leak = off_current(off, "sg13_hv_nmos", "mos_ff", 125, 0.45, VDDD_MAX_V)
    print(f"  Mn may drop {VDDD_MN_V:.2f} V at {STRESS_A} A, ss, 125 C, gate at drain, which keeps the rail "
          f"{VDDD_OXIDE_V - VDDD_MN_V - WIRING_V:.2f} V below the {VDDD_OXIDE_V} V thin-oxide limit")
    chosen = None
    for groups in (32, 40, 48, 56):
        width = groups * step
        drop = volts_at(curve, STRESS_A / width)
        print(f"  W = {width:5.0f} um: {drop:4.2f} V at {STRESS_A} A, {leak * width * 1e6:5.3f} uA off at "
              f"{VDDD_MAX_V} V, ff, 125 C")
        if chosen is None and drop <= VDDD_MN_V:
            chosen = (width, groups)
    width, groups = chosen
    print(f"  chosen: W = {width:.0f} um at L = 0.45 um as {groups} groups of {GROUP_FINGERS} fingers of {VDDD_FINGER_UM:g} um")
    return width


def vddd_driver(iv, off, width):
    print("VDDD driver")
    gate_pf = width * (0.45 * COX_FF_UM2 + OVERLAP_FF_UM) / 1000
    charge_pc = gate_pf * VDDD_GATE_SWING_V
    pmos = diode_curve(iv, "sg13_lv_pmos", "mos_ss", 125, 0.13)
    per_um = amps_at(pmos, VDDD_TRIGGER_V)
    mp = math.ceil(DRIVE_MARGIN * charge_pc * 1e-12 / (VDDD_TURN_ON_NS * 1e-9) / per_um / 10) * 10
    leak = off_current(off, "sg13_lv_pmos", "mos_ff", 125, 0.13, VDDD_MAX_V)
    print(f"  Mn gate {gate_pf:.1f} pF, {charge_pc:.0f} pC to {VDDD_GATE_SWING_V} V")
    print(f"  Mp: {per_um * 1e6:.0f} uA/um at {VDDD_TRIGGER_V} V, ss, 125 C, so W = {mp} um charges it in "
          f"{VDDD_TURN_ON_NS} ns with margin {DRIVE_MARGIN}, and leaks {leak * mp * 1e6:.2f} uA at {VDDD_MAX_V} V, ff, 125 C")


def link(path):
    print("ground link: channel W/L against leakage at 0.3 V and voltage at 1.29 A")
    rows = ground_link.read_table(path)
    ground_link.report(rows, ground_link.choose(rows))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mirail.sizing.size")
    parser.add_argument("--tables", default="build/tables")
    options = parser.parse_args(argv)
    tables = Path(options.tables)

    iv, off = read(tables / "mos_iv.csv"), read(tables / "mos_off.csv")
    length, width = clamp_transistor(iv, off)
    driver(iv, length, width)
    detector()
    first_stage(read(tables / "first_stage.csv"))
    device_class(iv, off)
    vddd_driver(iv, off, vddd_clamp_transistor(iv, off))
    link(tables / "ground_link.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())

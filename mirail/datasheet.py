"""doc/datasheet.md from its template and the runs of make datasheet-runs, with the datasheet's plots."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from mirail.measure import WaveformError, read_waveform  # noqa: E402
from mirail import matrix as chip_matrix  # noqa: E402
from mirail.figures.glink import WELLS  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FIGURE_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)$")
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")

# ohm between the VDDA pad and the rail, and the array wiring on each side of the clamp
BUS_OHM = 0.5
WIRING_OHM = 0.04
OXIDE_LIMIT_V = 8.0

# bounds of the model's case errors, as the rows model_matrix_peak and model_matrix_oxide hold them
PEAK_BOUND_PCT = 10
OXIDE_BOUND_PCT = 20

EXTRACTED_RUN = ("`make datasheet-runs`, extracted blocks (`signoff sim signoff/mirail.toml ... "
                 "--corner tt,ss_cold,ss_hot,ff_hot`)")
CLAMP12_RUN = ("`make datasheet-runs`, esd12_clamp's own configuration (`signoff sim signoff/esd12_clamp.toml "
               "hbm_vddd_clamp --corner tt,ss_cold,ss_hot,ff_hot`), extracted core")
SCHEMATIC_RUN = "`make datasheet-runs`, schematic (the same with `--schematic`)"


class DatasheetError(Exception):
    pass


def read_figures(run):
    """Printed figures of every bench and corner of one signoff sim run, keyed by (bench, corner)."""
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise DatasheetError(f"{spec}: no run")
    figures = {}
    for folder in sorted(spec.glob("*/*")):
        if not folder.is_dir() or "sample" in folder.name:
            continue
        corner = next((name for name in CORNERS if folder.name == name or folder.name.startswith(name + "_")), None)
        if corner is None:
            continue
        values = {}
        for log in ("post.log", "command.log"):
            path = folder / log
            if not path.is_file():
                continue
            for line in path.read_text().splitlines():
                match = FIGURE_LINE.match(line.strip())
                if match:
                    values[match.group(1)] = float(match.group(2))
        if not values:
            raise DatasheetError(f"{folder}: the run printed no figure")
        # a bench run at more than one point (a supply, a tail current) also keeps each point apart
        if folder.name != corner:
            figures[(folder.parent.name, folder.name)] = values
        # The loop runs at two tail currents a corner, and only its margins are quoted, so the smaller
        # of the two is kept.
        key = (folder.parent.name, corner)
        if key in figures:
            values = {name: min(figures[key].get(name, x), x) for name, x in values.items()}
        figures[key] = values
    if not figures:
        raise DatasheetError(f"{spec}: no bench printed a figure")
    return figures


def value(figures, bench, corner, name):
    try:
        return figures[(bench, corner)][name]
    except KeyError:
        return None


def number(x, digits=3):
    if x is None:
        return "not run"
    if x == 0:
        return "0"
    return f"{x:.{digits}g}"


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


# results at every corner: label, limit, bench and figure of the transistors, figure of the model bench
RESULTS = [
    ("Peak VDDA-GNDA, +2 kV HBM, 2 us record (V)", "at most 5.0", "hbm_vdda_gnda", "peak_v", "model_peak_v"),
    ("Clamp current at the stress-current peak (A)", "at least 1.2", "hbm_vdda_gnda", "iclamp_at_peak_a",
     "model_iclamp_at_peak_a"),
    ("Highest rail after 0.5 us, unpowered stress (V)", "", "hbm_vdda_gnda", "rail_after_500ns_v",
     "model_rail_after_500ns_v"),
    ("Clamp current on the 0.1 ms ramp to 3.6 V (uA)", "at most 20", "ramp", "iclamp_max_ua",
     "model_ramp_100us_iclamp_max_ua"),
    ("Clamp current on the 1 ms ramp to 3.6 V (uA)", "at most 20 (model)", None, None,
     "model_ramp_1ms_iclamp_max_ua"),
    ("Clamp current from 10 us after a powered stress (uA)", "at most 20", "recovery", "iclamp_after_10us_ua",
     "model_iclamp_after_10us_ua"),
    ("Standby current at the corner (uA)", "at most 1 (tt, 3.3 V, 27 C), 5 (ff_hot, 3.3 V)", "standby", "idd_ua",
     None),
    ("Level-shifter oxide, +2 kV VDDA to GNDD (V)", "at most 8.0", "hbm_vdda_gndd", "ls_vox_max_v",
     "model_vdda_gndd_pos_thick_oxide_v"),
    ("Ground-link current at 0.3 V offset (uA)", "at most 2 (ff_hot)", "glink", "ileak_ua", None),
    ("Loop phase margin, 30 mA and 300 mA of stress tail current, no supply, worst over det and tail (deg)",
     "at least 45", "loop", "phase_margin_deg", None),
    ("Powered 2 kV peak behind 1 uH (V)", "at most 5.0 (project)", "recovery", "powered_peak_v",
     "model_powered_peak_v"),
    ("Switch-on in 10 ns: clamp release (us)", "", "recovery", "switch_on_release_us",
     "model_switch_on_release_us"),
]


# the VDDD clamp's rows; a run folder's suffix picks one supply where the bench runs at two
VDDD_RESULTS = [
    ("Peak VDDD-GNDD, +2 kV HBM, 2 us record (V)", "", "hbm_vddd_gndd", "peak_v", "model_vddd_peak_v"),
    ("Worst thin oxide, +2 kV VDDD to GNDD (V)", "at most 2.9", "hbm_vddd_gndd", "thin_oxide_max_v", None),
    ("Clamp current at the stress-current peak (A)", "at least 1.2", "hbm_vddd_gndd", "iclamp_at_peak_a",
     "model_vddd_iclamp_at_peak_a"),
    ("Peak VDDD-GNDD, -2 kV HBM (V)", "", "hbm_vddd_gndd", "negative_peak_v", "model_vddd_negative_peak_v"),
    ("Clamp current on the 0.1 ms ramp to 1.32 V (uA)", "at most 20", "ramp_vddd", "iclamp_max_ua",
     "model_vddd_ramp_100us_iclamp_max_ua"),
    ("Clamp current on the 1 ms ramp to 1.32 V (uA)", "at most 20 (model)", None, None,
     "model_vddd_ramp_1ms_iclamp_max_ua"),
    ("Clamp current from 10 us after a powered stress (uA)", "at most 20", "recovery_vddd", "iclamp_after_10us_ua",
     None),
    ("Worst thin oxide, +2 kV on a chip powered at 1.32 V behind 1 uH (V)", "at most 2.9", "recovery_vddd",
     "powered_thin_oxide_v", None),
    ("Standby current at 1.2 V (uA)", "at most 1 (tt)", "standby_vddd", ("vddd_1.2", "idd_ua"), None),
    ("Standby current at 1.32 V (uA)", "at most 5 (ff_hot)", "standby_vddd", ("vddd_1.32", "idd_ua"), None),
    ("Loop phase margin, worst over det and tail (deg)", "at least 45", "loop_vddd", "phase_margin_deg", None),
]


def bench_value(run, bench, corner, name):
    """A figure of one corner; a (suffix, name) pair reads the run folder corner_suffix alone."""
    if isinstance(name, tuple):
        suffix, name = name
        return value(run, bench, f"{corner}_{suffix}", name)
    return value(run, bench, corner, name)


def results(schematic, extracted, rows_of=None):
    rows = []
    for label, limit, bench, name, model_name in (RESULTS if rows_of is None else rows_of):
        for corner in CORNERS:
            cells = [label if corner == CORNERS[0] else "", limit if corner == CORNERS[0] else "", corner]
            for run in (schematic, extracted):
                cells.append(number(bench_value(run, bench, corner, name)) if bench else "not simulated")
            cells.append(number(value(extracted, "model", corner, model_name)) if model_name else "not modelled")
            rows.append(cells)
    return table(["figure", "limit", "corner", "schematic", "extracted", "model"], rows)


def matrix(extracted):
    """The model against the transistors in each case of the matrix: peak error and the error of
    the oxide nearest its limit, per corner, as the rows model_matrix_peak and model_matrix_oxide judge them."""
    rows = []
    for case in chip_matrix.CASES:
        cells = [chip_matrix.describe(case)]
        for corner in CORNERS:
            get = lambda name: value(extracted, "model", corner, name)  # noqa: E731
            peak, oxide = get(f"{case}_peak_error_pct"), get(f"{case}_limiting_oxide_error_pct")
            cells.append(f"{number(get(f'transistors_{case}_peak_v'))} / {number(get(f'model_{case}_peak_v'))}")
            cells.append(number(peak) + ("" if peak is None or peak <= PEAK_BOUND_PCT else ", over"))
            cells.append(number(oxide) + ("" if oxide is None or oxide <= OXIDE_BOUND_PCT else ", over"))
        rows.append(cells)
    head = ["case"]
    for corner in CORNERS:
        head += [f"{corner} peak, transistors / model (V)", "peak error (%)", "oxide error (%)"]
    return table(head, rows)


def whole_chip(extracted):
    """The twelve-case matrix on transistors at each corner: pad peak, clamp, diode and link currents, and
    the worst thick and thin oxide."""
    blocks = []
    for corner in CORNERS:
        rows = []
        for case in chip_matrix.CASES:
            get = lambda name: value(extracted, "matrix", corner, f"{case}_{name}")  # noqa: E731
            rows.append([chip_matrix.describe(case), number(get("peak_v")), number(get("iclamp_peak_a")),
                         number(get("iclamp12_peak_a")), number(get("idiode_peak_a")), number(get("idiode12_peak_a")),
                         number(get("ilink_peak_a")), number(get("thick_oxide_v")), number(get("thin_oxide_v"))])
        blocks.append(f"**{corner}**\n\n" + table(
            ["case", "peak (V)", "VDDA clamp (A)", "VDDD clamp (A)", "VDDA diode (A)", "VDDD diode (A)", "link (A)",
             "thick oxide (V)", "thin oxide (V)"], rows))
    return "\n\n".join(blocks)


DRAWN = ("esd_clamp", "esd12_clamp", "ground_link", "reverse_diode")


def areas(folder):
    """Width, height and area of each drawn block's top cell, from its GDS."""
    import klayout.db as db

    rows = []
    for block in DRAWN:
        path = Path(folder) / f"{block}.gds"
        if not path.is_file():
            raise DatasheetError(f"{path}: no GDS, run make gds")
        layout = db.Layout()
        layout.read(str(path))
        box = layout.top_cell().dbbox()
        rows.append([block, f"{box.width():.1f}", f"{box.height():.1f}", f"{box.width() * box.height():.0f}"])
    return table(["block", "width (um)", "height (um)", "area (um2)"], rows)


RAMP_CLAMPS = (("esd_clamp", "", "extracted", "ramp"), ("esd12_clamp", "vddd_", "transistors", "ramp_vddd"))


def ramps(extracted):
    rows = []
    for cell, name, reference, bench in RAMP_CLAMPS:
        for corner in CORNERS:
            get = lambda key: value(extracted, "model", corner, key)  # noqa: E731
            rows.append([cell if corner == CORNERS[0] else "", corner,
                         number(get(f"model_{name}ramp_1ms_iclamp_max_ua")),
                         number(get(f"{name}ramp_100us_model_to_{reference}_ratio")),
                         number(get(f"model_{name}ramp_100us_iclamp_max_ua")),
                         number(get(f"{reference}_{name}ramp_100us_iclamp_max_ua")),
                         number(value(extracted, bench, corner, "iclamp_max_ua"))])
    return table(["clamp", "corner", "1 ms, model (uA)", "model / transistors at 0.1 ms",
                  "0.1 ms, model (uA)", "0.1 ms, transistors in the model bench (uA)", "0.1 ms, ramp bench (uA)"],
                 rows)


def ramp_ratios(extracted):
    """Lowest and highest model-to-transistor ratio of the 0.1 ms ramp over both clamps and the corners,
    and the highest 1 ms figure divided by its own clamp's lowest ratio, in uA."""
    ratios, bound = [], None
    for _, name, reference, _ in RAMP_CLAMPS:
        found = [value(extracted, "model", corner, f"{name}ramp_100us_model_to_{reference}_ratio") for corner in CORNERS]
        slow = [value(extracted, "model", corner, f"model_{name}ramp_1ms_iclamp_max_ua") for corner in CORNERS]
        if None in found or None in slow:
            return "not run", "not run", "not run"
        ratios += found
        bound = max(bound or 0.0, max(slow) / min(found))
    return f"{min(ratios):.2f}", f"{max(ratios):.2f}", f"{bound:.2g}"


def budget(extracted):
    rows = []
    for corner in CORNERS:
        get = lambda name: value(extracted, "matrix", corner, f"vdda_gndd_pos_{name}")  # noqa: E731
        clamp, link, current = get("vdda_gnda_peak_v"), get("gnda_gndd_peak_v"), get("iclamp_peak_a")
        oxide = value(extracted, "hbm_vdda_gndd", corner, "ls_vox_max_v")
        if None in (clamp, link, current, oxide):
            rows.append([corner] + ["not run"] * 8)
            continue
        rail = clamp + link
        rows.append([corner, f"{clamp:.2f}", f"{2 * WIRING_OHM * current:.2f}", f"{link:.2f}", f"{rail:.2f}",
                     f"{BUS_OHM * current:.2f}", f"{oxide:.2f}", f"{OXIDE_LIMIT_V:.1f}", f"{OXIDE_LIMIT_V - oxide:.2f}"])
    return table(["corner", "VDDA-GNDA at the rail (V)", "of which array wiring (V)", "GNDA-GNDD, ground link (V)",
                  "sum, VDDA-GNDD at the rail (V)", "bus drop, pad side (V)", "worst oxide (V)", "limit (V)",
                  "margin (V)"], rows)


THIN_OXIDE_LIMIT_V = 2.9


def thin_budget(clamp_run, extracted):
    """esd12_clamp alone on its rail (signoff/esd12_clamp.toml, hbm_vddd_clamp) and the worst thin oxide
    of the whole VDDD stress (hbm_vddd_gndd), against the 2.9 V row."""
    rows = []
    for corner in CORNERS:
        get = lambda name: value(clamp_run, "hbm_vddd_clamp", corner, name)  # noqa: E731
        clamp, rail, current = get("clamp_peak_v"), get("rail_peak_v"), get("iclamp_at_peak_a")
        oxide = value(extracted, "hbm_vddd_gndd", corner, "thin_oxide_max_v")
        if None in (clamp, rail, current):
            rows.append([corner] + ["not run"] * 7)
            continue
        rows.append([corner, f"{current:.3f}", f"{clamp:.3f}", f"{2 * WIRING_OHM * current:.3f}", f"{rail:.3f}",
                     number(oxide), f"{THIN_OXIDE_LIMIT_V:.1f}", f"{THIN_OXIDE_LIMIT_V - rail:.2f}"])
    return table(["corner", "clamp current at the peak (A)", "esd12_clamp at its pins (V)",
                  "array wiring, both sides (V)", "VDDD rail (V)", "worst thin oxide, hbm_vddd_gndd (V)",
                  "limit (V)", "margin of the rail (V)"], rows)


def junctions(extracted):
    """Each drawn well's junction to the substrate at +0.3 V of offset, substrate at GNDA and at GNDD."""
    rows = []
    for corner in CORNERS:
        for ground in ("gnda", "gndd"):
            get = lambda name: value(extracted, "glink", corner, name)  # noqa: E731
            rows.append([corner if ground == "gnda" else "", ground.upper()]
                        + [number(get(f"junction_{well}_sub_{ground}_ua")) for well in WELLS]
                        + [number(get(f"junctions_sub_{ground}_ua")), number(get("ileak_pos_ua"))])
    return table(["corner", "substrate at", "well A1 (uA)", "well A2 (uA)", "well B1 (uA)", "well B2 (uA)",
                  "four wells (uA)", "link devices, +0.3 V (uA)"], rows)


def hotplug(extracted):
    rows = []
    for corner in CORNERS:
        get = lambda name: value(extracted, "recovery", corner, name)  # noqa: E731
        rows.append([corner, number(get("switch_on_iclamp_a")), number(get("switch_on_release_us")),
                     number(value(extracted, "model", corner, "model_switch_on_release_us"))])
    return table(["corner", "clamp current, first 1 us (A)", "release (us)", "release, model (us)"], rows)


def powered(extracted):
    rows = []
    for corner in CORNERS:
        rows.append([corner, number(value(extracted, "hbm_vdda_gnda", corner, "peak_v")),
                     number(value(extracted, "recovery", corner, "stress_peak_v")),
                     number(value(extracted, "recovery", corner, "powered_peak_v")),
                     number(value(extracted, "recovery", corner, "powered_turn_on_ns"))])
    return table(["corner", "unpowered peak (V)", "powered, stiff supply (V)", "powered, 1 uH lead (V)",
                  "turn-on behind the lead (ns)"], rows)


# label, what, the model bench's figure with the clamp's prefix at {}, and the scale to the label's unit
MODEL_FIT = [("k", "first-stage ratio at the corner supply", "fit_{}k", 1),
             ("R (kohm)", "detector resistor", "fit_{}r", 1e-3),
             ("C (pF)", "detector capacitor", "fit_{}c", 1e12),
             ("tau (ns)", "chain lag", "fit_{}tau", 1e9),
             ("Mn scale", "current scale on the extracted path", "fit_{}mn_path_scale", 1),
             ("Mn path error (%)", "rms along the extracted path", "fit_error_{}mn_path_rms", 100)]
# each clamp's prefix in the model bench's figures, and its two stress rows
FIT_CLAMPS = (("esd_clamp", "", "lift_peak_error_pct", "peak_error_pct", "model_agreement"),
              ("esd12_clamp", "esd12_", "vddd_lift_peak_error_pct", "vddd_peak_error_pct", "model_vddd_agreement"))


def model_fit(extracted):
    rows = []
    for cell, prefix, lift, peak, row in FIT_CLAMPS:
        names = [(label, about, name.format(prefix), scale) for label, about, name, scale in MODEL_FIT]
        names += [("body term (%)", "model with Mb against the schematic core, peak", lift, 1),
                  ("peak error (%)", f"model against the transistors, +2 kV, row {row}", peak, 1)]
        for index, (label, about, name, scale) in enumerate(names):
            cells = [cell if index == 0 else "", label, about]
            for corner in CORNERS:
                x = value(extracted, "model", corner, name)
                cells.append(number(None if x is None else x * scale))
            rows.append(cells)
    return table(["clamp", "parameter", "what", *CORNERS], rows)


def run_folder(run, bench, corner):
    folders = sorted(Path(run, "spec", bench).glob(f"{corner}*"))
    folders = [folder for folder in folders if "sample" not in folder.name]
    if not folders:
        raise DatasheetError(f"{run}: no {bench} run at {corner}")
    return folders[0]


def plot_stress(target, waves, title):
    """A stress at the four corners and on the model at tt, its first 50 ns and its whole record.

    waves holds (label, time, volts, style) for each curve."""
    figure, (early, whole) = plt.subplots(1, 2, figsize=(9, 3.4), constrained_layout=True)
    for label, time, volts, style in waves:
        for axis, stop in ((early, 50e-9), (whole, 2e-6)):
            inside = time <= stop
            axis.plot(time[inside] * 1e9, volts[inside], style, label=label)
    for axis in (early, whole):
        axis.set_xlabel("time (ns)")
        axis.set_ylabel(title[1])
        axis.grid(alpha=0.3)
    early.set_title(title[0], fontsize=9)
    whole.set_title("whole 2 us record", fontsize=9)
    whole.legend(fontsize=8)
    figure.savefig(target, dpi=80)
    plt.close(figure)


def plot_hbm(extracted, target):
    waves = []
    for corner in CORNERS:
        wave = read_waveform(run_folder(extracted, "hbm_vdda_gnda", corner) / "hbm_vdda_gnda.dat",
                             ["v(vdda_pad)"], stop=2e-6)
        waves.append((corner, wave["time"], wave["v(vdda_pad)"], "-"))
    model = run_folder(extracted, "model", "tt") / "hbm_model" / "hbm_vdda_gnda.dat"
    wave = read_waveform(model, ["v(vdda_pad)"], stop=2e-6)
    waves.append(("model, tt", wave["time"], wave["v(vdda_pad)"], "k--"))
    plot_stress(target, waves, ("+2 kV HBM, VDDA to GNDA, extracted core", "V(VDDA pad) (V)"))


def plot_hbm_vddd(extracted, target):
    signals = ["v(xout.vddd_pad)", "v(xout.gndd)"]
    waves = []
    for corner in CORNERS:
        wave = read_waveform(run_folder(extracted, "hbm_vddd_gndd", corner) / "hbm_vddd_gndd_xout.dat", signals,
                             stop=2e-6)
        waves.append((corner, wave["time"], wave[signals[0]] - wave[signals[1]], "-"))
    model = run_folder(extracted, "model", "tt") / "hbm_vddd_model" / "hbm_vddd_gndd_xout.dat"
    wave = read_waveform(model, signals, stop=2e-6)
    waves.append(("model, tt", wave["time"], wave[signals[0]] - wave[signals[1]], "k--"))
    plot_stress(target, waves, ("+2 kV HBM, VDDD to GNDD, extracted esd12_clamp", "V(VDDD pad) - V(GNDD) (V)"))


def plot_ramp(extracted, target):
    figure, axis = plt.subplots(figsize=(5.5, 3.4), constrained_layout=True)
    for corner in CORNERS:
        wave = read_waveform(run_folder(extracted, "ramp", corner) / "ramp.dat", ["v(vdda_pad)", "i(vclamp)"])
        axis.plot(wave["v(vdda_pad)"], wave["i(vclamp)"] * 1e6, label=f"{corner}, 0.1 ms")
        wave = read_waveform(run_folder(extracted, "model", corner) / "ramp_1ms" / "ramp.dat",
                             ["v(vdda_pad)", "i(vclamp)"])
        axis.plot(wave["v(vdda_pad)"], wave["i(vclamp)"] * 1e6, ":", color=axis.get_lines()[-1].get_color(),
                  label=f"{corner}, 1 ms, model")
    axis.set_xlabel("V(VDDA pad) (V)")
    axis.set_ylabel("clamp current (uA)")
    axis.set_title("power-on ramp to 3.6 V, extracted core and model", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.savefig(target, dpi=80)
    plt.close(figure)


def plot_recovery(extracted, target):
    wave = read_waveform(run_folder(extracted, "recovery", "tt") / "recovery.dat",
                         ["v(stiff_pad)", "i(v.xstiff.vclamp)", "v(lead_pad)", "i(v.xlead.vclamp)"])
    time = wave["time"] * 1e6
    figure, (volts, amps) = plt.subplots(2, 1, figsize=(6.5, 4.4), sharex=True, constrained_layout=True)
    volts.plot(time, wave["v(stiff_pad)"], label="behind 1 ohm")
    volts.plot(time, wave["v(lead_pad)"], label="behind 1 ohm and 1 uH")
    amps.plot(time, wave["i(v.xstiff.vclamp)"], label="behind 1 ohm")
    amps.plot(time, wave["i(v.xlead.vclamp)"], label="behind 1 ohm and 1 uH")
    volts.set_ylabel("V(VDDA pad) (V)")
    amps.set_ylabel("clamp current (A)")
    amps.set_xlabel("time (us)")
    volts.set_title("switch-on to 3.6 V in 10 ns, then +2 kV at 15 us, tt, extracted core", fontsize=9)
    for axis in (volts, amps):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8)
    figure.savefig(target, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mirail.datasheet")
    parser.add_argument("runs", help="folder of make datasheet-runs")
    parser.add_argument("template")
    parser.add_argument("target")
    parser.add_argument("--gds", default="build/gds", help="folder of the drawn blocks' GDS")
    options = parser.parse_args(argv)
    runs = Path(options.runs)
    doc = Path(options.target).parent

    try:
        schematic = read_figures(runs / "schematic")
        extracted = read_figures(runs / "extracted")
        clamp12 = read_figures(runs / "esd12_clamp")
        low, high, bound = ramp_ratios(extracted)
        parts = {
            "results": results(schematic, extracted),
            "results_vddd": results(schematic, extracted, VDDD_RESULTS),
            "matrix": matrix(extracted),
            "whole_chip": whole_chip(extracted),
            "ramps": ramps(extracted),
            "ratio_low": low,
            "ratio_high": high,
            "ramp_bound": bound,
            "thin_budget": thin_budget(clamp12, extracted),
            "junctions": junctions(extracted),
            "areas": areas(options.gds),
            "budget": budget(extracted),
            "hotplug": hotplug(extracted),
            "powered": powered(extracted),
            "model_fit": model_fit(extracted),
            "extracted_run": EXTRACTED_RUN,
            "schematic_run": SCHEMATIC_RUN,
            "clamp12_run": CLAMP12_RUN,
            "peak_bound": str(PEAK_BOUND_PCT),
            "oxide_bound": str(OXIDE_BOUND_PCT),
        }
        plot_hbm(runs / "extracted", doc / "datasheet_hbm.png")
        plot_hbm_vddd(runs / "extracted", doc / "datasheet_hbm_vddd.png")
        plot_ramp(runs / "extracted", doc / "datasheet_ramp.png")
        plot_recovery(runs / "extracted", doc / "datasheet_recovery.png")
    except (DatasheetError, WaveformError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    template = Path(options.template).read_text()
    unknown = sorted(set(PLACEHOLDER.findall(template)) - set(parts))
    if unknown:
        print(f"datasheet: the template asks for {', '.join(unknown)}", file=sys.stderr)
        return 1
    text = PLACEHOLDER.sub(lambda match: parts[match.group(1)], template)
    Path(options.target).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The model bench: fits the model at the corner from block runs, runs it, and compares it with the transistors.

Run by signoff as a command bench (python3 -m mirail.model.bench) in $SIGNOFF_DIR, once a corner.
Every corner fits afresh. Any failed simulation, fit or measurement ends it with a non-zero status.
"""

import os

# one thread for the fits too, since signoff runs the corners side by side
for _variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_variable, "1")

import math  # noqa: E402
import sys  # noqa: E402
from pathlib import Path  # noqa: E402

from mirail.measure import MeasurementError, WaveformError  # noqa: E402
from mirail.model import chain, core, link, matrix, mn, spice, stress
from mirail.model.fit import FitError  # noqa: E402
from mirail.oxide import NetlistError  # noqa: E402
from mirail.post import command_main  # noqa: E402

MODEL_NETLIST = spice.MODEL_DIR / "mirail.spice"

# the chain's lag: bisection over log(tau), a fixed count
TAU_RANGE = (1e-11, 2e-8)
TAU_STEPS = 14

RAMPS = (("ramp_1ms", 1e-3), ("ramp_100us", 1e-4))

LINK_ERRORS = ("worst_decade", "leak_forward", "leak_reverse", "stress_forward_v", "stress_reverse_v",
               "ls_oxide", "ls_junction_p_v", "ls_junction_n_v")


def error_pct(model, reference):
    return 100 * abs(model - reference) / abs(reference)


def model_lines(cards):
    """Include lines of the model: the corner's kit libraries (for the benches' own parts), the
    model's subcircuits and the fitted cards."""
    return "\n".join([spice.header_lines(cells=False), f".include {MODEL_NETLIST}", f".include {cards}"])


def schematic_lines():
    """The corner's kit libraries and the schematic core with its blocks, for the body term's check."""
    return "\n".join([spice.header_lines(cells=False), f".include {spice.ROOT / 'cells' / 'esd_clamp.spice'}"])


def write_cards(path, parts):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("* .model cards fitted at this corner by mirail.model.bench\n" + "\n".join(parts) + "\n")
    return Path(path)


def fit_tau(folder, parts, cards_without_chain, osdi, target):
    """The chain's lag whose model gate passes the level at the extracted core's time after the edge."""
    low, high = math.log(TAU_RANGE[0]), math.log(TAU_RANGE[1])
    crossing = {}
    for step in range(TAU_STEPS):
        tau = math.exp(0.5 * (low + high))
        cards = write_cards(Path(folder) / "cards.spice", cards_without_chain + [chain.cards(dict(parts, tau=tau))])
        run = Path(folder) / f"step{step}"
        spice.run(core.edge_deck(model_lines(cards)), run, "edge", osdi=osdi)
        data = spice.table(run / "edge.dat", "time")
        crossing[tau] = core.gate_crossing(data["time"], data["v(xclamp.gate)"])
        if crossing[tau] > target:
            high = math.log(tau)
        else:
            low = math.log(tau)
    tau = math.exp(0.5 * (low + high))
    nearest = min(crossing, key=lambda t: abs(math.log(t / tau)))
    return tau, crossing[nearest]


def run(folder, out=print):
    folder = Path(folder)
    vdd = chain.corner_vdd()
    figures = {}
    sources = {}

    # driver, schematic: chain and Mb
    driver_curves = chain.runs(folder / "driver")
    parts, errors = chain.fit(driver_curves)
    for key in ("bp", "ap", "vtp", "sp", "bn", "an", "vtn", "sn", "rpd"):
        sources[key] = "schematic esd_driver, gate forced with det at 0 and at vdda"
    for key in ("ka", "kb", "vk", "sk", "w0", "ws"):
        sources[key] = "schematic esd_driver, transfer of the first stage (n1) at 0.6 to 3.6 V"
    sources["gq"] = f"schematic esd_driver, idle current at {vdd:g} V"
    for key in ("bb", "ab", "vtb", "sb"):
        sources[key] = "schematic esd_driver, Mb into a forced body"
    for key in ("gw", "gp", "gn", "vj"):
        sources[key] = "schematic esd_driver, supply swept to -5 V"

    # array, schematic: spreading resistance and Mn's law
    spice.run(chain.rsub_deck(spice.header_lines()), folder / "array_body", "rsub")
    data = spice.table(folder / "array_body" / "rsub.dat", "v-sweep")
    parts["rsub"] = chain.fit_rsub(data["v-sweep"], data["i(vb)"])
    sources["rsub"] = "schematic esd_array, body forced 0 to 0.2 V"
    mn_curves = mn.runs(folder / "array")
    mn_fit = mn.fit(mn_curves)
    errors |= {"mn_rms": mn_fit["rms"], "mn_worst": mn_fit["worst"]}

    # extracted core: detector, Mn along its own path, the chain's lag
    core_curves = core.runs(folder / "core", vdd)
    time, current, det = core_curves["rc"]
    rc = core.fit_rc(time, current, det, vdd + core.STEP_V)
    sources["r"] = sources["c"] = "extracted core, decay after a 0.2 V supply step (det and supply current)"
    path = core.path_points(*core_curves["path"])
    mn_path = mn.refit_path(mn_fit["params"], *path)
    mn_core = mn_path["params"]
    errors |= {"mn_path_rms": mn_path["rms"], "mn_path_worst": mn_path["worst"]}
    figures |= {"fit_mn_path_scale": mn_path["scale"], "fit_mn_path_shift_v": mn_path["shift"]}

    # ground link and level shifter, schematic
    link_curves = link.runs(folder / "link")
    link_parts, link_errors = link.fit(link_curves)
    for key in LINK_ERRORS:
        errors[f"link_{key}"] = link_errors[key]

    # compile, then the chain's lag against the extracted core's edge
    osdi = spice.compile_model(folder / "osdi")
    fixed = [chain.detector_card(rc), mn.card(mn_core), link.cards(link_parts)]
    time, _, gate = core_curves["edge"]
    target = core.gate_crossing(time, gate)
    parts["tau"], crossing = fit_tau(folder / "lag", parts, fixed, osdi, target)
    sources["tau"] = f"extracted core, gate at {core.GATE_LEVEL_V:g} V {target * 1e9:.3g} ns after a {core.EDGE_A:g} A edge"
    errors["lag_ns"] = abs(crossing - target) * 1e9

    # the model against the extracted core, body term off
    cards = write_cards(folder / "cards_extracted.spice", fixed + [chain.cards(parts, lift=False)])
    model = stress.hbm(folder / "hbm_model", model_lines(cards), osdi)
    transistors = stress.hbm(folder / "hbm_extracted", spice.header_lines())
    figures |= {"peak_error_pct": error_pct(model["peak_v"], transistors["peak_v"]),
                "model_peak_v": model["peak_v"],
                "extracted_peak_v": transistors["peak_v"],
                "model_iclamp_at_peak_a": model["iclamp_at_peak_a"],
                "extracted_iclamp_at_peak_a": transistors["iclamp_at_peak_a"],
                "model_rail_after_500ns_v": model["rail_after_500ns_v"],
                "extracted_rail_after_500ns_v": transistors["rail_after_500ns_v"]}

    # the body term, against the schematic core, where Mb lifts body through the spreading resistance
    cards_lift = write_cards(folder / "cards_schematic.spice", fixed + [chain.cards(parts, lift=True)])
    model = stress.hbm(folder / "hbm_model_lift", model_lines(cards_lift), osdi)
    schematic = stress.hbm(folder / "hbm_schematic", schematic_lines())
    figures |= {"lift_peak_error_pct": error_pct(model["peak_v"], schematic["peak_v"]),
                "model_lift_peak_v": model["peak_v"], "schematic_peak_v": schematic["peak_v"]}

    # ramps, model and transistors
    for name, rise in RAMPS:
        figures[f"model_{name}_iclamp_max_ua"] = stress.ramp(folder / name, model_lines(cards), rise, osdi)[
            "iclamp_max_a"] * 1e6
    figures["extracted_ramp_100us_iclamp_max_ua"] = stress.ramp(
        folder / "ramp_100us_extracted", spice.header_lines(), 1e-4)["iclamp_max_a"] * 1e6

    # stress matrix, model and transistors
    # At -40 C the model's chip found no initial point, since the reverse diode's saturation
    # current leaves its nodes without a DC path; a 1e12 ohm shunt on every node gives one.
    # With GNDA floating (VDDA to GNDD) the operating point at -40 C still took more than the
    # default 100 Newton steps, so the count is raised to 1000.
    matrix_lines = model_lines(cards) + "\n.option rshunt=1e12 itl1=1000"
    for case in matrix.CASES:
        model = matrix.run_case(case, folder / "matrix_model" / case, matrix_lines, osdi)
        transistors = matrix.run_case(case, folder / "matrix_extracted" / case, spice.header_lines())
        for key, value in model.items():
            figures[f"model_{case}_{key}"] = value
        for key, value in transistors.items():
            figures[f"extracted_{case}_{key}"] = value
        figures[f"{case}_peak_error_pct"] = error_pct(model["peak_v"], transistors["peak_v"])
        figures[f"{case}_vox_error_pct"] = error_pct(model["ls_vox_max_v"], transistors["ls_vox_max_v"])

    figures["matrix_peak_error_pct"] = max(figures[f"{case}_peak_error_pct"] for case in matrix.CASES)
    figures["matrix_vox_error_pct"] = max(figures[f"{case}_vox_error_pct"] for case in matrix.CASES)

    # switch-on and powered stress, model
    # The chain's state moves in under a nanosecond. With the bench's 10 ns steps, Newton failed at
    # the stress edge at tt on one fit and not on another that differed in the eighth digit.
    switch_on = stress.recovery(folder / "recovery_model", model_lines(cards), osdi, max_step=1e-9)
    for key in ("switch_on_release_us", "iclamp_after_10us_ua", "powered_peak_v", "stress_peak_v"):
        if key in switch_on:
            figures[f"model_{key}"] = switch_on[key]
    figures["model_switch_on_released"] = 1.0 if "switch_on_release_us" in switch_on else 0.0

    # report
    values = dict(parts, r=rc["r"], c=rc["c"])
    figures["fit_k"] = parts["k"]
    for key in chain.CHAIN_PARAMETERS + chain.BODY_PARAMETERS + ("r", "c"):
        figures[f"fit_{key}"] = values[key]
        out(f"source {key}: {sources[key]}")
    for key, value in mn_core.items():
        figures[f"fit_mn_{key}"] = value
    out("source mn: schematic esd_array, drain swept at forced gates and bodies; "
        "current scale refitted on the extracted core's own operating path")
    for key, value in link_parts.items():
        figures[f"fit_link_{key}"] = value
    out("source link: schematic ground_link, swept both ways")
    out("source ls: schematic level_shifter with the loads of hbm_vdda_gndd, +2 kV VDDA-to-GNDD "
        "rails, tipped each way by 10 fF; node capacitances at zero bias")
    out("source ls junctions: schematic level_shifter, out and outb held at 0 V, VDDA swept 0 to "
        "-1.2 V (latch PMOS drains) and GNDA 0 to 1.2 V (latch NMOS drains)")
    for key, value in errors.items():
        figures[f"fit_error_{key}"] = value
    return figures


def main(argv=None):
    return command_main("python3 -m mirail.model.bench", "model", run,
                        (spice.SimulationError, NetlistError, FitError, WaveformError, MeasurementError), argv)

if __name__ == "__main__":
    sys.exit(main())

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
from time import monotonic  # noqa: E402

from mirail.measure import MeasurementError, WaveformError  # noqa: E402
from mirail.model import chain, core, link, matrix, mn, spice, stress  # noqa: E402
from mirail.model.clamps import VDDA, VDDD, body_merged, card_name, cell_file, corner_supply  # noqa: E402
from mirail.model.fit import FitError  # noqa: E402
from mirail.oxide import NetlistError  # noqa: E402
from mirail.post import command_main  # noqa: E402

MODEL_NETLIST = spice.MODEL_DIR / "mirail.spice"
CHIP_CELLS = ("esd_clamp", "esd12_clamp", "reverse_diode", "ground_link", "level_shifter")

# the chain's lag: bisection over log(tau), a fixed count
TAU_RANGE = (1e-11, 2e-8)
TAU_STEPS = 14
# The edge deck prints every 0.02 ns, so crossings closer than that do not tell two lags apart.
TAU_TOLERANCE_S = 0.02e-9

# every node of the model's chip keeps a DC path
SHUNT = "\n.option rshunt=1e12"

RAMP_RISES = (("1ms", 1e-3), ("100us", 1e-4))

LINK_ERRORS = ("worst_decade", "leak_forward", "leak_reverse", "stress_forward_v", "stress_reverse_v",
               "ls_oxide", "ls_junction_p_v", "ls_junction_n_v", "ls_input_inb_v")


def error_pct(model, reference):
    return 100 * abs(model - reference) / abs(reference)


def ratio(model, reference, name):
    if not reference > 0:
        raise MeasurementError(f"{name}: the transistors' current is {reference:g} A, no ratio can be taken")
    return model / reference


def model_lines(cards):
    """Include lines of the model: the corner's kit libraries (for the benches' own parts), the
    model's subcircuits and the fitted cards."""
    return "\n".join([spice.header_lines(cells=False), f".include {MODEL_NETLIST}", f".include {cards}"])


def schematic_lines(cells):
    """The corner's kit libraries and the schematic cells, for the body term's check."""
    return "\n".join([spice.header_lines(cells=False)] + [f".include {cell_file(cell)}" for cell in cells])


def write_cards(path, parts):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("* .model cards fitted at this corner by mirail.model.bench\n" + "\n".join(parts) + "\n")
    return Path(path).resolve()


class Clock:
    """Wall time of each step, printed to the log, so that the bench's time can be read per step."""

    def __init__(self, out):
        self.out = out
        self.start = self.last = monotonic()

    def __call__(self, step):
        now = monotonic()
        self.out(f"time {step}: {now - self.last:.0f} s, {now - self.start:.0f} s in all")
        self.last = now


def fit_clamp(clamp, folder, merged):
    """Block runs and fits of one clamp but its chain's lag: parameters, their sources and the fits' errors.

    The driver and the array are the schematic blocks, where a gate or body must be driven. The
    detector's RC and Mn's current along its own path come from the clamp in the netlist.
    """
    vdd = corner_supply(clamp)
    core_name = f"{'extracted' if merged else 'schematic'} {clamp.cell} of the netlist"
    sources = {}
    figures = {}

    # driver, schematic: chain and Mb
    parts, errors = chain.fit(chain.runs(folder / "driver", clamp), clamp)
    stage = f"{min(clamp.stage_supplies):g} to {max(clamp.stage_supplies):g} V"
    transfer = f"{min(clamp.transfer_supplies):g} to {max(clamp.transfer_supplies):g} V"
    for key in ("bp", "ap", "vtp", "sp", "bn", "an", "vtn", "sn", "rpd"):
        sources[key] = f"schematic {clamp.driver}, gate forced with det at 0 and at the supply, {stage}"
    for key in ("ka", "kb", "vk", "sk", "w0", "ws"):
        sources[key] = f"schematic {clamp.driver}, transfer of the first stage (n1) at {transfer}"
    sources["gq"] = f"schematic {clamp.driver}, idle current at {vdd:g} V"
    for key in ("bb", "ab", "vtb", "sb"):
        sources[key] = f"schematic {clamp.driver}, Mb into a forced body"
    for key in ("gw", "gp", "gn", "vj"):
        sources[key] = f"schematic {clamp.driver}, supply swept to -5 V"

    # array, schematic: spreading resistance and Mn's law
    spice.run(chain.rsub_deck(spice.header_lines(cells=False), clamp), folder / "array_body", "rsub")
    data = spice.table(folder / "array_body" / "rsub.dat", "v-sweep")
    parts["rsub"] = chain.fit_rsub(data["v-sweep"], data["i(vb)"])
    sources["rsub"] = f"schematic {clamp.array}, body forced 0 to 0.2 V"
    mn_fit = mn.fit(mn.runs(folder / "array", clamp))
    errors |= {"mn_rms": mn_fit["rms"], "mn_worst": mn_fit["worst"]}

    # the clamp of the netlist: detector, Mn along its own path, and the edge for the chain's lag
    core_curves = core.runs(folder / "core", vdd, clamp)
    time, current, det = core_curves["rc"]
    rc = core.fit_rc(time, current, det, vdd + core.STEP_V)
    sources["r"] = sources["c"] = f"{core_name}, decay after a {core.STEP_V:g} V supply step (det and supply current)"
    mn_path = mn.refit_path(mn_fit["params"], *core.path_points(*core_curves["path"]))
    errors |= {"mn_path_rms": mn_path["rms"], "mn_path_worst": mn_path["worst"]}
    figures |= {"mn_path_scale": mn_path["scale"], "mn_path_shift_v": mn_path["shift"]}
    sources["mn"] = (f"schematic {clamp.array}, drain swept at forced gates and bodies; current scale "
                     f"refitted on the {core_name}, along its own operating path")

    time, _, gate = core_curves["edge"]
    target = core.gate_crossing(time, gate, clamp.gate_level)
    sources["tau"] = f"{core_name}, gate at {clamp.gate_level:g} V {target * 1e9:.3g} ns after a {core.EDGE_A:g} A edge"
    return {"clamp": clamp, "merged": merged, "parts": parts, "rc": rc, "mn": mn_path["params"], "target": target,
            "errors": errors, "sources": sources, "figures": figures}


def fixed_cards(fitted):
    clamp = fitted["clamp"]
    return [chain.detector_card(fitted["rc"], clamp), mn.card(fitted["mn"], card_name(clamp, "mn"))]


def chain_cards(fitted, lift=None):
    """The chain and body cards; the body term is on unless the netlist's clamp has its body merged."""
    lift = not fitted["merged"] if lift is None else lift
    return chain.cards(fitted["parts"], lift=lift, clamp=fitted["clamp"])


def fit_tau(folder, fitted, others, osdi):
    """The chain's lag whose model gate passes the level at the netlist clamp's time after the edge.

    others are every card but this clamp's chain and body.
    """
    clamp, parts, target = fitted["clamp"], fitted["parts"], fitted["target"]

    def cross(tau, name):
        trial = dict(fitted, parts=dict(parts, tau=tau))
        cards = write_cards(Path(folder) / "cards.spice", others + [chain_cards(trial)])
        run = Path(folder) / name
        spice.run(core.edge_deck(model_lines(cards), clamp), run, "edge", osdi=osdi)
        data = spice.table(run / "edge.dat", "time")
        return core.gate_crossing(data["time"], data["v(xclamp.gate)"], clamp.gate_level)

    # Where the shortest lag already meets the netlist's time, the gate is set by the output stage
    # and a longer lag cannot be told from it on this edge. It would only delay a chain that starts
    # from zero, as the matrix's does, so the shortest is kept.
    shortest = cross(TAU_RANGE[0], "shortest")
    if shortest >= target - TAU_TOLERANCE_S:
        return TAU_RANGE[0], shortest

    low, high = math.log(TAU_RANGE[0]), math.log(TAU_RANGE[1])
    crossing = {}
    for step in range(TAU_STEPS):
        tau = math.exp(0.5 * (low + high))
        crossing[tau] = cross(tau, f"step{step}")
        if crossing[tau] > target:
            high = math.log(tau)
        else:
            low = math.log(tau)
    tau = math.exp(0.5 * (low + high))
    nearest = min(crossing, key=lambda t: abs(math.log(t / tau)))
    return tau, crossing[nearest]


def report_clamp(fitted, figures, out):
    """Every parameter of one clamp with the run it came from, and the fits' errors, as figures."""
    clamp = fitted["clamp"]
    label = "" if clamp is VDDA else f"{clamp.prefix}_"
    words = "" if clamp is VDDA else f"{clamp.prefix} "
    values = dict(fitted["parts"], r=fitted["rc"]["r"], c=fitted["rc"]["c"])
    sources = fitted["sources"]
    figures[f"fit_{label}k"] = values["k"]
    for key in chain.CHAIN_PARAMETERS + chain.BODY_PARAMETERS + ("r", "c"):
        figures[f"fit_{label}{key}"] = values[key]
        out(f"source {words}{key}: {sources[key]}")
    for key, value in fitted["mn"].items():
        figures[f"fit_{label}mn_{key}"] = value
    out(f"source {words}mn: {sources['mn']}")
    for key, value in fitted["figures"].items():
        figures[f"fit_{label}{key}"] = value
    for key, value in fitted["errors"].items():
        figures[f"fit_error_{label}{key}"] = value


def run(folder, out=print):
    folder = Path(folder)
    clock = Clock(out)
    figures = {}
    netlist = spice.netlist()

    # each clamp's blocks, and whether its netlist core has its body merged with the ground
    fitted = {}
    for clamp in (VDDA, VDDD):
        merged = body_merged(clamp, netlist)
        out(f"{clamp.cell} in the netlist: body {'merged with' if merged else 'apart from'} {clamp.ground}, "
            f"so the body term is {'off' if merged else 'on'} against it")
        fitted[clamp] = fit_clamp(clamp, folder / ("" if clamp is VDDA else clamp.prefix), merged)
        clock(f"{clamp.cell} block runs and fits")

    # ground link and level shifter, schematic
    link_parts, link_errors = link.fit(link.runs(folder / "link"))
    link_cards = link.cards(link_parts)
    clock("link and level shifter")

    # compile, then each chain's lag against its netlist core's edge
    osdi = spice.compile_model(folder / "osdi")
    fixed = [link_cards] + [card for clamp in fitted for card in fixed_cards(fitted[clamp])]
    for clamp in (VDDA, VDDD):
        # The other clamp's chain takes part once its lag is known; its subcircuit is not used here.
        others = [chain_cards(fitted[other]) for other in fitted
                  if other is not clamp and "tau" in fitted[other]["parts"]]
        lag = folder / ("lag" if clamp is VDDA else f"{clamp.prefix}_lag")
        tau, crossing = fit_tau(lag, fitted[clamp], fixed + others, osdi)
        fitted[clamp]["parts"]["tau"] = tau
        fitted[clamp]["errors"]["lag_ns"] = abs(crossing - fitted[clamp]["target"]) * 1e9
    clock("chain lags")

    chains = [chain_cards(fitted[clamp]) for clamp in fitted]
    cards = write_cards(folder / "cards.spice", fixed + chains)
    transistors = spice.header_lines()

    # VDDA: the model against the netlist core, then with the body term against the schematic core
    model = stress.hbm(folder / "hbm_model", model_lines(cards), osdi)
    reference = stress.hbm(folder / "hbm_extracted", transistors)
    figures |= {"peak_error_pct": error_pct(model["peak_v"], reference["peak_v"]),
                "model_peak_v": model["peak_v"],
                "extracted_peak_v": reference["peak_v"],
                "model_iclamp_at_peak_a": model["iclamp_at_peak_a"],
                "extracted_iclamp_at_peak_a": reference["iclamp_at_peak_a"],
                "model_rail_after_500ns_v": model["rail_after_500ns_v"],
                "extracted_rail_after_500ns_v": reference["rail_after_500ns_v"]}
    if any(fitted[clamp]["merged"] for clamp in fitted):
        lifted = write_cards(folder / "cards_lift.spice",
                             fixed + [chain_cards(fitted[clamp], lift=True) for clamp in fitted])
    if fitted[VDDA]["merged"]:
        model = stress.hbm(folder / "hbm_model_lift", model_lines(lifted), osdi)
        schematic = stress.hbm(folder / "hbm_schematic", schematic_lines([VDDA.cell]))
        figures |= {"lift_peak_error_pct": error_pct(model["peak_v"], schematic["peak_v"]),
                    "model_lift_peak_v": model["peak_v"], "schematic_peak_v": schematic["peak_v"]}
    clock("VDDA stress")

    # VDDD: the +2 kV and -2 kV stresses of hbm_vddd_gndd on the model and on the transistors
    # The model's whole chip found no operating point at ss_cold once esd12_clamp was extracted, as
    # the matrix's had, so it starts from every node at 0 V as the matrix does.
    model = stress.vddd_hbm(folder / "hbm_vddd_model", model_lines(cards) + SHUNT, osdi, initial_zero=True)
    reference = stress.vddd_hbm(folder / "hbm_vddd_transistors", transistors)
    figures |= {"vddd_peak_error_pct": error_pct(model["peak_v"], reference["peak_v"]),
                "model_vddd_peak_v": model["peak_v"],
                "transistors_vddd_peak_v": reference["peak_v"],
                "model_vddd_iclamp_at_peak_a": model["iclamp_at_peak_a"],
                "transistors_vddd_iclamp_at_peak_a": reference["iclamp_at_peak_a"],
                "model_vddd_negative_peak_v": model["negative_peak_v"],
                "transistors_vddd_negative_peak_v": reference["negative_peak_v"]}
    if fitted[VDDD]["merged"]:
        model = stress.vddd_hbm(folder / "hbm_vddd_model_lift", model_lines(lifted) + SHUNT, osdi, initial_zero=True)
        schematic = stress.vddd_hbm(folder / "hbm_vddd_schematic", schematic_lines(CHIP_CELLS))
        figures |= {"vddd_lift_peak_error_pct": error_pct(model["peak_v"], schematic["peak_v"]),
                    "model_vddd_lift_peak_v": model["peak_v"], "schematic_vddd_peak_v": schematic["peak_v"]}
    clock("VDDD stress")

    # ramps: 1 ms on the model, 0.1 ms on the model and the transistors, each clamp on its own bench
    for bench, name, reference_name in (("ramp", "", "extracted"), ("ramp_vddd", "vddd_", "transistors")):
        current = {}
        for rise_name, rise in RAMP_RISES:
            current[rise_name] = stress.ramp(folder / f"{name}ramp_{rise_name}", model_lines(cards), rise, osdi,
                                             bench)["iclamp_max_a"]
        reference = stress.ramp(folder / f"{name}ramp_100us_{reference_name}", transistors, 1e-4, bench=bench)[
            "iclamp_max_a"]
        figures[f"model_{name}ramp_1ms_iclamp_max_ua"] = current["1ms"] * 1e6
        figures[f"{name}ramp_100us_model_to_{reference_name}_ratio"] = ratio(
            current["100us"], reference, f"{bench}, 0.1 ms")
        figures[f"model_{name}ramp_100us_iclamp_max_ua"] = current["100us"] * 1e6
        figures[f"{reference_name}_{name}ramp_100us_iclamp_max_ua"] = reference * 1e6
    clock("ramps")

    # stress matrix, twelve cases, model and transistors
    # At -40 C the model's chip has nodes held only by junctions that pass fA at zero bias, and
    # its operating point failed in Newton, gmin and source stepping alike (VDDA to GNDD, ss_cold).
    # The chip is unpowered and every source is at 0 V when the stress starts, so the model's
    # transient starts from every node at 0 V instead. The 1e12 ohm shunt on every node stays, so
    # that no node is left without a DC path.
    # The model's latch holds the state of its card, whatever the tipping load. Each case runs in
    # both states, as the transistors' two tipped copies do, and takes the worse.
    states = {}
    for state in (1, 0):
        shifter = link.cards(dict(link_parts, outb_high=state))
        lines = write_cards(folder / f"cards_outb_high_{state}.spice",
                            [shifter] + [card for card in fixed if card != link_cards] + chains)
        states[f"outb {'high' if state else 'low'}"] = model_lines(lines) + SHUNT
    limits = matrix.oxide_limits()
    partly = ", ".join(device.name for device in matrix.MODEL.partly_measured)
    left = ", ".join(device.name for device in matrix.MODEL.left_out)
    out(f"model oxide: gate to the terminals the model has only, for {partly}; not measured, for {left}")
    # every case's runs, the model's in both states and the transistors', go side by side
    def matrix_run(job):
        case, label = job
        if label is None:
            return matrix.run_case(case, folder / "matrix_transistors" / case, transistors)
        return matrix.run_case(case, folder / "matrix_model" / label.replace(" ", "_") / case, states[label],
                               matrix.MODEL, osdi, initial_zero=True)

    jobs = [(case, label) for case in matrix.CASES for label in (*states, None)]
    results = dict(zip(jobs, spice.side_by_side(matrix_run, jobs)))
    for case in matrix.CASES:
        model, model_oxides = matrix.worse_of({label: results[case, label] for label in states})
        reference, reference_oxides = results[case, None]
        for key, value in model.items():
            figures[f"model_{case}_{key}"] = value
        for key, value in reference.items():
            figures[f"transistors_{case}_{key}"] = value
        kind = matrix.limiting_oxide(reference, limits)
        figures[f"{case}_peak_error_pct"] = error_pct(model["peak_v"], reference["peak_v"])
        figures[f"{case}_limiting_oxide_error_pct"] = error_pct(model[f"{kind}_oxide_v"], reference[f"{kind}_oxide_v"])
        out(f"{case} is judged on its {kind} oxide, {reference[f'{kind}_oxide_v']:.3g} V of {limits[kind]:g} V "
            "on the transistors")
        out("transistors " + matrix.where(case, kind, reference_oxides[kind]))
        sample, copy, label = model_oxides[kind]
        out(f"model, latch with {label}, " + matrix.where(case, kind, (sample, copy)))
    figures["matrix_peak_error_pct"] = max(figures[f"{case}_peak_error_pct"] for case in matrix.CASES)
    figures["matrix_limiting_oxide_error_pct"] = max(
        figures[f"{case}_limiting_oxide_error_pct"] for case in matrix.CASES)
    clock("matrix")

    # switch-on and powered stress, model
    # The chain's state moves in under a nanosecond. With the bench's 10 ns steps, Newton failed at
    # the stress edge at tt on one fit and not on another that differed in the eighth digit.
    switch_on = stress.recovery(folder / "recovery_model", model_lines(cards), osdi, max_step=1e-9)
    for key in ("switch_on_release_us", "iclamp_after_10us_ua", "powered_peak_v", "stress_peak_v"):
        if key in switch_on:
            figures[f"model_{key}"] = switch_on[key]
    figures["model_switch_on_released"] = 1.0 if "switch_on_release_us" in switch_on else 0.0
    clock("recovery")

    # report
    for clamp in (VDDA, VDDD):
        report_clamp(fitted[clamp], figures, out)
    for key, value in link_parts.items():
        figures[f"fit_link_{key}"] = value
    out("source link: schematic ground_link, swept both ways")
    out("source ls: schematic level_shifter with the loads of hbm_vdda_gndd, +2 kV VDDA-to-GNDD "
        "rails, tipped each way by 10 fF; node capacitances at zero bias")
    out("source ls junctions: schematic level_shifter, out and outb held at 0 V, VDDA swept 0 to "
        "-1.2 V (latch PMOS drains) and GNDA 0 to 1.2 V (latch NMOS drains)")
    out("source ls input junctions: schematic level_shifter, in and GNDD at 0 V, VDDD swept 0 to "
        f"-{link.INPUT_SWEEP_V[1]:g} V, current and inb (XMPI's drain into VDDD, XMNI from GNDD)")
    for key in LINK_ERRORS:
        figures[f"fit_error_link_{key}"] = link_errors[key]
    return figures


def main(argv=None):
    return command_main("python3 -m mirail.model.bench", "model", run,
                        (spice.SimulationError, NetlistError, FitError, WaveformError, MeasurementError), argv)


if __name__ == "__main__":
    sys.exit(main())

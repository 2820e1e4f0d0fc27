"""Block runs and fits of model/ground_link.va and model/level_shifter.va."""

import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

from mirail.figures.hbm_vdda_gndd import HV_DEVICES
from mirail.model import spice
from mirail.model.fit import FitError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CELSIUS_ZERO = 273.15

# link DC sweep
SWEEP_V = (-6.0, 6.0, 2e-3)
LEAK_V = 0.3
STRESS_A = 1.29
TOP_A = 1.5
LOW_V = 0.1

# ngspice resolves currents to its abstol of 1 pA, so smaller currents are not fitted
FLOOR_A = 1e-11

# link fit samples: every FIT_STEP_V of the sweep, plus this many points a decade of current
FIT_STEP_V = 0.02
POINTS_PER_DECADE = 12

# link capacitance, small signal at these DC biases
CAP_BIASES_V = tuple(np.round(np.arange(-4.0, 4.0001, 0.25), 6))

# Rails of the level-shifter run, as the tt bench sees them in a +2 kV VDDA-to-GNDD stress.
# GNDD is the reference.
STRESS_VDDA = ((0, 0), (10e-9, 6.3), (100e-9, 4.8), (500e-9, 2.6), (2e-6, 1.7))
STRESS_GNDA = ((0, 0), (10e-9, 4.0), (100e-9, 3.0), (500e-9, 1.7), (2e-6, 1.15))
STRESS_STOP_S = 200e-9
STRESS_STEP_S = 0.1e-9

# level shifter fit
FIT_WINDOW_S = 100e-9
TWIN_STEP_S = 0.02e-9
EXTRA_LOAD = "10f"
TIPS = ("out", "outb")
SHIFTER_NODES = ("vddd", "in", "inb", "out", "outb")
CAP_NODES = ("out", "outb", "inb")

# latch junctions: each output forced at 0 V while one rail is swept past it
JUNCTION_SWEEP_V = (0.0, 1.2, 5e-3)
JUNCTION_KINDS = {"p": "vdda", "n": "gnda"}
JUNCTION_REACH_V = 1.0
JUNCTION_LEAST_A = 1e-6
JUNCTION_TOP_A = 1e-4
# forward voltage checked at the currents of a stress edge
JUNCTION_CHECK_A = (1e-7, 1e-5)
JUNCTION_NAMES = ("isd", "nd", "isr", "nr", "rs")
JUNCTION_LOG_NAMES = ("isd", "isr", "rs")
JUNCTION_START = {"isd": 1e-15, "nd": 1.1, "isr": 1e-10, "nr": 2.0, "rs": 1e4}
JUNCTION_BOUNDS = {"isd": (1e-35, 1e-3), "nd": (0.5, 3.0), "isr": (1e-35, 1e-3), "nr": (1.0, 6.0),
                   "rs": (1.0, 1e7)}
JUNCTION_EVALUATIONS = 500

# The input inverter's drains, when VDDD falls below GNDD with in at GNDD: XMPI's drain into its
# n-well on VDDD ("dp"), and XMNI from GNDD ("dn"), whose gate at GNDD opens in weak inversion
# before its drain junction would. VDDD is swept below GNDD and inb is probed.
INPUT_KINDS = ("dp", "dn")
INPUT_SWEEP_V = (0.0, 2.0, 5e-3)
INPUT_REACH_V = 1.6

# fixed parts of the level shifter card
SHIFTER_FIXED = {"vslope": 0.08, "glow": 1e-3, "vtn": 0.7, "ginv": 1e-3, "vinv": 0.4, "sinv": 0.02, "goff": 1e-12}

LINK_NAMES = ("beta", "vto", "slope", "theta", "isd", "nd", "isr", "nr", "rs")
LOG_NAMES = ("beta", "isd", "isr")
LINK_START = {"beta": 0.02, "vto": 0.6, "slope": 1.4, "theta": 0.1, "isd": 1e-14, "nd": 1.0,
              "isr": 1e-10, "nr": 2.0, "rs": 1.8}
LINK_BOUNDS = {"beta": (1e-6, 10.0), "vto": (-0.5, 2.0), "slope": (1.0, 4.0), "theta": (0.0, 1.0),
               "isd": (1e-35, 1e-3), "nd": (0.5, 3.0), "isr": (1e-30, 1e-3), "nr": (1.0, 6.0),
               "rs": (0.01, 100.0)}
LINK_EVALUATIONS = 500

SHIFTER_NAMES = ("alpha", "kp", "vtp", "couple")
SHIFTER_START = {"alpha": 0.3, "kp": 1e-5, "vtp": 0.5, "couple": 0.3}
SHIFTER_BOUNDS = {"alpha": (0.0, 1.0), "kp": (1e-8, 1e-2), "vtp": (-0.5, 1.5), "couple": (0.0, 1.0)}
SHIFTER_SCALE = {"alpha": 0.1, "kp": 1e-5, "vtp": 0.1, "couple": 0.1}
SHIFTER_EVALUATIONS = 100

# bisection steps for the junction string, enough to resolve 6 V to below 1e-15 V
BISECTIONS = 60


# laws, as in the modules

def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + CELSIUS_ZERO) / CHARGE


def softplus(x):
    x = np.asarray(x, dtype=float)
    clipped = np.minimum(x, 30.0)
    return np.where(x > 30.0, x + np.log1p(np.exp(-np.maximum(x, 30.0))), np.log1p(np.exp(clipped)))


def explim(x):
    """exp that turns linear above 80, as `EXPLIM in ground_link.va."""
    x = np.asarray(x, dtype=float)
    return np.where(x < 80.0, np.exp(np.minimum(x, 80.0)), math.exp(80.0) * (x - 79.0))


def channel(x, link, phit):
    """Current of one diode-connected PMOS with x across it."""
    slope = link["slope"]
    overdrive = 2 * slope * phit * softplus((x - link["vto"]) / (2 * slope * phit))
    return (link["beta"] / (2 * slope) * overdrive ** 2 / (1 + link["theta"] * overdrive)
            * np.tanh(x / (2 * phit)))


def junction(v, law, phit):
    """Diffusion and recombination current of one junction with v across it."""
    return (law["isd"] * (explim(v / (law["nd"] * phit)) - 1)
            + law["isr"] * (explim(v / (law["nr"] * phit)) - 1))


def junctions(v, link, phit):
    """Current of two junctions in series with v across the pair."""
    return junction(v / 2, link, phit)


def behind_resistance(v, rs, law):
    """Current of law(inner voltage) behind rs, with v across both."""
    v = np.asarray(v, dtype=float)
    low, high = np.minimum(v, 0.0), np.maximum(v, 0.0)
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        above = middle + rs * law(middle) > v
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return law((low + high) / 2)


def junction_string(v, link, phit):
    """Current of the junction pair behind rs, with v across the whole string."""
    return behind_resistance(v, link["rs"], lambda inner: junctions(inner, link, phit))


def junction_law(law, v, celsius):
    """Forward current of one latch junction behind its rs at v volts, as level_shifter_va computes it."""
    phit = thermal_voltage(celsius)
    return behind_resistance(v, law["rs"], lambda inner: junction(inner, law, phit))


def link_law(params, v):
    """Link current from a to b (GNDA to GNDD) at v volts, as ground_link_va computes it in DC."""
    link = params
    phit = thermal_voltage(link["tfit"])
    v = np.asarray(v, dtype=float)
    return (channel(v / 2, link, phit) - channel(-v / 2, link, phit)
            + junction_string(v, link, phit) - junction_string(-v, link, phit))


def _step(x):
    return 0.5 * (1 + np.tanh(0.5 * x))


def _pull_up(gate, across, kp, vtp, vslope):
    """Current of the high output's PMOS, and its slope in `across`."""
    arg = (gate - vtp) / vslope
    overdrive = vslope * (arg + math.log1p(math.exp(-arg)) if arg > 30 else math.log1p(math.exp(arg)))
    floor = overdrive + 1e-6
    ratio = math.tanh(2 * across / floor)
    current = 0.5 * kp * overdrive * overdrive * ratio
    slope = kp * overdrive * overdrive * (1 - ratio * ratio) / floor
    return current, slope


def shifter_response(shifter, time, vdda, gnda, gate):
    """High and low outputs of level_shifter_va on the time grid, from its rails and the gate of
    the low side's NMOS (backward Euler).

    The latch junctions are left out. In the stress that this twin is fitted to, both outputs
    stay between GNDA and VDDA, where each junction passes no more than its saturation current.
    """
    time, vdda, gnda, gate = (np.asarray(a, dtype=float) for a in (time, vdda, gnda, gate))
    parts = {**SHIFTER_FIXED, **shifter}
    high_name, low_name = ("outb", "out") if parts["outb_high"] else ("out", "outb")
    c_high, c_low = parts[f"c_{high_name}"], parts[f"c_{low_name}"]
    kp, vtp, vslope, alpha = parts["kp"], parts["vtp"], parts["vslope"], parts["alpha"]
    glow, goff, vtn = parts["glow"], parts["goff"], parts["vtn"]

    couple = parts["couple"]
    rails = vdda - gnda
    targets = alpha * (1 - _step((gate - gnda - vtn) / vslope)) * rails
    high = np.zeros_like(time)
    low = np.zeros_like(time)
    rise = 0.0
    lift = 0.0
    for k in range(1, time.size):
        dt = time[k] - time[k - 1]
        rail = float(rails[k])
        swing = c_high * couple * (rail - float(rails[k - 1])) / dt

        # low output, linear in its own voltage
        lift = (c_low / dt * lift + glow * float(targets[k])) / (c_low / dt + glow + goff)

        # high output, Newton on its height above gnda
        previous = rise
        gate_drive = rail - lift
        for _ in range(20):
            current, slope = _pull_up(gate_drive, rail - rise, kp, vtp, vslope)
            residual = c_high * (rise - previous) / dt - swing + goff * rise - current
            change = residual / (c_high / dt + goff + slope)
            rise -= change
            if abs(change) < 1e-9:
                break

        high[k] = gnda[k] + rise
        low[k] = gnda[k] + lift
    return high, low


def inverter_level(vddd, gndd, in_node):
    """Static output of the module's input inverter."""
    ginv, vinv, sinv, goff = (SHIFTER_FIXED[name] for name in ("ginv", "vinv", "sinv", "goff"))
    up = ginv * _step((vddd - in_node - vinv) / sinv) + goff
    down = ginv * _step((in_node - gndd - vinv) / sinv) + goff
    return (up * vddd + down * gndd) / (up + down)


def oxide_voltage(nodes):
    """Largest gate-to-terminal voltage of the thick-oxide devices, per sample."""
    names = {"xls.inb": "inb"}
    across = []
    for terminals in HV_DEVICES.values():
        gate, *others = (nodes[names.get(name, name)] for name in terminals)
        across.extend(np.abs(gate - other) for other in others)
    return np.max(across, axis=0)


# block runs

def _pwl(points):
    return " ".join(f"{time:g} {value:g}" for time, value in points)


def _control(analysis, name, vectors):
    return "\n".join([
        ".control", analysis, "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
        f"wrdata {name}.dat {' '.join(vectors)}", ".endc", ".end", ""])


def link_dc_deck():
    start, stop, step = SWEEP_V
    lines = [
        "* ground link DC sweep, GNDA to GNDD",
        spice.header_lines(),
        "",
        "Vlink gnda 0 0",
        "Xlink gnda 0 ground_link",
        "Btemp temperature 0 V=temper",
        "",
    ]
    return "\n".join(lines) + _control(f"dc vlink {start:g} {stop:g} {step:g}", "link_dc",
                                       ["v(gnda)", "i(vlink)", "v(temperature)"])


def link_caps_deck():
    lines = ["* ground link capacitance at DC biases, one copy a bias", spice.header_lines(), ""]
    lets = []
    for index, bias in enumerate(CAP_BIASES_V, start=1):
        lines.append(f"V{index} bias{index} 0 dc {bias:g} ac 1")
        lines.append(f"X{index} bias{index} 0 ground_link")
        lets.append(f"let c{index} = imag(-i(v{index})) / (2 * pi * real(frequency))")
    lines.append("")
    control = _control("ac dec 1 1meg 10meg\n" + "\n".join(lets), "link_caps",
                       [f"c{index}" for index in range(1, len(CAP_BIASES_V) + 1)])
    return "\n".join(lines) + control


# the level shifter with the loads and supplies of benches/hbm_vdda_gndd.sp
STRESSED_SHIFTER = """\
.subckt stressed_shifter vdda gnda gndd out outb extra_out=0 extra_outb=0
XCDD vddd gndd cap_cmim w=115.5u l=115.5u
Rin in gndd 10k
XLS vddd gndd vdda gnda in out outb level_shifter
XMNO next_out out gnda gnda sg13_hv_nmos w=2u l=0.45u ng=1
XMPO next_out out vdda vdda sg13_hv_pmos w=5u l=0.4u ng=1
XCO out gnda cparasitic c={20f + extra_out}
XMNB next_outb outb gnda gnda sg13_hv_nmos w=2u l=0.45u ng=1
XMPB next_outb outb vdda vdda sg13_hv_pmos w=5u l=0.4u ng=1
XCB outb gnda cparasitic c={20f + extra_outb}
.ends stressed_shifter
"""


def shifter_caps_deck():
    lines = ["* level shifter node capacitances at zero bias, bench loads included",
             spice.header_lines(), "", STRESSED_SHIFTER]
    lets = []
    vectors = []
    for tip in TIPS:
        for node in CAP_NODES:
            name = f"{tip}_{node}"
            lines.append(f"X{name} 0 0 0 {name}_out {name}_outb stressed_shifter extra_{tip}={EXTRA_LOAD}")
            # inb is inside the level shifter, so the source is tied to its flattened name.
            target = f"x{name}.xls.inb" if node == "inb" else f"{name}_{node}"
            lines.append(f"I{name} 0 {target} dc 0 ac 1")
            lets.append(f"let c_{name} = imag(1 / v({target})) / (2 * pi * real(frequency))")
            vectors.append(f"c_{name}")
    lines.append("")
    return "\n".join(lines) + _control("ac dec 1 1meg 10meg\n" + "\n".join(lets), "shifter_caps", vectors)


def shifter_junctions_deck():
    start, stop, step = JUNCTION_SWEEP_V
    lines = [
        "* level shifter junctions: VDDA swept below the outputs, GNDA above them, then VDDD below GNDD",
        spice.header_lines(),
        "",
        "* Both sources are written from 0 to the rail, so each sweep gives the forward bias.",
        "Vvdda 0 vdda 0",
        "Vgnda gnda 0 0",
        "Vout out 0 0",
        "Voutb outb 0 0",
        "XLS 0 0 vdda gnda 0 out outb level_shifter",
        "* a second copy for the input inverter, VDDD swept below GNDD with in on GNDD",
        "Vvddd 0 vddd 0",
        "Vouti outi 0 0",
        "Voutbi outbi 0 0",
        "XLI vddd 0 0 0 0 outi outbi level_shifter",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
    ]
    for kind, rail in JUNCTION_KINDS.items():
        lines.append(f"dc v{rail} {start:g} {stop:g} {step:g}")
        lines.append(f"wrdata shifter_junction_{kind}.dat i(vout) i(voutb)")
    start, stop, step = INPUT_SWEEP_V
    lines.append(f"dc vvddd {start:g} {stop:g} {step:g}")
    lines.append("wrdata shifter_junction_input.dat i(vvddd) v(xli.inb)")
    return "\n".join(lines + [".endc", ".end", ""])


def stress_columns(tip):
    """Columns of the stress run for one copy, in the order of SHIFTER_NODES."""
    return [f"v(x{tip}.vddd)", f"v(x{tip}.in)", f"v(x{tip}.xls.inb)", f"v({tip}_out)", f"v({tip}_outb)"]


def shifter_stress_deck():
    lines = [
        "* level shifter in a +2 kV VDDA-to-GNDD stress, tipped each way by 10 fF",
        spice.header_lines(),
        "",
        STRESSED_SHIFTER,
        f"Vvdda vdda_source 0 pwl({_pwl(STRESS_VDDA)})",
        "Rvdda vdda_source vdda 0.5",
        f"Vgnda gnda_source 0 pwl({_pwl(STRESS_GNDA)})",
        "Rgnda gnda_source gnda 0.5",
    ]
    vectors = ["v(vdda)", "v(gnda)"]
    for tip in TIPS:
        lines.append(f"X{tip} vdda gnda 0 {tip}_out {tip}_outb stressed_shifter extra_{tip}={EXTRA_LOAD}")
        vectors += stress_columns(tip)
    lines.append("")
    return "\n".join(lines) + _control(f"tran 0.01n {STRESS_STOP_S:g} 0 {STRESS_STEP_S:g}",
                                       "shifter_stress", vectors)


def runs(folder):
    """Block runs of the link and the level shifter at the corner of $SIGNOFF_HEADER; arrays by name."""
    folder = Path(folder)
    curves = {}

    spice.run(link_dc_deck(), folder, "link_dc")
    dc = spice.table(folder / "link_dc.dat", "v-sweep")
    curves["link_v"] = dc["v(gnda)"]
    curves["link_i"] = -dc["i(vlink)"]
    curves["temperature_c"] = dc["v(temperature)"]

    spice.run(link_caps_deck(), folder, "link_caps")
    caps = spice.table(folder / "link_caps.dat", "frequency")
    curves["link_cap_v"] = np.array(CAP_BIASES_V)
    curves["link_cap_f"] = np.array([caps[f"c{index}"][0] for index in range(1, len(CAP_BIASES_V) + 1)])

    spice.run(shifter_caps_deck(), folder, "shifter_caps")
    caps = spice.table(folder / "shifter_caps.dat", "frequency")
    for tip in TIPS:
        curves[f"ls_{tip}_caps"] = np.array([caps[f"c_{tip}_{node}"][0] for node in CAP_NODES])

    # Forward current of each junction: out of the output into VDDA, and from GNDA into the output.
    spice.run(shifter_junctions_deck(), folder, "shifter_junctions")
    for kind, sign in (("p", -1), ("n", 1)):
        sweep = spice.table(folder / f"shifter_junction_{kind}.dat", "v-sweep")
        curves[f"ls_junction_{kind}_v"] = sweep["v-sweep"]
        for tip in TIPS:
            curves[f"ls_junction_{kind}_{tip}"] = sign * sweep[f"i(v{tip})"]
    sweep = spice.table(folder / "shifter_junction_input.dat", "v-sweep")
    curves["ls_input_v"] = sweep["v-sweep"]
    curves["ls_input_i"] = -sweep["i(vvddd)"]
    curves["ls_input_inb"] = sweep["v(xli.inb)"]

    spice.run(shifter_stress_deck(), folder, "shifter_stress")
    stress = spice.table(folder / "shifter_stress.dat", "time")
    curves["ls_time"] = stress["time"]
    curves["ls_vdda"] = stress["v(vdda)"]
    curves["ls_gnda"] = stress["v(gnda)"]
    for tip in TIPS:
        for node, column in zip(SHIFTER_NODES, stress_columns(tip)):
            curves[f"ls_{tip}_{node}"] = stress[column]
    return curves


# checks of the curves

def _curve(curves, name, size=None, least=2):
    if name not in curves:
        raise FitError(f"no curve {name}")
    try:
        values = np.asarray(curves[name], dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"curve {name} is not numeric") from None
    if values.ndim != 1:
        raise FitError(f"curve {name} has shape {values.shape}, not one dimension")
    if values.size < least:
        raise FitError(f"curve {name} has {values.size} points, at least {least} are needed")
    if size is not None and values.size != size:
        raise FitError(f"curve {name} has {values.size} points, its axis has {size}")
    if not np.all(np.isfinite(values)):
        raise FitError(f"curve {name} holds nan or inf")
    return values


def _increasing(values, name):
    if not np.all(np.diff(values) > 0):
        raise FitError(f"{name} does not increase")


def _link_curves(curves):
    voltage = _curve(curves, "link_v", least=100)
    _increasing(voltage, "link_v")
    current = _curve(curves, "link_i", voltage.size)
    temperature = _curve(curves, "temperature_c", least=1)
    if np.ptp(temperature) > 1e-6 or not -100 < temperature[0] < 250:
        raise FitError(f"temperature_c is not one corner temperature ({temperature.min():g} to "
                       f"{temperature.max():g} C)")
    if voltage.min() > -LEAK_V or voltage.max() < LEAK_V:
        raise FitError(f"link_v does not cover +-{LEAK_V:g} V")
    for sign, way in ((1, "forward"), (-1, "reverse")):
        if (sign * current).max() < TOP_A:
            raise FitError(f"link_i does not reach {TOP_A:g} A {way}")
    if np.any(current * voltage < -FLOOR_A):
        raise FitError("link_i flows against link_v")
    return voltage, current, float(temperature[0])


def _junction_curves(curves, kind):
    name = f"ls_junction_{kind}"
    voltage = _curve(curves, f"{name}_v", least=50)
    _increasing(voltage, f"{name}_v")
    if voltage[0] > LOW_V or voltage[-1] < JUNCTION_REACH_V:
        raise FitError(f"{name}_v does not span {LOW_V:g} to {JUNCTION_REACH_V:g} V")
    currents = {}
    for tip in TIPS:
        current = _curve(curves, f"{name}_{tip}", voltage.size)
        if current.min() < -FLOOR_A:
            raise FitError(f"{name}_{tip} flows against its junction ({current.min():.3g} A)")
        if current.max() < JUNCTION_LEAST_A:
            raise FitError(f"{name}_{tip} does not reach {JUNCTION_LEAST_A:g} A")
        currents[tip] = current
    return voltage, currents


def _input_curves(curves):
    """The input inverter's sweep: VDDD below GNDD (V), the current through inb (A) and inb (V)."""
    sweep = _curve(curves, "ls_input_v", least=50)
    _increasing(sweep, "ls_input_v")
    if sweep[0] > LOW_V or sweep[-1] < INPUT_REACH_V:
        raise FitError(f"ls_input_v does not span {LOW_V:g} to {INPUT_REACH_V:g} V")
    current = _curve(curves, "ls_input_i", sweep.size)
    inb = _curve(curves, "ls_input_inb", sweep.size)
    if current.min() < -FLOOR_A:
        raise FitError(f"ls_input_i flows against VDDD ({current.min():.3g} A)")
    if current.max() < JUNCTION_LEAST_A:
        raise FitError(f"ls_input_i does not reach {JUNCTION_LEAST_A:g} A")
    if np.any(inb > 1e-3) or np.any(inb < -sweep - 1e-3):
        raise FitError("ls_input_inb leaves the span from VDDD to GNDD")
    return sweep, current, inb


# link fit

def _samples(voltage, current):
    """Sweep points for the fit, both ways above LOW_V and FLOOR_A: one every FIT_STEP_V and
    POINTS_PER_DECADE a decade of current."""
    chosen = set()
    for sign in (1, -1):
        side = np.flatnonzero((sign * voltage >= LOW_V) & (sign * current >= FLOOR_A))
        if side.size < 10:
            raise FitError(f"fewer than 10 usable points {'forward' if sign > 0 else 'reverse'}")
        magnitude = sign * voltage[side]
        levels = np.log(sign * current[side])
        steps = np.arange(LOW_V, magnitude.max() + 1e-9, FIT_STEP_V)
        decades = (levels.max() - levels.min()) / math.log(10)
        targets = np.linspace(levels.min(), levels.max(), max(2, int(decades * POINTS_PER_DECADE)))
        chosen.update(side[np.abs(magnitude[:, None] - steps).argmin(axis=0)])
        chosen.update(side[np.abs(levels[:, None] - targets).argmin(axis=0)])
    return np.array(sorted(chosen))


def _link_params(x, temperature):
    link = {name: (math.exp(value) if name in LOG_NAMES else float(value))
            for name, value in zip(LINK_NAMES, x)}
    link["tfit"] = temperature
    return link


def _packed(values):
    return np.array([math.log(values[name]) if name in LOG_NAMES else values[name] for name in LINK_NAMES])


def _voltage_at(voltage, current, level, sign):
    side = sign * voltage > 0
    magnitude, flow = sign * voltage[side], sign * current[side]
    order = np.argsort(magnitude)
    magnitude, flow = magnitude[order], flow[order]
    above = np.flatnonzero(flow >= level)
    if not above.size or above[0] == 0:
        raise FitError(f"link_i never crosses {level} A {'forward' if sign > 0 else 'reverse'}")
    k = above[0]
    return float(magnitude[k - 1] + (level - flow[k - 1]) * (magnitude[k] - magnitude[k - 1])
                 / (flow[k] - flow[k - 1]))


def link_errors(link, voltage, current):
    """Worst relative error in each decade of current, leakage at +-LEAK_V and voltage at STRESS_A."""
    errors = {"decades": {}, "leak": {}, "stress": {}}
    for sign, way in ((1, "forward"), (-1, "reverse")):
        side = (sign * voltage >= LOW_V) & (sign * current >= FLOOR_A) & (sign * current <= TOP_A * 1.05)
        model = link_law(link, voltage[side])
        relative = np.abs(model / current[side] - 1)
        decade = np.floor(np.log10(sign * current[side])).astype(int)
        errors["decades"][way] = {f"1e{k}": float(relative[decade == k].max()) for k in np.unique(decade)}

        offset = sign * LEAK_V
        simulated = float(np.interp(offset, voltage, current))
        modelled = float(link_law(link, offset))
        errors["leak"][way] = {"simulated_a": simulated, "model_a": modelled,
                               "relative": max(abs(modelled), FLOOR_A) / max(abs(simulated), FLOOR_A) - 1}

        simulated_v = _voltage_at(voltage, current, STRESS_A, sign)
        model_v = brentq(lambda v: sign * float(link_law(link, sign * v)) - STRESS_A, 1e-3, 20.0, xtol=1e-9)
        errors["stress"][way] = {"simulated_v": simulated_v, "model_v": model_v,
                                 "error_v": model_v - simulated_v}
    errors["worst_decade"] = max(max(table.values()) for table in errors["decades"].values())
    return errors


def fit_link(voltage, current, temperature):
    samples = _samples(voltage, current)
    v, i = voltage[samples], current[samples]

    def residuals(x):
        return np.log(link_law(_link_params(x, temperature), v) / i)

    lower = _packed({name: bounds[0] for name, bounds in LINK_BOUNDS.items()})
    upper = _packed({name: bounds[1] for name, bounds in LINK_BOUNDS.items()})
    result = least_squares(residuals, _packed(LINK_START), bounds=(lower, upper), x_scale="jac",
                           max_nfev=LINK_EVALUATIONS)
    if result.status <= 0:
        raise FitError(f"link fit stopped after {result.nfev} evaluations: {result.message}")
    return _link_params(result.x, temperature)


def fit_capacitance(bias, capacitance):
    """Linear capacitance that moves the same charge as C(V) over the biases, least squares through 0."""
    order = np.argsort(bias)
    bias, capacitance = bias[order], capacitance[order]
    if not np.any(bias == 0):
        raise FitError("link_cap_v has no zero bias")
    if np.any(capacitance <= 0):
        raise FitError("link_cap_f holds a capacitance that is not positive")
    zero = int(np.flatnonzero(bias == 0)[0])
    charge = np.zeros_like(bias)
    steps = np.diff(bias) * (capacitance[1:] + capacitance[:-1]) / 2
    charge[zero + 1:] = np.cumsum(steps[zero:])
    charge[:zero] = -np.cumsum(steps[:zero][::-1])[::-1]
    return float(np.sum(charge * bias) / np.sum(bias * bias))


# latch junctions fit

def _junction_window(voltage, current):
    return (voltage >= LOW_V) & (current >= FLOOR_A) & (current <= JUNCTION_TOP_A)


def _junction_params(x):
    return {name: (math.exp(value) if name in JUNCTION_LOG_NAMES else float(value))
            for name, value in zip(JUNCTION_NAMES, x)}


def _junction_packed(values):
    return np.array([math.log(values[name]) if name in JUNCTION_LOG_NAMES else values[name]
                     for name in JUNCTION_NAMES])


def fit_junction(voltage, currents, temperature):
    """One diode law behind a series resistance for every output's curve of one junction kind."""
    v, i = [], []
    for current in currents.values():
        window = _junction_window(voltage, current)
        if np.count_nonzero(window) < 10:
            raise FitError(f"fewer than 10 junction points between {FLOOR_A:g} and {JUNCTION_TOP_A:g} A")
        v.append(voltage[window])
        i.append(current[window])
    v, i = np.concatenate(v), np.concatenate(i)

    def residuals(x):
        return np.log(junction_law(_junction_params(x), v, temperature) / i)

    lower = _junction_packed({name: bounds[0] for name, bounds in JUNCTION_BOUNDS.items()})
    upper = _junction_packed({name: bounds[1] for name, bounds in JUNCTION_BOUNDS.items()})
    result = least_squares(residuals, _junction_packed(JUNCTION_START), bounds=(lower, upper),
                           x_scale="jac", max_nfev=JUNCTION_EVALUATIONS)
    if result.status <= 0:
        raise FitError(f"junction fit stopped after {result.nfev} evaluations: {result.message}")
    return _junction_params(result.x)


def junction_error(law, voltage, currents, temperature):
    """Worst error of the law's forward voltage, in volts, at every output's simulated currents
    from JUNCTION_CHECK_A[0] to JUNCTION_CHECK_A[1]."""
    grid = np.arange(0.0, voltage.max() + 1.0, 1e-3)
    levels = junction_law(law, grid, temperature)
    worst = 0.0
    for tip, current in currents.items():
        band = (current >= JUNCTION_CHECK_A[0]) & (current <= JUNCTION_CHECK_A[1])
        if not np.any(band):
            raise FitError(f"no point of the {tip} junction curve between {JUNCTION_CHECK_A[0]:g} "
                           f"and {JUNCTION_CHECK_A[1]:g} A")
        model_v = np.interp(current[band], levels, grid)
        worst = max(worst, float(np.abs(model_v - voltage[band]).max()))
    return worst


def input_level(laws, sweep, temperature):
    """inb where the current of XMPI's drain into VDDD equals that of XMNI from GNDD, with VDDD
    sweep volts below GNDD at 0 V (bisection, fixed count)."""
    sweep = np.asarray(sweep, dtype=float)
    low, high = -sweep, np.zeros_like(sweep)
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        into_vddd = junction_law(laws["dp"], middle + sweep, temperature)
        from_gndd = junction_law(laws["dn"], -middle, temperature)
        above = into_vddd > from_gndd
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


def fit_input(sweep, current, inb, temperature):
    """Both laws of the input inverter's drains, each fitted to its own forward voltage, and the
    worst error of inb that they give together, over the sweep up to INPUT_REACH_V."""
    laws = {"dp": fit_junction(inb + sweep, {"inb": current}, temperature),
            "dn": fit_junction(-inb, {"inb": current}, temperature)}
    inside = (sweep <= INPUT_REACH_V) & (current >= FLOOR_A)
    if np.count_nonzero(inside) < 10:
        raise FitError(f"fewer than 10 points of the input sweep above {FLOOR_A:g} A")
    error = float(np.abs(input_level(laws, sweep[inside], temperature) - inb[inside]).max())
    return laws, error


# level shifter fit

def _shifter_curves(curves):
    time = _curve(curves, "ls_time", least=10)
    _increasing(time, "ls_time")
    if time[0] > 0 or time[-1] < FIT_WINDOW_S:
        raise FitError(f"ls_time does not span 0 to {FIT_WINDOW_S:g} s")
    rails = {name: _curve(curves, f"ls_{name}", time.size) for name in ("vdda", "gnda")}
    copies = {}
    for tip in TIPS:
        nodes = {node: _curve(curves, f"ls_{tip}_{node}", time.size) for node in SHIFTER_NODES}
        caps = _curve(curves, f"ls_{tip}_caps", len(CAP_NODES))
        if np.any(caps <= 0) or np.any(caps > 1e-9):
            raise FitError(f"ls_{tip}_caps are not node capacitances: {caps}")
        copies[tip] = (nodes, caps)
    return time, rails, copies


def fit_shifter(time, rails, copies):
    """Worse copy of the stress run, its latch state, and the module's parameters fitted to it."""
    oxide = {}
    for tip, (nodes, _) in copies.items():
        oxide[tip] = oxide_voltage({**nodes, **rails})
    tip = max(oxide, key=lambda name: oxide[name].max())
    nodes, caps = copies[tip]
    peak = int(np.argmax(oxide[tip]))
    outb_high = int(nodes["outb"][peak] > nodes["out"][peak])
    high_name, low_name = ("outb", "out") if outb_high else ("out", "outb")

    grid = np.arange(0.0, FIT_WINDOW_S + TWIN_STEP_S / 2, TWIN_STEP_S)
    vdda, gnda = (np.interp(grid, time, rails[name]) for name in ("vdda", "gnda"))
    gate = np.interp(grid, time, nodes["inb" if outb_high else "in"])
    high_sim, low_sim = (np.interp(grid, time, nodes[name]) for name in (high_name, low_name))
    shifter = {"outb_high": outb_high, **dict(zip((f"c_{node}" for node in CAP_NODES), map(float, caps)))}

    def response(x):
        return shifter_response({**shifter, **dict(zip(SHIFTER_NAMES, x))}, grid, vdda, gnda, gate)

    def residuals(x):
        high, low = response(x)
        return np.concatenate([high - high_sim, low - low_sim])

    start = np.array([SHIFTER_START[name] for name in SHIFTER_NAMES])
    bounds = tuple(np.array([SHIFTER_BOUNDS[name][side] for name in SHIFTER_NAMES]) for side in (0, 1))
    scale = np.array([SHIFTER_SCALE[name] for name in SHIFTER_NAMES])
    result = least_squares(residuals, start, bounds=bounds, x_scale=scale, max_nfev=SHIFTER_EVALUATIONS)
    if result.status <= 0:
        raise FitError(f"level shifter fit stopped after {result.nfev} evaluations: {result.message}")
    shifter.update(dict(zip(SHIFTER_NAMES, map(float, result.x))))

    # oxide of the module's own nodes against the transistors, over the fit window
    high, low = response(result.x)
    window = time <= FIT_WINDOW_S
    simulated = {**{name: values[window] for name, values in nodes.items()},
                 **{name: values[window] for name, values in rails.items()}}
    model = dict(simulated)
    model[high_name] = np.interp(time[window], grid, high)
    model[low_name] = np.interp(time[window], grid, low)
    model["inb"] = inverter_level(simulated["vddd"], 0.0, simulated["in"])
    simulated_oxide = float(oxide_voltage(simulated).max())
    model_oxide = float(oxide_voltage(model).max())
    errors = {
        "worse_copy": tip,
        "oxide_out_v": float(oxide["out"].max()),
        "oxide_outb_v": float(oxide["outb"].max()),
        "simulated_oxide_v": simulated_oxide,
        "model_oxide_v": model_oxide,
        "oxide_relative": model_oxide / simulated_oxide - 1,
        "high_max_error_v": float(np.abs(high - high_sim).max()),
        "low_max_error_v": float(np.abs(low - low_sim).max()),
    }
    return shifter, errors


def fit(curves):
    """Parameters of both modules from the block curves, and the fit's worst errors, as flat dicts."""
    if not isinstance(curves, dict) or not curves:
        raise FitError("no block curves")
    voltage, current, temperature = _link_curves(curves)
    bias = _curve(curves, "link_cap_v", least=3)
    capacitance = _curve(curves, "link_cap_f", bias.size)
    time, rails, copies = _shifter_curves(curves)
    junction_curves = {kind: _junction_curves(curves, kind) for kind in JUNCTION_KINDS}
    input_curves = _input_curves(curves)

    link_capacitance = fit_capacitance(bias, capacitance)
    link = fit_link(voltage, current, temperature)
    link["c"] = link_capacitance
    shifter, shifter_errors = fit_shifter(time, rails, copies)
    params = {**link, **SHIFTER_FIXED, **shifter}
    junction_errors = {}
    for kind, (junction_v, junction_i) in junction_curves.items():
        law = fit_junction(junction_v, junction_i, temperature)
        params |= {f"{name}_{kind}": value for name, value in law.items()}
        junction_errors[kind] = junction_error(law, junction_v, junction_i, temperature)
    input_laws, input_error = fit_input(*input_curves, temperature)
    for kind, law in input_laws.items():
        params |= {f"{name}_{kind}": value for name, value in law.items()}

    report = link_errors(link, voltage, current)
    errors = {"worst_decade": report["worst_decade"]}
    for way in ("forward", "reverse"):
        errors |= {f"decade_{decade}_{way}": value for decade, value in report["decades"][way].items()}
        errors[f"leak_{way}"] = report["leak"][way]["relative"]
        errors[f"stress_{way}_v"] = report["stress"][way]["error_v"]
    errors["ls_oxide"] = shifter_errors["oxide_relative"]
    errors["ls_high_v"] = shifter_errors["high_max_error_v"]
    errors["ls_low_v"] = shifter_errors["low_max_error_v"]
    for kind, value in junction_errors.items():
        errors[f"ls_junction_{kind}_v"] = value
    errors["ls_input_inb_v"] = input_error
    return params, errors


def _card(name, module, values, order):
    words = " ".join(f"{key}={values[key]:d}" if isinstance(values[key], int) else f"{key}={values[key]:.8g}"
                     for key in order)
    return f".model {name} {module} ({words})"


def cards(params):
    """The .model lines of both modules."""
    link_order = LINK_NAMES + ("c", "tfit")
    shifter_order = (SHIFTER_NAMES + tuple(SHIFTER_FIXED) + tuple(f"c_{node}" for node in CAP_NODES)
                     + tuple(f"{name}_{kind}" for kind in (*JUNCTION_KINDS, *INPUT_KINDS) for name in JUNCTION_NAMES)
                     + ("tfit", "outb_high"))
    missing = [key for key in link_order + shifter_order if key not in params]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    values = {**params, "outb_high": int(params["outb_high"])}
    return "\n".join([_card("ground_link_m", "ground_link_va", values, link_order),
                      _card("level_shifter_m", "level_shifter_va", values, shifter_order)])

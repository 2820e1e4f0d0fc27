"""Mn of the model: esd_mn_va fitted from block runs of a clamp's schematic array at the corner."""

import os

import numpy as np
from scipy.optimize import least_squares
from scipy.special import wrightomega

from mirail.model import spice
from mirail.model.clamps import VDDA, cell_file
from mirail.model.fit import FitError

# block run grid
DRAIN_STEP = 0.05
DRAIN_START = -2.0
DRAIN_STOP = 5.0
GATES = (0.0, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5)
BODIES = (0.0, 0.4, 0.7)
CAP_DRAINS = (0.0, 1.0, 2.0, 3.0, 4.0, 5.0)
CAP_GATES = (0.0, 1.0, 2.0, 3.0, 4.0)
CAP_BODIES = (0.4, 0.7)

# columns of the curves
DC_COLUMNS = ("vd", "vg", "vb", "id", "ib")
CAP_COLUMNS = ("vd", "vg", "vb", "cgg", "cgd", "cbd", "cbb", "cbg")

# shared with esd_mn.va: rounding of |V(d,s)| where drain and source swap, knee of explin,
# rounding of the body clamp
VSWAP = 1e-3
EXP_KNEE = 40.0
BODY_SMOOTH = 0.05


# block runs

def _deck(array, title, body, control):
    # The array comes from its own cell file, never from the netlist, which may hold it too.
    lines = f"{spice.header_lines(cells=False)}\n.include {cell_file(array)}"
    return spice.deck(f"{array} {title}", lines, body, control, digits=8)


def _dc_runs(folder, array):
    # XRSUB's own current is saved and taken out of the body current, which is then Mn's alone.
    body = f"""Vd d 0 0
Vg g 0 0
Vb b 0 0
XA d g b 0 {array}
* gate on drain
Vt t 0 0
Vtb tb 0 0
XT t t tb 0 {array}"""
    control = ["save i(vd) i(vb) i(vt) i(vtb) @r.xa.xrsub.r1[i] @r.xt.xrsub.r1[i]"]
    sweep = f"{DRAIN_START:g} {DRAIN_STOP:g} {DRAIN_STEP:g}"
    names = []
    for vb in BODIES:
        for vg in GATES:
            name = f"sweep_g{vg:g}_b{vb:g}"
            control += [f"alter vb dc = {vb:g}", f"alter vg dc = {vg:g}", f"dc vd {sweep}",
                        f"wrdata {name}.dat i(vd) i(vb) @r.xa.xrsub.r1[i]"]
            names.append((name, vg, vb, False))
    for vb in BODIES:
        name = f"tied_b{vb:g}"
        control += [f"alter vtb dc = {vb:g}", f"dc vt {sweep}",
                    f"wrdata {name}.dat i(vt) i(vtb) @r.xt.xrsub.r1[i]"]
        names.append((name, None, vb, True))
    spice.run(_deck(array, "drain sweeps", body, "\n".join(control)), folder, "mn_dc")

    sweeps, tied = [], []
    for name, vg, vb, is_tied in names:
        data = spice.table(os.path.join(folder, f"{name}.dat"), "v-sweep")
        vd = data["v-sweep"]
        source = "vt" if is_tied else "vd"
        body_source = "vtb" if is_tied else "vb"
        rsub = "@r.xt.xrsub.r1[i]" if is_tied else "@r.xa.xrsub.r1[i]"
        drain = -data[f"i({source})"]
        bulk = -data[f"i({body_source})"] - data[rsub]
        gate = vd if is_tied else np.full_like(vd, vg)
        rows = np.column_stack([vd, gate, np.full_like(vd, vb), drain, bulk])
        (tied if is_tied else sweeps).append(rows)
    return np.vstack(sweeps), np.vstack(tied)


def _cap_runs(folder, array):
    # three copies at one bias, the small signal on the gate, drain or body of one each
    body = []
    for copy in ("g", "d", "b"):
        for terminal in ("d", "g", "b"):
            small = " ac 1" if terminal == copy else ""
            body.append(f"V{copy}{terminal} {copy}{terminal} 0 dc 0{small}")
        body.append(f"X{copy} {copy}d {copy}g {copy}b 0 {array}")
    points = [(vd, vg, 0.0) for vd in CAP_DRAINS for vg in CAP_GATES]
    points += [(0.0, 0.0, vb) for vb in CAP_BODIES]
    control = []
    for number, (vd, vg, vb) in enumerate(points):
        for copy in ("g", "d", "b"):
            control += [f"alter v{copy}d dc = {vd:g}", f"alter v{copy}g dc = {vg:g}",
                        f"alter v{copy}b dc = {vb:g}"]
        control += [
            "ac dec 1 1meg 10meg",
            "let w = 2 * pi * real(frequency)",
            "let cgg = -imag(i(vgg)) / w",
            "let cgd = imag(i(vdg)) / w",
            "let cbd = imag(i(vdb)) / w",
            "let cbb = -imag(i(vbb)) / w",
            "let cbg = imag(i(vgb)) / w",
            f"wrdata cap_{number}.dat cgg cgd cbd cbb cbg",
        ]
    spice.run(_deck(array, "capacitances", "\n".join(body), "\n".join(control)), folder, "mn_ac")

    rows = []
    for number, (vd, vg, vb) in enumerate(points):
        data = spice.table(os.path.join(folder, f"cap_{number}.dat"), "frequency")
        values = [float(np.mean(data[name])) for name in CAP_COLUMNS[3:]]
        rows.append([vd, vg, vb] + values)
    return np.array(rows)


def runs(folder, clamp=VDDA):
    """Block runs of the clamp's array at the corner: drain sweeps, the tied sweeps, and capacitances."""
    folder = os.fspath(folder)
    os.makedirs(folder, exist_ok=True)
    sweeps, tied = _dc_runs(folder, clamp.array)
    return {"sweep": sweeps, "tied": tied, "cap": _cap_runs(folder, clamp.array)}


# law

def explin(x):
    """exp(x), continued along its tangent above EXP_KNEE as esd_mn.va writes it."""
    x = np.asarray(x, dtype=float)
    return np.where(x < EXP_KNEE, np.exp(np.minimum(x, EXP_KNEE)),
                    np.exp(EXP_KNEE) * (1 + x - EXP_KNEE))


def softplus(x):
    x = np.asarray(x, dtype=float)
    tail = np.log(1 + np.exp(-np.abs(x)))
    return np.where(x > 0, x + tail, tail)


def inner_body(p, vbs):
    # the source junction clamps the inner body near vclamp
    return p["vclamp"] - BODY_SMOOTH * softplus((p["vclamp"] - vbs) / BODY_SMOOTH)


def threshold(p, vbs, vds):
    return p["vth0"] - p["kbody"] * inner_body(p, vbs) - p["eta"] * vds


def overdrive(p, vgs, vbs, vds):
    return p["vsmooth"] * softplus((vgs - threshold(p, vbs, vds)) / p["vsmooth"])


def saturation(p, vov):
    return 2 * vov / (1 + np.sqrt(1 + 2 * vov / p["vcrit"]))


def knee(first, second, power):
    """Smooth minimum of two positive currents."""
    small = np.minimum(first, second)
    large = np.maximum(first, second)
    return small / (1 + (small / large) ** power) ** (1 / power)


def channel(p, vgs, vbs, vds):
    """Channel current for vds > 0, source-referred."""
    # body lift at high drain voltage
    vov = overdrive(p, vgs, vbs, vds)
    lift = vov * explin((vds - saturation(p, vov) - p["vfold"]) / p["vspread"])
    vbs = vbs + lift

    # strong inversion, velocity saturated
    vov = overdrive(p, vgs, vbs, vds)
    vdsat = saturation(p, vov)
    vde = vds / (1 + (vds / vdsat) ** p["msat"]) ** (1 / p["msat"])
    strong = (p["beta"] * (vov - vde / 2) * vde / (1 + vde / p["vcrit"]) / (1 + p["theta"] * vov)
              * (1 + p["lambda"] * vds) / (1 + p["nbody"] * inner_body(p, vbs)))

    # subthreshold
    weak = p["ioff"] * explin((vgs - threshold(p, vbs, vds)) / p["vslope"])
    return knee(weak, strong, p["mknee"])


def junction(isat, vjun, rjun, v):
    """Diode behind a series resistance, solved exactly (Wright omega), tangent above the knee."""
    v = np.asarray(v, dtype=float)
    scale = vjun / rjun
    current = scale * wrightomega(np.log(isat / scale) + (v + isat * rjun) / vjun).real - isat
    inner = (v - current * rjun) / vjun
    knee_current = isat * np.exp(EXP_KNEE)
    tangent = (knee_current * (1 + v / vjun - EXP_KNEE) - isat) / (1 + knee_current * rjun / vjun)
    return np.where(inner < EXP_KNEE, current, tangent)


def law(p, vd, vg, vb, vs=0.0):
    """Drain and body currents into esd_mn_va at the given terminal voltages."""
    vd, vg, vb, vs = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (vd, vg, vb, vs)))
    vds = vd - vs

    # The lower of drain and source acts as the source. |vds| is rounded off over VSWAP, so the
    # current passes through zero smoothly.
    magnitude = np.sqrt(vds * vds + VSWAP * VSWAP)
    shift = (vds - magnitude) / 2
    ids = vds / magnitude * channel(p, vg - vs - shift, vb - vs - shift, magnitude)

    ibd = junction(p["isd"], p["vjun"], p["rjun"], vb - vd)
    ibs = junction(p["iss"], p["vjun"], p["rjun"], vb - vs)
    return ids - ibd, ibd + ibs


# fit

# name, start, lower and upper bound, fitted as a logarithm
DC_PARAMETERS = (
    ("vth0", 0.7, 0.0, 1.5, False),
    ("kbody", 0.3, 0.0, 1.0, False),
    ("nbody", 0.05, -0.5, 2.0, False),
    ("vclamp", 0.8, 0.5, 1.5, False),
    ("eta", 0.01, 0.0, 0.3, False),
    ("vsmooth", 0.15, 0.03, 0.5, True),
    ("beta", 2.0, 1e-2, 100.0, True),
    ("vcrit", 1.5, 0.05, 20.0, True),
    ("theta", 0.2, 0.0, 5.0, False),
    ("msat", 5.0, 1.0, 10.0, True),
    ("lambda", 0.05, 0.0, 1.0, False),
    ("ioff", 0.05, 1e-6, 1.0, True),
    ("vslope", 0.035, 0.02, 0.2, True),
    ("mknee", 1.0, 0.5, 10.0, True),
    ("vfold", 3.5, 0.5, 10.0, False),
    ("vspread", 0.4, 0.03, 3.0, True),
    ("isd", 1e-15, 1e-22, 1e-9, True),
    ("iss", 1e-15, 1e-22, 1e-9, True),
    ("vjun", 0.03, 0.01, 0.1, True),
    ("rjun", 5.0, 0.01, 1e3, True),
)
CAP_PARAMETERS = ("cgs", "cgd", "cdb", "csb")
PARAMETERS = tuple(entry[0] for entry in DC_PARAMETERS) + CAP_PARAMETERS

# Currents well below FLOOR weigh little, so leakage does not steer the fit. Points outside the
# region that matters weigh OUTSIDE, and the body current is fitted only where no impact
# ionization flows.
FLOOR = 1e-6
OUTSIDE = 0.3
BODY_WEIGHT = 0.3
BODY_DRAIN_MAX = 1.0
EVALUATIONS = 400

# region that matters
REGION_GATE = 1.5
REGION_DRAIN = (0.5, 5.0)

# smallest sensible curve
LEAST_POINTS = 10


def _table(curves, key, columns):
    if not isinstance(curves, dict) or key not in curves or curves[key] is None:
        raise FitError(f"no '{key}' curves")
    try:
        data = np.asarray(curves[key], dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"'{key}' curves are not numbers") from None
    if data.size == 0:
        raise FitError(f"'{key}' curves are empty")
    if data.ndim != 2 or data.shape[1] != len(columns):
        raise FitError(f"'{key}' curves have shape {data.shape}, not (n, {len(columns)})")
    if not np.all(np.isfinite(data)):
        raise FitError(f"'{key}' curves hold a value that is not finite")
    return data


def _check_monotonic(data, key, group_columns):
    groups = {}
    for row in data:
        groups.setdefault(tuple(row[list(group_columns)]), []).append(row)
    for label, rows in groups.items():
        rows = np.array(rows)
        if len(rows) < LEAST_POINTS:
            raise FitError(f"'{key}' curve at {label} has {len(rows)} points")
        if np.any(np.diff(rows[:, 0]) <= 0):
            raise FitError(f"'{key}' curve at {label}: drain voltage does not rise")
        # Allow the noise of the solver near zero current, nothing more.
        tolerance = 1e-6 * np.max(np.abs(rows[:, 3]))
        if np.any(np.diff(rows[:, 3]) < -tolerance):
            raise FitError(f"'{key}' curve at {label}: drain current is not monotonic")
    return groups


def check(curves):
    """The curves of runs(), checked; returns the DC rows and the capacitance rows."""
    sweeps = _table(curves, "sweep", DC_COLUMNS)
    tied = _table(curves, "tied", DC_COLUMNS)
    caps = _table(curves, "cap", CAP_COLUMNS)
    _check_monotonic(sweeps, "sweep", (1, 2))
    _check_monotonic(tied, "tied", (2,))
    if not np.allclose(tied[:, 0], tied[:, 1]):
        raise FitError("'tied' curves do not have the gate on the drain")
    if np.any(caps[:, 3] <= 0) or np.any(caps[:, 4] <= 0):
        raise FitError("'cap' rows hold a gate capacitance that is not positive")
    rows = np.vstack([sweeps, tied])
    if not np.any(region(rows)):
        raise FitError("no point of the curves lies in the region that matters")
    return rows, caps


def region(rows):
    """Rows with the gate at REGION_GATE or above, or on Vg = Vd, and the drain in REGION_DRAIN."""
    vd, vg = rows[:, 0], rows[:, 1]
    inside = (vd >= REGION_DRAIN[0]) & (vd <= REGION_DRAIN[1])
    return inside & ((vg >= REGION_GATE) | np.isclose(vg, vd))


def errors(params, rows):
    """rms and worst relative error of the drain current over the region that matters."""
    rows = rows[region(rows)]
    drain, _ = law(params, rows[:, 0], rows[:, 1], rows[:, 2])
    relative = drain / rows[:, 3] - 1
    return float(np.sqrt(np.mean(relative ** 2))), float(np.max(np.abs(relative)))


def _pack(values):
    return np.array([np.log(value) if logarithm else value
                     for value, (_, _, _, _, logarithm) in zip(values, DC_PARAMETERS)])


def _unpack(vector):
    return {name: float(np.exp(value) if logarithm else value)
            for value, (name, _, _, _, logarithm) in zip(vector, DC_PARAMETERS)}


def _capacitances(caps):
    vd, vg, vb = caps[:, 0], caps[:, 1], caps[:, 2]
    cgg, cgd, cbd, cbb, cbg = caps[:, 3:].T

    # Gate charge is taken with the gate rising from 0 towards a drain that is already up, as in
    # a stress, and averaged over the drains. The gate-to-body part counts in cgs, because body
    # sits near the source.
    gate_source, gate_drain = [], []
    for drain in np.unique(vd):
        path = (vb == 0) & (vg <= drain) & (vd == drain)
        if np.count_nonzero(path) < 2:
            continue
        order = np.argsort(vg[path])
        gates = vg[path][order]
        span = gates[-1] - gates[0]
        gate_source.append(np.trapezoid((cgg - cgd)[path][order], gates) / span)
        gate_drain.append(np.trapezoid(cgd[path][order], gates) / span)
    # The drain junction is taken with the channel off. With the drain at 4 V and up and the
    # channel on, the kit's bulk network makes the small-signal body current lead the drain.
    off = (vb == 0) & (vg == 0)
    # The source junction is taken with both junctions reverse or at zero bias.
    source = (vd == 0) & (vg == 0) & (vb <= 0.4)
    if not gate_source:
        raise FitError("'cap' rows have no gate path below a drain")
    for name, selection in (("drain junction", off), ("source junction", source)):
        if not np.any(selection):
            raise FitError(f"'cap' rows have no point for the {name}")
    return {
        "cgs": float(np.mean(gate_source)),
        "cgd": float(np.mean(gate_drain)),
        "cdb": float(np.mean(cbd[off])),
        "csb": float(np.mean(cbb[source] - cbd[source] - cbg[source])),
    }


def fit(curves):
    """Parameters of esd_mn_va from the curves of runs(), with the rms and worst relative error."""
    rows, caps = check(curves)
    vd, vg, vb, drain, bulk = rows.T
    weight = np.where(region(rows), 1.0, OUTSIDE)
    junctions = vd <= BODY_DRAIN_MAX

    def residuals(vector):
        params = _unpack(vector)
        model_drain, model_bulk = law(params, vd, vg, vb)
        return np.concatenate([
            weight * (np.arcsinh(model_drain / FLOOR) - np.arcsinh(drain / FLOOR)),
            BODY_WEIGHT * (np.arcsinh(model_bulk[junctions] / FLOOR)
                           - np.arcsinh(bulk[junctions] / FLOOR)),
        ])

    start = _pack([entry[1] for entry in DC_PARAMETERS])
    lower = _pack([entry[2] for entry in DC_PARAMETERS])
    upper = _pack([entry[3] for entry in DC_PARAMETERS])
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        result = least_squares(residuals, start, bounds=(lower, upper), x_scale="jac",
                               max_nfev=EVALUATIONS)
    params = _unpack(result.x)
    params.update(_capacitances(caps))
    rms, worst = errors(params, rows)
    if not np.isfinite(rms):
        raise FitError("the fit ended on a law that is not finite over the region")
    return {"params": params, "rms": rms, "worst": worst, "evaluations": int(result.nfev)}


# extracted core

PATH_CURRENT = (0.05, 1.5)
# A threshold shift is fitted as well when the scale alone leaves a worse point than this.
SCALE_ONLY_WORST = 0.02
PATH_EVALUATIONS = 100


def _scaled(params, scale, shift):
    new = dict(params)
    new["beta"] = params["beta"] * scale
    new["ioff"] = params["ioff"] * scale
    new["vth0"] = params["vth0"] + shift
    return new


def refit_path(params, vd, vg, i):
    """Current scale, and a threshold shift where needed, that fit the law to the extracted path.

    vd, vg and i are the extracted core's drain voltage, gate voltage and drain current with body
    at the source. Only the points from 0.05 to 1.5 A are used.
    """
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    try:
        vd, vg, i = (np.asarray(v, dtype=float) for v in (vd, vg, i))
    except (TypeError, ValueError):
        raise FitError("the path is not numbers") from None
    if vd.ndim != 1 or vd.shape != vg.shape or vd.shape != i.shape:
        raise FitError("the path's arrays differ in shape")
    if vd.size == 0:
        raise FitError("the path is empty")
    if not (np.all(np.isfinite(vd)) and np.all(np.isfinite(vg)) and np.all(np.isfinite(i))):
        raise FitError("the path holds a value that is not finite")
    window = (i >= PATH_CURRENT[0]) & (i <= PATH_CURRENT[1])
    if np.count_nonzero(window) < 5:
        raise FitError(f"the path has {np.count_nonzero(window)} points from 0.05 to 1.5 A")
    vd, vg, i = vd[window], vg[window], i[window]

    def relative(scale, shift):
        drain, _ = law(_scaled(params, scale, shift), vd, vg, 0.0)
        return drain / i - 1

    def scale_only(vector):
        return np.log1p(relative(np.exp(vector[0]), 0.0))

    def scale_and_shift(vector):
        return np.log1p(relative(np.exp(vector[0]), vector[1]))

    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        result = least_squares(scale_only, [0.0], max_nfev=PATH_EVALUATIONS)
        scale, shift = float(np.exp(result.x[0])), 0.0
        if np.max(np.abs(relative(scale, shift))) > SCALE_ONLY_WORST:
            result = least_squares(scale_and_shift, [result.x[0], 0.0], max_nfev=PATH_EVALUATIONS)
            scale, shift = float(np.exp(result.x[0])), float(result.x[1])
    error = relative(scale, shift)
    return {"params": _scaled(params, scale, shift), "scale": scale, "shift": shift,
            "rms": float(np.sqrt(np.mean(error ** 2))), "worst": float(np.max(np.abs(error)))}


# card

def card(params, name="esd_mn_m"):
    """.model line of esd_mn_va with the given parameters."""
    missing = [key for key in PARAMETERS if key not in params]
    if missing:
        raise FitError(f"parameters missing: {', '.join(missing)}")
    values = [f"{key}={float(params[key]):.9g}" for key in PARAMETERS]
    if not all(np.isfinite(float(params[key])) for key in PARAMETERS):
        raise FitError("a parameter is not finite")
    lines = [f".model {name} esd_mn_va ("]
    for start in range(0, len(values), 6):
        lines.append("+ " + " ".join(values[start:start + 6]))
    lines.append("+ )")
    return "\n".join(lines)

"""The chain and Mb of the model, fitted from a clamp's schematic driver at the corner."""

import os

import numpy as np

from mirail.model import fit as fitting
from mirail.model import spice
from mirail.model.clamps import VDDA, card_name, cell_file, corner_supply

# body merged with the ground, as Magic extracts it
MERGED_OHM = 1e-3

# smoothing of the overdrive in esd_chain.va and esd_body.va
VS = 0.05


def _deck(clamp, title, body, control):
    # The driver comes from its own cell file, never from the netlist, which may hold it too.
    lines = f"{spice.header_lines(cells=False)}\n.include {cell_file(clamp.driver)}"
    return spice.deck(f"{clamp.driver} {title}", lines, body, control, digits=7)


def runs(folder, clamp=VDDA):
    """The driver's DC runs at the corner: output stage both ways, transfer, idle current, Mb, negative supply."""
    folder = os.fspath(folder)
    vdd = corner_supply(clamp)
    curves = {"vdd": vdd}
    driver = clamp.driver

    # output stage, on (det at 0) and off (det at vdda), gate forced
    for state, det in (("on", "0"), ("off", "vdda")):
        body = f"Vdd vdda 0 1\nVg gate 0 0\nVb body 0 0\nX1 vdda {det} gate body 0 {driver}\n"
        control = "\n".join(
            f"alter vdd dc = {v:g}\ndc vg 0 {v:g} 0.05\nwrdata {state}_{v:g}.dat i(vg)" for v in clamp.stage_supplies)
        spice.run(_deck(clamp, f"output stage {state}", body, control), folder, f"driver_{state}")
        for v in clamp.stage_supplies:
            data = spice.table(os.path.join(folder, f"{state}_{v:g}.dat"), "v-sweep")
            curves[f"{state}_{v:g}"] = (data["v-sweep"], data["i(vg)"])

    # first stage's transfer at each supply, and the idle current at the corner supply
    body = f"Vdd vdda 0 1\nVdet det 0 0\nVb body 0 0\nX1 vdda det gate body 0 {driver}\n"
    control = "\n".join(
        f"alter vdd dc = {v:g}\ndc vdet 0 {v:g} {v / 400:g}\nwrdata transfer_{v:g}.dat v(x1.n1)"
        for v in clamp.transfer_supplies)
    control += f"\nalter vdd dc = {vdd:g}\nalter vdet dc = {vdd:g}\nop\nprint i(vdd)"
    log = spice.run(_deck(clamp, "transfer", body, control), folder, "driver_transfer")
    for v in clamp.transfer_supplies:
        data = spice.table(os.path.join(folder, f"transfer_{v:g}.dat"), "v-sweep")
        curves[f"transfer_{v:g}"] = (data["v-sweep"], data["v(x1.n1)"])
    curves["idle"] = -spice.printed(log, "i(vdd)")

    # Mb into a forced body
    body = f"Vdd vdda 0 1\nVb body 0 0\nX1 vdda 0 gate body 0 {driver}\n"
    control = "\n".join(
        f"alter vdd dc = {v:g}\ndc vb 0 0.9 0.05\nwrdata body_{v:g}.dat i(vb)" for v in clamp.body_supplies)
    spice.run(_deck(clamp, "Mb", body, control), folder, "driver_body")
    for v in clamp.body_supplies:
        data = spice.table(os.path.join(folder, f"body_{v:g}.dat"), "v-sweep")
        curves[f"body_{v:g}"] = (data["v-sweep"], data["i(vb)"])

    # negative supply, det and body held at gnda, the gate left to the driver
    body = f"Vdd vdda 0 0\nVdet det 0 0\nVb body 0 0\nX1 vdda det gate body 0 {driver}\n"
    control = """dc vdd 0 -5 -0.05
wrdata negative.dat i(vdd) v(gate)"""
    spice.run(_deck(clamp, "at a negative supply", body, control), folder, "driver_negative")
    data = spice.table(os.path.join(folder, "negative.dat"), "v-sweep")
    curves["negative"] = (data["v-sweep"], -data["i(vdd)"], data["v(gate)"])
    return curves


# laws of esd_chain.va and esd_body.va

def overdrive(vd, vt):
    return fitting.softplus(np.asarray(vd) - vt, VS)


def pull_up(p, vd, vg):
    vp = overdrive(vd, p["vtp"])
    return p["bp"] * vp ** p["ap"] * np.tanh((vd - vg) / (p["sp"] * vp + VS))


def pull_down(p, vd, vg):
    vn = overdrive(vd, p["vtn"])
    return p["bn"] * vn ** p["an"] * np.tanh(vg / (p["sn"] * vn + VS))


def body_drive(p, vd, vb):
    vp = overdrive(vd, p["vtb"])
    return p["bb"] * vp ** p["ab"] * np.tanh((vd - vb) / (p["sb"] * vp + VS))


def switching_point(p, vd):
    """det at which the first stage switches: half the supply at low supplies, k times it at the corner's."""
    return p["ka"] * np.asarray(vd) + p["kb"] * fitting.softplus(np.asarray(vd) - p["vk"], p["sk"])


def switch_width(p, vd):
    return p["w0"] + p["ws"] * fitting.softplus(np.asarray(vd) - p["vk"], p["sk"])


def switch(p, vd, det):
    return fitting.sigmoid((switching_point(p, vd) - det) / switch_width(p, vd))


def knee(v, g, vj):
    """A junction above its knee in series with its spreading resistance."""
    return g * fitting.softplus(v - vj, VS)


def gate_negative(p, vd, iterations=80):
    """Gate voltage at a negative supply, where the drain junctions of Mp and inv3's NMOS hold it."""
    vd = np.asarray(vd, dtype=float)
    low = np.minimum(vd, 0.0)
    high = np.zeros_like(vd)
    for _ in range(iterations):
        vg = 0.5 * (low + high)
        into = knee(-vg, p["gn"], p["vj"]) - vg / p["rpd"]
        out = knee(vg - vd, p["gp"], p["vj"])
        low = np.where(into > out, vg, low)
        high = np.where(into > out, high, vg)
    return 0.5 * (low + high)


def fit(curves, clamp=VDDA):
    """Parameters of esd_chain.va and esd_body.va from the driver's runs, with each fit's worst error."""
    vdd = curves["vdd"]
    p = {}
    errors = {}

    # output stage
    points = []
    for state in ("on", "off"):
        for v in clamp.stage_supplies:
            vg, current = fitting.curve(*curves.get(f"{state}_{v:g}", (None, None)), f"{state} at {v:g} V")
            points.append((state == "on", np.full_like(vg, v), vg, current))
    on = np.concatenate([np.full(len(point[1]), point[0]) for point in points])
    vd = np.concatenate([point[1] for point in points])
    vg = np.concatenate([point[2] for point in points])
    measured = np.concatenate([point[3] for point in points])
    names = ("bp", "ap", "vtp", "sp", "bn", "an", "vtn", "sn", "rpd")

    def stage(x):
        q = dict(zip(names, x))
        return np.where(on, pull_up(q, vd, vg), -pull_down(q, vd, vg)) - vg / q["rpd"]

    floor = 1e-3 * np.max(np.abs(measured))
    x = fitting.solve(lambda x: (stage(x) - measured) / (np.abs(measured) + floor),
                      [0.01, 2.0, 0.7, 1.0, 0.01, 2.0, 0.7, 1.0, 2e3],
                      [1e-6, 0.8, 0.0, 0.05, 1e-6, 0.8, 0.0, 0.05, 10.0],
                      [10.0, 3.0, 2.0, 5.0, 10.0, 3.0, 2.0, 5.0, 1e6])
    p.update(zip(names, x))
    errors["output_stage"] = float(np.max(np.abs(stage(x) - measured) / (np.abs(measured) + floor)))

    # switch: the first stage's transfer at each supply, n1 over the supply as the switch's state
    points = []
    for v in clamp.transfer_supplies:
        det, n1 = fitting.curve(*curves.get(f"transfer_{v:g}", (None, None)), f"transfer at {v:g} V", least=10)
        if not (n1[0] > v / 2 > n1[-1]):
            raise fitting.FitError(f"transfer at {v:g} V: n1 never crosses half the supply")
        points.append((np.full_like(det, v), det, n1 / v))
    supply = np.concatenate([point[0] for point in points])
    det = np.concatenate([point[1] for point in points])
    n1 = np.concatenate([point[2] for point in points])
    names = ("ka", "kb", "vk", "sk", "w0", "ws")

    def transfer(x):
        return switch(dict(zip(names, x)), supply, det) - n1

    x = fitting.solve(transfer, [0.5, 0.4, 1.2, 0.3, 0.003, 0.02],
                      [0.2, 0.0, 0.0, 0.02, 1e-4, 0.0], [0.99, 0.8, 3.0, 2.0, 0.2, 0.2])
    p.update(zip(names, x))
    errors["transfer"] = float(np.max(np.abs(transfer(x))))
    p["k"] = float(switching_point(p, vdd) / vdd)

    # idle
    idle = curves.get("idle")
    if idle is None or not np.isfinite(idle):
        raise fitting.FitError("idle current: missing")
    p["gq"] = max(float(idle), 0.0) / vdd

    # Mb
    points = []
    for v in clamp.body_supplies:
        vb, current = fitting.curve(*curves.get(f"body_{v:g}", (None, None)), f"Mb at {v:g} V")
        points.append((np.full_like(vb, v), vb, current))
    vd = np.concatenate([point[0] for point in points])
    vb = np.concatenate([point[1] for point in points])
    measured = np.concatenate([point[2] for point in points])
    names = ("bb", "ab", "vtb", "sb")

    def mb(x):
        return body_drive(dict(zip(names, x)), vd, vb)

    x = fitting.solve(lambda x: (mb(x) - measured) / (np.abs(measured) + 1e-6),
                      [1e-4, 2.0, 0.7, 0.5], [1e-8, 0.8, 0.0, 0.05], [1.0, 3.0, 2.0, 5.0])
    p.update(zip(names, x))
    errors["mb"] = float(np.max(np.abs(mb(x) - measured) / (np.abs(measured) + 1e-6)))

    # negative supply: the n-wells on vdda, and the drains at the gate, fitted to both curves at once
    supply, current, gate = curves.get("negative", (None, None, None))
    supply, current = fitting.curve(supply, current, "negative supply", least=10)
    supply, gate = fitting.curve(supply, gate, "gate at a negative supply", least=10)
    names = ("gw", "gp", "gn", "vj")
    scale = np.max(np.abs(current))
    if scale == 0:
        raise fitting.FitError("negative supply: no current")

    def negative(x):
        q = dict(p, **dict(zip(names, x)))
        vg = gate_negative(q, supply)
        drawn = -knee(-supply, q["gw"], q["vj"]) - knee(vg - supply, q["gp"], q["vj"])
        return np.concatenate([(drawn - current) / scale, vg - gate])

    x = fitting.solve(negative, [0.01, 0.001, 0.001, 0.7], [1e-6, 1e-7, 1e-7, 0.0], [10.0, 10.0, 10.0, 1.5])
    p.update(zip(names, x))
    residual = negative(x)
    errors["negative_current"] = float(np.max(np.abs(residual[:len(supply)])))
    errors["gate_negative_v"] = float(np.max(np.abs(residual[len(supply):])))
    return p, errors


CHAIN_PARAMETERS = ("ka", "kb", "vk", "sk", "w0", "ws", "tau", "bp", "ap", "vtp", "sp", "bn", "an", "vtn", "sn", "rpd", "gq",
                    "gw", "gp", "gn", "vj")
BODY_PARAMETERS = ("bb", "ab", "vtb", "sb", "rsub")


def card(name, module, parameters, values):
    missing = [key for key in parameters if key not in values]
    if missing:
        raise fitting.FitError(f"{module}: no value for {', '.join(missing)}")
    fields = " ".join(f"{key}={values[key]:.8g}" for key in parameters)
    return f".model {name} {module} ({fields} vs={VS:g})"


def cards(p, lift=True, clamp=VDDA):
    """The .model cards of the chain and of Mb's body drive.

    lift=False stands for an extracted core, where body is merged with the ground: Mb is off and
    the spreading resistance is shorted.
    """
    body = dict(p) if lift else dict(p, bb=0.0, rsub=MERGED_OHM)
    return "\n".join([card(card_name(clamp, "chain"), "esd_chain_va", CHAIN_PARAMETERS, p),
                      card(card_name(clamp, "body"), "esd_body_va", BODY_PARAMETERS, body)])


def detector_card(rc, clamp=VDDA):
    return f".model {card_name(clamp, 'detector')} esd_detector_va (r={rc['r']:.8g} c={rc['c']:.8g})"


def rsub_deck(chip_lines, clamp=VDDA):
    return f"""{clamp.array} body: spreading resistance
{chip_lines}
.include {cell_file(clamp.array)}
Vd d 0 0
Vg g 0 0
Vb body 0 0
X1 d g body 0 {clamp.array}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vb 0 0.2 0.02
wrdata rsub.dat i(vb)
.endc
.end
"""


def fit_rsub(body, current):
    """Spreading resistance from the array's body current well below the junctions' knee."""
    body, current = fitting.curve(body, current, "body current", least=5)
    slope, _ = np.polyfit(body, -current, 1)
    if slope <= 0:
        raise fitting.FitError("body current: it does not rise with the body voltage")
    return float(1.0 / slope)

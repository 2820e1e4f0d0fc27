import numpy as np
import pytest

from mirail import oxide
from mirail.figures import hbm_vdda_gndd
from mirail.model import link, spice
from mirail.model.fit import FitError

LINK = {"beta": 0.6, "vto": 0.69, "slope": 1.44, "theta": 0.5, "isd": 8e-17, "nd": 0.93,
        "isr": 7e-11, "nr": 2.0, "rs": 2.1, "tfit": 27.0}
SHIFTER = {"alpha": 0.35, "kp": 6e-6, "vtp": 0.2, "couple": 0.15, "outb_high": 1,
           "c_out": 47e-15, "c_outb": 37e-15, "c_inb": 17e-15}
CAPACITANCE = 150e-12

# latch junctions at 27 C, near the tt fit
JUNCTIONS = {"p": {"isd": 5e-20, "nd": 1.02, "isr": 3e-15, "nr": 1.95, "rs": 1.2e4},
             "n": {"isd": 1e-19, "nd": 0.97, "isr": 2e-12, "nr": 4.0, "rs": 900.0}}
# the input inverter's drains with VDDD below GNDD at 27 C, near the tt block run: XMPI's drain
# junction at 87 mV a decade, XMNI in weak inversion at 69 mV a decade
INPUTS = {"dp": {"isd": 3e-16, "nd": 1.45, "isr": 1e-20, "nr": 2.0, "rs": 1e4},
          "dn": {"isd": 5e-12, "nd": 1.16, "isr": 1e-20, "nr": 2.0, "rs": 5e3}}
JUNCTION_PARAMS = {f"{name}_{kind}": value for kind, law in {**JUNCTIONS, **INPUTS}.items()
                   for name, value in law.items()}


def link_curves(link_params):
    voltage = np.round(np.arange(-6.0, 6.0001, 2e-3), 6)
    return {
        "link_v": voltage,
        "link_i": link.link_law(link_params, voltage),
        "temperature_c": np.full(voltage.size, link_params["tfit"]),
        "link_cap_v": np.array(link.CAP_BIASES_V),
        "link_cap_f": np.full(len(link.CAP_BIASES_V), CAPACITANCE),
    }


def shifter_curves(shifter):
    time = np.arange(0.0, link.FIT_WINDOW_S + 1e-12, link.TWIN_STEP_S)
    vdda = np.interp(time, *zip(*link.STRESS_VDDA))
    gnda = np.interp(time, *zip(*link.STRESS_GNDA))
    zero = np.zeros_like(time)
    high, low = link.shifter_response(shifter, time, vdda, gnda, zero)
    curves = {"ls_time": time, "ls_vdda": vdda, "ls_gnda": gnda}

    # the copy tipped the other way sits 0.3 V lower, so the first copy is the worse
    for tip, (out, outb) in {"out": (low, high), "outb": (high - 0.3, low)}.items():
        nodes = {"vddd": zero, "in": zero, "inb": zero, "out": out, "outb": outb}
        curves.update({f"ls_{tip}_{node}": values for node, values in nodes.items()})
        curves[f"ls_{tip}_caps"] = np.array([shifter[f"c_{node}"] for node in link.CAP_NODES])
    return curves


def junction_voltage():
    start, stop, step = link.JUNCTION_SWEEP_V
    return np.round(np.arange(start, stop + step / 2, step), 6)


def junction_curves(laws, temperature=LINK["tfit"]):
    voltage = junction_voltage()
    curves = {}
    for kind, law in laws.items():
        curves[f"ls_junction_{kind}_v"] = voltage
        for tip in link.TIPS:
            curves[f"ls_junction_{kind}_{tip}"] = link.junction_law(law, voltage, temperature)
    return curves


def input_curves(laws, temperature=LINK["tfit"]):
    start, stop, step = link.INPUT_SWEEP_V
    sweep = np.round(np.arange(start, stop + step / 2, step), 6)
    inb = link.input_level(laws, sweep, temperature)
    return {"ls_input_v": sweep, "ls_input_i": link.junction_law(laws["dp"], inb + sweep, temperature),
            "ls_input_inb": inb}


@pytest.fixture(scope="module")
def curves():
    return {**link_curves(LINK), **shifter_curves(SHIFTER), **junction_curves(JUNCTIONS), **input_curves(INPUTS)}


@pytest.fixture(scope="module")
def fitted(curves):
    return link.fit(curves)


# recovery of known parameters

def test_link_parameters_recovered(fitted):
    params, errors = fitted
    for name in link.LINK_NAMES:
        assert params[name] == pytest.approx(LINK[name], rel=0.02), name
    assert params["c"] == pytest.approx(CAPACITANCE, rel=1e-6)
    assert errors["worst_decade"] < 1e-3


@pytest.mark.parametrize("name", ["beta", "rs", "isd"])
def test_link_doubled_parameter_found(name):
    doubled = {**LINK, name: 2 * LINK[name]}
    voltage = np.round(np.arange(-6.0, 6.0001, 2e-3), 6)
    found = link.fit_link(voltage, link.link_law(doubled, voltage), LINK["tfit"])
    assert found[name] == pytest.approx(2 * LINK[name], rel=0.02)


def test_link_errors_report_leak_and_stress(fitted):
    _, errors = fitted
    for way in ("forward", "reverse"):
        assert abs(errors[f"leak_{way}"]) < 1e-3
        assert abs(errors[f"stress_{way}_v"]) < 1e-3
        assert {f"decade_1e-9_{way}", f"decade_1e-3_{way}", f"decade_1e0_{way}"} <= set(errors)
    assert all(np.isfinite(value) for value in errors.values())


def test_link_errors_against_doubled_current():
    voltage = np.round(np.arange(-6.0, 6.0001, 2e-3), 6)
    report = link.link_errors(LINK, voltage, 2 * link.link_law(LINK, voltage))
    assert report["worst_decade"] == pytest.approx(0.5)
    for way in ("forward", "reverse"):
        assert report["leak"][way]["relative"] == pytest.approx(-0.5)
        assert 3.0 < report["stress"][way]["model_v"] < 5.0
        assert report["stress"][way]["error_v"] > 0.1


def test_leak_below_the_floor_counts_as_agreement():
    voltage = np.round(np.arange(-6.0, 6.0001, 2e-3), 6)
    current = link.link_law(LINK, voltage)
    small = np.abs(voltage) < 0.4
    current[small] *= 1e-4
    report = link.link_errors(LINK, voltage, current)
    assert report["leak"]["forward"]["simulated_a"] < link.FLOOR_A
    assert np.isfinite(report["leak"]["forward"]["relative"])


def test_link_law_is_odd_and_holds_the_junction_equation():
    voltage = np.linspace(0.05, 6, 50)
    assert np.allclose(link.link_law(LINK, -voltage), -link.link_law(LINK, voltage), rtol=1e-12)

    phit = link.thermal_voltage(LINK["tfit"])
    current = link.junction_string(voltage, LINK, phit)
    diode = voltage - LINK["rs"] * current
    assert np.allclose(link.junctions(diode, LINK, phit), current, rtol=1e-9)


def test_shifter_parameters_recovered(fitted):
    params, errors = fitted
    for name in link.SHIFTER_NAMES:
        assert params[name] == pytest.approx(SHIFTER[name], rel=0.01), name
    assert params["outb_high"] == 1
    assert abs(errors["ls_oxide"]) < 1e-3


def test_shifter_takes_the_worse_copy(curves):
    # the same run mirrored, so out is the high output of the worse copy
    swapped = dict(curves)
    for node in ("out", "outb"):
        other = "outb" if node == "out" else "out"
        swapped[f"ls_out_{node}"] = curves[f"ls_outb_{other}"]
        swapped[f"ls_outb_{node}"] = curves[f"ls_out_{other}"]
    for tip in link.TIPS:
        swapped[f"ls_{tip}_caps"] = curves[f"ls_{tip}_caps"][[1, 0, 2]]
    params, _ = link.fit(swapped)
    assert params["outb_high"] == 0
    assert params["kp"] == pytest.approx(SHIFTER["kp"], rel=0.01)


def test_shifter_doubled_kp_found(curves):
    doubled = {**curves, **shifter_curves({**SHIFTER, "kp": 2 * SHIFTER["kp"]})}
    assert link.fit(doubled)[0]["kp"] == pytest.approx(2 * SHIFTER["kp"], rel=0.01)


def test_junction_parameters_recovered(fitted):
    params, errors = fitted
    for kind, law in JUNCTIONS.items():
        for name, value in law.items():
            assert params[f"{name}_{kind}"] == pytest.approx(value, rel=0.02), f"{name}_{kind}"
        assert errors[f"ls_junction_{kind}_v"] < 1e-3


@pytest.mark.parametrize("kind", ["p", "n"])
def test_junction_doubled_saturation_current_found(kind):
    law = JUNCTIONS[kind]
    doubled = {**law, "isd": 2 * law["isd"]}
    voltage = junction_voltage()
    current = link.junction_law(doubled, voltage, LINK["tfit"])
    found = link.fit_junction(voltage, {"out": current, "outb": current}, LINK["tfit"])
    assert found["isd"] == pytest.approx(2 * law["isd"], rel=0.02)
    assert found["rs"] == pytest.approx(law["rs"], rel=0.02)


def test_junction_law_holds_the_diode_equation():
    law = JUNCTIONS["p"]
    voltage = np.linspace(0.3, 1.2, 10)
    current = link.junction_law(law, voltage, LINK["tfit"])
    inner = voltage - law["rs"] * current
    phit = link.thermal_voltage(LINK["tfit"])
    expected = law["isd"] * np.expm1(inner / (law["nd"] * phit)) + law["isr"] * np.expm1(inner / (law["nr"] * phit))
    assert np.allclose(current, expected, rtol=1e-9)
    # 0.8 V across the p junction at 27 C carries about 1 uA, with about 12 mV on rs
    assert 3e-7 < float(link.junction_law(law, 0.8, LINK["tfit"])) < 3e-6


@pytest.mark.parametrize("worse", ["out", "outb"])
def test_junction_error_takes_the_worse_output(worse):
    law = JUNCTIONS["p"]
    voltage = junction_voltage()
    current = link.junction_law(law, voltage, LINK["tfit"])
    assert link.junction_error(law, voltage, {"out": current, "outb": current}, LINK["tfit"]) < 1e-3

    # Twice the current on one output: at the top of the band (10 uA) the law needs n phit ln 2
    # more across the junction and 5 uA more through rs, 18 mV + 60 mV.
    currents = {tip: 2 * current if tip == worse else current for tip in link.TIPS}
    error = link.junction_error(law, voltage, currents, LINK["tfit"])
    top = link.JUNCTION_CHECK_A[1]
    expected = law["nd"] * link.thermal_voltage(LINK["tfit"]) * np.log(2) + law["rs"] * top / 2
    assert error == pytest.approx(expected, rel=0.03)


# Where both terms of a law share one slope, the fit may split the saturation current between
# them, so the laws are compared by their currents.
FORWARD_V = {"dp": np.array([0.5, 0.65, 0.8]), "dn": np.array([0.15, 0.25, 0.35])}


def law_of(params, kind):
    return {name: params[f"{name}_{kind}"] for name in link.JUNCTION_NAMES}


def test_input_laws_recovered(fitted):
    params, errors = fitted
    for kind, law in INPUTS.items():
        expected = link.junction_law(law, FORWARD_V[kind], LINK["tfit"])
        found = link.junction_law(law_of(params, kind), FORWARD_V[kind], LINK["tfit"])
        assert np.allclose(found, expected, rtol=0.02), kind
    assert errors["ls_input_inb_v"] < 1e-3


@pytest.mark.parametrize("kind", ["dp", "dn"])
def test_input_law_ten_times_as_strong_found(kind):
    laws = dict(INPUTS, **{kind: dict(INPUTS[kind], isd=10 * INPUTS[kind]["isd"])})
    curves = input_curves(laws)
    found, error = link.fit_input(curves["ls_input_v"], curves["ls_input_i"], curves["ls_input_inb"], LINK["tfit"])
    current = link.junction_law(found[kind], FORWARD_V[kind], LINK["tfit"])
    assert np.allclose(current, link.junction_law(laws[kind], FORWARD_V[kind], LINK["tfit"]), rtol=0.02)
    assert current[0] == pytest.approx(10 * link.junction_law(INPUTS[kind], FORWARD_V[kind][0], LINK["tfit"]), rel=0.02)
    assert error < 1e-3


def test_input_level_splits_alike_laws_in_half_and_leans_to_the_stronger():
    sweep = np.array([0.4, 0.8, 1.2])
    alike = {"dp": INPUTS["dn"], "dn": INPUTS["dn"]}
    assert np.allclose(link.input_level(alike, sweep, 27.0), -sweep / 2, atol=1e-9)

    # a stronger drain into VDDD pulls inb towards VDDD, a stronger one from GNDD towards GNDD
    for kind, sign in (("dp", -1), ("dn", 1)):
        laws = dict(alike, **{kind: dict(INPUTS["dn"], isd=100 * INPUTS["dn"]["isd"])})
        shift = link.input_level(laws, sweep, 27.0) + sweep / 2
        assert np.all(sign * shift > 0.05), kind


def test_input_level_at_the_tt_block_run():
    # VDDD 1.0 V below GNDD left inb 0.28 V below GNDD, with 67 nA through both drains
    level = float(link.input_level(INPUTS, np.array([1.0]), 27.0)[0])
    assert level == pytest.approx(-0.28, abs=0.02)
    assert float(link.junction_law(INPUTS["dp"], level + 1.0, 27.0)) == pytest.approx(6.7e-8, rel=0.3)


def test_cards(fitted):
    params, _ = fitted
    text = link.cards(params)
    lines = text.splitlines()
    assert lines[0].startswith(".model ground_link_m ground_link_va (")
    assert lines[1].startswith(".model level_shifter_m level_shifter_va (")
    assert lines[1].endswith(" outb_high=1)")
    assert f"rs={params['rs']:.8g}" in lines[0]
    assert f"isd_p={params['isd_p']:.8g}" in lines[1]
    assert f"rs_n={params['rs_n']:.8g}" in lines[1]
    assert f"tfit={params['tfit']:.8g}" in lines[1]


def test_cards_refuse_missing_value(fitted):
    broken = dict(fitted[0])
    del broken["rs"]
    with pytest.raises(FitError, match="rs"):
        link.cards(broken)


# missing, empty and garbled curves

@pytest.mark.parametrize("name", ["link_v", "link_i", "temperature_c", "link_cap_f", "ls_time",
                                  "ls_vdda", "ls_out_outb", "ls_outb_caps", "ls_junction_p_v",
                                  "ls_junction_p_out", "ls_junction_n_outb"])
def test_missing_curve_raises(curves, name):
    broken = dict(curves)
    del broken[name]
    with pytest.raises(FitError, match=name):
        link.fit(broken)


@pytest.mark.parametrize("name", ["link_v", "link_i", "ls_time", "ls_out_out", "ls_junction_n_v",
                                  "ls_junction_p_outb"])
def test_empty_curve_raises(curves, name):
    with pytest.raises(FitError):
        link.fit({**curves, name: np.array([])})


def test_no_curves_raise():
    with pytest.raises(FitError):
        link.fit({})


def garbled(curves):
    nan = curves["link_i"].copy()
    nan[100] = np.nan
    reversed_sweep = curves["link_v"][::-1].copy()
    short = curves["link_i"][:-5]
    weak = curves["link_i"] * 1e-3
    text = np.array(["1"] * curves["link_v"].size)
    caps = np.array([1e-14, -1e-14, 1e-14])
    return [
        ("link_i", nan), ("link_v", reversed_sweep), ("link_i", short), ("link_i", weak),
        ("link_v", text), ("link_i", curves["link_i"].reshape(-1, 1)), ("ls_out_caps", caps),
        ("ls_gnda", curves["ls_gnda"][::2]), ("link_cap_f", -curves["link_cap_f"]),
        ("temperature_c", np.array([27.0, 125.0])),
    ] + garbled_junctions(curves) + garbled_inputs(curves)


def garbled_inputs(curves):
    sweep, current, inb = (curves[name] for name in ("ls_input_v", "ls_input_i", "ls_input_inb"))
    return [
        ("ls_input_v", sweep[::-1].copy()), ("ls_input_v", sweep * 0.5), ("ls_input_i", -current),
        ("ls_input_i", current * 1e-3), ("ls_input_inb", -inb), ("ls_input_inb", inb - sweep),
        ("ls_input_inb", inb[:-2]), ("ls_input_i", np.where(sweep > 1.0, np.nan, current)),
    ]


def garbled_junctions(curves):
    voltage = curves["ls_junction_p_v"]
    current = curves["ls_junction_p_out"]
    nan = current.copy()
    nan[200] = np.nan
    # a swapped terminal or sign reads the forward current as negative
    return [
        ("ls_junction_p_out", -current), ("ls_junction_n_outb", -curves["ls_junction_n_outb"]),
        ("ls_junction_p_out", nan), ("ls_junction_p_v", voltage[::-1].copy()),
        ("ls_junction_p_v", voltage * 0.5), ("ls_junction_p_outb", current * 1e-3),
        ("ls_junction_n_out", curves["ls_junction_n_out"][:-3]),
        ("ls_junction_p_v", np.array(["0"] * voltage.size)),
    ]


@pytest.mark.parametrize("index", range(18))
def test_garbled_curve_raises(curves, index):
    name, values = garbled(curves)[index]
    with pytest.raises(FitError):
        link.fit({**curves, name: values})


# compiled modules against the Python laws, no kit

def test_compiled_link_matches_law(tmp_path):
    osdi = spice.compile_va(spice.MODEL_DIR / "ground_link.va", tmp_path.resolve())
    params = {**LINK, "c": CAPACITANCE, **link.SHIFTER_FIXED, **SHIFTER, **JUNCTION_PARAMS}
    deck = "\n".join([
        "* ground link module, DC sweep",
        link.cards(params),
        ".option abstol=1e-15 reltol=1e-6 vntol=1e-9",
        "Vlink a 0 0",
        "Nlink a 0 ground_link_m",
        ".control",
        "dc vlink -6 6 10m",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "wrdata link.dat v(a) i(vlink)",
        ".endc",
        ".end",
        "",
    ])
    spice.run(deck, tmp_path, "link", osdi=[osdi], kit=False)
    table = spice.table(tmp_path / "link.dat", "v-sweep")
    voltage, current = table["v(a)"], -table["i(vlink)"]
    law = link.link_law(params, voltage)
    assert np.all(np.abs(current - law) <= 1e-4 * np.abs(law) + 1e-14)


@pytest.mark.parametrize("outb_high", [1, 0])
def test_compiled_junctions_match_law(tmp_path, outb_high):
    osdi = spice.compile_va(spice.MODEL_DIR / "level_shifter.va", tmp_path.resolve())
    params = {**LINK, "c": CAPACITANCE, **link.SHIFTER_FIXED, **SHIFTER, **JUNCTION_PARAMS,
              "outb_high": outb_high}
    # The low output's divider pulls hard on its node, so only the high output is read.
    high = "outb" if outb_high else "out"
    start, stop, step = link.JUNCTION_SWEEP_V
    deck = "\n".join([
        "* level shifter module, latch junctions",
        link.cards(params),
        ".option abstol=1e-15 reltol=1e-6 vntol=1e-9",
        "Vvdda 0 vdda 0",
        "Vgnda gnda 0 0",
        "Vout out 0 0",
        "Voutb outb 0 0",
        "Nls 0 0 vdda gnda 0 out outb inb level_shifter_m",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        f"dc vvdda {start:g} {stop:g} {step:g}",
        f"wrdata junction_p.dat i(v{high})",
        f"dc vgnda {start:g} {stop:g} {step:g}",
        f"wrdata junction_n.dat i(v{high})",
        ".endc",
        ".end",
        "",
    ])
    spice.run(deck, tmp_path, "junctions", osdi=[osdi], kit=False)
    for kind, sign in (("p", -1), ("n", 1)):
        table = spice.table(tmp_path / f"junction_{kind}.dat", "v-sweep")
        voltage, current = table["v-sweep"], sign * table[f"i(v{high})"]
        law = link.junction_law(JUNCTIONS[kind], voltage, LINK["tfit"])
        conducting = law > 1e-9
        assert np.count_nonzero(conducting) > 50
        assert np.allclose(current[conducting], law[conducting], rtol=1e-3), kind


def test_compiled_input_junctions_hold_inb_where_the_laws_balance(tmp_path):
    osdi = spice.compile_va(spice.MODEL_DIR / "level_shifter.va", tmp_path.resolve())
    params = {**LINK, "c": CAPACITANCE, **link.SHIFTER_FIXED, **SHIFTER, **JUNCTION_PARAMS}
    deck = "\n".join([
        "* level shifter module, VDDD swept below GNDD with in on GNDD",
        link.cards(params),
        ".option abstol=1e-15 reltol=1e-6 vntol=1e-9",
        "Vvddd 0 vddd 0",
        "Nls vddd 0 0 0 0 out outb inb level_shifter_m",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "dc vvddd 0 1.6 0.01",
        "wrdata input.dat v(inb) i(vvddd)",
        ".endc",
        ".end",
        "",
    ])
    spice.run(deck, tmp_path, "input", osdi=[osdi], kit=False)
    table = spice.table(tmp_path / "input.dat", "v-sweep")
    sweep = table["v-sweep"]
    conducting = sweep >= 0.6
    expected = link.input_level(INPUTS, sweep[conducting], LINK["tfit"])
    assert np.allclose(table["v(inb)"][conducting], expected, atol=2e-3)
    assert np.min(table["v(inb)"]) < -0.4


def test_compiled_shifter_matches_twin(tmp_path):
    osdi = spice.compile_va(spice.MODEL_DIR / "level_shifter.va", tmp_path.resolve())
    params = {**LINK, "c": CAPACITANCE, **link.SHIFTER_FIXED, **SHIFTER, **JUNCTION_PARAMS}
    pwl = {name: " ".join(f"{time:g} {value:g}" for time, value in points)
           for name, points in (("vdda", link.STRESS_VDDA), ("gnda", link.STRESS_GNDA))}
    deck = "\n".join([
        "* level shifter module in a stress",
        link.cards(params),
        ".subckt level_shifter vddd gndd vdda gnda in out outb",
        "NLS vddd gndd vdda gnda in out outb inb level_shifter_m",
        ".ends",
        f"Vvdda vdda 0 pwl({pwl['vdda']})",
        f"Vgnda gnda 0 pwl({pwl['gnda']})",
        "Cvddd vddd 0 20p",
        "Rin in 0 10k",
        "Xls vddd 0 vdda gnda in out outb level_shifter",
        ".control",
        "tran 0.01n 100n 0 0.05n",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata shifter.dat v(vdda) v(gnda) v(out) v(outb) v(xls.inb) v(vddd)",
        ".endc",
        ".end",
        "",
    ])
    spice.run(deck, tmp_path, "shifter", osdi=[osdi], kit=False)
    table = spice.table(tmp_path / "shifter.dat", "time")
    time = table["time"]
    grid = np.arange(0.0, 100e-9 + 1e-12, link.TWIN_STEP_S)
    vdda, gnda = (np.interp(grid, *zip(*points)) for points in (link.STRESS_VDDA, link.STRESS_GNDA))
    high, low = link.shifter_response(SHIFTER, grid, vdda, gnda, np.zeros_like(grid))
    assert np.max(np.abs(np.interp(grid, time, table["v(outb)"]) - high)) < 0.01
    assert np.max(np.abs(np.interp(grid, time, table["v(out)"]) - low)) < 0.01
    assert np.max(np.abs(table["v(xls.inb)"])) < 0.01

    nodes = {"vdda": table["v(vdda)"], "gnda": table["v(gnda)"], "in": np.zeros_like(time),
             "xls.inb": table["v(xls.inb)"], "out": table["v(out)"], "outb": table["v(outb)"]}
    thick = oxide.worst(time, nodes, hbm_vdda_gndd.SHIFTER, "thick").volts
    assert thick == pytest.approx(np.max(high), abs=0.01)

import numpy as np
import pytest

from mirail.model import chain, core, spice
from mirail.model import fit as fitting
from mirail.model.clamps import VDDA, VDDD
from mirail.model.fit import FitError

TEMP = 27.0


# diode law

def test_diode_recovers_saturation_current_ideality_and_resistance():
    voltage = np.linspace(0.3, 3.0, 40)
    current = fitting.diode_current(voltage, 2e-14, 1.3, 1.5, TEMP)
    is_, n, rs = fitting.diode(voltage, current, TEMP)
    assert is_ == pytest.approx(2e-14, rel=0.05)
    assert n == pytest.approx(1.3, rel=0.01)
    assert rs == pytest.approx(1.5, rel=0.01)


def test_diode_tells_a_current_twice_as_large():
    voltage = np.linspace(0.3, 0.7, 20)
    is_, _, _ = fitting.diode(voltage, 2 * fitting.diode_current(voltage, 1e-14, 1.0, 0.0, TEMP), TEMP)
    assert is_ == pytest.approx(2e-14, rel=0.05)


def test_diode_current_with_series_resistance_meets_its_law():
    voltage = np.array([0.5, 1.0, 2.0, 4.0])
    current = fitting.diode_current(voltage, 1e-14, 1.2, 2.0, TEMP)
    junction = voltage - 2.0 * current
    vt = fitting.thermal_voltage(TEMP)
    assert np.allclose(current, 1e-14 * np.expm1(junction / (1.2 * vt)), rtol=1e-9)


@pytest.mark.parametrize("voltage, current", [
    (None, [1, 2, 3, 4]),
    ([], []),
    ([0.1, 0.2, 0.3], [1e-9, 1e-8]),
    ([0.1, 0.2, float("nan"), 0.4], [1e-9, 1e-8, 1e-7, 1e-6]),
    ([0.1, 0.3, 0.2, 0.4], [1e-9, 1e-8, 1e-7, 1e-6]),
    (["a", "b", "c", "d"], [1, 2, 3, 4]),
])
def test_diode_refuses_a_missing_or_garbled_curve(voltage, current):
    with pytest.raises(FitError):
        fitting.diode(voltage, current, TEMP)


# RC step

def test_decay_recovers_its_time_constant():
    time = np.linspace(0, 10e-6, 400)
    tau, amplitude, offset = fitting.exponential_decay(time, 0.3 + 2e-6 * np.exp(-time / 1.5e-6))
    assert tau == pytest.approx(1.5e-6, rel=1e-3)
    assert amplitude == pytest.approx(2e-6, rel=1e-3)
    assert offset == pytest.approx(0.3, abs=1e-9)


def test_decay_tells_a_rising_step():
    time = np.linspace(0, 5e-6, 200)
    tau, amplitude, _ = fitting.exponential_decay(time, 3.5 - 0.2 * np.exp(-time / 0.7e-6))
    assert tau == pytest.approx(0.7e-6, rel=1e-3)
    assert amplitude == pytest.approx(-0.2, rel=1e-3)


def test_decay_refuses_a_flat_or_short_curve():
    with pytest.raises(FitError):
        fitting.exponential_decay(np.linspace(0, 1, 50), np.ones(50))
    with pytest.raises(FitError):
        fitting.exponential_decay(np.linspace(0, 1, 5), np.exp(-np.linspace(0, 1, 5)))


def detector_step(r, c, supply=3.5, step=0.2, idle=1e-9):
    time = np.linspace(0, 13e-6, 1300)
    tau = r * c
    det = np.where(time < 1e-6, supply - step, supply - step * np.exp(-(time - 1e-6) / tau))
    current = (supply - det) / r + idle
    return time, current, det


def test_rc_from_the_step_of_the_extracted_core():
    time, current, det = detector_step(150e3, 10e-12)
    rc = core.fit_rc(time, current, det, 3.5)
    assert rc["r"] == pytest.approx(150e3, rel=1e-3)
    assert rc["c"] == pytest.approx(10e-12, rel=1e-3)
    assert rc["tau"] == pytest.approx(1.5e-6, rel=1e-3)


def test_rc_tells_a_resistor_a_tenth_as_long():
    time, current, det = detector_step(15e3, 10e-12)
    rc = core.fit_rc(time, current, det, 3.5)
    assert rc["r"] == pytest.approx(15e3, rel=1e-3)
    assert rc["tau"] == pytest.approx(0.15e-6, rel=1e-3)


def test_rc_refuses_a_current_that_does_not_follow_the_detector():
    time, current, det = detector_step(150e3, 10e-12)
    with pytest.raises(FitError):
        core.fit_rc(time, -current, det, 3.5)


def test_gate_crossing_is_interpolated_and_a_gate_that_stays_low_fails():
    time = np.linspace(0, 10e-9, 101)
    assert core.gate_crossing(time, time * 2e8, 1.0) == pytest.approx(5e-9)
    assert core.gate_crossing(time, time * 2e8, 0.5) == pytest.approx(2.5e-9)
    with pytest.raises(FitError):
        core.gate_crossing(time, np.full_like(time, 0.5), 1.0)


# chain and Mb

KNOWN = {"bp": 0.02, "ap": 1.55, "vtp": 0.74, "sp": 0.42, "bn": 0.034, "an": 1.29, "vtn": 0.82,
         "sn": 0.31, "rpd": 2e3, "ka": 0.51, "kb": 0.42, "vk": 1.26, "sk": 0.12, "w0": 0.004, "ws": 0.017, "bb": 2.5e-4, "ab": 1.43, "vtb": 0.95, "sb": 0.5,
         "gw": 5.6e-4, "gp": 0.02, "gn": 0.011, "vj": 0.8}


def driver_curves(p, vdd=3.3, idle=1.5e-10, clamp=VDDA):
    curves = {"vdd": vdd, "idle": idle}
    for v in clamp.stage_supplies:
        vg = np.arange(0, v + 1e-9, 0.05)
        curves[f"on_{v:g}"] = (vg, chain.pull_up(p, v, vg) - vg / p["rpd"])
        curves[f"off_{v:g}"] = (vg, -chain.pull_down(p, v, vg) - vg / p["rpd"])
    for v in clamp.transfer_supplies:
        det = np.linspace(0, v, 401)
        curves[f"transfer_{v:g}"] = (det, v * chain.switch(p, v, det))
    for v in clamp.body_supplies:
        vb = np.arange(0, 0.9 + 1e-9, 0.05)
        curves[f"body_{v:g}"] = (vb, chain.body_drive(p, v, vb))
    supply = -np.arange(0, 5 + 1e-9, 0.05)
    gate = chain.gate_negative(p, supply)
    current = -chain.knee(-supply, p["gw"], p["vj"]) - chain.knee(gate - supply, p["gp"], p["vj"])
    curves["negative"] = (supply, current, gate)
    return curves


def test_chain_fit_recovers_the_driver():
    p, errors = chain.fit(driver_curves(KNOWN))
    assert p["k"] == pytest.approx(float(chain.switching_point(KNOWN, 3.3)) / 3.3, abs=0.002)
    assert p["gq"] == pytest.approx(1.5e-10 / 3.3)
    for key in ("ka", "kb", "vk", "w0", "ws", "bp", "vtp", "bn", "vtn", "rpd", "bb", "vtb", "gw"):
        assert p[key] == pytest.approx(KNOWN[key], rel=0.05), key
    assert errors["output_stage"] < 0.01
    assert errors["gate_negative_v"] < 0.01


def test_chain_fit_tells_a_pull_up_twice_as_strong():
    p, _ = chain.fit(driver_curves(dict(KNOWN, bp=0.04)))
    assert p["bp"] == pytest.approx(0.04, rel=0.05)


def test_chain_fit_refuses_a_missing_family():
    curves = driver_curves(KNOWN)
    del curves["off_3"]
    with pytest.raises(FitError):
        chain.fit(curves)


def test_first_stage_switches_at_half_the_supply_when_low_and_near_k_when_high():
    assert float(chain.switching_point(KNOWN, 0.6)) / 0.6 == pytest.approx(0.51, abs=0.01)
    assert float(chain.switching_point(KNOWN, 3.6)) / 3.6 == pytest.approx(0.78, abs=0.02)


def test_chain_fit_refuses_a_first_stage_that_never_switches():
    curves = driver_curves(KNOWN)
    det, n1 = curves["transfer_2"]
    curves["transfer_2"] = (det, np.full_like(n1, 2.0))
    with pytest.raises(FitError):
        chain.fit(curves)


def test_card_names_every_parameter():
    values = dict(KNOWN, tau=1e-9, gq=1e-11, rsub=4370)
    text = chain.cards(values)
    assert "esd_chain_va (ka=0.51 " in text
    assert "bb=0.00025 " in text
    merged = chain.cards(values, lift=False)
    assert "bb=0 " in merged and f"rsub={chain.MERGED_OHM:g} " in merged
    with pytest.raises(FitError):
        chain.cards(KNOWN)


# the VDDD clamp's chain: thin oxide, switching near 0.57 of its supply

KNOWN_VDDD = {"bp": 0.053, "ap": 1.54, "vtp": 0.50, "sp": 0.56, "bn": 0.073, "an": 1.30, "vtn": 0.54,
              "sn": 0.33, "rpd": 2e3, "ka": 0.50, "kb": 0.12, "vk": 0.9, "sk": 0.1, "w0": 0.002, "ws": 0.01,
              "bb": 1.1e-4, "ab": 1.38, "vtb": 0.58, "sb": 0.58, "gw": 0.13, "gp": 1.3, "gn": 0.74, "vj": 1.0}


def test_vddd_chain_fit_recovers_its_driver_at_its_own_supplies():
    p, errors = chain.fit(driver_curves(KNOWN_VDDD, vdd=1.2, clamp=VDDD), VDDD)
    assert p["k"] == pytest.approx(float(chain.switching_point(KNOWN_VDDD, 1.2)) / 1.2, abs=0.002)
    assert p["gq"] == pytest.approx(1.5e-10 / 1.2)
    for key in ("ka", "vk", "bp", "vtp", "bn", "vtn", "rpd", "bb", "vtb", "gw"):
        assert p[key] == pytest.approx(KNOWN_VDDD[key], rel=0.05), key
    assert errors["output_stage"] < 0.01


def test_vddd_chain_fit_tells_a_pull_down_twice_as_strong():
    p, _ = chain.fit(driver_curves(dict(KNOWN_VDDD, bn=0.146), vdd=1.2, clamp=VDDD), VDDD)
    assert p["bn"] == pytest.approx(0.146, rel=0.05)


def test_vddd_chain_fit_refuses_the_vdda_families():
    # the VDDA driver's curves lack the VDDD clamp's 0.6 V family
    with pytest.raises(FitError):
        chain.fit(driver_curves(KNOWN, clamp=VDDA), VDDD)


def test_vddd_cards_carry_their_own_names():
    values = dict(KNOWN_VDDD, tau=1e-10, gq=1e-8, rsub=2900)
    text = chain.cards(values, clamp=VDDD)
    assert ".model esd12_chain_m esd_chain_va (ka=0.5 " in text
    assert ".model esd12_body_m esd_body_va (bb=0.00011 " in text
    assert "esd_chain_m " not in text
    assert chain.detector_card({"r": 1.5e5, "c": 1e-11}, VDDD).startswith(".model esd12_detector_m esd_detector_va ")


def test_spreading_resistance_from_the_body_current():
    body = np.linspace(0, 0.2, 11)
    assert chain.fit_rsub(body, -body / 4370) == pytest.approx(4370)
    with pytest.raises(FitError):
        chain.fit_rsub(body, body / 4370)


# the compiled module against its law

def test_compiled_chain_meets_its_law(tmp_path):
    osdi = spice.compile_va(spice.MODEL_DIR / "esd_chain.va", tmp_path)
    p = dict(KNOWN, tau=1e-9, gq=1e-9)
    deck = f"""chain module alone
{chain.card("esd_chain_m", "esd_chain_va", chain.CHAIN_PARAMETERS, p)} vs=0.05
.option reltol=1e-7 abstol=1e-15
Vdd vdda 0 3.0
Vdet det 0 2.2
Vg gate 0 0
N1 vdda det gate 0 on esd_chain_m
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vg -1 3 0.5
wrdata chain.dat i(vg) v(on)
.endc
.end
"""
    deck = deck.replace(" vs=0.05) vs=0.05", " vs=0.05)")
    spice.run(deck, tmp_path, "chain", osdi=[osdi], kit=False)
    data = spice.table(tmp_path / "chain.dat", "v-sweep")
    vg = data["v-sweep"]
    on = chain.switch(p, 3.0, 2.2)
    expected = (on * chain.pull_up(p, 3.0, vg) - (1 - on) * chain.pull_down(p, 3.0, vg) - vg / p["rpd"]
                - chain.knee(vg - 3.0, p["gp"], p["vj"]) + chain.knee(-vg, p["gn"], p["vj"]))
    assert np.allclose(data["v(on)"], on, rtol=1e-6)
    assert np.allclose(data["i(vg)"], expected, rtol=1e-5, atol=1e-12)


def test_compiled_body_drive_meets_its_law(tmp_path):
    osdi = spice.compile_va(spice.MODEL_DIR / "esd_body.va", tmp_path)
    p = dict(KNOWN, tau=1e-9, gq=0.0, rsub=4370.0)
    deck = f"""body module alone
{chain.card("esd_body_m", "esd_body_va", chain.BODY_PARAMETERS, p)}
.option reltol=1e-7 abstol=1e-15
Vdd vdda 0 3.0
Von on 0 0.8
Vb body 0 0
N1 vdda on body 0 esd_body_m
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vb 0 0.9 0.1
wrdata body.dat i(vb)
.endc
.end
"""
    spice.run(deck, tmp_path, "body", osdi=[osdi], kit=False)
    data = spice.table(tmp_path / "body.dat", "v-sweep")
    vb = data["v-sweep"]
    expected = 0.8 * chain.body_drive(p, 3.0, vb) - vb / 4370.0
    assert np.allclose(data["i(vb)"], expected, rtol=1e-5, atol=1e-12)


def test_compiled_detector_charges_with_its_time_constant(tmp_path):
    osdi = spice.compile_va(spice.MODEL_DIR / "esd_detector.va", tmp_path)
    deck = f"""detector module alone
{chain.detector_card({"r": 150e3, "c": 10e-12})}
Vdd vdda 0 pwl 0 0 1n 3.3
N1 vdda det 0 esd_detector_m
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 10n 10u 0 10n
wrdata det.dat v(det)
.endc
.end
"""
    spice.run(deck, tmp_path, "det", osdi=[osdi], kit=False)
    data = spice.table(tmp_path / "det.dat", "time")
    tau, _, offset = fitting.exponential_decay(data["time"], data["v(det)"], start=0.1e-6)
    assert tau == pytest.approx(1.5e-6, rel=0.01)
    assert offset == pytest.approx(3.3, abs=1e-3)


def test_a_deck_without_its_cell_include_is_refused(tmp_path, monkeypatch):
    from mirail.model import stress
    monkeypatch.setattr(stress, "BENCHES", tmp_path)
    (tmp_path / "plain.sp").write_text("plain\nR1 a 0 1\n.end\n")
    with pytest.raises(spice.SimulationError):
        stress.bench_deck("plain", ".include chip.spice")


def test_the_model_bench_fails_outside_signoff(tmp_path, monkeypatch):
    from mirail.model import bench
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(variable, raising=False)
    assert bench.main(["--dir", str(tmp_path)]) == 1


def test_a_failed_run_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("broken\nR1 a 0 nokit_model\n.op\n.end\n", tmp_path, "broken", kit=False)


def test_a_printed_value_is_read_once_and_a_missing_one_fails():
    assert spice.printed("x\ni(vdd) = -1.5e-10\n", "i(vdd)") == -1.5e-10
    with pytest.raises(spice.SimulationError):
        spice.printed("nothing here\n", "i(vdd)")

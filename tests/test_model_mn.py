import numpy as np
import pytest

from mirail.model import mn, spice

KNOWN = {
    "vth0": 0.72, "kbody": 0.32, "nbody": 0.07, "vclamp": 0.85, "eta": 0.007,
    "vsmooth": 0.16, "beta": 2.4, "vcrit": 1.7, "theta": 0.22, "msat": 6.0, "lambda": 0.05,
    "ioff": 0.1, "vslope": 0.032, "mknee": 0.6, "vfold": 3.7, "vspread": 0.5,
    "isd": 2.5e-16, "iss": 2.4e-16, "vjun": 0.0263, "rjun": 6.7,
    "cgs": 6.6e-12, "cgd": 1.2e-12, "cdb": 0.7e-12, "csb": 1.0e-12,
}


def synthetic(params):
    """Curves on the grid of runs(), made from the law."""
    drain = np.arange(mn.DRAIN_START, mn.DRAIN_STOP + mn.DRAIN_STEP / 2, mn.DRAIN_STEP)
    sweeps = []
    for body in mn.BODIES:
        for gate in mn.GATES:
            current, bulk = mn.law(params, drain, gate, body)
            sweeps.append(np.column_stack([drain, np.full_like(drain, gate),
                                           np.full_like(drain, body), current, bulk]))
    tied = []
    for body in mn.BODIES:
        current, bulk = mn.law(params, drain, drain, body)
        tied.append(np.column_stack([drain, drain, np.full_like(drain, body), current, bulk]))
    caps = []
    for vd in mn.CAP_DRAINS:
        for vg in mn.CAP_GATES:
            caps.append([vd, vg, 0.0, params["cgs"] + params["cgd"], params["cgd"], params["cdb"],
                         params["cdb"] + params["csb"], 0.0])
    for vb in mn.CAP_BODIES:
        caps.append([0.0, 0.0, vb, params["cgs"] + params["cgd"], params["cgd"], params["cdb"],
                     params["cdb"] + params["csb"], 0.0])
    return {"sweep": np.vstack(sweeps), "tied": np.vstack(tied), "cap": np.array(caps)}


# recovery of known parameters

@pytest.fixture(scope="module")
def known_fit():
    return mn.fit(synthetic(KNOWN))


def test_fit_recovers_known_curves(known_fit):
    assert known_fit["rms"] < 1e-3
    assert known_fit["worst"] < 1e-2
    fitted = known_fit["params"]
    for name in ("vth0", "beta", "vcrit", "kbody", "isd", "iss", "vjun", "rjun"):
        assert fitted[name] == pytest.approx(KNOWN[name], rel=0.1), name
    for name in mn.CAP_PARAMETERS:
        assert fitted[name] == pytest.approx(KNOWN[name], rel=1e-9), name


def test_fit_follows_doubled_current(known_fit):
    doubled = dict(KNOWN, beta=2 * KNOWN["beta"], ioff=2 * KNOWN["ioff"])
    result = mn.fit(synthetic(doubled))
    assert result["rms"] < 1e-3
    assert result["params"]["beta"] / known_fit["params"]["beta"] == pytest.approx(2, rel=0.1)


def test_reverse_channel_with_gate_up():
    current, _ = mn.law(KNOWN, -1.0, 2.0, 0.0)
    assert -2.5 < current < -1.5


def test_law_is_odd_in_drain_and_source():
    forward, _ = mn.law(KNOWN, 1.3, 2.0, 0.0)
    reverse, _ = mn.law(KNOWN, 0.0, 2.0, 0.0, vs=1.3)
    # the junctions differ in saturation current, so compare with the body at the lower end
    assert reverse == pytest.approx(-forward, rel=1e-3)


# bad curves

def test_missing_curves_raise():
    curves = synthetic(KNOWN)
    del curves["tied"]
    with pytest.raises(mn.FitError):
        mn.fit(curves)
    with pytest.raises(mn.FitError):
        mn.fit(None)


def test_empty_curves_raise():
    curves = synthetic(KNOWN)
    curves["sweep"] = np.empty((0, 5))
    with pytest.raises(mn.FitError):
        mn.fit(curves)


@pytest.mark.parametrize("garble", ["nan", "columns", "text", "short"])
def test_garbled_curves_raise(garble):
    curves = synthetic(KNOWN)
    if garble == "nan":
        curves["sweep"][100, 3] = np.nan
    elif garble == "columns":
        curves["sweep"] = curves["sweep"][:, :4]
    elif garble == "text":
        curves["cap"] = "cgg cgd"
    else:
        curves["tied"] = curves["tied"][:5]
    with pytest.raises(mn.FitError):
        mn.fit(curves)


def test_non_monotonic_curve_raises():
    curves = synthetic(KNOWN)
    sweeps = curves["sweep"]
    curve = (sweeps[:, 1] == 2.5) & (sweeps[:, 2] == 0.4)
    rows = np.where(curve)[0]
    sweeps[rows[100]], sweeps[rows[101]] = sweeps[rows[101]].copy(), sweeps[rows[100]].copy()
    with pytest.raises(mn.FitError):
        mn.fit(curves)


def test_current_of_wrong_sign_raises():
    curves = synthetic(KNOWN)
    curves["tied"][:, 3] *= -1
    with pytest.raises(mn.FitError):
        mn.fit(curves)


# extracted path

def path(params):
    drain = np.linspace(0.6, 2.6, 41)
    current, _ = mn.law(params, drain, drain, 0.0)
    keep = (current >= 0.05) & (current <= 1.5)
    return drain[keep], drain[keep], current[keep]


def test_refit_path_finds_scale():
    vd, vg, current = path(dict(KNOWN, beta=1.25 * KNOWN["beta"], ioff=1.25 * KNOWN["ioff"]))
    result = mn.refit_path(KNOWN, vd, vg, current)
    assert result["scale"] == pytest.approx(1.25, rel=1e-4)
    assert result["shift"] == 0.0
    assert result["worst"] < 1e-5


def test_refit_path_finds_threshold_shift():
    vd, vg, current = path(dict(KNOWN, beta=0.8 * KNOWN["beta"], ioff=0.8 * KNOWN["ioff"],
                                vth0=KNOWN["vth0"] + 0.05))
    result = mn.refit_path(KNOWN, vd, vg, current)
    assert result["scale"] == pytest.approx(0.8, rel=1e-3)
    assert result["shift"] == pytest.approx(0.05, abs=1e-3)
    assert result["worst"] < 1e-4


def test_refit_path_rejects_bad_paths():
    vd, vg, current = path(KNOWN)
    with pytest.raises(mn.FitError):
        mn.refit_path(KNOWN, [], [], [])
    with pytest.raises(mn.FitError):
        mn.refit_path(KNOWN, vd, vg[:-1], current)
    with pytest.raises(mn.FitError):
        mn.refit_path(KNOWN, vd, vg, current * 1e-3)
    bad = current.copy()
    bad[3] = np.inf
    with pytest.raises(mn.FitError):
        mn.refit_path(KNOWN, vd, vg, bad)


# card

def test_card_names_every_parameter():
    text = mn.card(KNOWN)
    assert text.startswith(".model esd_mn_m esd_mn_va (")
    for name in mn.PARAMETERS:
        assert f" {name}=" in text
    with pytest.raises(mn.FitError):
        mn.card({key: value for key, value in KNOWN.items() if key != "beta"})


# compiled module against the law, no kit

BIASES = ((0.0, 0.0), (2.0, 0.0), (4.5, 0.7), (1.0, 0.4))


def test_compiled_module_matches_law(tmp_path):
    osdi = spice.compile_va(spice.MODEL_DIR / "esd_mn.va", tmp_path.resolve())
    lines = ["esd_mn_va against its law", mn.card(KNOWN), "Vd d 0 0"]
    for number, (gate, body) in enumerate(BIASES):
        lines += [f"Vg{number} g{number} 0 {gate}", f"Vb{number} b{number} 0 {body}",
                  f"Vm{number} d d{number} 0",
                  f"N{number} d{number} g{number} b{number} 0 esd_mn_m"]
    # Tight tolerances keep the solver's own error well below the comparison's. ngspice still
    # puts its gmin of 1 pS across the junctions, so body currents are compared to 10 pA.
    lines += [".options reltol=1e-9 abstol=1e-18 vntol=1e-15", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=15", "dc vd -2 5 0.25",
              "wrdata mn.dat " + " ".join(f"i(vm{n}) i(vb{n})" for n in range(len(BIASES))),
              ".endc", ".end"]
    spice.run("\n".join(lines) + "\n", tmp_path, "mn", osdi=[osdi], kit=False)
    table = spice.table(tmp_path / "mn.dat", "v-sweep")
    drain = table["v-sweep"]
    assert len(drain) == 29
    for number, (gate, body) in enumerate(BIASES):
        current, bulk = mn.law(KNOWN, drain, gate, body)
        assert table[f"i(vm{number})"] == pytest.approx(current, rel=1e-6, abs=1e-15)
        assert -table[f"i(vb{number})"] == pytest.approx(bulk, rel=1e-6, abs=1e-11)

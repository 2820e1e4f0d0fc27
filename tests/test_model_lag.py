import math

import pytest

from mirail.model import bench, core, spice
from mirail.model.clamps import VDDD


def fake_edge(monkeypatch, crossing_of_tau):
    """The lag fit's edge runs, with the gate's crossing a given function of the lag."""
    lags = []
    monkeypatch.setattr(bench, "chain_cards", lambda trial: trial["parts"]["tau"])
    monkeypatch.setattr(bench, "write_cards", lambda path, cards: lags.append(cards[-1]) or path)
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: None)
    monkeypatch.setattr(spice, "table", lambda *args: {"time": None, "v(xclamp.gate)": None})
    monkeypatch.setattr(bench, "model_lines", lambda cards: "")
    monkeypatch.setattr(core, "edge_deck", lambda *args: "")
    monkeypatch.setattr(core, "gate_crossing", lambda *args: crossing_of_tau(lags[-1]))
    return lags


def fitted(target):
    return {"clamp": VDDD, "parts": {}, "target": target}


def test_a_lag_that_moves_the_gate_is_bisected(monkeypatch, tmp_path):
    fake_edge(monkeypatch, lambda tau: 0.3e-9 + tau)
    tau, crossing = bench.fit_tau(tmp_path, fitted(0.8e-9), [], None)
    assert tau == pytest.approx(0.5e-9, rel=0.05)
    assert crossing == pytest.approx(0.8e-9, rel=0.05)


def test_a_gate_that_needs_no_lag_keeps_the_shortest(monkeypatch, tmp_path):
    # the gate crosses 6 ps before the netlist's time whatever the lag
    lags = fake_edge(monkeypatch, lambda tau: 0.481e-9)
    tau, crossing = bench.fit_tau(tmp_path, fitted(0.487e-9), [], None)
    assert tau == bench.TAU_RANGE[0]
    assert crossing == pytest.approx(0.481e-9)
    assert lags == [bench.TAU_RANGE[0]]


def test_a_gate_late_at_the_shortest_lag_keeps_the_shortest(monkeypatch, tmp_path):
    fake_edge(monkeypatch, lambda tau: 0.6e-9 + tau)
    tau, _ = bench.fit_tau(tmp_path, fitted(0.487e-9), [], None)
    assert tau == bench.TAU_RANGE[0]


def test_a_gate_early_beyond_the_tolerance_is_bisected(monkeypatch, tmp_path):
    # 0.1 ns early at the shortest lag: the lag is fitted, and ends at the longest it may take
    fake_edge(monkeypatch, lambda tau: 0.387e-9 + 1e-3 * tau)
    tau, _ = bench.fit_tau(tmp_path, fitted(0.487e-9), [], None)
    assert math.log(tau) == pytest.approx(math.log(bench.TAU_RANGE[1]), abs=0.01)

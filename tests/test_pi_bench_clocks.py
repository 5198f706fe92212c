"""Bench clocks of the interpolator benches, nominal and degraded, and the worst over the pi bench's cases."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pi as pi_bench  # noqa: E402
from flexreach import pi_phase  # noqa: E402

# The text bench_clocks() wrote before it took parameters; the lane and other benches use it.
NOMINAL = ("* bench clocks\n"
           "Vsrc_ck_i src_ck_i 0 sin(0.5 0.2 6.4e+09 0 0 0)\nRsrc_ck_i src_ck_i ck_i 50\n"
           "Vsrc_ck_q src_ck_q 0 sin(0.5 0.2 6.4e+09 0 0 -90)\nRsrc_ck_q src_ck_q ck_q 50\n"
           "Vsrc_ck_ib src_ck_ib 0 sin(0.5 0.2 6.4e+09 0 0 180)\nRsrc_ck_ib src_ck_ib ck_ib 50\n"
           "Vsrc_ck_qb src_ck_qb 0 sin(0.5 0.2 6.4e+09 0 0 90)\nRsrc_ck_qb src_ck_qb ck_qb 50\n")

SOURCE = re.compile(r"^Vsrc_(\w+) src_\1 0 sin\((\S+) (\S+) (\S+) 0 0 (\S+)\)$")
RESISTOR = re.compile(r"^Rsrc_(\w+) src_\1 \1 (\S+)$")


def parsed(text):
    """Each line's common mode, amplitude, frequency, phase and source resistance, by clock name."""
    clocks = {}
    for line in text.splitlines()[1:]:
        source, resistor = SOURCE.match(line), RESISTOR.match(line)
        if source:
            clocks.setdefault(source.group(1), {}).update(
                zip(("common_mode", "amplitude", "frequency", "phase"), map(float, source.group(2, 3, 4, 5))))
        elif resistor:
            clocks.setdefault(resistor.group(1), {})["ohms"] = float(resistor.group(2))
        else:
            raise AssertionError(f"unexpected line {line!r}")
    return clocks


def lag_deg(clocks, name):
    """How far a line lags ck_i, from its sine sampled over a period, in degrees 0..360."""
    time = np.linspace(0, pi_phase.PERIOD, 3601, endpoint=False)

    def wave(line):
        return line["amplitude"] * np.sin(2 * np.pi * line["frequency"] * time + np.radians(line["phase"]))

    reference, other = wave(clocks["ck_i"]), wave(clocks[name])
    # the lag that best lines the line up with ck_i, one tenth of a degree a sample
    shifts = [np.sum(reference * np.roll(other, -shift)) for shift in range(len(time))]
    return np.argmax(shifts) * 360.0 / len(time)


def test_default_clocks_are_unchanged():
    assert pi_phase.bench_clocks() == NOMINAL
    assert pi_phase.bench_clocks(0.5, 0.2, 50, 0.0) == NOMINAL


@pytest.mark.parametrize("error, q_phase, qb_phase, q_lag", [(3.0, -87, 93, 87), (-3.0, -93, 87, 93)])
def test_degraded_clocks(error, q_phase, qb_phase, q_lag):
    text = pi_phase.bench_clocks(common_mode=0.42, amplitude=0.16, source_ohms=200, quadrature_deg=error)
    clocks = parsed(text)
    assert sorted(clocks) == ["ck_i", "ck_ib", "ck_q", "ck_qb"]
    for line in clocks.values():
        assert line["common_mode"] == 0.42
        assert line["amplitude"] == 0.16
        assert line["frequency"] == 6.4e9
        assert line["ohms"] == 200
    assert {name: line["phase"] for name, line in clocks.items()} == {
        "ck_i": 0, "ck_q": q_phase, "ck_ib": 180, "ck_qb": qb_phase}
    assert lag_deg(clocks, "ck_q") == pytest.approx(q_lag, abs=0.05)
    assert lag_deg(clocks, "ck_ib") == pytest.approx(180, abs=0.05)
    assert lag_deg(clocks, "ck_qb") == pytest.approx(q_lag + 180, abs=0.05)


def test_nominal_lags_are_a_quarter_period():
    clocks = parsed(NOMINAL)
    assert [lag_deg(clocks, name) for name in ("ck_q", "ck_ib", "ck_qb")] == pytest.approx([90, 180, 270], abs=0.05)


@pytest.mark.parametrize("arguments", [
    {"amplitude": 0}, {"amplitude": -0.16}, {"source_ohms": 0}, {"source_ohms": -200},
    {"common_mode": 0.1, "amplitude": 0.16}, {"common_mode": float("nan")}, {"quadrature_deg": float("inf")},
    {"amplitude": None}, {"source_ohms": "200"}, {"quadrature_deg": True}])
def test_garbled_clocks_fail(arguments):
    with pytest.raises(ValueError):
        pi_phase.bench_clocks(**arguments)


def test_bench_cases_hold_both_signs_and_the_nominal_clock():
    cases = dict(pi_bench.CASES)
    assert list(cases) == ["nominal", "degraded_plus3", "degraded_minus3"]
    assert pi_phase.bench_clocks(**cases["nominal"]) == NOMINAL
    for name, error in (("degraded_plus3", 3.0), ("degraded_minus3", -3.0)):
        assert cases[name] == {"common_mode": 0.42, "amplitude": 0.16, "source_ohms": 200, "quadrature_deg": error}


def figures(inl, min_step, max_step=7.0, dnl=1.5):
    return {"inl_deg": inl, "min_step_deg": min_step, "max_step_deg": max_step, "dnl_deg": dnl, "supply_ma": 0.8}


def test_worst_takes_the_largest_inl_and_the_smallest_step_in_both_orders():
    nominal, degraded = figures(2.5, 4.5, 7.5, 1.9), figures(4.0, 3.2, 7.1, 2.4)
    for order in (("nominal", "degraded"), ("degraded", "nominal")):
        cases = {name: {"nominal": nominal, "degraded": degraded}[name] for name in order}
        found = pi_bench.worst(cases)
        assert found["inl_deg"] == (4.0, "degraded")
        assert found["min_step_deg"] == (3.2, "degraded")
        assert found["max_step_deg"] == (7.5, "nominal")
        assert found["dnl_deg"] == (2.4, "degraded")


def test_worst_keeps_the_case_that_holds_each_figure():
    cases = {"nominal": figures(5.0, 1.0), "degraded_plus3": figures(3.0, 4.0), "degraded_minus3": figures(6.0, 2.0)}
    found = pi_bench.worst(cases)
    assert found["inl_deg"] == (6.0, "degraded_minus3")
    assert found["min_step_deg"] == (1.0, "nominal")
    # a step back is the worst step, not the one nearest zero
    cases["degraded_plus3"]["min_step_deg"] = -0.5
    assert pi_bench.worst(cases)["min_step_deg"] == (-0.5, "degraded_plus3")


def test_worst_fails_on_a_missing_or_broken_case():
    with pytest.raises(ValueError):
        pi_bench.worst({})
    broken = figures(3.0, 4.0)
    del broken["min_step_deg"]
    with pytest.raises(ValueError):
        pi_bench.worst({"nominal": figures(2.0, 4.0), "degraded_plus3": broken})
    with pytest.raises(ValueError):
        pi_bench.worst({"nominal": figures(2.0, 4.0), "degraded_plus3": figures(float("nan"), 4.0)})

"""Slicer first-stage fit against known answers"""
import dataclasses
import math

import numpy as np
import pytest

from benches import slicer_lag as lag

VDDQ = 1.2


def known_level(tau_ps, clamp_v, read_ps, vref=0.67, offset=2e-3, high=False):
    """Return a Level whose leads and decision delay a stage of this tau, clamp and read instant gives."""
    if high:
        far, near, small = (lag.FAR_HIGH, vref + 0.035), (vref - 0.12, vref + 0.035), (vref - 0.12, vref + 0.015)
    else:
        far, near, small = (VDDQ, vref - 0.035), (vref + 0.12, vref - 0.035), (vref + 0.12, vref - 0.015)
    level = lag.Level(vref=vref, offset=offset, delay_ps=0.0, ramp=(0.4 * VDDQ, VDDQ), far=far, near=near, small=small,
                      lead_far_ps=1.0, lead_near_ps=1.0, lead_small_ps=1.0)
    leads = lag.model_leads(level, tau_ps, clamp_v)
    lead_far, lead_near, lead_small, read_at_zero = (float(value) for value in leads[:4])

    # A decision delay of d moves the read instant by d, and every lead by -d
    delay = read_ps - read_at_zero
    return dataclasses.replace(level, delay_ps=delay, lead_far_ps=lead_far - delay, lead_near_ps=lead_near - delay,
                               lead_small_ps=lead_small - delay)


def test_stage_settles_on_its_time_constant_and_clamp():
    print("slicer_lag: a step from beyond the clamp crosses at tau ln((clamp + m) / m)")
    time = np.arange(0.0, 2000.0, 0.5)
    drive = np.where(time < 100.0, 0.5, -0.035)
    drive[200] = 0.5
    y = lag.settle(time, drive, 150.0, 0.3)
    assert y[0] == pytest.approx(0.3)
    crossing = lag.first_crossing(time, y, rising=False)[0]
    assert crossing == pytest.approx(100.5 + 150.0 * math.log(0.335 / 0.035), abs=0.5)
    assert lag.first_crossing(time, np.full_like(time, 0.1), rising=False)[0] == math.inf


@pytest.mark.parametrize("tau, clamp, read, high", [(340.0, 0.28, 90.0, False), (220.0, 0.39, 0.0, True),
                                                    (120.0, 0.45, -60.0, False), (100.0, 0.08, 20.0, False)])
def test_fit_recovers_a_known_stage(tau, clamp, read, high):
    print(f"slicer_lag: leads made by tau {tau} ps, clamp {clamp} V, read {read} ps are fitted back")
    level = known_level(tau, clamp, read, vref=1.03 if high else 0.67, high=high)
    stage = lag.fit_level("l", level)
    print(f"fitted tau {stage.tau_ps:.1f} ps, clamp {stage.clamp_v * 1e3:.1f} mV, read {stage.read_ps:.1f} ps")
    assert stage.tau_ps == pytest.approx(tau, rel=0.02)
    assert stage.clamp_v == pytest.approx(clamp, rel=0.02)
    assert stage.read_ps == pytest.approx(read, abs=3.0)
    assert stage.lead_far_ps == pytest.approx(level.lead_far_ps, abs=1.0)
    assert stage.lead_near_ps == pytest.approx(level.lead_near_ps, abs=1.0)
    assert stage.lead_small_ps == pytest.approx(level.lead_small_ps, abs=1.0)
    assert (stage.rising_ps + stage.falling_ps) / 2 == pytest.approx(level.delay_ps, abs=1.0)


def test_fit_returns_every_level():
    print("slicer_lag: the fit names three time constants, clamps and read instants")
    levels = {"h": known_level(220.0, 0.39, 0.0, vref=1.03, high=True), "m": known_level(260.0, 0.3, 40.0, vref=0.85),
              "l": known_level(340.0, 0.28, 90.0)}
    params = lag.fit(levels)
    assert sorted(params) == sorted(f"slicer_{kind}_{name}_{unit}" for name in "hml"
                                    for kind, unit in (("tau", "ps"), ("clamp", "v"), ("read", "ps")))
    assert params["slicer_tau_m_ps"] == pytest.approx(260.0, rel=0.02)


def test_worst_miss_in_either_order():
    print("slicer_lag: the worst miss is found whatever the order of the rows")
    rows = [("l_far", 676.0, 670.0), ("l_near", 419.0, 431.5), ("h_far", 552.0, 549.0)]
    assert lag.worst_miss(rows) == ("l_near", pytest.approx(12.5))
    assert lag.worst_miss(rows[::-1]) == ("l_near", pytest.approx(12.5))
    assert lag.worst_miss(rows + [("m_far", 500.0, math.inf)])[0] == "m_far"
    with pytest.raises(ValueError, match="no leads"):
        lag.worst_miss([])


def test_fit_fails_a_lag_that_no_stage_gives():
    print("slicer_lag: a far lead below the near lead cannot be fitted within the tolerance, and fails")
    level = known_level(340.0, 0.28, 90.0)
    level = dataclasses.replace(level, lead_far_ps=level.lead_near_ps - 60.0)
    with pytest.raises(RuntimeError, match="misses"):
        lag.fit({"h": known_level(220.0, 0.39, 0.0, vref=1.03, high=True), "m": known_level(260.0, 0.3, 40.0, vref=0.85),
                 "l": level})


@pytest.mark.parametrize("change, message", [({"lead_near_ps": math.nan}, "finite"),
                                             ({"far": (VDDQ,)}, "finite"),
                                             ({"offset": "2 mV"}, "finite"),
                                             ({"near": (0.8, 0.9)}, "does not cross"),
                                             ({"ramp": (0.9, 1.2)}, "does not cross"),
                                             ({"lead_far_ps": -5.0}, "positive")])
def test_fit_refuses_garbled_levels(change, message):
    print(f"slicer_lag: a level with {change} fails")
    level = dataclasses.replace(known_level(340.0, 0.28, 90.0), **change)
    with pytest.raises(ValueError, match=message):
        lag.fit_level("l", level)


def test_fit_refuses_a_missing_level():
    print("slicer_lag: the fit needs all three levels")
    with pytest.raises(ValueError, match="no level m"):
        lag.fit({"h": known_level(220.0, 0.39, 0.0, vref=1.03, high=True), "l": known_level(340.0, 0.28, 90.0)})
    with pytest.raises(TypeError):
        lag.Level(vref=0.67, offset=0.0, delay_ps=-200.0)


def test_cases_step_each_vref_from_far_and_near():
    print("slicer_lag: low and middle step down from VDDQ and 120 mV above, high up from 0.45 V and 120 mV below")
    steps = {step[0]: step for step in lag.cases({"h": 1.03, "m": 0.85, "l": 0.67}, VDDQ)}
    assert sorted(steps) == ["h_far", "h_near", "h_small", "l_far", "l_near", "l_small", "m_far", "m_near", "m_small"]
    assert steps["l_far"][2:] == (VDDQ, pytest.approx(0.635), 0)
    assert steps["m_near"][2:] == (pytest.approx(0.97), pytest.approx(0.815), 0)
    assert steps["h_far"][2:] == (0.45, pytest.approx(1.065), 1)
    assert steps["h_near"][2:] == (pytest.approx(0.91), pytest.approx(1.065), 1)
    assert steps["l_small"][2:] == (pytest.approx(0.79), pytest.approx(0.655), 0)
    assert steps["h_small"][2:] == (pytest.approx(0.91), pytest.approx(1.045), 1)


def fake_rounds(needed_s, shift_s):
    """Return a stand-in for the overdrive bench's round: a lead of the try plus a fixed shift reads right at or
    above the needed lead."""
    calls = []

    def run_round(context, steps, tries, name, index, hold):
        calls.append(name)
        leads = np.asarray(tries) + shift_s
        return leads, np.zeros(len(leads)), (leads >= needed_s).astype(int), 0
    return run_round, calls


def test_leads_bisected_in_lockstep(monkeypatch):
    print("slicer_lag: six cases bisected together for a fixed count of rounds")
    needed = np.array([676e-12, 419e-12, 600e-12, 380e-12, 552e-12, 325e-12])
    run_round, calls = fake_rounds(needed, 35e-12)
    monkeypatch.setattr(lag.overdrive, "run_round", run_round)
    found = lag.measured_leads(None, [(f"case{k}", 0.7, 1.2, 0.6, 0) for k in range(6)])
    assert len(calls) == lag.ROUNDS
    width = (lag.LEAD_SPAN[1] - lag.LEAD_SPAN[0]) / 2 ** lag.ROUNDS
    assert np.all(np.abs(found - needed) <= width)


def test_lead_outside_the_span_fails(monkeypatch):
    print("slicer_lag: a lead past the span's end fails")
    run_round, _ = fake_rounds(np.array([1.5e-9, 400e-12]), 35e-12)
    monkeypatch.setattr(lag.overdrive, "run_round", run_round)
    with pytest.raises(RuntimeError, match="no lead between .* for far"):
        lag.measured_leads(None, [("far", 0.7, 1.2, 0.6, 0), ("near", 0.7, 0.82, 0.6, 0)])

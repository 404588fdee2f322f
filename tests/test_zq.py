"""ZQ block measurements"""
import pathlib

import numpy as np
import pytest

from benches import zq

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "zq"
VDD = 1.2


def ramp_results(offset, lag=0.0):
    """Return the bench's decision inputs and what a comparator with this offset decides.

    lag delays each flip by that much input in the ramp's own direction, as hysteresis would.
    """
    levels = np.array(zq.ramp_levels()) * 1e-3
    ramp = zq.RAMP_STEPS + 1
    results = (levels + offset > 0).astype(int)
    up = slice(zq.PROBES, zq.PROBES + ramp)
    down = slice(zq.PROBES + ramp, None)
    results[up] = (levels[up] + offset - lag > 0).astype(int)
    results[down] = (levels[down] + offset + lag > 0).astype(int)
    return levels, results


# offset from the ramps

@pytest.mark.parametrize("offset", [3.0e-3, -2.6e-3, 0.0, 7.1e-3, 12.4e-3, -14.2e-3])
def test_offset_from_known_ramp(offset):
    print(f"offset {offset * 1e3:.1f} mV")
    levels, results = ramp_results(offset)
    found = zq.ramp_offset(levels, results)
    step = 2 * zq.RAMP_MV * 1e-3 / zq.RAMP_STEPS
    assert found["offset"] == pytest.approx(offset, abs=step / 2 + 1e-12)
    assert abs(found["hysteresis"]) <= step + 1e-12


def test_offset_sign_follows_the_decision_sense():
    levels, results = ramp_results(4e-3)
    assert zq.ramp_offset(levels, results)["offset"] > 3e-3
    levels, results = ramp_results(-4e-3)
    assert zq.ramp_offset(levels, results)["offset"] < -3e-3


def test_hysteresis_is_split_evenly():
    levels, results = ramp_results(1e-3, lag=2e-3)
    found = zq.ramp_offset(levels, results)
    step = 2 * zq.RAMP_MV * 1e-3 / zq.RAMP_STEPS
    assert found["offset"] == pytest.approx(1e-3, abs=step / 2)
    assert found["hysteresis"] == pytest.approx(4e-3, abs=step)


def test_probe_errors_counted():
    levels, results = ramp_results(0.0)
    results[:zq.PROBES] = 1 - results[:zq.PROBES]
    assert zq.ramp_offset(levels, results)["probe_errors"] == zq.PROBES


def test_offset_outside_the_ramp_fails():
    levels, results = ramp_results(30e-3)
    with pytest.raises(ValueError):
        zq.ramp_offset(levels, results)


def test_garbled_decisions_fail():
    levels, results = ramp_results(0.0)
    middle = zq.PROBES + zq.RAMP_STEPS // 2
    results[middle + 10] = 0
    with pytest.raises(ValueError):
        zq.ramp_offset(levels, results)


def test_toggles_near_the_flip_are_counted():
    levels, results = ramp_results(1e-3)
    up = np.nonzero(results[zq.PROBES:zq.PROBES + zq.RAMP_STEPS + 1])[0][0] + zq.PROBES
    results[up] = 0
    results[up - 1] = 1
    found = zq.ramp_offset(levels, results)
    assert found["offset"] == pytest.approx(1e-3, abs=zq.RAMP_MV * 1e-3 / zq.RAMP_STEPS)


def test_ramp_that_never_flips_fails():
    levels, results = ramp_results(0.0)
    results[:] = 1
    with pytest.raises(ValueError):
        zq.ramp_offset(levels, results)


def test_short_or_unequal_ramp_fails():
    levels, results = ramp_results(0.0)
    with pytest.raises(ValueError):
        zq.ramp_offset(levels[:-1], results[:-1])
    with pytest.raises(ValueError):
        zq.ramp_offset(levels, results[:-1])


def test_threshold_rejects_a_reversed_ramp():
    ramp = np.linspace(-0.01, 0.01, 11)
    with pytest.raises(ValueError):
        zq.threshold(ramp[::-1], (ramp > 0).astype(int)[::-1], True)
    with pytest.raises(ValueError):
        zq.threshold(ramp, (ramp < 0).astype(int), True)


# decisions from waveforms

def waves(differences, delay):
    """Return clock, out, node and target waves for the given inputs and clock-to-out delay."""
    count = len(differences)
    time = np.arange(0, zq.SETTLE + count * zq.PERIOD + 5e-9, 10e-12)
    clk = np.zeros_like(time)
    out = np.zeros_like(time)
    node = np.full_like(time, 0.6)
    for k, difference in enumerate(differences):
        rise = zq.SETTLE + k * zq.PERIOD
        clk[(time >= rise) & (time < rise + zq.HIGH)] = VDD
        node[time >= rise - 5e-9] = 0.6 + difference
        out[time >= rise + delay] = VDD if difference > 0 else 0.0
    return time, clk, out, node, np.full_like(time, 0.6)


def test_decisions_and_delay_from_waves():
    differences = [0.01, -0.01, 0.01, -0.01, 0.002]
    time, clk, out, node, target = waves(differences, 0.7e-9)
    found, results, delays = zq.decisions(time, clk, out, node, target, len(differences), VDD)
    print("decisions", results, "delays", delays)
    assert np.allclose(found, differences, atol=1e-6)
    assert list(results) == [1, 0, 1, 0, 1]
    assert delays[0] is None
    assert all(d == pytest.approx(0.7e-9, abs=20e-12) for d in delays[1:])


def test_decision_left_between_levels_fails():
    time, clk, out, node, target = waves([0.01, -0.01], 0.7e-9)
    out[time > zq.SETTLE + zq.PERIOD] = VDD / 2
    with pytest.raises(ValueError):
        zq.decisions(time, clk, out, node, target, 2, VDD)


def test_missing_clock_edge_fails():
    time, clk, out, node, target = waves([0.01, -0.01], 0.7e-9)
    clk[time > zq.SETTLE + zq.PERIOD / 2] = 0.0
    with pytest.raises(ValueError):
        zq.decisions(time, clk, out, node, target, 2, VDD)


# taps and searches

def test_tap_errors():
    vddq = 1.14
    taps = {f"ref_{tap}": zq.tap_ratio(tap) * vddq for tap in zq.TAPS}
    assert all(abs(e) < 1e-9 for e in zq.tap_errors(taps, vddq).values())
    taps["ref_t80"] *= 1.001
    taps["ref_t40"] *= 0.998
    errors = zq.tap_errors(taps, vddq)
    assert errors["t80"] == pytest.approx(0.1, rel=1e-6)
    assert errors["t40"] == pytest.approx(-0.2, rel=1e-6)
    assert errors["t50"] == pytest.approx(0.0, abs=1e-9)


def test_tap_targets_sit_above_their_levels():
    for tap in zq.TAPS:
        shift = zq.tap_ratio(tap) - zq.TAP_LEVEL[tap]
        assert 0 < shift < 0.01, tap


def test_missing_tap_fails():
    taps = {f"ref_{tap}": zq.tap_ratio(tap) for tap in zq.TAPS}
    del taps["ref_t60"]
    with pytest.raises(ValueError):
        zq.tap_errors(taps, 1.0)
    taps["ref_t60"] = float("nan")
    with pytest.raises(ValueError):
        zq.tap_errors(taps, 1.0)


def test_weak_search_pull_up_and_pull_down():
    rising = [0.50 + 0.01 * code for code in range(16)]
    assert zq.weak_search(rising, 0.575, True) == 7
    assert zq.weak_search(rising[::-1], 0.575, False) == 7
    assert zq.weak_search(rising[::-1], 0.555, False) == 9
    assert zq.weak_search(rising, 0.40, True) == 0
    assert zq.weak_search(rising, 0.70, True) == 15
    with pytest.raises(ValueError):
        zq.weak_search(rising[:15], 0.575, True)


# replica tables

def test_iv_table_reads_the_grid():
    amps = zq.iv_table(CASES / "iv_pu_240.txt", 1.2, False)
    assert len(amps) == zq.IV_POINTS
    assert amps[12] == pytest.approx(0.6 / 240, rel=1e-6)
    assert amps[0] > amps[-1]
    down = zq.iv_table(CASES / "iv_pu_240.txt", 1.2, True)
    assert down[0] == pytest.approx(-amps[0])


@pytest.mark.parametrize("name", ["iv_short.txt", "iv_garbled.txt", "absent.txt"])
def test_bad_iv_table_fails(name):
    with pytest.raises((ValueError, OSError)):
        zq.iv_table(CASES / name, 1.2, False)


def test_iv_table_on_another_supply_fails():
    with pytest.raises(ValueError):
        zq.iv_table(CASES / "iv_pu_240.txt", 1.14, False)


def test_missing_printed_value_fails():
    with pytest.raises(ValueError):
        zq.require({"ref_t40": 0.48}, "ref_t50")
    with pytest.raises(ValueError):
        zq.require({"ref_t50": float("nan")}, "ref_t50")


def test_ramp_centres_on_the_measured_taps():
    """A divider that sits 60 mV off its ratios still gets a ramp across each tap, and the nominal
    ratios stand in only when no taps are given."""
    vddq = 1.2
    taps_v = {f"ref_{tap}": zq.tap_ratio(tap) * vddq - 0.06 for tap in zq.TAPS}
    deck = zq.offset_deck("header.spice", "cells.spice", 1.2, vddq, "ramp.txt", taps_v=taps_v)
    ramp = next(line for line in deck.splitlines() if line.startswith("vramp"))
    values = [float(value) for value in ramp.split("pwl(")[1].rstrip(")").split()[1::2]]
    for tap in zq.TAPS:
        centre = taps_v[f"ref_{tap}"]
        assert any(abs(value - centre) < 1e-6 for value in values)
        assert min(abs(value - zq.tap_ratio(tap) * vddq) for value in values) > 0.04
    nominal = zq.offset_deck("header.spice", "cells.spice", 1.2, vddq, "ramp.txt")
    ramp = next(line for line in nominal.splitlines() if line.startswith("vramp"))
    values = [float(value) for value in ramp.split("pwl(")[1].rstrip(")").split()[1::2]]
    assert any(abs(value - zq.tap_ratio("t50") * vddq) < 1e-6 for value in values)


def test_offset_deck_writes_times_with_twelve_digits():
    deck = zq.offset_deck("header.spice", "cells.spice", 1.2, 1.2, "ramp.txt")
    control = deck.split(".control")[1]
    assert control.index("set numdgt=12") < control.index("tran ")
    assert f"0 {zq.MAX_STEP_NS}n" in control


# bracketed ramps

def run_rules(offsets_mv, lag_mv=0.0):
    """Drive the bracketed ramps' rules with a comparator per target and return each decision.

    A comparator decides high when level + offset > 0, and lag moves its threshold against the last
    decision, as the latch's memory would.
    """
    rules = zq.BracketedRamps()
    steps, previous = [], None
    while True:
        tap, phase, level = rules.state()
        memory = 0.0 if previous is None else (lag_mv if previous == 0 else -lag_mv)
        decision = int(level + offsets_mv[tap] - memory > 0)
        steps.append((tap, phase, level, decision))
        previous = decision
        if not rules.advance(decision):
            return steps


def last_ramp(steps, tap, phase):
    """Return the levels and decisions of one target's ramp in one direction from its last start."""
    mine = [(level, decision) for index, step, level, decision in steps if index == tap and step == phase]
    step = 1 if phase == zq.UP else -1
    begin = max([0] + [j for j in range(1, len(mine)) if mine[j][0] - mine[j - 1][0] != step])
    return [level for level, _ in mine[begin:]], [decision for _, decision in mine[begin:]]


def ramp_threshold(steps, tap, phase):
    """Return the count-based flip point in mV of one target's ramp in one direction."""
    levels, results = last_ramp(steps, tap, phase)
    return zq.threshold(np.array(levels) * 1e-3, np.array(results), phase == zq.UP) * 1e3


def full_threshold(offset_mv, lag_mv, rising):
    """Return the full ramp's flip point in mV for the same comparator."""
    levels = np.linspace(-zq.RAMP_MV, zq.RAMP_MV, zq.RAMP_STEPS + 1)
    levels = levels if rising else levels[::-1]
    previous, results = (0 if rising else 1), []
    for level in levels:
        previous = int(level + offset_mv - (lag_mv if previous == 0 else -lag_mv) > 0)
        results.append(previous)
    return zq.threshold(levels * 1e-3, np.array(results), rising) * 1e3


@pytest.mark.parametrize("lag_mv", [0.0, 0.6])
def test_bracketed_ramps_find_the_full_ramps_flips(lag_mv):
    offsets = [0.3, -4.6, 7.4, -13.2]
    print(f"offsets {offsets} mV, lag {lag_mv} mV")
    steps = run_rules(offsets, lag_mv)
    for tap, offset in enumerate(offsets):
        for phase, rising in ((zq.UP, True), (zq.DOWN, False)):
            assert ramp_threshold(steps, tap, phase) == pytest.approx(full_threshold(offset, lag_mv, rising))
            levels, results = last_ramp(steps, tap, phase)
            end = -zq.RAMP_MV if rising else zq.RAMP_MV
            assert levels[0] == end or results[:zq.APPROACH] == [1 - rising] * zq.APPROACH
    assert len(steps) < len(zq.TAPS) * len(zq.ramp_levels(zq.SETTLES)) / 2
    print(f"{len(steps)} decisions")


def test_bracketed_ramps_sequence():
    steps = run_rules([0.3, 0.3, 0.3, 0.3])
    for tap in range(len(zq.TAPS)):
        mine = [(phase, level) for index, phase, level, _ in steps if index == tap]
        settles = [level for phase, level in mine if phase == zq.SETTLING]
        up = [level for phase, level in mine if phase == zq.UP]
        down = [level for phase, level in mine if phase == zq.DOWN]
        # Reference read at the full ramp's start, right after the probes
        assert [phase for phase, _ in mine[len(settles):len(settles) + 2]] == [zq.REFERENCE, zq.UP]
        assert mine[len(settles)][1] == -zq.RAMP_MV
        assert len(settles) == zq.BRACKET_SETTLES + zq.PROBES
        assert settles[-1] == -zq.PROBE_MV and settles[-2] == zq.PROBE_MV
        # Flip at level 0, so the up ramp stops RUN highs past it and the down ramp starts APPROACH above it
        assert up == list(np.arange(-zq.APPROACH, zq.RUN))
        assert down[0] == zq.APPROACH and down[-1] == -zq.RUN
        assert np.all(np.diff(down) == -1)


def test_up_ramp_runs_to_the_top_when_its_flip_is_high():
    steps = run_rules([-13.5, 0.3, 0.3, 0.3])
    up = [level for index, phase, level, _ in steps if index == 0 and phase == zq.UP]
    down = [level for index, phase, level, _ in steps if index == 0 and phase == zq.DOWN]
    assert up[-1] == zq.RAMP_MV and down[0] == zq.RAMP_MV


def test_ramp_that_flips_early_starts_again_lower():
    steps = run_rules([2.5, 0.3, 0.3, 0.3])
    up = [(level, decision) for index, phase, level, decision in steps if index == 0 and phase == zq.UP]
    # First high at -2 mV after two lows, so the ramp starts again at -6 mV
    assert up[:3] == [(-4, 0), (-3, 0), (-2, 1)]
    assert up[3:] == [(-6, 0), (-5, 0), (-4, 0), (-3, 0), (-2, 1), (-1, 1)]
    # Down ramp's flip 3 mV above the up ramp's, so its first low comes two steps after its start
    rules = zq.BracketedRamps(targets=1)
    down = []
    while True:
        _, phase, level = rules.state()
        decision = int(level > (-0.5 if phase == zq.UP else 2.5))
        if phase == zq.DOWN:
            down.append((level, decision))
        if not rules.advance(decision):
            break
    assert down == [(4, 1), (3, 1), (2, 0), (6, 1), (5, 1), (4, 1), (3, 1), (2, 0), (1, 0)]


def test_ramp_starting_on_the_far_side_ends_its_target():
    steps = run_rules([20.0, 0.3, 0.3, 0.3])
    first = [(phase, level) for index, phase, level, _ in steps if index == 0]
    assert first[-1] == (zq.UP, -zq.RAMP_MV)
    assert not any(phase == zq.DOWN for phase, _ in first)
    rules = zq.BracketedRamps(targets=1)
    while rules.advance(0):
        pass
    with pytest.raises(ValueError):
        rules.advance(0)
    with pytest.raises(ValueError):
        rules.state()


def test_bracketed_checks_the_margins():
    zq.bracketed([-3, -2, -1, 0, 1, 2], [0, 0, 0, 1, 1, 1], True)
    zq.bracketed([14, 15, 16], [0, 0, 1], True)
    with pytest.raises(ValueError):
        zq.bracketed([-3, -2, -1, 0, 1], [0, 0, 0, 0, 1], True)
    with pytest.raises(ValueError):
        zq.bracketed([4, 3, 2, 1, 0], [1, 1, 0, 0, 0], False, lead=zq.APPROACH)
    with pytest.raises(ValueError):
        zq.bracketed([-3, -2, -1], [0, 0, 0], True)


def bracket_waves(taps_v, offsets_mv, delay=0.7e-9):
    """Return a wave table that follows the rules for comparators with these offsets."""
    steps = run_rules(offsets_mv)
    # Sample midway between the edges, so the crossings fall on them exactly
    time = np.arange(25e-12, zq.SETTLE + len(steps) * zq.PERIOD - 0.5e-9, 50e-12)
    clk, out, node, target, upper, lower = (np.zeros_like(time) for _ in range(6))
    for k, (tap, _, level, decision) in enumerate(steps):
        rise = zq.SETTLE + k * zq.PERIOD
        centre = taps_v[f"ref_{zq.TAPS[tap]}"]
        select = zq.TARGET_SELECT[zq.TAPS[tap]]
        ahead = time >= rise - 5e-9
        clk[(time >= rise) & (time < rise + zq.HIGH)] = VDD
        node[ahead] = centre + level * 1e-3
        target[ahead] = centre
        upper[ahead] = VDD * ((select >> 1) & 1)
        lower[ahead] = VDD * (select & 1)
        out[time >= rise + delay] = VDD * decision
    return np.column_stack([time, clk, time, out, time, node, time, target, time, upper, time, lower])


TAPS_V = {"ref_t40": 0.482, "ref_t50": 0.604, "ref_t60": 0.721, "ref_t80": 0.961}


def test_bracket_figures_from_waves():
    offsets = [0.3, -4.6, 7.4, 2.2]
    figures = zq.bracket_figures(bracket_waves(TAPS_V, offsets), TAPS_V, VDD)
    print({tap: figures[tap] for tap in zq.TAPS}, figures["decision_ns"])
    for tap, offset in zip(zq.TAPS, offsets):
        assert figures[tap]["offset"] * 1e3 == pytest.approx(offset, abs=0.5)
        assert figures[tap]["probe_errors"] == 0
    assert figures["decision_ns"] == pytest.approx(0.7, abs=0.02)


@pytest.mark.parametrize("damage", ["level", "target", "longer", "clock"])
def test_garbled_bracket_wave_fails(damage):
    table = bracket_waves(TAPS_V, [0.3, -4.6, 7.4, 2.2])
    time = table[:, 0]
    at = zq.SETTLE + 30 * zq.PERIOD
    window = (time > at - 1e-9) & (time < at + 1e-9)
    if damage == "level":
        table[window, 5] += 0.1e-3
    elif damage == "target":
        table[window, 11] = VDD - table[window, 11]
    elif damage == "clock":
        table[(time > at - 1e-9) & (time < at + zq.HIGH), 1] = 0.0
    else:
        extra = np.arange(1, 601) * 50e-12 + time[-1]
        tail = np.tile(table[-1], (len(extra), 1))
        tail[:, 0::2] = extra[:, None]
        table = np.vstack([table, tail])
    with pytest.raises(ValueError):
        zq.bracket_figures(table, TAPS_V, VDD)


def test_bracket_deck_keeps_the_instances_in_order():
    """The mismatch draws follow the instances, so both decks must list the same ones in the same order."""
    full = zq.offset_deck("header.spice", "cells.spice", VDD, VDD, "ramp.txt", taps_v=TAPS_V)
    bracket = zq.bracket_deck("header.spice", "cells.spice", VDD, VDD, "bracket.txt", TAPS_V)
    instances = [[line for line in deck.splitlines() if line.startswith("x")] for deck in (full, bracket)]
    assert instances[0] == instances[1] and len(instances[0]) == 5
    control = bracket.split(".control")[1]
    assert f"0 {zq.MAX_STEP_NS}n" in control
    assert "compose centres values 0.482 0.604 0.721 0.961" in control
    assert "alter vrampa dc = value" in control and "$&value" not in control
    assert "wrdata bracket.txt v(clk) v(out) v(ramp) v(inm) v(target1) v(target0)" in control


# replica tables from their slices

def test_codes_composed_from_slices():
    base = np.array([1.0, 2.0, 3.0])
    slices = {0: base, 1: base + 0.1, 2: base + 0.2, 4: base + 0.4, 8: base + 0.8}
    codes = zq.compose_codes(slices)
    assert len(codes) == zq.CODES
    assert codes[5] == pytest.approx(list(base + 0.5))
    assert codes[15] == pytest.approx(list(base + 1.5))
    assert codes[0] == pytest.approx(list(base))


def test_missing_or_short_slice_fails():
    base = [1.0, 2.0, 3.0]
    slices = {0: base, 1: base, 2: base, 8: base}
    with pytest.raises(ValueError):
        zq.compose_codes(slices)
    slices[4] = base[:2]
    with pytest.raises(ValueError):
        zq.compose_codes(slices)


# probes at the logic's pace

def probe_waves(plan, decisions, delay=0.7e-9):
    """Return clock and out waves at the probe period holding the given decisions."""
    count = len(plan)
    time = np.arange(0, zq.SETTLE + count * zq.PROBE_PERIOD + 5e-9, 50e-12)
    clk = np.zeros_like(time)
    out = np.zeros_like(time)
    for k, decision in enumerate(decisions):
        rise = zq.SETTLE + k * zq.PROBE_PERIOD
        clk[(time >= rise) & (time < rise + zq.HIGH)] = VDD
        out[time >= rise + delay] = VDD if decision else 0.0
    return time, clk, out


def test_probe_plan_sits_around_each_offset():
    offsets = {"t40": -0.4, "t50": 1.2, "t60": 0.0, "t80": -3.9}
    plan = zq.probe_plan(offsets)
    print("plan", plan)
    assert [kind for _, _, _, kind in plan[:2]] == ["start", "start"]
    assert plan[0][0] == zq.PROBE_START
    for tap, level, expected, _ in plan:
        assert abs(level + offsets[tap]) == pytest.approx(zq.MARGIN_MV)
        assert expected == int(level + offsets[tap] > 0)


def test_probe_plan_switches_and_alternates():
    plan = zq.probe_plan({tap: 0.0 for tap in zq.TAPS})[2:]
    for k, (tap, _, expected, kind) in enumerate(plan):
        before = zq.probe_plan({tap: 0.0 for tap in zq.TAPS})[k + 1]
        if kind == "switch":
            assert before[0] != tap
        else:
            assert before[0] == tap and before[2] != expected
    for tap in zq.TAPS:
        switches = [expected for name, _, expected, kind in plan if name == tap and kind == "switch"]
        assert sorted(switches) == [0, 1]


def test_probe_results_count_each_kind():
    plan = zq.probe_plan({tap: 0.0 for tap in zq.TAPS})
    decisions = [expected for _, _, expected, _ in plan]
    wrong_at = [k for k, (tap, _, _, kind) in enumerate(plan) if tap == "t50" and kind == "switch"][:1]
    wrong_at += [k for k, (tap, _, _, kind) in enumerate(plan) if tap == "t40" and kind == "opposite"][:2]
    wrong_at += [0]
    for k in wrong_at:
        decisions[k] = 1 - decisions[k]
    time, clk, out = probe_waves(plan, decisions)
    results, wrong = zq.probe_results(time, clk, out, plan, VDD)
    print("results", results, "wrong", wrong)
    assert results["t50"]["switch"] == [1, 2]
    assert results["t40"]["opposite"] == [2, 4]
    assert results["t60"] == {"switch": [2, 2], "opposite": [4, 4]}
    assert len(wrong) == 3


def test_probe_run_cut_short_fails():
    plan = zq.probe_plan({tap: 0.0 for tap in zq.TAPS})
    time, clk, out = probe_waves(plan, [expected for _, _, expected, _ in plan])
    keep = time < zq.SETTLE + (len(plan) - 1) * zq.PROBE_PERIOD + 10e-9
    with pytest.raises(ValueError):
        zq.probe_results(time[keep], clk[keep], out[keep], plan, VDD)


def test_probe_deck_follows_the_plan(tmp_path):
    taps = {f"ref_{tap}": zq.tap_ratio(tap) * VDD for tap in zq.TAPS}
    plan = zq.probe_plan({tap: 0.5 for tap in zq.TAPS})
    deck = zq.probe_deck(tmp_path / "h.spice", tmp_path / "n.spice", VDD, VDD, tmp_path / "w.txt", taps, plan)
    stop = zq.SETTLE + len(plan) * zq.PROBE_PERIOD
    assert f"tran 0.2n {stop:.6g}" in deck
    ramp = next(line for line in deck.splitlines() if line.startswith("vramp"))
    last = float(ramp.rstrip(")").split()[-1])
    assert last == pytest.approx(taps[f"ref_{plan[-1][0]}"] + plan[-1][1] * 1e-3, abs=1e-7)

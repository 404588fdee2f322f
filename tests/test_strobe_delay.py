"""Strobe delay bench functions"""
import math

import pytest

from benches import strobe_delay as bench


def linear(step, offset=500.0):
    return [offset + step * code for code in range(bench.CODES)]


def synthetic_parts(fine_unit, spare_unit, coarse_unit, base=40.0, slope=0.0):
    """Return parts of a line whose every cell adds base plus its load, and a loaded cell slows the next."""
    fine = [base + fine_unit * state for state in range(bench.FINE_STATES)]
    first_coarse = {(fine, state): base + coarse_unit * state + slope * fine / 7
                    for fine in range(bench.FINE_STATES) for state in (0, 1)}
    coarse = {(p, x): base + coarse_unit * x + slope * p for p in (0, 1) for x in (0, 1)}
    spare = [base + 3.0 + spare_unit * state + slope * (state >> 3) for state in range(bench.SPARE_STATES)]
    return {"fine": fine, "first_coarse": first_coarse, "coarse": coarse, "spare": spare}


def test_linear_table_figures():
    print("linear table of 10 ps steps")
    rise, fall = linear(10.0), linear(10.0, 503.0)
    result = bench.figures(rise, fall)
    assert result["step_max_ps"] == pytest.approx(10.0)
    assert result["range_ui"] == pytest.approx(1270.0 / 625.0)
    assert result["monotonic"] == 1
    assert result["duty_error_max_ps"] == pytest.approx(3.0)
    assert result["delay_code0_ps"] == pytest.approx(501.5)


def test_range_takes_the_shorter_edge_in_both_orders():
    print("range from the shorter edge, either one")
    short, long = linear(9.0), linear(10.0)
    assert bench.figures(short, long)["range_ui"] == pytest.approx(9.0 * 127 / 625.0)
    assert bench.figures(long, short)["range_ui"] == pytest.approx(9.0 * 127 / 625.0)
    assert bench.figures(short, long)["step_max_ps"] == pytest.approx(10.0)
    assert bench.figures(long, short)["step_max_ps"] == pytest.approx(10.0)


@pytest.mark.parametrize("where", [0, 63, 126])
def test_largest_step_found_anywhere(where):
    print(f"one 17 ps step after code {where}")
    rise = linear(9.0)
    for code in range(where + 1, bench.CODES):
        rise[code] += 8.0
    fall = linear(9.0)
    result = bench.figures(rise, fall)
    assert result["step_max_ps"] == pytest.approx(17.0)
    assert result["step_max_rise_ps"] == pytest.approx(17.0)
    assert result["step_max_fall_ps"] == pytest.approx(9.0)
    assert bench.figures(fall, rise)["step_max_fall_ps"] == pytest.approx(17.0)


def test_duty_error_sign_and_worst_code():
    print("duty error picked by size, either sign")
    rise, fall = linear(10.0), linear(10.0)
    rise[20] += 12.0
    fall[90] += 25.0
    result = bench.figures(rise, fall)
    assert result["duty_error_max_ps"] == pytest.approx(25.0)
    assert result["duty_error_worst_code"] == 90
    result = bench.figures(fall, rise)
    assert result["duty_error_max_ps"] == pytest.approx(25.0)
    assert result["duty_error_worst_code"] == 90


def test_non_monotonic_table():
    print("a step back at code 64")
    rise, fall = linear(10.0), linear(10.0)
    for code in range(64, bench.CODES):
        fall[code] -= 15.0
    result = bench.figures(rise, fall)
    assert result["monotonic"] == 0
    assert result["step_min_ps"] == pytest.approx(-5.0)
    assert result["step_max_ps"] == pytest.approx(10.0)


@pytest.mark.parametrize("bad", ["short", "nan", "text"])
def test_garbled_table_fails(bad):
    print(f"garbled table: {bad}")
    rise, fall = linear(10.0), linear(10.0)
    if bad == "short":
        rise = rise[:-1]
    elif bad == "nan":
        fall[40] = math.nan
    else:
        fall[40] = "12.0"
    with pytest.raises(ValueError):
        bench.figures(rise, fall)


def test_composition_is_additive():
    print("composition of a line without interaction")
    parts = synthetic_parts(fine_unit=2.0, spare_unit=1.0, coarse_unit=15.0)
    base = 17 * 40.0 + 3.0
    assert bench.compose(parts, 0) == pytest.approx(base)
    assert bench.compose(parts, 7) == pytest.approx(base + 14.0)
    # code 8 turns on spare unit 1 and the code3 cell
    assert bench.compose(parts, 8) == pytest.approx(base + 1.0 + 15.0)
    # code 64 turns on spare unit 8 and all eight code6 cells
    assert bench.compose(parts, 64) == pytest.approx(base + 8.0 + 8 * 15.0)
    assert bench.compose(parts, 127) == pytest.approx(base + 14.0 + 15.0 + 15 * 15.0)


def test_composition_counts_the_slower_input_edge():
    print("composition with a loaded cell slowing the next")
    flat = synthetic_parts(fine_unit=2.0, spare_unit=1.0, coarse_unit=15.0)
    sloped = synthetic_parts(fine_unit=2.0, spare_unit=1.0, coarse_unit=15.0, slope=2.0)
    # code 7: the fine cell at 7 slows the code3 cell by 2 ps
    assert bench.compose(sloped, 7) - bench.compose(flat, 7) == pytest.approx(2.0)
    # code 64: the eight code6 cells slow seven code6 followers and the spare cell
    assert bench.compose(sloped, 64) - bench.compose(flat, 64) == pytest.approx(8 * 2.0)
    # code 127: the fine cell, then fourteen coarse cells and the spare behind loaded cells
    assert bench.compose(sloped, 127) - bench.compose(flat, 127) == pytest.approx(2.0 + 14 * 2.0 + 2.0)
    # code 8: only the code3 cell is on, so only its follower slows
    assert bench.compose(sloped, 8) - bench.compose(flat, 8) == pytest.approx(2.0)


def test_composition_error_both_orders():
    print("composition error picked by size, either edge")
    rise, fall = linear(10.0), linear(10.0)
    direct = {("rise", 0): 500.0 + 0.4, ("fall", 64): 1140.0 - 1.5, ("rise", 127): 1770.0}
    assert bench.composition_error(rise, fall, direct) == pytest.approx(1.5)
    direct = {("rise", 64): 1140.0 - 1.5, ("fall", 0): 500.0 + 0.4}
    assert bench.composition_error(rise, fall, direct) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        bench.composition_error(rise, fall, {})


def test_delays_parsed_and_missing_fails():
    print("log parsing")
    log = ("delay_rise4_line85_line = 1.23456E-09\n"
           "delay_fall4_line85_line = 1.3E-09\n"
           "delay_rise4_s3_spare = 4.5E-11\n")
    found = bench.delays(log, [("rise", 4, "line85", "line"), ("fall", 4, "line85", "line"), ("rise", 4, "s3", "spare")])
    assert found[("rise", 4, "line85", "line")] == pytest.approx(1234.56)
    assert found[("fall", 4, "line85", "line")] == pytest.approx(1300.0)
    assert found[("rise", 4, "s3", "spare")] == pytest.approx(45.0)
    with pytest.raises(RuntimeError):
        bench.delays(log, [("fall", 4, "s3", "spare")])


@pytest.mark.parametrize("text", ["", "failed", "-1.0E-10", "nan"])
def test_delays_garbled_fails(text):
    print(f"garbled delay {text!r}")
    log = f"delay_rise4_line0_line = {text}\n"
    with pytest.raises(RuntimeError):
        bench.delays(log, [("rise", 4, "line0", "line")])


def test_chain_stop_follows_the_last_timed_node():
    print("chain stop from the deepest timed node")
    assert bench.depth({"fine": ("in", "n1"), "first": ("n1", "n2")}) == 2
    assert bench.depth({"middle": ("n3", "n4"), "twice": ("n5", "n6")}) == 6
    assert bench.chain_stop(1.975, 200.0, {"spare": ("n3", "n4")}) == pytest.approx(1.975 + 1.3 * 4 * 0.2 + 0.3)


@pytest.mark.parametrize("pairs", [{}, {"line": ("in", "out")}, {"fine": ("in", "in")}, {"part": ("n1", "nx")}])
def test_chain_stop_rejects_unknown_nodes(pairs):
    print(f"chain stop for {pairs}")
    with pytest.raises(ValueError):
        bench.depth(pairs)


def test_second_pulse_is_timed():
    print("control block times the steady pulse on both edges")
    text = bench.control([("c0", 0)], {"part": ("in", "n1")}, 3.0)
    assert f"rise={bench.STEADY_PULSE} targ v(n1) val=$half rise={bench.STEADY_PULSE}" in text
    assert f"fall={bench.STEADY_PULSE} targ v(n1) val=$half fall={bench.STEADY_PULSE}" in text
    assert "tran 5p 3.000n" in text


def test_stop_for_each_case():
    print("control block stops each case at its own time, a case without a stop fails")
    cases = [("line0", 0), ("line85", 85)]
    text = bench.control(cases, {"line": ("in", "out")}, {"line0": 5.04, "line85": 6.04})
    assert text.index("tran 5p 5.040n") < text.index("alter vset0 dc = $high") < text.index("tran 5p 6.040n")
    with pytest.raises(ValueError):
        bench.control(cases, {"line": ("in", "out")}, {"line0": 5.04})


def test_chain_drives_only_its_code_nets():
    print("chain deck buffers only the code nets its stages use, and keeps every code source")
    deck = bench.chain_deck("header.spice", "cells.spice", ["code6"] * 3 + ["code3 code4 code5 code6"])
    assert all(f"Vset{bit} set{bit} 0 0" in deck for bit in range(bench.BITS))
    assert [bit for bit in range(bench.BITS) if f"Xcode{bit} " in deck] == [3, 4, 5, 6]
    line = bench.line_deck("header.spice", "cells.spice")
    assert all(f"Xcode{bit} code{bit} set{bit} vdd 0 sg13g2_buf_2" in line for bit in range(bench.BITS))

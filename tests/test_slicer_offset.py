"""Slicer offset measurement"""
import types

import numpy as np
import pytest

from benches import slicer_offset as bench

VDD = 1.2


@pytest.mark.parametrize("values, expected", [([3.0, -7.0, 5.0], -7.0), ([-7.0, 5.0, 3.0], -7.0),
                                              ([5.0, 3.0, -7.0], -7.0), ([2.0, -1.0, 9.0], 9.0),
                                              ([9.0, -1.0, 2.0], 9.0)])
def test_worst_keeps_the_sign(values, expected):
    print(f"slicer offset: worst of {values}")
    assert bench.worst(values) == expected


def test_worst_rejects_missing_values():
    print("slicer offset: no offsets, or one that is not finite")
    for values in ([], [1.0, np.nan, 2.0], [np.inf]):
        with pytest.raises(ValueError):
            bench.worst(values)


def test_trim_tables_and_prediction():
    print("slicer offset: trim tables from both ends, and a table read at a code")
    tables = bench.trim_tables([-0.048, -0.050], [0.045, 0.043])
    assert tables[0] == pytest.approx((-0.048, 0.003))
    assert tables[1] == pytest.approx((-0.050, 0.003))
    assert bench.predicted((-0.048, 0.003), 16) == pytest.approx(0.0)
    assert bench.predicted((-0.050, 0.003), 31) == pytest.approx(0.043)
    with pytest.raises(ValueError):
        bench.trim_tables([0.045], [-0.048])
    with pytest.raises(ValueError):
        bench.trim_tables([float("nan")], [0.045])
    assert bench.nominal_trip(0) == pytest.approx(-0.048) and bench.nominal_trip(31) == pytest.approx(0.045)


def test_bisection_deck_halves_each_window():
    print("slicer offset: the bisection deck's steps, settings and printed trips")
    context = types.SimpleNamespace(corner="typical", vdd=VDD, head=lambda title: f"* {title}\n")
    levels = [1.08, 0.60]
    text = bench.bisection_deck(context, levels, [[0, 31], [16, 16]])
    assert text.count("\ntran ") == 2 * bench.BISECT_STEPS
    assert f"let low0 = {1.08 + bench.nominal_trip(0) - bench.BISECT_SPAN:.6f}" in text
    assert f"let high1 = {0.60 + bench.nominal_trip(31) + bench.BISECT_SPAN:.6f}" in text
    assert "vtrim1_4 trim1_4 0 1.2" in text and "vtrim0_4 trim0_4 0 0" in text
    second = text.split("echo setting0_undecided1")[1]
    assert "alter vtrim0_4 dc = 1.2" in second and "alter vtrim1_0 dc = 0" in second
    assert "echo setting1_trip0 = $&trip0" in second and "let trip1 = (low1 + high1) / 2 - 0.6" in second

    # A decision of 1 means the pin sat above the trip, so the window's top comes down
    block = text.split("if q0 > qb0")[1].split("end")[0]
    assert block.split() == ["let", "high0", "=", "middle0", "else", "let", "low0", "=", "middle0"]
    with pytest.raises(ValueError):
        bench.bisection_deck(context, levels, [[0]])


def ideal_bisection(trip, centre):
    """Return the trip that the deck's bisection finds on an ideal slicer."""
    low, high = centre - bench.BISECT_SPAN, centre + bench.BISECT_SPAN
    for _ in range(bench.BISECT_STEPS):
        middle = (low + high) / 2
        if middle > trip:
            high = middle
        else:
            low = middle
    return (low + high) / 2


@pytest.mark.parametrize("trip", [-0.0473, 0.0, 0.0121, -0.0999])
def test_bisection_resolves_an_ideal_trip(trip):
    print(f"slicer offset: an ideal slicer tripping at {trip * 1e3:.1f} mV")
    found = ideal_bisection(trip, bench.nominal_trip(0))
    assert found == pytest.approx(trip, abs=2 * bench.BISECT_SPAN / 2 ** bench.BISECT_STEPS)


def test_bisected_reads_each_setting(tmp_path):
    print("slicer offset: trips read from the echoed figures, a missing or out-of-range one fails")
    values = {"setting1_trip0": -0.0021, "setting1_undecided0": 0.0, "setting1_trip1": 0.0043,
              "setting1_undecided1": 2.0}
    found, undecided, resolution = bench.bisected(values, 1, 2)
    assert found == [-0.0021, 0.0043] and undecided == [0, 2]
    assert resolution == pytest.approx(2 * bench.BISECT_SPAN / 2 ** bench.BISECT_STEPS)
    with pytest.raises(ValueError):
        bench.bisected(values, 0, 2)
    with pytest.raises(ValueError):
        bench.bisected({**values, "setting1_trip1": float("nan")}, 1, 2)

    # A trip at the end of its window lies outside the search
    log = "setting0_trip0 = 0.09998\nsetting0_undecided0 = 0\n"
    context = types.SimpleNamespace(corner="typical", vdd=VDD, head=lambda title: f"* {title}\n")
    original = bench.spice.run
    try:
        bench.spice.run = lambda deck, folder, name: log
        with pytest.raises(RuntimeError):
            bench.trips(context, tmp_path, [0.84], [[16]], "edge")
        bench.spice.run = lambda deck, folder, name: log.replace("0.09998", "0.0123")
        assert bench.trips(context, tmp_path, [0.84], [[16]], "inside") == [[pytest.approx(0.0123)]]
    finally:
        bench.spice.run = original


def test_table_and_found_decks_hold_the_same_devices():
    print("slicer offset: the table and found decks differ only in source values, so they share the mismatch")
    context = types.SimpleNamespace(corner="typical", vdd=VDD, head=lambda title: f"* {title}\n")
    levels = [1.08, 0.84, 0.60]
    table = bench.bisection_deck(context, levels, [[0] * 3, [31] * 3]).split(".control")[0].splitlines()
    found = bench.bisection_deck(context, levels, [[12, 17, 20]]).split(".control")[0].splitlines()
    assert len(table) == len(found)
    changed = [one for one, other in zip(table, found) if one != other]
    assert changed and all(line.split()[0].startswith(("vpin", "vtrim")) for line in changed)
    for one, other in zip(table, found):
        assert one.split()[:3] == other.split()[:3]

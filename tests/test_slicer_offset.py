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


def context():
    return types.SimpleNamespace(corner="typical", vdd=VDD, head=lambda title: f"* {title}\n")


def test_bisection_deck_halves_each_window():
    print("slicer offset: the bisection deck's steps, windows, codes and printed trips")
    levels = [1.08, 0.60]
    windows = [bench.grid_window(1.08, 0, bench.nominal_trip(0), 10), bench.full_window(0.60, 31)]
    text = bench.bisection_deck(context(), levels, [0, 31], windows, 10)
    assert text.count("\ntran ") == 10
    assert f"let low0 = {windows[0][0]:.15g}" in text and f"let high1 = {windows[1][1]:.15g}" in text
    assert "let high1 = 0.745\n" in text and "let low1 = 0.545\n" in text
    assert "vtrim1_4 trim1_4 0 1.2" in text and "vtrim0_4 trim0_4 0 0" in text
    assert "echo trip0 = $&trip0" in text and "let trip1 = (low1 + high1) / 2 - 0.6" in text
    assert "noopiter" in text and "at=2.225e-09" in text

    # A decision of 1 means the pin sat above the trip, so the window's top comes down
    block = text.split("if q0 > qb0")[1].split("end")[0]
    assert block.split() == ["let", "high0", "=", "middle0", "else", "let", "low0", "=", "middle0"]
    with pytest.raises(ValueError):
        bench.bisection_deck(context(), levels, [0], windows, 10)
    with pytest.raises(ValueError):
        bench.bisection_deck(context(), levels, [0, 31], [windows[0], (0.7, 0.6)], 10)


def test_grid_window_lies_on_the_full_search():
    print("slicer offset: a narrow window's edges on the full search's grid, kept inside it")
    low, high = bench.full_window(0.84, 0)
    assert (low, high) == (0.692, 0.892)
    width = bench.resolution()
    bottom, top = bench.grid_window(0.84, 0, bench.nominal_trip(0), 10)
    assert (bottom - low) / width == pytest.approx(1536) and (top - low) / width == pytest.approx(2560)
    bottom, top = bench.grid_window(0.84, 0, 0.0123, 8)
    assert top - bottom == pytest.approx(256 * width)
    assert ((bottom - low) / width) % 1 == pytest.approx(0, abs=1e-6)
    assert bottom < 0.84 + 0.0123 < top
    assert bench.grid_window(0.84, 0, -0.5, 10)[0] == pytest.approx(low)
    assert bench.grid_window(0.84, 0, 0.5, 10)[1] == pytest.approx(high)
    for steps in (0, 13):
        with pytest.raises(ValueError):
            bench.grid_window(0.84, 0, 0.0, steps)
    with pytest.raises(ValueError):
        bench.grid_window(0.84, 0, float("nan"), 10)


def ideal_bisection(trip, window, steps):
    """Return the final window that the deck's bisection ends on for an ideal slicer."""
    low, high = window
    for _ in range(steps):
        middle = (low + high) / 2
        if middle > trip:
            high = middle
        else:
            low = middle
    return low, high


@pytest.mark.parametrize("trip", [-0.0473, 0.0, 0.0121, -0.0999, -0.0712, -0.0300])
def test_bisection_resolves_an_ideal_trip(trip):
    print(f"slicer offset: an ideal slicer tripping at {trip * 1e3:.1f} mV")
    level = 0.84
    full = ideal_bisection(level + trip, bench.full_window(level, 0), bench.BISECT_STEPS)
    assert (full[0] + full[1]) / 2 - level == pytest.approx(trip, abs=bench.resolution())

    # A narrow window around the trip ends on the full search's final window
    for guess, steps in ((trip + 0.004, bench.FOUND_STEPS), (bench.nominal_trip(0), bench.NARROW_STEPS)):
        window = bench.grid_window(level, 0, guess, steps)
        if bench.at_end(level, trip, window):
            assert abs(trip - guess) > 2 ** steps / 2 * bench.resolution() - 3 * bench.resolution()
            continue
        narrow = ideal_bisection(level + trip, window, steps)
        assert narrow == pytest.approx(full, abs=1e-12)


def test_bisected_reads_each_slicer():
    print("slicer offset: trips read from the echoed figures, a missing or garbled one fails")
    values = {"trip0": -0.0021, "undecided0": 0.0, "trip1": 0.0043, "undecided1": 2.0}
    found, undecided = bench.bisected(values, 2)
    assert found == [-0.0021, 0.0043] and undecided == [0, 2]
    with pytest.raises(ValueError):
        bench.bisected(values, 3)
    with pytest.raises(ValueError):
        bench.bisected({**values, "trip1": float("nan")}, 2)
    assert bench.spice.measures("trip0 = failed\n") == {}


class FakeSlicer:
    """Answer each deck as ideal slicers would, each tripping at its offset at code 0 plus its step a code."""

    def __init__(self, tables):
        self.tables = tables
        self.decks = []

    def __call__(self, deck, folder, name):
        self.decks.append(name)
        if "\nop\n" in deck:
            return "".join(f"q{index} = 0.48\nqb{index} = 0.46\nxslicer{index}.tail = 0.6\nvdd#branch = -1e-3\n"
                           for index in range(len(self.tables)))
        assert ".nodeset v(xslicer0.tail)=0.6" in deck
        steps = deck.count("\ntran ")
        lines = []
        for index, (first, step) in enumerate(self.tables):
            code = sum(1 << bit for bit in range(bench.spice.TRIM_BITS)
                       if float(deck.split(f"vtrim{index}_{bit} trim{index}_{bit} 0 ")[1].split()[0]) > 0)
            low = float(deck.split(f"let low{index} = ")[1].split()[0])
            high = float(deck.split(f"let high{index} = ")[1].split()[0])
            level = float(deck.split(f"let trip{index} = (low{index} + high{index}) / 2 - ")[1].split()[0])
            bottom, top = ideal_bisection(level + first + step * code, (low, high), steps)
            lines += [f"trip{index} = {(bottom + top) / 2 - level:.9g}", f"undecided{index} = 0"]
        return "\n".join(lines) + "\n"


def fake_run(monkeypatch, tables):
    fake = FakeSlicer(tables)
    monkeypatch.setattr(bench.spice, "run", fake)
    return fake


def test_trips_searches_narrow_windows(tmp_path, monkeypatch):
    print("slicer offset: table and found searches in narrow windows end where the full search does")
    levels = [1.08, 0.60]
    tables = [(-0.0412, 0.00301), (-0.0555, 0.00245)]
    fake = fake_run(monkeypatch, tables)
    low, high = bench.trips(context(), tmp_path, levels, [[0, 0], [31, 31]], "table")
    assert fake.decks == ["table0_op.sp", "table0.sp", "table1_op.sp", "table1.sp"]
    for level, (first, step), zero, top in zip(levels, tables, low, high):
        for code, value in ((0, zero), (31, top)):
            full = ideal_bisection(level + first + step * code, bench.full_window(level, code), bench.BISECT_STEPS)
            assert value == pytest.approx((full[0] + full[1]) / 2 - level, abs=1e-8)

    # The found search is placed on the table's prediction
    fake.decks.clear()
    codes = [13, 23]
    predictions = [bench.predicted(table, code) for table, code in zip(tables, codes)]
    found = bench.trips(context(), tmp_path, levels, [codes], "found", guesses=predictions, steps=bench.FOUND_STEPS)
    assert fake.decks == ["found0_op.sp", "found0.sp"]
    assert found[0] == pytest.approx(predictions, abs=bench.resolution())


def test_trip_at_a_window_end_is_searched_again(tmp_path, monkeypatch):
    print("slicer offset: a trip beyond its narrow window is found by the full search, beyond that it fails")
    fake = fake_run(monkeypatch, [(0.0123, 0.0), (0.0081, 0.0)])
    found = bench.trips(context(), tmp_path, [0.84, 0.84], [[16, 16]], "found", guesses=[0.0, 0.0],
                        steps=bench.FOUND_STEPS)
    assert fake.decks == ["found0_op.sp", "found0.sp", "found0_full.sp"]
    assert found[0] == pytest.approx([0.0123, 0.0081], abs=bench.resolution())
    fake.tables = [(0.0123, 0.0), (0.1005, 0.0)]
    with pytest.raises(RuntimeError):
        bench.trips(context(), tmp_path, [0.84, 0.84], [[16, 16]], "edge")
    with pytest.raises(ValueError):
        bench.trips(context(), tmp_path, [0.84, 0.84], [[16]], "short")
    with pytest.raises(ValueError):
        bench.trips(context(), tmp_path, [0.84, 0.84], [[16, 16]], "guess", guesses=[0.0])


def test_seed_operating_point():
    print("slicer offset: the seed deck prints its operating point, which every bisection deck starts from")
    text = bench.seed_deck(context(), [1.08, 0.60], [0, 31], [1.032, 0.645])
    assert "noopiter" in text and "alter vpin1 dc = 0.645\nop\nprint all\n" in text and "\ntran" not in text
    log = "Total iterations = 106\nq0 = 4.835564e-01\nqb0 = 4.629678e-01\nxslicer0.xp = 9.754227e-01\nvdd#branch = -5e-4\n"
    seeds = bench.seeded(log, 1)
    assert seeds == {"q0": 0.4835564, "qb0": 0.4629678, "xslicer0.xp": 0.9754227}
    deck = bench.bisection_deck(context(), [1.08], [0], [bench.full_window(1.08, 0)], 12, seeds)
    assert ".nodeset v(xslicer0.xp)=0.9754227" in deck and "noopiter" not in deck
    with pytest.raises(ValueError):
        bench.seeded(log, 2)
    with pytest.raises(ValueError):
        bench.seeded(log.replace("4.629678e-01", "nan"), 1)
    with pytest.raises(ValueError):
        bench.seeded(log.replace("4.629678e-01", "4.6x"), 1)
    with pytest.raises(ValueError):
        bench.seed_deck(context(), [1.08, 0.60], [0, 31], [1.032])


def test_missing_trip_fails(tmp_path, monkeypatch):
    print("slicer offset: a deck that printed no trip fails")
    answers = {"op": "q0 = 0.5\nqb0 = 0.5\nq1 = 0.5\nqb1 = 0.5\n", "bisection": "trip0 = 0.001\nundecided0 = 0\n"}
    monkeypatch.setattr(bench.spice, "run", lambda deck, folder, name: answers["op" if name.endswith("_op.sp")
                                                                                else "bisection"])
    with pytest.raises(ValueError):
        bench.trips(context(), tmp_path, [0.84, 0.84], [[16, 16]], "missing")


def test_table_and_found_decks_hold_the_same_devices():
    print("slicer offset: the table and found decks differ only in source values and seeds, so they share the mismatch")
    levels = [1.08, 0.84, 0.60]
    decks = []
    for codes, steps, volts in (([0] * 3, bench.NARROW_STEPS, 0.5), ([31] * 3, bench.NARROW_STEPS, 0.6),
                                ([12, 17, 20], bench.FOUND_STEPS, 0.7)):
        windows = [bench.grid_window(level, code, bench.nominal_trip(code), steps) for level, code in zip(levels, codes)]
        seeds = {f"q{index}": volts for index in range(3)}
        decks.append(bench.bisection_deck(context(), levels, codes, windows, steps, seeds).split(".control")[0]
                     .splitlines())
    for deck in decks[1:]:
        assert len(deck) == len(decks[0])
        changed = [one for one, other in zip(decks[0], deck) if one != other]
        assert changed and all(line.split()[0].startswith(("vpin", "vtrim", ".nodeset")) for line in changed)
        for one, other in zip(decks[0], deck):
            assert one.split("=")[0].split()[:3] == other.split("=")[0].split()[:3]

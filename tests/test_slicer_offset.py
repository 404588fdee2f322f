"""Slicer offset measurement"""
import types

import numpy as np
import pytest

from benches import slicer_offset as bench

VDD = 1.2
LEVEL = 0.84
TIME_STEP = 5e-12
CLOCK_DELAY = 40e-12
CLOCK_TO_Q = 150e-12
FINE_STEP = 2 * bench.FINE_SPAN / bench.STEPS
COARSE_STEP = 2 * bench.COARSE_SPAN / bench.STEPS


def hysteretic(differences, threshold, hysteresis):
    """Return the decisions of a comparator that trips at threshold plus or minus its hysteresis."""
    decided, state = [], False
    for difference in differences:
        state = difference > threshold - hysteresis if state else difference > threshold + hysteresis
        decided.append(state)
    return np.array(decided)


def bench_waves(threshold, hysteresis=0.0, span=bench.FINE_SPAN, centre=0.0):
    """Return time, clock, q, qb, inp and inm of an ideal slicer driven by one pass of the bench's sweep."""
    edges, _ = bench.timeline()
    time = np.arange(0, bench.START + (edges + 0.5) * bench.PERIOD, TIME_STEP)
    points = np.array(bench.sweep_points())
    inp = LEVEL + centre + span * np.interp(time, points[:, 0], points[:, 1])
    inm = np.full_like(time, LEVEL)

    # Make a clock with 20 ps edges, late by a buffer delay
    rises = bench.START + CLOCK_DELAY + np.arange(edges) * bench.PERIOD
    phase = np.mod(time - rises[0] + 10e-12, bench.PERIOD)
    clock = VDD * np.clip(np.minimum(phase, bench.PERIOD / 2 + 20e-12 - phase) / 20e-12, 0, 1)
    clock[time < rises[0] - 10e-12] = 0.0

    # Decide at every rise and move q a clock-to-q later
    decided = hysteretic(np.interp(rises, time, inp) - LEVEL, threshold, hysteresis)
    q = np.zeros_like(time)
    for rise, state in zip(rises, decided):
        q[time >= rise + CLOCK_TO_Q] = VDD if state else 0.0
    return time, clock, q, VDD - q, inp, inm


def table_of(waves):
    """Return a wrdata table of the given slicers' waves, a time column before every vector."""
    time = waves[0][0]
    return np.column_stack([column for wave in waves for vector in wave[1:] for column in (time, vector)])


def test_sweep_spans_and_steps():
    print("slicer offset: sweep span, fine step per decision and the down ramp's half step")
    edges, turn = bench.timeline()
    points = np.array(bench.sweep_points())
    rises = bench.START + np.arange(edges) * bench.PERIOD
    seen = bench.FINE_SPAN * np.interp(rises, points[:, 0], points[:, 1])
    up, down = seen[rises < turn], seen[rises > turn]
    assert seen.min() == pytest.approx(-bench.FINE_SPAN) and seen.max() == pytest.approx(bench.FINE_SPAN)
    assert FINE_STEP <= 0.5e-3 and bench.COARSE_SPAN >= 60e-3
    assert np.max(np.diff(up)) == pytest.approx(FINE_STEP)
    assert np.min(np.diff(down)) == pytest.approx(-FINE_STEP)
    assert np.all(np.diff(up) >= 0) and np.all(np.diff(down) <= 0)

    # Check that the down ramp's decisions fall between the up ramp's
    grid = (down[np.abs(down) < bench.FINE_SPAN] - up[np.abs(up) < bench.FINE_SPAN][0]) / FINE_STEP
    assert np.allclose(np.mod(grid, 1.0), 0.5)


@pytest.mark.parametrize("threshold, hysteresis", [(7.3e-3, 0.0), (-6.6e-3, 0.0), (7.3e-3, 2e-3), (-4.6e-3, 3e-3)])
def test_offset_of_ideal_slicer(threshold, hysteresis):
    print(f"slicer offset: ideal slicer at {threshold * 1e3:+.1f} mV with {hysteresis * 1e3:.0f} mV of hysteresis")
    rise, fall, offset, undecided = bench.measure(table_of([bench_waves(threshold, hysteresis)]), 0, VDD)
    assert undecided == 0

    # Place the expected trips between the inputs that the delayed clock edges see
    late = FINE_STEP * CLOCK_DELAY / bench.PERIOD
    lead = FINE_STEP * bench.LEAD / bench.PERIOD
    up = -bench.FINE_SPAN + (np.arange(bench.STEPS) + 0.5) * FINE_STEP + late
    down = bench.FINE_SPAN - np.arange(bench.STEPS) * FINE_STEP - late
    assert rise == pytest.approx(up[up <= threshold + hysteresis].max() + FINE_STEP / 2 - lead, abs=5e-6)
    assert fall == pytest.approx(down[down > threshold - hysteresis].min() - FINE_STEP / 2 + lead, abs=5e-6)
    assert offset == pytest.approx(threshold, abs=FINE_STEP / 4 + 5e-6 if hysteresis == 0 else FINE_STEP / 2)


def test_offset_in_a_shifted_window():
    print("slicer offset: fine pass centred 30 mV up, on a slicer at +31.2 mV")
    rise, fall, offset, _ = bench.measure(table_of([bench_waves(31.2e-3, centre=30e-3)]), 0, VDD)
    assert offset == pytest.approx(31.2e-3, abs=FINE_STEP / 4 + 5e-6)


def test_measure_reads_its_own_slicer():
    print("slicer offset: three slicers at three offsets in one table")
    thresholds = [7.3e-3, -6.6e-3, 1.9e-3]
    table = table_of([bench_waves(threshold) for threshold in thresholds])
    for index, threshold in enumerate(thresholds):
        assert bench.measure(table, index, VDD)[2] == pytest.approx(threshold, abs=FINE_STEP / 4 + 5e-6)


@pytest.mark.parametrize("threshold, hysteresis", [(0.0, 0.0), (36.1e-3, 0.0), (-47.3e-3, 2e-3), (88.0e-3, 1e-3),
                                                   (-91.4e-3, 0.0)])
def test_placement_finds_the_coarse_trip(threshold, hysteresis):
    print(f"slicer offset: fine pass placed from the coarse pass at {threshold * 1e3:+.1f} mV")
    time, clock, q, qb, inp, inm = bench_waves(threshold, hysteresis, span=bench.COARSE_SPAN)
    begin, end = bench.window()
    inside = (time >= begin) & (time <= end)
    first, second = bench.placement()
    centre = first - second * np.trapezoid(q[inside], time[inside]) / (end - begin) / VDD
    assert centre == pytest.approx(threshold, abs=COARSE_STEP / 2 + 0.2e-3)
    assert abs(centre - threshold) + hysteresis < bench.FINE_SPAN / 2


def test_offset_beyond_the_span_fails():
    print("slicer offset: thresholds past either end of the fine pass")
    for threshold in (bench.FINE_SPAN + 1e-3, -bench.FINE_SPAN - 1e-3):
        with pytest.raises(ValueError):
            bench.measure(table_of([bench_waves(threshold)]), 0, VDD)


def test_trip_known_points():
    print("slicer offset: trip between the last old and the first new decision, both directions")
    difference = np.arange(-20, 20.5, 0.5) * 1e-3
    assert bench.trip(difference, difference > 3.1e-3, True) == pytest.approx(3.25e-3)
    assert bench.trip(difference, difference > -6.2e-3, True) == pytest.approx(-6.25e-3)
    falling = difference[::-1]
    assert bench.trip(falling, falling > 3.1e-3, False) == pytest.approx(3.25e-3)
    assert bench.trip(falling, falling > -6.2e-3, False) == pytest.approx(-6.25e-3)


def test_trip_chatter_takes_the_band_middle():
    print("slicer offset: chatter on the up and on the down ramp")
    difference = np.array([-2.0, -1.0, 0.0, 1.0, 2.0, 3.0]) * 1e-3
    assert bench.trip(difference, np.array([0, 0, 1, 0, 1, 1], dtype=bool), True) == pytest.approx(0.5e-3)
    assert bench.trip(difference, np.array([0, 1, 0, 0, 1, 1], dtype=bool), True) == pytest.approx(0.0, abs=1e-9)
    falling = difference[::-1]
    assert bench.trip(falling, np.array([1, 1, 0, 1, 0, 0], dtype=bool), False) == pytest.approx(0.5e-3)
    assert bench.trip(falling, np.array([1, 0, 1, 1, 0, 0], dtype=bool), False) == pytest.approx(1.0e-3)


def test_trip_rejects_bad_ramps():
    print("slicer offset: no flip, a flip before the ramp, wrong direction, garbled input")
    difference = np.arange(-10, 10.5, 0.5) * 1e-3
    with pytest.raises(ValueError):
        bench.trip(difference, np.zeros(difference.size, dtype=bool), True)
    with pytest.raises(ValueError):
        bench.trip(difference, np.ones(difference.size, dtype=bool), True)
    with pytest.raises(ValueError):
        bench.trip(difference, difference > 0, False)
    with pytest.raises(ValueError):
        bench.trip(difference[::-1], difference[::-1] > 0, True)
    with pytest.raises(ValueError):
        bench.trip(np.where(difference > 4e-3, np.nan, difference), difference > 0, True)
    with pytest.raises(ValueError):
        bench.trip(difference[:-1], difference > 0, True)
    with pytest.raises(ValueError):
        bench.trip(difference, (difference > 0).astype(float), True)
    with pytest.raises(ValueError):
        bench.trip(difference[:1], difference[:1] > 0, True)


@pytest.mark.parametrize("up, down", [(2e-3, -1e-3), (-1e-3, 2e-3)])
def test_offset_averages_up_and_down(up, down):
    print(f"slicer offset: up trip {up * 1e3:+.0f} mV, down trip {down * 1e3:+.0f} mV")
    levels = np.arange(-10, 10.5, 0.5) * 1e-3 + 0.25e-3
    difference = np.concatenate([levels, levels[::-1]])
    decided = np.concatenate([levels > up, levels[::-1] > down])
    edges = np.arange(difference.size) * 1e-9
    rise, fall, offset = bench.offset(edges, difference, decided, (levels.size - 0.5) * 1e-9)
    assert rise == pytest.approx(up, abs=1e-9)
    assert fall == pytest.approx(down, abs=1e-9)
    assert offset == pytest.approx((up + down) / 2, abs=1e-9)


def test_offset_rejects_a_missing_ramp():
    print("slicer offset: a turn past the end leaves no down ramp")
    difference = np.arange(-10, 10.5, 0.5) * 1e-3
    edges = np.arange(difference.size) * 1e-9
    with pytest.raises(ValueError):
        bench.offset(edges, difference, difference > 0, edges[-1] + 1e-9)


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


def test_undecided_edge_at_the_trip_is_accepted():
    print("slicer offset: one output left at mid-rail by the edge nearest the trip")
    time, clock, q, qb, inp, inm = bench_waves(2.1e-3)
    edges, turn = bench.timeline()
    rises = bench.START + CLOCK_DELAY + np.arange(edges) * bench.PERIOD
    rise = rises[np.argmax((np.interp(rises, time, inp) - LEVEL > 2.1e-3) & (rises < turn))]
    held = (time >= rise + CLOCK_TO_Q) & (time < rise + bench.PERIOD + CLOCK_TO_Q)
    q, qb = np.where(held, VDD / 2, q), np.where(held, VDD / 2, qb)
    up, down, offset, undecided = bench.measure(table_of([(time, clock, q, qb, inp, inm)]), 0, VDD)
    assert undecided == 1
    assert up == pytest.approx(np.interp(rise - bench.LEAD, time, inp) - LEVEL, abs=1e-6)
    assert offset == pytest.approx(2.1e-3, abs=FINE_STEP / 2)


def test_trip_undecided_edges():
    print("slicer offset: undecided edges inside and outside the band between the sides")
    difference = np.arange(-3.0, 3.5, 0.5) * 1e-3
    between = np.array([0, 0, 0, 0, 0, 0, -1, 1, 1, 1, 1, 1, 1])
    assert bench.trip(difference, between, True) == pytest.approx(0.0, abs=1e-9)
    falling = np.array([1, 1, 1, 1, 1, 1, -1, 0, 0, 0, 0, 0, 0])
    assert bench.trip(difference[::-1], falling, False) == pytest.approx(0.0, abs=1e-9)
    chatter = np.array([0, 0, 0, 0, 1, -1, 0, 0, 1, 1, 1, 1, 1])
    assert bench.trip(difference, chatter, True) == pytest.approx(-0.25e-3)
    for stray in (0, 3, 10, 12):
        away = between.copy()
        away[stray] = bench.UNDECIDED
        with pytest.raises(ValueError):
            bench.trip(difference, away, True)


def test_mid_rail_output_and_dead_clock_fail():
    print("slicer offset: outputs stuck at mid-rail and a clock that never rises")
    time, clock, q, qb, inp, inm = bench_waves(1e-3)
    stuck = np.where(time > 60e-9, VDD / 2, q)
    with pytest.raises(ValueError):
        bench.measure(table_of([(time, clock, stuck, qb, inp, inm)]), 0, VDD)
    with pytest.raises(ValueError):
        bench.decisions(time, np.zeros_like(clock), q, qb, inp, inm, VDD)


def test_short_run_and_swapped_outputs_fail():
    print("slicer offset: a run cut short and swapped q and qb")
    time, clock, q, qb, inp, inm = bench_waves(5e-3)
    table = table_of([(time, clock, q, qb, inp, inm)])
    with pytest.raises(ValueError):
        bench.measure(table[time < 80e-9], 0, VDD)
    with pytest.raises(ValueError):
        bench.measure(table_of([(time, clock, qb, q, inp, inm)]), 0, VDD)


def test_deck_centres_the_fine_pass():
    print("slicer offset: the deck's placement lines, evaluated at a coarse ones fraction of 0.4")
    context = types.SimpleNamespace(corner="typical", vdd=VDD, head=lambda title: f"* {title}\n")
    text = bench.deck(context)
    first, second = bench.placement()
    assert text.count("\ntran ") == 2 and "wrdata coarse.txt" in text and "wrdata fine.txt" in text
    assert text.index("wrdata coarse.txt") < text.index("alter vcentre0") < text.index("wrdata fine.txt")
    for index, level in enumerate(bench.LEVELS):
        line = next(line for line in text.splitlines() if line.startswith(f"let centre{index} = "))
        value = eval(line.split("=", 1)[1].replace(f"high{index}", str(0.4 * VDD)))
        assert value == pytest.approx(level + first - second * 0.4, abs=1e-6)
        assert f"esweep{index} ramp{index} centre{index} sweep 0 {bench.COARSE_SPAN}" in text
        assert f"alter esweep{index} gain = {bench.FINE_SPAN}" in text

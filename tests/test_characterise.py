"""Characterisation measurements"""
import math
import pathlib

import numpy as np
import pytest

from benches import characterise as bench
from benches import spice

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "characterise"
VDD = 1.2
SETTLED = {0: 0.48, 3: 1.2}


def test_rlm_equal_spacing_is_one():
    print("rlm of equally spaced levels")
    assert bench.rlm([0.48, 0.72, 0.96, 1.2]) == pytest.approx(1.0)
    assert bench.rlm([0.0, 1.0, 2.0, 3.0]) == pytest.approx(1.0)


@pytest.mark.parametrize("levels, expected", [([0.0, 0.9, 2.0, 3.0], 0.8), ([0.0, 1.0, 2.1, 3.0], 0.8),
                                              ([0.0, 1.2, 2.0, 3.0], 0.6), ([0.0, 1.0, 1.8, 3.0], 0.6)])
def test_rlm_known_unequal_cases(levels, expected):
    print(f"rlm of {levels}")
    assert bench.rlm(levels) == pytest.approx(expected)


@pytest.mark.parametrize("levels", [[3.0, 2.0, 1.0, 0.0], [0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 2.0], [0.0, 1.0, math.nan, 3.0],
                                    [0.0, 1.0, 1.0, 3.0]])
def test_rlm_refuses_bad_levels(levels):
    print(f"rlm refuses {levels}")
    with pytest.raises(ValueError):
        bench.rlm(levels)


def test_trim_steps_in_both_orders():
    print("trim steps from falling and rising resistances")
    ohms = [300.0, 290.0, 270.0, 260.0]
    step, monotonic = bench.trim_steps(ohms)
    assert step == pytest.approx(100 * (290.0 / 270.0 - 1))
    assert monotonic
    step, monotonic = bench.trim_steps(ohms[::-1])
    assert step == pytest.approx(100 * (1 - 270.0 / 290.0))
    assert not monotonic
    with pytest.raises(ValueError):
        bench.trim_steps([300.0, math.nan, 270.0])


def test_sweep_reader_takes_a_good_file():
    print("sweep file on the 25-point grid")
    grid = bench.iv_grid(1.2)
    values = bench.read_sweep(CASES / "sweep_good.txt", grid)
    assert values[0] == pytest.approx(2e-3)
    assert values[12] == pytest.approx(1e-3)
    assert values[-1] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("name", ["sweep_short.txt", "sweep_garbled.txt", "sweep_shifted.txt", "sweep_missing.txt"])
def test_sweep_reader_refuses_bad_files(name):
    print(f"sweep file {name} refused")
    with pytest.raises(RuntimeError):
        bench.read_sweep(CASES / name, bench.iv_grid(1.2))


def first_order(time, start, end, delay, tau):
    """Return a first-order step from start to end that begins at delay."""
    late = np.clip(time - delay, 0.0, None)
    return start + (end - start) * (1 - np.exp(-late / tau))


def step_waves(delay_ps, tau_ps, rise_tau_ps=None):
    """Return far-pad waves of the step deck's transitions with a known delay and time constant."""
    _, transitions = bench.step_stream()
    time = np.arange(0.0, bench.ck8_launch_ps(transitions[-1][0] + bench.HOLD_UI + 2), 1.0) * 1e-12
    wave = np.full(time.shape, 1.2)
    for symbol, start, end in transitions:
        launch = bench.ck8_launch_ps(symbol) * 1e-12
        tau = (rise_tau_ps if end > start and rise_tau_ps else tau_ps) * 1e-12
        level = 1.2 if end == 3 else 0.48
        late = time >= launch
        wave[late] = first_order(time[late], wave[late][0], level, launch + delay_ps * 1e-12, tau)
    return {"time": time, "dq_rx": wave}


def test_step_shapes_known_first_order():
    print("step shapes of a first-order response 300 ps after launch")
    _, transitions = bench.step_stream()
    shapes = bench.step_shapes(step_waves(300.0, 100.0), transitions[:2], SETTLED)
    grid = np.arange(len(shapes[0][0])) * bench.STEP_PS
    assert grid[-1] >= bench.STEP_UI * bench.UI_PS
    for shape, half in shapes:
        assert half == pytest.approx(300.0 + 100.0 * math.log(2), abs=0.5)
        assert shape[0] == pytest.approx(0.0, abs=1e-9)
        assert np.interp(500.0, grid, shape) == pytest.approx(1 - math.exp(-2.0), abs=2e-3)
        assert shape[-1] == pytest.approx(1.0, abs=1e-3)


def test_step_shapes_scale_to_the_dc_level():
    print("a step that settles 10 mV short of the DC level")
    _, transitions = bench.step_stream()
    shapes = bench.step_shapes(step_waves(300.0, 100.0), transitions[:1], {0: 0.47, 3: 1.2})
    assert shapes[0][0][-1] == pytest.approx(0.72 / 0.73, abs=1e-3)


def test_step_shapes_tell_rise_from_fall():
    print("rise twice as slow as fall")
    _, transitions = bench.step_stream()
    waves = step_waves(300.0, 50.0, rise_tau_ps=100.0)
    shapes = bench.step_shapes(waves, transitions[:2], SETTLED)
    for (symbol, start, end), (shape, half) in zip(transitions, shapes):
        expected = 300.0 + (100.0 if end > start else 50.0) * math.log(2)
        assert half == pytest.approx(expected, abs=0.5)
    odd = transitions[2][0]
    assert bench.half_crossing_ps(waves, odd, 1.2, 0.48) == pytest.approx(300.0 + 50.0 * math.log(2), abs=0.5)
    with pytest.raises(RuntimeError):
        bench.half_crossing_ps(waves, odd, 0.48, 1.2)


def tailed_step(time_ps, delay_ps, tau_ps):
    """Return a step that reaches 0.9 with tau_ps and closes its last 0.1 with 5 ns."""
    late = np.clip(time_ps - delay_ps, 0.0, None)
    return 0.9 * (1 - np.exp(-late / tau_ps)) + 0.1 * (1 - np.exp(-late / 5000.0))


def test_settled_rise_takes_out_the_fall_tail():
    print("fall and rise with a 5 ns tail: the rise leaves a settled level 0, unlike the pad at its launch")
    _, transitions = bench.step_stream()
    fall, rise = transitions[:2]
    time = np.arange(0.0, bench.ck8_launch_ps(transitions[-1][0]), 1.0)
    swing = SETTLED[3] - SETTLED[0]
    fall_launch, rise_launch = bench.ck8_launch_ps(fall[0]), bench.ck8_launch_ps(rise[0])
    wave = (SETTLED[3] - swing * tailed_step(time - fall_launch, 300.0, 100.0)
            + swing * tailed_step(time - rise_launch, 300.0, 60.0))
    waves = {"time": time * 1e-12, "dq_rx": wave}
    shapes = bench.step_shapes(waves, transitions[:2], SETTLED)
    continued = bench.continued_step(shapes[0][0], bench.STEP_PS)[0]
    shape, half = bench.settled_rise(waves, fall, rise, SETTLED, continued)
    grid = np.arange(len(shape)) * bench.STEP_PS
    expected = tailed_step(grid, 300.0, 60.0)
    print(f"largest miss {np.max(np.abs(shape - expected)):.2e}, from the pad at launch "
          f"{np.max(np.abs(shapes[1][0] - expected)):.2e}")
    assert np.max(np.abs(shape - expected)) < 2e-4
    assert np.max(np.abs(shapes[1][0] - expected)) > 5e-3
    assert half == pytest.approx(300.0 + 60.0 * math.log(0.9 / 0.4), abs=2.0)

    # A rise that does not leave the fall's level is refused
    with pytest.raises(RuntimeError):
        bench.settled_rise(waves, fall, (rise[0], 3, 0), SETTLED, continued)


def test_step_normalisation_refuses_a_flat_pad():
    print("a transition that does not move the pad")
    time = np.linspace(0.0, 10e-9, 1001)
    with pytest.raises(RuntimeError):
        bench.normalised(time, np.full(time.shape, 0.8), 1e-9, 0.8, 0.8, np.array([0.0, 1e-12]))


def test_step_stream_parity_and_levels():
    print("step deck transitions: even fall and rise, odd fall, full swing")
    levels, transitions = bench.step_stream()
    assert [symbol % 2 for symbol, _, _ in transitions] == [0, 0, 1]
    assert [(start, end) for _, start, end in transitions] == [(3, 0), (0, 3), (3, 0)]
    assert len(levels) % 2 == 0
    assert levels[0] == 3 and levels[transitions[0][0]] == 0 and levels[transitions[0][0] - 1] == 3
    assert bench.ck8_launch_ps(1) - bench.ck8_launch_ps(0) == pytest.approx(bench.UI_PS)


def test_knot_table_interpolates_inside_each_half():
    print("strobe table between whole-path knots at codes 0, 63, 64 and 127")
    whole = {0: 3960.0, 63: 4590.0, 64: 4610.0, 127: 5240.0}
    table = bench.knot_table(whole)
    assert len(table) == bench.DELAY_CODES
    assert [table[code] for code in (0, 63, 64, 127)] == [3960.0, 4590.0, 4610.0, 5240.0]
    assert table[21] == pytest.approx(3960.0 + 630.0 * 21 / 63)
    assert table[100] == pytest.approx(4610.0 + 630.0 * 36 / 63)

    # The MSB step stays where the whole path puts it
    assert table[64] - table[63] == pytest.approx(20.0)


def test_knot_table_rejects_missing_or_falling_knots():
    print("strobe table with a knot missing, and with a falling delay")
    with pytest.raises(ValueError):
        bench.knot_table({0: 3960.0, 63: 4590.0, 127: 5240.0})
    with pytest.raises(ValueError):
        bench.knot_table({0: 3960.0, 63: 4590.0, 64: 4580.0, 127: 5240.0})


def strobe_waves(delays_ps, skip=(), entry_ps=1000.0, hop_ps=300.0):
    """Return the near DQS pin, the receiver and line probes and the slicer clocks after a preamble,
    each stage a known delay after launch."""
    time = np.arange(0.0, 30000.0, 1.0) * 1e-12
    launches = bench.strobe_launches(24)
    rises = [(k, launch) for k, launch in enumerate(launches["r"][:-1]) if launch > bench.TOGGLE_PS]

    def pulses(starts, width):
        wave = np.zeros(time.shape)
        for start in starts:
            wave += (np.clip((time - start * 1e-12) / 40e-12 + 0.5, 0, 1)
                     - np.clip((time - (start + width) * 1e-12) / 40e-12 + 0.5, 0, 1))
        return wave

    # DQS is low in the preamble, so its first edge is a rise
    waves = {"time": time, "dqs_tx": 0.8 + 0.4 * pulses([launch + 100.0 for _, launch in rises], bench.UI_PS)}
    for number, probe in enumerate(bench.STROBE_PROBES):
        waves[probe] = VDD * pulses([launch + entry_ps + number * hop_ps for _, launch in rises], bench.UI_PS)
    waves["clk"] = VDD * pulses([launch + delays_ps["r"][k] for k, launch in rises if k not in skip], 600.0)
    waves["clkb"] = VDD * pulses([launches["f"][k + 1] + delays_ps["f"][k + 1] for k, _ in rises if k not in skip], 600.0)
    return waves


def test_strobe_pulses_and_segments_known_delays():
    print("segments of 3000/3040 ps then 3100/3150 ps, last clean pulse of each")
    delays = {"r": [3000.0] * 8 + [3100.0] * 16, "f": [3040.0] * 8 + [3150.0] * 16}
    delays["r"][5] = 3002.0
    pulses = bench.strobe_pulses(strobe_waves(delays), VDD)
    launches = bench.strobe_launches(24)
    assert pulses["r"]["launch"][0] == launches["r"][2]
    assert pulses["f"]["launch"][0] == launches["f"][3]
    assert pulses["r"]["clock"][0] - pulses["r"]["launch"][0] == pytest.approx(3000.0, abs=0.5)
    assert pulses["f"]["clock"][0] - pulses["f"]["launch"][0] == pytest.approx(3040.0, abs=0.5)
    assert pulses["r"]["entry"][0] - pulses["r"]["launch"][0] == pytest.approx(1000.0, abs=0.5)

    # Pulse 5 is the last to reach the slicers in segment 0, and pulse 7 the first to enter the line in segment 1
    change = launches["r"][7] + 1000.0 - bench.CODE_SETTLE_PS - 10.0
    result = bench.segment_delays(pulses, [(0.0, 0), (change, 64)], 30000.0)
    assert result[0][0] == 0 and result[1][0] == 64
    assert result[0][1]["r"] == pytest.approx([3000.0, 3002.0], abs=0.5)
    assert result[1][1]["r"][-1] == pytest.approx(3100.0, abs=0.5)
    assert result[1][1]["f"][-1] == pytest.approx(3150.0, abs=0.5)


def test_segment_without_clean_pulses_fails():
    print("a segment too short for two clean pulses")
    delays = {"r": [3000.0] * 24, "f": [3040.0] * 24}
    pulses = bench.strobe_pulses(strobe_waves(delays), VDD)
    with pytest.raises(RuntimeError):
        bench.segment_delays(pulses, [(0.0, 0), (7000.0, 1), (8000.0, 2)], 30000.0)


def test_strobe_pulses_refuse_a_lost_pulse():
    print("a strobe pulse lost on the way")
    delays = {"r": [3000.0] * 24, "f": [3040.0] * 24}
    with pytest.raises(RuntimeError):
        bench.strobe_pulses(strobe_waves(delays, skip=(4,)), VDD)


def test_strobe_pulses_refuse_a_slow_hop():
    print("a hop of more than a strobe period between probes")
    delays = {"r": [3000.0] * 24, "f": [3040.0] * 24}
    with pytest.raises(RuntimeError):
        bench.strobe_pulses(strobe_waves(delays, hop_ps=1300.0), VDD)


def slice_waves(clock_ps, cross_ps, rising, threshold=0.84):
    """Return a clock that crosses mid-supply and a pin ramp that crosses the threshold at known times."""
    time = np.arange(0.0, 6000.0, 0.5) * 1e-12
    clock = VDD * np.clip((time - clock_ps * 1e-12) / 40e-12 + 0.5, 0, 1)
    ramp = np.clip((time - cross_ps * 1e-12) / 200e-12 + 0.5, 0, 1) - 0.5
    pin = threshold + (0.6 if rising else -0.6) * ramp
    return time, clock, pin


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("lag", [80.0, -30.0])
def test_sampling_delay_sign_and_size(rising, lag):
    print(f"data crossing {lag} ps after the clock, {'rising' if rising else 'falling'}")
    time, clock, pin = slice_waves(2000.0, 2000.0 + lag, rising)
    edge = bench.clock_crossing(time, clock, VDD, 1700.0)
    assert edge * 1e12 == pytest.approx(2000.0, abs=0.1)
    assert bench.sample_delay((time, pin, edge), 0.84, rising) == pytest.approx(lag, abs=0.1)
    with pytest.raises(RuntimeError):
        bench.sample_delay((time, pin, edge), 0.84, not rising)


def test_clock_crossing_refuses_a_missing_edge():
    print("no slicer clock edge near the expected time")
    time, clock, _ = slice_waves(2000.0, 2000.0, True)
    with pytest.raises(RuntimeError):
        bench.clock_crossing(time, clock, VDD, 2100.0)
    with pytest.raises(RuntimeError):
        bench.clock_crossing(time, clock, VDD, 1300.0)
    assert bench.clock_crossing(time, clock, VDD, 1500.0) * 1e12 == pytest.approx(2000.0, abs=0.1)
    with pytest.raises(RuntimeError):
        bench.clock_crossing(time, np.zeros(time.shape), VDD, 2000.0)


def decision_waves(q_level):
    time, clock, _ = slice_waves(bench.START_PS + bench.CK8_PS + 300.0, 0.0, True)
    case = bench.SliceCase("test", "m", 0.84, True, "clk0", bench.START_PS, [0.0, 0.0], [0.0, 0.0])
    return {"time": time, "clk0": clock, "q_test": np.full(time.shape, q_level)}, case


@pytest.mark.parametrize("q_level, expected", [(1.15, True), (0.05, False)])
def test_decision_reads_the_latched_output(q_level, expected):
    print(f"decision from q at {q_level} V")
    waves, case = decision_waves(q_level)
    assert bench.decision(waves, case, 1, VDD) == (expected, False)
    assert bench.decision(waves, case, 1, VDD, strict=False) == (expected, False)


def test_decision_refuses_an_unresolved_output():
    print("q halfway is no decision where the input is far from the threshold")
    waves, case = decision_waves(0.6)
    with pytest.raises(RuntimeError):
        bench.decision(waves, case, 1, VDD)


@pytest.mark.parametrize("q_level, expected", [(0.70, True), (0.44, False)])
def test_decision_in_the_bisection_takes_the_side_reached(q_level, expected):
    print(f"q still resolving at {q_level} V counts by its side of mid-supply and is flagged")
    waves, case = decision_waves(q_level)
    assert bench.decision(waves, case, 1, VDD, strict=False) == (expected, True)


@pytest.mark.parametrize("upper, above, early, fails", [(False, False, True, False), (True, True, False, False),
                                                        (False, True, True, True), (True, True, True, True),
                                                        (False, False, False, True)])
def test_bracket_check(upper, above, early, fails):
    print(f"bracket end {'upper' if upper else 'lower'}: above {above}, early {early}")
    case = bench.SliceCase("test", "m", 0.84, True, "clk0", 0.0, [0.0, 0.0], [0.0, 0.0])
    if fails:
        with pytest.raises(RuntimeError):
            bench.check_bracket(case, upper, above, early)
    else:
        bench.check_bracket(case, upper, above, early)


def test_open_end_names_a_side_the_bisection_never_moved():
    print("search ends: the lower time end never moved, every other end did")
    case = bench.SliceCase("test", "m", 0.84, True, "clk0", 0.0, [-0.0301, 0.0298], [bench.SLICE_WINDOW_PS[0], 12.0])
    assert bench.open_end(case, False) == (False, True)
    assert bench.open_end(case, True) == (False, False)
    case.offset[1] = bench.OFFSET_SPAN_V
    assert bench.open_end(case, True) == (True, False)


def test_resolving_decision_must_sit_at_its_flip():
    print("a decision still resolving when read passes within two final windows of its flip and fails farther out")
    window = (bench.SLICE_WINDOW_PS[1] - bench.SLICE_WINDOW_PS[0]) / 2 ** bench.SEARCH_STEPS
    case = bench.SliceCase("test", "m", 0.84, True, "clk0", 0.0, [0.0001, 0.0002], [100.0, 100.0 + window])
    bench.check_resolving(case, "delay", 100.0 + 2 * window)
    bench.check_resolving(case, "offset", 0.0002)
    with pytest.raises(RuntimeError):
        bench.check_resolving(case, "delay", 100.0 + 3 * window)
    with pytest.raises(RuntimeError):
        bench.check_resolving(case, "offset", 0.0005)


def fake_search(monkeypatch, flips, trip=0.2e-3):
    """Replace the slicer runs by waves whose decisions flip at a known offset and data time, and return the
    trial lists that the search ran."""
    clock_lag_ps = 300.0
    ran = []

    def slicer_run(ctx, part, cases, trials, number, stop=None):
        ran.append((number, trials))
        time = np.arange(0.0, 5000.0, 1.0)
        waves = {"time": time * 1e-12}
        for phase, start in (("clk", bench.SLICE_START_PS), ("clkb", bench.SLICE_START_PS + bench.CK8_PS / 2)):
            edges = [start + index * bench.CK8_PS + clock_lag_ps for index in range(3)]
            waves[phase] = VDD * sum(np.clip((time - edge) / 40.0 + 0.5, 0, 1)
                                     - np.clip((time - edge - bench.CK8_PS / 2) / 40.0 + 0.5, 0, 1) for edge in edges)
        for case, (offset, shift) in zip(cases, trials):
            points = bench.pin_wave(ctx, case, offset, shift)
            waves[f"pin_{case.name}"] = np.interp(time, [t for t, _ in points], [v for _, v in points])
            first = case.edge_ps + bench.CK8_PS + clock_lag_ps
            early = shift < flips[case.name]
            q = np.where(time < first + bench.CK8_PS, float(offset > trip), float(early == case.rising))
            waves[f"q_{case.name}"] = VDD * q
        return waves

    monkeypatch.setattr(bench, "slicer_run", slicer_run)
    return ran


def search_context():
    ctx = bench.Context(pathlib.Path("header.spice"), pathlib.Path("cells.spice"), pathlib.Path("run"), "typical",
                        1.2, 1.2)
    levels = {f"vref_{name}": [value] * bench.VREF_CODES for name, value in zip("hml", (1.03, 0.84, 0.68))}
    return ctx, levels


def test_slicer_search_runs_no_end_when_it_decided_both_ways(monkeypatch):
    print("slicer search: every flip inside its windows, ten bisection runs and no end run")
    ctx, levels = search_context()
    flips = {f"{phase}{name}": value for phase in ("clk", "clkb") for name, value in zip("hml", (25.0, 125.0, 199.0))}
    ran = fake_search(monkeypatch, flips)
    params = bench.slicer_timing(ctx, levels)
    assert [number for number, _ in ran] == list(range(bench.SEARCH_STEPS))
    assert np.isfinite(params["slicer_delay_ps"])


def test_slicer_search_runs_an_end_it_never_decided_towards(monkeypatch):
    print("slicer search: one flip within the last window of the time window's top, then one beyond it")
    ctx, levels = search_context()
    flips = {f"{phase}{name}": 100.0 for phase in ("clk", "clkb") for name in "hml"}
    flips["clkm"] = bench.SLICE_WINDOW_PS[1] - 0.1
    ran = fake_search(monkeypatch, flips)
    bench.slicer_timing(ctx, levels)
    assert [number for number, _ in ran] == list(range(bench.SEARCH_STEPS)) + ["_upper"]
    assert ran[-1][1][0] == (bench.OFFSET_SPAN_V, bench.SLICE_WINDOW_PS[1])
    flips["clkm"] = bench.SLICE_WINDOW_PS[1] + 50.0
    fake_search(monkeypatch, flips)
    with pytest.raises(RuntimeError):
        bench.slicer_timing(ctx, levels)


def test_param_lines():
    print("parameter lines from a scalar and a table")
    assert bench.param_lines({"ui_ps": 625, "vref_m": [0.8, 0.81]}) == ["ui_ps 0 625", "vref_m 0 0.8", "vref_m 1 0.81"]
    with pytest.raises(ValueError):
        bench.param_lines({"step": [0.1, math.nan]})


def test_check_iv_reports_a_falling_code_and_rejects_a_wrong_sign():
    print("I-V tables: a code that carries less current is reported, a wrong sign fails")
    grid = bench.IV_POINTS
    params = {f"leg_pd_{code}": [0.0] + [1e-3 * (code + 1)] * (grid - 1) for code in range(4)}
    assert bench.check_iv(params, "leg_pd", 4, rising=True) == []
    params["leg_pd_2"] = [0.0] + [0.5e-3] * (grid - 1)
    assert bench.check_iv(params, "leg_pd", 4, rising=True) == [2]
    params["leg_pd_3"] = [0.0] + [-1e-3] * (grid - 1)
    with pytest.raises(RuntimeError):
        bench.check_iv(params, "leg_pd", 4, rising=True)


def instance_names(deck):
    """Return the subcircuit instances of a deck in order, the devices whose mismatch the kit draws."""
    return [line.split()[0] for line in deck if line.startswith("x")]


def test_leg_tables_and_levels_share_the_lane_instances():
    """Every DC deck lists the lane's DC instances as a leading part of the levels deck's, so a mismatch
    sample holds the same termination and legs in each."""
    ctx = bench.Context(pathlib.Path("header.spice"), pathlib.Path("cells.spice"), pathlib.Path("run"),
                        "typical", 1.2, 1.2)
    codes = {"pcode_quad": 7, "pcode_pair": 9, "ncode": 8, "tcode": 19}
    levels = instance_names(bench.dc_levels_deck(ctx, codes))
    assert levels[:7] == ["xtermrx", "xquad0", "xquad1", "xquad2", "xquad3", "xpair0", "xpair1"]
    assert instance_names(bench.leg_iv_deck(ctx, "term")) == levels[:1]
    assert instance_names(bench.leg_iv_deck(ctx, "legs")) == levels[:7]
    with pytest.raises(ValueError):
        bench.lane_dc_instances([], "dq_rx", "dq_rx", "0 0 0 0 0", upto="pads")


def test_leg_sweep_selects_one_slice_a_state():
    print("leg I-V deck: state 0 the pull-up base, states 1 to 4 one pull-up trim slice each, then the pull-down")
    ctx = bench.Context(pathlib.Path("header.spice"), pathlib.Path("cells.spice"), pathlib.Path("run"),
                        "typical", 1.2, 1.2)
    legs = "\n".join(bench.leg_iv_deck(ctx, "legs"))
    assert "bpu pu 0 v = 1.2 * (v(sel) < 4.5)" in legs and "bpd pd 0 v = 1.2 * (v(sel) > 4.5)" in legs
    assert "bpc0 pc0 0 v = 1.2 * (abs(v(sel) - 1) < 0.5)" in legs
    assert "bnc3 nc3 0 v = 1.2 * (abs(v(sel) - 9) < 0.5)" in legs
    assert "vsel 0 9 1" in legs
    term = "\n".join(bench.leg_iv_deck(ctx, "term"))
    assert "btc4 tc4 0 v = 1.2 * (abs(v(sel) - 5) < 0.5)" in term and "vsel 0 5 1" in term
    with pytest.raises(ValueError):
        bench.leg_iv_deck(ctx, "pu")


def test_code_tables_add_the_slices_of_each_bit():
    print("code tables from a base state and four slice states")
    base = np.array([1.0, 2.0])
    states = [base] + [base + (bit + 1) * np.array([10.0, 100.0]) for bit in range(4)]
    tables = bench.code_tables(states, 4)
    assert len(tables) == 16
    assert np.allclose(tables[0], base)
    assert np.allclose(tables[5], base + np.array([40.0, 400.0]))
    assert np.allclose(tables[15], base + np.array([100.0, 1000.0]))


def test_state_reader_checks_the_nested_grid(tmp_path):
    print("nested sweep file: two states of three points, and a file with a point missing")
    grid = np.array([0.0, 0.6, 1.2])
    rows = [(volts, state * 10 + index) for state in range(2) for index, volts in enumerate(grid)]
    (tmp_path / "good.txt").write_text("".join(f"{volts} {value}\n" for volts, value in rows))
    states = bench.read_states(tmp_path / "good.txt", grid, 2, 1)
    assert states.shape == (2, 3, 1) and states[1, 2, 0] == 12
    (tmp_path / "short.txt").write_text("".join(f"{volts} {value}\n" for volts, value in rows[:-1]))
    with pytest.raises(RuntimeError):
        bench.read_states(tmp_path / "short.txt", grid, 2, 1)


def whole_code_deck(ctx, side, codes):
    """Return a deck that sweeps the legs' pad at whole codes of one side, or the termination's at its codes."""
    deck = bench.front(ctx, "whole-code I-V", channel=True) + [bench.SHUNT]
    deck += [f"v{name} {name} 0 0" for name in ("pu", "pd")]
    deck += [f"v{name}{k} {name}{k} 0 0" for name in ("pc", "nc") for k in range(4)]
    deck += [f"vtc{k} tc{k} 0 0" for k in range(5)]
    pins = " ".join(f"pc{k}" for k in range(4)) + " " + " ".join(f"nc{k}" for k in range(4))
    pads = [("pu", "pd", pins, f"legpad{index}") for index in range(len(bench.LANE_LEGS))]
    tcode = " ".join(f"tc{k}" for k in range(5))
    if side == "term":
        deck += bench.lane_dc_instances(pads, "dq_rx", "termpad", tcode, upto="term") + ["vterm termpad 0 0", ".control"]
        for code in codes:
            deck += [f"alter vtc{k} dc = {ctx.vddq * bit}" for k, bit in enumerate(bench.bits(code, 5))]
            deck += [bench.sweep_line(ctx, "vterm"), f"wrdata term{code}.txt vterm#branch", "destroy all"]
    else:
        deck += bench.lane_dc_instances(pads, "dq_rx", "termpad", tcode, upto="legs")
        deck += [f"vleg{index} legpad{index} pad 0" for index in range(len(bench.LANE_LEGS))]
        deck += ["vpad pad 0 0", f"vterm termpad 0 {ctx.vddq}", ".control", f"alter v{side} dc = {ctx.vdd}"]
        currents = " ".join(f"vleg{index}#branch" for index in range(len(bench.LANE_LEGS)))
        for code in codes:
            deck += [f"alter v{'pc' if side == 'pu' else 'nc'}{k} dc = {ctx.vdd * bit}"
                     for k, bit in enumerate(bench.bits(code, 4))]
            deck += [bench.sweep_line(ctx, "vpad"), f"wrdata {side}{code}.txt {currents}", "destroy all"]
    return deck + [".endc", ".end"]


def test_slice_sum_matches_whole_codes_in_ngspice(tmp_path):
    """A code's table summed from the slice states matches a sweep of the whole code on the kit's devices.

    The schematic leg is simulated, because the extracted leg adds only capacitance, which a DC sweep does not
    see. The sum must agree within 1e-5 of the code's largest current.
    """
    print("leg and termination I-V: slice sums against whole-code sweeps at the typical corner in ngspice", flush=True)
    header = tmp_path / "header.spice"
    header.write_text(spice.header("typical"))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((spice.ROOT / "cells" / f"{cell}.sp").read_text() for cell in ("tx_leg", "rx_term")))
    ctx = bench.Context(header, netlist, tmp_path, "typical", 1.2, 1.2)
    params = bench.leg_iv(ctx)
    checks = {"pu": [5, 10, 15], "pd": [3, 12, 15], "term": [7, 21, 31]}
    jobs = [(ctx, "whole", whole_code_deck(ctx, side, codes), f"{side}.sp") for side, codes in checks.items()]
    bench.run_all(jobs)
    grid = bench.iv_grid(ctx.vddq)
    worst = 0.0
    for side, codes in checks.items():
        for code in codes:
            if side == "term":
                whole = bench.read_sweep(tmp_path / "whole" / f"term{code}.txt", grid)
                summed = np.array(params[f"term_{code}"])
            else:
                sign = 1.0 if side == "pu" else -1.0
                whole = sign * bench.read_sweeps(tmp_path / "whole" / f"{side}{code}.txt", grid, 6)[:, :4].mean(axis=1)
                summed = np.array(params[f"quad_{side}_{code}"])
            miss = float(np.max(np.abs(summed - whole)) / np.max(np.abs(whole)))
            worst = max(worst, miss)
            print(f"{side} code {code}: slice sum against whole code, largest miss {miss:.2e} of the largest current",
                  flush=True)
            assert miss < 1e-5
    print(f"largest miss {worst:.2e}", flush=True)


def test_step_tail_continues_a_first_order_settling():
    """A step that settles as 1 - 0.04 exp(-t / 5 ns) past 12 UI is continued along the same curve."""
    step_ps = 2.0
    time = np.arange(0.0, bench.STEP_UI * bench.UI_PS + step_ps / 2, step_ps)
    step = 1.0 - 0.04 * np.exp(-(time - time[-1]) / 5000.0)
    step[time < 1000.0] = np.linspace(0.0, step[time >= 1000.0][0], np.count_nonzero(time < 1000.0))
    continued, tau = bench.continued_step(step, step_ps)
    assert tau == pytest.approx(5000.0, rel=1e-6)
    assert len(continued) == int(round(bench.STEP_TAIL_UI * bench.UI_PS / step_ps)) + 1
    assert np.array_equal(continued[:len(step)], step)
    later = np.arange(len(continued)) * step_ps
    assert continued[-1] == pytest.approx(1.0 - 0.04 * np.exp(-(later[-1] - time[-1]) / 5000.0), abs=1e-12)


@pytest.mark.parametrize("ending", ["settled", "overshoot", "rising"])
def test_step_tail_refuses_a_step_without_one(ending):
    step_ps = 2.0
    time = np.arange(0.0, bench.STEP_UI * bench.UI_PS + step_ps / 2, step_ps)
    step = {"settled": np.minimum(time / 1000.0, 1.0),
            "overshoot": 1.0 + 0.01 * np.sin(time / 300.0),
            "rising": 1.0 - 0.04 * np.exp((time - time[-1]) / 5000.0)}[ending]
    with pytest.raises(RuntimeError):
        bench.continued_step(step, step_ps)

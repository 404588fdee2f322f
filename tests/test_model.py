"""Real-number model pieces against known answers"""
import subprocess

import numpy as np
import pytest

from benches import model_run, offset_search

CASES = model_run.ROOT / "tests" / "cases" / "model"
VDDQ = 1.2
POINTS = 13
PULL_UP = [300.0 - 5.0 * code for code in range(16)]
PULL_DOWN = [280.0 - 4.0 * code for code in range(16)]
TERMINATION = [70.0 - 0.5 * code for code in range(32)]
CHANNEL_OHM = 1.5


def resistor_params():
    """Resistor-only I-V tables, unequal on the two sides, and the other DC entries."""
    grid = np.linspace(0.0, VDDQ, POINTS)
    params = {"vdd": VDDQ, "vddq": VDDQ, "iv_points": POINTS, "rext_ohm": 240.0, "channel_ohm": CHANNEL_OHM}
    for code in range(16):
        up, down = (VDDQ - grid) / PULL_UP[code], grid / PULL_DOWN[code]
        for name, values in (("quad_pu", up), ("quad_pd", down), ("pair_pu", up), ("pair_pd", down),
                             ("zq1_pu", up), ("zq2_pu", up), ("zq2_pd", down)):
            params[f"{name}_{code}"] = list(values)
    for code in range(32):
        params[f"term_{code}"] = list((VDDQ - grid) / TERMINATION[code])
    params.update({"ref_t40": 0.48, "ref_t50": 0.600, "ref_t60": 0.72, "ref_t80": 0.960,
                   "zq_off_t40": 0.0, "zq_off_t50": 0.002, "zq_off_t60": 0.0, "zq_off_t80": -0.003})
    return params


def timed_params():
    """resistor_params plus a linear 1 ns step and plain timing entries."""
    params = resistor_params()
    params.update({"ui_ps": 625.0, "step_ps": 100.0, "step": list(np.linspace(0.0, 1.0, 11)),
                   "data_lat_ps": 300.0, "strobe_lat_ps": 0.0, "settle_ns": 0.0, "slicer_delay_ps": 0.0,
                   "slicer_delay_h_ps": 0.0, "slicer_delay_l_ps": 0.0,
                   "vref_h": [1.0] * 16, "vref_m": [0.8] * 16, "vref_l": [0.6] * 16,
                   "strobe_r_ps": [500.0] * 128, "strobe_f_ps": [500.0] * 128})
    params.update(model_run.trim_table_params({name: (-16e-3, 1e-3) for name in model_run.SLICERS}))
    params.update(model_run.stage_params(1.0, 10.0, {"h": 0.0, "m": 0.0, "l": 0.0}))
    return params


def params_text(params):
    lines = []
    for name, value in params.items():
        values = value if isinstance(value, list) else [value]
        lines += [f"{name} {index} {entry!r}" for index, entry in enumerate(values)]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_images")
    print("compiling the model testbenches", flush=True)
    return {name: model_run.compile_bench(CASES / f"{name}.sv", folder / name, with_rtl=False)
            for name in ("dc_tb", "channel_tb", "cmp_tb", "slicer_tb", "tie_tb", "stage_tb")}


def closed_form_level(level):
    quad = 4.0 / (PULL_UP[3] if level >> 1 else PULL_DOWN[5])
    pair = 2.0 / (PULL_UP[12] if level & 1 else PULL_DOWN[5])
    up = (quad if level >> 1 else 0.0) + (pair if level & 1 else 0.0) + 1.0 / (TERMINATION[20] + CHANNEL_OHM)
    down = (0.0 if level >> 1 else quad) + (0.0 if level & 1 else pair)
    return VDDQ * up / (up + down)


def test_dc_solver_matches_closed_form(images, tmp_path):
    figures, _ = model_run.simulate(images["dc_tb"], tmp_path, resistor_params())
    print("dc levels", [figures[f"level{level}"] for level in range(4)])
    for level in range(4):
        assert figures[f"level{level}"] == pytest.approx(closed_form_level(level), abs=1e-7)
    v0 = closed_form_level(0)
    far = VDDQ - (VDDQ - v0) * TERMINATION[20] / (TERMINATION[20] + CHANNEL_OHM)
    assert figures["far0"] == pytest.approx(far, abs=1e-7)
    assert figures["far0"] > figures["level0"] + 1e-3
    assert figures["zq_pin"] == pytest.approx(VDDQ * 240.0 / (240.0 + PULL_UP[9]), abs=1e-7)
    assert figures["ncal"] == pytest.approx(VDDQ * PULL_DOWN[2] / (PULL_DOWN[2] + PULL_UP[9]), abs=1e-7)


def test_channel_superposition(images, tmp_path):
    figures, _ = model_run.simulate(images["channel_tb"], tmp_path, timed_params())
    voltages = [0.4, 0.7, 0.95, 1.2]
    msb, lsb = 0b10110110, 0b10011010
    levels = [2 * ((msb >> i) & 1) + ((lsb >> i) & 1) for i in range(8)] + [3] * 8
    assert levels[:8] == [0, 3, 2, 1, 3, 2, 0, 3]
    launches = [10000.0 + 300.0 + 625.0 * i for i in range(8)] + [15000.0 + 300.0 + 625.0 * i for i in range(8)]

    def expected(t):
        v, previous = voltages[3], 3
        for launch, level in zip(launches, levels):
            v += (voltages[level] - voltages[previous]) * np.clip((t - launch) / 1000.0, 0.0, 1.0)
            previous = level
        return v
    instants = [11000.0, 11700.0, 12300.0, 13100.0, 14900.0, 19000.0]
    for k, t in enumerate(instants):
        print(f"channel v at {t} ps: {figures[f'v_{k}']:.6f}, expected {expected(t):.6f}")
        assert figures[f"v_{k}"] == pytest.approx(expected(t), abs=1e-9)
    assert figures["v_5"] == pytest.approx(1.2, abs=1e-9)


def test_each_slicer_reads_at_its_own_instant(images, tmp_path):
    """The channel wakes at the latest decision instant and reads each slicer's value at its own."""
    params = timed_params()
    params.update({"slicer_delay_h_ps": -50.0, "slicer_delay_ps": 0.0, "slicer_delay_l_ps": 80.0})
    figures, _ = model_run.simulate(images["channel_tb"], tmp_path, params)
    reference, _ = model_run.simulate(images["channel_tb"], tmp_path / "reference", timed_params())
    # The testbench's event is the latest instant, 80 ps after the clock's crossing
    for k, t in enumerate([11000.0, 11700.0, 12300.0, 13100.0, 14900.0, 19000.0]):
        print(f"at {t} ps: h {figures[f'v_h_{k}']:.6f}, m {figures[f'v_{k}']:.6f}, l {figures[f'v_l_{k}']:.6f}")
        assert figures[f"v_l_{k}"] == pytest.approx(reference[f"v_{k}"], abs=1e-9)
    # Level 3 held before the first launch at 10.3 ns; the h read 130 ps before the l read sees less of the fall
    assert figures["v_h_0"] > figures["v_0"] > figures["v_l_0"]


def test_comparator_swap_and_offset(images, tmp_path):
    figures, _ = model_run.simulate(images["cmp_tb"], tmp_path, resistor_params())
    print("comparator", figures)
    assert (figures["zq_swap0"], figures["zq_swap1"]) == (1, 0)
    assert (figures["ncal_swap0"], figures["ncal_swap1"]) == (0, 1)
    assert (figures["pad_swap0"], figures["pad_swap1"]) == (0, 0)
    assert figures["held"] == 1
    assert figures["disabled"] == 0


def test_synthetic_params_load(images, tmp_path):
    figures, _ = model_run.simulate(images["dc_tb"], tmp_path, model_run.synthetic_params())
    levels = [figures[f"level{level}"] for level in range(4)]
    assert levels == sorted(levels)
    assert 0.4 < figures["zq_pin"] < 0.8


@pytest.mark.parametrize("change", ["garbled value", "extra field", "unknown name", "missing entry",
                                    "code out of range", "index out of range", "given twice"])
def test_reader_rejects_bad_file(images, tmp_path, change):
    text = params_text(resistor_params())
    edits = {
        "garbled value": lambda t: t.replace("quad_pu_3 2 ", "quad_pu_3 2 x", 1),
        "extra field": lambda t: t.replace("rext_ohm 0 240.0", "rext_ohm 0 240.0 ohm"),
        "unknown name": lambda t: t + "leg_px_3 0 1.0\n",
        "missing entry": lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("term_7 4 ")) + "\n",
        "code out of range": lambda t: t + "quad_pu_16 0 0.0\n",
        "index out of range": lambda t: t + f"quad_pu_3 {POINTS} 0.0\n",
        "given twice": lambda t: t + "vddq 0 1.2\n",
    }
    bad = edits[change](text)
    assert bad != text
    with pytest.raises(model_run.ModelRunError):
        model_run.simulate(images["dc_tb"], tmp_path, bad)


def test_reader_rejects_missing_file(images, tmp_path):
    result = subprocess.run([str(images["dc_tb"]), "+params=absent.txt"], capture_output=True, text=True,
                            cwd=tmp_path)
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


def test_build_fails_without_verilator(tmp_path, monkeypatch):
    print("a model build with no verilator on PATH fails", flush=True)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model_run.ModelRunError, match="verilator is not on PATH"):
        model_run.compile_bench(CASES / "dc_tb.sv", tmp_path / "build", with_rtl=False)
    assert not (tmp_path / "build").exists()


def test_parse_output_rejects_unparsed_line():
    figures, records = model_run.parse_output("a = 1\nsegment phase=train dly=3 check_m=0\n")
    assert figures == {"a": 1}
    assert records == [("segment", {"phase": "train", "dly": 3, "check_m": 0})]
    with pytest.raises(model_run.ModelRunError):
        model_run.parse_output("a = 1\nsomething odd\n")
    with pytest.raises(model_run.ModelRunError):
        model_run.parse_output("a = 1\na = 2\n")
    print("only Verilator's own finish line is skipped", flush=True)
    figures, _ = model_run.parse_output("a = 1\n- /x/model_tb.sv:12: Verilog $finish\n")
    assert figures == {"a": 1}
    with pytest.raises(model_run.ModelRunError):
        model_run.parse_output("a = 1\n/x/model_tb.sv:12: $finish called at 5 (1fs)\n")


def test_training_trace_classifies_sweeps():
    def segment(dly, vh, vm, vl, check_m=0, err_h=0, err_m=0, err_l=0, first_zero=1, first_l=0):
        return ("segment", {"phase": "train", "dly": dly, "vh": vh, "vm": vm, "vl": vl, "edges": 128,
                            "check_m": check_m, "err_h": err_h, "err_m": err_m, "err_l": err_l,
                            "first_zero": first_zero, "first_l": first_l})
    print("first delay sweep, slip word, a Vref sweep, then the delay sweep on all three slicers")
    records = [segment(code, 8, 8, 8, check_m=0 if 2 <= code <= 4 else 5, first_l=int(code < 4)) for code in range(6)]
    records.append(segment(3, 8, 8, 8, check_m=40))
    records += [segment(3, code, 8, 8, err_h=0 if code in (5, 6) else 3) for code in range(16)]
    records += [segment(code, 5, 8, 8, err_l=0 if 3 <= code <= 4 else 2, first_zero=int(code != 5),
                        first_l=int(code < 3)) for code in range(6)]
    trace = model_run.training_trace(records)
    assert trace["delay"] == [(0, False), (1, False), (2, True), (3, True), (4, True), (5, False)]
    assert [code for code, good in trace["vref_h"] if good] == [5, 6]
    assert len(trace["vref_h"]) == 16
    assert trace["delay_all"] == [(0, False), (1, False), (2, False), (3, True), (4, True), (5, False)]
    assert trace["first_zero"] == [(code, code >= 4) for code in range(6)]
    assert trace["all_first_zero"] == [(code, code >= 3) for code in range(5)]


def test_training_trace_without_last_sweep():
    def segment(dly, vh, check_m=0):
        return ("segment", {"phase": "train", "dly": dly, "vh": vh, "vm": 8, "vl": 8, "edges": 128,
                            "check_m": check_m, "err_h": 0, "err_m": 0, "err_l": 0, "first_zero": 1, "first_l": 0})
    print("a training run that ends with its Vref sweeps has no all-slicer trace")
    records = [segment(code, 8) for code in range(4)] + [segment(2, 8)] + [segment(2, code) for code in range(16)]
    trace = model_run.training_trace(records)
    assert len(trace["delay"]) == 4
    assert trace["delay_all"] == [] and trace["all_first_zero"] == []
    assert len(trace["vref_h"]) == 16


def test_model_eye_pools_both_edges(tmp_path):
    print("compiling the eye testbench with the harness", flush=True)
    image = model_run.compile_bench(CASES / "eye_tb.sv", tmp_path / "build")
    figures, _ = model_run.simulate(image, tmp_path, resistor_params())
    assert figures["eye_l_mv"] == pytest.approx(170.0, abs=1e-6)
    assert figures["eye_m_mv"] == pytest.approx(160.0, abs=1e-6)
    assert figures["eye_h_mv"] == pytest.approx(80.0, abs=1e-6)


def test_logic_expectations():
    from benches import logic
    assert logic.largest(range(16), lambda code: code <= 6) == 6
    assert logic.largest(range(16), lambda code: False) == 0
    assert logic.mean_towards_first(4, 7) == 5
    assert logic.mean_towards_first(7, 4) == 6
    assert logic.mean_towards_first(4, 6) == 5
    assert logic.termination_half(17, 18) == -1
    assert logic.termination_half(19, 16) == 1
    assert logic.termination_half(17, 17) == 0
    assert logic.nearest_level_code(10, 9, 2, -1, 8) == 9
    assert logic.nearest_level_code(11, 11, 2, 1, 12) == 12
    assert logic.nearest_level_code(11, 11, 2, 1, 11) == 11
    assert logic.nearest_level_code(8, 5, 2, 0, 7) == 7
    assert logic.nearest_level_code(8, 5, 2, 0, 6) == 6
    assert logic.nearest_level_code(12, 11, 1, 1, 12) == 12
    assert logic.nearest_level_code(0, 0, 2, -1, 5) == 0
    trace = [(code, 3 <= code <= 5 or code >= 9) for code in range(12)]
    assert logic.first_complete_run(trace) == (3, 5)
    assert logic.first_complete_run([(code, code <= 4 or 7 <= code <= 8) for code in range(12)]) == (7, 8)
    assert logic.first_complete_run([(code, code >= 6) for code in range(12)]) is None
    assert logic.pass_window([(0, False), (1, True), (2, True), (3, False)]) == (1, 2)
    assert logic.pass_window([(0, False)]) is None
    assert logic.opening_edge([(0, True), (1, False), (2, True), (3, True)]) == 2
    assert logic.opening_edge([(0, True), (1, True)]) is None
    records = [("segment", {"phase": "offset", "vl": 8}), ("segment", {"phase": "train", "vl": 9})]
    assert logic.first_sweep_vref_l(records) == 9
    assert logic.first_sweep_vref_l(records[:1]) is None


def test_low_slicer_lag_on_a_sharp_step():
    """On a 1 ps step the stage crosses tau * ln((y0 - x) / -x) after the pin, y0 the clamped history."""
    from benches import logic
    step = {"vddq": 1.2, "step_ps": 1.0, "step": [0.0] + [1.0] * 2000}
    reference = {**step, "slicer_tau_l_ps": 0.01, "slicer_clamp_l_v": 1.0, "slicer_read_l_ps": 75.0}
    lagging = {**reference, "slicer_tau_l_ps": 100.0, "slicer_clamp_l_v": 0.3}
    vref = 0.63
    cases = (("clamped level 3", lagging, 3, 0.3), ("level 1", lagging, 1, 0.09),
             ("unclamped level 3", {**lagging, "slicer_clamp_l_v": 1.0}, 3, 0.57))
    for name, params, history, start in cases:
        lag = logic.low_slicer_lag(params, reference, history, vref)
        expected = 100.0 * np.log((start + 0.15) / 0.15)
        print(f"{name}: lag {lag:.2f} ps, expected {expected:.2f} ps")
        assert lag == pytest.approx(expected, abs=1.0)
    later = {**lagging, "slicer_read_l_ps": 95.0}
    assert logic.low_slicer_lag(later, reference, 3, vref) == pytest.approx(100.0 * np.log(3.0) - 20.0, abs=1.0)


def test_logic_zq_expectation():
    from benches import logic
    figures = {"ref_t50": 0.6045, "zq_off_t50": 0.001}
    for code in range(16):
        figures[f"zq_pin_{code}"] = 0.53 + 0.009 * code
        figures[f"ncal_{code}"] = 0.67 - 0.009 * code
    pcode, ncode = logic.expected_zq(figures)
    assert pcode == 8
    assert ncode == 8


def test_strobe_edges_and_capture(tmp_path):
    params = timed_params()
    params.update(model_run.stage_params(1.0, 10.0, {"h": 40.0, "m": 40.0, "l": 40.0}))
    params.update({"strobe_lat_ps": 100.0, "slicer_delay_ps": 40.0, "slicer_delay_h_ps": 40.0, "slicer_delay_l_ps": 40.0,
                   "strobe_r_ps": [500.0 + 10.0 * code for code in range(128)],
                   "strobe_f_ps": [520.0 + 10.0 * code for code in range(128)]})
    image = model_run.compile_bench(CASES / "strobe_tb.sv", tmp_path / "build", with_rtl=False)
    figures, _ = model_run.simulate(image, tmp_path, params)
    print("strobe", figures)

    # Edge m launches at 22.5 ns + 100 + m UI, rise and fall tables at code 3
    # The linear 1 ns step leaves the toggle settled from its first edge after the preamble.
    for m in range(8):
        expected = 22500.0 + 100.0 + 625.0 * m + (530.0 if m % 2 == 0 else 550.0) + 40.0
        assert figures[f"decision_{m}_ps"] == pytest.approx(expected, abs=1e-3)
    assert figures["decisions"] == 32


def superposed_crossings(step, step_ps, pattern, edges):
    """Return where the strobe differential crosses zero after each edge slot, on a 0.02 ps grid.

    pattern[j] is the pins' value in slot j, launched at j UI, and each crossing is the one in the edge's
    own sense (rising on an even slot) nearest its launch plus the crossing of a long toggle.
    """
    table = np.arange(len(step)) * step_ps
    time = np.arange(0.0, (len(pattern) + 4) * 625.0, 0.02)

    def differential(values):
        wave, before = np.zeros_like(time), 0
        for slot, value in enumerate(values):
            wave += (value - before) * np.interp(time - slot * 625.0, table, step, left=0.0, right=1.0)
            before = value
        return wave

    def crossings(wave, sign):
        above = sign * wave > 0
        return time[1:][above[1:] & ~above[:-1]]

    toggle = [1 if slot % 2 == 0 else -1 for slot in range(len(pattern))]
    late = crossings(differential(toggle), 1.0)
    settled = late[np.argmin(np.abs(late - (len(pattern) - 10) * 625.0 - 600.0))] - (len(pattern) - 10) * 625.0
    wave = differential(pattern)
    found = []
    for slot in edges:
        near = crossings(wave, 1.0 if slot % 2 == 0 else -1.0)
        found.append(near[np.argmin(np.abs(near - slot * 625.0 - settled))] - slot * 625.0 - settled)
    return found


def test_strobe_edges_move_with_the_preamble_tail(tmp_path):
    print("a step with a slow tail: the first edges after the preamble move from the table's settled times")
    params = timed_params()
    table = np.arange(0.0, 4001.0, 100.0)
    step = np.where(table <= 400.0, 0.7 * table / 400.0, 0.7 + 0.3 * (table - 400.0) / 3600.0)
    params.update(model_run.stage_params(1.0, 10.0, {"h": 40.0, "m": 40.0, "l": 40.0}))
    params.update({"step": list(step), "strobe_lat_ps": 100.0, "slicer_delay_ps": 40.0, "slicer_delay_h_ps": 40.0,
                   "slicer_delay_l_ps": 40.0, "strobe_r_ps": [500.0 + 10.0 * code for code in range(128)],
                   "strobe_f_ps": [520.0 + 10.0 * code for code in range(128)]})
    image = model_run.compile_bench(CASES / "strobe_tb.sv", tmp_path / "build", with_rtl=False)
    figures, _ = model_run.simulate(image, tmp_path, params)

    # Idle up to the preamble beat at 17.5 ns, toggle from 22.5 ns
    pattern = [0] * 20 + [-1] * 8 + [1 if slot % 2 == 0 else -1 for slot in range(40)]
    shifts = superposed_crossings(step, 100.0, pattern, range(28, 36))
    print("shifts from the superposed differential (ps):", [round(value, 2) for value in shifts])
    assert shifts[0] > 20.0 and shifts[1] < -20.0
    for m in range(8):
        expected = 22500.0 + 100.0 + 625.0 * m + (530.0 if m % 2 == 0 else 550.0) + 40.0 + shifts[m]
        print(f"edge {m}: model {figures[f'decision_{m}_ps']:.2f} ps, expected {expected:.2f} ps")
        assert figures[f"decision_{m}_ps"] == pytest.approx(expected, abs=0.1)

    # Edges 1..7 see level 0 and 9..15 level 2, bit k is edge k
    assert figures["word_0_ps"] == pytest.approx(42500.0)
    assert figures["word_0_m"] & 0xFEFE == 0xFE00
    assert figures["word_0_h"] == 0
    assert figures["word_1_ps"] == pytest.approx(82500.0)
    assert (figures["word_1_h"], figures["word_1_m"], figures["word_1_l"]) == (0, 0xFFFF, 0xFFFF)


# Trimmed slicers and the released pin

def slicer_params():
    """timed_params with unequal trim tables on the two edges: rise -10 mV, fall +2 mV at code 0, 1 mV a step."""
    params = timed_params()
    tables = {name: (-10e-3 if name[0] == "r" else 2e-3, 1e-3) for name in model_run.SLICERS}
    params.update(model_run.trim_table_params(tables))
    return params


def test_each_edge_decides_at_its_own_trim(images, tmp_path):
    figures, _ = model_run.simulate(images["slicer_tb"], tmp_path, slicer_params())
    print("slicer decisions", figures)
    # Code 5: the rising slicers trip at -5 mV and the falling ones at +7 mV
    assert (figures["rise_above_h"], figures["rise_above_m"], figures["rise_above_l"]) == (1, 1, 1)
    assert (figures["fall_above_h"], figures["fall_above_m"], figures["fall_above_l"]) == (0, 0, 0)
    assert (figures["rise_below_h"], figures["rise_below_m"], figures["rise_below_l"]) == (0, 0, 0)
    assert (figures["rise_above_edge"], figures["fall_above_edge"]) == (1, 0)
    # Falling slicers moved to code 0 (+2 mV trip): 4 mV above Vref reads low while the trim settles
    # (code 5 still), high one word clock on, and 1.5 mV reads low
    assert (figures["fall_unsettled_h"], figures["fall_unsettled_m"], figures["fall_unsettled_l"]) == (0, 0, 0)
    assert (figures["fall_code0_h"], figures["fall_code0_m"], figures["fall_code0_l"]) == (1, 1, 1)
    assert (figures["fall_code0_below_h"], figures["fall_code0_below_m"], figures["fall_code0_below_l"]) == (0, 0, 0)


# First stages

STAGE_TAUS_PS = {"h": 60.0, "m": 100.0, "l": 150.0}
STAGE_READS_PS = {"h": 30.0, "m": 0.0, "l": -40.0}
STAGE_CLAMP_V = 0.3


def stage_flips(records):
    """Return {(case, level): the first decision time after the step that reads the end's side}."""
    trials = {}
    for kind, fields in records:
        assert kind == "trial", f"unexpected record {kind}"
        trials.setdefault(fields["case"], []).append(fields)
    flips = {}
    for case, rows in trials.items():
        rows.sort(key=lambda row: row["after"])
        end_side = 1 if case == "rise" else 0
        for level in "hml":
            decisions = [row[level] for row in rows]
            assert decisions[0] != end_side and decisions[-1] == end_side, f"{case} {level}: {decisions}"
            first = decisions.index(end_side)
            assert all(value == end_side for value in decisions[first:]), f"{case} {level} flips back: {decisions}"
            flips[(case, level)] = rows[first]["after"]
    return flips


def test_stage_recovers_from_a_long_overdrive(images, tmp_path):
    """Each level's first stage crosses as tau dy/dt = x - y with |y| <= clamp does, read at its own instant."""
    from benches import slicer_lag
    params = timed_params()
    for level in "hml":
        params[f"slicer_tau_{level}_ps"] = STAGE_TAUS_PS[level]
        params[f"slicer_clamp_{level}_v"] = STAGE_CLAMP_V
        params[f"slicer_read_{level}_ps"] = STAGE_READS_PS[level]
    _, records = model_run.simulate(images["stage_tb"], tmp_path, params)
    flips = stage_flips(records)

    # Expected from the bench's own model: a 100 ps ramp, differences from the 0.8 V Vref, trim offset 0
    # The model takes the pin on a 25 ps grid and decides every 5 ps here, so it may read up to 7 ps late.
    time = np.arange(-100.0, 800.0, 0.25)
    taus = [STAGE_TAUS_PS[level] for level in "hml"]
    expected = {}
    for case, start, stop in (("far", 1.3, 0.765), ("near", 0.92, 0.765), ("rise", 0.3, 0.835)):
        pin = np.interp(time, [-50.0, 50.0], [start, stop])
        crossings = slicer_lag.first_crossing(time, slicer_lag.settle(time, pin - 0.8, taus, STAGE_CLAMP_V), stop > start)
        for level, crossing in zip("hml", crossings):
            expected[(case, level)] = crossing - STAGE_READS_PS[level]
            print(f"stage {case} {level}: first right decision {flips[(case, level)]:.1f} ps after the step, "
                  f"crossing expected {expected[(case, level)]:.1f} ps")
            assert expected[(case, level)] <= flips[(case, level)] < expected[(case, level)] + 7.0

    # The clamp holds the far history to 0.3 V, which still takes longer to leave than 0.12 V
    for level in "hml":
        lag = flips[("far", level)] - flips[("near", level)]
        assert lag > 0.5 * STAGE_TAUS_PS[level]
        assert lag == pytest.approx(expected[("far", level)] - expected[("near", level)], abs=7.0)


def test_released_pin_holds_its_voltage(images, tmp_path):
    figures, _ = model_run.simulate(images["channel_tb"], tmp_path, timed_params(), plusargs=["+released=0.7321"])
    for k in range(6):
        assert figures[f"v_{k}"] == pytest.approx(0.7321, abs=1e-12)
        assert figures[f"v_h_{k}"] == pytest.approx(0.7321, abs=1e-12)
        assert figures[f"v_l_{k}"] == pytest.approx(0.7321, abs=1e-12)


def test_decision_on_floating_pin_fails(images, tmp_path):
    with pytest.raises(model_run.ModelRunError, match="floating pin"):
        model_run.simulate(images["channel_tb"], tmp_path, timed_params(), plusargs=["+released=-1"])


def tie_params():
    params = timed_params()
    params.update({"vref_h": [1.00 + 0.001 * code for code in range(16)],
                   "vref_m": [0.80 + 0.001 * code for code in range(16)],
                   "vref_l": [0.60 + 0.001 * code for code in range(16)]})
    return params


def test_ties_and_termination_hold_the_released_pin(images, tmp_path):
    figures, _ = model_run.simulate(images["tie_tb"], tmp_path, tie_params())
    print("released pin", figures)
    assert figures["vref_m_volts"] == pytest.approx(0.808)
    assert figures["vref_l_volts"] == pytest.approx(0.612)
    assert figures["tie_m_released"] == pytest.approx(0.808) and figures["tie_m_pad"] == pytest.approx(0.808)
    assert figures["tie_l_released"] == pytest.approx(0.612) and figures["tie_l_pad"] == pytest.approx(0.612)
    assert figures["floating_released"] == -1.0 and figures["floating_pad"] == -1.0
    assert figures["terminated_released"] == pytest.approx(VDDQ) and figures["terminated_pad"] == pytest.approx(VDDQ)
    assert figures["driven_pad"] == pytest.approx(VDDQ, abs=1e-6)


@pytest.mark.parametrize("case, message", [("tie_driven", "legs or the termination"),
                                           ("tie_terminated", "legs or the termination"),
                                           ("two_ties", "more than one")])
def test_tie_faults_of_the_logic_stop_the_model(images, tmp_path, case, message):
    with pytest.raises(model_run.ModelRunError, match=message):
        model_run.simulate(images["tie_tb"], tmp_path, tie_params(), plusargs=[f"+case={case}"])


def test_reader_rejects_old_offsets_and_bad_steps(images, tmp_path):
    model_run.write_params(tmp_path / "good.txt", timed_params())
    text = (tmp_path / "good.txt").read_text()
    with pytest.raises(model_run.ModelRunError, match="unknown name"):
        model_run.simulate(images["slicer_tb"], tmp_path / "old", text + "slicer_off_h 0 0.003\n")
    with pytest.raises(model_run.ModelRunError, match="slicer_step_fm"):
        model_run.simulate(images["slicer_tb"], tmp_path / "step", text.replace("slicer_step_fm 0 0.001", "slicer_step_fm 0 -0.001"))
    with pytest.raises(model_run.ModelRunError, match="slicer_off0_rl missing"):
        model_run.simulate(images["slicer_tb"], tmp_path / "missing",
                           "\n".join(line for line in text.splitlines() if not line.startswith("slicer_off0_rl ")) + "\n")


def test_expected_offset_code():
    # Trip at code 11.8 keeps 11, at 12.2 keeps 12, whichever code is nearer
    assert model_run.expected_offset_code(-11.8e-3, 1e-3) == (11, False)
    assert model_run.expected_offset_code(-12.2e-3, 1e-3) == (12, False)
    # Trip between codes 0 and 1, and past each end
    assert model_run.expected_offset_code(-0.4e-3, 1e-3) == (0, False)
    assert model_run.expected_offset_code(0.4e-3, 1e-3) == (0, True)
    assert model_run.expected_offset_code(-31.5e-3, 1e-3) == (31, True)
    assert model_run.expected_offset_code(-30.5e-3, 1e-3) == (30, False)


def test_trim_table_params_rejects_bad_tables():
    good = {name: (-48e-3, 3e-3) for name in model_run.SLICERS}
    params = model_run.trim_table_params(good)
    assert params["slicer_off0_fm"] == -48e-3 and params["slicer_step_rl"] == 3e-3 and len(params) == 12
    with pytest.raises(ValueError):
        model_run.trim_table_params({name: good[name] for name in model_run.SLICERS[:5]})
    with pytest.raises(ValueError):
        model_run.trim_table_params({**good, "fh": (-48e-3, 0.0)})
    with pytest.raises(ValueError):
        model_run.trim_table_params({**good, "rm": (float("nan"), 3e-3)})


# Offset search of the logic on the model

KNOWN_TABLES = {"rh": (-36.6e-3, 3.1e-3), "rm": (-53.7e-3, 2.9e-3), "rl": (-43.6e-3, 3.0e-3),
                "fh": (-71.8e-3, 3.2e-3), "fm": (-36.6e-3, 2.8e-3), "fl": (-51.5e-3, 3.05e-3)}
KNOWN_CODES = {"rh": 11, "rm": 18, "rl": 14, "fh": 22, "fm": 13, "fl": 16}


def test_offset_search_finds_known_codes(tmp_path):
    found = offset_search.offset_search(KNOWN_TABLES, tmp_path)
    print("offset search", found)
    assert found["codes"] == KNOWN_CODES
    assert {name: model_run.expected_offset_code(*table)[0] for name, table in KNOWN_TABLES.items()} == KNOWN_CODES
    assert found["range_flag"] == 0
    assert found["clocks"] == 147


def test_offset_search_keeps_end_codes_with_flag(tmp_path):
    # rh reads ones at every code, fh zeros at code 0; rm trips between codes 0 and 1, fm between 30 and 31
    tables = {"rh": (-120e-3, 3e-3), "rm": (-1.5e-3, 3e-3), "rl": (-45.5e-3, 3e-3),
              "fh": (5e-3, 3e-3), "fm": (-91.5e-3, 3e-3), "fl": (-46.5e-3, 3e-3)}
    found = offset_search.offset_search(tables, tmp_path)
    print("offset search at the range ends", found)
    assert found["codes"] == {"rh": 31, "rm": 0, "rl": 15, "fh": 0, "fm": 30, "fl": 15}
    assert found["range_flag"] == 1
    # Two levels end a search on code 0 and compare it once more, six clocks each
    assert found["clocks"] == 147 + 2 * 6


def test_offset_search_flag_stays_clear_at_code_0_inside_the_range(tmp_path):
    tables = {name: (-1.5e-3, 3e-3) if name in ("rm", "fl") else (-46.5e-3, 3e-3) for name in model_run.SLICERS}
    found = offset_search.offset_search(tables, tmp_path)
    assert found["codes"] == {"rh": 15, "rm": 0, "rl": 15, "fh": 15, "fm": 15, "fl": 0}
    assert found["range_flag"] == 0


GOOD_FIGURES = {"ocode_rh": 11, "ocode_rm": 18, "ocode_rl": 14, "ocode_fh": 22, "ocode_fm": 13, "ocode_fl": 16,
                "slicer_range_flag": 0, "slicer_search_clocks": 147, "train_flag": 0}


def test_offset_result_reads_good_figures():
    assert offset_search.result(GOOD_FIGURES) == {"codes": KNOWN_CODES, "range_flag": 0, "clocks": 147}


@pytest.mark.parametrize("change", [{"ocode_fm": None}, {"ocode_rl": 32}, {"ocode_fh": -1}, {"ocode_rh": 11.5},
                                    {"slicer_range_flag": 2}, {"slicer_search_clocks": 0}, {"train_flag": 1},
                                    {"slicer_search_clocks": None}])
def test_offset_result_rejects_garbled_figures(change):
    figures = {**GOOD_FIGURES, **change}
    figures = {name: value for name, value in figures.items() if value is not None}
    with pytest.raises(model_run.ModelRunError):
        offset_search.result(figures)


def test_offset_search_rejects_garbled_output():
    text = "\n".join(f"{name} = {value}" for name, value in GOOD_FIGURES.items())
    figures, _ = model_run.parse_output(text)
    assert offset_search.result(figures)["codes"] == KNOWN_CODES
    with pytest.raises(model_run.ModelRunError):
        model_run.parse_output(text.replace("ocode_fm = 13", "ocode_fm = 1 3"))
    with pytest.raises(model_run.ModelRunError):
        offset_search.result(model_run.parse_output(text.replace("ocode_fm = 13", "ocode_fm = 13.0"))[0])


def test_offset_search_rejects_bad_tables(tmp_path):
    with pytest.raises(ValueError):
        offset_search.offset_search({name: KNOWN_TABLES[name] for name in ("rh", "rm", "rl")}, tmp_path)
    with pytest.raises(ValueError):
        offset_search.offset_search({**KNOWN_TABLES, "fl": (-0.05, -0.003)}, tmp_path)

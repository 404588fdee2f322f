"""Eye budget and energy split tests"""
import math
import pathlib

import numpy as np
import pytest
from scipy import stats

from benches import lane, measure, model_run
from budget import budget, energy

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/budget"

UI = 625.0
STEP_PS = 5.0
VDDQ = 1.2
STEP_MV = 240.0
LEVELS_MV = [480.0, 720.0, 960.0, 1200.0]
DECISION_PS = 1000.0
LEAD = 20
SYMBOLS = np.asarray(measure.pam4_symbols(budget.SYMBOLS))
SEQUENCE = [3] * LEAD + list(SYMBOLS) + [3] * LEAD


def staircase(shares, main, decision_ps=DECISION_PS, length_ui=10):
    """Return a step table whose pulse takes exactly the given cursors at decision_ps + k UI."""
    times = np.arange(0.0, length_ui * UI + STEP_PS / 2, STEP_PS)
    sums = np.cumsum(shares)
    index = np.floor((times - decision_ps) / UI + 0.5).astype(int) + main
    return np.where(index < 0, 0.0, sums[np.clip(index, 0, len(shares) - 1)])


def ramp(start_ps, rise_ps, length_ui=10):
    """Return a step table that rises linearly from start_ps over rise_ps."""
    times = np.arange(0.0, length_ui * UI + STEP_PS / 2, STEP_PS)
    return np.clip((times - start_ps) / rise_ps, 0.0, 1.0)


def corner(step, levels_mv=LEVELS_MV, channel_ohm=0.0, strobe_step_ps=10.0):
    """Return parameters and model figures of a corner whose decision lies DECISION_PS after each launch."""
    grid = np.linspace(0.0, VDDQ, 25)
    codes = np.arange(16) - 8
    strobe = list(DECISION_PS + strobe_step_ps * np.arange(128))
    params = {"vdd": VDDQ, "vddq": VDDQ, "ui_ps": UI, "step_ps": STEP_PS, "step": list(step),
              "channel_ohm": channel_ohm, "strobe_lat_ps": 0.0, "data_lat_ps": 0.0, "slicer_delay_ps": 0.0,
              "slicer_delay_h_ps": 0.0, "slicer_delay_l_ps": 0.0, "strobe_r_ps": strobe, "strobe_f_ps": list(strobe),
              "term_16": list((VDDQ - grid) / 60.0), "vref_l": list(0.600 + 0.01 * codes),
              "vref_m": list(0.840 + 0.01 * codes), "vref_h": list(1.080 + 0.01 * codes)}
    params.update({f"slicer_off0_{edge}{eye}": -0.048 for edge in "rf" for eye in "hml"})
    params.update({f"slicer_step_{edge}{eye}": 0.003 for edge in "rf" for eye in "hml"})
    figures = {"tcode": 16, "dly_code": 0, "vref_l_code": 8, "vref_m_code": 8, "vref_h_code": 8}
    figures.update({f"ocode_{edge}{eye}": 16 for edge in "rf" for eye in "hml"})
    figures.update({f"level{level}_mv": value for level, value in enumerate(levels_mv)})
    return params, figures


def run_budget(params, figures, **options):
    return budget.eye_budget(params, figures, SEQUENCE, LEAD, **options)


def millivolts(result, line):
    return result["lines"][line] * 1e3


def direct_voltages(shares, main, levels_mv):
    """Return the burst's slicer inputs (mV) by summing each cursor's symbol directly."""
    padded = [3] * 60 + SEQUENCE + [3] * 60
    return np.array([sum(share * levels_mv[padded[60 + slot - (index - main)]] for index, share in enumerate(shares))
                     for slot in range(LEAD, LEAD + len(SYMBOLS))])


def direct_eyes(shares, main, levels_mv):
    """Return the three eyes (mV) of the burst from its directly summed slicer inputs."""
    values = direct_voltages(shares, main, levels_mv)
    return [values[SYMBOLS == lower + 1].min() - values[SYMBOLS == lower].max() for lower in range(3)]


def test_post_cursor_closes_each_eye_by_three_steps_of_its_share():
    print("a pulse of 0.8 main and 0.2 first post-cursor")
    result = run_budget(*corner(staircase([0.8, 0.2], 0)))

    # The worst neighbours are level 0 ahead of the upper symbol and level 3 ahead of the lower one
    assert millivolts(result, "parts_eye") == pytest.approx([48.0] * 3, abs=1e-6)
    assert millivolts(result, "isi") == pytest.approx([-192.0] * 3, abs=1e-6)
    assert millivolts(result, "peak_eye") == pytest.approx([48.0] * 3, abs=1e-6)
    assert result["parts_eye_mv"] == pytest.approx(48.0, abs=1e-6)
    assert result["cursors"][result["main"]] == pytest.approx(0.8)


def test_peak_distortion_takes_every_cursor_by_its_size():
    print("a pulse with a precursor and a negative post-cursor")
    shares = [0.02, 0.85, 0.16, -0.03]
    result = run_budget(*corner(staircase(shares, 1)))

    # 0.85 of a step less 0.21 of three steps
    assert millivolts(result, "peak_eye") == pytest.approx([0.22 * STEP_MV] * 3, abs=1e-6)
    assert millivolts(result, "parts_eye") == pytest.approx(direct_eyes(shares, 1, LEVELS_MV), abs=1e-6)
    assert np.all(millivolts(result, "parts_eye") >= millivolts(result, "peak_eye") - 1e-9)
    assert list(result["cursors"][:4]) == pytest.approx(shares, abs=1e-9)

    # The symbols named as each eye's bounds hold its lowest upper and highest lower input
    values = direct_voltages(shares, 1, LEVELS_MV)
    for lower, eye in enumerate(budget.EYES):
        upper, below = result["edges"][eye]
        assert SYMBOLS[upper] == lower + 1 and SYMBOLS[below] == lower
        assert values[upper] == pytest.approx(values[SYMBOLS == lower + 1].min(), abs=1e-9)
        assert values[below] == pytest.approx(values[SYMBOLS == lower].max(), abs=1e-9)


def test_lines_add_up_to_each_eye():
    print("budget lines against the eyes they add up to")
    result = run_budget(*corner(staircase([0.03, 0.8, 0.12, 0.05], 1), levels_mv=[478.0, 725.0, 957.0, 1200.0],
                                channel_ohm=1.5))
    lines = result["lines"]
    parts = lines["step"] + lines["level_error"] + lines["channel_dc"] + lines["isi"]
    assert parts == pytest.approx(lines["parts_eye"], abs=1e-12)
    assert lines["parts_eye"] + lines["supply_noise"] + lines["delay_step"] == pytest.approx(lines["budget_eye"])
    assert lines["budget_eye"] + lines["slicer_offset"] == pytest.approx(lines["offset_eye"])


def test_level_error_and_channel_drop_follow_the_levels():
    print("levels 4 mV off and a 1 Ohm channel")
    result = run_budget(*corner(staircase([1.0], 0), levels_mv=[480.0, 724.0, 960.0, 1200.0], channel_ohm=1.0))
    assert millivolts(result, "step") == pytest.approx([STEP_MV] * 3)
    assert millivolts(result, "level_error") == pytest.approx([4.0, -4.0, 0.0], abs=1e-9)

    # 60 Ohm to VDDQ behind 1 Ohm moves every far level to (near + VDDQ / 60) / (1 + 1 / 60)
    far = (np.array([480.0, 724.0, 960.0, 1200.0]) + 1200.0 / 60) / (1 + 1 / 60)
    assert result["far"] * 1e3 == pytest.approx(far, abs=1e-6)
    assert millivolts(result, "channel_dc") == pytest.approx(np.diff(far) - [244.0, 236.0, 240.0], abs=1e-6)
    assert millivolts(result, "parts_eye") == pytest.approx(np.diff(far), abs=1e-6)


@pytest.mark.parametrize("start_ps", [600.0, 375.0])
def test_delay_step_costs_the_eye_slope_over_half_a_step(start_ps):
    # The decision sits where the pulse's flat top begins (600 ps) or ends (375 ps), so the ramp lies on
    # one side of it in each case: 4 steps over a 400 ps ramp lose 4 x 240 mV x 5 ps / 400 ps.
    print(f"a 400 ps ramp from {start_ps:.0f} ps and 10 ps delay steps")
    result = run_budget(*corner(ramp(start_ps, 400.0)))
    assert result["delay_step_ps"] == pytest.approx(10.0)
    assert millivolts(result, "parts_eye") == pytest.approx([STEP_MV] * 3, abs=1e-6)
    assert millivolts(result, "delay_step") == pytest.approx([-12.0] * 3, abs=1e-6)


@pytest.mark.parametrize("before, after", [(10.0, 14.0), (14.0, 10.0)])
def test_delay_step_takes_the_larger_neighbour(before, after):
    print(f"delay steps of {before} and {after} ps around the trained code")
    table = [0.0, before, before + after, before + after + 9.0]
    assert budget.delay_step_ps(table, table, 1) == pytest.approx(14.0)
    assert budget.delay_step_ps(table, [value + 1.0 for value in table], 1) == pytest.approx(14.0)
    with pytest.raises(budget.BudgetError):
        budget.delay_step_ps([0.0, 10.0, 10.0, 19.0], table, 1)


@pytest.mark.parametrize("levels_mv, smallest", [([480.0, 700.0, 960.0, 1200.0], 0),
                                                 ([480.0, 740.0, 960.0, 1200.0], 1),
                                                 ([480.0, 720.0, 980.0, 1200.0], 2)])
def test_smallest_eye_is_taken_whichever_eye_it_is(levels_mv, smallest):
    print(f"levels {levels_mv}, the smallest eye is number {smallest}")
    result = run_budget(*corner(staircase([1.0], 0), levels_mv=levels_mv))
    assert result["budget_eye_mv"] == pytest.approx(220.0 - 10.0, abs=1e-6)
    assert int(np.argmin(millivolts(result, "budget_eye"))) == smallest


def test_slicer_offset_takes_three_sigma_of_each_slicer():
    print("a flat pulse with the slicer bench's sigmas")
    result = run_budget(*corner(staircase([1.0], 0)))
    assert millivolts(result, "budget_eye") == pytest.approx([230.0] * 3, abs=1e-6)
    assert millivolts(result, "slicer_offset") == pytest.approx([-10.05, -9.60, -9.15], abs=1e-9)
    assert millivolts(result, "offset_eye") == pytest.approx([219.95, 220.40, 220.85], abs=1e-9)
    assert millivolts(result, "margin") == pytest.approx([185.0] * 3, abs=1e-9)
    assert result["margin_mv"] == pytest.approx(185.0, abs=1e-9)
    assert result["slicer_source"] == budget.SLICER_SIGMA_SOURCE

    # A caller's own sigmas need their source
    own = run_budget(*corner(staircase([1.0], 0)), slicer_sigma_mv={"l": 2.0, "m": 1.0, "h": 3.0},
                     slicer_source="a test")
    assert millivolts(own, "slicer_offset") == pytest.approx([-6.0, -3.0, -9.0], abs=1e-9)
    with pytest.raises(budget.BudgetError):
        run_budget(*corner(staircase([1.0], 0)), slicer_sigma_mv={"l": 2.0, "m": 1.0, "h": 3.0})
    with pytest.raises(budget.BudgetError):
        run_budget(*corner(staircase([1.0], 0)), slicer_sigma_mv={"l": 2.0, "m": 1.0}, slicer_source="a test")


def test_ber_estimate_counts_each_neighbouring_threshold():
    print("flat symbols 120 mV from their thresholds under 40 mV of noise")
    params, figures = corner(staircase([1.0], 0))
    result = run_budget(params, figures, noise_sigma_mv=40.0, jitter_ps=5.0)

    # Levels 1 and 2 can cross two thresholds, levels 0 and 3 one, each error flipping one bit of two
    neighbours = sum(2 if level in (1, 2) else 1 for level in SYMBOLS)
    expected = stats.norm.sf(3.0) * neighbours / (2 * len(SYMBOLS))
    assert result["log10_ber"] == pytest.approx(math.log10(expected), abs=1e-9)

    # Thresholds 20 mV high bring the upper symbols closer
    for name in ("vref_l", "vref_m", "vref_h"):
        params[name] = [value + 0.020 for value in params[name]]
    shifted = run_budget(params, figures, noise_sigma_mv=40.0, jitter_ps=0.0)
    below = sum(1 for level in SYMBOLS if level > 0)
    above = sum(1 for level in SYMBOLS if level < 3)
    expected = (stats.norm.sf(2.5) * below + stats.norm.sf(3.5) * above) / (2 * len(SYMBOLS))
    assert shifted["log10_ber"] == pytest.approx(math.log10(expected), abs=1e-9)
    with pytest.raises(budget.BudgetError):
        run_budget(params, figures, noise_sigma_mv=0.0)

    # The same 20 mV as a trimmed slicer offset, half of it on each strobe edge's slicer
    params, figures = corner(staircase([1.0], 0))
    for eye in "hml":
        params[f"slicer_off0_r{eye}"] = params[f"slicer_off0_f{eye}"] = -0.040
        figures[f"ocode_r{eye}"], figures[f"ocode_f{eye}"] = 16, 24
    trimmed = run_budget(params, figures, noise_sigma_mv=40.0, jitter_ps=0.0)
    assert trimmed["log10_ber"] == pytest.approx(shifted["log10_ber"], abs=1e-9)


def test_budget_matches_the_models_own_eye():
    # A model run on the synthetic parameter set, with its figures and beats kept in the case file
    print("the synthetic model run's eyes against the budget's superposition")
    params = model_run.synthetic_params()
    figures, records = model_run.parse_output((CASES / "synthetic_model.log").read_text())
    beats = [(fields["msb"], fields["lsb"], fields["dqs_mode"], fields["clk_gate"])
             for kind, fields in records if kind == "beat"]
    first = measure.burst_start(beats, SYMBOLS)
    result = budget.eye_budget(params, figures, measure.beat_levels(beats), first,
                               strobe_modes=[mode for _, _, mode, _ in beats])
    model = [figures[f"model_eye_{eye}_mv"] for eye in budget.EYES]
    assert millivolts(result, "parts_eye") == pytest.approx(model, abs=0.05)
    assert result["log10_ber"] < -12


def test_first_strobe_edges_move_with_the_preamble_tail():
    print("a step with a slow tail: the first toggle edges after idle and the preamble")
    table = np.arange(0.0, 4001.0, 100.0)
    step = np.where(table <= 400.0, 0.7 * table / 400.0, 0.7 + 0.3 * (table - 400.0) / 3600.0)
    modes = [0, 0, 1] + [2] * 6
    shifts = budget.strobe_shifts_ps(modes, step, 100.0, UI, 16)
    print("shifts (ps):", [round(value, 2) for value in shifts])
    assert shifts[0] > 20.0 and shifts[1] < -20.0
    assert np.all(np.abs(shifts[10:]) < 1e-9)
    fast = np.minimum(np.arange(0.0, 1001.0, 100.0) / 500.0, 1.0)
    settled = budget.strobe_shifts_ps(modes, fast, 100.0, UI, 16)
    assert np.max(np.abs(settled)) < 0.5
    with pytest.raises(budget.BudgetError):
        budget.strobe_shifts_ps([0, 1, 1], step, 100.0, UI, 4)


@pytest.mark.parametrize("change", ["no step", "nan step", "no level", "falling levels", "text level",
                                    "delay code", "no termination", "short vref", "trim code", "no trim table"])
def test_missing_or_garbled_inputs_fail(change):
    print(f"inputs with {change}")
    params, figures = corner(staircase([0.8, 0.2], 0))
    if change == "no step":
        del params["step"]
    elif change == "nan step":
        params["step"][10] = float("nan")
    elif change == "no level":
        del figures["level2_mv"]
    elif change == "falling levels":
        figures["level1_mv"], figures["level2_mv"] = figures["level2_mv"], figures["level1_mv"]
    elif change == "text level":
        figures["level1_mv"] = "seven"
    elif change == "delay code":
        figures["dly_code"] = 128
    elif change == "no termination":
        figures["tcode"] = 3
    elif change == "short vref":
        params["vref_m"] = params["vref_m"][:15]
    elif change == "trim code":
        figures["ocode_rm"] = 32
    elif change == "no trim table":
        del params["slicer_step_fl"]
    with pytest.raises(budget.BudgetError):
        run_budget(params, figures)


def test_sequence_without_a_level_fails():
    print("a burst that never sends level 0")
    params, figures = corner(staircase([1.0], 0))
    with pytest.raises(budget.BudgetError):
        budget.eye_budget(params, figures, [3] * LEAD + [1, 2, 3] * 50, LEAD, count=127)
    with pytest.raises(budget.BudgetError):
        budget.eye_budget(params, figures, SEQUENCE, len(SEQUENCE) - 10)


def test_parameter_file_reads_numbers_and_tables():
    print("reading a parameter file")
    params = budget.read_params(CASES / "params_good.txt")
    assert params == {"vddq": 1.2, "step": [0.0, 0.5, 1.0], "ui_ps": 625.0}


@pytest.mark.parametrize("name", ["params_garbled.txt", "params_duplicate.txt", "params_gap.txt",
                                  "params_extra.txt"])
def test_garbled_parameter_file_fails(name):
    print(f"reading {name}")
    with pytest.raises(budget.BudgetError):
        budget.read_params(CASES / name)


def write_run(folder, params, figures, beats, extra=""):
    model_run.write_params(folder / "params.txt", params)
    lines = [f"{name} = {value}" for name, value in figures.items()]
    lines += [f"beat index={index} msb={msb} lsb={lsb} dqs_mode={mode} clk_gate={gate}"
              for index, (msb, lsb, mode, gate) in enumerate(beats)]
    (folder / "run.log").write_text("\n".join(lines) + "\n" + extra)


def burst_beats():
    """Return idle beats, the burst padded with level 3 to whole beats, and idle beats."""
    levels = list(SYMBOLS) + [3] * (-len(SYMBOLS) % 8)
    beats = [(255, 255, 0, 0)] * 3
    for start in range(0, len(levels), 8):
        chunk = levels[start:start + 8]
        msb = sum((level >> 1) << index for index, level in enumerate(chunk))
        lsb = sum((level & 1) << index for index, level in enumerate(chunk))
        beats.append((msb, lsb, 2, 1))
    return beats + [(255, 255, 0, 0)] * 3


def test_command_line_reads_a_model_run_folder(tmp_path, capsys):
    print("the command line on a written run folder")
    params, figures = corner(staircase([1.0], 0))
    write_run(tmp_path, params, figures, burst_beats())
    assert budget.main([str(tmp_path), "--measured-mv", "231.5"]) == 0
    output = capsys.readouterr().out
    assert "budget_eye_mv = 230.00" in output
    assert "measured smallest eye 231.5 mV" in output
    assert "estimate" in output


@pytest.mark.parametrize("fault", ["no run log", "unparsed line", "no beats"])
def test_command_line_fails_on_a_broken_run_folder(tmp_path, fault):
    print(f"the command line on a run folder with {fault}")
    params, figures = corner(staircase([1.0], 0))
    write_run(tmp_path, params, figures, [] if fault == "no beats" else burst_beats(),
              "half a line\n" if fault == "unparsed line" else "")
    if fault == "no run log":
        (tmp_path / "run.log").unlink()
    assert budget.main([str(tmp_path)]) == 1


# Energy split

TIME = np.linspace(0.0, 100e-9, 10001)
WINDOW = (10e-9, 10e-9 + 127 * 625e-12)


def part_energy(current, volts):
    return current * volts * (WINDOW[1] - WINDOW[0]) / 254 * 1e12


def test_energy_parts_add_up_to_the_total():
    print("three supplies of 10, 20 and 5 mA")
    parts = {"vdd_tx": (np.full_like(TIME, 0.010), 1.2), "vddq_tx": (np.full_like(TIME, 0.020), 1.2),
             "vdd_rx": (np.full_like(TIME, 0.005), 1.14)}
    total = part_energy(0.010, 1.2) + part_energy(0.020, 1.2) + part_energy(0.005, 1.14)
    split = energy.energy_split(TIME, parts, *WINDOW, 254, round(total, 3))
    assert list(split) == ["vdd_tx", "vddq_tx", "vdd_rx"]
    assert split["vddq_tx"] == pytest.approx(part_energy(0.020, 1.2), rel=1e-9)
    assert split["vdd_rx"] == pytest.approx(part_energy(0.005, 1.14), rel=1e-9)


def test_energy_split_fails_when_a_part_is_left_out():
    print("a total that holds a supply the split does not")
    parts = {"vdd_tx": (np.full_like(TIME, 0.010), 1.2)}
    total = part_energy(0.010, 1.2) + part_energy(0.0005, 1.2)
    with pytest.raises(RuntimeError):
        energy.energy_split(TIME, parts, *WINDOW, 254, total)
    with pytest.raises(RuntimeError):
        energy.energy_split(TIME, parts, *WINDOW, 254, part_energy(0.010, 1.2) * 2)


def test_energy_split_fails_on_another_window_or_a_sign_slip():
    print("a total over a later window, and a supply current of the wrong sign")
    ramped = {"vdd_tx": (np.interp(TIME, [0.0, 100e-9], [0.0, 0.02]), 1.2)}
    later = measure.energy_pj_per_bit(TIME, [ramped["vdd_tx"]], WINDOW[0] + 5e-9, WINDOW[1] + 5e-9, 254)
    with pytest.raises(RuntimeError):
        energy.energy_split(TIME, ramped, *WINDOW, 254, later)
    with pytest.raises(ValueError):
        energy.energy_split(TIME, {"vdd_tx": (np.full_like(TIME, -0.010), 1.2)}, *WINDOW, 254, 0.0)
    with pytest.raises(ValueError):
        energy.energy_split(TIME, {}, *WINDOW, 254, 0.0)


def test_lane_deck_meters_every_supply():
    print("the lane deck's blocks on their own supply sources")
    codes = {"pcode": 12, "ncode": 12, "pcode_quad": 12, "pcode_pair": 11, "tcode": 16, "vref_h": 8,
             "vref_m": 8, "vref_l": 8, "dly_code": 48}
    codes.update({f"ocode_{edge}{eye}": 15 for edge in "rf" for eye in "hml"})
    beats = [(255, 255, 0, 0), (255, 255, 1, 0), (0x5A, 0x33, 2, 1)]
    deck, names = lane.lane_deck("header.spice", "cells.spice", "slow", "dq_4db", codes, beats, 3e-9)
    for source, rail, _ in energy.SUPPLIES:
        assert f"v{source} {source} 0 {{{rail}}}\n" in deck
        assert f"i{source}" in names
    assert [rail for _, rail, _ in energy.SUPPLIES].count("vdd") == 2

    # No block or code pin is left on a rail that no source meters
    for line in deck.splitlines():
        if line.startswith(("xtx ", "xrx ")):
            nets = line.split()
            assert "vdd" not in nets and "vddq" not in nets

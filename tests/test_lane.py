"""Lane bench decoding"""
import pathlib

import numpy as np
import pytest

from benches import lane, measure

ROOT = pathlib.Path(__file__).resolve().parent.parent

VDD = 1.2
UI = lane.UI
RAMP = 200e-12
LEVELS = np.array([0.48, 0.72, 0.96, 1.20])
VREFS = [0.60, 0.84, 1.08]


def synthetic(symbols, lead=3, skew=0, step=1e-12):
    """Build slicer-input, clock and slicer-output waves for a symbol stream with linear edges.

    The strobe edges start at the centre of stream slot lead + skew, so with skew 0 the first edge
    decides the first symbol sent, and with skew -1 it decides the idle symbol ahead of it.
    """
    stream = [3] * lead + list(symbols) + [3] * (lane.FREE_LAG + 12)
    time = np.arange(0, (len(stream) + 1) * UI, step)
    index = np.minimum((time // UI).astype(int), len(stream) - 1)
    within = time - index * UI
    previous = np.array([stream[max(i - 1, 0)] for i in range(len(stream))])[index]
    current = np.array(stream)[index]
    blend = np.clip(within / RAMP, 0, 1)
    dq = LEVELS[previous] + (LEVELS[current] - LEVELS[previous]) * blend

    # Strobe edges at each symbol centre, alternating rising and falling
    centres = (np.arange(lead + skew, len(stream)) + 0.5) * UI
    clk = np.zeros_like(time)
    clkb = np.zeros_like(time)
    outputs = {f"q{side}{name}": np.zeros_like(time) for side in "rf" for name in "hml"}
    for number, centre in enumerate(centres):
        side = "r" if number % 2 == 0 else "f"
        clock = clk if side == "r" else clkb
        clock[(time >= centre) & (time < centre + UI)] = VDD
        value = np.interp(centre, time, dq)
        hold = time >= centre + 100e-12
        for name, vref in zip("lmh", VREFS):
            outputs[f"q{side}{name}"][hold] = VDD if value > vref else 0.0
    waves = {"time": time, "dq": dq, "clk": clk, "clkb": clkb, "ivdd": -0.01 * np.ones_like(time),
             "ivddq": -0.02 * np.ones_like(time)}
    waves.update(outputs)
    return waves


def test_clean_lane_decodes_every_symbol():
    print("decoding a clean synthetic lane")
    symbols = measure.pam4_symbols(lane.SYMBOLS)
    figures = lane.lane_figures(synthetic(symbols), symbols, VDD, VDD, [0.0] * 3)
    assert figures["symbol_errors"] == 0
    assert figures["symbols"] == 127
    assert figures["free_latency_symbols"] == 0

    # The decision instant is the UI centre, where every level has settled, so each eye is 240 mV high
    assert figures["eye_height_mv"] == pytest.approx(240, abs=0.5)

    # Each eye is open from the end of its ramp to the end of the UI at its own threshold
    assert 0.6 < figures["eye_width_ui"] < 0.8
    assert figures["centring_shift_ps"] >= 0

    # 10 mW from VDD and 20 mW from VDDQ at 1.2 V over 254 bits of 625 ps / 2
    assert figures["energy_pj_per_bit"] == pytest.approx(0.036 * 127 * UI / 254 * 1e12, rel=1e-3)


def test_slicer_delay_moves_the_decision_instant():
    print("moving the decision instant onto the symbol edges")
    symbols = measure.pam4_symbols(lane.SYMBOLS)
    waves = synthetic(symbols)
    centred = lane.lane_figures(waves, symbols, VDD, VDD, [0.0] * 3)
    late = lane.lane_figures(waves, symbols, VDD, VDD, [-(UI / 2 - 50e-12)] * 3)
    assert late["eye_height_mv"] < centred["eye_height_mv"] - 100


def test_slipped_strobe_counts_errors_at_the_trained_alignment():
    print("sampling one symbol late against the trained alignment")
    symbols = measure.pam4_symbols(lane.SYMBOLS)
    figures = lane.lane_figures(synthetic(symbols, skew=-1), symbols, VDD, VDD, [0.0] * 3)
    assert figures["free_latency_symbols"] == 1
    assert figures["free_latency_errors"] == 0
    assert figures["symbol_errors"] > 50


def test_flipped_decision_counts_one_error():
    print("flipping one slicer decision")
    symbols = measure.pam4_symbols(lane.SYMBOLS)
    waves = synthetic(symbols)
    centre = (3 + 40 + 0.5) * UI
    side = "r" if 40 % 2 == 0 else "f"
    window = (waves["time"] > centre + 200e-12) & (waves["time"] < centre + 2 * UI)
    waves[f"q{side}h"][window] = VDD - waves[f"q{side}h"][window]
    figures = lane.lane_figures(waves, symbols, VDD, VDD, [0.0] * 3)
    assert figures["symbol_errors"] == 1
    assert figures["free_latency_symbols"] == 0


def test_missing_strobe_fails():
    print("cutting the strobe short")
    symbols = measure.pam4_symbols(lane.SYMBOLS)
    waves = synthetic(symbols)
    waves["clk"][waves["time"] > 60 * UI] = 0.0
    waves["clkb"][waves["time"] > 60 * UI] = 0.0
    with pytest.raises(RuntimeError):
        lane.lane_figures(waves, symbols, VDD, VDD, [0.0] * 3)


def test_missing_output_fails():
    print("dropping a slicer output")
    symbols = measure.pam4_symbols(lane.SYMBOLS)
    waves = synthetic(symbols)
    del waves["qfm"]
    with pytest.raises(KeyError):
        lane.lane_figures(waves, symbols, VDD, VDD, [0.0] * 3)


def test_free_lag_picks_fewest_errors_either_way():
    print("searching lags either side of the trained alignment")
    sent = measure.pam4_symbols(40)
    for shift in (-2, 3):
        received = np.roll(np.concatenate([sent, [3] * 8]), shift)[:len(sent)]
        lag, errors = lane.free_lag(sent, received, 4)
        assert (lag, errors) == (shift, 0)
    with pytest.raises(ValueError):
        lane.free_lag(sent[:8], sent[:8], 4)


def test_free_lag_tie_goes_to_zero():
    print("breaking a tie between lags")
    sent = np.array([1] * 20)
    assert lane.free_lag(sent, sent, 3) == (0, 0)


def beat(levels, mode, gate):
    """Pack eight levels into (msb, lsb, mode, gate) as the logic's gear dump holds them."""
    msb = sum(((level >> 1) & 1) << index for index, level in enumerate(levels))
    lsb = sum((level & 1) << index for index, level in enumerate(levels))
    return msb, lsb, mode, gate


def logic_beats(symbols, data_beat, slip):
    """Return beats as the logic sends them: idle, preamble, data with a slip, toggle."""
    slots = [3] * (8 * (data_beat + 24))
    start = 8 * data_beat + slip
    slots[start:start + len(symbols)] = [int(value) for value in symbols]
    beats = []
    for index in range(len(slots) // 8):
        mode = 0 if index < 2 else 1 if index < 4 else 2
        beats.append(beat(slots[8 * index:8 * index + 8], mode, int(index >= 3)))
    return beats


def test_beats_carry_the_burst_once():
    print("reading the burst from the logic's beats")
    symbols = measure.pam4_symbols(lane.SYMBOLS)
    beats, toggle = lane.lane_beats(logic_beats(symbols, 2, 5))
    assert toggle == 3
    assert beats[0][2] == 0 and beats[1][2] == 1
    assert measure.burst_start(beats, symbols) == 8 + 5

    # Legs down and pin level for each symbol, from the plane bits
    for level in measure.beat_levels(beats):
        msb, lsb = level >> 1, level & 1
        down = 4 * (1 - msb) + 2 * (1 - lsb)
        assert 1.2 * (1 - 0.1 * down) == pytest.approx(LEVELS[level])
    assert measure.beat_levels(beats)[0] == 3


def test_beats_without_the_burst_fail():
    print("checking beats that lack the burst or repeat it")
    symbols = measure.pam4_symbols(lane.SYMBOLS)
    beats, _ = lane.lane_beats(logic_beats(symbols, 2, 0))
    with pytest.raises(ValueError):
        measure.burst_start(beats, symbols[::-1])
    with pytest.raises(ValueError):
        measure.burst_start(beats, [3] * 8)


def test_beats_need_idle_and_a_preamble():
    print("checking the lead of the logic's beats")
    symbols = measure.pam4_symbols(lane.SYMBOLS)
    beats = logic_beats(symbols, 2, 0)
    with pytest.raises(ValueError):
        lane.lane_beats([(row[0], row[1], 2, 1) for row in beats])
    with pytest.raises(ValueError):
        lane.lane_beats(beats[2:])
    early = logic_beats(symbols, 0, 0)
    with pytest.raises(ValueError):
        lane.lane_beats(early)


SLICER_CODES = {"ocode_rh": 16, "ocode_rm": 16, "ocode_rl": 16, "ocode_fh": 16, "ocode_fm": 16, "ocode_fl": 16}


def test_codes_strap_lsb_first():
    print("checking the code straps")
    nets = lane.code_nets({"pcode": 7, "pcode_quad": 5, "pcode_pair": 9, "ncode": 6, "tcode": 16, "vref_h": 5,
                           "vref_m": 9, "vref_l": 12, "dly_code": 65, **SLICER_CODES})
    assert [nets[f"pcode{bit}"] for bit in range(4)] == ["vdd", "vdd", "vdd", "0"]
    assert [nets[f"pquad{bit}"] for bit in range(4)] == ["vdd", "0", "vdd", "0"]
    assert [nets[f"ppair{bit}"] for bit in range(4)] == ["vdd", "0", "0", "vdd"]
    assert [nets[f"ncode{bit}"] for bit in range(4)] == ["0", "vdd", "vdd", "0"]
    assert [nets[f"tcode{bit}"] for bit in range(5)] == ["0", "0", "0", "0", "vdd"]
    assert [nets[f"codel{bit}"] for bit in range(4)] == ["0", "0", "vdd", "vdd"]
    assert [nets[f"dcode{bit}"] for bit in range(7)] == ["vdd", "0", "0", "0", "0", "0", "vdd"]
    assert nets["en"] == "vdd"
    with pytest.raises(ValueError):
        lane.code_nets({"pcode": 16, "pcode_quad": 5, "pcode_pair": 9, "ncode": 6, "tcode": 16, "vref_h": 5,
                        "vref_m": 9, "vref_l": 12, "dly_code": 65, **SLICER_CODES})


def test_lane_runs_in_mission_mode():
    print("checking the enables, the Vref tie and the slicer trim straps")
    codes = {"pcode": 7, "pcode_quad": 5, "pcode_pair": 9, "ncode": 6, "tcode": 16, "vref_h": 5, "vref_m": 9,
             "vref_l": 12, "dly_code": 65, **SLICER_CODES}
    codes.update({"ocode_rh": 1, "ocode_fl": 30})
    nets = lane.code_nets(codes)
    assert (nets["oe"], nets["dqen"]) == ("vdd", "vdd")
    assert [nets[f"sel{level}"] for level in "hml"] == ["0", "0", "0"]
    assert [nets[f"orh{bit}"] for bit in range(5)] == ["vdd", "0", "0", "0", "0"]
    assert [nets[f"orm{bit}"] for bit in range(5)] == ["0", "0", "0", "0", "vdd"]
    assert [nets[f"ofl{bit}"] for bit in range(5)] == ["0", "vdd", "vdd", "vdd", "vdd"]

    # Refuse a code that does not fit its five bits, and a missing one
    with pytest.raises(ValueError):
        lane.code_nets({**codes, "ocode_fm": 32})
    with pytest.raises(KeyError):
        lane.code_nets({key: value for key, value in codes.items() if key != "ocode_rl"})


def test_lane_deck_wires_the_halves():
    print("checking the lane deck against the ports of both halves")
    codes = {"pcode": 7, "pcode_quad": 5, "pcode_pair": 9, "ncode": 6, "tcode": 16, "vref_h": 5, "vref_m": 9,
             "vref_l": 12, "dly_code": 65, **SLICER_CODES}
    beats = [(255, 255, 0, 0), (255, 255, 1, 0), (0x5A, 0x33, 2, 1)]
    deck, _ = lane.lane_deck("header.spice", "cells.spice", "typical", "dq_4db", codes, beats, 3e-9)
    for half, name in (("xtx", "tx_half"), ("xrx", "rx_half")):
        ports = (ROOT / "cells/top" / f"{name}.sp").read_text().split(".subckt", 1)[1].split("\n*")[0]
        ports = ports.replace("\n+", " ").split()[1:]
        line = next(line for line in deck.splitlines() if line.startswith(half + " "))
        nets = dict(zip(ports, line.split()[1:-1]))
        assert len(line.split()) - 2 == len(ports), name
        assert line.split()[-1] == name
        if name == "tx_half":
            assert nets["oe"] == "vdd_tx" and nets["ncode3"] == "0" and nets["dq"] == "dq_tx"
        else:
            assert (nets["en"], nets["dqen"], nets["clken"]) == ("vdd_rx", "vdd_rx", "clken")
            assert [nets[f"sel{level}"] for level in "hml"] == ["0", "0", "0"]
            assert [nets[f"ofh{bit}"] for bit in range(5)] == ["0", "0", "0", "0", "vdd_rx"]
            assert nets["qrh"] == "qrh" and nets["vss"] == "0"


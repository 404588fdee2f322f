"""Block bench measurements"""
import math
import types

import numpy as np
import pytest

from benches import clk_buf as buffer
from benches import dqs_rx as strobe
from benches import oe_split as split
from benches import pad_esd as pad
from benches import rx_term as term
from benches import ser_plane as ser
from benches import slicer
from benches import slicer_overdrive as overdrive
from benches import slicer_trim as trim
from benches import tx_leg as leg
from benches import vref_dac as vref
from benches import vref_tie as tie

VDD = 1.2

# Fields of a bench context that the deck builders read, without signoff
CONTEXT = types.SimpleNamespace(corner="typical", vdd=VDD, vddq=VDD, head=lambda title: f"* {title}\n")


def ramps(time, instants, levels, width, centred=True):
    """Return a wave that starts at levels[0] and moves linearly to levels[n + 1] at instants[n]."""
    points_t, points_v = [time[0]], [levels[0]]
    for instant, before, after in zip(instants, levels[:-1], levels[1:]):
        begin = instant - width / 2 if centred else instant
        points_t += [begin, begin + width]
        points_v += [before, after]
    points_t.append(time[-1])
    points_v.append(levels[-1])
    return np.interp(time, points_t, points_v)


def square(time, rises, period, width, centred=True):
    """Return a 0 to VDD clock with its rising edges at rises and a half-period high time."""
    instants = sorted(list(rises) + [rise + period / 2 for rise in rises])
    levels = [0.0] + [VDD if n % 2 == 0 else 0.0 for n in range(len(instants))]
    return ramps(time, instants, levels, width, centred)


# wrdata tables

TABLE_READERS = [(leg, 3), (vref, 3), (slicer, 25), (strobe, 4)]


def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("module, vectors", TABLE_READERS, ids=lambda item: getattr(item, "__name__", str(item)))
def test_table_reader_accepts_good_and_rejects_bad(tmp_path, module, vectors):
    print(f"{module.__name__}: wrdata reader with {vectors} vectors")
    time = np.arange(5) * 1e-12
    good = np.column_stack([column for k in range(vectors) for column in (time, time * 0 + k)])
    assert module.read_table(write_table(tmp_path / "good.txt", good), vectors).shape == (5, 2 * vectors)

    # Reject a missing, empty, garbled, narrow, non-finite, unordered or skewed file
    with pytest.raises(OSError):
        module.read_table(tmp_path / "absent.txt", vectors)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        module.read_table(tmp_path / "empty.txt", vectors)
    garbled = write_table(tmp_path / "garbled.txt", good)
    garbled.write_text(garbled.read_text().replace("e-12", "e-1x", 1))
    with pytest.raises(ValueError):
        module.read_table(garbled, vectors)
    with pytest.raises(ValueError):
        module.read_table(write_table(tmp_path / "narrow.txt", good[:, :-2]), vectors)
    bad = good.copy()
    bad[2, 1] = np.nan
    with pytest.raises(ValueError):
        module.read_table(write_table(tmp_path / "nan.txt", bad), vectors)
    bad = good[[0, 2, 1, 3, 4]]
    with pytest.raises(ValueError):
        module.read_table(write_table(tmp_path / "unordered.txt", bad), vectors)
    bad = good.copy()
    bad[3, -2] += 0.5e-12
    with pytest.raises(ValueError):
        module.read_table(write_table(tmp_path / "skewed.txt", bad), vectors)


def test_single_scale_reader(tmp_path):
    print("ser_plane: single-scale wrdata reader")
    good = np.column_stack([np.arange(4) * 1e-12, np.ones(4), np.zeros(4), np.ones(4)])
    assert ser.read_table(write_table(tmp_path / "good.txt", good), 3).shape == (4, 4)
    with pytest.raises(ValueError):
        ser.read_table(write_table(tmp_path / "wide.txt", np.column_stack([good, good[:, 1]])), 3)
    with pytest.raises(ValueError):
        ser.read_table(write_table(tmp_path / "unordered.txt", good[[1, 0, 2, 3]]), 3)
    (tmp_path / "garbled.txt").write_text("0 1 0 1\n1e-12 1 zero 1\n")
    with pytest.raises(ValueError):
        ser.read_table(tmp_path / "garbled.txt", 3)


# ser_plane

SER_VDD = 1.2
SER_LAG = 100e-12
SER_WORDS = ["00110011", "01010101", "10110010", "11001100"]


def serial_run(words, clock_to_q=200e-12, odd_skew=0.0, ramp=40e-12, flipped_slot=None):
    """Return clocks and q for a plane that moves q clock_to_q after every ck8 edge (later on odd edges)."""
    launches = [ser.START + 2 * SER_LAG + k * ser.PERIOD2 for k in range(len(words))]
    stop = launches[-1] + 3 * ser.PERIOD2
    time = np.arange(0, stop, 1e-12)

    # Make clocks with the bench's own 30 ps edges, starting at their nominal instants
    ck8 = square(time, np.arange(ser.START, stop, ser.PERIOD8), ser.PERIOD8, ser.EDGE, centred=False)
    ck2 = square(time, launches, ser.PERIOD2, ser.EDGE, centred=False)
    ck8_edges = ser.START + np.arange(int((stop - ser.START) / ser.UI)) * ser.UI + ser.EDGE / 2

    # Place every word's bits in their slots after the start-up latency
    slots = ["0"] * len(ck8_edges)
    for k, word in enumerate(words):
        for bit, value in enumerate(word):
            slots[2 * (4 * k + ser.FIRST_SLOT) + bit] = value
    if flipped_slot is not None:
        slots[flipped_slot] = "1" if slots[flipped_slot] == "0" else "0"
    instants = [edge + clock_to_q + (odd_skew if j % 2 else 0.0) for j, edge in enumerate(ck8_edges)]
    levels = [0.0] + [SER_VDD if value == "1" else 0.0 for value in slots]
    q = ramps(time, instants, levels, ramp)
    return time, q, ck2, ck8, launches


def test_ser_crossings_by_direction():
    print("ser_plane: crossings of a triangle in each direction")
    time = np.linspace(0, 4e-9, 4001)
    wave = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 1, 0, 1, 0])
    assert np.allclose(ser.crossings(time, wave, 0.25, +1), [0.25e-9, 2.25e-9])
    assert np.allclose(ser.crossings(time, wave, 0.25, -1), [1.75e-9, 3.75e-9])
    assert np.allclose(ser.crossings(time, wave, 0.25), [0.25e-9, 1.75e-9, 2.25e-9, 3.75e-9])
    assert ser.crossings(time, wave, 2.0).size == 0


def test_ser_known_stream():
    print("ser_plane: error-free stream, 200 ps clock-to-q, 40 ps edges")
    time, q, ck2, ck8, launches = serial_run(SER_WORDS)
    received, figures = ser.measure(time, q, ck2, ck8, SER_VDD, SER_WORDS, launches)
    print(figures)
    assert received == SER_WORDS[1:-1]
    assert figures["errors"] == 0 and figures["bits"] == 16
    assert figures["ck8_to_q_ps"] == pytest.approx(200.0, abs=0.01)

    # Bit 0 is sampled 14.5 UI after the word's ck2 edge, plus clock-to-q, less the two divider lags
    assert figures["latency_ps"] == pytest.approx(14.5 * 625 + 200 - 200, abs=0.01)

    # Lone ones lose 0.2 of the ramp at 0.6 VDD and lone zeros gain it
    assert figures["ui_min_mid_ps"] == pytest.approx(625.0, abs=0.01)
    assert figures["ui_max_mid_ps"] == pytest.approx(625.0, abs=0.01)
    assert figures["ui_min_ps"] == pytest.approx(617.0, abs=0.01)
    assert figures["ui_max_ps"] == pytest.approx(633.0, abs=0.01)
    assert figures["dcd_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["dcd_mid_ps"] == pytest.approx(0.0, abs=0.01)


def test_ser_bit_error_counted():
    print("ser_plane: one flipped bit in the second judged word")
    slot = 2 * (4 * 2 + ser.FIRST_SLOT) + 3
    time, q, ck2, ck8, launches = serial_run(SER_WORDS, flipped_slot=slot)
    received, figures = ser.measure(time, q, ck2, ck8, SER_VDD, SER_WORDS, launches)
    assert received == [SER_WORDS[1], "10100010"]
    assert figures["errors"] == 1


@pytest.mark.parametrize("skew", [30e-12, -30e-12])
def test_ser_duty_cycle_error_either_sign(skew):
    print(f"ser_plane: q edges after falling ck8 edges moved by {skew * 1e12:+.0f} ps")
    time, q, ck2, ck8, launches = serial_run(SER_WORDS, odd_skew=skew)
    received, figures = ser.measure(time, q, ck2, ck8, SER_VDD, SER_WORDS, launches)
    print(figures)
    assert figures["errors"] == 0
    assert figures["dcd_mid_ps"] == pytest.approx(30.0, abs=0.01)
    assert figures["dcd_ps"] == pytest.approx(30.0, abs=0.01)
    assert figures["ui_min_mid_ps"] == pytest.approx(595.0, abs=0.01)
    assert figures["ui_max_mid_ps"] == pytest.approx(655.0, abs=0.01)


def test_ser_clock_to_q_is_median():
    print("ser_plane: clock-to-q is the median over q edges, each against the ck8 edge before it")
    ck8_edges = np.arange(10) * 625e-12
    q_edges = ck8_edges[1:6] + np.array([200, 200, 260, 200, 140]) * 1e-12
    assert ser.clock_to_q(q_edges, ck8_edges) == pytest.approx(200e-12)
    with pytest.raises(ValueError):
        ser.clock_to_q(np.array([]), ck8_edges)
    with pytest.raises(ValueError):
        ser.clock_to_q(np.array([-1e-12]), ck8_edges)


def test_ser_missing_signals_fail():
    print("ser_plane: flat q, missing clock, short run and no single UI")
    time, q, ck2, ck8, launches = serial_run(SER_WORDS)
    with pytest.raises(ValueError):
        ser.measure(time, np.zeros_like(q), ck2, ck8, SER_VDD, SER_WORDS, launches)
    with pytest.raises(ValueError):
        ser.measure(time, q, ck2, np.zeros_like(ck8), SER_VDD, SER_WORDS, launches)
    with pytest.raises(ValueError):
        ser.measure(time, q, np.zeros_like(ck2), ck8, SER_VDD, SER_WORDS, launches)
    end = time < launches[-1]
    with pytest.raises(ValueError):
        ser.measure(time[end], q[end], ck2[end], ck8[end], SER_VDD, SER_WORDS, launches)
    doubled = ["00110011", "00110011", "11001100", "11001100"]
    time, q, ck2, ck8, launches = serial_run(doubled)
    with pytest.raises(ValueError):
        ser.measure(time, q, ck2, ck8, SER_VDD, doubled, launches)


# tx_leg

def test_leg_code_bits_lsb_first():
    print("tx_leg: trim bits LSB first")
    assert leg.code_bits(1) == [1, 0, 0, 0]
    assert leg.code_bits(8) == [0, 0, 0, 1]
    assert leg.code_bits(13) == [1, 0, 1, 1]


def test_leg_resistance_from_current():
    print("tx_leg: 240 Ohm from 2.5 mA at VDDQ/2, both sides")
    assert leg.leg_ohm("pu", 1.2, 0.6, 2.5e-3) == pytest.approx(240.0)
    assert leg.leg_ohm("pd", 1.2, 0.6, -2.5e-3) == pytest.approx(240.0)
    assert leg.leg_ohm("pu", 1.2, 0.4, 2.5e-3) == pytest.approx(320.0)
    assert leg.leg_ohm("pd", 1.2, 0.4, -2.5e-3) == pytest.approx(160.0)
    with pytest.raises(ValueError):
        leg.leg_ohm("pu", 1.2, 0.6, -2.5e-3)
    with pytest.raises(ValueError):
        leg.leg_ohm("pd", 1.2, 0.6, 2.5e-3)
    with pytest.raises(ValueError):
        leg.leg_ohm("pu", 1.2, 0.6, 0.0)


def leg_values(pu_ohms, pd_ohms, vddq=1.2):
    """Return the printed currents and voltages for the given resistances at VDDQ/2."""
    values = {}
    for side, ohms in (("pu", pu_ohms), ("pd", pd_ohms)):
        for code, ohm in enumerate(ohms):
            values[f"{side}_supply_v_code{code}"] = vddq
            values[f"{side}_pad_v_code{code}"] = vddq / 2
            values[f"{side}_amp_code{code}"] = (vddq / 2 / ohm) * (1 if side == "pu" else -1)
    return values


def test_leg_trim_known_steps():
    print("tx_leg: 3% and 2% geometric trims")
    pu = 300 / 1.03 ** np.arange(16)
    pd = 280 / 1.02 ** np.arange(16)
    ohms = leg.read_ohms(leg_values(pu, pd))
    assert ohms["pu_ohm_code5"] == pytest.approx(pu[5])
    assert ohms["pd_ohm_code9"] == pytest.approx(pd[9])
    figures = leg.trim_figures(ohms)
    print(figures)
    assert figures["pu_step_max_pct"] == pytest.approx(3.0, abs=1e-6)
    assert figures["pd_step_max_pct"] == pytest.approx(2.0, abs=1e-6)
    assert figures["monotonic"] == 1
    assert figures["pu_code_240"] == int(np.argmin(np.abs(pu - 240))) == 8
    assert figures["pd_code_240"] == int(np.argmin(np.abs(pd - 240))) == 8


@pytest.mark.parametrize("side", ["pu", "pd"])
@pytest.mark.parametrize("code", [2, 13])
def test_leg_trim_worst_step_and_reversal(side, code):
    print(f"tx_leg: one 6% step at code {code} on {side}, then a reversed 4% one")
    ohms = 300 / 1.02 ** np.arange(16)
    ohms[code + 1:] /= 1.06 / 1.02
    other = 300 / 1.01 ** np.arange(16)
    pair = (ohms, other) if side == "pu" else (other, ohms)
    figures = leg.trim_figures(leg.read_ohms(leg_values(*pair)))
    assert figures[f"{side}_step_max_pct"] == pytest.approx(6.0, abs=1e-6)
    assert figures["monotonic"] == 1

    # Reverse the step so that one code weakens the leg
    ohms = 300 / 1.02 ** np.arange(16)
    ohms[code + 1:] *= 1.04 * 1.02
    pair = (ohms, other) if side == "pu" else (other, ohms)
    figures = leg.trim_figures(leg.read_ohms(leg_values(*pair)))
    assert figures["monotonic"] == 0
    assert figures[f"{side}_step_max_pct"] == pytest.approx(100 * (1 - 1 / 1.04), abs=1e-6)


def test_leg_end_shift_and_coverage():
    print("tx_leg: ends' share of a 16.5 um slice, margins at codes 1 and 14 on both sides")
    ends = 70.0 / (260.0 * 16.5 + 70.0)
    assert leg.end_shift_pct(16.5) == pytest.approx(100 * 0.10 * ends, rel=1e-9)
    assert 0.15 < leg.end_shift_pct(16.5) < 0.17
    assert leg.end_shift_pct(8.25) > leg.end_shift_pct(16.5)

    # Read the slice length from a netlist, and refuse mixed or missing lengths
    cell = (".subckt tx_leg pad vss\nxr1 a pad vss rppd w=0.5u l=16.5u b=0\nxr2 b pad vss rppd w=1u l=16.5u b=0\n"
            ".ends tx_leg\n.subckt other a b\nxr a b 0 rppd w=1u l=4u b=0\n.ends\n")
    assert leg.slice_length_um(cell) == pytest.approx(16.5)
    with pytest.raises(ValueError):
        leg.slice_length_um(cell.replace("w=1u l=16.5u", "w=1u l=8u"))
    with pytest.raises(ValueError):
        leg.slice_length_um(".subckt other a b\n.ends\n")

    # Give the pull-up 252 and 228 Ohm, the pull-down 236 and 250 Ohm, at codes 1 and 14
    ohms = {"pu_ohm_code1": 252.0, "pu_ohm_code14": 228.0, "pd_ohm_code1": 236.0, "pd_ohm_code14": 250.0}
    figures = leg.coverage_figures(ohms, 0.5)
    assert figures["pu_margin_low_pct"] == pytest.approx(4.5)
    assert figures["pu_margin_high_pct"] == pytest.approx(4.5)
    assert figures["pd_margin_low_pct"] == pytest.approx(100 * (236 / 240 - 1) - 0.5)
    assert figures["pd_margin_high_pct"] == pytest.approx(100 * (1 - 250 / 240) - 0.5)
    assert figures["pd_margin_low_pct"] < 0 and figures["pd_margin_high_pct"] < 0


def test_leg_missing_or_bad_values_fail():
    print("tx_leg: a missing, non-finite or out-of-range code")
    values = leg_values(300 / 1.03 ** np.arange(16), 280 / 1.02 ** np.arange(16))
    for broken in ("missing", "nan", "open"):
        trial = dict(values)
        if broken == "missing":
            del trial["pd_amp_code7"]
        elif broken == "nan":
            trial["pu_pad_v_code3"] = math.nan
        else:
            trial["pu_amp_code0"] = 1e-9
        with pytest.raises(ValueError):
            leg.read_ohms(trial)


def leg_waves(times, rise_delay=200e-12, fall_delay=250e-12, rise=50e-12, fall=100e-12, peak=0.9,
              low=0.5, high=0.7):
    """Return pu and pad waves for the bench's data pattern, each pad edge centred on its delayed pu edge."""
    ps = 1e-12
    t = np.arange(0, (times[-1] + 1500) * ps, 1e-12)
    data_edges = [times[1] * ps, times[3] * ps, times[5] * ps, times[7] * ps]
    pu = ramps(t, [edge + 40 * ps for edge in data_edges], [0, VDD, 0, VDD, 0], 20 * ps)
    top = low + peak * (high - low)
    points_t, points_v = [t[0]], [low]
    for edge, delay, width, before, after in ((data_edges[0], rise_delay, rise, low, high),
                                              (data_edges[1], fall_delay, fall, high, low),
                                              (data_edges[2], rise_delay, rise, low, top),
                                              (data_edges[3], fall_delay, fall, top, low)):
        centre = edge + 40 * ps + delay
        points_t += [centre - width / 2, centre + width / 2]
        points_v += [before, after]
    points_t.append(t[-1])
    points_v.append(low)
    return t, pu, np.interp(t, points_t, points_v)


LEG_TIMES = leg.tran_deck(CONTEXT, 12, 12, "wave.txt")[1]


def test_leg_pad_edges_known():
    print("tx_leg: 50/100 ps pad edges, 200/250 ps delays, 90% pulse")
    times = LEG_TIMES
    t, pu, pad = leg_waves(times)
    figures = leg.pad_figures(t, pu, pad, times, VDD)
    print(figures)
    assert figures["rise_ps"] == pytest.approx(30.0, abs=0.01)
    assert figures["fall_ps"] == pytest.approx(60.0, abs=0.01)
    assert figures["delay_rise_ps"] == pytest.approx(200.0, abs=0.01)
    assert figures["delay_fall_ps"] == pytest.approx(250.0, abs=0.01)
    assert figures["delay_ps"] == pytest.approx(225.0, abs=0.01)
    assert figures["pulse_pct"] == pytest.approx(90.0, abs=0.01)
    assert figures["swing_mv"] == pytest.approx(200.0, abs=0.01)

    # Swap the edge speeds and delays
    t, pu, pad = leg_waves(times, rise_delay=250e-12, fall_delay=200e-12, rise=100e-12, fall=50e-12)
    figures = leg.pad_figures(t, pu, pad, times, VDD)
    assert figures["rise_ps"] == pytest.approx(60.0, abs=0.01)
    assert figures["fall_ps"] == pytest.approx(30.0, abs=0.01)
    assert figures["delay_rise_ps"] == pytest.approx(250.0, abs=0.01)
    assert figures["delay_fall_ps"] == pytest.approx(200.0, abs=0.01)


def test_leg_pad_bad_waves_fail():
    print("tx_leg: inverted pad, flat pad, short run, missing pu edge")
    times = LEG_TIMES
    t, pu, pad = leg_waves(times)
    with pytest.raises(RuntimeError):
        leg.pad_figures(t, pu, 1.2 - pad, times, VDD)
    with pytest.raises(RuntimeError):
        leg.pad_figures(t, pu, np.full_like(pad, 0.6), times, VDD)
    short = t < 7000e-12
    with pytest.raises(ValueError):
        leg.pad_figures(t[short], pu[short], pad[short], times, VDD)
    with pytest.raises(RuntimeError):
        leg.pad_figures(t, np.zeros_like(pu), pad, times, VDD)


# pad_esd and rx_term capacitance

@pytest.mark.parametrize("module", [pad, term, tie], ids=["pad_esd", "rx_term", "vref_tie"])
def test_capacitance_from_current(module):
    print(f"{module.__name__}: 200 fF at 100 MHz and 90 fF at 0.8 GHz")
    assert module.capacitance_ff(-2 * math.pi * 100e6 * 200e-15, 100e6) == pytest.approx(200.0)
    assert module.capacitance_ff(-2 * math.pi * 0.8e9 * 90e-15, 0.8e9) == pytest.approx(90.0)


def test_pad_levels_and_bad_values():
    print("pad_esd: three unequal levels, then missing, non-finite and negative ones")
    values = {f"pad_imag_{name}": -2 * math.pi * pad.FREQUENCY * farads
              for name, farads in zip(pad.LEVELS, (210e-15, 215e-15, 230e-15))}
    figures = pad.pad_figures(values)
    assert figures == pytest.approx({"pad_ff_0p48": 210.0, "pad_ff_0p84": 215.0, "pad_ff_1p2": 230.0})
    for key, value in (("pad_imag_1p2", None), ("pad_imag_0p84", math.nan), ("pad_imag_0p48", 1e-4)):
        trial = dict(values)
        if value is None:
            del trial[key]
        else:
            trial[key] = value
        with pytest.raises(ValueError):
            pad.pad_figures(trial)


# rx_term

def term_values(suffix, ohm, vddq=1.2, pad_volts=0.84):
    return {f"term_amp_{suffix}": (vddq - pad_volts) / ohm,
            f"term_supply_v_{suffix}": vddq, f"term_pad_v_{suffix}": pad_volts}


def test_term_resistance_from_current():
    print("rx_term: 60 Ohm from 6 mA with 0.36 V across")
    assert term.resistance(term_values("code3", 60.0), "code3") == pytest.approx(60.0)
    assert term.resistance(term_values("0p48", 61.0, pad_volts=0.48), "0p48") == pytest.approx(61.0)
    with pytest.raises(ValueError):
        term.resistance({**term_values("code3", 60.0), "term_amp_code3": -6e-3}, "code3")
    with pytest.raises(ValueError):
        term.resistance({**term_values("code3", 60.0), "term_pad_v_code3": 1.3}, "code3")
    with pytest.raises(ValueError):
        term.resistance({k: v for k, v in term_values("code3", 60.0).items() if "amp" not in k}, "code3")
    with pytest.raises(ValueError):
        term.resistance({**term_values("code3", 60.0), "term_amp_code3": math.nan}, "code3")


def test_term_steps_known():
    print("rx_term: 2% geometric steps from 77 Ohm")
    ohms = list(77 / 1.02 ** np.arange(32))
    figures = term.step_figures(ohms)
    assert figures["step_max_pct"] == pytest.approx(2.0, abs=1e-9)
    assert figures["step_min_pct"] == pytest.approx(2.0, abs=1e-9)
    assert figures["monotonic"] == 1
    assert figures["code_60"] == 13
    assert ohms[13] == pytest.approx(59.52, abs=0.01) and ohms[12] == pytest.approx(60.71, abs=0.01)


@pytest.mark.parametrize("code", [3, 27])
def test_term_worst_step_either_end(code):
    print(f"rx_term: a 5% step and a reversed 1% step at code {code}")
    ohms = 77 / 1.02 ** np.arange(32)
    ohms[code + 1:] /= 1.05 / 1.02
    figures = term.step_figures(list(ohms))
    assert figures["step_max_pct"] == pytest.approx(5.0, abs=1e-9)
    assert figures["step_min_pct"] == pytest.approx(2.0, abs=1e-9)
    ohms = 77 / 1.02 ** np.arange(32)
    ohms[code + 1:] *= 1.01 * 1.02
    figures = term.step_figures(list(ohms))
    assert figures["monotonic"] == 0
    assert figures["step_min_pct"] == pytest.approx(-100 * (1 - 1 / 1.01), abs=1e-9)


def test_term_point_figures():
    print("rx_term: swing ends, 90 fF and off current, then a missing value")
    values = {**term_values("0p48", 60.2, pad_volts=0.48), **term_values("1p14", 59.9, pad_volts=1.14),
              "pad_imag": -2 * math.pi * term.FREQUENCY * 90e-15, "off_ua": 0.0068}
    figures = term.point_figures(values)
    assert figures == pytest.approx({"term_ohm_0p48": 60.2, "term_ohm_1p14": 59.9, "pad_ff": 90.0, "off_ua": 0.0068})
    for key in values:
        with pytest.raises(ValueError):
            term.point_figures({k: v for k, v in values.items() if k != key})
    with pytest.raises(ValueError):
        term.point_figures({**values, "pad_imag": -values["pad_imag"]})


# vref_dac

def tap_values(steps_mv, vddq=1.2, start=(0.88, 0.68, 0.48)):
    """Return printed tap fractions for equal steps on each output."""
    values = {}
    for x, step, base in zip(vref.OUTPUTS, steps_mv, start):
        for code in range(vref.CODES):
            values[f"vref{x}_code{code}"] = base + code * step * 1e-3 / vddq
    return values


@pytest.mark.parametrize("steps", [(9.0, 8.0, 10.0), (10.0, 9.0, 8.0)])
def test_vref_steps_known(steps):
    print(f"vref_dac: steps of {steps} mV on h, m, l")
    series, figures = vref.step_figures(tap_values(steps), 1.2)
    assert len(series["m"]) == 16
    assert figures["step_min_mv"] == pytest.approx(8.0, abs=1e-9)
    assert figures["step_max_mv"] == pytest.approx(10.0, abs=1e-9)
    assert figures["monotonic"] == 1


def test_vref_reversal_and_missing_tap():
    print("vref_dac: a falling tap, then a missing and a non-finite one")
    values = tap_values((9.0, 9.0, 9.0))
    values["vrefl_code9"] = values["vrefl_code7"]
    series, figures = vref.step_figures(values, 1.2)
    assert figures["monotonic"] == 0
    assert figures["step_min_mv"] == pytest.approx(-9.0, abs=1e-9)
    assert figures["step_max_mv"] == pytest.approx(27.0, abs=1e-9)
    values = tap_values((9.0, 9.0, 9.0))
    del values["vrefm_code15"]
    with pytest.raises(ValueError):
        vref.step_figures(values, 1.2)
    values = tap_values((9.0, 9.0, 9.0))
    values["vrefh_code0"] = math.inf
    with pytest.raises(ValueError):
        vref.step_figures(values, 1.2)


@pytest.mark.parametrize("ripples", [(0.9, 0.7, 0.5), (0.5, 0.7, 0.9)])
def test_vref_worst_ripple(ripples):
    print(f"vref_dac: ripple {ripples} mV")
    kick = {f"ripple{x}_mv": value for x, value in zip(vref.OUTPUTS, ripples)}
    kick["kick_fc"] = 4.1
    figures = vref.ripple_figures(kick)
    assert figures["ripple_mv"] == 0.9
    assert figures["kick_fc"] == 4.1
    for key in kick:
        with pytest.raises(ValueError):
            vref.ripple_figures({k: v for k, v in kick.items() if k != key})


@pytest.mark.parametrize("size", [10e-3, -10e-3])
def test_vref_settling_exponential(size):
    print(f"vref_dac: {size * 1e3:+.0f} mV step with a 20 ns time constant")
    step = 10e-9
    time = np.arange(0, 400e-9, 0.01e-9)
    wave = 0.84 + size * (1 - np.exp(-np.clip(time - step, 0, None) / 20e-9))
    settle, error = vref.settle_figures(time, wave, step)
    assert settle == pytest.approx(20e-9 * math.log(10), abs=0.02e-9)
    assert error == pytest.approx(10e-3, abs=1e-6)


def test_vref_settling_without_step_fails():
    print("vref_dac: a flat output, a move before the step and a run that ends early")
    step = 10e-9
    time = np.arange(0, 400e-9, 0.1e-9)
    with pytest.raises(ValueError):
        vref.settle_figures(time, np.full_like(time, 0.84), step)
    early = 0.84 + 10e-3 * (1 - np.exp(-np.clip(time - 1e-9, 0, None) / 0.5e-9))
    with pytest.raises(ValueError):
        vref.settle_figures(time, early, step)
    with pytest.raises(ValueError):
        vref.settle_figures(time[time < step], np.linspace(0, 1, np.count_nonzero(time < step)), step)


# slicer

def slicer_waves(pattern, rise_delay, fall_delay, level=0.84, kicks=(2e-3, -3e-3), flipped=None):
    """Return clk, q, qb and inm for one slicer that resolves pattern with the given clock-to-q."""
    period, start = slicer.PERIOD, slicer.START
    time = np.arange(0, start + period * (len(pattern) + 1), 1e-12)
    edges = [start + k * period for k in range(len(pattern) + 1)]
    clk = square(time, edges, period, 20e-12)
    decided = list(pattern)
    if flipped is not None:
        decided[flipped] ^= 1
    instants, levels = [], [VDD if decided[0] else 0.0]
    for k in range(1, len(decided)):
        if decided[k] != decided[k - 1]:
            instants.append(edges[k] + (rise_delay if decided[k] else fall_delay))
            levels.append(VDD if decided[k] else 0.0)
    instants = [edges[0] + (rise_delay if decided[0] else fall_delay)] + instants
    levels = [VDD - levels[0]] + levels
    q = ramps(time, instants, levels, 30e-12)
    inm = np.full_like(time, level)
    for edge, kick in zip(edges[2:4], kicks):
        inm += kick * np.exp(-((time - edge - 50e-12) / 20e-12) ** 2)
    return time, clk, q, VDD - q, inm


def test_slicer_crossing_direction():
    print("slicer: first crossing after a time, by direction")
    time = np.linspace(0, 4e-9, 4001)
    wave = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 1, 0, 1, 0])
    assert slicer.crossing(time, wave, 0.5, 0.6e-9, True) == pytest.approx(2.5e-9)
    assert slicer.crossing(time, wave, 0.5, 0.6e-9, False) == pytest.approx(1.5e-9)
    assert slicer.crossing(time, wave, 0.5, 3.6e-9, True) is None


def test_slicer_known_decisions():
    print("slicer: clean pattern, 300 ps rising and 360 ps falling clock-to-q")
    time, clk, q, qb, inm = slicer_waves(slicer.PATTERN, 300e-12, 360e-12)
    wrong, delays, kick = slicer.judge(time, clk, q, qb, inm, 0.84, VDD)
    changes = sum(a != b for a, b in zip(slicer.PATTERN[:-1], slicer.PATTERN[1:]))
    assert wrong == 0
    assert len(delays) == changes
    assert max(delays) == pytest.approx(360e-12, abs=0.1e-12)
    assert min(delays) == pytest.approx(300e-12, abs=0.1e-12)
    assert kick == pytest.approx(3e-3, abs=1e-6)


def test_slicer_wrong_decision_counted():
    print("slicer: one inverted decision")
    time, clk, q, qb, inm = slicer_waves(slicer.PATTERN, 300e-12, 360e-12, flipped=5)
    wrong, delays, kick = slicer.judge(time, clk, q, qb, inm, 0.84, VDD)
    assert wrong == 1


def test_slicer_swapped_outputs_and_missing_clock():
    print("slicer: swapped q and qb, stuck qb, a dead clock, a short run")
    time, clk, q, qb, inm = slicer_waves(slicer.PATTERN, 300e-12, 360e-12)
    wrong, delays, kick = slicer.judge(time, clk, qb, q, inm, 0.84, VDD)
    assert wrong == len(slicer.PATTERN)
    wrong, delays, kick = slicer.judge(time, clk, q, np.full_like(qb, VDD), inm, 0.84, VDD)
    assert wrong == sum(slicer.PATTERN)
    wrong, delays, kick = slicer.judge(time, clk, q, np.zeros_like(qb), inm, 0.84, VDD)
    assert wrong == len(slicer.PATTERN) - sum(slicer.PATTERN)
    with pytest.raises(ValueError):
        slicer.judge(time, np.zeros_like(clk), q, qb, inm, 0.84, VDD)
    short = time < slicer.START + (len(slicer.PATTERN) - 0.5) * slicer.PERIOD
    with pytest.raises(ValueError):
        slicer.judge(time[short], clk[short], q[short], qb[short], inm[short], 0.84, VDD)


def test_slicer_late_flip_is_missing():
    print("slicer: a flip later than a period is reported missing and fails")
    time, clk, q, qb, inm = slicer_waves(slicer.PATTERN, 300e-12, 360e-12)
    stuck = q.copy()
    stuck[time > slicer.START + 6 * slicer.PERIOD] = 0.0
    wrong, delays, kick = slicer.judge(time, clk, stuck, qb, inm, 0.84, VDD)
    assert wrong > 0 and None in delays
    with pytest.raises(ValueError):
        slicer.worst_clock_to_q(delays)


@pytest.mark.parametrize("delays", [[300e-12, 420e-12, 350e-12], [420e-12, 300e-12, 350e-12]])
def test_slicer_worst_clock_to_q(delays):
    print(f"slicer: worst of {delays}")
    assert slicer.worst_clock_to_q(delays) == 420e-12
    with pytest.raises(ValueError):
        slicer.worst_clock_to_q([])


@pytest.mark.parametrize("order", [0, 1])
def test_slicer_totals_pick_worst(order):
    print(f"slicer: totals over two slicers, order {order}")
    results = [(0, [300e-12, 310e-12], 1.2e-3), (1, [330e-12], 2.5e-3)]
    if order:
        results.reverse()
    wrong, decisions, delays, kickback = slicer.totals(results)
    assert wrong == 1
    assert decisions == 2 * len(slicer.PATTERN)
    assert sorted(delays) == [300e-12, 310e-12, 330e-12]
    assert kickback == 2.5e-3



@pytest.mark.parametrize("code, trip", [(0, -48e-3), (16, 0.0), (31, 45e-3)])
def test_slicer_nominal_trip(code, trip):
    print(f"slicer: nominal trip of code {code}")
    assert slicer.nominal_trip(code) == pytest.approx(trip)


def comparator(differences, trips):
    """Return the decisions of ideal slicers that decide 1 above their trips."""
    return (np.asarray(differences) > np.asarray(trips)).astype(int)


def bisect(trips, rounds, lag=0.0, invert=False):
    """Run the benches' bisection on ideal slicers whose pads sit lag above every try."""
    trips = np.asarray(trips)
    first_low, first_high = trips * 0 - 24e-3 + np.round(trips, 2), trips * 0 + 24e-3 + np.round(trips, 2)
    low, high, drift = first_low.copy(), first_high.copy(), np.zeros_like(trips)
    for _ in range(rounds):
        tries = (low + high) / 2 - drift
        differences = tries + lag
        decided = comparator(differences, trips)
        low, high = slicer.narrow(low, high, differences, 1 - decided if invert else decided)
        drift = differences - tries
    return slicer.bracketed(low, high, first_low, first_high)


@pytest.mark.parametrize("lag", [0.0, 0.3e-3, -0.3e-3])
def test_slicer_bisection_known_trips(lag):
    print(f"slicer: bisection finds known trips with the pad {lag * 1e3:+.1f} mV off each try")
    trips = np.array([-47.3e-3, -1.1e-3, 0.4e-3, 44.9e-3])
    found = bisect(trips, 8, lag)
    assert np.allclose(found, trips, atol=0.1e-3)
    assert np.allclose(bisect(trips, 6, lag), trips, atol=0.4e-3)


def test_slicer_bisection_swapped_sign_fails():
    print("slicer: a slicer whose outputs are swapped drives the search to an end of its range, which fails")
    with pytest.raises(ValueError):
        bisect(np.array([-20e-3, 5e-3]), 8, invert=True)


@pytest.mark.parametrize("order", [0, 1])
def test_slicer_bracket_at_either_end_fails(order):
    print(f"slicer: a trip outside the range, order {order}")
    first_low, first_high = np.array([-24e-3, -24e-3]), np.array([24e-3, 24e-3])
    low, high = np.array([-24e-3, 3e-3]), np.array([-23.9e-3, 3.1e-3])
    if order:
        low, high = np.array([23.9e-3, 3e-3]), np.array([24e-3, 3.1e-3])
    with pytest.raises(ValueError):
        slicer.bracketed(low, high, first_low, first_high)
    assert slicer.bracketed(high * 0 + 3e-3, high * 0 + 3.2e-3, first_low, first_high) == pytest.approx([3.1e-3] * 2)


def test_slicer_narrow_rejects_bad_rounds():
    print("slicer: contradicting, garbled or mismatched rounds fail")
    low, high = np.array([-1e-3, -1e-3]), np.array([1e-3, 1e-3])
    with pytest.raises(ValueError):
        slicer.narrow(low, high, [-1.5e-3, 0.0], [1, 0])
    with pytest.raises(ValueError):
        slicer.narrow(low, high, [0.0, 1.5e-3], [1, 0])
    with pytest.raises(ValueError):
        slicer.narrow(low, high, [0.0, np.nan], [1, 0])
    with pytest.raises(ValueError):
        slicer.narrow(low, high, [0.0, 0.0], [1, 2])
    with pytest.raises(ValueError):
        slicer.narrow(low, high, [0.0], [1])
    with pytest.raises(ValueError):
        slicer.narrow(high, low, [0.0, 0.0], [1, 0])
    low2, high2 = slicer.narrow(low, high, [0.2e-3, -0.3e-3], [1, 0])
    assert list(low2) == [-1e-3, -0.3e-3] and list(high2) == [0.2e-3, 1e-3]


def test_slicer_read_decisions():
    print("slicer: decisions by the sign of q - qb, settled only near the rails")
    time = np.array([0.0, 1.0])
    rails = [(VDD, 0.0, 1, True), (0.0, VDD, 0, True), (0.7, 0.5, 1, False), (0.5, 0.7, 0, False)]
    for q, qb, bit, clean in rails:
        decided, settled = slicer.read_decisions(time, np.full(2, q), np.full(2, qb), [0.5], VDD)
        assert decided[0] == bit and settled[0] == clean


def test_slicer_pin_kick():
    print("slicer: pin kick is the largest difference from the twin pad after the start")
    time = np.arange(0, 3e-9, 1e-12)
    twin = 0.84 + 5e-3 * np.sign(np.sin(time * 2e9))
    pin = twin + 1.5e-3 * np.exp(-((time - 2e-9) / 20e-12) ** 2)
    pin[time < slicer.START / 2] += 9e-3
    assert slicer.pin_kick(time, pin, twin) == pytest.approx(1.5e-3, rel=1e-3)
    assert slicer.pin_kick(time, twin, pin) == pytest.approx(1.5e-3, rel=1e-3)
    with pytest.raises(ValueError):
        slicer.pin_kick(time[time < slicer.START], pin[time < slicer.START], twin[time < slicer.START])


def test_slicer_deck_cases():
    print("slicer: one slicer, twin pad and driver for each case, at its own code and offset")
    cases = [(0.55, 0), (1.15, 31)]
    text, vdd = slicer.deck(CONTEXT, cases, [-40e-3, 41e-3])
    assert text.count(" slicer\n") == 2 and "inp1t" in text and text.count("sg13g2_buf_4") == 4
    assert f"xslicer1 inp1 inm1 clk1 {' '.join(['vdd'] * 5)} q1" in text
    assert f"xslicer0 inp0 inm0 clk0 {' '.join(['vss'] * 5)} q0" in text
    centre = float(text.split("vlevel1 level1 0 ")[1].split()[0])
    share = slicer.STEP_MV * 2e-3 / VDD
    assert centre * (1 - share) + VDD / 2 * share == pytest.approx(1.15 + 41e-3)


def test_slicer_gate_drive():
    print("slicer: n-pair gate drive from the Vref before the first edge, and a run that ends too early")
    time = np.arange(0, 3e-9, 1e-12)
    inm = np.full_like(time, 0.57)
    source = np.where(time < slicer.START, 0.155, 0.02)
    assert slicer.gate_drive(time, inm, source) == pytest.approx(0.415)
    with pytest.raises(ValueError):
        slicer.gate_drive(time[time < slicer.START / 2], inm[time < slicer.START / 2], source[time < slicer.START / 2])


@pytest.mark.parametrize("levels, values", [([0.55, 0.60], [0.405, 0.425]), ([0.60, 0.55], [0.425, 0.405])])
def test_slicer_value_at_level(levels, values):
    print(f"slicer: straight line between {levels} V")
    assert slicer.at_level(levels, values, 0.57) == pytest.approx(0.413)
    with pytest.raises(ValueError):
        slicer.at_level(levels, values, 0.62)
    with pytest.raises(ValueError):
        slicer.at_level([0.55, 0.55], values, 0.55)
    with pytest.raises(ValueError):
        slicer.at_level(levels, values[:1], 0.57)


def test_slicer_operating_point_read_and_missing_node():
    print("slicer: bias nodes read from the printed operating point, a missing one fails")
    probes = slicer.bias_probes()
    assert len(probes) == len(slicer.RAMP_LEVELS) * len(slicer.BIAS_NODES) and "v(xslicer2.tailnp)" in probes
    log = "\n".join(f"{probe} = {0.1 + 0.01 * index:.6e}" for index, probe in enumerate(probes))
    values = slicer.operating_point("Circuit: slicer\n" + log)
    assert values["v(xslicer0.nbu)"] == pytest.approx(0.1) and len(values) == len(probes)
    with pytest.raises(ValueError, match="lacks v\\(xslicer1.xm\\)"):
        slicer.operating_point("\n".join(line for line in log.splitlines() if not line.startswith("v(xslicer1.xm)")))


def test_slicer_settle_errors_known_and_missing():
    print("slicer: distance of each bias node from its operating point, a node missing on either side fails")
    reference = {"v(a)": 0.50, "v(b)": 0.30, "v(c)": 0.95}
    settled = {"v(a)": 0.5004, "v(b)": 0.2980, "v(c)": 0.95}
    errors = slicer.settle_errors(reference, settled)
    assert errors["v(a)"] == pytest.approx(0.4e-3) and errors["v(b)"] == pytest.approx(2e-3) and errors["v(c)"] == 0
    with pytest.raises(ValueError, match="v\\(c\\) is missing"):
        slicer.settle_errors(reference, {"v(a)": 0.5, "v(b)": 0.3})
    with pytest.raises(ValueError, match="v\\(d\\) is missing"):
        slicer.settle_errors(reference, {**settled, "v(d)": 0.1})


@pytest.mark.parametrize("order", [1, -1])
def test_slicer_worst_settle_either_order(order):
    print(f"slicer: the bias node furthest from its operating point, nodes in order {order}")
    errors = dict(list({"v(a)": 0.4e-3, "v(b)": 2e-3, "v(c)": 0.0}.items())[::order])
    assert slicer.worst_settle(errors) == ("v(b)", 2e-3)
    with pytest.raises(ValueError):
        slicer.worst_settle({})


def test_slicer_ramp_deck():
    print("slicer: the ramp deck ramps supply, pads, Vrefs and high trim pins from 0 V with the clock low")
    ramped = slicer.ramp_deck(CONTEXT, True)
    steady = slicer.ramp_deck(CONTEXT, False)
    assert f"vdd vdd 0 pwl(0 0 {slicer.RAMP_TIME:.6g} {VDD:.6f})" in ramped and "vclk clk 0 0" in ramped
    assert f"vpin1 inp1 0 pwl(0 0 {slicer.RAMP_TIME:.6g} 0.875000)" in ramped
    assert "xslicer2 inp2 inm2 clk vss vss vss vss codehigh q2" in ramped
    assert ramped.count(" slicer\n") == len(slicer.RAMP_LEVELS) and "wrdata ramp.txt" in ramped
    assert "pwl" not in steady and "\nop\n" in steady and f"vref0 ref0 0 {0.57:.6f}" in steady


# slicer trim

TRIM_TRIPS = np.array([3.1e-3 * (code - 16) + 0.4e-3 + (0.2e-3 if code % 2 else 0.0) for code in range(trim.CODES)])


def trim_table(tries, trips=TRIM_TRIPS, invert=False, clock_delay=60e-12, stop=None):
    """Return a wrdata table on the bench's grid for an ideal slicer with these trips, stepping through the codes."""
    period = trim.PERIOD
    stop = trim.START + (trim.edges() + 0.5) * period if stop is None else stop
    time = np.arange(0, stop, period / trim.GRID)
    edges = trim.START + np.arange(trim.edges()) * period
    code_of_edge = np.arange(trim.edges()) // trim.EDGES_PER_CODE
    phase = np.mod(time - trim.START - clock_delay, period)
    clock = np.where((time >= trim.START + clock_delay) & (phase < period / 2), VDD, 0.0)
    index = np.clip(np.searchsorted(edges - period / 2, time, side="right") - 1, 0, len(edges) - 1)
    held = np.asarray(tries)[code_of_edge[index]]
    decided = (np.asarray(tries)[code_of_edge] > np.asarray(trips)[code_of_edge]) ^ invert
    q = np.zeros_like(time)
    for edge, bit in zip(edges, decided):
        q[time >= edge + period / 4] = VDD if bit else 0.0
    inm = np.full_like(time, 0.84)
    return np.column_stack([column for vector in (clock, q, VDD - q, inm + held, inm) for column in (time, vector)])


def test_trim_held_switches_at_falling_edges():
    print("slicer_trim: each code's value holds over its edges and switches half a period before them")
    values = list(range(trim.CODES))
    points = [float(item) for item in trim.held(values).split()]
    times, levels = np.array(points[0::2]), np.array(points[1::2])
    edges = trim.START + np.arange(trim.edges()) * trim.PERIOD
    seen = np.interp(edges, times, levels)
    assert list(seen) == [code for code in values for _ in range(trim.EDGES_PER_CODE)]
    assert np.all(np.diff(times) > 0)


def test_trim_read_round_known_decisions():
    print("slicer_trim: a round's inputs and decisions, right way round and swapped")
    tries = TRIM_TRIPS + np.where(np.arange(trim.CODES) % 3, 0.5e-3, -0.5e-3)
    differences, decided, clean = trim.read_round(trim_table(tries), VDD)
    assert np.allclose(differences, tries, atol=1e-9)
    assert list(decided) == list((tries > TRIM_TRIPS).astype(int)) and np.all(clean)
    _, swapped, _ = trim.read_round(trim_table(tries, invert=True), VDD)
    assert list(swapped) == list(1 - decided)


def test_trim_read_round_bad_runs_fail():
    print("slicer_trim: a dead clock, a late clock and a short run fail")
    table = trim_table(TRIM_TRIPS)
    dead = table.copy()
    dead[:, 1] = 0.0
    with pytest.raises(ValueError):
        trim.read_round(dead, VDD)
    with pytest.raises(ValueError):
        trim.read_round(trim_table(TRIM_TRIPS, clock_delay=400e-12), VDD)
    with pytest.raises(ValueError):
        trim.read_round(trim_table(TRIM_TRIPS, stop=trim.START + (trim.edges() - 1) * trim.PERIOD), VDD)


def test_trim_bisection_known_table():
    print("slicer_trim: eight rounds on an ideal slicer find every trip, its steps and monotonicity")
    first_low = np.array([slicer.nominal_trip(code) - trim.SPAN for code in range(trim.CODES)])
    first_high = first_low + 2 * trim.SPAN
    low, high, drift = first_low.copy(), first_high.copy(), np.zeros(trim.CODES)
    for _ in range(trim.ROUNDS):
        tries = (low + high) / 2 - drift
        differences, decided, _ = trim.read_round(trim_table(tries + 0.05e-3), VDD)
        drift = differences - tries
        low, high = slicer.narrow(low, high, differences, decided)
    found = slicer.bracketed(low, high, first_low, first_high)
    assert np.allclose(found, TRIM_TRIPS, atol=0.1e-3)
    rises, monotonic = trim.steps(found)
    assert monotonic
    assert np.min(rises) == pytest.approx(2.9e-3, abs=0.2e-3) and np.max(rises) == pytest.approx(3.3e-3, abs=0.2e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_trim_steps(order):
    print(f"slicer_trim: steps of a known table, a falling step in either place, order {order}")
    trips = 3e-3 * np.arange(8) - 12e-3
    rises, monotonic = trim.steps(trips)
    assert np.allclose(rises, 3e-3) and monotonic
    bad = trips.copy()
    swap = (2, 3) if order else (5, 6)
    bad[list(swap)] = bad[list(swap[::-1])]
    rises, monotonic = trim.steps(bad)
    assert not monotonic and np.min(rises) == pytest.approx(-3e-3)
    with pytest.raises(ValueError):
        trim.steps([1e-3])
    with pytest.raises(ValueError):
        trim.steps([1e-3, np.nan, 2e-3])
    with pytest.raises(ValueError):
        trim.steps(np.zeros((2, 2)))


def test_trim_deck_steps_codes():
    print("slicer_trim: one slicer, its code pins from standard cells stepping through every code")
    text = trim.deck(CONTEXT, TRIM_TRIPS)
    assert text.count(" slicer\n") == 1 and text.count("sg13g2_buf_1") == 5
    bit4 = text.split("vcode4 codesrc4 0 pwl(")[1].split(")")[0].split()
    levels = [float(value) for value in bit4[1::2]]
    assert levels[0] == 0.0 and levels[-1] == VDD and sorted(set(levels)) == [0.0, VDD]


# dqs_rx

def strobe_run(rise_delay, fall_delay, current=-200e-6, inverted=False):
    """Return a differential strobe, the receiver output and its supply current."""
    period = strobe.PERIOD
    time = np.arange(0, 0.3e-9 + strobe.CYCLES * period, 1e-12)
    rises = [0.3e-9 + k * period for k in range(strobe.CYCLES)]
    differential = square(time, rises, period, 20e-12) - VDD / 2
    out_instants, out_levels = [], [0.0]
    for rise in rises:
        out_instants += [rise + rise_delay, rise + period / 2 + fall_delay]
        out_levels += [VDD, 0.0]
    out = ramps(time, out_instants, out_levels, 40e-12)
    if inverted:
        out = VDD - out
    return time, differential, out, np.full_like(time, current)


@pytest.mark.parametrize("rise_delay, fall_delay", [(100e-12, 130e-12), (130e-12, 100e-12)])
def test_strobe_known_delays(rise_delay, fall_delay):
    print(f"dqs_rx: {rise_delay * 1e12:.0f} ps rising and {fall_delay * 1e12:.0f} ps falling delay")
    figures = strobe.strobe_figures(*strobe_run(rise_delay, fall_delay), VDD)
    print(figures)
    assert figures["rise_delay"] == pytest.approx(rise_delay, abs=0.01e-12)
    assert figures["fall_delay"] == pytest.approx(fall_delay, abs=0.01e-12)
    assert figures["delay"] == pytest.approx(115e-12, abs=0.01e-12)
    assert figures["dcd"] == pytest.approx(30e-12, abs=0.01e-12)
    assert figures["supply"] == pytest.approx(200e-6, rel=1e-9)


def test_strobe_bad_output_fails():
    print("dqs_rx: inverted, stuck and late output, and no input edges")
    time, differential, out, current = strobe_run(100e-12, 130e-12)
    with pytest.raises(ValueError):
        strobe.strobe_figures(*strobe_run(100e-12, 130e-12, inverted=True), VDD)
    with pytest.raises(ValueError):
        strobe.strobe_figures(time, differential, np.zeros_like(out), current, VDD)
    with pytest.raises(ValueError):
        strobe.strobe_figures(*strobe_run(700e-12, 700e-12), VDD)
    with pytest.raises(ValueError):
        strobe.strobe_figures(time, np.full_like(differential, -0.1), out, current, VDD)


def test_strobe_delay_pairing():
    print("dqs_rx: delays pair each input edge with the next output edge")
    outputs = np.array([0.1e-9, 1.35e-9, 2.6e-9])
    assert np.allclose(strobe.delays([0.0, 1.25e-9, 2.5e-9], outputs), [0.1e-9, 0.1e-9, 0.1e-9])
    with pytest.raises(ValueError):
        strobe.delays([0.0, 1.25e-9, 2.5e-9, 3.75e-9], outputs)
    with pytest.raises(ValueError):
        strobe.delays([], outputs)

    # Refuse an output edge 0.56 of a period late, which belongs to the other input edge
    with pytest.raises(ValueError):
        strobe.delays([0.0, 1.25e-9], np.array([0.7e-9, 1.95e-9, 3.2e-9]))


def test_strobe_offset():
    print("dqs_rx: offset from a sweep, then flat, inverted, ringing and uneven sweeps")
    sweep = np.arange(-0.1, 0.1001, 0.5e-3)
    out = VDD / (1 + np.exp(-(sweep - 0.02) / 2e-3))
    assert strobe.offset(sweep, out, VDD) == pytest.approx(0.02, abs=0.05e-3)
    with pytest.raises(ValueError):
        strobe.offset(sweep, np.full_like(sweep, VDD), VDD)
    with pytest.raises(ValueError):
        strobe.offset(sweep, VDD - out, VDD)
    ringing = out.copy()
    ringing[(sweep > 0.05) & (sweep < 0.06)] = 0.0
    with pytest.raises(ValueError):
        strobe.offset(sweep, ringing, VDD)
    with pytest.raises(ValueError):
        strobe.offset(sweep[::-1], out, VDD)
    with pytest.raises(ValueError):
        strobe.offset(sweep, out[:-1], VDD)
    with pytest.raises(ValueError):
        strobe.offset(sweep, np.where(sweep > 0.07, np.nan, out), VDD)


def test_strobe_idle_level():
    print("dqs_rx: idle level present, missing and not a number")
    assert strobe.idle_level({"v(out)": 5.1e-7}) == 5.1e-7
    with pytest.raises(ValueError):
        strobe.idle_level({"v(inp)": 1.2})
    with pytest.raises(ValueError):
        strobe.idle_level({"v(out)": math.nan})


# oe_split

SPLIT_STEP = 0.5e-12


def logic_wave(time, steps, delay_rise, delay_fall, invert=False):
    """Return a 0 to VDD wave that follows (time, bit) steps after its own rise and fall delays, with 40 ps ramps."""
    instants, levels = [], [VDD * (steps[0][1] ^ invert)]
    for (when, bit), (_, previous) in zip(steps[1:], steps[:-1]):
        if bit == previous:
            continue
        rising = bool(bit ^ invert)
        instants.append(when + (delay_rise if rising else delay_fall))
        levels.append(VDD if rising else 0.0)
    return ramps(time, instants, levels, 40e-12)


def data_steps(count=12, start=1e-9, pattern="011010011100"):
    return [(0.0, 0)] + [(start + k * split.UI, int(bit)) for k, bit in enumerate(pattern[:count])]


@pytest.mark.parametrize("rise, fall", [(120e-12, 135e-12), (135e-12, 120e-12)])
def test_split_known_delays(rise, fall):
    print(f"oe_split: output rising {rise * 1e12:.0f} ps and falling {fall * 1e12:.0f} ps after the data")
    time = np.arange(0, 10e-9, SPLIT_STEP)
    steps = data_steps()
    data = logic_wave(time, steps, 0.0, 0.0)
    true = logic_wave(time, steps, rise, fall)
    complement = logic_wave(time, steps, rise + 4e-12, fall - 3e-12, invert=True)
    found = split.edge_delays(time, data, true, VDD / 2, False, split.UI / 2)
    assert np.mean(found["rise"]) == pytest.approx(rise, abs=0.5e-12)
    assert np.mean(found["fall"]) == pytest.approx(fall, abs=0.5e-12)
    found = split.edge_delays(time, data, complement, VDD / 2, True, split.UI / 2)
    assert np.mean(found["rise"]) == pytest.approx(rise + 4e-12, abs=0.5e-12)
    assert np.mean(found["fall"]) == pytest.approx(fall - 3e-12, abs=0.5e-12)

    # Time the true output against the complement on rising and falling data
    skew = split.skews(time, data, true, complement, VDD / 2, split.UI / 2)
    expected = {round((rise - fall + 3e-12) * 1e12), round((fall - rise - 4e-12) * 1e12)}
    assert set(np.round(skew * 1e12).astype(int)) == expected
    assert np.max(np.abs(skew)) * 1e12 == pytest.approx(max(abs(value) for value in expected), abs=0.5)


def test_split_bad_outputs_fail():
    print("oe_split: a swapped, a stuck, a late and a glitching output")
    time = np.arange(0, 10e-9, SPLIT_STEP)
    steps = data_steps()
    data = logic_wave(time, steps, 0.0, 0.0)
    with pytest.raises(ValueError):
        split.edge_delays(time, data, logic_wave(time, steps, 100e-12, 100e-12, invert=True), VDD / 2, False, split.UI / 2)
    with pytest.raises(ValueError):
        split.edge_delays(time, data, np.zeros_like(time), VDD / 2, False, split.UI / 2)
    with pytest.raises(ValueError):
        split.edge_delays(time, data, logic_wave(time, steps, 400e-12, 400e-12), VDD / 2, False, split.UI / 2)
    glitching = logic_wave(time, steps, 100e-12, 100e-12)
    glitching[(time > 1.645e-9) & (time < 1.685e-9)] = VDD
    with pytest.raises(ValueError):
        split.edge_delays(time, data, glitching, VDD / 2, False, split.UI / 2)
    with pytest.raises(ValueError):
        split.edge_delays(time, np.zeros_like(time), glitching, VDD / 2, False, split.UI / 2)
    shifted = logic_wave(time, [(0.0, 0), (1e-9, 1), (1.625e-9, 0)], 100e-12, 100e-12)
    with pytest.raises(ValueError):
        split.skews(time, data, logic_wave(time, steps, 100e-12, 100e-12), shifted[::-1], VDD / 2, split.UI / 2)


def crossing_pair(time, lag):
    """Return a falling and a rising 100 ps ramp, the rising one lag later, centred on 1 ns."""
    falling = np.interp(time, [1e-9 - 50e-12, 1e-9 + 50e-12], [VDD, 0.0])
    rising = np.interp(time, [1e-9 + lag - 50e-12, 1e-9 + lag + 50e-12], [0.0, VDD])
    return falling, rising


@pytest.mark.parametrize("lag, expected, level", [(-10e-12, 10e-12, 0.66), (10e-12, 0.0, 0.54)])
def test_split_overlap_and_crossing(lag, expected, level):
    print(f"oe_split: complement rising {lag * 1e12:+.0f} ps from the true output's fall")
    time = np.arange(0, 2e-9, SPLIT_STEP)
    falling, rising = crossing_pair(time, lag)
    assert split.overlap(time, falling, rising, VDD / 2) == pytest.approx(expected, abs=0.3e-12)
    assert split.crossing_levels(time, falling, rising) == pytest.approx([level], abs=1e-3)
    with pytest.raises(ValueError):
        split.crossing_levels(time, falling, falling + 0.1)


@pytest.mark.parametrize("first, second", [(10e-12, 20e-12), (20e-12, 10e-12)])
def test_split_longest_overlap(first, second):
    print(f"oe_split: overlaps of {first * 1e12:.0f} and {second * 1e12:.0f} ps")
    time = np.arange(0, 4e-9, SPLIT_STEP)
    fall_one, rise_one = crossing_pair(time, -first)
    upper = np.where(time < 2e-9, fall_one, np.interp(time, [3e-9 - 50e-12, 3e-9 + 50e-12], [0.0, VDD]))
    lower = np.where(time < 2e-9, rise_one, np.interp(time, [3e-9 + second - 50e-12, 3e-9 + second + 50e-12], [VDD, 0.0]))
    assert split.overlap(time, upper, lower, VDD / 2) == pytest.approx(20e-12, abs=0.3e-12)


def test_split_peak_window():
    print("oe_split: peak in a window, and windows outside the run")
    time = np.arange(0, 10e-9, 1e-12)
    wave = np.where((time > 4e-9) & (time < 4.1e-9), 0.1, 0.01)
    assert split.peak(time, wave, 3e-9, 5e-9) == pytest.approx(0.1)
    assert split.peak(time, wave, 5e-9, 9e-9) == pytest.approx(0.01)
    for start, stop in ((-1e-9, 5e-9), (5e-9, 11e-9), (5e-9, 4e-9)):
        with pytest.raises(ValueError):
            split.peak(time, wave, start, stop)


def splitter_run(dut_delay=200e-12, ref_delay=198e-12, glitch=None, lag=0.0):
    """Return the bench's waves for ideal splitters with the given delays from the data."""
    data_steps_all, oe_steps = split.schedule()
    time = np.arange(0, split.STOP, 1e-12)
    data = logic_wave(time, data_steps_all, 0.0, 0.0)
    oe = logic_wave(time, oe_steps, 0.0, 0.0)

    # Gate the data with oe, as the splitter under test does
    merged = sorted(set([when for when, _ in data_steps_all] + [when for when, _ in oe_steps]))

    def level(steps, when):
        return [bit for instant, bit in steps if instant <= when][-1]

    up = [(when, level(data_steps_all, when) & level(oe_steps, when)) for when in merged]
    down = [(when, (1 - level(data_steps_all, when)) & level(oe_steps, when)) for when in merged]
    waves = {"time": time, "data": data, "oe": oe,
             "out_ref": logic_wave(time, data_steps_all, ref_delay, ref_delay),
             "outb_ref": logic_wave(time, data_steps_all, ref_delay, ref_delay, invert=True),
             "pu": logic_wave(time, up, dut_delay + lag, dut_delay), "pd": logic_wave(time, down, dut_delay, dut_delay)}
    if glitch:
        name, start = glitch
        waves[name] = waves[name] + np.where((time > start) & (time < start + 50e-12), 0.3, 0.0)
    for name, true, complement in (("ref", "out_ref", "outb_ref"), ("dut", "pu", "pd")):
        waves[f"xquad{name}.pgbase"] = VDD - waves[true]
        waves[f"xquad{name}.ngbase"] = waves[complement]
    return waves


def test_split_figures_of_ideal_splitters():
    print("oe_split: ideal splitters 2 ps apart, the enable working")
    figures = split.splitter_figures(splitter_run(), VDD, VDD)
    assert figures["delay_diff_ps"] == pytest.approx(2.0, abs=0.3)
    assert figures["dut_pu_rise_ps"] == pytest.approx(200.0, abs=0.3)
    assert figures["dut_skew_ps"] == pytest.approx(0.0, abs=0.3)
    assert figures["dut_overlap_ps"] == pytest.approx(0.0, abs=0.3)
    assert figures["disabled_peak_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["pd_glitch_pct"] == pytest.approx(0.0, abs=0.1)
    assert figures["enable_ps"] == pytest.approx(200.0, abs=0.5)
    assert figures["disable_ps"] == pytest.approx(200.0, abs=0.5)
    assert split.misses(figures) == []


@pytest.mark.parametrize("case", ["slow", "late_rise", "pd_glitch", "pu_glitch", "disabled"])
def test_split_misses_caught(case):
    print(f"oe_split: a splitter with a {case.replace('_', ' ')}")
    high, low = split.HELD["high"], split.HELD["low"]
    runs = {"slow": dict(dut_delay=206e-12), "late_rise": dict(lag=12e-12),
            "pd_glitch": dict(glitch=("pd", high[1] + 1e-9)), "pu_glitch": dict(glitch=("pu", low[1] + 1e-9)),
            "disabled": dict(glitch=("pu", split.DISABLED[1] + 2e-9))}
    missed = split.misses(split.splitter_figures(splitter_run(**runs[case]), VDD, VDD))
    assert missed, case


def test_split_missing_wave_fails():
    print("oe_split: a run without the complement output")
    waves = splitter_run()
    del waves["pd"]
    with pytest.raises(KeyError):
        split.splitter_figures(waves, VDD, VDD)


# vref_tie

def tie_values(pin_ff=(4.0, 5.0, 6.0), leak_na=(-3.0, 2.0), ron_kohm=(1.0, 2.0, 1.5)):
    values = {f"pin_imag_{name}": -2 * math.pi * tie.FREQUENCY * farads * 1e-15
              for name, farads in zip(tie.PIN_FRACTIONS, pin_ff)}
    values.update({f"leak_na_{name}": amps for name, amps in zip(tie.LEAK_FRACTIONS, leak_na)})
    values.update({f"ron_amp_{level}": tie.RON_PROBE / (ohms * 1e3) for level, ohms in zip(tie.LEVELS, ron_kohm)})
    return values


@pytest.mark.parametrize("order", [1, -1])
def test_tie_cell_figures(order):
    print(f"vref_tie: unequal capacitances, leakages and resistances, order {order}")
    pin_ff, leak_na, ron_kohm = (4.0, 5.0, 6.0)[::order], (-3.0, 2.0)[::order], (1.0, 2.0, 1.5)[::order]
    figures = tie.cell_figures(tie_values(pin_ff, leak_na, ron_kohm))
    assert figures["pin_ff"] == pytest.approx(6.0)
    assert figures["leak_na"] == pytest.approx(3.0)
    assert figures["ron_kohm"] == pytest.approx(2.0)
    assert figures[f"ron_kohm_{tie.LEVELS[1]}"] == pytest.approx(2.0)


def test_tie_cell_bad_values_fail():
    print("vref_tie: a missing, a non-finite and a negative capacitance, a gate that carries nothing")
    values = tie_values()
    for key, value in (("pin_imag_0p7", None), ("leak_na_1p0", math.nan), ("pin_imag_0p4", 1e-9), ("ron_amp_m", 0.0)):
        trial = dict(values)
        if value is None:
            del trial[key]
        else:
            trial[key] = value
        with pytest.raises(ValueError):
            tie.cell_figures(trial)


@pytest.mark.parametrize("start, target", [(1.2, 0.84), (0.48, 0.84)])
def test_tie_settle_exponential(start, target):
    print(f"vref_tie: pin from {start} V to {target} V with a 2 ns time constant")
    time = np.arange(0, 100e-9, 10e-12)
    select = 10e-9
    pin = target + (start - target) * np.exp(-np.clip(time - select, 0, None) / 2e-9)
    expected = 2e-9 * math.log(abs(start - target) / tie.PIN_BAND)
    assert tie.settle_time(time, pin, target, select, tie.PIN_BAND) == pytest.approx(expected, abs=20e-12)


def test_tie_settle_failures():
    print("vref_tie: a flat pin, a pin still off at the end, and a run that ends early")
    time = np.arange(0, 50e-9, 10e-12)
    with pytest.raises(ValueError):
        tie.settle_time(time, np.full_like(time, 0.84), 0.84, 10e-9, tie.PIN_BAND)
    slow = 0.84 + 0.36 * np.exp(-np.clip(time - 10e-9, 0, None) / 20e-9)
    with pytest.raises(ValueError):
        tie.settle_time(time, slow, 0.84, 10e-9, tie.PIN_BAND)
    with pytest.raises(ValueError):
        tie.settle_time(time, slow, 0.84, 60e-9, tie.PIN_BAND)


def tie_run(pin_tau=1e-9, vref_tau=80e-9, stop=250e-9):
    """Return a pin falling from 0.36 V above a Vref that steps up 10 mV at the select and decays back."""
    time = np.arange(0, stop, 10e-12)
    select = 10e-9
    after = np.clip(time - select, 0, None)
    vref = 0.84 + 10e-3 * (time >= select) * np.exp(-after / vref_tau)
    return time, vref + 0.36 * np.exp(-after / pin_tau), vref, select


def test_tie_settle_figures():
    print("vref_tie: pin from 1.2 V with 1 ns, Vref bumped by 10 mV and decaying over 80 ns")
    time, pin, vref, select = tie_run()
    figures = tie.settle_figures(time, pin, vref, select)
    assert figures["settle"] == pytest.approx(math.log(0.36 / tie.PIN_BAND), abs=0.05)
    assert figures["vref_step"] == pytest.approx(10.0, abs=0.01)
    assert figures["vref_left"] == pytest.approx(10.0 * math.exp(-tie.LEFT_CLOCKS * tie.WORD_CLOCK / 80e-9), abs=0.01)
    with pytest.raises(ValueError):
        tie.settle_figures(time, vref, vref, select)
    with pytest.raises(ValueError):
        tie.settle_figures(time, pin, vref, 0.0)
    with pytest.raises(ValueError):
        tie.settle_figures(time[time < 100e-9], pin[time < 100e-9], vref[time < 100e-9], select)


def test_tie_offsets_at_fixed_clocks():
    print("vref_tie: pin 0.36 V above its Vref decaying over 30 ns, read at 2, 5, 10 and 20 word clocks")
    time, pin, vref, select = tie_run(pin_tau=30e-9)
    offsets = tie.offsets_after(time, pin, vref, select, tie.CHANNEL_CLOCKS)
    for count in tie.CHANNEL_CLOCKS:
        assert offsets[count] == pytest.approx(360.0 * math.exp(-count * tie.WORD_CLOCK / 30e-9), rel=1e-3)
    with pytest.raises(ValueError):
        tie.offsets_after(time, pin, vref, select, (2, 30))


@pytest.mark.parametrize("values", [(3.0, 7.0, 5.0), (7.0, 5.0, 3.0)])
def test_tie_worst_level(values):
    print(f"vref_tie: settling {values} ns over h, m, l")
    figures = {f"settle{level}_ns": value for level, value in zip(tie.LEVELS, values)}
    value, level = tie.worst(figures, "settle", "ns")
    assert value == 7.0
    assert level == tie.LEVELS[values.index(7.0)]
    with pytest.raises(KeyError):
        tie.worst({key: value for key, value in figures.items() if key != "settlem_ns"}, "settle", "ns")


@pytest.mark.parametrize("key, value", [("pin_ff", 10.5), ("settle_ns", 25.0), ("leak_na", 150.0)])
def test_tie_misses(key, value):
    print(f"vref_tie: {key} = {value}")
    figures = {"pin_ff": 6.0, "settle_ns": 8.0, "leak_na": 1.0}
    assert tie.misses(figures) == []
    figures[key] = value
    assert len(tie.misses(figures)) == 1


# slicer overdrive recovery


def overdrive_clock(time):
    """Return the bench's clock, rising every period from its first edge to one after the judged edge."""
    rises = [overdrive.first_edge() + k * overdrive.PERIOD for k in range(overdrive.CLOCKED_EDGES + 2)]
    return square(time, rises, overdrive.PERIOD, 20e-12)


def overdrive_time():
    """Return a time axis over the judged edge at 1 ps."""
    return np.arange(0, overdrive.edge_time() + overdrive.PERIOD, 1e-12)


def test_overdrive_lead_known_times():
    print("slicer_overdrive: pad crossing 430 ps before the judged clock crossing, both step directions")
    time = overdrive_time()
    edge = overdrive.edge_time()
    clk = overdrive_clock(time)
    down = ramps(time, [edge - 430e-12], [1.2, 0.535], 40e-12)
    up = ramps(time, [edge - 250e-12], [0.45, 1.115], 40e-12)
    assert overdrive.measured_lead(time, clk, down, 1.2, 0.535, VDD) == pytest.approx(430e-12, abs=0.5e-12)
    assert overdrive.measured_lead(time, clk, up, 0.45, 1.115, VDD) == pytest.approx(250e-12, abs=0.5e-12)


def test_overdrive_lead_fails_without_step_or_edge():
    print("slicer_overdrive: a pad that never steps, and a clock without the judged edge, fail")
    time = overdrive_time()
    clk = overdrive_clock(time)
    flat = np.full_like(time, 1.2)
    with pytest.raises(ValueError, match="never crosses"):
        overdrive.measured_lead(time, clk, flat, 1.2, 0.535, VDD)
    with pytest.raises(ValueError, match="no rising clock edge"):
        overdrive.measured_lead(time, np.zeros_like(time), flat, 1.2, 0.535, VDD)
    early = time < overdrive.edge_time() - overdrive.PERIOD
    with pytest.raises(ValueError, match="no rising clock edge"):
        overdrive.measured_lead(time[early], clk[early], flat[early], 1.2, 0.535, VDD)


@pytest.mark.parametrize("start, stop, vref, expected", [(1.2, 0.535, 0.57, 17.89e-12), (0.45, 1.095, 1.08, 19.07e-12),
                                                         (0.69, 0.555, 0.57, 15.56e-12)])
def test_overdrive_vref_delay_known(start, stop, vref, expected):
    print(f"slicer_overdrive: a 40 ps ramp from {start} to {stop} V crosses {vref} V {expected * 1e12:.1f} ps after "
          "its middle")
    time = overdrive_time()
    middle = overdrive.edge_time() - 300e-12
    pin = ramps(time, [middle], [start, stop], overdrive.STEP_TIME)
    assert overdrive.vref_delay(time, pin, start, stop, vref) == pytest.approx(expected, abs=0.2e-12)
    clk = overdrive_clock(time)
    lead = overdrive.measured_lead(time, clk, pin, start, stop, VDD)
    instant = overdrive.vref_delay(time, pin, start, stop, vref) - lead
    assert instant == pytest.approx(expected - 300e-12, abs=0.5e-12)


def test_overdrive_vref_delay_fails_without_crossing():
    print("slicer_overdrive: a pad that stops short of the Vref, or never steps, fails")
    time = overdrive_time()
    short = ramps(time, [overdrive.edge_time() - 300e-12], [1.2, 0.60], overdrive.STEP_TIME)
    with pytest.raises(ValueError, match="never crosses the Vref"):
        overdrive.vref_delay(time, short, 1.2, 0.60, 0.57)
    with pytest.raises(ValueError, match="middle of its step"):
        overdrive.vref_delay(time, np.full_like(time, 1.2), 1.2, 0.535, 0.57)


def test_overdrive_bisection_finds_known_leads():
    print("slicer_overdrive: bisection on two cases that need 612 and 187 ps")
    needed = np.array([612e-12, 187e-12])
    low, high = np.zeros(2), np.full(2, 1e-9)
    for _ in range(12):
        tries = (low + high) / 2
        low, high = overdrive.narrow_leads(low, high, tries, (tries >= needed).astype(int))
    assert (low + high) / 2 == pytest.approx(needed, abs=0.5e-12)


def test_overdrive_bisection_rejects_bad_rounds():
    print("slicer_overdrive: contradictions, bad decisions and shapes fail")
    low, high = np.array([0.0, 100e-12]), np.array([500e-12, 600e-12])
    with pytest.raises(ValueError, match="contradicts"):
        overdrive.narrow_leads(low, high, [-10e-12, 300e-12], [1, 0])
    with pytest.raises(ValueError, match="contradicts"):
        overdrive.narrow_leads(low, high, [200e-12, 700e-12], [1, 0])
    with pytest.raises(ValueError, match="neither"):
        overdrive.narrow_leads(low, high, [200e-12, 300e-12], [1, 2])
    with pytest.raises(ValueError, match="one value per"):
        overdrive.narrow_leads(low, high, [200e-12], [1])
    with pytest.raises(ValueError, match="empty"):
        overdrive.narrow_leads(high, low, [200e-12, 300e-12], [1, 0])
    low2, high2 = overdrive.narrow_leads(low, high, [200e-12, 300e-12], [1, 0])
    assert list(low2) == [0.0, 300e-12] and list(high2) == [200e-12, 600e-12]


def test_overdrive_cases_cover_every_vref_and_margin():
    print("slicer_overdrive: twelve cases, far and near starts on the right side of each Vref, ends past it")
    steps = overdrive.cases(1.14)
    assert len(steps) == 12 and len({step[0] for step in steps}) == 12
    found = {step[0]: step[1:] for step in steps}
    assert found["low_35mv_far"] == (0.57, 1.14, pytest.approx(0.535), 0)
    assert found["mid_15mv_near"] == (0.84, pytest.approx(0.96), pytest.approx(0.825), 0)
    assert found["high_35mv_far"] == (1.08, 0.45, pytest.approx(1.115), 1)
    assert found["high_15mv_near"] == (1.08, pytest.approx(0.96), pytest.approx(1.095), 1)
    for _, vref, start, stop, want in steps:
        assert (start > vref > stop and want == 0) or (start < vref < stop and want == 1)


def overdrive_leads():
    """Return known leads of the twelve cases and their lags."""
    names = [step[0] for step in overdrive.cases(1.2)]
    leads = {name: 200e-12 for name in names}
    expected = {("low", 35): 140e-12, ("mid", 35): 95e-12, ("high", 35): -20e-12,
                ("low", 15): 180e-12, ("mid", 15): 120e-12, ("high", 15): 60e-12}
    for (vref, margin), lag in expected.items():
        leads[f"{vref}_{margin}mv_far"] = 200e-12 + lag
    return names, [leads[name] for name in names], expected


@pytest.mark.parametrize("order", [1, -1])
def test_overdrive_lags_known_in_either_order(order):
    print(f"slicer_overdrive: each lag is the far start's lead less the near start's, cases in order {order}")
    names, leads, expected = overdrive_leads()
    lag = overdrive.lags(leads[::order], names[::order])
    assert lag.keys() == expected.keys()
    for key, value in expected.items():
        assert lag[key] == pytest.approx(value)


@pytest.mark.parametrize("order", [1, -1])
def test_overdrive_worst_lag_either_order(order):
    print(f"slicer_overdrive: the worst lag at each margin, Vrefs in order {order}")
    lag = {("low", 35): 140e-12, ("mid", 35): 95e-12, ("high", 35): 141e-12, ("low", 15): 180e-12}
    lag = dict(list(lag.items())[::order])
    assert overdrive.worst_lag(lag, 35) == ("high", 141e-12)
    assert overdrive.worst_lag(lag, 15) == ("low", 180e-12)
    with pytest.raises(ValueError, match="no lag at 25"):
        overdrive.worst_lag(lag, 25)


def test_overdrive_lags_fail_on_a_missing_lead():
    print("slicer_overdrive: a missing case's lead fails and is named")
    names, leads, _ = overdrive_leads()
    gone = names.index("mid_15mv_near")
    with pytest.raises(ValueError, match="no lead for mid_15mv_near"):
        overdrive.lags(leads[:gone] + leads[gone + 1:], names[:gone] + names[gone + 1:])


def test_overdrive_deck_steps_each_case():
    print("slicer_overdrive: deck steps each pad around its lead after the hold and names the slicer")
    steps = overdrive.cases(1.2)
    text = overdrive.deck(CONTEXT, steps, [400e-12] * len(steps))
    assert text.count(" slicer\n") == len(steps)
    edge = overdrive.edge_time()
    assert edge - overdrive.LEAD_SPAN[1] - overdrive.STEP_TIME / 2 >= overdrive.HOLD
    assert f"{edge - 400e-12 - overdrive.STEP_TIME / 2:.6g} 1.200000" in text
    assert f"{edge - 400e-12 + overdrive.STEP_TIME / 2:.6g} 0.535000" in text
    assert f"{edge - 400e-12 + overdrive.STEP_TIME / 2:.6g} 0.825000" in text
    assert f"{edge - 400e-12 + overdrive.STEP_TIME / 2:.6g} 1.095000" in text
    assert f"pulse(0 {{vdd}} {overdrive.first_edge() - 10e-12:.6g} 20p" in text
    assert overdrive.first_edge() > overdrive.HOLD - 10e-9 and overdrive.first_edge() == pytest.approx(edge - 10e-9)


def test_overdrive_step_inside_the_hold_fails():
    print("slicer_overdrive: a lead that would step the pad inside the 20 ns hold fails")
    too_long = overdrive.edge_time() - overdrive.HOLD
    with pytest.raises(ValueError, match="inside the 20 ns hold"):
        overdrive.step_source(1.2, 0.535, too_long)
    assert overdrive.step_source(1.2, 0.535, overdrive.LEAD_SPAN[1]).startswith("pwl(0 1.200000")


# clk_buf

def clock_wave(time, rise_at, fall_at, high):
    """Return a clock that rises at rise_at and falls at fall_at plus every period, with 20 ps edges."""
    phase = np.mod(time - buffer.DELAY, buffer.PERIOD)
    up = np.clip((phase - rise_at) / 20e-12 + 0.5, 0, 1)
    down = np.clip((phase - fall_at) / 20e-12 + 0.5, 0, 1)
    return high * (up - down)


def test_clock_buffer_known_errors():
    time = np.arange(0, buffer.DELAY + buffer.CYCLES * buffer.PERIOD, 1e-12)
    half = buffer.PERIOD / 2
    columns = []
    for _ in buffer.EDGES_PS:
        source = clock_wave(time, 100e-12, 100e-12 + half, VDD)
        true = clock_wave(time, 170e-12, 180e-12 + half, VDD)
        complement = VDD - clock_wave(time, 172e-12, 175e-12 + half, VDD)
        for wave in (source, true, complement):
            columns += [time, wave]
    rows = buffer.figures(np.column_stack(columns), VDD)
    for edge_ps in buffer.EDGES_PS:
        row = rows[edge_ps]
        print(f"clk_buf: {edge_ps} ps edge, errors {row['out_high_error']:+.1f} and {row['outb_low_error']:+.1f} ps")
        assert row["in_high"] == pytest.approx(625.0, abs=0.1)
        assert row["out_high_error"] == pytest.approx(10.0, abs=0.1)
        assert row["outb_low_error"] == pytest.approx(3.0, abs=0.1)
        assert row["delay_out_rise"] == pytest.approx(70.0, abs=0.1)
        assert row["delay_outb_rise"] == pytest.approx(75.0, abs=0.1)
        assert row["skew_rise"] == pytest.approx(-2.0, abs=0.1)
        assert row["skew_fall"] == pytest.approx(5.0, abs=0.1)


def test_clock_buffer_flat_output_fails():
    time = np.arange(0, buffer.DELAY + buffer.CYCLES * buffer.PERIOD, 1e-12)
    source = clock_wave(time, 100e-12, 100e-12 + buffer.PERIOD / 2, VDD)
    columns = []
    for _ in buffer.EDGES_PS:
        for wave in (source, np.zeros_like(time), source):
            columns += [time, wave]
    print("clk_buf: an output that never switches")
    with pytest.raises(ValueError):
        buffer.figures(np.column_stack(columns), VDD)

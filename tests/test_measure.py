"""Lane measurement tests"""
import pathlib

import numpy as np
import pytest

from benches import measure

ROOT = pathlib.Path(__file__).resolve().parents[1]

CASES = ROOT / "tests/cases/measure"
UI = 625e-12
RISE = 300e-12
LEVELS = [0.48, 0.72, 0.96, 1.20]
PAD = 2


def padded_symbols():
    """Return the 127 PRBS symbols with two cyclic neighbours on each side."""
    symbols = list(measure.pam4_symbols(127))
    return np.array(symbols[-PAD:] + symbols + symbols[:PAD])


def boundaries_for(count, even_extra=0.0):
    """Return symbol edges, with symbols of even PRBS index longer by even_extra and odd ones shorter."""
    lengths = [UI + (even_extra if (index - PAD) % 2 == 0 else -even_extra) for index in range(count)]
    return np.concatenate(([0.0], np.cumsum(lengths)))


def waveform(volts, boundaries):
    """Return a piecewise-linear t, v with each transition centred on its symbol edge."""
    times = [boundaries[0]]
    values = [volts[0]]
    for index in range(1, len(volts)):
        times += [boundaries[index] - RISE / 2, boundaries[index] + RISE / 2]
        values += [volts[index - 1], volts[index]]
    times.append(boundaries[-1])
    values.append(volts[-1])
    return np.array(times), np.array(values)


def reference_eyes(volts, boundaries, levels, chosen, instants):
    """Return exact heights and widths (UI) of the three eyes over the chosen padded indices.

    Every chosen symbol must be sampled on its flat part. The open interval of
    each symbol ends where its own incoming or outgoing ramp crosses the
    threshold, clipped to +-UI/2 around its instant.
    """
    heights, widths = [], []
    for lower in range(3):
        upper_volts = [volts[index] for index in chosen if levels[index] == lower + 1]
        lower_volts = [volts[index] for index in chosen if levels[index] == lower]
        height = min(upper_volts) - max(lower_volts)
        threshold = (min(upper_volts) + max(lower_volts)) / 2
        left, right = -UI / 2, UI / 2
        for index, instant in zip(chosen, instants):
            if levels[index] not in (lower, lower + 1):
                continue
            assert boundaries[index] + RISE / 2 <= instant <= boundaries[index + 1] - RISE / 2
            here, before, after = volts[index], volts[index - 1], volts[index + 1]
            if (here - threshold) * (after - threshold) < 0:
                cross = boundaries[index + 1] - RISE / 2 + RISE * (here - threshold) / (here - after)
                right = min(right, cross - instant)
            if (here - threshold) * (before - threshold) < 0:
                cross = boundaries[index] - RISE / 2 + RISE * (threshold - before) / (here - before)
                left = max(left, cross - instant)
        heights.append(height)
        widths.append(max(right - left, 0.0) / UI if height > 0 else 0.0)
    return np.array(heights), np.array(widths)


def closed_form_width(volts, lower, length=UI):
    """Return the eye width (UI) when every transition occurs and samples sit mid-symbol.

    The widest swing (to the far outer level) crosses the threshold first, at a
    fraction f of the rise time, so the open span is length - RISE (1 - 2 f).
    """
    threshold = (volts[lower] + volts[lower + 1]) / 2
    fraction = min((volts[lower + 1] - threshold) / (volts[lower + 1] - volts[0]),
                   (threshold - volts[lower]) / (volts[3] - volts[lower]))
    return (length - RISE * (1 - 2 * fraction)) / UI


def build(level_volts, even_extra=0.0, odd_delay=0.0, odd_level_volts=None):
    """Return t, v, instants, sent levels and the reference inputs for one synthetic lane."""
    levels = padded_symbols()
    odd_level_volts = odd_level_volts or level_volts
    volts = np.array([(odd_level_volts if (index - PAD) % 2 else level_volts)[level]
                      for index, level in enumerate(levels)])
    boundaries = boundaries_for(len(levels), even_extra)
    t, v = waveform(volts, boundaries)
    chosen = list(range(PAD, len(levels) - PAD))
    instants = np.array([(boundaries[index] + boundaries[index + 1]) / 2
                         + (odd_delay if (index - PAD) % 2 else 0.0) for index in chosen])
    return t, v, instants, levels[PAD:-PAD], (volts, boundaries, levels, chosen)


def test_prbs7_first_bits_and_period():
    print("PRBS-7 first bits against the hand derivation")
    # Derive b[n] = b[n-6] XOR b[n-7] by hand with the seed b[-7..-1] all ones
    # b0..b5: both taps in the seed, 1 ^ 1 = 0
    # b6 = b0 ^ b[-1] = 0 ^ 1 = 1
    # b7..b11 = b[n-6] ^ b[n-7] with both taps in b0..b5, so 0
    # b12 = b6 ^ b5 = 1, b13 = b7 ^ b6 = 1
    hand = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    bits = measure.prbs7(254 + 14)
    assert list(bits[:14]) == hand

    print("PRBS-7 period 127 and balance")
    assert np.array_equal(bits[:127], bits[127:254])
    assert list(bits[254:]) == hand
    assert int(bits[:127].sum()) == 64
    assert not np.array_equal(bits[:126], bits[1:127])
    with pytest.raises(ValueError):
        measure.prbs7(8, seed=0)


def test_gray_map_and_inverse():
    print("Gray pairs 00 01 11 10 to levels 0 1 2 3")
    assert list(measure.gray_levels([0, 0, 1, 1], [0, 1, 1, 0])) == [0, 1, 2, 3]
    msb, lsb = measure.gray_bits([0, 1, 2, 3])
    assert list(msb) == [0, 0, 1, 1] and list(lsb) == [0, 1, 1, 0]
    with pytest.raises(ValueError):
        measure.gray_levels(2, 0)
    with pytest.raises(ValueError):
        measure.gray_bits(4)


def test_pam4_symbols_cover_two_periods():
    print("127 symbols carry exactly two PRBS-7 periods, MSB first")
    symbols = measure.pam4_symbols(127)
    assert len(symbols) == 127
    msb, lsb = measure.gray_bits(symbols)
    bits = np.empty(254, dtype=int)
    bits[0::2], bits[1::2] = msb, lsb
    assert np.array_equal(bits, measure.prbs7(254))
    assert np.array_equal(bits[:127], bits[127:])

    # Pair the hand bits 00 00 00 10 00 00 11
    assert list(symbols[:7]) == [0, 0, 0, 3, 0, 0, 2]


def test_eye_exact_with_equal_levels():
    print("Equal levels, 300 ps ramps: every transition is in the pattern")
    levels = padded_symbols()
    pairs = set(zip(levels[PAD - 1:-PAD + 1][:-1], levels[PAD - 1:-PAD + 1][1:]))
    assert len(pairs) == 16

    t, v, instants, sent, reference = build(LEVELS)
    result = measure.eyes(t, v, instants, sent, UI)
    print("heights", result["heights"], "widths", result["widths"])

    # Check against 0.24 V and 625 - 300 (1 - 2 f) ps with f = 1/6, 1/4, 1/6
    assert result["symbols"] == 127
    assert np.allclose(result["heights"], [0.24, 0.24, 0.24], atol=1e-6)
    assert np.allclose(result["widths"], [0.68, 0.76, 0.68], atol=0.002)
    assert np.allclose(result["thresholds"], [0.60, 0.84, 1.08], atol=1e-6)
    assert result["height"] == pytest.approx(0.24, abs=1e-6)
    assert result["width"] == pytest.approx(0.68, abs=0.002)

    heights, widths = reference_eyes(*reference, instants)
    assert np.allclose(result["widths"], widths, atol=0.002)
    assert np.allclose(result["heights"], heights, atol=1e-6)


def test_eye_shifts_move_one_eye_each():
    print("Moving only the low eye's reading towards a symbol edge")
    t, v, instants, sent, _ = build(LEVELS)
    centred = measure.eyes(t, v, instants, sent, UI)
    for eye in (0, 2):
        shifts = [0.0, 0.0, 0.0]
        shifts[eye] = 250e-12
        moved = measure.eyes(t, v, instants, sent, UI, shifts=shifts)
        print("eye", eye, "heights", moved["heights"])
        assert moved["heights"][eye] < centred["heights"][eye] - 0.05
        others = [index for index in range(3) if index != eye]
        assert np.allclose(moved["heights"][others], centred["heights"][others], atol=1e-9)
    with pytest.raises(ValueError):
        measure.eyes(t, v, instants, sent, UI, shifts=[0.0, 0.0])
    with pytest.raises(ValueError):
        measure.eyes(t, v, instants, sent, UI, shifts=[0.0, UI, 0.0])


def test_eye_exact_with_level_offsets():
    print("Offset levels give unequal, exactly known eyes")
    offset_levels = [0.50, 0.71, 0.98, 1.17]
    t, v, instants, sent, reference = build(offset_levels)
    result = measure.eyes(t, v, instants, sent, UI)
    print("heights", result["heights"], "widths", result["widths"])

    expected_heights = np.diff(offset_levels)
    expected_widths = [closed_form_width(offset_levels, lower) for lower in range(3)]
    assert np.allclose(result["heights"], expected_heights, atol=1e-6)
    assert np.allclose(result["widths"], expected_widths, atol=0.002)
    assert np.allclose(reference_eyes(*reference, instants)[1], expected_widths, atol=1e-9)


@pytest.mark.parametrize("offset_levels, worst", [([0.48, 0.68, 0.92, 1.20], 0),
                                                   ([0.48, 0.76, 1.00, 1.20], 2)])
def test_worst_eye_in_both_orders(offset_levels, worst):
    print(f"Unequal eyes with the smallest at eye {worst}")
    t, v, instants, sent, _ = build(offset_levels)
    result = measure.eyes(t, v, instants, sent, UI)
    widths = [closed_form_width(offset_levels, lower) for lower in range(3)]
    print("heights", result["heights"], "widths", result["widths"])

    assert int(np.argmin(np.diff(offset_levels))) == worst
    assert int(np.argmin(widths)) == worst
    assert result["height"] == pytest.approx(0.20, abs=1e-6)
    assert result["width"] == pytest.approx(min(widths), abs=0.002)
    assert result["width"] < sorted(widths)[1] - 0.02


def test_eye_by_edge_with_duty_cycle_error():
    print("Rising-edge symbols 50 ps longer than falling-edge ones")
    extra = 50e-12
    t, v, instants, sent, reference = build(LEVELS, even_extra=extra)
    result = measure.eyes(t, v, instants, sent, UI, by_edge=True)
    print("rising", result["rising"]["widths"], "falling", result["falling"]["widths"])

    rising = [closed_form_width(LEVELS, lower, UI + extra) for lower in range(3)]
    falling = [closed_form_width(LEVELS, lower, UI - extra) for lower in range(3)]
    assert np.allclose(rising, [0.76, 0.84, 0.76])
    assert np.allclose(result["rising"]["widths"], rising, atol=0.002)
    assert np.allclose(result["falling"]["widths"], falling, atol=0.002)
    assert np.allclose(result["widths"], falling, atol=0.002)
    assert result["width"] == pytest.approx(0.60, abs=0.002)
    assert result["rising"]["symbols"] == 64 and result["falling"]["symbols"] == 63

    volts, boundaries, levels, chosen = reference
    even = chosen[0::2]
    assert np.allclose(reference_eyes(volts, boundaries, levels, even, instants[0::2])[1], rising)


def test_pooled_eye_is_narrower_than_either_edge_with_skew():
    print("Falling-edge samples 120 ps late: pooled eyes against each edge's own")
    t, v, instants, sent, reference = build(LEVELS, odd_delay=120e-12)
    pooled = measure.eyes(t, v, instants, sent, UI)
    split = measure.eyes(t, v, instants, sent, UI, by_edge=True)
    print("pooled", split["widths"], "rising", split["rising"]["widths"],
          "falling", split["falling"]["widths"])

    # Check eye 0 by hand: open span -212.5..212.5 ps, late samples clipped at -312.5
    assert split["widths"][0] == pytest.approx(305 / 625, abs=0.002)
    assert split["rising"]["widths"][0] == pytest.approx(425 / 625, abs=0.002)
    assert split["falling"]["widths"][0] == pytest.approx(405 / 625, abs=0.002)

    # Check the headline figures are the pooled ones whether or not the edges are split
    volts, boundaries, levels, chosen = reference
    assert np.allclose(split["widths"], reference_eyes(volts, boundaries, levels, chosen, instants)[1], atol=0.002)
    assert np.allclose(split["widths"], pooled["widths"]) and split["width"] == pooled["width"]
    odd = reference_eyes(volts, boundaries, levels, chosen[1::2], instants[1::2])[1]
    assert np.allclose(split["falling"]["widths"], odd, atol=0.002)
    assert np.allclose(split["heights"], [0.24, 0.24, 0.24], atol=1e-6)


def test_eye_by_edge_with_low_top_level():
    print("Falling-edge symbols at level 3 sit 30 mV low")
    t, v, instants, sent, reference = build(LEVELS, odd_level_volts=[0.48, 0.72, 0.96, 1.17])
    result = measure.eyes(t, v, instants, sent, UI, by_edge=True)
    print("rising", result["rising"]["heights"], result["rising"]["widths"])
    print("falling", result["falling"]["heights"], result["falling"]["widths"])

    volts, boundaries, levels, chosen = reference
    rising = reference_eyes(volts, boundaries, levels, chosen[0::2], instants[0::2])
    falling = reference_eyes(volts, boundaries, levels, chosen[1::2], instants[1::2])
    assert np.allclose(rising[0], [0.24, 0.24, 0.24]) and np.allclose(falling[0], [0.24, 0.24, 0.21])
    assert np.allclose(result["rising"]["heights"], rising[0], atol=1e-6)
    assert np.allclose(result["falling"]["heights"], falling[0], atol=1e-6)
    assert np.allclose(result["rising"]["widths"], rising[1], atol=0.002)
    assert np.allclose(result["falling"]["widths"], falling[1], atol=0.002)
    assert abs(rising[1][2] - falling[1][2]) > 0.01

    # Check the figures use one threshold over both edges
    pooled = reference_eyes(volts, boundaries, levels, chosen, instants)
    assert np.allclose(result["heights"], [0.24, 0.24, 0.21], atol=1e-6)
    assert np.allclose(result["thresholds"], [0.60, 0.84, 1.065], atol=1e-6)
    assert np.allclose(result["widths"], pooled[1], atol=0.002)
    assert result["widths"][2] == pytest.approx(falling[1][2], abs=0.002)
    assert result["widths"][2] < rising[1][2] - 0.01
    assert result["height"] == pytest.approx(0.21, abs=1e-6)


@pytest.mark.parametrize("shifted", ["rising", "falling"])
def test_pooled_eye_with_edges_offset_vertically(shifted):
    print(f"{shifted.capitalize()}-edge symbols sit 40 mV higher at every level")
    higher = [level + 0.04 for level in LEVELS]
    if shifted == "rising":
        t, v, instants, sent, reference = build(higher, odd_level_volts=LEVELS)
    else:
        t, v, instants, sent, reference = build(LEVELS, odd_level_volts=higher)
    result = measure.eyes(t, v, instants, sent, UI, by_edge=True)
    print("pooled", result["heights"], result["widths"])
    print("rising", result["rising"]["heights"], result["rising"]["widths"])
    print("falling", result["falling"]["heights"], result["falling"]["widths"])

    # Check each edge alone sees a full 240 mV eye around its own centre
    for name in ("rising", "falling"):
        assert np.allclose(result[name]["heights"], [0.24, 0.24, 0.24], atol=1e-6)
    assert np.allclose(result[shifted]["thresholds"], [0.64, 0.88, 1.12], atol=1e-6)

    # Check the shared threshold sits between the two and leaves 200 mV
    volts, boundaries, levels, chosen = reference
    pooled = reference_eyes(volts, boundaries, levels, chosen, instants)
    assert np.allclose(result["heights"], [0.20, 0.20, 0.20], atol=1e-6)
    assert np.allclose(result["thresholds"], [0.62, 0.86, 1.10], atol=1e-6)
    assert result["height"] == pytest.approx(0.20, abs=1e-6)
    assert np.allclose(result["widths"], pooled[1], atol=0.002)
    for name in ("rising", "falling"):
        assert np.all(result["heights"] < result[name]["heights"] - 0.03)
        assert np.all(result["widths"] < result[name]["widths"] - 0.002)


def test_closed_eye_is_negative_with_no_width():
    print("One level-1 symbol above level 2 closes eye 1")
    t, v, instants, sent, _ = build(LEVELS)
    victim = int(np.nonzero(sent == 1)[0][5])
    v = v.copy()
    v[np.abs(t - instants[victim]) < UI / 2 - RISE / 2 + 1e-15] = 0.97
    result = measure.eyes(t, v, instants, sent, UI)
    print("heights", result["heights"], "widths", result["widths"])
    assert result["heights"][1] == pytest.approx(-0.01, abs=1e-6)
    assert result["widths"][1] == 0.0
    assert result["height"] == pytest.approx(-0.01, abs=1e-6)


def test_eye_skips_uncovered_symbols_and_needs_every_level():
    print("Symbols outside the waveform are left out, a missing level raises")
    t, v, instants, sent, _ = build(LEVELS)
    outside = np.concatenate((instants, [t[-1] + UI]))
    result = measure.eyes(t, v, outside, np.concatenate((sent, [3])), UI)
    assert result["symbols"] == 127
    with pytest.raises(ValueError):
        measure.eyes(t, v, instants[sent != 2], sent[sent != 2], UI)
    with pytest.raises(ValueError):
        measure.eyes(t, v, instants, sent[:-1], UI)


def test_strobe_crossings_and_sampling():
    print("Strobe with 40/60 duty cycle: rising and falling crossings apart")
    t, strobe = waveform([0.0, 1.2, 0.0, 1.2, 0.0, 1.2],
                         np.array([0.0, 1.0, 1.8, 3.0, 3.8, 5.0, 5.8]) * UI)
    assert np.allclose(measure.crossings(t, strobe, 0.6, "rising"), np.array([1.0, 3.0, 5.0]) * UI)
    assert np.allclose(measure.crossings(t, strobe, 0.6, "falling"), np.array([1.8, 3.8]) * UI)
    assert np.allclose(measure.crossings(t, strobe, 0.6), np.array([1.0, 1.8, 3.0, 3.8, 5.0]) * UI)

    # Check a point a quarter of the way up the first ramp
    assert measure.crossings(t, strobe, 0.3, "rising")[0] == pytest.approx(UI - RISE / 4)
    assert measure.sample(t, strobe, [UI - RISE / 4])[0] == pytest.approx(0.3)
    with pytest.raises(ValueError):
        measure.sample(t, strobe, [t[-1] + 1e-12])
    with pytest.raises(ValueError):
        measure.crossings(t, strobe, 0.6, "up")


def test_decode_thermometer_and_bubbles():
    print("Thermometer codes decode, bubbles give -1")
    vdd = 1.2
    patterns = [(h, m, l) for h in (0, 1) for m in (0, 1) for l in (0, 1)]
    high, mid, low = (np.array([pattern[bit] for pattern in patterns]) * vdd for bit in range(3))
    levels = measure.decode(high, mid, low, vdd)
    expected = {(0, 0, 0): 0, (0, 0, 1): 1, (0, 1, 1): 2, (1, 1, 1): 3}
    for pattern, level in zip(patterns, levels):
        assert level == expected.get(pattern, -1), pattern
    assert list(measure.decode([0.59, 0.61], [0.61, 0.61], [0.61, 0.61], vdd)) == [2, 3]


def test_align_finds_lag_and_counts_errors():
    print("Lag 5 with three injected errors, one of them a bubble")
    rng = np.random.default_rng(7)
    sent = measure.pam4_symbols(127)
    copy = sent.copy()
    copy[0] = (copy[0] + 1) % 4
    copy[60] = -1
    copy[126] = (copy[126] + 2) % 4
    received = np.concatenate((rng.integers(0, 4, 5), copy, rng.integers(0, 4, 6)))
    assert measure.align(sent, received, 10) == (5, 3, 127)
    assert measure.align(sent, sent, 0) == (0, 0, 127)

    print("Too short a capture for the largest lag raises")
    with pytest.raises(ValueError):
        measure.align(sent, received, 12)


def test_energy_constant_and_ramp():
    print("20 mA constant on one supply, 1 to 5 mA ramp on the other")
    t = np.linspace(0, 100e-9, 1001)
    t0, t1 = 10.05e-9, 89.95e-9
    ramp = 1e-3 + 4e-3 * t / 100e-9
    supplies = [(np.full_like(t, 20e-3), 1.2), (ramp, np.full_like(t, 1.2))]
    value = measure.energy_pj_per_bit(t, supplies, t0, t1, 254)
    expected = (1.2 * 20e-3 * (t1 - t0) + 1.2 * (1e-3 * (t1 - t0) + 4e-3 / 100e-9 * (t1 ** 2 - t0 ** 2) / 2)) / 254
    print(f"{value:.4f} pJ/bit")
    assert value == pytest.approx(expected * 1e12, rel=1e-9)
    assert value == pytest.approx(8.682, rel=1e-3)


def test_energy_sign_slip_raises():
    print("Raw ngspice branch current (into +) gives negative energy and raises")
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, [(np.full_like(t, -20e-3), 1.2)], 1e-9, 9e-9, 16)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, [(np.full_like(t, 20e-3), 1.2)], 1e-9, 11e-9, 16)


def test_read_wrdata_from_ngspice():
    print("wrdata rows of a pulse into 60 Ohm and 1 pF")
    data = measure.read_wrdata(CASES / "pulse_rc.txt", ["v(a)", "v(b)", "i(v1)"])
    assert set(data) == {"time", "v(a)", "v(b)", "i(v1)"}
    assert len(data["time"]) == 8
    assert data["time"][0] == pytest.approx(1.02447761e-09)
    assert data["v(a)"][3] == pytest.approx(1.2)

    # Check the source delivers current through the 60 Ohm resistor
    assert np.allclose(-data["i(v1)"], (data["v(a)"] - data["v(b)"]) / 60, rtol=1e-5)


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "nan", "backwards", "one row",
                                    "time mismatch"])
def test_read_wrdata_rejects_bad_files(tmp_path, damage):
    print(f"wrdata with damage: {damage}")
    names = ["v(a)", "v(b)", "i(v1)"]
    lines = (CASES / "pulse_rc.txt").read_text().splitlines()
    fields = [line.split() for line in lines]
    if damage == "truncated":
        fields[4] = fields[4][:-1]
    elif damage == "garbled":
        fields[2][3] = "5.16259764e-0l"
    elif damage == "nan":
        fields[6][1] = "nan"
    elif damage == "backwards":
        fields[3], fields[4] = fields[4], fields[3]
    elif damage == "one row":
        fields = fields[:1]
    elif damage == "time mismatch":
        fields[5][2] = "1.2e-9"
    path = tmp_path / "lane.txt"
    if damage != "missing":
        path.write_text("\n".join(" ".join(row) for row in fields) + "\n")
    with pytest.raises(FileNotFoundError if damage == "missing" else ValueError):
        measure.read_wrdata(path, names)


@pytest.mark.parametrize("extra", [15e-12, -20e-12])
def test_pad_ui_finds_even_and_odd_ui(extra):
    print(f"Even-index symbols {extra * 1e12:+.0f} ps longer, timed at the pad from symmetric transitions")
    t, v, _, sent, _ = build(LEVELS, even_extra=extra)
    start = (PAD * UI) + 40e-12
    result = measure.pad_ui(t, v, sent, LEVELS[0], LEVELS[3], UI, start, span=UI)
    print("even", result["even"] * 1e12, "odd", result["odd"] * 1e12, "transitions", result["transitions"])

    # The ramps are linear and centred on their edges, so every symmetric crossing sits on its boundary
    assert result["even"] == pytest.approx(UI + extra, abs=0.05e-12)
    assert result["odd"] == pytest.approx(UI - extra, abs=0.05e-12)
    assert result["start"] == pytest.approx(PAD * UI, abs=20e-12)
    assert result["transitions"] == sum(1 for index in range(1, len(sent)) if sent[index - 1] + sent[index] == 3)

    # Check the parity names the boundary, not the index
    swapped = measure.pad_ui(t, v, sent, LEVELS[0], LEVELS[3], UI, start, span=UI, parity=1)
    assert swapped["even"] == pytest.approx(UI - extra, abs=0.05e-12)


def test_pad_ui_fails_on_bad_input():
    print("Pad UI: a flat pad, swapped levels and a short waveform must fail")
    t, v, _, sent, _ = build(LEVELS)
    with pytest.raises(ValueError):
        measure.pad_ui(t, np.full_like(v, 0.84), sent, LEVELS[0], LEVELS[3], UI, PAD * UI)
    with pytest.raises(ValueError):
        measure.pad_ui(t, v, sent, LEVELS[3], LEVELS[0], UI, PAD * UI)
    with pytest.raises(ValueError):
        measure.pad_ui(t[: len(t) // 2], v[: len(v) // 2], sent, LEVELS[0], LEVELS[3], UI, PAD * UI)
    with pytest.raises(ValueError):
        measure.pad_ui(t, v, [0, 3, 5, 1, 2, 0, 3, 1], LEVELS[0], LEVELS[3], UI, PAD * UI)


@pytest.mark.parametrize("low_edge", ["rising", "falling"])
def test_edge_eyes_at_shared_thresholds(low_edge):
    print(f"{low_edge.capitalize()}-edge symbols at level 3 sit 30 mV low, read at the shared thresholds")
    low = [0.48, 0.72, 0.96, 1.17]
    if low_edge == "rising":
        t, v, instants, sent, reference = build(low, odd_level_volts=LEVELS)
    else:
        t, v, instants, sent, reference = build(LEVELS, odd_level_volts=low)
    result = measure.eyes(t, v, instants, sent, UI, by_edge=True)
    other = "falling" if low_edge == "rising" else "rising"
    print(low_edge, result[low_edge]["shared"]["heights"], other, result[other]["shared"]["heights"])

    # Check the smaller edge reads 210 mV on its top eye and the other the full 240 mV
    assert np.allclose(result[low_edge]["shared"]["heights"], [0.24, 0.24, 0.21], atol=1e-6)
    assert np.allclose(result[other]["shared"]["heights"], [0.24, 0.24, 0.24], atol=1e-6)
    assert result[low_edge]["shared"]["height"] == pytest.approx(0.21, abs=1e-6)
    assert result[other]["shared"]["height"] == pytest.approx(0.24, abs=1e-6)



def test_edge_eye_widths_at_shared_thresholds():
    print("Rising-edge symbols 40 mV higher: each edge's width at the shared thresholds, 20 mV off its centre")
    higher = [level + 0.04 for level in LEVELS]
    t, v, instants, sent, reference = build(higher, odd_level_volts=LEVELS)
    result = measure.eyes(t, v, instants, sent, UI, by_edge=True)
    print("own", result["rising"]["widths"], "shared", result["rising"]["shared"]["widths"])

    # Check that the shared threshold moves every width off the edge's own
    volts, boundaries, levels, chosen = reference
    for name, start in (("rising", 0), ("falling", 1)):
        own = reference_eyes(volts, boundaries, levels, chosen[start::2], instants[start::2])
        assert np.allclose(result[name]["shared"]["heights"], own[0], atol=1e-6)
        assert np.allclose(result[name]["widths"], own[1], atol=0.002)
        assert np.all(np.abs(result[name]["shared"]["widths"] - own[1]) > 0.003)
    assert np.allclose(result["thresholds"], [0.62, 0.86, 1.10], atol=1e-6)


def test_edge_eye_reads_zero_when_the_shared_threshold_lies_outside():
    print("Falling-edge symbols 150 mV and 300 mV higher: inside and outside each edge's eyes")
    higher = [level + 0.15 for level in LEVELS]
    t, v, instants, sent, _ = build(LEVELS, odd_level_volts=higher)
    result = measure.eyes(t, v, instants, sent, UI, by_edge=True)
    print("pooled", result["heights"], "rising", result["rising"]["shared"]["heights"],
          "falling", result["falling"]["shared"]["heights"])

    # The pooled eye is 240 - 150 = 90 mV and its threshold 75 mV above each edge's centre
    assert np.allclose(result["heights"], [0.09, 0.09, 0.09], atol=1e-6)
    assert np.allclose(result["rising"]["shared"]["heights"], [0.24, 0.24, 0.24], atol=1e-6)
    assert np.allclose(result["falling"]["shared"]["heights"], [0.24, 0.24, 0.24], atol=1e-6)
    higher = [level + 0.30 for level in LEVELS]
    t, v, instants, sent, _ = build(LEVELS, odd_level_volts=higher)
    result = measure.eyes(t, v, instants, sent, UI, by_edge=True)
    print("closed: pooled", result["heights"], "rising", result["rising"]["shared"]["heights"])
    assert np.allclose(result["heights"], [-0.06, -0.06, -0.06], atol=1e-6)
    assert np.allclose(result["rising"]["heights"], [0.24, 0.24, 0.24], atol=1e-6)
    assert np.allclose(result["rising"]["shared"]["heights"], [0.0, 0.0, 0.0])
    assert np.allclose(result["falling"]["shared"]["heights"], [0.0, 0.0, 0.0])

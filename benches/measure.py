"""Lane measurements"""
import math
import pathlib

import numpy as np

EYES = 3


def prbs7(count, seed=0x7F):
    """Return the first count bits of PRBS-7 (x^7 + x^6 + 1) as a uint8 array.

    Fibonacci register with bit 0 newest. Each step shifts in the XOR of the
    bits seven and six steps back, and that new bit is the output, so bit n
    is bit n-6 XOR bit n-7 of the sequence with the seed as its history.
    """
    state = int(seed) & 0x7F
    if state == 0:
        raise ValueError("PRBS-7 seed must be nonzero")
    bits = np.empty(int(count), dtype=np.uint8)
    for index in range(int(count)):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[index] = bit
    return bits


def gray_levels(msb, lsb):
    """Return level indices 0..3 for Gray bit pairs (00, 01, 11, 10 in order)."""
    msb = np.asarray(msb, dtype=int)
    lsb = np.asarray(lsb, dtype=int)
    if np.any((msb < 0) | (msb > 1) | (lsb < 0) | (lsb > 1)):
        raise ValueError("Gray bits must be 0 or 1")
    return 2 * msb + (msb ^ lsb)


def gray_bits(levels):
    """Return the (msb, lsb) Gray bits of level indices 0..3."""
    levels = np.asarray(levels, dtype=int)
    if np.any((levels < 0) | (levels > 3)):
        raise ValueError("levels must be 0..3")
    msb = levels >> 1
    return msb, msb ^ (levels & 1)


def pam4_symbols(count):
    """Return the level indices of the first count PRBS-7 PAM4 symbols, MSB first."""
    bits = prbs7(2 * int(count))
    return gray_levels(bits[0::2], bits[1::2])


def decode(high, mid, low, vdd):
    """Return levels from the three slicer outputs, -1 where they are not a thermometer code."""
    high, mid, low = (np.asarray(value, dtype=float) > vdd / 2 for value in (high, mid, low))
    if not high.shape == mid.shape == low.shape:
        raise ValueError("slicer outputs differ in length")
    levels = high.astype(int) + mid.astype(int) + low.astype(int)
    bubble = (high & ~mid) | (mid & ~low)
    return np.where(bubble, -1, levels)


def align(sent, received, max_lag):
    """Return (lag, errors, compared) for the lag in 0..max_lag with fewest mismatches.

    received[i + lag] is compared with sent[i] over the whole sent length, so
    received must hold at least len(sent) + max_lag symbols. Ties go to the
    smaller lag.
    """
    sent = np.asarray(sent, dtype=int)
    received = np.asarray(received, dtype=int)
    max_lag = int(max_lag)
    if max_lag < 0 or len(sent) == 0:
        raise ValueError("need a nonempty sent sequence and max_lag >= 0")
    if len(received) < len(sent) + max_lag:
        raise ValueError(f"received has {len(received)} symbols, lag {max_lag} needs {len(sent) + max_lag}")
    errors = [int(np.count_nonzero(received[lag:lag + len(sent)] != sent)) for lag in range(max_lag + 1)]
    lag = int(np.argmin(errors))
    return lag, errors[lag], len(sent)


def beat_levels(beats):
    """Return the level of every symbol slot of the beats, symbol 0 of each beat first."""
    return [2 * ((msb >> index) & 1) + ((lsb >> index) & 1) for msb, lsb, _, _ in beats for index in range(8)]


def burst_start(beats, symbols):
    """Return the slot where the symbols sent stand in the beats, and fail unless exactly one holds them."""
    levels = np.array(beat_levels(beats))
    symbols = np.asarray(symbols)
    found = [start for start in range(len(levels) - len(symbols) + 1)
             if np.array_equal(levels[start:start + len(symbols)], symbols)]
    if len(found) != 1:
        raise ValueError(f"the logic's beats hold the {len(symbols)}-symbol burst {len(found)} times")
    return found[0]


def sample(t, v, instants):
    """Return v linearly interpolated at the instants, which must lie inside t."""
    t = np.asarray(t, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < t[0]) or np.any(instants > t[-1]):
        raise ValueError("sampling instant outside the waveform")
    return np.interp(instants, t, np.asarray(v, dtype=float))


def crossings(t, v, threshold, edge="both"):
    """Return the interpolated times where v crosses threshold (edge: rising, falling or both)."""
    t = np.asarray(t, dtype=float)
    above = np.asarray(v, dtype=float) - threshold
    rising = (above[:-1] < 0) & (above[1:] >= 0)
    falling = (above[:-1] >= 0) & (above[1:] < 0)
    chosen = {"rising": rising, "falling": falling, "both": rising | falling}.get(edge)
    if chosen is None:
        raise ValueError(f"unknown edge {edge}")
    index = np.nonzero(chosen)[0]
    fraction = above[index] / (above[index] - above[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def _open_span(margin, offsets, centre):
    """Return the length of the open run of margin around the centre index."""
    if margin[centre] <= 0:
        return 0.0
    ends = []
    for direction in (1, -1):
        run = margin[centre::direction]
        steps = offsets[centre::direction]
        closed = np.nonzero(run <= 0)[0]
        if len(closed) == 0:
            ends.append(steps[-1])
            continue
        inside, outside = closed[0] - 1, closed[0]
        fraction = run[inside] / (run[inside] - run[outside])
        ends.append(steps[inside] + fraction * (steps[outside] - steps[inside]))
    return float(ends[0] - ends[1])


def _eye_group(t, v, instants, levels, ui, step, shifts):
    """Return heights, widths and thresholds of the three eyes over one set of symbols.

    Eye k (between levels k and k + 1) is read at each instant plus shifts[k], its own slicer's decision delay.
    """
    half = int(math.ceil(ui / 2 / step))
    offsets = np.linspace(-ui / 2, ui / 2, 2 * half + 1)
    heights, widths, thresholds = [], [], []
    for lower in range(EYES):
        if not np.any(levels == lower) or not np.any(levels == lower + 1):
            raise ValueError(f"eye {lower} has no symbols at level {lower} or {lower + 1}")
        wave = np.interp(instants[:, None] + shifts[lower] + offsets[None, :], t, v)
        top = wave[levels == lower + 1].min(axis=0)
        bottom = wave[levels == lower].max(axis=0)
        threshold = (top[half] + bottom[half]) / 2
        margin = np.minimum(top - threshold, threshold - bottom)
        heights.append(top[half] - bottom[half])
        widths.append(_open_span(margin, offsets, half) / ui)
        thresholds.append(threshold)
    return {"heights": np.array(heights), "widths": np.array(widths),
            "thresholds": np.array(thresholds), "symbols": len(instants),
            "height": min(heights), "width": min(widths)}


def eyes(t, v, instants, levels, ui, by_edge=False, step=0.5e-12, shifts=(0.0, 0.0, 0.0)):
    """Return the vertical (V) and horizontal (UI) openings of the three PAM4 eyes.

    levels[i] is the sent level of the symbol decided at instants[i]. Symbols
    whose window of +-UI/2 is not covered by t are left out. Every figure is
    taken with one threshold per eye over all symbols, because the slicers of
    both strobe edges share one Vref per level. With by_edge, even indices are
    also measured alone as rising strobe edges and odd as falling, each with
    its own thresholds, as detail under "rising" and "falling", and with the
    shared thresholds under "shared" in each. shifts moves
    each eye's reading (low, middle, high) to its own slicer's decision instant.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    instants = np.asarray(instants, dtype=float)
    levels = np.asarray(levels, dtype=int)
    if len(instants) != len(levels):
        raise ValueError("instants and levels differ in length")
    if len(t) != len(v) or len(t) < 2:
        raise ValueError("t and v must have the same length of at least 2")
    if np.any((levels < 0) | (levels > 3)):
        raise ValueError("sent levels must be 0..3")
    if not 0 < step <= 1e-12:
        raise ValueError("step must be positive and at most 1 ps")
    shifts = np.asarray(shifts, dtype=float)
    if shifts.shape != (EYES,) or not np.all(np.isfinite(shifts)) or np.any(np.abs(shifts) >= ui / 2):
        raise ValueError(f"need {EYES} finite shifts under half a UI, got {shifts}")

    # Keep symbols whose whole window is simulated
    covered = (instants + shifts.min() - ui / 2 >= t[0]) & (instants + shifts.max() + ui / 2 <= t[-1])
    result = _eye_group(t, v, instants[covered], levels[covered], ui, step, shifts)
    if not by_edge:
        return result

    # Measure each strobe edge alone, with its own thresholds and with the shared ones
    parity = np.arange(len(instants)) % 2
    for name, remainder in (("rising", 0), ("falling", 1)):
        chosen = covered & (parity == remainder)
        result[name] = _eye_group(t, v, instants[chosen], levels[chosen], ui, step, shifts)
        result[name]["shared"] = _edge_eyes(t, v, instants[chosen], levels[chosen], ui, step, shifts,
                                            result["thresholds"])
    return result


def _edge_eyes(t, v, instants, levels, ui, step, shifts, thresholds):
    """Return heights and widths of one strobe edge's three eyes at the thresholds that both edges share.

    An eye's height is its own opening at the decision instant, and it reads 0 where the shared threshold
    lies outside that opening, because the edge's slicers would then misread at it. The width is the open
    span around the instant against the shared threshold.
    """
    half = int(math.ceil(ui / 2 / step))
    offsets = np.linspace(-ui / 2, ui / 2, 2 * half + 1)
    heights, widths = [], []
    for lower, threshold in enumerate(thresholds):
        wave = np.interp(instants[:, None] + shifts[lower] + offsets[None, :], t, v)
        top = wave[levels == lower + 1].min(axis=0)
        bottom = wave[levels == lower].max(axis=0)
        margin = np.minimum(top - threshold, threshold - bottom)
        heights.append(top[half] - bottom[half] if margin[half] > 0 else 0.0)
        widths.append(_open_span(margin, offsets, half) / ui)
    return {"heights": np.array(heights), "widths": np.array(widths), "height": min(heights), "width": min(widths)}


def pad_ui(t, v, levels, low, high, ui, start, span=None, parity=0):
    """Return the UI after even and after odd symbol boundaries at a driver pad, from symmetric transitions.

    levels are the symbols sent, level 0 at low volts and level 3 at high. Symbol k is found to start near
    start + k ui by matching the pad at every symbol's middle against the ideal levels within +-span. Only
    transitions 0 to 3, 3 to 0, 1 to 2 and 2 to 1 are timed, each where it crosses the middle of the swing,
    because they cross it at the same point of their edge. Boundary k (the start of symbol k) counts as even
    when k + parity is even. The crossing times are fitted with one two-UI period and one even UI, so that
    the pattern's own spread averages out.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    levels = np.asarray(levels, dtype=int)
    span = ui if span is None else span
    if len(t) != len(v) or len(t) < 2:
        raise ValueError("t and v must have the same length of at least 2")
    if np.any((levels < 0) | (levels > 3)) or len(levels) < 8:
        raise ValueError("need at least 8 sent levels, each 0..3")
    if not high > low:
        raise ValueError(f"level 3 at {high} V must lie above level 0 at {low} V")
    if start - span < t[0] or start + span + (len(levels) - 0.5) * ui > t[-1]:
        raise ValueError("the symbols and the alignment span do not lie inside the waveform")

    # Align the symbols with the pad
    ideal = low + (high - low) * levels / 3
    middles = (np.arange(len(levels)) + 0.5) * ui
    candidates = start + np.arange(-span, span + 0.5e-12, 1e-12)
    errors = np.array([np.sum((np.interp(first + middles, t, v) - ideal) ** 2) for first in candidates])
    best = np.nonzero(errors <= errors.min() * 1.05 + 1e-12)[0]
    first = candidates[best[len(best) // 2]]

    # Time every symmetric transition at the middle of the swing
    threshold = (low + high) / 2
    edges = crossings(t, v, threshold)
    boundaries, times = [], []
    for index in range(1, len(levels)):
        if levels[index - 1] + levels[index] != 3:
            continue
        nominal = first + index * ui
        near = edges[np.abs(edges - nominal) < ui / 2]
        if not len(near):
            raise ValueError(f"the {levels[index - 1]} to {levels[index]} transition at symbol {index} does not "
                             f"cross {threshold:.3f} V within half a UI")
        boundaries.append(index + parity)
        times.append(near[np.argmin(np.abs(near - nominal))])
    boundaries = np.array(boundaries)
    odd = boundaries % 2
    if np.count_nonzero(odd) < 2 or np.count_nonzero(odd == 0) < 2:
        raise ValueError("need at least two symmetric transitions at even and at odd boundaries")

    # Fit time = offset + period * pair + even UI * odd boundary
    basis = np.stack([np.ones(len(boundaries)), boundaries // 2, odd], axis=1)
    fit = np.linalg.lstsq(basis, np.array(times), rcond=None)[0]
    period, even = fit[1], fit[2]
    residual = np.array(times) - basis @ fit
    return {"even": float(even), "odd": float(period - even), "transitions": len(times), "start": float(first),
            "residual_rms": float(np.sqrt(np.mean(residual ** 2)))}


def energy_pj_per_bit(t, currents_and_volts, t0, t1, bits):
    """Return the supply energy over [t0, t1] per bit in pJ.

    currents_and_volts holds (current, voltage) pairs, each an array over t
    or a constant. The current is the one a supply delivers, which is
    -i(vsource) in ngspice because ngspice reports the current flowing into
    the source's + terminal. A negative total raises because it means a
    sign slip.
    """
    t = np.asarray(t, dtype=float)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0}..{t1} not inside {t[0]}..{t[-1]}")
    if bits <= 0:
        raise ValueError("bits must be positive")
    if not currents_and_volts:
        raise ValueError("no supplies given")

    # Sum the supply powers
    power = np.zeros_like(t)
    for current, volts in currents_and_volts:
        term = np.broadcast_to(np.asarray(current, dtype=float) * np.asarray(volts, dtype=float), t.shape)
        power = power + term

    # Integrate with interpolated ends
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]))
    energy = float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))
    if energy < 0:
        raise ValueError(f"negative supply energy {energy:.3e} J, check the current sign")
    return energy / bits * 1e12


def read_wrdata(path, names):
    """Return a dict of name -> array plus 'time' from an ngspice wrdata file.

    The file holds a (time, value) column pair per vector in the order of names.
    """
    path = pathlib.Path(path)
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise ValueError("names must be unique, nonempty and exclude 'time'")
    if not path.is_file():
        raise FileNotFoundError(f"no waveform file {path}")

    # Parse rows
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} rows, need at least 2")

    # Check values and time
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise ValueError(f"{path}: time columns disagree")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time goes backwards")
    if time[-1] <= time[0]:
        raise ValueError(f"{path}: time does not advance")

    result = {"time": time}
    for index, name in enumerate(names):
        result[name] = data[:, 2 * index + 1]
    return result

"""Serialiser plane testbench"""
import argparse

import numpy as np

from benches import spice

CELLS = spice.ROOT / "cells"
UI = 625e-12
PERIOD8, PERIOD4, PERIOD2 = 2 * UI, 4 * UI, 8 * UI
EDGE = 30e-12
START = 2e-9
DATA_DELAY = 150e-12

# d0 of a word leaves in the ck8 period that starts seven periods after its launching ck2 edge
FIRST_SLOT = 7


def prbs7_words(count, seed=0x7F):
    """Return count 8-bit words of PRBS-7 (x^7 + x^6 + 1) as bit strings."""
    state = seed
    bits = []
    for _ in range(8 * count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(str(new))
    return ["".join(bits[8 * i:8 * i + 8]) for i in range(count)]


def pwl(times, levels):
    """Write a PWL source body from step times and levels with finite edges."""
    points = [(0.0, levels[0])]
    for time, level in zip(times, levels[1:]):
        points.append((time, points[-1][1]))
        points.append((time + EDGE, level))
    return "pwl(" + " ".join(f"{t * 1e12:.1f}p {v}" for t, v in points) + ")"


def crossings(time, wave, level, direction=0):
    """Return interpolated crossing times of wave through level (+1 rising, -1 falling, 0 both)."""
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def build(context, words, lag):
    """Build the deck: clocks from the bench clock source, data through buf_4 drivers, the plane, and its lane load."""
    launches = [START + 2 * lag + k * PERIOD2 for k in range(len(words))]
    stop = launches[-1] + 3 * PERIOD2
    lines = [context.head("ser_plane words"),
             f".include {spice.STDCELLS}",
             f".include {CELLS / 'top' / 'ser_plane.sp'}",
             "vvdd vdd 0 {vdd}",
             "vvss vss 0 0",
             ""]

    # clocks, each divided clock lagging by one divider delay
    # The clocks come from 50 % sources behind their resistance, because a kit buffer's unequal edges
    # would pass through clk_buf as a duty-cycle error of the bench's own.
    for name, period, delay in (("ck8", PERIOD8, START), ("ck4", PERIOD4, START + lag), ("ck2", PERIOD2, START + 2 * lag)):
        lines += spice.clock_source(name, name, "{vdd}", delay, period)
        lines.append(f"cw{name} {name} 0 5f ; wire estimate")

    # data, one word a ck2 period, bit 0 sent first
    for bit in range(8):
        levels = ["{vdd}" if word[bit] == "1" else "0" for word in words]
        times = [launch + DATA_DELAY for launch in launches[1:]]
        lines.append(f"vd{bit} srcd{bit} 0 {pwl(times, levels)}")
        lines.append(f"xdrvd{bit} d{bit} srcd{bit} vdd vss sg13g2_buf_4")
        lines.append(f"cwd{bit} d{bit} 0 5f ; wire estimate")

    # plane and its lane load
    lines.append("xplane d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck4 ck8 q vdd vss ser_plane")
    lines.append("cwq q 0 10f ; wire estimate")
    lines.append("xpre pre q vdd vss sg13g2_buf_4")
    lines.append("cpre pre 0 20f")
    lines += [f".tran 1p {stop * 1e9:.3f}n 0 4p",
              ".control",
              "set wr_singlescale",
              "run",
              "wrdata waves.txt v(q) v(ck2) v(ck8) v(xplane.ck8t) v(xplane.ck8c)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", launches


def read_table(path, vectors):
    """Return a single-scale wrdata table, raising on a missing, short, garbled or unordered file."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != vectors + 1:
        raise ValueError(f"{path}: expected {vectors + 1} columns and at least two rows, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return table


def preceding(edges, instant):
    """Return the last edge before an instant."""
    before = edges[edges < instant]
    if not before.size:
        raise ValueError(f"no clock edge before {instant * 1e12:.1f} ps")
    return before[-1]


def clock_to_q(q_edges, ck8_edges):
    """Return the median delay from each q edge back to the ck8 edge before it."""
    if not len(q_edges):
        raise ValueError("q has no edges")
    return float(np.median([edge - preceding(ck8_edges, edge) for edge in q_edges]))


def sample_words(time, q, level, ck8_edges, ck2_rise, launches, words, offset):
    """Return the received words, the error and bit counts and the latency of every bit 0.

    The first and last words are start-up and flush words and are not judged.
    """
    errors, bits, latencies, received = 0, 0, [], []
    for k in range(1, len(words) - 1):
        after = ck2_rise[ck2_rise > launches[k] - 50e-12]
        first = 2 * (4 * k + FIRST_SLOT)
        if not after.size or first + 9 > len(ck8_edges):
            raise ValueError(f"word {k}: clock edges missing")
        launch = after[0]
        value = ""
        for bit in range(8):
            centre = (ck8_edges[first + bit] + ck8_edges[first + bit + 1]) / 2 + offset
            if not time[0] <= centre <= time[-1]:
                raise ValueError(f"word {k} bit {bit}: sample at {centre * 1e12:.1f} ps is outside the run")
            value += "1" if np.interp(centre, time, q) > level else "0"
            errors += value[-1] != words[k][bit]
            bits += 1
            if bit == 0:
                latencies.append(centre - launch)
        received.append(value)
    return received, errors, bits, latencies


def edge_figures(time, wave, level, ck8_rise, ck8_edges):
    """Return single-UI widths and the last stage's duty-cycle error from the q edges at level.

    The duty-cycle error is taken from edge positions, averaged over rising and falling edges,
    so that the pulse-width difference between ones and zeros does not enter it.
    """
    edges = crossings(time, wave, level)
    if len(edges) < 2:
        raise ValueError(f"q has {len(edges)} edges at {level:.3f} V")
    rising = np.interp(edges + 5e-12, time, wave) > level
    spans = np.diff(edges)
    widths = spans[np.round(spans / UI) == 1]
    if not widths.size:
        raise ValueError(f"q has no single-UI pulse at {level:.3f} V")
    residual = (edges - edges[0] + UI / 2) % UI - UI / 2
    even = np.array([np.min(np.abs(ck8_rise - preceding(ck8_edges, edge))) < 1e-12 for edge in edges])
    group = []
    for parity in (True, False):
        for polarity in (True, False):
            chosen = residual[(even == parity) & (rising == polarity)]
            if not chosen.size:
                raise ValueError(f"q has no {'rising' if polarity else 'falling'} edge after an "
                                 f"{'even' if parity else 'odd'} ck8 edge at {level:.3f} V")
            group.append(chosen.mean())
    dcd = abs((group[0] + group[1]) - (group[2] + group[3])) / 2
    return widths, dcd


def high_time(time, wave, level, start):
    """Return the mean high time of a clock after start, from whole pulses."""
    rising = crossings(time, wave, level, +1)
    falling = crossings(time, wave, level, -1)
    rising = rising[rising > start]
    falling = falling[falling > rising[0]] if rising.size else falling[:0]
    count = min(len(rising), len(falling))
    if count < 2:
        raise ValueError(f"fewer than two whole pulses at {level:.3f} V after {start * 1e9:.2f} ns")
    return float(np.mean(falling[:count] - rising[:count]))


def measure(time, q, ck2, ck8, vdd, words, launches):
    """Return the received words and the figures of one run."""
    ck2_rise = crossings(time, ck2, vdd / 2, +1)
    ck8_edges = crossings(time, ck8, vdd / 2)
    ck8_edges = ck8_edges[ck8_edges > START]

    # time the last stage from every q edge to the ck8 edge before it
    q_edges = crossings(time, q, vdd / 2)
    offset = clock_to_q(q_edges[q_edges > launches[1]], ck8_edges)

    # sample every bit at its UI centre
    received, errors, bits, latencies = sample_words(time, q, vdd / 2, ck8_edges, ck2_rise, launches, words, offset)

    # measure single UIs at 0.6 vdd and at mid level
    window = (time > launches[1]) & (time < launches[-1] + 2 * PERIOD2)
    ck8_rise = crossings(time, ck8, vdd / 2, +1)
    figures = {"errors": errors, "bits": bits, "latency_ps": np.mean(latencies) * 1e12}
    for suffix, level in (("", 0.6 * vdd), ("_mid", 0.5 * vdd)):
        widths, dcd = edge_figures(time[window], q[window], level, ck8_rise, ck8_edges)
        figures[f"ui_min{suffix}_ps"] = widths.min() * 1e12
        figures[f"ui_max{suffix}_ps"] = widths.max() * 1e12
        figures[f"dcd{suffix}_ps"] = dcd * 1e12
    figures["ck8_to_q_ps"] = offset * 1e12
    return received, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lag", type=float, default=100.0, help="divider lag of each clock, ps")
    args = parser.parse_args()
    context = spice.bench_context("ser_plane", ["ser_mux2", "clk_buf"])
    folder = context.folder
    lag = args.lag * 1e-12

    # build the word list around start-up and flush words
    tests = ["00000000", "11111111", "01010101", "10101010"] + prbs7_words(8)
    words = ["00110011"] + tests + ["11001100"]
    print(f"building deck: {len(tests)} words at {context.corner}, lag {args.lag:.0f} ps", flush=True)
    deck, launches = build(context, words, lag)
    spice.run(deck, folder)

    # read waves
    print("measuring", flush=True)
    data = read_table(folder / "waves.txt", 5)
    received, figures = measure(data[:, 0], data[:, 1], data[:, 2], data[:, 3], context.vdd, words, launches)
    for name, column in (("ck8", 3), ("ck8t", 4), ("ck8c", 5)):
        figures[f"{name}_high_ps"] = high_time(data[:, 0], data[:, column], context.vdd / 2, launches[1]) * 1e12
    for k, value in enumerate(received, start=1):
        print(f"word {k}: sent {words[k]}, received {value}", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()

"""Slicer trim table"""

import numpy as np

from benches import spice
from benches.slicer import (TERMINATION, VREF_DECOUPLING, VREF_SOURCE, bracketed, narrow, nominal_trip,
                            read_decisions)
from benches.spice import read_table

LEVEL = 0.84
CODES = 1 << spice.TRIM_BITS
PERIOD = 1.25e-9
START = PERIOD / 2
EDGES_PER_CODE = 2
SPAN = 24e-3
ROUNDS = 8
GRID = 8

# Cap the step at 20 ps and tighten reltol, as the offset bench does for its slow ramps
MAX_STEP = "20p"
OPTIONS = ".options reltol=1e-4"


def edges():
    """Return the clock edges of one round, two for every code: one to settle after the switch and one read."""
    return CODES * EDGES_PER_CODE


def read_edges():
    """Return the index of the edge read for every code."""
    return np.arange(CODES) * EDGES_PER_CODE + EDGES_PER_CODE - 1


def held(values):
    """Return PWL points that hold each code's value for its edges and switch 20 ps around a falling clock edge."""
    points = [(0.0, values[0])]
    for code in range(1, len(values)):
        change = START + (code * EDGES_PER_CODE - 0.5) * PERIOD
        points += [(change - 10e-12, values[code - 1]), (change + 10e-12, values[code])]
    return " ".join(f"{time:.6g} {value:.7g}" for time, value in points)


def deck(context, tries, level=LEVEL):
    """Build one slicer that steps through every trim code, its pad held at the level plus that code's try.

    The code pins come from standard cells, so they switch with real edges as the logic drives them.
    """
    vdd = context.vdd
    end = START + (edges() + 0.5) * PERIOD
    lines = [context.head("slicer trim table"),
             f".include {spice.STDCELLS}",
             OPTIONS,
             "vdd vdd 0 {vdd}",
             "vss vss 0 0",
             f"vclk clksrc 0 pulse(0 {{vdd}} {START - 10e-12:.6g} 20p 20p {PERIOD / 2 - 20e-12:.6g} {PERIOD:.6g})",
             "xclk clk clksrc vdd vss sg13g2_buf_4",
             "cwclk clk 0 10f",
             f"vpin drive 0 pwl({held([level + value for value in tries])})",
             f"rdata drive inp {TERMINATION}",
             "cpad inp 0 200f",
             f"rref inm ref {VREF_SOURCE}",
             f"cdecouple inm 0 {VREF_DECOUPLING}",
             f"vref ref 0 {level}"]
    for bit in range(spice.TRIM_BITS):
        bits = [vdd if (code >> bit) & 1 else 0.0 for code in range(CODES)]
        lines += [f"vcode{bit} codesrc{bit} 0 pwl({held(bits)})",
                  f"xcode{bit} ocode{bit} codesrc{bit} vdd vss sg13g2_buf_1"]
    lines += ["xslicer inp inm clk " + " ".join(f"ocode{bit}" for bit in range(spice.TRIM_BITS)) + " q qb vdd vss slicer",
              "cq q 0 5f",
              "cqb qb 0 5f"]

    # Keep a table on a grid of an eighth of a period, enough to read inputs and decisions at fixed phases
    lines += [".control", "save v(clk) v(q) v(qb) v(inp) v(inm)", f"tran {PERIOD / GRID:.6g} {end:.6g} 0 {MAX_STEP}",
              "linearize", "wrdata round.txt v(clk) v(q) v(qb) v(inp) v(inm)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_round(table, vdd):
    """Return every code's input difference an eighth of a period before its read edge, its decision and whether
    the decision had settled.

    The clock must be low ahead of every edge and high a quarter period after it, or the round fails.
    """
    time = table[:, 0]
    clock, q, qb, inp, inm = (table[:, 2 * column + 1] for column in range(5))
    instants = START + np.arange(edges()) * PERIOD
    if time[-1] < instants[-1] + 0.85 * PERIOD:
        raise ValueError("the round ends before its last decision")
    low = np.interp(instants - PERIOD / 8, time, clock)
    high = np.interp(instants + PERIOD / 4, time, clock)
    if np.any(low > 0.2 * vdd) or np.any(high < 0.8 * vdd):
        raise ValueError("the slicer clock does not toggle at every edge")
    read = instants[read_edges()]
    differences = np.interp(read - PERIOD / 8, time, inp) - np.interp(read - PERIOD / 8, time, inm)
    return (differences, *read_decisions(time, q, qb, read + 0.8 * PERIOD, vdd))


def steps(trips):
    """Return the step from every code to the next, and whether every step rises."""
    trips = np.asarray(trips, dtype=float)
    if trips.ndim != 1 or trips.size < 2 or not np.all(np.isfinite(trips)):
        raise ValueError(f"a trim table needs two or more finite trips, got {trips}")
    rises = np.diff(trips)
    return rises, bool(np.all(rises > 0))


def main():
    context = spice.bench_context("slicer_trim", ["slicer"])
    folder = context.folder
    vdd = context.vdd
    print(f"slicer trim bench at {context.corner}, Vref {LEVEL} V, codes 0 to {CODES - 1}, bisection in {ROUNDS} "
          f"rounds from +-{SPAN * 1e3:.0f} mV about 3 mV a step", flush=True)

    # Bisect every code's trip, each round one run through all codes
    # Bisection replaces the offset bench's slow ramps, which took more than 14 CPU minutes a corner on 32
    # slicers. Each try is corrected by how far the pad sat from the last one, so the measured inputs halve
    # the brackets.
    first_low = np.array([nominal_trip(code) - SPAN for code in range(CODES)])
    first_high = first_low + 2 * SPAN
    low, high = first_low.copy(), first_high.copy()
    drift = np.zeros(CODES)
    for step in range(ROUNDS):
        tries = (low + high) / 2 - drift
        spice.run(deck(context, tries), folder)
        differences, decided, clean = read_round(read_table(folder / "round.txt", 5), vdd)
        drift = differences - tries
        low, high = narrow(low, high, differences, decided)
        print(f"round {step + 1} of {ROUNDS}: brackets {np.max(high - low) * 1e3:.3f} mV wide, "
              f"{np.count_nonzero(~clean)} codes still resolving when read", flush=True)
    trips = bracketed(low, high, first_low, first_high)

    # Report the table and its steps
    rises, monotonic = steps(trips)
    for code, trip in enumerate(trips):
        after = f", step to the next {rises[code] * 1e3:.3f} mV" if code < CODES - 1 else ""
        print(f"code {code:2d}: trip {trip * 1e3:+8.3f} mV{after}")
    print(f"trip_code0_mv = {trips[0] * 1e3:.2f}")
    print(f"trip_code16_mv = {trips[spice.TRIM_MID] * 1e3:.2f}")
    print(f"trip_code31_mv = {trips[-1] * 1e3:.2f}")
    print(f"step_min_mv = {np.min(rises) * 1e3:.3f}")
    print(f"step_max_mv = {np.max(rises) * 1e3:.3f}")
    print(f"trim_monotonic = {int(monotonic)}")


if __name__ == "__main__":
    main()

"""Slicer input-referred offset"""

import numpy as np

from benches import spice
from benches.measure import crossings
from benches.slicer import TERMINATION, VREF_DECOUPLING, VREF_SOURCE
from benches.spice import read_table

LEVELS = [1.08, 0.84, 0.60]
PERIOD = 1.25e-9
START = 0.5e-9
HOLD = 4
STEPS = 40
COARSE_SPAN = 100e-3
FINE_SPAN = 10e-3
LEAD = 50e-12
VECTORS = 5
UNDECIDED = -1

# Cap the step at 20 ps and tighten reltol to 1e-4. With the default reltol, the trip of the 1.08 V slicer
# of mismatch sample 7 moved by 1.2 mV at this cap. With both, it stays within 0.01 mV of a run capped at 5 ps.
MAX_STEP = "20p"
OPTIONS = ".options reltol=1e-4"


def timeline():
    """Return the number of clock edges in one pass and the instant of its turn, halfway along the upper hold."""
    return 3 * HOLD + 2 * STEPS, START + (HOLD + STEPS + HOLD / 2 - 0.5) * PERIOD


def sweep_points():
    """Return the PWL points (time, volts) of the sweep from -1 to 1 V and back: hold, up, hold, down, hold.

    The down ramp starts half a period later in its cycle than the up ramp, so its decisions fall halfway
    between those of the up ramp. With little hysteresis, the mean of the two trips then resolves a quarter step.
    """
    edges, _ = timeline()
    rise = START + (HOLD - 0.5) * PERIOD
    fall = START + (2 * HOLD + STEPS) * PERIOD
    times = [0.0, rise, rise + STEPS * PERIOD, fall, fall + STEPS * PERIOD, START + edges * PERIOD]
    return list(zip(times, [-1.0, -1.0, 1.0, 1.0, -1.0, -1.0]))


def window():
    """Return the start and end of the coarse pass's count of ones, both in the lower holds."""
    edges, _ = timeline()
    return START + (HOLD - 0.5) * PERIOD, START + (edges - 0.5) * PERIOD


def placement():
    """Return the terms (a, b) of the fine pass's centre, a - b * f, for a coarse pass high for a fraction f.

    A mean trip one coarse step higher leaves one decision fewer at 1 on each ramp, so the trip falls
    linearly with the time that q is high. The window starts and ends in holds at 0, so the clock-to-q
    only moves that time and leaves it whole.
    """
    step = 2 * COARSE_SPAN / STEPS
    begin, end = window()
    return step * (STEPS + HOLD + 0.5) / 2, step * (end - begin) / PERIOD / 2


def deck(context):
    """Build one slicer on each Vref level and run a coarse pass, then a fine pass centred on its trip."""
    vdd = context.vdd
    edges, _ = timeline()
    end = START + (edges + 0.5) * PERIOD
    begin, finish = window()
    first, second = placement()
    points = " ".join(f"{time:.6g} {volts:g}" for time, volts in sweep_points())
    lines = [context.head("slicer input-referred offset"),
             f".include {spice.STDCELLS}",
             OPTIONS,
             "vdd vdd 0 {vdd}",
             "vss vss 0 0",
             f"vclk clksrc 0 pulse(0 {{vdd}} {START - 10e-12:.6g} 20p 20p {PERIOD / 2 - 20e-12:.6g} {PERIOD:.6g})",
             f"vsweep sweep 0 pwl({points})"]

    # Place each slicer with its ramp at the pad and its Vref through the source resistance
    for index, level in enumerate(LEVELS):
        lines += [f"xclk{index} clk{index} clksrc vdd vss sg13g2_buf_4",
                  f"cwclk{index} clk{index} 0 10f",
                  f"vcentre{index} centre{index} 0 {level}",
                  f"esweep{index} ramp{index} centre{index} sweep 0 {COARSE_SPAN}",
                  f"rdata{index} ramp{index} inp{index} {TERMINATION}",
                  f"cpad{index} inp{index} 0 200f",
                  f"rref{index} inm{index} ref{index} {VREF_SOURCE}",
                  f"cdecouple{index} inm{index} 0 {VREF_DECOUPLING}",
                  f"vref{index} ref{index} 0 {level}",
                  f"xslicer{index} inp{index} inm{index} clk{index} q{index} qb{index} vdd vss slicer",
                  f"cq{index} q{index} 0 5f",
                  f"cqb{index} qb{index} 0 5f"]
    probes = " ".join(f"v(clk{index}) v(q{index}) v(qb{index}) v(inp{index}) v(inm{index})"
                      for index in range(len(LEVELS)))

    # Centre the fine pass on the coarse trip in the same session, so every device keeps its mismatch
    lines += [".control", f"tran 1p {end:.6g} 0 {MAX_STEP}", f"wrdata coarse.txt {probes}"]
    for index, level in enumerate(LEVELS):
        lines += [f"meas tran high{index} avg v(q{index}) from={begin:.6g} to={finish:.6g}",
                  f"let centre{index} = {level} + {first:.6g} - {second:.6g} * high{index} / {vdd}",
                  f"alter vcentre{index} dc = centre{index}",
                  f"alter esweep{index} gain = {FINE_SPAN}"]
    lines += [f"tran 1p {end:.6g} 0 {MAX_STEP}", f"wrdata fine.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decisions(time, clock, q, qb, inp, inm, vdd):
    """Return the input difference just ahead of every rising clock edge and the decision taken there.

    A decision is read 0.9 of a period after its edge as 1 or 0 where both outputs sit near their rails,
    and as UNDECIDED where they do not.
    """
    edges = crossings(time, clock, vdd / 2, "rising")
    edges = edges[(edges - LEAD > time[0]) & (edges + 0.9 * PERIOD < time[-1])]
    if not edges.size:
        raise ValueError("no complete clock period in the run")

    # Read the inputs ahead of the edge, before its kickback reaches them
    difference = np.interp(edges - LEAD, time, inp) - np.interp(edges - LEAD, time, inm)

    # Judge each decision late in its period
    high = np.interp(edges + 0.9 * PERIOD, time, q)
    low = np.interp(edges + 0.9 * PERIOD, time, qb)
    one = (high > 0.8 * vdd) & (low < 0.2 * vdd)
    zero = (high < 0.2 * vdd) & (low > 0.8 * vdd)
    return edges, difference, np.where(one, 1, np.where(zero, 0, UNDECIDED))


def trip(difference, decided, rising):
    """Return the input difference where the decisions of one ramp flip.

    The trip lies halfway between the last decision on the starting side and the first on the far side,
    which is the middle of the band where the decisions chatter, if they do. An undecided edge is
    accepted only inside that band.
    """
    difference = np.asarray(difference, dtype=float)
    decided = np.asarray(decided)
    if difference.ndim != 1 or difference.shape != decided.shape or difference.size < 2:
        raise ValueError("a ramp needs matching difference and decision arrays of two or more edges")
    if not np.all(np.isfinite(difference)):
        raise ValueError("the input difference is not finite")
    if decided.dtype != bool and not np.issubdtype(decided.dtype, np.integer):
        raise ValueError("decisions must be booleans or integers")
    decided = decided.astype(int)
    if np.any((decided != 0) & (decided != 1) & (decided != UNDECIDED)):
        raise ValueError("decisions must be 1, 0 or undecided")
    if (difference[-1] > difference[0]) != rising:
        raise ValueError(f"the input does not ramp {'up' if rising else 'down'}")

    # Find the band between the two sides among the clean decisions
    target = int(rising)
    known = np.nonzero(decided != UNDECIDED)[0]
    if known.size < 2 or decided[known[0]] == target or decided[known[-1]] != target:
        raise ValueError(f"no trip point on the {'up' if rising else 'down'} ramp between "
                         f"{difference[0] * 1e3:.1f} and {difference[-1] * 1e3:.1f} mV")
    first = known[decided[known] == target][0]
    last = known[decided[known] != target][-1]
    low, high = sorted((first, last))
    stray = np.nonzero(decided == UNDECIDED)[0]
    if np.any((stray < low) | (stray > high)):
        raise ValueError(f"undecided output away from the trip, at {difference[stray[0]] * 1e3:.2f} mV")
    return (difference[first] + difference[last]) / 2


def offset(edges, difference, decided, turn):
    """Return the up trip, the down trip and their mean, splitting the ramps at the turn instant."""
    edges = np.asarray(edges, dtype=float)
    up = edges < turn
    down = ~up
    if np.count_nonzero(up) < 2 or np.count_nonzero(down) < 2:
        raise ValueError("the turn leaves a ramp with fewer than two edges")
    rise = trip(np.asarray(difference)[up], np.asarray(decided)[up], True)
    fall = trip(np.asarray(difference)[down], np.asarray(decided)[down], False)

    # Average both trips, which cancels the hysteresis and the ramp's travel in the decision delay
    return rise, fall, (rise + fall) / 2


def measure(table, index, vdd):
    """Return the up trip, down trip, offset and undecided edges of one slicer in one pass's table."""
    edges, turn = timeline()
    time = table[:, 0]
    clock, q, qb, inp, inm = (table[:, 2 * (VECTORS * index + column) + 1] for column in range(VECTORS))
    instants, difference, decided = decisions(time, clock, q, qb, inp, inm, vdd)
    if instants.size != edges:
        raise ValueError(f"{instants.size} clock edges, expected {edges}")
    return *offset(instants, difference, decided, turn), int(np.count_nonzero(decided == UNDECIDED))


def worst(values):
    """Return the value farthest from zero, keeping its sign; the first of equal magnitudes wins."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not values.size or not np.all(np.isfinite(values)):
        raise ValueError(f"no finite offsets to choose from: {values}")
    return float(values[np.argmax(np.abs(values))])


def main():
    context = spice.bench_context("slicer", ["slicer"])
    folder = context.folder
    vdd = context.vdd
    edges, _ = timeline()
    print(f"slicer offset bench at {context.corner}, Vref {LEVELS} V, {edges} decisions a pass, coarse pass "
          f"+-{COARSE_SPAN * 1e3:.0f} mV, fine pass +-{FINE_SPAN * 1e3:.0f} mV "
          f"in {2 * FINE_SPAN / STEPS * 1e3:.2f} mV steps", flush=True)

    # Run both passes on all three slicers in one deck
    spice.run(deck(context), folder)
    coarse = read_table(folder / "coarse.txt", VECTORS * len(LEVELS))
    fine = read_table(folder / "fine.txt", VECTORS * len(LEVELS))

    # Find both trips of every slicer and check them against the coarse pass
    results = []
    for index, level in enumerate(LEVELS):
        _, _, rough, unsettled = measure(coarse, index, vdd)
        rise, fall, value, undecided = measure(fine, index, vdd)
        if abs(value - rough) > 2 * COARSE_SPAN / STEPS:
            raise RuntimeError(f"level {level:.2f} V: the fine pass found {value * 1e3:.2f} mV, "
                               f"the coarse pass {rough * 1e3:.2f} mV")
        print(f"level {level:.2f} V: up {rise * 1e3:.2f} mV, down {fall * 1e3:.2f} mV, "
              f"offset {value * 1e3:.2f} mV (coarse {rough * 1e3:.2f} mV), "
              f"undecided edges {unsettled} coarse and {undecided} fine", flush=True)
        results.append(value)

    # Print the worst slicer alone, because a three-sigma row takes one value a sample
    print(f"offset_mv = {worst(results) * 1e3:.2f}")


if __name__ == "__main__":
    main()

"""Slicer input-referred offset"""

import resource

import numpy as np

from benches import offset_search, spice
from benches.slicer import TERMINATION, VREF_DECOUPLING, VREF_SOURCE

SLICERS = ["rh", "rm", "rl", "fh", "fm", "fl"]
SLICER_LEVELS = {"h": 1.08, "m": 0.84, "l": 0.60}
TRIM_CODES = 1 << spice.TRIM_BITS
NOMINAL_STEP = 3e-3
DRIFT_STEPS = 3
BISECT_STEPS = 12
BISECT_SPAN = 100e-3
BISECT_CYCLES = 2
PERIOD = 1.25e-9
START = 0.5e-9

# Cap the step at 20 ps and tighten reltol to 1e-4. Under the default reltol, the first-cut slicer's trip
# moved by 1.2 mV in one mismatch sample, and with both it stayed within 0.01 mV of a run capped at 5 ps.
MAX_STEP = "20p"
OPTIONS = ".options reltol=1e-4"


def nominal_trip(code):
    """Return the trip that the trim is designed for at this code, the centre of its search window."""
    return (int(code) - spice.TRIM_MID) * NOMINAL_STEP


def worst(values):
    """Return the value farthest from zero, keeping its sign; the first of equal magnitudes wins."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not values.size or not np.all(np.isfinite(values)):
        raise ValueError(f"no finite offsets to choose from: {values}")
    return float(values[np.argmax(np.abs(values))])


def bisection_deck(context, levels, settings):
    """Build one slicer on each Vref level and, for each setting of their trim codes, bisect every slicer's
    trip with its pin held at a DC level, one short transient a step.

    Each transient starts from the operating point with the clock low and reads the second decision, so no
    decision carries over from the step before. Every setting runs in the same session, and a later deck
    that differs only in the values of its sources draws the same mismatch, because the kit draws it per
    device in the netlist's order.
    """
    vdd = context.vdd
    settings = [list(codes) for codes in settings]
    if not settings or any(len(codes) != len(levels) for codes in settings):
        raise ValueError(f"every trim setting needs one code for each of the {len(levels)} slicers")
    lines = [context.head("slicer input-referred offset"),
             f".include {spice.STDCELLS}",
             OPTIONS,
             "vdd vdd 0 {vdd}",
             "vss vss 0 0",
             f"vclk clksrc 0 pulse(0 {{vdd}} {START - 10e-12:.6g} 20p 20p {PERIOD / 2 - 20e-12:.6g} {PERIOD:.6g})"]

    # Place each slicer with its pin through the termination's source, its Vref through the ladder's
    for index, level in enumerate(levels):
        code = settings[0][index]
        trim = " ".join(f"trim{index}_{bit}" for bit in range(spice.TRIM_BITS))
        lines += [f"xclk{index} clk{index} clksrc vdd vss sg13g2_buf_4",
                  f"cwclk{index} clk{index} 0 10f",
                  f"vpin{index} drive{index} 0 {level + nominal_trip(code):.6f}",
                  f"rdata{index} drive{index} inp{index} {TERMINATION}",
                  f"cpad{index} inp{index} 0 200f",
                  f"rref{index} inm{index} ref{index} {VREF_SOURCE}",
                  f"cdecouple{index} inm{index} 0 {VREF_DECOUPLING}",
                  f"vref{index} ref{index} 0 {level}",
                  f"xslicer{index} inp{index} inm{index} clk{index} {trim} q{index} qb{index} vdd vss slicer",
                  f"cq{index} q{index} 0 5f",
                  f"cqb{index} qb{index} 0 5f"]
        lines += [f"vtrim{index}_{bit} trim{index}_{bit} 0 {vdd if (code >> bit) & 1 else 0:g}"
                  for bit in range(spice.TRIM_BITS)]

    # Halve each slicer's window around its code's nominal trip, a decision of 1 moving the top down
    read = START + (BISECT_CYCLES - 1) * PERIOD + 0.9 * PERIOD
    end = read + 0.05 * PERIOD
    lines.append(".control")
    for number, codes in enumerate(settings):
        for index, (level, code) in enumerate(zip(levels, codes)):
            if number:
                lines += [f"alter vtrim{index}_{bit} dc = {vdd if (code >> bit) & 1 else 0:g}"
                          for bit in range(spice.TRIM_BITS)]
            centre = level + nominal_trip(code)
            lines += [f"let low{index} = {centre - BISECT_SPAN:.6f}", f"let high{index} = {centre + BISECT_SPAN:.6f}",
                      f"let undecided{index} = 0"]
        for _ in range(BISECT_STEPS):
            for index in range(len(levels)):
                lines += [f"let middle{index} = (low{index} + high{index}) / 2",
                          f"alter vpin{index} dc = middle{index}"]
            lines.append(f"tran 1p {end:.6g} 0 {MAX_STEP}")
            for index in range(len(levels)):
                lines += [f"meas tran q{index} find v(q{index}) at={read:.6g}",
                          f"meas tran qb{index} find v(qb{index}) at={read:.6g}",
                          f"if abs(q{index} - qb{index}) < {0.6 * vdd:.6g}",
                          f"let undecided{index} = undecided{index} + 1",
                          "end",
                          f"if q{index} > qb{index}",
                          f"let high{index} = middle{index}",
                          "else",
                          f"let low{index} = middle{index}",
                          "end"]
        for index, level in enumerate(levels):
            lines += [f"let trip{index} = (low{index} + high{index}) / 2 - {level}",
                      f"echo setting{number}_trip{index} = $&trip{index}",
                      f"echo setting{number}_undecided{index} = $&undecided{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bisected(values, number, count):
    """Return the trips and undecided counts of one setting's slicers from the deck's echoed figures.

    A trip within two final windows of either end of the search lies outside it, so it fails.
    """
    trips, undecided = [], []
    resolution = 2 * BISECT_SPAN / 2 ** BISECT_STEPS
    for index in range(count):
        trip = values.get(f"setting{number}_trip{index}")
        stuck = values.get(f"setting{number}_undecided{index}")
        if trip is None or stuck is None:
            raise ValueError(f"setting {number}, slicer {index}: the deck printed no trip")
        if not np.isfinite(trip):
            raise ValueError(f"setting {number}, slicer {index}: trip {trip} is not finite")
        trips.append(float(trip))
        undecided.append(int(stuck))
    return trips, undecided, resolution


def trips(context, folder, levels, settings, name):
    """Run the slicers through every trim setting in one session and return their offsets, a list a setting."""
    folder = spice.prepare(folder)
    log = spice.run(bisection_deck(context, levels, settings), folder, name=f"{name}.sp")
    values = spice.measures(log)
    results = []
    for number, codes in enumerate(settings):
        found, undecided, resolution = bisected(values, number, len(levels))
        for index, (level, code, value, stuck) in enumerate(zip(levels, codes, found, undecided)):
            if abs(value - nominal_trip(code)) > BISECT_SPAN - 2 * resolution:
                raise RuntimeError(f"{name}, slicer {index} at code {code}: the trip lies outside the search, "
                                   f"{value * 1e3:.2f} mV against {nominal_trip(code) * 1e3:.1f} "
                                   f"+-{BISECT_SPAN * 1e3:.0f} mV")
            print(f"{name}: {level:.2f} V slicer {index} at code {code}: offset {value * 1e3:.3f} mV "
                  f"(+-{resolution / 2 * 1e3:.3f} mV), {stuck} undecided of {BISECT_STEPS} steps", flush=True)
        results.append(found)
    return results


def trim_tables(low, high):
    """Return each slicer's offset at code 0 and its mean step from its offsets at both ends of the trim."""
    tables = []
    for first, last in zip(low, high):
        step = (last - first) / (TRIM_CODES - 1)
        if not np.isfinite(step) or step <= 0:
            raise ValueError(f"the trim does not raise the trip: {first * 1e3:.2f} mV at code 0, "
                             f"{last * 1e3:.2f} mV at code {TRIM_CODES - 1}")
        tables.append((float(first), float(step)))
    return tables


def predicted(table, code):
    """Return the offset that a trim table gives at a code."""
    first, step = table
    return first + step * code


def cpu_minutes():
    """Return the CPU time of this bench and its simulations so far, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main():
    context = spice.bench_context("slicer", ["slicer"])
    folder = context.folder
    levels = [SLICER_LEVELS[name[1]] for name in SLICERS]
    print(f"slicer offset bench at {context.corner}, slicers {', '.join(SLICERS)} on Vref "
          f"{', '.join(f'{level:.2f}' for level in levels)} V, each trip bisected in {BISECT_STEPS} steps "
          f"over +-{BISECT_SPAN * 1e3:.0f} mV around its code's nominal trip", flush=True)

    # Measure the trim table of every slicer at both ends of its range
    ends = [[0] * len(SLICERS), [TRIM_CODES - 1] * len(SLICERS)]
    low, high = trips(context, folder / "table", levels, ends, "table")
    tables = trim_tables(low, high)
    for name, (first, step) in zip(SLICERS, tables):
        print(f"trim table {name}: {first * 1e3:.2f} mV at code 0, step {step * 1e3:.3f} mV", flush=True)

    # Search the codes with the logic on the model
    found = offset_search.offset_search(dict(zip(SLICERS, tables)), folder / "search")
    codes = [int(found["codes"][name]) for name in SLICERS]
    print(f"offset search: codes {dict(zip(SLICERS, codes))}, range flag {found['range_flag']}, "
          f"{found['clocks']} word clocks", flush=True)

    # Measure every slicer at its found code, in a deck that differs from the table's only in source values
    offsets = trips(context, folder / "found", levels, [codes], "found")[0]
    for name, table, code, value in zip(SLICERS, tables, codes, offsets):
        expected = predicted(table, code)
        print(f"slicer {name}: code {code}, offset {value * 1e3:.2f} mV, table gives {expected * 1e3:.2f} mV",
              flush=True)
        if abs(value - expected) > DRIFT_STEPS * table[1]:
            raise RuntimeError(f"slicer {name}: {value * 1e3:.2f} mV at code {code} is more than {DRIFT_STEPS} "
                               f"steps from its table's {expected * 1e3:.2f} mV, so the decks did not share "
                               f"the mismatch or the trim is not linear")

    # Print the worst slicer alone, because a three-sigma row takes one value a sample
    for name, code in zip(SLICERS, codes):
        print(f"code_{name} = {code}")
    print(f"search_clocks = {found['clocks']}")
    print(f"range_flag = {int(found['range_flag'])}")
    print(f"offset_mv = {worst(offsets) * 1e3:.2f}")
    print(f"cpu_minutes: {cpu_minutes():.1f}")


if __name__ == "__main__":
    main()

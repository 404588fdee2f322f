"""Slicer input-referred offset"""

import re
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
START = 0.1e-9
READ_PHASE = 0.7

# Search each trip first over a window of part of the full search's grid: +-25 mV around the nominal trip,
# or around the first setting's trip moved by the nominal trim, and +-6.25 mV around the trim table's
# prediction at a found code. A trip inside such a window ends on the same final window as the full search.
NARROW_STEPS = 10
FOUND_STEPS = 8

# Cap the step at 20 ps and tighten reltol to 1e-4. Under the default reltol, the first-cut slicer's trip
# moved by 1.2 mV in one mismatch sample, and with both it stayed within 0.01 mV of a run capped at 5 ps.
# Plain Newton from zero never finds the operating point, so a first run of each deck goes straight to
# dynamic gmin stepping (noopiter), and the deck's transients start plain Newton from its node voltages.
MAX_STEP = "20p"
OPTIONS = ".options reltol=1e-4"
SEED_OPTIONS = ".options reltol=1e-4 noopiter"


def nominal_trip(code):
    """Return the trip that the trim is designed for at this code, the centre of its full search."""
    return (int(code) - spice.TRIM_MID) * NOMINAL_STEP


def worst(values):
    """Return the value farthest from zero, keeping its sign; the first of equal magnitudes wins."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not values.size or not np.all(np.isfinite(values)):
        raise ValueError(f"no finite offsets to choose from: {values}")
    return float(values[np.argmax(np.abs(values))])


def resolution():
    """Return the width of the full search's final window (V)."""
    return 2 * BISECT_SPAN / 2 ** BISECT_STEPS


def full_window(level, code):
    """Return the pin levels (V) that bound the full search at this code, as the deck prints them."""
    centre = level + nominal_trip(code)
    return float(f"{centre - BISECT_SPAN:.6f}"), float(f"{centre + BISECT_SPAN:.6f}")


def grid_window(level, code, guess, steps):
    """Return the pin levels (V) that bound 2**steps final windows of the full search, centred on a guessed
    offset (V) and kept inside the full search.

    The edges lie on the full search's grid, so a bisection of this window decides at the same pin levels
    around the trip as the full search does.
    """
    if not 1 <= steps <= BISECT_STEPS:
        raise ValueError(f"a search takes 1 to {BISECT_STEPS} steps, not {steps}")
    if not np.isfinite(guess):
        raise ValueError(f"guessed offset {guess} is not finite")
    low, high = full_window(level, code)
    width = (high - low) / 2 ** BISECT_STEPS
    cells = 2 ** steps
    first = int(round((level + guess - low) / width)) - cells // 2
    first = min(max(first, 0), 2 ** BISECT_STEPS - cells)
    return low + first * width, low + (first + cells) * width


def netlist(context, levels, codes, seeds=None):
    """Return the deck's lines up to its control block: one slicer on each Vref level at its trim code, and
    seeds (node voltages) for its operating points when given.

    A deck that differs only in the values of its sources and seeds draws the same mismatch, because the kit
    draws it per device in the netlist's order.
    """
    vdd = context.vdd
    codes = list(codes)
    if len(codes) != len(levels):
        raise ValueError(f"every one of the {len(levels)} slicers needs a trim code")
    lines = [context.head("slicer input-referred offset"),
             f".include {spice.STDCELLS}",
             OPTIONS if seeds else SEED_OPTIONS,
             "vdd vdd 0 {vdd}",
             "vss vss 0 0",
             f"vclk clksrc 0 pulse(0 {{vdd}} {START - 10e-12:.6g} 20p 20p {PERIOD / 2 - 20e-12:.6g} {PERIOD:.6g})"]

    # Place each slicer with its pin through the termination's source, its Vref through the ladder's
    for index, (level, code) in enumerate(zip(levels, codes)):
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
    lines += [f".nodeset v({node})={volts:.7g}" for node, volts in (seeds or {}).items()]
    return lines


def seed_deck(context, levels, codes, pins):
    """Build the slicers at their codes with each pin at a level (V) and print every node of the operating point."""
    if len(pins) != len(levels):
        raise ValueError(f"every one of the {len(levels)} slicers needs a pin level")
    lines = netlist(context, levels, codes) + [".control"]
    lines += [f"alter vpin{index} dc = {pin:.15g}" for index, pin in enumerate(pins)]
    lines += ["op", "print all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def seeded(log, count):
    """Return the node voltages of a printed operating point, checking that every slicer's outputs are there."""
    seeds = {}
    for node, text in re.findall(r"^([A-Za-z]\w*(?:\.\w+)*) = (\S+)$", log, re.M):
        try:
            volts = float(text)
        except ValueError:
            raise ValueError(f"node {node} = {text!r} is not a voltage") from None
        if not np.isfinite(volts):
            raise ValueError(f"node {node} = {text} is not finite")
        seeds[node] = volts
    missing = [node for index in range(count) for node in (f"q{index}", f"qb{index}") if node not in seeds]
    if missing:
        raise ValueError(f"the operating point printed no {', '.join(missing)}")
    return seeds


def bisection_deck(context, levels, codes, windows, steps, seeds=None):
    """Build one slicer on each Vref level at its trim code and bisect every slicer's trip within its window,
    with its pin held at a DC level, one short transient a step.

    Each transient starts from the operating point with the clock low and reads the second decision, so no
    decision carries over from the step before.
    """
    vdd = context.vdd
    if len(windows) != len(levels):
        raise ValueError(f"every one of the {len(levels)} slicers needs a window")
    if any(not low < high for low, high in windows):
        raise ValueError(f"a window's bottom must lie below its top: {windows}")
    lines = netlist(context, levels, codes, seeds)

    # Read each decision after the clock has fallen, while the output latch holds it
    read = START + (BISECT_CYCLES - 1) * PERIOD + READ_PHASE * PERIOD
    end = read + 0.05 * PERIOD
    lines.append(".control")
    for index, (low, high) in enumerate(windows):
        lines += [f"let low{index} = {low:.15g}", f"let high{index} = {high:.15g}", f"let undecided{index} = 0"]

    # Halve each slicer's window, a decision of 1 moving the top down
    for _ in range(steps):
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
                  f"echo trip{index} = $&trip{index}",
                  f"echo undecided{index} = $&undecided{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bisected(values, count):
    """Return the trips and undecided counts of the slicers from the deck's echoed figures."""
    trips, undecided = [], []
    for index in range(count):
        trip = values.get(f"trip{index}")
        stuck = values.get(f"undecided{index}")
        if trip is None or stuck is None:
            raise ValueError(f"slicer {index}: the deck printed no trip")
        if not np.isfinite(trip) or not np.isfinite(stuck):
            raise ValueError(f"slicer {index}: trip {trip} or undecided count {stuck} is not finite")
        trips.append(float(trip))
        undecided.append(int(stuck))
    return trips, undecided


def at_end(level, trip, window):
    """Return whether a trip lies within two final windows of either end of its window, so maybe outside it."""
    low, high = window
    return not low + 2 * resolution() <= level + trip <= high - 2 * resolution()


def bisect(context, folder, levels, codes, windows, steps, seeds, name):
    """Run one bisection deck and return the trips and undecided counts, noting operating points that the
    seeds did not carry."""
    log = spice.run(bisection_deck(context, levels, codes, windows, steps, seeds), folder, name=f"{name}.sp")
    fallbacks = log.count("Starting dynamic gmin stepping")
    if fallbacks:
        print(f"{name}: {fallbacks} of {steps} operating points fell back to gmin stepping", flush=True)
    return bisected(spice.measures(log), len(levels))


def search(context, folder, levels, codes, guesses, steps, name):
    """Return the slicers' offsets at these codes, bisected around the guessed offsets and, where a trip ends
    at its window's end, again over the full search."""
    windows = [grid_window(level, code, guess, steps) for level, code, guess in zip(levels, codes, guesses)]

    # Seed the deck's operating points with the one at the windows' centres
    pins = [(low + high) / 2 for low, high in windows]
    log = spice.run(seed_deck(context, levels, codes, pins), folder, name=f"{name}_op.sp")
    seeds = seeded(log, len(levels))

    found, undecided = bisect(context, folder, levels, codes, windows, steps, seeds, name)
    ends = [index for index, (level, value, window) in enumerate(zip(levels, found, windows))
            if at_end(level, value, window)]

    # Search every slicer again over the full search when one ended at its window's end
    if ends and steps < BISECT_STEPS:
        print(f"{name}: slicers {ends} ended at their windows' ends, so all are searched over "
              f"+-{BISECT_SPAN * 1e3:.0f} mV", flush=True)
        steps = BISECT_STEPS
        windows = [full_window(level, code) for level, code in zip(levels, codes)]
        found, undecided = bisect(context, folder, levels, codes, windows, steps, seeds, f"{name}_full")
        ends = [index for index, (level, value, window) in enumerate(zip(levels, found, windows))
                if at_end(level, value, window)]
    if ends:
        index = ends[0]
        raise RuntimeError(f"{name}, slicer {index} at code {codes[index]}: the trip lies outside the search, "
                           f"{found[index] * 1e3:.2f} mV against {nominal_trip(codes[index]) * 1e3:.1f} "
                           f"+-{BISECT_SPAN * 1e3:.0f} mV")
    for index, (level, code, value, stuck) in enumerate(zip(levels, codes, found, undecided)):
        print(f"{name}: {level:.2f} V slicer {index} at code {code}: offset {value * 1e3:.3f} mV "
              f"(+-{resolution() / 2 * 1e3:.3f} mV), {stuck} undecided of {steps} steps", flush=True)
    return found


def trips(context, folder, levels, settings, name, guesses=None, steps=NARROW_STEPS):
    """Run the slicers through every trim setting, one session a setting, and return their offsets, a list a
    setting.

    The first setting's windows are centred on guesses (offsets, V), by default the nominal trips, and every
    later setting's on the first setting's offsets moved by the nominal trim between the codes.
    """
    folder = spice.prepare(folder)
    settings = [list(codes) for codes in settings]
    if not settings or any(len(codes) != len(levels) for codes in settings):
        raise ValueError(f"every trim setting needs one code for each of the {len(levels)} slicers")
    if guesses is None:
        guesses = [nominal_trip(code) for code in settings[0]]
    if len(guesses) != len(levels):
        raise ValueError(f"every one of the {len(levels)} slicers needs a guessed offset")
    results = []
    for number, codes in enumerate(settings):
        if number:
            guesses = [offset + nominal_trip(code) - nominal_trip(first)
                       for offset, code, first in zip(results[0], codes, settings[0])]
        results.append(search(context, folder, levels, codes, guesses, steps, f"{name}{number}"))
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
          f"{', '.join(f'{level:.2f}' for level in levels)} V, each trip bisected to "
          f"{resolution() * 1e3:.3f} mV within +-{BISECT_SPAN * 1e3:.0f} mV of its code's nominal trip", flush=True)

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
    predictions = [predicted(table, code) for table, code in zip(tables, codes)]
    offsets = trips(context, folder / "found", levels, [codes], "found", guesses=predictions, steps=FOUND_STEPS)[0]
    for name, table, code, value, expected in zip(SLICERS, tables, codes, offsets, predictions):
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

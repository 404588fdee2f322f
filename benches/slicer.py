"""Slicer decisions, clock-to-q and kickback"""

import numpy as np

from benches import spice
from benches.spice import read_table

LEVELS = [0.55, 0.60, 0.84, 1.08, 1.15]
CODES = [0, spice.TRIM_MID, (1 << spice.TRIM_BITS) - 1]
PATTERN = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0]
PERIOD = 1.25e-9
START = 0.5e-9
STEP_MV = 5.0
LOWEST_VREF = 0.57
TERMINATION = 60.0
VREF_SOURCE = 2000.0
VREF_DECOUPLING = "5p"
MAX_STEP = "10p"

# Supply ramp from 0 V, clock held low as through idle; q and qb are left out, because the latch has two states
RAMP_TIME = 1e-6
RAMP_HOLD = 0.5e-6
RAMP_LEVELS = [0.57, 0.84, 1.08]
RAMP_INPUT = 35e-3
BIAS_NODES = ["nbu", "nb", "pb", "tailn", "tailnp", "tailp", "xp", "xm", "dpp", "dpm",
              "ts0", "ts1", "ts2", "ts3", "ts4", "tsf"]
SETTLE_LIMIT = 1e-3

# Trip search at the end codes
NOMINAL_STEP = 3e-3
SEARCH_SPAN = 24e-3
SEARCH_ROUNDS = 6
SEARCH_EDGES = 1


def nominal_trip(code):
    """Return the trip that the trim is designed to give at this code, 3 mV a step from code 16."""
    return NOMINAL_STEP * (code - spice.TRIM_MID)


def narrow(low, high, differences, decided, unit=("mV", 1e3)):
    """Return the brackets after one round of a bisection of the trip, one bracket per slicer.

    A decision of 1 at an input difference puts the trip below it, and a 0 puts it above. A decision that
    falls outside its bracket contradicts an earlier one, and fails. The unit names and scales the values in
    that message.
    """
    low, high = np.array(low, dtype=float), np.array(high, dtype=float)
    differences = np.asarray(differences, dtype=float)
    decided = np.asarray(decided)
    if not low.shape == high.shape == differences.shape == decided.shape or low.ndim != 1:
        raise ValueError("brackets, inputs and decisions must be one value per slicer")
    if not np.all(np.isfinite(differences)) or np.any(low >= high):
        raise ValueError("the inputs are not finite or a bracket is empty")
    if np.any((decided != 0) & (decided != 1)):
        raise ValueError("a decision of the search is neither 1 nor 0")
    ones = decided == 1
    wrong = (ones & (differences <= low)) | (~ones & (differences >= high))
    if np.any(wrong):
        index = int(np.nonzero(wrong)[0][0])
        name, scale = unit
        raise ValueError(f"slicer {index}: decision {int(decided[index])} at {differences[index] * scale:.3f} {name} "
                         f"contradicts its bracket {low[index] * scale:.3f} to {high[index] * scale:.3f} {name}")
    high[ones] = np.minimum(high[ones], differences[ones])
    low[~ones] = np.maximum(low[~ones], differences[~ones])
    return low, high


def bracketed(low, high, first_low, first_high):
    """Return the trips at the middle of the final brackets, failing where a search never left an end."""
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    stuck = (low == np.asarray(first_low)) | (high == np.asarray(first_high))
    if np.any(stuck):
        index = int(np.nonzero(stuck)[0][0])
        raise ValueError(f"slicer {index}: no trip between {low[index] * 1e3:.2f} and {high[index] * 1e3:.2f} mV")
    return (low + high) / 2


def read_decisions(time, q, qb, instants, vdd):
    """Return each decision by the sign of q - qb, and whether q and qb had both reached 20 % of their rails.

    A slicer whose input lies within its metastable band of the trip may still be resolving when it is read, and
    either answer is then right to within that band.
    """
    high, low = np.interp(instants, time, q), np.interp(instants, time, qb)
    clean = ((high > 0.8 * vdd) & (low < 0.2 * vdd)) | ((high < 0.2 * vdd) & (low > 0.8 * vdd))
    return (high > low).astype(int), clean


def pin_network(name, driver, level, offset, vdd):
    """Return a pad and its termination, driven by the data bit so that it swings 5 mV about level plus offset."""
    share = STEP_MV * 2e-3 / vdd
    data_resistor = TERMINATION * (1 / share - 1)
    centre = (level + offset - vdd / 2 * share) / (1 - share)
    return [f"rdata{name} datadrv{driver} inp{name} {data_resistor:.2f}",
            f"rterm{name} inp{name} level{name} {TERMINATION}",
            f"vlevel{name} level{name} 0 {centre:.6f}",
            f"cpad{name} inp{name} 0 200f"]


def vref_network(name, level):
    """Return a Vref tap through its source resistance and decoupling."""
    return [f"rref{name} inm{name} ref{name} {VREF_SOURCE}",
            f"cdecouple{name} inm{name} 0 {VREF_DECOUPLING}",
            f"vref{name} ref{name} 0 {level}"]


def driven_slicer(index, source, level, code):
    """Return one slicer with its own clock buffer, its pad driven by `source` through the termination's
    resistance, its Vref tap at level, and 5 fF on each output."""
    return [f"xclk{index} clk{index} clksrc vdd vss sg13g2_buf_4",
            f"cwclk{index} clk{index} 0 10f",
            f"vpin{index} drive{index} 0 {source}",
            f"rdata{index} drive{index} inp{index} {TERMINATION}",
            f"cpad{index} inp{index} 0 200f",
            *vref_network(index, level),
            f"xslicer{index} inp{index} inm{index} clk{index} {spice.trim_pins(code, low='vss')} "
            f"q{index} qb{index} vdd vss slicer",
            f"cq{index} q{index} 0 5f",
            f"cqb{index} qb{index} 0 5f"]


def search_deck(context, cases, tries):
    """Build one slicer for each (level, code) case with its pad held at the level plus its tried difference."""
    end = START + (SEARCH_EDGES - 0.1) * PERIOD
    lines = [context.head("slicer trip search"),
             f".include {spice.STDCELLS}",
             ".options reltol=1e-4",
             "vdd vdd 0 {vdd}",
             "vss vss 0 0",
             f"vclk clksrc 0 pulse(0 {{vdd}} {START - 10e-12:.6g} 20p 20p {PERIOD / 2 - 20e-12:.6g} {PERIOD:.6g})"]
    for index, ((level, code), tried) in enumerate(zip(cases, tries)):
        lines += driven_slicer(index, f"{level + tried:.7f}", level, code)
    probes = " ".join(f"v(q{index}) v(qb{index}) v(inp{index}) v(inm{index})" for index in range(len(cases)))
    lines += [".control", f"tran 10p {end:.6g} 0 20p", f"wrdata search.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def search_trips(context, cases):
    """Return the trip of every (level, code) case by bisection, each round a short run of its own."""
    vdd = context.vdd
    first_low = np.array([nominal_trip(code) - SEARCH_SPAN for _, code in cases])
    first_high = first_low + 2 * SEARCH_SPAN
    low, high = first_low.copy(), first_high.copy()
    drift = np.zeros(len(cases))
    folder = context.folder / "search"
    for step in range(SEARCH_ROUNDS):
        tries = (low + high) / 2 - drift
        spice.run(search_deck(context, cases, tries), folder)
        table = read_table(folder / "search.txt", 4 * len(cases))
        time = table[:, 0]
        instant = START + (SEARCH_EDGES - 1) * PERIOD
        differences, decided, unsettled = [], [], 0
        for index in range(len(cases)):
            q, qb, inp, inm = (table[:, 8 * index + 2 * column + 1] for column in range(4))
            differences.append(np.interp(instant - PERIOD / 8, time, inp) - np.interp(instant - PERIOD / 8, time, inm))
            decision, clean = read_decisions(time, q, qb, [instant + 0.8 * PERIOD], vdd)
            decided.append(decision[0])
            unsettled += int(not clean[0])
        drift = np.array(differences) - tries
        low, high = narrow(low, high, differences, decided)
        print(f"trip search round {step + 1} of {SEARCH_ROUNDS}: brackets {np.max(high - low) * 1e3:.2f} mV wide, "
              f"{unsettled} slicers still resolving when read", flush=True)
    return bracketed(low, high, first_low, first_high)


def deck(context, cases, offsets):
    """Build one slicer for each (level, code) case on one data bit, with its own clock driver and pad.

    Every pad has a twin without a slicer, so the kick on the pin is the difference of the two. The n-pair's
    source (tailn inside the cell) is kept too, for its gate drive from the Vref.
    """
    vdd = context.vdd
    end = START + PERIOD * (len(PATTERN) + 1)
    lines = [context.head("slicer decisions and kickback"),
             f".include {spice.STDCELLS}",
             "vdd vdd 0 {vdd}",
             "vss vss 0 0"]

    # Make the clock with its rising edges at START + k PERIOD
    clock = ["0 0"]
    for k in range(len(PATTERN) + 1):
        rise = START + k * PERIOD
        clock += [f"{rise - 20e-12:.4g} 0", f"{rise:.4g} {{vdd}}",
                  f"{rise + PERIOD / 2 - 20e-12:.4g} {{vdd}}", f"{rise + PERIOD / 2:.4g} 0"]
    lines.append("vclk clksrc 0 pwl(" + " ".join(clock) + ")")

    # Change the data in the reset half, half a period before each sampling edge
    data = ["0 {vdd}" if PATTERN[0] else "0 0"]
    for k in range(1, len(PATTERN)):
        change = START + k * PERIOD - PERIOD / 2
        before = "{vdd}" if PATTERN[k - 1] else "0"
        after = "{vdd}" if PATTERN[k] else "0"
        data += [f"{change - 20e-12:.4g} {before}", f"{change:.4g} {after}"]
    lines.append("vdata datasrc 0 pwl(" + " ".join(data) + ")")

    # Place one slicer on each case, data at the pad through its own driver, Vref through its source resistance
    # Each Vref tap is shared by two slicers, so a slicer sees half of its 10 pF decoupling.
    for index, ((level, code), offset) in enumerate(zip(cases, offsets)):
        lines += [f"xclk{index} clk{index} clksrc vdd vss sg13g2_buf_4",
                  f"cwclk{index} clk{index} 0 10f",
                  f"xdata{index} datadrv{index} datasrc vdd vss sg13g2_buf_4",
                  *pin_network(index, index, level, offset, vdd),
                  *pin_network(f"{index}t", index, level, offset, vdd),
                  *vref_network(index, level),
                  f"xslicer{index} inp{index} inm{index} clk{index} {spice.trim_pins(code, low='vss')} "
                  f"q{index} qb{index} vdd vss slicer",
                  f"cq{index} q{index} 0 5f",
                  f"cqb{index} qb{index} 0 5f"]
    probes = " ".join(f"v(clk{index}) v(q{index}) v(qb{index}) v(inm{index}) v(inp{index}) v(inp{index}t) "
                      f"v(xslicer{index}.tailn)" for index in range(len(cases)))
    lines += [".control", f"tran 2p {end:.4g} 0 {MAX_STEP}", f"wrdata waves.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


def ramp_deck(context, ramped):
    """Build one slicer at each ramp level, pad 35 mV above its Vref, with the supply ramped from 0 V or at VDD.

    The pad, the Vref and the high trim pins follow the supply as ratios of it, as the termination, the ladder
    and the logic do. The clock stays low. The ramped deck keeps every bias node over its run, and the other
    prints them at the operating point.
    """
    vdd = context.vdd
    end = RAMP_TIME + RAMP_HOLD

    def source(level):
        return f"pwl(0 0 {RAMP_TIME:.6g} {level:.6f})" if ramped else f"{level:.6f}"

    lines = [context.head("slicer bias after a supply ramp" if ramped else "slicer bias operating point"),
             f"vdd vdd 0 {source(vdd)}",
             "vss vss 0 0",
             "vclk clk 0 0",
             f"vcode codehigh 0 {source(vdd)}"]
    for index, level in enumerate(RAMP_LEVELS):
        lines += [f"vpin{index} inp{index} 0 {source(level + RAMP_INPUT)}",
                  f"vref{index} ref{index} 0 {source(level)}",
                  f"rref{index} ref{index} inm{index} {VREF_SOURCE}",
                  f"cdecouple{index} inm{index} 0 {VREF_DECOUPLING}",
                  f"xslicer{index} inp{index} inm{index} clk {spice.trim_pins(spice.TRIM_MID, high='codehigh', low='vss')} "
                  f"q{index} qb{index} vdd vss slicer",
                  f"cq{index} q{index} 0 5f",
                  f"cqb{index} qb{index} 0 5f"]
    probes = " ".join(bias_probes())
    if ramped:
        lines += [".control", f"tran {RAMP_TIME / 1000:.6g} {end:.6g}", f"wrdata ramp.txt {probes}", ".endc", ".end"]
    else:
        lines += [".control", "op", f"print {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_probes():
    """Return every bias node of every ramp slicer, in the order that the decks keep them."""
    return [f"v(xslicer{index}.{node})" for index in range(len(RAMP_LEVELS)) for node in BIAS_NODES]


def operating_point(log):
    """Return every bias node's value printed at the operating point, failing if one is missing."""
    values = spice.measures(log)
    missing = [probe for probe in bias_probes() if probe not in values]
    if missing:
        raise ValueError(f"the operating point lacks {', '.join(missing[:3])}")
    return {probe: values[probe] for probe in bias_probes()}


def settle_errors(reference, settled):
    """Return each bias node's distance from its operating point after the ramp, failing if one is missing."""
    missing = sorted(set(reference) ^ set(settled))
    if missing:
        raise ValueError(f"{missing[0]} is missing from the operating point or the ramp")
    return {probe: abs(settled[probe] - reference[probe]) for probe in reference}


def worst_settle(errors):
    """Return the bias node furthest from its operating point and that distance."""
    if not errors:
        raise ValueError("no bias node to judge")
    probe = max(errors, key=errors.get)
    return probe, errors[probe]


def bias_ramp(context):
    """Return every bias node's distance from its operating point at the end of a supply ramp from 0 V."""
    folder = context.folder / "ramp"
    reference = operating_point(spice.run(ramp_deck(context, False), folder, name="op.sp"))
    spice.run(ramp_deck(context, True), folder, name="ramp.sp")
    table = read_table(folder / "ramp.txt", len(bias_probes()))
    if table[-1, 0] < RAMP_TIME + 0.9 * RAMP_HOLD:
        raise ValueError("the ramp run ends before its hold")
    settled = {probe: table[-1, 2 * index + 1] for index, probe in enumerate(bias_probes())}
    return settle_errors(reference, settled)


def crossing(time, wave, level, after, rising):
    """Return the first time after `after` that the wave crosses level in the given direction."""
    above = wave > level
    for j in np.nonzero(time > after)[0]:
        if j and above[j] == rising and above[j - 1] != rising:
            return time[j - 1] + (level - wave[j - 1]) * (time[j] - time[j - 1]) / (wave[j] - wave[j - 1])
    return None


def judge(time, clk, q, qb, inm, level, vdd):
    """Return the wrong decisions, the clock-to-q of every flip and the Vref kickback of one slicer.

    A flip that does not cross mid-supply within a period of its clock edge is returned as None.
    """
    wrong = 0
    delays = []
    previous = None
    for k, bit in enumerate(PATTERN):
        nominal = START + k * PERIOD
        edge = crossing(time, clk, vdd / 2, nominal - PERIOD / 4, True)
        if edge is None or edge > nominal + PERIOD / 4:
            raise ValueError(f"decision {k}: no clock edge near {nominal * 1e12:.0f} ps")
        if edge + 0.9 * PERIOD > time[-1]:
            raise ValueError(f"decision {k}: the run ends before the sample")
        sample = np.interp(edge + 0.9 * PERIOD, time, q), np.interp(edge + 0.9 * PERIOD, time, qb)
        good = (sample[0] > 0.8 * vdd and sample[1] < 0.2 * vdd) if bit else \
               (sample[0] < 0.2 * vdd and sample[1] > 0.8 * vdd)
        wrong += not good
        if previous is not None and bit != previous:
            flip = crossing(time, q, vdd / 2, edge, bool(bit))
            delays.append(flip - edge if flip is not None and flip < edge + PERIOD else None)
        previous = bit
    settled = time > START
    return wrong, delays, float(np.max(np.abs(inm[settled] - level)))


def pin_kick(time, pin, twin):
    """Return the largest difference between a pad with the slicer and its twin without one, after the start."""
    settled = time > START
    if not np.any(settled):
        raise ValueError("the run ends before the first clock edge")
    return float(np.max(np.abs(pin[settled] - twin[settled])))


def gate_drive(time, inm, source):
    """Return the n-pair's gate drive from the Vref at the operating point, before the first clock edge."""
    if time[0] > 0 or time[-1] < START:
        raise ValueError("the run does not cover the operating point ahead of the first edge")
    before = START - PERIOD / 4
    return float(np.interp(before, time, inm) - np.interp(before, time, source))


def at_level(levels, values, level):
    """Return the value at a level between two measured ones, by a straight line."""
    levels, values = np.asarray(levels, dtype=float), np.asarray(values, dtype=float)
    if levels.size != 2 or values.size != 2 or levels[0] == levels[1] or not min(levels) <= level <= max(levels):
        raise ValueError(f"{level} V is not between the two levels {list(levels)}")
    return float(np.interp(level, np.sort(levels), values[np.argsort(levels)]))


def worst_clock_to_q(delays):
    """Return the longest clock-to-q, raising if any flip is missing."""
    missing = sum(delay is None for delay in delays)
    if not delays or missing:
        raise ValueError(f"clock-to-q: {missing} of {len(delays)} output flips missing")
    return max(delays)


def totals(results):
    """Return the wrong decisions, decision count, clock-to-q delays and worst kickback of all slicers."""
    wrong = sum(result[0] for result in results)
    delays = [delay for result in results for delay in result[1]]
    return wrong, len(PATTERN) * len(results), delays, max(result[2] for result in results)


def main():
    context = spice.bench_context("slicer_decisions", ["slicer"])
    folder = context.folder
    print(f"slicer bench at {context.corner}, thresholds {LEVELS} V, trim codes {CODES}", flush=True)

    # Centre the probes of the end codes on their own trips, found first by bisection, because the trim moves
    # them by about 45 mV; code 16 is probed around the Vref itself, so its own offset counts against it.
    ends = [(level, code) for code in CODES if code != spice.TRIM_MID for level in LEVELS]
    trips = dict(zip(ends, search_trips(context, ends)))
    cases = [(level, code) for code in CODES for level in LEVELS]
    offsets = [trips.get(case, 0.0) for case in cases]

    # Run every case in one deck and judge each slicer on its own threshold
    text, vdd = deck(context, cases, offsets)
    spice.run(text, folder)
    vectors = 7
    table = read_table(folder / "waves.txt", vectors * len(cases))
    time = table[:, 0]
    results, pin_kicks, drives = [], [], {}
    for index, ((level, code), offset) in enumerate(zip(cases, offsets)):
        clk, q, qb, inm, inp, twin, source = (table[:, 2 * (vectors * index + column) + 1] for column in range(vectors))
        result = judge(time, clk, q, qb, inm, level, vdd)
        results.append(result)
        pin_kicks.append(pin_kick(time, inp, twin))
        drives[level, code] = gate_drive(time, inm, source)
        flips = [delay for delay in result[1] if delay is not None]
        slowest = f"{max(flips) * 1e12:.1f} ps" if flips else "none"
        print(f"threshold {level:.2f} V code {code:2d}: trip {offset * 1e3:+.2f} mV, wrong {result[0]} of "
              f"{len(PATTERN)}, slowest clock-to-q {slowest}, kickback pin {pin_kicks[-1] * 1e3:.2f} mV "
              f"Vref {result[2] * 1e3:.2f} mV, n-pair gate drive {drives[level, code]:.3f} V", flush=True)
    wrong, decisions, clock_to_q, kickback = totals(results)

    # Place the lowest Vref between the two lowest thresholds
    low_levels = LEVELS[:2]
    lowest = at_level(low_levels, [drives[level, spice.TRIM_MID] for level in low_levels], LOWEST_VREF)

    print(f"decisions_wrong = {wrong}")
    print(f"decisions = {decisions}")
    print(f"clk_to_q_ps = {worst_clock_to_q(clock_to_q) * 1e12:.1f}")
    print(f"kickback_pin_mv = {max(pin_kicks) * 1e3:.2f}")
    print(f"kickback_vref_mv = {kickback * 1e3:.2f}")
    print(f"kickback_mv = {max(kickback, max(pin_kicks)) * 1e3:.2f}")
    print(f"gate_drive_lowest_vref_v = {lowest:.3f}")

    # Ramp the supply from 0 V and compare every bias node with the operating point
    errors = bias_ramp(context)
    probe, worst = worst_settle(errors)
    print(f"supply ramp 0 to {vdd} V in {RAMP_TIME * 1e9:.0f} ns, held {RAMP_HOLD * 1e9:.0f} ns: {len(errors)} bias "
          f"nodes, furthest from the operating point {probe}", flush=True)
    print(f"bias_settle_mv = {worst * 1e3:.3f}")
    print(f"bias_settled = {int(worst <= SETTLE_LIMIT)}")


if __name__ == "__main__":
    main()

"""Slicer recovery from a long overdrive

After a long symbol far from its threshold a slicer may need its input earlier than after a symbol near it,
because the preamplifier's nodes have moved far from where they sit at the trip. This bench measures it.
Each case holds the pad at one voltage from the operating point for at least 20 ns, and then steps it to
35 mV or 15 mV on the other side of the Vref. The clock runs for the last 10 ns, as after the lane's
preamble. A bisection finds, for each case, how long before the clock's crossing the pad must cross the
middle of its step for the slicer to read the new side; that time is the case's lead. The lag is the lead
from a full-swing start less the lead from a start 120 mV away, at the same Vref and to the same end.
"""

import math

import numpy as np

from benches import spice
from benches.slicer import crossing, driven_slicer, narrow, read_decisions
from benches.spice import read_table

PERIOD = 1.25e-9
START = 0.5e-9
STEP_TIME = 40e-12
HOLD = 20e-9
MARGINS = (35e-3, 15e-3)
NEAR = 120e-3
VREFS = {"low": 0.57, "mid": 0.84, "high": 1.08}
FAR_LOW = 0.45
LEAD_SPAN = (0.0, 1.0e-9)
ROUNDS = 7
MAX_STEP = "5p"

# The judged edge comes after the hold, the longest lead and the step itself
EDGE_INDEX = math.ceil((HOLD + LEAD_SPAN[1] + STEP_TIME - START) / PERIOD)

# Clock only the last eight periods: the first stage is static and settles within a few nanoseconds, and the
# clocked 12 slicers over the whole hold cost twice the CPU time
CLOCKED_EDGES = 8

# The plan's recovery limit, 0.2 UI at 35 mV past the Vref
LAG_LIMIT = 125e-12
JUDGED_MARGIN = 35e-3


def case_name(vref, margin, start):
    """Return a case's name, for example low_35mv_far."""
    return f"{vref}_{margin * 1e3:.0f}mv_{start}"


def cases(vddq):
    """Return each case as (name, Vref, start, end, the decision that the end must give).

    The low and middle Vrefs are stepped down from VDDQ, where the pin idles, and from 120 mV above. The high
    Vref is stepped up from the lowest level and from 120 mV below.
    """
    steps = []
    for margin in MARGINS:
        for vref, level in VREFS.items():
            if vref == "high":
                far, near, end, want = FAR_LOW, level - NEAR, level + margin, 1
            else:
                far, near, end, want = vddq, level + NEAR, level - margin, 0
            steps += [(case_name(vref, margin, "far"), level, far, end, want),
                      (case_name(vref, margin, "near"), level, near, end, want)]
    return steps


def edge_time(index=EDGE_INDEX):
    """Return the nominal time of the judged rising clock edge, the clock's index-th."""
    return START + index * PERIOD


def first_edge(index=EDGE_INDEX):
    """Return the nominal time of the first rising clock edge."""
    return max(START, edge_time(index) - CLOCKED_EDGES * PERIOD)


def step_source(start, stop, lead, index=EDGE_INDEX, hold=HOLD):
    """Return the pad's PWL source, held at start from the operating point until the step `lead` before the edge.

    A step that would leave its start level before the hold has passed fails.
    """
    middle = edge_time(index) - lead
    if middle - STEP_TIME / 2 < hold:
        raise ValueError(f"a lead of {lead * 1e12:.0f} ps steps the pad {(middle - STEP_TIME / 2) * 1e9:.2f} ns after "
                         f"the start, inside the {hold * 1e9:.0f} ns hold")
    return (f"pwl(0 {start:.6f} {middle - STEP_TIME / 2:.6g} {start:.6f} "
            f"{middle + STEP_TIME / 2:.6g} {stop:.6f})")


def deck(context, steps, leads, index=EDGE_INDEX, hold=HOLD):
    """Build one slicer for each case, its pad stepped `lead` before the judged edge."""
    end = edge_time(index) + 0.9 * PERIOD
    lines = [context.head("slicer overdrive recovery"),
             f".include {spice.STDCELLS}",
             "vdd vdd 0 {vdd}",
             "vss vss 0 0",
             f"vclk clksrc 0 pulse(0 {{vdd}} {first_edge(index) - 10e-12:.6g} 20p 20p {PERIOD / 2 - 20e-12:.6g} {PERIOD:.6g})"]
    for number, ((_, vref, start, stop, _), lead) in enumerate(zip(steps, leads)):
        lines += driven_slicer(number, step_source(start, stop, lead, index, hold), vref, spice.TRIM_MID)
    probes = " ".join(f"v(clk{number}) v(inp{number}) v(q{number}) v(qb{number})" for number in range(len(steps)))
    lines += [".control", f"tran 2p {end:.6g} 0 {MAX_STEP}", f"wrdata overdrive.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def judged_edge(time, clk, vdd, index=EDGE_INDEX):
    """Return the judged rising clock crossing, failing when there is none near its nominal time."""
    nominal = edge_time(index)
    edge = crossing(time, clk, vdd / 2, nominal - PERIOD / 4, True)
    if edge is None or edge > nominal + PERIOD / 4:
        raise ValueError(f"no rising clock edge near {nominal * 1e12:.0f} ps")
    return edge


def measured_lead(time, clk, pin, start, stop, vdd, index=EDGE_INDEX):
    """Return the time from the pad's crossing of the middle of its step to the judged clock crossing."""
    edge = judged_edge(time, clk, vdd, index)
    step = crossing(time, pin, (start + stop) / 2, 0.0, stop > start)
    if step is None:
        raise ValueError("the pad never crosses the middle of its step")
    return edge - step


def vref_delay(time, pin, start, stop, vref):
    """Return the time from the pad's crossing of the middle of its step to its crossing of the Vref."""
    rising = stop > start
    middle = crossing(time, pin, (start + stop) / 2, 0.0, rising)
    if middle is None:
        raise ValueError("the pad never crosses the middle of its step")
    through = crossing(time, pin, vref, middle - STEP_TIME, rising)
    if through is None:
        raise ValueError(f"the pad never crosses the Vref at {vref:.3f} V")
    return through - middle


def narrow_leads(low, high, leads, right):
    """Return the lead brackets after one round: a right decision (1) puts the needed lead at or below the try.

    It is the slicer bench's bisection step, with leads in place of input differences.
    """
    return narrow(low, high, leads, right, unit=("ps", 1e12))


def lags(leads, names):
    """Return the lag of every Vref and margin, keyed (Vref, margin in mV): the far start's lead less the near's."""
    found = dict(zip(names, leads))
    wanted = [(vref, margin) for margin in MARGINS for vref in VREFS]
    missing = [case_name(vref, margin, start) for vref, margin in wanted for start in ("far", "near")
               if case_name(vref, margin, start) not in found]
    if missing:
        raise ValueError(f"no lead for {', '.join(missing)}")
    return {(vref, round(margin * 1e3)): found[case_name(vref, margin, "far")] - found[case_name(vref, margin, "near")]
            for vref, margin in wanted}


def worst_lag(lag, margin_mv):
    """Return the Vref with the longest lag at this margin, and that lag."""
    judged = {vref: value for (vref, margin), value in lag.items() if margin == margin_mv}
    if not judged:
        raise ValueError(f"no lag at {margin_mv} mV")
    vref = max(judged, key=judged.get)
    return vref, judged[vref]


def run_round(context, steps, tries, name, index=EDGE_INDEX, hold=HOLD):
    """Run one deck and return each case's measured lead, Vref delay and whether its slicer read the end's side."""
    folder = context.folder / name
    spice.run(deck(context, steps, tries, index, hold), folder)
    table = read_table(folder / "overdrive.txt", 4 * len(steps))
    time = table[:, 0]
    leads, delays, right, unsettled = [], [], [], 0
    for number, (_, vref, start, stop, want) in enumerate(steps):
        clk, pin, q, qb = (table[:, 8 * number + 2 * column + 1] for column in range(4))
        leads.append(measured_lead(time, clk, pin, start, stop, context.vdd, index))
        delays.append(vref_delay(time, pin, start, stop, vref))
        decision, clean = read_decisions(time, q, qb, [edge_time(index) + 0.8 * PERIOD], context.vdd)
        right.append(int(decision[0] == want))
        unsettled += int(not clean[0])
    return np.array(leads), np.array(delays), np.array(right), unsettled


def main():
    context = spice.bench_context("slicer_overdrive", ["slicer"])
    steps = cases(context.vddq)
    names = [step[0] for step in steps]
    print(f"slicer overdrive recovery at {context.corner}, trim code {spice.TRIM_MID}, Vrefs "
          + ", ".join(f"{vref} {level} V" for vref, level in VREFS.items())
          + f", {' and '.join(f'{margin * 1e3:.0f}' for margin in MARGINS)} mV past the Vref, "
          f"{len(steps)} slicers held {HOLD * 1e9:.0f} ns before the step, clocked from {first_edge() * 1e9:.2f} ns", flush=True)

    # Check that the ends of the span bracket every case: no time is too short and the longest is enough
    first = np.full(len(steps), LEAD_SPAN[0]), np.full(len(steps), LEAD_SPAN[1])
    measured_ends = []
    for label, tries in (("short", first[0] + 1e-12), ("long", first[1])):
        leads, delays, right, _ = run_round(context, steps, tries, f"end_{label}")
        measured_ends.append((leads, right))
        print(f"span end {label}: {int(np.sum(right))} of {len(steps)} slicers read the new side", flush=True)
    if np.any(measured_ends[0][1] == 1) or np.any(measured_ends[1][1] == 0):
        raise SystemExit(f"the span {LEAD_SPAN[0] * 1e12:.0f} to {LEAD_SPAN[1] * 1e12:.0f} ps does not bracket "
                         f"every case: right at the short end {list(measured_ends[0][1])}, "
                         f"at the long end {list(measured_ends[1][1])}")
    low, high = measured_ends[0][0], measured_ends[1][0]

    # Bisect on the measured lead; the clock buffer and the pad's RC put it a fixed time from the source's step
    shift = measured_ends[1][0] - first[1]
    for step in range(ROUNDS):
        tries = (low + high) / 2 - shift
        leads, delays, right, unsettled = run_round(context, steps, tries, f"round{step + 1}")
        low, high = narrow_leads(low, high, leads, right)
        print(f"round {step + 1} of {ROUNDS}: brackets {np.max(high - low) * 1e12:.1f} ps wide, "
              f"{unsettled} slicers still resolving when read", flush=True)
    found = (low + high) / 2

    # Report each lead with its sampling instant, the pad's Vref crossing against the clock's crossing
    for name, lead, width, delay in zip(names, found, high - low, delays):
        print(f"lead_{name}_ps = {lead * 1e12:.1f}  (bracket {width * 1e12:.1f} ps)")
        print(f"instant_{name}_ps = {(delay - lead) * 1e12:.1f}")
    lag = lags(found, names)
    for (vref, margin), value in lag.items():
        print(f"lag_{vref}_{margin}mv_ps = {value * 1e12:.1f}")
    for margin in MARGINS:
        vref, value = worst_lag(lag, round(margin * 1e3))
        print(f"lag_worst_{margin * 1e3:.0f}mv_ps = {value * 1e12:.1f}  ({vref} Vref)")
    vref, value = worst_lag(lag, round(JUDGED_MARGIN * 1e3))
    verdict = "within" if value <= LAG_LIMIT else "over"
    print(f"lag at {JUDGED_MARGIN * 1e3:.0f} mV {verdict} the {LAG_LIMIT * 1e12:.0f} ps limit")


if __name__ == "__main__":
    main()

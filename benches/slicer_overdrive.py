"""Slicer recovery from a long overdrive

After a long symbol far from its threshold a slicer may need its input earlier than after a symbol near it,
because the preamplifier's nodes have moved far from where they sit at the trip. This bench measures it.
Each case holds the pad at one voltage for several strobe periods and then steps it to 35 mV on the other
side of the Vref. A bisection finds, for each case, how long before the clock's crossing the pad must cross
the middle of its step for the slicer to read the new side; that time is the case's lead. The lag is the lead
from a full-swing start less the lead from a start one level away, at the same Vref and to the same end.
"""

import numpy as np

from benches import spice
from benches.slicer import crossing, driven_slicer, narrow, read_decisions
from benches.spice import read_table

PERIOD = 1.25e-9
START = 0.5e-9
EDGE_INDEX = 5
STEP_TIME = 40e-12
MARGIN = 35e-3
NEAR = 120e-3
LOW_VREF = 0.57
HIGH_VREF = 1.08
FAR_LOW = 0.45
LEAD_SPAN = (0.0, 1.0e-9)
ROUNDS = 7
MAX_STEP = "5p"


def cases(vddq):
    """Return each case as (name, Vref, start, end, the decision that the end must give).

    The low Vref's pair follows the pad up, so it is stepped down from VDDQ and from one level above; the high
    Vref's pair follows the pad down, so it is stepped up from the lowest level and from one level below.
    """
    return [("low_from_vddq", LOW_VREF, vddq, LOW_VREF - MARGIN, 0),
            ("low_from_near", LOW_VREF, LOW_VREF + NEAR, LOW_VREF - MARGIN, 0),
            ("high_from_low", HIGH_VREF, FAR_LOW, HIGH_VREF + MARGIN, 1),
            ("high_from_near", HIGH_VREF, HIGH_VREF - NEAR, HIGH_VREF + MARGIN, 1)]


def edge_time(index=EDGE_INDEX):
    """Return the nominal time of the judged rising clock edge, the clock's index-th."""
    return START + index * PERIOD


def deck(context, steps, leads, edge_index=EDGE_INDEX):
    """Build one slicer for each case, its pad stepped `lead` before the judged edge."""
    end = edge_time(edge_index) + 0.9 * PERIOD
    lines = [context.head("slicer overdrive recovery"),
             f".include {spice.STDCELLS}",
             "vdd vdd 0 {vdd}",
             "vss vss 0 0",
             f"vclk clksrc 0 pulse(0 {{vdd}} {START - 10e-12:.6g} 20p 20p {PERIOD / 2 - 20e-12:.6g} {PERIOD:.6g})"]
    for index, ((_, vref, start, stop, _), lead) in enumerate(zip(steps, leads)):
        middle = edge_time(edge_index) - lead
        step = (f"pwl(0 {start:.6f} {middle - STEP_TIME / 2:.6g} {start:.6f} "
                f"{middle + STEP_TIME / 2:.6g} {stop:.6f})")
        lines += driven_slicer(index, step, vref, spice.TRIM_MID)
    probes = " ".join(f"v(clk{index}) v(inp{index}) v(q{index}) v(qb{index})" for index in range(len(steps)))
    lines += [".control", f"tran 2p {end:.6g} 0 {MAX_STEP}", f"wrdata overdrive.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measured_lead(time, clk, pin, start, stop, vdd, edge_index=EDGE_INDEX):
    """Return the time from the pad's crossing of the middle of its step to the judged clock crossing."""
    nominal = edge_time(edge_index)
    edge = crossing(time, clk, vdd / 2, nominal - PERIOD / 4, True)
    if edge is None or edge > nominal + PERIOD / 4:
        raise ValueError(f"no rising clock edge near {nominal * 1e12:.0f} ps")
    step = crossing(time, pin, (start + stop) / 2, 0.0, stop > start)
    if step is None:
        raise ValueError("the pad never crosses the middle of its step")
    return edge - step


def narrow_leads(low, high, leads, right):
    """Return the lead brackets after one round: a right decision (1) puts the needed lead at or below the try.

    It is the slicer bench's bisection step, with leads in place of input differences.
    """
    return narrow(low, high, leads, right, unit=("ps", 1e12))


def lags(leads, names):
    """Return the lag of each Vref: the lead from its far start less the lead from its near start."""
    found = dict(zip(names, leads))
    missing = [name for name in ("low_from_vddq", "low_from_near", "high_from_low", "high_from_near")
               if name not in found]
    if missing:
        raise ValueError(f"no lead for {', '.join(missing)}")
    return {"low": found["low_from_vddq"] - found["low_from_near"],
            "high": found["high_from_low"] - found["high_from_near"]}


def run_round(context, steps, tries, name, edge_index=EDGE_INDEX):
    """Run one deck and return each case's measured lead and whether its slicer read the end's side."""
    folder = context.folder / name
    spice.run(deck(context, steps, tries, edge_index), folder)
    table = read_table(folder / "overdrive.txt", 4 * len(steps))
    time = table[:, 0]
    leads, right, unsettled = [], [], 0
    for index, (_, _, start, stop, want) in enumerate(steps):
        clk, pin, q, qb = (table[:, 8 * index + 2 * column + 1] for column in range(4))
        lead = measured_lead(time, clk, pin, start, stop, context.vdd, edge_index)
        decision, clean = read_decisions(time, q, qb, [edge_time(edge_index) + 0.8 * PERIOD], context.vdd)
        leads.append(lead)
        right.append(int(decision[0] == want))
        unsettled += int(not clean[0])
    return np.array(leads), np.array(right), unsettled


def main():
    context = spice.bench_context("slicer_overdrive", ["slicer"])
    steps = cases(context.vddq)
    names = [step[0] for step in steps]
    print(f"slicer overdrive recovery at {context.corner}, trim code {spice.TRIM_MID}, "
          f"{MARGIN * 1e3:.0f} mV past the Vref", flush=True)

    # The ends of the span must bracket every case: no time is too short and the longest is enough
    first = np.full(len(steps), LEAD_SPAN[0]), np.full(len(steps), LEAD_SPAN[1])
    measured_ends = []
    for label, tries in (("short", first[0] + 1e-12), ("long", first[1])):
        leads, right, _ = run_round(context, steps, tries, f"end_{label}")
        measured_ends.append((leads, right))
    if np.any(measured_ends[0][1] == 1) or np.any(measured_ends[1][1] == 0):
        raise SystemExit(f"the span {LEAD_SPAN[0] * 1e12:.0f} to {LEAD_SPAN[1] * 1e12:.0f} ps does not bracket "
                         f"every case: right at the short end {list(measured_ends[0][1])}, "
                         f"at the long end {list(measured_ends[1][1])}")
    low, high = measured_ends[0][0], measured_ends[1][0]

    # Bisect on the measured lead; the clock buffer and the pad's RC put it a fixed time from the source's step
    shift = measured_ends[1][0] - first[1]
    for step in range(ROUNDS):
        tries = (low + high) / 2 - shift
        leads, right, unsettled = run_round(context, steps, tries, f"round{step + 1}")
        low, high = narrow_leads(low, high, leads, right)
        print(f"round {step + 1} of {ROUNDS}: brackets {np.max(high - low) * 1e12:.1f} ps wide, "
              f"{unsettled} slicers still resolving when read", flush=True)
    found = (low + high) / 2
    for name, lead, width in zip(names, found, high - low):
        print(f"lead_{name}_ps = {lead * 1e12:.1f}  (bracket {width * 1e12:.1f} ps)")
    lag = lags(found, names)
    print(f"lag_low_vref_ps = {lag['low'] * 1e12:.1f}")
    print(f"lag_high_vref_ps = {lag['high'] * 1e12:.1f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""ZQ block bench"""
import argparse
import math
import os
import pathlib
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from benches import spice

TOP = ROOT / "cells/top/zq.sp"
LEAVES = ["tx_leg", "pad_esd", "ref_div", "cmp_mux", "zq_cmp"]
CODES = 16
TERM_CODES = 32
IV_POINTS = 25
REXT_OHM = 240.0
TAPS = ("t40", "t50", "t60", "t80")
TARGET_SELECT = {"t40": 0, "t50": 1, "t60": 2, "t80": 3}
NODE_SELECT = {"zq": 0, "ncal": 1, "pad": 2, "none": 3}
TAP_LEVEL = {"t40": 0.4, "t50": 0.5, "t60": 0.6, "t80": 0.8}

# Half the mean code step above each level, in VDDQ, from code_steps() at the three locked corners
TAP_SHIFT = {"t40": 0.001726, "t50": 0.003251, "t60": 0.001075, "t80": 0.001028}

def bits(code, width):
    """Return the bits of a code, LSB first."""
    return [(code >> k) & 1 for k in range(width)]


def front(header, netlist, vdd, vddq, top=True):
    """Return the deck's includes and supplies."""
    lines = [f"* ZQ bench deck",
             f".include {header}",
             f".include {spice.STDCELLS}",
             f".include {netlist}"]
    if top:
        lines.append(f".include {TOP}")
    # The replica legs' off slices leave their resistor chains with no DC path, so the operating point went
    # to gmin stepping for minutes; a 1 TOhm shunt on every node leaks about a picoampere.
    lines += ["", ".options rshunt=1e12", "", "* supplies", f"vvdd vdd 0 {vdd}", f"vvddq vddq 0 {vddq}", "vvss vss 0 0", ""]
    return lines


def driver(name, level, vdd, buffered=False):
    """Return a logic input on its own source, through a kit buffer where it switches in a transient.

    Static inputs of the DC decks sit on the source alone, because the buffers push every operating
    point into gmin stepping and the output level is the same rail either way.
    """
    if not buffered:
        return [f"v{name} {name} 0 {vdd if level else 0}"]
    return [f"v{name} {name}_src 0 {vdd if level else 0}",
            f"xb{name} {name} {name}_src vdd vss sg13g2_buf_1"]


def require(values, name):
    """Return one printed value, raising if it is missing or not finite."""
    if name not in values or not math.isfinite(values[name]):
        raise ValueError(f"zq: {name} missing from the log")
    return values[name]


def alter_code(name, code, width, vdd):
    """Return the alter lines that set one driven code."""
    return [f"alter v{name}{k} dc = {vdd if bit else 0}" for k, bit in enumerate(bits(code, width))]


def code_steps(header, netlist, folder, vdd, vddq):
    """Return the mean pin and pad steps per code that set the ref_div tap shifts.

    Each leg side and the far termination is swept alone with its pad on a source, and the lane's DC
    levels are solved from the currents, because a deck with legs fighting at one pad spends minutes
    in gmin stepping at every operating point. The ZQ step is the replica against 240 Ohm.
    """
    folder = spice.prepare(folder)
    lines = front(header, netlist, vdd, vddq, top=False)
    lines += driver("on", 1, vdd) + driver("off", 0, vdd)
    for k in range(4):
        lines += driver(f"pc{k}", 0, vdd) + driver(f"nc{k}", 0, vdd)
    for k in range(5):
        lines += driver(f"tc{k}", 0, vdd)
    pcode = " ".join(f"pc{k}" for k in range(4))
    ncode = " ".join(f"nc{k}" for k in range(4))
    tcode = " ".join(f"tc{k}" for k in range(5))
    off4 = " ".join(["off"] * 4)
    lines += ["xrep on off " + pcode + f" {off4} zqpin vdd vddq vss tx_leg", f"rext zqpin 0 {REXT_OHM}",
              f"xup on off {pcode} {off4} uppad vdd vddq vss tx_leg", "vup uppad 0 0",
              f"xdown off on {off4} {ncode} downpad vdd vddq vss tx_leg", "vdown downpad 0 0",
              f"xterm on {tcode} termpad vddq vss rx_term", "vterm termpad 0 0"]
    points = 241
    sweep = f"0 {vddq:.6g} {vddq / (points - 1):.9g}"
    control = []
    for code in range(CODES):
        control += alter_code("pc", code, 4, vdd) + alter_code("nc", code, 4, vdd)
        control += ["op", f"let zq_v_{code} = v(zqpin)", f"print zq_v_{code}",
                    f"dc vup {sweep}", f"wrdata {folder / f'up_{code}.txt'} vup#branch",
                    f"dc vdown {sweep}", f"wrdata {folder / f'down_{code}.txt'} vdown#branch"]
    for code in range(TERM_CODES):
        control += alter_code("tc", code, 5, vdd)
        control += [f"dc vterm {sweep}", f"wrdata {folder / f'term_{code}.txt'} vterm#branch"]
    deck = "\n".join(lines + [".control"] + control + [".endc", ".end", ""])
    values = spice.measures(spice.run(deck, folder, name="codes.sp"))
    zq_v = np.array([require(values, f"zq_v_{code}") for code in range(CODES)])

    # Read the currents into the pad, positive from VDDQ
    def amps(name, sign):
        table = spice.read_table(folder / f"{name}.txt", 1)
        if table.shape[0] != points:
            raise ValueError(f"zq: {name} sweep has {table.shape[0]} points")
        return table[:, 0], sign * table[:, 1]
    grid = amps("up_0", 1)[0]
    up = [amps(f"up_{code}", 1)[1] for code in range(CODES)]
    down = [amps(f"down_{code}", -1)[1] for code in range(CODES)]
    term = [amps(f"term_{code}", 1)[1] for code in range(TERM_CODES)]
    middle = (points - 1) // 2
    ncode = int(np.argmin([abs(grid[middle] / current[middle] - REXT_OHM) for current in down]))
    point = int(round(0.84 / 1.2 * (points - 1)))
    tcode = int(np.argmin([abs((vddq - grid[point]) / current[point] - 60.0) for current in term]))

    # Solve the pad where the sourced and sunk currents balance
    def level(source, sink):
        excess = source - sink
        k = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
        if len(k) != 1:
            raise ValueError("zq: no single DC level in the sweep")
        k = k[0]
        return grid[k] + excess[k] * (grid[k + 1] - grid[k]) / (excess[k] - excess[k + 1])
    quad = [level(4 * up[code] + term[tcode], 2 * down[ncode]) for code in range(CODES)]
    pair = [level(2 * up[code] + term[tcode], 4 * down[ncode]) for code in range(CODES)]
    termination = [level(term[code], 6 * down[ncode]) for code in range(TERM_CODES)]
    steps = {"zq": float(np.mean(np.diff(zq_v))), "ncode": ncode, "tcode": tcode}
    for name, levels in (("quad", quad), ("pair", pair), ("term", termination)):
        steps[name] = float(np.mean(np.diff(levels)))
        steps[f"{name}_first"] = float(levels[0])
        steps[f"{name}_last"] = float(levels[-1])
    return steps


def block(name, enables, codes, selects, vdd, pins):
    """Return one ZQ block instance with its logic inputs on kit buffers.

    enables holds en, rep_pu and rep_pd, codes the p-code and n-code, selects the mux node, target and
    swap; pins names the nets on clk, zq, pad, ncal and out.
    """
    lines = []
    nets = {}
    for key in ("en", "rep_pu", "rep_pd"):
        nets[key] = f"{name}_{key}"
        lines += driver(nets[key], enables[key], vdd)
    for side, code in (("pcode", codes[0]), ("ncode", codes[1])):
        for k, bit in enumerate(bits(code, 4)):
            nets[f"{side}{k}"] = f"{name}_{side}{k}"
            lines += driver(nets[f"{side}{k}"], bit, vdd)
    node, target, swap = selects
    for key, bit in (("node1", node >> 1), ("node0", node & 1), ("target1", target >> 1),
                     ("target0", target & 1), ("swap", swap)):
        nets[key] = f"{name}_{key}"
        lines += driver(nets[key], bit, vdd)
    order = (["en", "rep_pu", "rep_pd"] + [f"pcode{k}" for k in range(4)] + [f"ncode{k}" for k in range(4)]
             + ["node1", "node0", "target1", "target0", "swap"])
    ports = " ".join(nets[key] for key in order)
    lines.append(f"x{name} {ports} {pins['clk']} {pins['zq']} {pins['pad']} {pins['ncal']} {pins['out']} "
                 f"vdd vddq vss zq")
    return lines


def tap_ratio(tap):
    """Return a tap's designed voltage as a fraction of VDDQ."""
    return TAP_LEVEL[tap] + TAP_SHIFT[tap]


def tap_errors(taps, vddq):
    """Return each tap's error against its designed voltage in percent of that voltage."""
    errors = {}
    for tap in TAPS:
        value = taps.get(f"ref_{tap}")
        if value is None or not math.isfinite(value):
            raise ValueError(f"zq: ref_{tap} missing")
        target = tap_ratio(tap) * vddq
        errors[tap] = 100 * (value - target) / target
    return errors


def tap_figures(header, netlist, folder, vdd, vddq):
    """Return the taps and the block's VDDQ current with en high and low."""
    pins = {"clk": "clk", "zq": "zq", "pad": "pad", "ncal": "ncal", "out": "out"}
    lines = front(header, netlist, vdd, vddq)
    lines += block("zq", {"en": 1, "rep_pu": 0, "rep_pd": 0}, (0, 0), (3, 0, 0), vdd, pins)
    lines += ["vclk clk 0 0", "rzq zq 0 240", "cout out 0 5f", "",
              ".control", "op"]
    for tap in TAPS:
        lines += [f"let ref_{tap} = v(xzq.{tap})", f"print ref_{tap}"]
    lines += ["let ref_on_ua = -vvddq#branch * 1e6", "print ref_on_ua",
              "alter vzq_en dc = 0", "op",
              "let ref_off_ua = -vvddq#branch * 1e6", "print ref_off_ua",
              ".endc", ".end", ""]
    values = spice.measures(spice.run("\n".join(lines), folder, name="taps.sp"))
    figures = {f"ref_{tap}": require(values, f"ref_{tap}") for tap in TAPS}
    for name in ("ref_on_ua", "ref_off_ua"):
        figures[name] = require(values, name)
    return figures


def ref_taps(header, netlist, folder, vdd, vddq):
    """Return the ref_div tap voltages in V."""
    figures = tap_figures(header, netlist, folder, vdd, vddq)
    return {f"ref_{tap}": figures[f"ref_{tap}"] for tap in TAPS}


# The input changes 2 ns after the clock falls and settles through the mux for 8 ns before the next
# decision. Decisions every 10 ns left it 3 ns, and every +-10 mV probe at t40, t50 and t60 then failed.
PERIOD = 20e-9
HIGH = 10e-9
EDGE = 100e-12
SETTLE = 100e-9
PROBE_MV = 10.0
PROBES = 4
SETTLES = 10
# The ramp spans +-16 mV in 1 mV steps: one mismatch sample at typical put the comparator's offset beyond
# 8 mV at t80, outside the +-8 mV ramp of the first cut
RAMP_MV = 16.0
RAMP_STEPS = 32
RANGE_CHECK_V = 1.1
CLOCK_OHM = 50.0
# Wire estimate on the clock net. Without it, one mismatch sample at typical stopped on a timestep too small
# at the clock node, every time it was run.
CLOCK_WIRE = "5f"
# Keep the step. The t80 offset is not settled in it: at typical, steps of at most 0.05, 0.1, 0.2 and
# 0.5 ns moved the t80 flips by a whole step either way (-0.41, +0.09, -0.41 and -0.91 mV), while t40 to
# t60 held within 0.001 mV; with 0.5 ns the full ramps also stopped on a timestep too small at clk.
MAX_STEP_NS = 0.1
NODE_OHM = 120.0
MUX_OHM = 2000.0
# Memory of the last decision may toggle the decisions next to the flip, over at most three ramp steps
FLIP_WINDOW_MV = 3 * 2 * RAMP_MV / RAMP_STEPS


def ramp_levels(settles=0):
    """Return the differential input of every decision in mV: settling decisions, probes, then a ramp up
    and down."""
    probes = [PROBE_MV * (1 if k % 2 == 0 else -1) for k in range(settles + PROBES)]
    up = list(np.linspace(-RAMP_MV, RAMP_MV, RAMP_STEPS + 1))
    return probes + up + up[::-1]


def clock_source(count, vdd, period=None):
    """Return a PWL clock with one high phase of HIGH at each decision, PERIOD apart unless period is given."""
    period = period or PERIOD
    points = ["0 0"]
    for k in range(count):
        rise = SETTLE + k * period
        points += [f"{rise - EDGE:.6g} 0", f"{rise:.6g} {vdd}",
                   f"{rise + HIGH - EDGE:.6g} {vdd}", f"{rise + HIGH:.6g} 0"]
    return "pwl(" + " ".join(points) + ")"


def ramp_source(centres, levels, period=None):
    """Return a PWL input that moves to each decision's level while the clock is low.

    centres holds one common mode a decision, so one source can walk through every target in turn.
    """
    period = period or PERIOD
    values = [centre + level * 1e-3 for centre, level in zip(centres, levels)]
    points = [f"0 {values[0]:.7g}"]
    for k in range(1, len(values)):
        change = SETTLE + (k - 1) * period + HIGH + 2e-9
        points += [f"{change:.6g} {values[k - 1]:.7g}", f"{change + EDGE:.6g} {values[k]:.7g}"]
    return "pwl(" + " ".join(points) + ")"


def select_source(values, vdd, period=None):
    """Return a PWL logic level that changes with the segment, while the clock is low."""
    period = period or PERIOD
    points = [f"0 {vdd * values[0]:.4g}"]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            change = SETTLE + (k - 1) * period + HIGH + 2e-9
            points += [f"{change:.6g} {vdd * values[k - 1]:.4g}", f"{change + EDGE:.6g} {vdd * values[k]:.4g}"]
    return "pwl(" + " ".join(points) + ")"


def offset_deck(header, netlist, vdd, vddq, wave, range_check=False, taps_v=None):
    """Build ref_div, cmp_mux and one zq_cmp that senses a pad ramp against each target in turn.

    Each target's ramp is centred on its tap: taps_v holds the divider's measured taps (ref_t40 and so on,
    in V), and without it the ramp centres on the nominal ratios. A measured centre keeps the +-8 mV ramp
    across the comparator's threshold wherever the divider really sits.

    One comparator serves every target, so a mismatch sample gives the same comparator at each common
    mode. The replica legs take no part in a comparison against the pad and are left out, because their
    resistor chains would cost most of the run. With range_check, the bare comparator's inputs also
    take a ramp at 1.1 V through the mux's resistance and its 1 pF input capacitors.
    """
    # Give each target SETTLES decisions to charge the mux's input capacitors before its probes
    levels = ramp_levels(SETTLES)
    taps = list(TAPS)
    count = len(levels) * len(taps)
    centres = [(taps_v[f"ref_{tap}"] if taps_v else tap_ratio(tap) * vddq) for tap in taps for _ in levels]
    stop = SETTLE + count * PERIOD
    lines = front(header, netlist, vdd, vddq, top=False)
    # The clock's 100 ps edges reach the comparator through 50 Ohm. A kit buffer here stopped the run with a
    # timestep too small on its internal node, at slow under one integration method and under the other.
    lines += ["* comparator clock and enables", f"vclk clksrc 0 {clock_source(count, vdd)}",
              f"rclk clksrc clk {CLOCK_OHM}", f"cwclk clk 0 {CLOCK_WIRE}"]
    lines += driver("en", 1, vdd) + driver("node1", 1, vdd) + driver("node0", 0, vdd) + driver("swap", 0, vdd)
    for bit in (1, 0):
        values = [(TARGET_SELECT[tap] >> bit) & 1 for tap in taps for _ in levels]
        lines += [f"vtarget{bit} target{bit}_src 0 {select_source(values, vdd)}",
                  f"xbtarget{bit} target{bit} target{bit}_src vdd vss sg13g2_buf_1"]
    lines += ["* pad ramp through the lane's source resistance",
              f"vramp ramp 0 {ramp_source(centres, levels * len(taps))}", f"rramp ramp pad {NODE_OHM}",
              "cpad pad 0 200f", "vzq zq 0 0", "vncal ncal 0 0",
              "xref en t80 t60 t50 t40 vddq vss ref_div",
              "xmux node1 node0 target1 target0 swap zq ncal pad t80 t60 t50 t40 inp inm vddq vss cmp_mux",
              "xcmp inp inm clk en out vdd vss zq_cmp", "cout out 0 5f"]
    probes = ["v(clk)", "v(out)", "v(ramp)", "v(inm)"]
    if range_check:
        lines += ["* bare comparator at 1.1 V", f"vrange range 0 {ramp_source([RANGE_CHECK_V] * len(levels), levels)}",
                  f"rrange range rinp {MUX_OHM}", "crange rinp 0 1p", f"vfix fix 0 {RANGE_CHECK_V}",
                  f"rfix fix rinm {MUX_OHM}", "cfix rinm 0 1p",
                  "xrcmp rinp rinm clk en rout vdd vss zq_cmp", "crout rout 0 5f"]
        probes += ["v(clk)", "v(rout)", "v(range)", "v(fix)"]
    # Gear integration with steps of at most 0.1 ns: in mismatch samples at slow, Gear with free steps
    # and trapezoidal integration each stopped on a timestep too small at the comparator's clock. Steps
    # then fall to 0.1 ps near the clock's corners, which wrdata's default eight digits printed as
    # repeated times, so the times are written with twelve.
    lines += ["", ".option method=gear", ".control", "set numdgt=12", f"tran 0.2n {stop:.6g} 0 {MAX_STEP_NS}n", f"wrdata {wave} {' '.join(probes)}",
              ".endc", ".end", ""]
    return "\n".join(line for line in lines if line != "")


def crossing(time, wave, level, start, stop, rising):
    """Return the first crossing of level between start and stop in one direction, or None."""
    window = np.nonzero((time >= start) & (time <= stop))[0]
    for j in window[1:]:
        before, after = wave[j - 1], wave[j]
        if (before < level <= after) if rising else (before > level >= after):
            return time[j - 1] + (level - before) * (time[j] - time[j - 1]) / (after - before)
    return None


def read_decision(time, clk, out, k, vdd, period=None):
    """Return the clock edge of decision k and the decision that out holds just before the next edge."""
    period = period or PERIOD
    nominal = SETTLE + k * period
    edge = crossing(time, clk, vdd / 2, nominal - PERIOD / 4, nominal + PERIOD / 4, True)
    if edge is None:
        raise ValueError(f"zq: no clock edge near {nominal * 1e9:.1f} ns")
    if edge + period - 1e-9 > time[-1]:
        raise ValueError("zq: the run ends before the last decision")
    level = np.interp(edge + period - 1e-9, time, out)
    if 0.2 * vdd < level < 0.8 * vdd:
        raise ValueError(f"zq: decision {k} left out at {level:.3f} V")
    return edge, int(level > vdd / 2)


def listed_decisions(time, clk, out, node, indices, vdd, reference):
    """Return the differential input at each listed clock edge, the decision and its clock-to-out time.

    A clock-to-out time is taken wherever a decision differs from the one listed before it.
    """
    differences, results, delays = [], [], []
    previous = None
    for k in indices:
        edge, decision = read_decision(time, clk, out, k, vdd)
        differences.append(float(np.interp(edge - 0.2e-9, time, node)) - reference)
        delay = None
        if previous is not None and decision != previous:
            flip = crossing(time, out, vdd / 2, edge, edge + PERIOD, bool(decision))
            if flip is None:
                raise ValueError(f"zq: decision {k} changed without an out edge")
            delay = flip - edge
        results.append(decision)
        delays.append(delay)
        previous = decision
    return np.array(differences), np.array(results), delays


def decisions(time, clk, out, node, target, count, vdd, first=0):
    """Return the differential input at each clock edge, the decision and its clock-to-out time.

    The decisions run from index first for count clocks. node is the ramp's source ahead of its
    resistance, and target is read once, just before the first decision after the probes, so the
    latch's kickback, which settles differently after each decision, counts as comparator error.
    """
    reference = float(np.interp(SETTLE + (first + PROBES) * PERIOD - 1e-9, time, target))
    return listed_decisions(time, clk, out, node, range(first, first + count), vdd, reference)


def threshold(differences, results, rising):
    """Return the input where a monotonic ramp's decisions change over.

    Near the flip, memory of the last decision can toggle a decision or two, so the flip point is
    taken from the count of decisions on the starting side. Toggles spread wider than FLIP_WINDOW_MV
    or a ramp that does not start and end on opposite sides fail.
    """
    if len(differences) < 2 or len(differences) != len(results):
        raise ValueError("zq: ramp too short")
    steps = np.diff(differences)
    if not (np.all(steps > 0) if rising else np.all(steps < 0)):
        raise ValueError("zq: ramp is not monotonic in the expected direction")
    start, end = (0, 1) if rising else (1, 0)
    if results[0] != start or results[-1] != end:
        raise ValueError("zq: the ramp does not cross the comparator's threshold")
    changes = np.nonzero(np.diff(results))[0]
    if abs(differences[changes[-1] + 1] - differences[changes[0]]) > FLIP_WINDOW_MV * 1e-3:
        raise ValueError(f"zq: decisions toggle {len(changes)} times over more than {FLIP_WINDOW_MV} mV")
    count = int(np.sum(np.asarray(results) == start))
    return float((differences[count - 1] + differences[count]) / 2)


def ramp_offset(differences, results):
    """Return the offset and hysteresis from the probes, the ramp up and the ramp down.

    out = v(inp) - v(inm) + offset > 0, so the offset is minus the mean flip point.
    """
    ramp = RAMP_STEPS + 1
    if len(differences) != PROBES + 2 * ramp or len(results) != len(differences):
        raise ValueError(f"zq: expected {PROBES + 2 * ramp} decisions, got {len(differences)}")
    probes = differences[:PROBES]
    wrong = int(np.sum((probes > 0).astype(int) != results[:PROBES]))
    rise = threshold(differences[PROBES:PROBES + ramp], results[PROBES:PROBES + ramp], True)
    fall = threshold(differences[PROBES + ramp:], results[PROBES + ramp:], False)
    return {"offset": -(rise + fall) / 2, "hysteresis": rise - fall, "probe_errors": wrong}


def offset_figures(header, netlist, folder, vdd, vddq, range_check=False, taps_v=None):
    """Run the ramps and return every target's offset, hysteresis, probe errors and decision time."""
    folder = pathlib.Path(folder)
    wave = folder / "ramp.txt"
    spice.run(offset_deck(header, netlist, vdd, vddq, wave, range_check, taps_v), folder, name="offset.sp")
    table = spice.read_table(wave, 8 if range_check else 4)
    time = table[:, 0]
    count = len(ramp_levels())
    segment = len(ramp_levels(SETTLES))
    runs = [(tap, 0, index * segment + SETTLES) for index, tap in enumerate(TAPS)]
    if range_check:
        runs.append(("v1p1", 1, SETTLES))
    figures = {}
    longest = 0.0
    for name, column, first in runs:
        clk, out, node, target = (table[:, 8 * column + 2 * c + 1] for c in range(4))
        try:
            differences, results, delays = decisions(time, clk, out, node, target, count, vdd, first)
            result = ramp_offset(differences, results)
        except ValueError as error:
            figures[name] = {"error": str(error)}
            continue

        # Time every flip of the probes and the ramps
        flips = [delay for delay in delays if delay is not None]
        if not flips:
            figures[name] = {"error": f"zq: {name} never flipped"}
            continue
        longest = max([longest] + flips)
        result["probe_flips"] = len([delay for delay in delays[:PROBES] if delay is not None])
        figures[name] = result
    figures["decision_ns"] = longest * 1e9
    return figures


# Bracketed ramps. Each target takes a settling decision, the probes and one reference decision at the full
# ramps' start, then 1 mV steps up from APPROACH below the tap and down from APPROACH above the up ramp's
# flip, each stopped RUN decisions past its last change: any later change would have failed the full
# ramp's toggle check. A ramp that changes within APPROACH decisions of its start begins again APPROACH
# steps beyond that change, so every flip is approached over at least APPROACH decisions.
BRACKET_SETTLES = 1
RUN = 2
# Starts 4, 6, 8 and 16 mV below the flip gave the same flips once cmp_mux lost its input capacitors
APPROACH = 4
# The tap is read just before the reference decision. It follows the pad's step into that decision by
# about 1 %, so the step must be the full ramps' one, from the last probe at -10 mV to -16 mV.
SETTLING, UP, DOWN, REFERENCE = range(4)
# Alternate from the side that ends the probes at -PROBE_MV
SETTLE_SIGNS = [(-1) ** (BRACKET_SETTLES + PROBES - count) for count in range(BRACKET_SETTLES + PROBES)]
BRACKET_LIMIT = len(TAPS) * (BRACKET_SETTLES + PROBES + 1 + 2 * (RAMP_STEPS + 1 + APPROACH))


class BracketedRamps:
    """Give each decision's target and input level from the decisions before it.

    The deck's control script applies the same rules inside ngspice, and the bench replays them on the
    decisions read from the wave, so any difference between the two fails the run. A ramp that starts
    at the full ramp's own end on the wrong side of the threshold ends its target there.
    """

    def __init__(self, targets=None):
        self.targets = len(TAPS) if targets is None else targets
        self.tap = 0
        self.finished = False
        self._settle()

    def _settle(self):
        self.phase, self.count, self.level = SETTLING, 0, SETTLE_SIGNS[0] * PROBE_MV

    def _ramp(self, phase, level):
        self.phase, self.level, self.origin = phase, level, level
        self.previous, self.streak, self.crossed, self.count = None, 0, False, 0

    def settles(self):
        """Return the settling decisions and probes of the current target."""
        return BRACKET_SETTLES + PROBES

    def state(self):
        """Return the target index, the phase and the input level in mV from the tap of the next decision."""
        if self.finished:
            raise ValueError("zq: no decision is left after the last target")
        return self.tap, self.phase, self.level

    def advance(self, decision):
        """Take the decision at the current state and return False once every target is done."""
        if self.finished:
            raise ValueError("zq: a decision came after the last target")
        moved = False
        if self.phase == SETTLING:
            if self.count < self.settles() - 1:
                self.count += 1
                self.level = SETTLE_SIGNS[self.count] * PROBE_MV
            else:
                self.phase, self.level = REFERENCE, -RAMP_MV
        elif self.phase == REFERENCE:
            self._ramp(UP, -APPROACH)
        else:
            far = decision if self.phase == UP else 1 - decision
            sense = 1 if self.phase == UP else -1
            if far and not self.crossed and self.count < APPROACH and self.origin != -sense * RAMP_MV:
                self._ramp(self.phase, float(np.clip(self.level - sense * APPROACH, -RAMP_MV, RAMP_MV)))
            elif self.previous is None and far:
                moved = True
            else:
                self.count += 1
                if self.previous is not None and decision != self.previous:
                    self.crossed = True
                self.previous = decision
                self.streak = self.streak + 1 if far else 0
                settled = self.crossed and self.streak >= RUN
                if self.phase == UP:
                    start = self.level - self.streak + 1 + APPROACH
                    if (settled and start <= RAMP_MV) or self.level == RAMP_MV:
                        self._ramp(DOWN, min(start, RAMP_MV))
                    else:
                        self.level += 1
                elif settled or self.level == -RAMP_MV:
                    moved = True
                else:
                    self.level -= 1
        if moved:
            self.tap += 1
            if self.tap == self.targets:
                self.finished = True
                return False
            self._settle()
        return True


def alternate_source(count):
    """Return a PWL select that flips between 0 and 1 at every input change ahead of decisions 1 to count - 1."""
    points = ["0 0"]
    for k in range(1, count):
        change = SETTLE + (k - 1) * PERIOD + HIGH + 2e-9
        points += [f"{change:.6g} {(k - 1) % 2}", f"{change + EDGE:.6g} {k % 2}"]
    return "pwl(" + " ".join(points) + ")"


def bracket_control(centres, vdd, wave, stop, max_step_ns):
    """Return the control script that pauses after every decision and sets the idle sources for the next.

    The run pauses at the end of each clock fall, where out still holds the decision. The script only
    ever alters the source pair member that the select wave has idle, so the input moves on the select's
    edge, 2 ns after the clock falls, as in the full ramps. Levels are altered by expression, because
    $& prints six digits.
    """
    upper = " ".join(f"{vdd * ((TARGET_SELECT[tap] >> 1) & 1):g}" for tap in TAPS)
    lower = " ".join(f"{vdd * (TARGET_SELECT[tap] & 1):g}" for tap in TAPS)
    script = f"""
.control
set numdgt=12
compose centres values {' '.join(f'{centre:.9g}' for centre in centres)}
compose upper values {upper}
compose lower values {lower}
let k = 0
let tap = 0
let phase = {SETTLING}
let count = 0
let level = {SETTLE_SIGNS[0] * PROBE_MV:g}
let previous = -1
let streak = 0
let crossed = 0
let origin = 0
let finished = 0
let later = {SETTLE + HIGH:.6g}
stop when time = $&later
tran 0.2n {stop:.6g} 0 {max_step_ns}n
if time[length(time) - 1] lt later - 1e-12
  echo Error: the bracketed ramps stopped short of the first decision
  let finished = 1
end
while finished eq 0
  let decision = v(out)[length(v(out)) - 1] gt {vdd / 2:g}
  let moved = 0
  if phase eq {SETTLING}
    if count lt {BRACKET_SETTLES + PROBES - 1}
      let count = count + 1
      let level = {SETTLE_SIGNS[0] * PROBE_MV:g} * (1 - 2 * (count % 2))
    else
      let phase = {REFERENCE}
      let level = {-RAMP_MV:g}
    end
  else
    if phase eq {REFERENCE}
      let phase = {UP}
      let level = {-APPROACH:g}
      let origin = level
      let previous = -1
      let streak = 0
      let crossed = 0
      let count = 0
    else
      let far = decision * ({DOWN} - phase) + (1 - decision) * (phase - {UP})
      let sense = 1 - 2 * (phase - {UP})
      if (far eq 1) and (crossed eq 0) and (count lt {APPROACH}) and (origin ne -sense * {RAMP_MV:g})
        let level = level - sense * {APPROACH}
        if level lt {-RAMP_MV:g}
          let level = {-RAMP_MV:g}
        end
        if level gt {RAMP_MV:g}
          let level = {RAMP_MV:g}
        end
        let origin = level
        let previous = -1
        let streak = 0
        let count = 0
      else
        if (previous lt 0) and (far eq 1)
          let moved = 1
        else
          let count = count + 1
          if (previous ge 0) and (decision ne previous)
            let crossed = 1
          end
          let previous = decision
          let streak = (streak + 1) * far
          let settled = (crossed eq 1) and (streak ge {RUN})
          if phase eq {UP}
            let start = level - streak + {1 + APPROACH}
            if (settled and (start le {RAMP_MV:g})) or (level ge {RAMP_MV:g})
              let phase = {DOWN}
              let level = start
              if level gt {RAMP_MV:g}
                let level = {RAMP_MV:g}
              end
              let origin = level
              let previous = -1
              let streak = 0
              let crossed = 0
              let count = 0
            else
              let level = level + 1
            end
          else
            if settled or (level le {-RAMP_MV:g})
              let moved = 1
            else
              let level = level - 1
            end
          end
        end
      end
    end
  end
  if moved eq 1
    let tap = tap + 1
    if tap eq {len(TAPS)}
      let finished = 1
    else
      let phase = {SETTLING}
      let count = 0
      let level = {SETTLE_SIGNS[0] * PROBE_MV:g}
    end
  end
  let k = k + 1
  if finished eq 0
    let value = centres[tap] + level * 1e-3
    let high1 = upper[tap]
    let high0 = lower[tap]
    let later = {SETTLE:g} + k * {PERIOD:g} + {HIGH:g}
  else
    let later = {SETTLE:g} + k * {PERIOD:g} - 0.5e-9
  end
  if k % 2 eq 0
    alter vrampa dc = value
    alter vtarget1a dc = high1
    alter vtarget0a dc = high0
  else
    alter vrampb dc = value
    alter vtarget1b dc = high1
    alter vtarget0b dc = high0
  end
  delete all
  stop when time = $&later
  resume
  if time[length(time) - 1] lt later - 1e-12
    echo Error: the bracketed ramps stopped short of decision $&k
    break
  end
end
wrdata {wave} v(clk) v(out) v(ramp) v(inm) v(target1) v(target0)
.endc
.end
"""
    return script.strip().splitlines()


def bracket_deck(header, netlist, vdd, vddq, wave, taps_v, max_step_ns=MAX_STEP_NS):
    """Build the offset deck whose ramps follow the comparator's own decisions.

    The instances are the full-ramp deck's, in the same order, so a mismatch sample draws the same
    comparator. The ramp and each target select are a pair of DC sources blended by one select wave.
    """
    centres = [taps_v[f"ref_{tap}"] for tap in TAPS]
    stop = SETTLE + (BRACKET_LIMIT + 1) * PERIOD
    lines = front(header, netlist, vdd, vddq, top=False)
    lines += ["* comparator clock and enables", f"vclk clksrc 0 {clock_source(BRACKET_LIMIT, vdd)}",
              f"rclk clksrc clk {CLOCK_OHM}", f"cwclk clk 0 {CLOCK_WIRE}"]
    lines += driver("en", 1, vdd) + driver("node1", 1, vdd) + driver("node0", 0, vdd) + driver("swap", 0, vdd)
    lines += ["* each pair's idle source takes the next decision's value", f"vsel sel 0 {alternate_source(BRACKET_LIMIT)}"]
    first = TARGET_SELECT[TAPS[0]]
    for bit in (1, 0):
        level = vdd * ((first >> bit) & 1)
        lines += [f"vtarget{bit}a target{bit}a 0 {level:g}", f"vtarget{bit}b target{bit}b 0 {level:g}",
                  f"btarget{bit} target{bit}_src 0 v = v(target{bit}a) + (v(target{bit}b) - v(target{bit}a)) * v(sel)",
                  f"xbtarget{bit} target{bit} target{bit}_src vdd vss sg13g2_buf_1"]
    start = centres[0] + SETTLE_SIGNS[0] * PROBE_MV * 1e-3
    lines += ["* pad ramp through the lane's source resistance", f"vrampa rampa 0 {start:.9g}",
              f"vrampb rampb 0 {start:.9g}", "bramp ramp 0 v = v(rampa) + (v(rampb) - v(rampa)) * v(sel)",
              f"rramp ramp pad {NODE_OHM}", "cpad pad 0 200f", "vzq zq 0 0", "vncal ncal 0 0",
              "xref en t80 t60 t50 t40 vddq vss ref_div",
              "xmux node1 node0 target1 target0 swap zq ncal pad t80 t60 t50 t40 inp inm vddq vss cmp_mux",
              "xcmp inp inm clk en out vdd vss zq_cmp", "cout out 0 5f"]
    lines += ["", ".option method=gear"] + bracket_control(centres, vdd, wave, stop, max_step_ns)
    return "\n".join(line for line in lines if line != "") + "\n"


def bracketed(levels, results, rising, lead=0):
    """Raise unless a ramp holds lead decisions before its first change and RUN after its last one.

    A ramp that runs to the full ramp's own end needs no decisions past its last change.
    """
    changes = np.nonzero(np.diff(results))[0]
    if len(changes) == 0:
        raise ValueError("zq: the ramp does not cross the comparator's threshold")
    if changes[0] + 1 < lead:
        raise ValueError(f"zq: the ramp approaches its flip over {changes[0] + 1} decisions, under {lead}")
    top = RAMP_MV if rising else -RAMP_MV
    if len(results) - changes[-1] - 1 < RUN and levels[-1] != top:
        raise ValueError(f"zq: the ramp stops {len(results) - changes[-1] - 1} decisions after its flip, under {RUN}")


def bracket_target(time, clk, out, node, target, records, vdd):
    """Return one target's offset, hysteresis, probe errors and flips, and its clock-to-out times.

    records holds the target's decisions as (index, phase, level in mV). A ramp that began again counts
    from its last start.
    """
    def last_start(phase, step):
        mine = [(k, level) for k, kind, level in records if kind == phase]
        begin = max([0] + [j for j in range(1, len(mine)) if mine[j][1] - mine[j - 1][1] != step])
        return [k for k, _ in mine[begin:]], [level for _, level in mine[begin:]]

    (up, up_levels), (down, down_levels) = last_start(UP, 1), last_start(DOWN, -1)
    if not up or not down:
        raise ValueError("zq: a ramp started on the far side of the comparator's threshold")
    probes = [k for k, kind, _ in records if kind == SETTLING][-PROBES:]
    start = [k for k, kind, _ in records if kind == REFERENCE]
    reference = float(np.interp(SETTLE + start[0] * PERIOD - 1e-9, time, target))
    probe_in, probe_out, probe_delays = listed_decisions(time, clk, out, node, probes, vdd, reference)
    up_in, up_out, up_delays = listed_decisions(time, clk, out, node, up, vdd, reference)
    down_in, down_out, down_delays = listed_decisions(time, clk, out, node, down, vdd, reference)
    bracketed(up_levels, up_out, True, 0 if up_levels[0] == -RAMP_MV else APPROACH)
    bracketed(down_levels, down_out, False, 0 if down_levels[0] == RAMP_MV else APPROACH)
    rise = threshold(up_in, up_out, True)
    fall = threshold(down_in, down_out, False)
    wrong = int(np.sum((probe_in > 0).astype(int) != probe_out))
    flips = [delay for delay in probe_delays + up_delays + down_delays if delay is not None]
    result = {"offset": -(rise + fall) / 2, "hysteresis": rise - fall, "probe_errors": wrong,
              "probe_flips": len([delay for delay in probe_delays if delay is not None])}
    return result, flips


def bracket_figures(table, taps_v, vdd):
    """Replay the bracketed ramps' rules on a wave and return every target's figures and the decision time.

    Each decision's input and target must be those the rules give after the decisions before it, and
    the wave must end after the last one.
    """
    time = table[:, 0]
    clk, out, node, target, upper, lower = (table[:, 2 * c + 1] for c in range(6))
    rules = BracketedRamps()
    records = [[] for _ in TAPS]
    k = 0
    while True:
        tap, phase, level = rules.state()
        edge, decision = read_decision(time, clk, out, k, vdd)
        wanted = taps_v[f"ref_{TAPS[tap]}"] + level * 1e-3
        applied = float(np.interp(edge - 0.2e-9, time, node))
        if abs(applied - wanted) > 1e-6:
            raise ValueError(f"zq: decision {k} saw {applied:.7f} V where the rules give {wanted:.7f} V")
        select = TARGET_SELECT[TAPS[tap]]
        for wave, bit in ((upper, (select >> 1) & 1), (lower, select & 1)):
            if abs(float(np.interp(edge, time, wave)) - bit * vdd) > 0.1 * vdd:
                raise ValueError(f"zq: decision {k} was not made against {TAPS[tap]}")
        records[tap].append((k, phase, level))
        if not rules.advance(decision):
            break
        k += 1
    if time[-1] > SETTLE + (k + 1) * PERIOD - EDGE:
        raise ValueError(f"zq: the run went on past its last decision, {k}")
    figures = {"decisions": k + 1}
    longest = 0.0
    for index, tap in enumerate(TAPS):
        try:
            figures[tap], flips = bracket_target(time, clk, out, node, target, records[index], vdd)
        except ValueError as error:
            figures[tap] = {"error": str(error)}
            continue
        if not flips:
            figures[tap] = {"error": f"zq: {tap} never flipped"}
            continue
        longest = max([longest] + flips)
    figures["decision_ns"] = longest * 1e9
    return figures


def bracket_offsets(header, netlist, folder, vdd, vddq, taps_v, max_step_ns=MAX_STEP_NS):
    """Run the bracketed ramps and return every target's figures and the decision time."""
    folder = pathlib.Path(folder)
    wave = folder / "bracket.txt"
    deck = bracket_deck(header, netlist, vdd, vddq, wave, taps_v, max_step_ns)
    spice.run(deck, folder, name="bracket.sp", paused=True)
    return bracket_figures(spice.read_table(wave, 6), taps_v, vdd)


def comparator_offsets(header, netlist, folder, vdd, vddq, taps_v):
    """Return the input-referred offset at each target's common mode in V and the decision time.

    taps_v holds the divider's measured taps, on which each target's ramp is centred. The bracketed
    ramps run first, and the full ramps stand in if ngspice stops or a target's bracketed ramps cannot
    give the full ramps' answer.
    """
    start = time.monotonic()
    figures, source = None, "full ramps"
    try:
        found = bracket_offsets(header, netlist, folder, vdd, vddq, taps_v)
        failed = [f"{tap}: {found[tap]['error']}" for tap in TAPS if "error" in found[tap]]
        if failed:
            print("zq: bracketed ramps unresolved at " + "; ".join(failed), flush=True)
        else:
            figures, source = found, f"bracketed ramps, {found['decisions']} decisions"
    except (RuntimeError, ValueError) as error:
        print(f"zq: bracketed ramps failed: {error}", flush=True)
    if figures is None:
        figures = offset_figures(header, netlist, folder, vdd, vddq, taps_v=taps_v)
        failed = [f"{tap}: {figures[tap]['error']}" for tap in TAPS if "error" in figures[tap]]
        if failed:
            raise RuntimeError("zq comparator failed at " + "; ".join(failed))
    result = {f"zq_off_{tap}": figures[tap]["offset"] for tap in TAPS}
    result["zq_decision_ns"] = figures["decision_ns"]
    print(f"zq: comparator offsets from {source}: "
          + ", ".join(f"{tap} {result[f'zq_off_{tap}'] * 1e3:.3f} mV" for tap in TAPS)
          + f", decision time {result['zq_decision_ns']:.3f} ns, {time.monotonic() - start:.1f} s on the wall", flush=True)
    return result


# Probes at the logic's pace: one decision per compare of 8 word clocks at 100 MHz, the input changing
# 2 ns after the clock falls, so it settles for 68 ns. Each target is visited twice, once from each side,
# and each visit decides 3 mV past the target's own offset, then against it, then past it again. The
# first decision of a visit follows a target switch, and the others follow an opposite decision.
PROBE_PERIOD = 80e-9
MARGIN_MV = 3.0
PROBE_VISITS = (("t40", 1), ("t50", 1), ("t60", 1), ("t80", 1), ("t60", -1), ("t40", -1), ("t80", -1), ("t50", -1))
# Start at t80, so the first visit follows a switch like every other
PROBE_START = "t80"
PROBE_SIGNS = (1, -1, 1)


def probe_plan(offsets_mv):
    """Return every probe decision as (target, level in mV from the tap, expected decision, kind).

    offsets_mv holds each target's offset from the ramps; the comparator decides 1 where
    v(inp) - v(inm) + offset > 0, so its threshold sits at minus the offset. kind is "start" for the
    two unscored decisions ahead of the first switch, "switch" or "opposite".
    """
    plan = [(PROBE_START, -offsets_mv[PROBE_START] + sign * MARGIN_MV, int(sign > 0), "start") for sign in (1, -1)]
    for tap, first in PROBE_VISITS:
        for index, sign in enumerate(PROBE_SIGNS):
            sign *= first
            plan.append((tap, -offsets_mv[tap] + sign * MARGIN_MV, int(sign > 0), "switch" if index == 0 else "opposite"))
    return plan


def probe_deck(header, netlist, vdd, vddq, wave, taps_v, plan):
    """Build the ramps' ref_div, cmp_mux and zq_cmp with the pad stepped through the probe plan."""
    count = len(plan)
    centres = [taps_v[f"ref_{tap}"] for tap, _, _, _ in plan]
    levels = [level for _, level, _, _ in plan]
    stop = SETTLE + count * PROBE_PERIOD
    lines = front(header, netlist, vdd, vddq, top=False)
    lines += ["* comparator clock and enables", f"vclk clksrc 0 {clock_source(count, vdd, PROBE_PERIOD)}",
              f"rclk clksrc clk {CLOCK_OHM}", f"cwclk clk 0 {CLOCK_WIRE}"]
    lines += driver("en", 1, vdd) + driver("node1", 1, vdd) + driver("node0", 0, vdd) + driver("swap", 0, vdd)
    for bit in (1, 0):
        values = [(TARGET_SELECT[tap] >> bit) & 1 for tap, _, _, _ in plan]
        lines += [f"vtarget{bit} target{bit}_src 0 {select_source(values, vdd, PROBE_PERIOD)}",
                  f"xbtarget{bit} target{bit} target{bit}_src vdd vss sg13g2_buf_1"]
    lines += ["* pad steps through the lane's source resistance",
              f"vramp ramp 0 {ramp_source(centres, levels, PROBE_PERIOD)}", f"rramp ramp pad {NODE_OHM}",
              "cpad pad 0 200f", "vzq zq 0 0", "vncal ncal 0 0",
              "xref en t80 t60 t50 t40 vddq vss ref_div",
              "xmux node1 node0 target1 target0 swap zq ncal pad t80 t60 t50 t40 inp inm vddq vss cmp_mux",
              "xcmp inp inm clk en out vdd vss zq_cmp", "cout out 0 5f"]
    lines += ["", ".option method=gear", ".control", "set numdgt=12", f"tran 0.2n {stop:.6g} 0 {MAX_STEP_NS}n",
              f"wrdata {wave} v(clk) v(out) v(inp) v(inm)", ".endc", ".end", ""]
    return "\n".join(line for line in lines if line != "")


def probe_results(time, clk, out, plan, vdd):
    """Return each target's probes after a switch and after an opposite decision as [right, total].

    The start decisions are read, so a missing or undecided one fails, but they are not scored.
    """
    results = {tap: {"switch": [0, 0], "opposite": [0, 0]} for tap in TAPS}
    wrong = []
    for k, (tap, level, expected, kind) in enumerate(plan):
        _, decision = read_decision(time, clk, out, k, vdd, PROBE_PERIOD)
        if kind == "start":
            continue
        counts = results[tap][kind]
        counts[1] += 1
        if decision == expected:
            counts[0] += 1
        else:
            wrong.append((k, tap, kind, level))
    return results, wrong


def probe_figures(header, netlist, folder, vdd, vddq, taps_v, offsets_mv):
    """Run the probes at each target's measured offset and return the counts and the wrong decisions."""
    folder = spice.prepare(folder)
    wave = folder / "probes.txt"
    plan = probe_plan(offsets_mv)
    spice.run(probe_deck(header, netlist, vdd, vddq, wave, taps_v, plan), folder, name="probes.sp")
    table = spice.read_table(wave, 4)
    return probe_results(table[:, 0], table[:, 1], table[:, 3], plan, vdd)


def iv_grid(vddq):
    """Return the pad voltages of the I-V tables."""
    return np.arange(IV_POINTS) * vddq / (IV_POINTS - 1)


# The replicas' slices sit side by side between the supply and the pin, each switched by its own code
# bit, so at one pin voltage a code's current is code 0's plus each of its bits' own increment. The
# tables sweep code 0 and the four one-bit codes, and compose the rest.
SLICE_CODES = (0, 1, 2, 4, 8)


def iv_deck(header, netlist, vdd, vddq, folder):
    """Build the DC sweeps of both replicas at code 0 and each one-bit code, each written to its own table."""
    pins = {"clk": "clk", "zq": "zq", "pad": "pad", "ncal": "ncal", "out": "out"}
    lines = front(header, netlist, vdd, vddq)
    lines += block("zq", {"en": 0, "rep_pu": 0, "rep_pd": 0}, (0, 0), (3, 0, 0), vdd, pins)
    lines += ["vclk clk 0 0", "vzq zq 0 0", "vncal ncal 0 0", "rpad pad 0 1meg", "cout out 0 5f", "",
              ".control"]
    step = vddq / (IV_POINTS - 1)
    sweep = f"0 {vddq:.6g} {step:.9g}"
    files = {}
    for code in SLICE_CODES:
        lines += ["alter vzq_rep_pu dc = %g" % vdd, "alter vzq_rep_pd dc = 0"]
        lines += alter_code("zq_pcode", code, 4, vdd)
        for table, source, node in (("zq1_pu", "vzq", "zq"), ("zq2_pu", "vncal", "ncal")):
            files[f"{table}_{code}"] = folder / f"{table}_{code}.txt"
            lines += [f"dc {source} {sweep}", f"wrdata {files[f'{table}_{code}']} v({node}) {source}#branch"]
    for code in SLICE_CODES:
        lines += ["alter vzq_rep_pu dc = 0", "alter vzq_rep_pd dc = %g" % vdd]
        lines += alter_code("zq_ncode", code, 4, vdd)
        files[f"zq2_pd_{code}"] = folder / f"zq2_pd_{code}.txt"
        lines += [f"dc vncal {sweep}", f"wrdata {files[f'zq2_pd_{code}']} v(ncal) vncal#branch"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), files


def compose_codes(slices):
    """Return every code's currents from code 0's and the one-bit codes' currents at the same pin voltages."""
    missing = [code for code in SLICE_CODES if code not in slices]
    if missing:
        raise ValueError(f"zq: slice tables missing for codes {missing}")
    base = np.asarray(slices[0], dtype=float)
    if any(np.asarray(slices[code]).shape != base.shape for code in SLICE_CODES):
        raise ValueError("zq: slice tables differ in length")
    steps = {bit: np.asarray(slices[1 << bit], dtype=float) - base for bit in range(4)}
    return [[float(amps) for amps in base + sum((steps[bit] for bit in range(4) if code >> bit & 1),
                                                np.zeros_like(base))]
            for code in range(CODES)]


def iv_table(path, vddq, pull_down):
    """Return one table's currents on the grid in the sense of leg_pu and leg_pd."""
    table = spice.read_table(path, 2)
    grid = iv_grid(vddq)
    if table.shape[0] != IV_POINTS or np.max(np.abs(table[:, 1] - grid)) > 1e-6:
        raise ValueError(f"{path}: sweep does not match the {IV_POINTS}-point grid")
    amps = table[:, 3]
    return [float(-a if pull_down else a) for a in amps]


def zq_iv(header, netlist, folder, vdd, vddq):
    """Return zq1_pu_C, zq2_pu_C and zq2_pd_C, C = 0..15, as current lists on the I-V grid."""
    folder = spice.prepare(folder)
    deck, files = iv_deck(header, netlist, vdd, vddq, folder)
    spice.run(deck, folder, name="iv.sp")
    tables = {}
    for table in ("zq1_pu", "zq2_pu", "zq2_pd"):
        slices = {code: iv_table(files[f"{table}_{code}"], vddq, table == "zq2_pd") for code in SLICE_CODES}
        for code, amps in enumerate(compose_codes(slices)):
            tables[f"{table}_{code}"] = amps
    for code in range(CODES):
        up, down = tables[f"zq1_pu_{code}"], tables[f"zq2_pd_{code}"]
        if not (up[0] > 0 and down[-1] > 0):
            raise ValueError(f"zq: code {code} tables carry no current where they must")
    return tables


def weak_search(levels, threshold, rising):
    """Return the largest code still on the weak side of threshold, as the logic's search ends.

    rising says that a stronger code raises the node (pull-up); a pull-down lowers it. A search that
    never leaves the weak side ends on the top code, and one that never enters it on code 0.
    """
    if len(levels) != CODES or not all(math.isfinite(level) for level in levels):
        raise ValueError("zq: search needs one finite level a code")
    weak = [code for code, level in enumerate(levels) if (level < threshold if rising else level > threshold)]
    return max(weak) if weak else 0


STEP_TIME = 40e-9
RAMP_TIME = 10e-9


def code_pwl(codes, bit, vdd):
    """Return a PWL logic level for one bit of a code that steps every STEP_TIME after the supply ramp."""
    points = [f"0 {vdd if codes[0] >> bit & 1 else 0}"]
    for k in range(1, len(codes)):
        change = 2 * RAMP_TIME + k * STEP_TIME
        before = vdd if codes[k - 1] >> bit & 1 else 0
        after = vdd if codes[k] >> bit & 1 else 0
        points += [f"{change - 0.1e-9:.6g} {before}", f"{change:.6g} {after}"]
    return "pwl(" + " ".join(points) + ")"


def stepped_deck(header, netlist, vdd, vddq, pcodes, ncodes, pull_down, wave):
    """Build a transient that ramps the supplies and steps the replica codes, sampling zq and ncal.

    The replicas fighting at ncal send every operating point into minutes of gmin stepping, so the
    deck starts from zero with the supplies ramped instead.
    """
    lines = [f"* ZQ code steps", f".include {header}", f".include {spice.STDCELLS}", f".include {netlist}",
             f".include {TOP}", "", "* supplies ramped from zero",
             f"vvdd vdd 0 pwl(0 0 {RAMP_TIME:.6g} {vdd})", f"vvddq vddq 0 pwl(0 0 {RAMP_TIME:.6g} {vddq})",
             "vvss vss 0 0", ""]
    for name, level in (("en", 0), ("rep_pu", 1), ("rep_pd", pull_down), ("node1", 1), ("node0", 1),
                        ("target1", 0), ("target0", 0), ("swap", 0), ("clk", 0)):
        lines += [f"v{name} {name}_src 0 pwl(0 0 {RAMP_TIME:.6g} {vdd * level})",
                  f"xb{name} {name} {name}_src vdd vss sg13g2_buf_1"]
    for side, codes in (("pcode", pcodes), ("ncode", ncodes)):
        for bit in range(4):
            lines += [f"v{side}{bit} {side}{bit}_src 0 {code_pwl(codes, bit, vdd)}",
                      f"xb{side}{bit} {side}{bit} {side}{bit}_src vdd vss sg13g2_buf_1"]
    codes = " ".join([f"pcode{k}" for k in range(4)] + [f"ncode{k}" for k in range(4)])
    lines += [f"xzq en rep_pu rep_pd {codes} node1 node0 target1 target0 swap clk zq pad ncal out vdd vddq vss zq",
              f"rext zq 0 {REXT_OHM}", "rpad pad 0 1meg", "cout out 0 5f"]
    stop = 2 * RAMP_TIME + len(pcodes) * STEP_TIME
    lines += ["", ".control", f"tran 0.5n {stop:.6g} uic", f"wrdata {wave} v(zq) v(ncal)", ".endc", ".end", ""]
    return "\n".join(lines)


def stepped_levels(wave, count):
    """Return zq and ncal at the end of every code step."""
    table = spice.read_table(wave, 2)
    time = table[:, 0]
    samples = [2 * RAMP_TIME + (k + 1) * STEP_TIME - 1e-9 for k in range(count)]
    if time[-1] < samples[-1]:
        raise ValueError(f"{wave}: run ends at {time[-1] * 1e9:.1f} ns, before the last code")
    return ([float(np.interp(t, time, table[:, 1])) for t in samples],
            [float(np.interp(t, time, table[:, 3])) for t in samples])


def search_codes(header, netlist, folder, vdd, vddq, t50):
    """Return the ZQ pin at every p-code against 240 Ohm, and ncal at every n-code with the found p-code."""
    folder = spice.prepare(folder)
    codes = list(range(CODES))
    spice.run(stepped_deck(header, netlist, vdd, vddq, codes, [0] * CODES, 0, folder / "pin.txt"), folder,
              name="pin.sp")
    pin = stepped_levels(folder / "pin.txt", CODES)[0]
    pcode = weak_search(pin, t50, True)

    # Search the pull-down at the found p-code, which ends on its result plus one
    spice.run(stepped_deck(header, netlist, vdd, vddq, [pcode] * CODES, codes, 1, folder / "ncal.txt"), folder,
              name="ncal.sp")
    ncal = stepped_levels(folder / "ncal.txt", CODES)[1]
    ncode = min(CODES - 1, weak_search(ncal, t50, False) + 1)
    return {"pin": pin, "pcode": pcode, "ncal": ncal, "ncode": ncode}


def child_cpu():
    """Return the CPU seconds used so far by finished child processes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", action="store_true", help="also print the mean code steps behind the tap shifts")
    parser.add_argument("--skip-iv", action="store_true", help="leave out the replica I-V tables")
    args = parser.parse_args()
    context = spice.bench_context("zq", LEAVES)
    header, netlist, folder, name = context
    vdd, vddq = context.vdd, context.vddq
    print(f"zq: {name} corner, vdd {vdd} V, vddq {vddq} V, run folder {folder}", flush=True)
    failures = []
    cpu = {}

    # Measure the taps
    print("zq: ref_div taps", flush=True)
    start = child_cpu()
    taps = tap_figures(header, netlist, folder / "taps", vdd, vddq)
    cpu["ref_taps"] = child_cpu() - start
    errors = tap_errors(taps, vddq)
    for tap in TAPS:
        print(f"ref_{tap} = {taps[f'ref_{tap}']:.6f}")
        print(f"ref_{tap}_target = {tap_ratio(tap) * vddq:.6f}")
        print(f"ref_{tap}_err_pct = {errors[tap]:.4f}")
        if abs(errors[tap]) >= 0.1:
            failures.append(f"ref_{tap} error {errors[tap]:.4f} %")
    print(f"ref_on_ua = {taps['ref_on_ua']:.3f}")
    print(f"ref_off_ua = {taps['ref_off_ua']:.5f}")
    if taps["ref_off_ua"] > 1.0:
        failures.append(f"block draws {taps['ref_off_ua']:.3f} uA with en low")

    # Ramp the comparator at every target and at 1.1 V
    print("zq: comparator ramps", flush=True)
    start = child_cpu()
    offsets = offset_figures(header, netlist, folder / "offset", vdd, vddq, range_check=True, taps_v=taps)
    cpu["comparator_offsets"] = child_cpu() - start
    for key in list(TAPS) + ["v1p1"]:
        entry = offsets[key]
        label = key if key in TAPS else "1p1"
        print(f"zq_cm_{label} = {tap_ratio(key) * vddq if key in TAPS else RANGE_CHECK_V:.4f}")
        if "error" in entry:
            print(f"zq_range_ok_{label} = 0")
            print(f"zq: {label} failed: {entry['error']}")
            failures.append(f"comparator at {label}: {entry['error']}")
            continue
        print(f"zq_off_{label}_mv = {entry['offset'] * 1e3:.3f}")
        print(f"zq_hyst_{label}_mv = {entry['hysteresis'] * 1e3:.3f}")
        print(f"zq_probe_errors_{label} = {entry['probe_errors']}")
        good = entry["probe_errors"] == 0 and abs(entry["offset"]) < 5e-3
        print(f"zq_range_ok_{label} = {int(good)}")
        if not good:
            failures.append(f"comparator at {label}: offset {entry['offset'] * 1e3:.2f} mV, "
                            f"{entry['probe_errors']} probe errors")
    print(f"zq_decision_ns = {offsets['decision_ns']:.3f}")

    # Probe every target at its own offset, once per compare of the logic
    measured = [tap for tap in TAPS if "error" not in offsets[tap]]
    if len(measured) < len(TAPS):
        failures.append("comparator probes not run, because the ramps gave no offset at "
                        + ", ".join(tap for tap in TAPS if tap not in measured))
    else:
        print(f"zq: comparator probes at +-{MARGIN_MV:g} mV around each offset, {PROBE_PERIOD * 1e9:g} ns apart",
              flush=True)
        start = child_cpu()
        offsets_mv = {tap: offsets[tap]["offset"] * 1e3 for tap in TAPS}
        probes, wrong = probe_figures(header, netlist, folder / "probes", vdd, vddq, taps, offsets_mv)
        cpu["comparator_probes"] = child_cpu() - start
        for tap in TAPS:
            switch, opposite = probes[tap]["switch"], probes[tap]["opposite"]
            print(f"zq: {tap} probes around {offsets_mv[tap]:+.3f} mV: {switch[0]} of {switch[1]} right after a "
                  f"switch, {opposite[0]} of {opposite[1]} right after an opposite decision")
            print(f"zq_probe_{tap}_switch_wrong = {switch[1] - switch[0]}")
            print(f"zq_probe_{tap}_opposite_wrong = {opposite[1] - opposite[0]}")
            if switch[0] < switch[1] or opposite[0] < opposite[1]:
                failures.append(f"comparator probes at {tap}: {switch[1] - switch[0]} of {switch[1]} wrong after a "
                                f"switch, {opposite[1] - opposite[0]} of {opposite[1]} wrong after an opposite decision")
        for k, tap, kind, level in wrong:
            print(f"zq: probe {k} at {tap} ({level:+.3f} mV from the tap, after {'a switch' if kind == 'switch' else 'an opposite decision'}) decided wrongly")

    # Search the replicas as the logic does
    print("zq: ZQ pin against 240 Ohm and ncal at the found p-code", flush=True)
    start = child_cpu()
    found = search_codes(header, netlist, folder / "search", vdd, vddq, taps["ref_t50"])
    cpu["search_codes"] = child_cpu() - start
    for code, level in enumerate(found["pin"]):
        print(f"zq_pin_v_code{code} = {level:.5f}")
    print(f"zq_pcode = {found['pcode']}")
    for code, level in enumerate(found["ncal"]):
        print(f"ncal_v_code{code} = {level:.5f}")
    print(f"zq_ncode = {found['ncode']}")
    pin = found["pin"][found["pcode"]]
    ncal = found["ncal"][found["ncode"]]
    print(f"zq_pin_err_mv = {(pin - vddq / 2) * 1e3:.3f}")
    print(f"ncal_err_mv = {(ncal - vddq / 2) * 1e3:.3f}")
    for code, label in ((found["pcode"], "zq_pcode"), (found["ncode"], "zq_ncode")):
        if code in (0, CODES - 1):
            print(f"zq: {label} sits on a range end")

    # Sweep the replica tables
    if args.skip_iv:
        print("zq: replica I-V tables not run (--skip-iv)", flush=True)
    else:
        print("zq: replica I-V tables", flush=True)
        start = child_cpu()
        tables = zq_iv(header, netlist, folder / "iv", vdd, vddq)
        cpu["zq_iv"] = child_cpu() - start
        middle = (IV_POINTS - 1) // 2
        half = iv_grid(vddq)[middle]
        for code in range(CODES):
            for table in ("zq1_pu", "zq2_pu", "zq2_pd"):
                amps = tables[f"{table}_{code}"][middle]
                across = vddq - half if table.endswith("pu") else half
                print(f"{table}_ohm_code{code} = {across / amps:.2f}")

    if args.steps:
        print("zq: mean code steps", flush=True)
        start = child_cpu()
        steps = code_steps(header, netlist, folder / "steps", vdd, vddq)
        cpu["code_steps"] = child_cpu() - start
        for key, value in steps.items():
            print(f"step_{key} = {value:.6g}")

    for key, seconds in cpu.items():
        print(f"cpu_s_{key} = {seconds:.1f}")
    for failure in failures:
        print(f"zq: FAIL {failure}")
    print(f"zq_failures = {len(failures)}")
    if failures:
        raise SystemExit(1)


if __name__ == "__main__":
    main()

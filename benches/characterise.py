"""Block characterisation for the lane model"""
import argparse
import concurrent.futures
import dataclasses
import math
import pathlib
import resource
import time
import types

import numpy as np

from benches import measure, slicer_offset, spice
from benches.spice import TRIM_MID, trim_pins

CELLS = ["ser_mux2", "clk_buf", "oe_split", "tx_leg", "pad_esd", "rx_term", "vref_dac", "slicer", "vref_tie",
         "dqs_rx", "dly_cell", "dly_coarse"]
CHANNEL = "dq_4db"
PARALLEL = 3

UI_PS = 625.0
CK8_PS = 2 * UI_PS
EDGE_PS = 50.0
START_PS = 500.0

IV_POINTS = 25
LEG_BITS = 4
LEG_CODES = 1 << LEG_BITS
LEG_STATES = LEG_BITS + 1
TERM_BITS = 5
TERM_CODES = 1 << TERM_BITS
TERM_STATES = TERM_BITS + 1
VREF_CODES = 16
VREF_MID_CODE = 8
DELAY_CODES = 128
DELAY_BITS = 7

# Slicer search
# The pin is driven through 60 Ohm against the 60 Ohm termination and 200 fF, like the far end of the channel.
# The ramp is linear over RAMP_PS, which gives the far pad's steepest slope in data_step at the typical
# corner (3 mV/ps over the 0.72 V swing). The channel's long tail is left out, because only the slope
# at the threshold sets the sampling instant.
PIN_OHM = 60.0
RAMP_PS = 240.0
SEARCH_STEPS = 10
OFFSET_SPAN_V = 0.06
SLICE_WINDOW_PS = (-300.0, 700.0)
SLICE_MAX_STEP_PS = 5
SLICE_READ_MARGIN_PS = 25.0

# The slicer deck sits at its operating point until the clock's first edge, so the edge comes 25 ps in.
# Against a first edge at 475 ps, as in the other decks, the preamplifier outputs at the decisions moved by
# under 0.1 uV.
SLICE_START_PS = 50.0
VREF_SOURCE_OHM = 2000.0
VREF_DECOUPLING = "5p"

# Step response
STEP_PS = 2.0
STEP_UI = 12
# The far pad still lacks about 4 % of its step at 12 UI and closes it with a time constant near 6 ns. The
# model superposes the table and takes the step as whole after its end, so a table cut at 12 UI acts as a
# false cursor of that 4 % at 12 UI. The measured table is continued by an exponential matched to its last
# TAIL_FIT_UI in value and slope, out to STEP_TAIL_UI, where under 0.1 % is left.
TAIL_FIT_UI = 2
STEP_TAIL_UI = 48
HOLD_UI = 14
LEAD_UI = 4
STEP_MAX_STEP_PS = 10

# The deck stops 3 UI and 200 ps after the odd fall's launch, whose far pad crosses halfway 1.1 to 1.3 ns
# after it. Nothing later is measured, and the waves before the stop are those of a longer run.
TAIL_UI = 3

# Strobe delay
# A segment holds one delay code for seven strobe periods: the line (up to 5.5 ns at slow) empties of
# pulses that entered under the previous code, and two or more clean pulses follow.
SEGMENT_PERIODS = 7
FIRST_SEGMENT_PERIODS = 9
CODE_SETTLE_PS = 300.0
TOGGLE_PS = START_PS + EDGE_PS / 2 + 1.5 * CK8_PS + 200.0
# The whole path runs at the lane's largest step, so the model's strobe times match the lane's own
STROBE_MAX_STEP_PS = 20
STROBE_PROBES = ["strobe", "xline.s4", "xline.s8", "xline.s12", "xline.s16", "delayed"]
STROBE_WAVES = ["dqs_tx"] + STROBE_PROBES + ["clk", "clkb"]

# Whole-path knots of the strobe delay table
# Linear interpolation between these codes misses the strobe_delay bench's own 128-code table of the line by
# at most 4.6 ps at typical, far inside the eye, so the model's training lands where the lane's would.
KNOT_CODES = (0, 63, 64, 127)

LEVEL_NAMES = ("h", "m", "l")

# A shunt on every node in the DC decks
# The off slices' resistor chains have no DC path but their off devices, so the matrix went singular
# and gmin stepping took seconds at every point. A 1 TOhm shunt leaks about a picoampere.
SHUNT = ".options rshunt=1e12"

# The strobe path deck takes the lane deck's 1 GOhm shunt, because with 1 TOhm its seeded operating
# point fell through to source stepping at typical on the 6 dB channel and at fast, hot and low supply.
STROBE_SHUNT = ".options rshunt=1e9"


@dataclasses.dataclass
class Context:
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    corner: str
    vdd: float
    vddq: float
    channel: str = CHANNEL


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def rail(bit):
    return "vdd" if bit else "0"


def front(ctx, title, levels=(), stdcells=False, channel=False):
    """Return the title, includes and supplies of a deck."""
    lines = [f"* {title}, corner {ctx.corner}",
             f".include {ctx.header}",
             f".include {ctx.netlist}"]
    if stdcells:
        lines.append(f".include {spice.STDCELLS}")
    lines += [f".include {spice.ROOT / 'cells/top' / (level + '.sp')}" for level in levels]
    if channel:
        lines.append(f".include {spice.ROOT / 'channel' / (ctx.channel + '.sp')}")
    lines += [f"vvdd vdd 0 {ctx.vdd}", f"vvddq vddq 0 {ctx.vddq}", f"vbench vbench 0 {ctx.vdd}"]
    return lines


def run(ctx, part, deck, name="deck.sp"):
    return spice.run("\n".join(deck) + "\n", ctx.folder / part, name=name)


def run_all(jobs, parallel=None):
    """Run (ctx, part, deck, name) jobs, at most PARALLEL at once, and return their logs in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel or PARALLEL) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def read_sweep(path, grid):
    """Return the values of a DC sweep written by wrdata, checking its sweep points against the grid."""
    return read_sweeps(path, grid, 1)[:, 0]


def read_sweeps(path, grid, count):
    """Return the count vectors of a DC sweep written by wrdata, checking every sweep column against the grid."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuntimeError(f"no sweep file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"{path}: {error}") from None
    if table.shape != (len(grid), 2 * count) or not np.all(np.isfinite(table)):
        raise RuntimeError(f"{path}: expected {len(grid)} finite rows of {2 * count} columns, got {table.shape}")
    if np.max(np.abs(table[:, 0::2] - np.asarray(grid)[:, None])) > 1e-6:
        raise RuntimeError(f"{path}: sweep points differ from the grid")
    return table[:, 1::2]


def selected_bit(code, bit):
    """Return a B-source expression for one bit of a code expression."""
    return f"(floor(({code}) / {1 << bit}) - 2 * floor(({code}) / {2 << bit}))"


def iv_grid(vddq, points=IV_POINTS):
    return np.array([k * vddq / (points - 1) for k in range(points)])


def sweep_line(ctx, source):
    """Return a dc line whose points are exactly the I-V grid."""
    step = ctx.vddq / (IV_POINTS - 1)
    return f"dc {source} 0 {ctx.vddq + step / 2:.9g} {step:.9g}"


LANE_LEGS = [("quad", k) for k in range(4)] + [("pair", k) for k in range(2)]


def lane_dc_instances(leg_pads, far_pin, term_pin, tcode, upto=None, channel=CHANNEL):
    """Return the lane's DC instances in the one order that every DC deck of the lane uses.

    The kit draws each mismatched device's deviation in the order the netlist gives it, so decks that list
    the termination, the six legs, the near pad, the channel and the far pad in this order hold the same
    devices in a mismatch sample; only the nets they are wired to differ. A deck may stop early: upto
    "term" gives the termination alone and "legs" the termination and the legs, because what comes later
    draws later. leg_pads holds each leg's pu, pd, p-code, n-code and pad nets.
    """
    if upto not in (None, "term", "legs"):
        raise ValueError(f"lane_dc_instances: no cut at {upto}")
    lines = [f"xtermrx vdd {tcode} {term_pin} vddq 0 rx_term"]
    if upto == "term":
        return lines
    lines += [f"x{group}{k} {' '.join(leg_pads[index])} vdd vddq 0 tx_leg" for index, (group, k) in enumerate(LANE_LEGS)]
    if upto == "legs":
        return lines
    lines += ["xpaddq dq_tx vddq 0 pad_esd", f"xch dq_tx {far_pin} 0 {channel}", f"xpadrx {far_pin} vddq 0 pad_esd",
              f"cwrx {far_pin} 0 20f"]
    return lines


def leg_iv_deck(ctx, sweep):
    """Return a deck of leg_iv: each lane leg's pad on its own ammeter to one swept source.

    sweep is "legs" for both sides of the legs over their slice states, or "term" for the termination over
    its slice states. A state is the base slice alone or the base slice with one trim slice, selected by
    the outer sweep of vsel. Each deck holds the lane's DC instances up to the last it needs, in their one
    order, so the two run side by side and a mismatch sample gives them the devices of the DC levels deck.
    """
    if sweep not in ("legs", "term"):
        raise ValueError(f"leg_iv: no sweep {sweep}")
    deck = front(ctx, "lane leg and termination I-V", channel=True) + [SHUNT, "vsel sel 0 0"]

    # Select the slice states: pull-up states first, then pull-down states, or the termination's states
    if sweep == "legs":
        deck += [f"bpu pu 0 v = {ctx.vdd} * (v(sel) < {LEG_STATES - 0.5})",
                 f"bpd pd 0 v = {ctx.vdd} * (v(sel) > {LEG_STATES - 0.5})"]
        deck += [f"bpc{k} pc{k} 0 v = {ctx.vdd} * (abs(v(sel) - {k + 1}) < 0.5)" for k in range(LEG_BITS)]
        deck += [f"bnc{k} nc{k} 0 v = {ctx.vdd} * (abs(v(sel) - {LEG_STATES + k + 1}) < 0.5)" for k in range(LEG_BITS)]
        deck += [f"vtc{k} tc{k} 0 0" for k in range(TERM_BITS)]
    else:
        deck += [f"btc{k} tc{k} 0 v = {ctx.vddq} * (abs(v(sel) - {k + 1}) < 0.5)" for k in range(TERM_BITS)]
    codes = " ".join(f"pc{k}" for k in range(LEG_BITS)) + " " + " ".join(f"nc{k}" for k in range(LEG_BITS))
    pads = [("pu", "pd", codes, f"legpad{index}") for index in range(len(LANE_LEGS))]
    deck += lane_dc_instances(pads, "dq_rx", "termpad", " ".join(f"tc{k}" for k in range(TERM_BITS)),
                              upto="term" if sweep == "term" else "legs")

    # Each leg reaches the swept pad through its own ammeter; the termination has its own source
    if sweep == "legs":
        deck += [f"vleg{index} legpad{index} pad 0" for index in range(len(LANE_LEGS))] + ["vpad pad 0 0"]

    # Away from its own sweep the termination sits at VDDQ and carries no current
    deck += [f"vterm termpad 0 {0 if sweep == 'term' else ctx.vddq}", ".control"]
    if sweep == "legs":
        currents = " ".join(f"vleg{index}#branch" for index in range(len(LANE_LEGS)))
        deck += [f"{sweep_line(ctx, 'vpad')} vsel 0 {2 * LEG_STATES - 1} 1", f"wrdata legs.txt {currents}"]
    else:
        deck += [f"{sweep_line(ctx, 'vterm')} vsel 0 {TERM_STATES - 1} 1", "wrdata term.txt vterm#branch"]
    deck += [".endc", ".end"]
    return deck


def read_states(path, grid, states, count):
    """Return the count vectors of a nested DC sweep, the grid inside and the states outside, as
    [state, point, vector]."""
    return read_sweeps(path, np.tile(grid, states), count).reshape(states, len(grid), count)


def code_tables(states, bits_count):
    """Return the table of every code from the slice states: the base slice alone, then with each trim slice.

    The slices are separate transistors, each with its own series resistor, joined only at the pad, so at
    one pad voltage a code's current is the base state's plus each of its bits' trim slice current.
    """
    base = states[0]
    return [base + sum(states[bit + 1] - base for bit in range(bits_count) if (code >> bit) & 1)
            for code in range(1 << bits_count)]


def leg_iv(ctx, parallel=None):
    """Return the quad's and the pair's mean leg tables and the termination's, from the lane's own instances.

    quad_pu_C, quad_pd_C, pair_pu_C and pair_pd_C hold the mean current of the four quad legs and of the two
    pair legs for every code, so four or two of them sum to the legs' own current at any pad voltage; term_C
    holds the termination's. The deck lists the lane's DC instances as dc_levels does, so in a mismatch
    sample these are the very legs and termination whose levels the calibration bench compares.
    """
    part = "leg_iv"
    print(f"leg_iv: the lane's six tx_leg and its rx_term, pads swept over {IV_POINTS} points, 2 x {LEG_STATES} "
          f"leg slice states for {LEG_CODES} codes and {TERM_STATES} termination slice states for {TERM_CODES} codes",
          flush=True)
    run_all([(ctx, part, leg_iv_deck(ctx, sweep), f"{sweep}.sp") for sweep in ("legs", "term")], parallel)

    # Current into a leg's ammeter flows from the leg towards the pad source: out of the pull-up, into
    # the pull-down; the termination's current flows into its source
    grid = iv_grid(ctx.vddq)
    params = {"iv_points": IV_POINTS}
    quad = [index for index, (group, _) in enumerate(LANE_LEGS) if group == "quad"]
    pair = [index for index, (group, _) in enumerate(LANE_LEGS) if group == "pair"]
    legs = read_states(ctx.folder / part / "legs.txt", grid, 2 * LEG_STATES, len(LANE_LEGS))
    for side, sign, first in (("pu", 1.0, 0), ("pd", -1.0, LEG_STATES)):
        tables = code_tables(sign * legs[first:first + LEG_STATES], LEG_BITS)
        for code, values in enumerate(tables):
            params[f"quad_{side}_{code}"] = [float(value) for value in values[:, quad].mean(axis=1)]
            params[f"pair_{side}_{code}"] = [float(value) for value in values[:, pair].mean(axis=1)]
    term = read_states(ctx.folder / part / "term.txt", grid, TERM_STATES, 1)[:, :, 0]
    for code, values in enumerate(code_tables(term, TERM_BITS)):
        params[f"term_{code}"] = [float(value) for value in values]
    for group in ("quad", "pair"):
        check_iv(params, f"{group}_pu", LEG_CODES, rising=False)
        check_iv(params, f"{group}_pd", LEG_CODES, rising=True)
    check_iv(params, "term", TERM_CODES, rising=False)
    return params


def check_iv(params, prefix, codes, rising):
    """Fail unless every table flows the right way through its pad, and name the codes that carry no more
    current at mid-pad than the code below them.

    A trim that is not monotonic is a figure of the calibration bench, not a failed measurement, so it is
    only reported here.
    """
    middle = IV_POINTS // 2
    falling = []
    for code in range(codes):
        table = np.array(params[f"{prefix}_{code}"])
        inner = table[1:] if rising else table[:-1]
        if np.any(inner <= 0):
            raise RuntimeError(f"{prefix}_{code}: current has the wrong sign inside the rails")
        if code and table[middle] <= params[f"{prefix}_{code - 1}"][middle]:
            falling.append(code)
    if falling:
        print(f"{prefix}: codes {falling} carry no more current at VDDQ/2 than the code below", flush=True)
    return falling


def slicer_trim(ctx, levels):
    """Return each slicer's trim table, its offset at code 0 and its step, by the offset bench's slow ramps.

    The rising- and falling-edge slicers of a level are the same circuit on the same Vref, and without
    mismatch their static offsets agree, so one slicer a level is measured and its table serves both.
    """
    part = "slicer_trim"
    vrefs = [levels[f"vref_{name}"][VREF_MID_CODE] for name in LEVEL_NAMES]
    print(f"slicer_trim: three slicers at codes 0 and {slicer_offset.TRIM_CODES - 1}, Vref at code "
          f"{VREF_MID_CODE} " + ", ".join(f"{value:.4f}" for value in vrefs) + " V", flush=True)
    context = types.SimpleNamespace(vdd=ctx.vdd, head=lambda title: "\n".join(front(ctx, title)[:3]) + "\n")
    ends = [[0] * len(vrefs), [slicer_offset.TRIM_CODES - 1] * len(vrefs)]
    low, high = slicer_offset.trips(context, ctx.folder / part, vrefs, ends, part)
    params = {}
    for name, (first, step) in zip(LEVEL_NAMES, slicer_offset.trim_tables(low, high)):
        for edge in "rf":
            params[f"slicer_off0_{edge}{name}"] = first
            params[f"slicer_step_{edge}{name}"] = step
        print(f"slicer_trim_{name}: {first * 1e3:.2f} mV at code 0, step {step * 1e3:.3f} mV", flush=True)
    return params


def vref_levels(ctx):
    """Return vref_h, vref_m and vref_l in volts for every code.

    The receiver's slicers are left off the taps, because their gates draw no current at DC: with two on
    each tap the taps agreed within 0.1 uV at typical and slow, and every sweep point fell back to gmin
    stepping, which took 15 times the CPU time.
    """
    part = "vref_levels"
    print(f"vref_levels: vref_dac, {VREF_CODES} codes", flush=True)
    deck = front(ctx, "Vref levels") + [SHUNT, "vsel sel 0 0"]
    deck += [f"bc{name}{k} c{name}{k} 0 v = {ctx.vddq} * {selected_bit('floor(v(sel) + 0.5)', k)}"
             for name in LEVEL_NAMES for k in range(4)]
    deck.append("xvref vddq " + " ".join(f"c{name}{k}" for name in LEVEL_NAMES for k in range(4))
                + " vrefh vrefm vrefl vddq 0 vref_dac")
    deck += [".control", f"dc vsel 0 {VREF_CODES - 1} 1", "wrdata taps.txt v(vrefh) v(vrefm) v(vrefl)", ".endc", ".end"]
    run(ctx, part, deck)
    taps = read_sweeps(ctx.folder / part / "taps.txt", np.arange(float(VREF_CODES)), len(LEVEL_NAMES))
    params = {f"vref_{name}": [float(value) for value in taps[:, index]] for index, name in enumerate(LEVEL_NAMES)}
    for name in LEVEL_NAMES:
        if np.any(np.diff(params[f"vref_{name}"]) <= 0):
            raise RuntimeError(f"vref_{name} does not rise with its code")
    return params


@dataclasses.dataclass
class SliceCase:
    name: str
    level: str
    vref: float
    rising: bool
    clock: str
    edge_ps: float
    offset: list
    delay: list
    runs: dict = dataclasses.field(default_factory=dict)


def slicer_cases(ctx, vrefs):
    """Return every slicer case: rising data on the clk slicers and falling data on the clkb slicers."""
    cases = []
    for phase in ("clk", "clkb"):
        for level in LEVEL_NAMES:
            edge = SLICE_START_PS + (0 if phase == "clk" else CK8_PS / 2)
            cases.append(SliceCase(f"{phase}{level}", level, vrefs[level], phase == "clk", phase, edge,
                                   [-OFFSET_SPAN_V, OFFSET_SPAN_V], list(SLICE_WINDOW_PS)))
    return cases


def pin_wave(ctx, case, offset, shift_ps):
    """Return the pin's PWL points in (ps, V): held at the trial threshold for the first decision,
    moved to the start level, then ramped across at the trial time of the second decision.

    Times count from the bench clock source's edges, and the slicer clock crosses about 300 ps later,
    so the pin leaves the trial threshold only 650 ps after the first edge.
    """
    low, high = 0.4 * ctx.vddq, ctx.vddq
    start, end = (low, high) if case.rising else (high, low)
    first = case.edge_ps + CK8_PS
    ramp = first + CK8_PS + shift_ps - RAMP_PS / 2
    return [(0.0, case.vref + offset), (first + 650.0, case.vref + offset), (first + 750.0, start),
            (ramp, start), (ramp + RAMP_PS, end)]


def slicer_deck(ctx, cases, trials, stop=None):
    """Return the slicer deck: a receiver clock buffer with six slicers, each on its own pin.

    Without a stop time, the deck runs until a second decision whose clock crosses 500 ps after its source
    edge has been read.
    """
    deck = front(ctx, "slicer offset and sampling delay", stdcells=True)
    deck += [f"vsrc_clk src_clk 0 pulse(0 {ctx.vdd} {SLICE_START_PS - EDGE_PS / 2}p {EDGE_PS}p {EDGE_PS}p "
             f"{CK8_PS / 2 - EDGE_PS}p {CK8_PS}p)",
             "xdrv drv src_clk vbench 0 sg13g2_buf_4",
             "xgate gated drv vdd vdd 0 sg13g2_and2_2",
             "xclk gated clk clkb vdd 0 clk_buf",
             "cwclk clk 0 15f", "cwclkb clkb 0 15f"]
    for case, (offset, shift) in zip(cases, trials):
        points = " ".join(f"{t:.3f}p {2 * v - ctx.vddq:.6f}" for t, v in pin_wave(ctx, case, offset, shift))
        deck += [f"vsrc_{case.name} src_{case.name} 0 pwl({points})",
                 f"rsrc_{case.name} src_{case.name} pin_{case.name} {PIN_OHM}",
                 f"rterm_{case.name} pin_{case.name} vddq {PIN_OHM}",
                 f"cpad_{case.name} pin_{case.name} 0 200f",
                 f"vref_{case.name} ref_{case.name} 0 {case.vref:.6f}",
                 f"rref_{case.name} ref_{case.name} inm_{case.name} {VREF_SOURCE_OHM}",
                 f"cref_{case.name} inm_{case.name} 0 {VREF_DECOUPLING}",
                 f"xs_{case.name} pin_{case.name} inm_{case.name} {case.clock} {trim_pins(TRIM_MID)} q_{case.name} qb_{case.name} vdd 0 slicer",
                 f"cq_{case.name} q_{case.name} 0 5f", f"cqb_{case.name} qb_{case.name} 0 5f"]
    stop = stop or SLICE_START_PS + 2.5 * CK8_PS + 500.0 + 0.9 * CK8_PS + 100.0
    vectors = ["v(clk)", "v(clkb)"] + [f"v({kind}_{case.name})" for case in cases for kind in ("pin", "q")]
    deck += [".control", f"tran 1p {stop:.1f}p 0 {SLICE_MAX_STEP_PS}p", "wrdata waves.txt " + " ".join(vectors),
             ".endc", ".end"]
    names = ["clk", "clkb"] + [f"{kind}_{case.name}" for case in cases for kind in ("pin", "q")]
    return deck, names


def clock_crossing(time, clock, vdd, source_ps):
    """Return the slicer clock's first rising mid-supply crossing within half a period after a source edge."""
    edges = measure.crossings(time, clock, vdd / 2, "rising") * 1e12
    edges = edges[(edges > source_ps - 50.0) & (edges < source_ps + CK8_PS / 2)]
    if not edges.size:
        raise RuntimeError(f"no slicer clock edge within half a period of {source_ps:.0f} ps")
    return edges[0] * 1e-12


def decision(waves, case, index, vdd, strict=True):
    """Return the slicer's decision at its clock edge of this index, read 0.9 of a period later.

    Near the end of the bisection the data crosses the threshold at the sampling instant itself, and the
    slicer can still be resolving when it is read. Outside strict mode such an output counts by the side
    of mid-supply that it has reached, and the second value returned says so.
    """
    edge = clock_crossing(waves["time"], waves[case.clock], vdd, case.edge_ps + index * CK8_PS)
    value = measure.sample(waves["time"], waves[f"q_{case.name}"], [edge + 0.9 * CK8_PS * 1e-12])[0]
    unresolved = bool(0.2 * vdd < value < 0.8 * vdd)
    if unresolved and strict:
        raise RuntimeError(f"{case.name}: q at {value:.3f} V is no decision")
    return bool(value > vdd / 2), unresolved


def read_instant(waves, case, index, vdd):
    """Return the time (ps) at which decision() reads the slicer's output after its clock edge of this index."""
    return (clock_crossing(waves["time"], waves[case.clock], vdd, case.edge_ps + index * CK8_PS) * 1e12
            + 0.9 * CK8_PS)


def slicer_run(ctx, part, cases, trials, number, stop=None):
    """Run one step of the search and return its waves."""
    deck, names = slicer_deck(ctx, cases, trials, stop)
    run(ctx, part, deck, name=f"step{number}.sp")
    return measure.read_wrdata(ctx.folder / part / "waves.txt", names)


def slicer_timing(ctx, levels):
    """Return each level's slicer offset and the worst effective sampling delay after the clock crossing."""
    part = "slicer_timing"
    vrefs = {name: levels[f"vref_{name}"][VREF_MID_CODE] for name in LEVEL_NAMES}
    cases = slicer_cases(ctx, vrefs)
    print(f"slicer_timing: {len(cases)} slicers behind one clk_buf, Vref at code {VREF_MID_CODE} "
          + ", ".join(f"{name} {value:.4f} V" for name, value in vrefs.items()), flush=True)

    # Bisect the offset and the data time together
    # The first run goes on long enough for any clock delay, and the later runs stop once their last
    # decision has been read, because nothing after it is measured.
    stop, doubtful = None, []
    for step in range(SEARCH_STEPS):
        trials = [(sum(case.offset) / 2, sum(case.delay) / 2) for case in cases]
        waves = slicer_run(ctx, part, cases, trials, step, stop)
        for case, (offset, shift) in zip(cases, trials):
            above, late = decision(waves, case, 1, ctx.vdd, strict=False)
            early, slow = decision(waves, case, 2, ctx.vdd, strict=False)
            early = early == case.rising
            doubtful += [(case, "offset", offset)] * late + [(case, "delay", shift)] * slow
            case.offset[1 if above else 0] = offset
            case.delay[0 if early else 1] = shift
            edge = clock_crossing(waves["time"], waves[case.clock], ctx.vdd, case.edge_ps + 2 * CK8_PS)
            case.runs[0 if early else 1] = (waves["time"], waves[f"pin_{case.name}"], edge)
        if stop is None:
            stop = max(read_instant(waves, case, 2, ctx.vdd) for case in cases) + SLICE_READ_MARGIN_PS
        print(f"slicer_timing: run {step + 1} of {SEARCH_STEPS} done", flush=True)

    # Check the search ends only where the bisection never decided one way
    # A bisection that decided both ways bracketed the flip between two of its own runs. Otherwise the flip
    # lies within a final window of a search end or beyond it, and the end itself must decide.
    for upper in (False, True):
        open_cases = [case for case in cases if any(open_end(case, upper))]
        if not open_cases:
            continue
        print(f"slicer_timing: {', '.join(case.name for case in open_cases)} never decided "
              f"{'above and late' if upper else 'below and early'}, running the {'upper' if upper else 'lower'} "
              f"search end", flush=True)
        trials = [(OFFSET_SPAN_V if upper else -OFFSET_SPAN_V, SLICE_WINDOW_PS[1 if upper else 0])] * len(cases)
        waves = slicer_run(ctx, part, cases, trials, f"_{'upper' if upper else 'lower'}", stop)
        for case in cases:
            above, _ = decision(waves, case, 1, ctx.vdd)
            early, _ = decision(waves, case, 2, ctx.vdd)
            early = early == case.rising
            check_bracket(case, upper, above, early)
            if open_end(case, upper)[1]:
                edge = clock_crossing(waves["time"], waves[case.clock], ctx.vdd, case.edge_ps + 2 * CK8_PS)
                case.runs[0 if early else 1] = (waves["time"], waves[f"pin_{case.name}"], edge)

    # Check that every decision still resolving when read was taken at its flip
    for case, quantity, trial in doubtful:
        check_resolving(case, quantity, trial)
    print(f"slicer_timing: {len(doubtful)} decisions still resolving when read, all at their flip", flush=True)

    # Time the data crossing at the flip point from the two bracketing runs
    # Keep the offsets at the middle trim code to the timing alone, because the model takes its trim tables
    params, trips = {}, {}
    for name in LEVEL_NAMES:
        offsets = [sum(case.offset) / 2 for case in cases if case.level == name]
        trips[name] = float(np.mean(offsets))
        print(f"slicer offset {name} at trim code {TRIM_MID}: {trips[name] * 1e3:.2f} mV ("
              + ", ".join(f"{value * 1e3:.2f}" for value in offsets) + ")", flush=True)
    senses = {name: [] for name in LEVEL_NAMES}
    for case in cases:
        threshold = case.vref + trips[case.level]
        delays = [sample_delay(case.runs[bound], threshold, case.rising) for bound in (0, 1)]
        delay = float(np.mean(delays))
        senses[case.level].append(delay)
        print(f"slicer_delay_{case.name} = {delay:.1f} ps ({'rising' if case.rising else 'falling'} data "
              f"across {threshold:.4f} V, bracket {abs(case.delay[1] - case.delay[0]):.2f} ps)", flush=True)

    # Take each slicer's decision instant as the mean over rising and falling data
    # Training sweeps the delay on the middle slicer; the model reads each slicer at its own instant.
    instants = {name: float(np.mean(values)) for name, values in senses.items()}
    params["slicer_delays_ps"] = instants
    params["slicer_delay_ps"] = instants["m"]
    params["slicer_delay_h_ps"] = instants["h"]
    params["slicer_delay_l_ps"] = instants["l"]
    print("slicer decision delays (ps): " + ", ".join(f"{name} {value:.1f}" for name, value in instants.items()),
          flush=True)
    print(f"slicer_delay_ps = {instants['m']:.1f}", flush=True)
    return params


def open_end(case, upper):
    """Return whether the bisection never moved the offset window's and the time window's end of this side."""
    side = 1 if upper else 0
    return (case.offset[side] == (OFFSET_SPAN_V if upper else -OFFSET_SPAN_V),
            case.delay[side] == SLICE_WINDOW_PS[side])


def check_resolving(case, quantity, trial):
    """Fail unless a decision that was still resolving when read lies within two final windows of its flip."""
    window = case.offset if quantity == "offset" else case.delay
    span = 2 * OFFSET_SPAN_V if quantity == "offset" else SLICE_WINDOW_PS[1] - SLICE_WINDOW_PS[0]
    flip = sum(window) / 2
    if abs(trial - flip) > 2 * span / 2 ** SEARCH_STEPS:
        raise RuntimeError(f"{case.name}: the {quantity} decision at {trial:.4g} was still resolving when read, "
                           f"far from its flip at {flip:.4g}")


def check_bracket(case, upper, above, early):
    """Fail unless the search ends decide the offset and the data time both ways."""
    if above != upper:
        raise RuntimeError(f"{case.name}: the offset is outside +-{OFFSET_SPAN_V * 1e3:.0f} mV")
    if early == upper:
        raise RuntimeError(f"{case.name}: the flip is outside {SLICE_WINDOW_PS} ps of the clock")


def sample_delay(instants, threshold, rising):
    """Return the time (ps) from the clock crossing to the pin's crossing of the threshold nearest it."""
    time, pin, edge = instants
    crossings = measure.crossings(time, pin, threshold, "rising" if rising else "falling")
    if not crossings.size:
        raise RuntimeError(f"the pin never crosses {threshold:.4f} V")
    nearest = crossings[np.argmin(np.abs(crossings - edge))]
    return (nearest - edge) * 1e12


def ck8_launch_ps(symbol):
    """Return the ck8 source crossing that launches a symbol: even symbols ride d0 of the last mux and
    leave on a rising ck8 edge, odd symbols ride d1 and leave on the falling edge half a period later."""
    return START_PS + EDGE_PS / 2 + CK8_PS + symbol * UI_PS


def step_stream():
    """Return the level of every symbol and the transitions (symbol, from, to) of the step deck.

    A fall and a rise on even symbols give the step. A last fall on an odd symbol checks that both
    ck8 edges launch alike.
    """
    marks = [LEAD_UI, LEAD_UI + HOLD_UI, LEAD_UI + 2 * HOLD_UI + 1]
    levels, current = [], 3
    for symbol in range(marks[-1] + TAIL_UI):
        if symbol in marks:
            current = 3 - current
        levels.append(current)
    return levels, [(mark, 3 - levels[mark], levels[mark]) for mark in marks]


def pwl_body(times_values, high):
    """Return a PWL body from (ps, bit) steps with EDGE_PS edges."""
    points = [(0.0, times_values[0][1])]
    for when, value in times_values[1:]:
        if value != points[-1][1]:
            points += [(when, points[-1][1]), (when + EDGE_PS, value)]
    return " ".join(f"{when:.1f}p {high * value:g}" for when, value in points)


def code_lines(codes):
    """Return the strapped code nets of the lane legs and the far termination."""
    nets = {}
    for name, width in (("pcode_quad", 4), ("pcode_pair", 4), ("ncode", 4), ("tcode", 5)):
        for bit, value in enumerate(bits(codes[name], width)):
            nets[f"{name}{bit}"] = rail(value)
    return nets


def far_end(ctx, nets, pin, prefix="", slicers=True):
    """Return the far pad, its termination and the six slicer inputs as the receiver wires them."""
    tcode = " ".join(nets[f"tcode{bit}"] for bit in range(5))
    lines = [f"x{prefix}padrx {pin} vddq 0 pad_esd",
             f"x{prefix}termrx vdd {tcode} {pin} vddq 0 rx_term",
             f"cw{prefix}rx {pin} 0 20f"]
    if slicers:
        lines += [f"v{prefix}ref{name} {prefix}ref{name} 0 {fraction * ctx.vddq:.6g}"
                  for name, fraction in zip(LEVEL_NAMES, (0.9, 0.7, 0.5))]
        lines += [f"x{prefix}s{edge}{name} {pin} {prefix}ref{name} 0 {trim_pins(TRIM_MID)} {prefix}q{edge}{name} {prefix}qb{edge}{name} vdd 0 slicer"
                  for edge in "rf" for name in LEVEL_NAMES]
        lines.append(f"x{prefix}tie 0 0 0 {pin} {prefix}refh {prefix}refm {prefix}refl vddq 0 vref_tie")
    return lines


def step_deck(ctx, codes, levels):
    """Return the data path deck: last mux stage of each plane through the legs, channel and far end."""
    deck = front(ctx, "data step response", stdcells=True, channel=True) + [SHUNT]
    nets = code_lines(codes)

    # ck8 exactly as the lane drives it
    deck += spice.clock_source("ck8", "ck8", ctx.vdd, START_PS * 1e-12, CK8_PS * 1e-12)

    # Even and odd symbols of each plane, presented after a rising ck8 edge
    # The pair of symbols 2n and 2n + 1 is held through the falling edge of period n, which the
    # last mux's latches capture.
    msb = [level >> 1 for level in levels]
    lsb = [level & 1 for level in levels]
    periods = len(levels) // 2
    for plane, bit_list in (("m", msb), ("l", lsb)):
        for parity, name in ((0, "even"), (1, "odd")):
            steps = [(START_PS + EDGE_PS / 2 + period * CK8_PS + 150.0, bit_list[2 * period + parity])
                     for period in range(periods)]
            steps[0] = (0.0, steps[0][1])
            deck += [f"vsrc_{name}{plane} src_{name}{plane} 0 pwl({pwl_body(steps, ctx.vdd)})",
                     f"xdrv_{name}{plane} {name}{plane} src_{name}{plane} vbench 0 sg13g2_buf_2",
                     f"cw{name}{plane} {name}{plane} 0 3f"]

    # Last mux stage, splitters and legs as the transmitter half wires them
    pcodes = {"m": "pcode_quad", "l": "pcode_pair"}
    ncode = " ".join(nets[f"ncode{bit}"] for bit in range(4))
    for plane, legs, wire in (("m", "xquad", "20f"), ("l", "xpair", "10f")):
        pcode = " ".join(nets[f"{pcodes[plane]}{bit}"] for bit in range(4))
        deck += [f"xclock8{plane} ck8 ck8t{plane} ck8c{plane} vdd 0 clk_buf",
                 f"cwck8t{plane} ck8t{plane} 0 3f", f"cwck8c{plane} ck8c{plane} 0 3f",
                 f"xmux80{plane} even{plane} odd{plane} ck8c{plane} ck8t{plane} q{plane} vdd 0 ser_mux2",
                 f"xsplit{plane} q{plane} vdd pu{plane} pd{plane} vdd 0 oe_split",
                 f"cwpu{plane} pu{plane} 0 {wire}", f"cwpd{plane} pd{plane} 0 {wire}",
                 f"{legs} pu{plane} pd{plane} {pcode} {ncode} dq_tx vdd vddq 0 tx_leg m={4 if plane == 'm' else 2}"]
    deck += ["xpaddq dq_tx vddq 0 pad_esd", f"xch dq_tx dq_rx 0 {ctx.channel}"]
    deck += far_end(ctx, nets, "dq_rx")
    stop = ck8_launch_ps(len(levels)) + 200.0
    deck += [".control", f"tran 1p {stop:.1f}p 0 {STEP_MAX_STEP_PS}p", "wrdata step.txt v(dq_rx) v(dq_tx) v(qm) v(ql)", ".endc", ".end"]
    return deck


def settled_deck(ctx, codes):
    """Return the DC deck of the step deck's legs and far end at level 0 and level 3, one sweep point each."""
    nets = code_lines(codes)
    ncode = " ".join(nets[f"ncode{bit}"] for bit in range(4))
    deck = front(ctx, "far pad DC levels", channel=True) + [SHUNT, "vsel sel 0 0",
                                                            f"bup up 0 v = {ctx.vdd} * v(sel) / 3",
                                                            f"bdn dn 0 v = {ctx.vdd} * (1 - v(sel) / 3)"]
    for group, legs in (("quad", 4), ("pair", 2)):
        pcode = " ".join(nets[f"pcode_{group}{bit}"] for bit in range(4))
        deck.append(f"x{group} up dn {pcode} {ncode} dq_tx vdd vddq 0 tx_leg m={legs}")
    deck += ["xpaddq dq_tx vddq 0 pad_esd", f"xch dq_tx dq_rx 0 {ctx.channel}"] + far_end(ctx, nets, "dq_rx")
    deck += [".control", "dc vsel 0 3 3", "wrdata settled.txt v(dq_rx)", ".endc", ".end"]
    return deck


def normalised(time, wave, launch, before, after, grid):
    """Return the wave after a launch on the grid (s), scaled from the level before it to the level after."""
    if abs(after - before) < 0.05:
        raise RuntimeError(f"a transition moves the pad by only {(after - before) * 1e3:.1f} mV")
    return (measure.sample(time, wave, launch + grid) - before) / (after - before)


def step_shapes(waves, transitions, settled, step_ps=STEP_PS):
    """Return each transition's normalised shape and its 50 % time (ps) after its launch.

    A shape runs from the pad's value at launch to the settled DC level of the new symbol.
    """
    time, wave = waves["time"], waves["dq_rx"]
    grid = np.arange(0.0, STEP_UI * UI_PS + step_ps / 2, step_ps) * 1e-12
    shapes = []
    for symbol, _, end in transitions:
        launch = ck8_launch_ps(symbol) * 1e-12
        before = measure.sample(time, wave, [launch])[0]
        shape = normalised(time, wave, launch, before, settled[end], grid)
        crossing = measure.crossings(grid, shape, 0.5, "rising")
        if not crossing.size:
            raise RuntimeError(f"symbol {symbol}: the far pad never crosses 50 %")
        shapes.append((shape, crossing[0] * 1e12))
    return shapes


def settled_rise(waves, fall, rise, settled, fall_shape, step_ps=STEP_PS):
    """Return the rise's normalised shape as it leaves a settled level 0, and its 50 % time (ps) after its launch.

    The fall is still a few percent short of level 0 when the rise is launched, and its slow tail goes on
    under the rise. The pad is taken as level 3 less the fall's step plus the rise's step, each scaled by
    the DC levels, so the fall's continued shape is taken out of the rise.
    """
    time, wave = waves["time"], waves["dq_rx"]
    grid = np.arange(0.0, STEP_UI * UI_PS + step_ps / 2, step_ps)
    (fall_symbol, top, bottom), (rise_symbol, start, end) = fall, rise
    if start != bottom or abs(settled[end] - settled[start]) < 0.05:
        raise RuntimeError(f"symbol {rise_symbol}: a rise from level {start} to {end} does not follow the fall")
    launch = ck8_launch_ps(rise_symbol)
    fall_grid = np.arange(len(fall_shape)) * step_ps
    left = np.interp(grid + launch - ck8_launch_ps(fall_symbol), fall_grid, fall_shape, right=1.0)
    remainder = settled[top] + (settled[bottom] - settled[top]) * left
    shape = (measure.sample(time, wave, (launch + grid) * 1e-12) - remainder) / (settled[end] - settled[start])
    crossing = measure.crossings(grid, shape, 0.5, "rising")
    if not crossing.size:
        raise RuntimeError(f"symbol {rise_symbol}: the far pad never crosses 50 %")
    return shape, float(crossing[0])


def half_crossing_ps(waves, symbol, before, after):
    """Return the time (ps) from a symbol's launch to the far pad's crossing halfway between two levels."""
    launch = ck8_launch_ps(symbol) * 1e-12
    time = waves["time"]
    crossing = measure.crossings(time, waves["dq_rx"], (before + after) / 2, "rising" if after > before else "falling")
    crossing = crossing[crossing > launch]
    if not crossing.size:
        raise RuntimeError(f"symbol {symbol}: the far pad never crosses halfway")
    return (crossing[0] - launch) * 1e12


def data_step(ctx, codes, parallel=None):
    """Return step_ps, the normalised far-pad step and data_launch_ps, from ck8 launch to the far pad's 50 %."""
    part = "data_step"
    levels, transitions = step_stream()
    print(f"data_step: last mux stage to the far pad through {ctx.channel}, codes {codes}, "
          f"full-swing transitions at symbols {[symbol for symbol, _, _ in transitions]}", flush=True)
    run_all([(ctx, part, step_deck(ctx, codes, levels), "deck.sp"), (ctx, part, settled_deck(ctx, codes), "settled.sp")],
            parallel)
    return step_results(ctx.folder / part, ctx.vdd, transitions)


def step_results(folder, vdd, transitions):
    """Return the step parameters from the step deck's waves and DC levels in a folder."""
    waves = measure.read_wrdata(folder / "step.txt", ["dq_rx", "dq_tx", "qm", "ql"])
    dc = read_sweeps(folder / "settled.txt", [0.0, 3.0], 1)[:, 0]
    settled = {0: float(dc[0]), 3: float(dc[1])}
    print(f"far pad DC levels: level 0 {settled[0] * 1e3:.1f} mV, level 3 {settled[3] * 1e3:.1f} mV", flush=True)

    # Check that each symbol leaves the mux within a UI of the edge that is taken to launch it
    for symbol, _, _ in transitions:
        launch = ck8_launch_ps(symbol) * 1e-12
        for plane in ("qm", "ql"):
            edges = measure.crossings(waves["time"], waves[plane], vdd / 2)
            late = edges[edges > launch]
            if not late.size or late[0] - launch > UI_PS * 1e-12:
                raise RuntimeError(f"symbol {symbol}: {plane} does not switch within a UI of its ck8 edge")
            print(f"symbol {symbol}: {plane} switches {(late[0] - launch) * 1e12:.1f} ps after its ck8 "
                  f"{'rising' if symbol % 2 == 0 else 'falling'} edge", flush=True)

    # Normalise the even fall towards its DC level, and the rise with the fall's tail taken out
    steps = transitions[:2]
    fall = step_shapes(waves, steps[:1], settled)[0]
    shapes = [fall, settled_rise(waves, steps[0], steps[1], settled, continued_step(fall[0], STEP_PS)[0])]
    grid = np.arange(len(shapes[0][0])) * STEP_PS
    for (symbol, start, end), (shape, half) in zip(steps, shapes):
        top = measure.crossings(grid, shape, 0.9, "rising")
        bottom = measure.crossings(grid, shape, 0.1, "rising")
        rise = f"{top[0] - bottom[0]:.1f} ps" if top.size and bottom.size else f"over {STEP_UI} UI"
        print(f"symbol {symbol}, level {start} to {end}: 50 % at {half:.1f} ps, 10-90 % {rise}, "
              f"{shape[-1]:.4f} at {STEP_UI} UI", flush=True)
    difference = float(np.max(np.abs(shapes[0][0] - shapes[1][0])))
    step = (shapes[0][0] + shapes[1][0]) / 2
    launch = (shapes[0][1] + shapes[1][1]) / 2

    # Time the odd fall against the DC levels
    odd = half_crossing_ps(waves, transitions[2][0], settled[3], settled[0])
    print(f"odd_fall_minus_even_fall_ps = {odd - shapes[0][1]:.1f}", flush=True)
    print(f"step_rise_fall_max_difference = {difference:.4f}", flush=True)
    print(f"data_launch_ps = {launch:.1f}", flush=True)
    step, tail_ps = continued_step(step, STEP_PS)
    print(f"step_tail_ps = {tail_ps:.0f}, continued to {STEP_TAIL_UI} UI, {1 - step[-1]:.5f} left there", flush=True)
    return {"step_ps": STEP_PS, "step": [float(value) for value in step], "data_launch_ps": launch}


def continued_step(step, step_ps, fit_ui=TAIL_FIT_UI, total_ui=STEP_TAIL_UI):
    """Return the step continued to total_ui by 1 - r exp(-(t - t_end) / tau), and tau (ps).

    r and tau come from a straight-line fit of log(1 - step) over the table's last fit_ui, so the tail
    meets the measured step in value and slope. A step that has reached or passed its settled level there,
    or is still rising faster than it settles, has no such tail and stops the bench.
    """
    step = np.asarray(step, dtype=float)
    count = int(round(fit_ui * UI_PS / step_ps))
    if len(step) <= count:
        raise RuntimeError(f"step table of {len(step)} points is shorter than its {fit_ui} UI tail fit")
    time = np.arange(len(step)) * step_ps
    left = 1.0 - step[-count:]
    if np.any(left <= 0):
        raise RuntimeError(f"the step reaches its settled level within its last {fit_ui} UI, so it has no tail to fit")
    slope, _ = np.polyfit(time[-count:], np.log(left), 1)
    if not slope < 0:
        raise RuntimeError(f"the step's last {fit_ui} UI do not settle (log slope {slope:.3g} per ps)")
    tau = -1.0 / slope
    extra = np.arange(len(step), int(round(total_ui * UI_PS / step_ps)) + 1) * step_ps
    tail = 1.0 - left[-1] * np.exp(-(extra - time[-1]) / tau)
    return np.concatenate([step, tail]), float(tau)


def strobe_nodesets(vdd):
    """Return nodesets that put the strobe deck's latches in the states that the preamble gives them.

    The strobe muxes' slave latches hold while ck8q is low and the slicers' latches hold or regenerate
    on a static clock, so none of them has a DC state of its own. Unseeded, the operating point met them
    at their metastable points, with both strobe pads at one level and the strobe receiver at balance,
    and fell through to source stepping at slow and cold and at slow devices with bcs passives. DQS is
    seeded low and DQS# high, and every slicer output high, as the DQ pin held at VDDQ sets it on the
    first clock edge.
    """
    high = f"{vdd:.6g}"
    lines = []
    for mux, level in (("xsmux", "0"), ("xsbmux", high)):
        other = high if level == "0" else "0"
        lines.append(f".nodeset v({mux}.even)={level} v({mux}.slave0b)={other} "
                     f"v({mux}.retime1in)={level} v({mux}.slave1b)={other}")
    for edge in "rf":
        lines.append(".nodeset " + " ".join(f"v(q{edge}{name})={high} v(qb{edge}{name})=0" for name in LEVEL_NAMES))

    # Only the falling-edge slicers evaluate, because clkb is high at the start
    lines.append(".nodeset " + " ".join(f"v(xsf{name}.sa)={high} v(xsf{name}.sb)=0" for name in LEVEL_NAMES))
    return lines


def strobe_deck(ctx, codes, segments, stop_ps):
    """Return the strobe path deck from the ck8q source to the slicer clocks, with the delay code
    changed at the start of each (ps, code) segment."""
    title = "strobe path, delay codes " + " ".join(str(code) for _, code in segments)
    deck = front(ctx, title, levels=("dly_line",), stdcells=True, channel=True)

    # Shunt every node, because without it the operating point fell through to the transient operating
    # point at fast and to source stepping at typical
    deck.append(STROBE_SHUNT)

    # Seed the latches and solve with KLU
    # With the default solver the seeded deck still fell through to source stepping at slow_bcs, and KLU
    # without the seeds fell through at fast_wcs.
    deck += [".options klu"] + strobe_nodesets(ctx.vdd)
    nets = code_lines(codes)
    pcode = " ".join(nets[f"pcode_quad{bit}"] for bit in range(4))
    ncode = " ".join(nets[f"ncode{bit}"] for bit in range(4))

    # ck8q from the bench clock source, the preamble and toggle inputs and the delay code through kit buffers
    # The preamble flushes the strobe muxes' latches, which come out of the operating point in either
    # state, and holds the strobe low, as in the lane.
    deck += spice.clock_source("ck8q", "ck8q", ctx.vdd, START_PS * 1e-12, CK8_PS * 1e-12)
    for name, preamble, toggle in (("sd0", 0, 1), ("sd1", 0, 0), ("sdb0", 1, 0), ("sdb1", 1, 1)):
        steps = [(0.0, preamble), (TOGGLE_PS, toggle)]
        deck += [f"vsrc_{name} src_{name} 0 pwl({pwl_body(steps, ctx.vdd)})",
                 f"xdrv_{name} {name} src_{name} vbench 0 sg13g2_buf_2"]
    for bit in range(DELAY_BITS):
        steps = [(when, (code >> bit) & 1) for when, code in segments]
        deck += [f"vsrc_dcode{bit} src_dcode{bit} 0 pwl({pwl_body(steps, ctx.vdd)})",
                 f"xdrv_dcode{bit} dcode{bit} src_dcode{bit} vbench 0 sg13g2_buf_2"]

    # Strobe transmitter as the transmitter half wires it
    deck += ["xsclk ck8q sclk sclkb vdd 0 clk_buf",
             "xsmux sd0 sd1 sclk sclkb sq vdd 0 ser_mux2",
             "xsbmux sdb0 sdb1 sclk sclkb sbq vdd 0 ser_mux2",
             "xssplit sq spu spd vdd 0 clk_buf",
             "xsbsplit sbq sbpu sbpd vdd 0 clk_buf",
             f"xslegs spu spd {pcode} {ncode} dqs_tx vdd vddq 0 tx_leg m=2",
             f"xsblegs sbpu sbpd {pcode} {ncode} dqsb_tx vdd vddq 0 tx_leg m=2",
             "xpaddqs dqs_tx vddq 0 pad_esd", "xpaddqsb dqsb_tx vddq 0 pad_esd",
             f"xchs dqs_tx dqs_rx 0 {ctx.channel}", f"xchsb dqsb_tx dqsb_rx 0 {ctx.channel}"]

    # Receiver strobe path as the receiver half wires it, with the DQ pin held at VDDQ
    tcode = " ".join(nets[f"tcode{bit}"] for bit in range(5))
    dcode = " ".join(f"dcode{bit}" for bit in range(DELAY_BITS))
    deck += ["xpads dqs_rx vddq 0 pad_esd", "xpadsb dqsb_rx vddq 0 pad_esd",
             f"xterms vdd {tcode} dqs_rx vddq 0 rx_term", f"xtermsb vdd {tcode} dqsb_rx vddq 0 rx_term",
             "xdqs dqs_rx dqsb_rx vdd strobe vdd 0 dqs_rx",
             f"xline strobe delayed {dcode} vdd 0 dly_line",
             "xgate gated delayed vdd vdd 0 sg13g2_and2_2",
             "xclk gated clk clkb vdd 0 clk_buf",
             "cwclk clk 0 15f", "cwclkb clkb 0 15f",
             f"vdq dq 0 {ctx.vddq}"]
    deck += [f"vref{name} ref{name} 0 {fraction * ctx.vddq:.6g}" for name, fraction in zip(LEVEL_NAMES, (0.9, 0.7, 0.5))]
    deck += [f"xs{edge}{name} dq ref{name} {clock} {trim_pins(TRIM_MID)} q{edge}{name} qb{edge}{name} vdd 0 slicer"
             for edge, clock in (("r", "clk"), ("f", "clkb")) for name in LEVEL_NAMES]
    deck += [".control", f"tran 1p {stop_ps:.1f}p 0 {STROBE_MAX_STEP_PS}p",
             "wrdata strobe.txt " + " ".join(f"v({name})" for name in STROBE_WAVES), ".endc", ".end"]
    return deck


def strobe_launches(count):
    """Return the ck8q source crossings (ps) that launch DQS rises and falls.

    The strobe mux takes ck8q uninverted, so DQS follows sd0 = 1 while ck8q is low: a falling ck8q
    edge launches a DQS rise and a rising edge launches a DQS fall.
    """
    rises = [START_PS + EDGE_PS / 2 + CK8_PS / 2 + k * CK8_PS for k in range(count)]
    falls = [START_PS + EDGE_PS / 2 + k * CK8_PS for k in range(count)]
    return {"r": rises, "f": falls}


def follow(earlier, later):
    """Return the next stage's edge for each edge of a stage, paired in order from the first one after it.

    A code change can bunch the pulses inside the line closer than a hop, so the edges are paired by
    order, not by the nearest later edge. Every hop is shorter than a strobe period, so a hop that is
    negative or a period long means that a pulse was split or lost.
    """
    first = int(np.searchsorted(later, earlier[0]))
    after = later[first:first + len(earlier)]
    hops = after - earlier[:len(after)]
    if not after.size or np.any(hops <= 0) or np.any(hops >= CK8_PS):
        raise RuntimeError("a strobe pulse was lost or split between two probes of the path")
    return after


def strobe_pulses(waves, vdd):
    """Return, for each edge, the launch, line entry and slicer clock crossing (ps) of every pulse seen.

    Each DQS edge at the near pad is tied to the launch less than a strobe period before it, and then
    followed through the receiver and the delay line, a few cells at a time, to the slicer clock.
    """
    time = waves["time"] * 1e12
    settled = time > START_PS
    middle = (np.max(waves["dqs_tx"][settled]) + np.min(waves["dqs_tx"][settled])) / 2
    launches = strobe_launches(int(time[-1] // CK8_PS) + 1)
    result = {}
    for edge, clock, sense in (("r", "clk", "rising"), ("f", "clkb", "falling")):
        near = measure.crossings(time, waves["dqs_tx"], middle, sense)
        near = near[near > TOGGLE_PS]
        if not near.size:
            raise RuntimeError(f"no DQS {sense} edge at the near pad after the preamble")
        index = np.searchsorted(launches[edge], near) - 1
        start = np.array(launches[edge])[index]
        if np.any(index < 0) or np.any(near - start >= CK8_PS) or np.any(np.diff(index) != 1):
            raise RuntimeError(f"DQS {sense} edges at the near pad do not follow their launches")
        stage = near
        for probe in STROBE_PROBES:
            stage = follow(stage, measure.crossings(time, waves[probe], vdd / 2, sense))
            if probe == "strobe":
                entry = stage
        stage = follow(stage, measure.crossings(time, waves[clock], vdd / 2, "rising"))
        seen = len(stage)
        if seen < 2:
            raise RuntimeError(f"only {seen} strobe {sense} edges reached the slicers")
        result[edge] = {"launch": start[:seen], "entry": entry[:seen], "clock": stage}
    return result


def segment_delays(pulses, segments, stop_ps):
    """Return each segment's last two clean delays (ps) for each edge.

    A pulse is clean when it entered the line a code settle after its segment began and reached
    the slicer clock before the next segment began.
    """
    result = []
    for index, (begin, code) in enumerate(segments):
        end = segments[index + 1][0] if index + 1 < len(segments) else stop_ps
        delays = {}
        for edge in "rf":
            series = pulses[edge]
            clean = (series["entry"] >= begin + CODE_SETTLE_PS) & (series["clock"] <= end)
            values = (series["clock"] - series["launch"])[clean]
            if values.size < 2:
                raise RuntimeError(f"code {code}: {values.size} clean {edge} pulses, need 2")
            delays[edge] = list(values[-2:])
        result.append((code, delays))
    return result


def knot_table(whole):
    """Return every code's delay, interpolated linearly between the whole-path knots inside each half of the line.

    The line's MSB switches eight coarse cells at once, so codes 63 and 64 are both knots and no segment
    spans that step.
    """
    if sorted(whole) != sorted(KNOT_CODES):
        raise ValueError(f"need whole-path delays at codes {KNOT_CODES}, got {sorted(whole)}")
    table = []
    for code in range(DELAY_CODES):
        low = max(knot for knot in KNOT_CODES if knot <= code)
        high = min(knot for knot in KNOT_CODES if knot >= code)
        if low == high:
            table.append(float(whole[low]))
            continue
        table.append(float(whole[low] + (whole[high] - whole[low]) * (code - low) / (high - low)))
    if np.any(np.diff(table) <= 0):
        raise ValueError("the strobe delay does not grow with the code")
    return table


def strobe_delays(ctx, codes, parallel=None):
    """Return strobe_r_ps and strobe_f_ps for every delay code from whole strobe-path runs at the knot codes."""
    part = "strobe_delays"
    groups = [[0, 127], [63, 64]]
    print(f"strobe_delays: whole strobe path at delay codes {groups}, a code every {SEGMENT_PERIODS} strobe "
          f"periods, last clean pulse of each", flush=True)

    # Run each group of codes as segments of one run, the first one long enough to settle from the preamble
    jobs, plans = [], []
    for index, group in enumerate(groups):
        changes = [0.0] + [TOGGLE_PS + (FIRST_SEGMENT_PERIODS + (k - 1) * SEGMENT_PERIODS) * CK8_PS
                           for k in range(1, len(group) + 1)]
        segments = list(zip(changes, group))
        stop = changes[-1]
        plans.append((f"{part}/run{index}", segments, stop))
        jobs.append((ctx, f"{part}/run{index}", strobe_deck(ctx, codes, segments, stop)))
    run_all(jobs, parallel)
    whole, settle = {"r": {}, "f": {}}, 0.0
    for folder, segments, stop in plans:
        waves = measure.read_wrdata(ctx.folder / folder / "strobe.txt", STROBE_WAVES)
        pulses = strobe_pulses(waves, ctx.vdd)
        for code, delays in segment_delays(pulses, segments, stop):
            for edge in "rf":
                whole[edge][code] = float(np.mean(delays[edge]))
            settle = max(settle, max(abs(delays[edge][1] - delays[edge][0]) for edge in "rf"))
            print(f"code {code}: whole path rise {delays['r'][-1]:.2f} ps, fall {delays['f'][-1]:.2f} ps "
                  f"(pulse before {delays['r'][0]:.2f}, {delays['f'][0]:.2f})", flush=True)

    # Interpolate between the knots
    table = {edge: knot_table(whole[edge]) for edge in "rf"}
    print(f"strobe_settle_ps = {settle:.2f} (last clean pulse against the one before, worst code)", flush=True)
    for code in KNOT_CODES:
        print(f"strobe_r_ps[{code}] = {table['r'][code]:.1f}, strobe_f_ps[{code}] = {table['f'][code]:.1f}", flush=True)
    return {"strobe_r_ps": table["r"], "strobe_f_ps": table["f"]}


def rlm(levels):
    """Return the level separation mismatch ratio of four PAM4 levels, lowest first (IEEE 802.3 120D.3.1.2)."""
    values = [float(value) for value in levels]
    if len(values) != 4 or not all(math.isfinite(value) for value in values):
        raise ValueError(f"need four finite levels, got {levels!r}")
    if not values[0] < values[1] < values[2] < values[3]:
        raise ValueError(f"levels must rise strictly: {values}")
    low, one, two, high = values
    middle = (low + high) / 2
    first = (one - middle) / (low - middle)
    second = (two - middle) / (high - middle)
    return min(3 * first, 3 * second, 2 - 3 * first, 2 - 3 * second)


def trim_steps(ohms):
    """Return the largest step (%) in conductance between adjacent codes and whether every step is positive."""
    values = np.asarray(ohms, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"need two or more positive resistances, got {ohms!r}")
    steps = 100 * (values[:-1] / values[1:] - 1)
    return float(np.max(np.abs(steps))), bool(np.all(steps > 0))


def dc_levels_deck(ctx, codes):
    """Return the deck of the four DC pad levels at the given codes."""
    nets = code_lines(codes)
    ncode = " ".join(nets[f"ncode{bit}"] for bit in range(4))
    # Pad levels with the six legs on one pad, one sweep point a level, with the lane's DC instances in the
    # order that leg_iv gives them, so that a mismatch sample holds the same devices in both
    deck = front(ctx, "lane DC levels", channel=True) + [SHUNT]
    deck += ["vsel sel 0 0",
             f"bupm upm 0 v = {ctx.vdd} * floor((v(sel) + 0.5) / 2)",
             f"bdnm dnm 0 v = {ctx.vdd} * (1 - floor((v(sel) + 0.5) / 2))",
             f"bupl upl 0 v = {ctx.vdd} * (floor(v(sel) + 0.5) - 2 * floor((v(sel) + 0.5) / 2))",
             f"bdnl dnl 0 v = {ctx.vdd} * (1 - floor(v(sel) + 0.5) + 2 * floor((v(sel) + 0.5) / 2))"]
    pads = []
    for group, k in LANE_LEGS:
        plane = "m" if group == "quad" else "l"
        pcode = " ".join(nets[f"pcode_{group}{bit}"] for bit in range(4))
        pads.append((f"up{plane}", f"dn{plane}", f"{pcode} {ncode}", "dq_tx"))
    deck += lane_dc_instances(pads, "dq_rx", "dq_rx", " ".join(nets[f"tcode{bit}"] for bit in range(5)),
                              channel=ctx.channel)
    deck += [".control", "dc vsel 0 3 1", "wrdata levels.txt v(dq_tx) v(dq_rx)", ".endc", ".end"]
    return deck


def dc_levels(ctx, codes, parallel=None):
    """Return the four DC pad levels, their RLM, and each lane leg's resistance at VDDQ/2 at every code."""
    part = "dc_levels"
    print(f"dc_levels: six tx_leg instances, pad, {ctx.channel} and far termination, codes {codes}", flush=True)
    nets = code_lines(codes)
    legs = LANE_LEGS

    levels_deck = dc_levels_deck(ctx, codes)

    # Each leg on its own pad source at VDDQ/2, one sweep point a side and code, behind the termination as
    # in the levels deck
    deck = front(ctx, "lane leg resistance") + [SHUNT, "vsel sel 0 0",
                                                f"bpu pu 0 v = v(sel) < {LEG_CODES - 0.5} ? {ctx.vdd} : 0",
                                                f"bpd pd 0 v = v(sel) > {LEG_CODES - 0.5} ? {ctx.vdd} : 0"]
    code = f"floor(v(sel) + 0.5) - {LEG_CODES} * floor((v(sel) + 0.5) / {LEG_CODES})"
    for k in range(4):
        bit = selected_bit(code, k)
        deck += [f"bpc{k} pc{k} 0 v = v(sel) < {LEG_CODES - 0.5} ? {ctx.vdd} * {bit} : 0",
                 f"bnc{k} nc{k} 0 v = v(sel) > {LEG_CODES - 0.5} ? {ctx.vdd} * {bit} : 0"]
    codes_in = " ".join(f"pc{k}" for k in range(4)) + " " + " ".join(f"nc{k}" for k in range(4))
    deck += lane_dc_instances([("pu", "pd", codes_in, f"pad{index}") for index in range(len(legs))], "dq_rx", "termpad",
                              " ".join(nets[f"tcode{bit}"] for bit in range(5)), upto="legs")
    deck += [f"vpad{index} pad{index} 0 {ctx.vddq / 2}" for index in range(len(legs))] + [f"vterm termpad 0 {ctx.vddq}"]
    deck += [".control", f"dc vsel 0 {2 * LEG_CODES - 1} 1",
             "wrdata legs.txt " + " ".join(f"vpad{index}#branch" for index in range(len(legs))), ".endc", ".end"]
    run_all([(ctx, part, levels_deck, "levels.sp"), (ctx, part, deck, "legs.sp")], parallel)
    pads = read_sweeps(ctx.folder / part / "levels.txt", np.arange(4.0), 2)
    currents = read_sweeps(ctx.folder / part / "legs.txt", np.arange(2.0 * LEG_CODES), len(legs))

    # Levels and RLM
    near, far = list(pads[:, 0]), list(pads[:, 1])
    result = {"dc_level_mv": [value * 1e3 for value in near], "dc_level_far_mv": [value * 1e3 for value in far],
              "rlm": rlm(near), "rlm_far": rlm(far)}
    print("dc_level_mv = " + " ".join(f"{value * 1e3:.1f}" for value in near) + f", rlm = {result['rlm']:.4f}", flush=True)
    print("dc_level_far_mv = " + " ".join(f"{value * 1e3:.1f}" for value in far) + f", rlm_far = {result['rlm_far']:.4f}",
          flush=True)

    # Leg resistances, pull-up current into the pad source and pull-down current out of it
    half = ctx.vddq / 2
    for side, sign in (("pu", 1.0), ("pd", -1.0)):
        table = []
        for index, (group, k) in enumerate(legs):
            ohms = []
            for code in range(LEG_CODES):
                amps = sign * currents[code + (LEG_CODES if side == "pd" else 0), index]
                if not amps > 0:
                    raise RuntimeError(f"{side} leg {index} code {code}: {amps:.4g} A flows the wrong way")
                ohms.append(half / amps)
            table.append(ohms)
        result[f"{side}_ohm"] = table
        given = [table[index][codes["ncode"] if side == "pd" else codes[f"pcode_{group}"]]
                 for index, (group, _) in enumerate(legs)]
        result[f"{side}_ohm_at_codes"] = given
        steps = [trim_steps(ohms) for ohms in table]
        result[f"{side}_step_max_pct"] = max(step for step, _ in steps)
        result[f"{side}_monotonic"] = int(all(rising for _, rising in steps))
        print(f"{side}_ohm_at_codes = " + " ".join(f"{value:.2f}" for value in given), flush=True)
        print(f"{side}_step_max_pct = {result[f'{side}_step_max_pct']:.2f}, {side}_monotonic = "
              f"{result[f'{side}_monotonic']}", flush=True)
    return result


def param_lines(entries):
    """Return model parameter lines, name index value, from scalars and tables."""
    lines = []
    for name, value in entries.items():
        values = value if isinstance(value, (list, tuple)) else [value]
        for index, item in enumerate(values):
            if not math.isfinite(float(item)):
                raise ValueError(f"{name}[{index}] = {item!r} is not a number")
            lines.append(f"{name} {index} {float(item):.9g}")
    return lines


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_header(corner, path):
    """Write the model and corner lines of a locked corner, as signoff's own header holds them."""
    entry = spice.corner(corner)
    lines = [f"* corner {corner}"]
    for library, key, default in (("cornerMOSlv", "process", None), ("cornerMOShv", "process", None),
                                  ("cornerRES", "res", "typ"), ("cornerCAP", "cap", "typ"),
                                  ("cornerHBT", "hbt", "typ"), ("cornerDIO", "process", None)):
        prefix = {"cornerMOSlv": "mos", "cornerMOShv": "mos", "cornerRES": "res", "cornerCAP": "cap",
                  "cornerHBT": "hbt", "cornerDIO": "dio"}[library]
        lines.append(f".lib {spice.MODELS}/{library}.lib {prefix}_{entry.get(key, default)}")
    lines += [f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def development_context(corner, folder):
    """Return a context for a run outside signoff, with its own header and leaf netlist."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    entry = spice.corner(corner)
    header = write_header(corner, folder / "header.spice")
    netlist = folder / "cells.spice"
    netlist.write_text("".join((spice.ROOT / "cells" / f"{cell}.sp").read_text() for cell in CELLS))
    return Context(header, netlist, folder, corner, float(entry["vdd"]), float(entry["params"]["vddq"]))


NOMINAL_CODES = {"pcode_quad": 7, "pcode_pair": 7, "ncode": 6, "tcode": 16}


def main(argv=None):
    parser = argparse.ArgumentParser(description="block characterisation for the lane model")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--folder", default=None)
    parser.add_argument("--only", nargs="*", help="functions to run, all if not given")
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="ngspice runs at once, at most 3")
    args = parser.parse_args(argv)
    if not 1 <= args.parallel <= PARALLEL:
        raise SystemExit(f"--parallel must be 1 to {PARALLEL}")
    folder = args.folder or spice.ROOT / "build" / "dev" / "C" / "characterise" / args.corner
    ctx = development_context(args.corner, folder)
    print(f"characterise: {args.corner} corner, vdd {ctx.vdd} V, vddq {ctx.vddq} V, in {ctx.folder}", flush=True)

    # Run each function and time its simulations
    steps = [("leg_iv", lambda: leg_iv(ctx, args.parallel)),
             ("vref_levels", lambda: vref_levels(ctx)),
             ("slicer_timing", lambda: slicer_timing(ctx, results["vref_levels"])),
             ("data_step", lambda: data_step(ctx, NOMINAL_CODES, args.parallel)),
             ("strobe_delays", lambda: strobe_delays(ctx, NOMINAL_CODES, args.parallel)),
             ("dc_levels", lambda: dc_levels(ctx, NOMINAL_CODES, args.parallel))]
    results, cpu = {}, {}
    for name, function in steps:
        if args.only and name not in args.only and not (name == "vref_levels" and "slicer_timing" in args.only):
            continue
        before, wall = cpu_seconds(), time.monotonic()
        results[name] = function()
        cpu[name] = cpu_seconds() - before
        print(f"{name}: {cpu[name]:.1f} CPU s in ngspice, {time.monotonic() - wall:.1f} s wall", flush=True)
    report(ctx, results)

    # Write the model parameters that were made
    entries = {"vdd": ctx.vdd, "vddq": ctx.vddq}
    for name, result in results.items():
        if name != "dc_levels":
            entries.update(result)
    (ctx.folder / "params.txt").write_text("\n".join(param_lines(entries)) + "\n")
    print(f"parameters written to {ctx.folder / 'params.txt'}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_total_s = {sum(cpu.values()):.1f}")
    return 0


def report(ctx, results):
    """Print the model parameters' main figures."""
    if "leg_iv" in results:
        middle = IV_POINTS // 2
        for code in (0, 7, 15):
            pull_up = results["leg_iv"][f"quad_pu_{code}"][middle]
            pull_down = results["leg_iv"][f"quad_pd_{code}"][middle]
            print(f"quad leg code {code} at VDDQ/2: pull-up {pull_up * 1e3:.3f} mA ({ctx.vddq / 2 / pull_up:.1f} Ohm), "
                  f"pull-down {pull_down * 1e3:.3f} mA ({ctx.vddq / 2 / pull_down:.1f} Ohm)")
        for code in (0, 16, 31):
            amps = results["leg_iv"][f"term_{code}"][middle]
            print(f"term code {code} at VDDQ/2: {amps * 1e3:.3f} mA ({ctx.vddq / 2 / amps:.1f} Ohm)")
    if "vref_levels" in results:
        for name in LEVEL_NAMES:
            values = results["vref_levels"][f"vref_{name}"]
            print(f"vref_{name}: {values[0]:.4f} to {values[-1]:.4f} V, code {VREF_MID_CODE} {values[VREF_MID_CODE]:.4f} V")


if __name__ == "__main__":
    raise SystemExit(main())

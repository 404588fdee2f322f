"""Strobe delay line bench"""
import math
import pathlib
import re
import resource

from benches import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

UI_PS = 625.0
BITS = 7
CODES = 1 << BITS
FINE_STATES = 8
SPARE_STATES = 16
COARSE_CELLS = {3: 1, 4: 2, 5: 4, 6: 8}
LINE_CELLS = 2 + sum(COARSE_CELLS.values())
PERIOD_NS = 1.25
START_NS = 0.1
EDGE_PS = 60
# Measure on the second pulse. At code 127 its delays equal those of pulses 3 to 5 within 0.01 ps at
# typical and slow, while the first pulse, launched from the operating point, is up to 5.6 ps slower.
STEADY_PULSE = 2
CHECK_CODES = (0, 63, 64, 85, 127)

# The composed table may differ from a whole-line run by at most this much at any check code.
# A step then errs by at most 2 ps, half of the 4 ps between the 16 ps design target at the slow
# corner and the 20 ps row limit and well under the smallest step, so neither the largest step nor
# the monotonic check can be misread. The value was fixed before any second-pass result was seen.
COMPOSITION_TOLERANCE_PS = 1.0


def sources(header, cells, driven=range(BITS)):
    """Return the includes, supply, strobe and a source per code bit, buffered onto the code nets in driven."""
    high_ns = PERIOD_NS / 2 - EDGE_PS * 1e-3
    lines = ["* strobe delay line bench",
             "* Every operating point needs dynamic gmin stepping under the default solver, so noopiter",
             "* skips the plain Newton attempt that fails ahead of it.",
             ".options noopiter",
             f".include {header}",
             f".include {cells}",
             f".include {ROOT / 'cells/top/dly_line.sp'}",
             f".include {spice.STDCELLS}",
             "",
             "Vdd vdd 0 {vdd}",
             f"Vstrobe strobe 0 pulse(0 {{vdd}} {START_NS}n {EDGE_PS}p {EDGE_PS}p {high_ns:.3f}n {PERIOD_NS}n)",
             "Xreceiver in strobe vdd 0 sg13g2_buf_2"]
    for bit in range(BITS):
        lines.append(f"Vset{bit} set{bit} 0 0")
        if bit in driven:
            lines.append(f"Xcode{bit} code{bit} set{bit} vdd 0 sg13g2_buf_2")
    return lines


def gate_load(node):
    """Return the slicer clock gate that the line drives in the lane, with its enable high."""
    return [f"Xgate gated {node} vdd vdd 0 sg13g2_and2_2", "Cgated gated 0 10f"]


def line_deck(header, cells):
    """Return the whole line between the strobe receiver and the clock gate."""
    codes = " ".join(f"code{bit}" for bit in range(BITS))
    return "\n".join(sources(header, cells) + [f"Xline in out {codes} vdd 0 dly_line"] + gate_load("out")) + "\n"


def chain_deck(header, cells, stages):
    """Return a chain of cells from the receiver to the clock gate.

    A stage given as four code nets is a dly_cell, and one given as a single code net is a dly_coarse.
    Only the code nets that the stages use are driven, because a buffer on an open net costs time and
    changes no delay.
    """
    driven = {int(pin[4:]) for pins in stages for pin in pins.split() if pin.startswith("code")}
    lines = sources(header, cells, driven)
    nodes = ["in"] + [f"n{k}" for k in range(1, len(stages) + 1)]
    for k, pins in enumerate(stages):
        cell = {4: "dly_cell", 1: "dly_coarse"}[len(pins.split())]
        lines += [f"Xstage{k} {nodes[k]} {nodes[k + 1]} {pins} vdd 0 {cell}", f"Cw{nodes[k + 1]} {nodes[k + 1]} 0 1f"]
    return "\n".join(lines + gate_load(nodes[-1])) + "\n"


def depth(pairs):
    """Return how many cells lie between the receiver and the last node that a pair times."""
    nodes = [node for pair in pairs.values() for node in pair if node != "in"]
    if not nodes or any(not re.fullmatch(r"n\d+", node) for node in nodes):
        raise ValueError(f"a chain pair must time in, n1, n2 and so on: {pairs}")
    return max(int(node[1:]) for node in nodes)


def chain_stop(steady_fall_ns, cell_ps, pairs):
    """Return a chain case's stop (ns): the steady fall through every timed cell at 1.3 times the mean cell."""
    return steady_fall_ns + 1.3 * depth(pairs) * cell_ps * 1e-3 + 0.3


def control(cases, pairs, stop_ns, pulses=(STEADY_PULSE,)):
    """Return a control block: per case set the code, run, and time both edges over every node pair.

    stop_ns is one stop for every case or a stop for each case's name.
    """
    stops = stop_ns if isinstance(stop_ns, dict) else dict.fromkeys((name for name, _ in cases), stop_ns)
    missing = [name for name, _ in cases if name not in stops]
    if missing:
        raise ValueError(f"no stop for {missing}")
    lines = [".control", "op", "let high = v(vdd)", "let half = v(vdd) / 2",
             "set high = \"$&high\"", "set half = \"$&half\"", "destroy all"]
    for name, code in cases:
        for bit in range(BITS):
            lines.append(f"alter vset{bit} dc = {'$high' if (code >> bit) & 1 else '0'}")
        lines.append(f"tran 5p {stops[name]:.3f}n")
        for part, (start, end) in pairs.items():
            for pulse in pulses:
                for sense in ("rise", "fall"):
                    label = f"{sense}{pulse}_{name}_{part}"
                    lines += [f"meas tran {label} trig v({start}) val=$half {sense}={pulse} "
                              f"targ v({end}) val=$half {sense}={pulse}",
                              f"echo \"delay_{label} = $&{label}\""]
        lines.append("destroy all")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def delays(log, wanted):
    """Read delays (ps) keyed (sense, pulse, case, part) from a log; fail on any missing or garbled one."""
    found = {}
    for sense, pulse, case, part, text in re.findall(r"^delay_(rise|fall)(\d+)_(\w+?)_(\w+) = (.*)$", log, re.M):
        try:
            value = float(text)
        except ValueError:
            raise RuntimeError(f"garbled delay {sense}{pulse}_{case}_{part} = {text!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise RuntimeError(f"delay {sense}{pulse}_{case}_{part} = {text} is no delay")
        found[(sense, int(pulse), case, part)] = value * 1e12
    missing = [key for key in wanted if key not in found]
    if missing:
        raise RuntimeError(f"delay missing for {missing[:4]}")
    return {key: found[key] for key in wanted}


def coarse_states(spare):
    """Return the on state of every coarse cell in line order for a spare state."""
    return [(spare >> (bit - 3)) & 1 for bit, count in COARSE_CELLS.items() for _ in range(count)]


def compose(parts, code):
    """Return one edge's line delay (ps) for a code from its measured parts.

    A cell's delay depends on its own state and, through its input edge, on the state of the cell
    before it. parts holds fine[f], first_coarse[(f, x)] (the code3 cell in state x behind fine
    state f), coarse[(p, x)] (a coarse cell in state x behind one in state p) and spare[s] (the last
    cell behind a code6 cell, both set by the spare state s).
    """
    fine, spare = code % FINE_STATES, code // FINE_STATES
    states = coarse_states(spare)
    value = parts["fine"][fine] + parts["first_coarse"][(fine, states[0])]
    for previous, state in zip(states[:-1], states[1:]):
        value += parts["coarse"][(previous, state)]
    return value + parts["spare"][spare]


def figures(rise, fall):
    """Return the line's figures from rise and fall delays (ps) indexed by code."""
    if len(rise) != CODES or len(fall) != CODES:
        raise ValueError(f"need {CODES} delays per edge, got {len(rise)} and {len(fall)}")
    for value in list(rise) + list(fall):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"delay {value!r} is not a number")
    steps = {sense: [b - a for a, b in zip(values[:-1], values[1:])] for sense, values in (("rise", rise), ("fall", fall))}
    every = steps["rise"] + steps["fall"]
    spans = {"rise": rise[-1] - rise[0], "fall": fall[-1] - fall[0]}
    skew = [r - f for r, f in zip(rise, fall)]
    worst = max(range(CODES), key=lambda code: abs(skew[code]))
    return {"step_max_ps": max(abs(step) for step in every),
            "range_ui": min(spans.values()) / UI_PS,
            "step_min_ps": min(every),
            "monotonic": int(min(every) > 0),
            "duty_error_max_ps": abs(skew[worst]),
            "duty_error_worst_code": worst,
            "delay_code0_ps": (rise[0] + fall[0]) / 2,
            "step_max_rise_ps": max(abs(step) for step in steps["rise"]),
            "step_max_fall_ps": max(abs(step) for step in steps["fall"]),
            "range_rise_ui": spans["rise"] / UI_PS,
            "range_fall_ui": spans["fall"] / UI_PS}


def composition_error(rise, fall, direct):
    """Return the worst distance (ps) between composed delays and direct runs keyed (sense, code)."""
    if not direct:
        raise ValueError("no direct runs to check against")
    table = {"rise": rise, "fall": fall}
    return max(abs(table[sense][code] - value) for (sense, code), value in direct.items())


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    header, cells, folder, corner = spice.bench_context("strobe_delay", ["dly_cell", "dly_coarse"])
    print(f"strobe_delay at {corner} in {folder}", flush=True)
    senses = ("rise", "fall")
    steady_fall_ns = START_NS + (STEADY_PULSE - 1) * PERIOD_NS + PERIOD_NS / 2

    # Run the whole line at the longest code over one more pulse, to size the cell runs
    longest = CODES - 1
    pulses = (1, STEADY_PULSE, STEADY_PULSE + 1)
    log = spice.run(line_deck(header, cells) + control([(f"line{longest}", longest)], {"line": ("in", "out")},
                                                       steady_fall_ns + PERIOD_NS + 7.0, pulses),
                    folder, "line_longest.sp")
    found = delays(log, [(sense, pulse, f"line{longest}", "line") for pulse in pulses for sense in senses])
    steady = {sense: found[(sense, STEADY_PULSE, f"line{longest}", "line")] for sense in senses}
    first = {sense: found[(sense, 1, f"line{longest}", "line")] for sense in senses}
    settle = max(abs(found[(sense, STEADY_PULSE + 1, f"line{longest}", "line")] - steady[sense]) for sense in senses)
    print(f"code {longest}: first pulse rise {first['rise']:.1f} fall {first['fall']:.1f} ps, pulse {STEADY_PULSE} "
          f"rise {steady['rise']:.1f} fall {steady['fall']:.1f} ps, next pulse within {settle:.2f} ps", flush=True)
    cell_ps = max(steady.values()) / LINE_CELLS

    # Measure the fine cell and the code3 cell behind it over their states
    parts = {sense: {} for sense in senses}
    pairs = {"fine": ("in", "n1"), "first": ("n1", "n2")}
    deck = chain_deck(header, cells, ["0 code0 code1 code2", "code3", "code4"])
    cases = [(f"f{fine}x{state}", fine + FINE_STATES * state) for state in (0, 1) for fine in range(FINE_STATES)]
    runs = deck + control(cases, pairs, chain_stop(steady_fall_ns, cell_ps, pairs))
    found = delays(spice.run(runs, folder, "front.sp"),
                   [(sense, STEADY_PULSE, name, part) for name, _ in cases for part in pairs for sense in senses])
    for sense in senses:
        parts[sense]["fine"] = [found[(sense, STEADY_PULSE, f"f{fine}x0", "fine")] for fine in range(FINE_STATES)]
        parts[sense]["first_coarse"] = {(fine, state): found[(sense, STEADY_PULSE, f"f{fine}x{state}", "first")]
                                        for fine in range(FINE_STATES) for state in (0, 1)}
    spread = max(abs(found[(sense, STEADY_PULSE, f"f{fine}x1", "fine")] - found[(sense, STEADY_PULSE, f"f{fine}x0", "fine")])
                 for fine in range(FINE_STATES) for sense in senses)
    print(f"fine and code3 cell states done, fine cell independent of its follower within {spread:.2f} ps", flush=True)

    # Measure a coarse cell behind each state of the one before, three cells from the receiver
    # The second cell back still shapes the edge a little, so the measured cell gets a deep lead-in.
    pairs = {"middle": ("n3", "n4"), "repeat": ("n4", "n5"), "twice": ("n5", "n6")}
    deck = chain_deck(header, cells, ["code4"] * 3 + ["code5"] + ["code6"] * 2 + ["0 0 0 0"])
    states = [(0, 0, 0), (1, 0, 0), (0, 1, 1), (1, 1, 1)]
    cases = [(f"c{a}{b}{c}", (a << 4) | (b << 5) | (c << 6)) for a, b, c in states]
    runs = deck + control(cases, pairs, chain_stop(steady_fall_ns, cell_ps, pairs))
    found = delays(spice.run(runs, folder, "coarse.sp"),
                   [(sense, STEADY_PULSE, name, part) for name, _ in cases for part in pairs for sense in senses])
    repeat_error = 0.0
    for sense in senses:
        coarse = {(a, b): found[(sense, STEADY_PULSE, f"c{a}{b}{c}", "middle")] for a, b, c in states}
        parts[sense]["coarse"] = coarse
        # The chain holds the same cell state pair again further on, so the two readings show its spread
        for name, key in (("c000", (0, 0)), ("c111", (1, 1))):
            for part in ("repeat", "twice"):
                repeat_error = max(repeat_error, abs(found[(sense, STEADY_PULSE, name, part)] - coarse[key]))
        repeat_error = max(repeat_error, abs(found[(sense, STEADY_PULSE, "c011", "twice")] - coarse[(1, 1)]))
    print(f"coarse cell states done, repeated state pairs agree within {repeat_error:.2f} ps", flush=True)

    # Measure the spare cell behind code6 cells, driving the clock gate, over its states
    pairs = {"spare": ("n3", "n4")}
    deck = chain_deck(header, cells, ["code6"] * 3 + ["code3 code4 code5 code6"])
    cases = [(f"s{spare}", spare * FINE_STATES) for spare in range(SPARE_STATES)]
    runs = deck + control(cases, pairs, chain_stop(steady_fall_ns, cell_ps, pairs))
    found = delays(spice.run(runs, folder, "spare.sp"),
                   [(sense, STEADY_PULSE, name, "spare") for name, _ in cases for sense in senses])
    for sense in senses:
        parts[sense]["spare"] = [found[(sense, STEADY_PULSE, f"s{spare}", "spare")] for spare in range(SPARE_STATES)]
    print("spare cell states done", flush=True)

    # Compose every code
    rise = [compose(parts["rise"], code) for code in range(CODES)]
    fall = [compose(parts["fall"], code) for code in range(CODES)]

    # Run the whole line at the check codes, each until its composed delay has passed
    direct = {(sense, longest): steady[sense] for sense in senses}
    cases = [(f"line{code}", code) for code in CHECK_CODES if code != longest]
    stops = {name: steady_fall_ns + 1.15 * max(rise[code], fall[code]) * 1e-3 + 0.3 for name, code in cases}
    found = delays(spice.run(line_deck(header, cells) + control(cases, {"line": ("in", "out")}, stops),
                             folder, "line_check.sp"),
                   [(sense, STEADY_PULSE, name, "line") for name, _ in cases for sense in senses])
    direct.update({(sense, int(name[4:])): value for (sense, _, name, _), value in found.items()})
    print("whole line at codes " + ", ".join(str(code) for code in CHECK_CODES) + " done", flush=True)

    # Hold the composition to the whole line
    error = composition_error(rise, fall, direct)
    for code in CHECK_CODES:
        print(f"code {code}: composed rise {rise[code]:.2f} fall {fall[code]:.2f} ps, whole line rise "
              f"{direct[('rise', code)]:.2f} fall {direct[('fall', code)]:.2f} ps", flush=True)
    print(f"composition against whole line: {error:.2f} ps worst, tolerance {COMPOSITION_TOLERANCE_PS} ps", flush=True)

    # Write the delay table and the figures
    table = folder / "strobe_delay.csv"
    table.write_text("code,rise_ps,fall_ps,duty_error_ps\n"
                     + "".join(f"{code},{r:.3f},{f:.3f},{r - f:.3f}\n" for code, (r, f) in enumerate(zip(rise, fall))))
    results = figures(rise, fall)
    results["composition_error_ps"] = error
    results["delay_code127_first_rise_ps"] = first["rise"]
    results["delay_code127_first_fall_ps"] = first["fall"]
    results["cpu_seconds"] = cpu_seconds()
    if error > COMPOSITION_TOLERANCE_PS:
        raise RuntimeError(f"composed delays are {error:.2f} ps off the whole line, over {COMPOSITION_TOLERANCE_PS} ps")
    for name, value in results.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

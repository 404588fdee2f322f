"""Data splitter with output enable bench"""
import sys

import numpy as np

from benches import measure, spice

CELLS = ["clk_buf", "oe_split", "tx_leg", "pad_esd"]

UI = 625e-12
EDGE = 50e-12
START = 2e-9

# Data pattern with the enable high: single UIs, pairs and long runs of both values
PATTERN = "0101100111000011110110100100111010110001"

# Schedule of the enable cases (s)
# The data toggles with oe low, then oe toggles twice with the data held high and twice with it held low.
DISABLED = (28e-9, 30e-9, 41e-9)
HELD = {"high": (41e-9, 43e-9), "low": (54e-9, 56e-9)}
OE_TOGGLE = 3e-9
STOP = 68e-9

# Targets
# clk_buf itself lets pu and pd stand above VDD/2 together for a few ps, and the legs' base gates for
# about 30 ps, so the overlaps are held to clk_buf's own within OVERLAP_PS.
DELAY_DIFF_PS = 3.0
SKEW_PS = 10.0
OVERLAP_PS = 1.0
GLITCH_PCT = 10.0

# The pull-up is on while its base gate is low, the pull-down while its base gate is high
WAVES = ["data", "out_ref", "outb_ref", "pu", "pd", "oe", "xquadref.pgbase", "xquadref.ngbase", "xquaddut.pgbase",
         "xquaddut.ngbase"]


def pwl(steps, high):
    """Write a PWL body from (time, bit) steps with EDGE edges."""
    points = [(0.0, steps[0][1])]
    for when, bit in steps[1:]:
        if bit != points[-1][1]:
            points += [(when, points[-1][1]), (when + EDGE, bit)]
    return " ".join(f"{when * 1e12:.1f}p {high * bit:g}" for when, bit in points)


def schedule():
    """Return the (time, bit) steps of the data and of oe."""
    data = [(0.0, 0)] + [(START + k * UI, int(bit)) for k, bit in enumerate(PATTERN)]
    data += [(START + len(PATTERN) * UI, 0)]
    data += [(DISABLED[1] + k * UI, int(bit)) for k, bit in enumerate(PATTERN[:16])]
    oe = [(0.0, 1), (DISABLED[0], 0)]
    for value, (hold, first) in HELD.items():
        data.append((hold, 1 if value == "high" else 0))
        for k in range(4):
            oe.append((first + k * OE_TOGGLE, 1 - k % 2))
    return data, oe


def deck(context):
    """Build the deck: clk_buf and oe_split side by side, each on its own driver and its quad of legs."""
    data, oe = schedule()
    vdd = context.vdd
    lines = [context.head("oe_split against the clk_buf splitter"),
             f".include {spice.STDCELLS}",
             "vvdd vdd 0 {vdd}",
             "vvddq vddq 0 {vddq}",
             "vbench vbench 0 {vdd}",
             "vvss vss 0 0",
             f"vdata data 0 pwl({pwl(data, vdd)})",
             f"voe oesrc 0 pwl({pwl(oe, vdd)})",
             "xdrvoe oe oesrc vbench vss sg13g2_buf_2",
             "cwoe oe 0 10f ; wire estimate",
             "",
             "* reference splitter and the splitter under test, each with its own driver",
             "xdrvref in_ref data vbench vss sg13g2_buf_2",
             "xref in_ref out_ref outb_ref vdd vss clk_buf",
             "xdrvdut in_dut data vbench vss sg13g2_buf_2",
             "xdut in_dut oe pu pd vdd vss oe_split",
             "",
             "* each with the quad's legs and wires, as the transmitter half loads them"]
    for name, up, down in (("ref", "out_ref", "outb_ref"), ("dut", "pu", "pd")):
        lines += [f"cwu{name} {up} 0 20f ; wire estimate",
                  f"cwd{name} {down} 0 20f ; wire estimate",
                  f"xquad{name} {up} {down} vdd vdd vdd 0 vdd vdd vdd 0 pad{name} vdd vddq vss tx_leg m=4",
                  f"xpad{name} pad{name} vddq vss pad_esd",
                  f"rterm{name} pad{name} vddq 60"]
    lines += [".control",
              f"tran 1p {STOP * 1e9:g}n 0 5p",
              "wrdata waves.txt " + " ".join(f"v({name})" for name in WAVES),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def directed(time, wave, level):
    """Return the crossing times of level and +1 or -1 for each, in time order."""
    rising = measure.crossings(time, wave, level, "rising")
    falling = measure.crossings(time, wave, level, "falling")
    order = np.argsort(np.concatenate([rising, falling]), kind="stable")
    return (np.concatenate([rising, falling])[order],
            np.concatenate([np.ones(len(rising)), -np.ones(len(falling))])[order])


def edge_delays(time, source, output, level, inverting, limit):
    """Return the delays from every source edge to the output's edge, split by the output's direction.

    The output must cross exactly once between a source edge and the next, within limit and the expected way,
    so a stuck, swapped or glitching output raises instead of giving a delay.
    """
    edges, senses = directed(time, source, level)
    if not len(edges):
        raise ValueError("the source has no edges")
    out_edges, out_senses = directed(time, output, level)
    found = {1: [], -1: []}
    for index, (instant, sense) in enumerate(zip(edges, senses)):
        expected = -sense if inverting else sense
        following = edges[index + 1] if index + 1 < len(edges) else time[-1]
        between = np.nonzero((out_edges > instant) & (out_edges <= following))[0]
        if len(between) != 1 or out_edges[between[0]] - instant > limit:
            raise ValueError(f"the output crosses {len(between)} times after the source edge at "
                             f"{instant * 1e12:.1f} ps, once within {limit * 1e12:.0f} ps expected")
        if out_senses[between[0]] != expected:
            raise ValueError(f"the output moves the wrong way after the source edge at {instant * 1e12:.1f} ps")
        found[int(expected)].append(out_edges[between[0]] - instant)
    return {"rise": np.array(found[1]), "fall": np.array(found[-1])}


def skews(time, source, true, complement, level, limit):
    """Return the true output's crossing less the complement's for every source edge."""
    upper = edge_delays(time, source, true, level, False, limit)
    lower = edge_delays(time, source, complement, level, True, limit)
    if len(upper["rise"]) != len(lower["fall"]) or len(upper["fall"]) != len(lower["rise"]):
        raise ValueError("the outputs have different edge counts")
    return np.concatenate([upper["rise"] - lower["fall"], upper["fall"] - lower["rise"]])


def overlap(time, first, second, level, step=0.1e-12):
    """Return the longest span (s) in which both waves stand above level."""
    grid = np.arange(time[0], time[-1], step)
    both = (np.interp(grid, time, first) > level) & (np.interp(grid, time, second) > level)
    if not both.any():
        return 0.0
    changes = np.diff(np.concatenate([[0], both.astype(int), [0]]))
    starts, stops = np.nonzero(changes == 1)[0], np.nonzero(changes == -1)[0]
    return float(np.max(stops - starts) * step)


def crossing_levels(time, first, second):
    """Return the level of every crossing of two complementary waves."""
    difference = np.asarray(first) - np.asarray(second)
    index = np.nonzero(np.sign(difference[:-1]) * np.sign(difference[1:]) < 0)[0]
    if not index.size:
        raise ValueError("the two waves never cross")
    fraction = difference[index] / (difference[index] - difference[index + 1])
    return first[index] + fraction * (first[index + 1] - first[index])


def peak(time, wave, start, stop):
    """Return the highest value of a wave in a window that the run covers."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns is not inside the run")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("the window holds fewer than two points")
    return float(np.max(wave[inside]))


def first_after(time, wave, level, after, edge):
    """Return the first crossing of level in one direction after an instant."""
    found = measure.crossings(time, wave, level, edge)
    found = found[found > after]
    if not found.size:
        raise ValueError(f"no {edge} crossing of {level:.3f} V after {after * 1e9:.2f} ns")
    return float(found[0])


def splitter_figures(waves, vdd, vddq):
    """Return the delays, skew, overlap and enable figures of both splitters."""
    time = waves["time"]
    window = (time >= START - UI / 2) & (time <= START + (len(PATTERN) + 1) * UI)
    level = vdd / 2
    figures = {}
    for name, true, complement in (("ref", "out_ref", "outb_ref"), ("dut", "pu", "pd")):
        part = {key: waves[key][window] for key in ("data", true, complement)}
        upper = edge_delays(time[window], part["data"], part[true], level, False, UI / 2)
        lower = edge_delays(time[window], part["data"], part[complement], level, True, UI / 2)
        for side, delays in (("pu", upper), ("pd", lower)):
            for sense in ("rise", "fall"):
                figures[f"{name}_{side}_{sense}_ps"] = float(np.mean(delays[sense])) * 1e12
        skew = skews(time[window], part["data"], part[true], part[complement], level, UI / 2)
        figures[f"{name}_skew_ps"] = float(np.max(np.abs(skew))) * 1e12
        figures[f"{name}_overlap_ps"] = overlap(time[window], part[true], part[complement], level) * 1e12
        crossing = np.max(crossing_levels(time[window], part[true], part[complement]))
        figures[f"{name}_cross_pct"] = float(crossing) / vdd * 100
        figures[f"{name}_leg_overlap_ps"] = overlap(time[window], vddq - waves[f"xquad{name}.pgbase"][window],
                                                    waves[f"xquad{name}.ngbase"][window], vddq / 2) * 1e12
    figures["delay_diff_ps"] = max(abs(figures[f"dut_{side}_{sense}_ps"] - figures[f"ref_{side}_{sense}_ps"])
                                   for side in ("pu", "pd") for sense in ("rise", "fall"))

    # Outputs with the enable low, and glitches while it toggles
    disabled = max(peak(time, waves[side], DISABLED[1], DISABLED[2]) for side in ("pu", "pd"))
    figures["disabled_peak_pct"] = disabled / vdd * 100
    high, low = HELD["high"], HELD["low"]
    figures["pd_glitch_pct"] = peak(time, waves["pd"], high[0] + 0.5e-9, high[1] + 4 * OE_TOGGLE - 0.5e-9) / vdd * 100
    figures["pu_glitch_pct"] = peak(time, waves["pu"], low[0] + 0.5e-9, low[1] + 4 * OE_TOGGLE - 0.5e-9) / vdd * 100
    figures["enable_ps"] = (first_after(time, waves["pu"], level, high[1], "rising")
                            - first_after(time, waves["oe"], level, high[1] - EDGE, "rising")) * 1e12
    figures["disable_ps"] = (first_after(time, waves["pu"], level, high[1] + OE_TOGGLE, "falling")
                             - first_after(time, waves["oe"], level, high[1] + OE_TOGGLE - EDGE, "falling")) * 1e12
    return figures


def misses(figures):
    """Return a line for every target that the figures miss."""
    lines = []
    if figures["delay_diff_ps"] > DELAY_DIFF_PS:
        lines.append(f"delay from the data differs from clk_buf's by {figures['delay_diff_ps']:.1f} ps, "
                     f"target {DELAY_DIFF_PS}")
    if figures["dut_skew_ps"] >= SKEW_PS:
        lines.append(f"pu to pd skew {figures['dut_skew_ps']:.1f} ps, target under {SKEW_PS}")
    for key, what in (("overlap_ps", "pu and pd both above VDD/2"),
                      ("leg_overlap_ps", "both base gates of the legs on")):
        if figures[f"dut_{key}"] > figures[f"ref_{key}"] + OVERLAP_PS:
            lines.append(f"{what} for {figures[f'dut_{key}']:.1f} ps, clk_buf {figures[f'ref_{key}']:.1f} ps")
    for key in ("disabled_peak_pct", "pd_glitch_pct", "pu_glitch_pct"):
        if figures[key] >= GLITCH_PCT:
            lines.append(f"{key} = {figures[key]:.1f}, target under {GLITCH_PCT}")
    return lines


def main():
    context = spice.bench_context("oe_split", CELLS)
    print(f"oe_split: {context.corner} corner, {len(PATTERN)} bits enabled, 16 disabled, oe toggled "
          "with the data high and low", flush=True)
    spice.run(deck(context), context.folder)

    # Measure both splitters
    print("measuring", flush=True)
    waves = measure.read_wrdata(context.folder / "waves.txt", WAVES)
    figures = splitter_figures(waves, context.vdd, context.vddq)
    for key, value in figures.items():
        print(f"{key} = {value:.2f}")
    missed = misses(figures)
    for line in missed:
        print(f"miss: {line}")
    print(f"oe_split: {len(missed)} targets missed", flush=True)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

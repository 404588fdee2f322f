"""Slicer decisions, clock-to-q and kickback"""

import numpy as np

from benches import spice
from benches.spice import read_table

LEVELS = [0.50, 0.60, 0.84, 1.08, 1.15]
PATTERN = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0]
PERIOD = 1.25e-9
START = 0.5e-9
STEP_MV = 5.0
TERMINATION = 60.0
VREF_SOURCE = 2000.0
VREF_DECOUPLING = "5p"


def deck(context):
    """Build five slicers, one for each threshold, on one data bit and their own clock drivers."""
    vdd = context.vdd
    share = STEP_MV * 2e-3 / vdd
    data_resistor = TERMINATION * (1 / share - 1)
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
    lines.append("xdata datadrv datasrc vdd vss sg13g2_buf_4")

    # Place one slicer on each threshold, data at the pad, Vref through its source resistance
    # Each Vref tap is shared by two slicers, so a slicer sees half of its 10 pF decoupling.
    for i, level in enumerate(LEVELS):
        offset = (level - vdd / 2 * share) / (1 - share)
        lines += [f"xclk{i} clk{i} clksrc vdd vss sg13g2_buf_4",
                  f"cwclk{i} clk{i} 0 10f",
                  f"rdata{i} datadrv inp{i} {data_resistor:.2f}",
                  f"rterm{i} inp{i} level{i} {TERMINATION}",
                  f"vlevel{i} level{i} 0 {offset:.6f}",
                  f"cpad{i} inp{i} 0 200f",
                  f"rref{i} inm{i} ref{i} {VREF_SOURCE}",
                  f"cdecouple{i} inm{i} 0 {VREF_DECOUPLING}",
                  f"vref{i} ref{i} 0 {level}",
                  f"xslicer{i} inp{i} inm{i} clk{i} q{i} qb{i} vdd vss slicer",
                  f"cq{i} q{i} 0 5f",
                  f"cqb{i} qb{i} 0 5f"]
    probes = " ".join(f"v(clk{i}) v(q{i}) v(qb{i}) v(inm{i}) v(inp{i})" for i in range(len(LEVELS)))
    lines += [".control", f"tran 2p {end:.4g}", f"wrdata waves.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vdd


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
    text, vdd = deck(context)
    print(f"slicer bench at {context.corner}, thresholds {LEVELS}", flush=True)
    spice.run(text, folder)
    table = read_table(folder / "waves.txt", 5 * len(LEVELS))
    time = table[:, 0]
    columns = 10

    # judge every slicer on its own threshold
    results = []
    for i, level in enumerate(LEVELS):
        clk, q, qb, inm = (table[:, columns * i + c] for c in (1, 3, 5, 7))
        results.append(judge(time, clk, q, qb, inm, level, vdd))
        print(f"threshold {level:.2f} V done", flush=True)
    wrong, decisions, clock_to_q, kickback = totals(results)

    print(f"decisions_wrong = {wrong}")
    print(f"decisions = {decisions}")
    print(f"clk_to_q_ps = {worst_clock_to_q(clock_to_q) * 1e12:.1f}")
    print(f"kickback_mv = {kickback * 1e3:.2f}")


if __name__ == "__main__":
    main()

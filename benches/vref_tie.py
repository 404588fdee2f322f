"""Vref tie bench"""
import math
import sys

import numpy as np

from benches import measure, spice

CELLS = ["vref_tie", "vref_dac", "rx_term", "pad_esd", "slicer", "tx_leg"]

LEVELS = ("h", "m", "l")
FREQUENCY = 100e6
WORD_CLOCK = 10e-9

# Vrefs of the cell runs, at the eye centres that the mid codes give (fractions of VDDQ)
VREF_FRACTIONS = {"h": 0.856, "m": 0.700, "l": 0.560}
PIN_FRACTIONS = {"0p4": 0.4, "0p7": 0.7, "1p0": 1.0}
LEAK_FRACTIONS = {"0p4": 0.4, "1p0": 1.0}
RON_PROBE = 5e-3

# Settling runs
# The DQ termination holds the pin at VDDQ until it turns off at TERM_OFF, and the select rises at SELECT.
# The pin has settled once it stays within PIN_BAND of its Vref. The Vref ladder takes back the pin's
# charge over many word clocks, so its move is read as the largest step and what is left LEFT_CLOCKS later.
VREF_CODE = 8
TERM_CODE = 16
TERM_OFF = 5e-9
SELECT = 10e-9
EDGE = 50e-12
PIN_BAND = 0.5e-3
LEFT_CLOCKS = 10
STOPS = {"far": 150e-9, "channel": 215e-9}
UNITS = {"settle": "ns", "vref_step": "mv", "vref_left": "mv"}
CHANNEL = "dq_4db"
CHANNEL_CLOCKS = (2, 5, 10, 20)

# Targets
# The Vref ladder's output is about 3 kOhm, so 100 nA of leakage through an open gate moves a Vref 0.3 mV.
PIN_FF = 10.0
SETTLE_CLOCKS = 2
LEAK_NA = 100.0


def cell_deck(context):
    """Build the cell's DC and small-signal deck, with every Vref and the pin on an ideal source."""
    lines = [context.head("vref_tie capacitance, leakage and on-resistance"),
             "vvddq vddq 0 {vddq}",
             "vvss vss 0 0",
             "xtie selh selm sell pin vrefh vrefm vrefl vddq vss vref_tie",
             f"vpin pin 0 dc {context.vddq} ac 1"]
    lines += [f"vsel{level} sel{level} 0 0" for level in LEVELS]
    lines += [f"vvref{level} vref{level} 0 {VREF_FRACTIONS[level] * context.vddq:.6g}" for level in LEVELS]
    lines.append(".control")

    # Capacitance and leakage with every select low
    for name, fraction in PIN_FRACTIONS.items():
        lines += [f"alter vpin dc = {fraction * context.vddq:.6g}",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let pin_imag_{name} = imag(vpin#branch)",
                  f"print pin_imag_{name}"]
    for name, fraction in LEAK_FRACTIONS.items():
        lines += [f"alter vpin dc = {fraction * context.vddq:.6g}", "op",
                  f"let leak_na_{name} = -i(vpin) * 1e9", f"print leak_na_{name}"]

    # On-resistance of each gate with the pin just above its Vref
    for level in LEVELS:
        lines += [f"alter vsel{level} dc = {context.vdd}",
                  f"alter vpin dc = {VREF_FRACTIONS[level] * context.vddq + RON_PROBE:.6g}", "op",
                  f"let ron_amp_{level} = -i(vpin)", f"print ron_amp_{level}",
                  f"alter vsel{level} dc = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl(steps, high):
    """Write a PWL body from (time, bit) steps with EDGE edges."""
    points = [(0.0, steps[0][1])]
    for when, bit in steps[1:]:
        points += [(when, points[-1][1]), (when + EDGE, bit)]
    return " ".join(f"{when * 1e12:.1f}p {high * bit:g}" for when, bit in points)


def settle_deck(context, level, load):
    """Build the idle receiver's DQ pin with its termination turning off and one select rising.

    The far load is the receiver alone. The channel load adds the channel, the transmitter's pad and its
    six legs with both sides off, as the pin stands in the offset search.
    """
    vdd, stop = context.vdd, STOPS[load]
    code = " ".join("vdd" if (VREF_CODE >> bit) & 1 else "0" for bit in range(4))
    term = " ".join("vdd" if (TERM_CODE >> bit) & 1 else "0" for bit in range(5))
    lines = [context.head(f"vref_tie settling to vref{level}, {load} load"),
             f".include {spice.STDCELLS}",
             "vvdd vdd 0 {vdd}",
             "vvddq vddq 0 {vddq}",
             "vvddqr vddqr 0 {vddq}",
             "vbench vbench 0 {vdd}",
             "vvss vss 0 0",
             "",
             "* Vref ladder at its middle codes",
             f"xdac vdd {code} {code} {code} vrefh vrefm vrefl vddqr vss vref_dac",
             "",
             "* termination enable and selects through kit buffers",
             f"vdqen dqensrc 0 pwl({pwl([(0.0, 1), (TERM_OFF, 0)], vdd)})",
             "xdrvdqen dqen dqensrc vbench vss sg13g2_buf_1"]
    for name in LEVELS:
        source = f"pwl({pwl([(0.0, 0), (SELECT, 1)], vdd)})" if name == level else "0"
        lines += [f"vsel{name} sel{name}src 0 {source}",
                  f"xdrvsel{name} sel{name} sel{name}src vbench vss sg13g2_buf_1"]
    lines += ["",
              "* receiver DQ pin with the slicer clock gated, clk low and clkb high",
              "xpad pin vddq vss pad_esd",
              f"xterm dqen {term} pin vddq vss rx_term",
              "cwdq pin vss 20f ; wire estimate",
              "xtie selh selm sell pin vrefh vrefm vrefl vddq vss vref_tie",
              "vclk clk 0 0",
              "vclkb clkb 0 {vdd}"]
    trim = spice.trim_pins(spice.TRIM_MID, low="vss")
    lines += [f"xs{edge}{name} pin vref{name} {clock} {trim} q{edge}{name} qb{edge}{name} vdd vss slicer"
              for edge, clock in (("r", "clk"), ("f", "clkb")) for name in LEVELS]
    if load == "channel":
        lines += ["",
                  "* channel and transmitter pad with the legs off",
                  f".include {spice.ROOT / 'channel' / (CHANNEL + '.sp')}",
                  f"xch tx pin vss {CHANNEL}",
                  "xpadtx tx vddq vss pad_esd",
                  "xquad vss vss vdd vdd vdd vss vdd vdd vdd vss tx vdd vddq vss tx_leg m=4",
                  "xpair vss vss vdd vdd vdd vss vdd vdd vdd vss tx vdd vddq vss tx_leg m=2"]
    lines += [".control",
              f"tran 10p {stop * 1e9:g}n 0 50p",
              f"wrdata waves.txt v(pin) v(vref{level})",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def capacitance_ff(imag_amps, frequency):
    """Return the capacitance behind a 1 V AC source from the imaginary part of its branch current."""
    return -1e15 * imag_amps / (2 * math.pi * frequency)


def require(values, name):
    """Return one printed value, raising if it is missing or not finite."""
    if name not in values or not math.isfinite(values[name]):
        raise ValueError(f"vref_tie: {name} missing from the log")
    return values[name]


def cell_figures(values):
    """Return the pin capacitance and leakage at every pin level, each gate's on-resistance, and the worst of each."""
    figures = {}
    for name in PIN_FRACTIONS:
        figures[f"pin_ff_{name}"] = capacitance_ff(require(values, f"pin_imag_{name}"), FREQUENCY)
        if not figures[f"pin_ff_{name}"] > 0:
            raise ValueError(f"vref_tie: pin_ff_{name} = {figures[f'pin_ff_{name}']:.4g} is not a capacitance")
    for name in LEAK_FRACTIONS:
        figures[f"leak_na_{name}"] = require(values, f"leak_na_{name}")
    for level in LEVELS:
        amps = require(values, f"ron_amp_{level}")
        if not amps > 0:
            raise ValueError(f"vref_tie: gate {level} carries {amps:.4g} A from a pin above its Vref")
        figures[f"ron_kohm_{level}"] = RON_PROBE / amps / 1e3
    figures["pin_ff"] = max(figures[f"pin_ff_{name}"] for name in PIN_FRACTIONS)
    figures["leak_na"] = max(abs(figures[f"leak_na_{name}"]) for name in LEAK_FRACTIONS)
    figures["ron_kohm"] = max(figures[f"ron_kohm_{level}"] for level in LEVELS)
    return figures


def settle_time(time, wave, target, start, band):
    """Return the time from start until the wave stays within band of the target (a level or a wave).

    A wave that never leaves the band after start raises, because nothing moved it, and so does one that
    is still outside the band when the run ends.
    """
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(wave, dtype=float) - target)
    if time[-1] <= start:
        raise ValueError(f"the run ends before {start * 1e9:.1f} ns")
    after = time >= start
    outside = after & (error > band)
    if not outside.any():
        raise ValueError(f"the wave stays within {band * 1e3:.2f} mV after {start * 1e9:.1f} ns, so nothing moved it")
    if outside[-1]:
        raise ValueError(f"the wave is still {error[-1] * 1e3:.2f} mV off when the run ends")
    last = np.nonzero(outside)[0][-1]
    return float(time[last + 1] - start)


def vref_moves(time, pin, vref, start, later):
    """Return the Vref's level before the select, its largest move after it, and its move at a later instant."""
    time, pin, vref = (np.asarray(value, dtype=float) for value in (time, pin, vref))
    if start <= time[0] or later > time[-1] or later <= start:
        raise ValueError(f"the run does not cover {start * 1e9:.1f} to {later * 1e9:.1f} ns")
    before = float(vref[time < start][-1])
    if abs(pin[time < start][-1] - before) <= PIN_BAND:
        raise ValueError("the pin already sits at its Vref before the select")
    after = time >= start
    return before, float(np.max(np.abs(vref[after] - before))), abs(float(np.interp(later, time, vref)) - before)


def settle_figures(time, pin, vref, start):
    """Return the pin's settling to its Vref (ns), the Vref's largest move and its move LEFT_CLOCKS later (mV)."""
    _, step, left = vref_moves(time, pin, vref, start, start + LEFT_CLOCKS * WORD_CLOCK)
    return {"settle": settle_time(time, pin, vref, start, PIN_BAND) * 1e9, "vref_step": step * 1e3,
            "vref_left": left * 1e3}


def offsets_after(time, pin, vref, start, clocks):
    """Return the pin's offset from its Vref (mV) the given numbers of word clocks after the select."""
    vref_moves(time, pin, vref, start, start + max(clocks) * WORD_CLOCK)
    instants = [start + count * WORD_CLOCK for count in clocks]
    return {count: float(value) * 1e3
            for count, value in zip(clocks, np.abs(np.interp(instants, time, pin) - np.interp(instants, time, vref)))}


def worst(figures, name, unit, levels=LEVELS):
    """Return the largest of one figure over the levels, and the level that gives it."""
    level = max(levels, key=lambda letter: figures[f"{name}{letter}_{unit}"])
    return figures[f"{name}{level}_{unit}"], level


def misses(figures):
    """Return a line for every target that the figures miss."""
    lines = []
    if figures["pin_ff"] >= PIN_FF:
        lines.append(f"pin capacitance {figures['pin_ff']:.2f} fF, target under {PIN_FF}")
    if figures["settle_ns"] > SETTLE_CLOCKS * WORD_CLOCK * 1e9:
        lines.append(f"pin settles in {figures['settle_ns']:.1f} ns, target {SETTLE_CLOCKS} word clocks")
    if figures["leak_na"] >= LEAK_NA:
        lines.append(f"off leakage {figures['leak_na']:.1f} nA, target under {LEAK_NA}")
    return lines


def main():
    context = spice.bench_context("vref_tie", CELLS)
    folder = context.folder

    # Measure the cell alone
    print(f"vref_tie: {context.corner} corner, pin capacitance, leakage and on-resistance", flush=True)
    figures = cell_figures(spice.measures(spice.run(cell_deck(context), folder / "cell")))

    # Settle the idle pin to each Vref on the receiver alone
    for level in LEVELS:
        print(f"vref_tie: settling to vref{level} on the receiver alone", flush=True)
        run = folder / f"far_{level}"
        spice.run(settle_deck(context, level, "far"), run)
        waves = measure.read_wrdata(run / "waves.txt", ["pin", "vref"])
        for name, value in settle_figures(waves["time"], waves["pin"], waves["vref"], SELECT).items():
            figures[f"{name}{level}_{UNITS[name]}"] = value
    for name, unit in UNITS.items():
        value, level = worst(figures, name, unit)
        figures[f"{name}_{unit}"] = value
        print(f"{name}_{unit}: worst at vref{level}")

    # Tie the lowest Vref with the channel and the transmitter behind the pin
    # This Vref takes the largest step from VDDQ through the weakest gate. The pin then holds about 9 pF,
    # which the Vref ladder takes back over tens of word clocks, so the offset is read at fixed instants.
    print("vref_tie: tying vrefl with the channel and the transmitter pad behind the pin", flush=True)
    run = folder / "channel_l"
    spice.run(settle_deck(context, "l", "channel"), run)
    waves = measure.read_wrdata(run / "waves.txt", ["pin", "vref"])
    for count, value in offsets_after(waves["time"], waves["pin"], waves["vref"], SELECT, CHANNEL_CLOCKS).items():
        figures[f"channel_offset_{count}wc_mv"] = value
    figures["channel_vref_step_mv"] = vref_moves(waves["time"], waves["pin"], waves["vref"], SELECT,
                                                 SELECT + max(CHANNEL_CLOCKS) * WORD_CLOCK)[1] * 1e3
    for key, value in figures.items():
        print(f"{key} = {value:.3f}")
    missed = misses(figures)
    for line in missed:
        print(f"miss: {line}")
    print(f"vref_tie: {len(missed)} targets missed", flush=True)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())

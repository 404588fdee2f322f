"""Strobe receiver idle level, offset, delay, duty-cycle error and supply current"""

import numpy as np

from benches import spice
from benches.spice import read_table

PERIOD = 1.25e-9
FIRST_EDGE = 0.3e-9
CYCLES = 8
SETTLE = 2
SWEEP = 0.1
SWEEP_STEP = 0.1e-3
COMMON_MODE = 1.0

# Drive the pins through scaled-up impedances, so the kit buffer barely loads. The attenuated
# network has two poles and gives the lane's rounded strobe of about 0.87 to 1.16 V on each pin.
# The sharp one gives 0.8 to 1.2 V with fast edges.
NETWORKS = {
    "attenuated": ["rleg{pin} leg{pin} mid{pin} 1150",
                   "cmid{pin} mid{pin} 0 190f",
                   "rpin{pin} mid{pin} {pin} 1400",
                   "cpad{pin} {pin} 0 190f",
                   "rterm{pin} {pin} vddq 1200"],
    "sharp": ["rleg{pin} leg{pin} {pin} 6000",
              "rterm{pin} {pin} vddq 3000",
              "cpad{pin} {pin} 0 20f"],
}


def common(context, title):
    """Return the deck lines shared by every run."""
    return [context.head(title),
            f".include {spice.STDCELLS}",
            "vdd vdd 0 {vdd}",
            "vddq vddq 0 {vddq}",
            "vrx vddrx 0 {vdd}",
            "ven en 0 {vdd}",
            "vss vss 0 0",
            "xrx inp inm en out vddrx vss dqs_rx",
            "cload out 0 10f"]


def idle_deck(context):
    """Hold both pins at VDDQ, as in idle with the terminations on."""
    lines = common(context, "dqs_rx idle") + ["vinp inp 0 {vddq}", "vinm inm 0 {vddq}",
                              ".control", "op", "print v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl_pair(rise_time):
    """Return the true and complement PWL sources of a toggling strobe after a DQS-low preamble."""
    true, complement = ["0 0"], ["0 {vddq}"]
    for k in range(CYCLES):
        rise = FIRST_EDGE + k * PERIOD
        fall = rise + PERIOD / 2
        half = rise_time / 2
        true += [f"{rise - half:.4g} 0", f"{rise + half:.4g} {{vddq}}",
                 f"{fall - half:.4g} {{vddq}}", f"{fall + half:.4g} 0"]
        complement += [f"{rise - half:.4g} {{vddq}}", f"{rise + half:.4g} 0",
                       f"{fall - half:.4g} 0", f"{fall + half:.4g} {{vddq}}"]
    return ["vtrue truesrc 0 pwl(" + " ".join(true) + ")",
            "vcomp compsrc 0 pwl(" + " ".join(complement) + ")"]


def toggle_deck(context, network):
    """Drive complementary 0.8 GHz strobes from kit buffers through a pin network."""
    lines = common(context, f"dqs_rx toggle through the {network} network") + pwl_pair(20e-12)
    for pin, source in (("inp", "truesrc"), ("inm", "compsrc")):
        lines += [f"xdrv{pin} leg{pin} {source} vddq vss sg13g2_buf_8"]
        lines += [line.format(pin=pin) for line in NETWORKS[network]]

    # Run half a period past the last drive edge, because the attenuated network delays the pins by about 300 ps
    end = FIRST_EDGE + (CYCLES + 0.5) * PERIOD
    lines += [".control", f"tran 1p {end:.4g}", "wrdata waves.txt v(inp) v(inm) v(out) i(vrx)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_deck(context, middle):
    """Sweep the differential input slowly around one common mode."""
    lines = common(context, f"dqs_rx offset at {middle} V") + [f"vcm cm 0 {middle}",
                              "vdiff half 0 0",
                              "einp inp cm half 0 0.5",
                              "einm inm cm half 0 -0.5",
                              ".control", f"dc vdiff {-SWEEP} {SWEEP} {SWEEP_STEP}",
                              "wrdata sweep.txt v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossings(time, wave, level, rising):
    """Return every crossing time of level in one direction."""
    above = wave > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for j in edges:
        if above[j + 1] == rising:
            found.append(time[j] + (level - wave[j]) * (time[j + 1] - time[j]) / (wave[j + 1] - wave[j]))
    return np.array(found)


def idle_level(values):
    """Return the printed idle output, raising if it is missing or not finite."""
    if "v(out)" not in values or not np.isfinite(values["v(out)"]):
        raise ValueError("dqs_rx: v(out) missing from the idle log")
    return values["v(out)"]


def offset(differential, out, vdd):
    """Return the differential input at which a DC sweep takes the output through half supply.

    The sweep must start low, end high and cross exactly once, so a stuck, inverted or
    oscillating output raises instead of giving an offset.
    """
    differential, out = np.asarray(differential), np.asarray(out)
    if differential.size < 2 or differential.size != out.size or not np.all(np.isfinite(out)):
        raise ValueError("dqs_rx: the sweep is empty, uneven or not finite")
    if np.any(np.diff(differential) <= 0):
        raise ValueError("dqs_rx: the sweep does not increase")
    if out[0] > 0.1 * vdd or out[-1] < 0.9 * vdd:
        raise ValueError(f"dqs_rx: the sweep runs from {out[0]:.3f} V to {out[-1]:.3f} V, not low to high")
    above = out > vdd / 2
    edges = np.nonzero(above[1:] != above[:-1])[0]
    if edges.size != 1:
        raise ValueError(f"dqs_rx: the output crosses half supply {edges.size} times")
    j = edges[0]
    return differential[j] + (vdd / 2 - out[j]) * (differential[j + 1] - differential[j]) / (out[j + 1] - out[j])


def delays(inputs, outputs):
    """Return the delay from every input edge to the first output edge of the same direction after it.

    An input edge with no such output edge within half a period raises, because pairing it with a
    later edge would time the opposite polarity.
    """
    if not len(inputs):
        raise ValueError("the strobe has no input edges")
    found = []
    for instant in inputs:
        later = outputs[outputs > instant]
        if not later.size or later[0] - instant >= PERIOD / 2:
            raise ValueError(f"no output edge within half a period of the input edge at {instant * 1e12:.1f} ps")
        found.append(later[0] - instant)
    return np.array(found)


def strobe_figures(time, differential, out, current, vdd):
    """Return the mean delay, rise and fall delays, duty-cycle error and supply current of one run."""
    start = FIRST_EDGE + SETTLE * PERIOD - PERIOD / 4
    in_rise = [t for t in crossings(time, differential, 0.0, True) if t > start]
    in_fall = [t for t in crossings(time, differential, 0.0, False) if t > start]
    rise_delay = delays(in_rise, crossings(time, out, vdd / 2, True))
    fall_delay = delays(in_fall, crossings(time, out, vdd / 2, False))
    window = (time >= FIRST_EDGE + SETTLE * PERIOD) & (time <= FIRST_EDGE + CYCLES * PERIOD)
    if np.count_nonzero(window) < 2:
        raise ValueError("the run does not cover the supply window")
    span = time[window][-1] - time[window][0]
    return {"delay": (np.mean(rise_delay) + np.mean(fall_delay)) / 2,
            "rise_delay": np.mean(rise_delay),
            "fall_delay": np.mean(fall_delay),
            "dcd": abs(np.mean(fall_delay) - np.mean(rise_delay)),
            "supply": -np.trapezoid(current[window], time[window]) / span}


def main():
    context = spice.bench_context("dqs_rx", ["dqs_rx"])
    folder, vdd, vddq = context.folder, context.vdd, context.vddq
    results = {}

    # Check the idle level
    print(f"strobe receiver bench at {context.corner}: idle", flush=True)
    log = spice.run(idle_deck(context), folder / "idle")
    results["idle_out_v"] = idle_level(spice.measures(log))

    # Sweep for the offset at the toggling and idle common modes
    for name, middle in (("offset_mv", COMMON_MODE), ("idle_offset_mv", vddq)):
        print(f"sweeping at {middle} V common mode", flush=True)
        spice.run(sweep_deck(context, middle), folder / name)
        table = read_table(folder / name / "sweep.txt", 1)
        results[name] = offset(table[:, 0], table[:, 1], vdd) * 1e3

    # Toggle through both pin networks and time the edges
    for network, prefix in (("attenuated", ""), ("sharp", "sharp_")):
        print(f"toggling through the {network} network", flush=True)
        spice.run(toggle_deck(context, network), folder / network)
        table = read_table(folder / network / "waves.txt", 4)
        differential = table[:, 1] - table[:, 3]
        figures = strobe_figures(table[:, 0], differential, table[:, 5], table[:, 7], vdd)
        settled = (table[:, 0] >= FIRST_EDGE + SETTLE * PERIOD) & (table[:, 0] <= FIRST_EDGE + CYCLES * PERIOD)
        results[prefix + "swing_mv"] = (differential[settled].max() - differential[settled].min()) * 1e3
        for key in ("delay", "rise_delay", "fall_delay", "dcd"):
            results[f"{prefix}{key}_ps"] = figures[key] * 1e12
        results[prefix + "supply_ua"] = figures["supply"] * 1e6

    for key, value in results.items():
        print(f"{key} = {value:.4f}" if key == "idle_out_v" else f"{key} = {value:.1f}")


if __name__ == "__main__":
    main()

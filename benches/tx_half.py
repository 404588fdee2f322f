"""Transmitter half duty-cycle bench"""
import sys

import numpy as np

from benches import corner_model, lane, measure, spice

CELLS = ["ser_mux2", "clk_buf", "oe_split", "tx_leg", "pad_esd", "rx_term"]

# Beats of each data segment (msb, lsb), with idle (level 3) ahead of and behind them
# Segments a and b alternate levels 0 and 3, c and d levels 2 and 1, each pair in both phases, so that a
# node's rise and fall delays cancel in its even and odd UI.
SEGMENTS = {"a": (0x55, 0x55), "b": (0xAA, 0xAA), "c": (0x55, 0xAA), "d": (0xAA, 0x55)}
SEGMENT_BEATS = 3
LEAD_BEATS = 2
TAIL_BEATS = 2

# ZQ and level-trim codes that the logic found on the model at each corner (CI run of commit 68d28fc)
CODES = {"typical": 7, "slow": 12, "fast": 2}
TERMINATION_CODES = {"typical": 18, "slow": 28, "fast": 7}

# Probes in path order: (label, node, rail, plane, polarity)
# Polarity is +1 where the node is high while its plane's bit is 1; the clocks carry no plane.
CLOCKS = [("bench source", "src_ck8", "vdd", None, 1), ("bench clock pin", "ck8", "vdd", None, 1),
          ("clk_buf true", "xtx.xmsb.ck8t", "vdd", None, 1), ("clk_buf complement", "xtx.xmsb.ck8c", "vdd", None, -1)]
DATA = [("ser_mux2 msb", "xtx.qm", "vdd", "msb", 1), ("ser_mux2 lsb", "xtx.ql", "vdd", "lsb", 1),
        ("oe_split quad pu", "xtx.pum", "vdd", "msb", 1), ("oe_split quad pd", "xtx.pdm", "vdd", "msb", -1),
        ("oe_split pair pu", "xtx.pul", "vdd", "lsb", 1), ("oe_split pair pd", "xtx.pdl", "vdd", "lsb", -1),
        ("quad p-gate", "xtx.xquad.pgbase", "vddq", "msb", -1), ("quad n-gate", "xtx.xquad.ngbase", "vddq", "msb", -1),
        ("pad", "dq_tx", "pad", None, 1)]
PROBES = CLOCKS + DATA

# Symbols of a segment that the measurement leaves out at each end, for the edges in and out of idle
GUARD_UI = 4


def beats():
    """Return the beats (msb, lsb, strobe mode, clock gate) and the first beat of each segment."""
    rows = [(0xFF, 0xFF, 0, 0)] * LEAD_BEATS
    first = {}
    for name, (msb, lsb) in SEGMENTS.items():
        first[name] = len(rows)
        rows += [(msb, lsb, 0, 0)] * SEGMENT_BEATS
    rows += [(0xFF, 0xFF, 0, 0)] * TAIL_BEATS
    return rows, first


def deck(context):
    """Build the deck: the lane's bench clocks and data drivers, tx_half, and the channel to a termination."""
    rows, _ = beats()
    code = CODES[context.corner]
    lines = [context.head("tx_half duty cycle on the channel"),
             f".include {spice.STDCELLS}\n",
             f".include {lane.ROOT / 'cells/top/ser_plane.sp'}\n",
             f".include {lane.ROOT / 'cells/top/tx_half.sp'}\n",
             f".include {lane.ROOT / 'channel' / 'dq_4db.sp'}\n",
             "vvdd vdd 0 {vdd}\n", "vvddq vddq 0 {vddq}\n", "vbench vbench 0 {vdd}\n"]
    lines += lane.clock_lines()

    # Data beats through the lane's drivers, strobe idle
    for plane, column in (("dm", 0), ("dl", 1)):
        for index in range(8):
            values = [(lane.DATA_PRESENT + beat * lane.BEAT, (row[column] >> index) & 1)
                      for beat, row in enumerate(rows)]
            lines.append(f"vsrc_{plane}{index} src_{plane}{index} 0 pwl({lane.pwl(values)})\n")
            lines.append(f"xdrv_{plane}{index} {plane}{index} src_{plane}{index} vbench 0 sg13g2_buf_2\n")
    pins = " ".join("vdd" if (code >> bit) & 1 else "0" for bit in range(4))
    legs = " ".join([pins] * 4) + " vdd"
    data = " ".join(f"dm{index}" for index in range(8)) + " " + " ".join(f"dl{index}" for index in range(8))
    lines.append(f"xtx {data} vdd vdd vdd vdd ck2 ck4 ck8 ck8q {legs} dq_tx dqs_tx dqsb_tx vdd vddq vddq 0 tx_half\n")

    # Channel and far termination on every pin
    termination = " ".join("vdd" if (TERMINATION_CODES[context.corner] >> bit) & 1 else "0" for bit in range(5))
    for pin in ("dq", "dqs", "dqsb"):
        lines.append(f"xch_{pin} {pin}_tx {pin}_rx 0 dq_4db\n")
        lines.append(f"xterm_{pin} vdd {termination} {pin}_rx vddq 0 rx_term\n")
        lines.append(f"xpad_{pin} {pin}_rx vddq 0 pad_esd\n")

    # Transient
    # Use the lane's solver options, which find the legs' operating point at the first dynamic gmin stepping.
    stop = lane.DATA_PRESENT + (len(rows) + 2) * lane.BEAT
    vectors = " ".join(f"v({node})" for _, node, _, _, _ in PROBES)
    lines += [".options reltol=2e-3 rshunt=1e9\n", f".tran 2p {stop:.6e} 0 10p\n", ".control\n",
              f"save {vectors}\n", "run\n", f"wrdata waves.txt {vectors}\n", ".endc\n", ".end\n"]
    return "".join(lines)


def high_low(time, wave, threshold, start, stop):
    """Return the mean high and low times (s) of the whole pulses that lie inside [start, stop]."""
    edges = measure.crossings(time, wave, threshold)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 5:
        raise ValueError(f"{len(edges)} crossings of {threshold:.3f} V between {start * 1e9:.2f} and "
                         f"{stop * 1e9:.2f} ns, need 5")
    spans = np.diff(edges)
    high = np.interp((edges[:-1] + edges[1:]) / 2, time, wave) > threshold
    if high.all() or not high.any():
        raise ValueError("no high or no low pulse in the window")
    return float(spans[high].mean()), float(spans[~high].mean())


def even_high(segment, plane, polarity):
    """Return whether the node is high during the even symbols of a segment."""
    msb, lsb = SEGMENTS[segment]
    if plane is None:
        level = 2 * (msb & 1) + (lsb & 1)
        return (level in (2, 3)) == (polarity > 0)
    bit = (msb if plane == "msb" else lsb) & 1
    return bool(bit) == (polarity > 0)


def node_ui(time, wave, threshold, plane, polarity, latency, first):
    """Return the node's (even, odd) UI from the four segments, each averaged over both data phases."""
    even, odd = [], []
    for segment, beat in first.items():
        start = lane.START + beat * lane.BEAT + latency + GUARD_UI * lane.UI
        stop = start + (SEGMENT_BEATS * 8 - 2 * GUARD_UI) * lane.UI
        high, low = high_low(time, wave, threshold, start, stop)
        if even_high(segment, plane, polarity):
            even.append(high)
            odd.append(low)
        else:
            even.append(low)
            odd.append(high)
    return float(np.mean(even)), float(np.mean(odd))


def measure_probes(time, waves, vdd, vddq, latency):
    """Return (label, even or high ps, odd or low ps) for every probe in path order."""
    _, first = beats()
    start = lane.START + LEAD_BEATS * lane.BEAT
    stop = time[-1] - lane.BEAT
    rows = []
    for label, node, rail, plane, polarity in PROBES:
        threshold = {"vdd": vdd / 2, "vddq": vddq / 2, "pad": 0.7 * vddq}[rail]
        if (label, node, rail, plane, polarity) in CLOCKS:
            high, low = high_low(time, waves[node], threshold, start, stop)
            even, odd = (high, low) if polarity > 0 else (low, high)
        else:
            even, odd = node_ui(time, waves[node], threshold, plane, polarity, latency, first)
        rows.append((label, even * 1e12, odd * 1e12))
    return rows


def main():
    context = spice.bench_context("tx_half", CELLS)
    if context.corner not in CODES:
        raise SystemExit(f"tx_half: no codes for corner {context.corner}")
    print(f"tx_half: {len(SEGMENTS)} segments of {SEGMENT_BEATS} beats at {context.corner}, "
          f"code {CODES[context.corner]}", flush=True)
    spice.run(deck(context), context.folder)
    names = [node for _, node, _, _, _ in PROBES]
    waves = measure.read_wrdata(context.folder / "waves.txt", names)
    rows = measure_probes(waves["time"], waves, context.vdd, context.vddq, corner_model.DATA_LAT_PS * 1e-12)

    # Print the UI that each stage holds after an even and after an odd boundary
    print(f"{'stage':24s} {'even':>8s} {'odd':>8s} {'diff':>7s}  (ps; clocks: the phase that passes even data)")
    for label, even, odd in rows:
        print(f"{label:24s} {even:8.1f} {odd:8.1f} {even - odd:+7.1f}")
    for label, even, odd in rows:
        key = label.replace(" ", "_").replace("-", "_")
        print(f"{key}_even_ps = {even:.1f}")
        print(f"{key}_odd_ps = {odd:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

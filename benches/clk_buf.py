"""Clock buffer duty-cycle bench"""
import numpy as np

from benches import measure, spice

PERIOD = 1250e-12
DELAY = 1e-9
EDGES_PS = (30, 50, 60)

# Cycles left out at the start while the aligning pair and the mux latches settle
SETTLE_CYCLES = 3
CYCLES = 8


def deck(context):
    """Build one deck with a clk_buf per input edge, each loaded as ck8 in ser_plane."""
    lines = [context.head("clk_buf duty cycle"), "vvdd vdd 0 {vdd}"]
    for edge_ps in EDGES_PS:
        edge = edge_ps * 1e-12
        lines += [f"vsrc_{edge_ps} src_{edge_ps} 0 pulse(0 {{vdd}} {DELAY:.3e} {edge:.3e} {edge:.3e} "
                  f"{PERIOD / 2 - edge:.6e} {PERIOD:.6e})",
                  f"rsrc_{edge_ps} src_{edge_ps} in_{edge_ps} {spice.CLOCK_SOURCE_OHM}",
                  f"xbuf_{edge_ps} in_{edge_ps} out_{edge_ps} outb_{edge_ps} vdd 0 clk_buf",
                  f"cwout_{edge_ps} out_{edge_ps} 0 3f",
                  f"cwoutb_{edge_ps} outb_{edge_ps} 0 3f",
                  f"xmux_{edge_ps} vdd 0 outb_{edge_ps} out_{edge_ps} q_{edge_ps} vdd 0 ser_mux2"]
    vectors = " ".join(f"v({node}_{edge_ps})" for edge_ps in EDGES_PS for node in ("in", "out", "outb"))
    lines += [".options reltol=1e-3", f".tran 1p {DELAY + CYCLES * PERIOD:.4e} 0 5p", ".control", "run",
              f"wrdata waves.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def phases(time, wave, threshold, start):
    """Return the mean high and low times (s) and the rising and falling crossings after start."""
    rise = measure.crossings(time, wave, threshold, "rising")
    fall = measure.crossings(time, wave, threshold, "falling")
    rise, fall = rise[rise > start], fall[fall > start]
    if min(len(rise), len(fall)) < 3:
        raise ValueError(f"{len(rise)} rising and {len(fall)} falling crossings of {threshold:.3f} V "
                         f"after {start * 1e9:.2f} ns, need 3 of each")
    high = [fall[fall > edge][0] - edge for edge in rise if (fall > edge).any()]
    low = [rise[rise > edge][0] - edge for edge in fall if (rise > edge).any()]
    return float(np.mean(high)), float(np.mean(low)), rise, fall


def first_after(edges, when):
    """Return the delay from when to the first edge after it."""
    later = edges[edges > when]
    if not len(later):
        raise ValueError(f"no edge after {when * 1e9:.3f} ns")
    return float(later[0] - when)


def figures(table, vdd):
    """Return each edge's duty-cycle errors, delays and skews (ps) from the waves table."""
    start = DELAY + SETTLE_CYCLES * PERIOD
    time = table[:, 0]
    results = {}
    for index, edge_ps in enumerate(EDGES_PS):
        waves = [table[:, 2 * (3 * index + column) + 1] for column in range(3)]
        in_high, _, in_rise, in_fall = phases(time, waves[0], vdd / 2, start)
        out_high, _, out_rise, out_fall = phases(time, waves[1], vdd / 2, start)
        _, outb_low, outb_rise, outb_fall = phases(time, waves[2], vdd / 2, start)
        rise, fall = in_rise[0], in_fall[0]
        delays = {"out_rise": first_after(out_rise, rise), "out_fall": first_after(out_fall, fall),
                  "outb_fall": first_after(outb_fall, rise), "outb_rise": first_after(outb_rise, fall)}
        results[edge_ps] = {"in_high": in_high, "out_high_error": out_high - in_high,
                            "outb_low_error": outb_low - in_high,
                            **{f"delay_{name}": value for name, value in delays.items()},
                            "skew_rise": delays["out_rise"] - delays["outb_fall"],
                            "skew_fall": delays["out_fall"] - delays["outb_rise"]}
    return {edge: {key: value * 1e12 for key, value in row.items()} for edge, row in results.items()}


def main():
    context = spice.bench_context("clk_buf", ["clk_buf", "ser_mux2"])
    vdd = context.vdd

    # Run the three input edges in one deck
    print(f"clk_buf: {context.corner} corner, input edges {', '.join(map(str, EDGES_PS))} ps", flush=True)
    spice.run(deck(context), context.folder)
    table = spice.read_table(context.folder / "waves.txt", 3 * len(EDGES_PS))

    # Report each edge
    for edge_ps, row in figures(table, vdd).items():
        for key, value in row.items():
            print(f"{key}_{edge_ps}ps = {value:.2f}")


if __name__ == "__main__":
    main()

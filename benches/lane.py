"""plaq command benches"""
import argparse
import os
import pathlib
import sys

import numpy as np

from benches import corner_model, measure, model_run, plots, spice
from budget import budget, energy

ROOT = pathlib.Path(__file__).resolve().parent.parent

LEVELS = ["ser_plane", "dly_line", "tx_half", "rx_half"]

UI = 625e-12
CK8 = 2 * UI
BEAT = 8 * UI
SYMBOLS = 127
BITS = 2 * SYMBOLS

# Bench timing
# Beat b of the logic's gear output is presented to the serialiser planes at DATA_PRESENT + b * BEAT and
# its strobe mode to the strobe mux at STROBE_PRESENT + b * BEAT. The bench keeps LEAD_BEATS of idle
# ahead of the preamble, so the lane starts from idle and the strobe receiver sees the whole preamble.
START = 0.5e-9
EDGE = 50e-12
DIVIDER_LAG = 100e-12
DATA_PRESENT = START + 2 * DIVIDER_LAG + 150e-12
STROBE_PRESENT = START + 0.9e-9
LEAD_BEATS = 1

# Strobe pins per strobe mode: sd0, sd1 on DQS and sdb0, sdb1 on DQS#
# Idle holds both pins high, the preamble DQS low and DQS# high, and the toggle alternates them.
STROBE_MODES = {0: (1, 1, 1, 1), 1: (0, 0, 1, 1), 2: (1, 0, 0, 1)}

# A lane takes 20 to 30 CPU minutes a corner, and signoff runs its corners side by side
LANE_TIMEOUT = 100 * 60

# Decoding
# The free search looks FREE_LAG symbols either side of the trained alignment over the middle symbols.
FREE_LAG = 4
READ_AFTER = 0.9 * CK8
STOP_MARGIN = 1.0e-9

# The driver pad's first burst symbol is sought within two UIs of this lag after its ck8 source edge
# The transmitter half took 0.86 ns at typical and 1.07 ns at slow in the CI run of commit 68d28fc.
PAD_LAG = 1.0e-9


def bits_of(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


def code_nets(codes):
    """Return the rail that each static code pin is strapped to, as a register output would hold it.

    The lane runs in mission mode: the driver and the DQ termination enabled, and the Vref tie open.
    """
    nets = {"en": "vdd", "oe": "vdd", "dqen": "vdd", "selh": "0", "selm": "0", "sell": "0"}
    fields = [("pcode", "pcode", 4), ("pquad", "pcode_quad", 4), ("ppair", "pcode_pair", 4), ("ncode", "ncode", 4),
              ("tcode", "tcode", 5), ("codeh", "vref_h", 4), ("codem", "vref_m", 4), ("codel", "vref_l", 4),
              ("dcode", "dly_code", 7)]
    fields += [(f"o{edge}{level}", f"ocode_{edge}{level}", 5) for edge in "rf" for level in "hml"]
    for port, name, width in fields:
        value = int(codes[name])
        if not 0 <= value < 1 << width:
            raise ValueError(f"{name} = {value} does not fit {width} bits")
        for bit, level in enumerate(bits_of(value, width)):
            nets[f"{port}{bit}"] = "vdd" if level else "0"
    return nets


def pwl(times_values):
    """Write a PWL source body with edges of EDGE."""
    points = []
    last = None
    for time, value in times_values:
        if last is not None and value == last:
            continue
        if last is None:
            points.append((0.0, value))
        else:
            points.append((time, last))
            points.append((time + EDGE, value))
        last = value
    return " ".join(f"{time:.6e} {'{vdd}' if value else 0}" for time, value in points)


def lane_beats(beats):
    """Return the logic's beats from LEAD_BEATS before the preamble, and the index of the first toggle beat.

    The beats before that are idle on every pin, so the bench leaves them out.
    """
    modes = [mode for _, _, mode, _ in beats]
    if 2 not in modes or 1 not in modes:
        raise ValueError("the logic's beats hold no preamble and toggle")
    preamble = modes.index(1)
    if preamble < LEAD_BEATS or any(mode != 0 for mode in modes[:preamble]):
        raise ValueError(f"the logic's beats start {preamble} beats before the preamble, need {LEAD_BEATS} idle")
    if any(level != 3 for level in measure.beat_levels(beats[:preamble - LEAD_BEATS + 1])):
        raise ValueError("the logic sends data before the bench's first beat")
    kept = beats[preamble - LEAD_BEATS:]
    return kept, [mode for _, _, mode, _ in kept].index(2)


def lane_stop(toggle_beat, params, codes):
    """Return the stop time: the last symbol's strobe edge at the slicers as the model predicts it, read."""
    first = (START + toggle_beat * BEAT + params["strobe_lat_ps"] * 1e-12
             + params["strobe_r_ps"][int(codes["dly_code"])] * 1e-12)
    return first + (SYMBOLS - 1) * UI + READ_AFTER + STOP_MARGIN


def clock_lines():
    """Return the deck lines of the bench clocks ck8, ck4, ck2 and ck8q, aligned as a divider aligns them."""
    lines = []
    clocks = {"ck8": (CK8, 0.0), "ck4": (2 * CK8, DIVIDER_LAG), "ck2": (4 * CK8, 2 * DIVIDER_LAG),
              "ck8q": (CK8, CK8 / 4)}
    for name, (period, lag) in clocks.items():
        lines += [line + "\n" for line in spice.clock_source(name, name, "{vdd}", START + lag, period)]
    return lines


def lane_deck(header, netlist, corner, channel, codes, beats, stop):
    deck = [f"* plaq lane, PRBS-7 PAM4 through {channel}, corner {corner}\n",
            f".include {header}\n", f".include {netlist}\n", f".include {spice.STDCELLS}\n"]
    for level in LEVELS:
        deck.append(f".include {ROOT / 'cells/top' / (level + '.sp')}\n")
    deck.append(f".include {ROOT / 'channel' / (channel + '.sp')}\n")

    # Supplies, one source for each block's rail, with the bench drivers on their own rail
    # Ideal sources at one voltage are the same circuit as one source, and they meter each block's energy.
    for source, rail, _ in energy.SUPPLIES:
        deck.append(f"v{source} {source} 0 {{{rail}}}\n")
    deck.append("vbench vbench 0 {vdd}\n")

    deck += clock_lines()

    # Gear beats on the serialiser planes
    for plane, column in (("dm", 0), ("dl", 1)):
        for index in range(8):
            values = [(DATA_PRESENT + beat * BEAT, (row[column] >> index) & 1) for beat, row in enumerate(beats)]
            deck.append(f"vsrc_{plane}{index} src_{plane}{index} 0 pwl({pwl(values)})\n")
            deck.append(f"xdrv_{plane}{index} {plane}{index} src_{plane}{index} vbench 0 sg13g2_buf_2\n")

    # Strobe modes and the slicer clock gate
    for column, name in enumerate(["sd0", "sd1", "sdb0", "sdb1"]):
        values = [(STROBE_PRESENT + beat * BEAT, STROBE_MODES[row[2]][column]) for beat, row in enumerate(beats)]
        deck.append(f"vsrc_{name} src_{name} 0 pwl({pwl(values)})\n")
        deck.append(f"xdrv_{name} {name} src_{name} vbench 0 sg13g2_buf_2\n")
    values = [(STROBE_PRESENT + beat * BEAT, row[3]) for beat, row in enumerate(beats)]
    deck.append(f"vsrc_clken src_clken 0 pwl({pwl(values)})\n")
    deck.append("xdrv_clken clken src_clken vbench 0 sg13g2_buf_2\n")

    # Transmitter, channels and receiver, with the static codes strapped to the rails
    nets = code_nets(codes)

    def pins(names, rail):
        return " ".join(rail if nets[name] == "vdd" else nets[name] for name in names)

    legs = pins([f"{port}{bit}" for port in ("pcode", "pquad", "ppair", "ncode") for bit in range(4)] + ["oe"],
                "vdd_tx")
    data = " ".join(f"dm{index}" for index in range(8)) + " " + " ".join(f"dl{index}" for index in range(8))
    deck.append(f"xtx {data} sd0 sd1 sdb0 sdb1 ck2 ck4 ck8 ck8q {legs} dq_tx dqs_tx dqsb_tx vdd_tx vddq_tx vddq_txs 0 "
                "tx_half\n")
    for pin in ["dq", "dqs", "dqsb"]:
        deck.append(f"xch_{pin} {pin}_tx {pin}_rx 0 {channel}\n")
    receiver = pins(["en", "dqen"], "vdd_rx") + " clken " + pins(
        [f"tcode{bit}" for bit in range(5)] + [f"code{side}{bit}" for side in "hml" for bit in range(4)]
        + [f"dcode{bit}" for bit in range(7)] + ["selh", "selm", "sell"]
        + [f"o{edge}{level}{bit}" for edge in "rf" for level in "hml" for bit in range(5)], "vdd_rx")
    deck.append(f"xrx dq_rx dqs_rx dqsb_rx {receiver} qrh qrm qrl qfh qfm qfl vdd_rx vddq_rx vddq_rxs vddq_rxr 0 "
                "rx_half\n")

    # Transient
    # Use the default sparse solver with a 1 GOhm shunt on every node. Under KLU the operating point of the
    # split-tail slicer's deck fell through to source stepping at typical and failed every method at slow,
    # while this set found it at the first dynamic gmin stepping at all three corners with either slicer.
    vectors = ["v(dq_rx)", "v(xrx.clk)", "v(xrx.clkb)", "v(qrh)", "v(qrm)", "v(qrl)", "v(qfh)", "v(qfm)",
               "v(qfl)", "v(dq_tx)", "v(dqs_rx)", "v(dqsb_rx)"] + [f"i(v{source})" for source, _, _ in energy.SUPPLIES]
    deck.append(".options reltol=2e-3 rshunt=1e9\n")
    deck.append(f".tran 2p {stop:.6e} 0 20p\n")
    deck.append(".control\n")
    deck.append("save " + " ".join(vectors) + "\n")
    deck.append("run\n")
    deck.append("wrdata lane.txt " + " ".join(vectors) + "\n")
    deck.append(".endc\n.end\n")
    names = (["dq", "clk", "clkb", "qrh", "qrm", "qrl", "qfh", "qfm", "qfl", "dq_tx", "dqs", "dqsb"]
             + [f"i{source}" for source, _, _ in energy.SUPPLIES])
    return "".join(deck), names


def strobe_edges(waves, vdd):
    """Return (time, side) of every strobe edge at the slicers, rising on clk and falling on clkb."""
    time = waves["time"]
    rising = measure.crossings(time, waves["clk"], vdd / 2, "rising")
    falling = measure.crossings(time, waves["clkb"], vdd / 2, "rising")
    edges = sorted([(when, "r") for when in rising] + [(when, "f") for when in falling])
    return [(when, side) for when, side in edges if when + READ_AFTER < time[-1]]


def decisions(waves, edges, vdd):
    """Return the level decided at each edge, read before the next decision of the same slicers."""
    levels = []
    for when, side in edges:
        outputs = [measure.sample(waves["time"], waves[f"q{side}{name}"], [when + READ_AFTER]) for name in "hml"]
        levels.append(int(measure.decode(*outputs, vdd)[0]))
    return levels


def free_lag(sent, received, span):
    """Return (lag, errors) of the alignment within +-span that a free search would pick.

    received[i + lag] is compared with sent[i] over the middle symbols, which every lag in range covers.
    A tie goes to the lag nearest zero, then to the earlier one.
    """
    sent = np.asarray(sent, dtype=int)
    received = np.asarray(received, dtype=int)
    if span < 0 or len(sent) <= 2 * span or len(received) < len(sent):
        raise ValueError(f"need more than {2 * span} symbols sent and as many received")
    middle = slice(span, len(sent) - span)
    counts = {lag: int(np.count_nonzero(received[span + lag:len(sent) - span + lag] != sent[middle]))
              for lag in range(-span, span + 1)}
    lag = min(counts, key=lambda value: (counts[value], abs(value), value))
    return lag, counts[lag]


def lane_figures(waves, symbols, vdd, vddq, slicer_delays, pad_start=None, first_slot=0):
    """Decode the slicers at the trained alignment, and measure eyes at the decision instants and energy.

    slicer_delays holds the low, middle and high slicers' decision delays after their clock's crossing (s).
    pad_start is the time near which the burst's first symbol starts at the driver pad, and first_slot its
    slot in the beats, whose parity says which ck8 edge launched it. Without pad_start the pad is not timed.
    """
    time = waves["time"]
    edges = strobe_edges(waves, vdd)[:SYMBOLS]
    if len(edges) < SYMBOLS:
        raise RuntimeError(f"only {len(edges)} strobe edges reached the slicers, {SYMBOLS} needed")
    sides = [side for _, side in edges]
    if sides[0::2] != ["r"] * len(sides[0::2]) or sides[1::2] != ["f"] * len(sides[1::2]):
        raise RuntimeError("the strobe edges at the slicers do not alternate from a rising edge")
    received = np.array(decisions(waves, edges, vdd))
    errors = int(np.count_nonzero(received != np.asarray(symbols)))
    lag, free_errors = free_lag(symbols, received, FREE_LAG)

    # Eyes at the slicer inputs, each at its own slicer's decision instant
    instants = [when for when, _ in edges]
    opening = measure.eyes(time, waves["dq"], instants, symbols, UI, by_edge=True, shifts=slicer_delays)

    # Scan the decision instants for the shift that would centre the eyes
    scan = []
    for shift in [step * 10e-12 for step in range(-31, 32)]:
        if instants[0] + shift - UI > time[0] and instants[-1] + shift + UI < time[-1]:
            moved = measure.eyes(time, waves["dq"], [when + shift for when in instants], symbols, UI,
                                 shifts=slicer_delays)
            scan.append((shift, moved["height"], moved["width"]))
    best = max(scan, key=lambda entry: (entry[1], -abs(entry[0])))
    figures = {}

    # Time the driver pad's UIs after even and odd boundaries
    if pad_start is not None:
        pad = measure.pad_ui(time, waves["dq_tx"], symbols, 0.4 * vddq, vddq, UI, pad_start, span=2 * UI,
                             parity=first_slot)
        figures = {"ui_even_ps": round(pad["even"] * 1e12, 1), "ui_odd_ps": round(pad["odd"] * 1e12, 1),
                   "pad_transitions": pad["transitions"]}

    # Energy over the 127 symbols at the receiver
    start = instants[0] + slicer_delays[1] - UI / 2
    energy = measure.energy_pj_per_bit(time, [(-waves["ivdd"], vdd), (-waves["ivddq"], vddq)],
                                       start, start + SYMBOLS * UI, BITS)
    rise, fall = opening["rising"]["shared"], opening["falling"]["shared"]
    return {
        "symbol_errors": errors,
        "symbols": len(received),
        "free_latency_symbols": lag,
        "free_latency_errors": free_errors,
        "eye_height_mv": round(opening["height"] * 1e3, 2),
        "eye_width_ui": round(opening["width"], 4),
        "eye_heights_mv": " ".join(f"{value * 1e3:.1f}" for value in opening["heights"]),
        "eye_widths_ui": " ".join(f"{value:.3f}" for value in opening["widths"]),
        "eye_centres_mv": " ".join(f"{value * 1e3:.1f}" for value in opening["thresholds"]),
        "eye_rise_heights_mv": " ".join(f"{value * 1e3:.1f}" for value in rise["heights"]),
        "eye_fall_heights_mv": " ".join(f"{value * 1e3:.1f}" for value in fall["heights"]),
        "eye_rise_widths_ui": " ".join(f"{value:.3f}" for value in rise["widths"]),
        "eye_fall_widths_ui": " ".join(f"{value:.3f}" for value in fall["widths"]),
        "eye_rise_mv": round(rise["height"] * 1e3, 2),
        "eye_fall_mv": round(fall["height"] * 1e3, 2),
        **figures,
        "energy_pj_per_bit": round(energy, 3),
        "centring_shift_ps": round(best[0] * 1e12, 1),
        "margin_scan": scan,
    }


def plot_eye(waves, symbols, vdd, slicer_delays, path, title):
    """Draw the folded eye at the slicer inputs at the decision instants, each strobe edge in its own colour.

    Every symbol is drawn around the middle slicer's decision instant after its own strobe edge. Each eye's
    opening is marked at its own slicer's instant, across its shared threshold.
    """
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = waves["time"]
    edges = strobe_edges(waves, vdd)[:SYMBOLS]
    instants = np.array([when for when, _ in edges])
    opening = measure.eyes(time, waves["dq"], instants, symbols, UI, shifts=slicer_delays)
    colours = {"r": "tab:blue", "f": "tab:orange"}
    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    offsets = np.linspace(-UI, UI, 201)

    # Draw every symbol around the middle slicer's instant
    for when, side in edges:
        trace = np.interp(when + slicer_delays[1] + offsets, time, waves["dq"])
        axes.plot(offsets / UI, trace, color=colours[side], alpha=0.25, linewidth=0.7)

    # Mark each eye's opening at its own slicer's instant, with the shared threshold
    for eye, threshold in enumerate(opening["thresholds"]):
        where = (slicer_delays[eye] - slicer_delays[1]) / UI
        half = opening["heights"][eye] / 2
        axes.hlines(threshold, -0.5, 0.5, color="black", linestyle="--", linewidth=0.8)
        axes.vlines(where, threshold - half, threshold + half, color="black", linewidth=2.0)
        axes.text(0.53, threshold, f"{threshold * 1e3:.0f} mV, eye {opening['heights'][eye] * 1e3:.0f} mV",
                  fontsize=7, va="center")
    for side, label in (("r", "rising strobe edge"), ("f", "falling strobe edge")):
        axes.plot([], [], color=colours[side], linewidth=2, label=label)
    axes.plot([], [], color="black", linewidth=2, label="opening at the decision instant")
    axes.plot([], [], color="black", linestyle="--", linewidth=0.8, label="shared threshold")
    axes.legend(loc="lower left", fontsize=7)
    axes.set_xlim(-1, 1.4)
    axes.set_xlabel("time from the middle slicer's decision instant (UI)")
    axes.set_ylabel("slicer input (V)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    plots.shrink_png(path)
    print(f"eye plot written to {path}")


def replot(folder, eye=None, margin=None, run=None, bench="lane"):
    """Draw the eye and the margin scan again from a lane run's folder, without simulating.

    The folder is the one that signoff gives the bench at a corner: lane.txt, header.spice and the model's
    params.txt and run.log under model/.
    """
    folder = pathlib.Path(folder)
    if not (folder / "lane.txt").is_file() or not (folder / "model" / "run.log").is_file():
        raise SystemExit(f"replot: {folder} holds no lane.txt or model/run.log")
    params = read_params(folder / "model" / "params.txt")
    figures, records = model_run.parse_output((folder / "model" / "run.log").read_text())
    beats = [(fields["msb"], fields["lsb"], fields["dqs_mode"], fields["clk_gate"])
             for kind, fields in records if kind == "beat"]
    corner = corner_of(folder / "header.spice")
    symbols = measure.pam4_symbols(SYMBOLS)
    kept, _ = lane_beats(beats)
    first = measure.burst_start(kept, symbols)
    vdd, vddq = params["vdd"][0], params["vddq"][0]
    slicer_delays = [params[name][0] * 1e-12 for name in ("slicer_delay_l_ps", "slicer_delay_ps",
                                                           "slicer_delay_h_ps")]
    names = (["dq", "clk", "clkb", "qrh", "qrm", "qrl", "qfh", "qfm", "qfl", "dq_tx", "dqs", "dqsb"]
             + [f"i{source}" for source, _, _ in energy.SUPPLIES])
    waves = measure.read_wrdata(folder / "lane.txt", names)
    for rail in ("vdd", "vddq"):
        waves[f"i{rail}"] = sum(waves[f"i{source}"] for source, supply, _ in energy.SUPPLIES if supply == rail)
    print(f"replot: {folder} at {corner}, dly_code {figures.get('dly_code')}, burst from slot {first}", flush=True)
    result = lane_figures(waves, symbols, vdd, vddq, slicer_delays, pad_start(first), first)
    scan = result.pop("margin_scan")
    print_figures(result, scan, first)
    title = plot_title(bench, corner, run)
    if eye:
        plot_eye(waves, symbols, vdd, slicer_delays, eye, title)
    if margin:
        plot_margin(scan, margin, title)
    return 0


def read_params(path):
    """Return a model parameter file as name -> list of values."""
    params = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip():
            name, index, value = line.split()
            params.setdefault(name, []).append(float(value))
    return params


def corner_of(header):
    """Return the corner that a run's header names on its title line."""
    title = pathlib.Path(header).read_text().splitlines()[0]
    return title.lstrip("*").strip()


def run_lane(bench, plot=None):
    ctx = corner_model.context(bench)
    channel = ctx.channel
    params, model = corner_model.corner_model(ctx)
    codes = corner_model.lane_codes(model)
    symbols = measure.pam4_symbols(SYMBOLS)
    beats, toggle = lane_beats(model["beats"])
    first = measure.burst_start(beats, symbols)
    stop = lane_stop(toggle, params, codes)
    print(f"{bench}: codes from the logic on the model {codes}", flush=True)
    print(f"{bench}: {SYMBOLS} PRBS-7 PAM4 symbols through {channel} at {ctx.corner}, {len(beats)} beats, "
          f"burst from slot {first}, stop {stop * 1e9:.2f} ns", flush=True)
    deck, names = lane_deck(ctx.header, ctx.netlist, ctx.corner, channel, codes, beats, stop)
    spice.run(deck, ctx.folder, name="lane.sp", timeout=LANE_TIMEOUT)
    print(f"{bench}: simulation done, measuring", flush=True)
    waves = measure.read_wrdata(ctx.folder / "lane.txt", names)
    for rail in ("vdd", "vddq"):
        waves[f"i{rail}"] = sum(waves[f"i{source}"] for source, supply, _ in energy.SUPPLIES if supply == rail)
    decision = params["slicer_delays_ps"]
    slicer_delays = [decision[name] * 1e-12 for name in "lmh"]
    print("slicer decision delays (ps): " + ", ".join(f"{name} {decision[name]:.1f}" for name in "lmh"))
    figures = lane_figures(waves, symbols, ctx.vdd, ctx.vddq, slicer_delays, pad_start(first), first)
    figures["model_eye_error_pct"] = round(
        abs(model["model_eye_mv"] - figures["eye_height_mv"]) / figures["eye_height_mv"] * 100, 2)
    print(f"model_eye_height_mv: {model['model_eye_mv']}")
    print(f"model_symbol_errors = {model['symbol_errors']}")
    scan = figures.pop("margin_scan")
    print_figures(figures, scan, first)

    # Split the energy by supply over the total's own window
    start = strobe_edges(waves, ctx.vdd)[0][0] + slicer_delays[1] - UI / 2
    volts = {"vdd": ctx.vdd, "vddq": ctx.vddq}
    split = energy.energy_split(waves["time"], {source: (-waves[f"i{source}"], volts[rail])
                                                for source, rail, _ in energy.SUPPLIES},
                                start, start + SYMBOLS * UI, BITS, figures["energy_pj_per_bit"])
    for source, rail, blocks in energy.SUPPLIES:
        print(f"energy split: {source} on {rail.upper()} feeds the {blocks}")
    for source, _, _ in energy.SUPPLIES:
        print(f"energy_{source}_pj_per_bit = {split[source]:.3f}")

    # Print the eye budget of the corner beside the measured eye
    table = budget.eye_budget(params, model, measure.beat_levels(beats), first,
                              strobe_modes=[mode for _, _, mode, _ in beats])
    for line in budget.table_lines(table, figures["eye_height_mv"], f"extracted leg, {SYMBOLS} symbols"):
        print(f"budget: {line}")
    print(f"budget_eye_mv = {table['budget_eye_mv']:.2f}")
    print(f"cpu_minutes: {corner_model.cpu_minutes():.1f}")
    title = plot_title(bench, ctx.corner)
    if plot:
        plot_eye(waves, symbols, ctx.vdd, slicer_delays, plot, title)
    if os.environ.get("PLAQ_MARGIN_PLOT"):
        plot_margin(scan, os.environ["PLAQ_MARGIN_PLOT"], title)
    return 0


def pad_start(first):
    """Return when the burst's first symbol is due at the driver pad, from its slot in the beats."""
    return START + corner_model.DATA_LAT_PS * 1e-12 + first * UI + PAD_LAG


def plot_title(bench, corner, run=None):
    """Return a plot title naming the bench, the corner, the leg and the symbol count, and the run if given."""
    title = f"{bench}, {corner} corner, extracted leg, {SYMBOLS} symbols"
    return f"{title}\n{run}" if run else title


def print_figures(figures, scan, first):
    """Print the lane's detail lines and its figures, then the margin scan."""
    for key in ["eye_heights_mv", "eye_widths_ui", "eye_centres_mv", "eye_rise_heights_mv", "eye_fall_heights_mv",
                "eye_rise_widths_ui", "eye_fall_widths_ui"]:
        print(f"{key}: {figures.pop(key)}")
    if "ui_even_ps" in figures:
        launched = "rising" if first % 2 == 0 else "falling"
        print(f"pad timing: {figures.pop('pad_transitions')} symmetric transitions; the even UI holds the symbols "
              f"launched on ck8's {launched} edge and read on the strobe's rising edge")
    for key, value in figures.items():
        print(f"{key} = {value}")
    print("margin_scan (shift ps, smallest eye mV, narrowest eye UI): "
          + ", ".join(f"{shift * 1e12:+.0f} {height * 1e3:.1f} {width:.3f}" for shift, height, width in scan))
    opened = [shift for shift, height, _ in scan if height > 0]
    if opened:
        print(f"margin_scan_open_ps: {min(opened) * 1e12:+.0f} to {max(opened) * 1e12:+.0f}")


def plot_margin(scan, path, title):
    """Draw the margin scan's smallest eye height against the shift of the decision instants."""
    plots.margin_scan([shift * 1e12 for shift, _, _ in scan], [height * 1e3 for _, height, _ in scan], path, title)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["replot"]:
        parser = argparse.ArgumentParser(description="redraw a lane run's eye and margin scan from its folder")
        parser.add_argument("replot")
        parser.add_argument("folder", help="the run's folder at one corner, holding lane.txt")
        parser.add_argument("--eye", help="draw the eye into this PNG")
        parser.add_argument("--margin", help="draw the margin scan into this PNG")
        parser.add_argument("--run", help="the run's name for the plot titles, such as its commit")
        parser.add_argument("--bench", default="lane", help="the bench's name for the plot titles")
        args = parser.parse_args(argv)
        return replot(args.folder, args.eye, args.margin, args.run, args.bench)
    parser = argparse.ArgumentParser(description="plaq command benches")
    parser.add_argument("bench", choices=["lane", "lane_6db", "strobe_delay", "calibration", "model", "logic", "reset",
                                          "flow"])
    parser.add_argument("--plot", help="draw the eye at the slicer inputs into this PNG")
    args = parser.parse_args(argv)
    if args.bench == "strobe_delay":
        from benches import strobe_delay
        return strobe_delay.main()
    if args.bench in ("calibration", "model"):
        from benches import calibration
        return calibration.main(args.bench)
    if args.bench == "logic":
        from benches import logic
        return logic.main()
    if args.bench == "reset":
        from benches import reset
        return reset.main()
    if args.bench == "flow":
        from benches import flow
        return flow.main()
    return run_lane(args.bench, args.plot or os.environ.get("PLAQ_EYE_PLOT"))


if __name__ == "__main__":
    sys.exit(main())

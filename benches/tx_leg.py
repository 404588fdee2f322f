"""Unit leg bench"""

import re

import numpy as np

from benches import spice
from benches.spice import read_table

CODES = range(16)
TARGET_OHM = 240.0
LOAD_OHM = 60.0
EDGE_PS = 60
UI_PS = 625
IV_STEPS = 120

# The kit's rppd sheet and end resistance, and its sheet corners (bcs 234, wcs 286 Ohm/sq)
RPPD_SHEET_OHM = 260.0
RPPD_END_OHM_UM = 35.0
SHEET_CORNER = 0.10


def code_bits(code):
    """Return the four trim bits of a code, LSB first."""
    return [(code >> k) & 1 for k in range(4)]


def leg_line(name, pcode, ncode, pad):
    """Instance one leg with its inputs on named nets."""
    return (f"x{name} pu pd {' '.join(pcode)} {' '.join(ncode)} {pad} vdd vddq vss tx_leg")


def dc_deck(context):
    """Build the DC deck: pad held at VDDQ/2, each side stepped through every code."""
    high = context.vdd
    lines = [context.head("tx_leg DC sweep"),
             "vdd vdd 0 'vdd'", "vq vddq 0 'vddq'", "vss vss 0 0",
             "vpu pu 0 0", "vpd pd 0 0"]
    lines += [f"vpc{k} pc{k} 0 0" for k in range(4)]
    lines += [f"vnc{k} nc{k} 0 0" for k in range(4)]
    lines += [leg_line("leg", [f"pc{k}" for k in range(4)], [f"nc{k}" for k in range(4)], "pad"),
              "vpad pad 0 'vddq/2'",
              ".control"]
    for side in ("pu", "pd"):
        for code in CODES:
            lines.append(f"alter vpu dc = {high if side == 'pu' else 0}")
            lines.append(f"alter vpd dc = {high if side == 'pd' else 0}")
            for k, bit in enumerate(code_bits(code)):
                lines.append(f"alter vpc{k} dc = {high * bit if side == 'pu' else 0}")
                lines.append(f"alter vnc{k} dc = {high * bit if side == 'pd' else 0}")
            lines.append("op")
            for quantity, vector in (("amp", "vpad#branch"), ("pad_v", "v(pad)"), ("supply_v", "v(vddq)")):
                lines.append(f"let {side}_{quantity}_code{code} = {vector}")
                lines.append(f"print {side}_{quantity}_code{code}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def iv_deck(context, pcode, ncode, table):
    """Build the I-V deck: one side on at its code nearest 240 Ohm, the pad swept from 0 to VDDQ."""
    high = context.vdd
    lines = [context.head("tx_leg I-V at the ZQ codes"),
             "vdd vdd 0 'vdd'", "vq vddq 0 'vddq'", "vss vss 0 0",
             "vpu pu 0 0", "vpd pd 0 0"]
    lines += [f"vpc{k} pc{k} 0 {high * bit}" for k, bit in enumerate(code_bits(pcode))]
    lines += [f"vnc{k} nc{k} 0 {high * bit}" for k, bit in enumerate(code_bits(ncode))]
    lines += [leg_line("leg", [f"pc{k}" for k in range(4)], [f"nc{k}" for k in range(4)], "pad"),
              "vpad pad 0 0", ".control"]
    for side in ("pu", "pd"):
        lines.append(f"alter vpu dc = {high if side == 'pu' else 0}")
        lines.append(f"alter vpd dc = {high if side == 'pd' else 0}")
        lines.append(f"dc vpad 0 {context.vddq} {context.vddq / IV_STEPS}")
        lines.append(f"let {side}_amp = vpad#branch")
        lines.append(f"wrdata {table}_{side}.txt {side}_amp")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pad_level(legs_down, vddq, pad, pu_amp, pd_amp):
    """Solve the pad's DC level with k legs down, the rest up and an ideal 60 Ohm to VDDQ.

    The current into the pad source is the pull-up's (positive) or the pull-down's (negative), so the
    pad sits where the termination's and the pull-ups' currents into it equal the pull-downs' out of it.
    """
    net = (vddq - pad) / LOAD_OHM + (6 - legs_down) * pu_amp + legs_down * pd_amp
    crossing = np.nonzero(np.diff(np.sign(net)))[0]
    if len(crossing) != 1:
        raise ValueError(f"tx_leg: {legs_down} legs down has {len(crossing)} DC solutions")
    k = crossing[0]
    return float(pad[k] - net[k] * (pad[k + 1] - pad[k]) / (net[k + 1] - net[k]))


def linearity_figures(vddq, pad, pu_amp, pd_amp):
    """Return the four levels at the ZQ codes with an ideal termination, their errors and RLM.

    With k legs down the pad should sit at VDDQ(1 - 0.1k); a leg whose resistance drifts with its
    voltage moves the middle levels, which the level trim then has to take out.
    """
    figures = {}
    levels = []
    for level, legs_down in enumerate((6, 4, 2, 0)):
        volts = pad_level(legs_down, vddq, pad, pu_amp, pd_amp)
        levels.append(volts)
        figures[f"level{level}_mv"] = 1000 * volts
        figures[f"level{level}_error_mv"] = 1000 * (volts - vddq * (1 - 0.1 * legs_down))
    steps = np.diff(levels)
    figures["rlm_ideal_termination"] = float(np.min(steps) / np.mean(steps))
    for side, amps in (("pu", pu_amp), ("pd", -pd_amp)):
        across = vddq - pad if side == "pu" else pad
        usable = (across > 0.1 * vddq) & (amps > 0)
        ohms = across[usable] / amps[usable]
        middle = np.interp(vddq / 2, pad[usable], ohms)
        figures[f"{side}_ohm_spread_pct"] = float(100 * (ohms.max() - ohms.min()) / middle)
    return figures


def tran_deck(context, pcode, ncode, wave):
    """Build the transient deck: one leg from kit buffers into the pad and a 60 Ohm termination."""
    high = context.vdd
    period = 8 * UI_PS
    one_ui = UI_PS - EDGE_PS
    # Data is low for 2 ns, high for 4 UI, low for 4 UI, then a one-UI pulse.
    times = [0, 2000, 2000 + EDGE_PS, 2000 + period // 2, 2000 + period // 2 + EDGE_PS,
             2000 + period, 2000 + period + EDGE_PS, 2000 + period + EDGE_PS + one_ui,
             2000 + period + UI_PS + EDGE_PS]
    levels = [0, 0, 1, 1, 0, 0, 1, 1, 0]
    data = " ".join(f"{t}p {high * v:g}" for t, v in zip(times, levels))
    datab = " ".join(f"{t}p {high * (1 - v):g}" for t, v in zip(times, levels))
    pbits = ["vdd" if b else "vss" for b in code_bits(pcode)]
    nbits = ["vdd" if b else "vss" for b in code_bits(ncode)]
    stop = times[-1] + 1500
    lines = [context.head("tx_leg transient"),
             f".include {spice.STDCELLS}",
             "vdd vdd 0 'vdd'", "vq vddq 0 'vddq'", "vss vss 0 0",
             f"vdata data 0 pwl({data})",
             f"vdatab datab 0 pwl({datab})",
             "xbufp pu data vdd vss sg13g2_buf_4",
             "xbufn pd datab vdd vss sg13g2_buf_4",
             leg_line("leg", pbits, nbits, "pad"),
             "xpad pad vddq vss pad_esd",
             f"rterm pad vddq {LOAD_OHM:g}",
             ".control",
             f"tran 1p {stop}p",
             f"wrdata {wave} v(pu) v(pd) v(pad)",
             ".endc", ".end", ""]
    return "\n".join(lines), times


def crossing(t, v, level, start, rising):
    """Return the first time after start where v crosses level in the given direction."""
    mask = t >= start
    t, v = t[mask], v[mask]
    above = v >= level
    hits = np.nonzero(above[1:] != above[:-1])[0]
    for i in hits:
        if above[i + 1] == rising:
            return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    raise RuntimeError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {start} s")


def edges(wave, times, vdd):
    """Measure pad edges, leg delays and the one-UI pulse height from the waveform file."""
    table = read_table(wave, 3)
    return pad_figures(table[:, 0], table[:, 1], table[:, 5], times, vdd)


def pad_figures(t, pu, pad, times, vdd):
    """Measure pad edges, leg delays and the one-UI pulse height from the pu and pad waves."""
    ps = 1e-12
    if t[0] > times[1] * ps - 50 * ps or t[-1] < times[8] * ps + 400 * ps:
        raise ValueError(f"waves span {t[0] / ps:.0f} to {t[-1] / ps:.0f} ps, short of the pattern")
    low = np.interp(times[1] * ps - 50 * ps, t, pad)
    high = np.interp(times[3] * ps - 50 * ps, t, pad)
    swing = high - low
    if swing < 0.05:
        raise RuntimeError(f"pad swing only {swing * 1e3:.1f} mV")
    level = lambda f: low + f * swing
    rise_start, fall_start = times[1] * ps, times[3] * ps
    figures = {
        "rise_ps": (crossing(t, pad, level(0.8), rise_start, True) - crossing(t, pad, level(0.2), rise_start, True)) / ps,
        "fall_ps": (crossing(t, pad, level(0.2), fall_start, False) - crossing(t, pad, level(0.8), fall_start, False)) / ps,
    }
    delay_rise = crossing(t, pad, level(0.5), rise_start, True) - crossing(t, pu, vdd / 2, rise_start, True)
    delay_fall = crossing(t, pad, level(0.5), fall_start, False) - crossing(t, pu, vdd / 2, fall_start, False)
    figures["delay_rise_ps"] = delay_rise / ps
    figures["delay_fall_ps"] = delay_fall / ps
    figures["delay_ps"] = (delay_rise + delay_fall) / 2 / ps
    pulse = (t >= times[5] * ps) & (t <= times[8] * ps + 400 * ps)
    figures["pulse_pct"] = 100 * (pad[pulse].max() - low) / swing
    figures["swing_mv"] = swing * 1e3
    return figures


def leg_ohm(side, supply, pad, amps):
    """Return one side's resistance from the pad current, which flows into the pad source for pu."""
    across = supply - pad if side == "pu" else pad
    current = amps if side == "pu" else -amps
    if not current > 0:
        raise ValueError(f"{side}: pad current {amps:.4g} A has the wrong sign or is zero")
    return across / current


def read_ohms(values):
    """Return every code's resistance on both sides from the printed currents and voltages."""
    ohms = {}
    for side in ("pu", "pd"):
        for code in CODES:
            names = [f"{side}_{quantity}_code{code}" for quantity in ("supply_v", "pad_v", "amp")]
            if not all(name in values and np.isfinite(values[name]) for name in names):
                raise ValueError(f"tx_leg: {side} code {code} missing from the log")
            key = f"{side}_ohm_code{code}"
            ohms[key] = leg_ohm(side, *(values[name] for name in names))
            if not 20 < ohms[key] < 2000:
                raise ValueError(f"tx_leg: {key} = {ohms[key]:.4g} out of range")
    return ohms


def slice_length_um(netlist_text):
    """Return the length of the leg's slice resistors from the tx_leg subcircuit; every slice must share it."""
    match = re.search(r"^\s*\.subckt\s+tx_leg\b(.*?)^\s*\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ValueError("tx_leg: no tx_leg subcircuit in the netlist")
    lengths = {float(length) for length in re.findall(r"\brppd\b.*?\bl=([0-9.]+)u", match.group(1), re.IGNORECASE)}
    if len(lengths) != 1:
        raise ValueError(f"tx_leg: slice resistor lengths {sorted(lengths)}, expected one")
    return lengths.pop()


def end_shift_pct(length_um):
    """Return how far the leg moves if the resistor ends follow the sheet corner, which the model keeps out.

    A slice of width w has a body of RPPD_SHEET_OHM * l / w and two ends of RPPD_END_OHM_UM / w each, so
    the ends' share does not depend on the width.
    """
    ends = 2 * RPPD_END_OHM_UM
    return 100 * SHEET_CORNER * ends / (RPPD_SHEET_OHM * length_um + ends)


def coverage_figures(ohms, shift_pct):
    """Return how far codes 1 and 14 reach past 240 Ohm on each side, less the ends' possible shift.

    Both margins positive means the trim covers the corner with codes 0 and 15 to spare.
    """
    figures = {}
    for side in ("pu", "pd"):
        figures[f"{side}_margin_low_pct"] = 100 * (ohms[f"{side}_ohm_code1"] / TARGET_OHM - 1) - shift_pct
        figures[f"{side}_margin_high_pct"] = 100 * (1 - ohms[f"{side}_ohm_code14"] / TARGET_OHM) - shift_pct
    return figures


def trim_figures(ohms):
    """Derive steps, monotonicity and the codes nearest 240 Ohm from both sides' R(code)."""
    figures = {}
    monotonic = 1
    for side in ("pu", "pd"):
        values = np.array([ohms[f"{side}_ohm_code{code}"] for code in CODES])
        # A step is the conductance gained by one code, relative to the weaker code.
        steps = 100 * (values[:-1] / values[1:] - 1)
        if np.any(steps <= 0):
            monotonic = 0
        figures[f"{side}_step_max_pct"] = float(np.max(np.abs(steps)))
        figures[f"{side}_code_240"] = int(np.argmin(np.abs(values - TARGET_OHM)))
    figures["monotonic"] = monotonic
    return figures


def main():
    context = spice.bench_context("tx_leg", ["tx_leg", "pad_esd"])
    folder = context.folder

    # Sweep both sides over every code at VDDQ/2
    print(f"tx_leg: {context.corner} corner, DC sweep of 2 x 16 codes", flush=True)
    log = spice.run(dc_deck(context), folder, name="dc.sp")
    ohms = read_ohms(spice.measures(log))
    for key, value in ohms.items():
        print(f"{key} = {value:.2f}")
    trim = trim_figures(ohms)
    for key, value in trim.items():
        print(f"{key} = {value:.2f}" if isinstance(value, float) else f"{key} = {value}")
    # Estimate the ends' shift by arithmetic on the kit's figures, because the model keeps it out
    length = slice_length_um(context.netlist.read_text())
    shift = end_shift_pct(length)
    print(f"ends following the sheet would move the leg {shift:.2f} % ({length:g} um slices, arithmetic, "
          "not simulated); the margins below subtract it")
    for key, value in coverage_figures(ohms, shift).items():
        print(f"{key} = {value:.2f}")

    # Each side's I-V at its code nearest 240 Ohm, and the levels that six such legs make
    table = folder / "iv"
    spice.run(iv_deck(context, trim["pu_code_240"], trim["pd_code_240"], table), folder, name="iv.sp")
    pu = read_table(f"{table}_pu.txt", 1)
    pd = read_table(f"{table}_pd.txt", 1)
    if pu.shape != pd.shape or not np.allclose(pu[:, 0], pd[:, 0]):
        raise ValueError("tx_leg: the two I-V sweeps have different pad steps")
    for key, value in linearity_figures(context.vddq, pu[:, 0], pu[:, 1], pd[:, 1]).items():
        print(f"{key} = {value:.4f}" if key.startswith("rlm") else f"{key} = {value:.2f}")

    # Drive one leg at the codes nearest 240 Ohm
    print(f"tx_leg: transient at p-code {trim['pu_code_240']}, n-code {trim['pd_code_240']}", flush=True)
    wave = folder / "tran.txt"
    deck, times = tran_deck(context, trim["pu_code_240"], trim["pd_code_240"], wave)
    spice.run(deck, folder, name="tran.sp")
    for key, value in edges(wave, times, context.vdd).items():
        print(f"{key} = {value:.1f}")


if __name__ == "__main__":
    main()

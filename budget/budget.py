"""Eye budget at one corner"""
import argparse
import math
import pathlib
import re
import sys

import numpy as np
from scipy import special

SYMBOLS = 127
IDLE_LEVEL = 3
STEP_FRACTION = 0.2
EYE_LIMIT_MV = 45.0

# Eyes from the bottom, each with its slicer's decision delay in the parameter file
EYES = ("l", "m", "h")
EYE_NAMES = {"l": "low", "m": "middle", "h": "high"}
DELAY_NAMES = {"l": "slicer_delay_l_ps", "m": "slicer_delay_ps", "h": "slicer_delay_h_ps"}

# Slicer offset after the trim search, the rms about zero of each level's two slicers over 10 mismatch
# samples at typical, so that it holds the search's mean of about half a step below the trip. The slicer
# bench runs apart from the lane, so its figures are an input here.
SLICER_SIGMA_MV = {"l": 3.35, "m": 3.20, "h": 3.05}
SLICER_SIGMA_SOURCE = ("slicer bench at the logic's trim codes, rms about zero, 10 mismatch samples at typical, "
                       "development run (signoff sim) on the split-tail slicer with 6 kOhm loads, schematic")

TRIM_CODES = 32

# Assumed supply noise at the slicer inputs
SUPPLY_NOISE_MV = 10.0

# Noise and jitter of the BER estimate
# The transistor lane is silent, so both are assumptions: the supply allowance read as a span of six
# sigma, and a random jitter of the strobe against the data.
NOISE_SIGMA_MV = SUPPLY_NOISE_MV / 6
JITTER_PS = 3.0

# Half-width of the slope taken at each decision instant for the jitter
SLOPE_SPAN_PS = 1.0

PARAMETER_LINE = re.compile(r"^([a-z][a-z0-9_]*) (\d+) (\S+)$")


class BudgetError(ValueError):
    """A parameter or model figure that the budget needs is missing or unusable."""


# Pulse response

def step_at(step, step_ps, times_ps):
    """Return the normalised step at times after its launch: 0 up to the launch, 1 past the table's end."""
    step = np.asarray(step, dtype=float)
    times = np.asarray(times_ps, dtype=float)
    grid = np.arange(len(step)) * step_ps
    values = np.interp(times, grid, step)
    return np.where(times <= 0.0, 0.0, np.where(times >= grid[-1], 1.0, values))


def pulse_at(step, step_ps, ui_ps, times_ps):
    """Return the one-symbol pulse response: the step less itself one UI later."""
    times = np.asarray(times_ps, dtype=float)
    return step_at(step, step_ps, times) - step_at(step, step_ps, times - ui_ps)


def main_cursor_ps(step, step_ps, ui_ps, phase_ps):
    """Return the decision time after the decided symbol's launch: the phase plus the whole UIs where the pulse
    is largest."""
    length = step_ps * (len(step) - 1)
    offsets = phase_ps % ui_ps + ui_ps * np.arange(int(length // ui_ps) + 2)
    return float(offsets[int(np.argmax(pulse_at(step, step_ps, ui_ps, offsets)))])


def cursors(step, step_ps, ui_ps, offset_ps):
    """Return the pulse's cursors at a decision time after the decided symbol's launch, and the main cursor's index.

    Entry k is the share of the symbol launched k - main UIs before the decided one, so the precursors come first.
    Every cursor outside the list is zero, and the list adds up to one.
    """
    length = step_ps * (len(step) - 1)
    before = int(math.floor(offset_ps / ui_ps))
    after = int(math.ceil((length - offset_ps) / ui_ps)) + 1
    lags = np.arange(-before, after + 1)
    return pulse_at(step, step_ps, ui_ps, offset_ps + lags * ui_ps), before


def symbol_voltages(levels, sequence, slots, offsets_ps, step, step_ps, ui_ps, idle=IDLE_LEVEL):
    """Return the slicer input at the decision time of each slot by superposing the pulse of every symbol sent.

    levels holds the four far-pad levels (V) and sequence the level sent in each slot. offsets_ps gives each
    slot's decision time after its own launch. Slots outside the sequence hold the idle level.
    """
    sequence = np.asarray(sequence, dtype=int)
    levels = np.asarray(levels, dtype=float)
    voltages = []
    for slot, offset in zip(slots, offsets_ps):
        shares, main = cursors(step, step_ps, ui_ps, offset)
        sent = slot - (np.arange(len(shares)) - main)
        inside = (sent >= 0) & (sent < len(sequence))
        symbols = np.full(len(shares), idle)
        symbols[inside] = sequence[sent[inside]]
        voltages.append(float(np.dot(shares, levels[symbols])))
    return np.array(voltages)


def eye_opening(voltages, sent, lower):
    """Return the eye between level lower and lower + 1: the lowest upper symbol less the highest lower one."""
    voltages = np.asarray(voltages, dtype=float)
    sent = np.asarray(sent, dtype=int)
    upper = voltages[sent == lower + 1]
    below = voltages[sent == lower]
    if not upper.size or not below.size:
        raise BudgetError(f"the pattern holds no level {lower} or {lower + 1} symbol")
    return float(upper.min() - below.max())


def peak_distortion_eye(levels, shares, main, lower):
    """Return the eye between level lower and lower + 1 when every other symbol takes its worst level."""
    levels = np.asarray(levels, dtype=float)
    others = np.delete(np.asarray(shares, dtype=float), main)
    return float((levels[lower + 1] - levels[lower]) * shares[main] - np.ptp(levels) * np.sum(np.abs(others)))


# Levels and timing of the corner

def far_levels(near, term_table, vddq, channel_ohm, iterations=12):
    """Return the far-pad levels: each near level plus the termination current's drop across the channel."""
    near = np.asarray(near, dtype=float)
    grid = np.linspace(0.0, vddq, len(term_table))
    far = near.copy()
    for _ in range(iterations):
        far = near + channel_ohm * np.interp(far, grid, term_table)
    return far


def delay_step_ps(rising, falling, code):
    """Return the strobe delay line's larger step next to the trained code, over both strobe edges."""
    steps = []
    for table in (rising, falling):
        for lower in (code - 1, code):
            if 0 <= lower and lower + 1 < len(table):
                steps.append(table[lower + 1] - table[lower])
    if not steps or min(steps) <= 0:
        raise BudgetError(f"the strobe delay tables do not grow around code {code}")
    return float(max(steps))


def decision_phases_ps(params, code, eye):
    """Return the time from a symbol slot's launch to a rising and a falling edge's decision, modulo whole UIs."""
    base = params["strobe_lat_ps"] - params["data_lat_ps"] + params[DELAY_NAMES[eye]]
    return base + params["strobe_r_ps"][code], base + params["strobe_f_ps"][code]


STROBE_PINS = {0: 0, 1: -1}
CROSSING_POINTS = 401


def strobe_pattern(modes):
    """Return the strobe pins' value in every slot of the beats (0 idle, -1 preamble, +1 and -1 toggling)
    and the index of the first toggle slot."""
    pattern = []
    for mode in modes:
        pattern += [1 if slot % 2 == 0 else -1 for slot in range(8)] if mode == 2 else [STROBE_PINS[int(mode)]] * 8
    if 2 not in list(modes):
        raise BudgetError("the beats hold no strobe toggle")
    return np.array(pattern), 8 * list(modes).index(2)


def strobe_differential(pattern, step, step_ps, ui_ps, times_ps):
    """Superpose the data step on the strobe pins' pattern, each slot launched at its own UI."""
    changes = np.diff(np.concatenate(([0], pattern)))
    launched = np.flatnonzero(changes)
    return (changes[launched][None, :]
            * step_at(step, step_ps, times_ps[:, None] - launched[None, :] * ui_ps)).sum(axis=1)


def crossing_near(pattern, slot, step, step_ps, ui_ps, around_ps):
    """Return where the differential crosses zero in slot's own sense nearest around_ps, within a UI."""
    times = around_ps + np.linspace(-ui_ps, ui_ps, CROSSING_POINTS)
    wave = (1.0 if slot % 2 == 0 else -1.0) * strobe_differential(pattern, step, step_ps, ui_ps, times)
    rising = np.flatnonzero((wave[:-1] <= 0) & (wave[1:] > 0))
    if not len(rising):
        raise BudgetError(f"the strobe edge of slot {slot} never crosses")
    found = times[rising] + (times[rising + 1] - times[rising]) * -wave[rising] / (wave[rising + 1] - wave[rising])
    return float(found[np.argmin(np.abs(found - around_ps))])


def strobe_shifts_ps(modes, step, step_ps, ui_ps, count):
    """Return how far each of the first count toggle edges crosses from a settled toggle's crossing.

    The channel's slow tail carries idle and the preamble into the first edges of the toggle, as in the
    model's strobe path, and an edge launched more than the step's span after the toggle starts is settled.
    """
    pattern, start = strobe_pattern(modes)
    span = step_ps * (len(step) - 1)
    toggle = np.array([1 if slot % 2 == 0 else -1 for slot in range(int(span / ui_ps) + 12)])
    late = len(toggle) - 4
    half = step_ps * np.interp(0.5, step, np.arange(len(step)))
    settled = crossing_near(toggle, late, step, step_ps, ui_ps, late * ui_ps + half) - late * ui_ps
    shifts = np.zeros(count)
    for edge in range(count):
        slot = start + edge
        if edge * ui_ps > span + 2 * ui_ps:
            break
        if slot >= len(pattern):
            pattern = np.concatenate((pattern, [1 if index % 2 == 0 else -1 for index in range(len(pattern), slot + 1)]))
        shifts[edge] = crossing_near(pattern, slot, step, step_ps, ui_ps, slot * ui_ps + settled) - slot * ui_ps - settled
    return shifts


def log10_ber(voltages, slopes, sent, thresholds, noise_sigma, jitter):
    """Return log10 of the bit error ratio with Gaussian noise and jitter at every decision.

    voltages and slopes hold each eye's slicer input and its slope (V/s) at its own decision instants. A symbol is
    wrong when it crosses the threshold above or below it, and each such error flips one of its two Gray-coded bits.
    """
    sent = np.asarray(sent, dtype=int)
    logs = []
    for lower, threshold in enumerate(thresholds):
        sigma = np.sqrt(noise_sigma ** 2 + (np.asarray(slopes[lower]) * jitter) ** 2)
        upper = sent == lower + 1
        below = sent == lower
        logs.append(special.log_ndtr((threshold - voltages[lower][upper]) / sigma[upper]))
        logs.append(special.log_ndtr((voltages[lower][below] - threshold) / sigma[below]))
    logs = np.concatenate(logs)
    return float((special.logsumexp(logs) - math.log(2 * len(sent))) / math.log(10))


# Inputs

def _number(source, name, what):
    if name not in source:
        raise BudgetError(f"{what} holds no {name}")
    value = source[name]
    if isinstance(value, (list, tuple, np.ndarray)):
        raise BudgetError(f"{what}: {name} is a table, not a number")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise BudgetError(f"{what}: {name} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise BudgetError(f"{what}: {name} is not finite")
    return value


def _table(source, name, what, length=None):
    if name not in source:
        raise BudgetError(f"{what} holds no {name}")
    try:
        table = np.asarray(source[name], dtype=float)
    except (TypeError, ValueError):
        raise BudgetError(f"{what}: {name} is not a table of numbers") from None
    if table.ndim != 1 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise BudgetError(f"{what}: {name} is not a finite table")
    if length is not None and len(table) != length:
        raise BudgetError(f"{what}: {name} holds {len(table)} entries, not {length}")
    return table


def _code(figures, name, limit):
    value = _number(figures, name, "the model's figures")
    if value != int(value) or not 0 <= value < limit:
        raise BudgetError(f"the model's figures: {name} = {value:g} is not a code below {limit}")
    return int(value)


def corner_inputs(params, figures):
    """Check and gather what the budget takes from the corner's parameters and the model's figures."""
    what = "the parameters"
    inputs = {name: _number(params, name, what)
              for name in ("vddq", "ui_ps", "step_ps", "channel_ohm", "strobe_lat_ps", "data_lat_ps",
                           "slicer_delay_ps", "slicer_delay_h_ps", "slicer_delay_l_ps")}
    if inputs["vddq"] <= 0 or inputs["ui_ps"] <= 0 or inputs["step_ps"] <= 0 or inputs["channel_ohm"] < 0:
        raise BudgetError(f"{what}: vddq, ui_ps and step_ps must be positive and channel_ohm not negative")
    inputs["step"] = _table(params, "step", what)
    inputs["strobe_r_ps"] = _table(params, "strobe_r_ps", what)
    inputs["strobe_f_ps"] = _table(params, "strobe_f_ps", what, len(inputs["strobe_r_ps"]))
    for eye in EYES:
        inputs[f"vref_{eye}"] = _table(params, f"vref_{eye}", what, 16)

    what = "the model's figures"
    inputs["tcode"] = _code(figures, "tcode", 32)
    inputs["dly_code"] = _code(figures, "dly_code", len(inputs["strobe_r_ps"]))
    for eye in EYES:
        inputs[f"vref_{eye}_code"] = _code(figures, f"vref_{eye}_code", 16)
    inputs["term"] = _table(params, f"term_{inputs['tcode']}", "the parameters")

    # Read each level's offset at its trimmed codes, the mean of its two strobe edges' slicers
    for eye in EYES:
        trimmed = [_number(params, f"slicer_off0_{edge}{eye}", "the parameters")
                   + _number(params, f"slicer_step_{edge}{eye}", "the parameters")
                   * _code(figures, f"ocode_{edge}{eye}", TRIM_CODES) for edge in "rf"]
        inputs[f"slicer_off_{eye}"] = float(np.mean(trimmed))
    near = np.array([_number(figures, f"level{level}_mv", what) for level in range(4)]) * 1e-3
    if np.any(np.diff(near) <= 0) or near[0] <= 0 or near[-1] > inputs["vddq"] * 1.01:
        raise BudgetError(f"{what}: the levels {near * 1e3} mV do not rise inside 0..VDDQ")
    inputs["near"] = near
    return inputs


# Budget

def eye_budget(params, figures, sequence, first, count=SYMBOLS, slicer_sigma_mv=None, slicer_source=None,
               supply_noise_mv=SUPPLY_NOISE_MV, noise_sigma_mv=NOISE_SIGMA_MV, jitter_ps=JITTER_PS, strobe_modes=None):
    """Return the eye budget of the corner, each line for the low, middle and high eye (V).

    params holds the corner's model parameters and figures the model's figures after training (levels at the
    trimmed codes, trained codes). sequence is the level of every symbol slot sent, and the measured symbols
    are count slots from first, the first of them decided on a rising strobe edge. The slicer offset sigma
    of each slicer (mV) defaults to the slicer bench's last CI figures, and slicer_source names where a
    caller's own figures come from. strobe_modes holds each beat's strobe mode, and with it the first edges
    after the preamble move as the model's do, the k-th toggle edge deciding the k-th measured symbol.
    """
    inputs = corner_inputs(params, figures)
    sigmas = dict(SLICER_SIGMA_MV if slicer_sigma_mv is None else slicer_sigma_mv)
    if slicer_sigma_mv is None:
        slicer_source = SLICER_SIGMA_SOURCE
    elif not slicer_source:
        raise BudgetError("slicer offset sigmas given without their source")
    if noise_sigma_mv <= 0 or jitter_ps < 0 or supply_noise_mv < 0:
        raise BudgetError("the BER estimate needs a positive noise sigma, and jitter and supply noise not negative")
    if sorted(sigmas) != sorted(EYES) or not all(math.isfinite(value) and value >= 0 for value in sigmas.values()):
        raise BudgetError(f"need a finite slicer offset sigma for each of {EYES}, got {sigmas}")
    sequence = np.asarray(sequence, dtype=int)
    if np.any((sequence < 0) | (sequence > 3)) or first < 0 or first + count > len(sequence):
        raise BudgetError(f"the {count} measured symbols from slot {first} do not lie in a sequence of "
                          f"{len(sequence)} levels 0 to 3")
    vddq, ui_ps, step, step_ps = inputs["vddq"], inputs["ui_ps"], inputs["step"], inputs["step_ps"]
    slots = np.arange(first, first + count)
    sent = sequence[slots]
    rising = (slots - first) % 2 == 0

    # Levels at the near and far pads
    near = inputs["near"]
    far = far_levels(near, inputs["term"], vddq, inputs["channel_ohm"])
    ideal = STEP_FRACTION * vddq

    # Decision times of each eye, whole UIs taken where the pulse is largest
    delay_step = delay_step_ps(inputs["strobe_r_ps"], inputs["strobe_f_ps"], inputs["dly_code"])
    shifts = np.zeros(count) if strobe_modes is None else strobe_shifts_ps(strobe_modes, step, step_ps, ui_ps, count)
    offsets, settled = {}, {}
    for eye in EYES:
        phases = decision_phases_ps(inputs, inputs["dly_code"], eye)
        main = [main_cursor_ps(step, step_ps, ui_ps, phase) for phase in phases]
        settled[eye] = main
        offsets[eye] = np.where(rising, main[0], main[1]) + shifts

    def voltages(eye, shift_ps=0.0):
        return symbol_voltages(far, sequence, slots, offsets[eye] + shift_ps, step, step_ps, ui_ps)

    def pattern_eye(eye, lower, shift_ps=0.0):
        return eye_opening(voltages(eye, shift_ps), sent, lower)

    lines = {name: np.zeros(3) for name in ("step", "level_error", "channel_dc", "isi", "parts_eye",
                                            "supply_noise", "delay_step", "budget_eye", "slicer_offset",
                                            "offset_eye", "margin", "peak_isi", "peak_eye")}
    edges = {}
    for lower, eye in enumerate(EYES):
        samples = voltages(eye)
        eye_now = eye_opening(samples, sent, lower)
        edges[eye] = [int(np.flatnonzero(sent == level)[np.argmin(sign * samples[sent == level])])
                      for level, sign in ((lower + 1, 1), (lower, -1))]
        lines["step"][lower] = ideal
        lines["level_error"][lower] = (near[lower + 1] - near[lower]) - ideal
        lines["channel_dc"][lower] = (far[lower + 1] - far[lower]) - (near[lower + 1] - near[lower])
        lines["isi"][lower] = eye_now - (far[lower + 1] - far[lower])
        lines["parts_eye"][lower] = eye_now

        # Worst pattern on either strobe edge's settled cursors
        # The first edges after the preamble follow idle, not an arbitrary history, so their shifted
        # instants are left out of the worst case.
        peak = min(peak_distortion_eye(far, *cursors(step, step_ps, ui_ps, offset), lower)
                   for offset in set(settled[eye]))
        lines["peak_eye"][lower] = peak
        lines["peak_isi"][lower] = peak - (far[lower + 1] - far[lower])

        # Half a delay step either way, at the eye's slope
        shifted = min(pattern_eye(eye, lower, -delay_step / 2), pattern_eye(eye, lower, delay_step / 2))
        lines["delay_step"][lower] = -max(eye_now - shifted, 0.0)
        lines["supply_noise"][lower] = -supply_noise_mv * 1e-3
        lines["budget_eye"][lower] = eye_now + lines["supply_noise"][lower] + lines["delay_step"][lower]
        lines["slicer_offset"][lower] = -3 * sigmas[eye] * 1e-3
        lines["margin"][lower] = lines["budget_eye"][lower] - EYE_LIMIT_MV * 1e-3
        lines["offset_eye"][lower] = lines["budget_eye"][lower] + lines["slicer_offset"][lower]

    # BER at the trained thresholds, with the assumed noise and jitter
    thresholds = [inputs[f"vref_{eye}"][inputs[f"vref_{eye}_code"]] + inputs[f"slicer_off_{eye}"] for eye in EYES]
    span = SLOPE_SPAN_PS
    samples = [voltages(eye) for eye in EYES]
    slopes = [(voltages(eye, span) - voltages(eye, -span)) / (2 * span * 1e-12) for eye in EYES]
    ber = log10_ber(samples, slopes, sent, thresholds, noise_sigma_mv * 1e-3, jitter_ps * 1e-12)

    model_eyes = None
    if all(f"model_eye_{eye}_mv" in figures for eye in EYES):
        model_eyes = np.array([_number(figures, f"model_eye_{eye}_mv", "the model's figures") for eye in EYES]) * 1e-3

    shares, main = cursors(step, step_ps, ui_ps, offsets["m"][0])
    return {"lines": lines, "vddq": vddq, "near": near, "far": far, "delay_step_ps": delay_step,
            "cursors": shares, "main": main, "decision_ps": {eye: sorted(set(offsets[eye])) for eye in EYES},
            "edges": edges,
            "count": count, "slicer_sigma_mv": sigmas, "slicer_source": slicer_source,
            "supply_noise_mv": supply_noise_mv,
            "noise_sigma_mv": noise_sigma_mv, "jitter_ps": jitter_ps, "log10_ber": ber, "model_eyes": model_eyes,
            "budget_eye_mv": float(lines["budget_eye"].min() * 1e3),
            "parts_eye_mv": float(lines["parts_eye"].min() * 1e3),
            "margin_mv": float(lines["margin"].min() * 1e3)}


# Table

ROWS = [
    ("step", "PAM4 step, 0.2 VDDQ", False),
    ("level_error", "level error after trim (model's levels at the trimmed codes)", False),
    ("channel_dc", "termination current's drop across the channel", False),
    ("isi", "channel loss, ISI and reflections, {count} PRBS-7 symbols as sent", False),
    ("parts_eye", "eye at the slicer inputs from the parts (model)", True),
    ("supply_noise", "supply noise (assumed)", False),
    ("delay_step", "delay line, half of a {delay:.1f} ps step at the eye's slope", False),
    ("budget_eye", "budget eye at the slicer inputs", True),
    ("margin", "margin against the specification's {limit:.0f} mV", True),
    ("slicer_offset", "trimmed slicer offset, 3 times its rms (input, see below)", False),
    ("offset_eye", "opening left to the slicer after its offset", True),
]


def table_lines(budget, measured_mv=None, measured_source=None):
    """Return the budget as text lines, in mV, with the measured smallest eye beside it when given."""
    width = 70
    lines = [f"{'eye height (mV)':<{width}}{'low':>8}{'middle':>8}{'high':>8}{'least':>8}"]
    names = {"count": budget["count"], "delay": budget["delay_step_ps"], "limit": EYE_LIMIT_MV}
    for key, label, total in ROWS:
        values = budget["lines"][key] * 1e3
        least = f"{values.min():8.1f}" if total else ""
        lines.append(f"{label.format(**names):<{width}}" + "".join(f"{value:+8.1f}" for value in values) + least)
    peak = budget["lines"]["peak_eye"] * 1e3
    label = "eye under the worst pattern (peak distortion)"
    lines.append(f"{label:<{width}}" + "".join(f"{value:+8.1f}" for value in peak) + f"{peak.min():8.1f}")
    if budget["model_eyes"] is not None:
        model = budget["model_eyes"] * 1e3
        label = "the model's own eye at the trained instant"
        lines.append(f"{label:<{width}}" + "".join(f"{value:+8.1f}" for value in model) + f"{model.min():8.1f}")

    # Levels, cursors and timing
    lines.append("levels at the near pad (mV): " + ", ".join(f"{value * 1e3:.1f}" for value in budget["near"])
                 + "; at the far pad: " + ", ".join(f"{value * 1e3:.1f}" for value in budget["far"])
                 + f"; ideal steps of {STEP_FRACTION * budget['vddq'] * 1e3:.1f}")
    shares, main = budget["cursors"], budget["main"]
    tail = np.sum(np.abs(shares[main + 4:]))
    lines.append("middle eye's cursors on a rising edge: "
                 + ", ".join(f"{shares[main + lag]:+.4f}" for lag in range(-min(main, 2), 4))
                 + f" (main {shares[main]:.4f}, {min(main, 2)} before it), |later| {tail:.4f}")
    lines.append("burst symbols that bound each eye, upper and lower: " + ", ".join(
        f"{EYE_NAMES[eye]} {budget['edges'][eye][0]} and {budget['edges'][eye][1]}" for eye in EYES))
    sigmas = budget["slicer_sigma_mv"]
    lines.append("trimmed slicer offset rms (mV): " + ", ".join(f"{EYE_NAMES[eye]} {sigmas[eye]:.1f}" for eye in EYES)
                 + f", from the {budget['slicer_source']}")
    lines.append("decision time after the symbol's launch (ps): " + ", ".join(
        f"{EYE_NAMES[eye]} " + "/".join(f"{value:.1f}" for value in budget["decision_ps"][eye]) for eye in EYES))
    lines.append(f"BER estimate from the model's eye at the trained Vrefs: 10^{budget['log10_ber']:.1f}, with "
                 f"{budget['noise_sigma_mv']:.2f} mV rms Gaussian noise and {budget['jitter_ps']:.1f} ps rms "
                 f"jitter, both assumed; an estimate, not a measured rate")
    if measured_mv is not None:
        lines.append(f"measured smallest eye {measured_mv:.1f} mV ({measured_source}) against "
                     f"{budget['parts_eye_mv']:.1f} mV from the parts and {budget['budget_eye_mv']:.1f} mV "
                     f"after the supply noise and the delay step")
    return lines


# Parameter and model files

def read_params(path):
    """Return a parameter file's entries: a number for a name given only at index 0, else a list in index order."""
    entries = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = PARAMETER_LINE.match(line.strip())
        if not match:
            raise BudgetError(f"{path} line {number}: expected 'name index value', got {line!r}")
        name, index, text = match.group(1), int(match.group(2)), match.group(3)
        try:
            value = float(text)
        except ValueError:
            raise BudgetError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise BudgetError(f"{path} line {number}: {name} {index} is not finite")
        values = entries.setdefault(name, {})
        if index in values:
            raise BudgetError(f"{path} line {number}: {name} {index} given twice")
        values[index] = value
    if not entries:
        raise BudgetError(f"{path} holds no parameters")
    params = {}
    for name, values in entries.items():
        if sorted(values) != list(range(len(values))):
            raise BudgetError(f"{path}: {name} has gaps in its indices")
        params[name] = values[0] if len(values) == 1 else [values[index] for index in range(len(values))]
    return params


def read_model_run(folder):
    """Return the parameters, the figures and the beats of a model run folder (params.txt and run.log)."""
    from benches import model_run

    folder = pathlib.Path(folder)
    for name in ("params.txt", "run.log"):
        if not (folder / name).is_file():
            raise BudgetError(f"{folder} holds no {name}")
    params = read_params(folder / "params.txt")
    try:
        figures, records = model_run.parse_output((folder / "run.log").read_text())
    except model_run.ModelRunError as error:
        raise BudgetError(f"{folder / 'run.log'}: {error}") from None
    beats = [(fields["msb"], fields["lsb"], fields["dqs_mode"], fields["clk_gate"])
             for kind, fields in records if kind == "beat"]
    if not beats:
        raise BudgetError(f"{folder / 'run.log'} holds no beats of a mission burst")
    return params, figures, beats


def main(argv=None):
    from benches import measure

    parser = argparse.ArgumentParser(description="Eye budget from a model run folder")
    parser.add_argument("folder", help="the model's run folder, with its params.txt and run.log")
    parser.add_argument("--supply-noise-mv", type=float, default=SUPPLY_NOISE_MV)
    parser.add_argument("--slicer-sigma-mv", type=float, nargs=3, metavar=("LOW", "MIDDLE", "HIGH"),
                        help=f"slicer offset sigma of each slicer (default: {SLICER_SIGMA_SOURCE})")
    parser.add_argument("--measured-mv", type=float, help="the lane's measured smallest eye, printed beside")
    args = parser.parse_args(argv)

    # Read the run and place the burst in the beats it sent
    try:
        params, figures, beats = read_model_run(args.folder)
    except (BudgetError, OSError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    symbols = measure.pam4_symbols(SYMBOLS)
    sigmas = dict(zip(EYES, args.slicer_sigma_mv)) if args.slicer_sigma_mv else None
    print(f"budget: {args.folder}, {len(beats)} beats", flush=True)
    try:
        first = measure.burst_start(beats, symbols)
        budget = eye_budget(params, figures, measure.beat_levels(beats), first, slicer_sigma_mv=sigmas,
                            slicer_source="command line", supply_noise_mv=args.supply_noise_mv,
                            strobe_modes=[mode for _, _, mode, _ in beats])
    except (BudgetError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    for line in table_lines(budget, args.measured_mv, "given on the command line"):
        print(f"budget: {line}")
    print(f"budget_eye_mv = {budget['budget_eye_mv']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

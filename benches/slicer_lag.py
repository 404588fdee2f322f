"""Slicer recovery lag for the lane model"""
import dataclasses
import math
import resource
import sys
import time
import types

import numpy as np
import scipy.optimize

from benches import characterise, slicer_overdrive as overdrive, spice
from benches.characterise import LEVEL_NAMES, VREF_MID_CODE

# Cases of the overdrive bench at the model's own Vrefs, far and near at each
# The pads start from the deck's operating point, which is an arbitrarily long hold, so the judged clock edge
# can be the second one; that keeps each deck near a third of the overdrive bench's length.
EDGE_INDEX = 1
# The span starts at the clock's crossing: at fast the high Vref's near lead is under 100 ps.
LEAD_SPAN = (0.0, 1.0e-9)
ROUNDS = 7
FAR_HIGH = overdrive.FAR_LOW
# The small step pins the stage's time constant: the two 35 mV leads alone leave it free along a line of time
# constants and clamps, and at 6 dB a long one with a small clamp closed the model's eye.
SMALL_MARGIN = overdrive.MARGINS[1]

# Fit check
# One step of the strobe delay line moves the trained instant by at most 16 ps (the line's largest step that
# its design allows), so a lead that the fitted model misses by more would move training by more than a step.
TOLERANCE_PS = 16.0

# The pad behind the deck's 60 Ohm source and 200 fF
PAD_RC_PS = 60.0 * 200e-15 * 1e12

# Model time grid: fine while the drive moves, coarse once it has settled, out to the window's end
FINE_PS = 1.0
COARSE_PS = 10.0
SETTLED_PS = 300.0
WINDOW_PS = 4000.0

# Fit search: a logarithmic grid of tau and clamp, narrowed around its best point a fixed number of times
TAU_SPAN_PS = (2.0, 3000.0)
CLAMP_SPAN_V = (5e-3, 2.0)
SEARCH_POINTS = 17
# The first grid is finer, because the stages that meet every lead lie in a narrow valley
FIRST_POINTS = 49
SEARCH_ROUNDS = 6
# The share of the tolerance that the fit leaves each 35 mV lead, and what it adds to a stage that misses by more
JUDGED_SHARE = 0.75
JUDGED_FIRST = 1.0e6
POLISH_STEPS = 300


def cases(vrefs, vddq):
    """Return each case as (name, Vref, start, end, the decision that the end must give).

    The low and middle Vrefs are stepped down from VDDQ and from 120 mV above, and the high Vref up from
    0.45 V and from 120 mV below, each to 35 mV past it. The small case steps from 120 mV away to 15 mV past.
    """
    found = []
    for level in LEVEL_NAMES:
        vref = vrefs[level]
        if level == "h":
            found += [(f"{level}_far", vref, FAR_HIGH, vref + overdrive.JUDGED_MARGIN, 1),
                      (f"{level}_near", vref, vref - overdrive.NEAR, vref + overdrive.JUDGED_MARGIN, 1),
                      (f"{level}_small", vref, vref - overdrive.NEAR, vref + SMALL_MARGIN, 1)]
        else:
            found += [(f"{level}_far", vref, vddq, vref - overdrive.JUDGED_MARGIN, 0),
                      (f"{level}_near", vref, vref + overdrive.NEAR, vref - overdrive.JUDGED_MARGIN, 0),
                      (f"{level}_small", vref, vref + overdrive.NEAR, vref - SMALL_MARGIN, 0)]
    return found


# First-stage model

def settle(time, drive, tau, clamp):
    """Return the output y of tau dy/dt = drive - y, held within +-clamp, on the drive's time grid.

    The drive is linear between its points, where the update is exact, and y starts settled on the first point.
    tau and clamp may be arrays of one shape, and the result is then one row of that shape a point.
    """
    tau, clamp = np.broadcast_arrays(np.asarray(tau, dtype=float), np.asarray(clamp, dtype=float))
    if tau.ndim == 0:
        return settle_one(time, drive, float(tau), float(clamp))
    output = np.empty((len(time),) + tau.shape)
    y = np.clip(np.full(tau.shape, drive[0]), -clamp, clamp)
    output[0] = y
    for k in range(1, len(time)):
        step = time[k] - time[k - 1]
        slope = (drive[k] - drive[k - 1]) / step
        decay = np.exp(-step / tau)
        y = drive[k] - slope * tau + (y - drive[k - 1] + slope * tau) * decay
        y = np.clip(y, -clamp, clamp)
        output[k] = y
    return output


def settle_one(time, drive, tau, clamp):
    """Return settle's output for one tau and clamp, on floats, which the fit's polish calls many times."""
    output = np.empty(len(time))
    y = min(max(float(drive[0]), -clamp), clamp)
    output[0] = y
    times, drives = [float(value) for value in time], [float(value) for value in drive]
    for k in range(1, len(times)):
        step = times[k] - times[k - 1]
        slope = (drives[k] - drives[k - 1]) / step
        y = drives[k] - slope * tau + (y - drives[k - 1] + slope * tau) * math.exp(-step / tau)
        y = min(max(y, -clamp), clamp)
        output[k] = y
    return output


def first_crossing(time, wave, rising, after=-math.inf):
    """Return the first time after `after` at which the wave crosses zero in the given sense, inf if never."""
    wave = np.asarray(wave, dtype=float)
    if wave.ndim == 1:
        wave = wave[:, None]
    signed = wave if rising else -wave
    late = (time > after)[:, None]
    ready = (signed[:-1] < 0) & (signed[1:] >= 0) & late[1:]
    found = np.full(wave.shape[1:], math.inf)
    any_crossing = ready.any(axis=0)
    index = np.argmax(ready, axis=0)
    columns = np.nonzero(any_crossing)[0]
    for column in columns:
        k = index[column]
        before, after_value = signed[k, column], signed[k + 1, column]
        found[column] = time[k] + (time[k + 1] - time[k]) * (-before) / (after_value - before)
    return found


def model_time():
    """Return the model's time grid in ps around a step at time 0."""
    fine = np.arange(-100.0, SETTLED_PS, FINE_PS)
    return np.concatenate([fine, np.arange(SETTLED_PS, WINDOW_PS + COARSE_PS, COARSE_PS)])


def step_wave(start, stop):
    """Return (time in ps, pad voltage) of the deck's step: 40 ps at the source, behind the pad's RC, with time 0
    at the pad's crossing of the step's middle."""
    width = overdrive.STEP_TIME * 1e12
    time = model_time()
    source = np.interp(time, [-width / 2, width / 2], [start, stop])
    pad = settle(time, source, PAD_RC_PS, math.inf)
    middle = first_crossing(time, pad - (start + stop) / 2, stop > start)[0]
    return time - middle, pad


def ramp_wave(start, stop):
    """Return (time in ps, pin voltage) of slicer_timing's ramp, settled at its start, with time 0 at its start."""
    time = model_time()
    return time, np.interp(time, [0.0, characterise.RAMP_PS], [start, stop])


def stage_delay(time, pin, vref, offset, tau, clamp, rising, after=-math.inf):
    """Return when the stage output on the pin's difference from vref crosses the offset, for each tau and clamp."""
    y = settle(time, pin - vref, tau, clamp) - offset
    return first_crossing(time, y.reshape(len(time), -1), rising, after).reshape(np.shape(y)[1:])


@dataclasses.dataclass
class Level:
    """One Vref's slicer: its trimmed offset, slicer_timing's decision delay and ramp ends, each case's start and
    end, and the leads measured from far, from near and on the small step."""
    vref: float
    offset: float
    delay_ps: float
    ramp: tuple
    far: tuple
    near: tuple
    small: tuple
    lead_far_ps: float
    lead_near_ps: float
    lead_small_ps: float

    def check(self, name):
        """Fail on a non-finite entry, a case or ramp that does not cross the trip, or a lead that is not positive."""
        entries = [self.vref, self.offset, self.delay_ps, *self.ramp, *self.far, *self.near, *self.small,
                   self.lead_far_ps, self.lead_near_ps, self.lead_small_ps]
        if len(entries) != 14 or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                         for value in entries):
            raise ValueError(f"slicer_lag {name}: entries must be finite numbers, two for a ramp or case: {self}")
        trip = self.vref + self.offset
        for case, (start, stop) in (("far", self.far), ("near", self.near), ("small", self.small),
                                    ("ramp", self.ramp)):
            if (start - trip) * (stop - trip) >= 0:
                raise ValueError(f"slicer_lag {name}: the {case} from {start} to {stop} V does not cross {trip} V")
        if min(self.lead_far_ps, self.lead_near_ps, self.lead_small_ps) <= 0:
            raise ValueError(f"slicer_lag {name}: leads must be positive, got {self.lead_far_ps}, "
                             f"{self.lead_near_ps} and {self.lead_small_ps} ps")


def model_leads(level, tau, clamp):
    """Return the stage's far, near and small leads, read instant and sampling delays on the rising and falling
    ramps, in ps, for one level and each tau and clamp.

    The read instant makes the stage's mean sampling delay over slicer_timing's rising and falling ramps equal
    to the measured decision delay, so the model keeps that delay. The ramps start settled, where the
    characterisation held its pin about 0.5 ns. A lead is the time from the pad's crossing of its step's
    middle to the clock's crossing when the stage output crosses the offset at the read instant.
    """
    trip = level.vref + level.offset
    lags = []
    for start, stop in (level.ramp, level.ramp[::-1]):
        time, pin = ramp_wave(start, stop)
        crossing = characterise.RAMP_PS * (trip - start) / (stop - start)
        lags.append(stage_delay(time, pin, level.vref, level.offset, tau, clamp, stop > start) - crossing)
    with np.errstate(invalid="ignore"):
        read = level.delay_ps + (lags[0] + lags[1]) / 2
        leads = []
        for start, stop in (level.far, level.near, level.small):
            time, pad = step_wave(start, stop)
            leads.append(stage_delay(time, pad, level.vref, level.offset, tau, clamp, stop > start, after=-100.0)
                         - read)
        return leads[0], leads[1], leads[2], read, read - lags[0], read - lags[1]


@dataclasses.dataclass
class Stage:
    """One level's fitted first stage and what it gives in the fitted cases, in ps and V."""
    tau_ps: float
    clamp_v: float
    read_ps: float
    lead_far_ps: float
    lead_near_ps: float
    lead_small_ps: float
    rising_ps: float
    falling_ps: float


def fit_level(name, level):
    """Return the Stage fitted to one level's leads.

    The fit takes the stage nearest all three leads among those that meet each 35 mV lead within three quarters of
    the tolerance, and the stage nearest the two 35 mV leads where none does.
    """
    level.check(name)
    measured = np.array([level.lead_far_ps, level.lead_near_ps, level.lead_small_ps])

    def misses(logs):
        far, near, small = model_leads(level, np.exp(logs[0]), np.exp(logs[1]))[:3]
        judged = np.maximum(np.abs(far - measured[0]), np.abs(near - measured[1]))
        every = np.sqrt((far - measured[0]) ** 2 + (near - measured[1]) ** 2 + (small - measured[2]) ** 2)
        found = np.where(judged <= JUDGED_SHARE * TOLERANCE_PS, every, JUDGED_FIRST + judged)
        return np.where(np.isfinite(found), found, math.inf)

    # Search a logarithmic grid, narrowing it around its best point
    low, high = np.log([TAU_SPAN_PS[0], CLAMP_SPAN_V[0]]), np.log([TAU_SPAN_PS[1], CLAMP_SPAN_V[1]])
    bounds = low.copy(), high.copy()
    for round_index in range(SEARCH_ROUNDS):
        points = FIRST_POINTS if round_index == 0 else SEARCH_POINTS
        axes = [np.linspace(low[k], high[k], points) for k in range(2)]
        logs = np.meshgrid(*axes, indexing="ij")
        grid = misses(logs)
        best = np.unravel_index(np.argmin(grid), grid.shape)
        if not math.isfinite(grid[best]):
            raise ValueError(f"slicer_lag {name}: no stage in the search crosses in both cases")
        spacing = (high - low) / (points - 1)
        centre = np.array([logs[0][best], logs[1][best]])
        low, high = np.maximum(centre - 2 * spacing, bounds[0]), np.minimum(centre + 2 * spacing, bounds[1])

    # Polish the grid's best point, because the three leads' valley runs across the grid's axes
    polished = scipy.optimize.minimize(lambda logs: float(np.ravel(misses(np.clip(logs, *bounds)))[0]), centre,
                                       method="Nelder-Mead", options={"xatol": 1e-4, "fatol": 1e-3,
                                                                      "maxiter": POLISH_STEPS})
    if polished.fun < float(np.ravel(misses(centre))[0]):
        centre = np.clip(polished.x, *bounds)
    tau, clamp = (math.exp(value) for value in centre)
    far, near, small, read, rising, falling = (float(np.ravel(value)[0]) for value in model_leads(level, tau, clamp))
    return Stage(tau, clamp, read, far, near, small, rising, falling)


def worst_miss(rows):
    """Return (name, miss in ps) of the row whose model lead misses its measured lead most.

    Each row is (name, measured ps, model ps); a model lead that is not finite is the worst of all.
    """
    rows = list(rows)
    if not rows:
        raise ValueError("slicer_lag: no leads to compare")
    worst = None
    for name, measured, model in rows:
        miss = abs(model - measured) if math.isfinite(model) and math.isfinite(measured) else math.inf
        if worst is None or miss > worst[1]:
            worst = (name, miss)
    return worst


def fit(levels):
    """Return the model's stage parameters for every level, failing if a fitted lead misses by over TOLERANCE_PS.

    levels maps h, m and l to their Level.
    """
    missing = [name for name in LEVEL_NAMES if name not in levels]
    if missing:
        raise ValueError(f"slicer_lag: no level {', '.join(missing)}")
    params, rows = {}, []
    for name in LEVEL_NAMES:
        level = levels[name]
        stage = fit_level(name, level)
        params[f"slicer_tau_{name}_ps"] = stage.tau_ps
        params[f"slicer_clamp_{name}_v"] = stage.clamp_v
        params[f"slicer_read_{name}_ps"] = stage.read_ps
        print(f"slicer_lag_{name}: tau {stage.tau_ps:.1f} ps, clamp {stage.clamp_v * 1e3:.1f} mV, read "
              f"{stage.read_ps:.1f} ps after the clock's crossing; on the characterisation's ramps it samples "
              f"rising data at {stage.rising_ps:.1f} ps and falling data at {stage.falling_ps:.1f} ps, "
              f"mean {level.delay_ps:.1f} ps as measured", flush=True)
        for case, measured, model in (("far", level.lead_far_ps, stage.lead_far_ps),
                                      ("near", level.lead_near_ps, stage.lead_near_ps)):
            print(f"slicer_lag_{name}_{case}: lead measured {measured:.1f} ps, model {model:.1f} ps, "
                  f"miss {model - measured:+.1f} ps", flush=True)
            rows.append((f"{name}_{case}", measured, model))
        print(f"slicer_lag_{name}_small: lead measured {level.lead_small_ps:.1f} ps, model {stage.lead_small_ps:.1f} "
              f"ps, miss {stage.lead_small_ps - level.lead_small_ps:+.1f} ps (fitted, not judged)", flush=True)
    case, miss = worst_miss(rows)
    print(f"slicer_lag_worst_miss_ps = {miss:.1f} ({case}, limit {TOLERANCE_PS:.0f} ps)", flush=True)
    if not miss <= TOLERANCE_PS:
        raise RuntimeError(f"slicer_lag: the fitted stage misses the {case} lead by {miss:.1f} ps, "
                           f"more than {TOLERANCE_PS:.0f} ps")
    return params


# Leads on transistors

def cpu_minutes():
    """Return the CPU time of this process and its finished children in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def measured_leads(context, steps):
    """Return each case's lead in s, bisected in lockstep on one deck for ROUNDS rounds.

    Each round tries the middle of every bracket of measured leads, less the case's own offset between the tried
    and the measured lead from the round before (the clock buffer and the pad's RC). A final bracket that still
    touches an end of LEAD_SPAN means the span did not hold the lead, and fails.
    """
    low, high = np.full(len(steps), LEAD_SPAN[0]), np.full(len(steps), LEAD_SPAN[1])
    shift = np.zeros(len(steps))
    for index in range(ROUNDS):
        tries = (low + high) / 2 - shift
        leads, _, right, unsettled = overdrive.run_round(context, steps, tries, f"round{index + 1}", EDGE_INDEX,
                                                           hold=0.0)
        shift = leads - tries
        low, high = overdrive.narrow_leads(low, high, leads, right)
        print(f"slicer_lag: round {index + 1} of {ROUNDS}, brackets up to {np.max(high - low) * 1e12:.1f} ps wide, "
              f"{unsettled} slicers still resolving when read", flush=True)
    stuck = (low <= LEAD_SPAN[0]) | (high >= LEAD_SPAN[1])
    if np.any(stuck):
        names = ", ".join(step[0] for step, flag in zip(steps, stuck) if flag)
        raise RuntimeError(f"slicer_lag: no lead between {LEAD_SPAN[0] * 1e12:.0f} and {LEAD_SPAN[1] * 1e12:.0f} ps "
                           f"for {names}")
    return (low + high) / 2


def slicer_lag(ctx, levels, timing):
    """Return the model's first-stage parameters, fitted to the leads from far and near and the small step's lead at
    the three Vrefs.

    levels holds the Vref tables (vref_levels), timing the decision delays and trim tables of slicer_timing and
    slicer_trim. The slicers sit at the middle trim code on each level's Vref at its middle code.
    """
    start = time.monotonic()
    vrefs = {name: levels[f"vref_{name}"][VREF_MID_CODE] for name in LEVEL_NAMES}
    steps = cases(vrefs, ctx.vddq)
    print(f"slicer_lag: {len(steps)} slicers on one deck, trim code {spice.TRIM_MID}, Vref at code {VREF_MID_CODE} "
          + ", ".join(f"{name} {value:.4f} V" for name, value in vrefs.items())
          + f", {overdrive.JUDGED_MARGIN * 1e3:.0f} mV past each from far and near and "
          f"{SMALL_MARGIN * 1e3:.0f} mV past from near", flush=True)
    context = types.SimpleNamespace(folder=ctx.folder / "slicer_lag", vdd=ctx.vdd,
                                    head=lambda title: "\n".join(characterise.front(ctx, title)[:3]) + "\n")
    leads = dict(zip((step[0] for step in steps), measured_leads(context, steps) * 1e12))
    cases_by_name = {step[0]: step for step in steps}

    # Describe each level for the fit
    found = {}
    for name in LEVEL_NAMES:
        far, near, small = (cases_by_name[f"{name}_{case}"] for case in ("far", "near", "small"))
        found[name] = Level(vref=vrefs[name],
                            offset=timing[f"slicer_off0_r{name}"] + spice.TRIM_MID * timing[f"slicer_step_r{name}"],
                            delay_ps=timing["slicer_delays_ps"][name], ramp=(0.4 * ctx.vddq, ctx.vddq),
                            far=(far[2], far[3]), near=(near[2], near[3]), small=(small[2], small[3]),
                            lead_far_ps=leads[f"{name}_far"], lead_near_ps=leads[f"{name}_near"],
                            lead_small_ps=leads[f"{name}_small"])
        print(f"slicer_lag_{name}: lag {leads[f'{name}_far'] - leads[f'{name}_near']:.1f} ps", flush=True)
    params = fit(found)
    print(f"slicer_lag: {ROUNDS} decks and the fit took {(time.monotonic() - start) / 60:.2f} minutes on the wall",
          flush=True)
    return params


def main():
    found = spice.bench_context("slicer_lag", ["slicer", "clk_buf", "vref_dac"])
    ctx = characterise.Context(found.header, found.netlist, found.folder, found.corner, found.vdd, found.vddq)
    levels = characterise.vref_levels(ctx)
    timing = characterise.slicer_timing(ctx, levels)
    timing.update(characterise.slicer_trim(ctx, levels))
    try:
        params = slicer_lag(ctx, levels, timing)
    except (RuntimeError, ValueError) as error:
        print(f"slicer_lag failed: {error}", file=sys.stderr)
        return 1
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_minutes: {cpu_minutes():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

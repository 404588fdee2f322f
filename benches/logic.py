"""Logic bench: plaq_ctrl cases around the model with synthetic parameters

Run from the project root as python3 -m benches.logic.
"""
import concurrent.futures
import os
import pathlib
import sys
import threading

import numpy as np

from benches import characterise, model_run, slicer_lag

ROOT = pathlib.Path(__file__).resolve().parent.parent
# Fourteen cases follow the normal one, so seven workers take them in two rounds
WORKERS = 7
ZQCL_BUDGET = 256
PRINT_LOCK = threading.Lock()

# Slicer trim tables of the offset cases, (offset at code 0, step) in V
# Trips lie at codes 3.2, 9.5, 16.05, 20.95, 27.7 and 0.45, in both halves of a step and between codes 0 and 1.
OFFSET_TABLES = {"rh": (-3.2 * 2.8e-3, 2.8e-3), "rm": (-9.5 * 3.0e-3, 3.0e-3), "rl": (-16.05 * 3.1e-3, 3.1e-3),
                 "fh": (-20.95 * 2.9e-3, 2.9e-3), "fm": (-27.7 * 3.3e-3, 3.3e-3), "fl": (-0.45 * 3.2e-3, 3.2e-3)}
# rh reads ones at every code and fl only up to code 30, fh zeros at code 0; rm trips between
# codes 0 and 1, rl between 30 and 31
OFFSET_END_TABLES = {"rh": (-120e-3, 3e-3), "rm": (-1.5e-3, 3e-3), "rl": (-91.5e-3, 3e-3),
                     "fh": (5e-3, 3e-3), "fm": (-46.5e-3, 3e-3), "fl": (-95e-3, 3e-3)}
# The strobe waits this long for its pre-drivers, so no decision comes back
NO_STROBE_SETTLE_NS = 1.0e6
# A decision word that opens this soon after clk rises leaves the first counted word of a compare the
# least settling time the logic allows, 0.6 ns above the model's one word clock
EARLY_WORD_PS = 700.0
WORD_PS = 10000.0
# Low first stage of the lag case, slow enough to read a level 0 after a long level 3 about 0.2 UI late, with its
# clamp between the overdrive of levels 0 and 1 and that of level 3
# A level 0 after level 1 comes about 100 ps late as well. The pin reaches the low Vref on the step's slow tail,
# long after the clamp has let go, so a first-order stage lags it by nearly its time constant whatever came before.
LAG_TAU_PS = 100.0
LAG_CLAMP_V = 0.3
# Level targets move by these quarter codes per half step of L0, as in level_trim
PAIR_SHIFT = 2
QUAD_SHIFT = 1
# Lane pull-ups this much weaker than the replicas put the ZQ code's L1 0.6 code below the pair's target relative
# to L0, and the pair's swaps on codes 10 and 9, whose mean the first-cut trim rounded up past the target
HALF_STEP_PULL_UP = 0.93


def table(figures, prefix, count):
    """Return figures prefix_0 .. prefix_{count-1} as a list."""
    return [figures[f"{prefix}_{code}"] for code in range(count)]


def largest(codes, weak):
    """Return the largest code whose node is still weak, 0 when none is."""
    found = [code for code in codes if weak(code)]
    return max(found) if found else 0


def mean_towards_first(first, second):
    """Mean of two codes, a half rounded towards the first."""
    total = first + second
    if total % 2 == 0:
        return total // 2
    return (total - 1) // 2 if first < second else (total + 1) // 2


def expected_zq(figures):
    """Return the p-code and n-code that the search semantics give on the model's tables."""
    pins = table(figures, "zq_pin", 16)
    tap, offset = figures["ref_t50"], figures["zq_off_t50"]
    pcode = largest(range(16), lambda code: pins[code] - tap + offset <= 0.0)
    ncal = table(figures, "ncal", 16)
    result = largest(range(16), lambda code: ncal[code] - tap + offset > 0.0)
    ncode = result + 1 if 0 < result < 15 else result
    return pcode, ncode


def swap_searches(figures, name, tap, offset, count):
    """Return the swap 0 and swap 1 search results on one level table."""
    levels = table(figures, name, count)
    swap0 = largest(range(count), lambda code: levels[code] - tap + offset <= 0.0)
    swap1 = largest(range(count), lambda code: tap - levels[code] + offset > 0.0)
    return swap0, swap1


def termination_half(first, second):
    """Return the side, in half steps, on which the kept termination code leaves L0: -1, 0 or +1."""
    if (first + second) % 2 == 0:
        return 0
    return 1 if first > second else -1


def nearest_level_code(first, second, shift, half, pcode):
    """Return the p-code nearest the level's target from both swaps and L0's half step, a tie on the ZQ side."""
    quarters = max(0, 2 * (first + second) + shift * half)
    low, rest = divmod(quarters, 4)
    if rest < 2:
        return low
    if rest > 2:
        return low + 1
    return low + 1 if pcode > low else low


def expected_trim(figures):
    """Return the termination, quad and pair codes that the level trim gives on the model's tables."""
    first, second = swap_searches(figures, "level0_tcode", figures["ref_t40"], figures["zq_off_t40"], 32)
    half = termination_half(first, second)
    codes = {"tcode": mean_towards_first(first, second)}
    for group, name, tap, shift in (("quad", "level2_quad", "t80", QUAD_SHIFT), ("pair", "level1_pair", "t60", PAIR_SHIFT)):
        found = swap_searches(figures, name, figures[f"ref_{tap}"], figures[f"zq_off_{tap}"], 16)
        codes[group] = nearest_level_code(*found, shift, half, figures["trim_pcode"])
    return codes


def absolute_trim(figures):
    """Return the quad and pair codes of the first-cut trim, each the rounded mean of its swaps."""
    codes = {}
    for group, name, tap in (("quad", "level2_quad", "t80"), ("pair", "level1_pair", "t60")):
        codes[group] = mean_towards_first(*swap_searches(figures, name, figures[f"ref_{tap}"], figures[f"zq_off_{tap}"], 16))
    return codes


def trim_rlm(figures, vddq, quad, pair):
    """Return the RLM of the model's near-pad levels at the trimmed termination code and the given p-codes."""
    levels = [figures[f"level0_tcode_{figures['trim_tcode']}"], figures[f"level1_pair_{pair}"],
              figures[f"level2_quad_{quad}"], vddq]
    return characterise.rlm(levels)


def first_complete_run(trace):
    """Return (start, end) of the first error-free run with a failing code on each side, or None."""
    passes = dict(trace)
    codes = sorted(passes)
    start = None
    for code in codes:
        if passes[code] and start is None and code > codes[0] and not passes.get(code - 1, True):
            start = code
        if start is not None and not passes[code]:
            return start, code - 1
    return None


def opening_edge(trace):
    """Return the first passing code that follows a failing one, or None."""
    for (_, before), (code, good) in zip(trace, trace[1:]):
        if good and not before:
            return code
    return None


def level_voltage(params, level):
    """Return the pin voltage that trim aims a PAM4 level at, 0.4 VDDQ for level 0 up to VDDQ for level 3."""
    return params["vddq"] * (0.4 + 0.2 * level)


def first_right_read(params, history, vref, offset=0.0):
    """Return the earliest clock crossing, in ps after the launch, at which the low slicer reads a level 0 right.

    The level 0 follows the history level held long enough for the step's tail to die out (20 ns of idle
    level 3, for instance). The pin follows the model's step, the low first stage follows tau dy/dt = x - y
    with |y| <= clamp from settled on the history, and the slicer reads y at its read instant.
    """
    time = params["step_ps"] * np.arange(len(params["step"]))
    start, end = level_voltage(params, history), level_voltage(params, 0)
    pin = start + (end - start) * np.asarray(params["step"], dtype=float)
    stage = slicer_lag.settle(time, pin - vref, params["slicer_tau_l_ps"], params["slicer_clamp_l_v"])
    crossing = slicer_lag.first_crossing(time, stage - offset, rising=False)[0]
    return crossing - params["slicer_read_l_ps"]


def low_slicer_lag(params, reference, history, vref, offset=0.0):
    """Return how much later, in ps, the low slicer of params first reads a level 0 after the history level
    than the low slicer of reference does."""
    return first_right_read(params, history, vref, offset) - first_right_read(reference, history, vref, offset)


def first_sweep_vref_l(records):
    """Return the low Vref code of the first training segment, or None."""
    for kind, fields in records:
        if kind == "segment" and fields["phase"] == "train":
            return fields["vl"]
    return None


def pass_window(trace):
    """Return (first, last) passing code of a Vref sweep, or None."""
    passing = [code for code, good in trace if good]
    return (min(passing), max(passing)) if passing else None


class Case:
    """One case: its expectation and the checks that decide it."""

    def __init__(self, name, expectation):
        self.name, self.expectation, self.misses = name, expectation, []

    def check(self, condition, text):
        if not condition:
            self.misses.append(text)

    def line(self):
        verdict = "pass" if not self.misses else "fail: " + "; ".join(self.misses)
        return f"case {self.name}: {self.expectation} -> {verdict}"


def expected_offsets(params):
    """Return ({slicer: code}, range flag) that the offset search gives on a parameter set's trim tables."""
    found = {name: model_run.expected_offset_code(params[f"slicer_off0_{name}"], params[f"slicer_step_{name}"])
             for name in model_run.SLICERS}
    return {name: code for name, (code, _) in found.items()}, int(any(end for _, end in found.values()))


def check_offsets(case, figures, params, prefix="offset_"):
    codes, flag = expected_offsets(params)
    found = {name: figures.get(f"{prefix}ocode_{name}") for name in model_run.SLICERS}
    case.check(found == codes, f"codes {found}, the tables give {codes}")
    case.check(figures.get(f"{prefix}slicer_range_flag") == flag,
               f"slicer range flag {figures.get(f'{prefix}slicer_range_flag')}, the tables give {flag}")
    case.check(figures.get("offset_ended") == 1 and figures.get("offset_train_flag") == 0,
               "the search did not end with decisions")
    case.check(figures.get("offset_state") == 3, f"state {figures.get('offset_state')} after the search")


def run_case(folder, image, name, params):
    with PRINT_LOCK:
        print(f"logic: running case {name}", flush=True)
    result = model_run.simulate(image, folder / name, params, plusargs=[f"+case={name}"])
    with PRINT_LOCK:
        print(f"logic: case {name} simulated", flush=True)
    return result


def check_zq_codes(case, figures):
    pcode, ncode = expected_zq(figures)
    case.check(figures["zqcl_pcode"] == pcode, f"pcode {figures['zqcl_pcode']}, search gives {pcode}")
    case.check(figures["zqcl_ncode"] == ncode, f"ncode {figures['zqcl_ncode']}, search gives {ncode}")


def check_trim(case, figures):
    codes = expected_trim(figures)
    case.check(figures["trim_tcode"] == codes["tcode"], f"tcode {figures['trim_tcode']}, searches give {codes['tcode']}")
    for group in ("quad", "pair"):
        found = figures[f"trim_pcode_{group}"]
        case.check(found == codes[group], f"{group} code {found}, searches give {codes[group]}")


def check_training(case, figures, trace):
    run = first_complete_run(trace["delay_trace"])
    case.check(run is not None, "no complete error-free run in the bench's middle-slicer delay trace")
    if run:
        # Judge the last sweep inside the first sweep's run only: the logic compares every symbol at the
        # slip measured there, while the bench compares each decision with the symbol at the pin, so the
        # bench also passes codes in the eyes one UI either side.
        kept = [(code, good and run[0] <= code <= run[1]) for code, good in trace["delay_all_trace"]]
        final = first_complete_run(kept)
        case.check(final is not None, "no complete error-free run in the bench's all-slicer delay trace")
        if final:
            centre = (final[0] + final[1]) / 2
            case.check(abs(figures["dly_code"] - centre) <= 1,
                       f"dly_code {figures['dly_code']}, first complete all-slicer run {final[0]}..{final[1]} "
                       f"inside the middle slicer's run {run[0]}..{run[1]}")
    for name in ("vref_h", "vref_m", "vref_l"):
        window = pass_window(trace[f"{name}_trace"])
        case.check(window is not None, f"{name} sweep has no passing code in the bench's trace")
        if window:
            centre = (window[0] + window[1]) / 2
            case.check(abs(figures[f"{name}_code"] - centre) <= 1,
                       f"{name} code {figures[f'{name}_code']}, window {window[0]}..{window[1]}")
    case.check(figures["train_flag"] == 0, "train_flag set")
    case.check(figures["train_done"] == 1, "train_done not set")


def check_burst(case, figures):
    case.check(figures.get("burst_completed") == 1, "mission burst did not complete")
    if figures.get("burst_completed") == 1:
        case.check(figures["symbol_errors"] == 0, f"{figures['symbol_errors']} symbol errors in 127")
        case.check(figures["wake_first_word_errors"] == 0, "first word after the wake has errors")


def trace_of(records):
    trace = model_run.training_trace(records)
    return {"delay_trace": trace["delay"], "delay_all_trace": trace["delay_all"],
            "first_zero_trace": trace["first_zero"], "all_first_zero_trace": trace["all_first_zero"],
            "vref_h_trace": trace["vref_h"], "vref_m_trace": trace["vref_m"], "vref_l_trace": trace["vref_l"]}


def pull_up_scale_for(params, code, target):
    """Return the pull-up scale that puts the ZQ pin at target volts at one code."""
    vddq, rext = params["vddq"], params["rext_ohm"]
    table_values = params[f"zq1_pu_{code}"]

    def pin(scale):
        return float(model_run._balance(lambda v: scale * model_run._iv(table_values, vddq, v) - v / rext, 0.0, vddq))
    low, high = 0.5, 2.0
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if pin(middle) < target else (low, middle)
    return 0.5 * (low + high)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logic: building in {folder}", flush=True)
    image = model_run.compile_bench("logic_tb", folder / "build")
    nominal = model_run.synthetic_params()
    results = {}

    # Normal case first, because the shifted strobe cases start from its delay trace
    results["normal"] = run_case(folder, image, "normal", nominal)
    normal_trace = trace_of(results["normal"][1])
    delay_step = nominal["strobe_r_ps"][1] - nominal["strobe_r_ps"][0]
    normal_run = first_complete_run(normal_trace["delay_trace"])
    if normal_run is None:
        raise RuntimeError("the normal case has no complete run, so the strobe cases cannot be placed")
    opening_ps = (normal_run[0] - 0.5) * delay_step
    early_shift_ps = (EARLY_WORD_PS - results["normal"][0]["offset_word_phase_ps"]) % WORD_PS

    # Case parameters
    pins = model_run.synthetic_zq_pins(nominal)
    step = pins[8] - pins[7]
    weak_scale = pull_up_scale_for(nominal, 0, nominal["ref_t50"] + 0.004)
    below_scale = pull_up_scale_for(nominal, 8, nominal["vddq"] / 2 + 0.1 * step)
    variants = {
        "open_ref": model_run.synthetic_params(rext_ohm=1.0e9),
        "shorted_ref": model_run.synthetic_params(rext_ohm=1.0e-3),
        "open_after_zqcl": nominal,
        "weak_end": model_run.synthetic_params(pull_up_scale=weak_scale),
        "just_below": model_run.synthetic_params(pull_up_scale=below_scale),
        "window_before_zero": model_run.synthetic_params(strobe_shift_ps=opening_ps + 0.03 * nominal["ui_ps"]),
        "two_runs": model_run.synthetic_params(strobe_shift_ps=opening_ps - 8 * delay_step),
        "wake_during_training": nominal,
        "offset_tables": model_run.synthetic_params(slicer_tables=OFFSET_TABLES),
        "offset_ends": model_run.synthetic_params(slicer_tables=OFFSET_END_TABLES),
        "offset_no_decisions": {**nominal, "settle_ns": NO_STROBE_SETTLE_NS},
        "offset_early_words": model_run.synthetic_params(strobe_shift_ps=early_shift_ps),
        "low_slicer_lag": {**nominal, "slicer_tau_l_ps": LAG_TAU_PS, "slicer_clamp_l_v": LAG_CLAMP_V},
        "level_half_step": {**nominal, **{f"{group}_pu_{code}": [HALF_STEP_PULL_UP * value for value in
                                                                 nominal[f"{group}_pu_{code}"]]
                                          for group in ("quad", "pair") for code in range(16)}},
    }
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_case, folder, image, name, params) for name, params in variants.items()}
        for name, future in futures.items():
            results[name] = future.result()
    figures = {name: result[0] for name, result in results.items()}
    traces = {name: trace_of(result[1]) for name, result in results.items()}
    cases = []

    # Normal calibration and training
    normal = figures["normal"]
    case = Case("normal", "ZQCL and level trim end on the codes the search gives on the model, training on the "
                "Vref window centres and the centre of the first complete run on all three slicers, no flag, "
                "error-free burst")
    check_zq_codes(case, normal)
    check_trim(case, normal)
    check_offsets(case, normal, nominal)
    check_offsets(case, normal, nominal, prefix="")
    check_training(case, normal, traces["normal"])
    case.check(normal["timeout_flag"] == 0 and normal["range_flag"] == 0, "timeout or range flag set")
    check_burst(case, normal)
    cases.append(case)

    # Offset search on known tables
    for name, text in (("offset_tables", "the slicer offset search keeps the code just below each trip, "
                        "its offset within one step under zero, and sets no flag, also for code 0"),
                       ("offset_ends", "a slicer offset past the top or the bottom of the trim keeps the end "
                        "code and sets the slicer range flag, a trip between codes 0 and 1 keeps code 0")):
        result, params = figures[name], variants[name]
        case = Case(name, text)
        check_offsets(case, result, params)
        for slicer in model_run.SLICERS:
            first, step = params[f"slicer_off0_{slicer}"], params[f"slicer_step_{slicer}"]
            code = result.get(f"offset_ocode_{slicer}", -1)
            inside = -step <= first + step * code < 0.0
            if name == "offset_tables":
                case.check(inside, f"{slicer} at code {code} sits {(first + step * code) * 1e3:.2f} mV off")
        if name == "offset_ends":
            case.check(result.get("offset_slicer_range_flag") == 1, "no slicer range flag")
        cases.append(case)

    # Offset search with its decision words opening just after the word clock
    result = figures["offset_early_words"]
    case = Case("offset_early_words", "with each decision word opening just after the word clock, every counted "
                "decision still comes a word clock after its trim code changed, and the codes are those of the "
                "normal case")
    phase = result.get("offset_word_phase_ps", -1.0)
    case.check(EARLY_WORD_PS - 1.0 < phase < EARLY_WORD_PS + 1.0, f"case did not plant the framing ({phase} ps)")
    check_offsets(case, result, nominal)
    cases.append(case)

    # Offset search with no decisions
    result = figures["offset_no_decisions"]
    case = Case("offset_no_decisions", "a slicer offset search that gets no decisions sets the training flag, "
                "keeps every trim code and ends")
    case.check(result.get("offset_ended") == 1, "the search did not end")
    case.check(result.get("offset_train_flag") == 1, "no training flag")
    case.check(all(result.get(f"offset_ocode_{name}") == 16 for name in model_run.SLICERS), "a trim code moved")
    case.check(result.get("offset_slicer_range_flag") == 0, "slicer range flag set")
    cases.append(case)

    # Open and shorted reference
    for name, text in (("open_ref", "open"), ("shorted_ref", "shorted")):
        result = figures[name]
        case = Case(name, f"{text} reference resistor ends ZQCL in timeout_flag within the budget, codes kept")
        case.check(result["zqcl_timeout_flag"] == 1, "no timeout_flag")
        case.check(result["zqcl_pcode"] == result["reset_pcode"] and result["zqcl_ncode"] == result["reset_ncode"],
                   f"codes {result['zqcl_pcode']}/{result['zqcl_ncode']}, before {result['reset_pcode']}/{result['reset_ncode']}")
        case.check(result["zqcl_clocks"] <= ZQCL_BUDGET + 8, f"ZQCL took {result['zqcl_clocks']} clocks")
        cases.append(case)

    # L0 half a step off its target, where the first-cut trim lowered RLM
    result = figures["level_half_step"]
    case = Case("level_half_step", "with L0 kept half a termination step low, the level trim aims L1 and L2 from L0 "
                "and keeps RLM at or above that of the ZQ codes, where the first-cut trim lowered it")
    first, second = swap_searches(result, "level0_tcode", result["ref_t40"], result["zq_off_t40"], 32)
    old = absolute_trim(result)
    vddq = nominal["vddq"]
    untrimmed = trim_rlm(result, vddq, result["trim_pcode"], result["trim_pcode"])
    trimmed = trim_rlm(result, vddq, result["trim_pcode_quad"], result["trim_pcode_pair"])
    first_cut = trim_rlm(result, vddq, old["quad"], old["pair"])
    print(f"logic: level_half_step: termination swaps {first} and {second}, RLM {trimmed:.4f} trimmed, "
          f"{untrimmed:.4f} at the ZQ codes, {first_cut:.4f} with the first-cut trim's codes {old}", flush=True)
    case.check(termination_half(first, second) != 0 and first_cut < untrimmed,
               f"case did not plant a first-cut loss (RLM {first_cut:.4f} against {untrimmed:.4f})")
    check_trim(case, result)
    case.check(trimmed >= untrimmed, f"RLM {trimmed:.4f} trimmed, {untrimmed:.4f} at the ZQ codes")
    cases.append(case)

    # Resistor opening after ZQCL
    result = figures["open_after_zqcl"]
    case = Case("open_after_zqcl", "ZQCS with the resistor opened sets timeout_flag and holds the codes")
    case.check(result["zqcs_timeout_flag"] == 1, "no timeout_flag")
    case.check(result["zqcs_pcode"] == result["pcode"] and result["zqcs_ncode"] == result["ncode"], "codes moved")
    case.check(result["zqcs_clocks"] > 0, "ZQCS did not run")
    cases.append(case)

    # ZQCS with nothing drifted
    case = Case("zqcs_hold", "ZQCS with nothing drifted holds every code and sets no flag")
    case.check(all(normal[f"zqcs_{name}"] == normal[name] for name in ("pcode", "ncode", "pcode_quad", "pcode_pair", "tcode")),
               "a code moved")
    case.check(normal["zqcs_timeout_flag"] == 0, "timeout_flag set")
    case.check(normal["zqcs_clocks"] > 0, "ZQCS did not run")
    cases.append(case)

    # Crossing past the weak end
    result = figures["weak_end"]
    case = Case("weak_end", "pull-up crossing past code 0 keeps code 0 with range_flag and no timeout")
    case.check(table(result, "zq_pin", 16)[0] + result["zq_off_t50"] > result["ref_t50"], "case did not plant code 0 above t50")
    case.check(result["zqcl_pcode"] == 0, f"pcode {result['zqcl_pcode']}")
    case.check(result["zqcl_range_flag"] == 1, "no range_flag")
    case.check(result["zqcl_timeout_flag"] == 0, "timeout_flag set")
    cases.append(case)

    # Crossing just below a code
    result = figures["just_below"]
    pins = table(result, "zq_pin", 16)
    half = nominal["vddq"] / 2
    nearest = min(range(16), key=lambda code: abs(pins[code] - half))
    case = Case("just_below", "ZQ pin crossing VDDQ/2 just below code 8 ends on code 8, the nearest")
    planted = 0.0 < pins[8] - half < 0.3 * (pins[8] - pins[7])
    case.check(planted, f"case did not plant the crossing (pin at code 8 {pins[8]:.4f} V)")
    case.check(result["zqcl_pcode"] == nearest == 8, f"pcode {result['zqcl_pcode']}, nearest {nearest}")
    cases.append(case)

    # Window opening just before delay code 0
    result = figures["window_before_zero"]
    trace = traces["window_before_zero"]["delay_trace"]
    case = Case("window_before_zero", "a window open at delay code 0 is skipped, training takes the next complete run")
    case.check(bool(trace) and trace[0][1], "case did not plant a pass at code 0")
    check_training(case, result, traces["window_before_zero"])
    check_burst(case, result)
    cases.append(case)

    # Two complete runs in range
    result = figures["two_runs"]
    trace = traces["two_runs"]["delay_trace"]
    case = Case("two_runs", "with two complete runs in range the first one's centre is kept, not their joint centre")
    first = first_complete_run(trace)
    later = first_complete_run([(code, good) for code, good in trace if first and code > first[1] + 1]) if first else None
    case.check(later is not None, "case did not plant two complete runs")
    check_training(case, result, traces["two_runs"])
    check_burst(case, result)
    cases.append(case)

    # Low first stage recovering late after a long level-3 history
    params, result, trace = variants["low_slicer_lag"], figures["low_slicer_lag"], traces["low_slicer_lag"]
    codes, _ = expected_offsets(nominal)
    offset = nominal["slicer_off0_rl"] + nominal["slicer_step_rl"] * codes["rl"]
    first_code = first_sweep_vref_l(results["low_slicer_lag"][1])
    lag = {}
    for sweep, code in (("first", first_code), ("last", result.get("vref_l_code"))):
        if code is not None:
            vref = nominal["vref_l"][code]
            lag[sweep] = low_slicer_lag(params, nominal, 3, vref, offset)
            near = low_slicer_lag(params, nominal, 1, vref, offset)
            print(f"logic: low_slicer_lag at low Vref code {code} in the {sweep} delay sweep: a level 0 after 20 ns "
                  f"of level 3 is read right {lag[sweep]:.1f} ps ({lag[sweep] / nominal['ui_ps']:.3f} UI) later "
                  f"than on the nominal stage, one after level 1 {near:.1f} ps later", flush=True)
    case = Case("low_slicer_lag", f"a low first stage of {LAG_TAU_PS:.0f} ps and {LAG_CLAMP_V} V moves the first "
                "level 0 after idle's opening in the first sweep by its lag and leaves that symbol under half the lag "
                "of margin at the first sweep's centre, and training ends inside the window that holds it, at least "
                "half the lag from its opening, with no flag and an error-free burst")
    case.check(set(lag) == {"first", "last"}, f"no low Vref code for a delay sweep ({first_code}, "
               f"{result.get('vref_l_code')})")
    normal_opening = opening_edge(traces["normal"]["first_zero_trace"])
    lagged_opening = opening_edge(trace["first_zero_trace"])
    print(f"logic: low_slicer_lag: the first level 0 after idle opens at code {lagged_opening} in the first sweep, "
          f"{normal_opening} in the normal case", flush=True)
    if "first" in lag:
        lag_codes = lag["first"] / delay_step
        case.check(normal_opening is not None and lagged_opening is not None
                   and abs(lagged_opening - normal_opening - lag_codes) <= 1,
                   f"the first level 0 after idle opens at code {lagged_opening} in the first sweep, "
                   f"{normal_opening} without the lag, not {lag_codes:.1f} codes later")
    check_training(case, result, trace)
    check_burst(case, result)
    first_run = first_complete_run(trace["delay_trace"])
    opening = None
    if first_run:
        opening = opening_edge([(code, good) for code, good in trace["all_first_zero_trace"]
                                if first_run[0] - 1 <= code <= first_run[1]])
    case.check(opening is not None, "the first level 0 after idle has no opening edge in the all-slicer sweep")
    if opening is not None and "last" in lag:
        lag_codes = lag["last"] / delay_step
        first_centre = (first_run[0] + first_run[1]) // 2
        print(f"logic: low_slicer_lag: first sweep run {first_run[0]}..{first_run[1]}, centre {first_centre}; "
              f"all-slicer sweep opens the first level 0 at code {opening}, dly_code {result['dly_code']}, "
              f"lag {lag_codes:.1f} codes", flush=True)
        case.check(first_centre - opening < lag_codes / 2,
                   f"the first sweep's centre {first_centre} already lies {first_centre - opening} codes inside the "
                   f"window from {opening}, so the case leaves the all-slicer sweep nothing to move")
        case.check(result["dly_code"] - opening >= lag_codes / 2,
                   f"dly_code {result['dly_code']} lies {result['dly_code'] - opening} codes inside the window from "
                   f"{opening}, less than half the lag ({lag_codes / 2:.1f} codes)")
    cases.append(case)

    # Wake from idle with retained codes
    case = Case("wake_retained", "idle keeps every code and the first write after the wake is correct")
    case.check(normal.get("idle_codes_kept") == 1, "codes changed over idle")
    case.check(normal.get("idle_drv_en") == 0 and normal.get("idle_rx_en") == 0 and normal.get("idle_vref_en") == 1,
               "idle enables wrong")
    case.check(normal.get("wake_first_word_errors", 1) == 0 and "wake_clocks" in normal, "no correct first write")
    searched = {name: normal.get(f"offset_ocode_{name}") for name in model_run.SLICERS}
    woken = {name: normal.get(f"wake_ocode_{name}") for name in model_run.SLICERS}
    case.check(None not in searched.values() and woken == searched,
               f"slicer trim codes {woken} after the wake, {searched} after the search")
    cases.append(case)

    # Wake requested during training
    result = figures["wake_during_training"]
    case = Case("wake_during_training", "a wake request during training leaves training as in the normal case, "
                "then mission mode with an error-free burst")
    case.check(result["wake_state"] == 3, f"wake raised in state {result['wake_state']}, not training")
    case.check(result.get("wake_released") == 1, "wake raised after the slicer offset search")
    case.check(result["mission_reached"] == 1, "no mission mode")
    for name in ("dly_code", "slip", "vref_h_code", "vref_m_code", "vref_l_code") + tuple(
            f"ocode_{slicer}" for slicer in model_run.SLICERS):
        case.check(result[name] == normal[name], f"{name} {result[name]}, normal {normal[name]}")
    check_burst(case, result)
    cases.append(case)

    # Report
    for case in cases:
        print(case.line(), flush=True)
    print(f"failures = {sum(1 for case in cases if case.misses)}")
    print(f"zqcl_clocks = {normal['zqcl_clocks']}")
    print(f"zqcs_clocks = {normal['zqcs_clocks']}")
    print(f"open_ref_timeout = {figures['open_ref']['zqcl_timeout_flag']}")
    print(f"slicer_search_clocks = {normal['slicer_search_clocks']}")
    print(f"train_clocks = {normal['train_clocks']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

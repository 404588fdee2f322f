"""Calibration and model command benches"""
import os
import sys

from benches import characterise, corner_model, plots

LEGS = 6
CODE_TOP = 15

# The level trim keeps each p-code offset in four signed bits
OFFSET_LOW, OFFSET_HIGH = -8, 7

# The model's DC levels must match the transistor DC deck this closely at the trimmed codes
LEVEL_AGREEMENT_MV = 1.0


def transistor_codes(figures, trimmed):
    """Return the lane leg codes: the trimmed p-codes, or the ZQ p-code on every leg."""
    if trimmed:
        return {"pcode_quad": int(figures["pcode_quad"]), "pcode_pair": int(figures["pcode_pair"]),
                "ncode": int(figures["ncode"]), "tcode": int(figures["tcode"])}
    return {"pcode_quad": int(figures["pcode"]), "pcode_pair": int(figures["pcode"]),
            "ncode": int(figures["ncode"]), "tcode": int(figures["tcode"])}


def offset_room(code, offset):
    """Return how many codes an applied p-code has left towards the range end that its offset runs to."""
    if offset < 0:
        return code
    if offset > 0:
        return CODE_TOP - code
    return min(code, CODE_TOP - code)


def level_agreement(model_mv, transistor_mv):
    """Return the largest difference in mV between the model's four levels and the transistor deck's."""
    if len(model_mv) != 4 or len(transistor_mv) != 4:
        raise ValueError("need four levels from the model and from the transistor deck")
    return max(abs(float(model) - float(transistor)) for model, transistor in zip(model_mv, transistor_mv))


def leg_rows(dc, pcode, ncode, label):
    """Print each of the six legs' pull-up at the ZQ p-code and pull-down at the ZQ n-code."""
    for index in range(LEGS):
        print(f"leg {index} {label}: pull-up {dc['pu_ohm'][index][pcode]:.2f} Ohm at p-code {pcode}, "
              f"pull-down {dc['pd_ohm'][index][ncode]:.2f} Ohm at n-code {ncode}")
        print(f"leg_pu_ohm = {dc['pu_ohm'][index][pcode]:.3f}")
        print(f"leg_pd_ohm = {dc['pd_ohm'][index][ncode]:.3f}")


def calibration(ctx):
    """Calibrate on the model, then measure the transistor legs and pad at the codes that the logic found."""
    params = corner_model.dc_parameters(ctx)
    figures = corner_model.calibrate(ctx, params)
    for name in ("zqcl_pcode", "zqcl_ncode", "pcode", "ncode", "quad_offset", "pair_offset", "pcode_quad",
                 "pcode_pair", "tcode", "timeout_flag", "range_flag", "zqcl_clocks", "zqcs_clocks"):
        print(f"model {name}: {figures[name]}")

    # Leg rows after ZQCL and after one ZQCS with nothing drifted
    trimmed = characterise.dc_levels(ctx, transistor_codes(figures, True))
    leg_rows(trimmed, int(figures["zqcl_pcode"]), int(figures["zqcl_ncode"]), "after ZQCL")
    leg_rows(trimmed, int(figures["pcode"]), int(figures["ncode"]), "after ZQCS")

    # Levels and RLM with the trimmed codes and with the ZQ codes alone
    untrimmed = characterise.dc_levels(ctx, transistor_codes(figures, False))
    print(f"rlm_trimmed = {trimmed['rlm']:.4f}")
    print(f"rlm_untrimmed = {untrimmed['rlm']:.4f}")

    # Trim monotonicity and the largest step over the six legs and both sides
    print(f"trim_monotonic = {min(trimmed['pu_monotonic'], trimmed['pd_monotonic'])}")
    print(f"trim_step_max_pct = {max(trimmed['pu_step_max_pct'], trimmed['pd_step_max_pct']):.3f}")

    # Level-trim offsets and their room
    failures = []
    for group in ("quad", "pair"):
        offset = int(figures[f"{group}_offset"])
        code = int(figures[f"pcode_{group}"])
        room = offset_room(code, offset)
        print(f"{group} offset {offset:+d} codes, applied p-code {code}, {room} codes from the range end")
        if offset and room == 0:
            failures.append(f"the {group} offset {offset:+d} saturates at p-code {code}")
        elif offset in (OFFSET_LOW, OFFSET_HIGH):
            failures.append(f"the {group} offset {offset:+d} sits at the end of its register, where the logic clamps it")

    # Model against the transistor DC deck
    model_mv = [figures[f"level{level}_mv"] for level in range(4)]
    worst = level_agreement(model_mv, trimmed["dc_level_mv"])
    print("model levels (mV): " + " ".join(f"{float(value):.2f}" for value in model_mv))
    print("transistor levels (mV): " + " ".join(f"{value:.2f}" for value in trimmed["dc_level_mv"]))
    print(f"model level error: {worst:.3f} mV")
    if worst > LEVEL_AGREEMENT_MV:
        failures.append(f"the model's DC levels differ from the transistor deck by {worst:.3f} mV")
    print(f"cpu_minutes: {corner_model.cpu_minutes():.1f}")
    return failures


def model(ctx):
    """Run the whole sequence and training on the model at this corner and print its figures."""
    params, figures = corner_model.corner_model(ctx)
    for name in ("pcode", "ncode", "pcode_quad", "pcode_pair", "tcode", "vref_h_code", "vref_m_code", "vref_l_code",
                 "dly_code", "slip", "timeout_flag", "range_flag", "train_flag", "symbol_errors", "model_eye_mv"):
        print(f"model {name}: {figures[name]}")
    for name in ("delay_trace", "vref_h_trace", "vref_m_trace", "vref_l_trace", "delay_all_trace"):
        runs = plots.sweep_runs(figures[name])
        print(f"model {name} passing runs: " + (", ".join(f"{first}..{last}" for first, last in runs) or "none"))
    print(f"model wake_first_word_errors: {figures['wake_first_word_errors']}")

    # The model prints no wake time when the first word after the wake is misread
    failures = []
    if "wake_clocks" in figures:
        print(f"wake_clocks = {figures['wake_clocks']}")
    else:
        failures.append(f"the first word after the wake has {figures['wake_first_word_errors']} symbol errors on the "
                        "model, so it gives no wake time")
    print(f"cpu_minutes: {corner_model.cpu_minutes():.1f}")
    if os.environ.get("PLAQ_TRACE_PLOT"):
        plots.training_trace(figures, os.environ["PLAQ_TRACE_PLOT"],
                             f"training on the model, {ctx.corner} corner, {len(figures['delay_trace'])} delay codes")
    return failures


def main(bench):
    ctx = corner_model.context(bench)
    failures = calibration(ctx) if bench == "calibration" else model(ctx)
    for failure in failures:
        print(f"{bench} failed: {failure}", file=sys.stderr)
    return 1 if failures else 0

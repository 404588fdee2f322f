"""Termination bench"""
import math

from benches import spice

CODES = 32
FREQUENCY = 0.8e9


def front(context, title):
    """Return the header, the cell and the code drivers, with the pad on its own source."""
    return context.head(title) + f"""
.include {spice.STDCELLS}

* supplies
vvddq vddq 0 {{vddq}}
vvss vss 0 0

* code and enable drivers
ven enin 0 0
xben en enin vddq vss sg13g2_buf_1
""" + "".join(f"vc{k} cin{k} 0 0\nxbc{k} tc{k} cin{k} vddq vss sg13g2_buf_1\n" for k in range(5)) + """
* termination under test
xterm en tc0 tc1 tc2 tc3 tc4 pad vddq vss rx_term
vpad pad 0 dc 0 ac 1
"""


def set_code(code, high):
    """Return the alter lines for one termination code."""
    return "".join(f"alter vc{k} dc = {high if code >> k & 1 else 0}\n" for k in range(5))


def sweep(context, folder, vddq):
    """Run every code at the 0.84 V pad point and return the resistances."""
    lines = [f"alter ven dc = {vddq}", f"alter vpad dc = {0.84 * vddq / 1.2}"]
    for code in range(CODES):
        lines.append(set_code(code, vddq).rstrip())
        lines.append("op")
        lines += operating_point(f"code{code}")
    deck = front(context, "rx_term code sweep") + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    values = spice.measures(spice.run(deck, folder / "sweep"))
    return [resistance(values, f"code{code}") for code in range(CODES)]


def point(context, folder, vddq, code):
    """Return the swing ends, the pad capacitance and the off current at one code."""
    lines = [f"alter ven dc = {vddq}", set_code(code, vddq).rstrip()]
    for suffix, level in (("0p48", 0.48), ("1p14", 1.14)):
        lines += [f"alter vpad dc = {level * vddq / 1.2}", "op"] + operating_point(suffix)
    lines += [f"alter vpad dc = {0.84 * vddq / 1.2}", f"ac lin 1 {FREQUENCY} {FREQUENCY}",
              "let pad_imag = imag(i(vpad))", "print pad_imag",
              "alter ven dc = 0", "op", "let off_ua = i(vpad) * 1e6", "print off_ua"]
    deck = front(context, "rx_term swing ends and load") + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    return point_figures(spice.measures(spice.run(deck, folder / "point")))


def operating_point(suffix):
    """Return the lines that print the pad current and both node voltages of one operating point."""
    lines = []
    for quantity, vector in (("amp", "i(vpad)"), ("pad_v", "v(pad)"), ("supply_v", "v(vddq)")):
        lines += [f"let term_{quantity}_{suffix} = {vector}", f"print term_{quantity}_{suffix}"]
    return lines


def require(values, name):
    """Return one printed value, raising if it is missing or not finite."""
    if name not in values or not math.isfinite(values[name]):
        raise ValueError(f"rx_term: {name} missing from the log")
    return values[name]


def resistance(values, suffix):
    """Return the termination resistance from the current that it sources into the pad."""
    amps = require(values, f"term_amp_{suffix}")
    drop = require(values, f"term_supply_v_{suffix}") - require(values, f"term_pad_v_{suffix}")
    if not amps > 0 or not drop > 0:
        raise ValueError(f"rx_term: {suffix} has {drop:.4g} V across and {amps:.4g} A into the pad")
    return drop / amps


def capacitance_ff(imag_amps, frequency):
    """Return the capacitance behind a 1 V AC source from the imaginary part of its branch current."""
    return -1e15 * imag_amps / (2 * math.pi * frequency)


def point_figures(values):
    """Return the swing-end resistances, the pad capacitance and the off current."""
    figures = {f"term_ohm_{suffix}": resistance(values, suffix) for suffix in ("0p48", "1p14")}
    figures["pad_ff"] = capacitance_ff(require(values, "pad_imag"), FREQUENCY)
    if not figures["pad_ff"] > 0:
        raise ValueError(f"rx_term: pad_ff = {figures['pad_ff']:.4g} is not a capacitance")
    figures["off_ua"] = require(values, "off_ua")
    return figures


def step_figures(ohms):
    """Return the largest and smallest conductance steps, monotonicity and the code nearest 60 Ohm."""
    steps = [100 * (1 / ohms[n + 1] - 1 / ohms[n]) * ohms[n] for n in range(len(ohms) - 1)]
    code_60 = min(range(len(ohms)), key=lambda n: abs(ohms[n] - 60))
    return {"step_max_pct": max(abs(s) for s in steps), "step_min_pct": min(steps),
            "monotonic": int(all(s > 0 for s in steps)), "code_60": code_60}


def main():
    context = spice.bench_context("rx_term", ["rx_term"])
    folder, vddq = context.folder, context.vddq

    # sweep codes at the mid level
    print(f"sweeping {CODES} codes at {context.corner}", flush=True)
    ohms = sweep(context, folder, vddq)
    for code, ohm in enumerate(ohms):
        print(f"term_ohm_code{code} = {ohm:.3f}")

    # judge steps in conductance
    steps = step_figures(ohms)
    print(f"step_max_pct = {steps['step_max_pct']:.3f}")
    print(f"step_min_pct = {steps['step_min_pct']:.3f}")
    print(f"monotonic = {steps['monotonic']}")
    code_60 = steps["code_60"]
    print(f"code_60 = {code_60}")
    print(f"term_ohm_code_60 = {ohms[code_60]:.3f}")

    # check the swing ends and the pad load
    print(f"checking swing ends and pad capacitance at code {code_60}", flush=True)
    values = point(context, folder, vddq, code_60)
    for name in ("term_ohm_0p48", "term_ohm_1p14"):
        print(f"{name} = {values[name]:.3f}")
    print(f"flatness_pct = {100 * (values['term_ohm_1p14'] / values['term_ohm_0p48'] - 1):.3f}")
    print(f"pad_ff = {values['pad_ff']:.1f}")
    print(f"off_ua = {values['off_ua']:.4f}")


if __name__ == "__main__":
    main()

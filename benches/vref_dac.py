"""Vref generator bench"""

import numpy as np

from benches import spice
from benches.spice import read_table

OUTPUTS = ("h", "m", "l")
CODES = 16
SLICERS = 3
PERIOD = 1.25e-9
WINDOW = (35e-9, 40e-9)
SETTLE = 1e-3
DATA = {"h": 0.88, "m": 0.70, "l": 0.52}

# Compact StrongARM with its output inverters, standing in for the receiver's slicer as kickback load.
SLICER = """
.subckt kick_slicer inp inm clk vdd vss
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad={2u*0.38u} as={2u*2*0.34u} pd={2*(2u+0.38u)} ps={4*(2u+0.34u)}
xinp xp inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ad={2u*0.38u} as={2u*2*0.34u} pd={2*(2u+0.38u)} ps={4*(2u+0.34u)}
xinm xm inm tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ad={2u*0.38u} as={2u*2*0.34u} pd={2*(2u+0.38u)} ps={4*(2u+0.34u)}
xlnp outm outp xp vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*(2u+0.34u)} ps={2*(2u+0.34u)}
xlnm outp outm xm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*(2u+0.34u)} ps={2*(2u+0.34u)}
xlpp outm outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*(2u+0.34u)} ps={2*(2u+0.34u)}
xlpm outp outm vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad={2u*0.34u} as={2u*0.34u} pd={2*(2u+0.34u)} ps={2*(2u+0.34u)}
xrop outp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*(1u+0.34u)} ps={2*(1u+0.34u)}
xrom outm clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*(1u+0.34u)} ps={2*(1u+0.34u)}
xrxp xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*(1u+0.34u)} ps={2*(1u+0.34u)}
xrxm xm clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad={1u*0.34u} as={1u*0.34u} pd={2*(1u+0.34u)} ps={2*(1u+0.34u)}
xsrp qb outp vdd vss sg13g2_inv_1
xsrm q outm vdd vss sg13g2_inv_1
.ends kick_slicer
"""


def front(context, title, vddq, timed=False):
    """Return the header, the cell with its code drivers and the supplies."""
    ports = " ".join(f"code{x}{k}" for x in OUTPUTS for k in range(4))
    level = "pwl(0 0 1 0)" if timed else "0"
    enable = f"pwl(0 {vddq} 1 {vddq})" if timed else f"{vddq}"
    drivers = "".join(f"vs{x}{k} in{x}{k} 0 {level}\nxb{x}{k} code{x}{k} in{x}{k} vddq vss sg13g2_buf_1\n"
                      for x in OUTPUTS for k in range(4))
    return context.head(title) + f"""
.include {spice.STDCELLS}

* supplies
vvdd vdd 0 {{vdd}}
vvddq vddq 0 {{vddq}}
vvss vss 0 0

* enable and code drivers
ven enin 0 {enable}
xben en enin vddq vss sg13g2_buf_1
{drivers}
* generator under test
xdac en {ports} vrefh vrefm vrefl vddq vss vref_dac
"""


def set_code(code, high):
    """Return the alter lines that put one code on all three outputs."""
    return [f"alter vs{x}{k} dc = {high if code >> k & 1 else 0}" for x in OUTPUTS for k in range(4)]


def taps(context, folder, vddq):
    """Return every tap as a fraction of VDDQ and the ladder current."""
    lines = []
    for code in range(CODES):
        lines += set_code(code, vddq) + ["op"]
        lines += [f"let vref{x}_code{code} = v(vref{x}) / v(vddq)" for x in OUTPUTS]
        lines += [f"print vref{x}_code{code}" for x in OUTPUTS]
    lines += ["let ladder_ua = -i(vvddq) * 1e6", "print ladder_ua",
              "alter ven dc = 0", "op", "let off_ua = -i(vvddq) * 1e6", "print off_ua"]
    deck = front(context, "vref_dac code sweep", vddq) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"
    return spice.measures(spice.run(deck, folder / "taps"))


def kickback(context, folder, vddq, vdd):
    """Return the ripple of each output under three clocked slicers, and one slicer's charge."""
    loads = []
    for x in OUTPUTS:
        for n in range(SLICERS):
            offset = 0.03 if n % 2 else -0.03
            loads.append(f"vdata{x}{n} data{x}{n} 0 {{vddq*{DATA[x]}+{offset}}}")
            loads.append(f"xsl{x}{n} data{x}{n} vref{x} clk vdd vss kick_slicer")

    # measure one slicer's kickback charge against a stiff reference
    loads.append(f"vkick kickref 0 {{vddq*{DATA['m']}}}")
    loads.append("vammeter kickref kickin 0")
    loads.append(f"vkickdata kickdata 0 {{vddq*{DATA['m']}+0.03}}")
    loads.append("xslkick kickdata kickin clk vdd vss kick_slicer")

    deck = front(context, "vref_dac kickback", vddq) + SLICER + f"""
* slicer clock at 0.8 GHz through kit buffers
vclk clkin 0 pulse(0 {vdd} 0.2n 30p 30p {PERIOD / 2 - 30e-12} {PERIOD})
xbclk clkmid clkin vdd vss sg13g2_buf_1
xbclk4 clk clkmid vdd vss sg13g2_buf_4

* slicer loads
""" + "\n".join(loads) + f"""
.tran 5p {WINDOW[1] * 1e9}n
.control
{chr(10).join(set_code(8, vddq))}
run
let charge = integ(i(vammeter))
meas tran kickhi max charge from={WINDOW[0] * 1e9}n to={WINDOW[1] * 1e9}n
meas tran kicklo min charge from={WINDOW[0] * 1e9}n to={WINDOW[1] * 1e9}n
let kick_fc = (kickhi - kicklo) * 1e15
print kick_fc
""" + "".join(f"""meas tran hi{x} max v(vref{x}) from={WINDOW[0] * 1e9}n to={WINDOW[1] * 1e9}n
meas tran lo{x} min v(vref{x}) from={WINDOW[0] * 1e9}n to={WINDOW[1] * 1e9}n
let ripple{x}_mv = (hi{x} - lo{x}) * 1e3
print ripple{x}_mv
""" for x in OUTPUTS) + ".endc\n.end\n"
    return spice.measures(spice.run(deck, folder / "kickback"))


def settling(context, folder, vddq):
    """Return the settling times after a code step and after a wake from a long power-down."""
    results = {}
    step = 10e-9
    cases = {
        "step": ([f"alter @vs{x}{k}[pwl] = [ 0 {0 if k == 3 else vddq} {step} {0 if k == 3 else vddq} "
                  f"{step + 50e-12} {vddq if k == 3 else 0} ]" for x in OUTPUTS for k in range(4)], 300e-9),
        "wake": (set_code(8, vddq) + [f"alter @ven[pwl] = [ 0 0 {step} 0 {step + 50e-12} {vddq} ]"], 400e-9),
    }
    for name, (lines, stop) in cases.items():

        # code 7 to 8, or a wake from the power-down operating point
        deck = front(context, f"vref_dac {name} settling", vddq, timed=True) + f"""
.tran 0.1n {stop * 1e9}n
.control
""" + "\n".join(lines) + f"""
run
wrdata {folder / name / "wave.txt"} v(vrefh) v(vrefm) v(vrefl)
.endc
.end
"""
        print(f"running the {name} transient", flush=True)
        spice.run(deck, folder / name)
        table = read_table(folder / name / "wave.txt", len(OUTPUTS))
        for n, x in enumerate(OUTPUTS):
            settle, error = settle_figures(table[:, 0], table[:, 2 * n + 1], step)
            results[f"settle{x}_{name}_ns"] = settle * 1e9
            results[f"error{x}_{name}_mv"] = error * 1e3
    return results


def settle_figures(time, wave, step):
    """Return the time from the step to the wave's last exit from the band around its end value,
    and its largest error after the step.

    A wave that leaves the band only before the step raises, because the step never reached it.
    """
    if time[-1] <= step:
        raise ValueError(f"the run ends before the step at {step * 1e9:.1f} ns")
    after = time >= step
    late = time[np.abs(wave - wave[-1]) > SETTLE]
    if not late.size or late[-1] < step:
        raise ValueError(f"the output does not move after the step at {step * 1e9:.1f} ns")
    return late[-1] - step, np.max(np.abs(wave[after] - wave[-1]))


def require(values, name):
    """Return one printed value, raising if it is missing or not finite."""
    if name not in values or not np.isfinite(values[name]):
        raise ValueError(f"vref_dac: {name} missing from the log")
    return values[name]


def step_figures(values, vddq):
    """Return every tap fraction by output and the smallest and largest code steps over all outputs."""
    series = {x: [require(values, f"vref{x}_code{code}") for code in range(CODES)] for x in OUTPUTS}
    steps = []
    for x in OUTPUTS:
        steps += [1e3 * vddq * (series[x][n + 1] - series[x][n]) for n in range(CODES - 1)]
    return series, {"step_min_mv": min(steps), "step_max_mv": max(steps), "monotonic": int(min(steps) > 0)}


def ripple_figures(kick):
    """Return each output's ripple, the worst of them and the kickback charge."""
    figures = {f"ripple{x}_mv": require(kick, f"ripple{x}_mv") for x in OUTPUTS}
    figures["ripple_mv"] = max(figures.values())
    figures["kick_fc"] = require(kick, "kick_fc")
    return figures


def main():
    context = spice.bench_context("vref_dac", ["vref_dac"])
    folder, vddq = context.folder, context.vddq

    # sweep the codes
    print(f"sweeping {CODES} codes on three outputs at {context.corner}", flush=True)
    values = taps(context, folder, vddq)
    series, steps = step_figures(values, vddq)
    for x in OUTPUTS:
        for code, fraction in enumerate(series[x]):
            print(f"vref{x}_code{code} = {fraction:.5f}")
    print(f"step_min_mv = {steps['step_min_mv']:.3f}")
    print(f"step_max_mv = {steps['step_max_mv']:.3f}")
    print(f"monotonic = {steps['monotonic']}")
    print(f"ladder_ua = {require(values, 'ladder_ua'):.2f}")
    print(f"off_ua = {require(values, 'off_ua'):.4f}")

    # clock three slicers on each output
    print("running the kickback transient", flush=True)
    kick = ripple_figures(kickback(context, folder, vddq, context.vdd))
    for x in OUTPUTS:
        print(f"ripple{x}_mv = {kick[f'ripple{x}_mv']:.3f}")
    print(f"ripple_mv = {kick['ripple_mv']:.3f}")
    print(f"kick_fc = {kick['kick_fc']:.2f}")

    # step a code and wake from power-down
    settle = settling(context, folder, vddq)
    for name, value in settle.items():
        print(f"{name} = {value:.2f}")
    print(f"settle_step_ns = {max(settle[f'settle{x}_step_ns'] for x in OUTPUTS):.2f}")
    print(f"settle_wake_ns = {max(settle[f'settle{x}_wake_ns'] for x in OUTPUTS):.2f}")


if __name__ == "__main__":
    main()

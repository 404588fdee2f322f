"""Pad capacitance bench"""
import math

from benches import spice

LEVELS = {"0p48": 0.48, "0p84": 0.84, "1p2": 1.2}
FREQUENCY = 100e6


def deck(context):
    """Build the small-signal deck: the pad biased at each level, probed at one frequency."""
    lines = [context.head("pad_esd capacitance"),
             "vq vddq 0 'vddq'",
             "vpad pad 0 dc 0.84 ac 1",
             "xpad pad vddq 0 pad_esd",
             ".control"]
    for name, volts in LEVELS.items():
        lines += [f"alter vpad dc = {volts}",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let pad_imag_{name} = imag(vpad#branch)",
                  f"print pad_imag_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitance_ff(imag_amps, frequency):
    """Return the capacitance behind a 1 V AC source from the imaginary part of its branch current."""
    return -1e15 * imag_amps / (2 * math.pi * frequency)


def pad_figures(values):
    """Return the pad capacitance at every level, raising on a missing, non-finite or negative one."""
    figures = {}
    for name in LEVELS:
        key = f"pad_imag_{name}"
        if key not in values or not math.isfinite(values[key]):
            raise ValueError(f"pad_esd: {key} missing from the log")
        figures[f"pad_ff_{name}"] = capacitance_ff(values[key], FREQUENCY)
        if not figures[f"pad_ff_{name}"] > 0:
            raise ValueError(f"pad_esd: pad_ff_{name} = {figures[f'pad_ff_{name}']:.4g} is not a capacitance")
    return figures


def main():
    context = spice.bench_context("pad_esd", ["pad_esd"])

    # Run the small-signal sweep
    print(f"pad_esd: {context.corner} corner, small-signal at {FREQUENCY / 1e6:g} MHz", flush=True)
    figures = pad_figures(spice.measures(spice.run(deck(context), context.folder)))

    # Report every level
    for key, value in figures.items():
        print(f"{key} = {value:.1f}")


if __name__ == "__main__":
    main()

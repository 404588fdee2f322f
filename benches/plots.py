"""Training trace and margin scan plots"""
import argparse
import pathlib
import sys

import numpy as np


def _axes_figure(rows, height):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(rows, 1, figsize=(6.4, height), dpi=90)
    return plt, figure, axes


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    shrink_png(path)
    print(f"plot written to {path}", flush=True)


def shrink_png(path):
    """Store a plot as a 64-colour palette PNG, which keeps the overlaid traces readable at a fraction of the size."""
    from PIL import Image

    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=64)
    small.save(path, optimize=True)


def sweep_runs(trace):
    """Return the (first, last) code of every run of passing codes in a (code, pass) trace."""
    codes = [int(code) for code, _ in trace]
    if codes != sorted(codes) or len(set(codes)) != len(codes):
        raise ValueError("a trace must list each code once, in order")
    runs, start = [], None
    for code, passed in trace:
        if passed and start is None:
            start = code
        if not passed and start is not None:
            runs.append((start, previous))
            start = None
        previous = code
    if start is not None:
        runs.append((start, previous))
    return runs


def training_trace(figures, path, title):
    """Draw both delay sweeps and the three Vref sweeps, each with its chosen code."""
    plt, figure, axes = _axes_figure(2, 5.0)
    delay = np.array(figures["delay_trace"], dtype=int)
    delay_all = np.array(figures["delay_all_trace"], dtype=int)
    axes[0].step(delay[:, 0], delay[:, 1], where="mid", color="tab:blue", label="middle slicer")
    axes[0].step(delay_all[:, 0], delay_all[:, 1] + 1.5, where="mid", color="tab:orange",
                 label="all slicers, centred Vrefs")
    axes[0].axvline(int(figures["dly_code"]), color="black", linestyle="--", linewidth=1)
    axes[0].set_xlabel("strobe delay code (dashed: chosen)")
    axes[0].set_yticks([])
    axes[0].legend(loc="upper right", fontsize=8)
    axes[0].set_title(title)
    for offset, (level, colour) in enumerate((("h", "tab:red"), ("m", "tab:green"), ("l", "tab:purple"))):
        trace = np.array(figures[f"vref_{level}_trace"], dtype=int)
        axes[1].step(trace[:, 0], trace[:, 1] + 1.5 * offset, where="mid", color=colour, label=f"Vref {level}")
        axes[1].axvline(int(figures[f"vref_{level}_code"]), color=colour, linestyle="--", linewidth=1)
    axes[1].set_xlabel("Vref code (dashed: chosen)")
    axes[1].set_yticks([])
    axes[1].legend(loc="upper right", fontsize=8)
    _save(figure, path)


def margin_scan(shifts_ps, heights_mv, path, title):
    """Draw the smallest eye height against a shift of every decision instant."""
    shifts_ps = np.asarray(shifts_ps, dtype=float)
    heights_mv = np.asarray(heights_mv, dtype=float)
    if shifts_ps.shape != heights_mv.shape or shifts_ps.size < 2:
        raise ValueError("need matching shifts and heights")
    plt, figure, axes = _axes_figure(1, 3.6)
    axes.plot(shifts_ps, heights_mv, marker=".", color="tab:blue")
    axes.axhline(45, color="tab:red", linestyle="--", linewidth=1, label="eye height limit")
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlabel("shift of the decision instants from the trained ones (ps)")
    axes.set_ylabel("smallest eye height (mV)")
    axes.set_title(title)
    axes.legend(loc="lower center", fontsize=8)
    axes.grid(True, alpha=0.3)
    _save(figure, path)


def model_run_figures(folder):
    """Return the training figures and traces that a model run folder's run.log holds."""
    from benches import model_run

    log = pathlib.Path(folder) / "run.log"
    figures, records = model_run.parse_output(log.read_text())
    trace = model_run.training_trace(records)
    figures["delay_trace"] = trace["delay"]
    figures["delay_all_trace"] = trace["delay_all"]
    for name in ("vref_h", "vref_m", "vref_l"):
        figures[f"{name}_trace"] = trace[name]
    if not figures["delay_trace"] or any(f"vref_{level}_code" not in figures for level in "hml"):
        raise ValueError(f"{log} holds no training trace")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Redraw a plot from a run folder without simulating")
    parser.add_argument("kind", choices=["trace"])
    parser.add_argument("folder", help="the model bench's run folder, e.g. build/signoff/lane/spec/model/slow")
    parser.add_argument("png")
    parser.add_argument("--run", required=True, help="the run's name for the title, e.g. 'CI run of commit abc1234'")
    args = parser.parse_args(argv)

    # Read the model's own run under the bench folder
    folder = pathlib.Path(args.folder)
    corner = folder.name
    print(f"plots: training trace from {folder / 'model' / 'run.log'}", flush=True)
    figures = model_run_figures(folder / "model")
    training_trace(figures, args.png, f"training on the model, {corner} corner, {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

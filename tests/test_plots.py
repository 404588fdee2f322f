"""Training trace and margin scan plots"""
import pytest

from benches import plots


def test_sweep_runs_find_each_passing_run():
    print("passing runs of a sweep trace")
    trace = [(code, int(code in (2, 3, 4, 9, 15))) for code in range(16)]
    assert plots.sweep_runs(trace) == [(2, 4), (9, 9), (15, 15)]
    assert plots.sweep_runs([(code, 0) for code in range(4)]) == []
    with pytest.raises(ValueError):
        plots.sweep_runs([(1, 1), (0, 1)])


def test_plots_are_written(tmp_path):
    print("drawing a training trace and a margin scan")
    figures = {"delay_trace": [(code, int(20 < code < 40)) for code in range(128)],
               "delay_all_trace": [(code, int(24 < code < 38)) for code in range(128)], "dly_code": 31}
    for level, code in (("h", 5), ("m", 9), ("l", 11)):
        figures[f"vref_{level}_trace"] = [(value, int(abs(value - code) < 3)) for value in range(16)]
        figures[f"vref_{level}_code"] = code
    plots.training_trace(figures, tmp_path / "trace.png", "synthetic trace")
    plots.margin_scan([-20, 0, 20], [60, 80, 61], tmp_path / "margin.png", "synthetic scan")
    assert (tmp_path / "trace.png").stat().st_size > 1000
    assert (tmp_path / "margin.png").stat().st_size > 1000
    with pytest.raises(ValueError):
        plots.margin_scan([0], [1, 2], tmp_path / "bad.png", "bad")

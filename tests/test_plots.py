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


def segment(dly, vh, vm, vl, errors=(0, 0, 0), check=0):
    return (f"segment phase=train dly={dly} vh={vh} vm={vm} vl={vl} edges=128 err_h={errors[0]} "
            f"err_m={errors[1]} err_l={errors[2]} check_m={check} first_zero=0 first_l=0")


def test_trace_is_redrawn_from_a_model_run_folder(tmp_path):
    print("redrawing a training trace from a synthetic model run.log")
    lines = ["dly_code = 3", "vref_h_code = 2", "vref_m_code = 1", "vref_l_code = 2"]
    lines += [segment(code, 8, 8, 8, check=int(code in (0, 5))) for code in range(6)]
    lines += [segment(3, code, 8, 8, errors=(int(code == 0), 0, 0)) for code in range(4)]
    lines += [segment(3, 2, code, 8, errors=(0, int(code == 3), 0)) for code in range(4)]
    lines += [segment(3, 2, 1, code, errors=(0, 0, int(code == 0))) for code in range(4)]
    lines += [segment(code, 2, 1, 2, errors=(0, int(code == 0), 0)) for code in range(6)]
    folder = tmp_path / "slow"
    (folder / "model").mkdir(parents=True)
    (folder / "model" / "run.log").write_text("\n".join(lines) + "\n")
    figures = plots.model_run_figures(folder / "model")
    assert [passed for _, passed in figures["delay_trace"]] == [False, True, True, True, True, False]
    assert figures["vref_m_trace"][-1] == (3, False)
    assert len(figures["delay_all_trace"]) == 6
    assert plots.main(["trace", str(folder), str(tmp_path / "trace.png"), "--run", "a test run"]) == 0
    assert (tmp_path / "trace.png").stat().st_size > 1000
    (folder / "model" / "run.log").write_text("dly_code = 3\n")
    with pytest.raises(ValueError):
        plots.model_run_figures(folder / "model")

"""Calibration bench arithmetic"""
import types

import pytest

from benches import calibration


def test_offset_room_counts_towards_the_end_the_offset_runs_to():
    print("room of an applied p-code towards code 0 and code 15")
    assert calibration.offset_room(2, -5) == 2
    assert calibration.offset_room(12, 3) == 3
    assert calibration.offset_room(0, -3) == 0
    assert calibration.offset_room(15, 2) == 0
    assert calibration.offset_room(6, 0) == 6
    assert calibration.offset_room(11, 0) == 4


def test_level_agreement_takes_the_worst_level_either_way():
    print("model against transistor levels, worst difference in both orders")
    model = [455.0, 684.4, 919.73, 1140.0]
    transistor = [454.92, 684.3, 919.68, 1140.0]
    assert calibration.level_agreement(model, transistor) == pytest.approx(0.1)
    assert calibration.level_agreement(transistor, model) == pytest.approx(0.1)
    assert calibration.level_agreement([455.0, 684.4, 921.73, 1140.0], transistor) == pytest.approx(2.05)
    with pytest.raises(ValueError):
        calibration.level_agreement(model[:3], transistor)


def test_transistor_codes_use_the_zq_code_on_every_leg_without_trim():
    print("lane leg codes with and without the level trim")
    figures = {"pcode": 7, "ncode": 6, "pcode_quad": 2, "pcode_pair": 5, "tcode": 17}
    assert calibration.transistor_codes(figures, True) == {"pcode_quad": 2, "pcode_pair": 5, "ncode": 6, "tcode": 17}
    assert calibration.transistor_codes(figures, False) == {"pcode_quad": 7, "pcode_pair": 7, "ncode": 6, "tcode": 17}


def model_figures(**changes):
    figures = {name: 0 for name in ("pcode", "ncode", "pcode_quad", "pcode_pair", "tcode", "vref_h_code",
                                    "vref_m_code", "vref_l_code", "dly_code", "slip", "timeout_flag", "range_flag",
                                    "train_flag", "symbol_errors", "model_eye_mv", "wake_first_word_errors")}
    figures.update({name: [(0, True), (1, False)] for name in ("delay_trace", "vref_h_trace", "vref_m_trace",
                                                               "vref_l_trace", "delay_all_trace")})
    figures["wake_clocks"] = 11
    figures.update(changes)
    return figures


def test_model_bench_fails_without_a_wake_time(monkeypatch, capsys):
    print("model bench: a misread first word after the wake leaves no wake time, and the bench fails")
    figures = model_figures(wake_first_word_errors=2)
    del figures["wake_clocks"]
    monkeypatch.setattr(calibration.corner_model, "corner_model", lambda ctx: ({}, figures))
    failures = calibration.model(types.SimpleNamespace(corner="typical"))
    assert failures and "2 symbol errors" in failures[0]
    assert "wake_clocks =" not in capsys.readouterr().out

    monkeypatch.setattr(calibration.corner_model, "corner_model", lambda ctx: ({}, model_figures()))
    assert calibration.model(types.SimpleNamespace(corner="typical")) == []
    assert "wake_clocks = 11" in capsys.readouterr().out

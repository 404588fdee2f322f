"""DQ channel model tests"""
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from benches import spice
from channel import fit

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Pulse of one UI from a 50 Ohm source
STEP = 0.5e-12
START = 100e-12
WIDTH = 625e-12
EDGE = 20e-12
STOP = 6e-9
POINTS = 40000

# Agreement limits
PEAK_LIMIT = 0.03
RMS_LIMIT = 0.02
DELAY_LIMIT = 10e-12
AC_LIMIT_DB = 0.02
LOSS_LIMIT_DB = 0.05


@pytest.fixture(scope="module")
def channels():
    print("fitting both channels", flush=True)
    return {name: fit.channel(name) for name in fit.CHANNELS}


def deck(path, name):
    """Return a plain deck with the ladder between 50 Ohm ports, for a pulse and an AC point."""
    path = pathlib.Path(path).resolve(strict=True)
    return f"""* {name} pulse and S21 check
.include {path}
vsrc src 0 dc 0 ac 1 pulse(0 1 {START} {EDGE} {EDGE} {WIDTH - EDGE} 100n)
rsrc src near 50
xchannel near far 0 {name}
rload far 0 50
.control
tran {STEP} {STOP} 0 {STEP}
wrdata pulse.txt v(far)
ac lin 5 0.79e9 0.81e9
meas ac vfar find vm(far) at=0.8e9
.endc
.end
"""


def half_rise(t, v):
    """Return the time where v first crosses half its peak."""
    level = v.max() / 2
    i = int(np.argmax(v >= level))
    if i == 0:
        raise AssertionError("pulse has no rising half crossing")
    return float(np.interp(level, [v[i - 1], v[i]], [t[i - 1], t[i]]))


def errors(t, simulated, reference):
    """Return peak error, RMS shape error (both relative to the reference peak) and delay error."""
    peak = reference.max()
    return {"peak": simulated.max() / peak - 1,
            "rms": float(np.sqrt(np.mean((simulated - reference) ** 2)) / peak),
            "delay": half_rise(t, simulated) - half_rise(t, reference)}


def check(result):
    """Raise if the pulse does not match within the limits."""
    assert abs(result["peak"]) <= PEAK_LIMIT, f"peak off by {result['peak']:.2%}"
    assert result["rms"] <= RMS_LIMIT, f"shape RMS error {result['rms']:.2%} of peak"
    assert abs(result["delay"]) <= DELAY_LIMIT, f"delay off by {result['delay'] * 1e12:.1f} ps"


def reference(sections):
    """Return the analytic far-end pulse on the comparison window."""
    t, v = fit.pulse_response(sections, STEP, POINTS, START, WIDTH, EDGE)
    keep = t <= STOP
    return t[keep], v[keep]


def compare(path, name, sections, folder):
    """Simulate the file in ngspice and compare it with the analytic S21 of the sections."""
    log = spice.run(deck(path, name), folder)
    data = np.loadtxt(pathlib.Path(folder) / "pulse.txt")
    t, expected = reference(sections)
    simulated = np.interp(t, data[:, 0], data[:, 1])
    result = errors(t, simulated, expected)
    s21 = 2 * spice.measures(log)["vfar"]
    result["ac_db"] = 20 * np.log10(s21) - 20 * np.log10(abs(fit.s21(sections, fit.NYQUIST)[0]))
    print(f"{name}: peak {result['peak']:+.3%}, rms {result['rms']:.3%}, "
          f"delay {result['delay'] * 1e12:+.2f} ps, ac {result['ac_db']:+.4f} dB", flush=True)
    check(result)
    assert abs(result["ac_db"]) <= AC_LIMIT_DB, f"AC S21 off by {result['ac_db']:.3f} dB"
    return result


def test_generated_files_match(tmp_path):
    print("rerunning channel/fit.py", flush=True)
    subprocess.run([sys.executable, str(ROOT / "channel/fit.py"), "--out", str(tmp_path)], check=True)
    for name in fit.CHANNELS:
        print(f"comparing {name}.sp", flush=True)
        assert (tmp_path / f"{name}.sp").read_text() == (ROOT / "channel" / f"{name}.sp").read_text()


@pytest.mark.parametrize("name", list(fit.CHANNELS))
def test_loss_at_nyquist(channels, name):
    loss = fit.loss_db(channels[name], fit.NYQUIST)[0]
    print(f"{name}: {loss:.4f} dB at 0.8 GHz", flush=True)
    assert abs(loss - fit.CHANNELS[name]) <= LOSS_LIMIT_DB


@pytest.mark.parametrize("name", list(fit.CHANNELS))
def test_ladder_matches_s21(channels, name, tmp_path):
    compare(ROOT / "channel" / f"{name}.sp", name, channels[name], tmp_path)


def test_comparison_catches_scale_sign_and_shift(channels):
    t, v = reference(channels["dq_4db"])
    check(errors(t, v, v))

    # Halve, invert and delay a copy of the reference
    shift = int(round(20e-12 / STEP))
    for label, bad in (("half", v / 2), ("inverted", -v), ("late", np.concatenate([np.zeros(shift), v[:-shift]]))):
        print(f"expecting a miss on the {label} pulse", flush=True)
        with pytest.raises(AssertionError):
            check(errors(t, bad, v))

    # Compare 4 dB against 6 dB to catch a wrong loss
    with pytest.raises(AssertionError):
        check(errors(t, reference(channels["dq_6db"])[1], v))


def test_bad_file_fails(channels, tmp_path):
    committed = (ROOT / "channel/dq_4db.sp").read_text()

    print("expecting a missing file to fail", flush=True)
    with pytest.raises(FileNotFoundError):
        compare(tmp_path / "missing.sp", "dq_4db", channels["dq_4db"], tmp_path / "missing")

    print("expecting a truncated file to fail", flush=True)
    truncated = tmp_path / "truncated.sp"
    truncated.write_text(committed[: len(committed) // 2])
    with pytest.raises((RuntimeError, AssertionError)):
        compare(truncated, "dq_4db", channels["dq_4db"], tmp_path / "truncated")

    print("expecting doubled skin resistors to fail", flush=True)
    doubled = ["* Deliberate test bug: every skin resistor doubled"]
    for line in committed.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("rs"):
            line = " ".join(fields[:3] + [f"{2 * float(fields[3]):.6g}"])
        doubled.append(line)
    planted = tmp_path / "doubled.sp"
    planted.write_text("\n".join(doubled) + "\n")
    with pytest.raises(AssertionError):
        compare(planted, "dq_4db", channels["dq_4db"], tmp_path / "doubled")

"""Bench context under signoff"""
import os
import pathlib
import subprocess
import sys

import pytest

from benches import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
BLOCKS = {"ser_plane": ["ser_mux2", "clk_buf"], "clk_buf": ["clk_buf", "ser_mux2"], "tx_leg": ["tx_leg", "pad_esd"],
          "pad_esd": ["pad_esd"],
          "rx_term": ["rx_term"], "vref_dac": ["vref_dac"], "slicer": ["slicer"], "dqs_rx": ["dqs_rx"],
          "oe_split": ["clk_buf", "oe_split", "tx_leg", "pad_esd"],
          "vref_tie": ["vref_tie", "vref_dac", "rx_term", "pad_esd", "slicer", "tx_leg"],
          "slicer_lag": ["slicer", "clk_buf", "vref_dac"]}


def signoff_environment(tmp_path, cells=("pad_esd",), header="* corner slow\n", vdd="1.14", vddq="1.14"):
    """Return the variables that signoff sets for a command bench, with files in tmp_path."""
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text("".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in cells))
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
            "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": vdd,
            "SIGNOFF_VDDQ": vddq}


@pytest.fixture
def clean(monkeypatch):
    for key in spice.SIGNOFF_KEYS:
        monkeypatch.delenv(key, raising=False)
    return monkeypatch


def test_context_from_signoff(tmp_path, clean):
    print("Context from signoff's variables, with unequal supplies")
    for key, value in signoff_environment(tmp_path, vdd="1.14", vddq="1.26").items():
        clean.setenv(key, value)
    context = spice.bench_context("pad_esd", ["pad_esd"])
    assert context.corner == "slow"
    assert context.vdd == 1.14 and context.vddq == 1.26
    assert context.folder == tmp_path / "run" and (context.folder / ".spiceinit").is_file()
    head = context.head("pad_esd capacitance").splitlines()
    assert head == ["* pad_esd capacitance, corner slow", f".include {tmp_path / 'header.spice'}",
                    f".include {tmp_path / 'cells.spice'}"]

    # Check the four fields that the lane bench unpacks
    header, netlist, folder, corner = context
    assert (header.name, netlist.name, corner) == ("header.spice", "cells.spice", "slow")


def test_context_outside_signoff_stops(clean):
    print("A bench started outside signoff stops and names the command")
    with pytest.raises(SystemExit) as stop:
        spice.bench_context("tx_leg", ["tx_leg"])
    assert "signoff sim signoff/lane.toml tx_leg" in str(stop.value)
    assert "SIGNOFF_HEADER" in str(stop.value)


@pytest.mark.parametrize("damage", ["no_vddq", "garbled_vdd", "millivolts", "no_header_file", "short_cell_list"])
def test_context_rejects_bad_variables(tmp_path, clean, damage):
    print(f"Context with {damage.replace('_', ' ')}")
    environment = signoff_environment(tmp_path)
    if damage == "no_vddq":
        del environment["SIGNOFF_VDDQ"]
    elif damage == "garbled_vdd":
        environment["SIGNOFF_VDD"] = "1.2V"
    elif damage == "millivolts":
        environment["SIGNOFF_VDD"] = "1200"
    elif damage == "no_header_file":
        os.remove(environment["SIGNOFF_HEADER"])
    for key, value in environment.items():
        clean.setenv(key, value)
    cells = ["pad_esd", "tx_leg"] if damage == "short_cell_list" else ["pad_esd"]
    with pytest.raises(SystemExit):
        spice.bench_context("pad_esd", cells)


def test_header_lines_of_a_corner():
    print("Corner header of the slow corner")
    lines = spice.header("slow").splitlines()
    assert lines[0] == "* corner slow"
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in lines)
    assert any(line.endswith("cornerRES.lib res_wcs") for line in lines)
    assert ".param vdd=1.14" in lines and ".param vddq=1.14" in lines and ".temp 105" in lines


@pytest.mark.parametrize("bench", list(BLOCKS))
def test_block_bench_fails_when_the_simulation_fails(tmp_path, bench):
    print(f"{bench}: a header naming a missing model library must fail the bench")
    header = "* corner typical\n.lib /nonexistent/cornerMOSlv.lib mos_tt\n.param vdd=1.2\n.param vddq=1.2\n"
    environment = {key: value for key, value in os.environ.items() if key not in spice.SIGNOFF_KEYS}
    environment.update(signoff_environment(tmp_path, BLOCKS[bench], header, "1.2", "1.2"))
    result = subprocess.run([sys.executable, "-m", f"benches.{bench}"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout[-400:], result.stderr[-400:])
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr


def test_prepare_replaces_the_start_up_file_whole(tmp_path):
    """Runs that share a folder see the whole start-up file: it is written once and left alone after."""
    from benches import spice
    folder = spice.prepare(tmp_path / "run")
    text = (folder / ".spiceinit").read_text()
    assert text == (spice.ROOT / "benches/spiceinit").read_text()
    stamp = (folder / ".spiceinit").stat().st_mtime_ns
    spice.prepare(folder)
    assert (folder / ".spiceinit").stat().st_mtime_ns == stamp
    (folder / ".spiceinit").write_text("")
    spice.prepare(folder)
    assert (folder / ".spiceinit").read_text() == text
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit"]


PAUSED_LOG = ("1 : condition met: stop  when time = 1.1e-07\ndoAnalyses: pause requested\n"
              "tran simulation interrupted\n")


@pytest.mark.parametrize("log, paused, fails", [
    (PAUSED_LOG, True, False),
    (PAUSED_LOG, False, True),
    (PAUSED_LOG + "doAnalyses: TRAN:  Timestep too small; time = 1.3e-06\ntran simulation(s) aborted\n", True, True),
    (PAUSED_LOG + "simulation aborted\n", True, True),
    (PAUSED_LOG + "Error: the bracketed ramps stopped short of decision 12\n", True, True)])
def test_run_lets_pauses_through_and_nothing_else(tmp_path, monkeypatch, log, paused, fails):
    print(f"paused {paused}: {log.splitlines()[-1]}")
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, log, ""))
    if fails:
        with pytest.raises(RuntimeError):
            spice.run("* deck\n.end\n", tmp_path / "run", paused=paused)
    else:
        assert spice.run("* deck\n.end\n", tmp_path / "run", paused=paused) == log


CLEAN_LOG = """Circuit: * plaq lane
Using KLU as Direct Linear Solver
Warning: singular matrix:  check node xtx.xleg.#noi

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Initial Transient Solution
No. of Data Rows : 5124
"""

SOURCE_STEPPED_LOG = """Circuit: * plaq lane
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
No. of Data Rows : 5124
"""

TRANSIENT_OP_LOG = """Circuit: * plaq lane
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
No. of Data Rows : 5124
"""


def fake_ngspice(monkeypatch, log):
    """Make spice.run see this log from an ngspice that exited cleanly."""
    def run(command, **options):
        return subprocess.CompletedProcess(command, 0, stdout=log, stderr="")
    monkeypatch.setattr(spice.subprocess, "run", run)


def test_gmin_stepping_passes(tmp_path, monkeypatch):
    print("A deck that converged at the first dynamic gmin stepping passes")
    assert spice.log_failures(CLEAN_LOG) == []
    fake_ngspice(monkeypatch, CLEAN_LOG)
    assert spice.run("* deck\n.end\n", tmp_path / "run") == CLEAN_LOG
    assert (tmp_path / "run/deck.sp.log").read_text() == CLEAN_LOG


@pytest.mark.parametrize("log, fallback", [(SOURCE_STEPPED_LOG, "Note: Starting source stepping"),
                                           (TRANSIENT_OP_LOG, "Note: Transient op started")])
def test_operating_point_fallback_fails(tmp_path, monkeypatch, log, fallback):
    print(f"A deck whose log shows '{fallback}' fails although ngspice went on")
    assert fallback in spice.log_failures(log)
    fake_ngspice(monkeypatch, log)
    with pytest.raises(RuntimeError, match="ngspice failed") as failure:
        spice.run("* deck\n.end\n", tmp_path / "run")
    assert fallback in str(failure.value)
    assert (tmp_path / "run/deck.sp.log").read_text() == log


def test_true_gmin_stepping_passes():
    print("True gmin stepping ends on the deck's own circuit, so it passes")
    log = CLEAN_LOG.replace("Note: Dynamic gmin stepping completed",
                            "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
                            "Note: True gmin stepping completed")
    assert spice.log_failures(log) == []


def test_clock_source_is_a_fifty_percent_pulse_behind_its_resistance():
    print("Bench clock source: 50 % crossings half a period apart, behind the source's resistance")
    lines = spice.clock_source("ck8", "ck8", "{vdd}", 0.5e-9, 1.25e-9)
    fields = lines[0].split("pulse(")[1].rstrip(")").split()
    delay, rise, fall, width, period = (float(value) for value in fields[2:])
    high = (rise + width + fall / 2) - rise / 2
    print("pulse", fields, "high", high)
    assert high == pytest.approx(period / 2, abs=1e-15) and period == pytest.approx(1.25e-9)
    assert delay == pytest.approx(0.5e-9) and rise == fall == spice.CLOCK_EDGE
    assert lines[1].split() == ["rsrc_ck8", "src_ck8", "ck8", str(spice.CLOCK_SOURCE_OHM)]
    with pytest.raises(ValueError):
        spice.clock_source("ck", "ck", 1.2, 0.0, 150e-12)

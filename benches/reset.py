#!/usr/bin/env python3
"""Reset bench: plaq_ctrl in Icarus, outputs left unknown after reset"""
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TESTBENCH = ROOT / "benches/tb/reset_tb.sv"
RTL = ROOT / "rtl"
COMPILE_TIMEOUT = 120
RUN_TIMEOUT = 300


def parse(text):
    """Return the unknown-output count and the names that the testbench listed.

    Raise ValueError unless exactly one well-formed count line is present and the
    names agree with it.
    """
    counts = re.findall(r"^unknown_outputs = (\S+)$", text, flags=re.MULTILINE)
    if len(counts) != 1:
        raise ValueError(f"expected one 'unknown_outputs = N' line, found {len(counts)}")
    if not counts[0].isdigit():
        raise ValueError(f"unknown_outputs is not a count: {counts[0]!r}")
    names = re.findall(r"^unknown output: (\w+)$", text, flags=re.MULTILINE)
    count = int(counts[0])
    if count != len(names):
        raise ValueError(f"unknown_outputs = {count} but {len(names)} outputs are named")
    return count, names


def run(folder):
    """Compile and run the reset testbench in folder and return (count, names)."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no SystemVerilog sources in {RTL}")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"

    print(f"reset: compiling {TESTBENCH.name} with {len(sources)} rtl files", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TESTBENCH)] + [str(s) for s in sources],
                              capture_output=True, text=True, timeout=COMPILE_TIMEOUT)
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stderr}")

    print("reset: running vvp", flush=True)
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                               timeout=RUN_TIMEOUT, cwd=folder)
    (folder / "run.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise RuntimeError(f"vvp failed with code {simulated.returncode}:\n{simulated.stderr}")
    if "$finish called" not in simulated.stdout + simulated.stderr:
        raise RuntimeError("vvp ended without reaching $finish")
    return parse(simulated.stdout)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/dev/reset"))
    try:
        count, names = run(folder)
    except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"reset: unknown output {name}")
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

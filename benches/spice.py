"""Block bench runner"""
import os
import pathlib
import re
import subprocess
import sys
import threading
import tomllib
from typing import NamedTuple

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
LIMITS = ROOT / "signoff/lane.limits.toml"
SIGNOFF_KEYS = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDQ")


def corner(name):
    """Return the locked corner of this name."""
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    for entry in corners:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"unknown corner {name}")


def header(name):
    """Write the model and corner lines that signoff's own header holds."""
    entry = corner(name)
    process = entry["process"]
    res = entry.get("res", "typ")
    cap = entry.get("cap", "typ")
    hbt = entry.get("hbt", "typ")
    lines = [f"* corner {name}",
             f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".lib {MODELS}/cornerMOShv.lib mos_{process}",
             f".lib {MODELS}/cornerRES.lib res_{res}",
             f".lib {MODELS}/cornerCAP.lib cap_{cap}",
             f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
             f".lib {MODELS}/cornerDIO.lib dio_{process}",
             f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]
    for key, value in entry.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def prepare(folder):
    """Make a run folder with the start-up file that loads the kit's compiled models.

    Runs side by side share a folder, so the file is replaced in one step and never rewritten in place:
    an ngspice starting meanwhile read a half-written file, loaded no models and stopped.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "benches/spiceinit").read_text()
    target = folder / ".spiceinit"
    if not target.is_file() or target.read_text() != text:
        spare = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        spare.write_text(text)
        os.replace(spare, target)
    return folder


# Operating point fallbacks that fail a deck
# Gmin stepping ends on the deck's own circuit, but a deck that needed source stepping or the transient
# operating point sits at the edge of converging, and at another corner or with another cell it fails outright.
FALLBACKS = ("starting source stepping", "transient op started")


def log_failures(log, paused=False):
    """Return the lines of an ngspice log that show an error or an operating point fallback."""
    bad = []
    for line in log.splitlines():
        text = line.strip().lower()
        if (text.startswith(("error", "fatal")) or "simulation(s) aborted" in text or "simulation aborted" in text
                or ("doanalyses" in text and not paused) or "timestep too small" in text
                or any(fallback in text for fallback in FALLBACKS)):
            bad.append(line.strip())
    return bad


def run(deck, folder, name="deck.sp", timeout=3600, paused=False):
    """Run one deck in batch mode in its own folder and return its log; fail on any error or fallback.

    A deck that pauses itself (paused) makes ngspice print a doAnalyses line at every stop, with a
    message that varies, so those lines are let through there. A resume that fails prints only
    "simulation aborted".
    """
    folder = prepare(folder)
    path = folder / name
    path.write_text(deck)
    print(f"ngspice {path}", flush=True)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / (name + ".log")).write_text(log)
    bad = log_failures(log, paused)
    if result.returncode != 0 or bad:
        sys.stderr.write(log[-4000:])
        raise RuntimeError(f"ngspice failed in {folder / name}: {bad[:3]}")
    return log


def measures(log):
    """Parse 'name = value' lines that ngspice printed."""
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            key = parts[0].strip()
            text = parts[1].split()[0] if parts[1].split() else ""
            try:
                values[key] = float(text)
            except ValueError:
                continue
    return values


# Bench clock source
# A clock source holds its duty cycle at its output pin, so a bench clock is a 50 % pulse with 50 ps edges behind
# 100 Ohm. The kit's buf_4 that drove the clocks before rose about 9 ps slower than it fell into the lane's
# load (13 ps at slow), which shortened every even UI at the pad by that much.
CLOCK_SOURCE_OHM = 100
CLOCK_EDGE = 50e-12


def clock_source(name, net, high, delay, period):
    """Return the two deck lines of a bench clock on net: a 50 % pulse from delay (s) behind the source's resistance.

    high is the pulse's top, a number or a deck expression such as {vdd}.
    """
    if not 0 < 2 * CLOCK_EDGE < period / 2:
        raise ValueError(f"a {period * 1e12:.0f} ps clock leaves no flat top between {CLOCK_EDGE * 1e12:.0f} ps edges")
    return [f"vsrc_{name} src_{name} 0 pulse(0 {high} {delay:.6e} {CLOCK_EDGE:.1e} {CLOCK_EDGE:.1e} "
            f"{period / 2 - CLOCK_EDGE:.6e} {period:.6e})",
            f"rsrc_{name} src_{name} {net} {CLOCK_SOURCE_OHM}"]


# Slicer offset trim: five code pins, ocode0 the least significant, and the middle code
TRIM_BITS = 5
TRIM_MID = 16


def trim_pins(code, high="vdd", low="0"):
    """Return the five slicer trim pins, ocode0 first, strapped to the rails for this code."""
    code = int(code)
    if not 0 <= code < 1 << TRIM_BITS:
        raise ValueError(f"slicer trim code {code} does not fit {TRIM_BITS} bits")
    return " ".join(high if (code >> bit) & 1 else low for bit in range(TRIM_BITS))


class Context(NamedTuple):
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    corner: str

    # Read the supplies as properties, so the context stays the four-field tuple that the lane bench unpacks
    @property
    def vdd(self):
        return float(os.environ["SIGNOFF_VDD"])

    @property
    def vddq(self):
        return float(os.environ["SIGNOFF_VDDQ"])

    def head(self, title):
        """Return a deck's title line and the includes of the corner header and the leaf cells."""
        return f"* {title}, corner {self.corner}\n.include {self.header}\n.include {self.netlist}\n"


def bench_context(bench, cells=()):
    """Return the header, leaf netlist, run folder, corner and supplies that signoff gives a command bench.

    Outside signoff the bench stops, because a header made here could drift from the one signoff supplies.
    Every cell named must be defined in the netlist, which catches a short cell list in signoff/lane.toml.
    """
    missing = [key for key in SIGNOFF_KEYS if not os.environ.get(key)]
    if missing:
        raise SystemExit(f"{bench}: {', '.join(missing)} not set; run it as "
                         f"signoff sim signoff/lane.toml {bench} --corner typical")
    for key in ("SIGNOFF_VDD", "SIGNOFF_VDDQ"):
        try:
            volts = float(os.environ[key])
        except ValueError:
            raise SystemExit(f"{bench}: {key}={os.environ[key]!r} is not a voltage") from None
        if not 0.5 < volts < 2.0:
            raise SystemExit(f"{bench}: {key}={volts} V is outside 0.5 to 2 V")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(os.environ[key]).is_file():
            raise SystemExit(f"{bench}: {key} names no file: {os.environ[key]}")
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)",
                                                   pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                                                   re.IGNORECASE | re.MULTILINE)}
    absent = [cell for cell in cells if cell.lower() not in defined]
    if absent:
        raise SystemExit(f"{bench}: the netlist lacks {', '.join(absent)}; add them to the bench's cell list")
    folder = prepare(os.environ["SIGNOFF_DIR"])
    return Context(pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
                   folder, os.environ["SIGNOFF_CORNER"])


def read_table(path, vectors):
    """Return a wrdata table with a time column per vector, raising on a bad file."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 2 * vectors:
        raise ValueError(f"{path}: expected {2 * vectors} columns and at least two rows, got {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    if np.any(np.diff(table[:, 0]) <= 0) or any(np.any(table[:, 2 * k] != table[:, 0]) for k in range(vectors)):
        raise ValueError(f"{path}: time does not increase or differs between vectors")
    return table

"""Flow bench: plaq_ctrl through the stock OpenROAD flow"""
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

from benches.corner_model import cpu_minutes

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow/run.sh"
CORNERS = ("slow", "fast")
DESIGN = pathlib.PurePath("ihp-sg13g2/plaq_ctrl/base")
SECTION = re.compile(r"^==== corner (\w+) path_delay (max|min)$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
STAGE = re.compile(r"/scripts/(?:flow\.sh (\S+) |synth\.sh \S+ \S+/(\S+)\.log$)")


def worst_slacks(text):
    """Return {(corner, 'max' or 'min'): worst slack in ns} from the corner timing report.

    Every corner needs a max and a min section, every path in a section must name that corner
    and path type, and every path must end in exactly one slack line.
    """
    sections = {}
    current = None
    for line in text.splitlines():
        header = SECTION.match(line)
        if header:
            current = (header.group(1), header.group(2))
            if current in sections:
                raise ValueError(f"section {current} appears twice")
            sections[current] = {"starts": 0, "corners": [], "types": [], "slacks": []}
            continue
        if current is None:
            continue
        section = sections[current]
        if line.startswith("Startpoint:"):
            section["starts"] += 1
        elif line.startswith("Corner:"):
            section["corners"].append(line.split(":", 1)[1].strip())
        elif line.startswith("Path Type:"):
            section["types"].append(line.split(":", 1)[1].strip())
        elif "slack" in line:
            found = SLACK.match(line)
            if not found:
                raise ValueError(f"unparsed slack line in {current}: {line.strip()!r}")
            value = float(found.group(1))
            if (value < 0) != (found.group(2) == "VIOLATED"):
                raise ValueError(f"slack {value} disagrees with its verdict in {current}")
            section["slacks"].append(value)

    slacks = {}
    for corner in CORNERS:
        for delay in ("max", "min"):
            key = (corner, delay)
            section = sections.get(key)
            if section is None:
                raise ValueError(f"no section for corner {corner}, path_delay {delay}")
            count = len(section["slacks"])
            if count == 0:
                raise ValueError(f"no timed path for corner {corner}, path_delay {delay}")
            if section["starts"] != count or len(section["corners"]) != count or len(section["types"]) != count:
                raise ValueError(f"corner {corner}, path_delay {delay}: {section['starts']} paths, "
                                 f"{len(section['corners'])} corner lines, {len(section['types'])} type lines "
                                 f"and {count} slack lines")
            if set(section["corners"]) != {corner} or set(section["types"]) != {delay}:
                raise ValueError(f"section {key} holds paths of {sorted(set(section['corners']))}, "
                                 f"{sorted(set(section['types']))}")
            slacks[key] = min(section["slacks"])
    return slacks


def derate_pct(text):
    """Return the smallest global derate in percent from the constraints that the timer wrote.

    Cells and nets on clock and data paths each need an early derate below 1 and a late one above 1.
    """
    factors = {}
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        try:
            value = float(words[-1])
        except ValueError:
            raise ValueError(f"unparsed derate line: {line!r}") from None
        options = words[1:-1]
        senses = [word for word in options if word in ("-early", "-late")]
        kinds = [word[1:-6] for word in options if word in ("-cell_delay", "-net_delay")]
        paths = [word[1:] for word in options if word in ("-clock", "-data")]
        if len(senses) != 1 or len(senses) + len(kinds) + len(paths) != len(options):
            raise ValueError(f"unparsed derate line: {line!r}")
        for kind in kinds or ["cell", "net"]:
            for path in paths or ["clock", "data"]:
                factors[(kind, path, senses[0][1:])] = value

    margins = []
    for kind in ("cell", "net"):
        for path in ("clock", "data"):
            for sense, sign in (("early", -1), ("late", 1)):
                if (kind, path, sense) not in factors:
                    raise ValueError(f"no {sense} derate on {kind} delays of {path} paths")
                margins.append(sign * (factors[(kind, path, sense)] - 1) * 100)
    return min(margins)


def route_violations(metrics):
    """Return the detailed router's final DRC errors plus its nets that break the antenna rule."""
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in metrics:
            raise ValueError(f"the detailed route metrics have no {key}")
        count = metrics[key]
        if not isinstance(count, int) or isinstance(count, bool) or count < 0:
            raise ValueError(f"{key} is not a count: {count!r}")
        total += count
    return total


def design_size(metrics):
    """Return the final cell count and cell area in um2, fill cells excluded, from the report step's metrics."""
    keys = ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell")
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise ValueError(f"the final report metrics have no {', '.join(missing)}")
    return metrics[keys[0]], metrics[keys[1]]


def run_flow(work):
    """Run the flow script in work, print its stages, and keep its whole output in work/flow.log."""
    if shutil.which("make") is None:
        raise RuntimeError("make is not on PATH")
    if not os.environ.get("FLOW_HOME"):
        raise RuntimeError("FLOW_HOME is not set")
    orfs = work / "orfs"
    if orfs.exists():
        shutil.rmtree(orfs)
    print(f"flow: running {SCRIPT.relative_to(ROOT)} in {orfs}", flush=True)
    start = time.monotonic()
    with open(work / "flow.log", "w") as log:
        process = subprocess.Popen([str(SCRIPT), str(orfs)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, cwd=ROOT)
        for line in process.stdout:
            log.write(line)
            stage = STAGE.search(line.strip())
            if stage:
                name = stage.group(1) or stage.group(2)
                print(f"flow: stage {name} at {(time.monotonic() - start) / 60:.1f} minutes", flush=True)
        process.wait()
    if process.returncode != 0:
        raise RuntimeError(f"the flow failed with code {process.returncode}, see {work / 'flow.log'}")
    return orfs


def read(path):
    if not path.is_file():
        raise RuntimeError(f"missing flow report {path}")
    return path.read_text()


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/dev/flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        orfs = run_flow(work)
        reports = orfs / "reports" / DESIGN
        logs = orfs / "logs" / DESIGN
        slacks = worst_slacks(read(reports / "6_corners.rpt"))
        derate = derate_pct(read(reports / "6_corners.sdc"))
        violations = route_violations(json.loads(read(logs / "5_2_route.json")))
        cells, area = design_size(json.loads(read(logs / "6_report.json")))
    except (RuntimeError, ValueError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: {cells} cells, {area:.0f} um2 of cells, fill excluded")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[(corner, 'max')]:.3f}")
        print(f"hold_slack_{corner}_ns = {slacks[(corner, 'min')]:.3f}")
    print(f"derate_pct = {derate:.3f}")
    print(f"route_violations = {violations}")
    print(f"cpu_minutes: {cpu_minutes():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

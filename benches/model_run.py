"""Real-number model runs in Verilator"""
import math
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
TESTBENCHES = ROOT / "benches" / "tb"

# Packages come before the modules that import them
MODEL_FILES = ["model_params", "leg", "termination", "pad_solver", "ref_div", "cmp_mux", "zq_cmp",
               "vref_ladder", "dq_pad", "channel", "strobe_path", "slicer", "capture", "lane_model"]

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
RECORD = re.compile(r"^([a-z][a-z0-9_]*)((?: [a-z][a-z0-9_]*=\S+)+)$")
FINISH = re.compile(r"^- \S+:\d+: Verilog \$finish$")

# Verilator build
# The C++ is built at -O1 as one compilation unit, which gave the least CPU for a build and a bench's runs.
# A quick build at -O0, the runtime library included, takes about 9 CPU s instead of 16 and runs three to six
# times slower, which pays only for an image that runs once and briefly. Loops stay loops, because unrolled ones
# copy the inlined DC solver many times and double the C++. The slicers' first stages trade one probe with the
# channel for each grid point within a single time step, so the active region may take far more than
# Verilator's default 100 passes to settle.
VERILATOR_OPTIONS = ["--binary", "--timing", "-Wno-fatal", "-j", "1", "--x-assign", "0", "--x-initial", "0",
                     "--unroll-count", "1", "--converge-limit", "100000"]
MAKE_OPTIONS = "VM_PARALLEL_BUILDS=0 OPT_FAST=-O1"
QUICK_MAKE_OPTIONS = "VM_PARALLEL_BUILDS=0 OPT_FAST=-O0 OPT_GLOBAL=-O0"


class ModelRunError(RuntimeError):
    """A model run that could not compile, ran into an error or printed too little."""


def _number(text):
    value = float(text)
    return int(value) if re.fullmatch(r"-?\d+", text) else value


def write_params(path, params):
    """Write params (name -> scalar or list) as one 'name index value' line an entry."""
    lines = []
    for name, value in params.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise ValueError(f"parameter name {name!r} is not a plain lower-case name")
        values = list(value) if isinstance(value, (list, tuple, np.ndarray)) else [value]
        for index, entry in enumerate(values):
            entry = float(entry)
            if not math.isfinite(entry):
                raise ValueError(f"parameter {name} {index} is not finite")
            lines.append(f"{name} {index} {entry:.12g}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def parse_output(text):
    """Return (figures, records) from a testbench's printout.

    Figures are 'name = number' lines, records are 'kind key=value ...' lines.
    Any other line raises ModelRunError, and so does a figure printed twice.
    """
    figures, records = {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        figure = FIGURE.match(line)
        record = RECORD.match(line)
        if figure:
            name = figure.group(1)
            if name in figures:
                raise ModelRunError(f"figure {name} printed twice")
            figures[name] = _number(figure.group(2))
        elif record:
            fields = dict(item.split("=", 1) for item in record.group(2).split())
            records.append((record.group(1), {key: _number(value) if re.fullmatch(r"-?[\d.eE+-]+", value)
                                              and re.search(r"\d", value) else value
                                              for key, value in fields.items()}))
        else:
            raise ModelRunError(f"unparsed line from the testbench: {line!r}")
    return figures, records


def sources(testbench, with_rtl=True):
    """Return the ordered source list for one testbench name or path.

    Every testbench other than model_tb also takes model_tb.sv, which holds
    the shared harness.
    """
    bench = pathlib.Path(testbench)
    if bench.suffix != ".sv":
        bench = TESTBENCHES / f"{testbench}.sv"
    files = [MODEL / f"{name}.sv" for name in MODEL_FILES]
    if with_rtl:
        rtl = sorted(RTL.glob("*.sv"))
        if not rtl:
            raise ModelRunError(f"no SystemVerilog sources in {RTL}")
        files += rtl
    if bench.name != "model_tb.sv":
        files.append(TESTBENCHES / "model_tb.sv")
    files.append(bench)
    for path in files:
        if not path.is_file():
            raise ModelRunError(f"missing source {path}")
    return files


def compile_bench(testbench, folder, top=None, with_rtl=True, quick=False):
    """Build the model, the rtl and one testbench into folder with Verilator and return the image path.

    quick builds at -O0, for an image that runs once and briefly.
    """
    if shutil.which("verilator") is None:
        raise ModelRunError("verilator is not on PATH, and the model runs need Verilator 5")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = sources(testbench, with_rtl)
    top = top or files[-1].stem
    command = (["verilator"] + VERILATOR_OPTIONS + ["--top-module", top, "-Mdir", str(folder),
                                                    "-MAKEFLAGS", QUICK_MAKE_OPTIONS if quick else MAKE_OPTIONS]
               + [str(f) for f in files])
    print(f"model_run: building {top} in {folder}", flush=True)
    # Build without the caller's make flags, because a bench started under make -j would hand Verilator's
    # make a jobserver that it cannot reach
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    built = subprocess.run(command, capture_output=True, text=True, env=environment)
    (folder / "compile.log").write_text(built.stdout + built.stderr)
    image = folder / f"V{top}"
    if built.returncode != 0 or not image.is_file():
        raise ModelRunError(f"verilator failed on {top}:\n{(built.stdout + built.stderr)[-3000:]}")
    return image


def simulate(image, folder, params, plusargs=(), expected=()):
    """Write params.txt into folder, run the image there and return (figures, records).

    params is a dict for write_params, or the file's text as it is.
    Raises ModelRunError on a non-zero exit, a $fatal or $error, an unparsed
    line, a run that did not reach $finish, or a missing expected figure.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if isinstance(params, str):
        (folder / "params.txt").write_text(params)
    else:
        write_params(folder / "params.txt", params)
    command = [str(pathlib.Path(image).resolve()), "+params=params.txt", "+verilator+quiet"] + list(plusargs)
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    for marker in ("FATAL", "%Fatal", "ERROR", "Error", "error:"):
        if marker in log:
            raise ModelRunError(f"model run in {folder} reported {marker}:\n{log[-3000:]}")
    if result.returncode != 0:
        raise ModelRunError(f"the model exited with {result.returncode} in {folder}:\n{log[-3000:]}")
    if not any(FINISH.match(line) for line in result.stdout.splitlines()):
        raise ModelRunError(f"model run in {folder} ended without $finish")
    figures, records = parse_output(result.stdout)
    missing = [name for name in expected if name not in figures]
    if missing:
        raise ModelRunError(f"model run in {folder} printed no {', '.join(missing)}")
    return figures, records


def training_trace(records):
    """Return the training sweeps from the testbench's segment records.

    Each segment is a run of strobe edges under one set of codes before
    train_done. The first delay sweep is the first run of segments whose dly
    counts up by one, judged by the middle slicer's self-synchronising check.
    The last delay sweep is the run at the end of training that counts up by
    one from code 0, judged on every decision of all three slicers. A Vref
    sweep is a run of segments between them at one delay in which only that
    Vref code changes. Each delay sweep also lists, by code, whether the low
    slicer read its burst's opening level 0 right ("first_zero" for the first
    sweep, "all_first_zero" for the last; codes whose burst opens on another
    level are left out).
    Returns {"delay": [(code, pass)], "delay_all": [...], "first_zero": [...],
    "all_first_zero": [...], "vref_h": [...], "vref_m": [...], "vref_l": [...]}.
    """
    segments = [fields for kind, fields in records if kind == "segment" and fields["phase"] == "train"]
    trace = {"delay": [], "delay_all": [], "first_zero": [], "all_first_zero": [],
             "vref_h": [], "vref_m": [], "vref_l": []}
    if not segments:
        return trace
    last_delay = 0
    while last_delay + 1 < len(segments) and segments[last_delay + 1]["dly"] == segments[last_delay]["dly"] + 1:
        last_delay += 1
    first_all = len(segments) - 1
    while first_all - 1 > last_delay and segments[first_all]["dly"] == segments[first_all - 1]["dly"] + 1:
        first_all -= 1
    if first_all <= last_delay or first_all == len(segments) - 1 or segments[first_all]["dly"] != 0:
        first_all = len(segments)

    def opening(sweep):
        return [(segment["dly"], segment["first_l"] == 0) for segment in sweep if segment["first_zero"] > 0]
    for segment in segments[:last_delay + 1]:
        trace["delay"].append((segment["dly"], segment["check_m"] == 0 and segment["edges"] > 0))
    for segment in segments[first_all:]:
        errors = segment["err_h"] + segment["err_m"] + segment["err_l"]
        trace["delay_all"].append((segment["dly"], errors == 0 and segment["edges"] > 0))
    trace["first_zero"] = opening(segments[:last_delay + 1])
    trace["all_first_zero"] = opening(segments[first_all:])
    codes = {"vref_h": "vh", "vref_m": "vm", "vref_l": "vl"}
    errors = {"vref_h": "err_h", "vref_m": "err_m", "vref_l": "err_l"}
    for index in range(last_delay + 1, first_all):
        previous, segment = segments[index - 1], segments[index]
        changed = [name for name, key in codes.items() if segment[key] != previous[key]]
        if len(changed) == 1 and segment["dly"] == previous["dly"]:
            name = changed[0]
            trace[name].append((segment[codes[name]], segment[errors[name]] == 0))
    return trace


def run(folder, params, testbench="model_tb", plusargs=(), expected=(), image=None, quick=False):
    """Run one testbench in folder, built there unless image is given (quick as in compile_bench), and return
    its figures.

    The dict holds every printed figure, plus "records" (every record line as
    (kind, fields)), "beats" ((msb, lsb, dqs_mode, clk_gate) a clk2 beat of the
    mission burst, in order), "delay_trace" ((code, pass) over the delay
    sweep on the middle slicer), "delay_all_trace" ((code, pass) over the delay
    sweep on all three slicers) and "vref_h_trace", "vref_m_trace",
    "vref_l_trace" ((code, pass)).
    """
    folder = pathlib.Path(folder)
    if image is None:
        image = compile_bench(testbench, folder / "build", quick=quick)
    figures, records = simulate(image, folder, params, plusargs, expected)
    trace = training_trace(records)
    result = dict(figures)
    result["records"] = records
    result["beats"] = [(fields["msb"], fields["lsb"], fields["dqs_mode"], fields["clk_gate"])
                       for kind, fields in records if kind == "beat"]
    result["delay_trace"] = trace["delay"]
    result["delay_all_trace"] = trace["delay_all"]
    for name in ("vref_h", "vref_m", "vref_l"):
        result[f"{name}_trace"] = trace[name]
    return result


# Synthetic parameter set

def _balance(net_current, low, high, count=40):
    """Bisect for the voltage where a decreasing net current crosses zero."""
    low = np.full(np.shape(net_current(low)), low, dtype=float)
    high = np.full_like(low, high)
    for _ in range(count):
        middle = 0.5 * (low + high)
        above = net_current(middle) > 0.0
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return 0.5 * (low + high)


def _iv(table, vddq, v):
    grid = np.linspace(0.0, vddq, len(table))
    return np.interp(v, grid, table)


def synthetic_level(params, level, pcode_quad, pcode_pair, ncode, tcode):
    """Return one near-pad DC level of a parameter set (numpy solver, for case design only)."""
    vddq = params["vddq"]
    term = params[f"term_{tcode}"]

    def far(v):
        v_far = v
        for _ in range(12):
            v_far = v + params["channel_ohm"] * _iv(term, vddq, v_far)
        return v_far

    def net(v):
        quad = _iv(params[f"quad_pu_{pcode_quad}"], vddq, v) if level >> 1 else -_iv(params[f"quad_pd_{ncode}"], vddq, v)
        pair = _iv(params[f"pair_pu_{pcode_pair}"], vddq, v) if level & 1 else -_iv(params[f"pair_pd_{ncode}"], vddq, v)
        return 4 * quad + 2 * pair + _iv(term, vddq, far(v))
    return float(_balance(net, 0.0, vddq))


def synthetic_zq_pins(params):
    """Return the ZQ pin voltage at every p-code against rext_ohm (numpy solver, for case design only)."""
    vddq = params["vddq"]
    return [float(_balance(lambda v, code=code: _iv(params[f"zq1_pu_{code}"], vddq, v) - v / params["rext_ohm"],
                           0.0, vddq)) for code in range(16)]


def synthetic_ncal(params, pcode):
    """Return the ncal node at every n-code with replica 2 pulling up at pcode."""
    vddq = params["vddq"]
    return [float(_balance(lambda v, code=code: _iv(params[f"zq2_pu_{pcode}"], vddq, v)
                           - _iv(params[f"zq2_pd_{code}"], vddq, v), 0.0, vddq)) for code in range(16)]


def _nearest(values, target):
    return int(np.argmin(np.abs(np.asarray(values) - target)))


# Trimmed slicers, DQS rise first, and the synthetic trim tables: offset at code 16 and step, in V
SLICERS = ("rh", "rm", "rl", "fh", "fm", "fl")
TRIM_CODES = 32
SYNTHETIC_TRIPS = {"rh": (13.0e-3, 3.1e-3), "rm": (-7.3e-3, 2.9e-3), "rl": (4.4e-3, 3.0e-3),
                   "fh": (-20.6e-3, 3.2e-3), "fm": (8.2e-3, 2.8e-3), "fl": (-2.7e-3, 3.05e-3)}


def trim_table_params(tables):
    """Return the model's slicer_off0_* and slicer_step_* entries from {slicer: (offset at code 0, step)}."""
    if set(tables) != set(SLICERS):
        raise ValueError(f"trim tables for {sorted(tables)}, expected {list(SLICERS)}")
    params = {}
    for name in SLICERS:
        first, step = (float(value) for value in tables[name])
        if not (math.isfinite(first) and math.isfinite(step) and step > 0):
            raise ValueError(f"slicer {name}: trim table {first!r}, {step!r} needs a finite offset and a positive step")
        params[f"slicer_off0_{name}"] = first
        params[f"slicer_step_{name}"] = step
    return params


def stage_params(tau_ps, clamp_v, reads_ps):
    """Return the model's first-stage entries with one time constant and clamp at every level and each level's
    read instant ({h, m, l: ps after the clock's crossing})."""
    params = {}
    for level in "hml":
        params[f"slicer_tau_{level}_ps"] = float(tau_ps)
        params[f"slicer_clamp_{level}_v"] = float(clamp_v)
        params[f"slicer_read_{level}_ps"] = float(reads_ps[level])
    return params


def expected_offset_code(first, step):
    """Return (code, at_end) that the offset search gives on one trim table.

    The tied pin reads ones while the offset lies below zero, so the search keeps the largest such code.
    A table that reads ones at every code ends on code 31, and one that reads zeros already at code 0
    ends on code 0, both at a range end.
    """
    ones = [code for code in range(TRIM_CODES) if first + step * code < 0.0]
    if not ones:
        return 0, True
    return max(ones), max(ones) == TRIM_CODES - 1


def synthetic_params(pull_up_scale=1.0, strobe_shift_ps=0.0, rext_ohm=240.0, slicer_tables=None):
    """Return a synthetic, nominal parameter set for the model (no simulation made it).

    The legs are rppd-like resistors in series with a transistor-like droop
    (I = G * Vds / (1 + 0.06 / V * Vds)), with a base of 28 units and binary
    slices of one unit, so a code step is 2.3 to 3.6 % (mean about 3 %). The
    termination is the same shape with a droop of 0.03 / V, a base of 56
    units and steps of 1.2 to 1.8 %. Replicas equal the lane leg. The taps sit
    half a mean code step above their levels, the comparator offsets are a few
    mV of either sign, the six slicers sit up to 21 mV off at trim code 16 with
    steps of 2.8 to 3.2 mV and first stages of 1 ps that read at the decision
    instants (no memory to speak of), and the step response is a two-pole
    rise (150 and 50 ps) with 30 % of it in a 1 ns tail, behind a 380 ps
    flight time, which leaves eyes of about 95 mV and 0.6 UI. Timing follows the
    contract: data_lat_ps holds the two serialiser beats. pull_up_scale scales
    every pull-up table (lane and replicas), strobe_shift_ps is added to both
    strobe tables, rext_ohm is the external resistor, and slicer_tables
    ({slicer: (offset at code 0, step)}) replaces the slicers' trim tables.
    """
    vdd = vddq = 1.2
    points = 25
    grid = np.linspace(0.0, vddq, points)
    params = {"vdd": vdd, "vddq": vddq, "ui_ps": 625.0, "iv_points": points}

    # Legs and replicas
    droop = 0.06
    unit = (1.0 + droop * 0.6) / 240.0 / 35.8
    def legs(scale):
        for code in range(16):
            conductance = unit * (28 + code)
            up = scale * conductance * (vddq - grid) / (1.0 + droop * (vddq - grid))
            down = conductance * grid / (1.0 + droop * grid)
            for name, table in (("quad_pu", up), ("quad_pd", down), ("pair_pu", up), ("pair_pd", down),
                                ("zq1_pu", up), ("zq2_pu", up), ("zq2_pd", down)):
                params[f"{name}_{code}"] = list(table)
    legs(1.0)

    # Termination
    term_droop = 0.03
    term_unit = (1.0 + term_droop * 0.6) / 60.0 / 71.5
    for code in range(32):
        params[f"term_{code}"] = list(term_unit * (56 + code) * (vddq - grid) / (1.0 + term_droop * (vddq - grid)))

    params["rext_ohm"] = 240.0
    params["channel_ohm"] = 0.8

    # Taps half a mean step above their levels, from the nominal codes
    pins = synthetic_zq_pins(params)
    pcode = _nearest(pins, vddq / 2)
    ncode = min(_nearest(synthetic_ncal(params, pcode), vddq / 2), 15)
    level0 = [synthetic_level(params, 0, pcode, pcode, ncode, code) for code in range(32)]
    tcode = _nearest(level0, 0.4 * vddq)
    level2 = [synthetic_level(params, 2, code, pcode, ncode, tcode) for code in range(16)]
    level1 = [synthetic_level(params, 1, pcode, code, ncode, tcode) for code in range(16)]
    params["ref_t40"] = 0.4 * vddq + 0.5 * float(np.mean(np.diff(level0)))
    params["ref_t50"] = 0.5 * vddq + 0.5 * float(np.mean(np.diff(pins)))
    params["ref_t60"] = 0.6 * vddq + 0.5 * float(np.mean(np.diff(level1)))
    params["ref_t80"] = 0.8 * vddq + 0.5 * float(np.mean(np.diff(level2)))
    legs(pull_up_scale)
    params.update({"zq_off_t40": 1.5e-3, "zq_off_t50": 0.8e-3, "zq_off_t60": -1.0e-3, "zq_off_t80": -2.0e-3})

    # Receiver
    params["vref_h"] = list(np.linspace(0.82, 0.94, 16) * vddq)
    params["vref_m"] = list(np.linspace(0.64, 0.76, 16) * vddq)
    params["vref_l"] = list(np.linspace(0.46, 0.58, 16) * vddq)
    params.update({"slicer_delay_ps": 60.0, "slicer_delay_h_ps": 50.0, "slicer_delay_l_ps": 75.0})
    params.update(stage_params(1.0, 1.0, {"h": 50.0, "m": 60.0, "l": 75.0}))
    if slicer_tables is None:
        slicer_tables = {name: (middle - 16 * step, step) for name, (middle, step) in SYNTHETIC_TRIPS.items()}
    params.update(trim_table_params(slicer_tables))

    # Channel step, a two-pole rise with a slow tail for ISI
    step_ps, flight_ps, slow_ps, fast_ps, tail_ps, tail = 2.0, 380.0, 150.0, 50.0, 1000.0, 0.3
    t = np.maximum(np.arange(0.0, 14 * 625.0 + step_ps, step_ps) - flight_ps, 0.0)
    rise = 1.0 - (slow_ps * np.exp(-t / slow_ps) - fast_ps * np.exp(-t / fast_ps)) / (slow_ps - fast_ps)
    params["step_ps"] = step_ps
    params["step"] = list((1.0 - tail) * rise + tail * (1.0 - np.exp(-t / tail_ps)))

    # Timing
    params["data_lat_ps"] = 2 * 5000.0 + 450.0
    params["strobe_lat_ps"] = 450.0
    codes = np.arange(128)
    params["strobe_r_ps"] = list(540.0 + strobe_shift_ps + 9.1 * codes)
    params["strobe_f_ps"] = list(546.0 + strobe_shift_ps + 9.1 * codes)
    params["settle_ns"] = 20.0

    params["rext_ohm"] = float(rext_ohm)
    return params

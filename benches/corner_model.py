"""Lane model at one corner"""
import concurrent.futures
import os
import resource
import sys
import threading

from benches import characterise, model_run, slicer_lag, spice, zq

CELLS = characterise.CELLS + ["ref_div", "cmp_mux", "zq_cmp"]

UI_PS = 625.0
REXT_OHM = 240.0

# Beat timing of the transistor lane bench
# A beat is presented at START + b * BEAT. The serialiser samples it on the falling ck2 edge and its
# symbol 0 leaves on the rising ck8 source edge 8.75 ns after the beat's reference. The strobe mux takes
# the toggle inputs of a beat on the ck8q rise 1.56 ns after the reference and launches the first DQS
# rise on the next ck8q fall.
DATA_LAT_PS = 8750.0
STROBE_LAT_PS = 2187.5

# Pre-driver and strobe receiver enable settle
SETTLE_NS = 20.0

# The 6 dB lane trains on its own channel, as a link trains on the channel it has
CHANNELS = {"lane_6db": "dq_6db"}

# Figures that the transistor benches use and the model's parameter file does not hold
BENCH_ONLY = ("slicer_delays_ps", "zq_decision_ns")


def context(bench):
    """Return the characterisation context that signoff gives this bench, on the bench's own channel."""
    found = spice.bench_context(bench, CELLS)
    return characterise.Context(found.header, found.netlist, found.folder, found.corner,
                                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDQ"]),
                                CHANNELS.get(bench, characterise.CHANNEL))


def cpu_minutes():
    """Return the CPU time of this process and its finished children in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def channel_ohm(ctx):
    """Return the channel's DC series resistance from an operating point with 10 mA through it."""
    channel = ctx.channel
    deck = [f"* {channel} DC resistance", f".include {ctx.header}",
            f".include {spice.ROOT / 'channel' / (channel + '.sp')}",
            "vnear near 0 0.6", "iload far 0 10m", f"xch near far 0 {channel}",
            ".control", "op", "let channel_ohm = (v(near) - v(far)) / 10m", "print channel_ohm", ".endc", ".end"]
    log = spice.run("\n".join(deck) + "\n", ctx.folder / "channel_dc", name="channel.sp")
    value = spice.measures(log).get("channel_ohm")
    if value is None or not 0 < value < 10:
        raise RuntimeError(f"{channel}: DC resistance {value} is missing or out of range")
    return value


def static_parameters(ctx):
    """Return the DC parameters that the slicer decks need: the channel, the legs and the Vref levels."""
    params = {"vdd": ctx.vdd, "vddq": ctx.vddq, "ui_ps": UI_PS, "iv_points": characterise.IV_POINTS,
              "rext_ohm": REXT_OHM}
    print(f"model: DC block parameters at {ctx.corner}", flush=True)
    params["channel_ohm"] = channel_ohm(ctx)
    params.update(characterise.leg_iv(ctx))
    params.update(characterise.vref_levels(ctx))
    return params


def zq_parameters(ctx):
    """Return the ZQ block's divider taps, comparator offsets and replica I-V tables."""
    params = {}
    block = ctx.folder / "zq"
    block.mkdir(parents=True, exist_ok=True)
    taps = zq.ref_taps(ctx.header, ctx.netlist, block, ctx.vdd, ctx.vddq)
    params.update(taps)
    params.update(zq.comparator_offsets(ctx.header, ctx.netlist, block, ctx.vdd, ctx.vddq, taps))
    params.update(zq.zq_iv(ctx.header, ctx.netlist, block, ctx.vdd, ctx.vddq))
    return params


def dc_parameters(ctx):
    """Simulate the blocks at DC and return the model's static parameters."""
    params = static_parameters(ctx)
    params.update(zq_parameters(ctx))
    print(f"model: DC block parameters done, {cpu_minutes():.1f} CPU minutes so far", flush=True)
    return params


def lane_codes(figures):
    """Return the lane's transistor codes from the model's printed codes; the training codes where it has run."""
    codes = {name: int(figures[name]) for name in ("pcode", "ncode", "pcode_quad", "pcode_pair", "tcode")}
    if "dly_code" in figures:
        codes.update({f"vref_{level}": int(figures[f"vref_{level}_code"]) for level in "hml"})
        codes["dly_code"] = int(figures["dly_code"])
        codes["slip"] = int(figures["slip"])
        codes.update({f"ocode_{name}": int(figures[f"ocode_{name}"]) for name in model_run.SLICERS})
    return codes


def fixed_timing():
    """Return the timing parameters that the lane bench sets rather than measures."""
    return {"data_lat_ps": DATA_LAT_PS, "strobe_lat_ps": STROBE_LAT_PS, "settle_ns": SETTLE_NS}


def slicer_parameters(ctx, params):
    """Return the slicers' timing, trim tables and first-stage lag at the middle Vref codes."""
    timing = fixed_timing()
    timing.update(characterise.slicer_timing(ctx, params))
    timing.update(characterise.slicer_trim(ctx, params))
    timing.update(slicer_lag.slicer_lag(ctx, params, timing))
    return {name: value for name, value in timing.items() if name not in fixed_timing()}


def path_parameters(ctx, codes):
    """Return the data step and the strobe delay table at the calibrated codes."""
    timing = characterise.data_step(ctx, codes)
    timing.update(characterise.strobe_delays(ctx, codes))
    timing.pop("data_launch_ps", None)
    return timing


def model_parameters(params):
    """Return the parameters that go into the model's parameter file."""
    return {name: value for name, value in params.items() if name not in BENCH_ONLY}


def model_image(ctx):
    """Build the model testbench in the corner's run folder and return its image."""
    return model_run.compile_bench("model_tb", ctx.folder / "model_build")


def calibrate(ctx, params, image=None):
    """Run reset, ZQCL, level trim and one ZQCS on the model and return its figures.

    image is the model testbench's build, or None for a quick build in the calibration's folder.
    """
    folder = ctx.folder / "calibration_model"
    return model_run.run(folder, model_parameters(params), testbench="model_tb", plusargs=["+mode=calibration"],
                         image=image, quick=image is None)


def train(ctx, params, image=None):
    """Run the whole sequence, training and a mission burst on the model and return its figures.

    image is the model testbench's build, or None to build it in the run's folder.
    """
    folder = ctx.folder / "model"
    return model_run.run(folder, model_parameters(params), testbench="model_tb", plusargs=["+mode=full"],
                         image=image)


class LineStream:
    """Standard output that writes each thread's whole lines at once, so two threads' lines never mix."""

    def __init__(self, stream):
        self.stream = stream
        self.lock = threading.Lock()
        self.partial = {}

    def write(self, text):
        ident = threading.get_ident()
        with self.lock:
            lines = (self.partial.pop(ident, "") + text).split("\n")
            if lines[-1]:
                self.partial[ident] = lines[-1]
            if len(lines) > 1:
                self.stream.write("\n".join(lines[:-1]) + "\n")
        return len(text)

    def flush(self):
        with self.lock:
            self.stream.flush()

    def __getattr__(self, name):
        return getattr(self.stream, name)


def corner_model(ctx):
    """Return the model's parameters and its figures after the whole sequence at this corner.

    The slicer decks need only the Vref levels, so they run beside the ZQ block, the model's build and
    calibration and the data and strobe decks, which need its codes. Every deck is the one a serial run would
    make. The calibration and the whole sequence share one build of the model.
    """
    params = static_parameters(ctx)
    stdout = sys.stdout
    sys.stdout = LineStream(stdout)
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            slicers = pool.submit(slicer_parameters, ctx, dict(params))
            params.update(zq_parameters(ctx))
            print(f"model: DC block parameters done, {cpu_minutes():.1f} CPU minutes so far", flush=True)
            image = model_image(ctx)
            codes = lane_codes(calibrate(ctx, params, image))
            print(f"model: timing parameters at {ctx.corner}, codes {codes}", flush=True)
            paths = path_parameters(ctx, codes)
            timing = fixed_timing()
            timing.update(slicers.result())
            timing.update(paths)
    finally:
        sys.stdout.flush()
        sys.stdout = stdout
    params.update(timing)
    print(f"model: timing parameters done, {cpu_minutes():.1f} CPU minutes so far", flush=True)
    figures = train(ctx, params, image)
    print(f"model: training and burst done, {cpu_minutes():.1f} CPU minutes so far", flush=True)
    return params, figures

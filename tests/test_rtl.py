"""Logic unit tests in Icarus and Yosys"""
import pathlib
import re
import subprocess

import pytest

from benches import measure, reset

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests/cases/rtl"
GRAY_LEVEL = {(0, 0): 0, (0, 1): 1, (1, 1): 2, (1, 0): 3}


def simulate(folder, testbench, sources, timeout=300):
    """Compile testbench with sources in Icarus, run it and return its output."""
    image = folder / "sim.vvp"
    files = [str(CASES / testbench)] + [str(source) for source in sources]
    print(f"iverilog {testbench}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + files,
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    assert compiled.stderr == "", compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=timeout, cwd=folder)
    assert ran.returncode == 0, ran.stderr
    assert f"{testbench.removesuffix('.sv')} done" in ran.stdout, ran.stdout[-2000:]
    return ran.stdout


def cases(text):
    """Return {case: {key: int}} from lines 'case: key=value key=value'."""
    table = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+): ((?:\w+=-?\d+ ?)+)$", line)
        if match:
            table[match.group(1)] = {key: int(value) for key, value in re.findall(r"(\w+)=(-?\d+)", match.group(2))}
    return table


def figures(text):
    """Return {name: int} from lines 'name = value'."""
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (-?\d+)$", text, flags=re.MULTILINE)}


# Search engine

@pytest.fixture(scope="module")
def search_run(tmp_path_factory):
    return cases(simulate(tmp_path_factory.mktemp("search"), "search_tb.sv", [RTL / "search.sv"]))


SEARCH_EXPECTED = {
    # case: result, at_end, fail, compares
    "up_6": (6, 0, 0, 4),
    "up_6_swapped": (6, 0, 0, 4),
    "up_below_7": (6, 0, 0, 4),
    "down_10": (10, 0, 0, 4),
    "down_top": (15, 0, 0, 4),
    "down_past_top": (15, 1, 0, 5),
    "down_past_bottom": (0, 1, 0, 5),
    "up_past_top": (15, 1, 0, 5),
    "up_past_bottom": (0, 1, 0, 5),
    "up_short": (15, 1, 1, 5),
    "up_open": (0, 1, 1, 5),
    "wide_20": (20, 0, 0, 5),
    "offset_swap0": (6, 0, 0, 4),
    "offset_swap1": (10, 0, 0, 4),
}


@pytest.mark.parametrize("name", sorted(SEARCH_EXPECTED))
def test_search_result(search_run, name):
    result, at_end, fail, compares = SEARCH_EXPECTED[name]
    row = search_run[name]
    assert (row["result"], row["at_end"], row["fail"], row["compares"]) == (result, at_end, fail, compares)
    assert row["settle_bad"] == 0
    assert row["clocks"] == 9 * compares


def test_search_retries_until_abort(search_run):
    row = search_run["up_open_retry"]
    assert row["fail"] == 1
    assert row["clocks"] == 120
    assert row["compares"] == 13


def test_search_single_compare(search_run):
    assert search_run["single_7_t50"] == {"above": 1, "code": 7, "target": 1, "compares": 1}
    assert search_run["single_6_t50"] == {"above": 0, "code": 6, "target": 1, "compares": 1}
    assert search_run["single_15_t80"] == {"above": 0, "code": 15, "target": 3, "compares": 1}


PAIR_EXPECTED = {
    # case: result, result_b, at_end, at_end_b, fail, compares
    "pair_11_22": (11, 22, 0, 0, 0, 5),
    "pair_past_ends": (31, 0, 1, 1, 0, 6),
    "pair_zero_inside": (0, 15, 0, 0, 0, 6),
    "pair_top": (30, 31, 0, 1, 0, 5),
}


@pytest.mark.parametrize("name", sorted(PAIR_EXPECTED))
def test_search_pair_timed_by_ready(search_run, name):
    row = search_run[name]
    result, result_b, at_end, at_end_b, fail, compares = PAIR_EXPECTED[name]
    assert (row["result"], row["result_b"], row["at_end"], row["at_end_b"], row["fail"], row["compares"]) == \
        (result, result_b, at_end, at_end_b, fail, compares)
    # Each compare ends on the ready of its fifth clock, with no comparator pulse and no code move meanwhile
    assert row["clocks"] == 5 * compares
    assert row["cmp_clk"] == 0
    assert row["moves"] == 0


def test_search_pair_without_ready_ends_in_abort(search_run):
    row = search_run["pair_no_ready"]
    assert (row["fail"], row["compares"], row["clocks"]) == (1, 0, 40)


def test_search_levels_both_ways_bracket_offset_free_crossing(search_run):
    first = search_run["offset_swap0"]["result"]
    second = search_run["offset_swap1"]["result"]
    assert first < 8.5 < second
    assert (first + second + (first > second)) // 2 == 8


# PRBS

@pytest.fixture(scope="module")
def prbs_run(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("prbs"), "prbs_tb.sv", [RTL / "prbs.sv"])


def test_prbs_symbols_match_measure(prbs_run):
    symbols = re.findall(r"^symbol (\d+): ([01])([01])$", prbs_run, flags=re.MULTILINE)
    assert len(symbols) == 32
    bits = measure.prbs7(64)
    for index, g1, g0 in symbols:
        index = int(index)
        assert (int(g1), int(g0)) == (bits[2 * index], bits[2 * index + 1]), f"symbol {index}"
    levels = [GRAY_LEVEL[(int(g1), int(g0))] for _, g1, g0 in symbols]
    assert levels == list(measure.pam4_symbols(32))
    assert "reload symbol 0: 00" in prbs_run


def test_prbs_checker(prbs_run):
    errors = {name: int(count) for name, count in re.findall(r"^(\w+): errors=(\d+)$", prbs_run, flags=re.MULTILINE)}
    assert errors == {"clean": 0, "clean_late_start": 0, "flip_40": 3, "flip_3": 2, "flip_last": 1}


def test_middle_slicer_stream_obeys_recurrence():
    bits = measure.prbs7(2 * 300)
    middle = bits[0::2]
    assert all(middle[n] == middle[n - 6] ^ middle[n - 7] for n in range(7, len(middle)))


# Gear

@pytest.fixture(scope="module")
def gear_run(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("gear"), "gear_tb.sv", [RTL / "gear.sv"])


def gear_streams(text):
    """Return the sent words with their slip and controls, and the beats."""
    words, beats, slip = [], [], None
    for line in text.splitlines():
        if match := re.match(r"^slip (\d+) from word (\d+)$", line):
            slip = int(match.group(1))
        elif match := re.match(r"^word (\d+): ([0-9a-f]{8}) dqs=(\d) gate=(\d)$", line):
            words.append((int(match.group(2), 16), slip, int(match.group(3)), int(match.group(4))))
        elif match := re.match(r"^beat (\d+): msb=([0-9a-f]{2}) lsb=([0-9a-f]{2}) dqs=(\d) gate=(\d)$", line):
            beats.append((int(match.group(2), 16), int(match.group(3), 16), int(match.group(4)), int(match.group(5))))
    return words, beats


def word_levels(word):
    return [GRAY_LEVEL[((word >> (2 * k + 1)) & 1, (word >> (2 * k)) & 1)] for k in range(16)]


def test_gear_gray_to_binary_planes(gear_run):
    words, beats = gear_streams(gear_run)
    assert len(words) == 60
    # Word 0x99999999 alternates levels 1 and 3, word 0x88888888 levels 0 and 3
    assert words[0][0] == 0x99999999 and words[1][0] == 0x88888888
    first = next(index for index, beat in enumerate(beats) if beat[:2] != (0xFF, 0xFF))
    assert beats[first][:2] == (0xAA, 0xFF)
    assert beats[first + 1][:2] == (0xAA, 0xFF)
    assert beats[first + 2][:2] == (0xAA, 0xAA)
    assert beats[first + 3][:2] == (0xAA, 0xAA)


def gear_lag(sent, out):
    """Return the gear latency in symbols from the slip-0 words before the first slip change."""
    return next(lag for lag in range(0, 64, 8) if out[lag:lag + 176] == sent[:176])


def test_gear_slip_delays_stream(gear_run):
    words, beats = gear_streams(gear_run)
    sent = [level for word, _, _, _ in words for level in word_levels(word)]
    out = [2 * ((msb >> i) & 1) + ((lsb >> i) & 1) for msb, lsb, _, _ in beats for i in range(8)]
    lag = gear_lag(sent, out)

    # Slip acts on the word taken with it
    for index in range(len(words)):
        slip = words[index][1]
        for k in range(16):
            position = 16 * index + k
            expected = sent[position - slip] if position - slip >= 0 else 3
            assert out[lag + position] == expected, f"word {index} symbol {k} slip {slip}"
    assert {slip for _, slip, _, _ in words} == {0, 1, 5, 15}


def test_gear_strobe_controls_ride_with_their_word(gear_run):
    words, beats = gear_streams(gear_run)
    sent = [level for word, _, _, _ in words for level in word_levels(word)]
    out = [2 * ((msb >> i) & 1) + ((lsb >> i) & 1) for msb, lsb, _, _ in beats for i in range(8)]
    lag = gear_lag(sent, out)
    for index, (_, _, dqs, gate) in enumerate(words):
        beat = lag // 8 + 2 * index
        assert beats[beat][2:] == (dqs, gate)
        assert beats[beat + 1][2:] == (dqs, gate)


# Controller on the behavioural lane

@pytest.fixture(scope="module")
def ctrl_run(tmp_path_factory):
    sources = [CASES / "lane_stub.sv"] + sorted(RTL.glob("*.sv"))
    text = simulate(tmp_path_factory.mktemp("ctrl"), "ctrl_tb.sv", sources, timeout=600)
    return cases(text), figures(text)


STARTUP = {"pcode": 6, "ncode": 10, "tcode": 13, "quad_offset": -1, "pair_offset": 3, "pcode_quad": 5,
           "pcode_pair": 9, "vref_h": 8, "vref_m": 7, "vref_l": 10, "dly_code": 83, "slip": 3,
           "timeout": 0, "range": 0, "train_flag": 0, "cal_done": 1, "train_done": 1, "state": 4,
           "ocode_rh": 11, "ocode_rm": 18, "ocode_rl": 14, "ocode_fh": 22, "ocode_fm": 13, "ocode_fl": 16,
           "offset_range": 0}


def test_ctrl_startup_codes(ctrl_run):
    rows, _ = ctrl_run
    assert rows["startup"] == STARTUP


def test_ctrl_registers(ctrl_run):
    _, numbers = ctrl_run
    expected = {0: 0x03, 1: 0xA6, 2: 0x3F, 3: 13, 4: 0x78, 5: 0x3A, 6: 83, 7: 6, 8: 0,
                9: 11, 10: 18, 11: 14, 12: 22, 13: 13, 14: 16}
    assert {address: numbers[f"register_{address}"] for address in expected} == expected
    assert numbers["override_dly_code"] == 64
    assert numbers["override_ocode_fm"] == 7


def test_ctrl_clock_counts(ctrl_run):
    _, numbers = ctrl_run
    print({key: numbers[key] for key in ("zqcl_clocks", "trim_clocks", "offset_clocks", "train_clocks",
                                         "zqcs_hold_clocks", "zqcs_step_clocks", "wake_clocks")})
    assert numbers["zqcl_clocks"] <= 100
    assert numbers["zqcs_hold_clocks"] <= 64
    assert numbers["zqcs_step_clocks"] <= 64
    assert numbers["zqcs_open_clocks"] <= 64
    assert numbers["zqcl_open_clocks"] <= 256
    assert numbers["zqcl_end_clocks"] <= 256
    assert numbers["wake_clocks"] <= 16
    # Three levels of five compares of six clocks, a start clock and four settle clocks a level, the
    # clock that starts training, the preamble, the drain and the release
    assert numbers["offset_clocks"] == 147


def test_ctrl_zqcs(ctrl_run):
    rows, _ = ctrl_run
    assert rows["zqcs_hold"] == STARTUP
    assert rows["zqcs_step"] == {**STARTUP, "pcode": 7, "pcode_quad": 6, "pcode_pair": 10}
    assert rows["zqcs_back"] == STARTUP
    assert rows["zqcs_open"] == {**STARTUP, "timeout": 1}


def test_ctrl_mission_words(ctrl_run):
    _, numbers = ctrl_run
    assert numbers["mission_words_right"] == 40
    assert numbers["mission_words_wrong"] == 0


def test_ctrl_failing_reference_keeps_codes(ctrl_run):
    rows, _ = ctrl_run
    assert rows["open"] == {**STARTUP, "timeout": 1}
    assert rows["short"] == {**STARTUP, "timeout": 1}


def test_ctrl_crossing_past_weak_end(ctrl_run):
    rows, _ = ctrl_run
    row = rows["past_end"]
    assert (row["pcode"], row["ncode"], row["range"], row["timeout"]) == (0, 10, 1, 0)
    # The quad's tie between codes 4 and 5 keeps the side of pcode 0, and the pair code 9 lies 9 codes above
    # pcode 0, so its offset is held at 7
    assert (row["quad_offset"], row["pair_offset"], row["pcode_quad"], row["pcode_pair"]) == (4, 7, 4, 7)


def test_ctrl_level_tie_keeps_zq_side(ctrl_run):
    rows, _ = ctrl_run
    # Quad searches 6 and 3 tie between codes 4 and 5 in either order, and the tie keeps 5, nearer pcode 6
    assert (rows["startup"]["quad_offset"], rows["startup"]["pcode_quad"]) == (-1, 5)
    assert rows["trim_reverse"] == STARTUP


def test_ctrl_level_targets_follow_l0(ctrl_run):
    rows, _ = ctrl_run
    # Termination swaps 13 and 14 keep 13 with L0 half a step low: the quad's target falls from 4.5 to 4.25
    # codes (code 4) and the pair's from 9 to 8.5 codes, a tie that keeps code 8, nearer pcode 6
    assert rows["trim_term_half"] == {**STARTUP, "tcode": 13, "quad_offset": -2, "pcode_quad": 4,
                                      "pair_offset": 2, "pcode_pair": 8}


def test_ctrl_wake_during_training(ctrl_run):
    rows, _ = ctrl_run
    assert rows["wake_in_training"] == {**STARTUP, "state": 7}


def test_ctrl_first_symbol_after_idle(ctrl_run):
    rows, _ = ctrl_run
    # The low slicer fails the first burst symbol below Vref code 11: slip still found,
    # the other sweeps unharmed, the low window 11..14
    assert rows["idle_isi"] == {**STARTUP, "vref_l": 12}


def test_ctrl_delay_runs(ctrl_run):
    rows, _ = ctrl_run
    # Window opening just before code 0: the run from code 0 is skipped
    assert rows["early_window"]["dly_code"] == 86
    assert rows["early_window"]["train_flag"] == 0
    # Two runs in range: the first complete one, not their joint centre
    assert rows["late_window"]["dly_code"] == 48
    assert rows["late_window"]["slip"] == 3
    # No complete run: flag, delay code kept
    assert rows["short_line"]["train_flag"] == 1
    assert rows["short_line"]["dly_code"] == 48
    assert rows["short_line"]["slip"] == 2


def test_ctrl_offset_search_ends(ctrl_run):
    rows, _ = ctrl_run
    # rh past the top, fh past the bottom, rm between codes 0 and 1, fl between 30 and 31
    assert rows["offset_ends"] == {**STARTUP, "ocode_rh": 31, "ocode_rm": 0, "ocode_fh": 0, "ocode_fl": 30,
                                   "offset_range": 1}
    assert rows["offset_flag_cleared"] == {**rows["offset_ends"], "offset_range": 0}


def test_ctrl_offset_search_without_decisions_keeps_codes(ctrl_run):
    rows, _ = ctrl_run
    assert rows["offset_mute"] == {**rows["offset_flag_cleared"], "train_flag": 1}


def test_ctrl_training_without_decisions_ends_by_itself(ctrl_run):
    rows, numbers = ctrl_run
    # Every sweep waits out its collect time at every code, both delay sweeps included, and still ends
    # before the sequencer's training limit, so only the training flag is set
    assert rows["mute"] == rows["offset_mute"]
    assert rows["mute"]["timeout"] == 0
    assert numbers["mute_train_clocks"] < 24576


def test_ctrl_ties_only_on_released_pin(ctrl_run):
    _, numbers = ctrl_run
    assert numbers["tie_faults"] == 0


def test_ctrl_closed_eye_keeps_codes(ctrl_run):
    rows, _ = ctrl_run
    row = rows["closed_eye"]
    assert row["train_flag"] == 1
    assert (row["dly_code"], row["vref_h"], row["vref_m"], row["vref_l"]) == (48, 8, 7, 10)


# Synthesis

def synthesise(folder, sources):
    """Synthesise plaq_ctrl from sources in Yosys and return the log."""
    names = " ".join(str(source) for source in sources)
    script = f"read_slang {names} --top plaq_ctrl; synth -top plaq_ctrl; check -assert; stat"
    print(f"yosys synth plaq_ctrl from {len(sources)} files", flush=True)
    ran = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-p", script],
                         capture_output=True, text=True, timeout=300)
    log = (folder / "yosys.log").read_text() if (folder / "yosys.log").exists() else ""
    assert ran.returncode == 0, ran.stderr + log[-3000:]
    return log


def flop_problems(log):
    """Return latch and unreset flop cells named in a Yosys stat."""
    cells = set(re.findall(r"\$_(?:DLATCH|DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE)_\w*", log))
    reset_flop = re.compile(r"\$_DFFE?_PN[01]P?_$")
    return sorted(cell for cell in cells if not reset_flop.match(cell))


def test_synthesis_has_no_latch_and_every_flop_reset(tmp_path):
    log = synthesise(tmp_path, sorted(RTL.glob("*.sv")))
    assert re.search(r"\$_DFF", log)
    assert "Latch inferred" not in log
    assert flop_problems(log) == []


def test_synthesis_check_catches_latch(tmp_path):
    log = synthesise(tmp_path, [CASES / "latch.sv"])
    assert flop_problems(log) == ["$_DFF_P_", "$_DLATCH_P_"]


def test_rtl_has_no_real():
    for source in RTL.glob("*.sv"):
        assert not re.search(r"\b(real|shortreal|realtime)\b", source.read_text()), source.name


# Reset bench

def test_reset_bench(tmp_path):
    count, names = reset.run(tmp_path)
    assert (count, names) == (0, [])


def test_reset_parse_counts_named_outputs():
    assert reset.parse("unknown output: pcode\nunknown output: tcode\nunknown_outputs = 2\n") == (2, ["pcode", "tcode"])


@pytest.mark.parametrize("text", ["", "unknown_outputs = \n", "unknown_outputs = x\n",
                                  "unknown_outputs = 1\n", "unknown_outputs = 0\nunknown_outputs = 0\n",
                                  "unknown output: pcode\nunknown_outputs = 0\n"])
def test_reset_parse_rejects_garbled(text):
    with pytest.raises(ValueError):
        reset.parse(text)

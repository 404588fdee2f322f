"""Flow report parsing"""
import json
import pathlib

import pytest

from benches import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def sections(text):
    """Split a corner report into its title and its sections, each a list of paths."""
    title, *parts = text.split("\n==== ")
    split = []
    for part in parts:
        header, *paths = part.split("\nStartpoint:")
        split.append((header, ["Startpoint:" + path for path in paths]))
    return title, split


def joined(title, split):
    return title + "".join(f"\n==== {header}" + "".join("\n" + path for path in paths) for header, paths in split)


# Corner slacks

GOOD_SLACKS = {("slow", "max"): 2.172, ("slow", "min"): 0.337, ("fast", "max"): 3.507, ("fast", "min"): 0.108}


def test_slacks_known_answer():
    print("corner report: worst path of each section")
    assert flow.worst_slacks(case("corners_good.rpt")) == GOOD_SLACKS


def test_slacks_worst_in_both_orders():
    print("corner report: paths of every section reversed")
    title, split = sections(case("corners_good.rpt"))
    reversed_text = joined(title, [(header, paths[::-1]) for header, paths in split])
    assert reversed_text != case("corners_good.rpt")
    assert flow.worst_slacks(reversed_text) == GOOD_SLACKS


def test_slacks_negative_is_worst():
    print("corner report: one violated path among met ones")
    text = case("corners_good.rpt").replace("3.991   slack (MET)", "-0.125   slack (VIOLATED)")
    assert flow.worst_slacks(text)[("fast", "max")] == -0.125


def test_slacks_missing_section_fails():
    print("corner report: fast hold section left out")
    with pytest.raises(ValueError, match="corner fast, path_delay min"):
        flow.worst_slacks(case("corners_no_fast_hold.rpt"))


def test_slacks_garbled_line_fails():
    print("corner report: garbled slack line")
    with pytest.raises(ValueError, match="unparsed slack line"):
        flow.worst_slacks(case("corners_garbled.rpt"))


def test_slacks_no_paths_fails():
    print("corner report: section with no timed path")
    title, split = sections(case("corners_good.rpt"))
    split = [(header, [] if header.startswith("corner slow path_delay min") else paths) for header, paths in split]
    text = joined(title, split).replace("corner slow path_delay min", "corner slow path_delay min\nNo paths found.")
    with pytest.raises(ValueError, match="no timed path"):
        flow.worst_slacks(text)


def test_slacks_wrong_corner_fails():
    print("corner report: fast path inside a slow section")
    title, split = sections(case("corners_good.rpt"))
    split[0] = (split[0][0], [split[0][1][0].replace("Corner: slow", "Corner: fast")] + split[0][1][1:])
    with pytest.raises(ValueError, match="holds paths of"):
        flow.worst_slacks(joined(title, split))


def test_slacks_verdict_must_agree():
    print("corner report: negative slack marked as met")
    text = case("corners_good.rpt").replace("3.991   slack (MET)", "-3.991   slack (MET)")
    with pytest.raises(ValueError, match="disagrees"):
        flow.worst_slacks(text)


# Derate

def test_derate_known_answer():
    print("derate: early 0.95 and late 1.05 on everything")
    assert flow.derate_pct(case("derate_good.sdc")) == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("name, expected", [("derate_net_early_smaller.sdc", 3.0), ("derate_cell_late_smaller.sdc", 2.0)])
def test_derate_smallest_in_both_orders(name, expected):
    print(f"derate: {name}")
    assert flow.derate_pct(case(name)) == pytest.approx(expected, abs=1e-9)


def test_derate_missing_late_fails():
    print("derate: late derate left out")
    with pytest.raises(ValueError, match="no late derate"):
        flow.derate_pct(case("derate_good.sdc").replace("set_timing_derate -late 1.0500\n", ""))


def test_derate_data_only_fails():
    print("derate: early derate on data paths alone")
    with pytest.raises(ValueError, match="no early derate on cell delays of clock paths"):
        flow.derate_pct(case("derate_data_only.sdc"))


def test_derate_garbled_fails():
    print("derate: garbled factor")
    text = case("derate_good.sdc").replace("-late 1.0500", "-late 1.05OO")
    with pytest.raises(ValueError, match="unparsed derate line"):
        flow.derate_pct(text)


# Detailed route

def test_route_known_answers():
    print("route: clean metrics and metrics with errors left")
    assert flow.route_violations(json.loads(case("route_clean.json"))) == 0
    assert flow.route_violations(json.loads(case("route_left.json"))) == 7


def test_route_missing_count_fails():
    print("route: final count left out")
    metrics = json.loads(case("route_clean.json"))
    del metrics["detailedroute__route__drc_errors"]
    with pytest.raises(ValueError, match="no detailedroute__route__drc_errors"):
        flow.route_violations(metrics)


def test_route_garbled_count_fails():
    print("route: count that is not a number")
    metrics = json.loads(case("route_clean.json"))
    metrics["detailedroute__route__drc_errors"] = "0?"
    with pytest.raises(ValueError, match="not a count"):
        flow.route_violations(metrics)


# Design size

def test_size_known_answer():
    print("size: cells and area without fill")
    assert flow.design_size(json.loads(case("report_metrics.json"))) == (4402, 64645.3)


def test_size_missing_fails():
    print("size: area left out")
    metrics = json.loads(case("report_metrics.json"))
    del metrics["finish__design__instance__area__stdcell"]
    with pytest.raises(ValueError, match="instance__area__stdcell"):
        flow.design_size(metrics)

"""Finger merge of the extracted leg"""
import pytest

from layout import merge_fingers as merger


def test_merge_known_fingers():
    print("merge_fingers: three fingers, one with drain and source swapped, and a second gate")
    lines = [".subckt leg a b c vss",
             "X0 a g c vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=0.13u pre_layout=0",
             "X1 c g a vss sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.5u l=0.13u pre_layout=0",
             "X2 a g c vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=0.13u pre_layout=0",
             "X3 a h c vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=0.13u pre_layout=0",
             "C0 a vss 1f", ".ends"]
    merged = merger.merge(lines)
    devices = [line for line in merged if line.startswith("Xm")]
    assert len(devices) == 2
    fields = dict(field.split("=") for field in devices[0].split()[6:])
    assert devices[0].split()[1:6] == ["a", "g", "c", "vss", "sg13_lv_nmos"]
    assert int(fields["ng"]) == 3
    assert float(fields["w"]) == pytest.approx(1.5e-6)
    assert float(fields["ad"]) == pytest.approx(0.1e-12 + 0.4e-12 + 0.1e-12)
    assert float(fields["as"]) == pytest.approx(0.2e-12 + 0.3e-12 + 0.2e-12)
    assert float(fields["pd"]) == pytest.approx(1e-6 + 4e-6 + 1e-6)
    assert float(fields["ps"]) == pytest.approx(2e-6 + 3e-6 + 2e-6)
    assert "C0 a vss 1f" in merged and merged[0] == lines[0] and merged[-1] == ".ends"
    assert merger.totals(lines) == merger.totals(merged)


def test_merge_keeps_unequal_fingers_apart():
    print("merge_fingers: fingers of 0.5 and 0.6 um stay two devices")
    lines = ["X0 a g c vss sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u",
             "X1 a g c vss sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.6u l=0.13u"]
    assert len([line for line in merger.merge(lines) if line.startswith("Xm")]) == 2


@pytest.mark.parametrize("line", [
    "X0 a g c vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u l=0.13u",
    "X0 a g c vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5q l=0.13u",
    "X0 a g c vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u ng=2 l=0.13u",
    "X0 a g c vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=0.13u stray"])
def test_merge_garbled_line_fails(line):
    print(f"merge_fingers: refuses {line}")
    with pytest.raises(ValueError):
        merger.merge([line])

"""Tests of layout/merge_fingers.py on small netlists written here (known answers)."""
import importlib.util
import os

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
spec = importlib.util.spec_from_file_location(
    "merge_fingers", os.path.join(HERE, "..", "layout", "merge_fingers.py"))
mf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mf)


def dev(line):
    name, d, g, s, b, model, p = mf.parse_mos(line)
    return d, g, s, b, p


NET = [
    ".subckt blk a b c VDD VSS",
    "X0 a g c VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=10 l=0.5",
    "X1 c g a VSS sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=5 ps=12 w=10 l=0.5",   # same, swapped
    "X2 a g c VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=10 l=1",     # other length
    "X3 a h c VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=10 l=0.5",   # other gate
    "X4 c c c VSS sky130_fd_pr__nfet_01v8 ad=7 pd=20 as=1.5k ps=2k w=5 l=0.5",  # shorted dummy
    "X5 c c c VSS sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=0 ps=0 w=5 l=0.5",
    "C0 a VSS 1.5e-15",
    "X6 a b sky130_fd_pr__cap_mim_m3_1 l=50 w=50",
    ".ends blk",
]


def test_parallel_fingers_add_up_and_keep_each_nets_junction():
    text, n_in, n_out = mf.merge(NET)
    assert (n_in, n_out) == (6, 4)
    mos = [dev(t) for t in text if mf.parse_mos(t)]
    d, g, s, b, p = mos[0]
    assert (d, g, s) == ("a", "g", "c")
    assert p["w"] == pytest.approx(20) and p["nf"] == 2 and p["l"] == pytest.approx(0.5)
    # net a: 1 (X0 drain) + 5 (X1 source); net c: 2 (X0 source) + 3 (X1 drain)
    assert p["ad"] == pytest.approx(6) and p["as"] == pytest.approx(5)
    assert p["pd"] == pytest.approx(16) and p["ps"] == pytest.approx(14)
    # another length and another gate stay apart
    assert mos[1][4]["l"] == pytest.approx(1) and mos[2][1] == "h"
    # the dummies merge, and the 1.5k um2 of shared diffusion stays on net c
    dd = mos[3][4]
    assert dd["w"] == pytest.approx(10) and dd["ad"] + dd["as"] == pytest.approx(1508)
    # everything else passes unchanged
    assert "C0 a VSS 1.5e-15" in text and "X6 a b sky130_fd_pr__cap_mim_m3_1 l=50 w=50" in text


def test_numbers_with_suffixes():
    assert mf.number("1.09934k") == pytest.approx(1099.34)
    assert mf.number("2.5u") == pytest.approx(2.5e-6)
    assert mf.number("3meg") == pytest.approx(3e6)
    with pytest.raises(mf.NetlistError):
        mf.number("1.2x")


def test_bad_input_fails(tmp_path):
    with pytest.raises(mf.NetlistError):
        mf.merge(["X0 a g c VSS sky130_fd_pr__nfet_01v8 w=1 l=1"])          # no subcircuit
    with pytest.raises(mf.NetlistError):
        mf.merge([".subckt x a", "X0 a g c VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=2"])
    with pytest.raises(mf.NetlistError):
        mf.merge([".subckt x a", "X0 a g c VSS sky130_fd_pr__nfet_01v8 w=1 junk"])
    assert mf.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    src = tmp_path / "in.spice"
    src.write_text("\n".join(NET) + "\n")
    out = tmp_path / "out.spice"
    assert mf.main([str(src), str(out)]) == 0
    assert "generated" in out.read_text().splitlines()[0]

"""tools/merge_fingers.py on small netlists with known answers."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def finger(name, drain, source, ad=0.2, as_=0.3, pd=1.0, ps=2.0, w=1.125, model=NFET, extra=""):
    return f"{name} {drain} g {source} vss {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l=0.15{extra}"


def netlist(*lines):
    return "\n".join([".subckt blk a b g vss", *lines, "C0 a vss 1.5f", ".ends blk"]) + "\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def values(words):
    return {k: float(v) for k, _, v in (w.partition("=") for w in words[6:])}


def test_fingers_in_either_order_become_one_instance_with_their_areas():
    text = netlist(finger("X0", "a", "b", ad=0.2, as_=0.3), finger("X1", "b", "a", ad=0.5, as_=0.7),
                   finger("X2", "a", "b", ad=0.2, as_=0.3))
    out = merge_fingers.merge(text)
    (words,) = devices(out)
    assert words[:6] == ["X0", "a", "g", "b", "vss", NFET]
    v = values(words)
    assert v["m"] == 3 and v["mult"] == 3
    # a holds 0.2 + 0.7 + 0.2 and b 0.3 + 0.5 + 0.3, written per finger
    assert v["ad"] * v["m"] == pytest.approx(1.1)
    assert v["as"] * v["m"] == pytest.approx(1.1)
    assert v["pd"] * v["m"] == pytest.approx(1.0 + 2.0 + 1.0)
    assert v["ps"] * v["m"] == pytest.approx(2.0 + 1.0 + 2.0)
    assert "C0 a vss 1.5f" in out and ".ends blk" in out


def test_unequal_areas_are_kept_on_their_own_nets():
    out = merge_fingers.merge(netlist(finger("X0", "b", "a", ad=4.0, as_=1.0), finger("X1", "b", "a", ad=4.0, as_=1.0)))
    v = values(devices(out)[0])
    # sorted, a comes first: its area is the fingers' source area
    assert (v["ad"], v["as"]) == (pytest.approx(1.0), pytest.approx(4.0))


def test_other_nets_widths_or_models_stay_apart():
    text = netlist(finger("X0", "a", "b"), finger("X1", "a", "vss"), finger("X2", "a", "b", w=2.0),
                   finger("X3", "a", "b", model="sky130_fd_pr__nfet_01v8_lvt"))
    assert len(devices(merge_fingers.merge(text))) == 4


def test_a_shorted_dummy_keeps_both_areas():
    out = merge_fingers.merge(netlist(finger("X0", "a", "a", ad=0.2, as_=18.9, pd=1.5, ps=148.0)))
    v = values(devices(out)[0])
    assert v["ad"] + v["as"] == pytest.approx(19.1)
    assert v["pd"] + v["ps"] == pytest.approx(149.5)


def test_an_existing_multiplier_counts():
    out = merge_fingers.merge(netlist(finger("X0", "a", "b", extra=" m=2"), finger("X1", "a", "b")))
    v = values(devices(out)[0])
    assert v["m"] == 3
    assert v["ad"] == pytest.approx(0.2)


def test_capacitors_and_resistors_pass_through():
    text = netlist(finger("X0", "a", "b"), "X9 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30",
                   "X8 a b vss sky130_fd_pr__res_high_po_0p69 l=15")
    out = merge_fingers.merge(text)
    assert "X9 a b sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in out
    assert "X8 a b vss sky130_fd_pr__res_high_po_0p69 l=15" in out


@pytest.mark.parametrize("text", [
    "",
    "* no subcircuit\nX0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15\n",
    netlist("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 l=0.15"),
    netlist("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=x ps=1 w=1 l=0.15"),
    netlist("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1", "+ l=0.15"),
    netlist("C1 a b 1f"),
    netlist("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=0.15 mult=2"),
])
def test_garbled_or_empty_netlists_fail(text):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(text)


def test_the_command_fails_on_a_missing_file(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()

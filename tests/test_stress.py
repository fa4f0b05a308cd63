"""The rated transistors' nets from a deck, and their largest voltages at each level."""
import math

import numpy as np
import pytest

from conftest import write_table
from measure import stress, terminals
from measure.table import MeasureError

CELLS = """* blocks
.subckt stage a b vdd vss
XM1 a g  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
XM2 vdd vcas a vss sky130_fd_pr__nfet_g5v0d10v5 L = 0.5 W = 2
+ nf=1
XC1 g b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Rb vcas vdd 1k
.ends stage
"""

DECK = """* run at a corner
.include /pdk/sky130A/libs.tech/combined/models_fet.spice
.include cells.spice
.global vglob
.subckt barloop in out vdd vss
Xs1 in n1 vdd vss stage
Xs2 n1 out vdd vss stage
XP1 out vglob vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ; a comment
.ends barloop
.subckt stage a b vdd vss
XM9 a a a a sky130_fd_pr__nfet_01v8 l=0.15 w=1
.ends stage
XDUT rf out sup 0 barloop
XB1 x x sup sup sky130_fd_pr__pfet_01v8 l=1 w=10
Vsup sup 0 1.8
.control
Xnot a b c d e
.endc
"""


def lay_deck(folder, deck=DECK, cells=CELLS):
    (folder / "run.sp").write_text(deck)
    (folder / "cells.spice").write_text(cells)
    return folder / "run.sp"


def test_nets_are_named_as_ngspice_flattens_them(tmp_path):
    found = terminals.devices(lay_deck(tmp_path), "barloop")
    assert [(device.name, device.model[14:], device.nets) for device in found] == [
        ("xdut.xs1.xm1", "nfet_01v8", ("rf", "xdut.xs1.g", "0")),
        ("xdut.xs1.xm2", "nfet_g5v0d10v5", ("sup", "xdut.xs1.vcas", "rf")),
        ("xdut.xs2.xm1", "nfet_01v8", ("xdut.n1", "xdut.xs2.g", "0")),
        ("xdut.xs2.xm2", "nfet_g5v0d10v5", ("sup", "xdut.xs2.vcas", "xdut.n1")),
        ("xdut.xp1", "pfet_01v8", ("out", "vglob", "sup")),
    ]
    assert terminals.nets(found)[:3] == ["rf", "xdut.xs1.g", "sup"]
    assert "0" not in terminals.nets(found)


def test_the_source_file_lists_every_net(tmp_path):
    terminals.write(lay_deck(tmp_path), "barloop", tmp_path / "terminals.sp")
    text = (tmp_path / "terminals.sp").read_text()
    assert text.splitlines()[1:3] == [".control", "set terminals = ( v(rf) v(xdut.xs1.g) v(sup) v(xdut.xs1.vcas) v(xdut.n1) "
                                      "v(xdut.xs2.g) v(xdut.xs2.vcas) v(out) v(vglob) )"]


@pytest.mark.parametrize("change, words", [
    (("XP1 out", "XP1 out vglob vdd vdd nowhere\nXP2 out"), "defined nowhere"),
    (("XP1 out vglob vdd vdd sky130_fd_pr__pfet_01v8", "XP1 out vglob vdd vdd sky130_fd_pr__pfet_01v8_hvt"), "no rating"),
    (("XP1 out vglob vdd vdd sky130_fd_pr__pfet_01v8", "MP1 out vglob vdd vdd pmos"), "no rating"),
    (("Xs2 n1 out vdd vss stage", "Xs2 n1 out vdd stage"), "ports"),
    ((".ends barloop", ""), "never closed"),
    ((".include cells.spice", ".include absent.spice"), "no such file"),
    (("XDUT rf out sup 0 barloop", ""), "no instance"),
])
def test_a_deck_that_cannot_be_read_fails(tmp_path, change, words):
    deck = lay_deck(tmp_path, DECK.replace(*change))
    with pytest.raises(MeasureError, match=words):
        terminals.devices(deck, "barloop")


def emf(dbm):
    return 2 * math.sqrt(2 * 50 * 10 ** ((dbm - 30) / 10))


def lay_run(folder, swing):
    """A run folder whose -10 and -5 dBm levels swing xdut.xs1.g by swing[level] about 0.9 V."""
    lay_deck(folder)
    nets = terminals.nets(terminals.devices(folder / "run.sp", "barloop"))
    t = np.arange(0, 20e-9, 10e-12)
    level = np.where(t < 10e-9, -10.0, -5.0)
    values = {net: np.full(len(t), 0.5) for net in nets}
    values["sup"] = np.full(len(t), 1.8)
    values["xdut.xs1.g"] = 0.9 + np.where(level == -10, swing[-10], swing[-5]) * np.sin(2 * np.pi * 2.44e9 * t)
    columns = [t, [emf(x) for x in level]] + [values[net] for net in nets]
    write_table(folder / "terminals.txt", ["time", "emfpk"] + [f"v({net})" for net in nets], np.column_stack(columns).tolist())


def test_largest_voltages_against_their_ratings(tmp_path):
    lay_run(tmp_path, {-10: 0.5, -5: 1.5})
    fig = stress.run(tmp_path, [-10, -5])
    # xdut.xs1.xm1: gate 0.9 + 1.5 V against source 0 V reaches 2.4 V, over 1.98 V
    assert fig["worst_ratio_m5"] == pytest.approx(2.4 / 1.98, rel=1e-3)
    assert fig["over_limit_m5"] == 1
    # at -10 dBm xdut.xs1.xm1's gate reaches 1.4 V, above xdut.xp1's 1.3 V from sup to vglob
    assert fig["worst_ratio_m10"] == pytest.approx(1.4 / 1.98, rel=1e-3)
    assert fig["over_limit_m10"] == 0
    rows = [line.split(",") for line in (tmp_path / "stress.csv").read_text().splitlines()]
    assert rows[0][:6] == ["level_dbm", "device", "model", "vgs", "vgd", "vds"]
    cascode = [row for row in rows if row[:2] == ["-5", "xdut.xs1.xm2"]][0]
    # gate vcas and source rf at 0.5 V, drain sup at 1.8 V
    assert [float(volts) for volts in cascode[3:6]] == pytest.approx([0.0, 1.3, 1.3], abs=1e-6)
    assert cascode[6:] == ["5", "5", "10.5"]


def test_a_level_that_was_not_run_fails(tmp_path):
    lay_run(tmp_path, {-10: 0.1, -5: 0.2})
    with pytest.raises(MeasureError, match="no level at -20"):
        stress.run(tmp_path, [-20])


def test_a_table_without_a_net_fails(tmp_path):
    lay_run(tmp_path, {-10: 0.1, -5: 0.2})
    deck = (tmp_path / "run.sp").read_text().replace("Xs2 n1 out vdd vss stage", "Xs2 n1 out vdd vss stage\nXs3 out n3 vdd vss stage")
    (tmp_path / "run.sp").write_text(deck)
    with pytest.raises(MeasureError, match="no column"):
        stress.run(tmp_path, [-10])

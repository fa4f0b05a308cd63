from pathlib import Path

import pytest

from conftest import write_table
from measure import headroom
from measure.table import MeasureError

ROOT = Path(__file__).resolve().parents[1]

# stage 2 as its extraction lists it: a device a finger, some drawn with drain and source swapped,
# numbered anew, and a dummy
STAGE2_DRAWN = """.subckt stage2 in out src vb2 vdd vss
X0 out vg4 x3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
X1 x3 vg4 out vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
X2 x3 g3 src vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 src g3 x3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X5 g3 in sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X6 vb2 g3 vss sky130_fd_pr__res_high_po_0p35 l=14.1
.ends stage2
"""


def lay_deck(folder, stage2=None):
    """run.sp as signoff writes it: the cells, then the headroom deck."""
    blocks = [(ROOT / f"ip/{name}.sp").read_text() for name in ("stage1", "gainctl", "bias")]
    blocks.append(stage2 if stage2 is not None else (ROOT / "ip/stage2.sp").read_text())
    (folder / "cells.spice").write_text("\n".join(blocks))
    (folder / "run.sp").write_text(f"* run at tt\n.include cells.spice\n.include {ROOT / 'tb/headroom.sp'}\n")
    return folder / "run.sp"


def test_schematic_devices_are_found_by_their_nets(tmp_path):
    found = headroom.fingers(lay_deck(tmp_path))
    assert list(found) == list(headroom.DEVICES)
    assert found["m3"] == ["m.xdut.xcore.x2.xm3.msky130_fd_pr__nfet_01v8"]
    assert found["mp0"] == ["m.xdut.xcore.x4.xmp0.msky130_fd_pr__pfet_01v8"]
    assert found["m2r"] == ["m.xdut.xcore.x4.xm2r.msky130_fd_pr__nfet_g5v0d10v5"]
    assert found["m1"] == ["m.xdut.xcore.x1.xm1.msky130_fd_pr__nfet_01v8"]
    # the replica's four fingers share their nets
    assert found["m1r"] == [f"m.xdut.xcore.x4.xm1r{finger}.msky130_fd_pr__nfet_01v8" for finger in "abcd"]


def test_drawn_fingers_are_found_by_their_nets(tmp_path):
    found = headroom.fingers(lay_deck(tmp_path, STAGE2_DRAWN))
    assert found["m3"] == ["m.xdut.xcore.x2.x2.msky130_fd_pr__nfet_01v8", "m.xdut.xcore.x2.x3.msky130_fd_pr__nfet_01v8"]
    assert found["m4"] == ["m.xdut.xcore.x2.x0.msky130_fd_pr__nfet_01v8_lvt", "m.xdut.xcore.x2.x1.msky130_fd_pr__nfet_01v8_lvt"]


def test_the_source_file_lists_every_finger_in_order(tmp_path):
    deck = lay_deck(tmp_path, STAGE2_DRAWN)
    headroom.write(deck, tmp_path / "list.sp")
    lines = (tmp_path / "list.sp").read_text().splitlines()
    assert lines[1] == ".control" and lines[3] == ".endc"
    listed = lines[2].removeprefix("set headroom_devices = ( ").removesuffix(" )").split()
    assert listed == [device for group in headroom.fingers(deck).values() for device in group]


@pytest.mark.parametrize("change", [
    ("X2 x3 g3 src", "X2 x3 g3 src2"),
    ("X2 x3 g3 src vss sky130_fd_pr__nfet_01v8", "X2 x3 g3 src vss sky130_fd_pr__pfet_01v8"),
])
def test_a_device_that_is_not_there_fails(tmp_path, change):
    stage2 = STAGE2_DRAWN.replace(*change).replace("X3 src g3 x3", "X3 src g4 x3")
    with pytest.raises(MeasureError, match="stage2 has no"):
        headroom.fingers(lay_deck(tmp_path, stage2))


def test_a_missing_block_fails(tmp_path):
    with pytest.raises(MeasureError, match="stage2"):
        headroom.fingers(lay_deck(tmp_path, ""))


def lay_run(folder, vds_of):
    """A run folder with the drawn stage 2 whose every finger has Vdsat 0.1 V and Vds from vds_of."""
    groups = headroom.fingers(lay_deck(folder, STAGE2_DRAWN))
    devices = [device for group in groups.values() for device in group]
    rows = [[index, vds_of(device), 0.1] for index, device in enumerate(devices)]
    write_table(folder / "headroom.txt", ["index", "vds", "vdsat"], rows)
    return devices


def test_margins_take_the_least_finger_and_either_orientation(tmp_path):
    # M3's finger X3 is drawn swapped, so ngspice gives it a negative Vds
    special = {"m.xdut.xcore.x2.x2.msky130_fd_pr__nfet_01v8": 0.40, "m.xdut.xcore.x2.x3.msky130_fd_pr__nfet_01v8": -0.25,
               "m.xdut.xcore.x4.xmp2.msky130_fd_pr__pfet_01v8": 0.35}
    lay_run(tmp_path, lambda device: special.get(device, 0.6))
    fig = headroom.run(tmp_path)
    assert fig["m3_margin_v"] == pytest.approx(0.15)
    assert fig["mp2_margin_v"] == pytest.approx(0.25)
    assert fig["m4_margin_v"] == pytest.approx(0.5)
    assert fig["margin_min_v"] == pytest.approx(0.15)
    assert len(fig) == len(headroom.DEVICES) + 1


def test_a_short_or_garbled_table_fails(tmp_path):
    devices = lay_run(tmp_path, lambda device: 0.6)
    rows = [[index, 0.6, 0.1] for index in range(len(devices) - 1)]
    write_table(tmp_path / "headroom.txt", ["index", "vds", "vdsat"], rows)
    with pytest.raises(MeasureError, match="rows"):
        headroom.run(tmp_path)
    rows = [[index, 0.6, 0.0 if index == 3 else 0.1] for index in range(len(devices))]
    write_table(tmp_path / "headroom.txt", ["index", "vds", "vdsat"], rows)
    with pytest.raises(MeasureError, match="Vdsat"):
        headroom.run(tmp_path)
    (tmp_path / "headroom.txt").unlink()
    with pytest.raises(MeasureError):
        headroom.run(tmp_path)

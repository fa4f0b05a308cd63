"""Headroom of the saturated devices in the headroom bench (tb/headroom.sp).

A drawn block's extraction numbers its devices anew and lists each finger as a device of its own, so
the devices are found by their model and nets inside their block, as DEVICES gives them, in the deck
that signoff simulates (run.sp in the run folder; measure/terminals.py reads it). The same nets hold
in the schematic, where each device is one instance.

    python3 -m measure.headroom DECK OUT

writes OUT as a file for ngspice's source command that sets the list variable headroom_devices to
the ngspice names of every finger, in DEVICES' order. The deck writes headroom.txt from the
operating point: index (the finger's place in that list), vds and vdsat. As a post script, with no
arguments, it prints NAME_margin_v, the least |Vds| - Vdsat over the fingers of each device (|Vds|,
since a finger may be drawn with drain and source swapped), and margin_min_v, the least of them.
"""
import sys
from pathlib import Path

from measure import terminals
from measure.table import MeasureError, main, read

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_5V = "sky130_fd_pr__nfet_g5v0d10v5"

# name: (block, model, gate net, drain and source nets), nets as the block's subcircuit names them.
# Diodes and MPC (a series drop, triode at ff) are left out
DEVICES = {
    "mp0": ("bias", PFET, "pg", {"pc", "vdd"}),
    "mp1": ("bias", PFET, "pg", {"vb1", "vdd"}),
    "mp2": ("bias", PFET, "pg", {"vcas", "vdd"}),
    "mp3": ("bias", PFET, "pg", {"vb2", "vdd"}),
    "mn1": ("bias", NFET, "iref", {"pg", "sn"}),
    "m1r": ("bias", NFET, "vb1", {"x1", "vss"}),
    "m2r": ("bias", NFET_5V, "vcas", {"vb1", "x1"}),
    "m1": ("stage1", NFET, "g", {"x", "s1"}),
    "m2": ("stage1", NFET_5V, "vcas", {"d1", "x"}),
    "m3": ("stage2", NFET, "g3", {"x3", "src"}),
    "m4": ("stage2", NFET_LVT, "vg4", {"out", "x3"}),
}


def local_fingers(cell, model, gate, ends):
    """Instance names of the subcircuit's transistors of the model with these gate and end nets."""
    found = []
    for tokens in cell.elements:
        head = terminals.connections(tokens)
        if tokens[0][0] != "x" or len(head) != 6 or head[-1] != model:
            continue
        drain, gate_net, source = head[1:4]
        if gate_net == gate and {drain, source} == ends:
            found.append(tokens[0])
    return found


def fingers(deck):
    """{name: [ngspice device names]} of every device of DEVICES in the deck; each must be there."""
    cells, _, _ = terminals.parse(deck)
    found, placed_in = {}, {}
    for name, (block, model, gate, ends) in DEVICES.items():
        if block not in cells:
            raise MeasureError(f"{deck}: no subcircuit {block}")
        local = local_fingers(cells[block], model, gate, ends)
        if not local:
            raise MeasureError(f"{deck}: {block} has no {model} with its gate on {gate} between {' and '.join(sorted(ends))}")
        if block not in placed_in:
            placed_in[block] = terminals.devices(deck, block)
        placed = [device.name for device in placed_in[block]
                  if device.model == model and device.name.rpartition(".")[2] in local]
        found[name] = [f"m.{device}.m{model}" for device in placed]
    return found


def write(deck, out):
    out.unlink(missing_ok=True)
    names = " ".join(device for group in fingers(deck).values() for device in group)
    out.write_text(f"* fingers of the headroom devices in {deck.name}\n.control\nset headroom_devices = ( {names} )\n.endc\n")


def run(folder):
    groups = fingers(folder / "run.sp")
    devices = [device for group in groups.values() for device in group]
    rows = read(folder / "headroom.txt", ["index", "vds", "vdsat"])
    if [row[0] for row in rows] != list(range(len(devices))):
        raise MeasureError(f"headroom.txt holds {len(rows)} rows where the deck lists {len(devices)} fingers in order")
    margins = {}
    for device, (_, vds, vdsat) in zip(devices, rows):
        if vdsat <= 0:
            raise MeasureError(f"{device}: Vdsat {vdsat} V is not positive")
        margins[device] = abs(vds) - vdsat
    figures = {f"{name}_margin_v": min(margins[device] for device in group) for name, group in groups.items()}
    figures["margin_min_v"] = min(figures.values())
    return figures


if __name__ == "__main__":
    if len(sys.argv) == 1:
        main(run)
        sys.exit(0)
    # The deck runs this through ngspice's shell command, so an error is printed as ngspice's own
    # are, where signoff reads them
    try:
        if len(sys.argv) != 3:
            raise MeasureError("usage: python3 -m measure.headroom [DECK OUT]")
        write(Path(sys.argv[1]), Path(sys.argv[2]))
    except MeasureError as error:
        print(f"Error: {error}")
        sys.exit(1)

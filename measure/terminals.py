"""The rated MOS devices of a simulated deck, and the nets on their terminals, as ngspice names them.

The deck (run.sp in a signoff run folder) is read with its project includes and flattened from the
top: an instance X1 of a subcircuit inside XDUT becomes xdut.x1, and a net n inside it xdut.x1.n,
unless n is a port (then it is the net outside) or ground (0, gnd) or a .global net. The kit's own
files are not read, since every sky130_fd_pr__ cell is a leaf here. An instance of a subcircuit that
is neither defined nor the kit's fails, and so does a kit transistor with no rating in RATINGS.

    python3 -m measure.terminals DECK CELL OUT

writes OUT as a file for ngspice's source command that sets the list variable terminals to the
voltages v(net) of the drain, gate and source nets (ground left out) of every rated device within
the instances of the subcircuit CELL.
"""
import dataclasses
import re
import sys
from pathlib import Path

from measure.table import MeasureError

# Largest |Vgs|, |Vgd| and |Vds| in volts. The thin-oxide figure is the highest supply. The 5 V
# cascode's is the kit's own "10.5V Vds, 5V Vgs" and the 5 V native's its "5V"
# (libs.tech/xschem/sky130_fd_pr/README.md); the gate figure bounds Vgd as well
RATINGS = {
    "sky130_fd_pr__nfet_01v8": {"vgs": 1.98, "vgd": 1.98, "vds": 1.98},
    "sky130_fd_pr__nfet_01v8_lvt": {"vgs": 1.98, "vgd": 1.98, "vds": 1.98},
    "sky130_fd_pr__pfet_01v8": {"vgs": 1.98, "vgd": 1.98, "vds": 1.98},
    "sky130_fd_pr__pfet_01v8_lvt": {"vgs": 1.98, "vgd": 1.98, "vds": 1.98},
    "sky130_fd_pr__nfet_g5v0d10v5": {"vgs": 5.0, "vgd": 5.0, "vds": 10.5},
    "sky130_fd_pr__nfet_05v0_nvt": {"vgs": 5.0, "vgd": 5.0, "vds": 5.0},
}
KIT_FILE = re.compile(r"libs\.tech|libs\.ref|sky130_fd_pr")
KIT_CELL = re.compile(r"sky130_fd_pr__\w+")
TRANSISTOR = re.compile(r"sky130_fd_pr__(special_|rf_|esd_)?[np]fet\w*")
GROUND = {"0", "gnd"}


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str

    @property
    def nets(self):
        return self.drain, self.gate, self.source


@dataclasses.dataclass
class Subcircuit:
    ports: list
    elements: list = dataclasses.field(default_factory=list)


def lines(path, seen=()):
    """Logical lines of a deck in lower case, with its project includes read in and the kit's skipped."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    joined = []
    for raw in path.read_text(errors="replace").splitlines():
        line = re.sub(r"\s+(\$\s|;).*", "", raw).strip().lower()
        if not line or line[0] == "*":
            continue
        if line[0] == "+":
            if not joined:
                raise MeasureError(f"{path}: a continuation line opens the file")
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        match = re.match(r"""\.(inc\w*|lib)\s+['"]?([^'"\s]+)""", line)
        if not match:
            yield line
            continue
        target = Path(match[2]) if Path(match[2]).is_absolute() else path.parent / match[2]
        if KIT_FILE.search(str(target)):
            continue
        if match[1] == "lib":
            raise MeasureError(f"{path}: '{line}': a project file read with .lib")
        if target.resolve() in seen:
            raise MeasureError(f"{path}: {target} includes itself")
        yield from lines(target, (*seen, path.resolve()))


def words(line):
    """The line's words, with spaces taken out of {expressions}, 'expressions' and around '='."""
    line = re.sub(r"\{[^}]*\}|'[^']*'", lambda match: re.sub(r"\s+", "", match[0]), line)
    return re.sub(r"\s*=\s*", "=", line).split()


def connections(tokens):
    """The node and cell words of an instance or .subckt line, before its first parameter."""
    kept = []
    for token in tokens:
        if "=" in token or token == "params:":
            break
        kept.append(token)
    return kept


def parse(path):
    """(subcircuits by name, top-level element words, global nets) of a deck."""
    cells, top, global_nets, stack, control = {}, [], set(), [], False
    for line in lines(path):
        tokens = words(line)
        first = tokens[0]
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif control:
            continue
        elif first == ".subckt":
            head = connections(tokens)
            if len(head) < 2:
                raise MeasureError(f"{path}: '{line}' names no subcircuit")
            # ngspice keeps a subcircuit's first definition, so a later one is read and dropped
            stack.append(Subcircuit(head[2:]))
            cells.setdefault(head[1], stack[-1])
        elif first == ".ends":
            if not stack:
                raise MeasureError(f"{path}: '{line}' closes no subcircuit")
            stack.pop()
        elif first == ".global":
            global_nets.update(tokens[1:])
        elif first[0] in "xm":
            (stack[-1].elements if stack else top).append(tokens)
    if stack:
        raise MeasureError(f"{path}: a subcircuit is never closed")
    return cells, top, global_nets


def devices(path, inside):
    """Every rated transistor within the instances of the subcircuit inside, in netlist order."""
    cells, top, global_nets = parse(path)
    if inside not in cells:
        raise MeasureError(f"{path}: no subcircuit {inside}")
    found, reached = [], []

    def walk(elements, prefix, outside, depth, within):
        if depth > 50:
            raise MeasureError(f"{path}: subcircuits nest more than 50 deep")

        def net(name):
            if name in GROUND:
                return "0"
            if name in outside:
                return outside[name]
            return name if name in global_nets else prefix + name

        for tokens in elements:
            name = prefix + tokens[0]
            if tokens[0][0] == "m":
                if len(tokens) < 6:
                    raise MeasureError(f"{path}: the transistor {name} has fewer than four nodes and a model")
                nodes, cell = tokens[1:5], tokens[5]
            else:
                head = connections(tokens)
                if len(head) < 2:
                    raise MeasureError(f"{path}: the instance {name} names no subcircuit")
                nodes, cell = head[1:-1], head[-1]
            if cell in cells:
                inner = cells[cell]
                if len(nodes) != len(inner.ports):
                    raise MeasureError(f"{path}: {name} connects {len(nodes)} nodes to {cell}'s {len(inner.ports)} ports")
                if cell == inside:
                    reached.append(name)
                walk(inner.elements, name + ".", dict(zip(inner.ports, map(net, nodes))), depth + 1, within or cell == inside)
            elif cell in RATINGS:
                if len(nodes) != 4:
                    raise MeasureError(f"{path}: the transistor {name} has {len(nodes)} nodes, not drain, gate, source, bulk")
                if within:
                    found.append(Device(name, cell, *map(net, nodes[:3])))
            elif TRANSISTOR.fullmatch(cell) or tokens[0][0] == "m":
                raise MeasureError(f"{path}: {name} is a {cell}, which has no rating here")
            elif not KIT_CELL.fullmatch(cell):
                raise MeasureError(f"{path}: {name} is an instance of {cell}, which is defined nowhere")

    walk(top, "", {}, 0, False)
    if not reached:
        raise MeasureError(f"{path}: no instance of {inside}")
    if not found:
        raise MeasureError(f"{path}: no rated transistor in {inside}")
    return found


def nets(found):
    """The distinct non-ground nets on the terminals of the devices, in order of first use."""
    return list(dict.fromkeys(net for device in found for net in device.nets if net != "0"))


def write(deck, inside, out):
    out = Path(out)
    out.unlink(missing_ok=True)
    names = " ".join(f"v({net})" for net in nets(devices(deck, inside)))
    out.write_text(f"* terminal nets of the rated transistors in {Path(deck).name}\n.control\nset terminals = ( {names} )\n.endc\n")


if __name__ == "__main__":
    # The deck runs this through ngspice's shell command, so an error is printed as ngspice's own
    # are, where signoff reads them
    try:
        if len(sys.argv) != 4:
            raise MeasureError("usage: python3 -m measure.terminals DECK CELL OUT")
        write(*sys.argv[1:])
    except MeasureError as error:
        print(f"Error: {error}")
        sys.exit(1)

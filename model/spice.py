"""ngspice runs of the model bench's block decks, inside a signoff command bench.

A deck under tb/ is flattened (its includes inlined), its own .param vdd dropped, and the corner's
header and cells from $SIGNOFF_HEADER and $SIGNOFF_NETLIST put after its title line. Each run has its
own folder under $SIGNOFF_DIR; a failed run or an ngspice error raises RunError.
"""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
VDD_PARAM = re.compile(r"^\.param\s+vdd\s*=", re.IGNORECASE)


class RunError(RuntimeError):
    pass


def environment():
    """(header, netlist, run folder) from signoff's variables; each must be set and exist."""
    values = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value or not Path(value).exists():
            raise RunError(f"{name} is not set to an existing path")
        values.append(Path(value))
    return values


def flatten(path, seen=()):
    lines = []
    for line in Path(path).read_text().splitlines():
        found = INCLUDE.match(line.strip())
        if found:
            child = (Path(path).parent / found.group(1).strip("\"'")).resolve()
            if child in seen:
                raise RunError(f"{child} includes itself")
            lines += flatten(child, seen + (child,))
        elif not VDD_PARAM.match(line.strip()):
            lines.append(line)
    return lines


def run(deck, folder, header, netlist, replace=()):
    """Run tb/DECK in FOLDER/STEM with the corner's header and cells; return the folder.

    replace: (old, new) pairs of text substituted in the flattened deck, for a deck's sweep settings.
    """
    source = ROOT / "tb" / deck
    lines = flatten(source)
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    for old, new in replace:
        if old not in text:
            raise RunError(f"{deck}: '{old}' is not in the deck")
        text = text.replace(old, new)
    work = Path(folder) / source.stem
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(text)
    # the kit's models parse as intended only in HSPICE compatibility
    (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    with open(work / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                env=dict(os.environ, ROOT=str(ROOT), SPICE_USERINIT_DIR=str(work)))
    output = (work / "run.log").read_text()
    if status.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise RunError(f"{deck}: ngspice failed, see {work / 'run.log'}")
    return work

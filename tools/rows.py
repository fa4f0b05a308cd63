"""The rows, a signoff run's values and the source state, shared by the table scripts in tools/."""
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def corner_words(corner):
    """A [[corner]] table in words: process, supply, temperature, passives."""
    return f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C, res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"


def finished(log, target):
    """The lines of a run's log, which must end in exit 0; target names the make target that writes it."""
    if not log.is_file():
        sys.exit(f"{log}: no such file; run make {target}")
    lines = log.read_text().splitlines()
    if not lines or lines[-1].strip() != "exit 0":
        sys.exit(f"{log}: the run did not exit 0:\n" + "\n".join(lines[-5:]))
    return lines


def point_folder(out, bench):
    """The one run folder of a bench in a `signoff sim --out OUT` folder."""
    points = sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir())
    if len(points) != 1:
        sys.exit(f"{out}/spec/{bench} holds {len(points)} run folders, not one")
    return points[0]


def table(path):
    """[csv rows] of a run's csv file; a missing or empty file stops the script."""
    if not path.is_file():
        sys.exit(f"{path}: no such file")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path}: no rows")
    return rows


def printed(path, wanted):
    """{name: value} of the "name = value" lines of a run's log; a missing log or figure stops the script."""
    if not path.is_file():
        sys.exit(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if missing := [name for name in wanted if name not in values]:
        sys.exit(f"{path}: no figure {missing}")
    return values


def specs():
    """The [[spec]] rows of signoff/barloop.limits.toml, then the project's own of signoff/barloop.toml."""
    locked = tomllib.loads((ROOT / "signoff/barloop.limits.toml").read_text())["spec"]
    own = tomllib.loads((ROOT / "signoff/barloop.toml").read_text()).get("spec", [])
    return locked + own


def values(path, keep=lambda where: True):
    """{row: [csv rows with a numeric value]} of a signoff spec/values.csv, where keep(where) holds."""
    found = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["value"] not in ("", "nan") and keep(row["where"]):
                found.setdefault(row["row"], []).append(row)
    return found


def limit_text(spec, at_least, at_most, unit=False):
    """The row's bounds in words, e.g. 'at least 14' or '>= 14 dB'."""
    suffix = f" {spec.get('unit', '')}" if unit else ""
    return " and ".join(f"{word} {spec[key]}{suffix}".strip() for key, word in (("min", at_least), ("max", at_most)) if key in spec)


def worst(spec, rows):
    """The row of rows whose value is worst for the spec's bound (lowest for a min, highest for a max)."""
    pick = min if "min" in spec else max
    return pick(rows, key=lambda row: float(row["value"]))


def meets(spec, value):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def source_state():
    """The commit the circuits and benches come from, and whether ip/, tb/ or measure/ differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "ip", "tb", "measure"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"commit {commit}" + (" with uncommitted changes to ip/, tb/ or measure/" if dirty else "")


def settings(where):
    """(corner, {name: value}) of a values.csv 'where' such as 'tt ctl=0.0'; None for a sample's."""
    corner, *pairs = where.split()
    found = {}
    for pair in pairs:
        name, _, value = pair.partition("=")
        try:
            found[name] = float(value)
        except ValueError:
            return corner, None
    return corner, found


def sweeps(spec):
    """Whether the row's `at` gives a setting more than one value, so that it runs more than once a corner."""
    return any(isinstance(value, list) for value in spec.get("at", {}).values())


def at_tt(spec, where):
    """Whether a values.csv 'where' is tt at one of the row's own `at` settings (none for most rows)."""
    corner, found = settings(where)
    wanted = {name: [float(v) for v in (value if isinstance(value, list) else [value])]
              for name, value in spec.get("at", {}).items()}
    return (corner == "tt" and found is not None and found.keys() == wanted.keys()
            and all(found[name] in wanted[name] for name in wanted))


def blocks():
    """(extracted, schematic) cell names of signoff/barloop.toml, by whether a layout key is set."""
    config = tomllib.loads((ROOT / "signoff/barloop.toml").read_text())
    cells = config.get("cell", [])
    return [c["name"] for c in cells if c.get("layout")], [c["name"] for c in cells if not c.get("layout")]


def extraction_text():
    """Which blocks the sign-off simulates from their extraction and which as schematic, as words."""
    drawn, plain = blocks()
    if drawn and not plain:
        return (f"every block ({', '.join(drawn)}) extracted from its layout, the parallel fingers of each transistor"
                " merged into one instance (make extracted)")
    return f"{', '.join(drawn) or 'no block'} extracted from their layouts and {', '.join(plain) or 'no block'} as schematic"

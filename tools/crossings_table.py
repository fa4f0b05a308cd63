"""Type out doc/crossings.md from the runs that `make crossings` leaves in build/crossings/ (its generator).

    python3 tools/crossings_table.py BENCH ...

Each build/crossings/BENCH/ is a copy of the spec/ folder of `signoff sim tools/crossings.toml BENCH`,
with one run folder a corner. The figures are the "name = value" lines that the deck and its post
script printed there; the rows and their status come from the copy's values.csv and table.md.
A bench or corner with no run, or a run that printed none of its figures, stops the script.
"""
import csv
import re
import sys
import tomllib

from rows import ROOT, source_state

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
SHOWN = {
    "gain": ["max_db", "span_db", "overlap_db", "min_step_db", "window_hi_v", "slope_hi_db_per_v", "window_lo_v", "slope_lo_db_per_v"],
    "s11": ["worst_db"],
    "noise": ["nf_db"],
    "stab": ["k_min", "delta_max"],
    "wake": ["t_us", "final_db", "ac_db"],
}


def corners():
    """[(name, words)] of the corners of tools/crossings.toml and its included files, in their order."""
    found, seen = [], set()

    def walk(path):
        config = tomllib.loads((ROOT / path).read_text())
        if "include" in config:
            walk(config["include"])
        for corner in config.get("corner", []):
            if corner["name"] not in seen:
                seen.add(corner["name"])
                words = f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C, res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
                found.append((corner["name"], words))

    walk("tools/crossings.toml")
    return found


def figures(bench, corner):
    folder = ROOT / "build/crossings" / bench / bench / corner
    if not folder.is_dir():
        sys.exit(f"no run of {bench} at {corner} in {folder}")
    values = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text().splitlines():
                match = FIGURE.match(line)
                if match:
                    values[match.group(1)] = float(match.group(2))
    if not values:
        sys.exit(f"{folder}: the run printed no figure")
    return values


def rows(bench):
    path = ROOT / "build/crossings" / bench / "values.csv"
    if not path.is_file():
        sys.exit(f"{path}: no such file")
    with open(path) as handle:
        return list(csv.DictReader(handle))


def statuses(bench):
    """{row about text: status} from the copy's table.md."""
    path = ROOT / "build/crossings" / bench / "table.md"
    found = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 8:
            found[cells[0]] = (cells[1], cells[7])
    return found


def main(benches):
    cases = corners()
    names = [name for name, _ in cases]
    state = source_state()
    out = [
        "# Crossings of the specification's ranges",
        "",
        "This page is typed out by tools/crossings_table.py from `make crossings`, run at",
        f"{state}, on the schematic netlists (`signoff sim tools/crossings.toml BENCH --schematic --samples 0`).",
        "The three crossings that are no sign-off corner stand beside the five corners of the lock. Every",
        "figure is the bench's own print at that case; a row that misses is marked **missed**.",
        "",
        "## Cases",
        "",
        "| case | process, supply, temperature, passives |",
        "|---|---|",
    ]
    out += [f"| {name} | {words} |" for name, words in cases]
    for bench in benches:
        found = {corner: figures(bench, corner) for corner in names}
        out += ["", f"## {bench}", ""]
        shown = SHOWN.get(bench) or sorted({key for values in found.values() for key in values})
        out += ["| figure | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
        for key in shown:
            cells = []
            for corner in names:
                if key not in found[corner]:
                    sys.exit(f"{bench} at {corner} did not print {key}")
                cells.append(f"{found[corner][key]:.4g}")
            out.append(f"| {key} | " + " | ".join(cells) + " |")
        table = rows(bench)
        status = statuses(bench)
        missed = [row for row in table if row["value"] in ("", "nan")]
        if missed:
            sys.exit(f"{bench}: rows with no value: {[row['row'] for row in missed]}")
        out += [""]
        for about, (limit, verdict) in status.items():
            mark = f"**{verdict}**" if "missed" in verdict else verdict
            out.append(f"- {about}: {limit}; {mark}.")
    print("\n".join(out))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 tools/crossings_table.py BENCH ...")
    main(sys.argv[1:])

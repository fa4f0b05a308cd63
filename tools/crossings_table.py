"""Type out doc/crossings.md from the run that `make crossings` leaves in build/crossings/ (its generator).

    python3 tools/crossings_table.py BENCH ...

build/crossings/run/ is the --out folder of `signoff sim tools/crossings.toml BENCH ... --samples 0 -j 3`,
with one run folder a bench and point (a corner, or a corner at a row's `at` settings) under spec/, and
build/crossings/seconds holds the run's wall time. The figures are the "name = value" lines that the
deck and its post script printed there; the rows' worst values and verdicts come from spec/table.md,
and the span's design target from the row span_target. A bench or point with no run, a run that
printed none of its figures, or a row with no value stops the script.
"""
import re
import sys
import tomllib

from rows import ROOT, corner_words, extraction_text, source_state, table

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
SHOWN = {
    "gain": ["max_db", "span_db", "overlap_db", "min_step_db", "window_hi_v", "slope_hi_db_per_v", "window_lo_v", "slope_lo_db_per_v"],
    "s11": ["worst_db"],
    "noise": ["nf_db"],
    "stab": ["k_min", "delta_max"],
    "wake": ["t_us", "final_db", "ac_db"],
    "headroom": ["m1_margin_v", "m2_margin_v", "m3_margin_v", "m4_margin_v", "mp0_margin_v", "mp1_margin_v",
                 "mp2_margin_v", "mp3_margin_v", "mn1_margin_v", "m1r_margin_v", "m2r_margin_v", "margin_min_v"],
}
# benches whose figures are all margins, with a table of each figure's least case
LEAST = {"headroom"}
SPAN_LOCKED, SPAN_TARGET = "gain_span", "span_target"
CONFIG = "tools/crossings.toml"


def configs():
    """The tables of tools/crossings.toml and its included files, included ones first."""
    found = []

    def walk(path):
        config = tomllib.loads((ROOT / path).read_text())
        if "include" in config:
            walk(config["include"])
        found.append((path, config))

    walk(CONFIG)
    return found


def corners():
    """[(name, words, own)] of the corners, in their order; own marks those of tools/crossings.toml."""
    found, seen = [], set()
    for path, config in configs():
        for corner in config.get("corner", []):
            if corner["name"] not in seen:
                seen.add(corner["name"])
                words = corner_words(corner)
                found.append((corner["name"], words, path == CONFIG))
    return found


def specs():
    """{row name: spec} of every file."""
    return {spec["name"]: spec for _, config in configs() for spec in config.get("spec", [])}


def folder_name(where):
    """The run folder of a values.csv 'where', as signoff names it."""
    return re.sub(r"[^\w.+-]", "_", where)


def figures(spec_folder, bench, where):
    folder = spec_folder / bench / folder_name(where)
    if not folder.is_dir():
        sys.exit(f"no run of {bench} at {where} in {folder}")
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


def values(spec_folder):
    """[csv rows] of the run's values.csv; a row with no value stops the script."""
    path = spec_folder / "values.csv"
    found = table(path)
    missed = sorted({row["row"] for row in found if row["value"] in ("", "nan")})
    if missed:
        sys.exit(f"{path}: rows with no value: {missed}")
    return found


def verdicts(spec_folder):
    """{row about text: (limit, worst, where, status)} of the run's table.md."""
    path = spec_folder / "table.md"
    if not path.is_file():
        sys.exit(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) == 8:
            found[cells[0]] = (cells[1], cells[2], cells[4], cells[7].replace(" on the schematic", ""))
    return found


def points(table, rows, bench):
    """{where: (corner, setting words or '')} of the bench's rows in values.csv."""
    found = {}
    for row in table:
        if row["row"] not in rows:
            sys.exit(f"values.csv holds a row {row['row']} that no configuration file names")
        if rows[row["row"]]["figure"].split(".")[0] == bench:
            corner, _, setting = row["where"].partition(" ")
            found[row["where"]] = (corner, setting)
    if not found:
        sys.exit(f"{bench}: no row of the run measures it")
    return found


def setting_label(setting):
    """'ctl=0.0' as 'ctl=0'."""
    words = []
    for pair in setting.split():
        name, _, value = pair.partition("=")
        try:
            words.append(f"{name}={float(value):g}")
        except ValueError:
            words.append(pair)
    return " ".join(words)


def span_mark(span, target):
    """The span less its target, bold where it falls short."""
    text = f"{span - target:+.2f}"
    return f"**{text}**" if span < target else text


def span_sentence(table, rows, cases):
    """One sentence on the thinnest span against its design target and the locked limit."""
    spans = [row for row in table if row["row"] == SPAN_LOCKED]
    if not spans:
        sys.exit(f"the run holds no value of {SPAN_LOCKED}")
    thinnest = min(spans, key=lambda row: float(row["value"]))
    span, case = float(thinnest["value"]), thinnest["where"]
    target, locked = rows[SPAN_TARGET]["min"], rows[SPAN_LOCKED]["min"]
    to_target = f"{abs(span - target):.2f} dB {'under' if span < target else 'over'}"
    to_locked = f"{abs(span - locked):.2f} dB {'**under**' if span < locked else 'over'}"
    sentence = (f"The thinnest gain span is {span:.2f} dB, at {case} ({cases[case]}): {to_target} its {target:g} dB "
                f"design target and {to_locked} the locked {locked:g} dB.")
    short = [row["where"] for row in spans if float(row["value"]) < target]
    return sentence, short


def bench_section(spec_folder, bench, table, rows, verdict, names, target):
    found = points(table, rows, bench)
    settings = sorted({setting for _, setting in found.values()})
    by_point = {(corner, setting): figures(spec_folder, bench, where) for where, (corner, setting) in found.items()}
    keys = SHOWN.get(bench) or sorted({key for values in by_point.values() for key in values})
    columns = [(setting, key) for setting in settings for key in keys]
    header = [key if not setting else f"{key}, {setting_label(setting)}" for setting, key in columns]
    if bench == "gain":
        header.append(f"span - {target:g} dB")
    out = ["", f"## {bench}", "", "| case | " + " | ".join(header) + " |", "|---|" + "---|" * len(header)]
    for corner in names:
        if not any((corner, setting) in by_point for setting in settings):
            continue
        cells = []
        for setting, key in columns:
            values = by_point.get((corner, setting))
            if values is None:
                cells.append("-")
                continue
            if key not in values:
                sys.exit(f"{bench} at {corner} {setting} did not print {key}")
            cells.append(f"{values[key]:.4g}")
        if bench == "gain":
            cells.append(span_mark(by_point[(corner, "")]["span_db"], target))
        out.append(f"| {corner} | " + " | ".join(cells) + " |")
    if bench in LEAST:
        out += ["", "| figure | least | case |", "|---|---|---|"]
        for setting, key in columns:
            least = min((values[key], corner) for (corner, at), values in by_point.items() if at == setting)
            out.append(f"| {header[columns.index((setting, key))]} | {least[0]:.4g} | {least[1]} |")
    out.append("")
    for name, spec in rows.items():
        if spec["figure"].split(".")[0] != bench or spec.get("about") not in verdict:
            continue
        limit, worst, where, status = verdict[spec["about"]]
        mark = f"**{status}**" if "missed" in status else status
        out.append(f"- {name}, {spec['about']}: {limit}; {mark}, worst {worst} {spec.get('unit', '')}".rstrip() + f" at {where}.")
    return out


def main(benches, spec_folder=ROOT / "build/crossings/run/spec", seconds_file=ROOT / "build/crossings/seconds"):
    cases = corners()
    names = [name for name, _, _ in cases]
    words = {name: text for name, text, _ in cases}
    rows = specs()
    for name in (SPAN_LOCKED, SPAN_TARGET):
        if name not in rows:
            sys.exit(f"no row {name} in {CONFIG} or its included files")
    table = values(spec_folder)
    verdict = verdicts(spec_folder)
    if not seconds_file.is_file() or not seconds_file.read_text().strip().isdigit():
        sys.exit(f"{seconds_file}: no run time")
    seconds = int(seconds_file.read_text())
    own = sum(1 for _, _, mine in cases if mine)
    sentence, short = span_sentence(table, rows, words)
    target = rows[SPAN_TARGET]["min"]
    under = f"{len(short)} of the {len(cases)} cases {'falls' if len(short) == 1 else 'fall'} under the target"
    out = [
        "# Crossings of the specification's ranges",
        "",
        f"Barloop's short benches run at the {len(cases) - own} corners of the lock and at {own} crossings of the specification's",
        "ranges (supply 1.62 to 1.98 V, temperature -20 to 85 C, process and passives), on the whole amplifier",
        f"with {extraction_text()}.",
        "",
        sentence,
        under + (f": {', '.join(short)}." if short else "."),
        "",
        f"This page is typed out by tools/crossings_table.py from `make crossings`, run at {source_state()}",
        f"(`signoff sim {CONFIG} {' '.join(benches)} --samples 0 -j 3`, {seconds} s for the whole run).",
        "Every figure is the bench's own print at that case. Each row's limit, worst case and verdict come from",
        "signoff's table, less the words \"on the schematic\" that it adds while any block is schematic; a row",
        "that misses is marked **missed**.",
        "",
        "## Cases",
        "",
        "| case | process, supply, temperature, passives |",
        "|---|---|",
    ]
    out += [f"| {name} | {text} |" for name, text, _ in cases]
    for bench in benches:
        out += bench_section(spec_folder, bench, table, rows, verdict, names, target)
    return "\n".join(out)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 tools/crossings_table.py BENCH ...")
    print(main(sys.argv[1:]))

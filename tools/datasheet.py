"""Draw the datasheet's curves and type out its tables from a sign-off run (generator of
doc/datasheet_*.png and doc/datasheet_tables.md).

    $PYTHON_EXE tools/datasheet.py [RUN] [--freq FREQ_RUN] [--layout LAYOUT] [--out doc] > doc/datasheet_tables.md

RUN is a `signoff run signoff/barloop.toml` folder (default build/signoff/barloop), FREQ_RUN the tt
folder of `signoff sim tools/datasheet.toml freq --corner tt`, LAYOUT the folder of the GDS that RUN
extracted (default: build/layout beside RUN's build/signoff).
"""
import argparse
import csv
import hashlib
import io
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

from rows import ROOT, limit_text, meets, specs, sweeps, worst

sys.path.insert(0, str(ROOT))

from measure import envelope, freq, steps
from measure.gain import curves, gain_db
from measure.table import MeasureError, read

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|[-+]?inf|nan)\s*$")
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
SETTING = re.compile(r"\s+\w+=[-+0-9.eE]+")
F0 = 2.44e9
LAW = ["window_hi_v", "slope_hi_db_per_v", "window_lo_v", "slope_lo_db_per_v"]


class DatasheetError(Exception):
    """A missing or unreadable input: the datasheet stops rather than print a guess."""


# READING A RUN

def drawn():
    """The blocks that signoff/barloop.toml extracts from a layout, in its order."""
    config = tomllib.loads((ROOT / "signoff/barloop.toml").read_text())
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


def corners():
    """{name: corner} of signoff/barloop.limits.toml, in its order."""
    locked = tomllib.loads((ROOT / "signoff/barloop.limits.toml").read_text())
    return {corner["name"]: corner for corner in locked["corner"]}


def existing(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path


def figure_lines(path):
    """{name: value} of a post.log in which every line is a "name = value" figure."""
    path = existing(path)
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if not match:
            raise DatasheetError(f"{path}:{number}: not a figure line: {line.strip()}")
        found[match.group(1)] = finite(match, f"{path}:{number}")
    if not found:
        raise DatasheetError(f"{path}: no figure")
    return found


def printed(path, name):
    """The value that a run.log prints once as "name = value" among ngspice's other lines."""
    path = existing(path)
    hits = [match for match in map(FIGURE.match, path.read_text().splitlines()) if match and match.group(1) == name]
    if len(hits) != 1:
        raise DatasheetError(f"{path}: {len(hits)} lines print {name}, not one")
    return finite(hits[0], str(path))


def finite(match, where):
    """The number of a FIGURE match, which must be finite."""
    try:
        value = float(match.group(2))
    except ValueError:
        raise DatasheetError(f"{where}: {match.group(1)} = {match.group(2)!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {match.group(1)} is not a finite number")
    return value


def value_rows(path, names):
    """{row: [(where, value)]} of a spec/values.csv; every line must parse and name a known corner."""
    path = existing(path)
    found, seen = {}, {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header {header} is not row,where,value,unit,netlist")
        for number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not 5")
            row, where, text = fields[0], fields[1], fields[2]
            # a row with `at` settings names them after the corner ('ss_cold ctl=0'); summary takes the
            # worst of a row's settings at each place
            where = SETTING.sub("", where).strip()
            sample = SAMPLE.match(where)
            if (sample.group(1) if sample else where) not in names:
                raise DatasheetError(f"{path}:{number}: {fields[1]!r} is no corner of the lock")
            if fields[1] in seen.setdefault(row, set()):
                raise DatasheetError(f"{path}:{number}: {row} has a second value at {fields[1]}")
            seen[row].add(fields[1])
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: {row} at {where} is {text}")
            found.setdefault(row, []).append((where, value))
    return found


def expected_places(spec, names):
    """The corners, or 'CORNER sample N' places, at which a row is simulated."""
    at = spec.get("corners", list(names))
    if "samples" in spec:
        return {f"{corner} sample {n}" for corner in at for n in range(1, spec["samples"] + 1)}
    return set(at)


def summary(spec, found, names):
    """Least, typical, greatest and worst value of one row, where the worst is, and whether every value meets
    the row; None when the run has no value.

    Typical is the value at tt; for a mismatch row it is the mean of its samples. A row whose `at` sweeps a
    setting takes the worst of its settings at each place.
    """
    if not found:
        return None
    if sweeps(spec):
        places = {}
        for where, value in found:
            places.setdefault(where, []).append({"where": where, "value": value})
        found = [(where, float(worst(spec, rows)["value"])) for where, rows in places.items()]
    places = [where for where, _ in found]
    if len(set(places)) != len(places) or set(places) != expected_places(spec, names):
        raise DatasheetError(f"row {spec['name']}: values at {sorted(places)}, not at {sorted(expected_places(spec, names))}")
    values = [value for _, value in found]
    if "samples" in spec:
        typical = float(np.mean(values))
    else:
        typical = dict(found).get("tt")
    pick = worst(spec, [{"where": where, "value": value} for where, value in found])
    return {
        "least": min(values), "typical": typical, "greatest": max(values),
        "worst": float(pick["value"]), "where": pick["where"],
        "met": all(meets(spec, value) for value in values),
    }


def netlists(run):
    """(extracted blocks, schematic blocks) from the run's netlists folder."""
    folder = Path(run) / "netlists"
    files = sorted(folder.glob("*.spice")) if folder.is_dir() else []
    if not files:
        raise DatasheetError(f"{folder}: no netlists")
    extracted = [path.stem for path in files if not path.stem.endswith(".schematic")]
    schematic = [path.stem.removesuffix(".schematic") for path in files if path.stem.endswith(".schematic")]
    return extracted, schematic


def origin(folder):
    """The commit of the clone that holds folder, and whether its sources differ from it."""
    root = next((path for path in Path(folder).resolve().parents if (path / ".git").exists()), None)
    if root is None:
        raise DatasheetError(f"{folder} lies in no git clone, so its commit can't be named")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if commit.returncode != 0 or not commit.stdout.strip():
        raise DatasheetError(f"{root}: git rev-parse failed: {commit.stderr.strip()}")
    dirty = subprocess.run(["git", "status", "--porcelain", "ip", "tb", "measure", "signoff", "layout"],
                           cwd=root, capture_output=True, text=True).stdout.strip()
    return root, commit.stdout.strip() + (" with uncommitted changes" if dirty else "")


def check_inputs(run, root):
    """Fail unless every source file that report.json hashed is unchanged in the clone."""
    report = Path(run) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: no such file")
    inputs = json.loads(report.read_text()).get("inputs")
    if not inputs:
        raise DatasheetError(f"{report}: no inputs")
    for name, digest in inputs.items():
        if name.startswith("build/"):
            continue
        path = (root / name).resolve()
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{path} differs from the file that {report} ran on")


def bench_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner.replace(" ", "_")
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder")
    return folder


def gain_curves(run, corner):
    rows = read(bench_folder(run, "gain", corner) / "gain.txt", ["rng", "vctl", "pass", "vre", "vim"])
    sweep, _ = curves([(rng, vctl, kind, gain_db(re, im)) for rng, vctl, kind, re, im in rows])
    if set(sweep) != {0, 1}:
        raise DatasheetError(f"gain at {corner}: the sweep lacks a range")
    return sweep


# TABLES

def number(value):
    return "-" if value is None else f"{value:.4g}"


def rows_table(found, names, pending):
    out = ["| row | limit | min | typ | max | unit | worst at | status |", "|---|---|---|---|---|---|---|---|"]
    for spec in specs():
        name, stretch = spec["name"], " (stretch)" if spec.get("stretch") else ""
        limit = limit_text(spec, ">=", "<=")
        result = summary(spec, found.get(name, []), names)
        if result is None:
            status = "pending" if name in pending else "not measured"
            out.append(f"| {name} | {limit} | - | - | - | {spec.get('unit', '')} | - | {status}{stretch} |")
            continue
        status = "met" if result["met"] else ("pending" if name in pending else "missed")
        out.append(f"| {name} | {limit} | {number(result['least'])} | {number(result['typical'])} | "
                   f"{number(result['greatest'])} | {spec.get('unit', '')} | {result['where']} | {status}{stretch} |")
    return out


def law_table(run, names):
    out = ["| corner | high range window (V) | high range slope (dB/V) | low range window (V) | low range slope (dB/V) |",
           "|---|---|---|---|---|"]
    for corner in names:
        figures = figure_lines(bench_folder(run, "gain", corner) / "post.log")
        missing = [key for key in LAW if key not in figures]
        if missing:
            raise DatasheetError(f"gain at {corner}: post.log lacks {missing}")
        out.append(f"| {corner} | " + " | ".join(number(figures[key]) for key in LAW) + " |")
    return out


def freq_table(figures):
    labels = [
        ("gain_db", "gain at 2.44 GHz (dB)"), ("s11_db", "S11 at 2.44 GHz (dB)"), ("nf_db", "NF at 2.44 GHz (dB)"),
        ("peak_db", "peak gain (dB)"), ("peak_ghz", "frequency of peak gain (GHz)"),
        ("bw_lo_ghz", "lower -3 dB frequency (GHz)"), ("bw_hi_ghz", "upper -3 dB frequency (GHz)"),
        ("match_lo_ghz", "S11 under -10 dB from (GHz)"), ("match_hi_ghz", "S11 under -10 dB to (GHz)"),
        ("nf_min_db", "least NF (dB)"), ("nf_min_ghz", "frequency of least NF (GHz)"),
    ]
    out = ["| figure | maximum gain | minimum gain |", "|---|---|---|"]
    for key, words in labels:
        out.append(f"| {words} | {number(figures[f'{key}_1'])} | {number(figures[f'{key}_0'])} |")
    return out


def paired_samples(found):
    """[(sample, maximum gain dB, power mW)] of the mismatch rows, paired by sample number."""
    gains = {SAMPLE.match(where).group(2): value for where, value in found.get("gain_max_mismatch", [])}
    powers = {SAMPLE.match(where).group(2): value for where, value in found.get("power_mismatch", [])}
    if not gains or set(gains) != set(powers):
        raise DatasheetError("the mismatch rows do not hold the same samples")
    return [(int(n), gains[n], powers[n]) for n in sorted(gains, key=int)]


def mismatch_table(pairs, found):
    nominal = {"gain_max": dict(found.get("gain_max", [])).get("tt"), "power": dict(found.get("power", [])).get("tt")}
    if None in nominal.values():
        raise DatasheetError("the run has no gain_max or power at tt to set beside the samples")
    out = ["| figure | samples | nominal (tt) | mean | sigma | min | max |", "|---|---|---|---|---|---|---|"]
    for label, index, key in (("maximum gain (dB)", 1, "gain_max"), ("supply power (mW)", 2, "power")):
        values = np.array([pair[index] for pair in pairs])
        out.append(f"| {label} | {len(values)} | {number(nominal[key])} | {number(values.mean())} | "
                   f"{number(values.std(ddof=1))} | {number(values.min())} | {number(values.max())} |")
    return out


def supply_table(run, found):
    places = {name: [where for where, _ in found.get(name, [])] for name in ("power", "pd_current")}
    if places["power"] != ["tt"] or len(places["pd_current"]) != 1:
        raise DatasheetError(f"power and pd_current should each have one corner, not {places}")
    on = figure_lines(bench_folder(run, "power", "tt") / "post.log")
    off_corner = places["pd_current"][0]
    off = figure_lines(bench_folder(run, "pd", off_corner) / "post.log")
    shown = [
        (on, "p_mw", "tt", "supply power, enabled, maximum gain", "mW"),
        (on, "ivdd_ma", "tt", "current into vdd", "mA"),
        (on, "iiref_ua", "tt", "current into iref", "uA"),
        (on, "i1_ma", "tt", "stage 1 current", "mA"),
        (on, "i2_ma", "tt", "stage 2 current", "mA"),
        (off, "i_ua", off_corner, "power-down current, vdd and iref", "uA"),
        (off, "ivdd_ua", off_corner, "power-down current into vdd", "uA"),
        (off, "iiref_ua", off_corner, "power-down current into iref", "uA"),
    ]
    out = ["| figure | corner | value | unit |", "|---|---|---|---|"]
    for figures, key, corner, words, unit in shown:
        if key not in figures:
            raise DatasheetError(f"the {corner} power or pd post.log lacks {key}")
        out.append(f"| {words} | {corner} | {number(figures[key])} | {unit} |")
    return out


def dc_table(run, names):
    out = ["| corner | vdd (V) | out (V) | current into vdd (mA) |", "|---|---|---|---|"]
    for corner in names:
        log = bench_folder(run, "gain", corner) / "run.log"
        out.append(f"| {corner} | {corners()[corner]['vdd']} | {number(printed(log, 'out_dc'))} | "
                   f"{number(printed(log, 'ivdd_ma'))} |")
    return out


def wake_folder(run, corner, setting):
    """The wake bench's run at a corner: setting 1 (vctrl = vdd) is the deck's own, 0.5 the run in the
    middle of the high range's law (ctl = 0.5)."""
    if setting == 1:
        return bench_folder(run, "wake", corner)
    found = [path for path in (Path(run) / "spec" / "wake").glob(f"{corner}_ctl_*")
             if path.is_dir() and float(path.name.removeprefix(f"{corner}_ctl_")) == setting]
    if len(found) != 1:
        raise DatasheetError(f"{run}/spec/wake: {len(found)} runs at {corner} with ctl = {setting:g}, not one")
    return found[0]


def wake_figures(run, corner, setting, keys):
    folder = wake_folder(run, corner, setting)
    figures = figure_lines(folder / "post.log")
    missing = [key for key in keys if key not in figures]
    if missing:
        raise DatasheetError(f"{folder}/post.log lacks {missing}")
    return folder, figures


def wake_table(run, names):
    out = ["| corner | maximum gain (us) | middle of the high range (us) | settled gain at maximum, .ac (dB) | settled envelope under .ac (dB) |",
           "|---|---|---|---|---|"]
    for corner in names:
        _, top = wake_figures(run, corner, 1, ("t_us", "ac_db", "gap_db"))
        _, bottom = wake_figures(run, corner, 0.5, ("t_us",))
        out.append(f"| {corner} | {number(top['t_us'])} | {number(bottom['t_us'])} | {number(top['ac_db'])} | "
                   f"{number(top['gap_db'])} |")
    return out


def steps_table(run, names):
    out = ["| corner | 3 dB steps (ns) | slowest (ns) | return (ns) | range change, worst excursion (dB) | "
           "range change, to 0.5 dB (ns) | settled step, tran (dB) | vctrl load, high / low range (pF) |",
           "|---|---|---|---|---|---|---|---|"]
    for corner in names:
        folder = bench_folder(run, "steps", corner)
        figures = figure_lines(folder / "post.log")
        cin = [printed(folder / "run.log", f"vctrl_cin_{side}_pf") for side in ("hi", "lo")]
        times = " / ".join(number(figures[f"step{index}_ns"]) for index in (1, 2, 3))
        out.append(f"| {corner} | {times} | {number(figures['step_max_ns'])} | {number(figures.get('return_ns'))} | "
                   f"{figures['range_dip_db']:+.3f} | {number(figures['range_settle_ns'])} | "
                   f"{figures['range_step_db']:+.3f} | {number(cin[0])} / {number(cin[1])} |")
    return out


HANDOVER = [("model_handover_db", "the model's gain, 1 dB under the low range's top (dB)"),
            ("handover_lo_v", "the model's vctrl, low range (V)"), ("handover_hi_v", "the model's vctrl, high range (V)"),
            ("handover_lo_db", "transistors' gain there, low range (dB)"),
            ("handover_hi_db", "transistors' gain there, high range (dB)"), ("handover_step_db", "settled step (dB)")]


MODEL = [("gain_err_db", "largest gain error (dB)"), ("gain_err_between_db", "between table points (dB)"),
         ("iip3_dbm", "IIP3 at minimum gain, two tones (dBm)"), ("iip3_hi_top_dbm", "IIP3 at maximum gain (dBm)"),
         ("iip3_lo_top_dbm", "IIP3 at the low range's top (dBm)"), ("model_gain_max_db", "maximum gain (dB)"),
         ("model_nf_max_gain_db", "NF at maximum gain (dB)"), ("model_wake_us", "wake (us)")]


def model_table(run, names, figures=MODEL):
    """Figures of the model bench's command.log, a row each, a column a corner."""
    out = ["| figure | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    logs = {corner: bench_folder(run, "model", corner) / "command.log" for corner in names}
    for key, words in figures:
        out.append(f"| {words} | " + " | ".join(number(printed(logs[corner], key)) for corner in names) + " |")
    return out


def model_curves(run, corner):
    """{range: [(vctrl, transistor dB, model dB)]} of the model bench's comparison at one corner: the
    gain deck's sweep that the bench ran there, and the model's gain at the same points."""
    folder = bench_folder(run, "model", corner)
    table = [(rng, vctl, db) for rng, vctl, kind, db in
             ((rng, vctl, kind, gain_db(re, im)) for rng, vctl, kind, re, im in
              read(folder / "gain" / "gain.txt", ["rng", "vctl", "pass", "vre", "vim"])) if kind == 0]
    model = read_columns(folder / "model_gain.txt", 5)
    if len(table) != len(model):
        raise DatasheetError(f"{folder}: {len(table)} table points and {len(model)} model points")
    curves = {}
    for (rng, vctl, db), (m_rng, m_vctl, m_db, _, _) in zip(table, model):
        if rng != m_rng or abs(vctl - m_vctl) > 1e-6:
            raise DatasheetError(f"{folder}: the model's points are not the table's")
        curves.setdefault(int(rng), []).append((vctl, db, m_db))
    return curves


def read_columns(path, count):
    rows = []
    for number_, line in enumerate(existing(path).read_text().splitlines(), 1):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise DatasheetError(f"{path}:{number_}: not a number") from None
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise DatasheetError(f"{path}:{number_}: {len(values)} finite fields, not {count}")
        rows.append(values)
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def areas(layout):
    """{block: (width, height) in um} of the drawn blocks' GDS top cells."""
    # klayout is imported here, so that the tests can load this module under a Python without it
    import klayout.db as db

    found = {}
    for block in drawn():
        path = Path(layout) / block / f"{block}.gds"
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file (make layout)")
        cells = db.Layout()
        cells.read(str(path))
        box = cells.top_cell().dbbox()
        if box.empty():
            raise DatasheetError(f"{path}: the top cell is empty")
        found[block] = (box.width(), box.height())
    return found


def area_table(found):
    out = ["| block | width (um) | height (um) | area (um2) |", "|---|---|---|---|"]
    for block, (width, height) in found.items():
        out.append(f"| {block} | {width:.2f} | {height:.2f} | {width * height:.0f} |")
    out.append(f"| all blocks | - | - | {sum(width * height for width, height in found.values()):.0f} |")
    return out


# CURVES

def pyplot():
    # matplotlib is imported here, so that the tests can load this module under a Python without it
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.2})
    return plt


def save(figure, path, caption):
    from PIL import Image

    figure.get_layout_engine().set(rect=(0, 0.07, 1, 0.93))
    width = round(figure.get_figwidth() * 20)
    figure.text(0.01, 0.005, textwrap.fill(caption, width), fontsize=6, color="0.35", ha="left", va="bottom")
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)

    # a 64-colour palette keeps a curve picture under 20 kB; in full colour the gain law is over 60 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(path, optimize=True)
    size = Path(path).stat().st_size
    if size > 60_000:
        raise DatasheetError(f"{path}: {size} bytes, over the 60 kB of a datasheet picture")


def draw_gain_law(run, names, path, caption):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 4), layout="constrained")
    colours = plt.get_cmap("tab10")
    for index, corner in enumerate(names):
        sweep = gain_curves(run, corner)
        for rng, style in ((1, "-"), (0, "--")):
            volts, dbs = zip(*sweep[rng])
            axes.plot(volts, dbs, style, color=colours(index), label=corner if rng == 1 else None)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("gain at 2.44 GHz (dB)")
    axes.set_title("Gain law, high range solid, low range dashed")
    axes.legend(loc="upper left", fontsize=7)
    save(figure, path, caption)
    plt.close(figure)


def draw_freq(curves_by_setting, path, caption):
    plt = pyplot()
    figure, (s11_axes, gain_axes, nf_axes) = plt.subplots(3, 1, figsize=(6, 4), sharex=True, layout="constrained")
    for setting, colour in ((1, "tab:blue"), (0, "tab:orange")):
        hz, gain, s11, nf = curves_by_setting[setting]
        ghz = hz / 1e9
        label = "maximum gain" if setting else "minimum gain"
        s11_axes.plot(ghz, s11, color=colour, label=label)
        gain_axes.plot(ghz, gain, color=colour)
        nf_axes.plot(ghz, nf, color=colour)
    for axes, words in ((s11_axes, "S11 (dB)"), (gain_axes, "gain (dB)"), (nf_axes, "NF (dB)")):
        axes.axvspan(2.40, 2.48, color="0.85", zorder=0)
        axes.set_ylabel(words)
    s11_axes.axhline(-10, color="0.4", linestyle=":")
    s11_axes.legend(loc="lower left", fontsize=7)
    s11_axes.set_title("S11, gain and noise figure at tt, 2.40 to 2.48 GHz shaded")
    nf_axes.set_xlabel("frequency (GHz)")
    nf_axes.set_xlim(1, 4)
    save(figure, path, caption)
    plt.close(figure)


def draw_wake(run, corner, vdd, path, caption):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.5), layout="constrained")
    low, high = math.inf, -math.inf
    for setting, colour in ((1, "tab:blue"), (0.5, "tab:orange")):
        folder, figures = wake_figures(run, corner, setting, ("ac_db", "t_us"))
        rows = read(folder / "wake.txt", ["time", "vout", "ven", "emf"])
        time, vout, ven, emf = (np.array(column) for column in zip(*rows))
        if np.ptp(emf) != 0:
            raise DatasheetError(f"{folder}/wake.txt: the EMF column is not constant")
        t_en = envelope.rising_crossing(time, ven, vdd / 2)
        centres, amplitude = envelope.cycles(time, vout, F0)
        level = envelope.gain_db(amplitude, emf[0])
        ac_db = figures["ac_db"]
        low, high = min(low, ac_db), max(high, ac_db)
        label = f"{'maximum gain' if setting == 1 else 'middle of the high range'}, within 1 dB after {figures['t_us']:.3f} us"
        axes.plot((centres - t_en) * 1e6, level, color=colour, label=label)
        axes.axhspan(ac_db - 1, ac_db + 1, color=colour, alpha=0.15, linewidth=0)
        axes.axvline(figures["t_us"], color=colour, linestyle=":")
    axes.set_xlim(-0.1, 1.0)
    axes.set_ylim(low - 25, high + 5)
    axes.set_xlabel("time after en rises through vdd/2 (us)")
    axes.set_ylabel("envelope gain at 2.44 GHz (dB)")
    axes.set_title(f"Wake from power-down at {corner}; bands are the .ac gain +-1 dB")
    axes.legend(loc="lower right", fontsize=7)
    save(figure, path, caption)
    plt.close(figure)


def draw_range_change(run, names, path, caption):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.5), layout="constrained")
    for corner in names:
        folder = bench_folder(run, "steps", corner)
        [(_, start, stop, _)] = [row for row in steps.events(folder / "events.txt") if row[0] == steps.RANGE]
        rows = read(folder / "steps.txt", ["time", "vout", "emf"])
        time, vout, emf = (np.array(column) for column in zip(*rows))
        if np.ptp(emf) != 0:
            raise DatasheetError(f"{folder}/steps.txt: the EMF column is not constant")
        centres, amplitude = envelope.cycles(time, vout, F0)
        level = envelope.gain_db(amplitude, emf[0])
        final = level[(centres > stop - 50e-9) & (centres <= stop)].mean()
        keep = (centres > start - 50e-9) & (centres <= stop)
        axes.plot((centres[keep] - start) * 1e9, level[keep] - final, label=corner)
    axes.axhspan(-1, 1, color="grey", alpha=0.12, linewidth=0)
    axes.axvline(200, color="grey", linestyle=":")
    axes.set_xlabel("time from the range change (ns)")
    axes.set_ylabel("envelope gain - final (dB)")
    axes.legend(fontsize=8)
    save(figure, path, caption)
    plt.close(figure)


def draw_model(curves, path, caption):
    plt = pyplot()
    figure, (gain_axis, error_axis) = plt.subplots(2, 1, figsize=(6, 4), sharex=True, height_ratios=[3, 1], layout="constrained")
    for rng, label in ((1, "high range"), (0, "low range")):
        vctl, table, model = zip(*curves[rng])
        gain_axis.plot(vctl, table, "o", markersize=3, label=f"{label}, transistors")
        gain_axis.plot(vctl, model, "-", linewidth=1, label=f"{label}, model")
        error_axis.plot(vctl, [m - t for t, m in zip(table, model)], ".-", linewidth=1, label=label)
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.legend(fontsize=7)
    gain_axis.grid(True, linewidth=0.3)
    error_axis.set_xlabel("vctrl (V)")
    error_axis.set_ylabel("model - tr. (dB)")
    error_axis.grid(True, linewidth=0.3)
    save(figure, path, caption)


def draw_mismatch(pairs, found, path, caption):
    plt = pyplot()
    bounds = {spec["name"]: spec for spec in specs()}
    figure, axes = plt.subplots(figsize=(5, 3.5), layout="constrained")
    _, gains, powers = zip(*pairs)
    axes.plot(powers, gains, "o", markersize=4, color="tab:blue", label=f"{len(pairs)} mismatch samples at tt")
    axes.plot([dict(found["power"])["tt"]], [dict(found["gain_max"])["tt"]], "*", markersize=10, color="tab:red",
              label="nominal tt")
    axes.set_xlabel("supply power at maximum gain (mW)")
    axes.set_ylabel("maximum gain at 2.44 GHz (dB)")
    axes.set_title(f"Mismatch spread (rows: gain >= {bounds['gain_max_mismatch']['min']} dB, "
                   f"power <= {bounds['power_mismatch']['max']} mW)")
    axes.legend(loc="lower right", fontsize=7)
    save(figure, path, caption)
    plt.close(figure)


# MAIN

def main(argv):
    parser = argparse.ArgumentParser(description="the datasheet's curves and tables from a sign-off run")
    parser.add_argument("run", nargs="?", default="build/signoff/barloop")
    parser.add_argument("--freq", default="build/signoff/barloop.sim.freq/spec/freq/tt")
    parser.add_argument("--layout")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    run, freq_run, out = Path(args.run), Path(args.freq), Path(args.out)
    layout = Path(args.layout) if args.layout else run.resolve().parents[1] / "layout"
    for folder in (run, freq_run, out):
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no such folder")

    # frequency curves
    curves_by_setting = freq.load(freq_run)
    freq_figures = {}
    for setting, curve in curves_by_setting.items():
        freq_figures.update(freq.figures(setting, *curve))

    # provenance
    root, commit = origin(run)
    check_inputs(run, root)
    _, freq_commit = origin(freq_run)
    extracted, schematic = netlists(run)
    freq_extracted, freq_schematic = netlists(freq_run.resolve().parents[2])
    netlist_words = f"{', '.join(extracted)} extracted, {', '.join(schematic) or 'no block'} schematic"
    freq_words = f"{', '.join(freq_extracted)} extracted, {', '.join(freq_schematic) or 'no block'} schematic"
    run_words = f"`signoff run signoff/barloop.toml` at commit {commit} ({netlist_words})"
    freq_run_words = f"`signoff sim tools/datasheet.toml freq --corner tt` at commit {freq_commit} ({freq_words})"

    # values
    names = list(corners())
    found = value_rows(run / "spec/values.csv", names)
    pending = {line.split()[0].split(":")[-1] for line in (ROOT / "signoff/pending").read_text().splitlines()
               if line.strip() and line.split()[0].startswith("barloop:spec:")}
    slowest = summary(next(spec for spec in specs() if spec["name"] == "wake"), found.get("wake", []), names)
    if slowest is None:
        raise DatasheetError("the run has no wake row")
    pairs = paired_samples(found)
    if not found.get("range_overlap"):
        raise DatasheetError("the run has no range_overlap row")
    overlap = min(value for _, value in found["range_overlap"])
    blocks = areas(layout)

    # tables
    lines = [
        f"Generated by tools/datasheet.py from {run_words} and {freq_run_words}.",
        "",
        "## Rows",
        "",
        "Min, typ and max are over the corners at which a row is simulated; typ is the value at tt. For the",
        "mismatch rows they are over the samples at tt, and typ is the samples' mean.",
        "",
        *rows_table(found, names, pending),
        "",
        "## Gain law",
        "",
        "Window: vctrl from 10 % to 90 % of the range's own gain span. Slope: the steepest rise between",
        "adjacent points of the sweep, in steps of vdd/32.",
        "",
        *law_table(run, names),
        "",
        "## Frequency response at tt",
        "",
        *freq_table(freq_figures),
        "",
        "## Output DC level at maximum gain",
        "",
        "From the operating point that the gain bench prints before its sweep (range high, vctrl = vdd).",
        "",
        *dc_table(run, names),
        "",
        "## Wake from power-down",
        "",
        *wake_table(run, names),
        "",
        "## Gain control",
        "",
        "From the steps bench (a 1.6 us record at 20 ps, -50 dBm tone, vctrl through 10 kohm with 2 ns edges,",
        "range through 1 kohm with a 1 ns edge): three 3 dB steps down the high range's law about its middle,",
        "a return to equal gain, then the range change from high to low at equal gain, 1 dB under the low",
        "range's top, with vctrl stepped at the same instant. Times are to within 0.5 dB of the final gain.",
        "The settled step is the tran's; the .ac step is the handover table's. vctrl draws no DC except near",
        "vdd, where the deselected segment's pass gate leaks into its pulled-down gate, most at the fast, hot",
        "corner, and with en low too; park vctrl at 0 in power-down. Its load is the selected gate's",
        "capacitance, at 1 MHz and vdd / 2.",
        "",
        *steps_table(run, names),
        "",
        "The handover an AGC takes from the model: at each corner the model's two vctrl values of equal",
        "gain, and the transistors' .ac gain there (model bench).",
        "",
        *model_table(run, names, HANDOVER),
        "",
        *textwrap.wrap("These figures leave out the resistance of MA's local-interconnect stripes, which the "
                       "capacitance-only extraction does not hold and the src path's count does not include; "
                       "counted, the low range's top and the overlap are smaller than stated here, and the "
                       f"{overlap:.1f} dB is not met.", 100),
        "",
        "## Supply",
        "",
        *supply_table(run, found),
        "",
        "## Mismatch",
        "",
        *mismatch_table(pairs, found),
        "",
        "## Model",
        "",
        "From the model bench at each corner (command.log); model_match is judged at tt only.",
        "",
        *model_table(run, names),
        "",
        f"## Drawn blocks (the GDS of `make layout` that the sign-off run extracted, commit {commit})",
        "",
        *area_table(blocks),
    ]

    # curves
    draw_gain_law(run, names, out / "datasheet_gain_law.png", f"gain bench, every corner; {run_words}")
    draw_freq(curves_by_setting, out / "datasheet_freq.png",
              f"freq bench at tt; {freq_run_words}")
    draw_wake(run, slowest["where"], corners()[slowest["where"]]["vdd"], out / "datasheet_wake.png",
              f"wake bench at {slowest['where']}, the slowest corner; {run_words}")
    draw_range_change(run, names, out / "datasheet_range_change.png", f"steps bench, every corner; {run_words}")
    draw_mismatch(pairs, found, out / "datasheet_mismatch.png", f"gain and power benches, tt samples; {run_words}")
    draw_model(model_curves(run, "tt"), out / "datasheet_model.png", f"model bench at tt; {run_words}")

    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (DatasheetError, MeasureError) as error:
        print(f"tools/datasheet.py: {error}", file=sys.stderr)
        sys.exit(1)

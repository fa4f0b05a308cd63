"""Type out the two-tone section of doc/stress.md from the runs that `make twotone` leaves in build/twotone/.

    python3 tools/twotone_table.py CORNER ...

Each build/twotone/twotone.CORNER/ is the --out folder of one `signoff sim tools/stress.toml twotone`,
and build/twotone/model.CORNER/ that of one `signoff sim signoff/barloop.toml model`, each with its log
beside it. The figures are the "name = value" lines of the two-tone run's post.log and of the model's
command.log, and the levels come from the twotone.csv that the post script wrote. The sweep's sections
of the page (tools/stress_table.py) are kept as they stand. A run that is missing, did not exit 0, ran
a drawn block from its schematic, or lacks a figure or a file stops the script.
"""
import re
import sys

from rows import ROOT, blocks, corner_words, finished, point_folder, printed, source_state, table
from stress_doc import TWOTONE_HEADING, joined, parts
from stress_table import corners

sys.path.insert(0, str(ROOT))
from measure.twotone import F1, F2, PRODUCTS, WINDOW

# signoff says "Configured netlists" where every block has its extracted key (make extracted)
SCHEMATIC = re.compile(r"^Not a sign-off\. (?:Schematic of (.+)|Extracted netlists|Configured netlists); runs in ")
TWOTONE_FIGURES = ["iip3_dbm", "im3_slope", "gain_db", "floor_margin_db", "settle_db", "first_dbm", "last_dbm", "held_ns"]
MODEL_FIGURES = ["iip3_dbm", "iip3_lo_bottom_dbm"]


def on_layouts(log, lines):
    """Fail unless signoff simulated every drawn block from its extraction."""
    said = [match for line in lines if (match := SCHEMATIC.match(line.strip()))]
    if len(said) != 1:
        sys.exit(f"{log}: no line that names the netlists signoff simulated")
    plain = set(re.split(r",\s*|\s+and\s+", said[0].group(1))) if said[0].group(1) else set()
    drawn = set(blocks()[0])
    if plain & drawn:
        sys.exit(f"{log}: {sorted(plain & drawn)} ran from the schematic, not from the layout")


def levels(folder):
    """{level in dBm: IIP3 in dBm} of the run's twotone.csv."""
    return {float(row["level_dbm"]): float(row["iip3_dbm"]) for row in table(folder / "twotone.csv")}


def case(corner):
    build = ROOT / "build/twotone"
    out = build / f"twotone.{corner}"
    log = build / f"twotone.{corner}.log"
    on_layouts(log, finished(log, "twotone"))
    folder = point_folder(out, "twotone")
    finished(build / f"model.{corner}.log", "twotone")
    model = printed(point_folder(build / f"model.{corner}", "model") / "command.log", MODEL_FIGURES)
    return printed(folder / "post.log", TWOTONE_FIGURES), levels(folder), model


def words(names):
    return " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names) or "none"


def main(names):
    known = corners()
    if unknown := [name for name in names if name not in known]:
        sys.exit(f"{unknown}: not a corner of tools/stress.toml")
    cases = {name: case(name) for name in names}
    sweeps = {(values["first_dbm"], values["last_dbm"], values["held_ns"]) for values, _, _ in cases.values()}
    shown = {tuple(sorted(found)) for _, found, _ in cases.values()}
    if len(sweeps) != 1 or len(shown) != 1:
        sys.exit(f"the runs sweep different levels: {sorted(shown)}")
    first, last, held = sweeps.pop()
    shown = shown.pop()
    settle = max(values["settle_db"] for values, _, _ in cases.values())
    margin = min(values["floor_margin_db"] for values, _, _ in cases.values())
    steps = {round(b - a, 2) for a, b in zip(shown, shown[1:])}
    step = f"{steps.pop():g} dB" if len(steps) == 1 else "uneven"
    extracted, schematic = blocks()
    low, high = PRODUCTS["im3_low"], PRODUCTS["im3_high"]

    out = [
        TWOTONE_HEADING,
        "",
        "We drive the whole amplifier at minimum gain, low range with vctrl = 0, with two tones of equal",
        f"available power at {F1 / 1e9:.2f} and {F2 / 1e9:.2f} GHz from the 50 ohm source (tb/twotone.sp). Each tone steps",
        f"from {first:g} to {last:g} dBm in {step} levels of {held:.0f} ns, with en high and the operating point first.",
        (f"The blocks {words(extracted)} are extracted from their layouts, and {words(schematic)} {'is' if len(schematic) == 1 else 'are'} schematic."
         if schematic else f"Every block ({words(extracted)}) is extracted from its layout."),
        "One run a corner:",
        "",
        "```",
        "signoff sim tools/stress.toml twotone --corner CORNER --samples 0",
        "```",
        "",
        f"A level is read over its last {WINDOW * 1e9:g} ns, whole periods of both tones and of the IM3 products at",
        f"{low / 1e9:.2f} and {high / 1e9:.2f} GHz, through a Hann window (measure/twotone.py). The IIP3 is input-referred, in",
        "dBm of available power a tone: Pin + (Pfund - PIM3) / 2, with the mean of both tones and of both",
        f"products at out. Over every run, no level's IIP3 moved more than {settle:.3f} dB from the {WINDOW * 1e9:g} ns",
        f"before, and the IM3 products stood at least {margin:.0f} dB above the numerical floor.",
        "",
        "The model's figure is its own two-tone run at the same corner and setting, from the model bench,",
        "which sets the model's cubic from the transistors' single-tone input 1 dB point plus 9.6 dB",
        "(model/bench.py); both are shown beside the two-tone figures:",
        "",
        "```",
        "signoff sim signoff/barloop.toml model --corner CORNER --samples 0",
        "```",
        "",
        "This section is typed out by tools/twotone_table.py from `make twotone`,",
        f"run at {source_state()}.",
        "",
        "| corner | process, supply, temperature, passives |",
        "|---|---|",
    ]
    for name in names:
        out.append(f"| {name} | {corner_words(known[name])} |")

    out += [
        "",
        "| corner | tone gain (dB) | " + " | ".join(f"IIP3 at {level:g} dBm (dBm)" for level in shown)
        + f" | IM3 slope, {first:g} to {last:g} dBm (dB/dB) | model IIP3 (dBm) | single-tone P1dB + 9.6 dB (dBm) | "
        f"transistors at {first:g} dBm less model (dB) |",
        "|---|---|" + "---|" * len(shown) + "---|---|---|---|",
    ]
    for name, (values, found, model) in cases.items():
        out.append(f"| {name} | {values['gain_db']:.2f} | " + " | ".join(f"{found[level]:.2f}" for level in shown)
                   + f" | {values['im3_slope']:.2f} | {model['iip3_dbm']:.2f} | {model['iip3_lo_bottom_dbm']:.2f} | "
                   f"{values['iip3_dbm'] - model['iip3_dbm']:+.2f} |")
    print(joined(parts()[0], "\n".join(out)))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 tools/twotone_table.py CORNER ...")
    main(sys.argv[1:])

"""Type out doc/stress.md from the runs that `make stress` leaves in build/stress/ (its generator).

    python3 tools/stress_table.py CORNER.SETTING ...

Each build/stress/CORNER.SETTING/ is the --out folder of one `signoff sim tools/stress.toml stress`,
with its log beside it as CORNER.SETTING.log. The figures are the "name = value" lines of the run's
post.log, and the levels and device voltages come from the compress.csv and stress.csv that the post
scripts wrote there. A run that is missing, did not exit 0, or lacks a figure or a file stops the script.
The page's two-tone section (tools/twotone_table.py) is kept as it stands.
"""
import sys
import tomllib

from rows import ROOT, corner_words, finished, point_folder, printed, source_state, table
from stress_doc import joined, parts

sys.path.insert(0, str(ROOT))
from measure.compress import FLAT_DB, SMALL, WINDOW

SETTINGS = {
    "high_vdd": ("high", "vdd", "--at rng=1 --at ctl=1"),
    "high_0": ("high", "0", "--at rng=1 --at ctl=0"),
    "low_vdd": ("low", "vdd", "--at rng=0 --at ctl=1"),
    "low_0": ("low", "0", "--at rng=0 --at ctl=0"),
}
SHOWN_LEVELS = (-10.0, -5.0)
OVER_LEVEL = -10.0
REFERENCE_LEVEL = -30.0
QUANTITIES = ("vgs", "vgd", "vds")
THIN = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"}
CASCODE = "sky130_fd_pr__nfet_g5v0d10v5"


def corners():
    """{name: corner table} of tools/stress.toml and its included files."""
    found = {}

    def walk(path):
        config = tomllib.loads((ROOT / path).read_text())
        if "include" in config:
            walk(config["include"])
        for corner in config.get("corner", []):
            found.setdefault(corner["name"], corner)

    walk("tools/stress.toml")
    return found


def run_folder(run):
    finished(ROOT / "build/stress" / f"{run}.log", "stress")
    return point_folder(ROOT / "build/stress" / run, "stress")


def figures(folder):
    return printed(folder / "post.log", ["gain_ss_db", "ip1db_dbm", "op1db_dbm", "first_dbm", "last_dbm", "settle_db", "cycles_min"])


def gains(folder):
    return {float(row["level_dbm"]): float(row["gain_db"]) for row in table(folder / "compress.csv")}


def devices(folder):
    """{level: [(device, model, quantity, volts, limit)]}, one entry per device and quantity."""
    found = {}
    for row in table(folder / "stress.csv"):
        for quantity in QUANTITIES:
            entry = (row["device"], row["model"], quantity, float(row[quantity]), float(row[f"{quantity}_limit"]))
            found.setdefault(float(row["level_dbm"]), []).append(entry)
    return found


def worst(entries, models):
    chosen = [entry for entry in entries if entry[1] in models]
    if not chosen:
        sys.exit(f"no device of {sorted(models)} in stress.csv")
    return max(chosen, key=lambda entry: entry[3] / entry[4])


def quantity_name(quantity):
    return {"vgs": "Vgs", "vgd": "Vgd", "vds": "Vds"}[quantity]


def cell(entry, limit=False):
    device, _, quantity, volts, rating = entry
    return f"{device} {quantity_name(quantity)} {volts:.3f} V" + (f" of {rating:g} V" if limit else "")


def main(runs):
    known = corners()
    cases = []
    for run in runs:
        corner, _, setting = run.partition(".")
        if corner not in known or setting not in SETTINGS:
            sys.exit(f"{run}: not CORNER.SETTING with a corner of tools/stress.toml and a setting of {sorted(SETTINGS)}")
        folder = run_folder(run)
        cases.append((corner, setting, figures(folder), gains(folder), devices(folder)))
    sweeps = {(case[2]["first_dbm"], case[2]["last_dbm"]) for case in cases}
    if len(sweeps) != 1:
        sys.exit(f"the runs sweep different levels: {sorted(sweeps)}")
    first, last = sweeps.pop()
    held = min(case[2]["cycles_min"] for case in cases)
    if missing := [f"{case[0]}.{case[1]}" for case in cases if REFERENCE_LEVEL not in case[3]]:
        sys.exit(f"{missing}: no level at {REFERENCE_LEVEL:g} dBm in compress.csv")
    fallen = max(case[2]["gain_ss_db"] - case[3][REFERENCE_LEVEL] for case in cases)
    settle = max(case[2]["settle_db"] for case in cases)
    used = list(dict.fromkeys(case[0] for case in cases))
    state = source_state()

    out = [
        "# Largest-input sweep",
        "",
        "We drive the whole amplifier with one 2.44 GHz tone from the 50 ohm source (tb/compress.sp), its",
        f"available power stepped from {first:g} to {last:g} dBm in 1 dB levels of {held:g} cycles, with en high",
        "and the operating point first. It runs at the cold corners and at both ends of each range, on the",
        "schematic netlists of every block, one run for each case:",
        "",
        "```",
        f"signoff sim tools/stress.toml stress --schematic --corner CORNER --at rng=R --at ctl=C",
        "```",
        "",
        "The sweep's sections are typed out by tools/stress_table.py from `make stress`,",
        f"run at {state}; the two-tone section at the end, by tools/twotone_table.py from `make twotone`.",
        "",
        "| corner | process, supply, temperature, passives |",
        "|---|---|",
    ]
    for name in used:
        out.append(f"| {name} | {corner_words(known[name])} |")
    out += ["", "| setting | range | vctrl | signoff options |", "|---|---|---|---|"]
    out += [f"| {name} | {words[0]} | {words[1]} | `{words[2]}` |" for name, words in SETTINGS.items() if any(case[1] == name for case in cases)]

    out += [
        "",
        "## Compression",
        "",
        "Gain is from the available source voltage to out, as in the specification, and each level's gain is",
        f"its envelope over its last {WINDOW} cycles (measure/compress.py). The small-signal gain is the mean of the",
        f"lowest {SMALL} levels, which agree within {FLAT_DB:g} dB. The 1 dB points are interpolated between levels, and",
        "the output point is the output amplitude as power into 50 ohm. Over every run, no level's gain",
        f"moved more than {settle:.3f} dB between its last {WINDOW} cycles and the {WINDOW} before. At vctrl = 0 every",
        "gain-control device is off in either range, so high_0 and low_0 give the same gain.",
        "",
        f"The last column shows how far the gain has fallen at {REFERENCE_LEVEL:g} dBm, by up to {fallen:.2f} dB. A sweep",
        f"that started there would take a compressed gain for the small-signal one, so the sweep starts at {first:g} dBm.",
        "",
        f"| corner | setting | small-signal gain (dB) | input P1dB (dBm) | output P1dB (dBm) | compression at {REFERENCE_LEVEL:g} dBm (dB) |",
        "|---|---|---|---|---|---|",
    ]
    for corner, setting, values, curve, _ in cases:
        out.append(f"| {corner} | {setting} | {values['gain_ss_db']:.2f} | {values['ip1db_dbm']:.1f} | {values['op1db_dbm']:.1f} | "
                   f"{values['gain_ss_db'] - curve[REFERENCE_LEVEL]:.2f} |")

    out += [
        "",
        "## Device voltages",
        "",
        "For every transistor inside barloop, as listed from the simulated deck (measure/terminals.py), we take",
        "the largest |Vgs|, |Vgd| and |Vds| over all the samples of a level, the step into it included. The",
        "thin-oxide devices are held to the highest supply, and the 5 V cascode and the gain control's 5 V",
        "natives to the kit's own ratings (libs.tech/xschem/sky130_fd_pr/README.md of sky130A: \"10.5V Vds, 5V",
        "Vgs\" and \"5V\"), whose gate figure also bounds Vgd. The bench's own reference mirror is left out.",
        "",
        "| device | Vgs, Vgd | Vds |",
        "|---|---|---|",
        "| sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and their lvt | 1.98 V | 1.98 V |",
        "| sky130_fd_pr__nfet_g5v0d10v5 | 5.0 V | 10.5 V |",
        "| sky130_fd_pr__nfet_05v0_nvt | 5.0 V | 5.0 V |",
        "",
        "Each cell names the device and voltage nearest its rating.",
        "",
        "| corner | setting | level (dBm) | thin oxide, of 1.98 V | 5 V cascode |",
        "|---|---|---|---|---|",
    ]
    for corner, setting, _, _, stress in cases:
        for level in SHOWN_LEVELS:
            if level not in stress:
                sys.exit(f"{corner}.{setting}: no level at {level:g} dBm in stress.csv")
            out.append(f"| {corner} | {setting} | {level:g} | {cell(worst(stress[level], THIN))} | {cell(worst(stress[level], {CASCODE}), True)} |")

    out += ["", f"## Over the rating at {OVER_LEVEL:g} dBm", ""]
    over, clear = [], []
    for corner, setting, _, _, stress in cases:
        lowest = {(entry[0], entry[2]): entry[3] - entry[4] for entry in stress[min(stress)]}
        excess = {}
        for entry in stress[OVER_LEVEL]:
            if entry[3] > entry[4] and entry[3] - entry[4] > excess.get(entry[0], (0,))[0]:
                excess[entry[0]] = (entry[3] - entry[4], entry)
        if not excess:
            clear.append(f"{corner} {setting}")
        for _, entry in excess.values():
            over.append(f"| {corner} | {setting} | {entry[0]} | {quantity_name(entry[2])} | {entry[3]:.4f} | {entry[4]:g} | "
                        f"{(entry[3] - entry[4]) * 1e3:.2f} | {lowest[(entry[0], entry[2])] * 1e3:.2f} |")
    if not over:
        out.append(f"No device exceeds its rating at {OVER_LEVEL:g} dBm in any case.")
    else:
        high = [name for name in used if known[name]["vdd"] >= 1.98]
        out += [
            f"Each row is a device over a rating at {OVER_LEVEL:g} dBm in one case, with its largest excess. The last",
            f"column is the same voltage's excess at the lowest level, {first:g} dBm, where a negative figure is a",
            "margin.",
        ]
        if high:
            out += [f"At {', '.join(high)} the supply is itself 1.98 V, the thin-oxide rating, so a device with the",
                    "whole supply across it stands at the rating before any signal."]
        if clear:
            out += [f"No device exceeds a rating in {', '.join(clear)}."]
        out += [
            "",
            f"| corner | setting | device | voltage | at {OVER_LEVEL:g} dBm (V) | rating (V) | over (mV) | over at {first:g} dBm (mV) |",
            "|---|---|---|---|---|---|---|---|",
            *over,
        ]
    print(joined("\n".join(out), parts()[1]))


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 tools/stress_table.py CORNER.SETTING ...")
    main(sys.argv[1:])

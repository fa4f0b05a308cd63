"""Print the rows of `make`'s runs at tt (`signoff sim ... --corner tt --samples 0 --out FOLDER`) as one table.

    python3 tools/typical_table.py FOLDER...

Reads FOLDER/spec/values.csv of each run and the limits of signoff/barloop.limits.toml and
signoff/barloop.toml; prints each row's value at tt (a row with `at` settings takes the run at those
settings, the worst of them where `at` sweeps one), its limit, whether it is met, and which blocks
the run simulated from their extracted layouts. A folder with no values file, or a row with no value, is printed as not run, and the command
then exits 1. `make` runs no mismatch sample, so a mismatch row says that CI runs it.
"""
import sys
from pathlib import Path

from rows import at_tt, blocks, extraction_text, limit_text, meets, source_state, specs, sweeps, values, worst


def main(folders):
    found, missing = {}, []
    for folder in folders:
        path = Path(folder) / "spec/values.csv"
        if not path.is_file():
            missing.append(folder)
            continue
        for name, rows in values(path).items():
            found.setdefault(name, []).extend(rows)
    extracted, schematic = blocks()
    note = " (signoff's netlist column says schematic while any block is)" if schematic else ""
    print(f"Rows at tt from {source_state()}; every row simulates the whole amplifier with {extraction_text()}{note}.")
    print()
    print("| row | limit | value at tt | unit | extracted | status |")
    print("|---|---|---|---|---|---|")
    unmeasured = []
    for spec in specs():
        name, limit = spec["name"], limit_text(spec, "at least", "at most")
        if spec.get("samples"):
            print(f"| {name} | {limit} | - | {spec.get('unit', '')} | - | not run here: CI runs its {spec['samples']} mismatch samples |")
            continue
        rows = [row for row in found.get(name, []) if at_tt(spec, row["where"])]
        if not rows:
            unmeasured.append(name)
            print(f"| {name} | {limit} | - | {spec.get('unit', '')} | - | not run |")
            continue
        if len(rows) != 1 and not sweeps(spec):
            raise SystemExit(f"row {name}: {len(rows)} values at tt where one was expected")
        value = float(worst(spec, rows)["value"])
        status = ("met" if meets(spec, value) else "missed") + (" (stretch)" if spec.get("stretch") else "")
        if "corners" in spec and "tt" not in spec["corners"]:
            status += f" at tt; the row is judged at {', '.join(spec['corners'])}"
        print(f"| {name} | {limit} | {value:.4g} | {rows[0]['unit']} | {', '.join(extracted)} | {status} |")
    for folder in missing:
        print(f"{folder}: not run (no spec/values.csv)")
    for name in unmeasured:
        print(f"row {name}: no value at tt in these runs")
    return 1 if missing or unmeasured else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

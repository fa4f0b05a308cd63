"""Type out README's results table from a signoff run's spec/values.csv (generator of that table).

    python3 tools/results_table.py build/signoff/barloop/spec/values.csv

For each row of signoff/barloop.limits.toml and the project's own of signoff/barloop.toml: the limit, the value at tt, the worst value over the
corners or samples with where it was, and met / missed / not measured (a stretch row says so); rows
named in signoff/pending say pending. A last line says which blocks were extracted.
"""
import sys

from rows import ROOT, at_tt, blocks, extraction_text, limit_text, meets, specs, values, worst


def main(path):
    pending = {line.split()[0].split(":")[-1] for line in (ROOT / "signoff/pending").read_text().splitlines()
               if line.strip() and line.split()[0].startswith("barloop:spec:")}
    found = values(path)
    print("| row | limit | at tt | worst | where | status |")
    print("|---|---|---|---|---|---|")
    for spec in specs():
        name, stretch = spec["name"], " (stretch)" if spec.get("stretch") else ""
        limit = limit_text(spec, ">=", "<=", unit=True)
        if name not in found:
            print(f"| {name} | {limit} | - | - | - | {'pending' if name in pending else 'not measured'}{stretch} |")
            continue
        row = worst(spec, found[name])
        typical = [r for r in found[name] if at_tt(spec, r["where"])]
        status = ("met" if meets(spec, float(row["value"])) else ("pending" if name in pending else "missed")) + stretch
        tt_text = f"{float(worst(spec, typical)['value']):.4g}" if typical else "-"
        print(f"| {name} | {limit} | {tt_text} | {float(row['value']):.4g} | {row['where']} | {status} |")
    print()
    note = "; signoff's own table labels these figures schematic" if blocks()[1] else ""
    print(f"Every row is simulated on the whole amplifier with {extraction_text()}{note}.")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tools/results_table.py VALUES_CSV")
    main(sys.argv[1])

"""Type out README's results table from a signoff run's spec/values.csv (generator of that table).

    python3 tools/results_table.py build/signoff/barloop/spec/values.csv

For each row of signoff/barloop.limits.toml: the limit, the value at tt, the worst value over the
corners or samples with where it was, the netlist it came from, and met / missed / not measured
(a stretch row says so). Rows named in signoff/pending say pending.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main(path):
    limits = tomllib.loads((ROOT / "signoff/barloop.limits.toml").read_text())
    pending = {line.split()[0].split(":")[-1] for line in (ROOT / "signoff/pending").read_text().splitlines()
               if line.strip() and line.split()[0].startswith("barloop:spec:")}
    rows = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            rows.setdefault(row["row"], []).append(row)
    print("| row | limit | at tt | worst | where | netlist | status |")
    print("|---|---|---|---|---|---|---|")
    for spec in limits["spec"]:
        name, unit = spec["name"], spec.get("unit", "")
        limit = " and ".join(f"{word} {spec[key]} {unit}".strip() for key, word in (("min", ">="), ("max", "<=")) if key in spec)
        found = [r for r in rows.get(name, []) if r["value"] not in ("", "nan")]
        if not found:
            status = "pending" if name in pending else "not measured"
            print(f"| {name} | {limit} | - | - | - | - | {status}{' (stretch)' if spec.get('stretch') else ''} |")
            continue
        value = lambda r: float(r["value"])
        worst = min(found, key=value) if "min" in spec else max(found, key=value)
        typical = [r for r in found if r["where"] == "tt"]
        met = all(("min" not in spec or value(r) >= spec["min"]) and ("max" not in spec or value(r) <= spec["max"]) for r in found)
        status = ("met" if met else ("pending" if name in pending else "missed")) + (" (stretch)" if spec.get("stretch") else "")
        at_tt = f"{value(typical[0]):.4g}" if typical else "-"
        print(f"| {name} | {limit} | {at_tt} | {value(worst):.4g} | {worst['where']} | {worst['netlist']} | {status} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tools/results_table.py VALUES_CSV")
    main(sys.argv[1])

"""Print the rows of the latest `signoff sim ... --corner tt` runs as one table (used by `make`).

Reads build/signoff/barloop.sim.BENCH/spec/values.csv (written by signoff) and the limits in
signoff/barloop.limits.toml; prints each row's value at tt (for a mismatch row, its worst sample at
tt), its limit and whether it is met.
A bench with no values file is printed as not run, and the command then exits 1.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main():
    limits = tomllib.loads((ROOT / "signoff/barloop.limits.toml").read_text())
    values, missing = {}, []
    for bench in sys.argv[1:]:
        path = ROOT / f"build/signoff/barloop.sim.{bench}/spec/values.csv"
        if not path.is_file():
            missing.append(bench)
            continue
        with path.open() as handle:
            for row in csv.DictReader(handle):
                if row["where"] == "tt" or row["where"].startswith("tt sample"):
                    values.setdefault(row["row"], []).append((float(row["value"]), row["unit"], row["netlist"], row["where"]))
    print("| row | limit | value at tt | unit | netlist | status |")
    print("|---|---|---|---|---|---|")
    for spec in limits["spec"]:
        name = spec["name"]
        limit = " and ".join(f"{word} {spec[key]}" for key, word in (("min", "at least"), ("max", "at most")) if key in spec)
        if name not in values:
            print(f"| {name} | {limit} | - | {spec.get('unit', '')} | - | not measured at tt |")
            continue
        pick = min if "min" in spec else max
        value, unit, netlist, where = pick(values[name], key=lambda item: item[0])
        met = ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])
        status = ("met" if met else "missed") + (" (stretch)" if spec.get("stretch") else "")
        print(f"| {name} | {limit} | {value:.4g} | {unit} | {netlist} | {status}{'' if where == 'tt' else ', worst of ' + str(len(values[name])) + ' samples'} |")
    for bench in missing:
        print(f"bench {bench}: not run (no {bench} values at tt)")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())

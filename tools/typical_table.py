"""Print the rows of the latest `signoff sim ... --corner tt` runs as one table (used by `make`).

Reads build/signoff/barloop.sim.BENCH/spec/values.csv (written by signoff) and the limits in
signoff/barloop.limits.toml; prints each row's value at tt (for a mismatch row, its worst sample at
tt), its limit and whether it is met.
A bench with no values file is printed as not run, and the command then exits 1.
"""
import sys

from rows import ROOT, limit_text, meets, specs, values, worst


def main():
    found, missing = {}, []
    for bench in sys.argv[1:]:
        path = ROOT / f"build/signoff/barloop.sim.{bench}/spec/values.csv"
        if not path.is_file():
            missing.append(bench)
            continue
        for name, rows in values(path, lambda where: where == "tt" or where.startswith("tt sample")).items():
            found.setdefault(name, []).extend(rows)
    print("| row | limit | value at tt | unit | netlist | status |")
    print("|---|---|---|---|---|---|")
    for spec in specs():
        name, limit = spec["name"], limit_text(spec, "at least", "at most")
        if name not in found:
            print(f"| {name} | {limit} | - | {spec.get('unit', '')} | - | not measured at tt |")
            continue
        row = worst(spec, found[name])
        value = float(row["value"])
        status = ("met" if meets(spec, value) else "missed") + (" (stretch)" if spec.get("stretch") else "")
        samples = "" if row["where"] == "tt" else f", worst of {len(found[name])} samples"
        print(f"| {name} | {limit} | {value:.4g} | {row['unit']} | {row['netlist']} | {status}{samples} |")
    for bench in missing:
        print(f"bench {bench}: not run (no {bench} values at tt)")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())

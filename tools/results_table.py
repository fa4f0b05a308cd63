"""Type out README's results table from a signoff run's spec/values.csv (generator of that table).

    python3 tools/results_table.py build/signoff/barloop/spec/values.csv

For each row of signoff/barloop.limits.toml and the project's own of signoff/barloop.toml: the limit, the value at tt, the worst value over the
corners or samples with where it was, and met / missed / not measured (a stretch row says so); rows
named in signoff/pending say pending. A last line says which blocks were extracted.
"""
import sys
import tomllib

from rows import ROOT, limit_text, meets, specs, values, worst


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
        # the value at tt, at the row's own `at` settings where it has them ('tt ctl=0')
        typical = [r for r in found[name] if r["where"].split()[0] == "tt" and "sample" not in r["where"]]
        status = ("met" if meets(spec, float(row["value"])) else ("pending" if name in pending else "missed")) + stretch
        at_tt = f"{float(typical[0]['value']):.4g}" if typical else "-"
        print(f"| {name} | {limit} | {at_tt} | {float(row['value']):.4g} | {row['where']} | {status} |")
    cells = tomllib.loads((ROOT / "signoff/barloop.toml").read_text()).get("cell", [])
    drawn = [cell["name"] for cell in cells if cell.get("layout")]
    plain = [cell["name"] for cell in cells if not cell.get("layout")]
    print()
    print(f"Every row is simulated on the whole amplifier with {', '.join(drawn) or 'no block'} extracted from their"
          f" layouts and {', '.join(plain) or 'no block'} as schematic; signoff's own table labels these figures"
          " schematic.")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tools/results_table.py VALUES_CSV")
    main(sys.argv[1])

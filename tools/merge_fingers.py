"""Magic's extraction of a block with the parallel fingers of each transistor merged into one instance.

Magic writes one instance per finger. Fingers of one model, W and L whose gate and bulk share nets and
whose two diffusion terminals share the same pair of nets, in either order, are one transistor: they
become one instance with m set to their number, and each diffusion net keeps the sum of the fingers'
areas and perimeters on it (written per finger, since m multiplies them). The kit's models scale their
mismatch by 1 / sqrt(l w mult), so mult is set to the same number: one draw for the merged transistor
has the spread of the sum of its fingers' independent draws. Every other line is kept as it is, and the
merged instance takes the place of the group's first finger.

    python3 tools/merge_fingers.py EXTRACTED.spice MERGED.spice
"""
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")


class MergeError(Exception):
    pass


def parameters(words, line):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"not a parameter: {word!r} in {line!r}")
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise MergeError(f"not a number: {word!r} in {line!r}") from None
    for name in ("w", "l", "ad", "as", "pd", "ps"):
        if name not in values:
            raise MergeError(f"no {name} in {line!r}")
    return values


def merge(text):
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not read")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt")
    groups = {}
    out = []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or not MOS.match(words[5]):
            out.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = parameters(words[6:], line)
        if "mult" in values:
            raise MergeError(f"mult is set already in {line!r}")
        count = values.pop("m", 1.0)
        first, second = sorted((drain, source))
        key = (model, first, gate, second, bulk, values["w"], values["l"])
        if key not in groups:
            groups[key] = {"name": words[0], "m": 0.0, "sides": [[0.0, 0.0], [0.0, 0.0]]}
            out.append(key)
        group = groups[key]
        group["m"] += count
        # area and perimeter on each diffusion net, as written for one finger, times its multiplier
        drain_side, source_side = group["sides"] if drain == first else group["sides"][::-1]
        drain_side[0] += values["ad"] * count
        drain_side[1] += values["pd"] * count
        source_side[0] += values["as"] * count
        source_side[1] += values["ps"] * count
    if not groups:
        raise MergeError("no transistor")
    text_out = []
    for item in out:
        if isinstance(item, str):
            text_out.append(item)
            continue
        model, first, gate, second, bulk, w, l = item
        group = groups[item]
        m = group["m"]
        area_1, perimeter_1 = (v / m for v in group["sides"][0])
        area_2, perimeter_2 = (v / m for v in group["sides"][1])
        text_out.append(f"{group['name']} {first} {gate} {second} {bulk} {model} ad={area_1:.9g} pd={perimeter_1:.9g} "
                        f"as={area_2:.9g} ps={perimeter_2:.9g} w={w:.9g} l={l:.9g} m={m:.9g} mult={m:.9g}")
    return "\n".join(text_out) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"{source}: no such file", file=sys.stderr)
        return 1
    try:
        merged = merge(source.read_text())
    except MergeError as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

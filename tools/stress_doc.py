"""The two parts of doc/stress.md, each typed out by its own generator: the largest-input sweep by
tools/stress_table.py (`make stress`) and the two-tone section by tools/twotone_table.py (`make twotone`)."""
from rows import ROOT

PATH = ROOT / "doc/stress.md"
TWOTONE_HEADING = "## Two-tone IIP3 at minimum gain"


def parts():
    """(sweep, two-tone section) of doc/stress.md as it stands; either is empty where it is absent."""
    text = PATH.read_text() if PATH.is_file() else ""
    sweep, heading, rest = text.partition(TWOTONE_HEADING)
    return sweep.strip("\n"), (heading + rest).strip("\n")


def joined(sweep, twotone):
    """The page from its two parts, the sweep first."""
    if TWOTONE_HEADING in sweep:
        raise SystemExit(f"the sweep's part holds the heading '{TWOTONE_HEADING}'")
    return "\n\n".join(part for part in (sweep.strip("\n"), twotone.strip("\n")) if part)

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def write_table(path, header, rows, blocks=1):
    """Write rows as ngspice's wrdata does with wr_vecnames: a header line before each appended block."""
    lines = []
    size = max(1, -(-len(rows) // blocks))
    for start in range(0, len(rows), size):
        lines.append(" ".join(header))
        lines += [" ".join(f"{value:.10e}" for value in row) for row in rows[start:start + size]]
    Path(path).write_text("\n".join(lines) + "\n")

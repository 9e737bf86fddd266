"""Which view of a cell a run simulated, read from the netlist that the run included."""

import re
from pathlib import Path


class NetlistError(Exception):
    pass


def source(path, cell):
    """'extracted by Magic', 'schematic' or the like: the comment that heads the cell.

    signoff heads an extracted cell with "* CELL, extracted by ..." and a schematic with "* CELL".
    A schematic's own subcircuits may stand between that line and the cell's .subckt, so whole
    .subckt blocks and blank lines are passed over, and any other line there fails. A netlist
    without the cell, or two definitions of it, fails, since then the run's own copy may be what
    was simulated.
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    lines = path.read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"(?i)^\.subckt\s+{re.escape(cell)}\s", line)]
    if len(starts) != 1:
        raise NetlistError(f"{path}: {len(starts)} definitions of {cell}, where one was expected")
    inside = False
    for line in reversed(lines[:starts[0]]):
        if inside:
            inside = not re.match(r"(?i)^\.subckt\s", line)
            continue
        if not line.strip():
            continue
        if re.match(r"(?i)^\.ends\b", line):
            inside = True
            continue
        found = re.match(rf"^\*\s*{re.escape(cell)}\s*(?:,\s*(.+?))?\s*$", line)
        if found:
            return found[1] or "schematic"
        break
    raise NetlistError(f"{path}: no '* {cell}' line heads the definition of {cell}")


def main(argv):
    """Prints the view of each cell named, from the run's cells.spice (decks) or $SIGNOFF_NETLIST."""
    import os
    netlist = os.environ.get("SIGNOFF_NETLIST") or Path(os.environ.get("SIGNOFF_DIR", ".")) / "cells.spice"
    for cell in argv:
        print(f"{cell} netlist: {source(netlist, cell)} ({netlist})")
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main(sys.argv[1:]))

"""Figures of the interface bench, a column for each corner, from the runs of make interface."""

import re
import sys
from pathlib import Path


def figures(log, names):
    text = log.read_text()
    if "search not bracketed" in text:
        sys.exit(f"interface: a search found no bracket, see {log}")
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", text)
        if not values:
            sys.exit(f"interface: no {name} in {log}")
        found[name] = float(values[-1])
    return found


def main(arguments):
    split = arguments.index("--")
    out, corners, names = Path(arguments[0]), arguments[1:split], arguments[split + 1:]
    table = {corner: figures(out / corner / "spec" / "interface" / corner / "run.log", names) for corner in corners}
    width = max(map(len, names))
    print(" ".join([f"{'figure':<{width}}"] + [f"{corner:>8}" for corner in corners]))
    for name in names:
        print(" ".join([f"{name:<{width}}"] + [f"{table[corner][name]:8.1f}" for corner in corners]))


if __name__ == "__main__":
    main(sys.argv[1:])

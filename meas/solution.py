"""Figures of a bench that rests on operating points, printed only when every one converged."""

# ngspice falls back to a transient from zero when gmin and source stepping
# fail, and that run's end is taken as the operating point. slow nodes are
# still moving then, so nothing measured from it is a solution.

import argparse
import re
import sys

from meas import MeasurementError, locate, text_lines

FALLBACK = "Transient op started"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)$", re.IGNORECASE)


def check_log(path):
    """Raise unless the ngspice log shows analyses and no transient fallback."""
    lines = text_lines(path)
    fallbacks = [number for number, line in enumerate(lines, 1) if FALLBACK in line]
    if fallbacks:
        where = ", ".join(str(number) for number in fallbacks[:5])
        raise MeasurementError(
            f"{path}: {len(fallbacks)} operating points found only by the transient "
            f"fallback (lines {where}); no figure is taken from them")
    if not any("Doing analysis" in line for line in lines):
        raise MeasurementError(f"{path}: no analysis ran")


def read_figures(path):
    """The name = value lines of a figures file, each checked; # starts a comment."""
    figures = []
    for number, line in enumerate(text_lines(path), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = FIGURE.match(line)
        if not match:
            raise MeasurementError(f"{path}:{number}: cannot read {line!r}")
        figures.append((match.group(1), float(match.group(2))))
    if not figures:
        raise MeasurementError(f"{path}: no figures")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.solution")
    parser.add_argument("log", help="the ngspice log of the run")
    parser.add_argument("figures", help="file of name = value lines that the deck wrote")
    args = parser.parse_args(argv)
    try:
        check_log(locate(args.log))
        figures = read_figures(locate(args.figures))
    except (MeasurementError, OSError) as error:
        print(f"meas.solution: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

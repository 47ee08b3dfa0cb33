"""Linearity budget of a segments run, split into the array, the M5 copy and the output stage."""

import argparse
import math
import os
import re
import statistics
import sys
from collections import namedtuple

import numpy as np

from meas import CODES, MeasurementError
from meas.linearity import (PATH_CODES, inl_dnl, read_path, read_segments, through_path,
                            transfer_from_segments, worst)
from meas.solution import FIGURE

SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")
LOCKED = ["tt", "ss_hot", "ss_cold", "ff_hot"]
MIDDLE = PATH_CODES.index(128)

Sample = namedtuple("Sample", "number path_inl array_inl path_bow copy_bow stage_bow pedestal")

COLUMNS = [
    ("corner", "corner"),
    ("samples", "samples"),
    ("path INL worst/median", "INL through the path, worst / median (LSB)"),
    ("worst at", "worst INL at sample"),
    ("array INL worst/median", "array alone, worst / median (LSB)"),
    ("worst at", "worst array at sample"),
    ("path bow sigma/mean", "path bow at code 128, sigma / mean (LSB)"),
    ("M5 copy sigma/mean", "M5 copy bow, sigma / mean (LSB)"),
    ("stage sigma/mean", "output stage bow, sigma / mean (LSB)"),
    ("pedestal mean/sigma mV", "OUT at code 0, mean / sigma (mV)"),
    ("lowest mV", "OUT at code 0, lowest (mV)"),
    ("lowest at", "lowest at sample"),
]


def bow(x, y):
    """y at code 128 against the line through codes 0 and 255, in LSB of y's span.

    The line is taken against x, so a bend of x itself does not count.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    line = y[0] + (y[-1] - y[0]) * (x[MIDDLE] - x[0]) / (x[-1] - x[0])
    return (y[MIDDLE] - line) / ((y[-1] - y[0]) / (CODES - 1))


def printed_inl(path):
    """The inl_lsb that the bench's post script printed, exactly once."""
    found = []
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match and match.group(1) == "inl_lsb":
                found.append(float(match.group(2)))
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} lines of inl_lsb, expected exactly one")
    return found[0]


def measure(folder, number):
    offset, unary, binary = read_segments(os.path.join(folder, "segments.txt"))
    iout, out = read_path(os.path.join(folder, "path.txt"))
    currents = transfer_from_segments(offset, unary, binary)
    codes = np.arange(CODES)

    path_inl = worst(*inl_dnl(codes, through_path(currents, out))).inl_lsb
    array_inl = worst(*inl_dnl(codes, currents)).inl_lsb

    # the post script prints six digits
    printed = printed_inl(os.path.join(folder, "post.log"))
    if not math.isclose(path_inl, printed, rel_tol=1e-5, abs_tol=1e-9):
        raise MeasurementError(
            f"{folder}: INL through the path is {path_inl:.6g} LSB, post.log printed {printed:g}")

    summed = currents[PATH_CODES]
    return Sample(number, path_inl, array_inl, bow(summed, out), bow(summed, iout), bow(iout, out), out[0])


def read_run(run, corners=None):
    """Every mismatch sample of the segments bench, by corner and in sample order."""
    top = os.path.join(run, "spec", "segments")
    if not os.path.isdir(top):
        raise MeasurementError(f"no segments runs in {run} ({top} not found)")

    found = {}
    for name in os.listdir(top):
        match = SAMPLE.match(name)
        if match and os.path.isdir(os.path.join(top, name)):
            found.setdefault(match.group(1), []).append((int(match.group(2)), os.path.join(top, name)))
    if not found:
        raise MeasurementError(f"{top}: no mismatch samples")

    if corners is None:
        corners = [corner for corner in LOCKED if corner in found]
        corners += sorted(set(found) - set(LOCKED))
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise MeasurementError(f"{top}: no mismatch samples at {', '.join(missing)}")

    samples = {}
    for corner in corners:
        folders = sorted(found[corner])
        if len(folders) < 2:
            raise MeasurementError(f"{top}: one sample at {corner}, a sigma needs two")
        samples[corner] = [measure(folder, number) for number, folder in folders]
    return samples


def pick(samples, key, lowest=False):
    """The sample with the largest (or lowest) figure, the first in sample order among equals."""
    chosen = samples[0]
    for sample in samples[1:]:
        value, best = key(sample), key(chosen)
        if (value < best) if lowest else (value > best):
            chosen = sample
    return chosen


def spread(values):
    return statistics.stdev(values), statistics.fmean(values)


def summary(samples):
    """The budget's cells of one corner."""
    path_worst = pick(samples, lambda sample: sample.path_inl)
    array_worst = pick(samples, lambda sample: sample.array_inl)
    low = pick(samples, lambda sample: sample.pedestal, lowest=True)

    def pair(first, second, scale=1.0, digits=3):
        return f"{first * scale:.{digits}f} / {second * scale:.{digits}f}"

    pedestal = [sample.pedestal for sample in samples]
    return [
        str(len(samples)),
        pair(path_worst.path_inl, statistics.median(sample.path_inl for sample in samples)),
        str(path_worst.number),
        pair(array_worst.array_inl, statistics.median(sample.array_inl for sample in samples)),
        str(array_worst.number),
        pair(*spread([sample.path_bow for sample in samples])),
        pair(*spread([sample.copy_bow for sample in samples])),
        pair(*spread([sample.stage_bow for sample in samples])),
        pair(statistics.fmean(pedestal), statistics.stdev(pedestal), 1e3, 1),
        f"{low.pedestal * 1e3:.1f}",
        str(low.number),
    ]


def budget(run, corners=None):
    return [[corner] + summary(samples) for corner, samples in read_run(run, corners).items()]


def text_table(rows):
    header = [short for short, _ in COLUMNS]
    widths = [max(len(row[index]) for row in [header] + rows) for index in range(len(header))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in [header] + rows]
    return "\n".join(lines) + "\n"


def rst_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [[long for _, long in COLUMNS]] + rows:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + cell)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.budget")
    parser.add_argument("run", help="run folder holding spec/segments/<corner>_sample_<n>")
    parser.add_argument("--corners", help="comma-separated corners, each of which must have samples "
                                          "(default: every corner with samples)")
    parser.add_argument("--rst", help="also write the table as an RST list-table to this file")
    args = parser.parse_args(argv)

    try:
        corners = [corner for corner in args.corners.split(",") if corner] if args.corners else None
        rows = budget(args.run, corners)
    except (MeasurementError, OSError) as error:
        print(f"meas.budget: {error}", file=sys.stderr)
        return 1

    if args.rst:
        with open(args.rst, "w") as handle:
            handle.write(rst_table(rows))
    print(text_table(rows), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

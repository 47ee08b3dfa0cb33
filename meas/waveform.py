"""Read ngspice wrdata records and sample the output ramp on the falling clock edges."""

import argparse
import sys

import numpy as np

from meas import CODES, MeasurementError, locate, spice_number, text_lines


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, count=None):
    """Return the x column and the list of vectors of a wrdata file.

    Every vector is written after its own copy of x (t a t b), and the
    copies must agree. Lines starting with # are skipped, and so is the
    header that wr_vecnames adds.
    """
    rows = []
    width = None
    for number, line in enumerate(text_lines(path), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue

        # vector names of wr_vecnames
        if not rows and width is None and not any(is_number(field) for field in fields):
            width = len(fields)
            continue

        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not numeric: {line.strip()!r}") from None
        if width is None:
            width = len(row)
        if len(row) != width:
            raise MeasurementError(
                f"{path}:{number}: {len(row)} columns where the file has {width}")
        rows.append(row)

    if not rows:
        raise MeasurementError(f"{path}: no data")
    if width % 2:
        raise MeasurementError(f"{path}: {width} columns, expected x and vector pairs")
    if count is not None and width != 2 * count:
        raise MeasurementError(f"{path}: {width // 2} vectors, expected {count}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    x = data[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(data[:, column], x):
            raise MeasurementError(
                f"{path}: x column {column + 1} differs from column 1")
    return x, [data[:, column] for column in range(1, width, 2)]


def falling_edges(t, clk, threshold):
    """Times at which clk falls through threshold, interpolated between samples."""
    t = np.asarray(t, dtype=float)
    clk = np.asarray(clk, dtype=float)
    high = clk > threshold
    index = np.nonzero(high[:-1] & ~high[1:])[0]
    fraction = (threshold - clk[index]) / (clk[index + 1] - clk[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def ramp_from_waveform(t, out, clk, threshold, first_edge_after, codes=CODES, read_before=1e-9):
    """Sample out for each code just before the falling edge that ends it.

    Code k is held from edge k to edge k + 1, where edge 0 is the first
    falling edge after first_edge_after, and is read read_before ahead of
    edge k + 1.
    """
    t = np.asarray(t, dtype=float)
    out = np.asarray(out, dtype=float)
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise MeasurementError("time must rise through the record")

    edges = falling_edges(t, clk, threshold)
    edges = edges[edges > first_edge_after]
    if len(edges) < codes + 1:
        raise MeasurementError(
            f"{len(edges)} falling clock edges after {first_edge_after:g} s, "
            f"{codes + 1} needed for {codes} codes")
    edges = edges[:codes + 1]

    times = edges[1:] - read_before
    if np.any(times <= edges[:-1]):
        raise MeasurementError(f"read_before {read_before:g} s is not shorter than a clock period")
    return np.arange(codes), np.interp(times, t, out)


def write_ramp(handle, codes, values):
    handle.write("# code value\n")
    for code, value in zip(codes, values):
        handle.write(f"{code} {value:.12e}\n")


def sample_file(path, first_edge_after, threshold=None, read_before=1e-9):
    t, (out, clk) = read_wrdata(locate(path), 2)
    if threshold is None:
        threshold = 0.5 * (clk.min() + clk.max())
    return ramp_from_waveform(t, out, clk, threshold, first_edge_after, read_before=read_before)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.waveform")
    commands = parser.add_subparsers(dest="command", required=True)
    ramp = commands.add_parser("ramp", help="write the code value file of a sampled ramp")
    ramp.add_argument("wrdata", help="wrdata file with out, then clk")
    ramp.add_argument("--first-edge-after", type=spice_number, required=True)
    ramp.add_argument("--threshold", type=spice_number,
                      help="clock threshold in V (default: middle of the clock swing)")
    ramp.add_argument("--read-before", type=spice_number, default=1e-9)
    ramp.add_argument("--out", help="code value file (default: standard output)")
    args = parser.parse_args(argv)

    try:
        codes, values = sample_file(args.wrdata, args.first_edge_after, args.threshold,
                                    args.read_before)
    except (MeasurementError, OSError) as error:
        print(f"meas.waveform: {error}", file=sys.stderr)
        return 1

    if args.out:
        with open(locate(args.out, output=True), "w") as handle:
            write_ramp(handle, codes, values)
    else:
        write_ramp(sys.stdout, codes, values)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""INL and DNL of the 256-code ramp by the endpoint fit."""

# a ramp file has one "code value" pair a line. a path file has one
# "code iout out" line at each of the codes 0, 64, 128, 192 and 255; its
# iout column is kept for reading and only out is used. a segment file has one
# "name value" line (or "name = value", as ngspice print writes it) for each
# of seg0 to seg18, seg0..seg14 being the unary cells of 16 units and
# seg15..seg18 the binary ones of 1, 2, 4 and 8, plus an optional offset
# line that is 0 when left out. both allow # comments.

import argparse
import sys
from collections import namedtuple

import numpy as np

from meas import CODES, MeasurementError, locate, spice_number, text_lines
from meas.solution import check_log
from meas.waveform import read_wrdata, sample_file

UNARY = 15
BINARY = 4
SEGMENTS = UNARY + BINARY

Worst = namedtuple("Worst", "inl_lsb inl_code dnl_lsb dnl_code")


def transfer_from_segments(offset, unary, binary):
    """Output of every code from the segment currents (offset in the same unit)."""
    unary = np.asarray(unary, dtype=float)
    binary = np.asarray(binary, dtype=float)
    if unary.shape != (UNARY,) or binary.shape != (BINARY,):
        raise MeasurementError(
            f"{UNARY} unary and {BINARY} binary segments expected, "
            f"got {unary.size} and {binary.size}")

    codes = np.arange(CODES)
    thermometer = np.concatenate(([0.0], np.cumsum(unary)))
    bits = (codes[:, None] >> np.arange(BINARY)) & 1
    return offset + thermometer[codes >> BINARY] + bits @ binary


def span(codes):
    """Write a sorted list of codes as 3, 78..80."""
    parts = []
    start = previous = codes[0]
    for code in list(codes[1:]) + [None]:
        if code is not None and code == previous + 1:
            previous = code
            continue
        parts.append(str(start) if start == previous else f"{start}..{previous}")
        start = previous = code
    return ", ".join(parts)


def check_codes(codes):
    """Return the codes as integers if they are exactly 0..255, each once."""
    codes = np.asarray(codes, dtype=float)
    if not np.all(np.isfinite(codes)):
        raise MeasurementError("non-finite code")

    # sweep columns come back from ngspice as floats
    rounded = np.round(codes)
    fractional = codes[np.abs(codes - rounded) > 1e-6]
    if fractional.size:
        raise MeasurementError(f"code {fractional[0]:g} is not an integer")
    codes = rounded.astype(int)

    outside = codes[(codes < 0) | (codes >= CODES)]
    if outside.size:
        raise MeasurementError(f"code {outside[0]} is outside 0..{CODES - 1}")

    counts = np.bincount(codes, minlength=CODES)
    repeated = np.nonzero(counts > 1)[0]
    if repeated.size:
        raise MeasurementError(
            f"duplicate code {repeated[0]} ({counts[repeated[0]]} rows)")
    missing = np.nonzero(counts == 0)[0]
    if missing.size:
        raise MeasurementError(
            f"only {codes.size} of {CODES} codes, missing {span(list(missing))}")
    return codes


def ordered_ramp(codes, values):
    """Values in code order and the endpoint LSB, after every check."""
    values = np.asarray(values, dtype=float)
    if values.shape != np.shape(codes):
        raise MeasurementError(f"{np.size(codes)} codes but {values.size} values")
    codes = check_codes(codes)
    if not np.all(np.isfinite(values)):
        bad = codes[~np.isfinite(values)][0]
        raise MeasurementError(f"non-finite value at code {bad}")

    ramp = np.empty(CODES)
    ramp[codes] = values
    lsb = (ramp[-1] - ramp[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasurementError(
            f"LSB of {lsb:.6g} is not positive, so the ramp falls or is flat")
    return ramp, lsb


def inl_dnl(codes, values):
    """Per-code INL and DNL in LSB by the endpoint fit, indexed by code.

    DNL of code 0 is 0, since no step leads to it.
    """
    ramp, lsb = ordered_ramp(codes, values)
    inl = (ramp - ramp[0]) / lsb - np.arange(CODES)
    dnl = np.zeros(CODES)
    dnl[1:] = np.diff(ramp) / lsb - 1
    return inl, dnl


def worst(inl, dnl):
    inl_code = int(np.argmax(np.abs(inl)))
    dnl_code = int(np.argmax(np.abs(dnl)))
    return Worst(abs(float(inl[inl_code])), inl_code, abs(float(dnl[dnl_code])), dnl_code)


def data_lines(path):
    for number, line in enumerate(text_lines(path), 1):
        fields = line.split("#", 1)[0].split()
        if fields:
            yield number, line.strip(), fields


def read_ramp(path):
    """Codes and values of a code value file, in file order."""
    codes = []
    values = []
    for number, line, fields in data_lines(path):
        try:
            if len(fields) != 2:
                raise ValueError
            code, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: cannot read {line!r}") from None
        codes.append(code)
        values.append(value)
    return np.array(codes), np.array(values)


def read_segments(path):
    """Offset, unary and binary currents of a segment file."""
    names = ["offset"] + [f"seg{index}" for index in range(SEGMENTS)]
    found = {}
    for number, line, fields in data_lines(path):
        if len(fields) == 3 and fields[1] == "=":
            fields = [fields[0], fields[2]]
        try:
            if len(fields) != 2:
                raise ValueError
            name, value = fields[0].lower(), float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: cannot read {line!r}") from None
        if name not in names:
            raise MeasurementError(f"{path}:{number}: unknown segment {fields[0]!r}")
        if name in found:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        if not np.isfinite(value):
            raise MeasurementError(f"{path}:{number}: non-finite {name}")
        found[name] = value

    missing = [name for name in names[1:] if name not in found]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    currents = [found[name] for name in names[1:]]
    return found.get("offset", 0.0), currents[:UNARY], currents[UNARY:]


PATH_CODES = [0, 64, 128, 192, CODES - 1]


def read_path(path):
    """Summing-node current and output of the path file, in code order."""
    rows = {}
    for number, line, fields in data_lines(path):
        try:
            if len(fields) != 3:
                raise ValueError
            code, sink, level = float(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: cannot read {line!r}") from None
        if code not in PATH_CODES:
            raise MeasurementError(f"{path}:{number}: code {code:g} is not one of {PATH_CODES}")
        if int(code) in rows:
            raise MeasurementError(f"{path}:{number}: code {code:g} given twice")
        if not (np.isfinite(sink) and np.isfinite(level)):
            raise MeasurementError(f"{path}:{number}: non-finite value")
        rows[int(code)] = (sink, level)

    missing = [code for code in PATH_CODES if code not in rows]
    if missing:
        raise MeasurementError(f"{path}: missing codes {span(missing)}")
    sink, level = np.array([rows[code] for code in PATH_CODES]).T
    if not (np.all(np.diff(sink) > 0) and np.all(np.diff(level) > 0)):
        raise MeasurementError(f"{path}: current and output must both rise with code")
    return sink, level


def through_path(currents, level):
    """Output of every code from its summed segment current.

    The path's transfer is taken against the summed segment currents at the
    path codes, so a summing-node current that departs from the sum of the
    cells (a copy that bends with code) appears in the output as it does on
    the transistors. Between the points it is the polynomial through them.
    """
    anchors = currents[PATH_CODES]
    if not np.all(np.diff(anchors) > 0):
        raise MeasurementError("summed segment currents do not rise over the path codes")
    scale = (currents - anchors[0]) / (anchors[-1] - anchors[0])
    shape = np.polyfit((anchors - anchors[0]) / (anchors[-1] - anchors[0]), level, len(anchors) - 1)
    return np.polyval(shape, scale)


def read_sweep(path):
    """Codes and first vector of a wrdata file from a DC sweep of the code."""
    codes, vectors = read_wrdata(path)
    return codes, vectors[0]


def write_table(path, inl, dnl, codes, values):
    ramp, _ = ordered_ramp(codes, values)
    with open(path, "w") as handle:
        handle.write("# code value inl_lsb dnl_lsb\n")
        for code in range(CODES):
            handle.write(f"{code} {ramp[code]:.12e} {inl[code]:.9f} {dnl[code]:.9f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.linearity")
    commands = parser.add_subparsers(dest="command", required=True)
    sources = {
        "ramp": "code value file",
        "segments": "segment file with seg0 to seg18 and an optional offset",
        "sweep": "wrdata file of a DC sweep whose x column is the code",
        "waveform": "wrdata file of a transient ramp with out, then clk",
    }
    for name, about in sources.items():
        command = commands.add_parser(name, help=about)
        command.add_argument("file", help=about)
        command.add_argument("--table", help="also write code, value, INL and DNL to this file")
        if name == "segments":
            command.add_argument("--path", help="path file: the segment transfer is taken through it to the output")
            command.add_argument("--log", help="ngspice log of the run: no figure when an operating point fell back to a transient")
        if name == "waveform":
            command.add_argument("--first-edge-after", type=spice_number, required=True)
            command.add_argument("--threshold", type=spice_number,
                                 help="clock threshold in V (default: middle of the clock swing)")
            command.add_argument("--read-before", type=spice_number, default=1e-9)
    args = parser.parse_args(argv)

    try:
        path = locate(args.file)
        if args.command == "ramp":
            codes, values = read_ramp(path)
        elif args.command == "segments":
            if args.log:
                check_log(locate(args.log))
            values = transfer_from_segments(*read_segments(path))
            codes = np.arange(CODES)
            if args.path:
                _, level = read_path(locate(args.path))
                values = through_path(values, level)
        elif args.command == "sweep":
            codes, values = read_sweep(path)
        else:
            codes, values = sample_file(path, args.first_edge_after, args.threshold,
                                        args.read_before)
        inl, dnl = inl_dnl(codes, values)
        if args.table:
            write_table(locate(args.table, output=True), inl, dnl, codes, values)
    except (MeasurementError, OSError) as error:
        print(f"meas.linearity: {error}", file=sys.stderr)
        return 1

    figures = worst(inl, dnl)
    print(f"inl_lsb = {figures.inl_lsb:.6g}")
    print(f"dnl_lsb = {figures.dnl_lsb:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Parameter file of the real-number model from the block benches of one mismatch sample."""

import argparse
import os
import sys
from collections import namedtuple

import numpy as np
from numpy.polynomial import Polynomial

from meas import CODES, MeasurementError
from meas.linearity import PATH_CODES, read_path, read_segments, transfer_from_segments
from meas.solution import read_figures
from meas.waveform import read_wrdata

MICRO = 1e6

# files of each block bench, in its run folder
SEGMENTS_FILES = ("segments.txt", "path.txt")
BUFFER_FILE = "buffer.txt"
OUTPUT_PATH_FILES = ("output_path.txt", "output_path_figures.txt")

# the output path bench and the segments bench hold the same operating point
# at code 0, so they must agree there far more closely than two mismatch
# samples do (tens of LSB apart)
SAME_DRAW_LSB = 0.01

# dynamic entries for runs without a transistor ramp, the model's built-in
# values; a static INL read 49 ns after each switching does not depend on them
TYPICAL_DYNAMICS = {"tau_ns": 4.56, "driver_ns": 1.35, "wake_ns": 46.5}

Blocks = namedtuple("Blocks", "offset unary binary copy_iout path_iout path_out zin_ohm sum_v")


def figure(path, name):
    values = dict(read_figures(path))
    if name not in values:
        raise MeasurementError(f"{path}: no {name}")
    return values[name]


def read_output_path(path):
    """IOUT and OUT at each level of the output path sweep."""
    sink, (copy, out) = read_wrdata(path, 2)
    if sink.size < 2 or sink[0] != 0 or not np.all(np.diff(sink) > 0):
        raise MeasurementError(f"{path}: the swept sink must rise from 0")
    return sink + copy, out


def read_blocks(segments, buffer, output_path):
    """The block bench results of one sample, from the run folder of each bench."""
    offset, unary, binary = read_segments(os.path.join(segments, SEGMENTS_FILES[0]))
    copy_iout, _ = read_path(os.path.join(segments, SEGMENTS_FILES[1]))
    path_iout, path_out = read_output_path(os.path.join(output_path, OUTPUT_PATH_FILES[0]))
    zin_ohm = figure(os.path.join(buffer, BUFFER_FILE), "zin_ohm")
    sum_v = figure(os.path.join(output_path, OUTPUT_PATH_FILES[1]), "sum_code0_v")
    return Blocks(offset, list(unary), list(binary), copy_iout, path_iout, path_out, zin_ohm, sum_v)


def summed_currents(blocks):
    """Every code's IOUT as the plain sum of its cells, and one LSB of it."""
    summed = transfer_from_segments(blocks.offset, blocks.unary, blocks.binary)
    lsb = (summed[-1] - summed[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasurementError("the summed cell currents do not rise from code 0 to code 255")
    return summed, lsb


def same_draw(blocks):
    """IOUT at code 0 of the output path bench less the segments bench's, in LSB."""
    _, lsb = summed_currents(blocks)
    difference = (blocks.path_iout[0] - blocks.offset) / lsb
    if not abs(difference) <= SAME_DRAW_LSB:
        raise MeasurementError(
            f"IOUT at code 0 is {blocks.path_iout[0] * MICRO:.6f} uA in the output path bench and "
            f"{blocks.offset * MICRO:.6f} uA in the segments bench: not one mismatch sample")
    return difference


def path_on_summed_cells(blocks):
    """The output path's levels moved onto the scale of the summed cell currents.

    The m5 copy bends with code, so IOUT at a code is not quite its cells' sum.
    The segments bench gives both at the path codes, and the difference,
    taken as a polynomial in IOUT through those points, moves each level of
    the output path sweep. Only the levels up to the first one past code 255
    are kept.
    """
    summed, _ = summed_currents(blocks)
    anchors = summed[PATH_CODES]
    if not np.all(np.diff(anchors) > 0):
        raise MeasurementError("summed cell currents do not rise over the path codes")

    beyond = np.nonzero(blocks.path_iout >= blocks.copy_iout[-1])[0]
    if not beyond.size:
        raise MeasurementError(
            f"the output path sweep ends at {blocks.path_iout[-1] * MICRO:.3f} uA, "
            f"below code 255 at {blocks.copy_iout[-1] * MICRO:.3f} uA")
    last = max(int(beyond[0]), 1)
    iout = blocks.path_iout[:last + 1]
    out = blocks.path_out[:last + 1]
    if not (np.all(np.diff(iout) > 0) and np.all(np.diff(out) > 0)):
        raise MeasurementError("IOUT and OUT of the output path must both rise up to code 255")

    bend = Polynomial.fit(blocks.copy_iout, anchors - blocks.copy_iout, len(PATH_CODES) - 1)
    levels = iout + bend(iout)
    if not np.all(np.diff(levels) > 0):
        raise MeasurementError("the output path levels do not rise on the summed cell scale")
    return levels, out


def parameters(blocks, dynamics):
    """Model parameters, in the units of their names, from one sample's block benches."""
    missing = [name for name in TYPICAL_DYNAMICS if name not in dynamics]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)}")
    same_draw(blocks)
    iout, out = path_on_summed_cells(blocks)

    values = {"offset_ua": blocks.offset * MICRO}
    for index, current in enumerate(blocks.unary + blocks.binary):
        values[f"seg{index}_ua"] = current * MICRO
    values["path_points"] = len(iout)
    for index, current in enumerate(iout):
        values[f"path_iout{index}_ua"] = current * MICRO
    for index, level in enumerate(out):
        values[f"path_out{index}_v"] = level
    values["zin_ohm"] = blocks.zin_ohm
    values["sum_v"] = blocks.sum_v
    for name in TYPICAL_DYNAMICS:
        values[name] = dynamics[name]
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    return values


def write(path, values, source):
    with open(path, "w") as handle:
        handle.write(f"# written by model/params.py from {source}\n")
        for name, value in values.items():
            if name == "path_points":
                handle.write(f"{name} {value}\n")
            else:
                handle.write(f"{name} {value:.12g}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.params")
    parser.add_argument("segments", help="segments run folder with segments.txt and path.txt")
    parser.add_argument("buffer", help="buffer run folder with buffer.txt")
    parser.add_argument("output_path", help="output_path run folder with output_path.txt and its figures")
    parser.add_argument("out", help="parameter file to write")
    args = parser.parse_args(argv)

    try:
        blocks = read_blocks(args.segments, args.buffer, args.output_path)
        values = parameters(blocks, TYPICAL_DYNAMICS)
        write(args.out, values, f"{args.segments}, {args.buffer} and {args.output_path}")
    except (MeasurementError, OSError) as error:
        print(f"model.params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Parameter file of the real-number model from a segments run folder."""

import argparse
import os
import sys

import numpy as np

from meas import MeasurementError
from meas.linearity import PATH_CODES, read_path, read_segments, transfer_from_segments

MICRO = 1e6

# entries that the segments bench does not measure, at tt; the model's
# built-in values are the same and name their runs
TYPICAL = {
    "zin_ohm": 10.35,
    "sum_v": 0.290,
    "tau_ns": 4.56,
    "driver_ns": 1.35,
    "wake_ns": 46.5,
}


def parameters(folder):
    """Model parameters, in the units of their names, from a segments run folder."""
    offset, unary, binary = read_segments(os.path.join(folder, "segments.txt"))
    _, level = read_path(os.path.join(folder, "path.txt"))

    # the path is placed on the summed cell currents at its codes, as
    # meas.linearity does, so a copy that bends with code stays in the path
    summed = transfer_from_segments(offset, unary, binary)[PATH_CODES]
    if not np.all(np.diff(summed) > 0):
        raise MeasurementError(f"{folder}: summed cell currents do not rise over the path codes")

    values = {"offset_ua": offset * MICRO}
    for index, current in enumerate(list(unary) + list(binary)):
        values[f"seg{index}_ua"] = current * MICRO
    values["path_points"] = len(PATH_CODES)
    for index, current in enumerate(summed):
        values[f"path_iout{index}_ua"] = current * MICRO
    for index, output in enumerate(level):
        values[f"path_out{index}_v"] = output
    values.update(TYPICAL)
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
    parser.add_argument("folder", help="segments run folder with segments.txt and path.txt")
    parser.add_argument("out", help="parameter file to write")
    args = parser.parse_args(argv)

    try:
        values = parameters(args.folder)
        write(args.out, values, args.folder)
    except (MeasurementError, OSError) as error:
        print(f"model.params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

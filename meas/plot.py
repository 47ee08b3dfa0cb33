"""Plot of the ramp with its INL and DNL."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from meas import CODES, MeasurementError, locate
from meas.linearity import (inl_dnl, ordered_ramp, read_ramp, read_segments,
                            transfer_from_segments, worst)


def plot_ramp(codes, values, inl, dnl, path, label="output (V)"):
    ramp, _ = ordered_ramp(codes, values)
    codes = np.arange(len(ramp))
    figures = worst(inl, dnl)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    top.plot(codes, ramp, color="tab:blue", linewidth=1)
    top.set_ylabel(label)
    top.grid(True, alpha=0.3)

    bottom.plot(codes, inl, color="tab:red", linewidth=1,
                label=f"INL, worst {figures.inl_lsb:.3f} at {figures.inl_code}")
    bottom.plot(codes, dnl, color="tab:green", linewidth=1,
                label=f"DNL, worst {figures.dnl_lsb:.3f} at {figures.dnl_code}")
    bottom.set_xlabel("code")
    bottom.set_ylabel("LSB")
    bottom.set_xlim(0, len(ramp) - 1)
    bottom.grid(True, alpha=0.3)
    bottom.legend(loc="best", fontsize="small")

    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.plot")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, about in (("ramp", "code value file"), ("segments", "segment file")):
        command = commands.add_parser(name, help=f"plot a {about}")
        command.add_argument("file", help=about)
        command.add_argument("png")
    args = parser.parse_args(argv)

    try:
        label = "output (V)"
        if args.command == "ramp":
            codes, values = read_ramp(locate(args.file))
        else:
            codes = np.arange(CODES)
            values = transfer_from_segments(*read_segments(locate(args.file)))
            label = "sum of segments"
        inl, dnl = inl_dnl(codes, values)
        plot_ramp(codes, values, inl, dnl, locate(args.png, output=True), label)
    except (MeasurementError, OSError) as error:
        print(f"meas.plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

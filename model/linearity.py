"""Worst INL and DNL of the model's ramp for every mismatch sample of a block bench run."""

import argparse
import os
import re
import subprocess
import sys
from collections import defaultdict

import numpy as np

from meas import CODES, MeasurementError
from meas.linearity import inl_dnl, read_path, read_ramp, read_segments, through_path, transfer_from_segments, worst
from meas.solution import check_log
from model.params import TYPICAL_DYNAMICS, parameters, read_blocks, write

BENCHES = ("segments", "buffer", "output_path")
SAMPLE = re.compile(r"^(?P<corner>.+)_sample_(?P<sample>\d+)$")


def sample_folders(run):
    """{corner: {sample: {bench: folder}}} of the mismatch samples that every bench ran."""
    found = defaultdict(lambda: defaultdict(dict))
    for bench in BENCHES:
        base = os.path.join(run, "spec", bench)
        if not os.path.isdir(base):
            raise MeasurementError(f"{base}: no {bench} runs")
        for name in sorted(os.listdir(base)):
            match = SAMPLE.match(name)
            if match:
                found[match["corner"]][int(match["sample"])][bench] = os.path.join(base, name)
    if not found:
        raise MeasurementError(f"{run}: no mismatch samples")
    return found


def segment_figures(folder):
    """The segments bench's own INL and DNL, through the path."""
    values = transfer_from_segments(*read_segments(os.path.join(folder, "segments.txt")))
    _, level = read_path(os.path.join(folder, "path.txt"))
    return worst(*inl_dnl(np.arange(CODES), through_path(values, level)))


def model_figures(folders, vvp, work, name):
    for bench in BENCHES:
        check_log(os.path.join(folders[bench], "run.log"))
    params = os.path.join(work, f"{name}.params.txt")
    ramp = os.path.join(work, f"{name}.ramp.txt")
    blocks = read_blocks(folders["segments"], folders["buffer"], folders["output_path"])
    write(params, parameters(blocks, TYPICAL_DYNAMICS), ", ".join(folders[bench] for bench in BENCHES))
    result = subprocess.run(["vvp", "-n", vvp, f"+params={params}", f"+out={ramp}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"{vvp} failed on {params}: {result.stdout.strip()}")
    return worst(*inl_dnl(*read_ramp(ramp)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.linearity")
    parser.add_argument("run", help="output folder of signoff sim on the segments, buffer and output_path benches")
    parser.add_argument("--vvp", required=True, help="compiled model/ramp_tb.sv")
    parser.add_argument("--table", required=True, help="table to write")
    parser.add_argument("--name", help="the run's name for the table's first line (default: its folder)")
    args = parser.parse_args(argv)

    work = os.path.join(args.run, "model")
    os.makedirs(work, exist_ok=True)
    rows = []
    failed = []
    try:
        corners = sample_folders(args.run)
    except MeasurementError as error:
        print(f"model.linearity: {error}", file=sys.stderr)
        return 1

    for corner, samples in sorted(corners.items()):
        model = []
        bench = []
        for sample, folders in sorted(samples.items()):
            absent = [name for name in BENCHES if name not in folders]
            if absent:
                failed.append(f"{corner} sample {sample}: no {', '.join(absent)} run")
                continue
            try:
                figures = model_figures(folders, args.vvp, work, f"{corner}_sample_{sample}")
                reference = segment_figures(folders["segments"])
            except (MeasurementError, OSError) as error:
                failed.append(f"{corner} sample {sample}: {error}")
                continue
            model.append((figures, sample))
            bench.append((reference, sample))
        if not model:
            continue
        inl = max(model, key=lambda entry: entry[0].inl_lsb)
        dnl = max(model, key=lambda entry: entry[0].dnl_lsb)
        bench_inl = max(bench, key=lambda entry: entry[0].inl_lsb)
        bench_dnl = max(bench, key=lambda entry: entry[0].dnl_lsb)
        difference = max(abs(figures.inl_lsb - reference.inl_lsb)
                         for (figures, _), (reference, _) in zip(model, bench))
        rows.append((corner, len(model),
                     f"{inl[0].inl_lsb:.3f} ({inl[1]})", f"{dnl[0].dnl_lsb:.3f} ({dnl[1]})",
                     f"{bench_inl[0].inl_lsb:.3f} ({bench_inl[1]})",
                     f"{bench_dnl[0].dnl_lsb:.3f} ({bench_dnl[1]})", f"{difference:.3f}"))

    header = ("corner", "samples", "model INL", "model DNL", "segments INL", "segments DNL",
              "INL difference")
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    with open(args.table, "w") as handle:
        handle.write(f"# written by model/linearity.py from {args.name or args.run}\n")
        handle.write("# worst of the samples in LSB, with the sample that gives it; the model is\n")
        handle.write("# built from the segments, buffer and output_path benches of each sample,\n")
        handle.write("# and the segments figures are the bench's own, through the polynomial path\n")
        for row in [header] + rows:
            handle.write("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() + "\n")
        for line in failed:
            handle.write(f"# no figure: {line}\n")

    with open(args.table) as handle:
        sys.stdout.write(handle.read())
    if failed:
        print(f"model.linearity: {len(failed)} samples gave no figure", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Datasheet plots of the whole ramp, the full-scale step and the wake-up, from a sign-off run folder."""

import argparse
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from meas import MeasurementError, spice_number
from meas.characteristics import TYPICAL, bench_post, find_commit, read_specs, read_values, run_name, worst
from meas.linearity import inl_dnl, worst as worst_codes
from meas.settling import final_from_window, lsb_from_windows, settle_time
from meas.waveform import read_wrdata, sample_file

SIZE = (8, 5)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_hot": "tab:orange"}


def colour(corner):
    return COLOURS.get(corner, "tab:gray")


def post_options(words):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--edge", type=spice_number, action="append", default=[])
    parser.add_argument("--window-end", type=spice_number, action="append", default=[])
    parser.add_argument("--final-at", type=spice_number, action="append", default=[])
    parser.add_argument("--band-lsb", type=float)
    parser.add_argument("--lsb-windows", type=spice_number, nargs=4)
    parser.add_argument("--still-for", type=spice_number, default=10e-9)
    parser.add_argument("--first-edge-after", type=spice_number)
    options, _ = parser.parse_known_args(words)
    return options


def agrees(name, where, computed, reported):
    if not math.isclose(computed, reported, rel_tol=1e-4):
        raise MeasurementError(f"{name} at {where} comes to {computed:.6g} from its waveform, "
                               f"values.csv gives {reported:.6g}")


def figure_at(values, row, where):
    for figure in values.get(row, []):
        if figure.where == where:
            return figure.value
    raise MeasurementError(f"values.csv has no {row} at {where}")


def corners_of(values, row):
    corners = [figure.where for figure in values.get(row, [])]
    if not corners:
        raise MeasurementError(f"values.csv has no {row} figure")
    if any(" " in corner for corner in corners):
        raise MeasurementError(f"{row} has samples or conditions, one waveform a corner is expected")
    return corners


def typical_and_worst(spec, values):
    corners = corners_of(values, spec.name)
    if TYPICAL not in corners:
        raise MeasurementError(f"values.csv has no {spec.name} at {TYPICAL}")
    worst_corner = worst(spec, values[spec.name]).where
    return [TYPICAL] if worst_corner == TYPICAL else [TYPICAL, worst_corner]


STAMP = {}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata=dict(STAMP), pil_kwargs={"optimize": True})
    plt.close(figure)


def ramp_figure(run, config, specs, values, path):
    options = post_options(bench_post(config, "ramp"))
    if options.first_edge_after is None:
        raise MeasurementError("the ramp bench's post line has no --first-edge-after")
    # a run whose whole-ramp DNL row gave no figures is drawn at tt alone
    if "ramp_dnl" in values:
        corners = typical_and_worst(specs["ramp_dnl"], values)
    else:
        corners = [TYPICAL]
        figure_at(values, "ramp_inl", TYPICAL)

    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=SIZE,
                                                 gridspec_kw={"height_ratios": [2, 1, 1]})
    for corner in corners:
        codes, ramp = sample_file(os.path.join(run, "spec", "ramp", corner, "ramp.txt"),
                                  options.first_edge_after)
        inl, dnl = inl_dnl(codes, ramp)
        figures = worst_codes(inl, dnl)
        if "ramp_dnl" in values:
            agrees("ramp DNL", corner, figures.dnl_lsb, figure_at(values, "ramp_dnl", corner))
        if "ramp_inl" in values and any(f.where == corner for f in values["ramp_inl"]):
            agrees("ramp INL", corner, figures.inl_lsb, figure_at(values, "ramp_inl", corner))

        top.plot(codes, ramp, color=colour(corner), linewidth=1, label=corner)
        middle.plot(codes, inl, color=colour(corner), linewidth=1,
                    label=f"{corner}, worst {figures.inl_lsb:.3f} at code {figures.inl_code}")
        bottom.plot(codes, dnl, color=colour(corner), linewidth=1,
                    label=f"{corner}, worst {figures.dnl_lsb:.3f} at code {figures.dnl_code}")

    top.set_ylabel("OUT (V)")
    middle.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_xlim(0, 255)
    top.legend(loc="upper left", fontsize="small")
    for axis in (middle, bottom):
        axis.legend(loc="best", fontsize="x-small")
    for axis in (top, middle, bottom):
        axis.grid(True, alpha=0.3)
    save(figure, path)


def step_figure(run, config, specs, values, path):
    options = post_options(bench_post(config, "step"))
    if len(options.edge) != 2 or len(options.window_end) != 2 or not options.lsb_windows:
        raise MeasurementError("the step bench's post line does not give two edges, their windows and the LSB windows")
    corners = typical_and_worst(specs["settle"], values)

    figure, axes = plt.subplots(2, 2, sharex=True, figsize=SIZE, gridspec_kw={"height_ratios": [1, 2]})
    span = 80e-9
    for corner in corners:
        t, vectors = read_wrdata(os.path.join(run, "spec", "step", corner, "step.txt"))
        out = vectors[0]
        lsb = lsb_from_windows(t, out, *options.lsb_windows, span=options.still_for, band_lsb=options.band_lsb)
        band = options.band_lsb * lsb
        longest = 0.0
        for column, (edge, end) in enumerate(zip(options.edge, options.window_end)):
            final = final_from_window(t, out, edge, end, options.still_for, band)
            settle = settle_time(t, out, edge, final, band, end=end)
            longest = max(longest, settle)
            shown = (t >= edge - 5e-9) & (t <= edge + span)
            after = (t[shown] - edge) * 1e9
            axes[0][column].plot(after, out[shown], color=colour(corner), linewidth=1, label=corner)
            axes[1][column].plot(after, (out[shown] - final) / lsb, color=colour(corner), linewidth=1,
                                 label=f"{corner}, {settle * 1e9:.1f} ns")
            axes[1][column].axvline(settle * 1e9, color=colour(corner), linestyle=":", linewidth=1)
        agrees("step settling", corner, longest * 1e9, figure_at(values, "settle", corner))

    for column, title in enumerate(("code 0 to 255", "code 255 to 0")):
        axes[0][column].set_title(title, fontsize="medium")
        axes[1][column].axhspan(-options.band_lsb, options.band_lsb, color="tab:green", alpha=0.15,
                                label=f"{options.band_lsb:g} LSB band")
        axes[1][column].set_ylim(-4, 4)
        axes[1][column].set_xlim(-5, span * 1e9)
        axes[1][column].set_xlabel("time after the switching edge (ns)")
        axes[1][column].legend(loc="lower right" if column == 0 else "upper right", fontsize="x-small")
        for row in (0, 1):
            axes[row][column].grid(True, alpha=0.3)
    axes[0][0].set_ylabel("OUT (V)")
    axes[1][0].set_ylabel("error (LSB)")
    axes[0][0].legend(loc="lower right", fontsize="x-small")
    save(figure, path)


def printed(log):
    if not os.path.isfile(log):
        return False
    with open(log) as handle:
        return any(line.startswith("wake_ns =") for line in handle)


def wake_figure(run, config, specs, values, path):
    options = post_options(bench_post(config, "wake"))
    if len(options.edge) != 1 or len(options.final_at) != 1 or not options.lsb_windows:
        raise MeasurementError("the wake bench's post line does not give one edge, its final time and the LSB windows")
    edge, final_at = options.edge[0], options.final_at[0]
    limit = specs["wake"].high
    span = 800e-9

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, gridspec_kw={"height_ratios": [1, 2]})
    # a run whose wake row gave no figures is drawn at the corners whose post step printed one
    if "wake" in values:
        corners = corners_of(values, "wake")
    else:
        folder = os.path.join(run, "spec", "wake")
        corners = sorted(corner for corner in os.listdir(folder) if printed(os.path.join(folder, corner, "post.log")))
        if not corners:
            raise MeasurementError(f"{folder} holds no wake record")
    for corner in corners:
        t, vectors = read_wrdata(os.path.join(run, "spec", "wake", corner, "wake.txt"))
        out = vectors[0]
        lsb = lsb_from_windows(t, out, *options.lsb_windows, span=options.still_for, band_lsb=options.band_lsb)
        band = options.band_lsb * lsb
        if not t[0] <= final_at <= t[-1]:
            raise MeasurementError(f"final value at {final_at:g} s is outside the wake record at {corner}")
        final = float(np.interp(final_at, t, out))
        wake = settle_time(t, out, edge, final, band, end=final_at)
        if "wake" in values:
            agrees("wake-up", corner, wake * 1e9, figure_at(values, "wake", corner))

        shown = (t >= edge - 20e-9) & (t <= edge + span)
        after = (t[shown] - edge) * 1e9
        top.plot(after, out[shown], color=colour(corner), linewidth=1, label=corner)
        bottom.plot(after, (out[shown] - final) / lsb, color=colour(corner), linewidth=1,
                    label=f"{corner}, {wake * 1e9:.0f} ns")
        bottom.axvline(wake * 1e9, color=colour(corner), linestyle=":", linewidth=1)

    bottom.axhspan(-options.band_lsb, options.band_lsb, color="tab:green", alpha=0.15,
                   label=f"{options.band_lsb:g} LSB band")
    if limit is not None:
        bottom.axvline(limit, color="black", linestyle="--", linewidth=1, label=f"limit {limit:g} ns")
    bottom.set_ylim(-6, 6)
    bottom.set_xlim(-20, span * 1e9)
    bottom.set_xlabel("time after PD falls (ns)")
    bottom.set_ylabel("error (LSB)")
    top.set_ylabel("OUT (V)")
    top.legend(loc="upper right", fontsize="x-small", ncol=4)
    bottom.legend(loc="upper right", fontsize="x-small", ncol=2)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.figures")
    parser.add_argument("run", help="run folder of signoff run")
    parser.add_argument("--config", default="signoff/felspar_ramp.toml")
    parser.add_argument("--ramp", required=True, help="PNG of the whole ramp")
    parser.add_argument("--step", required=True, help="PNG of the full-scale step")
    parser.add_argument("--wake", required=True, help="PNG of the wake-up")
    parser.add_argument("--commit", help="commit of the run (default: HEAD of the clone that holds it)")
    args = parser.parse_args(argv)

    try:
        commit = find_commit(args.run, args.commit)
        STAMP["Software"] = "meas/figures.py through make datasheet"
        STAMP["Description"] = f"the sign-off run of commit {commit} ({run_name(args.run)})"
        specs = {spec.name: spec for spec in read_specs(args.config)}
        values = read_values(os.path.join(args.run, "spec", "values.csv"), set(specs))
        ramp_figure(args.run, args.config, specs, values, args.ramp)
        step_figure(args.run, args.config, specs, values, args.step)
        wake_figure(args.run, args.config, specs, values, args.wake)
    except (MeasurementError, OSError) as error:
        print(f"meas.figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Settling time of the output after a step, to within a band about its final value."""

import argparse
import sys

import numpy as np

from meas import MeasurementError, locate, spice_number
from meas.linearity import ordered_ramp, read_ramp
from meas.waveform import read_wrdata


def window(t, start, end=None):
    """Clip start and end to the record, raising when they lie outside it."""
    if len(t) < 2:
        raise MeasurementError("record too short")

    # times read back from a printed record may miss its ends by a rounding
    slack = 1e-9 * (t[-1] - t[0])
    if not t[0] - slack <= start <= t[-1] + slack:
        raise MeasurementError(f"edge at {start:g} s is outside the record")
    stop = t[-1] if end is None else end
    if not stop <= t[-1] + slack:
        raise MeasurementError(f"window end at {stop:g} s is past the record at {t[-1]:g} s")
    start = min(max(start, t[0]), t[-1])
    stop = min(stop, t[-1])
    if not stop > start:
        raise MeasurementError(f"nothing recorded between the edge at {start:g} s and {stop:g} s")
    return start, stop


def settle_time(t, v, t_edge, final, band, end=None):
    """Time from t_edge to the last entry of v into final +- band.

    Only the record from t_edge to end (default: its last sample) is
    looked at. The entry is interpolated between the last sample outside
    the band and the one after it. A record that never leaves the band
    settles in 0.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not band > 0:
        raise MeasurementError(f"band of {band:g} is not positive")
    t_edge, stop = window(t, t_edge, end)

    inner = (t > t_edge) & (t < stop)
    times = np.concatenate(([t_edge], t[inner], [stop]))
    values = np.concatenate(([np.interp(t_edge, t, v)], v[inner], [np.interp(stop, t, v)]))

    outside = np.abs(values - final) > band
    if outside[-1]:
        raise MeasurementError(
            f"still {values[-1] - final:+.3g} from the final value at {stop:g} s, "
            f"outside the band of {band:.3g}")
    if not outside.any():
        return 0.0

    last = np.nonzero(outside)[0][-1]
    boundary = final + np.copysign(band, values[last] - final)
    fraction = (boundary - values[last]) / (values[last + 1] - values[last])
    return times[last] + fraction * (times[last + 1] - times[last]) - t_edge


def span_average(t, v, t_edge, window_end, span=10e-9):
    """Time average of v over the span before window_end, with the values it was taken from."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not span > 0:
        raise MeasurementError(f"span of {span:g} s is not positive")
    t_edge, window_end = window(t, t_edge, window_end)
    start = window_end - span
    if start < t_edge:
        raise MeasurementError(
            f"window from {t_edge:g} s to {window_end:g} s is shorter than the span of {span:g} s")

    inner = (t > start) & (t < window_end)
    if np.count_nonzero(inner) < 2:
        raise MeasurementError(
            f"{np.count_nonzero(inner)} samples between {start:g} s and {window_end:g} s, "
            f"too few to judge the final value")
    times = np.concatenate(([start], t[inner], [window_end]))
    values = np.concatenate(([np.interp(start, t, v)], v[inner], [np.interp(window_end, t, v)]))
    final = float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / span)
    return final, values


def hold_still(final, values, band, span, window_end):
    """Refuse a span over which the values leave the band around their average."""
    if np.max(np.abs(values - final)) > band:
        raise MeasurementError(
            f"output still moves by {np.ptp(values):.3g} over the {span * 1e9:.3g} ns "
            f"before {window_end:g} s, more than the band of {band:.3g}")


def final_from_window(t, v, t_edge, window_end, span=10e-9, band=None):
    """Time average of v over the span before window_end.

    With a band given, v must stay within it of that average over the whole
    span. A window cut short of settling would otherwise pass, because its
    own tail sets the final value.
    """
    final, values = span_average(t, v, t_edge, window_end, span)
    if band is not None:
        hold_still(final, values, band, span, window_end)
    return final


def lsb_from_windows(t, v, start0, end0, start255, end255, span=10e-9, band_lsb=None):
    """LSB from the settled levels of code 0 and code 255 in one record.

    With band_lsb given, both levels must stay within that many of the LSB
    found over their spans.
    """
    bottom, bottom_values = span_average(t, v, start0, end0, span)
    top, top_values = span_average(t, v, start255, end255, span)
    lsb = (top - bottom) / 255
    if not lsb > 0:
        raise MeasurementError(
            f"code 255 settles at {top:.6g}, not above code 0 at {bottom:.6g}")
    if band_lsb is not None:
        hold_still(bottom, bottom_values, band_lsb * lsb, span, end0)
        hold_still(top, top_values, band_lsb * lsb, span, end255)
    return lsb


def check_band(t, v, t_edge, final, band):
    """Refuse a band that the step never leaves."""
    t_edge, _ = window(t, t_edge)
    step = abs(final - float(np.interp(t_edge, t, v)))
    if not band < step:
        raise MeasurementError(
            f"band of {band:.3g} is not narrower than the step of {step:.3g} at {t_edge:g} s")


def settle_worst(times):
    """Longest of several settling times and the index of its step."""
    if not len(times):
        raise MeasurementError("no step to judge")
    index = int(np.argmax(times))
    return float(times[index]), index


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.settling")
    parser.add_argument("wrdata", help="wrdata file whose first vector is the output")
    parser.add_argument("--edge", type=spice_number, action="append", required=True,
                        help="time of a step, once for every step")
    ends = parser.add_mutually_exclusive_group(required=True)
    ends.add_argument("--window-end", type=spice_number, action="append",
                      help="end of the step's window, once for every --edge")
    ends.add_argument("--final-at", type=spice_number, action="append",
                      help="time whose value is the final one, once for every --edge")
    parser.add_argument("--band-lsb", type=float, required=True)
    lsb = parser.add_mutually_exclusive_group(required=True)
    lsb.add_argument("--lsb", type=spice_number, help="LSB in V")
    lsb.add_argument("--lsb-from", help="code value file giving the endpoint LSB")
    lsb.add_argument("--lsb-windows", type=spice_number, nargs=4,
                     metavar=("START0", "END0", "START255", "END255"),
                     help="windows settled at codes 0 and 255 in the same record; LSB is their difference over 255")
    parser.add_argument("--still-for", type=spice_number, default=10e-9,
                        help="span before each window end over which the output is averaged for its final "
                             "value and must stay within the band (default 10n)")
    parser.add_argument("--name", default="settle_ns")
    args = parser.parse_args(argv)

    ends = args.window_end or args.final_at
    if len(ends) != len(args.edge):
        parser.error(f"{len(args.edge)} --edge but {len(ends)} window ends")

    try:
        if not args.band_lsb > 0:
            raise MeasurementError(f"band of {args.band_lsb:g} LSB is not positive")
        t, vectors = read_wrdata(locate(args.wrdata))
        out = vectors[0]
        if args.lsb_from:
            _, lsb = ordered_ramp(*read_ramp(locate(args.lsb_from)))
        elif args.lsb_windows:
            lsb = lsb_from_windows(t, out, *args.lsb_windows, span=args.still_for, band_lsb=args.band_lsb)
        else:
            lsb = args.lsb
        if not lsb > 0:
            raise MeasurementError(f"LSB of {lsb:g} V is not positive")
        band = args.band_lsb * lsb

        times = []
        for edge, end in zip(args.edge, ends):
            if args.final_at:
                if not t[0] <= end <= t[-1]:
                    raise MeasurementError(f"final value at {end:g} s is outside the record")
                final = float(np.interp(end, t, out))
            else:
                final = final_from_window(t, out, edge, end, args.still_for, band)
            check_band(t, out, edge, final, band)
            times.append(settle_time(t, out, edge, final, band, end=end))
        longest, _ = settle_worst(times)
    except (MeasurementError, OSError) as error:
        print(f"meas.settling: {error}", file=sys.stderr)
        return 1

    print(f"{args.name} = {longest * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

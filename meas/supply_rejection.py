"""Supply rejection tables from the runs of benches/supply_rejection.sp."""

import argparse
import os
import sys

from meas import MeasurementError
from meas.characteristics import corner_names, log_figures
from meas.solution import check_log

REJECTION_HEADER = ["corner", "code", "OUT (V)", "VDDA 1 kHz", "VDDA 1 MHz", "VDDA 10 MHz",
                    "VDDD 1 kHz", "VDDD 1 MHz", "VDDD 10 MHz"]
REJECTION_WIDTHS = [12, 8, 10, 10, 10, 10, 10, 10, 10]
REJECTION_CODES = (0, 128, 255)
REJECTION_FREQUENCIES = ("1khz", "1mhz", "10mhz")


def supply_rejection(folder, config, root="."):
    """Rejection in dB from VDDA and VDDD to OUT at each code and frequency, at every corner run."""
    bench = os.path.join(folder, "spec", "supply_rejection")
    if not os.path.isdir(bench):
        raise MeasurementError(f"no supply_rejection runs in {folder} ({bench} not found)")
    corners = [name for name in corner_names(config, root) if os.path.isdir(os.path.join(bench, name))]
    if not corners:
        raise MeasurementError(f"{bench} holds none of the corners of {config}")

    rows = []
    for corner in corners:
        log = os.path.join(bench, corner, "run.log")
        check_log(log)
        names = [f"out_v_code{code}" for code in REJECTION_CODES]
        names += [f"{supply}_rejection_{frequency}_db_code{code}" for supply in ("vdda", "vddd")
                  for code in REJECTION_CODES for frequency in REJECTION_FREQUENCIES]
        figures = log_figures(log, names)
        for code in REJECTION_CODES:
            row = [corner, str(code), f"{figures[f'out_v_code{code}']:.3f}"]
            row += [f"{figures[f'{supply}_rejection_{frequency}_db_code{code}']:.1f}"
                    for supply in ("vdda", "vddd") for frequency in REJECTION_FREQUENCIES]
            rows.append(row)
    return rows


def text_table(rows):
    widths = [max(len(row[column]) for row in [REJECTION_HEADER] + rows) for column in range(len(REJECTION_HEADER))]
    lines = ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in [REJECTION_HEADER] + rows]
    return "\n".join(line.rstrip() for line in lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.supply_rejection")
    parser.add_argument("run", help="run folder of make supply-rejection")
    parser.add_argument("--config", default="benches/supply_rejection.toml")
    parser.add_argument("--table", help="also write the table to this file")
    args = parser.parse_args(argv)

    try:
        text = text_table(supply_rejection(args.run, args.config))
    except (MeasurementError, OSError) as error:
        print(f"meas.supply_rejection: {error}", file=sys.stderr)
        return 1

    if args.table:
        with open(args.table, "w") as handle:
            handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

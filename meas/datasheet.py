"""The generated parts of the datasheet, written between their markers in the document itself."""

import argparse
import re
import sys

from meas import MeasurementError, text_lines
from meas.characteristics import (characteristics_md, characteristics_rst, core_rst, find_commit, iref_rst,
                                  list_table, logic_rst, power_rst, ramp_rst, run_name, run_rst)
from meas.supply_rejection import REJECTION_HEADER, REJECTION_WIDTHS, supply_rejection


def first_line(name, run, commit, command):
    return (f".. generated {name} by meas/datasheet.py through {command}, from the sign-off run "
            f"of commit {commit} ({run_name(run)}); do not edit")


def literal_rst(path):
    lines = text_lines(path)
    if not any(line.strip() for line in lines):
        raise MeasurementError(f"{path}: empty")
    return "::\n\n" + "".join(f"    {line}".rstrip() + "\n" for line in lines)


def fill(text, name, block, header):
    """Text with the part between the markers of name replaced by block."""
    pattern = re.compile(rf"^\.\. generated {re.escape(name)} .*?^\.\. end of generated {re.escape(name)}$",
                         re.MULTILINE | re.DOTALL)
    found = pattern.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"the datasheet has {len(found)} parts marked as generated {name}, one is expected")
    part = f"{header}\n\n{block.rstrip()}\n\n.. end of generated {name}"
    return pattern.sub(lambda match: part, text)


def fill_markdown(text, name, block, header):
    """Markdown text with the part between the comment markers of name replaced by block."""
    pattern = re.compile(rf"^<!-- generated {re.escape(name)} .*?^<!-- end of generated {re.escape(name)} -->$",
                         re.MULTILINE | re.DOTALL)
    found = pattern.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"the README has {len(found)} parts marked as generated {name}, one is expected")
    part = f"<!-- {header} -->\n\n{block.rstrip()}\n\n<!-- end of generated {name} -->"
    return pattern.sub(lambda match: part, text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.datasheet")
    parser.add_argument("run", help="run folder of signoff run, holding spec/values.csv and report.json")
    parser.add_argument("--config", default="signoff/felspar_ramp.toml")
    parser.add_argument("--commit", help="commit of the run (default: HEAD of the clone that holds it)")
    parser.add_argument("--command", default="make datasheet", help="command named in each generated part")
    parser.add_argument("--datasheet", required=True, help="document whose generated parts are rewritten")
    parser.add_argument("--run-command", default="make signoff", help="command that made the run")
    parser.add_argument("--core", required=True, help="run folder of the drawn core's own configuration")
    parser.add_argument("--model-linearity", required=True, help="table of model/linearity.py to quote")
    parser.add_argument("--supply-rejection", required=True, help="run folder of make supply-rejection")
    parser.add_argument("--supply-rejection-config", default="benches/supply_rejection.toml")
    parser.add_argument("--supply-rejection-commit", help="commit of the supply rejection run, where known")
    parser.add_argument("--readme", help="README whose results table is rewritten as well")
    args = parser.parse_args(argv)

    try:
        commit = find_commit(args.run, args.commit)
        with open(args.datasheet) as handle:
            text = handle.read()
        parts = {
            "run": (args.run, run_rst(args.run, commit, args.run_command)),
            "characteristics": (args.run, characteristics_rst(args.run, args.config)),
            "power": (args.run, power_rst(args.run, args.config)),
            "ramp": (args.run, ramp_rst(args.run, args.config)),
            "iref": (args.run, iref_rst(args.run, args.config)),
            "model_linearity": (args.run, literal_rst(args.model_linearity)),
            "supply_rejection": (args.supply_rejection,
                                 list_table(REJECTION_HEADER, supply_rejection(args.supply_rejection,
                                                                               args.supply_rejection_config),
                                            REJECTION_WIDTHS)),
            "layout": (args.core, core_rst(args.core)),
            "logic": (args.run, logic_rst(args.run, args.config)),
        }
        for name, (run, block) in parts.items():
            # the supply rejection comes from a run of its own, outside sign-off
            header = first_line(name, run, commit, args.command)
            if name == "supply_rejection":
                made = f" of commit {args.supply_rejection_commit}" if args.supply_rejection_commit else ""
                header = (f".. generated {name} by meas/datasheet.py through {args.command}, "
                          f"from the make supply-rejection run{made} ({run_name(run)}); do not edit")
            text = fill(text, name, block, header)
        if args.readme:
            with open(args.readme) as handle:
                readme = handle.read()
            header = first_line("results", args.run, commit, args.command)[len(".. "):]
            readme = fill_markdown(readme, "results", characteristics_md(args.run, args.config), header)
    except (MeasurementError, OSError) as error:
        print(f"meas.datasheet: {error}", file=sys.stderr)
        return 1

    # the documents are written only once every part is made
    with open(args.datasheet, "w") as handle:
        handle.write(text)
    if args.readme:
        with open(args.readme, "w") as handle:
            handle.write(readme)
    return 0


if __name__ == "__main__":
    sys.exit(main())

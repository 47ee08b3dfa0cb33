"""Power of the decoder and retiming register over the ramp, added to the simulated supplies."""

# the logic runs in icarus through d_cosim during the transient and draws no
# current there, so its power is taken from opensta on the routed netlist with
# the switching activity of the same stimulus, and added to what the deck
# measured on VDDA and VDDD.

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from meas import MeasurementError, locate
from meas.solution import FIGURE

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "rtl" / "ramp_logic_routed.v"
TESTBENCH = ROOT / "flow" / "ramp_logic_activity_tb.sv"
SCRIPT = ROOT / "flow" / "logic_power.tcl"
SDC = ROOT / "flow" / "ramp_logic.sdc"
SCOPE = "ramp_logic_activity_tb/dut"
BLOCKS = "power_blocks_mw"

# the kit's Liberty for each process at the corners' logic supply. the slow
# one (125 C) stands for ss_hot and ss_cold, the fast one (-40 C) for ff_hot
# and the typical one (25 C) for tt
LIBERTY = {
    "tt": ("sg13g2_stdcell_typ_1p20V_25C.lib", 1.20),
    "ss": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.08),
    "ff": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 1.32),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$")
ANNOTATION = re.compile(r"^(vcd|unannotated)\s+(\d+)$")


def read_blocks(path):
    """The deck's own power in mW, printed exactly once in its log."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    found = [line.strip() for line in lines if line.strip().startswith(BLOCKS)]
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} lines of {BLOCKS}, expected exactly one")
    match = FIGURE.match(found[0])
    if not match or match.group(1) != BLOCKS:
        raise MeasurementError(f"{path}: cannot read {found[0]!r}")
    value = float(match.group(2))
    if not value > 0:
        raise MeasurementError(f"{path}: {BLOCKS} of {value:g} is not positive")
    return value


def liberty(process, vddd, pdk_root):
    """The kit's Liberty for a process, which must be characterized at the logic supply."""
    if process not in LIBERTY:
        raise MeasurementError(f"no Liberty of the kit for process {process!r}")
    name, voltage = LIBERTY[process]
    if abs(vddd - voltage) > 1e-3:
        raise MeasurementError(
            f"{name} is characterized at {voltage:g} V, not at the logic supply of {vddd:g} V")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / name
    if not path.is_file():
        raise MeasurementError(f"{path} not found")
    return path


def total_power(text):
    """Total power in W from the text of OpenSTA's report_activity_annotation and report_power."""
    lines = [line.strip() for line in text.splitlines()]
    problems = [line for line in lines if line.startswith(("Error", "Warning"))]
    if problems:
        raise MeasurementError(f"opensta: {problems[0]}")

    # report_activity_annotation leaves out a source that annotated nothing
    counts = {name: int(count) for name, count in
              (match.groups() for match in map(ANNOTATION.match, lines) if match)}
    if not counts:
        raise MeasurementError("no activity annotation in the report")
    annotated, missing = counts.get("vcd", 0), counts.get("unannotated", 0)
    if annotated == 0 or missing != 0:
        raise MeasurementError(f"{annotated} pins annotated from the VCD and {missing} left without")

    totals = [match for match in map(TOTAL.match, lines) if match]
    if len(totals) != 1:
        raise MeasurementError(f"{len(totals)} Total lines in the power report, expected exactly one")
    internal, switching, leakage, total = (float(value) for value in totals[0].groups())
    if not total > 0:
        raise MeasurementError(f"total power of {total:g} W is not positive")
    if abs(internal + switching + leakage - total) > 1e-3 * total:
        raise MeasurementError(
            f"internal, switching and leakage power add up to {internal + switching + leakage:g} W, "
            f"not to the total of {total:g} W")
    return total


def run(command, log, what, **options):
    with open(log, "w") as handle:
        try:
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **options)
        except OSError as error:
            raise MeasurementError(f"{what}: {error}") from None
    if done.returncode != 0:
        raise MeasurementError(f"{what} exited with {done.returncode}, see {log}")


def activity(work, pdk_root):
    """Simulate the routed netlist over the ramp's stimulus and return its VCD."""
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    vvp = work / "ramp_logic_activity.vvp"
    vcd = work / "ramp_logic_activity.vcd"
    vcd.unlink(missing_ok=True)

    # the cell models add a root module each, so the testbench is named as the root
    run(["iverilog", "-g2012", "-s", TESTBENCH.stem, "-o", str(vvp), str(TESTBENCH), str(NETLIST),
         str(models / "sg13g2_stdcell.v"), str(models / "sg13g2_udp.v")],
        work / "ramp_logic_activity_iverilog.log", "iverilog")
    run(["vvp", "-n", str(vvp), f"+vcd={vcd}"], work / "ramp_logic_activity_vvp.log", "vvp")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise MeasurementError(f"{vcd}: no VCD written")
    return vcd


def report(vcd, library, work, spef=None):
    """OpenSTA's annotation and power report of the routed netlist."""
    log = work / "logic_power.log"
    environment = os.environ | {
        "POWER_LIB": str(library), "POWER_NETLIST": str(NETLIST), "POWER_SDC": str(SDC),
        "POWER_SCOPE": SCOPE, "POWER_VCD": str(vcd), "POWER_SPEF": str(spef or "")}
    run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], log, "sta", env=environment)
    return log.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.logic_power")
    parser.add_argument("--log", required=True, help=f"the ngspice log of the run, with its {BLOCKS} line")
    parser.add_argument("--process", default=os.environ.get("SIGNOFF_PROCESS"),
                        help="tt, ss or ff (default: SIGNOFF_PROCESS)")
    parser.add_argument("--vddd", type=float, default=os.environ.get("SIGNOFF_VDDD"),
                        help="logic supply in V (default: SIGNOFF_VDDD)")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/logic_power"),
                        help="folder for the VCD and the reports (default: the run folder)")
    parser.add_argument("--spef", help="routed wire parasitics of the netlist, left out when not given")
    args = parser.parse_args(argv)

    try:
        if args.process is None or args.vddd is None:
            raise MeasurementError("the process and the logic supply are needed (--process, --vddd)")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise MeasurementError("PDK_ROOT is not set")
        blocks = read_blocks(locate(args.log))
        library = liberty(args.process, args.vddd, pdk_root)
        work = Path(args.work).resolve()
        work.mkdir(parents=True, exist_ok=True)
        vcd = activity(work, pdk_root)
        logic = total_power(report(vcd, library, work, args.spef)) * 1e3
    except (MeasurementError, OSError) as error:
        print(f"meas.logic_power: {error}", file=sys.stderr)
        return 1

    print(f"power_logic_mw = {logic:.6g}")
    print(f"power_mw = {blocks + logic:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

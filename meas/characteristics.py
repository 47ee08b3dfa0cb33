"""Generated tables of the datasheet, from the sign-off run folders."""

import csv
import glob
import json
import math
import os
import shlex
import subprocess
import tomllib
from collections import namedtuple
from pathlib import Path

from meas import MeasurementError, spice_number
from meas.linearity import inl_dnl, worst as worst_codes
from meas.solution import FIGURE
from meas.waveform import sample_file

Spec = namedtuple("Spec", "name bench about unit low high stretch own figure")
Figure = namedtuple("Figure", "value where")

HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"

# benches that are not transistor decks, and what their figures come from
SOURCES = {
    "model": "model",
    "model_start": "model",
    "logic": "RTL in Icarus",
    "reset": "RTL in Icarus",
    "flow": "routed netlist, OpenSTA",
}

# rows whose bench simulates no corner: where the figure holds, and whether it
# stands for the typical column too (signoff files them under tt)
NO_CORNER = {
    "logic_bench": ("no corner", True),
    "logic_reset": ("no corner", True),
    "setup_slack": ("slow Liberty corner", False),
    "hold_slack": ("fast Liberty corner", False),
    "route": ("no corner", True),
}

# short names of the rows; a row not listed is named by its about text
PARAMETERS = {
    "inl": "INL from the segment currents",
    "inl_stretch": "INL from the segment currents, stretch goal",
    "dnl": "DNL from the segment currents",
    "zin": "summing-node input impedance at 10 MHz",
    "stability": "phase margin, every local loop",
    "settle": "full-scale step to 0.5 LSB, both directions",
    "wake": "wake-up at mid-scale to 1 LSB",
    "wake_stretch": "wake-up, stretch goal",
    "sleep_current": "VDDA current in power-down",
    "power": "active power, full 20 MS/s ramp",
    "ramp_inl": "INL of the whole ramp",
    "ramp_dnl": "DNL of the whole ramp",
    "model": "model INL against the transistor ramp, worst difference",
    "logic_bench": "logic testbench failures",
    "logic_reset": "unknown outputs after reset",
    "setup_slack": "setup slack, slow corner, 5 % derate",
    "hold_slack": "hold slack, fast corner, 5 % derate",
    "route": "router and antenna violations",
    "sleep_split_supply": "VDDA current in power-down, VDDA 1.32 V, VDDD 1.08 V",
    "inl_split_supply": "INL from the segment currents, VDDA 1.32 V, VDDD 1.08 V",
    "dnl_split_supply": "DNL from the segment currents, VDDA 1.32 V, VDDD 1.08 V",
    "inl_logic_above_analog": "INL from the segment currents, VDDA 1.08 V, VDDD 1.32 V",
    "dnl_logic_above_analog": "DNL from the segment currents, VDDA 1.08 V, VDDD 1.32 V",
    "wake_after_gap": "wake-up at code 128 after code 255 and 2 us of power-down, to 1 LSB",
    "iref_level": "IREF pin voltage, fed from a PMOS cascode source on 1.08 V",
    "model_start": "model against the transistor ramp over codes 0 to 19, worst difference",
}

# the words that the source column uses for the project's blocks
BLOCKS = {
    "ramp_core": "core",
    "ramp_bias": "bias",
    "ramp_output": "output",
    "ramp_driver": "drivers",
}

FLOW_REPORT = "**/logs/ihp-sg13g2/ramp_logic/base/6_report.json"

# the ramp bench's power figures in mW: the deck prints the supplies into its
# log, meas.logic_power the logic and the total into the post log
POWER_LOGS = {
    "power_vdda_mw": "run.log",
    "power_vddd_mw": "run.log",
    "power_blocks_mw": "run.log",
    "power_logic_mw": "post.log",
    "power_mw": "post.log",
}
POWER_ROWS = [
    ("VDDA", "bias, array, buffer and output stage", "ngspice transient", "power_vdda_mw"),
    ("VDDD", "latch drivers, clock tree and the logic's line buffers", "ngspice transient", "power_vddd_mw"),
    ("VDDD", "decoder and register", "OpenSTA, routed netlist with the ramp's activity", "power_logic_mw"),
    ("both", "total", "", "power_mw"),
]


def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from None


def load_with_includes(config):
    """A configuration and the list of files that it includes."""
    data = load_toml(config)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    return data, includes


def read_specs(config, root="."):
    """Every [[spec]] row, the included files' first, as signoff reads them."""
    data, includes = load_with_includes(config)

    specs = []
    for include in includes:
        specs += [spec._replace(own=False) for spec in read_specs(Path(root) / include, root)]
    for row in data.get("spec", []):
        try:
            bench = row["figure"].split(".", 1)[0]
            specs.append(Spec(row["name"], bench, row.get("about", row["name"]), row.get("unit", ""),
                              row.get("min"), row.get("max"), bool(row.get("stretch", False)), True,
                              row["figure"]))
        except KeyError as error:
            raise MeasurementError(f"{config}: a [[spec]] row has no {error.args[0]}") from None
        if specs[-1].low is None and specs[-1].high is None:
            raise MeasurementError(f"{config}: row {row['name']} has no limit")

    names = [spec.name for spec in specs]
    repeated = {name for name in names if names.count(name) > 1}
    if repeated:
        raise MeasurementError(f"{config}: row {sorted(repeated)[0]} is given twice")
    return specs


def read_corners(config, root="."):
    """Every [[corner]] of the configuration and its includes, the included files' first."""
    data, includes = load_with_includes(config)
    corners = []
    for include in includes:
        corners += read_corners(Path(root) / include, root)
    corners += data.get("corner", [])
    return corners


def read_values(path, names=None):
    """Figures of values.csv by row, in file order."""
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise MeasurementError(f"{path}: the header is not {','.join(HEADER)}")

    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where {len(HEADER)} are expected")
        row, where, text = fields[0].strip(), fields[1].strip(), fields[2].strip()
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: non-finite value")
        if not row or not where:
            raise MeasurementError(f"{path}:{number}: row or corner missing")
        if names is not None and row not in names:
            raise MeasurementError(f"{path}:{number}: no [[spec]] row is named {row!r}")
        if any(figure.where == where for figure in values.get(row, [])):
            raise MeasurementError(f"{path}:{number}: {row} at {where} given twice")
        values.setdefault(row, []).append(Figure(value, where))
    return values


def read_report(path):
    with open(path) as handle:
        try:
            report = json.load(handle)
        except json.JSONDecodeError as error:
            raise MeasurementError(f"{path}: {error}") from None
    try:
        figures = report["figures"]
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    except (KeyError, TypeError):
        raise MeasurementError(f"{path}: no spec check with its figures") from None
    return report, figures, items


def worst(spec, figures):
    """The figure furthest towards the limit, first in file order among equals."""
    if not figures:
        return None

    def margin(figure):
        margins = []
        if spec.high is not None:
            margins.append(spec.high - figure.value)
        if spec.low is not None:
            margins.append(figure.value - spec.low)
        return min(margins)

    return min(figures, key=margin)


def typical(spec, figures):
    """The tt figure, or the worst of the tt samples as in the README; None without a tt run."""
    single = [figure for figure in figures if figure.where == TYPICAL]
    samples = [figure for figure in figures if figure.where.startswith(TYPICAL + " sample ")]
    if single:
        return single[0].value, 1
    if samples:
        return worst(spec, samples).value, len(samples)
    return None, 0


def holds(spec, value):
    return ((spec.high is None or value <= spec.high)
            and (spec.low is None or value >= spec.low))


def state(spec, figure, item):
    if figure is None:
        if item is not None and "figure" in item:
            raise MeasurementError(f"report.json has a figure for {spec.name}, values.csv none")
        return "not measured"
    met = holds(spec, figure.value)
    if item is not None:
        passed = item["status"] == "pass"
        if passed and not met:
            raise MeasurementError(
                f"report.json passes {spec.name}, but {figure.value:g} at {figure.where} is outside its limit")
        met = passed
    text = "met" if met else "missed"
    return f"{text} (stretch goal)" if spec.stretch else text


def deck_source(run, bench):
    """Which blocks a deck bench simulated from their extraction, read from its run folders."""
    folders = sorted(glob.glob(os.path.join(run, "spec", bench, "*", "")))
    if not folders:
        return "not run"

    found = None
    for folder in folders:
        path = os.path.join(folder, "cells.spice")
        extracted, schematic = [], []
        previous = ""
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] in BLOCKS:
                    (extracted if "extracted" in previous else schematic).append(fields[1])
                previous = line
        if not extracted and not schematic:
            raise MeasurementError(f"{path}: none of the project's blocks")
        blocks = (sorted(extracted, key=list(BLOCKS).index), sorted(schematic, key=list(BLOCKS).index))
        if found is not None and blocks != found:
            raise MeasurementError(f"{path}: other blocks extracted than in {folders[0]}")
        found = blocks

    parts = []
    for kind, cells in zip(("extracted", "schematic"), found):
        if cells:
            words = [BLOCKS[cell] for cell in cells]
            listed = words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]
            parts.append(f"{kind} {listed}")
    return ", ".join(parts)


def number(value):
    if value == 0:
        return "0"
    text = f"{value:.3g}"
    if "e" in text:
        text = f"{value:.2e}"
    return text


def unit_text(unit):
    return {"ohm": "Ohm"}.get(unit, unit)


def limit_text(spec):
    unit = f" {unit_text(spec.unit)}" if spec.unit else ""
    parts = []
    if spec.low is not None:
        parts.append(f"at least {number(spec.low)}{unit}")
    if spec.high is not None:
        parts.append(f"at most {number(spec.high)}{unit}")
    return ", ".join(parts)


def find_commit(run, commit=None):
    """The commit that the run names: given, or the HEAD of the clone that holds it."""
    if not os.path.isdir(run):
        raise MeasurementError(f"no run folder {run}")
    if commit:
        return commit
    try:
        head = subprocess.run(["git", "-C", run, "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", run, "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise MeasurementError(f"{run} is not in a git clone, so COMMIT must name the run's commit") from None
    if changed:
        raise MeasurementError(f"the clone that holds {run} has changes, so COMMIT must name the run's commit")
    return head


def run_name(run):
    """The run folder as seen from the root of its clone, where it has one."""
    try:
        top = subprocess.run(["git", "-C", run, "rev-parse", "--show-toplevel"],
                             capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return os.path.normpath(run)
    return os.path.relpath(os.path.realpath(run), os.path.realpath(top))


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + (cell if cell else ""))
    return "\n".join(line.rstrip() for line in lines) + "\n"


def characteristics(run, config, root="."):
    """Each [[spec]] row with the cells of its line in the table."""
    specs = read_specs(config, root)
    values = read_values(os.path.join(run, "spec", "values.csv"), {spec.name for spec in specs})
    _, figures, items = read_report(os.path.join(run, "report.json"))

    sources = {}
    rows = []
    for spec in specs:
        found = values.get(spec.name, [])
        figure = worst(spec, found)
        reported = figures.get(f"spec.{spec.name}")
        if figure is None and reported is not None:
            raise MeasurementError(f"report.json has a figure for {spec.name}, values.csv none")
        if figure is not None and (reported is None or not math.isclose(figure.value, reported, rel_tol=1e-5, abs_tol=1e-12)):
            raise MeasurementError(
                f"worst {spec.name} of values.csv is {figure.value:g} at {figure.where}, report.json gives {reported}")

        if spec.bench not in sources:
            sources[spec.bench] = SOURCES.get(spec.bench) or deck_source(run, spec.bench)
        value, count = typical(spec, found)
        unit = f" {unit_text(spec.unit)}" if spec.unit else ""
        if figure is None:
            typical_text = worst_text = where_text = "not measured"
        else:
            typical_text = "no tt run" if value is None else number(value) + unit
            if count > 1:
                typical_text += f" (worst of {count})"
            worst_text = f"{number(figure.value)}{unit}"
            where_text = figure.where
            if spec.name in NO_CORNER:
                where_text, typical_too = NO_CORNER[spec.name]
                if not typical_too:
                    typical_text = "no tt run"
        rows.append((spec, [PARAMETERS.get(spec.name, spec.about), limit_text(spec), typical_text, worst_text,
                            where_text, state(spec, figure, items.get(spec.name)), sources[spec.bench]]))
    return rows


def characteristics_rst(run, config, root="."):
    rows = characteristics(run, config, root)
    header = ["parameter", "limit", "typical (tt)", "worst", "at", "state", "source"]
    widths = [30, 12, 14, 10, 12, 10, 16]
    text = ["The specification's rows:", ""]
    text.append(list_table(header, [cells for spec, cells in rows if not spec.own], widths))
    own = [cells for spec, cells in rows if spec.own]
    if own:
        text.append("The design's own rows, which hold the specification's limits at the supply crossings that bind:")
        text.append("")
        text.append(list_table(header, own, widths))
    return "\n".join(text)


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for row in rows:
        lines.append("| " + " | ".join(cell.replace("|", "/") if cell else "" for cell in row) + " |")
    return "\n".join(lines) + "\n"


def characteristics_md(run, config, root="."):
    """The characteristics table in Markdown, for the README."""
    rows = characteristics(run, config, root)
    header = ["parameter", "limit", "typical (tt)", "worst", "at", "state", "source"]
    text = [markdown_table(header, [cells for spec, cells in rows if not spec.own])]
    own = [cells for spec, cells in rows if spec.own]
    if own:
        text.append("The design's own rows:\n")
        text.append(markdown_table(header, own))
    return "\n".join(text)


def flow_area(run):
    """Cell and die area of the routed logic from the flow bench's report, or None."""
    reports = sorted(glob.glob(os.path.join(run, "spec", "flow", FLOW_REPORT), recursive=True))
    if not reports:
        return None
    with open(reports[0]) as handle:
        try:
            metrics = json.load(handle)
        except json.JSONDecodeError as error:
            raise MeasurementError(f"{reports[0]}: {error}") from None
    try:
        return metrics["finish__design__instance__area"], metrics["finish__design__die__area"]
    except KeyError as error:
        raise MeasurementError(f"{reports[0]}: no {error.args[0]}") from None


def logic_rst(run, config, root="."):
    specs = {spec.name: spec for spec in read_specs(config, root)}
    values = read_values(os.path.join(run, "spec", "values.csv"), set(specs))
    text = []

    rows = []
    area = flow_area(run)
    if area is None:
        rows.append(["routed cell area", "not measured"])
        rows.append(["routed block area", "not measured"])
    else:
        rows.append(["routed cell area", f"{area[0]:,.0f} um2"])
        rows.append(["routed block area", f"{area[1]:,.0f} um2 ({math.sqrt(area[1]):.0f} um square)"])
    labels = (("setup_slack", "worst setup slack, slow corner"),
              ("hold_slack", "worst hold slack, fast corner"),
              ("route", "router and antenna violations"))
    for name, label in labels:
        if name not in specs:
            raise MeasurementError(f"{config}: no [[spec]] row {name}")
        figure = worst(specs[name], values.get(name, []))
        unit = f" {specs[name].unit}" if specs[name].unit else ""
        rows.append([label, "not measured" if figure is None else f"{number(figure.value)}{unit}"])
    text.append(list_table(["figure", "value"], rows, [50, 50]))
    return "\n".join(text)


def core_rst(core):
    """Area and physical checks of the drawn core from its own configuration's run."""
    report, figures, _ = read_report(os.path.join(core, "report.json"))
    checks = report["checks"]
    rows = []
    try:
        rows.append(["drawn area", f"{figures['ramp_core.area_um2']:,.0f} um2"])
        for check, label in (("drc", "DRC with the kit's KLayout deck"), ("lvs", "LVS against spice/ramp_core.sp")):
            items = checks[check]["items"]
            if not items:
                raise MeasurementError(f"{core}: the {check} check has no item")
            rows.append([label, "; ".join(f"{item['status']}, {item['text']}" for item in items)])
        rows.append(["wiring capacitance in the extraction", f"{figures['ramp_core.wiring_fF']:,.0f} fF"])
    except KeyError as error:
        raise MeasurementError(f"{core}/report.json: no {error.args[0]}") from None
    rows.append(["verdict of the core's sign-off", report.get("verdict", "none")])
    return list_table(["check", "result"], rows, [40, 60])


def log_figures(path, names):
    """The named figures of a log, each of which must be printed exactly once."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match and match.group(1) in names:
                if match.group(1) in found:
                    raise MeasurementError(f"{path}: {match.group(1)} printed twice")
                found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return found


def close(first, second):
    # the logs print six significant digits
    return math.isclose(first, second, rel_tol=2e-5, abs_tol=1e-9)


def power_split(run, config, root="."):
    """The ramp's power at tt in mW by supply, from the bench's own logs."""
    folder = os.path.join(run, "spec", "ramp", TYPICAL)
    if not os.path.isdir(folder):
        raise MeasurementError(f"no ramp run at {TYPICAL} in {run} ({folder} not found)")
    figures = {}
    for log in sorted(set(POWER_LOGS.values())):
        names = [name for name, source in POWER_LOGS.items() if source == log]
        figures.update(log_figures(os.path.join(folder, log), names))

    for name, value in figures.items():
        if not value > 0:
            raise MeasurementError(f"{folder}: {name} of {value:g} is not positive")
    if not close(figures["power_vdda_mw"] + figures["power_vddd_mw"], figures["power_blocks_mw"]):
        raise MeasurementError(f"{folder}: power_vdda_mw and power_vddd_mw do not add up to power_blocks_mw")
    if not close(figures["power_blocks_mw"] + figures["power_logic_mw"], figures["power_mw"]):
        raise MeasurementError(f"{folder}: power_blocks_mw and power_logic_mw do not add up to power_mw")

    # the judged figure in values.csv must be the same run's
    specs = {spec.name: spec for spec in read_specs(config, root)}
    if "power" in specs:
        values = read_values(os.path.join(run, "spec", "values.csv"), set(specs))
        judged = [figure.value for figure in values.get("power", []) if figure.where == TYPICAL]
        if not judged:
            raise MeasurementError(f"{run}: values.csv has no power at {TYPICAL}")
        if not close(judged[0], figures["power_mw"]):
            raise MeasurementError(
                f"{run}: values.csv gives power {judged[0]:g} mW at {TYPICAL}, post.log {figures['power_mw']:g} mW")
    return figures


def power_rst(run, config, root="."):
    figures = power_split(run, config, root)
    rows = [[supply, load, source, number(figures[name])] for supply, load, source, name in POWER_ROWS]
    return list_table(["supply", "load", "from", "power at tt (mW)"], rows, [12, 40, 32, 16])


def run_rst(run, commit, run_command):
    return f".. |run| replace:: the ``{run_command}`` run of commit {commit} ({run_name(run)})\n"


def bench_post(config, bench, root="."):
    """Arguments of a bench's post line in the configuration or the files it includes."""
    data = load_toml(config)
    for row in data.get("bench", []):
        if row.get("name") == bench:
            if "post" not in row:
                raise MeasurementError(f"{config}: bench {bench} has no post line")
            return first_command(row["post"])
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        try:
            return bench_post(Path(root) / include, bench, root)
        except MeasurementError as error:
            if not str(error).endswith(f"no bench named {bench}"):
                raise
    raise MeasurementError(f"{config}: no bench named {bench}")


def first_command(line):
    """Words of the first command of a shell line, up to a ';', '&&' or '||'."""
    lexer = shlex.shlex(line, posix=True, punctuation_chars=";&|")
    lexer.whitespace_split = True
    words = []
    for word in lexer:
        if word in (";", "&&", "||", "|"):
            break
        words.append(word)
    return words


def first_edge_after(config, root="."):
    words = bench_post(config, "ramp", root)
    if "--first-edge-after" not in words or words.index("--first-edge-after") + 1 == len(words):
        raise MeasurementError(f"{config}: the ramp bench's post line has no --first-edge-after")
    return spice_number(words[words.index("--first-edge-after") + 1])


def corner_names(config, root="."):
    names = [corner["name"] for corner in read_corners(config, root)]
    if not names:
        raise MeasurementError(f"{config}: no [[corner]]")
    return names


def ramp_corners(run, config, root="."):
    """Whole-ramp INL, DNL, power, pedestal and full scale at every corner, from each run's own files."""
    specs = {spec.name: spec for spec in read_specs(config, root)}
    values = read_values(os.path.join(run, "spec", "values.csv"), set(specs))
    edge = first_edge_after(config, root)
    rows = []
    for corner in corner_names(config, root):
        folder = os.path.join(run, "spec", "ramp", corner)
        if not os.path.isdir(folder):
            raise MeasurementError(f"no ramp run at {corner} in {run} ({folder} not found)")
        codes, ramp = sample_file(os.path.join(folder, "ramp.txt"), edge)
        inl, dnl = inl_dnl(codes, ramp)
        found = worst_codes(inl, dnl)
        printed = log_figures(os.path.join(folder, "post.log"), ["inl_lsb", "dnl_lsb", "power_mw"])

        # the post step's own figures and the judged rows must be the same run's
        for name, computed in (("inl_lsb", found.inl_lsb), ("dnl_lsb", found.dnl_lsb)):
            if not math.isclose(computed, printed[name], rel_tol=1e-4, abs_tol=1e-6):
                raise MeasurementError(
                    f"{folder}: ramp.txt gives {name} {computed:.6g}, post.log {printed[name]:.6g}")
        for row, name in (("ramp_inl", "inl_lsb"), ("ramp_dnl", "dnl_lsb"), ("power", "power_mw")):
            for figure in values.get(row, []):
                if figure.where == corner and not close(figure.value, printed[name]):
                    raise MeasurementError(
                        f"{run}: values.csv gives {row} {figure.value:g} at {corner}, post.log {printed[name]:g}")
        if not printed["power_mw"] > 0:
            raise MeasurementError(f"{folder}: power_mw of {printed['power_mw']:g} is not positive")
        rows.append([corner, f"{found.inl_lsb:.3f}", f"{found.dnl_lsb:.3f}", f"{printed['power_mw']:.3f}",
                     f"{ramp[0] * 1e3:.1f}", f"{(ramp[255] - ramp[0]) * 1e3:.1f}"])
    return rows


def ramp_rst(run, config, root="."):
    header = ["corner", "INL (LSB)", "DNL (LSB)", "active power (mW)", "OUT at code 0 (mV)",
              "code 255 less code 0 (mV)"]
    return list_table(header, ramp_corners(run, config, root), [14, 14, 14, 18, 20, 20])


IREF_FIGURE = "wake_gap.iref_v"


def iref_levels(run, config, root="."):
    """The IREF pin level at every corner, from the row that judges the wake_gap bench's iref_v."""
    specs = read_specs(config, root)
    rows = [spec for spec in specs if spec.figure == IREF_FIGURE]
    if not rows:
        raise MeasurementError(f"{config}: no [[spec]] row takes {IREF_FIGURE}, so the IREF level is not in values.csv")
    values = read_values(os.path.join(run, "spec", "values.csv"), {spec.name for spec in specs})
    found = {figure.where: figure.value for spec in rows for figure in values.get(spec.name, [])}
    levels = []
    for corner in read_corners(config, root):
        if corner["name"] not in found:
            raise MeasurementError(f"{run}: values.csv has no {rows[0].name} ({IREF_FIGURE}) at {corner['name']}")
        levels.append((corner["name"], corner["vdd"], found[corner["name"]]))
    return levels


def iref_rst(run, config, root="."):
    rows = [[corner, f"{vdda:.2f}", f"{level:.3f}", f"{vdda - level:.3f}"]
            for corner, vdda, level in iref_levels(run, config, root)]
    return list_table(["corner", "VDDA (V)", "IREF (V)", "VDDA less IREF (V)"], rows, [22, 26, 26, 26])

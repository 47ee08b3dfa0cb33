"""Figures of the Felspar-Ramp DAC, computed from what the ngspice benches write."""

import os
import re
from decimal import Decimal

CODES = 256


class MeasurementError(ValueError):
    """An input that cannot give a trustworthy figure."""


SCALES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$")


def spice_number(text):
    """Read 200n, 1.5u, 2e-9 or 0.002 the way ngspice would."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    # scale in decimal so that 100n reads as exactly the double of 1e-7
    value = Decimal(match.group(1))
    if match.group(2):
        value = value.scaleb(SCALES[match.group(2)])
    return float(value)


def locate(path, output=False):
    # post scripts start in the project root while ngspice writes into the
    # run folder, so relative names are taken from the run folder when set
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir or os.path.isabs(path):
        return path
    candidate = os.path.join(run_dir, path)
    if output or os.path.exists(candidate):
        return candidate
    return path


def text_lines(path):
    """Lines of a text file, refusing one that is not text."""
    with open(path, "rb") as handle:
        data = handle.read()
    try:
        text = data.decode()
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: not a text file, byte {error.start} cannot be decoded") from None
    if "\0" in text:
        raise MeasurementError(f"{path}: not a text file, it holds a NUL byte")
    return text.splitlines()

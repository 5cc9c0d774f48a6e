#!/usr/bin/env python3
# ==============================================================================
# trace: ngspice wrdata traces and the regulate window
# ==============================================================================
import argparse
import math
import re
import sys

import numpy as np

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)


class TraceError(Exception):
    """A trace or deck that is missing, short or garbled."""


# --- Traces -------------------------------------------------------------------
class Trace:
    """A wrdata table: vector names, rows of time and values."""

    def __init__(self, path, header, rows):
        self.path = path
        self.header = header
        self.index = {name.lower(): i for i, name in enumerate(header)}
        self.rows = rows

    def column(self, name):
        """Column index of a vector, by its whole name in any case."""
        if name.lower() not in self.index:
            raise TraceError(f"{self.path}: no column {name}")
        return self.index[name.lower()]

    def columns(self, names):
        """Time and {name: values} as numpy arrays."""
        missing = [n for n in names if n.lower() not in self.index]
        if missing:
            raise TraceError(f"{self.path}: no column {', '.join(missing)}")
        data = np.array(self.rows)
        return data[:, 0], {n: data[:, self.column(n)] for n in names}


def is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read(path):
    """A trace written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as err:
        raise TraceError(f"cannot read {path}: {err.strerror}") from err
    if not lines:
        raise TraceError(f"{path} is empty")
    header = lines[0].split()
    if len(header) < 2 or header[0].lower() != "time" or any(is_number(w) for w in header):
        raise TraceError(f"{path}: the first line is not a header of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise TraceError(f"{path}:{number}: unparsed line") from None
        if len(values) != len(header):
            raise TraceError(f"{path}:{number}: {len(values)} columns, header has {len(header)}")
        if not all(math.isfinite(v) for v in values):
            raise TraceError(f"{path}:{number}: a value is not finite")
        if rows and values[0] < rows[-1][0]:
            raise TraceError(f"{path}:{number}: time goes backwards")
        # ngspice repeats a breakpoint's time
        if rows and values[0] == rows[-1][0]:
            continue
        rows.append(values)
    if len(rows) < 2:
        raise TraceError(f"{path}: fewer than two time points")
    return Trace(str(path), header, rows)


def waves(path, names):
    """Time and the named columns of a trace."""
    return read(path).columns(names)


# --- Deck window --------------------------------------------------------------
def spice_value(word):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(word)
    if not match:
        raise ValueError(word)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def window(deck, measure="rail_min"):
    """(from, to) in seconds of a deck's transient measure."""
    try:
        with open(deck) as f:
            lines = f.read().splitlines()
    except OSError as err:
        raise TraceError(f"cannot read {deck}: {err.strerror}") from err
    head = re.compile(r"\s*\.meas(ure)?\s+tran\s+" + re.escape(measure) + r"\s", re.I)
    found = [(n, line) for n, line in enumerate(lines, start=1) if head.match(line + " ")]
    if len(found) != 1:
        raise TraceError(f"{deck}: {len(found)} lines '.meas tran {measure}', want one")
    number, line = found[0]
    keys = dict(w.split("=", 1) for w in line.split() if "=" in w)
    keys = {k.lower(): v for k, v in keys.items()}
    if "from" not in keys or "to" not in keys:
        raise TraceError(f"{deck}:{number}: '.meas tran {measure}' has no from= and to=")
    try:
        start, stop = spice_value(keys["from"]), spice_value(keys["to"])
    except ValueError as err:
        raise TraceError(f"{deck}:{number}: unparsed time {err}") from None
    if not start < stop:
        raise TraceError(f"{deck}:{number}: from= is not before to=")
    return start, stop


# --- Command line -------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="ngspice traces and deck windows")
    commands = parser.add_subparsers(dest="command", required=True)
    span = commands.add_parser("window", help="print a measure's from and to times (s)")
    span.add_argument("deck")
    span.add_argument("--measure", default="rail_min")
    args = parser.parse_args(argv)
    try:
        start, stop = window(args.deck, args.measure)
    except TraceError as err:
        print(f"trace: {err}", file=sys.stderr)
        return 1
    print(f"{start:g} {stop:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

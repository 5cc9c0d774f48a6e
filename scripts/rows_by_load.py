#!/usr/bin/env python3
# ==============================================================================
# rows_by_load: signoff sim's row lines that apply at a load
# ==============================================================================
import argparse
import re
import sys
import tomllib
from pathlib import Path

from trace import spice_value

ROW = re.compile(r"row (\w+), ")
LOAD = re.compile(r"\biload=([^\s,;)]+)")


class RowError(Exception):
    """A configuration or a signoff output that the selection cannot follow."""


# --- Rows of a bench ----------------------------------------------------------
def listed(value):
    return value if isinstance(value, list) else [value]


def configuration(path):
    """Every [[spec]] row of a configuration and the files it includes."""
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise RowError(f"cannot read {path}: {err}") from err
    rows = list(data.get("spec", []))
    for include in listed(data.get("include", [])):
        rows += configuration(include)
    return rows


def bench_rows(config, bench):
    """{name: row} of the rows whose figure the bench prints."""
    rows = {row["name"]: row for row in configuration(config)
            if row.get("figure", "").split(".")[0] == bench}
    if not rows:
        raise RowError(f"{config}: no row of bench {bench}")
    return rows


def same_load(a, b):
    try:
        x, y = spice_value(str(a)), spice_value(str(b))
    except ValueError:
        raise RowError(f"unparsed load {a} or {b}") from None
    return abs(x - y) <= 1e-9 * max(abs(x), abs(y))


def why_not(row, load, corner):
    """Why the row is not judged at this load and corner, or None where it is."""
    reasons = []
    loads = listed(row.get("at", {}).get("iload", []))
    if loads and not any(same_load(load, value) for value in loads):
        reasons.append(f"judged at iload={', '.join(str(v) for v in loads)} only")
    corners = row.get("corners", [])
    if corners and corner not in corners:
        reasons.append(f"judged at {', '.join(corners)} only")
    return "; ".join(reasons) or None


# --- Selection ----------------------------------------------------------------
def select(lines, rows, load, corner):
    """The output of a run at one load, with only the row lines that apply there."""
    before, after, found = [], [], {}
    for line in lines:
        match = ROW.match(line)
        if not match:
            (after if found else before).append(line)
            continue
        name = match.group(1)
        if name not in rows:
            raise RowError(f"row {name} is not a row of the bench in the configuration")
        at = LOAD.search(line)
        if not at or not same_load(load, at.group(1)):
            raise RowError(f"row {name}: the line is not at iload={load}: '{line}'")
        found.setdefault(name, []).append(line)

    # signoff's order, then the rows that it printed no line for
    order = list(found) + [name for name in rows if name not in found]
    shown, reasons = [], []
    for name in order:
        reason = why_not(rows[name], load, corner)
        if reason:
            reasons.append(f"{name}: {reason}")
        elif name in found:
            shown += found[name]
        else:
            raise RowError(f"row {name} applies at iload={load} and signoff printed no line for it")
    return before + [f"== rows at iload={load}, {corner}"] + shown + reasons + after


# --- Main ---------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="signoff sim's row lines that apply at a load")
    parser.add_argument("output", help="what signoff sim printed for one load")
    parser.add_argument("--load", required=True, help="the run's iload")
    parser.add_argument("--config", default="signoff/codalift.toml")
    parser.add_argument("--bench", default="regulate")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        try:
            lines = Path(args.output).read_text().splitlines()
        except OSError as err:
            raise RowError(f"cannot read {args.output}: {err.strerror}") from err
        rows = bench_rows(args.config, args.bench)
        selected = select(lines, rows, args.load, args.corner)
    except RowError as err:
        print(f"rows_by_load: {err}", file=sys.stderr)
        return 1
    print("\n".join(selected))
    return 0


if __name__ == "__main__":
    sys.exit(main())

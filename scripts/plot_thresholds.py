#!/usr/bin/env python3
# ==============================================================================
# plot_thresholds: comparator threshold errors over mismatch samples
# ==============================================================================
import argparse
import csv
import math
import re
import sys
from pathlib import Path

ROWS = {"threshold_275": "2.75 V", "threshold_280": "2.80 V", "threshold_285": "2.85 V"}
COLUMNS = ["row", "where", "value", "unit", "netlist"]
LIMIT_MV = 20.0
WHERE = re.compile(r"^(?P<corner>[a-z][a-z0-9_]*?)[ _]sample[ _](?P<sample>\d+)$")


class TableError(Exception):
    """A values table that is missing, short or garbled."""


# --- Table --------------------------------------------------------------------
def load_values(path):
    """Threshold errors as {corner: {row: {sample: mV}}} and the netlists named."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            body = list(reader)
    except OSError as err:
        raise TableError(f"cannot read {path}: {err.strerror}") from err
    if header != COLUMNS:
        raise TableError(f"{path}: the column line is not {','.join(COLUMNS)}")

    errors, netlists = {}, set()
    for number, fields in enumerate(body, start=2):
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(fields)} fields, want {len(COLUMNS)}")
        row, where, value, unit, netlist = fields
        if row not in ROWS:
            continue
        match = WHERE.match(where)
        if not match:
            raise TableError(f"{path}:{number}: no corner and sample in '{where}'")
        if unit != "mV":
            raise TableError(f"{path}:{number}: unit '{unit}', want mV")
        try:
            error = float(value)
        except ValueError as err:
            raise TableError(f"{path}:{number}: {err}") from err
        if not math.isfinite(error):
            raise TableError(f"{path}:{number}: the value is not finite")
        samples = errors.setdefault(match["corner"], {}).setdefault(row, {})
        sample = int(match["sample"])
        if sample in samples:
            raise TableError(f"{path}:{number}: {row} sample {sample} at {match['corner']} twice")
        samples[sample] = error
        netlists.add(netlist)

    if not errors:
        raise TableError(f"{path}: no threshold rows")
    for corner, rows in errors.items():
        missing = [r for r in ROWS if r not in rows]
        if missing:
            raise TableError(f"{path}: {corner} has no {', '.join(missing)}")
        counts = {len(rows[r]) for r in ROWS}
        if len(counts) != 1:
            raise TableError(f"{path}: {corner} has unequal sample counts {sorted(counts)}")
    return errors, netlists


def merge(paths):
    """All tables together; a corner in two tables is an error."""
    errors, netlists = {}, set()
    for path in paths:
        table, names = load_values(path)
        for corner, rows in table.items():
            if corner in errors:
                raise TableError(f"{path}: corner {corner} is in an earlier table too")
            errors[corner] = rows
        netlists |= names
    return errors, netlists


def spread(errors):
    """(corner, row, samples, least, greatest) for each corner and threshold."""
    lines = []
    for corner, rows in errors.items():
        for row in ROWS:
            values = list(rows[row].values())
            lines.append((corner, row, len(values), min(values), max(values)))
    return lines


# --- Figure -------------------------------------------------------------------
def plot(errors, netlists, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = list(errors)
    fig, axes = plt.subplots(1, len(corners), figsize=(6.4, 4.0), dpi=100,
                             sharey=True, squeeze=False)
    markers = dict(zip(ROWS, ["o", "s", "^"]))
    greatest = max(abs(v) for rows in errors.values() for r in rows.values() for v in r.values())
    reach = max(LIMIT_MV, greatest) * 1.15
    for ax, corner in zip(axes[0], corners):
        for row, label in ROWS.items():
            samples = sorted(errors[corner][row])
            ax.plot(samples, [errors[corner][row][s] for s in samples], markers[row],
                    ms=3, alpha=0.8, label=label)
        for level in (-LIMIT_MV, LIMIT_MV):
            ax.axhline(level, color="tab:red", lw=0.8, ls="--")
        ax.axhline(0, color="grey", lw=0.5)
        ax.set_ylim(-reach, reach)
        ax.set_title(corner, fontsize=8)
        ax.set_xlabel("sample", fontsize=8)
        ax.tick_params(labelsize=8)
        ax.grid(True, lw=0.4, alpha=0.5)
    axes[0][0].set_ylabel("threshold error on the rail (mV)", fontsize=8)
    axes[0][-1].legend(fontsize=7, loc="lower right")
    cells = "/".join(sorted(netlists))
    counts = "/".join(str(n) for n in sorted({len(rows[r]) for rows in errors.values() for r in ROWS}))
    fig.suptitle(f"thresholds, {counts} mismatch samples a corner, {cells} cells: "
                 f"error against the +-20 mV limits", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


# --- Main ---------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Threshold errors over mismatch samples")
    parser.add_argument("values", nargs="+", help="spec/values.csv of a thresholds run")
    parser.add_argument("--out", default="doc/plots/thresholds.png")
    args = parser.parse_args(argv)
    try:
        errors, netlists = merge(args.values)
    except TableError as err:
        print(f"plot_thresholds: {err}", file=sys.stderr)
        return 1

    print(f"{'corner':8s} {'row':14s} {'samples':>7s} {'least':>8s} {'greatest':>8s}  (mV)")
    for corner, row, count, least, most in spread(errors):
        print(f"{corner:8s} {row:14s} {count:7d} {least:8.2f} {most:8.2f}")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    plot(errors, netlists, out)
    print(f"{out}: {out.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())

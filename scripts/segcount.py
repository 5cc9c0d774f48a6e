#!/usr/bin/env python3
# ==============================================================================
# segcount: segment count against the rail
# ==============================================================================
"""Segment count against the rail, from a whole-IP transient.

Reads an ngspice `wrdata` table written with wr_singlescale and wr_vecnames (a header
of vector names, then time and one column a vector) that holds v(RAIL), v(VDD),
v(xdut.CK2) and v(xdut.EN1) to v(xdut.EN4); other columns are ignored. At every CK2 rise the segment control
registers the comparators' decisions of the previous strobe (made about one
CLK half-period earlier, at the previous CK2 + the strobe lag), so each
enable count is paired with the rail at the previous CK2 rise.

Prints, for each rail bracket of the specification (below 2.75, 2.75..2.80,
2.80..2.85, above 2.85 V), how many decisions chose 0, 1, 2 or 4 segments.
With --png it also plots the count against the rail.
"""
import argparse
import sys

import numpy as np

from trace import TraceError, waves

BRACKETS = [(-np.inf, 2.75, "below 2.75 V"), (2.75, 2.80, "2.75..2.80 V"),
            (2.80, 2.85, "2.80..2.85 V"), (2.85, np.inf, "above 2.85 V")]
EXPECTED = {"below 2.75 V": 4, "2.75..2.80 V": 2, "2.80..2.85 V": 1, "above 2.85 V": 0}
NAMES = ["RAIL", "EN1", "EN2", "EN3", "EN4", "CK2", "VDD"]


def load(path):
    """Return time and a dict of the named columns; fail on a garbled table."""
    want = {n: f"v({n})" if n in ("RAIL", "VDD") else f"v(xdut.{n})" for n in NAMES}
    try:
        t, columns = waves(path, list(want.values()))
    except TraceError as err:
        raise SystemExit(f"segcount: {err}")
    return t, {n: columns[v] for n, v in want.items()}


def rising_edges(t, v, level):
    """Times where v crosses level upwards (linear interpolation)."""
    below = v < level
    idx = np.nonzero(below[:-1] & ~below[1:])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def decisions(t, sig, settle=2e-9, t_from=0.0):
    """List of (rail at the deciding strobe, enabled count) at each CK2 rise."""
    vdd = np.interp(t, t, sig["VDD"])
    edges = rising_edges(t, sig["CK2"] - 0.5 * vdd, 0.0)
    out = []
    for prev, edge in zip(edges[:-1], edges[1:]):
        if prev < t_from:
            continue
        ts = edge + settle
        if ts > t[-1]:
            break
        half = 0.5 * np.interp(ts, t, sig["VDD"])
        count = sum(int(np.interp(ts, t, sig[f"EN{k}"]) > half) for k in range(1, 5))
        out.append((float(np.interp(prev, t, sig["RAIL"])), count))
    return out


def table(pairs):
    """Counts of each segment number in each rail bracket."""
    rows = {}
    for lo, hi, name in BRACKETS:
        counts = {n: 0 for n in range(5)}
        for rail, n in pairs:
            if lo <= rail < hi:
                counts[n] += 1
        rows[name] = counts
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("table", help="wrdata file with a header of vector names")
    ap.add_argument("--from", dest="t_from", type=float, default=0.0,
                    help="first time to count (s)")
    ap.add_argument("--png", help="write a plot of the count against the rail")
    ap.add_argument("--title", default="")
    args = ap.parse_args(argv)
    t, sig = load(args.table)
    pairs = decisions(t, sig, t_from=args.t_from)
    if not pairs:
        raise SystemExit("segcount: no CK2 edges in the window")
    print(f"segment count against the rail ({len(pairs)} decisions)")
    print(f"{'rail bracket':14s} {'spec':>4s}  " + " ".join(f"n={n}" for n in (0, 1, 2, 3, 4)))
    for name, counts in table(pairs).items():
        print(f"{name:14s} {EXPECTED[name]:4d}  " + " ".join(f"{counts[n]:3d}" for n in (0, 1, 2, 3, 4)))
    if args.png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        rail, count = zip(*pairs)
        fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
        ax.plot(rail, count, "o", ms=3, alpha=0.5)
        for lo, _, _ in BRACKETS[1:]:
            ax.axvline(lo, color="grey", lw=0.8, ls="--")
        ax.set_xlabel("rail at the deciding strobe (V)")
        ax.set_ylabel("segments enabled")
        ax.set_yticks([0, 1, 2, 3, 4])
        ax.set_title(args.title, fontsize=9)
        fig.tight_layout()
        fig.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())

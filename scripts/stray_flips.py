#!/usr/bin/env python3
# ==============================================================================
# stray_flips: seg_ctrl flop changes away from a clock edge
# ==============================================================================
"""Count the state changes at the Q of every seg_ctrl flop that no clock edge or reset explains.

usage: stray_flips.py [FILE] [--netlist NETLIST] [--tcq SECONDS] [--vmin 1.0]

FILE is ngspice's wrdata output written with wr_singlescale and wr_vecnames (default
$SIGNOFF_DIR/trace.txt): a header of vector names, then time and one column a vector.
NETLIST is the simulated netlist (default $SIGNOFF_DIR/cells.spice, else
build/seg_ctrl.spice). FILE must hold VDD, WARM, CK2, and the Q and D nets of every kit
flop instance of NETLIST, each as the vector whose name ends in '.' plus that net
(v(xdut.EN1), v(xdut.xseg.hold_q1)); a D tied to a kit tie cell or a supply needs none.

A state change is a move across VDD/2 from below 0.3 VDD to above 0.7 VDD or back,
timed at its VDD/2 crossing. It is clocked when it is the flop's first change after a
CK2 rising crossing of VDD/2, comes at most tcq after it, and takes Q to the level that
D had at that crossing. It is a reset when WARM is above VDD/2 then or rose within tcq
before it. Below vmin the logic has no defined levels and nothing counts. Every other
change is stray. Prints stray_flips = N, and one line a stray change.

tcq defaults to TCQ, the plan's bound from CK2 to EN. Where any change is clocked,
also prints ck2_to_q_ns, the slowest.
"""
import argparse
import os
import re
import sys

import trace
from trace import TraceError

LOW, HIGH = 0.3, 0.7      # share of VDD that ends a state change
TCQ = 1.5e-9              # clock-to-output bound (s)
CELL = re.compile(r"sky130_fd_sc_\w+__\w+$", re.I)
FLOP = re.compile(r"__df\w+$", re.I)
TIE = re.compile(r"__conb_\w+$", re.I)


def flops(netlist):
    """[(instance, D net, Q net)] of every kit flop instance, and {net: level} of tie nets."""
    with open(netlist) as f:
        lines = [l.split() for l in f.read().splitlines()]
    pins = {}
    for words in lines:
        if len(words) > 2 and words[0].lower() == ".subckt":
            pins[words[1].lower()] = [w for w in words[2:] if "=" not in w]
    found, ties = [], {"vdd": 1, "vss": 0, "0": 0}
    for words in lines:
        if not words or words[0][0] not in "xX" or not CELL.match(words[-1]):
            continue
        cell = words[-1].lower()
        if cell not in pins:
            raise TraceError(f"{netlist}: no .subckt for {words[-1]}")
        connections = dict(zip(pins[cell], words[1:-1]))
        if TIE.search(cell):
            ties.update({connections[p].lower(): level for p, level in (("LO", 0), ("HI", 1))
                         if p in connections})
        if FLOP.search(cell):
            if "Q" not in connections or "D" not in connections:
                raise TraceError(f"{netlist}: flop {words[0]} has no D or Q pin")
            found.append((words[0], connections["D"], connections["Q"]))
    if not found:
        raise TraceError(f"{netlist}: no flop instance found")
    return found, ties


def column(names, net, path):
    hits = [i for name, i in names.items()
            if re.search(r"[.(]" + re.escape(net.lower()) + r"\)?$", name)]
    if len(hits) != 1:
        raise TraceError(f"{path}: {len(hits)} columns for net {net}")
    return hits[0]


def crossing(t0, v0, t1, v1, level):
    return t0 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def changes(rows, col, vdd):
    """[(time, new level)] of the state changes of one column, timed at VDD/2."""
    out, state, mid = [], None, None
    for k, row in enumerate(rows):
        share = row[col] / row[vdd] if row[vdd] > 0 else 0.5
        if k:
            prev = rows[k - 1]
            half0, half1 = prev[col] - prev[vdd] / 2, row[col] - row[vdd] / 2
            if (half0 < 0) != (half1 < 0):
                mid = crossing(prev[0], half0, row[0], half1, 0.0)
        if share <= LOW:
            if state == 1 and mid is not None:
                out.append((mid, 0))
            state = 0
        elif share >= HIGH:
            if state == 0 and mid is not None:
                out.append((mid, 1))
            state = 1
    return out


def rising(rows, col, vdd):
    """Times at which a column rises through VDD/2."""
    out = []
    for prev, row in zip(rows, rows[1:]):
        a, b = prev[col] - prev[vdd] / 2, row[col] - row[vdd] / 2
        if a < 0 <= b:
            out.append(crossing(prev[0], a, row[0], b, 0.0))
    return out


def value_at(rows, col, t):
    lo, hi = 0, len(rows) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if rows[mid][0] <= t:
            lo = mid
        else:
            hi = mid
    return rows[lo][col]


def strays(path, netlist, tcq, vmin):
    """[(time, Q net, reason)] of every stray change, in time order."""
    return timing(path, netlist, tcq, vmin)[0]


def timing(path, netlist, tcq, vmin):
    """(strays as above, lag of the slowest clocked change or None)."""
    instances, ties = flops(netlist)
    table = trace.read(path)
    names, rows = table.index, table.rows
    vdd, warm, ck2 = (column(names, n, path) for n in ("VDD", "WARM", "CK2"))
    edges = rising(rows, ck2, vdd)
    if not edges:
        raise TraceError(f"{path}: CK2 never rises")
    resets = rising(rows, warm, vdd)
    found, slowest = [], None
    for _, d_net, q_net in instances:
        q_col = column(names, q_net, path)
        d_col = None if d_net.lower() in ties else column(names, d_net, path)
        last_edge = None
        for t, level in changes(rows, q_col, vdd):
            supply = value_at(rows, vdd, t)
            if supply < vmin:
                continue
            if value_at(rows, warm, t) > supply / 2 or any(0 <= t - r <= tcq for r in resets):
                continue
            edge = max((e for e in edges if e <= t), default=None)
            if edge is None:
                found.append((t, q_net, "before any CK2 edge"))
                continue
            lag = t - edge
            if d_col is None:
                d_level = ties[d_net.lower()]
            else:
                d_level = int(value_at(rows, d_col, edge) > value_at(rows, vdd, edge) / 2)
            if lag > tcq:
                found.append((t, q_net, f"{lag * 1e9:.2f} ns after CK2 rose"))
            elif edge == last_edge:
                found.append((t, q_net, f"a second change {lag * 1e9:.2f} ns after CK2 rose"))
            elif level != d_level:
                found.append((t, q_net, f"to {level} against D at {d_level}, {lag * 1e9:.2f} ns after CK2 rose"))
            else:
                slowest = lag if slowest is None else max(slowest, lag)
            last_edge = edge
    return sorted(found), slowest


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("trace", nargs="?")
    ap.add_argument("--netlist")
    ap.add_argument("--tcq", type=float, default=TCQ, help="clock-to-output bound (s)")
    ap.add_argument("--vmin", type=float, default=1.0, help="lowest VDD with logic levels (V)")
    a = ap.parse_args(argv)
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = a.trace or os.path.join(run, "trace.txt")
    netlist = a.netlist or next(p for p in (os.path.join(run, "cells.spice"), "build/seg_ctrl.spice")
                                if os.path.exists(p) or p.startswith("build"))
    try:
        found, slowest = timing(path, netlist, a.tcq, a.vmin)
    except (OSError, TraceError) as e:
        print(f"Error: stray_flips: {e}")
        return 1
    for t, net, reason in found:
        print(f"stray change of {net} at {t * 1e9:.2f} ns, {reason}")
    print(f"stray_flips = {len(found)}")
    if slowest is not None:
        print(f"ck2_to_q_ns = {slowest * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

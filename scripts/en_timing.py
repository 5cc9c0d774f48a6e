#!/usr/bin/env python3
# ==============================================================================
# en_timing: lead of the segment enables before a window
# ==============================================================================
import argparse
import bisect
import os
import sys

import trace
from stray_flips import changes, column, rising, value_at
from trace import TraceError

ENABLES = ["EN1", "EN2", "EN3", "EN4", "HOLD"]
WINDOWS = ["CKA", "CKB"]


# --- Leads --------------------------------------------------------------------
def leads(path, vmin):
    """[(lead, net, change time, new level, window net, opening time)], least lead first.

    A change counts from VDD = vmin up, and only with a window opening at or after it."""
    table = trace.read(path)
    names, rows = table.index, table.rows
    vdd = column(names, "VDD", path)
    openings = sorted((t, net) for net in WINDOWS for t in rising(rows, column(names, net, path), vdd))
    times = [t for t, _ in openings]
    found = []
    for net in ENABLES:
        for t, level in changes(rows, column(names, net, path), vdd):
            if value_at(rows, vdd, t) < vmin:
                continue
            k = bisect.bisect_left(times, t)
            if k == len(times):
                continue
            opening, window = openings[k]
            found.append((opening - t, net, t, level, window, opening))
    if not found:
        raise TraceError(f"{path}: no change of {', '.join(ENABLES)} with a window opening after it")
    return sorted(found)


# --- Main ---------------------------------------------------------------------
def main(argv=None):
    ap = argparse.ArgumentParser(description="Lead of EN1..EN4 and HOLD before the next window")
    ap.add_argument("trace", nargs="?", help="wrdata trace (default $SIGNOFF_DIR/trace.txt)")
    ap.add_argument("--vmin", type=float, default=1.0, help="lowest VDD with logic levels (V)")
    a = ap.parse_args(argv)
    path = a.trace or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "trace.txt")
    try:
        found = leads(path, a.vmin)
    except TraceError as e:
        print(f"Error: en_timing: {e}")
        return 1
    lead, net, t, level, window, opening = found[0]
    print(f"en_lead_ns = {lead * 1e9:.3f}")
    print(f"least lead: {net} to {level} at {t * 1e9:.3f} ns, {window} rises at {opening * 1e9:.3f} ns")
    print(f"en_changes = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

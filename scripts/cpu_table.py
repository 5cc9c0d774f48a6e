#!/usr/bin/env python3
# ==============================================================================
# cpu_table: ngspice analysis time by bench in a sign-off run
# ==============================================================================
"""Sum ngspice's analysis time by bench over the runs of a sign-off run.

usage: cpu_table.py [RUN_DIR]   (default build/signoff/codalift)

A run is a folder RUN_DIR/spec/BENCH/RUN (a row's run) or
RUN_DIR/faults/NAME/run/spec/BENCH/RUN (a fault's rerun) holding run.log or command.log;
its time is the sum of the 'Total analysis time' lines of its .log files (a command
bench's own ngspice logs included). Prints a Markdown table, a line a
bench and a line a fault, then the total; a bench whose runs hold no such line (logic
and flow run no ngspice; bias_loop's AC runs print none) is listed without a figure.
"""
import re
import sys
from pathlib import Path

TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def run_seconds(folder):
    """Analysis seconds of one run folder, or None where no ngspice ran."""
    found = [float(m) for log in sorted(folder.glob("*.log"))
             for m in TIME.findall(log.read_text(errors="replace"))]
    return sum(found) if found else None


def runs(top):
    """{group: [seconds of each run, None where no ngspice ran]}"""
    groups = {}
    folders = sorted({log.parent for pattern in ("run.log", "command.log") for log in top.rglob(pattern)})
    for folder in folders:
        rel = folder.relative_to(top).parts
        if "spec" not in rel or len(rel) - rel.index("spec") != 3:
            continue
        bench = rel[rel.index("spec") + 1]
        group = f"fault {rel[1]} ({bench})" if rel[0] == "faults" else bench
        groups.setdefault(group, []).append(run_seconds(folder))
    if not groups:
        raise SystemExit(f"Error: cpu_table: no runs under {top}")
    return groups


def main(argv):
    top = Path(argv[1] if len(argv) > 1 else "build/signoff/codalift")
    groups = runs(top)
    print("| Bench | Runs | Seconds a run | CPU-minutes |")
    print("|---|---|---|---|")
    total = 0.0
    for name, all_secs in sorted(groups.items(), key=lambda kv: -sum(x or 0 for x in kv[1])):
        secs = [x for x in all_secs if x is not None]
        if not secs:
            print(f"| {name} | {len(all_secs)} | no analysis time printed | |")
            continue
        total += sum(secs)
        span = f"{min(secs):,.0f}" if len(secs) == 1 else f"{min(secs):,.0f} to {max(secs):,.0f}"
        print(f"| {name} | {len(all_secs)} | {span} | {sum(secs) / 60:.1f} |")
    print(f"| all | {sum(len(s) for s in groups.values())} | | {total / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

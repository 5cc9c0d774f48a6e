# ==============================================================================
# box/collect.py: crossing runs gathered into one table
# ==============================================================================
import math
import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)((?:\s+\w+=\s*\S+)*)\s*$")
SUMMARY = re.compile(r"^(\S+) (\S+(?: \S+=\S+)?): (.*)$")
ROW = re.compile(r"^row (\S+), (met|missed) on the (\w+): (.*) \((.*)\) at (\S+(?: \S+=\S+)?)$")


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


# ------------------------------------------------------------------------------
# Configuration check
# ------------------------------------------------------------------------------
def check(box_path, signoff_path):
    box, signoff = load(box_path), load(signoff_path)
    problems = []
    for key in ("library", "cell", "bench"):
        if box.get(key) != signoff.get(key):
            mine = box.get(key)
            theirs = signoff.get(key)
            if isinstance(mine, list) and isinstance(theirs, list):
                # every cell; of the benches, those the crossings run
                pool = mine if key == "bench" else mine + theirs
                names = {entry.get("name") for entry in pool}
                for name in sorted(names, key=str):
                    one = [e for e in mine if e.get("name") == name]
                    two = [e for e in theirs if e.get("name") == name]
                    if one != two:
                        problems.append(f"[[{key}]] {name}")
            else:
                problems.append(f"[{key}]")
    for problem in problems:
        print(f"box: {box_path} and {signoff_path} differ in {problem}", file=sys.stderr)
    return 1 if problems else 0


def corners(box_path):
    names = [corner["name"] for corner in load(box_path).get("corner", [])]
    if not names:
        print(f"box: {box_path} has no [[corner]]", file=sys.stderr)
        return 1
    print(" ".join(names))
    return 0


# ------------------------------------------------------------------------------
# One run: figures, rows, failures
# ------------------------------------------------------------------------------
def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_log(folder):
    figures = {}
    for name in ("run.log", "command.log", "post.log"):
        log = folder / name
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = match.group(2)
    return figures


def read_summary(text, bench, crossing):
    for line in text.splitlines():
        match = SUMMARY.match(line)
        if match and match.group(1) == bench and match.group(2) == crossing:
            shown, more = {}, 0
            body = match.group(3)
            tail = re.search(r" and (\d+) more$", body)
            if tail:
                more = int(tail.group(1))
                body = body[: tail.start()]
            for item in body.split(", "):
                name, _, value = item.partition("=")
                shown[name.strip()] = value.strip()
            return shown, more
    return None, 0


def agree(printed, logged):
    one, two = number(printed), number(logged)
    if one is None or two is None:
        return printed == logged
    return abs(one - two) <= 1e-3 * max(abs(one), abs(two)) + 1e-30


def split_entry(entry):
    """'regulate@iload=10u' -> ('regulate', 'iload=10u'); a plain bench has no parameter."""
    bench, _, at = entry.partition("@")
    return bench, at


def applies(row_at, at):
    """A row with no parameters applies to every run, one with some only where the run's is listed."""
    if not row_at:
        return True
    name, _, value = at.partition("=")
    listed = row_at.get(name)
    listed = [listed] if isinstance(listed, str) else listed or []
    return value in listed


def one_run(runs, entry, crossing, rows):
    """Lines (figure, value, status) of one run and whether it failed."""
    bench, at = split_entry(entry)
    name = f"{entry}.{crossing}"
    out, code = runs / f"{name}.out", runs / f"{name}.rc"
    if not out.is_file() or not code.is_file():
        return [("", "", "FAIL: the run left no output")], True
    text = out.read_text(errors="replace")
    status = code.read_text().strip()
    where = f"{crossing} {at}" if at else crossing
    folder = f"{crossing}_{at.replace('=', '_')}" if at else crossing
    shown, more = read_summary(text, bench, where)
    figures = read_log(runs / name / "spec" / bench / folder)
    last = text.strip().splitlines()[-1] if text.strip() else "no output"

    if shown is None or not figures:
        return [("", "", f"FAIL: no figure printed (exit {status}: {last})")], True
    if len(figures) != len(shown) + more or not all(
        key in figures and agree(value, figures[key]) for key, value in shown.items()
    ):
        return [("", "", "FAIL: the log's figures differ from signoff's summary "
                 f"({len(figures)} read, {len(shown) + more} printed)")], True

    judged = {}
    for line in text.splitlines():
        match = ROW.match(line)
        if match and match.group(6) == where:
            row, verdict, limit = match.group(1), match.group(2), match.group(5)
            judged[row] = (verdict, limit)

    failed = False
    lines = []
    expected = {row: figure for row, (figure, corners, row_at) in rows.items()
                if figure.startswith(bench + ".") and (corners is None or crossing in corners)
                and applies(row_at, at)}
    for figure, value in figures.items():
        parts = []
        if number(value) is None:
            parts.append("FAIL: not a number")
            failed = True
        for row, target in expected.items():
            if target == f"{bench}.{figure}":
                if row in judged:
                    verdict, limit = judged[row]
                    parts.append(f"{verdict}: {row} ({limit})")
                else:
                    parts.append(f"FAIL: row {row} not judged")
                    failed = True
        shown_value = value if number(value) is None else f"{number(value):.5g}"
        lines.append((figure, shown_value, "; ".join(parts)))
    for row, target in expected.items():
        if target.split(".", 1)[1] not in figures:
            lines.append((target.split(".", 1)[1], "", f"FAIL: row {row} has no figure"))
            failed = True
    missed = any(verdict == "missed" for verdict, _ in judged.values())
    if status != "0" and not missed:
        lines.append(("", "", f"FAIL: exit {status} with no row missed ({last})"))
        failed = True
    return lines, failed


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def table(box_path, runs, out, benches, crossings):
    rows = {}
    for spec in load(box_path).get("spec", []):
        rows[spec["name"]] = (spec["figure"], spec.get("corners"), spec.get("at", {}))
    runs = Path(runs)
    body, failures, misses = [], 0, 0
    for bench in benches:
        for crossing in crossings:
            lines, failed = one_run(runs, bench, crossing, rows)
            failures += failed
            misses += sum(status.startswith("missed") for _, _, status in lines)
            for figure, value, status in lines:
                body.append(f"| {bench} | {crossing} | {figure} | {value} | {status} |")

    total = len(benches) * len(crossings)
    drawn = [f"{c['name']} (extracted, parasitics {c.get('parasitics', 'none')})"
             for c in load(box_path).get("cell", []) if "layout" in c]
    cells = (", ".join(drawn) + " from its layout, the other cells as schematics"
             if drawn else "every cell as its schematic")
    text = [
        "# Crossings",
        "",
        f"Each bench below ran once at each crossing of {box_path} through"
        f" `signoff sim`, {cells}. The table lists every figure that a run"
        " printed, with the verdict of each row that judges it; a run that failed or"
        " printed no figure is a FAIL line.",
        "",
        f"Runs: {total}; failed: {failures}; rows missed: {misses}.",
        "",
        "| Bench | Crossing | Figure | Value | Row or failure |",
        "|---|---|---|---|---|",
    ] + body
    Path(out).write_text("\n".join(text) + "\n")
    print(f"box: {total} runs, {failures} failed, {misses} rows missed: {out}")
    return 1 if failures or misses else 0


def main(argv):
    if len(argv) == 3 and argv[0] == "check":
        return check(argv[1], argv[2])
    if len(argv) == 2 and argv[0] == "corners":
        return corners(argv[1])
    if len(argv) >= 6 and argv[0] == "table" and "--" in argv:
        split = argv.index("--")
        benches, crossings = argv[4:split], argv[split + 1:]
        if benches and crossings:
            return table(argv[1], argv[2], argv[3], benches, crossings)
    print("usage: collect.py check BOX SIGNOFF | corners BOX |"
          " table BOX RUNS OUT BENCH... -- CROSSING...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

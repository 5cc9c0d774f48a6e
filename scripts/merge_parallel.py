#!/usr/bin/env python3
# ==============================================================================
# merge_parallel: exact parallel device copies as one instance
# ==============================================================================
"""Merge exact parallel copies of kit devices in a flat extracted netlist into m=N instances.

A group is the same model, the same nets and every parameter equal. A MOS may have its
drain and source exchanged within a group, with ad/as, pd/ps and nrd/nrs exchanged with
them; a MIM's terminals keep their order (top plate first). Each group is written as its
first member's line with m=N; every other line is copied as it stands.
"""
import argparse
import os
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.I)
MIM = re.compile(r"sky130_fd_pr__cap_mim_m3_[12]$", re.I)
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}
PARAMETER = re.compile(r"([a-z_]\w*)=(\S+)$", re.I)


class NetlistError(Exception):
    pass


# --- Reading ------------------------------------------------------------------
def statements(text, path):
    """[(first line number, [physical lines])], a statement and its '+' continuations."""
    found = []
    for n, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not found:
                raise NetlistError(f"{path}:{n}: continuation line with nothing to continue")
            found[-1][1].append(line)
        else:
            found.append((n, [line]))
    return found


def device(words, where):
    """(name, nets, model, {parameter: value}, m) of one X line."""
    nets = [w for w in words[1:] if "=" not in w]
    given = [w for w in words[1:] if "=" in w]
    if len(nets) < 2 or words[1:len(nets) + 1] != nets:
        raise NetlistError(f"{where}: no model after the nets, or a parameter among them")
    model = nets.pop()
    parameters = {}
    for word in given:
        match = PARAMETER.match(word)
        if not match:
            raise NetlistError(f"{where}: unparsed parameter '{word}'")
        key = match.group(1).lower()
        if key in parameters:
            raise NetlistError(f"{where}: parameter {key} given twice")
        parameters[key] = match.group(2)
    multiplier = parameters.pop("m", "1")
    try:
        multiplier = int(multiplier)
    except ValueError:
        raise NetlistError(f"{where}: m={multiplier} is not a whole number") from None
    if MOS.match(model) and len(nets) != 4:
        raise NetlistError(f"{where}: {model} with {len(nets)} nets, not 4")
    if MIM.match(model) and len(nets) != 2:
        raise NetlistError(f"{where}: {model} with {len(nets)} nets, not 2")
    return words[0], nets, model, parameters, multiplier


def group_key(nets, model, parameters, multiplier):
    """Key shared by exact parallel copies; None for a device that is not merged."""
    lower = [n.lower() for n in nets]
    if MIM.match(model):
        return model.lower(), tuple(lower), tuple(sorted(parameters.items())), multiplier
    if not MOS.match(model):
        return None
    drain, gate, source, bulk = lower
    exchanged = {SWAPPED.get(k, k): v for k, v in parameters.items()}
    written = (drain, source, tuple(sorted(parameters.items())))
    reversed_ = (source, drain, tuple(sorted(exchanged.items())))
    return model.lower(), gate, bulk, min(written, reversed_), multiplier


# --- Merging ------------------------------------------------------------------
def merge(text, path="netlist"):
    """(merged text, devices before, devices after)."""
    found = statements(text, path)
    depth, subcircuits, groups, devices = 0, 0, {}, []
    for index, (n, lines) in enumerate(found):
        words = " ".join([lines[0]] + [l[1:] for l in lines[1:]]).split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if depth:
                raise NetlistError(f"{path}:{n}: .subckt inside a .subckt: not a flat netlist")
            depth, subcircuits = 1, subcircuits + 1
        elif head == ".ends":
            if not depth:
                raise NetlistError(f"{path}:{n}: .ends with no .subckt")
            depth = 0
        elif head[0] == "x":
            if not depth:
                raise NetlistError(f"{path}:{n}: device outside the .subckt")
            name, nets, model, parameters, multiplier = device(words, f"{path}:{n}")
            devices.append(index)
            key = group_key(nets, model, parameters, multiplier)
            groups.setdefault(key if key else ("alone", index), []).append(index)
    if subcircuits != 1 or depth:
        raise NetlistError(f"{path}: {subcircuits} .subckt blocks{' (one unclosed)' if depth else ''}, "
                           "a flat netlist has one")
    if not devices:
        raise NetlistError(f"{path}: no device")
    merged, dropped = {}, set()
    for members in groups.values():
        if len(members) < 2:
            continue
        first = found[members[0]][1]
        words = " ".join([first[0]] + [l[1:] for l in first[1:]]).split()
        kept = [w for w in words if not re.match(r"m=", w, re.I)]
        multiplier = device(words, path)[4]
        merged[members[0]] = " ".join(kept + [f"m={multiplier * len(members)}"])
        dropped.update(members[1:])
    out = []
    for index, (_, lines) in enumerate(found):
        if index in dropped:
            continue
        out.extend([merged[index]] if index in merged else lines)
    return "\n".join(out) + "\n", len(devices), len(devices) - len(dropped)


# --- Main ---------------------------------------------------------------------
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("-o", "--output", required=True)
    a = ap.parse_args(argv)
    try:
        with open(a.netlist) as f:
            text, before, after = merge(f.read(), a.netlist)
    except (OSError, UnicodeDecodeError, NetlistError) as e:
        print(f"Error: merge_parallel: {e}", file=sys.stderr)
        return 1
    partial = a.output + ".part"
    with open(partial, "w") as f:
        f.write(text)
    os.replace(partial, a.output)
    print(f"merge_parallel: {before} devices before, {after} after")
    return 0


if __name__ == "__main__":
    sys.exit(main())

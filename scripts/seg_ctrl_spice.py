#!/usr/bin/env python3
# ==============================================================================
# seg_ctrl_spice: Yosys kit-cell netlist to SPICE subcircuit
# ==============================================================================
"""Write a Yosys netlist of kit standard cells as a SPICE subcircuit.

usage: seg_ctrl_spice.py NETLIST.json KIT.spice OUT.spice [--top seg_ctrl]
                         [--ports "VDD VSS CLK ..."] [--cells DIR]

NETLIST.json is Yosys' write_json of the mapped design; KIT.spice is the kit's cell
netlist (sky130_fd_sc_hd.spice). The output holds one .subckt named after the top module,
with ports VDD VSS and then the module's ports in declaration order (a scalar port `clk`
becomes CLK, bit i of a bus `en` becomes EN<i+1>), then a copy of the .subckt of every
cell used: the kit's, or with --cells the one in DIR/CELL.spice (a cell's layout
extraction), whose pins must equal the kit's. Each instance lists its nets in the order of the kit's own .subckt line;
VPWR and VPB go to VDD, VGND and VNB to VSS. An inner net that carries an RTL signal
keeps its name (bit i of a bus as name<i+1>); other inner nets are nN. Where an output
port carries a net that already has a name (another port), a kit buffer drives it: no
0 V jumper is written.
Any unknown cell or pin, a constant on a pin, or a missing file stops the script with a
non-zero exit.
"""
import argparse
import json
import sys

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
BUFFER = ("sky130_fd_sc_hd__buf_2", "A", "X")  # drives an output port that copies a net


class NetlistError(Exception):
    pass


def read_kit(path):
    """Return {cell: (pins, text)} for every .subckt of the kit's SPICE file."""
    cells = {}
    with open(path) as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        if lines[i].lower().startswith(".subckt"):
            head = lines[i].split()
            start = i
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                head += lines[i][1:].split()
            while i < len(lines) and not lines[i].lower().startswith(".ends"):
                i += 1
            if i == len(lines):
                raise NetlistError(f"{path}: .subckt {head[1]} has no .ends")
            pins = [p for p in head[2:] if "=" not in p]
            cells[head[1]] = (pins, "\n".join(lines[start:i + 1]))
        i += 1
    return cells


def read_cells(folder, names, kit):
    """{cell: (pins, text)} from folder/CELL.spice for each cell of names, pins checked."""
    cells = {}
    for name in names:
        path = f"{folder}/{name}.spice"
        found = read_kit(path)
        if name not in found:
            raise NetlistError(f"{path}: no .subckt {name}")
        if name in kit and found[name][0] != kit[name][0]:
            raise NetlistError(f"{path}: pins {' '.join(found[name][0])} differ from the kit's "
                               f"{' '.join(kit[name][0])}")
        cells[name] = found[name]
    return cells


def port_names(name, bits):
    """clk -> [CLK]; a bus en of 4 bits -> [EN1, EN2, EN3, EN4] (bit 0 first)."""
    if len(bits) == 1:
        return [name.upper()]
    return [f"{name.upper()}{i + 1}" for i in range(len(bits))]


def instances(design, kit, top):
    """(instance lines, cells used, ports, module) of module `top` of the Yosys JSON `design`."""
    if top not in design.get("modules", {}):
        raise NetlistError(f"module {top} is not in the netlist")
    mod = design["modules"][top]
    names = {}     # bit id -> net name
    ports = ["VDD", "VSS"]
    buffers = []   # (existing net, output port) pairs that need a kit buffer
    for pname, port in mod["ports"].items():
        for bit, spice_name in zip(port["bits"], port_names(pname, port["bits"])):
            if isinstance(bit, str):
                raise NetlistError(f"port {pname} is tied to constant {bit}")
            if spice_name.upper() in ("VDD", "VSS") or spice_name in ports:
                raise NetlistError(f"port name {spice_name} clashes")
            ports.append(spice_name)
            if bit in names:
                if port["direction"] != "output":
                    raise NetlistError(f"input {spice_name} shares a net with {names[bit]}")
                buffers.append((names[bit], spice_name))
            else:
                names[bit] = spice_name

    # RTL signals inside the block keep their names (bit i of a bus as name<i+1>), so
    # that benches can probe a flop that drives no port and each flop's D
    taken = {p.upper() for p in ports}
    for nname, info in sorted(mod.get("netnames", {}).items()):
        bits = info.get("bits", [])
        if info.get("hide_name", 1):
            continue
        for i, bit in enumerate(bits):
            label = nname if len(bits) == 1 else f"{nname}{i + 1}"
            if isinstance(bit, str) or bit in names or label.upper() in taken:
                continue
            names[bit] = label
            taken.add(label.upper())

    def net(bit):
        if isinstance(bit, str):
            raise NetlistError(f"constant {bit} on a cell pin: map it to a tie cell")
        return names.setdefault(bit, f"n{bit}")

    lines, used = [], []
    for k, (cname, cell) in enumerate(mod["cells"].items(), 1):
        ctype = cell["type"]
        if ctype not in kit:
            raise NetlistError(f"cell {ctype} ({cname}) is not in the kit's SPICE")
        pins, _ = kit[ctype]
        conns = cell["connections"]
        for pin in conns:
            if pin not in pins:
                raise NetlistError(f"{ctype} has no pin {pin}")
            if len(conns[pin]) != 1:
                raise NetlistError(f"{ctype} pin {pin} has {len(conns[pin])} bits")
        inst = f"X{k}_{ctype.split('__')[-1]}"
        nets = []
        for pin in pins:
            if pin in POWER:
                nets.append(POWER[pin])
            elif pin in conns:
                nets.append(net(conns[pin][0]))
            elif design["modules"].get(ctype, {}).get("ports", {}).get(pin, {}) \
                    .get("direction") == "output":
                nets.append(f"nc_{inst}_{pin}")   # an unused output, e.g. conb's HI
            else:
                raise NetlistError(f"{ctype} ({cname}) pin {pin} is not connected")
        lines.append(f"{inst} {' '.join(nets)} {ctype}")
        if ctype not in used:
            used.append(ctype)
    for k, (src, dst) in enumerate(buffers, 1):
        bcell, bin_, bout = BUFFER
        if bcell not in kit:
            raise NetlistError(f"buffer cell {bcell} is not in the kit's SPICE")
        pins, _ = kit[bcell]
        nets = [POWER.get(p) or {bin_: src, bout: dst}.get(p) for p in pins]
        if None in nets:
            raise NetlistError(f"{bcell} has pins other than {bin_} {bout} and power")
        lines.append(f"Xbuf{k} {' '.join(nets)} {bcell}")
        if bcell not in used:
            used.append(bcell)
    return lines, used, ports, mod


def convert(design, kit, top, source="", kit_path="", cells=None):
    """Return (SPICE text, port list) for module `top` of the Yosys JSON `design`.

    cells, if given, is a folder of the cells' own netlists, copied in place of the kit's."""
    lines, used, ports, mod = instances(design, kit, top)
    rtl = mod.get("attributes", {}).get("src", "").split(":")[0] or "(no source noted)"
    copies = read_cells(cells, used, kit) if cells else kit
    if cells:
        origin = [f"* and the layout extraction of each kit cell used ({cells}), copied",
                  f"* after the block, its pins in the kit's order: {kit_path or '(kit)'}"]
    else:
        origin = ["* and the kit's cell netlist, whose .subckt of each cell used is copied",
                  f"* after the block: {kit_path or '(kit)'}"]
    head = [f"* {top}: generated by scripts/seg_ctrl_spice.py; do not edit.",
            f"* From {rtl}, synthesised by Yosys into {source or 'a JSON netlist'},",
            *origin,
            f"* {len(lines)} cell instances.",
            f".subckt {top} {' '.join(ports)}"]
    body = lines + [f".ends {top}", ""]
    return "\n".join(head + body + [copies[c][1] + "\n" for c in sorted(used)]), ports


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("kit")
    ap.add_argument("out")
    ap.add_argument("--top", default="seg_ctrl")
    ap.add_argument("--ports", help="expected port list, in order (checked)")
    ap.add_argument("--cells", help="folder of CELL.spice netlists copied in place of the kit's")
    ap.add_argument("--list", action="store_true", help="print the kit cells used, and stop")
    a = ap.parse_args(argv)
    try:
        with open(a.netlist) as f:
            design = json.load(f)
        kit = read_kit(a.kit)
        if a.list:
            print("\n".join(sorted(instances(design, kit, a.top)[1])))
            return 0
        text, got = convert(design, kit, a.top, a.netlist, a.kit, a.cells)
        if a.ports and got != a.ports.split():
            raise NetlistError(f"ports {' '.join(got)} differ from {a.ports}")
    except (OSError, ValueError, NetlistError) as e:
        print(f"seg_ctrl_spice: {e}", file=sys.stderr)
        return 1
    with open(a.out, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

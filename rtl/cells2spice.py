"""Writes the routed balsa_logic (the stock flow's final netlist, as Yosys JSON of sky130_fd_sc_hd
cells) as a SPICE subcircuit, for the transistor-level wake bench (DR-12).

The netlist is the flow's own (flow/run.sh; results/.../6_final.v read by rtl/flownet.tcl): its
clock tree, port buffers and hold-repair delay cells are in it, so the transistors that wake the
converter are those a chip would have. The flow's Verilog leaves out its physical-only cells; they
are taken from its DEF (6_final.def, COMPONENTS): a cell whose kit .subckt holds no transistor
(fill_*, tapvpwrvgnd_1) is dropped and counted; one whose pins are all supplies and that holds
transistors (decap_*) is kept, on VDDD and VSS; any other cell missing from the Verilog is an
error.

Yosys's write_spice knows no power pins of the kit cells, so each cell is written in the port
order of its .subckt in the kit's sky130_fd_sc_hd.spice, with VPWR and VPB on VDDD and VGND and
VNB on VSS. The subcircuit's ports are VDDD VSS, then the logic's ports in the order of
rtl/balsa_logic.sv (PORTS), buses bit by bit from bit 0 (names like bh_0), as
spice/balsa_pipe.spice instantiates it.

It also writes KITCELLS: the kit's own .subckt text of every cell used (and of buf_2, which the
d_cosim form of the logic uses as its output drivers), so that a deck reads a few cells and not
the whole library (about 1 GB less memory a run).

usage: python3 rtl/cells2spice.py JSON DEF KIT_SPICE OUT KITCELLS
"""
import json
import re
import sys

PORTS = [("clk", 1), ("pd", 1), ("biasok", 1), ("bh", 6), ("bl", 6), ("th", 3), ("dout", 8),
         ("dvalid", 1), ("wake", 1)]
SUPPLIES = ("VPWR", "VPB", "VGND", "VNB")


def kit_ports(path):
    ports = {}
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            ports[words[1]] = words[2:]
    return ports


def kit_bodies(path, names):
    """The kit's .subckt ... .ends text of each named cell, as it stands in the kit's file."""
    out, keep = [], False
    for line in open(path):
        low = line.lower()
        if low.startswith(".subckt"):
            keep = line.split()[1] in names
        if keep:
            out.append(line)
        if low.startswith(".ends"):
            keep = False
    return out


def has_devices(path, name):
    """True when the kit's .subckt of name holds any device line."""
    body = kit_bodies(path, {name})
    if not body:
        sys.exit(f"cells2spice: {name} is not a kit cell")
    return any(l.strip() and l.strip()[0] in "XMxm" for l in body[1:-1])


def def_components(path):
    """{instance: cell} of the DEF's COMPONENTS."""
    text = open(path).read()
    m = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.S | re.M)
    if not m:
        sys.exit(f"cells2spice: no COMPONENTS in {path}")
    comps = {}
    for entry in m.group(1).split(";"):
        w = entry.split()
        if len(w) >= 3 and w[0] == "-":
            comps[w[1]] = w[2]
    return comps


def main(jpath, dpath, kpath, out, kitout):
    module = json.load(open(jpath))["modules"]["balsa_logic"]
    kit = kit_ports(kpath)
    names = {}
    order = []
    for pname, width in PORTS:
        p = module["ports"].get(pname)
        if p is None or len(p["bits"]) != width:
            sys.exit(f"cells2spice: port {pname}[{width}] not in the netlist as in rtl/balsa_logic.sv")
        for i, b in enumerate(p["bits"]):
            nm = pname if width == 1 else f"{pname}_{i}"
            names[b] = nm
            order.append(nm)
    if set(module["ports"]) != {p for p, _ in PORTS}:
        sys.exit(f"cells2spice: the netlist's ports {sorted(module['ports'])} differ from PORTS")
    for nname, n in module["netnames"].items():
        for b in n["bits"]:
            if isinstance(b, int) and b not in names:
                names[b] = f"n{b}"
    cells = []
    for i, (cname, c) in enumerate(sorted(module["cells"].items())):
        ctype = c["type"]
        if ctype not in kit:
            sys.exit(f"cells2spice: {ctype} is not a kit cell")
        pins = {}
        for port in kit[ctype]:
            if port in SUPPLIES:
                continue
            bits = c["connections"].get(port)
            if bits is None:
                # an output left open (conb_1's unused side)
                pins[port] = f"open{i}_{port}"
                continue
            b = bits[0]
            pins[port] = {"0": "VSS", "1": "VDDD"}[b] if isinstance(b, str) else names[b]
        cells.append((ctype, pins))
    # physical-only cells: in the DEF, not in the Verilog
    in_verilog = {re.sub(r"^\\", "", n) for n in module["cells"]}
    dropped, kept = {}, 0
    for inst, ctype in sorted(def_components(dpath).items()):
        if inst.replace("\\", "") in in_verilog:
            continue
        if ctype not in kit:
            sys.exit(f"cells2spice: DEF cell {ctype} ({inst}) is not a kit cell")
        if not has_devices(kpath, ctype):
            dropped[ctype] = dropped.get(ctype, 0) + 1
        elif all(p in SUPPLIES for p in kit[ctype]):
            cells.append((ctype, {}))
            kept += 1
        else:
            sys.exit(f"cells2spice: {inst} ({ctype}) is in the DEF but not in the netlist")
    lines = [
        "* balsa_logic as sky130_fd_sc_hd cells: generated by rtl/cells2spice.py from the stock",
        "* OpenROAD flow's final netlist of rtl/balsa_logic.sv (flow/run.sh); do not edit, run `make logic`.",
        f"* {len(cells)} cells ({kept} supply-only cells with devices kept); dropped, holding no "
        f"transistors: {', '.join(f'{n} {t}' for t, n in sorted(dropped.items())) or 'none'}",
        f".subckt balsa_logic VDDD VSS {' '.join(order)}",
    ]
    for i, (ctype, pins) in enumerate(cells):
        conn = []
        for port in kit[ctype]:
            if port in ("VPWR", "VPB"):
                conn.append("VDDD")
            elif port in ("VGND", "VNB"):
                conn.append("VSS")
            else:
                conn.append(pins[port])
        lines.append(f"X{i} {' '.join(conn)} {ctype}")
    lines.append(".ends balsa_logic")
    open(out, "w").write("\n".join(lines) + "\n")
    used = {t for t, _ in cells} | {"sky130_fd_sc_hd__buf_2"}
    body = kit_bodies(kpath, used)
    found = {l.split()[1] for l in body if l.lower().startswith(".subckt")}
    if found != used:
        sys.exit(f"cells2spice: not found in the kit: {sorted(used - found)}")
    head = ["* sky130_fd_sc_hd cells used by balsa_logic: copied from the kit's sky130_fd_sc_hd.spice",
            "* by rtl/cells2spice.py at build time (build/ only, never committed)."]
    open(kitout, "w").write("\n".join(head) + "\n" + "".join(body))


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    main(*sys.argv[1:6])

#!/usr/bin/env python3
# ==================================================================================================
# json2spice.py
# Yosys JSON netlists of kit cells to SPICE subcircuits
# ==================================================================================================

import argparse
import io
import json
import re
import sys

SUPPLY_PINS = ("VDD", "VSS")


def kit_pin_orders(path):
    # The kit's SPICE pin order (outputs, inputs, VDD, VSS) differs from Liberty's and Verilog's,
    # so it is read from the .subckt lines and every pin is connected by name.
    orders = {}
    with open(path) as f:
        lines = f.read().splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.lower().startswith(".subckt"):
            words = line.split()[1:]
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                words += lines[i][1:].split()
            name, pins = words[0], [w for w in words[1:] if "=" not in w]
            orders[name] = pins
        i += 1
    return orders


def spice_name(text):
    # a node or instance name that ngspice reads as one word
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


# A top module becomes .subckt NAME <ports in declaration order> VDD VSS, a bus bit as
# NAME<index>. An unconnected pin, a pin the kit lacks, an untied constant or an unknown cell stops
# the writer.
def write_module(name, mod, kit, out):
    bit_name = {}  # net bit number -> SPICE node name
    port_list = []
    for pname, port in mod["ports"].items():  # Yosys keeps the declaration order
        bits = port["bits"]
        offset = mod["netnames"].get(pname, {}).get("offset", 0)
        for k, bit in enumerate(bits):
            node = pname if len(bits) == 1 else f"{pname}{k + offset}"
            node = spice_name(node)
            if isinstance(bit, str):
                sys.exit(f"json2spice: port {pname} of {name} is tied to constant {bit}")
            if bit in bit_name:
                sys.exit(f"json2spice: ports {bit_name[bit]} and {node} of {name} are one net "
                         "(insert a buffer in synthesis)")
            bit_name[bit] = node
            port_list.append(node)
    for p in SUPPLY_PINS:
        if p in port_list:
            sys.exit(f"json2spice: {name} already has a port named {p}")

    # internal nets: Yosys's public name, else n<bit>
    for nname, net in sorted(mod["netnames"].items(), key=lambda kv: kv[1]["hide_name"]):
        for k, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in bit_name and not net["hide_name"]:
                suffix = "" if len(net["bits"]) == 1 else str(k)
                bit_name[bit] = spice_name(nname + suffix)

    def node_of(bit):
        if isinstance(bit, str):
            sys.exit(f"json2spice: constant {bit} on a cell pin of {name}: "
                     "the synthesis must tie it with sg13g2_tiehi/tielo")
        return bit_name.setdefault(bit, f"n{bit}")

    # a net on one cell pin and no port is an unused output (Q_N), named nc_<instance>_<pin>
    touches = {}
    for cell in mod["cells"].values():
        for bits in cell["connections"].values():
            for bit in bits:
                touches[bit] = touches.get(bit, 0) + 1

    used = set()
    lines = []
    counts = {}
    for cname, cell in mod["cells"].items():
        ctype = cell["type"]
        if ctype not in kit:
            sys.exit(f"json2spice: cell {cname} of {name} is {ctype}, not a kit SPICE subcircuit")
        pins = kit[ctype]
        conns = cell["connections"]
        extra = set(conns) - set(pins)
        if extra:
            sys.exit(f"json2spice: {ctype} has no pins {sorted(extra)} in the kit's SPICE netlist")
        # instance name: the port net it drives (Xwa_q2), else a count
        base = None
        for pin, bits in conns.items():
            if cell["port_directions"].get(pin) == "output" and len(bits) == 1 \
                    and bit_name.get(bits[0]) in port_list:
                base = bit_name[bits[0]]
                break
        if base is None:
            counts[ctype] = counts.get(ctype, 0) + 1
            base = f"{ctype.replace('sg13g2_', '')}_{counts[ctype]}"
        inst = "X" + base
        while inst in used:
            inst += "_"
        used.add(inst)
        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(pin)
            elif pin in conns:
                bits = conns[pin]
                if len(bits) != 1:
                    sys.exit(f"json2spice: pin {pin} of {cname} is {len(bits)} bits wide")
                if touches.get(bits[0]) == 1 and bits[0] not in bit_name \
                        and cell["port_directions"].get(pin) == "output":
                    bit_name[bits[0]] = f"nc_{base}_{pin}"
                nodes.append(node_of(bits[0]))
            else:
                sys.exit(f"json2spice: pin {pin} of {cname} ({ctype}) is not connected")
        order = port_list.index(base) if base in port_list else len(port_list)
        lines.append((order, inst, f"{inst} {' '.join(nodes)} {ctype}"))

    out.write(f".subckt {name} {' '.join(port_list + list(SUPPLY_PINS))}\n")
    for _, _, line in sorted(lines):  # in port order, then the rest by name
        out.write(line + "\n")
    out.write(f".ends {name}\n\n")
    return port_list, counts_by_type(mod)


def counts_by_type(mod):
    c = {}
    for cell in mod["cells"].values():
        c[cell["type"]] = c.get(cell["type"], 0) + 1
    return c


def main():
    ap = argparse.ArgumentParser(description="Write Yosys JSON netlists of kit-cell logic as SPICE "
                                 "subcircuits for ngspice.")
    ap.add_argument("--kit", required=True, help="the kit's standard-cell SPICE netlist")
    ap.add_argument("--out", required=True)
    ap.add_argument("--note", default="", help="a line for the header (how it was made)")
    ap.add_argument("json", nargs="+")
    args = ap.parse_args()

    kit = kit_pin_orders(args.kit)
    modules = []
    for path in args.json:
        with open(path) as f:
            design = json.load(f)
        tops = [n for n, m in design["modules"].items()
                if m.get("attributes", {}).get("top") in (1, "1", "00000000000000000000000000000001")]
        if len(tops) != 1:
            sys.exit(f"json2spice: {path} must hold exactly one top module, has {tops}")
        modules.append((tops[0], design["modules"][tops[0]]))

    body = io.StringIO()
    summary = []
    for name, mod in modules:
        ports, counts = write_module(name, mod, kit, body)
        cells = ", ".join(f"{n} {t}" for t, n in sorted(counts.items()))
        summary.append(f"*   {name}: {' '.join(ports + list(SUPPLY_PINS))}\n*     cells: {cells}")

    with open(args.out, "w") as out:
        out.write("* Generated by scripts/json2spice.py from Yosys netlists of rtl/rf_ctrl.sv "
                  "(scripts/synth_ctrl.tcl); do not edit.\n")
        if args.note:
            out.write(f"* {args.note}\n")
        out.write("* Kit cells are called with the pin order of the kit's SPICE netlist "
                  "(sg13g2_stdcell.spice), connected by pin name.\n")
        out.write("* Subcircuits and their port order (bus bits LSB first, supplies last):\n")
        out.write("\n".join(summary) + "\n\n")
        out.write(body.getvalue())


if __name__ == "__main__":
    main()

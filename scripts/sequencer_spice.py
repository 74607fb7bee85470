#!/usr/bin/env python3
"""Sequencer SPICE netlist writer"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SUBCKT_PORTS = ["VDDD", "VSS", "CLK", "PD", "SHORT", "VALID"]
TOP_PORTS = {"clk": "CLK", "pd": "PD", "short": "SHORT", "valid": "VALID"}
SUPPLY_PINS = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSS", "VNB": "VSS"}
CELL_PREFIX = "sky130_fd_sc_hd__"
OPEN_OUTPUTS = {"sky130_fd_sc_hd__conb_1": {"HI", "LO"}}


class NetlistError(Exception):
    pass


def kit_port_orders(kit_spice):
    text = Path(kit_spice).read_text()

    # Join continuation lines
    text = re.sub(r"\n\+", " ", text)

    orders = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            orders[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not orders:
        raise NetlistError(f"no subcircuits found in {kit_spice}")
    return orders


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_token(token):
    token = token.strip()
    if not token:
        raise NetlistError("empty net expression")
    if token.startswith("\\"):
        token = token[1:]
    if re.search(r"'[bhdo]", token) or token in ("0", "1"):
        raise NetlistError(f"constant net {token!r}: map constants with hilomap")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*(\[\d+\])?", token):
        raise NetlistError(f"net expression {token!r} cannot be mapped")
    return token


def parse_verilog(path):
    text = strip_comments(Path(path).read_text())

    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"{path}: expected one module, found {len(modules)}")
    name, port_list, body = modules[0]
    if name != "sequencer":
        raise NetlistError(f"{path}: module is {name!r}, expected 'sequencer'")
    ports = [port.strip() for port in port_list.split(",") if port.strip()]
    if sorted(ports) != sorted(TOP_PORTS):
        raise NetlistError(f"{path}: ports {ports} do not match {sorted(TOP_PORTS)}")

    instances = []
    aliases = []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("wire", "input", "output"):
            if "=" in statement:
                raise NetlistError(f"declaration with a value: {statement!r}")
            continue
        if keyword == "assign":
            match = re.fullmatch(r"assign (\S+) = (\S+)", statement)
            if not match:
                raise NetlistError(f"assignment cannot be mapped: {statement!r}")
            aliases.append((net_token(match.group(1)), net_token(match.group(2))))
            continue
        match = re.fullmatch(r"(\S+) (\S+) \((.*)\)", statement)
        if not match:
            raise NetlistError(f"statement cannot be mapped: {statement!r}")
        cell, instance, connections = match.groups()
        pins = {}
        for connection in re.split(r",\s*(?=\.)", connections.strip()):
            pin_match = re.fullmatch(r"\.(\w+)\s*\((.*)\)", connection.strip())
            if not pin_match:
                raise NetlistError(f"{instance}: connection cannot be mapped: {connection!r}")
            pin, net = pin_match.groups()
            if pin in pins:
                raise NetlistError(f"{instance}: pin {pin} connected twice")
            pins[pin] = net_token(net)
        instances.append((cell, instance.lstrip("\\"), pins))
    if not instances:
        raise NetlistError(f"{path}: no cell instances")
    return instances, aliases


def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net.replace("[", "_").replace("]", ""))


def build_net_map(instances, aliases):
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    # Merge assigned nets
    for left, right in aliases:
        root_left, root_right = find(left), find(right)
        if root_left in TOP_PORTS and root_right in TOP_PORTS and root_left != root_right:
            raise NetlistError(f"ports {root_left} and {root_right} are shorted")
        if root_right in TOP_PORTS:
            parent[root_left] = root_right
        else:
            parent[root_right] = root_left

    nets = {net for _, _, pins in instances for net in pins.values()} | set(parent) | set(TOP_PORTS)
    names = {}
    for net in nets:
        root = find(net)
        names[net] = TOP_PORTS[root] if root in TOP_PORTS else "n" + spice_name(root)

    # Check that distinct nets keep distinct names
    by_name = {}
    for net in nets:
        by_name.setdefault(names[net], set()).add(find(net))
    clashes = [name for name, roots in by_name.items() if len(roots) > 1]
    if clashes:
        raise NetlistError(f"net names clash after renaming: {clashes}")
    reserved = set(SUBCKT_PORTS) - set(TOP_PORTS.values())
    if reserved & set(names.values()):
        raise NetlistError("an internal net is named like a supply")
    return names


def write_spice(instances, aliases, orders, output, verilog_path):
    names = build_net_map(instances, aliases)
    lines = [
        "* Sequencer gate-level netlist",
        f"* Generated by scripts/sequencer_spice.py from {verilog_path}. Do not edit.",
        "* The kit's cell subcircuits are not included here.",
        "",
        ".subckt sequencer " + " ".join(SUBCKT_PORTS),
    ]
    used_instances = set()
    for cell, instance, pins in instances:
        if not cell.startswith(CELL_PREFIX) or cell not in orders:
            raise NetlistError(f"{instance}: cell {cell} is not in the kit's SPICE library")
        order = orders[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{instance}: pins {sorted(unknown)} are not ports of {cell}")
        nodes = []
        for port in order:
            if port in SUPPLY_PINS:
                if port in pins:
                    raise NetlistError(f"{instance}: supply pin {port} is connected in the Verilog")
                nodes.append(SUPPLY_PINS[port])
            elif port in pins:
                nodes.append(names[pins[port]])
            elif port in OPEN_OUTPUTS.get(cell, ()):
                nodes.append(f"open_{spice_name(instance)}_{port}")
            else:
                raise NetlistError(f"{instance}: port {port} of {cell} is not connected")
        instance_name = "X" + spice_name(instance)
        if instance_name in used_instances:
            raise NetlistError(f"instance name {instance_name} is used twice")
        used_instances.add(instance_name)
        lines.append(f"{instance_name} {' '.join(nodes)} {cell}")
    lines += [".ends sequencer", ""]

    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="Write the sequencer's SPICE subcircuit from its gate-level Verilog")
    parser.add_argument("--verilog", type=Path, default=ROOT / "build/sequencer/sequencer.v")
    parser.add_argument("--output", type=Path, default=ROOT / "build/cells/sequencer.spice")
    parser.add_argument("--kit-spice", type=Path)
    args = parser.parse_args()

    kit_spice = args.kit_spice
    if kit_spice is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("error: PDK_ROOT is not set and --kit-spice is not given")
        kit_spice = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

    try:
        print(f"reading kit port orders from {kit_spice}")
        orders = kit_port_orders(kit_spice)
        print(f"reading {args.verilog}")
        instances, aliases = parse_verilog(args.verilog)
        try:
            shown = args.verilog.resolve().relative_to(ROOT)
        except ValueError:
            shown = args.verilog
        write_spice(instances, aliases, orders, args.output, shown)
    except (NetlistError, OSError) as error:
        sys.exit(f"error: {error}")
    print(f"wrote {args.output} with {len(instances)} cells")


if __name__ == "__main__":
    main()

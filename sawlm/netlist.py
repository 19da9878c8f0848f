"""Netlist edits for testbenches: a copy of a subcircuit with one device's gate opened to a new pin."""

import re


class NetlistError(ValueError):
    pass


def subckt(netlist, name):
    """Lines of subcircuit `name` in `netlist`, from its .subckt line to its .ends line."""
    lines = netlist.splitlines()
    start = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}\s", line + " ", re.I)]
    if len(start) != 1:
        raise NetlistError(f"{len(start)} definitions of subcircuit {name}, one expected")
    for index in range(start[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[index], re.I):
            return lines[start[0]:index + 1]
        if re.match(r"\.subckt\b", lines[index], re.I):
            break
    raise NetlistError(f"subcircuit {name} has no .ends")


def open_gate(netlist, name, device, new_name):
    """Copy of subcircuit `name` in which the gate of MOS instance `device` goes to a new pin `gate_open`.

    The net that drove the gate is brought out as a pin too, unless it is one already, so a
    testbench can join the two through its injection sources. Returns the copy's text, its pins
    and the net that drove the gate. Instances are written "xNAME drain gate source bulk model ...".
    """
    lines = subckt(netlist, name)
    header = lines[0].split()
    pins = [pin for pin in header[2:] if "=" not in pin and pin.lower() != "params:"]
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [device]]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} instances named {device} in {name}, one expected")
    fields = lines[found[0]].split()
    if len(fields) < 6:
        raise NetlistError(f"{device} has {len(fields) - 1} fields, a MOS instance needs 4 nodes and a model")
    gate = fields[2]
    fields[2] = "gate_open"
    extra = ["gate_open"] if gate in pins else [gate, "gate_open"]
    if "gate_open" in pins or any(line.split()[1:5].count("gate_open") for line in lines[1:-1]):
        raise NetlistError(f"{name} already has a net named gate_open")
    copy = [" ".join([".subckt", new_name] + pins + extra)]
    copy += [" ".join(fields) if index == found[0] else line for index, line in enumerate(lines[1:-1], start=1)]
    copy.append(f".ends {new_name}")
    return "\n".join(copy), pins + extra, gate


def extend_instance(netlist, name, instance, model, nets, new_name, pins=None):
    """Copy of subcircuit `name` whose `instance` becomes `model` with `nets` added to its nodes.

    `pins` (by default `nets`) are added to the copy's own pins.
    """
    lines = subckt(netlist, name)
    header = lines[0].split()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} instances named {instance} in {name}, one expected")
    fields = lines[found[0]].split(";")[0].split()
    # the model is the last field before any parameter
    nodes = [field for field in fields[1:] if "=" not in field]
    parameters = [field for field in fields[1:] if "=" in field]
    if len(nodes) < 2:
        raise NetlistError(f"{instance} names no nodes")
    copy = [" ".join([".subckt", new_name] + header[2:] + list(nets if pins is None else pins))]
    for index, line in enumerate(lines[1:-1], start=1):
        copy.append(" ".join([instance] + nodes[:-1] + list(nets) + [model] + parameters) if index == found[0] else line)
    copy.append(f".ends {new_name}")
    return "\n".join(copy)

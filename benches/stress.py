#!/usr/bin/env python3
"""Worst terminal-pair voltage of every 1.8 V device in a saved transient."""
import os
import pathlib
import sys

import numpy as np

from rawfile import node_range, read_raw

THIN_MODELS = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_hvt",
}
RAIL_MARGIN = 0.2


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_netlist(text):
    """Subcircuits as {name: (ports, instances)} and the top-level instances."""
    subckts = {}
    top = []
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w]
            current = (words[1].lower(), ports, [])
        elif head == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif head.startswith("x"):
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            if len(nodes) < 2:
                raise ValueError(f"unreadable instance: {line}")
            instance = (head, nodes[:-1], nodes[-1])
            (current[2] if current else top).append(instance)
    if current is not None:
        raise ValueError(f".subckt {current[0]} has no .ends")
    return subckts, top


def thin_devices(subckts, top):
    """(path, model, nets) of every 1.8 V device, nets named as ngspice saves them."""
    found = []

    def walk(instances, prefix, mapping):
        for name, nodes, model in instances:
            nets = [mapping.get(node, prefix + node) if node != "0" else "0" for node in nodes]
            path = prefix + name
            if model in THIN_MODELS:
                found.append((path, model, nets))
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(nets):
                    raise ValueError(f"{path}: {len(nets)} nodes for {len(ports)} ports of {model}")
                walk(body, path + ".", dict(zip(ports, nets)))

    walk(top, "", {})
    return found


def device_stress(names, data, devices):
    """(largest voltage, device path, time) of every device, largest first."""
    column = {name: index for index, name in enumerate(names)}
    found = []
    for path, _model, nets in devices:
        columns = []
        for net in nets:
            if net == "0":
                continue
            key = f"v({net})"
            if key not in column:
                raise KeyError(f"{path}: net {net} is not in the raw file")
            columns.append(column[key])
        values = data[:, columns]
        if len(columns) < len(nets):
            values = np.column_stack([values, np.zeros(len(data))])
        spreads = values.max(axis=1) - values.min(axis=1)
        index = int(np.argmax(spreads))
        found.append((float(spreads[index]), path, float(data[index, 0])))
    if not found:
        raise ValueError("no 1.8 V device found")
    return sorted(found, key=lambda item: -item[0])


def worst_stress(names, data, devices):
    """(worst voltage, device path, time) over every device's terminal pairs."""
    return device_stress(names, data, devices)[0]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = "\n".join((folder / name).read_text() for name in ("cells.spice", "run.sp"))
    subckts, top = parse_netlist(netlist)
    devices = thin_devices(subckts, top)
    names, data = read_raw(folder / "stress.raw")
    ranking = device_stress(names, data, devices)
    worst = ranking[0][0]
    avdd = node_range(names, data, "avdd")[0]
    top_low, top_high = node_range(names, data, "xana.top")
    print(f"thin_devices = {len(devices)}")
    for voltage, path, time in ranking[:10]:
        print(f"# {voltage:.3f} V across {path} at {time * 1e9:.2f} ns")
    print(f"max_thin_oxide_v = {worst:.4f}")
    print(f"top_min_v = {top_low:.4f}")
    print(f"top_max_v = {top_high:.4f}")
    print(f"top_margin_vss_v = {top_low + RAIL_MARGIN:.4f}")
    print(f"top_margin_avdd_v = {avdd + RAIL_MARGIN - top_high:.4f}")
    (folder / "stress.raw").unlink()


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"stress: {error}")

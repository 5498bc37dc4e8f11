import pathlib

import numpy as np


def read_raw(path):
    """Names and a (points, variables) array from an ngspice binary raw file."""
    blob = pathlib.Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3:
                raise ValueError(f"{path}: unreadable variable line {line!r}")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data is not a transient")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    if len(names) != count:
        raise ValueError(f"{path}: {len(names)} names for {count} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != count * points:
        raise ValueError(f"{path}: {data.size} values, expected {count * points}")
    return names, data.reshape(points, count)


def node_range(names, data, net):
    key = f"v({net})"
    if key not in names:
        raise KeyError(f"net {net} is not in the raw file")
    values = data[:, names.index(key)]
    return float(values.min()), float(values.max())

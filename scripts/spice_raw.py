"""Reader for ngspice binary raw files of real (transient or dc) analyses."""

import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    with open(path, "rb") as handle:
        blob = handle.read()

    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary section")
    header = blob[:marker].decode("latin-1").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise RawError(f"{path}: unreadable variable line {line!r}")
            names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
            continue
        fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex data is not handled")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header lacks its sizes") from error
    if count != len(names) or count == 0:
        raise RawError(f"{path}: {len(names)} names for {count} variables")

    body = blob[marker + len(b"Binary:\n"):]
    needed = count * points * 8
    if len(body) < needed or points == 0:
        raise RawError(f"{path}: {len(body)} bytes of data, {needed} expected")
    table = np.frombuffer(body[:needed], dtype="<f8").reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def signal(data, name):
    key = name.lower()
    if key not in data:
        raise RawError(f"signal {name} is missing from the raw file")
    return data[key]

"""Readers for the files that the ngspice benches write."""

import re
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def read_wrdata(path, vector_count):
    """Return (scale, values) from a wrdata file of complex vectors.

    wrdata writes three columns a vector (scale, real, imaginary), so a row holds the
    scale once for every vector. values has one column a vector.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")

    width = 3 * vector_count
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} columns, expected {width} "
                f"for {vector_count} complex vectors")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line: {line.strip()[:60]}")
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two data rows")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0])
        raise MeasurementError(f"{path}: NaN or inf in data row {row + 1}")

    # scale columns
    scales = table[:, 0::3]
    scale = scales[:, 0]
    if np.any(np.abs(scales - scale[:, None]) > 1e-9 * np.abs(scale[:, None])):
        raise MeasurementError(f"{path}: scale columns disagree within a row")
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{path}: scale is not strictly increasing (more than one sweep?)")

    values = table[:, 1::3] + 1j * table[:, 2::3]
    return scale, values


def _vector_name(raw_name):
    # ngspice writes a voltage-typed vector env as v(env) and a current as i(ivcc)
    name = raw_name.lower()
    match = re.fullmatch(r"[vi]\((.+)\)", name)
    return match.group(1) if match else name


def read_raw(path):
    """Return {name: array} from an ngspice binary raw file holding one real plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    data = path.read_bytes()

    marker = data.find(b"Binary:\n")
    if marker < 0:
        if b"\nValues:" in data:
            raise MeasurementError(f"{path}: ASCII raw file, write it with set filetype=binary")
        raise MeasurementError(f"{path}: no 'Binary:' line, not an ngspice binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    payload = data[marker + len(b"Binary:\n"):]

    # header
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith(("\t", " ")):
            parts = line.split()
            if len(parts) < 3:
                raise MeasurementError(f"{path}: unparsed variable line: {line.strip()}")
            names.append(_vector_name(parts[1]))
            continue
        in_variables = False
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasurementError(f"{path}: unparsed header line: {line.strip()[:60]}")
        if key == "Variables":
            in_variables = True
        else:
            fields[key] = value.strip()

    try:
        flags = fields["Flags"].split()
        variable_count = int(fields["No. Variables"])
        point_count = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path}: header lacks Flags, No. Variables or No. Points")
    if "complex" in flags:
        raise MeasurementError(f"{path}: complex plot ({fields.get('Plotname', '?')}), expected a real transient")
    if "real" not in flags:
        raise MeasurementError(f"{path}: unknown flags '{fields['Flags']}'")
    if len(names) != variable_count:
        raise MeasurementError(f"{path}: {len(names)} variables listed, header says {variable_count}")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: repeated vector names {names}")

    # values
    expected = 8 * variable_count * point_count
    if len(payload) < expected:
        raise MeasurementError(
            f"{path}: truncated, {len(payload)} bytes of values, expected {expected} "
            f"({point_count} points of {variable_count} vectors)")
    if len(payload) > expected:
        raise MeasurementError(f"{path}: {len(payload) - expected} bytes after the plot (more than one plot?)")
    table = np.frombuffer(payload, dtype="<f8").reshape(point_count, variable_count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}

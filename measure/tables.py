# Simulator output readers

import math
import os
import sys

import numpy


class TableError(ValueError):
    pass


def locate(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not os.path.isabs(name):
        return os.path.join(folder, name)
    return name


def read_waveforms(path, names=()):
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty file")

    # Check the header
    header = lines[0]
    if header[0] != "time":
        raise TableError(f"{path}: first column is {header[0]!r}, not 'time'")
    if len(set(header)) != len(header):
        raise TableError(f"{path}: repeated column name in the header")
    missing = [name for name in names if name not in header]
    if missing:
        raise TableError(f"{path}: missing column {', '.join(missing)}")
    if len(lines) < 2:
        raise TableError(f"{path}: no rows")

    # Parse the rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: value is not finite")
        rows.append(values)

    # Split into columns
    data = numpy.array(rows)
    table = {name: data[:, index] for index, name in enumerate(header)}
    if numpy.any(numpy.diff(table["time"]) <= 0):
        raise TableError(f"{path}: time does not increase")
    return table


def read_record(path):
    record = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue

            # Split one "name = value" line
            fields = line.split()
            if len(fields) != 3 or fields[1] != "=":
                raise TableError(f"{path}:{number}: not a 'name = value' line")
            try:
                value = float(fields[2])
            except ValueError:
                raise TableError(f"{path}:{number}: not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value is not finite")
            record.setdefault(fields[0], []).append(value)

    if not record:
        raise TableError(f"{path}: empty record")
    counts = {len(values) for values in record.values()}
    if len(counts) != 1:
        sizes = ", ".join(f"{name} {len(values)}" for name, values in record.items())
        raise TableError(f"{path}: names differ in count ({sizes})")
    return record


def require(record, names, path="record"):
    missing = [name for name in names if name not in record]
    if missing:
        raise TableError(f"{path}: missing name {', '.join(missing)}")
    extra = [name for name in record if name not in names]
    if extra:
        raise TableError(f"{path}: unexpected name {', '.join(extra)}")


def print_figures(figures):
    for name, value in figures.items():
        # A list prints one line a value, under the same name
        for item in value if isinstance(value, list) else [value]:
            if isinstance(item, int):
                print(f"{name} = {item}")
            else:
                print(f"{name} = {item:.9g}")


def run(program, compute):
    try:
        figures = compute()
    except (OSError, ValueError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)
    print_figures(figures)

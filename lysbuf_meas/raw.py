from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


class Plot:
    def __init__(self, title, name, flags, vectors):
        self.title = title
        self.name = name
        self.flags = flags
        self.vectors = vectors


def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: raw file is missing") from None
    except OSError as error:
        raise RawError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not data.strip():
        raise RawError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(path, data, position)
        plots.append(plot)
        while position < len(data) and data[position:position + 1].isspace():
            position += 1
    return plots


def read_vectors(path, names, plotname=None):
    plots = read_raw(path)
    if plotname is not None:
        plots = [plot for plot in plots if plot.name.lower() == plotname.lower()]
        if not plots:
            raise RawError(f"{path}: no plot named '{plotname}'")
    names = [name.lower() for name in names]
    for plot in plots:
        if all(name in plot.vectors for name in names):
            return {name: plot.vectors[name] for name in names}

    nearest = max(plots, key=lambda plot: sum(name in plot.vectors for name in names))
    missing = [name for name in names if name not in nearest.vectors]
    raise RawError(f"{path}: vector {', '.join(missing)} not found "
                   f"(plot '{nearest.name}' holds {', '.join(nearest.vectors)})")


def _read_plot(path, data, position):
    header = {}
    variables = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: truncated or garbled header, no data section found")
        line = data[position:end].decode("utf-8", errors="replace").strip()
        position = end + 1
        if not line:
            continue
        if line in ("Binary:", "Values:"):
            section = line
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: garbled header line '{line[:40]}'")
        key = key.strip().lower()
        if not header and key != "title":
            raise RawError(f"{path}: garbled header, plot does not start with 'Title:'")
        if key == "variables":
            count = _header_int(path, header, "no. variables")
            for index in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: truncated variable list")
                fields = data[position:end].decode("utf-8", errors="replace").split()
                position = end + 1
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawError(f"{path}: garbled variable line {index}")
                variables.append((fields[1].lower(), fields[2].lower()))
            continue
        header[key] = value.strip()

    if not variables:
        raise RawError(f"{path}: garbled header, no variable list")
    name = header.get("plotname", "")
    flags = header.get("flags", "").lower().split()
    points = _header_int(path, header, "no. points")
    width = 2 if "complex" in flags else 1
    if "complex" not in flags and "real" not in flags:
        raise RawError(f"{path}: garbled header, flags '{header.get('flags', '')}'")

    # DATA
    columns = len(variables) * width
    if section == "Binary:":
        size = points * columns * 8
        chunk = data[position:position + size]
        if len(chunk) < size:
            raise RawError(f"{path}: truncated, plot '{name}' declares {points} points "
                           f"({size} bytes) but only {len(chunk)} bytes follow")
        table = np.frombuffer(chunk, dtype="<f8").reshape(points, columns)
        position += size
    else:
        following = data.find(b"\nTitle:", position)
        stop = len(data) if following < 0 else following + 1
        table = _parse_values(path, name, data[position:stop], points, len(variables), width)
        position = stop

    if not np.isfinite(table).all():
        raise RawError(f"{path}: garbled data, plot '{name}' holds non-finite values")

    vectors = {}
    for index, (vector, kind) in enumerate(variables):
        if width == 2 and kind != "frequency":
            vectors[vector] = table[:, 2 * index] + 1j * table[:, 2 * index + 1]
        else:
            vectors[vector] = table[:, width * index].copy()
    return Plot(header.get("title", ""), name, flags, vectors), position


def _header_int(path, header, key):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: garbled header, '{key}' missing or not a number") from None


def _parse_values(path, name, block, points, count, width):
    tokens = block.decode("utf-8", errors="replace").split()
    expected = points * (count + 1)
    if len(tokens) < expected:
        raise RawError(f"{path}: truncated, plot '{name}' declares {points} points "
                       f"but only {len(tokens) // (count + 1)} are complete")
    if len(tokens) > expected:
        raise RawError(f"{path}: garbled data, plot '{name}' holds more values than its {points} points")

    rows = [tokens[row * (count + 1):(row + 1) * (count + 1)] for row in range(points)]
    try:
        if any(int(row[0]) != index for index, row in enumerate(rows)):
            raise ValueError
        cells = [cell.split(",") for row in rows for cell in row[1:]]
        if any(len(cell) != width for cell in cells):
            raise ValueError
        return np.array(cells, dtype=float).reshape(points, count * width)
    except ValueError:
        raise RawError(f"{path}: garbled data in plot '{name}'") from None

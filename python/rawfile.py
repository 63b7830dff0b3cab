# ==========================================================================
# rawfile.py  ngspice raw file reader
# ==========================================================================
import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """First plot of an ngspice raw file (binary or ASCII), as {name: array}.

    Names are lower case, as ngspice writes them (time, v(x1p), i(vdd)).
    A file whose data are shorter than its header says raises RawFileError.
    """
    with open(path, "rb") as handle:
        content = handle.read()

    header = {}
    names = []
    position = 0
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = content[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = _count(header, "no. variables", path)
            for _ in range(count):
                end = content.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut short")
                fields = content[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()

    variables = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    if len(names) != variables:
        raise RawFileError(f"{path}: {len(names)} names for {variables} variables")
    flags = header.get("flags", "real").lower()
    if "complex" in flags:
        raise RawFileError(f"{path}: complex plots are not read here")

    if line.startswith("Binary:"):
        expected = variables * points * 8
        data = content[position:position + expected]
        if len(data) != expected:
            raise RawFileError(f"{path}: {len(data)} data bytes, header promises {expected}")
        table = np.frombuffer(data, dtype="<f8").reshape(points, variables)
    else:
        tokens = content[position:].decode("ascii", "replace").split()
        values = []
        index = 0
        for _ in range(points):
            if index + variables + 1 > len(tokens):
                raise RawFileError(f"{path}: ASCII data end early")
            values.append([float(t) for t in tokens[index + 1:index + 1 + variables]])
            index += variables + 1
        table = np.array(values)

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: non-finite values")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _count(header, key, path):
    try:
        return int(header[key].split()[0])
    except (KeyError, ValueError, IndexError):
        raise RawFileError(f"{path}: no '{key}' in the header") from None


def sample(waves, name, times):
    """Values of a wave at the given times, by linear interpolation."""
    if name not in waves:
        raise RawFileError(f"no wave named {name}")
    time = waves["time"]
    times = np.asarray(times, dtype=float)
    if times.min() < time[0] or times.max() > time[-1]:
        raise RawFileError(f"sample times {times.min():.3e} to {times.max():.3e} s "
                           f"outside the run, {time[0]:.3e} to {time[-1]:.3e} s")
    return np.interp(times, time, waves[name])

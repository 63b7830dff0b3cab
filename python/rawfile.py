# ==========================================================================
# rawfile.py  ngspice raw file reader and writer
# ==========================================================================
import numpy as np


class RawFileError(ValueError):
    pass


def read(path):
    """First plot of an ngspice raw file (binary or ASCII), as {name: array}.

    Names are lower case, as ngspice writes them (time, v(x1p), i(vdd)).
    A complex plot (ac) gives complex arrays, its frequency included. A
    file whose data are shorter than its header says raises RawFileError.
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
    complex_plot = "complex" in header.get("flags", "real").lower()
    width = 2 if complex_plot else 1

    if line.startswith("Binary:"):
        expected = variables * points * 8 * width
        data = content[position:position + expected]
        if len(data) != expected:
            raise RawFileError(f"{path}: {len(data)} data bytes, header promises {expected}")
        table = np.frombuffer(data, dtype="<f8").reshape(points, variables * width)
        if complex_plot:
            table = table[:, 0::2] + 1j * table[:, 1::2]
    else:
        tokens = content[position:].decode("ascii", "replace").split()
        values = []
        index = 0
        for _ in range(points):
            if index + variables + 1 > len(tokens):
                raise RawFileError(f"{path}: ASCII data end early")
            values.append([_value(t, complex_plot, path) for t in tokens[index + 1:index + 1 + variables]])
            index += variables + 1
        table = np.array(values)

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: non-finite values")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _value(token, complex_plot, path):
    if not complex_plot:
        return float(token)
    real, comma, imaginary = token.partition(",")
    if not comma:
        raise RawFileError(f"{path}: '{token}' is not a complex value")
    return complex(float(real), float(imaginary))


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


def write(path, waves, title="vinca-sigma", plot="Transient Analysis"):
    """A binary ngspice raw file of real waves, the scale (time) first."""
    names = list(waves)
    table = np.column_stack([np.asarray(waves[name], dtype="<f8") for name in names])
    kinds = {"time": "time", "frequency": "frequency"}
    lines = [f"Title: {title}", "Date: none", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    for index, name in enumerate(names):
        kind = kinds.get(name, "current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Binary:")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode("ascii"))
        handle.write(np.ascontiguousarray(table).tobytes())

import numpy

from madix.errors import MeasurementError

_HEADER_KEYS = {"title", "date", "command", "option", "plotname", "flags",
                "no. variables", "no. points"}
_REQUIRED_KEYS = ("flags", "no. variables", "no. points")


def read(path, names=None, plot=None):
    try:
        with open(path, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read raw file ({error.strerror})") from error
    if not content.strip():
        raise MeasurementError(f"{path}: raw file is empty")

    try:
        plots = _parse(content)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None

    if plot is None:
        if len(plots) != 1:
            raise MeasurementError(f"{path}: holds {len(plots)} plots, a plot index is needed")
        plot = 0
    if isinstance(plot, bool) or not isinstance(plot, int) or not 0 <= plot < len(plots):
        raise MeasurementError(f"{path}: no plot {plot!r} among {len(plots)}")
    vectors = plots[plot]

    for name, vector in vectors.items():
        if not numpy.all(numpy.isfinite(vector)):
            raise MeasurementError(f"{path}: non-finite value in {name}")

    if names is None:
        return vectors
    if isinstance(names, str):
        names = [names]
    selected = {}
    for name in names:
        key = name.lower()
        if key not in vectors:
            raise MeasurementError(
                f"{path}: no vector {name}, the file has {', '.join(vectors)}")
        selected[key] = vectors[key]
    return selected


def _parse(content):
    plots = []
    position = 0
    while True:
        header, position = _parse_header(content, position)
        if header["binary"]:
            vectors, position = _parse_binary(content, position, header)
        else:
            vectors, position = _parse_ascii(content, position, header)
        plots.append(vectors)

        # another plot must start with its title line
        rest = content[position:]
        if not rest.strip():
            return plots
        position += len(rest) - len(rest.lstrip())
        if not content.startswith(b"Title:", position):
            raise MeasurementError(
                f"data of plot {len(plots) - 1} runs past its point count")


def _next_line(content, position):
    end = content.find(b"\n", position)
    if end < 0:
        raise MeasurementError("header cut short")
    line = content[position:end].decode("latin-1").rstrip("\r")
    return line, end + 1


def _parse_header(content, position):
    header = {}
    variables = None
    while True:
        line, position = _next_line(content, position)
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if not colon:
            raise MeasurementError(f"garbled header line {line!r}")

        if key in ("binary", "values"):
            binary = key == "binary"
            break
        if key == "variables":
            count = _count(header, "no. variables")
            if count < 1 or value:
                raise MeasurementError(f"garbled variable list ({line!r})")
            variables = []
            for index in range(count):
                line, position = _next_line(content, position)
                variables.append(_parse_variable(line, index, variables))
            continue
        if key not in _HEADER_KEYS:
            raise MeasurementError(f"unknown header line {line!r}")
        if key in header:
            raise MeasurementError(f"repeated header line {line!r}")
        header[key] = value

    for required in _REQUIRED_KEYS:
        if required not in header:
            raise MeasurementError(f"header has no {required!r} line")
    if variables is None:
        raise MeasurementError("header has no variable list")

    flags = header["flags"].lower().split()
    kinds = [flag for flag in flags if flag in ("real", "complex")]
    if len(kinds) != 1 or any(flag not in ("real", "complex", "padded") for flag in flags):
        raise MeasurementError(f"unsupported flags {header['flags']!r}")

    points = _count(header, "no. points")
    if points == 0:
        raise MeasurementError("plot has no points")
    return {
        "binary": binary,
        "complex": kinds[0] == "complex",
        "points": points,
        "variables": variables,
    }, position


def _count(header, key):
    if key not in header:
        raise MeasurementError(f"header has no {key!r} line before the variables")
    try:
        count = int(header[key])
    except ValueError:
        raise MeasurementError(f"garbled {key!r} value {header[key]!r}") from None
    if count < 0:
        raise MeasurementError(f"negative {key!r} value {count}")
    return count


def _parse_variable(line, index, variables):
    fields = line.split()
    if len(fields) < 3 or fields[0] != str(index):
        raise MeasurementError(f"garbled variable line {line!r}")
    name = fields[1].lower()
    if name in variables:
        raise MeasurementError(f"vector {name} listed twice")
    return name


def _parse_binary(content, position, header):
    points = header["points"]
    variables = header["variables"]
    width = 2 if header["complex"] else 1
    size = points * len(variables) * width * 8
    data = content[position:position + size]
    if len(data) < size:
        raise MeasurementError(
            f"binary data cut short: {len(data)} of {size} bytes for {points} points")

    table = numpy.frombuffer(data, dtype="<f8").reshape(points, len(variables), width)
    if header["complex"]:
        table = table[:, :, 0] + 1j * table[:, :, 1]
    else:
        table = table[:, :, 0]
    vectors = {name: table[:, column].copy() for column, name in enumerate(variables)}
    return vectors, position + size


def _parse_ascii(content, position, header):
    points = header["points"]
    variables = header["variables"]
    end = content.find(b"\nTitle:", position)
    end = len(content) if end < 0 else end + 1
    tokens = content[position:end].split()

    columns = len(variables) + 1
    if len(tokens) != points * columns:
        raise MeasurementError(
            f"ascii data holds {len(tokens)} fields, {points} points need {points * columns}")

    rows = [tokens[row * columns:(row + 1) * columns] for row in range(points)]
    for index, row in enumerate(rows):
        if row[0] != str(index).encode():
            raise MeasurementError(f"point {index} is labelled {row[0].decode('latin-1')!r}")

    table = numpy.empty((points, len(variables)), dtype=complex if header["complex"] else float)
    for index, row in enumerate(rows):
        for column, token in enumerate(row[1:]):
            table[index, column] = _number(token, header["complex"])
    vectors = {name: table[:, column].copy() for column, name in enumerate(variables)}
    return vectors, end


def _number(token, is_complex):
    text = token.decode("latin-1")
    try:
        if not is_complex:
            return float(text)
        real, comma, imaginary = text.partition(",")
        if not comma:
            raise ValueError
        return complex(float(real), float(imaginary))
    except ValueError:
        raise MeasurementError(f"{text!r} is not a number") from None

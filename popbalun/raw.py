import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from .checks import MeasurementError, finite_number

DATA_MARKER = re.compile(rb"^(Binary|Values):\n", re.MULTILINE)
VALUE_BYTES = {False: 8, True: 16}


class RawFileError(MeasurementError):
    """An ngspice raw file is truncated or garbled, or lacks a plot or vector."""


@dataclass(frozen=True)
class Plot:
    title: str
    name: str
    vectors: dict  # name to array, scale first

    @property
    def scale(self):
        return next(iter(self.vectors.values()))

    def vector(self, name):
        for vector_name, values in self.vectors.items():
            if vector_name.lower() == name.lower():
                return values
        raise RawFileError(f"plot '{self.name}' has no vector '{name}' (it has {', '.join(self.vectors)})")

    def value_at(self, name, scale_value, tolerance=1e-6):
        return self.vector(name)[point_index(self.scale, scale_value, tolerance)]


def point_index(scale, scale_value, tolerance=1e-6):
    scale_value = finite_number(scale_value, "scale value")
    distance = np.abs(np.asarray(scale) - scale_value)
    index = int(np.argmin(distance))
    if distance[index] > tolerance * max(abs(scale_value), np.finfo(float).tiny):
        raise RawFileError(f"no point at {scale_value:g}; the nearest is {scale[index]:g}")
    return index


def read_raw(path):
    """Every plot of an ngspice raw file, binary or ASCII, in file order."""
    path = Path(path)
    content = path.read_bytes()
    sections = split_sections(content, path)

    # spicelib 1.6.4 loops forever on an ASCII plot that is followed directly
    # by the next one, so it reads a copy with an empty line between plots.
    with tempfile.TemporaryDirectory() as folder:
        copy = Path(folder) / "copy.raw"
        copy.write_bytes(b"\n".join(sections))
        try:
            raw = RawRead(copy, traces_to_read=None, dialect="ngspice", verbose=False)
            plots = [plot_from_spicelib(plot, path) for plot in raw.plots]
        except RawFileError:
            raise
        except Exception as error:
            raise RawFileError(f"{path}: {error}") from error

    return plots


def read_plot(path, name):
    """The one plot whose name begins with name (for example 'ac', 'transient', 'noise spectral')."""
    plots = read_raw(path)
    matches = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
    if len(matches) != 1:
        names = ", ".join(plot.name for plot in plots)
        raise RawFileError(f"{path}: {len(matches)} plots named '{name}' (the file has {names})")
    return matches[0]


# SECTION SCAN

def split_sections(content, path):
    sections = []
    start = 0
    while content[start:].strip():
        end = section_end(content, start, path)
        sections.append(content[start:end])
        start = end
    if not sections:
        raise RawFileError(f"{path}: file is empty")
    return sections


def section_end(content, start, path):
    marker = DATA_MARKER.search(content, start)
    if marker is None:
        raise RawFileError(f"{path}: header at byte {start} has no data section (truncated)")
    try:
        header = content[start:marker.start()].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: header at byte {start} is not text (garbled)") from None
    name, points, variables, is_complex = header_fields(header, path)
    data_start = marker.end()

    if marker.group(1) == b"Binary":
        end = data_start + points * variables * VALUE_BYTES[is_complex]
        if end > len(content):
            raise RawFileError(f"{path}: plot '{name}' is truncated "
                               f"({len(content) - data_start} of {end - data_start} data bytes)")
        return end

    next_title = content.find(b"\nTitle:", data_start)
    end = len(content) if next_title < 0 else next_title + 1
    lines = [line for line in content[data_start:end].splitlines() if line.strip()]
    if len(lines) != points * variables or not content[:end].endswith(b"\n"):
        raise RawFileError(f"{path}: plot '{name}' has {len(lines)} value lines, "
                           f"{points * variables} expected (truncated or garbled)")
    return end


def header_fields(header, path):
    lines = header.splitlines()
    if not lines or not lines[0].startswith("Title:"):
        raise RawFileError(f"{path}: a plot does not begin with 'Title:' (garbled)")
    fields = {}
    for count, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: header line '{line}' is garbled")
        if key == "Variables":
            variable_lines = lines[count + 1:]
            break
        fields[key.strip().lower()] = value.strip()
    else:
        raise RawFileError(f"{path}: header has no 'Variables:' line (garbled)")

    try:
        name = fields["plotname"]
        points = int(fields["no. points"])
        variables = int(fields["no. variables"])
        is_complex = "complex" in fields["flags"].split()
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: a header field is missing or garbled ({error})") from None
    if points < 1 or variables < 1 or len(variable_lines) != variables:
        raise RawFileError(f"{path}: plot '{name}' lists {len(variable_lines)} variables, "
                           f"declares {variables} and {points} points (garbled)")
    return name, points, variables, is_complex


# CONVERSION

def plot_from_spicelib(plot, path):
    name = plot.get_plot_name()
    names = plot.get_trace_names()
    plot.read_trace_data(names)
    vectors = {}
    for vector_name in names:
        values = np.array(plot.get_trace(vector_name).data)
        if values.shape != (plot.nPoints,):
            raise RawFileError(f"{path}: vector '{vector_name}' of plot '{name}' has "
                               f"{values.size} of {plot.nPoints} points")
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: vector '{vector_name}' of plot '{name}' holds NaN or infinity")
        vectors[vector_name] = values

    # ngspice writes the AC frequency as a complex number with an undefined imaginary part
    scale_name = names[0]
    if np.iscomplexobj(vectors[scale_name]):
        vectors[scale_name] = vectors[scale_name].real

    return Plot(title=plot.get_raw_property("Title"), name=name, vectors=vectors)

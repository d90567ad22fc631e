"""Clock-to-output arcs of a kit cell, read from its Liberty file."""
import re

import numpy as np

from elerin import MeasurementError

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
AXES = ("input_net_transition", "total_output_net_capacitance")


class LibertyError(MeasurementError):
    """A Liberty text that lacks the cell, the arc or a table, or does not parse."""


def _groups(text, kind):
    """(argument, body) of each group `kind (argument) { ... }` at the top of text."""
    found = []
    for match in re.finditer(rf"\b{kind}\s*\(\s*\"?([^\")]*)\"?\s*\)\s*\{{", text):
        depth, end = 1, match.end()
        while depth:
            brace = re.compile(r"[{}]").search(text, end)
            if not brace:
                raise LibertyError(f"group {kind} ({match[1]}) is not closed")
            depth += 1 if brace[0] == "{" else -1
            end = brace.end()
        found.append((match[1].strip(), text[match.end():end - 1]))
    return found


def _numbers(body, key):
    match = re.search(rf"\b{key}\s*\(([\s\\]*(?:\"[^\"]*\"[\s,\\]*)+)\)", body)
    if not match:
        raise LibertyError(f"no {key}")
    rows = re.findall(r"\"([^\"]*)\"", match[1])
    try:
        return np.array([[float(value) for value in row.split(",")] for row in rows])
    except ValueError:
        raise LibertyError(f"{key} holds a value that is not a number") from None


def _unit(text, key, pattern, scale):
    match = re.search(rf"\b{key}\s*{pattern}", text)
    if not match:
        raise LibertyError(f"no {key}")
    value, unit = float(match[1] or 1), match[2].lower()
    if unit not in scale:
        raise LibertyError(f"{key} in {unit}, which is not understood")
    return value * scale[unit]


def clock_arc(text, cell, pin, clock, transition, load):
    """Delays and output transitions (s) of the rising-clock arc of one pin at one point.

    transition is the clock's input transition (s) and load the capacitance on the pin (F).
    The tables are interpolated bilinearly inside their grid, and a point outside it fails.
    """
    time_unit = _unit(text, "time_unit", r":\s*\"?([0-9.]*)\s*([a-z]+)\"?", {"ns": 1e-9, "ps": 1e-12})
    load_unit = _unit(text, "capacitive_load_unit", r"\(\s*([0-9.]+)\s*,\s*([a-z]+)\s*\)", {"pf": 1e-12, "ff": 1e-15})
    templates = {}
    for name, body in _groups(text, "lu_table_template"):
        axes = tuple(re.findall(r"\bvariable_[12]\s*:\s*(\w+)", body))
        templates[name] = axes

    cells = [body for name, body in _groups(text, "cell") if name == cell]
    if len(cells) != 1:
        raise LibertyError(f"{len(cells)} cells named {cell}")
    pins = [body for name, body in _groups(cells[0], "pin") if name == pin]
    if len(pins) != 1:
        raise LibertyError(f"{cell} has {len(pins)} pins named {pin}")
    arcs = [body for _, body in _groups(pins[0], "timing")
            if re.search(rf"\brelated_pin\s*:\s*\"?{clock}\"?\s*;", body)
            and re.search(r"\btiming_type\s*:\s*\"?rising_edge\"?\s*;", body)]
    if len(arcs) != 1:
        raise LibertyError(f"{cell} {pin} has {len(arcs)} rising-edge arcs from {clock}")

    point = (transition / time_unit, load / load_unit)
    result = {}
    for table in TABLES:
        found = _groups(arcs[0], table)
        if len(found) != 1:
            raise LibertyError(f"{cell} {pin} has {len(found)} {table} tables")
        template, body = found[0]
        if templates.get(template) != AXES:
            raise LibertyError(f"{table} of {cell} {pin} is not indexed by {' and '.join(AXES)}")
        first, second, values = _numbers(body, "index_1")[0], _numbers(body, "index_2")[0], _numbers(body, "values")
        if values.shape != (len(first), len(second)):
            raise LibertyError(f"{table} of {cell} {pin} has {values.shape} values for a {len(first)} by {len(second)} grid")
        for axis, value in zip((first, second), point):
            if np.any(np.diff(axis) <= 0):
                raise LibertyError(f"{table} of {cell} {pin} has an index that does not rise")
            if not axis[0] * (1 - 1e-9) <= value <= axis[-1] * (1 + 1e-9):
                raise LibertyError(f"{value:g} lies outside the {table} grid of {cell} {pin}, {axis[0]:g} to {axis[-1]:g}")
        column = [np.interp(point[1], second, row) for row in values]
        result[table] = float(np.interp(point[0], first, column)) * time_unit
    return result

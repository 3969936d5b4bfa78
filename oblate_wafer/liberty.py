import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import ArithExpression, NameBitSelection

from . import shipped

TEMPLATE = "clock_slew_by_load"
SIGMA_TYPE = "early_and_late"
CONSTRAINED = ("addr1", "csb1")
CONSTRAINT_TYPES = {"setup": "setup_rising", "hold": "hold_rising"}
SHIFTS = (("dl", "nm"), ("dvthn", "mV"), ("dvthp", "mV"))

MEASURED_KEYS = {"generator", "cell", "shipped", "pins", "views", "study", "plan", "corner", "sigma_die", "levels"}
VIEW_KEYS = {"die", "shifts", "index_1", "index_2", "tables", "arcs", "relative_sigma", "samples", "middle",
             "constraints"}
CONSTRAINT_KEYS = {"pin", "kind", "edge", "seconds", "measured_on"}

# the shipped cell's parts that a view carries, and those that it replaces with measured ones
CELL_ATTRIBUTES = ("interface_timing", "dont_use", "map_only", "dont_touch", "area")
CELL_GROUPS = ("memory", "pg_pin")
PORT_ATTRIBUTES = ("direction", "bus_type", "clock", "max_transition", "max_capacitance", "min_capacitance")
PORT_GROUPS = ("memory_read", "memory_write")
REPLACED = {"capacitance", "timing", "internal_power", "leakage_power", "cell_leakage_power"}
# these name a group, so they are written after the groups as in the shipped file
LATE_ATTRIBUTES = ("default_operating_conditions",)


class LibertyError(ValueError):
    pass


@dataclass(frozen=True)
class ArcKind:
    timing_type: str
    edge: str
    delay: str
    slew: str

    @property
    def tables(self):
        return {f"cell_{self.edge}": self.delay, f"{self.edge}_transition": self.slew}

    @property
    def sigma_tables(self):
        return {f"ocv_sigma_{name}": figure for name, figure in self.tables.items()}


ARCS = {
    "read": ArcKind("falling_edge", "rise", "read_delay", "read_slew"),
    "reset": ArcKind("rising_edge", "fall", "reset_delay", "reset_slew"),
}
FIGURES = tuple(figure for arc in ARCS.values() for figure in arc.tables.values())


@dataclass
class View:
    """A written view read back: index_1 (clock slew) in seconds, index_2 (output load) in farads, each
    arc's tables by their Liberty names in seconds, every input pin's capacitance in farads, and each pin's setup
    and hold as {(pin, kind): (moving edge, seconds)}."""
    path: Path
    library: str
    header: shipped.Header
    index_1: list
    index_2: list
    arcs: dict
    pins: dict
    constraints: dict


def _text(value, what):
    try:
        return shipped._text(value, what)
    except shipped.ShippedError as error:
        raise LibertyError(str(error)) from None


def _number(value, what):
    try:
        return shipped._number(value, what)
    except shipped.ShippedError as error:
        raise LibertyError(str(error)) from None


def _attribute(group, name, where):
    try:
        return shipped._attribute(group, name, where)
    except shipped.ShippedError as error:
        raise LibertyError(str(error)) from None


def _parse(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read it: {error}") from None
    try:
        return parse_liberty(text)
    except LibertyParserError as error:
        # liberty-parser counts lines from 0
        place = f"near line {error.line_num + 1}: {error.e!r}" if hasattr(error, "line_num") else str(error)
        raise LibertyError(f"{path}: not a Liberty library, {place}") from None


def _header(library, path):
    try:
        return shipped.read_header(library)
    except shipped.ShippedError as error:
        raise LibertyError(f"{path}: {error}") from None


def _only_cell(library, where):
    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise LibertyError(f"{where} has {len(cells)} cells, not the one macro")
    return cells[0]


def _name(group):
    if not group.args:
        raise LibertyError(f"a {group.group_name} group has no name")
    argument = group.args[0]
    return str(argument) if isinstance(argument, NameBitSelection) else _text(argument, f"a {group.group_name} name")


# measured input

def _field(mapping, key, where):
    if key not in mapping:
        raise LibertyError(f"{where} has no {key}")
    return mapping[key]


def _known_keys(mapping, keys, where):
    if not isinstance(mapping, dict):
        raise LibertyError(f"{where} is not a mapping: {mapping!r}")
    unknown = sorted(set(mapping) - keys)
    if unknown:
        raise LibertyError(f"{where} has unknown keys {', '.join(unknown)}")


def _measured_number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{what} is not a number: {value!r}")
    return float(value)


def _comment_text(value, what):
    if not isinstance(value, str) or not value.strip() or "*/" in value or "\n" in value:
        raise LibertyError(f"{what} cannot go into a Liberty comment: {value!r}")
    return value


def kit_path_text(path):
    """A kit file as $PDK_ROOT/..., so that no view names the machine's own folders; a file outside the kit by its
    name alone."""
    path = Path(path)
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    try:
        return f"$PDK_ROOT/{path.resolve().relative_to(root.resolve()).as_posix()}"
    except ValueError:
        return path.name


def _index(view, key, where):
    values = _field(view, key, where)
    if not isinstance(values, list) or not values:
        raise LibertyError(f"{where} {key} is not a list of numbers: {values!r}")
    values = [_measured_number(value, f"{where} {key}") for value in values]
    if values[0] < 0 or not all(low < high for low, high in zip(values, values[1:])):
        raise LibertyError(f"{where} {key} is not increasing from zero or more: {values}")
    return values


def _table_seconds(view, figure, shape, where):
    tables = _field(view, "tables", where)
    if not isinstance(tables, dict):
        raise LibertyError(f"{where} tables is not a mapping")
    rows = _field(tables, figure, f"{where} tables")
    if (not isinstance(rows, list) or len(rows) != shape[0]
            or not all(isinstance(row, list) and len(row) == shape[1] for row in rows)):
        raise LibertyError(f"{where} {figure} is not {shape[0]} rows of {shape[1]} values")
    rows = [[_measured_number(value, f"{where} {figure}") for value in row] for row in rows]
    if not all(value > 0 for row in rows for value in row):
        raise LibertyError(f"{where} {figure} holds a value that is not positive")
    return rows


def _arcs(view, where):
    arcs = _field(view, "arcs", where)
    if not isinstance(arcs, list) or any(arc not in ARCS for arc in arcs) or len(set(arcs)) != len(arcs):
        raise LibertyError(f"{where} arcs {arcs!r} are not distinct names among {', '.join(ARCS)}")
    return [name for name in ARCS if name in arcs]


def _relative_sigma(view, arcs, where):
    sigma = _field(view, "relative_sigma", where)
    if sigma is None:
        return None
    _known_keys(sigma, set(FIGURES), f"{where} relative_sigma")
    figures = [figure for arc in arcs for figure in ARCS[arc].tables.values()]
    values = {}
    for figure in figures:
        value = _field(sigma, figure, f"{where} relative_sigma")
        value = _measured_number(value, f"{where} relative_sigma {figure}")
        if not value > 0:
            raise LibertyError(f"{where} relative_sigma {figure} {value} is not positive")
        values[figure] = value
    samples = view.get("samples")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise LibertyError(f"{where} gives relative_sigma from {samples!r} samples, not 2 or more")
    return values


def _input_pins(library, cell):
    """Every input pin of the cell by bit, with the bus or pin group that holds it, in the shipped order."""
    pins = {}
    for port in cell.groups:
        if port.group_name not in ("bus", "pin") or _direction(port) != "input":
            continue
        for pin in _bits(library, port) if port.group_name == "bus" else [_name(port)]:
            pins[pin] = _name(port)
    return pins


def _direction(port):
    direction = _attribute(port, "direction", f"{port.group_name}({_name(port)})")
    direction = None if direction is None else _text(direction, "direction")
    if direction not in ("input", "output"):
        raise LibertyError(f"{port.group_name}({_name(port)}) has direction {direction}, not input or output")
    return direction


def _bit_numbers(library, bus):
    where = f"bus({_name(bus)})"
    bus_type = _attribute(bus, "bus_type", where)
    if bus_type is None:
        raise LibertyError(f"{where} has no bus_type")
    bus_type = _text(bus_type, f"{where} bus_type")
    types = [group for group in library.get_groups("type") if _name(group) == bus_type]
    if len(types) != 1:
        raise LibertyError(f"{where}: type({bus_type}) is defined {len(types)} times")
    ends = []
    for key in ("bit_from", "bit_to"):
        value = _attribute(types[0], key, f"type({bus_type})")
        if isinstance(value, bool) or not isinstance(value, int):
            raise LibertyError(f"type({bus_type}) has {key} {value!r}, not a whole number")
        ends.append(value)
    return range(min(ends), max(ends) + 1)


def _bits(library, bus):
    return [f"{_name(bus)}[{bit}]" for bit in _bit_numbers(library, bus)]


def _pin_capacitances(measured, expected):
    pins = _field(measured, "pins", "the measurement")
    if not isinstance(pins, dict):
        raise LibertyError("the measurement's pins is not a mapping")
    missing = [pin for pin in expected if pin not in pins]
    if missing:
        raise LibertyError(f"no measured capacitance for {len(missing)} input pins: {', '.join(missing)}")
    extra = sorted(set(pins) - set(expected))
    if extra:
        raise LibertyError(f"measured pins that are no input of the cell: {', '.join(extra)}")
    farads = {}
    for pin in expected:
        farads[pin] = _measured_number(pins[pin], f"capacitance of {pin}")
        if not farads[pin] > 0:
            raise LibertyError(f"capacitance of {pin} {farads[pin]} is not positive")
    return farads


def _constraints(view, inputs, where):
    constraints = _field(view, "constraints", where)
    if not isinstance(constraints, list):
        raise LibertyError(f"{where} constraints is not a list")
    found = {}
    for number, constraint in enumerate(constraints):
        place = f"{where} constraint {number}"
        _known_keys(constraint, CONSTRAINT_KEYS, place)
        pin, kind, edge = (_field(constraint, key, place) for key in ("pin", "kind", "edge"))
        if pin not in CONSTRAINED or kind not in CONSTRAINT_TYPES or edge not in shipped.EDGES:
            raise LibertyError(f"{place}: no {kind} constraint on the {edge} edge of {pin} can be written "
                               f"(pins {', '.join(CONSTRAINED)}, kinds {', '.join(CONSTRAINT_TYPES)}, "
                               f"edges {', '.join(shipped.EDGES)})")
        if (pin, kind) in found:
            raise LibertyError(f"{place}: {pin} has a second {kind} constraint")
        measured_on = _field(constraint, "measured_on", place)
        if measured_on != pin and inputs.get(measured_on) != pin:
            raise LibertyError(f"{place}: {pin} was measured on {measured_on!r}, which is none of its bits")
        seconds = _measured_number(_field(constraint, "seconds", place), f"{place} seconds")
        found[pin, kind] = (edge, seconds, measured_on)
    missing = [f"{kind} of {pin}" for pin in CONSTRAINED for kind in CONSTRAINT_TYPES if (pin, kind) not in found]
    if missing:
        raise LibertyError(f"{where}: no measured constraint for {', '.join(missing)}")
    return found


# liberty text

def _number_text(value):
    return f"{value:.6g}"


def _row_text(values, scale):
    return '"' + ", ".join(_number_text(value / scale) for value in values) + '"'


def _attribute_text(attribute):
    # liberty-parser prints an expression in quotes, which would make it a string
    if isinstance(attribute.value, ArithExpression):
        return f"{attribute.name} : {attribute.value.value} ;"
    if isinstance(attribute.value, list):
        return f"{attribute.name} ({', '.join(str(value) for value in attribute.value)}) ;"
    return f"{attribute.name} : {attribute.value} ;"


def _group_lines(group, depth):
    """A group read by liberty-parser, as Liberty lines: its defines, attributes, then its groups."""
    indent = "  " * depth
    lines = [f"{indent}{group.group_name} ({', '.join(str(argument) for argument in group.args)}) {{"]
    lines += [f"{indent}  {define} ;" for define in group.defines]
    lines += [f"{indent}  {_attribute_text(attribute)}" for attribute in group.attributes]
    for child in group.groups:
        lines += _group_lines(child, depth + 1)
    return lines + [f"{indent}}}"]


def _table_lines(name, rows, scale, depth, sigma_type=False):
    indent = "  " * depth
    lines = [f"{indent}{name} ({TEMPLATE}) {{"]
    if sigma_type:
        lines.append(f"{indent}  sigma_type : {SIGMA_TYPE} ;")
    rows = [_row_text(row, scale) for row in rows]
    lines.append(f"{indent}  values ({rows[0]}" + "".join(f", \\\n{indent}          {row}" for row in rows[1:]) + ") ;")
    return lines + [f"{indent}}}"]


def _library_lines(library, name, index_1, index_2):
    kept = [group for group in library.groups if group.group_name not in ("cell", "lu_table_template")]
    early = [attribute for attribute in library.attributes if attribute.name not in LATE_ATTRIBUTES]
    late = [attribute for attribute in library.attributes if attribute.name in LATE_ATTRIBUTES]
    lines = [f"library ({name}) {{"]
    lines += [f"  {define} ;" for define in library.defines]
    lines += [f"  {_attribute_text(attribute)}" for attribute in early]
    for group in kept:
        lines += _group_lines(group, 1)
    lines += [f"  lu_table_template ({TEMPLATE}) {{",
              f"    variable_1 : {shipped.INDEX_VARIABLES['variable_1']} ;",
              f"    variable_2 : {shipped.INDEX_VARIABLES['variable_2']} ;",
              f"    index_1 (\"{', '.join(_number_text(value) for value in index_1)}\") ;",
              f"    index_2 (\"{', '.join(_number_text(value) for value in index_2)}\") ;",
              "  }"]
    lines += [f"  {_attribute_text(attribute)}" for attribute in late]
    return lines


def _kept_attributes(group, names, where):
    for attribute in group.attributes:
        if attribute.name not in names and attribute.name not in REPLACED:
            raise LibertyError(f"the shipped {where} sets {attribute.name}, which a view cannot carry")
    return [attribute for attribute in group.attributes if attribute.name in names]


def _constraint_lines(constraints, pin, time_unit, depth):
    indent = "  " * depth
    lines = []
    for kind, timing_type in CONSTRAINT_TYPES.items():
        edge, seconds, _ = constraints[pin, kind]
        lines += [f"{indent}timing () {{",
                  f"{indent}  related_pin : \"{shipped.RELATED_PIN}\" ;",
                  f"{indent}  timing_type : {timing_type} ;",
                  f"{indent}  {edge}_constraint (scalar) {{",
                  f"{indent}    values (\"{_number_text(seconds / time_unit)}\") ;",
                  f"{indent}  }}",
                  f"{indent}}}"]
    return lines


def _arc_lines(view, arcs, sigma, time_unit, depth):
    indent = "  " * depth
    lines = []
    for name in arcs:
        arc = ARCS[name]
        lines += [f"{indent}timing () {{",
                  f"{indent}  related_pin : \"{shipped.RELATED_PIN}\" ;",
                  f"{indent}  timing_type : {arc.timing_type} ;",
                  f"{indent}  timing_sense : non_unate ;"]
        for table, figure in arc.tables.items():
            lines += _table_lines(table, view[figure], time_unit, depth + 1)
        if sigma is not None:
            for table, figure in arc.sigma_tables.items():
                rows = [[sigma[figure] * value for value in row] for row in view[figure]]
                lines += _table_lines(table, rows, time_unit, depth + 1, sigma_type=True)
        lines.append(f"{indent}}}")
    return lines


def _port_lines(library, port, header, capacitances, constraints, timing):
    kind, name = port.group_name, _name(port)
    where = f"{kind}({name})"
    direction = _direction(port)
    lines = [f"  {kind} ({name}) {{"]
    lines += [f"    {_attribute_text(attribute)}" for attribute in _kept_attributes(port, PORT_ATTRIBUTES, where)]
    for group in port.groups:
        if group.group_name in PORT_GROUPS:
            lines += _group_lines(group, 2)
        elif group.group_name == "pin" and kind == "bus":
            _kept_attributes(group, (), f"pin({_name(group)})")
            if any(child.group_name not in REPLACED for child in group.groups):
                raise LibertyError(f"the shipped pin({_name(group)}) holds groups that a view cannot carry")
        elif group.group_name not in REPLACED:
            raise LibertyError(f"the shipped {where} holds a {group.group_name} group, which a view cannot carry")

    # measured inputs
    if direction == "input" and kind == "bus":
        if name in CONSTRAINED:
            measured_on = sorted({constraints[name, constraint][2] for constraint in CONSTRAINT_TYPES})
            lines.append(f"    /* setup and hold measured on {', '.join(measured_on)} stand for every bit */")
        for bit in _bits(library, port):
            lines.append(f"    pin ({bit}) {{")
            lines.append(f"      capacitance : {_number_text(capacitances[bit] / header.capacitance_unit_f)} ;")
            if name in CONSTRAINED:
                lines += _constraint_lines(constraints, name, header.time_unit_s, 3)
            lines.append("    }")
    elif direction == "input":
        lines.append(f"    capacitance : {_number_text(capacitances[name] / header.capacitance_unit_f)} ;")
        if name in CONSTRAINED:
            lines += _constraint_lines(constraints, name, header.time_unit_s, 2)

    # measured read port
    elif name == shipped.BUS and timing:
        bits = _bit_numbers(library, port)
        lines += [f"    /* one bit of {name} was measured, its arcs stand for all {len(bits)} bits */",
                  f"    pin ({name}[{bits[-1]}:{bits[0]}]) {{"]
        lines += timing
        lines.append("    }")
    return lines + ["  }"]


def write_view(measured, name):
    """The Liberty text of measured view name."""
    if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
        raise LibertyError(f"view name {name!r} is not a plain word")
    _known_keys(measured, MEASURED_KEYS, "the measurement")
    views = _field(measured, "views", "the measurement")
    if not isinstance(views, dict):
        raise LibertyError("the measurement's views is not a mapping")
    view = _field(views, name, "the measurement's views")
    where = f"view {name}"
    _known_keys(view, VIEW_KEYS, where)
    generator = _comment_text(_field(measured, "generator", "the measurement"), "generator")
    die = _comment_text(_field(view, "die", where), f"{where} die")
    shifts = _field(view, "shifts", where)
    if not isinstance(shifts, list) or len(shifts) != len(SHIFTS):
        raise LibertyError(f"{where} shifts {shifts!r} are not {len(SHIFTS)} numbers")
    shifts = [_measured_number(value, f"{where} shifts") for value in shifts]

    # shipped header and cell
    source = Path(_comment_text(_field(measured, "shipped", "the measurement"), "shipped"))
    library = _parse(source)
    header = _header(library, source)
    cell = _only_cell(library, str(source))
    cell_name = _field(measured, "cell", "the measurement")
    if _name(cell) != cell_name:
        raise LibertyError(f"{source} holds cell {_name(cell)}, not {cell_name}")

    # measured figures
    inputs = _input_pins(library, cell)
    capacitances = _pin_capacitances(measured, inputs)
    constraints = _constraints(view, inputs, where)
    index_1, index_2 = _index(view, "index_1", where), _index(view, "index_2", where)
    arcs = _arcs(view, where)
    shape = (len(index_1), len(index_2))
    tables = {figure: _table_seconds(view, figure, shape, where)
              for arc in arcs for figure in ARCS[arc].tables.values()}
    sigma = _relative_sigma(view, arcs, where)

    library_name = f"{cell_name}_{shipped.LIBERTY_CORNER}_{name}_lib"
    shift_text = ", ".join(f"{key} {value:g} {unit}" for (key, unit), value in zip(SHIFTS, shifts))
    lines = ["/* Generated by oblate-wafer, do not edit.",
             f"   command: {generator}",
             f"   view {name} of {cell_name} at die {die}, shifts {shift_text}",
             f"   header and interface read from {kit_path_text(source)}",
             (f"   arcs of port 1: {', '.join(arcs)}"
              + (f", LVF sigma from {view['samples']} Monte Carlo samples" if sigma else "")
              if arcs else "   a pins-only view: it holds no arc"),
             "   port 0's arcs are left out, because no slice of port 0 exists",
             *(["   setup and hold of port 1 (at the index's middle point) and every input pin's capacitance are the",
                "   nominal die's */"] if not any(shifts) else
               ["   setup and hold of port 1 are bisected at this view's die at the index's middle point, and every",
                "   input pin's capacitance is the nominal die's */"])]
    lines += _library_lines(library, library_name, index_1, index_2)

    # cell, written one level in afterwards
    cell_lines = [f"cell ({cell_name}) {{"]
    for group in cell.get_groups("memory"):
        cell_lines += _group_lines(group, 1)
    cell_lines += [f"  {_attribute_text(attribute)}"
                   for attribute in _kept_attributes(cell, CELL_ATTRIBUTES, "cell")]
    for group in cell.get_groups("pg_pin"):
        cell_lines += _group_lines(group, 1)
    timing = _arc_lines(tables, arcs, sigma, header.time_unit_s, 3)
    for group in cell.groups:
        if group.group_name in ("bus", "pin"):
            cell_lines += _port_lines(library, group, header, capacitances, constraints, timing)
        elif group.group_name not in CELL_GROUPS and group.group_name not in REPLACED:
            raise LibertyError(f"the shipped cell holds a {group.group_name} group, which a view cannot carry")
    lines += [f"  {line}" for line in cell_lines] + ["  }", "}"]
    return "\n".join(lines) + "\n"


def write_views(measured, folder):
    """Every view of the measurement as {cell}_{name}.lib in folder; nothing is written when one is refused."""
    views = _field(measured, "views", "the measurement")
    if not isinstance(views, dict) or not views:
        raise LibertyError("the measurement holds no views")
    texts = {name: write_view(measured, name) for name in views}
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        path = folder / f"{measured['cell']}_{name}.lib"
        path.write_text(text)
        paths.append(path)
    return paths


# reader

def _view_index(library, where):
    templates = [group for group in library.get_groups("lu_table_template") if _name(group) == TEMPLATE]
    if len(templates) != 1:
        raise LibertyError(f"{where}: lu_table_template({TEMPLATE}) is defined {len(templates)} times")
    for key, expected in shipped.INDEX_VARIABLES.items():
        variable = _attribute(templates[0], key, f"lu_table_template({TEMPLATE})")
        if variable is None or _text(variable, key) != expected:
            raise LibertyError(f"{where}: lu_table_template({TEMPLATE}) has {key} {variable}, not {expected}")
    indices = []
    for key in ("index_1", "index_2"):
        value = _attribute(templates[0], key, f"lu_table_template({TEMPLATE})")
        if value is None:
            raise LibertyError(f"{where}: lu_table_template({TEMPLATE}) has no {key}")
        try:
            rows = shipped._rows(value, f"lu_table_template({TEMPLATE}) {key}")
        except shipped.ShippedError as error:
            raise LibertyError(f"{where}: {error}") from None
        if len(rows) != 1 or not all(low < high for low, high in zip(rows[0], rows[0][1:])):
            raise LibertyError(f"{where}: lu_table_template({TEMPLATE}) {key} is not one increasing row")
        indices.append(rows[0])
    return indices


def _read_arcs(library, cell, index, time_unit, where):
    buses = [group for group in cell.get_groups("bus") if _name(group) == shipped.BUS]
    if len(buses) != 1:
        raise LibertyError(f"{where}: the cell has {len(buses)} groups bus({shipped.BUS}), not 1")
    timings = [timing for pin in buses[0].get_groups("pin") for timing in pin.get_groups("timing")]
    arcs = {}
    for timing in timings:
        timing_type = _attribute(timing, "timing_type", "a timing group")
        timing_type = None if timing_type is None else _text(timing_type, "timing_type")
        related = _attribute(timing, "related_pin", "a timing group")
        names = [name for name, arc in ARCS.items() if arc.timing_type == timing_type]
        if len(names) != 1 or related is None or _text(related, "related_pin") != shipped.RELATED_PIN:
            raise LibertyError(f"{where}: {shipped.BUS} has a timing group of type {timing_type} from "
                               f"{related}, which is no arc of a view")
        name, arc = names[0], ARCS[names[0]]
        if name in arcs:
            raise LibertyError(f"{where}: {shipped.BUS} has two {name} arcs")
        arc_where = f"{where}: the {name} arc"
        present = [table for table in arc.sigma_tables if timing.get_groups(table)]
        wanted = list(arc.tables) + (list(arc.sigma_tables) if present else [])
        tables = {}
        for table in wanted:
            try:
                own_1, own_2, rows = shipped._table(library, timing, table, arc_where)
            except shipped.ShippedError as error:
                raise LibertyError(str(error)) from None
            if [own_1, own_2] != index:
                raise LibertyError(f"{arc_where} {table} has other indices than lu_table_template({TEMPLATE})")
            if table in arc.sigma_tables:
                sigma_type = _attribute(timing.get_groups(table)[0], "sigma_type", f"{arc_where} {table}")
                if sigma_type is None or _text(sigma_type, "sigma_type") != SIGMA_TYPE:
                    raise LibertyError(f"{arc_where} {table} has sigma_type {sigma_type}, not {SIGMA_TYPE}")
            tables[table] = [[value * time_unit for value in row] for row in rows]
        arcs[name] = tables
    return arcs


def _read_pins(library, cell, capacitance_unit, where):
    pins = {}
    for port in cell.groups:
        if port.group_name not in ("bus", "pin") or _direction(port) != "input":
            continue
        groups = port.get_groups("pin") if port.group_name == "bus" else [port]
        for group in groups:
            value = _attribute(group, "capacitance", f"{where}: pin({_name(group)})")
            if value is None:
                raise LibertyError(f"{where}: pin({_name(group)}) has no capacitance")
            pins[_name(group)] = _number(value, f"{where}: pin({_name(group)}) capacitance") * capacitance_unit
    missing = [pin for pin in _input_pins(library, cell) if pin not in pins]
    if missing:
        raise LibertyError(f"{where}: no capacitance for {', '.join(missing)}")
    return pins


def _read_constraints(cell, time_unit, where):
    kinds = {timing_type: kind for kind, timing_type in CONSTRAINT_TYPES.items()}
    found = {}
    for port in cell.groups:
        if port.group_name not in ("bus", "pin") or _direction(port) != "input":
            continue
        for group in port.get_groups("pin") if port.group_name == "bus" else [port]:
            pin = _name(group)
            for timing in group.get_groups("timing"):
                place = f"{where}: a timing group of pin({pin})"
                timing_type = _attribute(timing, "timing_type", place)
                timing_type = None if timing_type is None else _text(timing_type, "timing_type")
                related = _attribute(timing, "related_pin", place)
                if timing_type not in kinds or related is None or _text(related, "related_pin") != shipped.RELATED_PIN:
                    raise LibertyError(f"{place} is of type {timing_type} from {related}, which is no constraint "
                                       "of a view")
                kind = kinds[timing_type]
                tables = [(edge, table) for edge in shipped.EDGES for table in timing.get_groups(f"{edge}_constraint")]
                if len(tables) != 1:
                    raise LibertyError(f"{place} holds {len(tables)} constraint tables, not 1")
                edge, table = tables[0]
                try:
                    rows = shipped._rows(_attribute(table, "values", place), f"{place} {edge}_constraint values")
                except shipped.ShippedError as error:
                    raise LibertyError(str(error)) from None
                if [len(row) for row in rows] != [1]:
                    raise LibertyError(f"{place} {edge}_constraint is not one value")
                if (pin, kind) in found:
                    raise LibertyError(f"{where}: pin({pin}) has two {kind} constraints")
                found[pin, kind] = (edge, rows[0][0] * time_unit)
    return found


def read_view(path):
    path = Path(path)
    library = _parse(path)
    header = _header(library, path)
    where = str(path)
    index_1, index_2 = _view_index(library, where)
    cell = _only_cell(library, where)
    arcs = _read_arcs(library, cell, [index_1, index_2], header.time_unit_s, where)
    pins = _read_pins(library, cell, header.capacitance_unit_f, where)
    constraints = _read_constraints(cell, header.time_unit_s, where)
    return View(path, _name(library), header, [value * header.time_unit_s for value in index_1],
                [value * header.capacitance_unit_f for value in index_2], arcs, pins, constraints)

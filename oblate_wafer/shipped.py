import math
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString, NameBitSelection, WithUnit

from .kit import KitError, kit_root

LIBERTY_DIR = "libs.ref/sky130_sram_macros/lib"
LIBERTY_CORNER = "TT_1p8V_25C"
BUS = "dout1"
RELATED_PIN = "clk1"
TIMING_TYPE = "falling_edge"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
INDEX_VARIABLES = {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance"}
EDGES = ("rise", "fall")
THRESHOLD_KINDS = ("input", "output", "slew_lower", "slew_upper")
SI_PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
UNIT = re.compile(r"^\s*(\d+(?:\.\d*)?)\s*([a-z]+)\s*$", re.I)


class ShippedError(ValueError):
    pass


def liberty_path(kit, macro):
    path = kit_root(kit) / LIBERTY_DIR / f"{macro}_{LIBERTY_CORNER}.lib"
    if not path.is_file():
        raise KitError(f"macro {macro}: kit {kit} ships no Liberty {path}")
    return path


@dataclass(frozen=True)
class Header:
    time_unit_s: float
    capacitance_unit_f: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate: float
    voltage: float | None
    temperature: float | None

    def threshold_pct(self, kind, edge):
        if kind not in THRESHOLD_KINDS or edge not in EDGES:
            raise ShippedError(f"no threshold {kind} for edge {edge} (kinds {THRESHOLD_KINDS}, edges {EDGES})")
        return getattr(self, f"{kind}_threshold_pct_{edge}")


@dataclass
class ReadArc:
    """The read arc's tables as rows over index_1 (input transition, header time units) by index_2 (load,
    header capacitance units)."""
    header: Header
    bus: str
    related_pin: str
    index_1: list
    index_2: list
    cell_rise: list
    cell_fall: list
    rise_transition: list
    fall_transition: list


@dataclass(frozen=True)
class MiddlePoint:
    slew_s: float
    load_f: float
    cell_rise_s: float
    rise_transition_s: float


def _attribute(group, name, where):
    values = group.get_attributes(name)
    if len(values) > 1:
        raise ShippedError(f"{where} sets {name} {len(values)} times")
    return values[0] if values else None


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ShippedError(f"{what} is not a number: {value!r}")
    return float(value)


def _text(value, what):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, str):
        return value
    raise ShippedError(f"{what} is not a name: {value!r}")


def _scaled(number, unit, base, what):
    unit = unit.lower()
    if not number > 0 or not unit.endswith(base) or unit[:-1] not in SI_PREFIXES:
        raise ShippedError(f"cannot read the {what} {number}{unit}")
    return number * SI_PREFIXES[unit[:-1]]


def _time_unit(library):
    value = _attribute(library, "time_unit", "the library")
    if value is None:
        raise ShippedError("the library has no time_unit")
    if isinstance(value, WithUnit):
        return _scaled(_number(value.value, "time_unit"), value.unit, "s", "time_unit")
    match = UNIT.match(_text(value, "time_unit"))
    if not match:
        raise ShippedError(f"cannot read the time_unit {value}")
    return _scaled(float(match.group(1)), match.group(2), "s", "time_unit")


def _capacitance_unit(library):
    # liberty-parser gives capacitive_load_unit(1, pF) as the list [1, 'pF']
    value = _attribute(library, "capacitive_load_unit", "the library")
    if value is None:
        raise ShippedError("the library has no capacitive_load_unit")
    if not isinstance(value, list) or len(value) != 2:
        raise ShippedError(f"cannot read the capacitive_load_unit {value}")
    number = _number(value[0], "capacitive_load_unit")
    return _scaled(number, _text(value[1], "capacitive_load_unit"), "f", "capacitive_load_unit")


def _operating_conditions(library):
    name = _attribute(library, "default_operating_conditions", "the library")
    if name is None:
        return None, None
    name = _text(name, "default_operating_conditions")
    groups = [group for group in library.get_groups("operating_conditions")
              if group.args and _text(group.args[0], "an operating_conditions name") == name]
    if len(groups) != 1:
        raise ShippedError(f"default_operating_conditions names {name}, defined {len(groups)} times")
    where = f"operating_conditions({name})"
    values = [_attribute(groups[0], key, where) for key in ("voltage", "temperature")]
    return tuple(None if value is None else _number(value, f"{where} {key}")
                 for key, value in zip(("voltage", "temperature"), values))


def read_header(library):
    if library.group_name != "library":
        raise ShippedError(f"the top group is {library.group_name}, not library")
    thresholds = {}
    for kind in THRESHOLD_KINDS:
        for edge in EDGES:
            name = f"{kind}_threshold_pct_{edge}"
            value = _attribute(library, name, "the library")
            if value is None:
                raise ShippedError(f"the library has no {name}")
            thresholds[name] = _number(value, name)
            if not 0 <= thresholds[name] <= 100:
                raise ShippedError(f"{name} {value} is not a percentage")
    for edge in EDGES:
        if not thresholds[f"slew_lower_threshold_pct_{edge}"] < thresholds[f"slew_upper_threshold_pct_{edge}"]:
            raise ShippedError(f"slew_lower_threshold_pct_{edge} is not below slew_upper_threshold_pct_{edge}")
    derate = _attribute(library, "slew_derate_from_library", "the library")
    # Liberty takes slew_derate_from_library as 1.0 when the library does not set it
    derate = 1.0 if derate is None else _number(derate, "slew_derate_from_library")
    if not derate > 0:
        raise ShippedError(f"slew_derate_from_library {derate} is not positive")
    voltage, temperature = _operating_conditions(library)
    return Header(time_unit_s=_time_unit(library), capacitance_unit_f=_capacitance_unit(library), **thresholds,
                  slew_derate=derate, voltage=voltage, temperature=temperature)


def _rows(value, what):
    if not isinstance(value, list) or not value or not all(isinstance(row, EscapedString) for row in value):
        raise ShippedError(f"{what} is not a list of quoted rows: {value!r}")
    rows = []
    for row in value:
        entries = []
        for entry in row.value.replace("\\\n", "").split(","):
            try:
                entries.append(float(entry))
            except ValueError:
                raise ShippedError(f"{what}: cannot read {entry.strip()!r} as a number") from None
            if not math.isfinite(entries[-1]):
                raise ShippedError(f"{what}: {entry.strip()} is not finite")
        rows.append(entries)
    return rows


def _named(group, kind, name):
    return [child for child in group.get_groups(kind)
            if child.args and _text(child.args[0], f"a {kind} name") == name]


def _bus_pin(argument):
    if isinstance(argument, NameBitSelection):
        return argument.name
    name = _text(argument, "a pin name")
    return name.split("[", 1)[0] if "[" in name else None


def _is_read_arc(timing, related_pin):
    timing_type = _attribute(timing, "timing_type", "a timing group")
    related = _attribute(timing, "related_pin", "a timing group")
    return (timing_type is not None and related is not None and _text(timing_type, "timing_type") == TIMING_TYPE
            and related_pin in _text(related, "related_pin").split())


def read_timing(library, bus=BUS, related_pin=RELATED_PIN):
    """The one timing group of pin bus[...] inside bus(bus) from related_pin at TIMING_TYPE."""
    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise ShippedError(f"the library has {len(cells)} cells, not the one macro")
    buses = _named(cells[0], "bus", bus)
    if len(buses) != 1:
        raise ShippedError(f"cell {cells[0].args[0]} has {len(buses)} groups bus({bus}), not 1")
    pins = [pin for pin in buses[0].get_groups("pin") if pin.args and _bus_pin(pin.args[0]) == bus]
    if not pins:
        raise ShippedError(f"bus({bus}) has no pin({bus}[...])")
    arcs = [timing for pin in pins for timing in pin.get_groups("timing") if _is_read_arc(timing, related_pin)]
    if len(arcs) != 1:
        raise ShippedError(f"pin {bus}[...] has {len(arcs)} {TIMING_TYPE} arcs from {related_pin}, not 1")
    return arcs[0]


def _table(library, timing, name, where):
    tables = timing.get_groups(name)
    if len(tables) != 1:
        raise ShippedError(f"{where} has {len(tables)} tables {name}, not 1")
    table = tables[0]
    if not table.args:
        raise ShippedError(f"{where} {name} names no lu_table_template")
    template_name = _text(table.args[0], f"{where} {name} template")
    templates = _named(library, "lu_table_template", template_name)
    if len(templates) != 1:
        raise ShippedError(f"{where} {name}: lu_table_template({template_name}) is defined {len(templates)} times")
    template = templates[0]
    for key, expected in INDEX_VARIABLES.items():
        variable = _attribute(template, key, f"lu_table_template({template_name})")
        if variable is None or _text(variable, key) != expected:
            raise ShippedError(f"lu_table_template({template_name}) has {key} {variable}, not {expected}")
    indices = []
    for key in ("index_1", "index_2"):
        source = table if key in table else template
        value = _attribute(source, key, f"{where} {name}")
        if value is None:
            raise ShippedError(f"{where} {name}: neither it nor lu_table_template({template_name}) gives {key}")
        rows = _rows(value, f"{where} {name} {key}")
        if len(rows) != 1 or not all(low < high for low, high in zip(rows[0], rows[0][1:])):
            raise ShippedError(f"{where} {name} {key} is not one increasing row: {rows}")
        indices.append(rows[0])
    values = _attribute(table, "values", f"{where} {name}")
    if values is None:
        raise ShippedError(f"{where} {name} has no values")
    values = _rows(values, f"{where} {name} values")
    shape = [len(row) for row in values]
    if shape != [len(indices[1])] * len(indices[0]):
        raise ShippedError(f"{where} {name}: rows of {shape} values do not match "
                           f"{len(indices[0])} x {len(indices[1])} indices")
    return indices[0], indices[1], values


def read_arc(library, header, bus=BUS, related_pin=RELATED_PIN):
    timing = read_timing(library, bus, related_pin)
    where = f"the {TIMING_TYPE} arc {related_pin} to {bus}"
    tables = {name: _table(library, timing, name, where) for name in TABLES}
    index_1, index_2, _ = tables[TABLES[0]]
    for name, (own_1, own_2, _) in tables.items():
        if (own_1, own_2) != (index_1, index_2):
            raise ShippedError(f"{where}: {name} has other indices than {TABLES[0]}")
    return ReadArc(header, bus, related_pin, index_1, index_2, **{name: tables[name][2] for name in TABLES})


def middle_point(arc):
    """The middle of each index in SI, and the shipped cell_rise and rise_transition there in seconds."""
    row, column = len(arc.index_1) // 2, len(arc.index_2) // 2
    time, capacitance = arc.header.time_unit_s, arc.header.capacitance_unit_f
    return MiddlePoint(arc.index_1[row] * time, arc.index_2[column] * capacitance,
                       arc.cell_rise[row][column] * time, arc.rise_transition[row][column] * time)


def read(path, bus=BUS, related_pin=RELATED_PIN):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ShippedError(f"{path}: cannot read it: {error}") from None
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        # liberty-parser counts lines from 0
        place = f"near line {error.line_num + 1}: {error.e!r}" if hasattr(error, "line_num") else str(error)
        raise ShippedError(f"{path}: not a Liberty library, {place}") from None
    try:
        header = read_header(library)
        return header, read_arc(library, header, bus, related_pin)
    except ShippedError as error:
        raise ShippedError(f"{path}: {error}") from None


def ramp_time(slew_s, header, edge):
    """0-to-100% time of a straight ramp whose Liberty transition between the slew thresholds is slew_s."""
    lower, upper = header.threshold_pct("slew_lower", edge), header.threshold_pct("slew_upper", edge)
    # Liberty: threshold-to-threshold time = table transition * slew_derate_from_library
    return slew_s * header.slew_derate / ((upper - lower) / 100)


@dataclass(frozen=True)
class Levels:
    input_v: float
    output_v: float
    slew_lower_v: float
    slew_upper_v: float


def threshold_voltages(header, vdd, edge):
    """The header's thresholds of an edge in volts for a supply vdd (Liberty's percentages are of vdd)."""
    if not vdd > 0:
        raise ShippedError(f"supply {vdd} is not positive")
    return Levels(*(header.threshold_pct(kind, edge) / 100 * vdd for kind in THRESHOLD_KINDS))

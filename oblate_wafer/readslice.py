import math
import re
from concurrent.futures import ThreadPoolExecutor
from collections import Counter, defaultdict
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import inject, kit, netlist

MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
MACRO_NETLISTS = "libs.ref/sky130_sram_macros/spice"
ARRAY = "xbank0.xbitcell_array.xbitcell_array"
SUPPLY, GROUND = "vccd1", "vssd1"
PATTERNS = ("opposite", "same")


class SliceError(ValueError):
    pass


def macro_netlist(kit_name, macro=MACRO):
    path = kit.kit_root(kit_name) / MACRO_NETLISTS / f"{macro}.spice"
    if not path.is_file():
        raise kit.KitError(f"kit {kit_name} holds no netlist of macro {macro} ({path})")
    return path


def netlist_text(path, depth=0):
    """The text of a netlist file with its .include lines followed, as signoff's cells file needs."""
    path = Path(path)
    if depth > 16:
        raise SliceError(f"includes nested deeper than 16 at {path}")
    if not path.is_file():
        raise SliceError(f"netlist {path} does not exist")
    parts = []
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        if match:
            included = Path(match.group(1))
            parts.append(netlist_text(included if included.is_absolute() else path.parent / included, depth + 1))
        else:
            parts.append(line)
    return "\n".join(parts)


@dataclass(frozen=True)
class Choice:
    """The read of the slice: row, bit, the data of the two reads and the column's other cells.

    The first read is column 0 of the bit's pair and the second column 1, on one row, so
    a single decode path and wordline serve both reads.
    """
    row: int = 0
    bit: int = 0
    previous: int = 0
    value: int = 1
    pattern: str = "opposite"

    def __post_init__(self):
        if self.pattern not in PATTERNS:
            raise SliceError(f"data pattern {self.pattern} is not one of {', '.join(PATTERNS)}")
        for name in ("previous", "value"):
            if type(getattr(self, name)) is not int or getattr(self, name) not in (0, 1):
                raise SliceError(f"{name} data must be 0 or 1, not {getattr(self, name)}")

    @property
    def columns(self):
        return (2 * self.bit, 2 * self.bit + 1)

    @property
    def other(self):
        """The bit that stands for every bit but the read one: each of them reads the same data alike."""
        return self.bit ^ 1

    def other_of(self, bits):
        """The other bit among the bits that a netlist holds: the read bit's pair, else the least other one."""
        rest = sorted(set(bits) - {self.bit})
        if not rest:
            return -1
        return self.other if self.other in rest else rest[0]

    def addresses(self):
        return (2 * self.row, 2 * self.row + 1)

    def stored(self, row, column):
        """The data of a cell of the bit's columns."""
        first, second = self.columns
        selected = {first: self.previous, second: self.value}[column]
        if row == self.row or self.pattern == "same":
            return selected
        return 1 - selected


def blocks(choice, other=None):
    """Kept blocks of read port 1, as path patterns of the flattened macro; other is the bit that stands for
    every bit but the read one (choice.other by default), or -1 where the read bit is the only one."""
    other = choice.other if other is None else other
    row, bit = choice.row, choice.bit
    columns = "|".join(str(c) for c in choice.columns)
    return [
        ("control", r"xcontrol1\."),
        ("address flops", r"x(row|col)_address1\."),
        ("column decode", r"xbank0\.xcol_address_decoder1\."),
        ("predecode", r"xbank0\.xport_address1\.xrow_decoder\.xpre"),
        ("row decode", rf"xbank0\.xport_address1\.xrow_decoder\.xdec_and_{row}\."),
        ("wordline driver", rf"xbank0\.xport_address1\.xwordline_driver\.xwl_driver_and{row}\."),
        ("replica wordline driver", r"xbank0\.xport_address1\.xrbl_driver\."),
        ("bit columns", rf"{re.escape(ARRAY)}\.xbit_r\d+_c({columns})\."),
        ("dummy cells", rf"xbank0\.xbitcell_array\.xdummy_row_[01]\.xbit_r\d+_c({columns})\."),
        ("replica column", r"xbank0\.xbitcell_array\.xreplica_col_1\."),
        ("precharge", rf"xbank0\.xport_data1\.xprecharge_array1\.xpre_column_({columns}|64)\."),
        ("column mux", rf"xbank0\.xport_data1\.xcolumn_mux_array1\.xxmux({columns})\."),
        ("sense amplifier", rf"xbank0\.xport_data1\.xsense_amp_array1\.xsa_d{bit}\."),
        *((f"other {name}", pattern) for name, pattern in (bit_blocks(other) if other >= 0 else [])),
    ]


def bit_blocks(bit):
    """The blocks of one bit's columns, from the cells to its sense amplifier."""
    columns = f"{2 * bit}|{2 * bit + 1}"
    return [
        ("bit columns", rf"{re.escape(ARRAY)}\.xbit_r\d+_c({columns})\."),
        ("dummy cells", rf"xbank0\.xbitcell_array\.xdummy_row_[01]\.xbit_r\d+_c({columns})\."),
        ("precharge", rf"xbank0\.xport_data1\.xprecharge_array1\.xpre_column_({columns})\."),
        ("column mux", rf"xbank0\.xport_data1\.xcolumn_mux_array1\.xxmux({columns})\."),
        ("sense amplifier", rf"xbank0\.xport_data1\.xsense_amp_array1\.xsa_d{bit}\."),
    ]


ARRAY_COLUMN = re.compile(rf"{re.escape(ARRAY)}\.xbit_r\d+_c(\d+)\.")
SENSE_AMPLIFIER = re.compile(r"xbank0\.xport_data1\.xsense_amp_array1\.xsa_d(\d+)\.")


def _any_bit(path):
    """Whether a device sits in any column's cells, dummy cells, precharge or mux, or in any sense amplifier."""
    return (re.match(rf"{re.escape(ARRAY)}\.xbit_r\d+_c\d+\.", path)
            or re.match(r"xbank0\.xbitcell_array\.xdummy_row_[01]\.xbit_r\d+_c\d+\.", path)
            or re.match(r"xbank0\.xport_data1\.xprecharge_array1\.xpre_column_\d+\.", path)
            or re.match(r"xbank0\.xport_data1\.xcolumn_mux_array1\.xxmux\d+\.", path)
            or SENSE_AMPLIFIER.match(path))


# nets that hold one level through the read, whichever device touches them
def static_rules(choice):
    return STATIC + [(rf"xbank0\.wl_1_(?!{choice.row}$)\d+", "0", "unselected wordlines low")]


STATIC = [
    (rf"{SUPPLY}", "vdd", "supply"),
    (rf"{GROUND}", "0", "ground"),
    (r"xbank0\.(wl_0_\d+|rbl_wl0)", "0", "port 0 idle, its wordlines low"),
    (r"xbank0\.(bl|br)_0_\d+|xbank0\.rbl_(bl|br)_0_\d+", "vdd", "port 0 bitlines precharged"),
]

# cut nets, reached only through load devices
CUT = [
    (r"xbank0\.xbitcell_array\.xreplica_col_0\.xrbc_\d+\.q", "0", "replica cell storage, wired to 0"),
    (r"xbank0\.rbl_bl_1_0|xbank0\.xbitcell_array\.xreplica_col_0\.xrbc_\d+\.[12]", "0",
     "port 1 side of port 0's replica column, discharged by its replica cells at every read"),
    (r"xbank0\.rbl_br_1_0", "vdd", "port 1 side of port 0's replica column, pulled up by its replica cells"),
    (r"xbank0\.xport_address1\.xwordline_driver\.xwl_driver_and\d+\.zb_int", "vdd",
     "unselected rows' driver nand high"),
    (r"xbank0\.xport_address1\.xwordline_driver\.xwl_driver_and\d+\.xwld_nand\.a_n722_276#", "0",
     "unselected rows' driver nand stack, its enabled lower device on"),
    (r"xbank0\.xport_address1\.xrow_decoder\.xdec_and_\d+\.zb_int", "vdd", "unselected rows' decode nand high"),
    (r"xbank0\.xport_address1\.xrow_decoder\.xdec_and_\d+\.xpand[23]_dec_nand\.a_n\d+_\d+#", "0",
     "unselected rows' decode nand stack"),
]


def _level(rules, net):
    for pattern, level, reason in rules:
        if re.fullmatch(pattern, net):
            return level, reason
    return None


@dataclass(frozen=True)
class CellClass:
    """Cells of one block that sit on the same nets and store the same data, written as the first."""
    block: str
    members: tuple
    devices: int

    @property
    def representative(self):
        return self.members[0]


@dataclass
class Slice:
    choice: Choice
    kept: list
    block_of: dict
    loads: list
    ties: dict
    kept_nets: set
    storage: dict
    macro_devices: int
    load_count: Counter = field(default_factory=Counter)
    classes: tuple = ()
    before: tuple = ()
    others: int = 0
    other: int = -1

    @property
    def devices(self):
        return self.kept + self.loads

    def flavours(self):
        return sorted({device.model for device in self.devices})

    def node(self, net):
        """The deck's node of a net: its tied or static level, or its own name."""
        if net in self.ties:
            return self.ties[net]
        found = _level(static_rules(self.choice), net)
        return found[0] if found else node_name(net)


def _data_level(net, choice):
    match = re.search(r"\.xbit_r(\d+)_c(\d+)\.(q|q_bar)$", net)
    row, column, side = int(match.group(1)), int(match.group(2)), match.group(3)
    # cells outside the bit's columns hold 0
    data = choice.stored(row, column) if column in choice.columns else 0
    return "vdd" if (data == 1) == (side == "q") else "0"


def cut(transistors, choice=Choice()):
    """Kept devices of the read path, load devices on kept nets, and the level of every cut net."""
    for device in transistors:
        if device.model not in inject.FLAVOURS:
            raise inject.InjectError(f"transistor flavour {device.model} ({device.path}) "
                                     "is not in the flavour table")
    # a bit is known by its sense amplifier or by a column of the array
    bits = {int(found.group(1)) for device in transistors if (found := SENSE_AMPLIFIER.match(device.path))}
    bits |= {int(found.group(1)) // 2 for device in transistors if (found := ARRAY_COLUMN.match(device.path))}
    others = len(bits - {choice.bit})
    other = choice.other_of(bits)
    patterns = [(name, re.compile(pattern)) for name, pattern in blocks(choice, other)]
    kept, block_of = [], {}
    for device in transistors:
        for name, pattern in patterns:
            if pattern.match(device.path):
                # the other bit's devices carry every other bit's
                kept.append(replace(device, m=device.m * others) if name.startswith("other ") else device)
                block_of[device.path] = name
                break
    if not kept:
        raise SliceError("no device of the read path is in the netlist")
    missing = sorted({name for name, _ in patterns} - set(block_of.values()))
    if missing:
        raise SliceError(f"the netlist holds no device of block {', '.join(missing)}")

    rules = static_rules(choice)

    def static(net):
        return _level(rules, net)

    kept_nets = {net for device in kept for net in device.nets if static(net) is None}
    kept_paths = set(block_of)
    loads, load_count = [], Counter()
    for device in transistors:
        if device.path in kept_paths or _any_bit(device.path):
            continue
        touched = [net for net in device.nets if net in kept_nets]
        if touched:
            loads.append(device)
            load_count.update(set(touched))

    ties, unknown = {}, set()
    for device in kept + loads:
        for net in device.nets:
            if net in kept_nets or net in ties:
                continue
            found = static(net) or _level(CUT, net)
            if found is None:
                unknown.add(net)
                continue
            level = found[0]
            ties[net] = _data_level(net, choice) if level == "data" else level
    if unknown:
        raise SliceError(f"no read-time level for cut net {', '.join(sorted(unknown)[:5])}"
                         f"{' and others' if len(unknown) > 5 else ''}")

    storage = {}
    for net in kept_nets:
        if re.search(r"\.xbit_r\d+_c\d+\.(q|q_bar)$", net) and net.startswith(ARRAY):
            storage[net] = _data_level(net, choice)
    return Slice(choice, kept, block_of, loads, ties, kept_nets, storage, len(transistors), load_count,
                 others=others, other=other)


# blocks whose cells repeat in one context
MERGED_BLOCKS = ("bit columns", "dummy cells", "replica column", "other bit columns", "other dummy cells")


def cell_of(path):
    return path.rsplit(".", 1)[0]


def _natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def _signature(piece, cell, devices):
    """What a cell's devices connect to: inner nets by local name and stored level, outer nets by node."""
    def key(net):
        if net.startswith(f"{cell}."):
            return ("inner", net[len(cell) + 1:], piece.storage.get(net))
        return ("outer", piece.node(net))
    return tuple(sorted((device.path[len(cell) + 1:], device.model, device.w_um, device.l_um, device.m,
                         tuple(key(net) for net in device.nets)) for device in devices))


def _cells(piece):
    cells = defaultdict(list)
    for device in piece.kept:
        if piece.block_of[device.path] in MERGED_BLOCKS:
            cells[cell_of(device.path)].append(device)
    return cells


def cell_classes(piece):
    """Classes of two or more cells of one block whose devices sit on the same nets with the same data."""
    cells = _cells(piece)
    groups = defaultdict(list)
    for cell, devices in cells.items():
        groups[(piece.block_of[devices[0].path], _signature(piece, cell, devices))].append(cell)
    classes = [CellClass(block, tuple(sorted(members, key=_natural)), len(cells[members[0]]))
               for (block, _), members in groups.items() if len(members) > 1]
    return sorted(classes, key=lambda found: _natural(found.representative))


def merge(piece, classes=None):
    """The slice with each cell class written as one cell of m times its size, and equal loads summed.

    A class whose members no longer sit on the representative's nets stops with its name.
    """
    if piece.classes:
        raise SliceError("the slice is merged already")
    classes = cell_classes(piece) if classes is None else classes
    cells = _cells(piece)
    size, dropped = {}, set()
    for found in classes:
        if found.representative not in cells:
            raise SliceError(f"cell class {found.representative}: no such cell in the slice")
        reference = _signature(piece, found.representative, cells[found.representative])
        for member in found.members[1:]:
            if member not in cells or _signature(piece, member, cells[member]) != reference:
                raise SliceError(f"cell class {found.representative}: member {member} does not sit on the "
                                 "representative's nets with its data")
            if member in dropped or member in size:
                raise SliceError(f"cell class {found.representative}: member {member} is in two classes")
            dropped.add(member)
        size[found.representative] = len(found.members)

    kept = []
    for device in piece.kept:
        cell = cell_of(device.path)
        if cell in dropped:
            continue
        kept.append(replace(device, m=device.m * size[cell]) if cell in size else device)
    gone = {net for device in piece.kept if cell_of(device.path) in dropped for net in device.nets
            if net.startswith(f"{cell_of(device.path)}.")}
    for device in kept + piece.loads:
        touched = gone.intersection(device.nets)
        if touched:
            raise SliceError(f"{device.path} touches {sorted(touched)[0]}, an inner net of a merged cell")

    # load devices on the same nodes with one flavour and geometry
    groups = {}
    for device in piece.loads:
        key = (device.model, device.w_um, device.l_um, tuple(piece.node(net) for net in device.nets))
        if key in groups:
            groups[key] = replace(groups[key], m=groups[key].m + device.m)
        else:
            groups[key] = device
    return replace(piece, kept=kept, loads=list(groups.values()), kept_nets=piece.kept_nets - gone,
                   storage={net: level for net, level in piece.storage.items() if net not in gone},
                   classes=tuple(classes), before=(len(piece.kept), len(piece.loads)))


def report(piece):
    """Kept devices by flavour and block, load devices on each kept net, and the count against the macro's."""
    lines = [f"read-path slice of {MACRO}, read port 1, row {piece.choice.row}, bit {piece.choice.bit}, "
             f"data pattern {piece.choice.pattern}", ""]
    total = len(piece.kept) + len(piece.loads)
    lines.append(f"devices: {len(piece.kept)} kept, {len(piece.loads)} load, {total} in all, "
                 f"against {piece.macro_devices} in the macro ({100 * total / piece.macro_devices:.2f}%)")
    if piece.others:
        lines.append(f"other bit: bit {piece.other} stands for every bit but the read one ({piece.others}), "
                     f"its devices with m times {piece.others}")
    lines += ["", "kept devices by block and flavour"]
    by_block = defaultdict(Counter)
    for device in piece.kept:
        by_block[piece.block_of[device.path]][device.model.removeprefix("sky130_fd_pr__")] += 1
    for block, _ in blocks(piece.choice, piece.other):
        counts = by_block[block]
        detail = ", ".join(f"{flavour} {count}" for flavour, count in sorted(counts.items()))
        lines.append(f"  {block:24s} {sum(counts.values()):6d}  {detail}")
    flavours = Counter(device.model.removeprefix("sky130_fd_pr__") for device in piece.devices)
    lines += ["", "every device by flavour (kept and load)"]
    lines += [f"  {flavour:24s} {count:6d}" for flavour, count in sorted(flavours.items())]
    lines += ["", "load devices on each kept net that carries any"]
    for net, count in sorted(piece.load_count.items(), key=lambda item: (-item[1], item[0])):
        lines.append(f"  {net:72s} {count:6d}")
    lines += ["", "cut nets by level"]
    levels = Counter(piece.ties.values())
    lines += [f"  {level:4s} {count:6d}" for level, count in sorted(levels.items())]
    if piece.before:
        kept, loads = piece.before
        lines += ["", f"merge: {kept} kept devices to {len(piece.kept)}, {loads} load devices to {len(piece.loads)}, "
                  f"{kept + loads} in all to {total}", "", "cell classes (block, representative, cells, devices "
                  "a cell, devices before and after)"]
        for found in piece.classes:
            count = len(found.members)
            lines.append(f"  {found.block:16s} {found.representative:56s} {count:4d} {found.devices:3d} "
                         f"{count * found.devices:6d} {found.devices:4d}")
    return "\n".join(lines) + "\n"


def node_name(net):
    return re.sub(r"[^a-z0-9_]", "_", net.lower())


def instance_name(path):
    """Kit transistors are subcircuits, so every instance name must start with x."""
    name = node_name(path)
    return name if name.startswith("x") else f"x{name}"


@dataclass(frozen=True)
class Timing:
    """Clock of the reads: rising edges at start, start + period and so on, high phase first.

    step is the transient's largest step, written in the tran line. levels holds (node, volts) pairs that
    the first read of the opposite data leaves at the second cycle's rising edge less start: with them a
    deck runs the measured read alone from those levels, without them it runs both reads.
    """
    start: float = 0.3e-9
    high: float = 5e-9
    low: float = 5e-9
    tail: float = 5e-9
    release: float = 0.1e-9
    step: float = 20e-12
    levels: tuple = field(default=(), repr=False)

    @property
    def reads(self):
        return 1 if self.levels else 2

    def edges(self):
        edges = [self.start]
        for k in range(2 * self.reads):
            edges.append(edges[-1] + (self.high if k % 2 == 0 else self.low))
        return edges

    @property
    def capture(self):
        """The time of a two-read deck whose levels a one-read deck starts from."""
        if self.levels:
            raise SliceError("a one-read deck leaves no levels of a first read")
        return self.edges()[2] - self.start

    @property
    def stop(self):
        return self.edges()[-1] + self.tail


@dataclass(frozen=True)
class Point:
    """Clock slew (Liberty transition) and output load, in seconds and farads."""
    slew_s: float
    load_f: float


def injected_devices(piece):
    """The slice's devices as injection devices, kept ones first, with a copy of the read cell."""
    choice = piece.choice
    cell = f"{ARRAY}.xbit_r{choice.row}_c{choice.columns[1]}."
    devices = [inject.Device(device.path, device.path, inject.FLAVOURS[device.model], device.w_um,
                             device.l_um, device.nets[1], device.m) for device in piece.devices]
    copies = [inject.Device(f"copy.{device.path}", device.path, inject.FLAVOURS[device.model], device.w_um,
                            device.l_um, device.nets[1], device.m)
              for device in piece.kept if device.path.startswith(cell)]
    if len(copies) != 16:
        raise SliceError(f"the read cell {cell} holds {len(copies)} devices, 16 expected")
    return devices, copies


@dataclass
class SliceDeck:
    text: str
    name: str
    probes: dict
    expected: list
    dl_m: float
    value: int
    copy_device: object


def _copy_net(net, choice, cell):
    row, column = choice.row, choice.columns[1]
    mapping = {f"xbank0.wl_1_{row}": "vdd", f"xbank0.bl_1_{column}": "bl_copy", f"xbank0.br_1_{column}": "br_copy",
               f"{cell}q": "copy_q", f"{cell}q_bar": "copy_q_bar"}
    return mapping.get(net)


def clock_wave(point, header, timing, vdd):
    """clk1 as a PWL wave of straight ramps whose Liberty transition is the point's clock slew."""
    from . import shipped
    ramp = shipped.ramp_time(point.slew_s, header, "rise")
    fall_ramp = shipped.ramp_time(point.slew_s, header, "fall")
    clock = ["0 0"]
    for k, edge in enumerate(timing.edges()):
        low, high = (0, vdd) if k % 2 == 0 else (vdd, 0)
        width = ramp if k % 2 == 0 else fall_ramp
        clock += [f"{edge - width / 2:.6e} {low:g}", f"{edge + width / 2:.6e} {high:g}"]
    return " ".join(clock), ramp


def address_waves(choice, timing, vdd):
    """Each address bit of port 1: the first read's value, then the second's from the middle of the first low phase.

    A one-read deck starts after that change, so its bits hold the second read's value.
    """
    change = timing.edges()[1] + timing.low / 2
    first, second = choice.addresses()
    waves = []
    for bit in range(8):
        a, b = (first >> bit) & 1, (second >> bit) & 1
        if timing.reads == 1:
            waves.append((bit, f"0 {b * vdd:g}"))
        else:
            waves.append((bit, f"0 {a * vdd:g} {change:.6e} {a * vdd:g} {change + 20e-12:.6e} {b * vdd:g}"))
    return waves


def level_nodes(piece):
    """The deck's nodes whose levels a first read leaves: every node but the rails, the driven inputs and the
    storage nodes, which the deck sets itself."""
    driven = {node_name("clk1"), node_name("csb1"), *(node_name(f"addr1[{bit}]") for bit in range(8))}
    storage = {node_name(net) for net in piece.storage}
    nodes = {piece.node(net) for device in piece.devices for net in device.nets}
    return sorted(nodes - {"vdd", "0"} - driven - storage)


def levels_from(piece, values):
    """The levels that a two-read deck with capture measured, as Timing.levels takes them."""
    nodes = level_nodes(piece)
    missing = [f"level_{k}" for k in range(len(nodes)) if f"level_{k}" not in values]
    if missing:
        raise SliceError(f"the two-read deck measured no {missing[0]} and {len(missing) - 1} more levels")
    return tuple((node, values[f"level_{k}"]) for k, node in enumerate(nodes))


def initial_conditions(piece, levels, vdd):
    """The .ic lines of a one-read deck, one node each; a missing, unknown or garbled level stops."""
    nodes = level_nodes(piece)
    given = {}
    for item in levels:
        if not (isinstance(item, tuple) and len(item) == 2 and isinstance(item[0], str)):
            raise SliceError(f"a level must be a (node, volts) pair, not {item!r}")
        node, value = item
        if node in given:
            raise SliceError(f"node {node} has two levels")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or not -0.5 <= value <= vdd + 0.5:
            raise SliceError(f"the level of node {node} is {value!r}, not a voltage within 0.5 V of the rails")
        given[node] = float(value)
    unknown = sorted(set(given) - set(nodes))
    if unknown:
        raise SliceError(f"a level is given for {unknown[0]}, which the slice lacks")
    missing = [node for node in nodes if node not in given]
    if missing:
        raise SliceError(f"no level for node {missing[0]} and {len(missing) - 1} more")
    return [f".ic v({node})={given[node]:.9e}" for node in nodes]


def geometries(piece):
    return sorted({(device.model, device.w_um, device.l_um) for device in piece.devices})


def slice_deck(piece, context, dl_nm, offsets, point, header, timing=Timing(), label="nominal", name="slice",
               global_models=False, stimulus=None, arcs=True, spread=0, path=None, capture=False):
    """One slice sample: the read (after a first read of the opposite data, or from the levels that such a read
    leaves, which timing holds), the read and reset arcs, read current and readback.

    offsets: {device path: volts} for every device and its copy; a missing one stops.
    global_models writes the kit's cards at global scope for the slice's geometries.
    stimulus: PWL waves of addr1[b] or csb1 in place of the read's own; arcs=False measures
    only the highest dout1 of the second read, for a read that may return the wrong word.
    spread: the gate source of up to this many devices of each flavour is read back too.
    path: a PathStage, whose lines take the place of the load capacitor and of the sources of the
    address bits that it drives, and whose measures follow the slice's own.
    capture: a two-read deck also prints the level of every node at timing.capture as level_k.
    """
    if timing.levels and (path is not None or capture):
        raise SliceError("a timed path and a capture of levels need both reads")
    from . import globalmodels
    library = globalmodels.library(context.header, geometries(piece), dl_nm) if global_models else None
    from . import shipped
    choice = piece.choice
    by_path = {device.path: device for device in piece.devices}
    devices, copies = injected_devices(piece)
    missing = [device.path for device in devices + copies if device.path not in offsets]
    if missing:
        raise SliceError(f"no threshold offset for {missing[0]} and {len(missing) - 1} more")
    cell = f"{ARRAY}.xbit_r{choice.row}_c{choice.columns[1]}."
    statics = static_rules(choice)
    node = piece.node

    lines = []
    for device in devices + copies:
        original = by_path[device.path.removeprefix("copy.")]
        if device.path.startswith("copy."):
            nets = []
            for net in original.nets:
                mapped = _copy_net(net, choice, cell)
                nets.append(mapped if mapped else node(net) if net in piece.ties or _level(statics, net) else None)
            if None in nets:
                raise SliceError(f"the read cell's copy has no level for a net of {original.path}")
        else:
            nets = [node(net) for net in original.nets]
        instance = instance_name(device.path)
        inner = f"g_{instance}"
        dvt = offsets[device.path]
        sign = -1.0 if device.flavour.polarity == "n" else 1.0
        if library is None:
            subcircuit = inject.CARD_COPY if device.flavour.knob == "card" else device.flavour.model
            lines.append(f"{instance} {nets[0]} {inner} {nets[2]} {nets[3]} {subcircuit} "
                         f"w={device.w_um:g} l={device.l_um:g} m={device.m}")
        else:
            lines.append(library.device(instance, nets[0], inner, nets[2], nets[3], device.flavour.model,
                                        device.w_um, device.l_um, device.m))
        lines.append(f"v{instance} {inner} {nets[1]} {sign * dvt:.9e}")

    # readback: one device of each flavour and one gate source of each polarity
    readback, probes, seen, polarities = [], {}, set(), set()

    def gate_probe(device, figure):
        instance = instance_name(device.path)
        gate = node(by_path[device.path].nets[1])
        # the source is a constant, so its first time point serves
        vector = f"v(g_{instance})[0]" if gate == "0" else f"v(g_{instance})[0]-v({gate})[0]"
        readback.append(f"let {figure} = {vector}")
        readback.append(f"print {figure}")
        dvt = offsets[device.path]
        probes[figure] = ("gate", -dvt if device.flavour.polarity == "n" else dvt)
    for device in devices:
        flavour = device.flavour
        instance = instance_name(device.path)
        if flavour.key not in seen:
            seen.add(flavour.key)
            if flavour.readback == "leff":
                figure = f"rb_leff_{flavour.key}"
                vector = (f"@m.{instance}.m{flavour.model}[leff]" if library is None
                          else library.leff_vector(instance))
                readback.append(f"let {figure} = {vector}")
                readback.append(f"print {figure}")
            else:
                figure = f"rb_lint_{flavour.key}"
                readback.append(f"echo ow_showmod {figure} lint")
                readback.append(f"showmod m.{instance}.m{flavour.model} : lint" if library is None
                                else library.lint_command(instance))
            probes[figure] = (flavour.readback, None)
        if flavour.polarity not in polarities:
            polarities.add(flavour.polarity)
            gate_probe(device, f"rb_vg_{flavour.polarity}")

    # readback of each device's own draw, the first devices of each flavour by path
    for key in sorted({device.flavour.key for device in devices}) if spread else ():
        chosen = sorted((device for device in devices if device.flavour.key == key), key=lambda item: item.path)
        for device in chosen[:spread]:
            gate_probe(device, f"rb_gs_{instance_name(device.path)}")

    # stimulus
    vdd = context.vdd
    edges = timing.edges()
    clock, ramp = clock_wave(point, header, timing, vdd)
    stimulus = stimulus or {}
    address = [(f"addr1_{bit}", node_name(f"addr1[{bit}]"), stimulus.get(f"addr1[{bit}]", wave))
               for bit, wave in address_waves(choice, timing, vdd)]
    if path is not None:
        address = [item for item in address if item[1] not in path.driven]
    csb = f"pwl({stimulus['csb1']})" if "csb1" in stimulus else "0"
    rise = shipped.threshold_voltages(header, vdd, "rise")
    fall = shipped.threshold_voltages(header, vdd, "fall")
    levels = {"half": vdd / 2, "clock_rise": rise.input_v, "clock_fall": fall.input_v, "out_rise": rise.output_v,
              "out_fall": fall.output_v, "rise_lower": rise.slew_lower_v, "rise_upper": rise.slew_upper_v,
              "fall_lower": fall.slew_lower_v, "fall_upper": fall.slew_upper_v}
    reads = timing.reads
    windows = {"first": (edges[1], edges[2]), "second": (edges[-2], edges[-1]), "reset": (edges[-1], timing.stop),
               "current": edges[1]}
    low_side = "copy_q_bar" if choice.value == 1 else "copy_q"
    nodes = {"clk": node_name("clk1"), "csb": node_name("csb1"), "dout": node_name(f"dout1[{choice.bit}]"),
             "sense": node_name("s_en1"),
             "copy_source": "vbr_copy" if choice.value == 1 else "vbl_copy", "copy_low": low_side}
    storage = sorted((node_name(net), level) for net, level in piece.storage.items())
    copy_data = {"copy_q": "vdd" if choice.value == 1 else "0", "copy_q_bar": "0" if choice.value == 1 else "vdd"}
    storage += sorted(copy_data.items())
    initial = initial_conditions(piece, timing.levels, vdd) if timing.levels else []
    captured = level_nodes(piece) if capture else []
    # the transient ends once the reset has pulled dout1 under half its lower threshold; the condition's time
    # is the reset ramp's last corner, because a time that is no breakpoint yet adds one and moves the steps
    stop = None
    if arcs and choice.value == 1 and path is None:
        stop = {"after": f"{edges[-1] + ramp / 2:.6e}", "level": f"{fall.slew_lower_v / 2:.6g}"}
    if library is None:
        knobs = "\n".join([inject.polycd_line(context.header, dl_nm), *inject.lint_diff_lines(context.header, dl_nm)])
        card = inject.card_copy(context.header, dl_nm)
    else:
        knobs, card = library.text, ""
    text = render("slice.sp.j2", macro=MACRO, label=label, header=context.header.strip(), knobs=knobs,
                  card=card, vdd=vdd, ramp=ramp, nodes=nodes,
                  clock=clock, address=address, csb=csb, arcs=arcs, load=f"{point.load_f:.6e}", release=timing.release,
                  storage=storage, kept=len(piece.kept), loads=len(piece.loads), copies=len(copies),
                  devices=lines, step=f"{timing.step:.3e}", tstop=f"{timing.stop:.6e}",
                  levels={key: f"{value:.6g}" for key, value in levels.items()},
                  windows={key: (tuple(f"{t:.6e}" for t in value) if isinstance(value, tuple) else f"{value:.6e}")
                           for key, value in windows.items()},
                  value=choice.value, derate=header.slew_derate, readback=readback, path=path, reads=reads,
                  initial=initial, captured=captured, capture_at=f"{timing.capture:.6e}" if capture else None,
                  stop=stop)
    expected = [*(["first_read_max_v"] if reads == 2 else []), *(["sense_delay"] if arcs else []), "read_current",
                "read_node_v", *probes, *(f"level_{k}" for k in range(len(captured)))]
    expected += (["read_delay", "read_slew", "reset_delay", "reset_slew"] if choice.value == 1 and arcs
                 else ["second_read_max_v"])
    expected += list(path.figures) if path is not None else []
    # the access device between the cell's low node and the bitline that carries the read current
    wanted = (low_side, "vdd", nodes["copy_source"].removeprefix("v"))
    copy_device = next(device for device in copies
                       if tuple(_copy_net(net, choice, cell) for net in by_path[device.path[5:]].nets[:3]) == wanted)
    return SliceDeck(text, name, probes, expected, dl_nm * 1e-9, choice.value, copy_device)


@dataclass(frozen=True)
class PathStage:
    """What a timed path adds to a slice deck: its deck lines, the address nodes that it drives, and its
    measures and figures."""
    lines: tuple
    driven: tuple
    control: tuple
    figures: tuple


LAUNCH_FLOP = "sky130_fd_sc_hd__dfxtp_1"
CAPTURE_FLOP = "sky130_fd_sc_hd__dfxtp_1"
LAUNCH_PIN = "addr1[0]"
PATH_FIGURES = ("launch_delay", "path_read_delay", "captured_v")
PIVOT_THRESHOLD = 0.1
INITIAL_RISE_S = 50e-12
# the kit's Liberty holds dfxtp_1's clock high for at least 0.169 ns at a 10 ps slew
LEAST_HIGH_S = 0.17e-9


def flop_cell(flops, flop):
    """A flop's .subckt text as the caller gives it, and its ports in order."""
    if not isinstance(flops, dict):
        raise SliceError(f"the flops must map cell names to .subckt text, not {type(flops).__name__}")
    if flop not in flops:
        raise SliceError(f"no subcircuit text of {flop} among the flops ({', '.join(sorted(flops)) or 'none'})")
    try:
        text = kit.subckt_text(flops[flop], flop)
    except kit.KitError:
        raise SliceError(f"the text given for {flop} holds no subcircuit {flop}") from None
    head = re.match(r"^\.subckt\s+\S+([^\n]*(?:\n\+[^\n]*)*)", text, re.I).group(1)
    ports = [token for token in head.replace("\n+", " ").split() if "=" not in token]
    return text, ports


def flop_line(instance, flop, ports, connections):
    """An instance of a kit flop, its ports connected by name."""
    if sorted(ports) != sorted(connections):
        raise SliceError(f"{flop} has ports {' '.join(ports)}, the path connects {' '.join(sorted(connections))}")
    return f"{instance} {' '.join(connections[port] for port in ports)} {flop}"


def launch_clock_wave(timing, vdd, rise_ramp, fall_ramp):
    """The launch flop's clock: the slice clock inverted, after one initialising rise inside the first low phase."""
    edges = timing.edges()
    if not (INITIAL_RISE_S - rise_ramp / 2 > 0 and edges[0] - INITIAL_RISE_S >= LEAST_HIGH_S
            and INITIAL_RISE_S + rise_ramp / 2 < edges[0] - fall_ramp / 2):
        raise SliceError(f"the launch clock's initialising rise at {INITIAL_RISE_S * 1e12:g} ps does not fit "
                         f"before the first rising edge at {edges[0] * 1e9:g} ns with a high phase of "
                         f"{LEAST_HIGH_S * 1e9:g} ns")
    points = ["0 0", f"{INITIAL_RISE_S - rise_ramp / 2:.6e} 0", f"{INITIAL_RISE_S + rise_ramp / 2:.6e} {vdd:g}"]
    for k, edge in enumerate(edges):
        low, high = (vdd, 0) if k % 2 == 0 else (0, vdd)
        width = fall_ramp if k % 2 == 0 else rise_ramp
        points += [f"{edge - width / 2:.6e} {low:g}", f"{edge + width / 2:.6e} {high:g}"]
    return " ".join(points)


def path_stage(choice, flops, timing, vdd, levels, ramps):
    """The launch flop on addr1[0], the capture flop on the read bit's dout1, and the path's measures.

    ramps: the 0-to-100% times of a rising and a falling clock edge at the point's slew.
    """
    if (choice.previous, choice.value) != (0, 1):
        raise SliceError(f"the timed path captures a read 1 after a read 0, not {choice.value} after "
                         f"{choice.previous}")
    launch_text, launch_ports = flop_cell(flops, LAUNCH_FLOP)
    capture_text, capture_ports = flop_cell(flops, CAPTURE_FLOP)
    cells = list(dict.fromkeys([launch_text, capture_text]))

    edges = timing.edges()
    clock, address, dout = node_name("clk1"), node_name(LAUNCH_PIN), node_name(f"dout1[{choice.bit}]")
    rails = {"VGND": "0", "VNB": "0", "VPB": "vdd", "VPWR": "vdd"}
    # D goes high in the middle of the launch clock's first low phase, well clear of both its rises
    data = edges[0] + timing.high / 2
    lines = [
        f"* timed path: {LAUNCH_FLOP} launches {LAUNCH_PIN} on its own clock, the inverse of clk1, at clk1's first "
        f"falling edge, {CAPTURE_FLOP} captures dout1[{choice.bit}] at clk1's third rising edge",
        "* the deck raises KLU's pivot threshold, without which it took twice the time (57 against 29",
        "* core-seconds at the nominal die), and with the kit's plain flops it stalled at a quiescent",
        "* precharge gate. On the slice deck alone the option moved the read and reset arcs by less than 0.1 ps.",
        f".option pivrel={PIVOT_THRESHOLD:g}",
        "* flops extracted from the kit's layouts with their coupling capacitances, W and L in microns",
        *cells,
        f"* the launch clock's extra rise at {INITIAL_RISE_S * 1e12:g} ps clocks in D at 0, so addr1[0] holds the",
        "* first read's column when the macro samples it (addr1's setup is negative, because clk1 reaches",
        "* the macro's flops through a buffer)",
        f"vow_launch_clock ow_launch_clock 0 pwl({launch_clock_wave(timing, vdd, *ramps)})",
        f"vow_launch_data ow_launch_data 0 pwl(0 0 {data - EDGE_S / 2:.6e} 0 {data + EDGE_S / 2:.6e} {vdd:g})",
        flop_line("xow_launch", LAUNCH_FLOP, launch_ports,
                  {"CLK": "ow_launch_clock", "D": "ow_launch_data", "Q": address, **rails}),
        flop_line("xow_capture", CAPTURE_FLOP, capture_ports,
                  {"CLK": clock, "D": dout, "Q": "ow_captured", **rails}),
    ]
    control = [
        f"meas tran clk_launch when v(ow_launch_clock)={levels['clock_rise']} rise=1 td={edges[0]:.6e}",
        f"meas tran launch_rise when v({address})={levels['out_rise']} rise=1 td={edges[1]:.6e}",
        f"meas tran capture_q find v(ow_captured) at={edges[4] + timing.tail / 2:.6e}",
        "let launch_delay = launch_rise - clk_launch",
        "let path_read_delay = dout_read - clk_read",
        "let captured_v = capture_q",
        "print launch_delay path_read_delay captured_v",
    ]
    return PathStage(tuple(lines), (address,), tuple(control), PATH_FIGURES)


def path_deck(piece, context, dl_nm, offsets, point, header, timing, flops, label="nominal", name="path"):
    """The slice between two kit flops, on the global-scope library.

    flops: {cell name: .subckt text}, the text from extracted.flop_netlist, whose W and L are in
    microns under the header's scale option. The launch flop drives addr1[0] on its own clock,
    the inverse of clk1, and the capture flop on clk1 is dout1's only load. Both are at zero
    offsets and read the die's sw_polycd knob as every kit subcircuit does, so off the nominal
    die their nfet_01v8 and pfet_01v8_hvt lengths move with dl.
    """
    from . import shipped
    vdd = context.vdd
    rise = shipped.threshold_voltages(header, vdd, "rise")
    levels = {"clock_rise": f"{rise.input_v:.6g}", "out_rise": f"{rise.output_v:.6g}"}
    ramps = (shipped.ramp_time(point.slew_s, header, "rise"), shipped.ramp_time(point.slew_s, header, "fall"))
    stage = path_stage(piece.choice, flops, timing, vdd, levels, ramps)
    return slice_deck(piece, context, dl_nm, offsets, point, header, timing, label=label, name=name,
                      global_models=True, path=stage)


def check_capture(name, values, vdd):
    """The capture flop must hold the read 1 after the third rising edge."""
    if "captured_v" not in values:
        raise SliceError(f"{name}: the capture flop's output was not measured")
    if not values["captured_v"] > vdd / 2:
        raise SliceError(f"{name}: the capture flop holds {values['captured_v']:.3f} V after the third rising "
                         f"edge, so the read 1 was not captured")


def render(template, **values):
    from .monitors import render as monitor_render
    return monitor_render(template, **values)


def macro_storage(transistors, choice):
    """Every bitcell's storage nodes of the whole macro, at the slice's data pattern."""
    storage = {}
    for device in transistors:
        for net in device.nets:
            if net.startswith(ARRAY) and re.search(r"\.xbit_r\d+_c\d+\.(q|q_bar)$", net):
                storage[net] = _data_level(net, choice)
    return storage


def macro_deck(transistors, context, choice, point, header, timing=Timing()):
    """The whole macro at zero offsets, read as the slice is read, on the global-scope library.

    Port 0 is idle (clk0 low, csb0 and web0 high). Every bitcell is set as the slice
    sets or ties it. Loading the kit's own subcircuits is quadratic in the device count.
    """
    from . import globalmodels, shipped
    library = globalmodels.library(context.header, sorted({(d.model, d.w_um, d.l_um) for d in transistors}), 0.0)

    def node(net):
        return {SUPPLY: "vdd", GROUND: "0"}.get(net, node_name(net))

    lines = [library.device(instance_name(device.path), *(node(net) for net in device.nets), device.model,
                            device.w_um, device.l_um, device.m) for device in transistors]
    vdd = context.vdd
    edges = timing.edges()
    clock, _ = clock_wave(point, header, timing, vdd)
    sources = [f"vclk1 clk1 0 pwl({clock})", "vcsb1 csb1 0 0", "vclk0 clk0 0 0", f"vcsb0 csb0 0 {vdd:g}",
               f"vweb0 web0 0 {vdd:g}"]
    for bit, wave in address_waves(choice, timing, vdd):
        sources.append(f"vaddr1_{bit} {node_name(f'addr1[{bit}]')} 0 pwl({wave})")
        sources.append(f"vaddr0_{bit} {node_name(f'addr0[{bit}]')} 0 0")
    for bit in range(32):
        sources.append(f"vdin0_{bit} {node_name(f'din0[{bit}]')} 0 0")
    for bit in range(4):
        sources.append(f"vwmask0_{bit} {node_name(f'wmask0[{bit}]')} 0 0")
    dout = node_name(f"dout1[{choice.bit}]")
    sources.append(f"cload {dout} 0 {point.load_f:.6e}")
    storage = sorted((node_name(net), level) for net, level in macro_storage(transistors, choice).items())
    rise = shipped.threshold_voltages(header, vdd, "rise")
    fall = shipped.threshold_voltages(header, vdd, "fall")
    control = [
        f"tran {timing.step:.3e} {timing.stop:.6e} 0 {timing.step:.3e}",
        f"meas tran clk_read when v(clk1)={fall.input_v:.6g} fall=2",
        f"meas tran clk_reset when v(clk1)={rise.input_v:.6g} rise=3",
        f"meas tran dout_read when v({dout})={rise.output_v:.6g} rise=1 td={edges[3]:.6e}",
        f"meas tran read_lower when v({dout})={rise.slew_lower_v:.6g} rise=1 td={edges[3]:.6e}",
        f"meas tran read_upper when v({dout})={rise.slew_upper_v:.6g} rise=1 td={edges[3]:.6e}",
        f"meas tran dout_reset when v({dout})={fall.output_v:.6g} fall=1 td={edges[4]:.6e}",
        f"meas tran reset_upper when v({dout})={fall.slew_upper_v:.6g} fall=1 td={edges[4]:.6e}",
        f"meas tran reset_lower when v({dout})={fall.slew_lower_v:.6g} fall=1 td={edges[4]:.6e}",
        "let read_delay = dout_read - clk_read",
        f"let read_slew = (read_upper - read_lower) / {header.slew_derate:g}",
        "let reset_delay = dout_reset - clk_reset",
        f"let reset_slew = (reset_lower - reset_upper) / {header.slew_derate:g}",
        "print read_delay read_slew reset_delay reset_slew",
        "rusage all",
    ]
    text = "\n".join([
        f"* oblate-wafer whole {MACRO}, read as the slice, row {choice.row}, bit {choice.bit}",
        "* ngspice's own sparse solver took a minute a time point on the whole macro, so KLU solves it",
        ".option klu",
        context.header.strip(), library.text, f"vdd vdd 0 {vdd:g}", *sources, "",
        f".model ow_set sw vt={vdd / 2:g} vh=0 ron=100 roff=1e15",
        f"vset ow_set 0 pwl(0 {vdd:g} {timing.release:.6e} {vdd:g} {timing.release + 50e-12:.6e} 0)",
        *(f"sset{k} {net} {level} ow_set 0 ow_set" for k, (net, level) in enumerate(storage, 1)), "",
        *lines, "", ".control", *control, ".endc", ".end", ""])
    return text


# die-level shifts of the sense rows: dl in nm, dvthn and dvthp in mV, positive for a weaker device
SHIFTS = {"nominal": (0.0, 0.0, 0.0), "slow": (3.0, 20.0, 20.0), "fast": (-3.0, -20.0, -20.0)}

# the slowest die each corner runs: at tt past the CI study's slowest (+8.10 nm, +32.0 mV, +72.4 mV)
PERIOD_DIES = {"tt": (9.0, 40.0, 80.0), "ss": SHIFTS["slow"], "ff": SHIFTS["slow"]}
MARGIN = 1.2


def clock_phases(sense_delay, reset_delay, reset_slew, step=10e-12):
    """Low phase from the sense enable's delay, high phase from the precharge, each with the margin."""
    for name, value in (("sense enable delay", sense_delay), ("reset arc", reset_delay), ("reset slew", reset_slew)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SliceError(f"the {name} of the period die is {value!r}, no positive time")

    def whole(value):
        return math.ceil(round(MARGIN * value / step, 6)) * step
    return whole(reset_delay + reset_slew), whole(sense_delay)


# clock phases (high, low) from clock_phases() on the merged slice at each corner's period die,
# run with oblate-wafer slice --period --corner C (doc/slice.rst)
PHASES = {"tt": (5.40e-9, 3.86e-9), "ss": (5.72e-9, 4.31e-9), "ff": (2.14e-9, 3.03e-9)}


def corner_timing(corner, step=20e-12):
    if corner not in PHASES:
        raise SliceError(f"no clock period is set for corner {corner}; the slice runs at {', '.join(PHASES)}")
    high, low = PHASES[corner]
    return Timing(high=high, low=low, tail=high, step=step)


def uniform_offsets(piece, dvthn_mv, dvthp_mv):
    devices, copies = injected_devices(piece)
    return {device.path: (dvthn_mv if device.flavour.polarity == "n" else dvthp_mv) * 1e-3
            for device in devices + copies}


def load_slice(netlist_path, choice=Choice(), merged=True):
    transistors = netlist.flatten(netlist.parse(netlist_text(netlist_path)), MACRO)
    piece = cut(transistors, choice)
    return (merge(piece) if merged else piece), transistors


def shipped_point(kit_name):
    from . import shipped
    header, arc = shipped.read(shipped.liberty_path(kit_name, MACRO))
    middle = shipped.middle_point(arc)
    return header, Point(middle.slew_s, middle.load_f)


def device_current_deck(context, device, dl_nm, dvt, bias, library_geometry):
    """The read cell's access device alone, at the bias that the slice's cell copy holds."""
    from . import globalmodels
    library = globalmodels.library(context.header, [library_geometry], dl_nm)
    sign = -1.0 if device.flavour.polarity == "n" else 1.0
    line = library.device("xaccess", "d", "gi", "s", "0", device.flavour.model, device.w_um, device.l_um, device.m)
    return "\n".join([
        "* oblate-wafer read cell access device alone", context.header.strip(), library.text,
        f"vd d 0 {bias['drain']:.9e}", f"vg g 0 {bias['gate']:.9e}", f"vs s 0 {bias['source']:.9e}",
        f"vdvt gi g {sign * dvt:.9e}", line, ".control", "op", "let device_current = -i(vd)",
        "print device_current", ".endc", ".end", ""])


def deck_label(run, shifts, point):
    """The deck's title: its die's shifts and its grid point, so that two stages that need one deck write it alike."""
    dl_nm, dvthn_mv, dvthp_mv = shifts
    return (f"{run}, dl {dl_nm:g} nm, dvthn {dvthn_mv:g} mV, dvthp {dvthp_mv:g} mV, clock slew "
            f"{point.slew_s * 1e12:.6g} ps, load {point.load_f * 1e15:.6g} fF")


def first_read(context, piece, header, point, timing, executor=None, name="two_reads"):
    """The two-read deck at the nominal die with the levels that its first read leaves.

    Returns its figures and the timing of the one-read decks that start from those levels.
    """
    from . import spice
    two = replace(timing, levels=())
    deck = slice_deck(piece, context, 0.0, uniform_offsets(piece, 0.0, 0.0), point, header, two,
                      label=deck_label("two reads", SHIFTS["nominal"], point), name=f"{name}_{context.corner}",
                      global_models=True, capture=True)
    job = (deck.text, deck.name, deck.expected)
    values = executor.submit(spice.run, *job).result() if executor is not None else spice.run(*job)
    check_sense(deck.name, values, two)
    return values, replace(two, levels=levels_from(piece, values))


def run_slice(context, piece, header, point, runs, timing=Timing(), executor=None, global_models=True, name="slice"):
    """Slice decks at named die-level shifts on the global-scope library, each with its readback.

    runs: {name: (dl_nm, dvthn_mv, dvthp_mv)}; the name nominal must be among them.
    """
    from . import spice
    decks = {}
    for run, (dl_nm, dvthn_mv, dvthp_mv) in runs.items():
        offsets = uniform_offsets(piece, dvthn_mv, dvthp_mv)
        decks[run] = slice_deck(piece, context, dl_nm, offsets, point, header, timing,
                                label=deck_label(run, (dl_nm, dvthn_mv, dvthp_mv), point),
                                name=f"{name}_{context.corner}_{run}", global_models=global_models)
    results = spice.run_all([(deck.text, deck.name, deck.expected) for deck in decks.values()], executor)
    values = dict(zip(decks, results))
    for run, deck in decks.items():
        inject.check_readback(deck.name, values[run], values["nominal"], deck.probes, deck.dl_m)
        check_sense(deck.name, values[run], timing)
    return decks, values


def check_sense(name, values, timing):
    """A read whose sense enable rises after the next rising clock edge is no read.

    Likewise an output that is not reset within the high phase, because the next read would start from it.
    """
    if "sense_delay" not in values:
        raise SliceError(f"{name}: no sense enable was measured")
    if not values["sense_delay"] < timing.low:
        raise SliceError(f"{name}: the sense amplifier fired {values['sense_delay'] * 1e9:.3f} ns after the "
                         f"falling clock, after the next rising edge ({timing.low * 1e9:g} ns)")
    if "reset_delay" in values and not values["reset_delay"] < timing.high:
        raise SliceError(f"{name}: the output was reset {values['reset_delay'] * 1e9:.3f} ns after the rising "
                         f"clock, after the next falling edge ({timing.high * 1e9:g} ns)")


# figures of the merge's second simulation, and the corners at which the bench runs it
MERGE_FIGURES = ("read_delay", "read_slew", "reset_delay", "reset_slew", "sense_delay", "read_current")
MERGE_CORNERS = ("tt",)


# the one-read deck against the two-read deck, a fifth of the step's convergence bound
ONE_READ_BOUND = 1e-3


def one_read_misses(one, two, figures=MERGE_FIGURES):
    """The figures of a one-read deck that differ from the two-read deck's by more than the bound, with their
    relative errors; a figure that either deck lacks stops."""
    misses = {}
    for figure in figures:
        for name, values in (("one-read", one), ("two-read", two)):
            value = values.get(figure)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value == 0:
                raise SliceError(f"the {name} deck's {figure} is {value!r}, no figure to compare")
        error = one[figure] / two[figure] - 1
        if abs(error) > ONE_READ_BOUND:
            misses[figure] = error
    return misses


def one_read_ratios(context, piece, header, point, timing, executor=None, runs=SHIFTS):
    """The one-read and two-read decks' figures at named dies (the nominal, slow and fast die by default), the
    one-read deck from the levels of the two-read deck at the nominal die."""
    _, one = first_read(context, piece, header, point, timing, executor)
    two = replace(one, levels=())
    _, short = run_slice(context, piece, header, point, runs, one, executor)
    _, whole = run_slice(context, piece, header, point, runs, two, executor, name="two_reads")
    return short, whole


def member_levels(whole, classes, levels):
    """The merged slice's levels carried to its unmerged slice: each member of a cell class takes its
    representative's level on each inner net."""
    given = dict(levels)
    representative = {member: found.representative for found in classes for member in found.members[1:]}
    for device in whole.devices:
        for net in device.nets:
            cell = cell_of(net)
            node = whole.node(net)
            if cell in representative and node not in given:
                source = node_name(f"{representative[cell]}.{net[len(cell) + 1:]}")
                if source in given:
                    given[node] = given[source]
    nodes = set(level_nodes(whole))
    return tuple((node, value) for node, value in given.items() if node in nodes)


def merge_ratios(context, whole, classes, merged_values, header, point, timing):
    """The merged slice's nominal figures over the unmerged slice's, both as one-read decks from the merged
    slice's levels."""
    _, values = run_slice(context, whole, header, point, {"nominal": SHIFTS["nominal"]},
                          replace(timing, levels=member_levels(whole, classes, timing.levels)), name="unmerged")
    return {f"merged_over_unmerged_{figure}": merged_values[figure] / values["nominal"][figure]
            for figure in MERGE_FIGURES}


def slice_bench(context, netlist_path, kit_name="sky130A", timing=None, merge_corners=MERGE_CORNERS):
    """Read and reset arcs, read current, readback of every flavour and the sense under slow and fast shifts,
    on one-read decks, with the two-read deck of the nominal die beside them."""
    from . import spice
    timing = timing or corner_timing(context.corner)
    whole, _ = load_slice(netlist_path, merged=False)
    piece = merge(whole)
    header, point = shipped_point(kit_name)
    reference, one_read = first_read(context, piece, header, point, timing)
    decks, values = run_slice(context, piece, header, point, SHIFTS, one_read)
    nominal = values["nominal"]
    result = {"read_delay_ns": nominal["read_delay"] * 1e9, "read_slew_ns": nominal["read_slew"] * 1e9,
              "reset_delay_ns": nominal["reset_delay"] * 1e9, "reset_slew_ns": nominal["reset_slew"] * 1e9,
              "sense_delay_ns": nominal["sense_delay"] * 1e9, "read_current_ua": nominal["read_current"] * 1e6,
              "first_read_max_share": reference["first_read_max_v"] / context.vdd}
    for figure in MERGE_FIGURES:
        result[f"one_read_over_two_reads_{figure}"] = nominal[figure] / reference[figure]
    for name in ("slow", "fast"):
        for figure in ("read_delay", "reset_delay", "read_current"):
            result[f"{name}_{figure}_ratio"] = values[name][figure] / nominal[figure]
        # both sides of the read arc's two regimes
        for figure in ("read_delay", "sense_delay"):
            result[f"{name}_{figure}_ns"] = values[name][figure] * 1e9

    # readback at +3 nm and +20 mV: what reached each flavour over what was intended
    slow = decks["slow"]
    for figure, (kind, intended) in slow.probes.items():
        if kind == "gate":
            result[figure.replace("rb_vg_", "vg_ratio_")] = values["slow"][figure] / intended
        else:
            key = figure.split("_", 2)[2]
            result[f"leff_ratio_{key}"] = inject.leff_shift(kind, values["slow"][figure], nominal[figure]) / slow.dl_m

    # read current against the access device alone at the same bias
    device = decks["nominal"].copy_device
    bias = {"drain": context.vdd, "gate": context.vdd, "source": nominal["read_node_v"]}
    text = device_current_deck(context, device, 0.0, 0.0, bias, (device.flavour.model, device.w_um, device.l_um))
    alone = spice.run(text, f"access_{context.corner}", ["device_current"])
    result["read_current_over_device"] = nominal["read_current"] / alone["device_current"]

    if context.corner in merge_corners:
        result.update(merge_ratios(context, whole, piece.classes, nominal, header, point, one_read))
    return result


# setup and hold of port 1's inputs against the rising clock that captures the second read
CONSTRAINT_PINS = ("addr1[0]", "csb1")
EDGE_S = 20e-12


def constraint_waves(choice, timing, vdd, pin, kind, offset_s):
    """The wave of one input whose 50% crossing sits offset_s before (setup) or after (hold) the capture edge.

    addr1[0] moves from the first read's column to the second's; csb1 selects the second read.
    Every other input keeps the read's own wave.
    """
    if pin not in CONSTRAINT_PINS or kind not in ("setup", "hold"):
        raise SliceError(f"no constraint {kind} of pin {pin}; pins {', '.join(CONSTRAINT_PINS)}, setup or hold")
    edges = timing.edges()
    capture, early = edges[2], edges[1] + timing.low / 2
    half = EDGE_S / 2

    def steps(start, changes):
        points, level = [f"0 {start:g}"], start
        for when, new in changes:
            points += [f"{when - half:.6e} {level:g}", f"{when + half:.6e} {new:g}"]
            level = new
        return " ".join(points)

    if pin == "addr1[0]":
        first, second = ((address >> 0) & 1 for address in choice.addresses())
        if kind == "setup":
            return steps(first * vdd, [(capture - offset_s, second * vdd)])
        return steps(first * vdd, [(early, second * vdd), (capture + offset_s, first * vdd)])
    # csb1 is active low: high leaves the second cycle without a read
    if kind == "setup":
        return steps(0.0, [(early, vdd), (capture - offset_s, 0.0)])
    return steps(0.0, [(capture + offset_s, vdd)])


def right_word(values, vdd):
    """A read of 1 returns the right word when dout1 passes half the supply in the second read."""
    if "second_read_max_v" not in values:
        raise SliceError("the deck measured no dout1 in the second read")
    return values["second_read_max_v"] > vdd / 2


def bisect(passes, failing, passing, resolution):
    """The least offset that passes, within resolution, between an offset that fails and one that passes.

    passes(offset) runs one deck; the count of decks is fixed by the span and the resolution.
    """
    if not resolution > 0:
        raise SliceError("the bisection needs a positive resolution")
    if passes(failing) or not passes(passing):
        raise SliceError(f"the constraint is not bracketed by {failing:g} and {passing:g}")
    for _ in range(math.ceil(math.log2(abs(passing - failing) / resolution))):
        middle = (failing + passing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing


# a die's search starts this many steps of the nominal record's lattice either side of the record's value
NEAR_STEPS = 8


def bisect_near(passes, failing, passing, resolution, guess, steps=NEAR_STEPS):
    """bisect's answer, searched first within steps of its lattice either side of guess.

    For a pass that is monotone in the offset the answer is bisect's own. A window end is run only when the answer
    lies on it, and a window that does not hold the answer moves by its own width, within bisect's bracket.
    """
    if not resolution > 0:
        raise SliceError("the bisection needs a positive resolution")
    if not steps >= 1:
        raise SliceError("the search needs a window of one step or more")
    halvings = math.ceil(math.log2(abs(passing - failing) / resolution))
    top = 2 ** halvings
    unit = (passing - failing) / top
    centre = min(max(round((guess - failing) / unit), 0), top)
    low, high = max(centre - steps, 0), min(centre + steps, top)
    ran = {}

    def at(index):
        if index not in ran:
            ran[index] = passes(failing + index * unit)
        return ran[index]

    while True:
        below, above = low, high
        while above - below > 1:
            middle = (below + above) // 2
            if at(middle):
                above = middle
            else:
                below = middle
        width = high - low
        if not at(above):
            if high == top:
                raise SliceError(f"the constraint is not bracketed by {failing:g} and {passing:g}")
            low, high = high, min(high + width, top)
        elif at(below):
            if low == 0:
                raise SliceError(f"the constraint is not bracketed by {failing:g} and {passing:g}")
            low, high = max(low - width, 0), low
        else:
            return failing + above * unit


def constraint_label(pin, kind, offset_s, shifts):
    label = f"{kind} of {pin} at {offset_s * 1e12:.3f} ps"
    if any(shifts):
        dl_nm, dvthn_mv, dvthp_mv = shifts
        label += f", dl {dl_nm:g} nm, dvthn {dvthn_mv:g} mV, dvthp {dvthp_mv:g} mV"
    return label


def constraints(context, piece, header, point, timing, bracket=(-0.5e-9, 1.5e-9), resolution=5e-12, executor=None,
                shifts=SHIFTS["nominal"], near=None, nominal=None):
    """Setup and hold of addr1[0] and csb1 against clk1's capture edge, by bisection on the second read's word.

    At a die (shifts), near gives each constraint's value at the nominal die, where its search starts, and nominal
    the nominal die's slice deck, which each deck's readback is held against.
    """
    from . import spice
    dl_nm, dvthn_mv, dvthp_mv = (float(value) for value in shifts)
    if any(shifts) and nominal is None:
        raise SliceError("a die's constraint decks need the nominal deck for their readback")
    offsets = uniform_offsets(piece, dvthn_mv, dvthp_mv)
    # the read is over by the third rising edge, so the deck ends there
    short = replace(timing, tail=timing.release, levels=())

    def search(pin, kind):
        def passes(offset_s):
            wave = constraint_waves(piece.choice, short, context.vdd, pin, kind, offset_s)
            deck = slice_deck(piece, context, dl_nm, offsets, point, header, short,
                              label=constraint_label(pin, kind, offset_s, (dl_nm, dvthn_mv, dvthp_mv)),
                              name=f"{kind}_{node_name(pin)}", global_models=True, stimulus={pin: wave}, arcs=False)
            values = spice.run(deck.text, deck.name, deck.expected)
            if nominal is not None:
                inject.check_readback(deck.name, values, nominal, deck.probes, deck.dl_m)
            return right_word(values, context.vdd)
        if near is None:
            return bisect(passes, bracket[0], bracket[1], resolution)
        return bisect_near(passes, bracket[0], bracket[1], resolution, near[(pin, kind)])

    # the four searches run side by side, each one deck at a time
    wanted = [(pin, kind) for pin in CONSTRAINT_PINS for kind in ("setup", "hold")]
    if executor is None:
        with ThreadPoolExecutor(max_workers=len(wanted)) as pool:
            results = list(pool.map(lambda item: search(*item), wanted))
    else:
        results = [future.result() for future in [executor.submit(search, *item) for item in wanted]]
    return dict(zip(wanted, results))


def run_shifts(context, piece, header, point, shifts, timing, executor=None, name="die"):
    """Noise-free slice decks at a list of die-level shifts, each read back against the nominal deck.

    Every deck is titled by its shifts alone, so two stages that need the same die share its deck.
    Returns the nominal deck's figures and the figures of each deck in order.
    """
    from . import spice
    points = [("nominal", SHIFTS["nominal"])] + [("die", tuple(float(value) for value in item)) for item in shifts]
    decks = []
    for k, (run, (dl_nm, dvthn_mv, dvthp_mv)) in enumerate(points):
        offsets = uniform_offsets(piece, dvthn_mv, dvthp_mv)
        decks.append(slice_deck(piece, context, dl_nm, offsets, point, header, timing,
                                label=deck_label(run, (dl_nm, dvthn_mv, dvthp_mv), point),
                                name=f"{name}_{context.corner}_{k}", global_models=True))
    results = spice.run_all([(deck.text, deck.name, deck.expected) for deck in decks], executor)
    for deck, values in zip(decks, results):
        inject.check_readback(deck.name, values, results[0], deck.probes, deck.dl_m)
        check_sense(deck.name, values, timing)
    return results[0], results[1:]


def read_cell_deck(piece, context, dl_nm, offsets, step_v=5e-3):
    """The read cell's copy alone at the read current's bias, its current at an operating point, and again
    with each device's gate source moved by +step and -step in turn.

    Prints read_current and, for each copy device k, current_up_k and current_down_k.
    Returns the deck's text, the copy devices in order and the figures it prints.
    """
    from . import globalmodels
    choice = piece.choice
    by_path = {device.path: device for device in piece.devices}
    _, copies = injected_devices(piece)
    cell = f"{ARRAY}.xbit_r{choice.row}_c{choice.columns[1]}."
    statics = static_rules(choice)
    library = globalmodels.library(context.header, sorted({(device.flavour.model, device.w_um, device.l_um)
                                                          for device in copies}), dl_nm)
    lines, sources = [], []
    for device in copies:
        original = by_path[device.path.removeprefix("copy.")]
        nets = []
        for net in original.nets:
            mapped = _copy_net(net, choice, cell)
            nets.append(mapped if mapped else piece.node(net) if net in piece.ties or _level(statics, net) else None)
        if None in nets:
            raise SliceError(f"the read cell's copy has no level for a net of {original.path}")
        unknown = [net for net in nets if net not in ("vdd", "0", "bl_copy", "br_copy", "copy_q", "copy_q_bar")]
        if unknown:
            raise SliceError(f"the read cell's copy ties {original.path} to {unknown[0]}, which the deck lacks")
        instance = instance_name(device.path)
        sign = -1.0 if device.flavour.polarity == "n" else 1.0
        lines.append(library.device(instance, nets[0], f"g_{instance}", nets[2], nets[3], device.flavour.model,
                                    device.w_um, device.l_um, device.m))
        value = sign * offsets[device.path]
        lines.append(f"v{instance} g_{instance} {nets[1]} {value:.9e}")
        sources.append((f"v{instance}", value))
    high, low = ("copy_q", "copy_q_bar") if choice.value == 1 else ("copy_q_bar", "copy_q")
    source = "vbr_copy" if choice.value == 1 else "vbl_copy"
    control = ["op", f"let read_current = -i({source})", "print read_current"]
    figures = ["read_current"]
    for k, (name, value) in enumerate(sources):
        for label, moved in (("up", value + step_v), ("down", value - step_v)):
            control += [f"alter {name} dc = {moved:.9e}", "op", f"let current_{label}_{k} = -i({source})",
                        f"print current_{label}_{k}"]
            figures.append(f"current_{label}_{k}")
        control.append(f"alter {name} dc = {value:.9e}")
    text = "\n".join([
        "* oblate-wafer read cell copy alone, operating points", context.header.strip(), library.text,
        f"vdd vdd 0 {context.vdd}", f"vbl_copy bl_copy 0 {context.vdd}", f"vbr_copy br_copy 0 {context.vdd}",
        *lines, f".nodeset v({high})={context.vdd} v({low})=0", ".control", *control, ".endc", ".end", ""])
    return text, copies, figures

import re
from dataclasses import dataclass
from pathlib import Path

from .kit import corner_parameter, corner_polycd, loaded_files, subckt_text


class InjectError(ValueError):
    pass


class ReadbackError(RuntimeError):
    pass


@dataclass(frozen=True)
class Flavour:
    model: str
    key: str
    polarity: str
    knob: str

    @property
    def readback(self):
        """BSIM4 cards give their effective length, BSIM3 latch cards only their lint through showmod."""
        return "lint" if self.knob == "lint_diff" else "leff"


# knobs: sw_polycd moves Leff by 2 sw_polycd; card is a run-time copy of the card with
# lint reduced by dl/2; lint_diff moves Leff by -2 lint_diff
FLAVOURS = {
    flavour.model: flavour
    for flavour in (
        Flavour("sky130_fd_pr__nfet_01v8", "nfet_01v8", "n", "sw_polycd"),
        Flavour("sky130_fd_pr__pfet_01v8", "pfet_01v8", "p", "sw_polycd"),
        Flavour("sky130_fd_pr__pfet_01v8_hvt", "pfet_01v8_hvt", "p", "sw_polycd"),
        Flavour("sky130_fd_pr__special_nfet_01v8", "special_nfet_01v8", "n", "card"),
        Flavour("sky130_fd_pr__special_nfet_latch", "special_nfet_latch", "n", "lint_diff"),
        Flavour("sky130_fd_pr__special_pfet_latch", "special_pfet_latch", "p", "lint_diff"),
    )
}
CARD_COPY = "ow_special_nfet_01v8"

# readback tolerance: 1% of the offset plus 0.01 nm or 0.01 mV
RELATIVE_TOLERANCE = 0.01
LENGTH_FLOOR_M = 0.01e-9
VOLTAGE_FLOOR_V = 0.01e-3

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise InjectError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


@dataclass(frozen=True)
class Device:
    path: str
    name: str
    flavour: Flavour
    w_um: float
    l_um: float
    gate: str
    m: int = 1


@dataclass
class Cell:
    """A kit subcircuit whose transistors were given gate-series threshold sources."""
    name: str
    ports: list
    text: str
    devices: list

    @property
    def rewritten(self):
        return f"ow_{self.name}"


def _joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def rewrite(subckt):
    """Give every transistor of a kit subcircuit a gate-series threshold source.

    The NMOS gate sees V(g) - dvt and the PMOS gate V(g) + dvt, with dvt a parameter
    of the rewritten subcircuit, one for each transistor, positive for a weaker device.
    """
    lines = _joined_lines(subckt)
    head = lines[0].split()
    if head[0].lower() != ".subckt":
        raise InjectError("not a subcircuit")
    name, ports = head[1], [token for token in head[2:] if "=" not in token]
    body, devices, parameters = [], [], []
    for line in lines[1:]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower().startswith(".ends"):
            break
        if tokens[0][0].lower() == "m":
            raise InjectError(f"{name}: bare device line {tokens[0]}; kit transistors are subcircuits")
        if tokens[0][0].lower() == "x" and len(tokens) >= 6 and tokens[5].startswith("sky130_fd_pr__"):
            model = tokens[5]
            if model not in FLAVOURS:
                raise InjectError(f"{name}: transistor flavour {model} is not in the flavour table")
            instance = tokens[0].lower()
            size = dict(token.lower().split("=", 1) for token in tokens[6:] if "=" in token)
            if "w" not in size or "l" not in size:
                raise InjectError(f"{name}: {tokens[0]} has no w or l")
            # the kit's library sets scale=1e-6, so a size is in micrometres as written
            w_um, l_um = spice_number(size["w"]), spice_number(size["l"])
            m = spice_number(size.get("m", "1"))
            if m != int(m) or m < 1:
                raise InjectError(f"{name}: {tokens[0]} has multiplier {size['m']}, not a whole number")
            gate = tokens[2]
            inner = f"ow_g_{instance}"
            flavour = FLAVOURS[model]
            sign = "-" if flavour.polarity == "n" else ""
            body.append(" ".join([tokens[0], tokens[1], inner, *tokens[3:]]))
            body.append(f"Vdvt_{instance} {inner} {gate} {{{sign}dvt_{instance}}}")
            parameters.append(f"dvt_{instance}=0")
            devices.append(Device(instance, tokens[0], flavour, w_um, l_um, gate, int(m)))
        else:
            body.append(line)
    if not devices:
        raise InjectError(f"{name}: no transistor to rewrite")
    text = "\n".join([f".subckt ow_{name} {' '.join(ports)} {' '.join(parameters)}", *body, f".ends ow_{name}", ""])
    return Cell(name, ports, text, devices)


@dataclass
class Instance:
    name: str
    cell: Cell
    nets: list
    offsets: dict

    def line(self):
        """The instance line, with each device's threshold offset in volts."""
        if len(self.nets) != len(self.cell.ports):
            raise InjectError(f"{self.name}: {len(self.nets)} nets for {len(self.cell.ports)} ports")
        values = " ".join(f"dvt_{device.path}={self.offsets.get(device.path, 0.0):.9e}"
                          for device in self.cell.devices)
        return f"{self.name} {' '.join(self.nets)} {self.cell.rewritten} {values}"

    def devices(self):
        return [Device(f"{self.name.lower()}.{device.path}", device.name, device.flavour,
                       device.w_um, device.l_um, device.gate, device.m) for device in self.cell.devices]

    def net_of(self, port):
        return self.nets[[p.lower() for p in self.cell.ports].index(port.lower())]


def polycd_line(header_text, dl_nm, base="."):
    """The sw_polycd override after the library: the corner's own value plus dl/2, in metres."""
    expression, tail = corner_polycd(header_text, Path(base))
    tail = tail or "+ 0*AGAUSS(0,1,1)"
    half_m = dl_nm * 1e-9 / 2
    return f".param sw_polycd = {{{expression} + {half_m:.9e}}} {tail}"


def lint_diff_lines(header_text, dl_nm, base="."):
    """The latch cards' lint_diff overrides: the corner's own value less dl/2, in metres."""
    lines = []
    for flavour in FLAVOURS.values():
        if flavour.knob != "lint_diff":
            continue
        name = f"{flavour.model}__lint_diff"
        value = corner_parameter(header_text, name, Path(base))
        lines.append(f".param {name} = {{{value:.9e} - {dl_nm * 1e-9 / 2:.9e}}}")
    return lines


def card_copy(header_text, dl_nm, base="."):
    """A run-time copy of the special_nfet_01v8 card with lint reduced by dl/2.

    The kit's card has a fixed lint and no knob, so sw_polycd leaves its Leff where it is.
    """
    model = "sky130_fd_pr__special_nfet_01v8"
    files = loaded_files(header_text, rf"^{model}__\w+\.pm3\.spice$", Path(base))
    if len(files) != 1:
        raise InjectError(f"the header loads {len(files)} card files of {model}, one is needed")
    text = subckt_text(files[0].read_text(errors="replace"), model)
    lints = re.findall(r"^\+\s*lint\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not lints:
        raise InjectError(f"{files[0]}: the card of {model} has no plain lint")
    half_m = dl_nm * 1e-9 / 2
    text = re.sub(r"^(\+\s*lint\s*=\s*)([-+0-9.eE]+)\s*$",
                  lambda match: f"{match.group(1)}{{{float(match.group(2)):.9e} - {half_m:.9e}}}", text, flags=re.M)
    text = re.sub(rf"^\.subckt\s+{model}\b", f".subckt {CARD_COPY}", text, flags=re.M | re.I)
    text = re.sub(rf"\b{model}__model\b", f"{CARD_COPY}__model", text)
    text = re.sub(r"^\.ends\b.*$", f".ends {CARD_COPY}", text, flags=re.M)
    return f"* copy of {model} from {files[0].name}, lint less {dl_nm:g} nm / 2\n{text}\n"


def leff_vector(instance, device):
    return f"@m.{instance.name.lower()}.{device.name.lower()}.m{device.flavour.model}[leff]"


def gate_vector(instance, device):
    outer = instance.net_of(device.gate)
    inner = f"v({instance.name.lower()}.ow_g_{device.path})"
    return inner if outer == "0" else f"{inner}-v({outer})"


def readback_probes(instances):
    """One leff probe for each flavour and one gate source for each polarity.

    Returns (control lines, {figure: (kind, intended)}) where kind is 'leff' or 'gate'
    and intended is the gate offset in volts as the source must hold it.
    """
    lines, probes, seen_flavour, seen_polarity = [], {}, set(), set()
    for instance in instances:
        for device in instance.cell.devices:
            flavour = device.flavour
            if flavour.key not in seen_flavour:
                seen_flavour.add(flavour.key)
                name = f"rb_leff_{flavour.key}"
                lines.append(f"let {name} = {leff_vector(instance, device)}")
                probes[name] = ("leff", None)
            if flavour.polarity not in seen_polarity:
                seen_polarity.add(flavour.polarity)
                name = f"rb_vg_{flavour.polarity}"
                lines.append(f"let {name} = {gate_vector(instance, device)}")
                dvt = instance.offsets.get(device.path, 0.0)
                probes[name] = ("gate", -dvt if flavour.polarity == "n" else dvt)
    lines.append("print " + " ".join(probes))
    return lines, probes


def leff_shift(kind, value, nominal):
    """The change of effective length that a readback shows: Leff itself, or lint, which moves it by -2 lint."""
    if kind == "leff":
        return value - nominal
    if kind == "lint":
        return -2.0 * (value - nominal)
    raise InjectError(f"no length readback of kind {kind}")


def within(measured, intended, floor):
    limit = RELATIVE_TOLERANCE * abs(intended) + floor
    # a value printed exactly at the limit must not fail on binary rounding of the difference
    return abs(measured - intended) <= limit * (1 + 1e-9)


def check_readback(deck, values, nominal, probes, dl_m):
    """Refuse a sample whose offsets did not reach the devices."""
    misses = []
    for name, (kind, intended) in probes.items():
        if name not in values:
            misses.append(f"{name} not printed")
            continue
        if kind == "gate":
            if not within(values[name], intended, VOLTAGE_FLOOR_V):
                misses.append(f"{name} = {values[name] * 1e3:.4f} mV, intended {intended * 1e3:.4f} mV")
        else:
            if name not in nominal:
                misses.append(f"{name} not printed by the nominal deck")
                continue
            shift = leff_shift(kind, values[name], nominal[name])
            if not within(shift, dl_m, LENGTH_FLOOR_M):
                # a lint probe shows the Leff that its change implies
                moved = "moved Leff" if kind == "lint" else "moved"
                misses.append(f"{name} {moved} {shift * 1e9:.4f} nm, intended {dl_m * 1e9:.4f} nm")
    if misses:
        raise ReadbackError(f"{deck}: readback miss: " + "; ".join(misses))

import ast
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .inject import InjectError, lint_diff_lines, polycd_line, spice_number
from .spice import model_files

CONTINUOUS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"
LATCHES = ("sky130_fd_pr__special_nfet_latch", "sky130_fd_pr__special_pfet_latch")
FLAVOURS = (*CONTINUOUS, SPECIAL_NFET, *LATCHES)

INSTANCE_PARAMETERS = ("l", "w", "nf", "mult", "ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd")
SCALE_M = 1e-6
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min, "max": max,
             "pow": pow}
SAFE_NODES = (ast.Expression, ast.BinOp, ast.UnaryOp, ast.Call, ast.Name, ast.Load, ast.Constant,
              ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow, ast.USub, ast.UAdd)
TOKEN = re.compile(r"(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*)|(?P<name>[a-z_]\w*)"
                   r"|(?P<space>\s+)|(?P<other>.)", re.S)
ASSIGNMENT = re.compile(r"\s*([a-z_]\w*)\s*=\s*")


class ModelError(RuntimeError):
    pass


def _logical_lines(text):
    """Card lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError(f"continuation with nothing to continue: {line}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _braced(text, start):
    depth = 0
    for index in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return index + 1
    raise ModelError(f"unbalanced braces in: {text[start:start + 80]}")


def _assignments(text, where):
    """The name = value pairs of a card, in order, with braced values kept whole."""
    pairs, position = [], 0
    while position < len(text):
        if not text[position:].strip():
            break
        match = ASSIGNMENT.match(text, position)
        if not match:
            raise ModelError(f"{where}: cannot read the card from: {text[position:position + 80]}")
        position = match.end()
        if text.startswith("{", position):
            end = _braced(text, position)
        else:
            end = re.compile(r"[^\s{}=]+").match(text, position)
            if not end:
                raise ModelError(f"{where}: no value for {match.group(1)}")
            end = end.end()
        pairs.append((match.group(1), text[position:end]))
        position = end
    return pairs


@dataclass
class Card:
    base: str
    bin: str
    kind: str
    parameters: list


@dataclass
class Subcircuit:
    model: str
    path: Path
    locals: list
    device_model: str
    device_parameters: list
    cards: list


def _parse_subcircuit(model, path, text):
    where = f"{model} in {path}"
    lines = _logical_lines(text.lower())
    head = lines[0].split(None, 2)
    rest = head[2] if len(head) > 2 else ""
    while rest and not ASSIGNMENT.match(rest):
        rest = rest.partition(" ")[2].strip()
    locals_ = _assignments(rest, where)
    device, cards = None, []
    for line in lines[1:]:
        if line.startswith(".ends"):
            break
        if line.startswith(".param"):
            locals_ += _assignments(line[len(".param"):], where)
        elif line.startswith(".model"):
            _, name, kind, *rest = line.split(None, 3)
            base, dot, bin_ = name.rpartition(".")
            if not dot:
                raise ModelError(f"{where}: model {name} has no bin suffix")
            cards.append(Card(base, bin_, kind, _assignments(rest[0] if rest else "", f"{where}, {name}")))
        elif line[0] == "m":
            if device:
                raise ModelError(f"{where}: more than one transistor")
            tokens = line.split(None, 6)
            if len(tokens) < 6:
                raise ModelError(f"{where}: short transistor line {line}")
            device = (tokens[5], _assignments(tokens[6] if len(tokens) > 6 else "", where))
        else:
            raise ModelError(f"{where}: unexpected line {line[:60]}")
    if not device:
        raise ModelError(f"{where}: no transistor")
    cards = [card for card in cards if card.base == device[0]]
    if not cards:
        raise ModelError(f"{where}: no card for {device[0]}")
    return Subcircuit(model, path, locals_, device[0], device[1], cards)


def _tokens(expression):
    for match in TOKEN.finditer(expression):
        yield match.lastgroup, match.group(0), match.end()


def _free_names(expression):
    return {text for kind, text, end in _tokens(expression)
            if kind == "name" and not expression[end:].lstrip().startswith("(")}


def _substitute(expression, values):
    """Replace local names by their values and return the text with the names still free."""
    pieces = []
    for kind, text, end in _tokens(expression):
        if kind == "name" and text in values and not expression[end:].lstrip().startswith("("):
            text = values[text]
        pieces.append(text)
    text = "".join(pieces)
    return text, _free_names(text)


def _evaluate(expression, where):
    pieces = []
    for kind, text, _ in _tokens(expression):
        if kind == "number":
            try:
                text = repr(spice_number(text))
            except InjectError as error:
                raise ModelError(f"{where}: {error}") from None
        elif kind == "name" and text not in FUNCTIONS:
            raise ModelError(f"{where}: unknown name {text} in {expression}")
        pieces.append(text)
    try:
        tree = ast.parse("".join(pieces).strip(), mode="eval")
    except SyntaxError:
        raise ModelError(f"{where}: cannot evaluate {expression}") from None
    if not all(isinstance(node, SAFE_NODES) for node in ast.walk(tree)):
        raise ModelError(f"{where}: cannot evaluate {expression}")
    return float(eval(compile(tree, where, "eval"), {"__builtins__": {}}, FUNCTIONS))


def _number(value):
    return repr(float(value))


def _value(text, values, where):
    """A card value for one geometry: a number, or a braced expression of global names."""
    if not text.startswith("{"):
        return text
    expression, free = _substitute(text[1:-1], values)
    undeclared = free & set(INSTANCE_PARAMETERS)
    if undeclared:
        raise ModelError(f"{where}: the subcircuit declares no {', '.join(sorted(undeclared))}")
    if free:
        return "{" + expression.strip() + "}"
    return _number(_evaluate(expression, where))


def _in_bin(value, low, high):
    # the rule of ngspice's INPgetModBin, with its absolute tolerance
    return abs(value - low) < 1e-15 or low < value < high


@dataclass(frozen=True)
class Geometry:
    model: str
    w_um: float
    l_um: float

    @property
    def key(self):
        return self.model.removeprefix("sky130_fd_pr__")

    @property
    def base(self):
        # the size fields end in u, so no name is the start of another and ngspice's
        # prefix match in binning finds only this geometry's card
        def size(value):
            return f"{value:g}".replace(".", "p") + "u"
        return f"ow_{self.key}_w{size(self.w_um)}_l{size(self.l_um)}"


def geometry(model, w_um, l_um):
    if model not in FLAVOURS:
        raise ModelError(f"transistor flavour {model} has no global model (known: {', '.join(FLAVOURS)})")
    return Geometry(model, round(float(w_um), 6), round(float(l_um), 6))


def _defining_file(model, files):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends\b[^\n]*", re.M | re.S | re.I)
    found = []
    for path in files:
        match = pattern.search(path.read_text(errors="replace"))
        if match:
            found.append((path, match.group(0)))
    if not found:
        raise ModelError(f"{model}: no subcircuit in the files that the header loads")
    if len(found) > 1:
        raise ModelError(f"{model}: defined in more than one file: {', '.join(str(path) for path, _ in found)}")
    return found[0]


def _mismatch_switch(header_text):
    match = re.search(r"^\.param\s+mc_mm_switch\s*=\s*(\S+)", header_text, re.M | re.I)
    return match and float(match.group(1)) != 0


class Library:
    def __init__(self, header_text, geometries, dl_nm=0.0, base=Path(".")):
        # the cards are shared by every device of a geometry, so a header that draws
        # device mismatch through the kit's own AGAUSS terms cannot be carried
        if _mismatch_switch(header_text):
            raise ModelError("the header sets MC_MM_SWITCH, which global cards cannot carry per device")
        self.dl_nm = float(dl_nm)
        self.geometries = {}
        for model, w_um, l_um in geometries:
            shape = geometry(model, w_um, l_um)
            self.geometries[(shape.model, shape.w_um, shape.l_um)] = shape
        files = model_files(header_text, Path(base))
        subcircuits = {}
        for model in sorted({shape.model for shape in self.geometries.values()}):
            path, text = _defining_file(model, files)
            subcircuits[model] = _parse_subcircuit(model, path, text)

        # knob lines
        knobs = [polycd_line(header_text, dl_nm, base), *lint_diff_lines(header_text, dl_nm, base)]
        self.knobs = "\n".join(knobs) + "\n"

        # cards and device parameters for each geometry
        self.devices = {}
        self.instances = {}
        blocks = []
        for shape in self.geometries.values():
            lines, self.instances[shape] = self._geometry(subcircuits[shape.model], shape)
            blocks.append("\n".join(lines))
        self.cards = "\n".join(blocks) + "\n"
        self.text = f"* global models\n{self.knobs}{self.cards}"

    def _geometry(self, subcircuit, shape):
        where = f"{shape.model} w={shape.w_um:g} l={shape.l_um:g}"
        declared = {name for name, _ in subcircuit.locals}
        if not {"l", "w"} <= declared:
            raise ModelError(f"{where}: the subcircuit declares no l or no w")

        # instance parameters at the subcircuit's defaults, local parameters inlined
        values = {"l": _number(shape.l_um), "w": _number(shape.w_um)}
        for name, text in subcircuit.locals:
            if name in values:
                continue
            inlined = _value(text, values, f"{where}, {name}")
            if inlined.startswith("{"):
                inlined = f"({inlined[1:-1]})"
            elif inlined.startswith("-"):
                inlined = f"({inlined})"
            values[name] = inlined

        # the bin
        length_m, width_m = shape.l_um * SCALE_M, shape.w_um * SCALE_M
        chosen = []
        for card in subcircuit.cards:
            bounds = {name: text for name, text in card.parameters if name in ("lmin", "lmax", "wmin", "wmax")}
            if len(bounds) != 4:
                raise ModelError(f"{where}: card {card.base}.{card.bin} has no complete bin bounds")
            bounds = {name: _evaluate(text, where) for name, text in bounds.items()}
            if (_in_bin(length_m, bounds["lmin"], bounds["lmax"])
                    and _in_bin(width_m, bounds["wmin"], bounds["wmax"])):
                chosen.append(card)
        if not chosen:
            raise ModelError(f"{where}: no bin of {subcircuit.device_model} in {subcircuit.path} holds this geometry")
        if len(chosen) > 1:
            raise ModelError(f"{where}: bins {', '.join(card.bin for card in chosen)} all hold this geometry")
        card = chosen[0]

        parameters = [(name, _value(text, values, f"{where}, {name}")) for name, text in card.parameters]
        if shape.model == SPECIAL_NFET:
            parameters = self._shortened_lint(parameters, where)
        lines = [f".model {shape.base}.{card.bin} {card.kind}"]
        for start in range(0, len(parameters), 4):
            lines.append("+ " + " ".join(f"{name}={value}" for name, value in parameters[start:start + 4]))

        # instance parameters, with any global expression kept live in a parameter of its own
        instance = []
        for name, text in subcircuit.device_parameters:
            value = _value(text, values, f"{where}, {name}")
            if value.startswith("{"):
                lines.insert(0, f".param {shape.base}_{name} = {value}")
                value = f"{{{shape.base}_{name}}}"
            instance.append(f"{name}={value}")
        return lines, " ".join(instance)

    def _shortened_lint(self, parameters, where):
        # this flavour has no length knob, so its own card carries dl
        half_m = self.dl_nm * 1e-9 / 2
        if [name for name, _ in parameters].count("lint") != 1:
            raise ModelError(f"{where}: no single lint in the card")
        shortened = []
        for name, value in parameters:
            if name == "lint":
                value = (_number(spice_number(value) - half_m) if not value.startswith("{")
                         else f"{{({value[1:-1]}) - {half_m!r}}}")
            shortened.append((name, value))
        return shortened

    def _shape(self, model, w_um, l_um):
        shape = geometry(model, w_um, l_um)
        key = (shape.model, shape.w_um, shape.l_um)
        if key not in self.geometries:
            raise ModelError(f"{model} w={w_um:g} l={l_um:g} is not among the library's geometries")
        return self.geometries[key]

    def device(self, name, drain, gate, source, bulk, model, w_um, l_um, m=1):
        """A transistor line on the global card of its geometry; sizes in micrometres."""
        shape = self._shape(model, w_um, l_um)
        self.devices[name.lower()] = shape
        return f"m{name} {drain} {gate} {source} {bulk} {shape.base} {self.instances[shape]} m={m:g}"

    def leff_vector(self, name):
        shape = self.devices.get(name.lower())
        if shape is None:
            raise ModelError(f"device {name} was not written by this library")
        if shape.model in LATCHES:
            raise ModelError(f"{name} is a BSIM3 {shape.model}, which reports no leff; read its lint with showmod")
        return f"@m{name.lower()}[leff]"

    def lint_command(self, name):
        if name.lower() not in self.devices:
            raise ModelError(f"device {name} was not written by this library")
        return f"showmod m{name.lower()} : lint"


def library(header_text, geometries, dl_nm=0.0, base=Path(".")):
    return Library(header_text, geometries, dl_nm, base)

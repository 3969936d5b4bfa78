import ast
import functools
import math
import re
from pathlib import Path

from .spice import SpiceError, model_files

PREFIX = "sky130_fd_pr__"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SPICE_NUMBER = re.compile(rf"({NUMBER})(meg|mil|[fpnumkgt])?", re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
ASSIGNMENT = re.compile(r"(?<![\w.])(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)")
GROUP = r"\((?:[^()]|\([^()]*\))*\)"
AREA = r"/sqrt\(l\*w\*mult\)"
MICRON = 1e-6


class MismatchError(ValueError):
    pass


class NoTermError(MismatchError):
    """The card carries no threshold mismatch at the geometry asked for."""


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def statements(text):
    """Logical lines as ngspice joins them, with comments dropped."""
    result = []
    for line in text.splitlines():
        line = re.sub(r"\s[;$].*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if result:
                result[-1] += " " + line[1:].strip()
            continue
        result.append(line)
    return result


@functools.lru_cache(maxsize=None)
def _file_statements(path, stamp):
    return tuple(statements(path.read_text(errors="replace")))


def file_statements(path):
    stat = path.stat()
    return _file_statements(path, (stat.st_mtime_ns, stat.st_size))


def assignments(statement):
    return [(name.lower(), value.strip("{}'").replace(" ", ""))
            for name, value in ASSIGNMENT.findall(statement)]


def depth(text, index):
    return text.count("(", 0, index) - text.count(")", 0, index)


def evaluate(expression, values):
    """Plain arithmetic on numbers and the given names, nothing else."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in values:
            return values[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            operand = walk(node.operand)
            return operand if isinstance(node.op, ast.UAdd) else -operand
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            return left / right
        raise ValueError(ast.dump(node))
    return walk(ast.parse(expression, mode="eval"))


class Kit:
    """The statements of a model header and of every file that it loads."""

    def __init__(self, header_text, base, flavour):
        self.flavour = flavour
        try:
            paths = model_files(header_text, Path(base))
        except (SpiceError, OSError) as error:
            raise MismatchError(f"{flavour}: the model header cannot be followed ({error})") from None
        self.sources = [("the header", statements(header_text))]
        self.sources += [(path, file_statements(path)) for path in paths]

    def fail(self, message):
        raise MismatchError(f"{self.flavour}: {message}")

    def parameter(self, name):
        found = []
        for source, lines in self.sources:
            for line in lines:
                if not re.match(r"\.param\b", line, re.I):
                    continue
                found += [(value, source) for key, value in assignments(line) if key == name.lower()]
        if not found:
            self.fail(f"no file that the header loads defines {name}")
        if len(found) > 1:
            sources = dict.fromkeys(str(source) for _, source in found)
            self.fail(f"{name} is defined {len(found)} times ({', '.join(sources)})")
        value, source = found[0]
        try:
            return spice_number(value), source
        except ValueError:
            self.fail(f"{name} = {value} in {source} is not a number")

    def scale(self):
        values = set()
        for _, lines in self.sources:
            for line in lines:
                if re.match(r"\.options?\b", line, re.I):
                    values.update(value for key, value in assignments(line) if key == "scale")
        try:
            numbers = {spice_number(value) for value in values}
        except ValueError:
            self.fail(f"the scale option is not a number ({', '.join(sorted(values))})")
        if len(numbers) != 1:
            self.fail(f"the loaded files set the scale option to {sorted(values) or 'nothing'}")
        return numbers.pop()

    def card(self, model):
        found = []
        for source, lines in self.sources:
            for index, line in enumerate(lines):
                if re.match(rf"\.subckt\s+{re.escape(model)}(\s|$)", line, re.I):
                    end = next((i for i in range(index, len(lines)) if re.match(r"\.ends\b", lines[i], re.I)), None)
                    if end is None:
                        self.fail(f"the card {model} in {source} has no .ends")
                    found.append((lines[index:end], source))
        if not found:
            self.fail(f"no card {model} in the files that the header loads")
        if len(found) > 1:
            sources = dict.fromkeys(str(source) for _, source in found)
            self.fail(f"{model} has {len(found)} cards ({', '.join(sources)})")
        return found[0]


def in_bin(value, low, high):
    # ngspice takes a bin when low <= value < high. Whole femtometres keep a drawn width that
    # sits on an edge (0.36 um for special_nfet_01v8) from falling out through rounding.
    value, low, high = (round(number * 1e15) for number in (value, low, high))
    return low <= value < high


def select_bin(kit, bins, source, w_um, l_um, scale):
    fitting = []
    for line in bins:
        limits = dict(assignments(line))
        try:
            edges = [spice_number(limits[key]) for key in ("lmin", "lmax", "wmin", "wmax")]
        except (KeyError, ValueError):
            kit.fail(f"a model bin in {source} has no readable lmin, lmax, wmin and wmax")
        if in_bin(l_um * scale, *edges[:2]) and in_bin(w_um * scale, *edges[2:]):
            fitting.append(line)
    if len(fitting) != 1:
        kit.fail(f"{len(fitting)} model bins in {source} take W {w_um:g} by L {l_um:g} um")
    return fitting[0]


def sigma_scale(kit, nominal, spread, divisor):
    if spice_number(nominal) != 0.0:
        kit.fail(f"AGAUSS({nominal},{spread},{divisor}) has a non-zero mean")
    return spice_number(spread) / spice_number(divisor)


def terms(model):
    """Every form of threshold mismatch term that the kit's cards are known to use."""
    model = re.escape(model)
    knob = (rf"sw_mm_vth0_{model}\*mismatch_factor\*MC_MM_SWITCH\*"
            rf"AGAUSS\(({NUMBER}),({NUMBER}),({NUMBER})\){AREA}")
    slope = (rf"MC_MM_SWITCH\*AGAUSS\(({NUMBER}),({NUMBER}),({NUMBER})\)\*"
             rf"(\(+){model}__vth0_slope{AREA}(\)+)")
    return [("knob", re.compile(knob, re.I)), ("slope", re.compile(slope, re.I))]


def added_alone(expression, match):
    before, after = expression[:match.start()], expression[match.end():]
    return (depth(expression, match.start()) == 0 and (before == "" or before.endswith("+"))
            and (after == "" or after[0] in "+-"))


def kit_avt(header_text, flavour, w_um, l_um, base=Path(".")):
    """Pelgrom coefficient in mV um of one flavour, read off the kit's card at W by L.

    The threshold sigma of one device is this figure over sqrt(W L m), as in
    variation.pelgrom_sigma. Only the threshold term is counted. The tox and voff
    mismatch terms of the special cards are left out.
    """
    kit = Kit(header_text, base, flavour)
    model = PREFIX + flavour
    card, source = kit.card(model)

    # units of the card's l and w
    scale = kit.scale()
    if not math.isclose(scale, MICRON, rel_tol=1e-9):
        kit.fail(f"the scale option is {scale:g}, so l and w in {model} are not in micrometres")

    # subcircuit lines and the bin that takes W by L
    bins = [line for line in card if re.match(r"\.model\b", line, re.I)]
    lines = [line for line in card if not re.match(r"\.model\b", line, re.I)]
    patterns = terms(model)
    if any(pattern.search(value) for line in bins for _, value in assignments(line) for _, pattern in patterns):
        lines.append(select_bin(kit, bins, source, w_um, l_um, scale))

    # the one threshold term
    values = [(name, value) for line in lines for name, value in assignments(line)]
    found = [(kind, name, value, match) for name, value in values for kind, pattern in patterns
             for match in pattern.finditer(value)]
    if not found:
        threshold = {"vth0", "delvto"}
        threshold.update(word.lower() for key, value in values if key == "delvto"
                         for word in re.findall(r"[a-z_]\w*", value, re.I))
        varied = [name for name, value in values if name in threshold and "agauss" in value.lower()]
        if varied:
            kit.fail(f"{model} in {source} varies {', '.join(varied)} in a form that is not understood")
        raise NoTermError(f"{flavour}: {model} in {source} has no threshold mismatch term at W {w_um:g} by "
                          f"L {l_um:g} um")
    if len(found) > 1:
        kit.fail(f"{model} in {source} has {len(found)} threshold mismatch terms")
    kind, name, expression, match = found[0]
    if not added_alone(expression, match):
        kit.fail(f"the mismatch term of {model} is not simply added into {name}")

    # coefficient of the standard normal in volts
    nominal, spread, divisor = match.group(1, 2, 3)
    coefficient = sigma_scale(kit, nominal, spread, divisor)
    if kind == "knob":
        coefficient *= kit.parameter(f"sw_mm_vth0_{model}")[0] * kit.parameter("mismatch_factor")[0]
    else:
        if len(match.group(4)) != len(match.group(5)):
            kit.fail(f"unbalanced brackets round the mismatch term in {model}")
        coefficient *= kit.parameter(f"{model}__vth0_slope")[0]

    # geometry factor between the term and the threshold
    if name not in ("delvto", "vth0"):
        delvto = [value for key, value in values if key == "delvto"]
        if len(delvto) != 1:
            kit.fail(f"{model} in {source} has {len(delvto)} delvto expressions")
        product = re.fullmatch(rf"{re.escape(name)}((?:\*{GROUP})+)", delvto[0], re.I)
        if not product:
            kit.fail(f"{model} scales {name} into delvto in a form that is not understood ({delvto[0]})")
        try:
            coefficient *= math.prod(evaluate(group, {"w": w_um, "l": l_um})
                                     for group in re.findall(GROUP, product.group(1)))
        except (ValueError, SyntaxError, ZeroDivisionError):
            kit.fail(f"the geometry factor of {model} cannot be evaluated ({product.group(1)})")

    avt = abs(coefficient) * 1e3
    if not math.isfinite(avt) or avt <= 0.0:
        kit.fail(f"{model} gives a threshold coefficient of {avt:g} mV um")
    return avt

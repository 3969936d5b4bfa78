from dataclasses import dataclass

from .inject import InjectError, spice_number

TRANSISTOR_PREFIX = "sky130_fd_pr__"


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Transistor:
    path: str
    model: str
    nets: tuple
    w_um: float
    l_um: float
    m: int

    @property
    def area_um2(self):
        return self.w_um * self.l_um * self.m


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    return lines


def parse(text):
    """Subcircuits of a hierarchical netlist, by lower-case name."""
    subcircuits, current = {}, None
    for line in _logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {tokens[1]} opens inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError("a .subckt line without a name")
            current = Subcircuit(tokens[1].lower(), [t.lower() for t in tokens[2:] if "=" not in t], [])
            subcircuits[current.name] = current
        elif keyword.startswith(".ends"):
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            continue
        elif keyword[0] == "x":
            words = [t for t in tokens[1:] if "=" not in t]
            if not words:
                raise NetlistError(f"{current.name}: instance {tokens[0]} names no subcircuit")
            values = {}
            for token in tokens[1:]:
                if "=" in token:
                    key, value = token.split("=", 1)
                    values[key.lower()] = value
            current.instances.append((tokens[0].lower(), words[-1].lower(), [w.lower() for w in words[:-1]],
                                      values))
        else:
            raise NetlistError(f"{current.name}: element {tokens[0]} is not a subcircuit instance")
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return subcircuits


def flatten(subcircuits, top, globals_=("0",)):
    """Every transistor under top, with hierarchical paths and nets named from the top.

    A net of the top's ports keeps its name, an inner net is named by the path of
    the instance that holds it (xbank0.xport_data1.dint).
    """
    top = top.lower()
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top} in the netlist")
    transistors = []

    def walk(name, prefix, binding, depth):
        if depth > 64:
            raise NetlistError(f"hierarchy deeper than 64 at {prefix}")
        for instance, cell, nets, values in subcircuits[name].instances:
            path = f"{prefix}{instance}"
            outer = [binding.get(net) or (net if net in globals_ else f"{prefix}{net}") for net in nets]
            if cell.startswith(TRANSISTOR_PREFIX):
                if len(outer) != 4:
                    raise NetlistError(f"{path}: a transistor needs 4 nets, it has {len(outer)}")
                if "w" not in values or "l" not in values:
                    raise NetlistError(f"{path}: no w or l")
                extra = sorted(set(values) - {"w", "l", "m"})
                if extra:
                    raise NetlistError(f"{path}: transistor parameter {', '.join(extra)} would be dropped")
                try:
                    w_um, l_um = spice_number(values["w"]), spice_number(values["l"])
                    m = spice_number(values.get("m", "1"))
                except InjectError as error:
                    raise NetlistError(f"{path}: {error}") from None
                if m != int(m) or m < 1:
                    raise NetlistError(f"{path}: multiplier {values['m']} is not a whole number")
                transistors.append(Transistor(path, cell, tuple(outer), w_um, l_um, int(m)))
                continue
            if cell not in subcircuits:
                raise NetlistError(f"{path}: subcircuit {cell} is not in the netlist")
            if values:
                raise NetlistError(f"{path}: parameter {', '.join(sorted(values))} of a subcircuit instance "
                                   "would be dropped")
            ports = subcircuits[cell].ports
            if len(ports) != len(outer):
                raise NetlistError(f"{path}: {len(outer)} nets for the {len(ports)} ports of {cell}")
            walk(cell, f"{path}.", dict(zip(ports, outer)), depth + 1)

    ports = subcircuits[top].ports
    walk(top, "", {port: port for port in ports}, 0)
    return transistors


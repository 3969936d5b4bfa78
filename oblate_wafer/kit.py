import os
import re
from pathlib import Path

KITS = {"sky130A": "libs.tech/combined/sky130.lib.spice"}
CELL_LIBRARY = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORNERS = ("tt", "ss", "ff", "sf", "fs")


class KitError(RuntimeError):
    pass


def kit_root(kit):
    if kit not in KITS:
        raise KitError(f"kit {kit} is not on this machine (known: {', '.join(KITS)})")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    root = Path(pdk_root) / kit
    library = root / KITS[kit]
    if not library.is_file():
        raise KitError(f"kit {kit}: {library} does not exist (PDK_ROOT={pdk_root})")
    return root


def model_library(kit):
    return kit_root(kit) / KITS[kit]


def header(kit, corner, temp, vdd):
    """Model header for a run outside signoff: the library's corner section, expanded.

    ngspice scans the whole combined file for a .lib section, which costs about 9 s a deck;
    the section's own lines with absolute paths load in under a second.
    """
    if corner not in CORNERS:
        raise KitError(f"corner {corner} is not one of {', '.join(CORNERS)}")
    library = model_library(kit)
    found = re.search(rf"^\.lib\s+{corner}\s*$(.*?)^\.endl", library.read_text(), re.M | re.S)
    if not found:
        raise KitError(f"{library} has no section {corner}")
    lines = [f"* {corner}"]
    for line in found.group(1).strip().splitlines():
        match = re.match(r"^\.include\s+(\S+)", line)
        lines.append(f".include {library.parent / match.group(1)}" if match else line)
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
    return "\n".join(lines) + "\n"


INCLUDE = re.compile(r"^[ \t]*\.(include|inc|lib)[ \t]+\"?([^\"\s]+)\"?(?:[ \t]+(\S+))?", re.I | re.M)


def fet_parameter_file(header_text, base=Path(".")):
    """The kit's parameters_fet_<corner>.spice file that a header loads."""
    for match in INCLUDE.finditer(header_text):
        kind, path, section = match.groups()
        path = (base / path) if not Path(path).is_absolute() else Path(path)
        if kind.lower() == "lib" and section:
            found = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl",
                              path.read_text(), re.M | re.S | re.I)
            if found:
                return fet_parameter_file(found.group(1), path.parent)
        elif re.search(r"parameters_fet_\w+\.spice$", str(path)):
            return path
    raise KitError("the model header loads no parameters_fet_<corner>.spice file")


def corner_polycd(header_text, base=Path(".")):
    """The corner's own sw_polycd expression and its statistical tail, as the kit writes them."""
    path = fet_parameter_file(header_text, base)
    for line in path.read_text().splitlines():
        match = re.match(r"^\.param\s+sw_polycd\s*=\s*\{(.*)\}\s*(\+.*)?$", line.strip())
        if match:
            return match.group(1).strip(), (match.group(2) or "").strip()
    raise KitError(f"{path} defines no sw_polycd")


def cell_netlist(kit):
    path = kit_root(kit) / CELL_LIBRARY
    if not path.is_file():
        raise KitError(f"kit {kit}: {path} does not exist")
    return path


def subckt_text(netlist_text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", netlist_text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"no subcircuit {name} in the netlist")
    return match.group(0)


FACTOR = re.compile(r"\*((?:\([^()]*(?:\([^()]*\))?[^()]*\)\*){2}\([^()]*(?:\([^()]*\))?[^()]*\))")


def knob_geometry_factor(header_text, model, w_um, l_um):
    """The geometry factor by which the kit's card scales its sw_vth0 knob into delvto."""
    from .spice import model_files
    pattern = re.compile(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", re.M | re.S)
    for path in model_files(header_text, Path(".")):
        text = path.read_text(errors="replace")
        card = pattern.search(text)
        if not card:
            continue
        delvto = re.search(r"^\+\s*delvto\s*=\s*\{(.*)\}\s*$", card.group(0), re.M)
        factor = FACTOR.search(delvto.group(1)) if delvto else None
        if not factor:
            raise KitError(f"{model}: no geometry factor in its delvto in {path}")
        expression = factor.group(1)
        if set(re.findall(r"[a-z_]+", expression)) - {"w", "l"}:
            raise KitError(f"{model}: unexpected names in the geometry factor {expression}")
        return float(eval(expression, {"__builtins__": {}}, {"w": w_um, "l": l_um}))
    raise KitError(f"{model}: no card in the files that the header loads")


def loaded_files(header_text, pattern, base=Path(".")):
    """The files that a header loads, through every include, whose names match a pattern."""
    from .spice import model_files
    return [path for path in model_files(header_text, base) if re.search(pattern, path.name)]


def corner_parameter(header_text, name, base=Path(".")):
    """A plain numeric parameter as the corner's files define it, with the file that does."""
    number = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
    found = []
    from .spice import model_files
    for path in model_files(header_text, base):
        for match in re.finditer(rf"^(?:\+|\.param)\s*{re.escape(name)}\s*=\s*{number}\s*$",
                                 path.read_text(errors="replace"), re.M | re.I):
            found.append((float(match.group(1)), path))
    if not found:
        raise KitError(f"the files that the header loads define no {name}")
    if len({value for value, _ in found}) > 1:
        raise KitError(f"{name} is defined with different values in {', '.join(str(p) for _, p in found)}")
    return found[0][0]

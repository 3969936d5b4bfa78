import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import kit

LAYOUTS = "libs.ref/sky130_fd_sc_hd/mag"
MAGIC_TIMEOUT_S = 60
ERROR = re.compile(r"error|couldn't|can't|cannot|no such file|not found", re.I)

# C-only extraction in Magic's default style, written for ngspice in microns
SCRIPT = """\
load {{{layout}}}
select top cell
extract path {{{scratch}}}
extract do local
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice -p {{{scratch}}} -o {{{output}}}
quit -noprompt
"""


class ExtractedError(ValueError):
    pass


def ports(text):
    head = re.match(r"^\.subckt\s+\S+([^\n]*(?:\n\+[^\n]*)*)", text, re.I).group(1)
    return [token for token in head.replace("\n+", " ").split() if "=" not in token]


def devices(text):
    return [line for line in text.splitlines() if line[:1] in "XxMm"]


def canonical(text, cell):
    """The subcircuit with its devices and capacitors in a fixed order.

    Magic writes the coupling capacitors in hash-table order, which changes from run to run,
    so each one is written with its nodes sorted and the list is sorted.
    """
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines()
    head, body = lines[0], lines[1:-1]
    transistors, capacitors = [], []
    for line in body:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if fields[0][0] in "Xx":
            transistors.append(" ".join(fields[1:]))
        elif fields[0][0] in "Cc" and len(fields) == 4:
            capacitors.append((*sorted(fields[1:3]), fields[3]))
        else:
            raise ExtractedError(f"{cell}: unexpected line in the extracted netlist: {line}")
    lines = [" ".join(head.split())]
    lines += [f"X{index} {line}" for index, line in enumerate(sorted(transistors))]
    lines += [f"C{index} {first} {second} {value}" for index, (first, second, value) in enumerate(sorted(capacitors))]
    return "\n".join(lines + [".ends"])


def flop_netlist(cell, kit_root, folder):
    """A cell's subcircuit as Magic extracts it from the kit's layout, with its coupling capacitances.

    The text carries no date, path or version, so every run gives the same text.
    """
    kit_root, folder = Path(kit_root), Path(folder)
    magic = shutil.which("magic")
    if magic is None:
        raise ExtractedError("magic is not on PATH")
    layout = kit_root / LAYOUTS / f"{cell}.mag"
    if not layout.is_file():
        raise ExtractedError(f"no layout of {cell} in the kit ({layout})")
    rcfile = kit_root / "libs.tech" / "magic" / f"{kit_root.name}.magicrc"
    if not rcfile.is_file():
        raise ExtractedError(f"no Magic startup file {rcfile}")
    plain_path = kit_root / kit.CELL_LIBRARY
    try:
        plain = kit.subckt_text(plain_path.read_text(errors="replace"), cell)
    except (OSError, kit.KitError):
        raise ExtractedError(f"no subcircuit {cell} in the cell netlist {plain_path}") from None

    folder.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"magic_{cell}_", dir=folder) as scratch:
        scratch = Path(scratch).resolve()
        output = scratch / f"{cell}.spice"
        (scratch / "extract.tcl").write_text(SCRIPT.format(layout=layout.resolve(), scratch=scratch, output=output))
        # the kit's startup file finds the technology through PDK_ROOT
        environment = {**os.environ, "PDK_ROOT": str(kit_root.resolve().parent), "MAGTYPE": "mag"}
        try:
            result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"],
                                    cwd=scratch, env=environment, capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL, timeout=MAGIC_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise ExtractedError(f"{cell}: Magic did not finish within {MAGIC_TIMEOUT_S} s") from None
        log = result.stdout + result.stderr
        error = next((line.strip() for line in log.splitlines() if ERROR.search(line)), None)
        if result.returncode != 0 or error:
            raise ExtractedError(f"{cell}: Magic failed: {error or f'exit {result.returncode}'}")
        if not output.is_file():
            raise ExtractedError(f"{cell}: Magic wrote no netlist")
        written = output.read_text(errors="replace")

    try:
        text = kit.subckt_text(written, cell)
    except kit.KitError:
        raise ExtractedError(f"{cell}: the extracted netlist holds no subcircuit {cell}") from None
    if ports(text) != ports(plain):
        raise ExtractedError(f"{cell}: extracted ports {' '.join(ports(text))}, the kit's netlist has "
                             f"{' '.join(ports(plain))}")
    if len(devices(text)) != len(devices(plain)):
        raise ExtractedError(f"{cell}: {len(devices(text))} devices extracted, the kit's netlist holds "
                             f"{len(devices(plain))}")
    return canonical(text, cell)

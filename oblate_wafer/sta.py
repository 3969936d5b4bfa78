import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STA_SCRIPTS = ROOT / "sta"
MACRO = "sky130_sram_1kbyte_1rw1r_32x256_8"
HD_PREFIX = "sky130_fd_sc_hd__"
TIMED_PATH_FIGURES = ("window_captures_inside", "window_captures_outside", "launch_ns", "launch_slack_ns",
                      "read_ns", "read_sigma_ns", "read_slack_ns")
COUNTS = ("window_captures_inside", "window_captures_outside")
OUTSIDE = "outside window:"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
TROUBLE = re.compile(r"warning|error", re.I)
REFERENCE = re.compile(r"\$\{(\w+)\}")
STAT_CELLS = re.compile(r"^\s*(\d+)\s+cells\s*$")
STAT_ENTRY = re.compile(r"^\s*(\d+)\s+(\S+)\s*$")


class StaError(ValueError):
    pass


def _merged(environment):
    merged = dict(os.environ)
    merged.update({name: str(value) for name, value in environment.items()})
    return merged


def _run(tool, arguments, environment, timeout_s):
    executable = shutil.which(tool, path=environment.get("PATH", ""))
    if executable is None:
        raise StaError(f"{tool} is not on PATH")
    try:
        result = subprocess.run([executable, *arguments], cwd=ROOT, env=environment, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise StaError(f"{tool} {' '.join(arguments)} ran past {timeout_s} s") from None
    lines = (result.stdout + "\n" + result.stderr).splitlines()
    tail = "\n".join(lines[-20:])
    if result.returncode != 0:
        raise StaError(f"{tool} {' '.join(arguments)} exited with {result.returncode}:\n{tail}")
    trouble = [line for line in lines if TROUBLE.search(line)]
    if trouble:
        raise StaError(f"{tool} {' '.join(arguments)} reported:\n" + "\n".join(trouble[:20]))
    return result.stdout.splitlines()


def run_sta(script, environment, timeout_s=300, figures=TIMED_PATH_FIGURES):
    """Runs an OpenSTA script and returns its name = value figures, with the validity window's
    outside lines under "outside"."""
    script = Path(script)
    if not script.is_file():
        raise StaError(f"no STA script {script}")
    lines = _run("sta", ["-no_init", "-no_splash", "-exit", str(script)], _merged(environment), timeout_s)

    found, outside = {}, []
    for line in lines:
        if not line.strip():
            continue
        if line.startswith(OUTSIDE):
            outside.append(line)
            continue
        match = FIGURE.match(line)
        if not match or not NUMBER.match(match.group(2)):
            raise StaError(f"{script.name}: unparsed line {line!r}")
        name, value = match.groups()
        if name in found:
            raise StaError(f"{script.name}: {name} printed twice")
        found[name] = int(value) if name in COUNTS else float(value)

    missing = [name for name in figures if name not in found]
    if missing:
        raise StaError(f"{script.name}: no {', '.join(missing)} in the output")
    if "window_captures_outside" in found and found["window_captures_outside"] != len(outside):
        raise StaError(f"{script.name}: {found['window_captures_outside']} captures outside counted, "
                       f"{len(outside)} named")
    found["outside"] = outside
    return found


MISSING_EDGE = re.compile(r"^missing edge: (\S+) (setup|hold) (rise|fall)$")


def constraint_edges(view_path, pins, macro=MACRO, clock="clk1", timeout_s=120):
    """Each listed input pin's setup and hold against the clock in a view, for both data edges: the count
    checked and every (pin, check, edge) that the view lacks."""
    script = ROOT / "sta" / "constraint_edges.tcl"
    if not pins:
        raise StaError("no pin to check for constraint edges")
    environment = _merged({"VIEW": str(view_path), "MACRO": macro, "CLOCK": clock, "PINS": " ".join(pins)})
    lines = _run("sta", ["-no_init", "-no_splash", "-exit", str(script)], environment, timeout_s)
    found, missing = {}, []
    for line in lines:
        if not line.strip():
            continue
        edge = MISSING_EDGE.match(line)
        if edge:
            missing.append(edge.groups())
            continue
        match = FIGURE.match(line)
        if not match or not match.group(2).isdigit() or match.group(1) in found:
            raise StaError(f"{script.name}: unparsed line {line!r}")
        found[match.group(1)] = int(match.group(2))
    for name in ("constraint_edges_checked", "constraint_edges_missing"):
        if name not in found:
            raise StaError(f"{script.name}: no {name} in the output")
    if found["constraint_edges_checked"] != 4 * len(pins) or found["constraint_edges_missing"] != len(missing):
        raise StaError(f"{script.name}: {found['constraint_edges_checked']} edges checked and "
                       f"{found['constraint_edges_missing']} missing counted, {4 * len(pins)} and {len(missing)} "
                       "expected")
    return found["constraint_edges_checked"], missing


def _expanded(text, environment, name):
    # yosys reads no environment variables in a script, so ${NAME} is put in here
    def value(match):
        if match.group(1) not in environment:
            raise StaError(f"{name}: environment variable {match.group(1)} is not set")
        return environment[match.group(1)]
    return REFERENCE.sub(value, text)


def _stat_cells(lines, name):
    """The cell counts of the last stat report in a yosys log."""
    start = max((index for index, line in enumerate(lines) if STAT_CELLS.match(line)), default=None)
    if start is None:
        raise StaError(f"{name}: no cell count from stat")
    total = int(STAT_CELLS.match(lines[start]).group(1))
    cells = {}
    for line in lines[start + 1:]:
        match = STAT_ENTRY.match(line)
        if not match:
            break
        cells[match.group(2)] = cells.get(match.group(2), 0) + int(match.group(1))
    if sum(cells.values()) != total:
        raise StaError(f"{name}: stat lists {sum(cells.values())} of its {total} cells")
    return cells


def run_yosys(script, environment, timeout_s=300):
    """Runs a yosys script and returns the macro instances and mapped hd cells of its last stat."""
    script = Path(script)
    if not script.is_file():
        raise StaError(f"no yosys script {script}")
    merged = _merged(environment)
    text = _expanded(script.read_text(), merged, script.name)

    with tempfile.TemporaryDirectory(prefix="oblate_wafer_yosys_") as folder:
        expanded = Path(folder) / script.name
        expanded.write_text(text)
        lines = _run("yosys", ["-s", str(expanded)], merged, timeout_s)

    cells = _stat_cells(lines, script.name)
    unmapped = sorted(cell for cell in cells if cell != MACRO and not cell.startswith(HD_PREFIX))
    if unmapped:
        raise StaError(f"{script.name}: cells left unmapped: {', '.join(unmapped)}")
    return {"macro_instances": cells.get(MACRO, 0),
            "hd_cells": sum(count for cell, count in cells.items() if cell.startswith(HD_PREFIX)),
            "cells": cells}

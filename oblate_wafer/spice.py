import functools
import hashlib
import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"error|could not find|fatal|singular matrix|timestep too small|aborted", re.I)
INCLUDE = re.compile(r"^[ \t]*\.(?:include|inc)[ \t]+\"?([^\"\s]+)\"?|^[ \t]*\.lib[ \t]+\"?([^\"\s]+)\"?[ \t]+\S+",
                     re.I | re.M)
REQUIRED_VERSION = "ngspice-45"


class SpiceError(RuntimeError):
    pass


def build_root():
    return Path(os.environ.get("OBLATE_WAFER_BUILD", "build"))


@functools.lru_cache(maxsize=None)
def ngspice_version():
    try:
        output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL).stdout
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-\S+", output)
    if not match:
        raise SpiceError(f"ngspice -v printed no version: {output.strip()[:200]}")
    if match.group(0) != REQUIRED_VERSION:
        raise SpiceError(f"{match.group(0)} found, {REQUIRED_VERSION} is needed")
    return match.group(0)


_hashes = {}
_hash_lock = threading.Lock()


def _file_hash(path):
    stat = path.stat()
    key = (str(path), stat.st_mtime_ns, stat.st_size)
    with _hash_lock:
        if key not in _hashes:
            _hashes[key] = hashlib.sha256(path.read_bytes()).hexdigest()
        return _hashes[key]


def _included(text, base):
    paths = []
    for included, library in INCLUDE.findall(text):
        name = included or library
        path = Path(name) if Path(name).is_absolute() else base / name
        if not path.is_file():
            raise SpiceError(f"included file {path} does not exist")
        paths.append(path.resolve())
    return paths


@functools.lru_cache(maxsize=None)
def _children(path, stamp):
    """The files that one model file includes; stamp ties the entry to the file's content."""
    return tuple(_included(path.read_text(errors="replace"), path.parent))


def model_files(text, base):
    """Every file that a deck loads, followed through nested includes and library sections."""
    found, seen, queue = [], set(), list(reversed(_included(text, Path(base))))
    while queue:
        path = queue.pop()
        if path in seen:
            continue
        found.append(path)
        seen.add(path)
        stat = path.stat()
        queue.extend(reversed(_children(path, (stat.st_mtime_ns, stat.st_size))))
    return found


def cache_key(deck, base):
    digest = hashlib.sha256()
    digest.update(deck.encode())
    digest.update(ngspice_version().encode())
    for path in sorted(model_files(deck, base)):
        digest.update(str(path).encode())
        digest.update(_file_hash(path).encode())
    return digest.hexdigest()


SHOWMOD = re.compile(r"^ow_showmod\s+(\w+)\s+(\w+)\s*$")
MODEL_VALUE = re.compile(r"^\s*(\w+)\s+([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def parse(output):
    """Figures printed as name = value, and model parameters that showmod prints after a marker.

    A deck writes 'echo ow_showmod FIGURE PARAMETER' before each showmod, whose output
    has no name of its own.
    """
    values, pending = {}, None
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
            continue
        marker = SHOWMOD.match(line.strip())
        if marker:
            pending = (marker.group(1).lower(), marker.group(2).lower())
            continue
        if pending:
            found = MODEL_VALUE.match(line)
            if found and found.group(1).lower() == pending[1]:
                values[pending[0]] = float(found.group(2))
                pending = None
    return values


def first_error(output):
    for line in output.splitlines():
        # ngspice echoes the deck's title line, which is free text
        if line.startswith("Circuit:"):
            continue
        if ERROR.search(line):
            return line.strip()
    return None


def _run_folder():
    folder = build_root() / "run" / f"worker{os.getpid()}_{threading.get_ident()}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def run(deck, name, expected, base=None):
    """Run one deck in batch mode and return its printed figures.

    expected lists the figures that the deck must print; a missing or non-finite
    one, an error line or a non-zero exit stops with the deck's path.
    """
    base = Path(base or os.getcwd())
    key = cache_key(deck, base)
    cache = build_root() / "cache" / key[:2] / f"{key}.out"
    folder = _run_folder()
    path = folder / f"{name}.sp"
    path.write_text(deck)
    if cache.is_file():
        output = cache.read_text()
    else:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        output = result.stdout + result.stderr
        (folder / f"{name}.out").write_text(output)
        error = first_error(output)
        if result.returncode != 0 or error:
            raise SpiceError(f"{path}: ngspice failed: {error or f'exit {result.returncode}'}")
    values = parse(output)
    missing = [figure for figure in expected if figure not in values or not math.isfinite(values[figure])]
    if missing:
        raise SpiceError(f"{path}: no value for {', '.join(missing)}: "
                         f"{first_error(output) or 'the measure failed'}")
    if not cache.is_file():
        cache.parent.mkdir(parents=True, exist_ok=True)
        temporary = cache.with_suffix(f".{os.getpid()}_{threading.get_ident()}")
        temporary.write_text(output)
        temporary.replace(cache)
    return values


def workers():
    return int(os.environ.get("OBLATE_WAFER_WORKERS", len(os.sched_getaffinity(0))))


def run_all(jobs, executor=None):
    """Run (deck, name, expected) jobs on an executor and return their figures in order."""
    if executor is None:
        with ThreadPoolExecutor(max_workers=workers()) as pool:
            return run_all(jobs, pool)
    futures = [executor.submit(run, *job) for job in jobs]
    return [future.result() for future in futures]

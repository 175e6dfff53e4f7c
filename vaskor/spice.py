# ==============================================================================
# vaskor/spice.py   ngspice runs, raw files and log measures
# ==============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

import numpy


class SpiceError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# An aborted ngspice run can still exit with code 0, so the log is searched for
# these. A failed measure prints "Error: measure ..." and is left to require().
FAILURE_PATTERNS = [
    re.compile(r"^\s*error\b(?!\s*=)(?!:\s*measure\b)", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"incomplete or empty netlist", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"unable to find definition of model", re.IGNORECASE),
    re.compile(r"instance line, ignored", re.IGNORECASE),
    re.compile(r"is not available or has zero length", re.IGNORECASE),
    re.compile(r"fatal error", re.IGNORECASE),
]


def spiceinit_text():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk_root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    return f"set num_threads=1\nosdi {osdi}\n"


def failures(log):
    """Lines of an ngspice log that show a failed run."""
    return [line.strip() for line in log.splitlines()
            if any(pattern.search(line) for pattern in FAILURE_PATTERNS)]


def run(deck: str, folder, name: str = "run") -> str:
    """Run one deck in batch mode in folder and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(spiceinit_text())

    try:
        with open(log_path, "wb") as log_file:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                                    stdin=subprocess.DEVNULL, stdout=log_file,
                                    stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SpiceError("ngspice was not found on PATH") from None

    log = log_path.read_bytes().decode("utf-8", errors="replace")
    failed = failures(log)
    if result.returncode != 0 or failed:
        shown = "".join(f"\n  {line}" for line in failed[:5])
        raise SpiceError(f"ngspice run failed with exit code {result.returncode}, "
                         f"see {log_path}{shown}")
    return log


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def _header_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise SpiceError("raw file truncated")
    return data[position:end].decode("ascii", errors="replace").rstrip("\r"), end + 1


def _read_plot(data, position, path):
    fields = {}
    names = []
    while True:
        line, position = _header_line(data, position)
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            try:
                count = int(fields["no. variables"])
            except (KeyError, ValueError):
                raise SpiceError(f"{path}: no variable count before the list") from None
            for _ in range(count):
                line, position = _header_line(data, position)
                parts = line.split()
                if len(parts) < 3 or not parts[0].isdigit():
                    raise SpiceError(f"{path}: bad variable line {line!r}")
                names.append(parts[1].lower())
            continue
        if not key:
            continue
        fields[key] = value.strip()

    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
        flags = fields.get("flags", "real").lower().split()
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: header lacks the variable or point count") from None
    if count < 1 or points < 1 or len(names) != count:
        raise SpiceError(f"{path}: plot with {count} variables, {points} points "
                         f"and {len(names)} names")
    is_complex = "complex" in flags
    width = 2 if is_complex else 1

    # Binary data
    if key == "binary":
        size = points * count * width * 8
        if position + size > len(data):
            raise SpiceError(f"{path}: binary data truncated")
        values = numpy.frombuffer(data, dtype="<f8", count=points * count * width,
                                  offset=position).reshape(points, count * width)
        position += size
        if is_complex:
            values = values[:, 0::2] + 1j * values[:, 1::2]
        return _plot(names, values), position

    # ASCII data
    values = numpy.empty((points, count), dtype=complex if is_complex else float)
    for point in range(points):
        for variable in range(count):
            line, position = _header_line(data, position)
            while not line.strip():
                line, position = _header_line(data, position)
            parts = line.split()
            if variable == 0:
                if len(parts) != 2 or parts[0] != str(point):
                    raise SpiceError(f"{path}: bad data line {line!r} at point {point}")
                text = parts[1]
            else:
                if len(parts) != 1:
                    raise SpiceError(f"{path}: bad data line {line!r} at point {point}")
                text = parts[0]
            try:
                if is_complex:
                    real, imaginary = text.split(",")
                    values[point, variable] = complex(float(real), float(imaginary))
                else:
                    values[point, variable] = float(text)
            except ValueError:
                raise SpiceError(f"{path}: bad value {text!r} at point {point}") from None
    return _plot(names, values), position


def _plot(names, values):
    plot = dict(zip(names, values.T.copy()))

    # The sweep of an AC plot is stored as complex with a zero imaginary part
    for name in ("frequency", "time"):
        sweep = plot.get(name)
        if sweep is not None and numpy.iscomplexobj(sweep) and not sweep.imag.any():
            plot[name] = sweep.real.copy()
    return plot


def read_raw_plots(path) -> list[dict]:
    """Every plot of an ngspice raw file, binary or ASCII."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SpiceError(f"cannot read raw file {path}: {error}") from None

    plots = []
    position = 0
    while True:
        while position < len(data) and data[position:position + 1] in b"\r\n \t":
            position += 1
        if position >= len(data):
            break
        if not data.startswith(b"Title:", position):
            raise SpiceError(f"{path}: expected a plot header at byte {position}")
        plot, position = _read_plot(data, position, path)
        plots.append(plot)

    if not plots:
        raise SpiceError(f"{path}: no plot in raw file")
    return plots


def read_raw(path) -> dict[str, numpy.ndarray]:
    """The last plot of an ngspice raw file, as lower-case name to array."""
    return read_raw_plots(path)[-1]


# ------------------------------------------------------------------------------
# Log measures
# ------------------------------------------------------------------------------

MEASURE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)(.*)$")
TRAILING_KEYS = re.compile(r"^(\s+\w+\s*=\s*\S+)*\s*$")
MEASURE_ERROR = re.compile(r"^\s*error:\s*measure\s+(\S+)", re.IGNORECASE)
MEASURE_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*\bfailed!?\s*$",
                            re.IGNORECASE)


def _scan(log):
    values = {}
    failed = set()
    for line in log.splitlines():
        for pattern in (MEASURE_ERROR, MEASURE_FAILED):
            match = pattern.match(line)
            if match:
                failed.add(match.group(1).lower())
        match = MEASURE_LINE.match(line)
        if not match:
            continue
        name, text, rest = match.group(1).lower(), match.group(2), match.group(3)

        # Extra text is allowed only as key=value pairs (from=, to=, at=), so
        # that resource lines such as "Stack = 0 bytes." are not read as figures.
        if not TRAILING_KEYS.match(rest):
            continue
        if text.lower() == "failed":
            failed.add(name)
            continue
        try:
            value = float(text)
        except ValueError:
            continue
        if not math.isfinite(value):
            failed.add(name)
            continue
        values[name] = value

    # A failed measure keeps its old value, so a number printed for that name
    # anywhere in the log is stale and is dropped.
    for name in failed:
        values.pop(name, None)
    return values, failed


def measures(log: str) -> dict[str, float]:
    """Every 'name = number' line of a log, lower-case names, failed ones left out."""
    return _scan(log)[0]


def require(log: str, names) -> dict[str, float]:
    """The named measures, or SpiceError if any is missing or failed."""
    if isinstance(names, str):
        names = [names]
    values, failed = _scan(log)
    wanted = [name.lower() for name in names]
    bad = [name for name in wanted if name in failed]
    missing = [name for name in wanted if name not in values and name not in failed]
    if bad or missing:
        raise SpiceError(f"measures failed: {bad or 'none'}, missing: {missing or 'none'}")
    return {name: values[name] for name in wanted}

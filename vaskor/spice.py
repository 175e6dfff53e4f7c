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
    return run_timed(deck, folder, name)[0]


def run_timed(deck: str, folder, name: str = "run"):
    """(log, CPU seconds of this ngspice process alone) of one deck in batch mode.

    The CPU comes from the process's own rusage, so runs made at once from
    several threads do not count each other's time.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)

    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(spiceinit_text())

    try:
        with open(log_path, "wb") as log_file:
            process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder,
                                       stdin=subprocess.DEVNULL, stdout=log_file,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError:
        raise SpiceError("ngspice was not found on PATH") from None
    cpu = usage.ru_utime + usage.ru_stime

    log = log_path.read_bytes().decode("utf-8", errors="replace")
    failed = failures(log)
    if process.returncode != 0 or failed:
        shown = "".join(f"\n  {line}" for line in failed[:5])
        raise SpiceError(f"ngspice run failed with exit code {process.returncode}, "
                         f"see {log_path}{shown}")
    return log, cpu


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


# ------------------------------------------------------------------------------
# Transient counters
# ------------------------------------------------------------------------------

# Printed by "rusage tranpoints traniter accept rejected" after a tran
COUNTER_NAMES = {
    "transient timepoints": "points",
    "transient iterations": "iterations",
    "accepted timepoints":  "accepted",
    "rejected timepoints":  "rejected",
}
COUNTER_LINE = re.compile(r"^\s*(transient timepoints|transient iterations|accepted timepoints|"
                          r"rejected timepoints)\s*=\s*(\S*)\s*$", re.IGNORECASE)
RUSAGE_COMMAND = "rusage tranpoints traniter accept rejected"


def transient_counters(log: str) -> dict[str, int]:
    """ngspice's own time point and Newton iteration counts of the last tran in a log.

    points and iterations must be there. accepted and rejected are kept
    where the log gives them.
    """
    counters = {}
    for line in log.splitlines():
        match = COUNTER_LINE.match(line)
        if not match:
            continue
        key, text = COUNTER_NAMES[match.group(1).lower()], match.group(2)
        try:
            value = int(text)
        except ValueError:
            raise SpiceError(f"unreadable counter line {line.strip()!r}") from None
        if value < 0:
            raise SpiceError(f"negative counter in {line.strip()!r}")
        counters[key] = value
    missing = [key for key in ("points", "iterations") if key not in counters]
    if missing:
        raise SpiceError(f"the log gives no transient {' or '.join(missing)} count; the deck "
                         f"must end its run with '{RUSAGE_COMMAND}'")
    if counters["points"] == 0:
        raise SpiceError("the log counts no transient time point")
    return counters


# ------------------------------------------------------------------------------
# FinFET count of a netlist
# ------------------------------------------------------------------------------

FINFET_MODEL_TYPES = ("bsimcmg",)
INLINE_COMMENT = re.compile(r"\s[$;].*$")


def _statements(text, title):
    """Lines of SPICE text with continuations joined and comments dropped."""
    statements = []
    lines = text.splitlines()
    if title:
        lines = lines[1:]
    for raw in lines:
        line = INLINE_COMMENT.sub("", raw.rstrip())
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise SpiceError(f"continuation with nothing to continue: {raw!r}")
            statements[-1] += " " + stripped[1:]
            continue
        statements.append(stripped)
    return statements


def _include_path(statement, folder):
    parts = statement.split(None, 1)
    if len(parts) != 2:
        raise SpiceError(f"include without a file: {statement!r}")
    path = Path(parts[1].strip().strip("'\""))
    return path if path.is_absolute() else Path(folder) / path


def read_netlist(text, folder, title=True, netlist=None, seen=None):
    """Subcircuits, models and top-level lines of SPICE text and the files it includes.

    Returns {"subckts": name to lines, "models": name to type, "top": lines},
    with lower-case names. Control blocks are skipped.
    """
    if netlist is None:
        netlist = {"subckts": {}, "models": {}, "top": []}
    seen = set() if seen is None else seen
    current, control = None, False
    for statement in _statements(text, title):
        lowered = statement.lower()
        keyword = lowered.split()[0]
        if control:
            control = keyword != ".endc"
            continue
        if keyword == ".control":
            control = True
        elif keyword in (".include", ".inc"):
            path = _include_path(statement, folder)
            if path.resolve() in seen:
                continue
            seen.add(path.resolve())
            try:
                included = path.read_text(errors="replace")
            except OSError as error:
                raise SpiceError(f"cannot read included file {path}: {error}") from None
            read_netlist(included, path.parent, False, netlist, seen)
        elif keyword == ".lib":
            raise SpiceError(f"library sections are not followed: {statement!r}")
        elif keyword == ".subckt":
            parts = lowered.split()
            if len(parts) < 2 or current is not None:
                raise SpiceError(f"unexpected subcircuit line {statement!r}")
            current = parts[1]
            if current in netlist["subckts"]:
                raise SpiceError(f"subcircuit {current} is defined twice")
            netlist["subckts"][current] = []
        elif keyword == ".ends":
            if current is None:
                raise SpiceError(".ends outside a subcircuit")
            current = None
        elif keyword == ".model":
            parts = lowered.split()
            if len(parts) < 3:
                raise SpiceError(f"model line without a type: {statement!r}")
            netlist["models"][parts[1]] = parts[2]
        elif not keyword.startswith("."):
            (netlist["top"] if current is None else netlist["subckts"][current]).append(lowered)
    if current is not None:
        raise SpiceError(f"subcircuit {current} has no .ends")
    return netlist


def _reference(statement):
    """Model or subcircuit name of an element line: the last word before any parameter."""
    words = statement.split()
    names = []
    for word in words[1:]:
        if "=" in word or word == "params:":
            break
        names.append(word)
    if len(names) < 2:
        raise SpiceError(f"unparsed device line {statement!r}")
    return names[-1]


def _is_finfet_model(netlist, model):
    kind = netlist["models"].get(model)
    return kind is not None and any(name in kind for name in FINFET_MODEL_TYPES)


def _count_lines(netlist, lines, memo, path):
    """FinFETs in lines, in total and by the instance that holds them."""
    total, by_instance = 0, {}
    for statement in lines:
        letter = statement[0]
        if letter == "x":
            subckt = _reference(statement)
            if subckt not in netlist["subckts"]:
                raise SpiceError(f"unknown subcircuit {subckt} in {statement!r}")
            count = _count_subckt(netlist, subckt, memo, path)
            by_instance[statement.split()[0]] = count
            total += count
        elif letter in ("n", "m"):
            model = _reference(statement)
            if _is_finfet_model(netlist, model):
                total += 1
            elif letter == "n":
                raise SpiceError(f"unparsed device line {statement!r}: "
                                 f"{model} is no FinFET model of the kit")
    return total, by_instance


def _count_subckt(netlist, name, memo, path):
    if name in path:
        raise SpiceError(f"subcircuit {name} contains itself")
    if name not in memo:
        memo[name] = _count_lines(netlist, netlist["subckts"][name], memo, path + (name,))[0]
    return memo[name]


def finfet_count(text, folder, instance=None):
    """FinFET instances of a deck, or under one top-level instance, and by its children.

    The deck's includes are followed, so the count comes from the netlist
    files themselves. FinFET models are those of a BSIM-CMG type. Returns
    (total, {child instance: count}).
    """
    netlist = read_netlist(text, folder)
    memo = {}
    if instance is None:
        total, children = _count_lines(netlist, netlist["top"], memo, ())
    else:
        lines = [line for line in netlist["top"] if line.split()[0] == instance.lower()]
        if len(lines) != 1:
            raise SpiceError(f"the deck holds {len(lines)} instances named {instance}")
        subckt = _reference(lines[0])
        if subckt not in netlist["subckts"]:
            raise SpiceError(f"unknown subcircuit {subckt} in {lines[0]!r}")
        total, children = _count_lines(netlist, netlist["subckts"][subckt], memo, (subckt,))
    if total == 0:
        raise SpiceError(f"no FinFET found in {instance or 'the deck'}")
    return total, children

# ==============================================================================
# vaskor/bench.py   Run folder, corner and entry point of a command bench
# ==============================================================================
import os
import pathlib
import resource
import sys


class BenchError(RuntimeError):
    pass


def environment(bench):
    """Header, netlist, run folder, corner and vdd that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{bench} runs under signoff; not set: " + " ".join(missing))
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def figure(name, value, digits=6):
    """One 'name = value' line, the form in which signoff reads a bench's figures."""
    print(f"{name} = {value:.{digits}g}", flush=True)


def cpu_seconds():
    """CPU time of this process and every finished child, in seconds."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(main, name, errors=()):
    """Run a bench's main, print its CPU time, and exit 1 with the cause on a failure."""
    from vaskor import spice

    try:
        main()
    except (BenchError, spice.SpiceError, ValueError, *errors) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        print(f"{name} CPU {cpu_seconds():.0f} s")
        sys.exit(1)
    print(f"{name} CPU {cpu_seconds():.0f} s")

# ==============================================================================
# vaskor/bench.py   Run folder and corner of a signoff command bench
# ==============================================================================
import os
import pathlib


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

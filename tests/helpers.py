# ==============================================================================
# tests/helpers.py   Plain ngspice runs and bench scripts loaded as modules
# ==============================================================================
import importlib.util
import pathlib
import subprocess

import numpy as np


def run_ngspice(deck, folder, output="out.txt", min_rows=1):
    """Run deck in folder and return the columns that it writes to output."""
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "bench.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    for marker in ("error", "aborted", "singular"):
        assert marker not in log.lower(), log
    data = np.loadtxt(folder / output, skiprows=1, ndmin=2)
    assert data.shape[0] >= min_rows, log
    return data


def load_script(name, path):
    """A script of the project (benches/, tests/cases/) imported as a module."""
    root = pathlib.Path(__file__).resolve().parent.parent
    spec = importlib.util.spec_from_file_location(name, root / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module

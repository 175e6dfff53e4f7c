# ==============================================================================
# tests/test_receiver_bench.py   Failures of the model and lane benches
# ==============================================================================
import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("receiver", ROOT / "benches" / "receiver.py")
receiver = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(receiver)


# ------------------------------------------------------------------------------
# Reported failures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("error", [receiver.frontend.FrontEndError("no operating point"),
                                   receiver.cosim.CosimError("Icarus stopped")])
def test_a_front_end_or_cosim_failure_exits_1_with_its_cause_and_cpu(monkeypatch, capsys, error):
    def failing():
        raise error

    monkeypatch.setattr(receiver, "main", failing)
    monkeypatch.setattr(sys, "argv", ["receiver.py", "model"])
    with pytest.raises(SystemExit) as stop:
        receiver.bench.run(receiver.main, "model", errors=receiver.REPORTED)
    assert stop.value.code == 1
    out, err = capsys.readouterr()
    assert f"model failed: {error}" in err
    assert "model CPU" in out


def test_the_bench_script_reports_a_missing_environment():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "receiver.py"), "model"],
                          cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode == 1
    assert "model failed:" in done.stderr and "SIGNOFF_HEADER" in done.stderr
    assert "model CPU" in done.stdout

# ==============================================================================
# tests/test_spice.py   Tests of vaskor.spice on small ngspice runs
# ==============================================================================

import subprocess

import numpy
import pytest

from vaskor import spice

RESISTANCE = 1e3
CAPACITANCE = 1e-12
TAU = RESISTANCE * CAPACITANCE

RC_DECK = """rc step and ac response
v1 in 0 pulse(0 1 0 1f 1f 1 2) ac 1
r1 in out 1k
c1 out 0 1p
.control
tran 1p 5n
write rc_tran.raw v(out) i(v1)
meas tran t_half when v(out)=0.5
meas tran t_never when v(out)=2
set filetype=ascii
write rc_tran_ascii.raw v(out) i(v1)
ac lin 3 1e8 {corner}
write rc_ac_ascii.raw v(out)
set filetype=binary
write rc_ac.raw v(out)
.endc
.end
""".replace("{corner}", repr(1 / (2 * numpy.pi * TAU)))


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    with pytest.MonkeyPatch.context() as patch:
        patch.delenv("SPICE_USERINIT_DIR", raising=False)
        log = spice.run(RC_DECK, folder, "rc")
    return folder, log


# ------------------------------------------------------------------------------
# Runs and raw files
# ------------------------------------------------------------------------------

def test_run_writes_deck_log_and_spiceinit(rc_run):
    folder, log = rc_run
    assert (folder / "rc.sp").read_text().startswith("rc step and ac response")
    assert (folder / "rc.log").read_text() == log
    spiceinit = (folder / ".spiceinit").read_text().splitlines()
    assert "set num_threads=1" in spiceinit
    assert any(line.startswith("osdi ") and line.endswith(
        "asap7/models/osdi/bsimcmg.osdi") for line in spiceinit)


@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_tran_ascii.raw"])
def test_step_response_read_back(rc_run, name):
    folder, _ = rc_run
    wave = spice.read_raw(folder / name)
    assert set(wave) == {"time", "v(out)", "i(v1)"}
    t, v, current = wave["time"], wave["v(out)"], wave["i(v1)"]
    assert t[-1] == pytest.approx(5e-9)

    # The source delivers the charging current, so ngspice reports it negative
    late = t > 0.1e-9
    assert v[late] == pytest.approx(1 - numpy.exp(-t[late] / TAU), abs=2e-3)
    assert current[late] == pytest.approx(-(1 - v[late]) / RESISTANCE, abs=1e-7)
    assert numpy.all(current[late] < 0)


@pytest.mark.parametrize("name", ["rc_ac.raw", "rc_ac_ascii.raw"])
def test_ac_response_read_back(rc_run, name):
    folder, _ = rc_run
    wave = spice.read_raw(folder / name)
    frequency, response = wave["frequency"], wave["v(out)"]
    assert not numpy.iscomplexobj(frequency)
    assert numpy.iscomplexobj(response)
    expected = 1 / (1 + 2j * numpy.pi * frequency * TAU)
    assert response == pytest.approx(expected, rel=1e-6)
    assert numpy.angle(response[-1], deg=True) == pytest.approx(-45, abs=1e-4)


def test_measures_from_a_real_log(rc_run):
    _, log = rc_run
    values = spice.measures(log)
    assert values["t_half"] == pytest.approx(TAU * numpy.log(2), rel=2e-3)
    assert "t_never" not in values
    assert spice.require(log, ["t_half"]) == {"t_half": values["t_half"]}
    with pytest.raises(spice.SpiceError):
        spice.require(log, ["t_half", "t_never"])


def test_read_raw_plots_keeps_every_plot(tmp_path):
    deck = """two plots in one raw file
v1 in 0 dc 0.25 ac 1
r1 in out 1k
r2 out 0 3k
.control
set appendwrite
op
write both.raw v(out)
ac lin 3 1e6 3e6
write both.raw v(out)
.endc
.end
"""
    spice.run(deck, tmp_path)
    plots = spice.read_raw_plots(tmp_path / "both.raw")
    assert len(plots) == 2
    assert plots[0]["v(out)"] == pytest.approx([0.1875])
    assert plots[1]["v(out)"] == pytest.approx([0.75, 0.75, 0.75])
    last = spice.read_raw(tmp_path / "both.raw")
    assert last["frequency"] == pytest.approx([1e6, 2e6, 3e6])


# ------------------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("body", [
    "r1 in 0 1k\n.control\nop\nlet a = nosuch + 1\necho \"done = 1\"\n.endc\n",
    "r1 in out\nc1 out 0 1p\n.control\ntran 1p 10p\n.endc\n",
    "m1 in in 0 0 nosuchmodel w=1u l=1u\n.control\nop\n.endc\n",
    "r1 in 0 {rnot}\n.control\nop\n.endc\n",
])
def test_failed_run_raises(tmp_path, body):
    deck = "failing deck\nv1 in 0 1\n" + body + ".end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path)
    assert (tmp_path / "run.log").exists()


def test_error_line_raises_although_ngspice_exits_zero(tmp_path):
    deck = ("exits zero after an error\nv1 in 0 1\nr1 in 0 1k\n.control\nop\n"
            "let a = nosuch + 1\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError, match="invalid"):
        spice.run(deck, tmp_path)

    # The same run made by hand exits 0, so only the log shows the failure
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True)
    assert result.returncode == 0


def test_failure_lines_leave_figures_and_measure_errors_alone():
    log = ("errors = 0\n"
           "error_count = 0\n"
           "Error: measure  tbad  when(WHEN) : out of interval\n"
           "Error on line 3 or its substitute:\n"
           "ERROR: fatal error in ngspice, exit(1)\n"
           "doAnalyses: TRAN:  Timestep too small; time = 3.2e-16\n")
    assert spice.failures(log) == ["Error on line 3 or its substitute:",
                                   "ERROR: fatal error in ngspice, exit(1)",
                                   "doAnalyses: TRAN:  Timestep too small; time = 3.2e-16"]


def test_missing_osdi_library_raises(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    deck = "plain divider\nv1 in 0 1\nr1 in 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="osdi"):
        spice.run(deck, tmp_path / "run")
    assert "nokit" in (tmp_path / "run" / ".spiceinit").read_text()


def test_user_init_directory_suppresses_spiceinit(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    deck = "plain divider\nv1 in 0 1\nr1 in 0 1k\n.control\nop\n.endc\n.end\n"
    spice.run(deck, tmp_path / "run")
    assert not (tmp_path / "run" / ".spiceinit").exists()


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SpiceError, match="ngspice was not found"):
        spice.run("title\n.end\n", tmp_path / "run")


# ------------------------------------------------------------------------------
# Broken raw files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_tran_ascii.raw", "rc_ac.raw"])
def test_truncated_raw_raises(rc_run, tmp_path, name):
    folder, _ = rc_run
    data = (folder / name).read_bytes()
    (tmp_path / name).write_bytes(data[:len(data) - 20])
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / name)


@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"No. Pints:"),
    (b"Variables: 3", b"Variables: x"),
    (b"\tv(out)\tvoltage", b""),
    (b"Title:", b"Tilte:"),
])
def test_garbled_raw_raises(rc_run, tmp_path, old, new):
    folder, _ = rc_run
    data = (folder / "rc_tran.raw").read_bytes()
    assert old in data
    (tmp_path / "bad.raw").write_bytes(data.replace(old, new, 1))
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "bad.raw")


def test_garbled_ascii_value_raises(rc_run, tmp_path):
    folder, _ = rc_run
    text = (folder / "rc_tran_ascii.raw").read_text()
    head, values = text.split("Values:\n")
    (tmp_path / "bad.raw").write_text(head + "Values:\n" + values.replace("e", "x", 1))
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "bad.raw")


def test_trailing_garbage_and_missing_files_raise(rc_run, tmp_path):
    folder, _ = rc_run
    data = (folder / "rc_tran.raw").read_bytes()
    (tmp_path / "long.raw").write_bytes(data + b"\x00\x01junk")
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "long.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "empty.raw")
    with pytest.raises(spice.SpiceError):
        spice.read_raw(tmp_path / "absent.raw")


# ------------------------------------------------------------------------------
# Log measures
# ------------------------------------------------------------------------------

LOG = """
No. of Data Rows : 5012
t1                  =  2.499048e-11
vavg                =  7.674656e-01 from=  1.000000e-09 to=  2.000960e-09
v(out)[10] = 6.918098e-04
gain_db = -3.5
Error: measure  tbad  when(WHEN) : out of interval
 .meas tran tbad when v(out)=2 failed!
tbad                =  1.000000e-10
tlate               =  failed
tnan                =  nan
Total analysis time (seconds) = 0.0114072
Stack = 0 bytes.
"""


def test_measures_parse_numbers_and_drop_failures():
    values = spice.measures(LOG)
    assert values == {"t1": 2.499048e-11, "vavg": 0.7674656,
                      "v(out)[10]": 6.918098e-04, "gain_db": -3.5}


def test_require_raises_on_failed_or_missing():
    assert spice.require(LOG, ["T1", "gain_db"]) == {"t1": 2.499048e-11, "gain_db": -3.5}
    for name in ("tbad", "tlate", "tnan", "absent"):
        with pytest.raises(spice.SpiceError, match=name):
            spice.require(LOG, ["t1", name])

# ==============================================================================
# tests/test_dac_mc.py   Figures of the seeded DAC sweep bench
# ==============================================================================
import math
import pathlib
import re

import numpy
import pytest

from helpers import load_script

from vaskor import bench, dac, ring

PROJECT = pathlib.Path(__file__).resolve().parent.parent
CELLS = (PROJECT / "circuits" / "ring_dac.sp").read_text() \
    + (PROJECT / "circuits" / "bias.sp").read_text()

dac_mc = load_script("dac_mc_bench", "benches/dac_mc.py")


# ------------------------------------------------------------------------------
# Summary over the seeds
# ------------------------------------------------------------------------------
def steps(low_code=None, low=None, high_code=None, high=None):
    values = numpy.full(255, 1.6)
    if low_code is not None:
        values[low_code] = low
    if high_code is not None:
        values[high_code] = high
    return values


@pytest.mark.parametrize("order", [1, -1])
def test_summary_names_the_seed_and_code_in_either_order(order):
    dies = [(4, steps(127, 0.4, 10, 2.2)), (9, steps(200, -0.1, 30, 2.9)),
            (11, steps(15, 0.9, 31, 2.5))][::order]
    smallest, largest, not_positive = dac_mc.summary(dict(dies))
    assert smallest == (-0.1, 9, 200)
    assert largest == (2.9, 9, 30)
    assert not_positive == 1


def test_summary_counts_every_step_at_or_below_zero():
    values = steps(3, 0.0, 5, -0.2)
    _, _, not_positive = dac_mc.summary({0: values, 1: steps(7, -1.0)})
    assert not_positive == 3


@pytest.mark.parametrize("dies", [
    {},
    {0: steps()[:200]},
    {0: steps(40, numpy.nan)},
    {0: steps(), 1: numpy.ones((255, 2))},
])
def test_summary_refuses_missing_or_garbled_seeds(dies):
    with pytest.raises(ValueError):
        dac_mc.summary(dies)


# ------------------------------------------------------------------------------
# Seeded copies
# ------------------------------------------------------------------------------
def draws(text):
    return [float(value) for value in re.findall(r"delvtrand=\{([-0-9.]+)\*", text)]


def test_each_cell_of_a_die_draws_on_its_own_stream():
    texts, names = dac_mc.die_copies(CELLS, 6)
    assert names == {"bias": "bias_s6_1", "ring_dac": "ring_dac_s6_2"}
    bias, dac = (draws(text) for text in texts)
    assert len(dac) == 68 and bias[0] != dac[0]
    again, _ = dac_mc.die_copies(CELLS, 6)
    other, _ = dac_mc.die_copies(CELLS, 7)
    assert again == texts and other != texts
    assert texts[1].count(f"*{dac_mc.SIGMA_VT:g}/sqrt(") == 68


# ------------------------------------------------------------------------------
# Bench figures with the runs stood in
# ------------------------------------------------------------------------------
LSB = 0.5e-6
F_LOCK = 4.25e9


def nominal_currents():
    return 8e-4 + LSB * numpy.arange(256)


def seeded_currents(seed):
    currents = nominal_currents()
    if seed == 0:
        currents[128:] -= 0.4 * LSB        # step 127 to 128 of 0.6 LSB
    else:
        currents[201:] -= 1.2 * LSB        # step 200 to 201 of -0.2 LSB
        currents[31:] += 0.5 * LSB         # step 30 to 31 of 1.5 LSB
    return currents


def seeded_charges(seed):
    """Charge kicks in fC of a die, the largest -0.21 fC at 160 to 159 on seed 1."""
    table = {low: (0.02, 0.03) for low in dac_mc.CROSSINGS}
    if seed == 1:
        table[159] = (0.05, -0.21)
        table[7] = (0.19, 0.01)
    else:
        table[239] = (-0.2, 0.04)
    return table


def run_bench(monkeypatch, tmp_path, seeds):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    for name, value in (("HEADER", "header.spice"), ("NETLIST", str(netlist)),
                        ("DIR", str(tmp_path)), ("CORNER", "tt"), ("VDD", "0.7")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setattr(dac_mc.mismatch, "SEEDS", seeds)
    monkeypatch.setattr(dac_mc.ring, "find_codes", lambda *args: (3, 80, F_LOCK))
    # the span of 16 LSB moves 32 counts, so a count is 0.25 uA
    span = {72: F_LOCK, 88: F_LOCK * math.exp(32 * ring.COUNT)}
    monkeypatch.setattr(dac_mc.ring, "span_run", lambda *args: (span, 0.41))

    def sweep(header, netlist, folder, vring, name="dac_sweep", **options):
        assert vring == 0.41
        if name == "sweep_nominal":
            return nominal_currents()
        assert options["cell"].startswith("ring_dac_s")
        return seeded_currents(int(name.split("_s")[1]))

    def charge_kicks(header, netlist, folder, vring, crossings, name=None, **options):
        assert vring == 0.41 and sorted(crossings) == sorted(dac_mc.CROSSINGS)
        assert options["cell"] == f"ring_dac_{name.split('_')[1]}_2"
        assert options["supply"] and options["extra"]
        return seeded_charges(int(name.split("_s")[1]))

    monkeypatch.setattr(dac_mc.dac, "dac_sweep", sweep)
    monkeypatch.setattr(dac_mc.dac, "charge_kicks", charge_kicks)
    dac_mc.main()


@pytest.mark.parametrize("seeds", [(0, 1), (1, 0)])
def test_figures_are_counts_from_the_lock_pair(monkeypatch, capsys, tmp_path, seeds):
    run_bench(monkeypatch, tmp_path, seeds)
    out = capsys.readouterr().out
    found = {name.strip(): float(value) for name, value in
             (line.split(" = ") for line in out.splitlines() if " = " in line)}
    assert found["step_min_counts"] == pytest.approx(-0.4, rel=1e-6)
    assert found["step_max_counts"] == pytest.approx(3.0, rel=1e-6)
    assert found["steps_not_positive"] == 1
    assert "seed 1, 200 to 201" in out and "seed 1, 30 to 31" in out
    assert "slope 4.0000 counts/uA" in out


@pytest.mark.parametrize("seeds", [(0, 1), (1, 0)])
def test_charge_figure_keeps_the_sign_seed_and_direction(monkeypatch, capsys, tmp_path, seeds):
    run_bench(monkeypatch, tmp_path, seeds)
    out = capsys.readouterr().out
    assert re.search(r"^kick_charge_fc = -0\.21$", out, re.MULTILINE)
    assert "worst charge kick up/back: -0.2100 fC (seed 1, 160 to 159)" in out
    assert "worst charge kick up: -0.2000 fC (seed 0, 239 to 240)" in out
    assert "worst charge kick back: -0.2100 fC (seed 1, 160 to 159)" in out


def test_the_charge_walk_covers_every_unit_boundary_and_seven_to_eight():
    assert sorted(dac_mc.CROSSINGS) == [7] + [16 * cell - 1 for cell in range(1, 16)]


def test_a_failed_seed_stops_the_bench(monkeypatch, tmp_path, capsys):
    def broken(*args, **options):
        raise dac.DacError("the sweep holds 12 points, not 256")

    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    monkeypatch.setattr(dac_mc, "die_steps", broken)
    with pytest.raises(bench.BenchError, match="seed 0"):
        run_bench(monkeypatch, tmp_path, (0, 1))
    assert "step_min_counts" not in capsys.readouterr().out


def test_the_bench_needs_its_environment(monkeypatch):
    for name in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    with pytest.raises(bench.BenchError):
        dac_mc.main()

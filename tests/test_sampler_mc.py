# ==============================================================================
# tests/test_sampler_mc.py   Sampler offset bench decks and runs
# ==============================================================================
import importlib.util
import pathlib
import re

import numpy
import pytest

from vaskor import bench, frontend, mismatch, offset, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("sampler_mc", ROOT / "benches" / "sampler_mc.py")
sampler_mc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sampler_mc)

VDD = 0.7
COMMON = 0.52
CELL = """.subckt sampler inp inn clk outp outn vdd vss
Nin1 dp inp tail vss nmos_slvt nfin=8 l=20n
Nin2 dn inn tail vss nmos_slvt nfin=8 l=20n
.ends sampler
"""
READ_TRANSIENT = frontend.read_transient
LEVEL = re.compile(r"^\* seed (\d+) at ([-+][\d.]+) mV$", re.MULTILINE)


def copies(seeds):
    return {seed: mismatch.seeded(CELL, "sampler", seed)[0] for seed in seeds}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def test_seeded_deck_gives_every_seed_its_copy_level_and_hold():
    text, saves = sampler_mc.seeded_deck("h.spice", "n.spice", copies([0, 1]), ["vclk clk 0 0"],
                                         {0: 20e-3, 1: -6e-3}, COMMON, "run.raw")
    assert ".subckt sampler_seed0 " in text and ".subckt sampler_seed1 " in text
    assert "vsrcp_0 srcp_0 0 5.300000000e-01" in text
    assert "vsrcn_0 srcn_0 0 5.100000000e-01" in text
    assert "vsrcp_1 srcp_1 0 5.170000000e-01" in text
    assert "vsrcn_1 srcn_1 0 5.230000000e-01" in text
    assert "vdd-0.15" not in text
    assert re.search(r"^xdut_1 inp_1 inn_1 clk outp_1 outn_1 vdd 0 sampler_seed1$", text,
                     re.MULTILINE)
    holds = re.search(r"^\.ic (.*)$", text, re.MULTILINE).group(1).split()
    for seed in (0, 1):
        assert f"v(outp_{seed})=0" in holds and f"v(outn_{seed})={{vdd}}" in holds
        assert f"v(xspareb_{seed}.setb)={{vdd}}" in holds
        assert f"v(xspareb_{seed}.resetb)=0" in holds
    assert "v(xdut_1.resetb)" in saves and "v(outn_0)" in saves
    assert f"tran 1p {sampler_mc.STOP * 1e12:.1f}p" in text


def test_reference_deck_drives_its_sampler_at_the_common_mode():
    text = sampler_mc.reference_deck("h.spice", "n.spice", 0.47, "reference.raw")
    assert "vsrcp_ref srcp_ref 0 4.800000000e-01" in text
    assert "vsrcn_ref srcn_ref 0 4.600000000e-01" in text


# ------------------------------------------------------------------------------
# LA output common mode
# ------------------------------------------------------------------------------
def test_common_mode_reads_the_operating_point_that_ngspice_wrote(monkeypatch, tmp_path):
    def written(deck, folder, name):
        assert name == "la_common_mode" and "write la_common_mode.raw" in deck
        (folder / "la_common_mode.raw").write_text(
            "Title: stand-in\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\n"
            "No. Points: 1\nVariables:\n\t0\tv(lap)\tvoltage\n\t1\tv(lan)\tvoltage\n"
            "Values:\n 0\t5.228050000e-01\n\t5.228030000e-01\n")
        return ""

    monkeypatch.setattr(sampler_mc.spice, "run", written)
    env = {"header": "h.spice", "netlist": "n.spice", "folder": tmp_path, "vdd": VDD}
    common, split = sampler_mc.la_common_mode(env)
    assert common == pytest.approx(0.522804, abs=1e-9)
    assert split == pytest.approx(2e-6, abs=1e-9)


def test_a_failed_operating_point_stops_the_bench(monkeypatch, tmp_path):
    def failed(deck, folder, name):
        raise spice.SpiceError("ngspice run failed with exit code 1, see front_end.log")

    monkeypatch.setattr(sampler_mc.spice, "run", failed)
    env = {"header": "h.spice", "netlist": "n.spice", "folder": tmp_path, "vdd": VDD}
    with pytest.raises(bench.BenchError, match="front-end operating point failed"):
        sampler_mc.la_common_mode(env)


def test_an_operating_point_that_wrote_no_raw_file_stops_the_bench(monkeypatch, tmp_path):
    monkeypatch.setattr(sampler_mc.spice, "run", lambda deck, folder, name: "")
    env = {"header": "h.spice", "netlist": "n.spice", "folder": tmp_path, "vdd": VDD}
    with pytest.raises(bench.BenchError, match="front-end operating point failed: .*was not written"):
        sampler_mc.la_common_mode(env)


# ------------------------------------------------------------------------------
# Clock replay
# ------------------------------------------------------------------------------
def reference_waves(low_before=0.0, stop=None):
    stop = stop or sampler_mc.REFERENCE_STOP
    t = numpy.arange(0, stop + 0.25e-12, 0.5e-12)
    edge = sampler_mc.RING_RISE + 25e-12
    clk = numpy.clip((t - edge) / 8e-12 + 0.5, 0, 1) * VDD
    clk = numpy.where(t < edge - 10e-12, low_before, clk)
    return {"time": t, "v(clk)": clk, "v(clkb)": VDD - clk}, edge


def pwl(line):
    values = [float(value.rstrip("p")) for value in line.split("PWL(")[1].rstrip(")").split()]
    return numpy.array(values[0::2]) * 1e-12, numpy.array(values[1::2])


def test_replay_puts_the_reference_edge_after_the_lead():
    waves, _ = reference_waves()
    clk, clkb = sampler_mc.replay_sources(waves, VDD)
    assert clk.startswith("vclk clk 0 PWL(0.0000p 0.000000") and clkb.startswith("vclkb clkb")
    t, v = pwl(clk)
    assert len(t) < 20
    edge = offset.clock_edge(t, v, VDD, 0.0)
    assert edge == pytest.approx(sampler_mc.REPLAY_LEAD, abs=0.1e-12)
    assert t[-1] >= sampler_mc.STOP


def test_replay_of_a_clock_off_the_rails_or_too_short_fails():
    waves, _ = reference_waves(low_before=0.3)
    with pytest.raises(bench.BenchError, match="not at the rails"):
        sampler_mc.replay_sources(waves, VDD)
    waves, edge = reference_waves(stop=sampler_mc.RING_RISE + 60e-12)
    with pytest.raises(bench.BenchError, match="short of the replay"):
        sampler_mc.replay_sources(waves, VDD)


def operating_point():
    nodes = ["v(xdut_ref.setb)", "v(xdut_ref.resetb)", "v(xdut_ref.tail)", "v(xdut_ref.dp)",
             "v(xdut_ref.dn)", "v(inp_ref)", "v(inn_ref)", "v(outp_ref)", "v(outn_ref)",
             "v(sparebp_ref)", "v(xspareb_ref.setb)", "v(xretime_ref.xb)"]
    waves = {name: numpy.array([0.1 * index, 7.5]) for index, name in enumerate(nodes)}
    waves.update({"v(clk)": numpy.zeros(2), "v(srcp_ref)": numpy.zeros(2),
                  "v(xbuf.x1)": numpy.zeros(2), "v(xdut_ref.nin1#dbody)": numpy.zeros(2)})
    return waves


def test_nodeset_renames_the_reference_sampler_for_each_seed():
    first, second = sampler_mc.seed_nodeset(operating_point(), [3, 17])
    assert first.startswith(".nodeset v(xdut_3.setb)=0 v(xdut_3.resetb)=0.1 ")
    assert "v(xspareb_3.setb)=1" in first and "v(xretime_3.xb)=1.1" in first
    assert len(first.split()) == 13 and "_ref" not in first and "7.5" not in first
    assert second == first.replace("_3", "_17")


def test_nodeset_without_the_reference_sampler_fails():
    waves = operating_point()
    del waves["v(xdut_ref.tail)"]
    with pytest.raises(bench.BenchError, match=r"v\(xdut_ref.tail\)"):
        sampler_mc.seed_nodeset(waves, [0])


# ------------------------------------------------------------------------------
# Runs on a stand-in simulator
# ------------------------------------------------------------------------------
class Simulator:
    """Answers each deck as a sampler with known offsets would.

    A seed listed in slow has not resolved by the read, so its outputs keep
    the held 0.
    """

    def __init__(self, thresholds, slow=(), abort_at=None):
        self.thresholds = thresholds
        self.slow = set(slow)
        self.abort_at = abort_at
        self.decks = []

    def run(self, deck, folder, name):
        self.decks.append(deck)
        if self.abort_at is not None and len(self.decks) == self.abort_at:
            raise spice.SpiceError(f"ngspice run failed, see {name}.log")
        return ""

    def transient(self, folder, name, stop, vectors):
        t = numpy.arange(0, stop, 0.5e-12)
        edge = sampler_mc.REPLAY_LEAD
        waves = {"time": t, "v(clk)": numpy.clip((t - edge) / 8e-12 + 0.5, 0, 1) * VDD}
        after = numpy.clip((t - edge - 20e-12) / 5e-12, 0, 1)
        for seed, level in LEVEL.findall(self.decks[-1]):
            seed = int(seed)
            high = float(level) * 1e-3 > self.thresholds[seed] and seed not in self.slow
            outp = after * VDD if high else 0 * after
            waves[f"v(outp_{seed})"], waves[f"v(outn_{seed})"] = outp, VDD - outp
            if seed in self.slow:
                setb = resetb = 0 * t + 0.5 * VDD
            else:
                setb, resetb = VDD - outp, outp
            waves[f"v(xdut_{seed}.setb)"], waves[f"v(xdut_{seed}.resetb)"] = setb, resetb
        missing = [vector for vector in vectors if vector not in waves]
        if missing:
            raise frontend.FrontEndError(f"{name}.raw lacks {', '.join(missing)}")
        return waves


@pytest.fixture
def simulated(monkeypatch, tmp_path):
    def make(thresholds, **options):
        simulator = Simulator(thresholds, **options)
        monkeypatch.setattr(sampler_mc.spice, "run", simulator.run)
        monkeypatch.setattr(sampler_mc.frontend, "read_transient", simulator.transient)
        env = {"header": "h.spice", "netlist": "n.spice", "folder": tmp_path, "vdd": VDD}
        nodeset = sampler_mc.seed_nodeset(operating_point(), thresholds)
        return simulator, sampler_mc.Runner(env, copies(thresholds), ["vclk clk 0 0"], nodeset,
                                            COMMON)
    return make


def test_runner_bisects_every_seed_in_one_deck_a_step(simulated):
    truth = {0: 7.3e-3, 1: -12.05e-3, 2: 0.0004e-3, 3: 21.9e-3}
    simulator, runner = simulated(truth)
    found, resolution = offset.bisect(runner, truth, *sampler_mc.BRACKET, sampler_mc.STEPS)
    for seed, value in truth.items():
        assert abs(found[seed] - value) <= resolution / 2
    assert runner.count == sampler_mc.STEPS and runner.unresolved == 0
    assert len(simulator.decks) == sampler_mc.STEPS
    assert all(len(LEVEL.findall(deck)) == 4 for deck in simulator.decks)
    assert all(deck.count(".nodeset v(xdut_") == 4 for deck in simulator.decks)


def test_an_unresolved_seed_reads_as_the_held_0_and_is_counted(simulated):
    _, runner = simulated({0: 0.0, 1: 0.0}, slow=[1])
    assert runner({0: 5e-3, 1: 5e-3}) == {0: True, 1: False}
    assert runner.unresolved == 1


def test_a_run_for_some_seeds_holds_them_all_and_answers_for_those(simulated):
    simulator, runner = simulated({0: 1e-3, 1: -1e-3, 2: 0.0})
    assert runner({1: 40e-3}) == {1: True}
    assert LEVEL.findall(simulator.decks[-1]) == [("0", "+0.000000"), ("1", "+40.000000"),
                                                  ("2", "+0.000000")]
    assert runner.reads == 1


def test_a_seed_that_never_resolves_does_not_bracket(simulated):
    _, runner = simulated({0: 0.0, 1: 0.0}, slow=[1])
    with pytest.raises(bench.BenchError, match=r"seeds \[1\]"):
        offset.bisect(runner, [0, 1], *sampler_mc.BRACKET, sampler_mc.STEPS)


def test_an_aborted_run_stops_the_bench(simulated):
    _, runner = simulated({0: 1e-3, 1: -1e-3}, abort_at=3)
    with pytest.raises(bench.BenchError, match="run offset_2 of seeds 0 to 1 failed"):
        offset.bisect(runner, [0, 1], *sampler_mc.BRACKET, sampler_mc.STEPS)


def ascii_raw(path, waves):
    names = list(waves)
    lines = ["Title: stand-in", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(waves['time'])}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(waves["time"])):
        lines.append(f" {point}\t{waves[names[0]][point]:.9e}")
        lines += [f"\t{waves[name][point]:.9e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_a_raw_file_without_a_seed_stops_the_bench(simulated, monkeypatch, tmp_path):
    simulator, runner = simulated({0: 1e-3, 1: -1e-3})
    transient = simulator.transient

    def written(deck, folder, name):
        simulator.decks.append(deck)
        waves = transient(folder, name, sampler_mc.STOP, [])
        del waves["v(outp_1)"]
        ascii_raw(folder / f"{name}.raw", waves)

    monkeypatch.setattr(sampler_mc.spice, "run", written)
    monkeypatch.setattr(sampler_mc.frontend, "read_transient", READ_TRANSIENT)
    with pytest.raises(bench.BenchError, match=r"offset_0 .*lacks v\(outp_1\)"):
        runner({0: 0.0, 1: 0.0})

# ==============================================================================
# tests/test_frontend.py   Front-end measures on known signals
# ==============================================================================
import math
import os
import pathlib
import shutil

import numpy
import pytest

from vaskor import driver, frontend

ROOT = pathlib.Path(__file__).resolve().parent.parent
UI   = frontend.UI


def write_raw(path, columns):
    """ASCII ngspice raw file of real vectors, time first."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: test", "Date: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            prefix = f"{point}" if index == 0 else ""
            lines.append(f"{prefix}\t{columns[name][point]!r}")
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Small-signal pulse from a transfer
# ------------------------------------------------------------------------------
def flat_grid():
    frequency = numpy.arange(frontend.AC_POINTS + 1) * frontend.AC_SPACING
    return frequency, numpy.ones(frequency.size, dtype=complex)


def test_flat_transfer_gives_the_driver_symbol():
    frequency, transfer = flat_grid()
    t, response = frontend.impulse_to_symbol(frequency, transfer)
    amplitude = 2 * driver.LEG_AMPLITUDE
    ramp = driver.RAMP_TIME
    assert numpy.interp(UI / 2 + ramp / 2, t, response) == pytest.approx(amplitude, rel=0.01)
    assert numpy.interp(ramp / 2, t, response) == pytest.approx(amplitude / 2, rel=0.02)
    assert numpy.interp(UI + ramp / 2, t, response) == pytest.approx(amplitude / 2, rel=0.02)
    assert abs(numpy.interp(3 * UI, t, response)) < 0.005 * amplitude


@pytest.mark.parametrize("delay", [40e-12, 300e-12])
def test_delay_in_the_transfer_moves_the_symbol(delay):
    frequency, transfer = flat_grid()
    t, response = frontend.impulse_to_symbol(frequency, transfer * numpy.exp(
        -2j * math.pi * frequency * delay))
    rising = t[numpy.argmax(response > driver.LEG_AMPLITUDE)]
    assert rising == pytest.approx(delay + driver.RAMP_TIME / 2, abs=1.5e-12)


@pytest.mark.parametrize("gain, delay", [(0.7, 0.0), (1.3, 25e-12)])
def test_stage_kernel_of_a_gain_and_a_delay(gain, delay):
    frequency, _ = flat_grid()
    pole = 10e9
    transfer = gain * numpy.exp(-2j * math.pi * frequency * delay) / (1 + 1j * frequency / pole)
    kernel_t, kernel = frontend.stage_kernel(frequency, transfer)
    assert kernel.sum() == pytest.approx(gain, rel=2e-3)
    centre = numpy.sum(kernel_t * kernel) / kernel.sum()
    assert centre == pytest.approx(delay + 1 / (2 * math.pi * pole), abs=0.3e-12)
    assert kernel_t[0] == pytest.approx(-frontend.KERNEL_LEAD_UI * UI, rel=1e-6)


def test_garbled_transfer_fails():
    frequency, transfer = flat_grid()
    bad = transfer.copy()
    bad[7] = math.nan
    with pytest.raises(frontend.FrontEndError, match="not finite"):
        frontend.impulse_to_symbol(frequency, bad)
    with pytest.raises(frontend.FrontEndError, match="0 Hz"):
        frontend.impulse_to_symbol(frequency + 1e6, transfer)
    uneven = frequency.copy()
    uneven[5] += 1e6
    with pytest.raises(frontend.FrontEndError, match="equal steps"):
        frontend.impulse_to_symbol(uneven, transfer)
    with pytest.raises(frontend.FrontEndError, match="matching"):
        frontend.impulse_to_symbol(frequency[:-1], transfer)


# ------------------------------------------------------------------------------
# LA figures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("delay", [3e-12, 11e-12])
def test_la_gain_limit_and_delay(delay):
    ctle = numpy.linspace(-0.16, 0.16, 321)
    static = {"ctle": ctle, "la": 0.35 * numpy.tanh(ctle / 0.03)}
    t = numpy.arange(0, 30 * UI, 1e-12)
    pulse_ctle = 0.14 * numpy.exp(-((t - 3 * UI) / (0.6 * UI)) ** 2)
    pulse_la = 0.35 * numpy.tanh(numpy.interp(t - delay, t, pulse_ctle) / 0.03)
    figures = frontend.la_figures(static, {"t": t, "ctle": pulse_ctle, "la": pulse_la})
    assert figures["gain"] == pytest.approx(0.35 / 0.03, rel=0.01)
    assert figures["limit_v"] == pytest.approx(0.35, rel=0.01)
    assert figures["delay_s"] == pytest.approx(delay, abs=0.5e-12)


def test_la_that_does_not_amplify_fails():
    ctle = numpy.linspace(-0.16, 0.16, 321)
    t = numpy.arange(0, 10 * UI, 1e-12)
    flat = {"t": t, "ctle": numpy.zeros_like(t), "la": numpy.zeros_like(t)}
    with pytest.raises(frontend.FrontEndError, match="amplifier"):
        frontend.la_figures({"ctle": ctle, "la": 0.5 * ctle}, flat)


# ------------------------------------------------------------------------------
# Bias settling
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("tau", [0.15e-9, 0.4e-9])
def test_settle_time_of_an_exponential_envelope(tau):
    start = 0.2e-9
    t = numpy.arange(0, 6e-9, 1e-12)
    envelope = 0.3 * numpy.clip(1 - numpy.exp(-(t - start) / tau), 0, None)
    v = envelope * numpy.cos(2 * math.pi * t / (4 * UI))
    settled = frontend.settle_time(t, v, start, window=2 * UI)
    assert settled == pytest.approx(tau * math.log(10), abs=2 * UI)


def test_settle_time_fails_on_a_swing_still_moving_or_absent():
    t = numpy.arange(0, 3e-9, 1e-12)
    growing = (t / 3e-9) * numpy.cos(2 * math.pi * t / (4 * UI))
    with pytest.raises(frontend.FrontEndError, match="still moving"):
        frontend.settle_time(t, growing, 0.1e-9)
    with pytest.raises(frontend.FrontEndError, match="no swing"):
        frontend.settle_time(t, numpy.zeros_like(t), 0.1e-9)
    with pytest.raises(frontend.FrontEndError, match="windows"):
        frontend.settle_time(t[:500], growing[:500], 0.1e-9)


# ------------------------------------------------------------------------------
# Sampler aperture
# ------------------------------------------------------------------------------
def test_clock_edge_is_the_first_rise_after_a_time():
    t = numpy.arange(0, 400e-12, 1e-12)
    clock = 0.35 + 0.35 * numpy.sin(2 * math.pi * (t - 100e-12) / 200e-12)
    assert frontend.clock_edge(t, clock, 0.7, 50e-12) == pytest.approx(100e-12, abs=0.05e-12)
    assert frontend.clock_edge(t, clock, 0.7, 150e-12) == pytest.approx(300e-12, abs=0.05e-12)
    with pytest.raises(frontend.FrontEndError, match="does not rise"):
        frontend.clock_edge(t, clock, 0.7, 310e-12)


@pytest.mark.parametrize("sign, final, won", [(1, 0.7, True), (1, -0.7, False),
                                              (-1, -0.7, True), (-1, 0.7, False)])
def test_aperture_trial_reads_the_step_and_the_decision(sign, final, won):
    t = numpy.arange(0, 200e-12, 0.5e-12)
    diff = sign * numpy.where(t < 63e-12, -0.1, 0.1)
    out = numpy.full_like(t, -final)
    out[t > 90e-12] = final
    offset, decided = frontend.aperture_trial(t, diff, out, 60e-12, sign)
    assert offset == pytest.approx(3e-12, abs=0.5e-12)
    assert decided is won


def test_aperture_trial_fails_on_a_second_step_or_an_early_end():
    t = numpy.arange(0, 200e-12, 0.5e-12)
    twice = numpy.where((t < 63e-12) | (t > 120e-12), -0.1, 0.1)
    with pytest.raises(frontend.FrontEndError, match="2 times"):
        frontend.aperture_trial(t, twice, numpy.ones_like(t), 60e-12, 1)
    once = numpy.where(t < 63e-12, -0.1, 0.1)
    with pytest.raises(frontend.FrontEndError, match="too soon"):
        frontend.aperture_trial(t, once, numpy.ones_like(t), 170e-12, 1)


def test_operating_point_sets_every_node_voltage_and_nothing_else():
    waves = {"time": numpy.array([0.0, 1e-12]), "i(vdd)": numpy.array([1e-3, 1e-3])}
    waves.update({f"v(n{index})": numpy.array([0.01 * index, 0.5]) for index in range(12)})
    waves["v(n.xbuf.nn1#di)"] = numpy.array([0.3, 0.3])
    lines = frontend.operating_point(waves)
    assert len(lines) == 12
    assert ".nodeset v(n7)=0.07" in lines
    with pytest.raises(frontend.FrontEndError, match="node voltages"):
        frontend.operating_point({"time": waves["time"], "v(a)": waves["v(n1)"]})


def test_aperture_deck_steps_each_sampler_once_at_its_time():
    deck, stop, source_edge, saves = frontend.aperture_deck(
        "header.spice", "cells.spice", {"rise": 20e-12, "fall": 30e-12}, "run.raw", 0.5228)
    assert stop == pytest.approx(source_edge + frontend.RING_PERIOD / 2)
    assert "save all" in deck and ".nodeset" not in deck
    half_ramp = frontend.APERTURE_EDGE / 0.8 / 2
    for direction, step, sign in (("rise", 20e-12, 1), ("fall", 30e-12, -1)):
        source = next(line for line in deck.splitlines() if line.startswith(f"v{direction} "))
        values = source[source.index("(") + 1:-1].split()
        times = [float(value[:-1]) * 1e-12 for value in values[0::2]]
        levels = [float(value) for value in values[1::2]]
        assert times[1:] == pytest.approx([source_edge + step - half_ramp,
                                           source_edge + step + half_ramp], abs=1e-16)
        assert levels == pytest.approx([-sign * 0.075, -sign * 0.075, sign * 0.075])
    again, _, _, _ = frontend.aperture_deck("header.spice", "cells.spice",
                                            {"rise": 20e-12, "fall": 30e-12}, "run.raw", 0.5228,
                                            [".nodeset v(clk)=0"])
    assert "save all" not in again and ".nodeset v(clk)=0" in again


@pytest.mark.parametrize("common", [0.4694, 0.5228])
def test_aperture_deck_holds_every_sampler_input_at_the_common_mode(common):
    deck, _, _, _ = frontend.aperture_deck("header.spice", "cells.spice",
                                           {"rise": 20e-12, "fall": 30e-12}, "run.raw", common)
    assert "0.15" not in deck
    for direction in frontend.DIRECTIONS:
        for leg, sign in (("p", "+"), ("n", "-")):
            line = next(line for line in deck.splitlines()
                        if line.startswith(f"b{direction}{leg} "))
            assert line.endswith(f"v = {common:.6f} {sign} v({direction}_d) / 2")
    quiet = next(line for line in deck.splitlines() if line.startswith("vquiet "))
    assert float(quiet.split()[-1]) == pytest.approx(common, abs=1e-6)


def fake_sampler(monkeypatch, decision, clock_delay=21e-12, drift=0.0):
    """aperture() on made-up runs whose samplers decide at clock edge + decision.

    The clock's 50% crossing comes clock_delay after the ring source's edge
    in the first run and drift later in every other run.
    """
    runs = []
    real_deck = frontend.aperture_deck

    def deck(header, netlist, steps, raw, common, nodeset=()):
        runs.append(dict(steps))
        return real_deck(header, netlist, steps, raw, common, nodeset)

    def waves(folder, name, stop, vectors):
        steps = runs[-1]
        source_edge = stop - frontend.RING_PERIOD / 2
        edge = source_edge + clock_delay + (drift if len(runs) > 1 else 0.0)
        t = numpy.arange(0, stop + 0.25e-12, 0.25e-12)
        result = {"time": t, "v(clk)": numpy.where(t < edge, 0.0, 0.7) + 0 * t}
        for direction, sign in frontend.DIRECTIONS.items():
            crossing = source_edge + steps[direction]
            level = sign * numpy.where(t < crossing, -0.0375, 0.0375)
            new_sign_won = crossing - edge < decision
            final = sign * 0.35 * (1 if new_sign_won else -1)
            result[f"v({direction}_inp)"] = 0.55 + level
            result[f"v({direction}_inn)"] = 0.55 - level
            result[f"v({direction}_outp)"] = numpy.where(t > edge + 30e-12, 0.35 + final, 0.35)
            result[f"v({direction}_outn)"] = numpy.where(t > edge + 30e-12, 0.35 - final, 0.35)
        result.update({f"v(node{index})": numpy.full(t.size, 0.1) for index in range(20)})
        return result

    monkeypatch.setattr(frontend, "aperture_deck", deck)
    monkeypatch.setattr(frontend.spice, "run", lambda text, folder, name: "")
    monkeypatch.setattr(frontend, "read_transient", waves)
    return runs


@pytest.mark.parametrize("decision", [-6e-12, 1.7e-12, 12e-12])
def test_aperture_bisects_to_the_decision_instant(monkeypatch, tmp_path, decision):
    runs = fake_sampler(monkeypatch, decision)
    instant, details = frontend.aperture("h", "n", tmp_path, 0.7, 0.52)
    assert details["resolution_s"] <= frontend.APERTURE_WIDTH
    assert abs(instant - decision) < 0.5 * details["resolution_s"] + 0.3e-12
    assert details["rise_s"] == pytest.approx(details["fall_s"], abs=0.3e-12)
    assert 6 <= len(runs) <= 7


def test_aperture_fails_outside_its_span_or_on_a_moving_clock(monkeypatch, tmp_path):
    fake_sampler(monkeypatch, 60e-12)
    with pytest.raises(frontend.FrontEndError, match="do not bracket"):
        frontend.aperture("h", "n", tmp_path, 0.7, 0.52)
    fake_sampler(monkeypatch, 1.7e-12, drift=0.3e-12)
    with pytest.raises(frontend.FrontEndError, match="from the first run"):
        frontend.aperture("h", "n", tmp_path, 0.7, 0.52)


@pytest.mark.parametrize("common", [0.0, 0.7, -0.5, math.nan, "vdd-0.15"])
def test_aperture_refuses_a_common_mode_outside_the_supply(monkeypatch, tmp_path, common):
    runs = fake_sampler(monkeypatch, 1.7e-12)
    with pytest.raises(frontend.FrontEndError, match="common"):
        frontend.aperture("h", "n", tmp_path, 0.7, common)
    assert runs == []


# ------------------------------------------------------------------------------
# LA output common mode
# ------------------------------------------------------------------------------
def test_rest_deck_holds_the_front_end_in_long_mode_and_writes_the_la_outputs():
    deck = frontend.rest_deck("header.spice", "cells.spice", "rest.raw")
    lines = deck.splitlines()
    assert lines[0] == "vaskor front end operating point"
    assert any(line.startswith("xctle ") and " hi nbias_ctle " in line for line in lines)
    assert sum(line.startswith("xs") and line.endswith(" sampler") for line in lines) == 4
    assert "op" in lines and "write rest.raw v(lap) v(lan)" in lines
    assert not any(line.startswith("tran") for line in lines)


@pytest.mark.parametrize("positive, negative, split", [(0.5230, 0.5226, 0.4e-3),
                                                       (0.5226, 0.5230, -0.4e-3)])
def test_common_mode_of_the_la_outputs(positive, negative, split):
    point = {"v(lap)": numpy.array([positive]), "v(lan)": numpy.array([negative])}
    common, found = frontend.common_mode(point, 0.7)
    assert common == pytest.approx(0.5228, abs=1e-9)
    assert found == pytest.approx(split, abs=1e-9)


@pytest.mark.parametrize("point, message", [
    ({"v(lap)": numpy.array([0.52])}, "0 values of v\\(lan\\)"),
    ({"v(lap)": numpy.array([0.52, 0.53]), "v(lan)": numpy.array([0.52])}, "2 values"),
    ({"v(lap)": numpy.array([0.52]), "v(lan)": numpy.array([0.71])}, "outside the supply"),
    ({"v(lap)": numpy.array([0.0]), "v(lan)": numpy.array([0.0])}, "outside the supply"),
    ({"v(lap)": numpy.array([0.525]), "v(lan)": numpy.array([0.520])}, "apart at rest"),
    ({"v(lap)": numpy.array([0.520]), "v(lan)": numpy.array([0.525])}, "apart at rest"),
])
def test_common_mode_refuses_a_missing_or_unbalanced_point(point, message):
    with pytest.raises(frontend.FrontEndError, match=message):
        frontend.common_mode(point, 0.7)


def test_la_common_mode_reads_its_own_run(monkeypatch, tmp_path):
    decks = []

    def run(text, folder, name):
        decks.append(text)
        write_raw(pathlib.Path(folder) / f"{name}.raw",
                  {"v(lap)": [0.5229], "v(lan)": [0.5227]})
        return ""

    monkeypatch.setattr(frontend.spice, "run", run)
    common, split = frontend.la_common_mode("h", "n", tmp_path, 0.7)
    assert common == pytest.approx(0.5228, abs=1e-9)
    assert split == pytest.approx(0.2e-3, abs=1e-9)
    assert len(decks) == 1


def test_la_common_mode_fails_when_the_run_writes_nothing(monkeypatch, tmp_path):
    monkeypatch.setattr(frontend.spice, "run", lambda text, folder, name: "")
    with pytest.raises(frontend.FrontEndError, match="was not written"):
        frontend.la_common_mode("h", "n", tmp_path, 0.7)


# ------------------------------------------------------------------------------
# Raw files and logs
# ------------------------------------------------------------------------------
def test_read_transient_accepts_a_whole_run(tmp_path):
    write_raw(tmp_path / "run.raw", {"time": [0.0, 1e-12, 2e-12], "v(a)": [0.0, 0.1, 0.2]})
    waves = frontend.read_transient(tmp_path, "run", 2e-12, ["v(a)"])
    assert list(waves["v(a)"]) == [0.0, 0.1, 0.2]


def test_read_transient_fails_on_a_run_cut_short(tmp_path):
    write_raw(tmp_path / "run.raw", {"time": [0.0, 1e-12, 2e-12], "v(a)": [0.0, 0.1, 0.2]})
    with pytest.raises(frontend.FrontEndError, match="cut short"):
        frontend.read_transient(tmp_path, "run", 5e-12, ["v(a)"])


def test_read_transient_fails_without_the_wanted_vector(tmp_path):
    write_raw(tmp_path / "run.raw", {"time": [0.0, 1e-12, 2e-12], "v(a)": [0.0, 0.1, 0.2]})
    with pytest.raises(frontend.FrontEndError, match="lacks v\\(b\\)"):
        frontend.read_transient(tmp_path, "run", 2e-12, ["v(a)", "v(b)"])


def test_read_transient_fails_on_a_missing_file_or_a_non_finite_value(tmp_path):
    with pytest.raises(frontend.FrontEndError, match="not written"):
        frontend.read_transient(tmp_path, "run", 2e-12, ["v(a)"])
    write_raw(tmp_path / "run.raw", {"time": [0.0, 1e-12, 2e-12], "v(a)": [0.0, math.nan, 0.2]})
    with pytest.raises(frontend.FrontEndError, match="not finite"):
        frontend.read_transient(tmp_path, "run", 2e-12, ["v(a)"])


def test_solver_check_refuses_klu_and_silence():
    frontend.check_solver("Using SPARSE 1.3 as Direct Linear Solver\n")
    with pytest.raises(frontend.FrontEndError, match="KLU"):
        frontend.check_solver("Using KLU as Direct Linear Solver\n")
    with pytest.raises(frontend.FrontEndError, match="no linear solver"):
        frontend.check_solver("Note: no solver here\n")


# ------------------------------------------------------------------------------
# One ngspice run: the static sweep at tt
# ------------------------------------------------------------------------------
def test_static_transfer_at_tt(tmp_path):
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
    if shutil.which("ngspice") is None or not pdk.exists():
        pytest.fail("ngspice and the ASAP7 models are needed for this test")
    header = tmp_path / "header.spice"
    header.write_text(f".include {pdk}/models/ngspice/7nm_TT.pm\n.temp 25\n.param vdd=0.7\n"
                      ".param res_scale=1.0\n.param cap_scale=1.0\n.param wire_cap=1.5e-16\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text()
                                 for cell in ("rx_term", "ctle_stage", "la_stage", "sampler",
                                              "bias")))
    static = frontend.static_transfer(header, netlist, tmp_path, "long")
    assert static["pad"][-1] == pytest.approx(frontend.SWEEP_PAD_V, rel=1e-3)
    assert numpy.all(numpy.diff(static["ctle"]) > 0)
    slope = numpy.interp(0.0, static["pad"], numpy.gradient(static["ctle"], static["pad"]))
    assert 0.3 < slope < 0.7
    assert static["ctle"][-1] < 0.5 * slope * static["pad"][-1]
    assert numpy.all(numpy.diff(static["mid"]) > 0)
    assert static["mid_alone"][-1] == pytest.approx(frontend.STAGE_SWEEP_V, rel=1e-3)
    assert static["mid_alone"][-1] > 1.5 * static["mid"][-1]
    alone = numpy.interp(static["mid"], static["mid_alone"], static["ctle_alone"])
    assert alone == pytest.approx(static["ctle"], abs=0.02 * static["ctle"][-1])

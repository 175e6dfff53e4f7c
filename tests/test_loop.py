# ==============================================================================
# tests/test_loop.py   Bang-bang loop, votes and integral path
# ==============================================================================
import math

import numpy
import pytest

from vaskor import loop

F_NOMINAL = 0.5 / loop.UI
PHASES    = 16


def clean_wave(amplitude=0.2):
    """Straight lines between bit centres at k + 0.5, so crossings sit at whole UIs."""
    symbols = numpy.array([2 * bit - 1 for bit in loop.PRBS7], dtype=float) * amplitude
    positions = numpy.arange(len(symbols) * PHASES) / PHASES
    centres = numpy.arange(-1, len(symbols) + 1) + 0.5
    levels = numpy.concatenate(([symbols[-1]], symbols, [symbols[0]]))
    return numpy.interp(positions, centres, levels).reshape(len(symbols), PHASES)


def wrapped(phase):
    return (phase + 0.5) % 1.0 - 0.5


# ------------------------------------------------------------------------------
# Sampler wave
# ------------------------------------------------------------------------------
def test_wave_reads_between_table_points_and_wraps():
    wave = loop.SamplerWave(clean_wave())
    table = clean_wave()
    assert wave.at(3 + 4 / PHASES) == pytest.approx(table[3, 4])
    middle = 0.5 * (table[3, 4] + table[3, 5])
    assert wave.at(3 + 4.5 / PHASES) == pytest.approx(middle)
    assert wave.at(127 + 3 + 4 / PHASES) == pytest.approx(table[3, 4])


@pytest.mark.parametrize("bad", [numpy.zeros(127), numpy.zeros((126, 16)),
                                 numpy.full((127, 16), numpy.nan)])
def test_garbled_wave_fails(bad):
    with pytest.raises(loop.LoopError):
        loop.SamplerWave(bad)


# ------------------------------------------------------------------------------
# Free-running phase
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("ppm", [300.0, -300.0])
def test_phase_drifts_by_the_data_offset_with_prop_off(ppm):
    model = loop.Loop(loop.SamplerWave(clean_wave()), 0.005, -0.005, 3.0, data_ppm=ppm,
                      phase_ui=0.5, record=True)
    data, edge, seconds = model.run(1000, F_NOMINAL, prop_en=False)
    assert model.phase - 0.5 == pytest.approx(1000 * ppm * 1e-6, rel=1e-6)
    assert seconds == pytest.approx(1000 * loop.UI, rel=1e-9)
    assert len(data) == len(edge) == len(model.phases) == 1000


def test_decisions_follow_the_pattern_at_the_eye_centre():
    model = loop.Loop(loop.SamplerWave(clean_wave()), 0.005, -0.005, 3.0, phase_ui=0.5)
    data, _, _ = model.run(254, F_NOMINAL, prop_en=False)
    assert data == list(loop.PRBS7) * 2


def test_invalid_data_leaves_the_offsets_to_decide():
    model = loop.Loop(loop.SamplerWave(clean_wave()), 0.005, -0.005, 3.0,
                      offsets_v=(1e-3, -1e-3, -1e-3, 1e-3))
    data, edge, _ = model.run(4, F_NOMINAL, prop_en=False, valid=False)
    assert data == [1, 0, 1, 0]
    assert edge == [0, 1, 0, 1]


# ------------------------------------------------------------------------------
# Proportional path
# ------------------------------------------------------------------------------
def test_a_vote_drives_its_leg_for_two_ui_after_the_latency():
    slots = loop.leg_slots(3.5, 0.01)
    assert [slot for slot, _ in slots] == [3, 4, 5]
    assert [change for _, change in slots] == pytest.approx([0.005, 0.01, 0.005])
    slots = loop.leg_slots(3.0, -0.01)
    assert [slot for slot, _ in slots] == [3, 4]
    assert [change for _, change in slots] == pytest.approx([-0.01, -0.01])


def test_an_up_vote_speeds_up_the_ui_that_it_starts_in():
    # d0 = 1 and e0 = 0 by offset alone is one UP vote, starting half a UI in
    model = loop.Loop(loop.SamplerWave(clean_wave()), 0.01, -0.01, 0.0,
                      offsets_v=(1e-3, -1e-3, 1e-3, -1e-3))
    _, _, seconds = model.run(1, F_NOMINAL, valid=False)
    assert seconds == pytest.approx(0.5 / (F_NOMINAL * 1.005), rel=1e-12)
    assert model.pending[:3] == pytest.approx([0.01, 0.005, 0.0])


def test_each_run_takes_noise_then_jitter_draws_from_the_seed():
    # With no signal and no offset, each decision is the sign of its noise draw
    sizes = [300, 5, 700, 1, 100]
    model = loop.Loop(loop.SamplerWave(clean_wave()), 0.005, -0.005, 1.0, noise_v=0.01,
                      jitter_ui=0.02, seed=5)
    generator = numpy.random.default_rng(5)
    for size in sizes:
        data, edge, _ = model.run(size, F_NOMINAL, prop_en=False, valid=False)
        noise = generator.standard_normal(2 * size)
        generator.standard_normal(2 * size)
        assert data == [int(value > 0) for value in noise[0::2]]
        assert edge == [int(value > 0) for value in noise[1::2]]


@pytest.mark.parametrize("start", [0.3, 0.7])
def test_loop_pulls_in_from_either_side(start):
    model = loop.Loop(loop.SamplerWave(clean_wave()), 0.005, -0.005, 3.0, phase_ui=start)
    model.run(600, F_NOMINAL)
    assert abs(wrapped(model.phase - 0.5)) < 0.05


def test_swapped_steps_push_the_phase_away():
    model = loop.Loop(loop.SamplerWave(clean_wave()), -0.005, 0.005, 3.0, phase_ui=0.4)
    model.run(600, F_NOMINAL)
    assert abs(wrapped(model.phase - 0.5)) > 0.3


def test_prop_en_low_drives_no_leg():
    model = loop.Loop(loop.SamplerWave(clean_wave()), 0.005, -0.005, 3.0, phase_ui=0.3)
    model.run(600, F_NOMINAL, prop_en=False)
    assert model.phase == pytest.approx(0.3, abs=1e-9)


def test_slow_ring_is_held_near_the_centre_by_the_legs():
    model = loop.Loop(loop.SamplerWave(clean_wave()), 0.005, -0.005, 3.0, phase_ui=0.5,
                      record=True)
    model.run(4000, F_NOMINAL * (1 - 300e-6))
    late = numpy.array(model.phases[2000:])
    assert abs(wrapped(late.mean() - 0.5)) < 0.1
    assert late.max() - late.min() < 0.2


# ------------------------------------------------------------------------------
# Bad arguments
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("arguments", [
    {"up_step": math.nan}, {"latency_ui": 20.0}, {"latency_ui": -1.0}, {"noise_v": -1e-3},
    {"offsets_v": (0.0, 0.0, 0.0)}, {"data_ppm": math.inf}, {"jitter_ui": "wide"},
])
def test_bad_loop_arguments_fail(arguments):
    values = {"up_step": 0.005, "dn_step": -0.005, "latency_ui": 3.0}
    values.update(arguments)
    with pytest.raises(loop.LoopError):
        loop.Loop(loop.SamplerWave(clean_wave()), **values)


@pytest.mark.parametrize("frequency", [0.0, -4e9, math.nan])
def test_bad_ring_frequency_fails(frequency):
    model = loop.Loop(loop.SamplerWave(clean_wave()), 0.005, -0.005, 3.0)
    with pytest.raises(loop.LoopError):
        model.run(4, frequency)


# ------------------------------------------------------------------------------
# Integral path
# ------------------------------------------------------------------------------
def test_votes_count_up_less_down():
    # UP = d(n) xor e(n), DN = e(n) xor d(n+1)
    assert loop.votes([0, 1, 1, 0], [0, 1, 1, 0], 1) == -3
    assert loop.votes([0, 1, 1, 0], [1, 0, 1, 1], 1) == 1
    with pytest.raises(loop.LoopError):
        loop.votes([0, 1], [0], 1)


def test_integrator_moves_one_code_per_256_counts_and_saturates():
    integrator = loop.Integrator(100, 1)
    assert integrator.dac == 100
    assert integrator.add(63) == 100
    assert integrator.add(1) == 101
    assert integrator.add(-64) == 100

    top = loop.Integrator(255, 2)
    assert top.add(16000) == 255
    bottom = loop.Integrator(0, 2)
    assert bottom.add(-16000) == 0


@pytest.mark.parametrize("dac, shift", [(256, 1), (-1, 1), (10, 3), (10, True), (1.5, 1)])
def test_bad_integrator_settings_fail(dac, shift):
    with pytest.raises(loop.LoopError):
        loop.Integrator(dac, shift)


# ------------------------------------------------------------------------------
# DAC crossing kicks
# ------------------------------------------------------------------------------
# One crossing of each carry depth, every value different
MEASURED = [[119, 0.011, 0.012], [123, 0.013, -0.014], [125, 0.015, 0.016],
            [126, 0.021, -0.007], [127, 0.017, 0.019]]


def kick_entry(crossings=None):
    return {"band": 3, "source": "typed in for the tests",
            "crossings": [list(row) for row in (crossings or MEASURED)]}


@pytest.mark.parametrize("low, depth", [(0, 0), (126, 0), (1, 1), (125, 1), (3, 2), (123, 2),
                                        (7, 3), (119, 3), (15, 4), (127, 4), (255 - 16, 4),
                                        (31, 4), (47, 4), (63, 4)])
def test_carry_depth_counts_trailing_ones_up_to_a_unit_boundary(low, depth):
    assert loop.carry_depth(low) == depth


def test_a_measured_crossing_takes_its_own_pair_in_each_direction():
    kicks = loop.KickTable(kick_entry())
    assert kicks(127, 128) == 0.017 and kicks(128, 127) == 0.019
    assert kicks(123, 124) == 0.013 and kicks(124, 123) == -0.014
    assert kicks(126, 127) == 0.021 and kicks(127, 126) == -0.007


def test_another_crossing_takes_the_nearest_measured_one_of_its_carry_depth():
    kicks = loop.KickTable(kick_entry())
    assert kicks(15, 16) == 0.017 and kicks(240, 239) == 0.019
    assert kicks(103, 104) == 0.011 and kicks(104, 103) == 0.012
    assert kicks(0, 1) == 0.021 and kicks(2, 1) == 0.016
    assert kicks(251, 252) == 0.013

    # 117 (depth 1) lies 8 from 125 and 4 from 113, the nearer
    nearer = MEASURED + [[113, -0.003, -0.004]]
    assert loop.KickTable(kick_entry(nearer))(117, 118) == -0.003


@pytest.mark.parametrize("order", [1, -1])
def test_a_tie_goes_to_the_lower_measured_crossing_in_either_order(order):
    # 117 (depth 1) lies 8 from 109 and 8 from 125
    crossings = (MEASURED + [[109, 0.002, 0.003]])[::order]
    kicks = loop.KickTable(kick_entry(crossings))
    assert kicks(117, 118) == 0.002
    assert kicks(118, 117) == 0.003


@pytest.mark.parametrize("old, new", [(127, 127), (120, 128), (128, 126), (0, 255)])
def test_a_jump_or_no_move_takes_no_kick(old, new):
    assert loop.KickTable(kick_entry())(old, new) == 0.0


@pytest.mark.parametrize("fault, message", [
    (lambda entry: entry.pop("source"), "missing \\['source'\\]"),
    (lambda entry: entry.update(extra=1), "unknown \\['extra'\\]"),
    (lambda entry: entry.update(band=8), "band"),
    (lambda entry: entry.update(band="3"), "band"),
    (lambda entry: entry.update(source=""), "source"),
    (lambda entry: entry.update(crossings=[]), "crossings"),
    (lambda entry: entry["crossings"].pop(), "carry depth 4"),
    (lambda entry: entry["crossings"].pop(0), "carry depth 3"),
    (lambda entry: entry["crossings"].append([127, 0.0, 0.0]), "127 is given twice"),
    (lambda entry: entry["crossings"].append([255, 0.0, 0.0]), "0 to 254"),
    (lambda entry: entry["crossings"].append([3.0, 0.0, 0.0]), "0 to 254"),
    (lambda entry: entry["crossings"].append([3, 0.0]), "low, up_ui, down_ui"),
    (lambda entry: entry["crossings"][4].__setitem__(1, math.nan), "crossing 4 up"),
    (lambda entry: entry["crossings"][4].__setitem__(2, "0.017"), "crossing 4 down"),
    (lambda entry: entry["crossings"][4].__setitem__(2, 2.8), "not under 0.5 UI"),
])
def test_a_garbled_kick_entry_fails(fault, message):
    entry = kick_entry()
    fault(entry)
    with pytest.raises(loop.LoopError, match=message):
        loop.KickTable(entry)


def test_a_case_needs_the_kicks_key_and_null_needs_its_reason():
    with pytest.raises(loop.LoopError, match="lacks kicks"):
        loop.KickTable.from_case({})
    for note in ({}, {"kicks_note": ""}, {"kicks_note": 3}):
        with pytest.raises(loop.LoopError, match="kicks_note"):
            loop.KickTable.from_case(dict(note, kicks=None))
    assert loop.KickTable.from_case({"kicks": None, "kicks_note": "not measured"}) is None
    assert loop.KickTable.from_case({"kicks": kick_entry()})(127, 128) == 0.017


def test_a_positive_kick_moves_the_sampling_as_a_fast_ring_does():
    # A ring 1000 ppm fast over 17 UI gains 0.017 UI, the same as a kick of +0.017
    fast = loop.Loop(loop.SamplerWave(clean_wave()), 0.005, -0.005, 3.0, phase_ui=0.5)
    fast.run(17, F_NOMINAL * 1.001, prop_en=False)
    kicked = loop.Loop(loop.SamplerWave(clean_wave()), 0.005, -0.005, 3.0, phase_ui=0.5)
    kicked.kick(0.017)
    assert fast.phase - 0.5 == pytest.approx(-0.017 / 1.001, rel=1e-9)
    assert kicked.phase - 0.5 == pytest.approx(-0.017, rel=1e-12)

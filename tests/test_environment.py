# ==============================================================================
# tests/test_environment.py   The lane as the logic sees it
# ==============================================================================
import json
import math

import numpy
import pytest

from vaskor import driver, environment, loop

UI = loop.UI


# ------------------------------------------------------------------------------
# Synthetic case
# ------------------------------------------------------------------------------
def ring_rows(top=4.25e9 / (0.88 * 1.04)):
    """Bands 4% apart, 8% over the DAC, band 3 at code 128 near 4.25 GHz."""
    return [[band, code, top * (1 - 0.04 * band) * (1 + 0.08 * code / 255)]
            for band in range(8) for code in (0, 128, 255)]


def raised_cosine_wave(amplitude, phases=16, shift=0):
    """PRBS7 through a raised-cosine pulse, eye centred at 0.5 UI, delayed shift bits."""
    levels = numpy.array([1.0 if bit else -1.0 for bit in driver.prbs7(127)])
    levels = numpy.roll(levels, shift)
    x = numpy.arange(127 * phases) / phases
    v = numpy.zeros_like(x)
    for k, level in enumerate(levels):
        for wrap in (-127, 0, 127):
            t = x - (k + 0.5 + wrap)
            inside = numpy.abs(t) < 1
            v[inside] += level * 0.5 * (1 + numpy.cos(math.pi * t[inside]))
    return (amplitude * v).reshape(127, phases).tolist()


def synthetic_case():
    return {
        "corner": "tt",
        "note": "synthetic case of the tests",
        "ring": ring_rows(),
        "ring_load_factor": 1.0,
        "up_step": 0.005,
        "dn_step": -0.006,
        "latency_ui": 3.0,
        "bias_settle_s": 0.3e-6,
        "noise_v": 0.0,
        "offset_sigma_v": 2.8e-3,
        "jitter_ui": 0.0,
        "aperture_s": 15e-12,
        "waves": {"long": {"phases": 16, "delay_ui": 6.0, "wave": raised_cosine_wave(0.15)},
                  "short": {"phases": 16, "delay_ui": 3.5, "wave": raised_cosine_wave(0.25)}},
        "kicks": None,
        "kicks_note": "synthetic case without DAC kicks",
    }


def unpack(word):
    return ([(word >> i) & 1 for i in range(8)], [(word >> (i + 8)) & 1 for i in range(8)])


# ------------------------------------------------------------------------------
# Case file
# ------------------------------------------------------------------------------
def test_a_good_case_passes():
    case = synthetic_case()
    assert environment.check_case(case) is case


def test_read_case_round_trip(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(synthetic_case()))
    assert environment.read_case(path)["corner"] == "tt"


def test_read_case_fails_on_a_missing_file(tmp_path):
    with pytest.raises(environment.CaseError, match="cannot read"):
        environment.read_case(tmp_path / "absent.json")


def test_read_case_fails_on_garbled_json(tmp_path):
    path = tmp_path / "tt.json"
    path.write_text('{"corner": "tt", "ring": [[0, 0, ')
    with pytest.raises(environment.CaseError, match="not valid JSON"):
        environment.read_case(path)


@pytest.mark.parametrize("key", ["up_step", "bias_settle_s", "waves", "ring", "note", "kicks"])
def test_a_missing_key_fails(key):
    case = synthetic_case()
    del case[key]
    with pytest.raises(environment.CaseError):
        environment.check_case(case)


@pytest.mark.parametrize("key, value", [("noise_v", math.nan), ("latency_ui", math.inf),
                                        ("up_step", "0.005"), ("offset_sigma_v", -1e-3)])
def test_a_bad_number_fails(key, value):
    case = synthetic_case()
    case[key] = value
    with pytest.raises(environment.CaseError, match=key):
        environment.check_case(case)


def test_a_case_with_its_digest_and_clock_code_reads_back(tmp_path):
    case = dict(synthetic_case(), digest="5e" * 32, clock_code=[4, 224])
    path = tmp_path / "tt.json"
    path.write_text(json.dumps(case))
    read = environment.read_case(path)
    assert read["digest"] == "5e" * 32 and read["clock_code"] == [4, 224]


@pytest.mark.parametrize("key, value", [("digest", "5e" * 31), ("digest", "5E" * 32),
                                        ("digest", 12), ("clock_code", [4, 256]),
                                        ("clock_code", [4.0, 128]), ("clock_code", "4,128")])
def test_a_garbled_digest_or_clock_code_fails(key, value):
    with pytest.raises(environment.CaseError, match=key):
        environment.check_case(dict(synthetic_case(), **{key: value}))


def test_a_measured_ring_that_falls_in_code_is_taken_and_its_fall_listed():
    case = synthetic_case()
    for row in case["ring"]:
        if row[0] == 2 and row[1] == 255:
            row[2] = 0.5 * row[2]
    environment.check_case(case)
    falls = environment.ring_table(case).falls
    assert [(fall.band, fall.code) for fall in falls] == [(2, 255)]


def test_a_ring_frequency_that_is_not_finite_fails():
    case = synthetic_case()
    case["ring"][5][2] = math.nan
    with pytest.raises(environment.CaseError):
        environment.check_case(case)


def test_a_band_without_code_128_fails():
    case = synthetic_case()
    case["ring"] = [row for row in case["ring"] if row[:2] != [6, 128]]
    with pytest.raises(environment.CaseError, match="128"):
        environment.check_case(case)


def test_a_wave_of_the_wrong_shape_fails():
    case = synthetic_case()
    case["waves"]["short"]["wave"] = case["waves"]["short"]["wave"][:100]
    with pytest.raises(environment.CaseError, match="short"):
        environment.check_case(case)
    case = synthetic_case()
    case["waves"]["long"]["phases"] = 32
    with pytest.raises(environment.CaseError, match="phases"):
        environment.check_case(case)


# ------------------------------------------------------------------------------
# Words
# ------------------------------------------------------------------------------
def test_pack_places_data_low_and_edge_high():
    assert environment.pack([1, 0, 0, 0, 0, 0, 0, 0], [0] * 8) == 0x0001
    assert environment.pack([0] * 8, [0, 0, 0, 0, 0, 0, 0, 1]) == 0x8000


@pytest.mark.parametrize("direction, vote", [("up", 8), ("down", -8)])
def test_stuck_words_vote_one_way(direction, vote):
    data, edge = unpack(environment.stuck_word(direction))
    assert loop.votes(data, edge, data[0]) == vote


def test_stuck_words_refuse_another_direction():
    with pytest.raises(environment.CaseError):
        environment.stuck_word("sideways")


def test_static_word_follows_the_sign_of_each_offset():
    case = synthetic_case()
    up = environment.Lane(case, offsets=(-0.01, 0.01, 0.01, -0.01))
    assert up.static_word() == environment.stuck_word("up")
    down = environment.Lane(case, offsets=(-0.01, -0.01, 0.01, 0.01))
    assert down.static_word() == environment.stuck_word("down")


def test_stuck_votes_override_the_offsets():
    lane = environment.Lane(synthetic_case(), offsets=(-0.01, -0.01, 0.01, 0.01), stuck="up")
    assert lane.static_word() == environment.stuck_word("up")


def test_offsets_come_from_the_seed_and_sigma():
    case = synthetic_case()
    first = environment.Lane(case, seed=3).offsets
    assert first == environment.Lane(case, seed=3).offsets
    assert first != environment.Lane(case, seed=4).offsets
    case["offset_sigma_v"] = 0.0
    assert environment.Lane(case, seed=3).offsets == [0.0] * 4


# ------------------------------------------------------------------------------
# Ring and loop
# ------------------------------------------------------------------------------
def test_ring_frequency_and_ck_hw_period():
    lane = environment.Lane(synthetic_case(), scale=1.1)
    expected = ring_rows()[3 * 3 + 1][2] * 1.1
    assert lane.ring_hz(3, 128) == pytest.approx(expected, rel=1e-12)
    lane.control(3, 128, 0, 1, 1, 0.0)
    assert lane.ck_hw_period() == pytest.approx(4 / expected, rel=1e-12)


def test_a_bad_scale_fails():
    with pytest.raises(environment.CaseError):
        environment.Lane(synthetic_case(), scale=0.0)


@pytest.mark.parametrize("fast, sign", [(0.0, 1), (0.001, -1)])
def test_coast_moves_the_phase_by_the_frequency_offset(fast, sign):
    case = synthetic_case()
    scale = 4.25e9 * (1 + fast) / ring_rows()[4 * 3 + 1][2]
    lane = environment.Lane(case, data_ppm=100.0, scale=scale)
    lane.control(4, 128, 0, 1, 1, 0.0)
    start = lane.loop.phase
    lane.coast(1000)
    expected = 8000 * ((1 + 100e-6) / (1 + fast) - 1)
    assert lane.loop.phase - start == pytest.approx(expected, rel=1e-9)
    assert math.copysign(1, lane.loop.phase - start) == sign
    assert lane.loop.time == pytest.approx(8000 * 0.5 / (4.25e9 * (1 + fast)), rel=1e-12)


def test_samplers_see_data_only_after_the_bias_settles():
    lane = environment.Lane(synthetic_case())
    lane.control(4, 128, 0, 0, 1, 0.0)
    assert not lane.signal(1e-6)
    lane.control(4, 128, 0, 1, 1, 1e-6)
    assert not lane.signal(1.29e-6)
    assert lane.signal(1.31e-6)
    lane.control(4, 128, 0, 0, 1, 2e-6)
    assert not lane.signal(3e-6)


@pytest.mark.parametrize("old, new", [("long", "short"), ("short", "long")])
def test_a_mode_change_keeps_the_sampling_instant(old, new):
    lane = environment.Lane(synthetic_case())
    lane.control(3, 128, 1, 1, old == "long", 0.0)
    before = lane.loop.phase
    lane.control(3, 128, 1, 1, new == "long", 1e-6)
    delays = {"long": 6.0, "short": 3.5}
    assert lane.loop.phase - before == pytest.approx(delays[old] - delays[new])
    assert lane.loop.wave is lane.waves[new]


def test_eye_alignment_finds_the_shift_and_centre():
    for shift in (0, 5, 100):
        wave = loop.SamplerWave(raised_cosine_wave(0.2, shift=shift))
        centre, found = environment.eye_alignment(wave)
        assert found == shift
        assert centre == pytest.approx(0.5, abs=1 / 16)


def test_eye_alignment_of_a_closed_eye_still_counts_errors():
    case = synthetic_case()
    closed = numpy.full((127, 16), 0.1).tolist()
    case["waves"]["long"]["wave"] = closed
    lane = environment.Lane(case, offsets=(0.0,) * 4)
    lane.control(3, 128, 0, 1, 1, 0.0)
    lane.loop.phase = 0.5
    for _ in range(16):
        lane.half_word(1e-6)
    zeros = 16 * 8 - sum(driver.prbs7(127 * 2)[:128])
    assert sum(errors for _, errors in lane.error_times) == zeros


def test_half_words_are_clean_at_the_eye_centre():
    case = synthetic_case()
    lane = environment.Lane(case, offsets=(0.0,) * 4)
    lane.control(3, 128, 0, 1, 1, 0.0)
    lane.loop.phase = 0.5
    for _ in range(40):
        lane.half_word(1e-6)
    assert lane.bits_checked == 320
    assert lane.error_times == []


def test_half_words_count_errors_on_an_inverted_wave():
    case = synthetic_case()
    lane = environment.Lane(case, offsets=(0.0,) * 4)
    inverted = loop.SamplerWave(-numpy.asarray(case["waves"]["long"]["wave"]))
    lane.control(3, 128, 0, 1, 1, 0.0)
    lane.loop.wave = inverted
    lane.loop.phase = 0.5
    for _ in range(4):
        lane.half_word(1e-6)
    assert sum(errors for _, errors in lane.error_times) == 32


@pytest.mark.parametrize("start, direction", [(0.75, -1), (0.25, 1)])
def test_the_proportional_path_pulls_the_phase_in_only_with_prop_en(start, direction):
    case = synthetic_case()
    scale = 4.25e9 / ring_rows()[3 * 3 + 1][2]
    lane = environment.Lane(case, data_ppm=0.0, offsets=(0.0,) * 4, scale=scale)
    lane.control(3, 128, 1, 1, 1, 0.0)
    lane.loop.phase = start
    for _ in range(20):
        lane.half_word(1e-6)
    assert math.copysign(1, lane.loop.phase - start) == direction
    assert abs(lane.loop.phase - start) > 0.05

    lane = environment.Lane(case, data_ppm=0.0, offsets=(0.0,) * 4, scale=scale)
    lane.control(3, 128, 0, 1, 1, 0.0)
    lane.loop.phase = start
    for _ in range(20):
        lane.half_word(1e-6)
    assert lane.loop.phase == pytest.approx(start, abs=1e-9)


def test_phase_figures_need_tracked_words():
    lane = environment.Lane(synthetic_case())
    with pytest.raises(environment.CaseError):
        lane.phase_figures(0)
    lane.phase_log = [2.25, 2.35, 2.45]
    mean, spread = lane.phase_figures(0)
    assert mean == pytest.approx(0.35)
    assert spread == pytest.approx(numpy.std([0.25, 0.35, 0.45]))


# ------------------------------------------------------------------------------
# DAC kicks
# ------------------------------------------------------------------------------
# One crossing of each carry depth, every value different
KICKS = {"band": 3, "source": "typed in for the tests",
         "crossings": [[119, 0.011, 0.012], [123, 0.013, -0.014], [125, 0.015, 0.016],
                       [126, 0.021, -0.007], [127, 0.017, 0.019]]}


def test_a_case_without_the_kicks_key_or_with_garbled_kicks_fails():
    case = synthetic_case()
    del case["kicks"]
    with pytest.raises(environment.CaseError, match="lacks kicks"):
        environment.check_case(case)
    case = dict(synthetic_case(), kicks_note="")
    with pytest.raises(environment.CaseError, match="kicks_note"):
        environment.check_case(case)
    case = dict(synthetic_case(), kicks=dict(KICKS, crossings=KICKS["crossings"][1:]))
    with pytest.raises(environment.CaseError, match="carry depth 3"):
        environment.check_case(case)
    assert environment.check_case(dict(synthetic_case(), kicks=KICKS))["kicks"] is KICKS


def test_a_one_code_dac_change_kicks_the_lane_phase_and_a_jump_does_not():
    lane = environment.Lane(dict(synthetic_case(), kicks=KICKS))
    lane.control(3, 128, 1, 1, 1, 0.0)
    start = lane.loop.phase
    # 128/129 takes 126's pair (carry depth 0), 131/132 123's (depth 2), 127/128 its own
    steps = [(129, -0.021), (128, 0.007), (127, -0.019), (128, -0.017), (132, 0.0),
             (131, 0.014), (124, 0.0), (123, 0.014)]
    for time, (dac, change) in enumerate(steps, start=1):
        before = lane.loop.phase
        lane.control(3, dac, 1, 1, 1, time * 1e-6)
        assert lane.loop.phase - before == pytest.approx(change, abs=1e-15)
        assert lane.dac == dac
    assert lane.loop.phase - start == pytest.approx(sum(change for _, change in steps))


def test_a_lane_with_null_kicks_takes_none():
    lane = environment.Lane(synthetic_case())
    lane.control(3, 128, 1, 1, 1, 0.0)
    start = lane.loop.phase
    lane.control(3, 127, 1, 1, 1, 1e-6)
    assert lane.loop.phase == start


def test_the_case_generator_writes_the_kicks_and_refuses_a_case_without_them(tmp_path, capsys):
    from helpers import load_script
    generate = load_script("generate", "tests/cases/generate.py")
    run = tmp_path / "run"
    for corner in generate.CORNERS:
        place = run / "spec" / "model" / corner
        place.mkdir(parents=True)
        case = dict(synthetic_case(), corner=corner, digest=f"{len(corner):x}" * 64)
        if corner == "tt":
            case = dict(case, kicks=KICKS)
            del case["kicks_note"]
        (place / "case.json").write_text(json.dumps(case))
    output = tmp_path / "cases"
    output.mkdir()
    assert generate.main([str(run), "--output", str(output)]) == 0
    assert json.loads((output / "tt.json").read_text())["kicks"] == KICKS
    ss_hot = json.loads((output / "ss_hot.json").read_text())
    assert ss_hot["kicks"] is None and ss_hot["kicks_note"] == "synthetic case without DAC kicks"
    out = capsys.readouterr().out
    assert "tt.json, kicks of 5 crossings at band 3 (typed in for the tests)" in out
    assert "ss_hot.json, kicks null: synthetic case without DAC kicks" in out

    stale = json.loads((run / "spec" / "model" / "ff_hot" / "case.json").read_text())
    del stale["kicks"]
    (run / "spec" / "model" / "ff_hot" / "case.json").write_text(json.dumps(stale))
    fresh = tmp_path / "fresh"
    fresh.mkdir()
    assert generate.main([str(run), "--output", str(fresh)]) == 1
    assert "lacks kicks" in capsys.readouterr().err
    assert not list(fresh.glob("*.json"))

    del stale["digest"]
    stale["kicks"] = None
    (run / "spec" / "model" / "ff_hot" / "case.json").write_text(json.dumps(stale))
    assert generate.main([str(run), "--output", str(fresh)]) == 1
    assert "holds no digest" in capsys.readouterr().err
    assert not list(fresh.glob("*.json"))

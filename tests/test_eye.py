# ==============================================================================
# tests/test_eye.py   Model waveforms, eye heights and bathtub
# ==============================================================================
import math
import os
import pathlib
import subprocess
import sys

import numpy
import pytest
from scipy import special

from vaskor import driver, eye

ROOT  = pathlib.Path(__file__).resolve().parent.parent
UI    = eye.UI
STEP  = UI / 64
PEAK  = 0.12
CURSOR = 3 * UI


def triangle_response(peak=PEAK, centre=CURSOR):
    """Triangle one UI either side of centre, so bits add to straight lines between centres."""
    t = numpy.arange(0, 140 * UI, STEP)
    return t, peak * numpy.clip(1 - numpy.abs(t - centre) / UI, 0, None)


def tanh_static():
    pad = numpy.linspace(-0.9, 0.9, 361)
    mid = 0.3 * numpy.tanh(pad / 0.6)
    ctle = 0.2 * numpy.tanh(mid / 0.4)
    la = 0.35 * numpy.tanh(ctle / 0.03)
    # the second stage alone, swept past what the first stage gives
    mid_alone = numpy.linspace(-0.6, 0.6, 361)
    ctle_alone = 0.2 * numpy.tanh(mid_alone / 0.4)
    return {"pad": pad, "mid": mid, "ctle": ctle, "la": la, "mid_alone": mid_alone,
            "ctle_alone": ctle_alone}


def delta_kernel(weight=0.5, lag=0):
    """Second stage as a pure gain (and delay of lag grid steps)."""
    lags = numpy.arange(-128, 129)
    kernel = numpy.where(lags == lag, weight, 0.0)
    return lags * STEP, kernel


def model(la_delay=0.0, kernel=None):
    t, response = triangle_response()
    kernel_t, weights = delta_kernel() if kernel is None else kernel
    return eye.FrontEndModel(t, response, kernel_t, weights, tanh_static(), la_delay)


def stages(linear):
    """First stage then second stage of tanh_static on a first-stage linear waveform."""
    return 0.2 * numpy.tanh(0.3 * numpy.tanh(linear / 0.5 / 0.6) / 0.4)


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def test_each_bit_reaches_both_stage_transfers_at_its_centre():
    front = model()
    assert front.gains == pytest.approx([0.5, 0.5], rel=1e-3)
    bits = [1, 0, 0, 1, None, 1]
    centres = CURSOR + numpy.arange(len(bits)) * UI
    expected = stages(PEAK * eye.symbols(bits))
    assert front.ctle(bits, centres) == pytest.approx(expected, abs=1e-4)


def test_full_pulse_is_one_symbol_of_twice_the_swing():
    front = model()
    assert front.ctle_symbols([2.0], [CURSOR]) == pytest.approx(stages(2 * PEAK), abs=1e-4)


@pytest.mark.parametrize("lag", [5, 40])
def test_second_stage_kernel_delays_and_scales(lag):
    plain = model()
    delayed = model(kernel=delta_kernel(lag=lag))
    bits = driver.prbs7(30)
    times = numpy.linspace(5 * UI, 25 * UI, 300)
    assert delayed.ctle(bits, times + lag * STEP) == pytest.approx(plain.ctle(bits, times),
                                                                   abs=1e-6)


def test_sampler_input_is_the_la_transfer_of_the_delayed_ctle_output():
    delay = 9e-12
    front = model(la_delay=delay)
    bits = driver.prbs7(20)
    times = numpy.linspace(2 * UI, 18 * UI, 400)
    expected = 0.35 * numpy.tanh(front.ctle(bits, times - delay) / 0.03)
    assert front.sampler(bits, times) == pytest.approx(expected, abs=1e-3)


def test_periodic_table_puts_each_bit_at_its_row():
    front = model()
    bits = driver.prbs7(127)
    assert front.delay_ui() == pytest.approx(CURSOR / UI - 0.5, abs=1 / 64)
    table, delay = front.wave(bits, "ctle", phases=16)
    assert table.shape == (127, 16)
    centre = table[:, 8]
    assert centre == pytest.approx(stages(PEAK * eye.symbols(bits)), abs=1e-4)
    direct = front.ctle(driver.prbs7(300), (numpy.arange(200, 240) + 0.5 + delay) * UI)
    assert table[numpy.arange(200, 240) % 127, 8] == pytest.approx(direct, abs=1e-6)
    assert delay == pytest.approx(front.delay_ui())


def test_centred_delay_puts_the_crossings_on_whole_positions():
    t = numpy.arange(0, 140 * UI, STEP)
    rise = numpy.clip((t - 2 * UI) / UI, 0, 1)
    fall = numpy.clip(1 - (t - 3 * UI) / (2.5 * UI), 0, 1)
    response = PEAK * numpy.where(t < 3 * UI, rise, fall)
    kernel_t, kernel = delta_kernel()
    front = eye.FrontEndModel(t, response, kernel_t, kernel, tanh_static(), 0.0)
    bits = driver.prbs7(127)
    table, delay = front.wave(bits, "sampler", phases=64)
    assert abs(delay - front.delay_ui()) > 0.05
    flat = table.reshape(-1)
    following = numpy.roll(flat, -1)
    index = numpy.nonzero(numpy.sign(flat) != numpy.sign(following))[0]
    position = (index + flat[index] / (flat[index] - following[index])) / 64
    angles = 2 * math.pi * position
    assert abs(math.atan2(numpy.sin(angles).mean(), numpy.cos(angles).mean())) < 0.01 * 2 * math.pi


def test_shifted_delay_moves_the_table_by_whole_columns():
    front = model()
    bits = driver.prbs7(127)
    table, delay = front.wave(bits, "sampler", phases=16)
    shifted, _ = front.wave(bits, "sampler", phases=16, delay_ui=delay + 0.25)
    assert shifted[:, :12] == pytest.approx(table[:, 4:], abs=1e-9)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------
def test_non_finite_or_uneven_response_fails():
    t, response = triangle_response()
    kernel_t, kernel = delta_kernel()
    bad = response.copy()
    bad[40] = math.nan
    with pytest.raises(eye.EyeError, match="not finite"):
        eye.FrontEndModel(t, bad, kernel_t, kernel, tanh_static(), 0.0)
    uneven = t.copy()
    uneven[10] += STEP / 3
    with pytest.raises(eye.EyeError, match="uniform"):
        eye.FrontEndModel(uneven, response, kernel_t, kernel, tanh_static(), 0.0)
    with pytest.raises(eye.EyeError, match="points"):
        eye.FrontEndModel(t[:-1], response, kernel_t, kernel, tanh_static(), 0.0)
    with pytest.raises(eye.EyeError, match="grid"):
        eye.FrontEndModel(t, response, kernel_t + STEP / 2, kernel, tanh_static(), 0.0)


def test_garbled_static_transfer_fails():
    t, response = triangle_response()
    kernel_t, kernel = delta_kernel()
    static = tanh_static()
    with pytest.raises(eye.EyeError, match="must hold"):
        eye.FrontEndModel(t, response, kernel_t, kernel, {"pad": static["pad"]}, 0.0)
    falling = dict(static, mid=-static["mid"])
    with pytest.raises(eye.EyeError, match="does not rise"):
        eye.FrontEndModel(t, response, kernel_t, kernel, falling, 0.0)
    one_sided = {key: value[200:] for key, value in static.items()}
    with pytest.raises(eye.EyeError, match="span zero"):
        eye.FrontEndModel(t, response, kernel_t, kernel, one_sided, 0.0)


def test_waveform_beyond_the_sweep_fails():
    front = model()
    with pytest.raises(eye.EyeError, match="beyond its sweep"):
        front.compress(numpy.array([0.0, 0.6]), 0)
    with pytest.raises(eye.EyeError, match="beyond its sweep"):
        front.compress(numpy.array([-0.65 * front.gains[1]]), 1)


def test_symbols_of_a_list_and_of_an_integer_array():
    assert eye.symbols([1, 0, None, 1]).tolist() == [1.0, -1.0, 0.0, 1.0]
    assert eye.symbols(numpy.array([0, 1, 1], dtype=numpy.int8)).tolist() == [-1.0, 1.0, 1.0]


@pytest.mark.parametrize("bits", [[0, 2, 1], [0, True], ["1"], numpy.array([1, 0, 2]),
                                  numpy.array([-1, 0])])
def test_bad_bits_fail(bits):
    with pytest.raises(eye.EyeError):
        eye.symbols(bits)


# ------------------------------------------------------------------------------
# Eye height, shared by model and transistors
# ------------------------------------------------------------------------------
def test_eye_height_of_a_known_waveform():
    front = model()
    bits = driver.prbs7(140)
    t = numpy.arange(0, 140 * UI, STEP)
    v = front.ctle(bits, t)
    height, phase, delay = eye.eye_height(t, v, bits[4:131], 4 * UI, max_delay=4)
    assert height == pytest.approx(2 * stages(PEAK), rel=1e-3)
    assert delay == 3
    assert phase == pytest.approx(0.0, abs=1 / 64)


def test_statistical_eye_of_two_levels():
    level, sigma = 0.1, 0.005
    bits = driver.prbs7(127)
    table = numpy.outer(eye.symbols(bits), numpy.ones(4)) * level
    table[:, 0] *= 0.5
    height, phase = eye.statistical_eye(table, bits, sigma, resolution=1e-5)
    ones, zeros = sum(bits), len(bits) - sum(bits)
    margin_one = -sigma * special.ndtri(1e-12 * len(bits) / ones)
    margin_zero = -sigma * special.ndtri(1e-12 * len(bits) / zeros)
    assert height == pytest.approx(2 * level - margin_one - margin_zero, abs=3e-5)
    assert phase == 0.25


@pytest.mark.parametrize("sigma", [1e-3, 8e-3, 20e-3])
def test_statistical_eye_matches_a_sweep_of_every_threshold(sigma):
    bits = driver.prbs7(127)
    random = numpy.random.default_rng(3)
    table = (numpy.outer(eye.symbols(bits), numpy.ones(6)) * random.uniform(0.05, 0.2, 6)
             + random.normal(0, 0.02, (127, 6)))
    thresholds = numpy.arange(table.min(), table.max() + 1e-4, 1e-4)
    best = (0.0, 0.0)
    for column in range(6):
        rates = eye.error_rate(table[:, column][:, None], bits, thresholds[None, :], sigma)
        ones = table[numpy.array(bits) == 1, column].min()
        zeros = table[numpy.array(bits) == 0, column].max()
        passing = thresholds[(rates <= 1e-12) & (thresholds > zeros) & (thresholds < ones)]
        if passing.size and passing[-1] - passing[0] + 1e-4 > best[0]:
            best = (passing[-1] - passing[0] + 1e-4, column / 6)
    height, phase = eye.statistical_eye(table, bits, sigma)
    assert height == pytest.approx(best[0], abs=1e-9)
    assert phase == best[1]


def test_statistical_eye_is_zero_when_noise_closes_it():
    bits = driver.prbs7(127)
    table = numpy.outer(eye.symbols(bits), numpy.ones(4)) * 0.01
    assert eye.statistical_eye(table, bits, 0.005) == (0.0, 0.0)


@pytest.mark.parametrize("noise, offset, sigma", [(3e-3, 4e-3, 5e-3), (4e-3, 3e-3, 5e-3),
                                                  (2e-3, 0.0, 2e-3)])
def test_combined_sigma_is_the_root_sum_of_squares(noise, offset, sigma):
    assert eye.combined_sigma(noise, offset) == pytest.approx(sigma, rel=1e-12)


@pytest.mark.parametrize("margin", [5e-3, 20e-3, 40e-3])
def test_combined_sigma_gives_the_rate_averaged_over_dice(margin):
    noise, offset = 4e-3, 6.742e-3
    nodes, weights = numpy.polynomial.hermite_e.hermegauss(80)
    weights = weights / weights.sum()
    level = numpy.array([margin])
    over_dice = sum(weight * eye.error_rate(level, [1], node * offset, noise)
                    for node, weight in zip(nodes, weights))
    combined = eye.error_rate(level, [1], 0.0, eye.combined_sigma(noise, offset))
    assert combined == pytest.approx(over_dice, rel=1e-6)
    assert combined > eye.error_rate(level, [1], 0.0, noise)


@pytest.mark.parametrize("noise, offset, message", [
    (0.0, 1e-3, "noise_v"), (-1e-3, 1e-3, "noise_v"), ("x", 1e-3, "noise_v"),
    (1e-3, -1e-3, "offset_sigma_v"), (1e-3, math.nan, "offset_sigma_v"),
    (1e-3, None, "offset_sigma_v"), (1e-3, "6.7 mV", "offset_sigma_v")])
def test_combined_sigma_refuses_garbled_input(noise, offset, message):
    with pytest.raises(eye.EyeError, match=message):
        eye.combined_sigma(noise, offset)


def test_error_rate_of_one_level():
    assert eye.error_rate(numpy.array([0.01]), [1], 0.0, 0.01) == pytest.approx(special.ndtr(-1))
    assert eye.error_rate(numpy.array([0.01]), [0], 0.0, 0.01) == pytest.approx(special.ndtr(1))


def test_bathtub_opens_at_the_centre_and_follows_the_loop_offset():
    front = model()
    bits = driver.prbs7(127)
    table, _ = front.wave(bits, "ctle", phases=16)
    phases, still = eye.bathtub(table, bits, 0.005, oversample=1)
    assert still[8] < 1e-12
    assert still[0] > 0.1
    _, moved = eye.bathtub(table, bits, 0.005, phase_density=([0.25], [1.0]), oversample=1)
    assert moved[4] == pytest.approx(still[8], rel=1e-6, abs=1e-30)
    _, jittered = eye.bathtub(table, bits, 0.005, jitter_ui=0.05, oversample=1)
    assert jittered[8] > still[8]


# ------------------------------------------------------------------------------
# ctle_eye bench entry
# ------------------------------------------------------------------------------
def test_ctle_eye_bench_stops_outside_signoff():
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/ctle_eye.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "not set: SIGNOFF_HEADER" in result.stderr
    assert "eye_height_mv" not in result.stdout


def test_second_stage_reads_its_own_sweep_past_the_first_stage_limit():
    front = model()
    beyond = 0.35
    assert beyond > front.sweep["mid"][-1]
    out = front.compress(numpy.array([beyond * front.gains[1], 0.0]), 1)
    assert out[0] == pytest.approx(0.2 * numpy.tanh(beyond / 0.4), rel=1e-4)


# ==============================================================================
# tests/test_mismatch.py   Seeded mismatch netlists and their spread
# ==============================================================================
import re

import numpy
import pytest

from vaskor import mismatch

CELL = """* two cells
.subckt pair inp inn outp outn vss size=1
Na outp inp s vss nmos_lvt nfin=4 l=20n   $ input
Nb outn inn s vss nmos_lvt nfin={2*size} l=20n
rl outp vss 1k
.ends
.subckt other a vss
Nc a a vss vss nmos_lvt nfin=1 l=20n
.ends
"""


def draws_of(text):
    return [float(value) for value in re.findall(r"delvtrand=\{([-0-9.]+)\*", text)]


def test_every_finfet_gets_its_own_draw():
    text, draws = mismatch.seeded(CELL, "pair", 3)
    assert text.startswith(".subckt pair_seed3 ")
    assert len(draws) == 2 and draws[0] != draws[1]
    assert draws_of(text) == pytest.approx(draws, abs=1e-6)
    assert "sqrt(4)" in text and "sqrt(2*size)" in text
    assert "rl outp vss 1k" in text and "Nc" not in text


def test_seeds_are_fixed_and_differ():
    first, _ = mismatch.seeded(CELL, "pair", 5)
    again, _ = mismatch.seeded(CELL, "pair", 5)
    other, _ = mismatch.seeded(CELL, "pair", 6)
    assert first == again
    assert draws_of(first) != draws_of(other)


def test_draws_are_unit_normal_over_many_seeds():
    draws = [mismatch.seeded(CELL, "other", seed)[1][0] for seed in range(400)]
    assert abs(numpy.mean(draws)) < 0.15
    assert 0.85 < numpy.std(draws) < 1.15


def test_sigma_scales_the_expression():
    text, _ = mismatch.seeded(CELL, "other", 0, sigma=4e-3)
    assert "*0.004/sqrt(1)}" in text


@pytest.mark.parametrize("text, cell", [
    (CELL, "missing"),
    (CELL + CELL, "pair"),
    (".subckt pair a\nNa a a a a nmos_lvt nfin=1 l=20n\n", "pair"),
    (".subckt pair a\nNa a a a a nmos_lvt l=20n\n.ends\n", "pair"),
    (".subckt pair a\nra a 0 1k\n.ends\n", "pair"),
    (".subckt pair a\nNa a a a a nmos_lvt nfin=1 delvtrand=1m\n.ends\n", "pair"),
])
def test_bad_netlists_fail(text, cell):
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded(text, cell, 0)


@pytest.mark.parametrize("seed", [-1, 1.5, True, "2"])
def test_bad_seeds_fail(seed):
    with pytest.raises(mismatch.MismatchError):
        mismatch.seeded(CELL, "pair", seed)


def test_spread_known_answer():
    mean, sigma = mismatch.spread([1.0, 3.0], "x")
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(2 ** 0.5)


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")], [[1.0, 2.0]]])
def test_spread_bad_input_fails(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread(values, "x")


def test_the_bias_supply_feeds_the_named_bias_copy_its_current():
    lines = mismatch.bias_supply("bias_s3_1", "50u")
    assert "iref    ref    ibias  dc 50u" in lines
    assert lines[3].split()[-1] == "bias_s3_1"
    assert sum(line.startswith("cw_") for line in lines) == 4

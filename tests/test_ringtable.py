# ==============================================================================
# tests/test_ringtable.py   Ring table interpolation, checks and files
# ==============================================================================
import json
import math

import pytest

from vaskor.ringtable import RingTable, TableError


def full_points(scale=1.0):
    """Every band at codes 0, 128 and 255, 4 GHz at band 3 code 128."""
    points = {}
    for band in range(8):
        base = 4.6e9 * (1 - 0.04 * band) * scale
        points[(band, 0)] = base * 0.94
        points[(band, 128)] = base
        points[(band, 255)] = base * 1.06
    return points


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------
def test_measured_codes_come_back_exactly():
    points = full_points()
    table = RingTable(points)
    for key, hertz in points.items():
        assert table(*key) == hertz


def test_linear_between_measured_codes():
    table = RingTable(full_points())
    low, high = table(2, 0), table(2, 128)
    assert table(2, 32) == pytest.approx(low + (high - low) * 32 / 128, rel=1e-12)
    low, high = table(2, 128), table(2, 255)
    assert table(2, 200) == pytest.approx(low + (high - low) * 72 / 127, rel=1e-12)


def test_callback_measures_once_and_keeps_the_result():
    calls = []

    def measure(band, code):
        calls.append((band, code))
        return 4.0e9 + code * 1e6

    table = RingTable({(0, 0): 4.0e9, (0, 255): 4.255e9}, measure=measure)
    assert table(0, 100) == 4.1e9
    assert table(0, 100) == 4.1e9
    assert calls == [(0, 100)]
    assert (0, 100) in table.points


def test_callback_result_that_breaks_monotonic_order_fails():
    table = RingTable({(0, 0): 4.0e9, (0, 255): 4.255e9}, measure=lambda band, code: 3.0e9)
    with pytest.raises(TableError, match="monotonic"):
        table(0, 100)


def test_grid_holds_every_code_as_a_call_gives_it():
    table = RingTable(full_points())
    grid = table.grid()
    assert [len(row) for row in grid] == [256] * 8
    assert all(grid[band][code] == table(band, code) for band in range(8) for code in range(256))
    assert table.grid() is grid


def test_grid_of_a_measuring_table_fails():
    table = RingTable({(0, 0): 4.0e9, (0, 255): 4.255e9}, measure=lambda band, code: 4.1e9)
    with pytest.raises(TableError, match="no grid"):
        table.grid()


def test_scaled_and_band_range():
    table = RingTable(full_points())
    scaled = table.scaled(1.01)
    assert scaled(5, 77) == pytest.approx(1.01 * table(5, 77), rel=1e-12)
    low, high = table.band_range(4)
    assert low < high


# ------------------------------------------------------------------------------
# Refused tables
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("value", [math.nan, math.inf, -4e9, 0.0, "fast"])
def test_bad_frequency_fails(value):
    points = full_points()
    points[(3, 128)] = value
    with pytest.raises(TableError):
        RingTable(points)


@pytest.mark.parametrize("order", ["rise_then_fall", "fall_then_rise"])
def test_non_monotonic_band_fails_in_either_place(order):
    points = full_points()
    if order == "rise_then_fall":
        points[(6, 255)] = points[(6, 128)] * 0.99
    else:
        points[(6, 0)] = points[(6, 128)] * 1.01
    with pytest.raises(TableError, match="band 6"):
        RingTable(points)


@pytest.mark.parametrize("code", [0, 255])
def test_band_without_an_end_code_fails_without_callback(code):
    points = full_points()
    del points[(7, code)]
    with pytest.raises(TableError, match="band 7"):
        RingTable(points)


@pytest.mark.parametrize("key", [(8, 0), (0, 256), (-1, 0), (0.5, 0)])
def test_out_of_range_code_fails(key):
    points = full_points()
    points[key] = 4e9
    with pytest.raises(TableError):
        RingTable(points)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def test_rows_round_trip(tmp_path):
    table = RingTable(full_points())
    rows = table.to_list()
    assert rows[0] == [0, 0, table(0, 0)]
    again = RingTable.from_list(json.loads(json.dumps(rows)))
    assert again.points == table.points
    path = tmp_path / "case.json"
    path.write_text(json.dumps({"ring": rows}))
    assert RingTable.from_json(path).points == table.points


@pytest.mark.parametrize("rows", [[[0, 0]], [[0, 0, 4e9, 1]], ["0 0 4e9"], [None]])
def test_garbled_rows_fail(rows):
    with pytest.raises(TableError):
        RingTable.from_list(rows)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        RingTable.from_json(tmp_path / "absent.json")
    path = tmp_path / "bad.json"
    path.write_text("{ring: [")
    with pytest.raises(TableError, match="cannot read"):
        RingTable.from_json(path)
    path.write_text(json.dumps({"table": []}))
    with pytest.raises(TableError, match="no 'ring'"):
        RingTable.from_json(path)

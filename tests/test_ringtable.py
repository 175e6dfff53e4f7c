# ==============================================================================
# tests/test_ringtable.py   Ring table interpolation, checks and files
# ==============================================================================
import json
import math

import pytest

from vaskor.ringtable import COUNT, RingTable, TableError, read_die, worst_step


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


def test_callback_result_that_falls_is_kept_and_listed():
    table = RingTable({(0, 0): 4.0e9, (0, 255): 4.255e9}, measure=lambda band, code: 3.0e9)
    assert table(0, 100) == 3.0e9
    assert [(fall.band, fall.below, fall.code) for fall in table.falls] == [(0, 0, 100)]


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
# Falling tables
# ------------------------------------------------------------------------------
def carry_points(fall_counts):
    """full_points with band 3 measured at 127 and 128, falling by fall_counts there."""
    points = full_points()
    points[(3, 127)] = points[(3, 128)]
    points[(3, 128)] = points[(3, 127)] * (1 - fall_counts * COUNT)
    return points


def test_a_count_is_one_part_in_5120():
    assert COUNT == pytest.approx(1 / 5120, rel=1e-3)


def test_a_fall_is_accepted_listed_and_sized_in_counts():
    table = RingTable(carry_points(0.7))
    assert len(table.falls) == 1
    fall = table.falls[0]
    assert (fall.band, fall.below, fall.code) == (3, 127, 128)
    assert fall.counts == pytest.approx(0.7, rel=1e-9)
    assert table.messages() == ["ring table: band 3 falls at code 128 by 0.7 counts "
                                "(from code 127)"]


def test_a_rising_table_has_no_falls():
    table = RingTable(full_points())
    assert table.falls == [] and table.messages() == []


@pytest.mark.parametrize("order", ["rise_then_fall", "fall_then_rise"])
def test_a_fall_in_either_place_is_found(order):
    points = full_points()
    if order == "rise_then_fall":
        points[(6, 255)] = points[(6, 128)] * 0.99
        expected = (6, 128, 255)
    else:
        points[(6, 0)] = points[(6, 128)] * 1.01
        expected = (6, 0, 128)
    falls = RingTable(points).falls
    assert [(fall.band, fall.below, fall.code) for fall in falls] == [expected]
    assert falls[0].counts == pytest.approx(0.01 * 5120, rel=0.02)


def test_a_falling_table_interpolates_and_grids_as_before():
    table = RingTable(carry_points(15))
    low, high = table(3, 0), table(3, 127)
    assert table(3, 60) == pytest.approx(low + (high - low) * 60 / 127, rel=1e-12)
    low, high = table(3, 128), table(3, 255)
    assert table(3, 200) == pytest.approx(low + (high - low) * 72 / 127, rel=1e-12)
    grid = table.grid()
    assert grid[3][128] < grid[3][127]
    assert all(grid[band][code] == table(band, code) for band in range(8) for code in range(256))
    assert table.scaled(0.5).falls[0].counts == pytest.approx(15, rel=1e-9)


def test_with_codes_adds_points_without_moving_any_frequency():
    points = {key: value for key, value in full_points().items() if key[1] != 128}
    table = RingTable(points)
    filled = table.with_codes([128])
    assert all((band, 128) in filled.points for band in range(8))
    assert all(filled(band, code) == pytest.approx(table(band, code), rel=1e-12)
               for band in range(8) for code in range(256))


# ------------------------------------------------------------------------------
# Refused tables
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("value", [math.nan, math.inf, -4e9, 0.0, "fast"])
def test_bad_frequency_fails(value):
    points = full_points()
    points[(3, 128)] = value
    with pytest.raises(TableError):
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


# ------------------------------------------------------------------------------
# Die tables of the mismatch bench
# ------------------------------------------------------------------------------
def die_record(**changes):
    points = carry_points(2.5)
    record = {"corner": "tt", "seed": 7, "sigma_vt": 0.008, "band": 3,
              "steps": {"63-64": 1.6, "127-128": -2.5, "191-192": 1.4},
              "ring": RingTable(points).to_list()}
    record.update(changes)
    return record


def test_die_file_reads_with_its_steps_and_falls(tmp_path):
    path = tmp_path / "old_dac_tt_s7.json"
    path.write_text(json.dumps(die_record()))
    die = read_die(path)
    assert die["name"] == "old_dac_tt_s7" and die["corner"] == "tt" and die["seed"] == 7
    assert die["steps"][(127, 128)] == -2.5
    assert [(fall.band, fall.code) for fall in die["table"].falls] == [(3, 128)]


@pytest.mark.parametrize("steps, worst", [
    ({"63-64": 1.6, "127-128": -2.5, "191-192": -0.4}, (-2.5, (127, 128))),
    ({"63-64": -0.4, "127-128": -2.5, "191-192": 1.6}, (-2.5, (127, 128))),
    ({"63-64": -2.5, "127-128": 1.6}, (-2.5, (63, 64))),
    ({"63-64": 1.6, "127-128": 0.9}, (0.9, (127, 128))),
])
def test_worst_step_is_the_most_negative_in_either_order(steps, worst):
    assert worst_step({"steps": {tuple(int(c) for c in key.split("-")): value
                                 for key, value in steps.items()}}) == worst


@pytest.mark.parametrize("change, message", [
    ({"ring": None}, "ring table row"),
    ({"steps": {}}, "steps"),
    ({"steps": {"127/128": -1.0}}, "127/128"),
    ({"steps": {"127-128": "nan"}}, "not finite"),
    ({"corner": ""}, "corner"),
])
def test_garbled_die_files_fail(tmp_path, change, message):
    path = tmp_path / "die.json"
    record = die_record(**change)
    if record["ring"] is None:
        record["ring"] = [[0, 0]]
    path.write_text(json.dumps(record))
    with pytest.raises(TableError, match=message):
        read_die(path)


def test_die_file_without_a_key_or_an_end_code_fails(tmp_path):
    path = tmp_path / "die.json"
    record = die_record()
    del record["steps"]
    path.write_text(json.dumps(record))
    with pytest.raises(TableError, match="lacks steps"):
        read_die(path)
    record = die_record()
    record["ring"] = [row for row in record["ring"] if row[:2] != [5, 255]]
    path.write_text(json.dumps(record))
    with pytest.raises(TableError, match="band 5 lacks code 0 or 255"):
        read_die(path)
    with pytest.raises(TableError, match="cannot read"):
        read_die(tmp_path / "absent.json")

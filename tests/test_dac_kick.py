# ==============================================================================
# tests/test_dac_kick.py   Phase and charge kicks on synthetic crossings and currents
# ==============================================================================
import math
import re

import numpy
import pytest

from vaskor import dac, ring

PERIOD  = 235e-12
STEP    = 0.05e-12
SEGMENT = 1.0e-9
SETTLE  = 0.3e-9
OFFSETS = {"i_rise": 0.0, "q_rise": 0.25, "i_fall": 0.5, "q_fall": 0.75}


# ------------------------------------------------------------------------------
# Synthetic rings
# ------------------------------------------------------------------------------
def phase_of(periods, jumps, bounds, tail=None, drift=None):
    """Cycles against time of a ring whose period is periods[i] in segment i
    and whose phase jumps by jumps[i] at bounds[i + 1], at once or settling
    with tail. drift adds a frequency error (fraction) decaying over 400 ps
    from the start of the given segment."""
    def phase(t):
        cycles = numpy.zeros_like(t)
        for index, period in enumerate(periods):
            start = bounds[index]
            end = bounds[index + 1] if index + 1 < len(periods) else math.inf
            cycles += numpy.clip(t - start, 0.0, end - start) / period
        for index, jump in enumerate(jumps):
            since = numpy.clip(t - bounds[index + 1], 0.0, None)
            if tail is None:
                cycles += jump * (t >= bounds[index + 1])
            else:
                cycles += jump * (1.0 - numpy.exp(-since / tail))
        if drift is not None:
            segment, share = drift
            since = numpy.clip(t - bounds[segment], 0.0, None)
            cycles += share / periods[segment] * 400e-12 * (1.0 - numpy.exp(-since / 400e-12))
        return cycles
    return phase


def crossings_of(phase, stop, offsets=OFFSETS):
    """Crossing times of the four kinds, where the phase passes n + offset."""
    t = numpy.arange(0.0, stop, STEP)
    cycles = phase(t)
    edges = {}
    for kind, offset in offsets.items():
        targets = numpy.arange(math.ceil(cycles[0] - offset) + 1,
                               math.floor(cycles[-1] - offset)) + offset
        edges[kind] = numpy.interp(targets, cycles, t)
    return edges


def walk(periods, jumps, segment=SEGMENT, tail=None, drift=None):
    bounds = numpy.arange(len(periods) + 1) * segment
    edges = crossings_of(phase_of(periods, jumps, bounds, tail, drift), bounds[-1] + 2 * PERIOD)
    return edges, bounds


# ------------------------------------------------------------------------------
# Phase kick
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("after", [PERIOD * (1 - 300e-6), PERIOD * (1 + 300e-6),
                                   PERIOD * 0.97, PERIOD * 1.03])
def test_a_step_of_frequency_alone_reads_zero(after):
    edges, bounds = walk([PERIOD, after], [0.0])
    kicks = dac.phase_kicks(edges, bounds, SETTLE)
    assert kicks == pytest.approx([0.0], abs=1e-6)


@pytest.mark.parametrize("jump", [0.008, -0.004, 0.0005])
def test_a_phase_jump_reads_itself_in_ui_with_its_sign(jump):
    edges, bounds = walk([PERIOD, PERIOD * (1 - 300e-6)], [jump])
    kicks = dac.phase_kicks(edges, bounds, SETTLE)
    assert kicks == pytest.approx([2 * jump], abs=1e-6)


def test_each_switch_of_a_walk_reads_its_own_kick():
    jumps = [0.008, -0.003, 0.0, 0.005]
    periods = [PERIOD, PERIOD * 0.9997, PERIOD, PERIOD * 0.99, PERIOD * 0.9997]
    edges, bounds = walk(periods, jumps)
    kicks = dac.phase_kicks(edges, bounds, SETTLE)
    assert kicks == pytest.approx([2 * jump for jump in jumps], abs=1e-6)

    # the same kicks in the other order
    edges, bounds = walk(periods[::-1], jumps[::-1])
    kicks = dac.phase_kicks(edges, bounds, SETTLE)
    assert kicks == pytest.approx([2 * jump for jump in jumps[::-1]], abs=1e-6)


def test_a_settling_kick_is_read_at_its_end_through_the_tail_term():
    jumps = [0.009, -0.0002]
    periods = [PERIOD, PERIOD * (1 - 300e-6), PERIOD]
    edges, bounds = walk(periods, jumps, segment=0.7e-9, tail=130e-12)
    walked = dac.read_walk(edges, bounds, 0.2e-9)
    assert walked.kicks == pytest.approx([2 * jump for jump in jumps], abs=5e-6)
    assert walked.tail == pytest.approx(130e-12, rel=0.05)



@pytest.mark.parametrize("share", [0.005, 0.001])
def test_a_drifting_frequency_before_the_switch_fails(share):
    # the ring still runs fast and slows down when the switch comes
    edges, bounds = walk([PERIOD, PERIOD], [0.004], drift=(0, share))
    with pytest.raises(dac.DacError, match="not steady"):
        dac.phase_kicks(edges, bounds, SETTLE)


def test_segments_at_one_code_must_share_a_frequency():
    periods = [PERIOD, PERIOD * 0.9997, PERIOD, PERIOD * 0.99, PERIOD * (1 + 80e-6)]
    edges, bounds = walk(periods, [0.0] * 4)
    labels = [7, 8, 7, 15, 7]
    with pytest.raises(dac.DacError, match="at 7 read frequencies 80 ppm apart"):
        dac.phase_kicks(edges, bounds, SETTLE, labels=labels)

    # a spread inside the limit passes and is reported
    periods[-1] = PERIOD * (1 + 40e-6)
    edges, bounds = walk(periods, [0.0] * 4)
    walked = dac.read_walk(edges, bounds, SETTLE, labels=labels)
    assert walked.disagreement == pytest.approx(40e-6, rel=0.05)

    # the opening segment is left out, and other labels pass
    periods[-1] = PERIOD
    periods[0] = PERIOD * (1 + 40e-6)
    edges, bounds = walk(periods, [0.0] * 4)
    walked = dac.read_walk(edges, bounds, SETTLE, labels=labels)
    assert walked.disagreement == pytest.approx(0.0, abs=1e-6)


def test_each_segment_reads_its_own_frequency():
    periods = [PERIOD, PERIOD * 0.9997, PERIOD, PERIOD * 0.99]
    edges, bounds = walk(periods, [0.004, -0.002, 0.001])
    walked = dac.read_walk(edges, bounds, SETTLE)
    assert walked.frequencies == pytest.approx([1 / period for period in periods], rel=1e-7)

    # the same frequencies in the other order
    edges, bounds = walk(periods[::-1], [0.001, -0.002, 0.004])
    walked = dac.read_walk(edges, bounds, SETTLE)
    assert walked.frequencies == pytest.approx([1 / period for period in periods[::-1]],
                                               rel=1e-7)


def test_walk_frequencies_average_each_code_after_the_opening_segment():
    codes = [7, 8, 7, 15, 16, 15]
    hertz = [4.0e9, 4.1e9, 4.2e9, 4.3e9, 4.4e9, 4.5e9]
    assert dac.walk_frequencies(codes, hertz) == pytest.approx(
        {8: 4.1e9, 7: 4.2e9, 15: 4.4e9, 16: 4.4e9})
    for codes, hertz in (([7, 8], [4.0e9]), ([7, 8], [4.0e9, math.nan]),
                         ([7, 8], [4.0e9, -1.0]), ([7], [4.0e9])):
        with pytest.raises(dac.DacError):
            dac.walk_frequencies(codes, hertz)


def test_kinds_that_disagree_fail():
    edges, bounds = walk([PERIOD, PERIOD], [0.004])
    shifted, _ = walk([PERIOD, PERIOD], [0.0045])
    edges["q_fall"] = shifted["q_fall"]
    with pytest.raises(dac.DacError, match="disagree"):
        dac.phase_kicks(edges, bounds, SETTLE)


def test_a_missed_crossing_of_one_kind_fails():
    edges, bounds = walk([PERIOD, PERIOD, PERIOD], [0.0, 0.0])
    times = edges["i_rise"]
    missing = numpy.nonzero((times > bounds[1]) & (times < bounds[1] + SETTLE))[0][0]
    edges["i_rise"] = numpy.delete(times, missing)
    with pytest.raises(dac.DacError, match="disagree"):
        dac.phase_kicks(edges, bounds, SETTLE)


@pytest.mark.parametrize("change", ["kind", "nan", "backwards", "bounds", "settle", "empty",
                                    "labels", "tail", "type"])
def test_garbled_walks_fail(change):
    edges, bounds = walk([PERIOD, PERIOD], [0.0])
    settle, labels, tails = SETTLE, None, dac.TAILS
    if change == "kind":
        del edges["q_rise"]
    elif change == "nan":
        edges["i_fall"][5] = math.nan
    elif change == "backwards":
        edges["i_fall"] = edges["i_fall"][::-1]
    elif change == "bounds":
        bounds = bounds[::-1]
    elif change == "settle":
        settle = [SETTLE, SEGMENT]
    elif change == "empty":
        edges["q_fall"] = edges["q_fall"][edges["q_fall"] < bounds[1]]
    elif change == "labels":
        labels = [1, 2, 3]
    elif change == "tail":
        tails = (-130e-12,)
    else:
        edges = list(edges.values())
    with pytest.raises(dac.DacError):
        dac.phase_kicks(edges, bounds, settle, tails=tails, labels=labels)


def test_crossings_on_a_line_edge_are_not_read():
    edges, bounds = walk([PERIOD, PERIOD], [0.004])
    # a crossing pulled into the edge before the switch would bend the line
    times = edges["i_rise"]
    last = numpy.nonzero(times < bounds[1])[0][-1]
    times[last] = bounds[1] - 1e-12
    assert dac.phase_kicks(edges, bounds, SETTLE, lead=5e-12) == pytest.approx([0.008],
                                                                                abs=1e-6)


# ------------------------------------------------------------------------------
# Walk order and tables
# ------------------------------------------------------------------------------
def test_walk_codes_go_up_and_back_in_rising_order():
    assert dac.walk_codes([127, 7, 91]) == [7, 8, 7, 91, 92, 91, 127, 128, 127]


@pytest.mark.parametrize("crossings", [[], [255], [-1], [True], [3.0], ["7"], None])
def test_bad_crossings_fail(crossings):
    with pytest.raises(dac.DacError):
        dac.walk_codes(crossings)


def test_crossing_table_takes_up_and_back_from_their_places():
    kicks = [0.1, -0.2, 9.0, 0.3, -0.4]
    assert dac.crossing_table([15, 7], kicks) == {7: (0.1, -0.2), 15: (0.3, -0.4)}
    with pytest.raises(dac.DacError):
        dac.crossing_table([15, 7], kicks[:4])


def test_steps_hold_a_jump_of_many_cells_longer():
    steps = dac.walk_steps([7, 8, 7, 15, 16, 15, 127, 128, 127], 2.2e-9, 0.7e-9, 0.9e-9)
    assert [duration for duration, _ in steps] == pytest.approx(
        [2.2e-9] + [0.7e-9] * 5 + [0.9e-9] + [0.7e-9] * 2)


def test_steps_hold_a_move_of_many_codes_for_the_approach():
    codes = [7, 8, 7, 15, 16, 15, 31, 32, 31, 127, 128, 127, 125]
    steps = dac.walk_steps(codes, 2.2e-9, 0.7e-9, 1.8e-9, approach=1.3e-9)
    assert [duration for duration, _ in steps] == pytest.approx(
        [2.2e-9, 0.7e-9, 0.7e-9, 1.3e-9, 0.7e-9, 0.7e-9, 1.3e-9, 0.7e-9, 0.7e-9,
         1.8e-9, 0.7e-9, 0.7e-9, 1.3e-9])
    assert dac.plan_steps(codes, dac.QUIET) == steps


@pytest.mark.parametrize("codes", [[], [7, 256], [7.0, 8], [True, 8]])
def test_steps_refuse_bad_codes(codes):
    with pytest.raises(dac.DacError):
        dac.walk_steps(codes, 2.2e-9, 0.7e-9, 0.9e-9)


def test_the_quiet_plan_walks_sixteen_crossings_in_44_ns():
    lows = [16 * cell - 1 for cell in range(1, 16)] + [7]
    steps = dac.plan_steps(dac.walk_codes(lows), dac.QUIET)
    assert sum(duration for duration, _ in steps) == pytest.approx(44.1e-9)


# ------------------------------------------------------------------------------
# Ring walk deck, with a fake run
# ------------------------------------------------------------------------------
def fake_ring(monkeypatch, jumps_by_switch, hertz_per_code=300e-6):
    """Replace ring.run_deck by taps whose phase follows the deck's codes."""
    seen = {}

    def run_deck(text, folder, name, stop):
        seen["text"] = text
        plan, codes = seen["plan"], seen["codes"]
        steps = dac.plan_steps(codes, plan)
        starts = numpy.cumsum([0.0] + [duration for duration, _ in steps])
        bounds = numpy.concatenate([[0.0], starts[1:-1] + ring.EDGE / 2, [starts[-1]]])
        periods = [PERIOD / (1 + hertz_per_code * code) for code in codes]
        phase = phase_of(periods, jumps_by_switch, bounds)
        t = numpy.arange(0.0, stop + 0.5e-12, 1e-12)
        cycles = phase(t)
        return {"time": t,
                "v(ri)": 0.35 + 0.3 * numpy.sin(2 * math.pi * cycles),
                "v(rib)": 0.35 - 0.3 * numpy.sin(2 * math.pi * cycles),
                "v(rq)": 0.35 - 0.3 * numpy.cos(2 * math.pi * cycles),
                "v(rqb)": 0.35 + 0.3 * numpy.cos(2 * math.pi * cycles),
                "v(vring)": numpy.full_like(t, 0.41)}

    monkeypatch.setattr(ring, "run_deck", run_deck)
    return seen


def test_ring_kicks_map_each_kick_to_its_crossing(monkeypatch, tmp_path):
    lows = [127, 7]
    codes = dac.walk_codes(lows)
    ups, backs = {7: 0.004, 127: 0.008}, {7: -0.001, 127: 0.006}
    jumps = [ups[7], backs[7], 0.02, ups[127], backs[127]]
    seen = fake_ring(monkeypatch, jumps)
    seen.update(plan=dac.QUIET, codes=codes)
    table = dac.ring_kicks("header.sp", "cells.sp", tmp_path, 3, lows, plan=dac.QUIET)
    assert set(table) == {7, 127}
    for low in lows:
        assert table[low][0] == pytest.approx(2 * ups[low], abs=2e-6)
        assert table[low][1] == pytest.approx(2 * backs[low], abs=2e-6)

    # every code line is switched, and the walk ends after its last segment
    text = seen["text"]
    for net in ring.CODE_NETS:
        assert re.search(rf"^v{net}\s+{net}\s+0\s+pwl\(", text, re.MULTILINE), net
    stop = dac.QUIET.start + 4 * dac.QUIET.segment + dac.QUIET.jump
    assert f"{stop * 1e12:.1f}p" in text


def test_ramp_kicks_pair_each_rising_switch_with_the_falling_one_of_its_crossing(
        monkeypatch, tmp_path):
    codes = dac.ramp_codes(125, 128)
    assert codes == [125, 126, 127, 128, 127, 126, 125]
    ups = {125: 0.003, 126: -0.002, 127: 0.009}
    backs = {125: 0.001, 126: 0.004, 127: -0.006}
    jumps = [ups[125], ups[126], ups[127], backs[127], backs[126], backs[125]]
    seen = fake_ring(monkeypatch, jumps)
    seen.update(plan=dac.QUIET, codes=codes)
    table = dac.ramp_kicks("header.sp", "cells.sp", tmp_path, 3, 125, 128, plan=dac.QUIET)
    assert set(table) == {125, 126, 127}
    for low in table:
        assert table[low][0] == pytest.approx(2 * ups[low], abs=2e-6)
        assert table[low][1] == pytest.approx(2 * backs[low], abs=2e-6)


@pytest.mark.parametrize("first, last", [(128, 128), (130, 120), (-1, 5), (250, 256)])
def test_a_ramp_needs_rising_codes_inside_the_dac(first, last):
    with pytest.raises(dac.DacError):
        dac.ramp_codes(first, last)


def test_a_ramp_table_refuses_a_wrong_count_of_kicks():
    assert dac.ramp_table(7, 9, [0.1, 0.2, 0.3, 0.4]) == {7: (0.1, 0.4), 8: (0.2, 0.3)}
    with pytest.raises(dac.DacError):
        dac.ramp_table(7, 9, [0.1, 0.2, 0.3])


def test_kick_walk_opens_and_closes_on_codes_of_its_own(monkeypatch, tmp_path):
    lows = [127, 15]
    codes = [0] + dac.walk_codes(lows) + [255]
    jumps = [0.01, 0.004, 0.001, 0.02, 0.002, -0.001, 0.03]
    seen = fake_ring(monkeypatch, jumps)
    seen.update(plan=dac.QUIET, codes=codes)
    table, hertz = dac.kick_walk("header.sp", "cells.sp", tmp_path, 7, lows, name="ends",
                                 plan=dac.QUIET, opening=0, closing=255)
    assert table[15] == pytest.approx((0.008, 0.002), abs=2e-6)
    assert table[127] == pytest.approx((0.004, -0.002), abs=2e-6)
    assert set(hertz) == {0, 15, 16, 127, 128, 255}
    assert hertz[0] == pytest.approx(1 / PERIOD, rel=2e-6)
    assert hertz[255] == pytest.approx((1 + 300e-6 * 255) / PERIOD, rel=2e-6)


def test_ring_walk_takes_its_lines_from_ring_at_call_time(monkeypatch, tmp_path):
    levels = ring.code_levels
    nets = ring.CODE_NETS + ["unit0p"]
    monkeypatch.setattr(ring, "CODE_NETS", nets)
    monkeypatch.setattr(ring, "code_levels",
                        lambda band, code: dict(levels(band, code),
                                                unit0p=1 - levels(band, code)["unit0n"]))
    seen = fake_ring(monkeypatch, [0.0, 0.0])
    seen.update(plan=dac.QUIET, codes=[15, 16, 15])
    dac.ring_kicks("header.sp", "cells.sp", tmp_path, 3, [15], plan=dac.QUIET)
    assert re.search(r"^vunit0p\s+unit0p\s+0\s+pwl\(0 \{vdd\*0\} \S+ \{vdd\*0\} \S+ \{vdd\*1\}",
                     seen["text"], re.MULTILINE)


def test_kick_walk_gives_each_code_its_frequency(monkeypatch, tmp_path):
    lows = [15, 7]
    seen = fake_ring(monkeypatch, [0.004, 0.001, 0.0, 0.002, -0.001])
    seen.update(plan=dac.QUIET, codes=dac.walk_codes(lows))
    table, hertz = dac.kick_walk("header.sp", "cells.sp", tmp_path, 3, lows, plan=dac.QUIET)
    assert table[7] == pytest.approx((0.008, 0.002), abs=2e-6)
    assert table[15] == pytest.approx((0.004, -0.002), abs=2e-6)
    assert set(hertz) == {7, 8, 15, 16}
    for code in hertz:
        assert hertz[code] == pytest.approx((1 + 300e-6 * code) / PERIOD, rel=2e-6)


# ------------------------------------------------------------------------------
# Worst kick
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_worst_crossing_keeps_sign_key_and_direction_in_either_order(order):
    tables = list({3: {15: (0.0002, 0.0005), 127: (-0.0001, 0.0003)},
                   0: {239: (-0.0007, 0.0004), 0: (0.0001, 0.0002)}}.items())[::order]
    tables = dict(tables)
    assert dac.worst_crossing(tables) == (-0.0007, 0, 239, "up")
    assert dac.worst_crossing(tables, ("up",)) == (-0.0007, 0, 239, "up")
    assert dac.worst_crossing(tables, ("back",)) == (0.0005, 3, 15, "back")


@pytest.mark.parametrize("tables, directions", [
    ({}, ("up", "back")),
    ({3: {}}, ("up", "back")),
    ({3: {15: (0.1,)}}, ("up", "back")),
    ({3: {15: (0.1, math.nan)}}, ("up", "back")),
    ({3: {15: (0.1, None)}}, ("up", "back")),
    ({3: {15: (0.1, 0.2)}}, ("down",)),
    ({3: {15: (0.1, 0.2)}}, ()),
])
def test_worst_crossing_refuses_missing_or_garbled_kicks(tables, directions):
    with pytest.raises(dac.DacError):
        dac.worst_crossing(tables, directions)


def test_crossing_names_follow_the_direction():
    assert dac.crossing_name(127, "up") == "127 to 128"
    assert dac.crossing_name(127, "back") == "128 to 127"
    with pytest.raises(dac.DacError):
        dac.crossing_name(127, "down")


def test_boundaries_are_the_fifteen_unit_carries():
    assert dac.BOUNDARIES == tuple(range(15, 240, 16))


# ------------------------------------------------------------------------------
# Charge kick
# ------------------------------------------------------------------------------
def current_of(levels, glitches, bounds, edge=20e-12, tail=50e-12):
    """Current with steady levels per segment, a linear edge centred on each
    inner bound, and a glitch of the given charge that rises and decays with
    tail after it."""
    t = numpy.arange(0.0, bounds[-1] + 0.5e-12, 1e-12)
    current = numpy.full_like(t, levels[0])
    for index, switch in enumerate(bounds[1:-1]):
        ramp = numpy.clip((t - switch + edge / 2) / edge, 0.0, 1.0)
        current += (levels[index + 1] - levels[index]) * ramp
        since = numpy.clip(t - switch, 0.0, None)
        current += glitches[index] * since / tail ** 2 * numpy.exp(-since / tail)
    return t, current


def test_the_charge_beyond_each_step_reads_itself():
    bounds = numpy.array([0.0, 0.3e-9, 1.3e-9, 2.3e-9, 3.3e-9])
    levels = [830e-6, 830.42e-6, 830e-6, 845e-6]
    glitches = [2.8e-15, -0.6e-15, 1.2e-15]
    t, current = current_of(levels, glitches, bounds)
    charges = dac.switch_charges(t, current, bounds, 0.2e-9, 20e-12)
    assert charges == pytest.approx(glitches, abs=0.002e-15)

    # with no glitch, a step alone carries no charge
    t, current = current_of(levels, [0.0] * 3, bounds)
    assert dac.switch_charges(t, current, bounds, 0.2e-9, 20e-12) == pytest.approx(
        [0.0] * 3, abs=0.002e-15)


@pytest.mark.parametrize("glitch", [2.8e-15, -2.8e-15])
def test_a_current_still_moving_in_its_read_window_widens_its_charge(glitch, capsys,
                                                                     monkeypatch):
    bounds = numpy.array([0.0, 0.3e-9, 1.3e-9])
    t, current = current_of([830e-6, 830.42e-6], [glitch], bounds, tail=400e-12)
    charge = dac.switch_charges(t, current, bounds, 0.2e-9, 20e-12)[0]
    assert "still moves" in capsys.readouterr().out
    monkeypatch.setattr(dac, "CHARGE_SETTLE_LIMIT", math.inf)
    read = dac.switch_charges(t, current, bounds, 0.2e-9, 20e-12)[0]
    # the widened figure keeps the read's sign and lies farther from zero
    assert math.copysign(1.0, charge) == math.copysign(1.0, glitch)
    assert math.copysign(1.0, read) == math.copysign(1.0, glitch)
    assert abs(charge) > abs(read)


def test_a_settled_read_is_not_widened(capsys):
    bounds = numpy.array([0.0, 0.3e-9, 1.3e-9])
    t, current = current_of([830e-6, 830.42e-6], [2.8e-15], bounds)
    dac.switch_charges(t, current, bounds, 0.2e-9, 20e-12)
    assert "still moves" not in capsys.readouterr().out


@pytest.mark.parametrize("change", ["nan", "shape", "backwards", "outside", "short"])
def test_garbled_currents_fail(change):
    bounds = numpy.array([0.0, 0.3e-9, 1.3e-9])
    t, current = current_of([830e-6, 830.42e-6], [2.8e-15], bounds)
    read = 0.2e-9
    if change == "nan":
        current[100] = math.nan
    elif change == "shape":
        current = current[:-1]
    elif change == "backwards":
        t = t[::-1]
    elif change == "outside":
        bounds = numpy.array([0.0, 0.3e-9, 2.3e-9])
    else:
        read = 0.4e-9
    with pytest.raises(dac.DacError):
        dac.switch_charges(t, current, bounds, read, 20e-12)


def test_an_injection_carries_its_charge():
    line = dac.injection(1.5e-9, 3e-15)
    points = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
    times, values = numpy.array(points[0::2]), numpy.array(points[1::2])
    assert numpy.sum(0.5 * (values[1:] + values[:-1]) * numpy.diff(times)) == pytest.approx(3e-15)
    assert line.split()[1:3] == ["0", "vring"]
    with pytest.raises(dac.DacError):
        dac.injection(0.0, 3e-15)


def test_the_charge_deck_switches_every_dac_line_of_both_polarities():
    steps = dac.walk_steps([7, 8, 7], 0.3e-9, 1.0e-9, 1.6e-9)
    text, windows = dac.charge_deck("header.sp", "cells.sp", 0.41, steps, "charge.raw")
    assert re.search(r"^xdac\s+" + r"\s+".join(dac.DAC_NETS) + r"\s+nref vring vdd 0\s+ring_dac$",
                     text, re.MULTILINE)
    for net in dac.DAC_NETS:
        assert re.search(rf"^v{net}\s+{net}\s+0\s+pwl\(", text, re.MULTILINE)

    # 7 to 8: bit 3 turns on, so lsb3 rises and lsb3n falls at the first switch
    assert re.search(r"^vlsb3\s+lsb3\s+0\s+pwl\(0 \{vdd\*0\} 3e-10 \{vdd\*0\} 3.2e-10 \{vdd\*1\}",
                     text, re.MULTILINE)
    assert re.search(r"^vlsb3n\s+lsb3n\s+0\s+pwl\(0 \{vdd\*1\} 3e-10 \{vdd\*1\} 3.2e-10 \{vdd\*0\}",
                     text, re.MULTILINE)
    assert "vhold   vring  0      0.410000" in text
    assert windows[-1][1] == pytest.approx(2.3e-9)
    with pytest.raises(dac.DacError):
        dac.charge_deck("header.sp", "cells.sp", 0.0, steps, "charge.raw")

# ==============================================================================
# tests/test_model.py   Case checks, closed loop and jitter tolerance
# ==============================================================================
import copy
import math

import numpy
import pytest

from vaskor import model

PHASES = 16


def clean_wave(amplitude=0.3):
    symbols = numpy.array([2 * bit - 1 for bit in model.PRBS7], dtype=float) * amplitude
    positions = numpy.arange(len(symbols) * PHASES) / PHASES
    centres = numpy.arange(-1, len(symbols) + 1) + 0.5
    levels = numpy.concatenate(([symbols[-1]], symbols, [symbols[0]]))
    return numpy.interp(positions, centres, levels).reshape(len(symbols), PHASES)


def ring_rows():
    rows = []
    for band in range(8):
        for code in (0, 128, 255):
            rows.append([band, code, model.TARGET_HZ * (1 + 0.04 * (3 - band))
                         * (1 + (code - 100) * 3e-4)])
    return rows


def synthetic_case(up_step=0.005, dn_step=-0.006, offset_sigma_v=4e-3):
    wave = {"phases": PHASES, "delay_ui": 2.3, "wave": clean_wave().tolist()}
    return {
        "corner": "tt", "note": "synthetic case of tests/test_model.py", "ring": ring_rows(),
        "ring_load_factor": 0.99, "up_step": up_step, "dn_step": dn_step, "latency_ui": 3.0,
        "bias_settle_s": 1e-9, "noise_v": 0.01, "offset_sigma_v": offset_sigma_v, "jitter_ui": 0.01,
        "aperture_s": 1.5e-12, "waves": {"long": wave, "short": copy.deepcopy(wave)},
        "kicks": None, "kicks_note": "synthetic case without DAC kicks",
    }


def typed_kicks(pairs=None, band=3):
    """A kicks entry with one crossing of each carry depth, zero unless pairs gives it."""
    rows = {119: (0.0, 0.0), 123: (0.0, 0.0), 125: (0.0, 0.0), 126: (0.0, 0.0), 127: (0.0, 0.0)}
    rows.update(pairs or {})
    return {"band": band, "source": "typed in for the tests",
            "crossings": [[low, *pair] for low, pair in sorted(rows.items())]}


# ------------------------------------------------------------------------------
# Case checks
# ------------------------------------------------------------------------------
def test_synthetic_case_passes():
    case = synthetic_case()
    assert model.check_case(case) is case


@pytest.mark.parametrize("fault, message", [
    (lambda case: case.pop("noise_v"), "lacks noise_v"),
    (lambda case: case.update(aperture_s=math.nan), "aperture_s is not finite"),
    (lambda case: case.update(up_step="big"), "up_step must be a number"),
    (lambda case: case.update(noise_v=0.0), "noise_v must be positive"),
    (lambda case: case.update(offset_sigma_v=-4e-3), "offset_sigma_v must be positive"),
    (lambda case: case.update(offset_sigma_v="6.7 mV"), "offset_sigma_v must be a number"),
    (lambda case: case.pop("offset_sigma_v"), "lacks offset_sigma_v"),
    (lambda case: case["ring"].pop(5), "ring: band 1 lacks code 0 or 255"),
    (lambda case: case["ring"].pop(0), "ring: band 0 lacks code 0 or 255"),
    (lambda case: case["ring"][5].__setitem__(2, math.inf), "ring: band 1 code 255"),
    (lambda case: case["waves"].pop("short"), "lacks short"),
    (lambda case: case["waves"]["long"]["wave"].pop(), "shape"),
    (lambda case: case["waves"]["long"]["wave"][3].__setitem__(2, math.nan), "not finite"),
    (lambda case: case["waves"]["long"]["wave"][3].__setitem__(2, "x"), "not a table"),
    (lambda case: case.pop("kicks"), "lacks kicks"),
    (lambda case: case.pop("kicks_note"), "kicks_note"),
    (lambda case: case.update(kicks={"band": 3}), "kicks must hold exactly"),
    (lambda case: case.update(kicks=typed_kicks({127: (0.017, math.inf)})), "crossing 4 down"),
    (lambda case: case.update(digest="ab" * 31), "digest. must be 64"),
    (lambda case: case.update(digest="AB" * 32), "digest. must be 64"),
    (lambda case: case.update(digest=None), "digest. must be 64"),
    (lambda case: case.update(clock_code=[4, 256]), "clock_code. must be"),
    (lambda case: case.update(clock_code=[8, 128]), "clock_code. must be"),
    (lambda case: case.update(clock_code=[4]), "clock_code. must be"),
])
def test_garbled_case_fails(fault, message):
    case = synthetic_case()
    fault(case)
    with pytest.raises(model.ModelError, match=message):
        model.check_case(case)


def test_a_falling_ring_or_one_without_code_128_passes():
    case = synthetic_case()
    case["ring"][2][2] = 1e9
    case["ring"] = [row for row in case["ring"] if row[:2] != [4, 128]]
    assert model.check_case(case) is case


def test_a_case_with_a_digest_and_clock_code_passes():
    case = dict(synthetic_case(), digest="0123456789abcdef" * 4, clock_code=[4, 224])
    assert model.check_case(case) is case
    assert model.check_digest(case) == "0123456789abcdef" * 4
    assert model.check_clock_code(case) == (4, 224)
    assert model.check_digest(synthetic_case()) is None
    assert model.check_clock_code(synthetic_case()) is None


def test_case_without_ring_passes_only_where_the_ring_is_lazy():
    case = synthetic_case()
    case["ring"] = []
    model.check_case(case, need_ring=False)
    with pytest.raises(model.ModelError):
        model.check_case(case)


# ------------------------------------------------------------------------------
# Stated assumptions
# ------------------------------------------------------------------------------
def test_the_sampler_offset_is_the_whole_sampler_measured_one():
    assert model.SAMPLER_OFFSET_SIGMA_V == pytest.approx(6.529e-3)
    assert model.INTEGRAL_LATENCY_WORDS * model.WORD_BITS == 112


def test_assumptions_state_noise_offset_and_its_source_and_jitter():
    case = synthetic_case(offset_sigma_v=model.SAMPLER_OFFSET_SIGMA_V)
    case["noise_v"] = 5e-3
    text = model.assumptions(case)
    assert "noise 5.00 mV rms" in text
    assert "offset sigma 6.53 mV across dice (whole sampler over 32 seeds, sampler_mc" in text
    assert "schematic" in text
    assert "root sum of squares, 8.22 mV" in text
    assert "CTLE's and LA's own offsets are not included" in text
    assert "jitter 0.010 UI rms (assumed)" in text
    assert "integral latency 112 UI" in text


def test_assumptions_name_no_source_for_an_offset_of_another_origin():
    text = model.assumptions(synthetic_case(offset_sigma_v=3e-3))
    assert "offset sigma 3.00 mV across dice (as the case gives it)" in text
    assert "sampler_mc" not in text


@pytest.mark.parametrize("noise, offset, sigma", [(3e-3, 4e-3, 5e-3), (4e-3, 3e-3, 5e-3)])
def test_decision_sigma_adds_noise_and_offset_in_root_sum_of_squares(noise, offset, sigma):
    case = synthetic_case(offset_sigma_v=offset)
    case["noise_v"] = noise
    assert model.decision_sigma(case) == pytest.approx(sigma, rel=1e-12)


class TwoLevels:
    """A front end whose every node holds each bit at ±level at every phase."""

    def __init__(self, level):
        self.level = level
        self.nodes = []

    def wave(self, bits, node):
        self.nodes.append(node)
        table = numpy.outer([2 * bit - 1 for bit in bits], numpy.ones(4)) * self.level
        return table, 0.0


def test_node_eye_adds_the_sampler_offset_at_the_sampler_node_only():
    from scipy import special
    front, noise, level = TwoLevels(0.1), 2e-3, 0.1
    ones = sum(model.PRBS7)
    zeros = len(model.PRBS7) - ones

    def expected(sigma):
        return (2 * level + sigma * special.ndtri(1e-12 * 127 / ones)
                + sigma * special.ndtri(1e-12 * 127 / zeros))

    ctle, _, ctle_sigma = model.node_eye(front, "ctle", noise)
    sampler, _, sampler_sigma = model.node_eye(front, "sampler", noise)
    assert front.nodes == ["ctle", "sampler"]
    assert ctle_sigma == pytest.approx(noise)
    assert sampler_sigma == pytest.approx(math.hypot(noise, 6.529e-3))
    assert ctle == pytest.approx(expected(noise), abs=2e-4)
    assert sampler == pytest.approx(expected(sampler_sigma), abs=2e-4)
    with pytest.raises(model.eye.EyeError):
        model.node_eye(front, "sampler", 0.0)


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------
def test_integral_path_holds_seven_words_of_codes():
    receiver = model.Receiver(synthetic_case(), "long", 0.0)
    assert len(receiver.pending) == 7
    receiver.run(3)
    assert len(receiver.pending) == 7


def test_nearest_code_finds_the_target():
    table = model.RingTable.from_list(ring_rows())
    band, code = model.nearest_code(table, model.TARGET_HZ)
    assert (band, code) == (3, 100)


@pytest.mark.parametrize("ppm", [-model.DATA_PPM, model.DATA_PPM])
def test_receiver_locks_at_the_eye_centre_with_either_offset(ppm):
    receiver = model.Receiver(synthetic_case(), "long", ppm).run(400)
    positions, _, _ = receiver.positions(200 * model.WORD_BITS)
    assert abs(positions.mean() % 1.0 - 0.5) < 0.06
    assert positions.std() < 0.05
    assert model.estimated_rate(receiver, 200 * model.WORD_BITS) < 1e-20


def test_estimated_rate_takes_noise_and_offset_in_root_sum_of_squares():
    case = synthetic_case(offset_sigma_v=0.04)
    case["noise_v"] = 0.03
    receiver = model.Receiver(case, "long", model.DATA_PPM).run(300)
    start = 200 * model.WORD_BITS
    rate = model.estimated_rate(receiver, start)
    assert rate == pytest.approx(model.estimated_rate(receiver, start, sigma_v=0.05), rel=1e-12)
    assert rate > 1e3 * model.estimated_rate(receiver, start, sigma_v=0.03)
    assert rate < 1e-3 * model.estimated_rate(receiver, start, sigma_v=0.07)


def test_swapped_steps_lock_on_the_crossings():
    case = synthetic_case(up_step=-0.005, dn_step=0.006)
    receiver = model.Receiver(case, "long", model.DATA_PPM).run(400)
    assert model.estimated_rate(receiver, 200 * model.WORD_BITS) > 0.1


def test_integral_path_follows_a_data_offset():
    case = synthetic_case()
    table = model.RingTable.from_list(case["ring"])
    receiver = model.Receiver(case, "long", 0.0)
    start = receiver.integrator.dac
    receiver.loop.data_rate *= 1 + 900e-6
    receiver.run(1200)
    assert receiver.integrator.dac > start + 1
    assert table(receiver.band, receiver.integrator.dac) / model.TARGET_HZ - 1 == \
        pytest.approx(900e-6, abs=700e-6)


def test_phase_transfer_tracks_slow_jitter_and_not_fast():
    case = synthetic_case()
    assert model.phase_transfer(case, 2e6) == pytest.approx(1.0, abs=0.1)
    assert model.phase_transfer(case, 1.5e9) < 0.3


def test_loop_bandwidth_lies_where_the_transfer_falls():
    case = synthetic_case()
    bandwidth = model.loop_bandwidth(case, low_hz=5e6, high_hz=1.5e9, steps=5)
    assert model.phase_transfer(case, 0.5 * bandwidth) > 0.6
    assert model.phase_transfer(case, 2 * bandwidth) < 0.8


def test_jitter_tolerance_shrinks_with_noise_and_fails_when_shut():
    case = synthetic_case()
    quiet = model.jitter_tolerance(case, steps=5, words=300, verbose=False, bandwidth_hz=200e6)
    case["noise_v"] = 0.02
    noisy = model.jitter_tolerance(case, steps=5, words=300, verbose=False, bandwidth_hz=200e6)
    assert 0.3 < noisy < quiet < 1.5
    case["noise_v"] = 0.2
    with pytest.raises(model.ModelError, match="no SJ"):
        model.jitter_tolerance(case, steps=5, words=300, verbose=False, bandwidth_hz=200e6)


# ------------------------------------------------------------------------------
# Case measurement inputs
# ------------------------------------------------------------------------------
def environment(tmp_path):
    return {"header": str(tmp_path / "absent_header.spice"),
            "netlist": str(tmp_path / "absent_cells.spice"),
            "folder": tmp_path, "corner": "tt", "vdd": 0.7}


NO_KICKS = {"kicks": None, "kicks_note": "kick measurement not built yet"}


@pytest.mark.parametrize("rows", [[[0, 0]], [[0, 0, math.nan]], ring_rows()[:-1]])
def test_measure_case_refuses_a_garbled_ring_before_any_run(tmp_path, rows):
    with pytest.raises(model.TableError):
        model.measure_case(environment(tmp_path), rows, 1.0, 0.005, -0.006, 3.0, **NO_KICKS)
    assert not (tmp_path / "front_end").exists()


@pytest.mark.parametrize("kicks, message", [
    ({"kicks": None}, "kicks_note"),
    ({"kicks": None, "kicks_note": "  "}, "kicks_note"),
    ({"kicks": {"band": 3, "source": "typed in", "crossings": [[127, 0.017, 0.017]]}},
     "carry depth 0, 1, 2, 3"),
])
def test_measure_case_refuses_garbled_kicks_before_any_run(tmp_path, kicks, message):
    with pytest.raises(model.ModelError, match=message):
        model.measure_case(environment(tmp_path), ring_rows(), 1.0, 0.005, -0.006, 3.0, **kicks)
    assert not (tmp_path / "front_end").exists()


def test_measure_case_stops_on_a_missing_header_before_any_run(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read the header"):
        model.measure_case(environment(tmp_path), None, 1.0, 0.005, -0.006, 3.0, **NO_KICKS)
    assert not (tmp_path / "front_end").exists()


def test_measure_case_refuses_a_clock_code_outside_the_ring_before_any_run(tmp_path):
    with pytest.raises(model.ModelError, match="clock_code"):
        model.measure_case(environment(tmp_path), None, 1.0, 0.005, -0.006, 3.0,
                           clock_code=(4, 300), **NO_KICKS)
    assert not (tmp_path / "front_end").exists()


# ------------------------------------------------------------------------------
# Circuit digest
# ------------------------------------------------------------------------------
MODEL_CARD = ".model nmos_lvt nmos level=72 tox=1.2n\n"
CELLS = [
    "* The cells of bench model",
    "* ring_stage",
    ".subckt ring_stage in out vdd vss",
    "Npd out in vss vss nmos_lvt nfin=4 l=20n",
    ".ends ring_stage",
    "",
    "* bias",
    ".subckt bias ibias nbias vdd vss",
    "rb  ibias nbias {10k*res_scale}",
    ".ends bias",
]


def project(root):
    """A small project under root: a circuit, a channel and a model card of its own."""
    for name, text in (("circuits/ring.sp", ".subckt ring vdd vss\nxs a b vdd vss ring_stage\n"
                                             ".ends ring\n"),
                       ("benches/channels/channel_long.sp", ".subckt channel_long a b\n"
                                                            "r1 a b 50\n.ends\n"),
                       ("models/7nm_TT.pm", MODEL_CARD)):
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def run_files(root, corner="tt", wire_cap="1.5e-16", cells=CELLS, bench="model"):
    """Header and netlist as signoff writes them into a run folder of the project."""
    folder = root / "build" / "signoff" / f"vaskor.sim.{bench}" / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {corner}\n.include {root / 'models' / '7nm_TT.pm'}\n"
                      f".option seed=1 \n.temp 25\n.param vdd=0.7\n.param res_scale=1.0\n"
                      f".param cap_scale=1.0\n.param wire_cap={wire_cap}\n")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(line.replace("bench model", f"bench {bench}")
                                 for line in cells) + "\n")
    return header, netlist


def digest_of(root, **options):
    return model.circuit_digest(*run_files(root, **options), root=root)


def test_the_digest_is_the_same_in_a_moved_folder(tmp_path):
    first = project(tmp_path / "one" / "vaskor")
    second = project(tmp_path / "elsewhere" / "clone")
    assert digest_of(first) == digest_of(second)
    assert model.environment.DIGEST_FORM.fullmatch(digest_of(first))


def test_the_project_circuits_give_the_same_digest_in_a_copy(tmp_path):
    import shutil
    copy = tmp_path / "clone"
    for folder in ("circuits", "benches/channels"):
        shutil.copytree(model.PROJECT / folder, copy / folder)
    header, netlist = run_files(project(tmp_path / "run"))
    assert model.circuit_digest(header, netlist) == model.circuit_digest(header, netlist,
                                                                         root=copy)
    (copy / "circuits" / "ring.sp").write_text((copy / "circuits" / "ring.sp").read_text() + " ")
    assert model.circuit_digest(header, netlist) != model.circuit_digest(header, netlist,
                                                                         root=copy)


def test_the_model_and_lane_benches_netlists_give_one_digest(tmp_path):
    root = project(tmp_path)
    assert digest_of(root, bench="model") == digest_of(root, bench="lane")


def test_the_order_of_the_cells_does_not_enter_the_digest(tmp_path):
    root = project(tmp_path)
    swapped = CELLS[:1] + CELLS[6:] + [""] + CELLS[1:6]
    assert digest_of(root) == digest_of(root, cells=swapped)


@pytest.mark.parametrize("change", [
    lambda root: (root / "circuits" / "ring.sp").write_text(
        (root / "circuits" / "ring.sp").read_text().replace("xs a b", "xs a c")),
    lambda root: (root / "benches" / "channels" / "channel_long.sp").write_text(
        (root / "benches" / "channels" / "channel_long.sp").read_text().replace("50", "51")),
    lambda root: (root / "models" / "7nm_TT.pm").write_text(MODEL_CARD.replace("1.2n", "1.3n")),
])
def test_a_one_character_change_of_a_circuit_or_model_changes_the_digest(tmp_path, change):
    root = project(tmp_path)
    before = digest_of(root)
    change(root)
    assert digest_of(root) != before


def test_a_one_character_change_of_a_cell_changes_the_digest(tmp_path):
    root = project(tmp_path)
    changed = [line.replace("nfin=4", "nfin=5") for line in CELLS]
    assert digest_of(root) != digest_of(root, cells=changed)


def test_a_corner_or_parameter_change_changes_the_digest(tmp_path):
    root = project(tmp_path)
    assert digest_of(root) != digest_of(root, wire_cap="0.3e-15")
    header, netlist = run_files(root)
    hot = header.read_text().replace(".temp 25", ".temp 100")
    (header.parent / "hot.spice").write_text(hot)
    assert model.circuit_digest(header, netlist, root=root) != \
        model.circuit_digest(header.parent / "hot.spice", netlist, root=root)


def test_the_digest_stops_on_a_missing_include(tmp_path):
    root = project(tmp_path)
    header, netlist = run_files(root)
    (root / "models" / "7nm_TT.pm").unlink()
    with pytest.raises(model.ModelError, match="included file"):
        model.circuit_digest(header, netlist, root=root)


# ------------------------------------------------------------------------------
# Bathtub
# ------------------------------------------------------------------------------
def test_bathtub_of_the_synthetic_case(tmp_path):
    from vaskor import bathtub
    case = synthetic_case()
    result = bathtub.plot(case, tmp_path / "bathtub.png")
    assert (tmp_path / "bathtub.png").stat().st_size > 1000
    assert abs(result["lock_phase"] - 0.5) < 0.06
    assert result["rate_at_lock"] < 1e-20
    assert 0.0 < result["spread_ui"] < 0.05
    edge = numpy.interp(0.02, result["phases"], result["loop"])
    assert edge > 1e-3


def test_bathtub_floor_is_the_noise_and_offset_in_root_sum_of_squares():
    from scipy import special
    from vaskor import bathtub
    case = synthetic_case(offset_sigma_v=0.04)
    case["noise_v"] = 0.03
    result = bathtub.curves(case)
    assert result["sigma_v"] == pytest.approx(0.05)
    centre = float(numpy.interp(0.5, result["phases"], result["still"]))
    assert centre == pytest.approx(special.ndtr(-0.3 / 0.05), rel=1e-6)


def test_bathtub_of_swapped_steps_is_locked_on_the_crossings():
    from vaskor import bathtub
    result = bathtub.curves(synthetic_case(up_step=-0.005, dn_step=0.006))
    assert result["rate_at_lock"] > 0.01


def test_bathtub_command_stops_on_a_missing_case(tmp_path):
    from vaskor import bathtub
    with pytest.raises(SystemExit, match="cannot read the case"):
        bathtub.main(["bathtub", str(tmp_path / "absent.json"), str(tmp_path / "out.png")])


# ------------------------------------------------------------------------------
# Measured die tables
# ------------------------------------------------------------------------------
def falling_case(fall_counts):
    """The synthetic case with band 3 falling by fall_counts from code 100 to 101,
    where the data rate lies."""
    case = synthetic_case()
    table = model.RingTable.from_list(case["ring"])
    high = table(3, 100)
    case["ring"] += [[3, 100, high], [3, 101, high * (1 - fall_counts / 5120)]]
    return case


@pytest.mark.parametrize("ppm", [-model.DATA_PPM, model.DATA_PPM])
def test_receiver_locks_on_a_table_that_falls_at_the_data_rate(ppm):
    case = falling_case(15.0)
    assert model.RingTable.from_list(case["ring"]).falls
    receiver = model.Receiver(case, "long", ppm).run(800)
    assert model.estimated_rate(receiver, 600 * model.WORD_BITS) < 1e-20
    table = model.RingTable.from_list(case["ring"])
    error = table(receiver.band, receiver.integrator.dac) / model.TARGET_HZ - 1 - ppm * 1e-6
    assert abs(error) < 1500e-6


def test_die_case_scales_the_die_table_by_the_case_load_factor():
    case = synthetic_case()
    rows = [row for row in falling_case(2.0)["ring"] if row[1] != 128 or row[0] == 3]
    die = {"table": model.RingTable.from_list(rows), "name": "old_dac_tt_s7", "corner": "tt",
           "seed": 7}
    built = model.die_case(case, die)
    table = model.RingTable.from_list(built["ring"])
    assert table(3, 101) == pytest.approx(0.99 * die["table"](3, 101), rel=1e-12)
    assert table(5, 128) == pytest.approx(0.99 * die["table"](5, 128), rel=1e-12)
    assert all((band, 128) in table.points for band in range(8))
    assert [(fall.band, fall.code) for fall in table.falls] == [(3, 101)]
    assert "old_dac_tt_s7" in built["note"] and case["ring"] == ring_rows()


def test_die_case_refuses_a_garbled_case():
    case = synthetic_case()
    case["ring_load_factor"] = math.nan
    die = {"table": model.RingTable.from_list(ring_rows()), "name": "x", "corner": "tt",
           "seed": 1}
    with pytest.raises(model.ModelError):
        model.die_case(case, die)


# ------------------------------------------------------------------------------
# DAC kicks and the integral shift
# ------------------------------------------------------------------------------
def test_kicks_entry_lists_the_measured_pairs_in_code_order():
    measured = {127: (0.017, 0.016), 119: (0.008, -0.001), 123: (0.002, 0.003),
                125: (0.004, 0.005), 126: (0.006, 0.007)}
    entry = model.kicks_entry(3, "ring_kicks at band 3", measured)
    assert entry["crossings"][0] == [119, 0.008, -0.001]
    assert entry["crossings"][-1] == [127, 0.017, 0.016]
    assert model.check_case(dict(synthetic_case(), kicks=entry)) is not None
    del measured[126]
    with pytest.raises(model.ModelError, match="carry depth 0"):
        model.kicks_entry(3, "ring_kicks at band 3", measured)


def test_a_one_code_move_kicks_the_receiver_at_the_word_that_it_reaches_the_ring():
    # 100/101 takes 126's pair (depth 0) and 101/102 takes 125's (depth 1)
    kicks = typed_kicks({126: (0.021, -0.007), 125: (0.015, 0.016), 127: (0.3, 0.3)})
    expected = {(100, 101): 0.021, (101, 100): -0.007, (101, 102): 0.015, (102, 101): 0.016}
    receiver = model.Receiver(dict(synthetic_case(), kicks=kicks), shift=2)
    dacs, moves = [], set()
    end = receiver.loop.phase
    for word in range(600):
        receiver.run(1)
        old, new = receiver.codes[max(word - 1, 0)], receiver.codes[word]
        first = receiver.loop.phases[word * model.WORD_BITS]
        assert first - end == pytest.approx(-expected.get((old, new), 0.0), abs=1e-12)
        if word >= model.INTEGRAL_LATENCY_WORDS:
            assert new == dacs[word - model.INTEGRAL_LATENCY_WORDS]
        if new != old:
            moves.add((old, new))
        dacs.append(receiver.integrator.dac)
        end = receiver.loop.phase
    assert moves == set(expected)


def test_a_case_with_null_kicks_runs_as_one_with_zero_kicks():
    quiet = model.Receiver(synthetic_case(), "long", model.DATA_PPM, shift=2).run(400)
    zero = model.Receiver(dict(synthetic_case(), kicks=typed_kicks()), "long", model.DATA_PPM,
                          shift=2).run(400)
    assert quiet.loop.phases == zero.loop.phases and quiet.codes == zero.codes


def test_the_integral_shift_is_a_receiver_setting():
    assert model.Receiver(synthetic_case()).integrator.shift == model.SHIFT == 1
    moved = {}
    for shift in (0, 2):
        receiver = model.Receiver(synthetic_case(), shift=shift)
        receiver.loop.data_rate *= 1 + 900e-6
        receiver.run(150)
        moved[shift] = receiver.integrator.accumulator - (100 << 8 | 0x80)
    assert moved[2] > 2.5 * moved[0] > 0
    with pytest.raises(model.ModelError, match="shift"):
        model.Receiver(synthetic_case(), shift=3)
    assert "shift 2," in model.assumptions(synthetic_case(), 2)


def test_a_receiver_held_to_a_band_starts_at_its_nearest_code():
    receiver = model.Receiver(synthetic_case(), band=4)
    # band 4 runs 4% slow of band 3, which meets the data rate at 100
    assert receiver.band == 4
    assert receiver.integrator.dac == 239
    assert model.Receiver(synthetic_case()).band == 3


# ------------------------------------------------------------------------------
# Boundary runs
# ------------------------------------------------------------------------------
def test_lock_band_is_the_band_nearest_the_data_rate_at_code_128():
    case = synthetic_case()
    assert model.lock_band(model.RingTable.from_list(case["ring"])) == 3
    rows = [[band, code, hertz * (1.035 if band == 4 else 1.0)]
            for band, code, hertz in case["ring"]]
    assert model.lock_band(model.RingTable.from_list(rows)) == 4


@pytest.mark.parametrize("low", [127, 119])
def test_a_boundary_case_centres_the_loop_on_its_crossing(low):
    case, band, push = model.boundary_case(synthetic_case(), low)
    assert band == 3
    # DN steps larger than UP steps slow the ring on the mean
    assert -800e-6 < push < -200e-6
    run = model.boundary_run(case, low, band, 1, words=2000)
    assert run["held"]
    assert run["code_low"] == low and run["code_high"] == low + 1
    assert run["code_mean"] == pytest.approx(low + 0.5, abs=0.25)
    assert f"midway between codes {low} and {low + 1} of band 3" in case["note"]


def test_kicks_at_the_boundary_move_the_code_by_their_mean_push():
    # Kicks of one sign both ways speed the ring up (or slow it) by about
    # crossings x kick over the UIs run, which the integral makes up by a
    # mean code that falls (or rises) by that over one code's step.
    case, band, _ = model.boundary_case(synthetic_case(), 127)
    table = model.RingTable.from_list(case["ring"])
    step = table(band, 128) / table(band, 127) - 1
    words = 1000
    quiet = model.boundary_run(case, 127, band, 1, words)
    for kick in (0.017, -0.017):
        kicked = model.boundary_run(dict(case, kicks=typed_kicks({127: (kick, kick)})), 127,
                                    band, 1, words)
        assert kicked["held"]
        expected = kicked["crossings"] * kick / (words * model.WORD_BITS * step)
        assert quiet["code_mean"] - kicked["code_mean"] == pytest.approx(expected, rel=0.25)
        assert kicked["crossings"] < 0.5 * quiet["crossings"]


def test_a_kick_that_slips_the_loop_fails_the_hold():
    case, band, _ = model.boundary_case(synthetic_case(), 127)
    run = model.boundary_run(dict(case, kicks=typed_kicks({127: (0.2, 0.2)})), 127, band, 1,
                             words=1000)
    assert not run["held"] and run["phase_excursion_ui"] > model.SLIP_UI
    assert run["code_low"] >= 127 - model.HOLD_CODES

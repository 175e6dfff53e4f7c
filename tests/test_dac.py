# ==============================================================================
# tests/test_dac.py   Ring DAC lines, sweep deck and steps
# ==============================================================================
import math
import pathlib

import numpy
import pytest

from vaskor import dac
from vaskor.ringtable import COUNT

CIRCUITS = pathlib.Path(__file__).resolve().parent.parent / "circuits"

# Cells on (steered into vring): lsb0..lsb3, then unit0..unit14.
CODE_CELLS = {
    0:   ([0, 0, 0, 0], [0] * 15),
    7:   ([1, 1, 1, 0], [0] * 15),
    8:   ([0, 0, 0, 1], [0] * 15),
    15:  ([1, 1, 1, 1], [0] * 15),
    16:  ([0, 0, 0, 0], [1] + [0] * 14),
    37:  ([1, 0, 1, 0], [1, 1] + [0] * 13),
    127: ([1, 1, 1, 1], [1] * 7 + [0] * 8),
    128: ([0, 0, 0, 0], [1] * 8 + [0] * 7),
    239: ([1, 1, 1, 1], [1] * 14 + [0]),
    240: ([0, 0, 0, 0], [1] * 15),
    255: ([1, 1, 1, 1], [1] * 15),
}


def port_list(path, cell):
    """Ports of a .subckt line, continuation lines included."""
    lines = path.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", cell])
    fields = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        fields += line[1:].split()
    return fields


# ------------------------------------------------------------------------------
# Line levels
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("code", sorted(CODE_CELLS))
def test_line_levels_steer_each_cell_one_way(code):
    levels = dac.line_levels(code)
    low, units = CODE_CELLS[code]
    on = low + units
    assert [levels[net] for net in dac.DUMMY_NETS] == on
    assert [levels[net] for net in dac.RING_NETS] == [1 - state for state in on]
    assert set(levels) == set(dac.DAC_NETS)


def test_line_levels_add_up_to_the_code():
    for code in range(dac.CODES):
        levels = dac.line_levels(code)
        low = sum(levels[f"lsb{bit}"] << bit for bit in range(dac.LOW_BITS))
        units = sum(levels[f"unit{cell}"] for cell in range(dac.UNITS))
        assert low + 16 * units == code


@pytest.mark.parametrize("code", [-1, 256, 3.0, "7", True, None])
def test_line_levels_refuse_a_code_out_of_range(code):
    with pytest.raises(dac.DacError):
        dac.line_levels(code)


def test_dac_nets_follow_the_port_order_of_the_circuits():
    assert dac.DAC_NETS[:5] == ["lsb0n", "lsb1n", "lsb2n", "lsb3n", "unit0n"]
    assert dac.DAC_NETS[18:24] == ["unit14n", "lsb0", "lsb1", "lsb2", "lsb3", "unit0"]
    assert dac.DAC_NETS[-1] == "unit14" and len(dac.DAC_NETS) == 38
    assert port_list(CIRCUITS / "ring_dac.sp", "ring_dac") \
        == dac.DAC_NETS + ["nref", "vring", "vdd", "vss"]
    clock = port_list(CIRCUITS / "clock.sp", "clock")
    assert clock[1:39] == dac.DAC_NETS and clock[39] == "band0"
    receiver = port_list(CIRCUITS / "vaskor_rx.sp", "vaskor_rx")
    first = receiver.index("lsb0n")
    assert receiver[first - 1] == "band2" and receiver[first:first + 38] == dac.DAC_NETS
    assert receiver[first + 38] == "data0"


# ------------------------------------------------------------------------------
# Sweep deck
# ------------------------------------------------------------------------------
def test_gate_sources_match_the_line_levels(tmp_path):
    """The sweep's B-sources, run in ngspice, set the lines that line_levels gives."""
    from helpers import run_ngspice

    lines = ["* gate sources", "vdd vdd 0 0.7", "vcode code 0 0"] + dac.gate_sources()
    lines += [".control", "set wr_vecnames", "dc vcode 0 255 1",
              "wrdata out.txt " + " ".join(f"v({net})" for net in dac.DAC_NETS),
              ".endc", ".end", ""]
    data = run_ngspice("\n".join(lines), tmp_path, min_rows=256)
    levels = data[:, 1::2]
    for code in range(dac.CODES):
        expected = dac.line_levels(code)
        row = numpy.round(levels[code] / 0.7, 6)
        assert list(row) == [expected[net] for net in dac.DAC_NETS], code


@pytest.mark.parametrize("vring", [0.0, -0.4, numpy.nan, "0.4", True])
def test_sweep_deck_refuses_a_garbled_vring(vring):
    with pytest.raises(dac.DacError):
        dac.sweep_deck("header", "netlist", vring, "sweep.raw")


def test_sweep_deck_holds_vring_and_tight_tolerances():
    text = dac.sweep_deck("header", "netlist", 0.4121, "sweep.raw", cell="ring_dac_s3_2",
                          extra=[".subckt ring_dac_s3_2 a\n.ends"])
    assert "vhold   vring  0      0.412100" in text
    assert "reltol=1e-7" in text and "dc vcode 0 255 1" in text
    assert text.index(".subckt ring_dac_s3_2") < text.index("xdac ")
    xdac = [line for line in text.splitlines() if line.startswith("xdac")][0].split()
    assert xdac[1:39] == dac.DAC_NETS and xdac[-1] == "ring_dac_s3_2"
    assert "iref    vdd    nref   dc 40u" in text


def test_sweep_deck_takes_another_supply():
    text = dac.sweep_deck("header", "netlist", 0.41, "sweep.raw", supply=["vdd vdd 0 0.7"])
    assert "vdd vdd 0 0.7" in text and "iref" not in text


# ------------------------------------------------------------------------------
# Sweep currents
# ------------------------------------------------------------------------------
def sweep_plot(currents):
    return {"v(v-sweep)": numpy.arange(len(currents), dtype=float),
            "i(vhold)": numpy.asarray(currents, dtype=float)}


def test_sweep_currents_read_every_code():
    currents = 8e-4 + 4.4e-7 * numpy.arange(256)
    assert numpy.array_equal(dac.sweep_currents(sweep_plot(currents)), currents)


@pytest.mark.parametrize("plot", [
    {"v(v-sweep)": numpy.arange(256.0)},
    sweep_plot(8e-4 + 4.4e-7 * numpy.arange(255)),
    sweep_plot(numpy.concatenate([[numpy.nan], 8e-4 + 4.4e-7 * numpy.arange(255)])),
    sweep_plot(-8e-4 - 4.4e-7 * numpy.arange(256)),
])
def test_sweep_currents_refuse_a_short_garbled_or_reversed_sweep(plot):
    with pytest.raises(dac.DacError):
        dac.sweep_currents(plot)


# ------------------------------------------------------------------------------
# Steps in counts
# ------------------------------------------------------------------------------
def test_count_slope_is_counts_per_amp():
    # 32 counts over 8 uA is 4 counts a uA
    f_low = 4.25e9
    f_high = f_low * math.exp(32 * COUNT)
    assert dac.count_slope(f_low, f_high, 8.0e-4, 8.08e-4) == pytest.approx(4e6, rel=1e-9)
    assert dac.count_slope(f_low, f_low * (1 + 2 * COUNT), 8.0e-4, 8.005e-4) \
        == pytest.approx(4e6, rel=1e-3)
    with pytest.raises(dac.DacError):
        dac.count_slope(f_high, f_low, 8.0e-4, 8.08e-4)


@pytest.mark.parametrize("values", [
    (4.25e9, 4.26e9, 8e-4, 8e-4),
    (0.0, 4.26e9, 8e-4, 8.1e-4),
    (4.25e9, numpy.nan, 8e-4, 8.1e-4),
    (4.25e9, 4.26e9, 8e-4, None),
])
def test_count_slope_refuses_garbled_input(values):
    with pytest.raises(dac.DacError):
        dac.count_slope(*values)


def test_step_counts_scale_each_step():
    currents = 8e-4 + 5e-7 * numpy.arange(256)
    currents[128:] -= 2e-7
    steps = dac.step_counts(currents, 4e6)
    assert steps.shape == (255,)
    assert steps[0] == pytest.approx(2.0, rel=1e-6)
    assert steps[127] == pytest.approx(1.2, rel=1e-6)
    with pytest.raises(dac.DacError):
        dac.step_counts(currents[:200], 4e6)
    with pytest.raises(dac.DacError):
        dac.step_counts(currents, -4e6)


@pytest.mark.parametrize("flip", [False, True])
def test_step_extremes_name_their_codes_in_either_order(flip):
    steps = numpy.full(255, 1.5)
    steps[10], steps[200] = 1.9, 0.2
    if flip:
        steps = steps[::-1].copy()
    high, high_code, low, low_code = dac.step_extremes(steps)
    assert (high, low) == (1.9, 0.2)
    assert (high_code, low_code) == ((244, 54) if flip else (10, 200))


@pytest.mark.parametrize("steps", [[], [1.0, numpy.nan], [[1.0, 2.0]]])
def test_step_extremes_refuse_garbled_steps(steps):
    with pytest.raises(dac.DacError):
        dac.step_extremes(steps)

# ==============================================================================
# tests/test_integrator.py   Integral accumulator in Icarus against a reference
# ==============================================================================
import pathlib
import random
import subprocess

ROOT        = pathlib.Path(__file__).resolve().parent.parent
RTL         = [ROOT / "rtl" / "vaskor_integrator.sv", ROOT / "rtl" / "vaskor_dac_lines.sv"]
RESET_VALUE = 0x8080

# Each stimulus line is {load, enable, load_code[7:0], vote[5:0], shift[1:0]},
# applied after a falling edge. The bench prints the accumulator after every
# rising edge.
BENCH = """
`timescale 1ns/1ps
module integrator_bench;
    logic              clk = 1'b0, rst_n = 1'b0;
    logic              load, enable;
    logic [7:0]        load_code;
    logic signed [5:0] vote;
    logic [1:0]        shift;
    logic [7:0]        code;
    logic [17:0]       stimulus [0:COUNT-1];
    integer            cycle;

    vaskor_integrator dut (.clk, .rst_n, .load, .load_code, .enable, .vote, .shift, .code);

    always #1 clk = ~clk;

    initial begin
        $readmemh("stimulus.hex", stimulus);
        {load, enable, load_code, vote, shift} = '0;
        @(negedge clk);
        rst_n = 1'b1;
        for (cycle = 0; cycle < COUNT; cycle++) begin
            @(negedge clk);
            {load, enable, load_code, vote, shift} = stimulus[cycle];
            @(posedge clk);
            #0.1 $display("%h %h", dut.accumulator, code);
        end
        $finish;
    end
endmodule
"""


def simulate(folder, stimulus):
    """Accumulator and code after each rising edge, one pair a stimulus line."""
    lines = []
    for load, enable, load_code, vote, shift in stimulus:
        lines.append(f"{(load << 17) | (enable << 16) | (load_code << 8) | ((vote & 0x3F) << 2) | shift:05x}")
    (folder / "stimulus.hex").write_text("\n".join(lines) + "\n")
    (folder / "bench.sv").write_text(BENCH.replace("COUNT", str(len(stimulus))))
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.sv", *map(str, RTL)],
                   cwd=folder, check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, check=True,
                            capture_output=True, text=True)
    rows = [line.split() for line in result.stdout.splitlines() if len(line.split()) == 2]
    assert len(rows) == len(stimulus), result.stdout[-2000:]
    return [(int(accumulator, 16), int(code, 16)) for accumulator, code in rows]


def reference(stimulus):
    """The accumulator after each edge, with the shifted vote registered first."""
    accumulator, step, out = RESET_VALUE, 0, []
    for load, enable, load_code, vote, shift in stimulus:
        if load:
            accumulator = (load_code << 8) | 0x80
        elif enable:
            accumulator = min(max(accumulator + step, 0), 0xFFFF)
        step = vote << shift
        out.append(accumulator)
    return out


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_one_vote_moves_the_accumulator_by_its_shifted_size_two_edges_later(tmp_path):
    stimulus = [(0, 1, 0, 16, 2), (0, 1, 0, 0, 2), (0, 1, 0, -16, 1), (0, 1, 0, 0, 0),
                (0, 1, 0, 0, 0)]
    accumulators = [accumulator for accumulator, _ in simulate(tmp_path, stimulus)]
    assert accumulators == [0x8080, 0x80C0, 0x80C0, 0x80A0, 0x80A0]


def test_the_accumulator_saturates_at_both_rails_and_loads(tmp_path):
    stimulus = [(1, 0, 0xFF, 0, 0)] + [(0, 1, 0, 16, 3)] * 4 + [(0, 1, 0, -16, 3)] * 3
    stimulus += [(1, 1, 0x00, -16, 3)] + [(0, 1, 0, -16, 3)] * 3 + [(0, 0, 0, 16, 3)] * 3
    rows = simulate(tmp_path, stimulus)
    accumulators = [accumulator for accumulator, _ in rows]
    assert accumulators[:8] == [0xFF80, 0xFF80, 0xFFFF, 0xFFFF, 0xFFFF, 0xFFFF, 0xFF7F, 0xFEFF]
    assert accumulators[8:] == [0x0080] + [0x0000] * 6
    assert all(code == accumulator >> 8 for accumulator, code in rows)


# ------------------------------------------------------------------------------
# Random runs
# ------------------------------------------------------------------------------
def test_random_votes_follow_the_reference(tmp_path):
    # Loads near the rails and biased blocks of votes reach both saturations
    chooser = random.Random(7)
    stimulus = []
    for block in range(60):
        bias = chooser.choice((-16, 0, 16))
        for _ in range(50):
            vote = bias if chooser.random() < 0.6 else chooser.randint(-16, 16)
            code = chooser.choice((0x00, 0x01, 0xFE, 0xFF, chooser.randint(0, 255)))
            stimulus.append((int(chooser.random() < 0.03), int(chooser.random() < 0.9),
                             code, vote, chooser.randint(0, 3)))
    rows = simulate(tmp_path, stimulus)
    expected = reference(stimulus)
    misses = [(index, hex(got), hex(want)) for index, ((got, _), want)
              in enumerate(zip(rows, expected)) if got != want]
    assert not misses, misses[:5]
    assert expected.count(0xFFFF) > 10 and expected.count(0) > 10

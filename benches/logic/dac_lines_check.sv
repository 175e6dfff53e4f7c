// =============================================================================
// dac_lines_check.sv   DAC lines and complements against the code, every word
// =============================================================================
`timescale 1ps/1fs

module dac_lines_check (
    input logic        clk,
    input logic        enable,
    input logic [7:0]  dac,
    input logic [3:0]  lsb_n,
    input logic [14:0] unit_n,
    input logic [3:0]  lsb,
    input logic [14:0] unit
);

    int          checks     = 0;
    int          mismatches = 0;
    logic [7:0]  bad_dac    = '0;
    logic [3:0]  bad_lsb_n  = '0;
    logic [14:0] bad_unit_n = '0;
    logic [3:0]  bad_lsb    = '0;
    logic [14:0] bad_unit   = '0;
    logic [14:0] expected_unit;
    logic        known;
    logic        decode_ok;
    logic        pairs_ok;

    // Sampled on the falling edge, half a word after the edge that loads the
    // code, so a line that lags the code by a word is caught. An unknown line
    // or code counts as a mismatch. Icarus 13 reports $isunknown of a
    // concatenation as unknown whatever its bits, so the reduction XOR is used.
    always @(negedge clk) begin
        if (enable === 1'b1) begin
            for (int k = 0; k < 15; k++)
                expected_unit[k] = dac[7:4] > 4'(k);
            known     = (^{dac, lsb_n, unit_n, lsb, unit}) !== 1'bx;
            decode_ok = known && {lsb_n, unit_n, lsb, unit} == {~dac[3:0], ~expected_unit,
                                                                dac[3:0], expected_unit};
            pairs_ok  = known && {lsb, unit} == ~{lsb_n, unit_n};
            checks = checks + 1;
            if (!decode_ok || !pairs_ok) begin
                mismatches = mismatches + 1;
                bad_dac    = dac;
                bad_lsb_n  = lsb_n;
                bad_unit_n = unit_n;
                bad_lsb    = lsb;
                bad_unit   = unit;
            end
        end
    end

endmodule

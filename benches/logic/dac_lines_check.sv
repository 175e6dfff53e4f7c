// =============================================================================
// dac_lines_check.sv   DAC lines against the DAC code, every word
// =============================================================================
`timescale 1ps/1fs

module dac_lines_check (
    input logic        clk,
    input logic        enable,
    input logic [7:0]  dac,
    input logic [3:0]  lsb_n,
    input logic [14:0] unit_n
);

    int          checks     = 0;
    int          mismatches = 0;
    logic [7:0]  bad_dac    = '0;
    logic [3:0]  bad_lsb_n  = '0;
    logic [14:0] bad_unit_n = '0;
    logic [14:0] expected_unit_n;

    // Sampled on the falling edge, half a word after the edge that loads the
    // code, so a line that lags the code by a word is caught. An unknown line
    // or code counts as a mismatch.
    always @(negedge clk) begin
        if (enable === 1'b1) begin
            for (int k = 0; k < 15; k++)
                expected_unit_n[k] = !(dac[7:4] > 4'(k));
            checks = checks + 1;
            if ({lsb_n, unit_n} !== {~dac[3:0], expected_unit_n}) begin
                mismatches = mismatches + 1;
                bad_dac    = dac;
                bad_lsb_n  = lsb_n;
                bad_unit_n = unit_n;
            end
        end
    end

endmodule

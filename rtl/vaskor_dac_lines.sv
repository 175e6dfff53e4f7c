// =============================================================================
// vaskor_dac_lines.sv   DAC lines and their complements, a flop each
// =============================================================================
module vaskor_dac_lines (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        update,
    input  logic [3:0]  lsb_next,
    input  logic [14:0] unit_next,
    output logic [3:0]  lsb_n,
    output logic [14:0] unit_n,
    output logic [3:0]  lsb,
    output logic [14:0] unit
);

    // Lines of the accumulator's reset code, 128
    localparam logic [3:0]  RESET_LSB  = 4'h0;
    localparam logic [14:0] RESET_UNIT = 15'h00FF;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lsb_n  <= ~RESET_LSB;
            unit_n <= ~RESET_UNIT;
            lsb    <= RESET_LSB;
            unit   <= RESET_UNIT;
        end else if (update) begin
            lsb_n  <= ~lsb_next;
            unit_n <= ~unit_next;
            lsb    <= lsb_next;
            unit   <= unit_next;
        end
    end

endmodule

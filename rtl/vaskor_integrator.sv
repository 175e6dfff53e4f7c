// =============================================================================
// vaskor_integrator.sv   Integral accumulator driving the ring DAC
// =============================================================================
module vaskor_integrator (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,
    input  logic [7:0]        load_code,
    input  logic              enable,
    input  logic signed [5:0] vote,
    input  logic [1:0]        shift,
    output logic [7:0]        code,
    output logic [3:0]        lsb_n,
    output logic [14:0]       unit_n,
    output logic [3:0]        lsb,
    output logic [14:0]       unit,
    output logic              full,
    output logic              empty
);

    localparam logic [15:0] RESET_VALUE   = 16'h8080;
    localparam logic [7:0]  LOAD_FRACTION = 8'h80;

    // Unit cell K is on when the upper nibble of the code exceeds K
    function automatic logic [14:0] units_on(input logic [3:0] upper);
        for (int k = 0; k < 15; k++)
            units_on[k] = upper > 4'(k);
    endfunction

    logic [15:0] accumulator;
    logic [8:0]  step;
    logic        step_negative;
    logic [7:0]  high;
    logic [4:0]  low_first;
    logic [4:0]  low_second;
    logic [4:0]  low_second_carried;
    logic [4:0]  low_upper;
    logic [7:0]  low;
    logic        carry;
    logic [7:0]  high_up;
    logic [7:0]  high_down;
    logic        high_full;
    logic        high_empty;
    logic [15:0] sum;
    logic [14:0] high_units;
    logic [14:0] up_units;
    logic [14:0] down_units;
    logic [14:0] sum_units;
    logic        lines_update;
    logic [3:0]  lsb_next;
    logic [14:0] unit_next;

    assign code  = accumulator[15:8];
    assign full  = accumulator == 16'hFFFF;
    assign empty = accumulator == 16'h0000;

    // -------------------------------------------------------------------------
    // Step register
    // -------------------------------------------------------------------------
    // The shifted vote is registered so that the add and the saturation have
    // the whole word_clk cycle. This adds one word to the integral latency.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            step <= '0;
        else
            step <= {{3{vote[5]}}, vote} << shift;
    end

    // -------------------------------------------------------------------------
    // Saturating add
    // -------------------------------------------------------------------------
    // A step is at most 128 in size, so the high byte can only move by one. It
    // is taken from the high byte, its increment or its decrement by the carry
    // out of the low byte, and the saturation needs only that carry and the
    // high byte itself. The low byte is a carry-select add of two nibbles. This
    // keeps long carry chains out of the cycle.
    assign step_negative      = step[8];
    assign high               = accumulator[15:8];
    assign low_first          = {1'b0, accumulator[3:0]} + {1'b0, step[3:0]};
    assign low_second         = {1'b0, accumulator[7:4]} + {1'b0, step[7:4]};
    assign low_second_carried = {1'b0, accumulator[7:4]} + {1'b0, step[7:4]} + 5'd1;
    assign low_upper          = low_first[4] ? low_second_carried : low_second;
    assign low                = {low_upper[3:0], low_first[3:0]};
    assign carry              = low_upper[4];
    assign high_up            = high + 8'd1;
    assign high_down          = high - 8'd1;
    assign high_full          = high == 8'hFF;
    assign high_empty         = high == 8'h00;

    always_comb begin
        if (carry == step_negative)
            sum = {high, low};
        else if (carry)
            sum = high_full ? 16'hFFFF : {high_up, low};
        else
            sum = high_empty ? 16'h0000 : {high_down, low};
    end

    // -------------------------------------------------------------------------
    // DAC lines
    // -------------------------------------------------------------------------
    // The unit thermometer of the next code is taken from the present one,
    // shifted by one cell where the high byte's nibble carries, and selected
    // beside the sum. The decode then runs in parallel with the add instead
    // of after it. At saturation the shift leaves the thermometer full or
    // empty, so it needs no case of its own.
    assign high_units = units_on(high[7:4]);
    assign up_units   = high[3:0] == 4'hF ? {high_units[13:0], 1'b1} : high_units;
    assign down_units = high[3:0] == 4'h0 ? {1'b0, high_units[14:1]} : high_units;

    always_comb begin
        if (carry == step_negative)
            sum_units = high_units;
        else if (carry)
            sum_units = up_units;
        else
            sum_units = down_units;
    end

    // -------------------------------------------------------------------------
    // Accumulator
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            accumulator <= RESET_VALUE;
        else if (load)
            accumulator <= {load_code, LOAD_FRACTION};
        else if (enable)
            accumulator <= sum;
    end

    // -------------------------------------------------------------------------
    // DAC line registers
    // -------------------------------------------------------------------------
    // Every DAC line and its complement is a flop loaded on the same edge as
    // the accumulator, so each cell's steering pair switches together and no
    // decode glitch or inverter skew reaches the DAC. The lines load only when
    // the high byte can move. Their flops then have an enable of their own,
    // and synthesis cannot merge the dac_lsb flops with the accumulator bits
    // that hold the same values.
    assign lines_update = load || (enable && carry != step_negative);
    assign lsb_next     = load ? load_code[3:0] : sum[11:8];
    assign unit_next    = load ? units_on(load_code[7:4]) : sum_units;

    vaskor_dac_lines lines (
        .clk       (clk),
        .rst_n     (rst_n),
        .update    (lines_update),
        .lsb_next  (lsb_next),
        .unit_next (unit_next),
        .lsb_n     (lsb_n),
        .unit_n    (unit_n),
        .lsb       (lsb),
        .unit      (unit)
    );

endmodule

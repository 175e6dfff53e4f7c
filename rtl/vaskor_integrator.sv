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
    output logic [7:0]        code
);

    localparam logic [15:0] RESET_VALUE   = 16'h8080;
    localparam logic [7:0]  LOAD_FRACTION = 8'h80;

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

    assign code = accumulator[15:8];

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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            accumulator <= RESET_VALUE;
        else if (load)
            accumulator <= {load_code, LOAD_FRACTION};
        else if (enable)
            accumulator <= sum;
    end

endmodule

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

    logic [15:0]        accumulator;
    logic signed [17:0] step;
    logic signed [17:0] sum;

    assign step = $signed({{12{vote[5]}}, vote}) <<< shift;
    assign sum  = $signed({2'b00, accumulator}) + step;
    assign code = accumulator[15:8];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            accumulator <= RESET_VALUE;
        else if (load)
            accumulator <= {load_code, LOAD_FRACTION};
        else if (enable) begin
            if (sum < 0)
                accumulator <= 16'h0000;
            else if (sum > 18'sh0FFFF)
                accumulator <= 16'hFFFF;
            else
                accumulator <= sum[15:0];
        end
    end

endmodule

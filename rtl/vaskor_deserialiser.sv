// =============================================================================
// vaskor_deserialiser.sv   Word clock divider and 8:16 step
// =============================================================================
module vaskor_deserialiser (
    input  logic        ck_hw,
    input  logic        rst_n,
    input  logic [7:0]  data_hw,
    input  logic [7:0]  edge_hw,
    output logic        word_clk,
    output logic [15:0] word_data,
    output logic [15:0] word_edge
);

    logic [7:0] first_data;
    logic [7:0] first_edge;

    // The first half word is taken as word_clk rises and the word is loaded as
    // it falls, so the word stays stable for a whole ck_hw period on each side
    // of the word_clk rising edge that samples it.
    always_ff @(posedge ck_hw or negedge rst_n) begin
        if (!rst_n) begin
            word_clk   <= 1'b0;
            first_data <= '0;
            first_edge <= '0;
            word_data  <= '0;
            word_edge  <= '0;
        end else begin
            word_clk <= ~word_clk;
            if (!word_clk) begin
                first_data <= data_hw;
                first_edge <= edge_hw;
            end else begin
                word_data <= {data_hw, first_data};
                word_edge <= {edge_hw, first_edge};
            end
        end
    end

endmodule

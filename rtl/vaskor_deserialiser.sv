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

    logic       first_half;
    logic [7:0] first_data;
    logic [7:0] first_edge;

    // -------------------------------------------------------------------------
    // Divider
    // -------------------------------------------------------------------------
    // first_half is the complement of word_clk, held in a flop of its own and
    // reset high, so it is no duplicate for synthesis to merge. It alone drives
    // the half-word enables and the divider, which keeps data loads off the
    // word_clk net.
    always_ff @(posedge ck_hw or negedge rst_n) begin
        if (!rst_n) begin
            first_half <= 1'b1;
            word_clk   <= 1'b0;
        end else begin
            first_half <= ~first_half;
            word_clk   <= first_half;
        end
    end

    // -------------------------------------------------------------------------
    // 8:16 step
    // -------------------------------------------------------------------------
    // The first half word is taken as word_clk rises and the word is loaded as
    // it falls, so the word stays stable for a whole ck_hw period on each side
    // of the word_clk rising edge that samples it.
    always_ff @(posedge ck_hw or negedge rst_n) begin
        if (!rst_n) begin
            first_data <= '0;
            first_edge <= '0;
            word_data  <= '0;
            word_edge  <= '0;
        end else if (first_half) begin
            first_data <= data_hw;
            first_edge <= edge_hw;
        end else begin
            word_data <= {data_hw, first_data};
            word_edge <= {edge_hw, first_edge};
        end
    end

endmodule

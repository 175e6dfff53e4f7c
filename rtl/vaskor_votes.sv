// =============================================================================
// vaskor_votes.sv   Early and late vote of each word
// =============================================================================
module vaskor_votes (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [15:0]       data_word,
    input  logic [15:0]       edge_word,
    output logic signed [5:0] vote
);

    logic [15:0] data_previous;
    logic [15:0] edge_previous;
    logic [15:0] up;
    logic [15:0] down;
    logic [4:0]  up_ones;
    logic [4:0]  down_ones;
    logic [4:0]  up_count;
    logic [4:0]  down_count;

    // The vote of a word is formed while the next word is held, because DN of
    // its last bit needs the first data bit of the next word.
    assign up   = data_previous ^ edge_previous;
    assign down = edge_previous ^ {data_word[0], data_previous[15:1]};

    vaskor_ones_count up_counter   (.bits(up),   .count(up_ones));
    vaskor_ones_count down_counter (.bits(down), .count(down_ones));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data_previous <= '0;
            edge_previous <= '0;
            up_count      <= '0;
            down_count    <= '0;
            vote          <= '0;
        end else begin
            data_previous <= data_word;
            edge_previous <= edge_word;
            up_count      <= up_ones;
            down_count    <= down_ones;
            vote          <= $signed({1'b0, up_count}) - $signed({1'b0, down_count});
        end
    end

endmodule

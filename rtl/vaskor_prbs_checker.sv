// =============================================================================
// vaskor_prbs_checker.sv   Self-synchronising PRBS7 checker
// =============================================================================
module vaskor_prbs_checker (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data_word,
    input  logic        clear,
    output logic        in_sync,
    output logic [7:0]  error_count
);

    localparam logic [4:0] LOSS_ERRORS = 5'd8;

    logic [6:0]  history;
    logic [15:0] expected;
    logic        previous_clean;
    logic [4:0]  word_errors;
    logic        word_checked;

    // -------------------------------------------------------------------------
    // Predictions
    // -------------------------------------------------------------------------
    // Bit 0 of each stream is the oldest, and bits 0 to 6 are the last seven
    // bits of the previous word. Each bit is b(n) = b(n-6) xor b(n-7).
    wire [22:0] received;
    wire [22:0] following;
    wire [15:0] clean;
    wire [15:0] errors;
    wire [4:0]  error_bits;
    wire [8:0]  error_sum;

    assign received = {data_word, history};
    assign errors   = data_word ^ expected;

    for (genvar i = 0; i < 16; i++) begin : predictions
        // Seven zeros never occur in PRBS7, and they would pass every
        // prediction, so they count as a miss while hunting.
        assign clean[i] = received[i+7] == (received[i+1] ^ received[i])
                          && received[i +: 7] != 7'd0;
    end

    // The whole expected word is registered a word ahead, from the last seven
    // bits of this word as received (at sync) or as expected (in sync), so
    // that the compare and the error count start from a register.
    assign following[6:0] = in_sync ? expected[15:9] : received[22:16];

    for (genvar i = 0; i < 16; i++) begin : successors
        assign following[i+7] = following[i+1] ^ following[i];
    end

    vaskor_ones_count error_ones (.bits(errors), .count(error_bits));

    assign error_sum = {1'b0, error_count} + {4'd0, word_errors};

    // -------------------------------------------------------------------------
    // Hunt and sync
    // -------------------------------------------------------------------------
    // A run of 32 clean predictions ending on a word boundary is exactly two
    // clean words, because a word that is not clean ends with at most 15.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history        <= '0;
            expected       <= '0;
            previous_clean <= 1'b0;
            in_sync        <= 1'b0;
        end else begin
            history  <= received[22:16];
            expected <= following[22:7];
            if (!in_sync) begin
                previous_clean <= &clean;
                if (&clean && previous_clean)
                    in_sync <= 1'b1;
            end else begin
                previous_clean <= 1'b0;
                if (word_checked && word_errors >= LOSS_ERRORS)
                    in_sync <= 1'b0;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Error count
    // -------------------------------------------------------------------------
    // Errors are counted one word after the comparison. A word compared in the
    // cycle that sync is lost is not counted.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_errors  <= '0;
            word_checked <= 1'b0;
            error_count  <= '0;
        end else begin
            word_errors  <= error_bits;
            word_checked <= in_sync;
            if (clear)
                error_count <= '0;
            else if (word_checked && in_sync)
                error_count <= error_sum[8] ? 8'hFF : error_sum[7:0];
        end
    end

endmodule

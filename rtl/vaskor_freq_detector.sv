// =============================================================================
// vaskor_freq_detector.sv   Word clock count over reference windows
// =============================================================================
module vaskor_freq_detector (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ref_clk,
    input  logic        restart,
    output logic        ref_tick,
    output logic        ref_lost,
    output logic        done,
    output logic [13:0] count
);

    localparam int          WINDOW_REF_CYCLES = 1024;
    localparam int          DEAD_REF_CYCLES   = 64;
    localparam logic [13:0] COUNT_LIMIT       = 14'h3FFF;

    logic        ref_meta;
    logic        ref_sync;
    logic        ref_last;
    logic [6:0]  silence;
    logic        active;
    logic [9:0]  ref_index;
    logic [13:0] word_count;
    logic [13:0] word_count_next;
    logic        window_end;

    assign window_end      = active && ref_index == 10'(WINDOW_REF_CYCLES - 1);
    assign word_count_next = (word_count == COUNT_LIMIT) ? COUNT_LIMIT : word_count + 14'd1;

    // -------------------------------------------------------------------------
    // Reference synchroniser and edge detector
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_meta <= 1'b0;
            ref_sync <= 1'b0;
            ref_last <= 1'b0;
            ref_tick <= 1'b0;
        end else begin
            ref_meta <= ref_clk;
            ref_sync <= ref_meta;
            ref_last <= ref_sync;
            ref_tick <= ref_sync && !ref_last;
        end
    end

    // -------------------------------------------------------------------------
    // Dead reference
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            silence  <= '0;
            ref_lost <= 1'b0;
        end else if (ref_tick) begin
            silence  <= '0;
            ref_lost <= 1'b0;
        end else if (silence != 7'(DEAD_REF_CYCLES)) begin
            silence <= silence + 7'd1;
            if (silence == 7'(DEAD_REF_CYCLES - 1))
                ref_lost <= 1'b1;
        end
    end

    // -------------------------------------------------------------------------
    // Window counter
    // -------------------------------------------------------------------------
    // A window opens on a reference edge and closes on the 1024th edge after
    // it, which opens the next one. The count starts at one so that it equals
    // the word clock periods between the two edges. A restart or a dead
    // reference drops the open window, and the next edge opens a fresh one.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active     <= 1'b0;
            ref_index  <= '0;
            word_count <= '0;
            done       <= 1'b0;
            count      <= '0;
        end else begin
            done <= 1'b0;
            if (restart || ref_lost) begin
                active <= 1'b0;
            end else if (ref_tick && (window_end || !active)) begin
                if (window_end) begin
                    done  <= 1'b1;
                    count <= word_count;
                end
                active     <= 1'b1;
                ref_index  <= '0;
                word_count <= 14'd1;
            end else if (active) begin
                if (ref_tick)
                    ref_index <= ref_index + 10'd1;
                word_count <= word_count_next;
            end
        end
    end

endmodule

// =============================================================================
// vaskor_logic.sv   Vaskor receiver logic, top level
// =============================================================================
module vaskor_logic (
    input  logic        ck_hw,
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [7:0]  data_hw,
    input  logic [7:0]  edge_hw,
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_write,
    output logic        word_clk,
    output logic        lock,
    output logic        cal_fail,
    output logic [15:0] rx_data,
    output logic [2:0]  band,
    output logic [7:0]  dac,
    output logic [3:0]  dac_lsb_n,
    output logic [14:0] dac_unit_n,
    output logic [3:0]  dac_lsb,
    output logic [14:0] dac_unit,
    output logic        long,
    output logic        prop_en,
    output logic        rx_en,
    output logic [7:0]  reg_rdata
);

    logic              ck_rst_n;
    logic              word_rst_n;
    logic [15:0]       word_data;
    logic [15:0]       word_edge;
    logic [15:0]       edge_word;
    logic signed [5:0] vote;
    logic              ref_tick;
    logic              ref_lost;
    logic              window_done;
    logic [13:0]       window_count;
    logic              window_restart;
    logic [2:0]        state;
    logic              integrate;
    logic              code_load;
    logic [7:0]        load_code;
    logic              dac_full;
    logic              dac_empty;
    logic              idle_request;
    logic              restart;
    logic [1:0]        shift;
    logic              prbs_clear;
    logic              prbs_sync;
    logic [7:0]        prbs_errors;

    // -------------------------------------------------------------------------
    // Half-word clock domain
    // -------------------------------------------------------------------------
    vaskor_reset_sync ck_reset (
        .clk        (ck_hw),
        .rst_n      (rst_n),
        .sync_rst_n (ck_rst_n)
    );

    vaskor_deserialiser deserialiser (
        .ck_hw     (ck_hw),
        .rst_n     (ck_rst_n),
        .data_hw   (data_hw),
        .edge_hw   (edge_hw),
        .word_clk  (word_clk),
        .word_data (word_data),
        .word_edge (word_edge)
    );

    // -------------------------------------------------------------------------
    // Word clock domain
    // -------------------------------------------------------------------------
    vaskor_reset_sync word_reset (
        .clk        (word_clk),
        .rst_n      (rst_n),
        .sync_rst_n (word_rst_n)
    );

    always_ff @(posedge word_clk or negedge word_rst_n) begin
        if (!word_rst_n) begin
            rx_data   <= '0;
            edge_word <= '0;
        end else begin
            rx_data   <= word_data;
            edge_word <= word_edge;
        end
    end

    // -------------------------------------------------------------------------
    // Integral path
    // -------------------------------------------------------------------------
    vaskor_votes votes (
        .clk       (word_clk),
        .rst_n     (word_rst_n),
        .data_word (rx_data),
        .edge_word (edge_word),
        .vote      (vote)
    );

    vaskor_integrator integrator (
        .clk       (word_clk),
        .rst_n     (word_rst_n),
        .load      (code_load),
        .load_code (load_code),
        .enable    (integrate),
        .vote      (vote),
        .shift     (shift),
        .code      (dac),
        .lsb_n     (dac_lsb_n),
        .unit_n    (dac_unit_n),
        .lsb       (dac_lsb),
        .unit      (dac_unit),
        .full      (dac_full),
        .empty     (dac_empty)
    );

    // -------------------------------------------------------------------------
    // Frequency detector and sequencer
    // -------------------------------------------------------------------------
    vaskor_freq_detector freq_detector (
        .clk      (word_clk),
        .rst_n    (word_rst_n),
        .ref_clk  (ref_clk),
        .restart  (window_restart),
        .ref_tick (ref_tick),
        .ref_lost (ref_lost),
        .done     (window_done),
        .count    (window_count)
    );

    vaskor_sequencer sequencer (
        .clk             (word_clk),
        .rst_n           (word_rst_n),
        .ref_tick        (ref_tick),
        .ref_lost        (ref_lost),
        .window_done     (window_done),
        .window_count    (window_count),
        .restart_request (restart),
        .idle_request    (idle_request),
        .dac             (dac),
        .dac_full        (dac_full),
        .dac_empty       (dac_empty),
        .state           (state),
        .band            (band),
        .lock            (lock),
        .cal_fail        (cal_fail),
        .rx_en           (rx_en),
        .prop_en         (prop_en),
        .integrate       (integrate),
        .code_load       (code_load),
        .load_code       (load_code),
        .window_restart  (window_restart)
    );

    // -------------------------------------------------------------------------
    // PRBS7 checker and registers
    // -------------------------------------------------------------------------
    vaskor_prbs_checker prbs_checker (
        .clk         (word_clk),
        .rst_n       (word_rst_n),
        .data_word   (rx_data),
        .clear       (prbs_clear),
        .in_sync     (prbs_sync),
        .error_count (prbs_errors)
    );

    vaskor_registers registers (
        .clk          (word_clk),
        .rst_n        (word_rst_n),
        .reg_addr     (reg_addr),
        .reg_wdata    (reg_wdata),
        .reg_write    (reg_write),
        .lock         (lock),
        .cal_fail     (cal_fail),
        .ref_lost     (ref_lost),
        .prbs_sync    (prbs_sync),
        .state        (state),
        .band         (band),
        .dac          (dac),
        .fd_count     (window_count),
        .prbs_errors  (prbs_errors),
        .long_mode    (long),
        .idle_request (idle_request),
        .restart      (restart),
        .shift        (shift),
        .prbs_clear   (prbs_clear),
        .reg_rdata    (reg_rdata)
    );

endmodule

// =============================================================================
// logic_bench.sv   Clocks and half words around vaskor_logic
// =============================================================================
`timescale 1ps/1fs

module logic_bench;

    // -------------------------------------------------------------------------
    // Set by the testbench
    // -------------------------------------------------------------------------
    // Each half word comes as one real, an integer word + 65536 * half period
    // in fs with word = {edge_hw, data_hw}, because a real is the cheapest
    // value to pass through VPI.
    real         next_first   = 470588.0 * 65536.0;
    real         next_second  = 470588.0 * 65536.0;
    real         ref_half     = 4705.882;
    real         ref_shift    = 0.0;
    logic        ref_run      = 1'b1;
    logic        inputs_known = 1'b0;
    logic        rst_n;
    logic [2:0]  addr_in;
    logic [7:0]  wdata_in;
    logic        write_in;

    // -------------------------------------------------------------------------
    // Logic under test
    // -------------------------------------------------------------------------
    logic        ck_hw     = 1'b0;
    logic        ref_level = 1'b0;
    logic [15:0] half_word = 16'd0;
    logic        ref_clk;
    logic [7:0]  data_hw, edge_hw;
    logic [2:0]  reg_addr;
    logic [7:0]  reg_wdata;
    logic        reg_write;

    logic        word_clk, lock, cal_fail, long, prop_en, rx_en;
    logic [15:0] rx_data;
    logic [2:0]  band;
    logic [7:0]  dac;
    logic [3:0]  dac_lsb_n;
    logic [14:0] dac_unit_n;
    logic [3:0]  dac_lsb;
    logic [14:0] dac_unit;
    logic [7:0]  reg_rdata;

    assign ref_clk   = inputs_known ? ref_level        : 1'bx;
    assign data_hw   = inputs_known ? half_word[7:0]   : 8'bx;
    assign edge_hw   = inputs_known ? half_word[15:8]  : 8'bx;
    assign reg_addr  = inputs_known ? addr_in          : 3'bx;
    assign reg_wdata = inputs_known ? wdata_in         : 8'bx;
    assign reg_write = inputs_known ? write_in         : 1'bx;

    vaskor_logic dut (
        .ck_hw      (ck_hw),
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .data_hw    (data_hw),
        .edge_hw    (edge_hw),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_write  (reg_write),
        .word_clk   (word_clk),
        .lock       (lock),
        .cal_fail   (cal_fail),
        .rx_data    (rx_data),
        .band       (band),
        .dac        (dac),
        .dac_lsb_n  (dac_lsb_n),
        .dac_unit_n (dac_unit_n),
        .dac_lsb    (dac_lsb),
        .dac_unit   (dac_unit),
        .long       (long),
        .prop_en    (prop_en),
        .rx_en      (rx_en),
        .reg_rdata  (reg_rdata)
    );

    // -------------------------------------------------------------------------
    // Views for the testbench
    // -------------------------------------------------------------------------
    wire [13:0] controls      = {long, rx_en, prop_en, band, dac};
    wire [78:0] outputs       = {dac_unit, dac_lsb, dac_unit_n, dac_lsb_n, word_clk, lock,
                                 cal_fail, rx_data, band, dac, long, prop_en, rx_en,
                                 reg_rdata};
    real        controls_code = -1.0;

    always @(controls) controls_code = $isunknown(controls) ? -1.0 : real'(controls);

    realtime word_rise = 0.0;
    always @(posedge word_clk) word_rise = $realtime;

    // -------------------------------------------------------------------------
    // DAC lines and complements against dac, every word while out of reset
    // -------------------------------------------------------------------------
    dac_lines_check lines (
        .clk    (word_clk),
        .enable (rst_n),
        .dac    (dac),
        .lsb_n  (dac_lsb_n),
        .unit_n (dac_unit_n),
        .lsb    (dac_lsb),
        .unit   (dac_unit)
    );

    // -------------------------------------------------------------------------
    // ck_hw
    // -------------------------------------------------------------------------
    // Two half words are taken every second rising edge, then fetch toggles so
    // that the testbench writes the next two one word ahead of use.
    longint      first, second;
    logic        fetch  = 1'b0;
    int          cycles = 0;
    real         first_half, second_half;

    always begin
        first       = longint'(next_first);
        second      = longint'(next_second);
        first_half  = 1.0e-3 * real'(first >> 16);
        second_half = 1.0e-3 * real'(second >> 16);
        fetch       = ~fetch;

        ck_hw = 1'b1;
        #(first_half);
        ck_hw = 1'b0;
        half_word = first[15:0];
        #(first_half);

        ck_hw = 1'b1;
        #(second_half);
        ck_hw = 1'b0;
        half_word = second[15:0];
        #(second_half);
        cycles = cycles + 2;
    end

    // -------------------------------------------------------------------------
    // ref_clk
    // -------------------------------------------------------------------------
    // ref_shift lengthens one half period once, to place the reference edges
    // against word_clk.
    real ref_delay;

    always begin
        ref_delay = ref_half + ref_shift;
        ref_shift = 0.0;
        #(ref_delay);
        if (ref_run)
            ref_level = ~ref_level;
    end

endmodule

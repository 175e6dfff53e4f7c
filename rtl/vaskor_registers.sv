// =============================================================================
// vaskor_registers.sv   Control and status register block
// =============================================================================
module vaskor_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_write,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        ref_lost,
    input  logic        prbs_sync,
    input  logic [2:0]  state,
    input  logic [2:0]  band,
    input  logic [7:0]  dac,
    input  logic [13:0] fd_count,
    input  logic [7:0]  prbs_errors,
    output logic        long_mode,
    output logic        idle_request,
    output logic        restart,
    output logic [1:0]  shift,
    output logic        prbs_clear,
    output logic [7:0]  reg_rdata
);

    localparam logic [2:0] CTRL     = 3'd0;
    localparam logic [2:0] STATUS   = 3'd1;
    localparam logic [2:0] BAND     = 3'd2;
    localparam logic [2:0] DAC      = 3'd3;
    localparam logic [2:0] FD_LO    = 3'd4;
    localparam logic [2:0] FD_HI    = 3'd5;
    localparam logic [2:0] PRBS_ERR = 3'd6;
    localparam logic [2:0] SCRATCH  = 3'd7;

    localparam logic [1:0] SHIFT_MAX = 2'd2;

    logic [7:0] scratch;
    logic [7:0] fd_low;
    logic [7:0] fd_high;

    assign fd_low  = fd_count[7:0];
    assign fd_high = {2'b00, fd_count[13:8]};

    // -------------------------------------------------------------------------
    // Writes
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            long_mode    <= 1'b1;
            idle_request <= 1'b0;
            restart      <= 1'b0;
            shift        <= 2'd1;
            prbs_clear   <= 1'b0;
            scratch      <= '0;
        end else begin
            restart    <= 1'b0;
            prbs_clear <= 1'b0;
            if (reg_write) begin
                case (reg_addr)
                    CTRL: begin
                        long_mode    <= reg_wdata[0];
                        idle_request <= reg_wdata[1];
                        restart      <= reg_wdata[2];
                        shift        <= (reg_wdata[5:4] > SHIFT_MAX) ? SHIFT_MAX : reg_wdata[5:4];
                    end
                    PRBS_ERR: prbs_clear <= 1'b1;
                    SCRATCH:  scratch    <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------
    // An unknown address reads zero in simulation, so reg_rdata stays defined
    // while the register port is undriven.
    always_comb begin
        case (reg_addr)
            CTRL:     reg_rdata = {2'b00, shift, 2'b00, idle_request, long_mode};
            STATUS:   reg_rdata = {1'b0, state, prbs_sync, ref_lost, cal_fail, lock};
            BAND:     reg_rdata = {5'd0, band};
            DAC:      reg_rdata = dac;
            FD_LO:    reg_rdata = fd_low;
            FD_HI:    reg_rdata = fd_high;
            PRBS_ERR: reg_rdata = prbs_errors;
            SCRATCH:  reg_rdata = scratch;
            default:  reg_rdata = 8'h00;
        endcase
    end

endmodule

// Register block
//
// CTRL, NDIV, BAND, ICP and STATUS sit on a 3-bit address and read back
// combinationally. A CTRL write with the search-again bit set only pulses
// research, so run and manual keep their values. An N outside 20 to 32 is
// refused and sets n_err, and a write of a different valid N gives a one-cycle
// channel-change pulse. Sticky status bits are cleared by writing 1 to them,
// and a set from the sequencer wins over a clear in the same cycle.
module ctrl_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    output logic       run,
    output logic       manual,
    output logic       research,
    output logic [5:0] n,
    output logic       n_change,
    output logic [4:0] band_manual,
    output logic [5:0] icp_manual,

    input  logic [4:0] band_active,
    input  logic [5:0] icp_active,
    input  logic       locked,
    input  logic       cal_fail,
    input  logic       searching,
    input  logic       tracked_set,
    input  logic       lost_set,
    input  logic       timeout_set,
    input  logic       band_end_set
);
    localparam logic [2:0] CTRL   = 3'd0;
    localparam logic [2:0] NDIV   = 3'd1;
    localparam logic [2:0] BAND   = 3'd2;
    localparam logic [2:0] ICP    = 3'd3;
    localparam logic [2:0] STATUS = 3'd4;

    logic tracked, n_err, lost, timeout, band_end;
    logic n_valid, write_status;
    logic [5:0] n_written;

    assign n_written    = reg_wdata[5:0];
    assign n_valid      = reg_wdata[7:6] == 2'd0 && n_written >= 6'd20 && n_written <= 6'd32;
    assign write_status = reg_we && reg_addr == STATUS;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run         <= 1'b0;
            manual      <= 1'b0;
            research    <= 1'b0;
            n           <= 6'd32;
            n_change    <= 1'b0;
            band_manual <= 5'd0;
            icp_manual  <= 6'd0;
            tracked     <= 1'b0;
            n_err       <= 1'b0;
            lost        <= 1'b0;
            timeout     <= 1'b0;
            band_end    <= 1'b0;
        end else begin
            research <= reg_we && reg_addr == CTRL && reg_wdata[2];
            n_change <= 1'b0;

            if (reg_we) begin
                case (reg_addr)
                    CTRL:
                        if (!reg_wdata[2]) begin
                            run    <= reg_wdata[0];
                            manual <= reg_wdata[1];
                        end
                    NDIV:
                        if (n_valid) begin
                            n        <= n_written;
                            n_change <= n_written != n;
                        end
                    BAND: band_manual <= reg_wdata[4:0];
                    ICP:  icp_manual  <= reg_wdata[5:0];
                    default: ;
                endcase
            end

            // sticky status
            tracked  <= tracked_set  || (tracked  && !(write_status && reg_wdata[3]));
            n_err    <= (reg_we && reg_addr == NDIV && !n_valid)
                        || (n_err && !(write_status && reg_wdata[4]));
            lost     <= lost_set     || (lost     && !(write_status && reg_wdata[5]));
            timeout  <= timeout_set  || (timeout  && !(write_status && reg_wdata[6]));
            band_end <= band_end_set || (band_end && !(write_status && reg_wdata[7]));
        end
    end

    always_comb begin
        case (reg_addr)
            CTRL:    reg_rdata = {6'd0, manual, run};
            NDIV:    reg_rdata = {2'd0, n};
            BAND:    reg_rdata = {3'd0, band_active};
            ICP:     reg_rdata = {2'd0, icp_active};
            STATUS:  reg_rdata = {band_end, timeout, lost, n_err, tracked, searching, cal_fail, locked};
            default: reg_rdata = 8'd0;
        endcase
    end
endmodule

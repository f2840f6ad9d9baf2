// Register block
//
// CTRL, NDIV, BAND, ICP, STATUS, OUTCTRL and OUTSTAT sit on a 3-bit address
// and read back combinationally. A CTRL write with the search-again bit set
// only asks for research, so run and manual keep their values. An N outside
// 20 to 32 is refused and sets n_err, and a write of a different valid N gives
// a one-cycle channel-change pulse. With the output gated or doubled on
// relock (hold), a new N, a search asked for and a change of mode wait until
// go says that the output stage is ready, and asking says that one waits.
// NDIV reads the N in force. Sticky status bits are cleared by writing 1 to
// them, and a set wins over a clear in the same cycle.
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
    output logic       asking,
    output logic       search_asked,
    output logic [5:0] n,
    output logic       n_change,
    output logic [4:0] band_manual,
    output logic [5:0] icp_manual,
    output logic [4:0] out_control,

    input  logic       hold,
    input  logic       go,
    input  logic       droop_now,
    input  logic       ack_now,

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
    localparam logic [2:0] CTRL    = 3'd0;
    localparam logic [2:0] NDIV    = 3'd1;
    localparam logic [2:0] BAND    = 3'd2;
    localparam logic [2:0] ICP     = 3'd3;
    localparam logic [2:0] STATUS  = 3'd4;
    localparam logic [2:0] OUTCTRL = 3'd5;
    localparam logic [2:0] OUTSTAT = 3'd6;

    logic tracked, n_err, lost, timeout, band_end, droop_seen;
    logic n_valid, write_status, write_n, manual_written, manual_held, n_wait;
    logic [5:0] n_written, n_next;

    assign n_written    = reg_wdata[5:0];
    assign n_valid      = reg_wdata[7:6] == 2'd0 && n_written >= 6'd20 && n_written <= 6'd32;
    assign write_status = reg_we && reg_addr == STATUS;
    assign write_n      = reg_we && reg_addr == NDIV && n_valid;

    // A search asked for and a change of mode reach the sequencer once go is
    // set; without hold, go is always set and they pass in the same cycle.
    assign research = search_asked && go;
    assign manual   = go ? manual_written : manual_held;
    assign asking   = n_wait || search_asked || manual_written != manual_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run            <= 1'b0;
            manual_written <= 1'b0;
            manual_held    <= 1'b0;
            search_asked <= 1'b0;
            n           <= 6'd32;
            n_change    <= 1'b0;
            band_manual <= 5'd0;
            icp_manual  <= 6'd0;
            tracked     <= 1'b0;
            n_err       <= 1'b0;
            lost        <= 1'b0;
            timeout     <= 1'b0;
            band_end    <= 1'b0;
            out_control <= 5'b00100;
            n_wait      <= 1'b0;
            droop_seen  <= 1'b0;
        end else begin
            search_asked <= (reg_we && reg_addr == CTRL && reg_wdata[2]) || (search_asked && !go);
            manual_held    <= manual;
            n_change       <= 1'b0;

            // A held N goes out once the output stage is ready, but not under a new write.
            if (n_wait && go && !write_n) begin
                n        <= n_next;
                n_change <= 1'b1;
                n_wait   <= 1'b0;
            end

            if (reg_we) begin
                case (reg_addr)
                    CTRL:
                        if (!reg_wdata[2]) begin
                            run            <= reg_wdata[0];
                            manual_written <= reg_wdata[1];
                        end
                    NDIV:
                        if (n_valid && !hold) begin
                            n        <= n_written;
                            n_change <= n_written != n;
                            n_wait   <= 1'b0;
                        end else if (n_valid) begin
                            n_wait <= n_written != n;
                        end
                    BAND:    band_manual <= reg_wdata[4:0];
                    ICP:     icp_manual  <= reg_wdata[5:0];
                    OUTCTRL: out_control <= reg_wdata[4:0];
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
            droop_seen <= droop_now || (droop_seen && !(reg_we && reg_addr == OUTSTAT && reg_wdata[0]));
        end
    end

    // no reset: read only while n_wait is set
    always_ff @(posedge clk)
        if (write_n)
            n_next <= n_written;

    always_comb begin
        case (reg_addr)
            CTRL:    reg_rdata = {6'd0, manual_written, run};
            NDIV:    reg_rdata = {2'd0, n};
            BAND:    reg_rdata = {3'd0, band_active};
            ICP:     reg_rdata = {2'd0, icp_active};
            STATUS:  reg_rdata = {band_end, timeout, lost, n_err, tracked, searching, cal_fail, locked};
            OUTCTRL: reg_rdata = {3'd0, out_control};
            OUTSTAT: reg_rdata = {5'd0, ack_now, droop_now, droop_seen};
            default: reg_rdata = 8'd0;
        endcase
    end
endmodule

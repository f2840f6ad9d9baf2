// Pucrel control logic
//
// Everything runs on the reference except the Gray counter on fb. The
// sequencer starts the loop, runs the band search or relocks from the band
// table, and hands the locked loop to the lock detector, which also asks for
// the tracking steps. In automatic mode the pump code is the pump table's for
// the active band and N. The register block sets N, the mode and the manual
// codes. The output stage's control gates or doubles the output clock around
// every relock and holds it doubled through a droop.
module pucrel_ctrl #(
    parameter int SETTLE_CYCLES  = 11,
    parameter int PRESET_CYCLES  = 5,
    parameter int LOCK_CYCLES    = 256,
    parameter int OUTSIDE_CYCLES = 64,
    parameter int SEARCH_BOUND   = 448,
    parameter int TRIAL_BOUND    = 511
) (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       vlow,
    input  logic       vhigh,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       bias_en,
    output logic       preset,
    output logic [4:0] band,
    output logic [5:0] icp,
    output logic [3:0] p,
    output logic [1:0] s,
    output logic       locked,
    output logic       cal_fail,
    input  logic       droop,
    input  logic       out_ack,
    output logic [2:0] out_div,
    output logic       out_sel,
    output logic       out_en
);
    logic       rst_sync_n;
    logic       vlow_q, vhigh_q;
    logic [3:0] gray, edges;

    logic       run, manual, research, n_change;
    logic [5:0] n, icp_manual;
    logic [4:0] band_manual;
    logic       searching, tracked_set, lost_set, timeout_set, band_end_set;

    logic       search_start, search_abort, search_done;
    logic [4:0] search_band_next, search_result;

    logic       detect_clear, lock_ok, moved, drifted, behind;
    logic       outside_long, outside_many, outside_high;

    logic       table_valid, table_write, table_invalidate, table_step, table_step_up;
    logic [4:0] table_band, code_band;
    logic [5:0] code_icp;

    logic [4:0] out_control;
    logic       out_write, gate_next, safe_next, hold, go, quiet, asking, search_asked, settled, search_ahead;
    logic       droop_now, ack_now;

    reset_sync reset_release (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_sync_n));

    // vwin decides on the reference edge and holds for the cycle
    always_ff @(posedge ref_clk) begin
        vlow_q  <= vlow;
        vhigh_q <= vhigh;
    end

    // fb edges
    fb_counter fb_count (.fb(fb), .rst_n(rst_sync_n), .gray(gray));
    edge_sampler fb_edges (.clk(ref_clk), .gray(gray), .edges(edges));

    ctrl_regs registers (
        .clk         (ref_clk),
        .rst_n       (rst_sync_n),
        .reg_we      (reg_we),
        .reg_addr    (reg_addr),
        .reg_wdata   (reg_wdata),
        .reg_rdata   (reg_rdata),
        .run         (run),
        .manual      (manual),
        .research    (research),
        .asking      (asking),
        .search_asked(search_asked),
        .n           (n),
        .n_change    (n_change),
        .band_manual (band_manual),
        .icp_manual  (icp_manual),
        .out_control (out_control),
        .hold        (hold),
        .go          (go),
        .droop_now   (droop_now),
        .ack_now     (ack_now),
        .band_active (band),
        .icp_active  (icp),
        .locked      (locked),
        .cal_fail    (cal_fail),
        .searching   (searching),
        .tracked_set (tracked_set),
        .lost_set    (lost_set),
        .timeout_set (timeout_set),
        .band_end_set(band_end_set)
    );

    // output stage: OUTCTRL is {safe, gate, bypass, div[1:0]}
    // out_ctrl takes gate and safe as they stand after this edge, so a write
    // that turns either on stops the output at the edge where it takes effect.
    assign out_write    = reg_we && reg_addr == 3'd5;
    assign gate_next    = out_write ? reg_wdata[3] : out_control[3];
    assign safe_next    = out_write ? reg_wdata[4] : out_control[4];
    assign hold         = out_control[3] || out_control[4];
    assign go           = !hold || quiet;
    assign out_sel      = out_control[2];
    assign out_div[1:0] = out_control[1:0];

    out_ctrl output_stage (
        .clk         (ref_clk),
        .rst_n       (rst_sync_n),
        .gate        (gate_next),
        .safe        (safe_next),
        .running     (bias_en),
        .settled     (settled && !asking),
        .search_ahead(search_ahead || search_asked),
        .droop       (droop),
        .ack         (out_ack),
        .double_ratio(out_div[2]),
        .enable      (out_en),
        .quiet       (quiet),
        .droop_now   (droop_now),
        .ack_now     (ack_now)
    );

    // N = 4P + S
    assign p = n[5:2];
    assign s = n[1:0];

    band_search search (
        .clk      (ref_clk),
        .rst_n    (rst_sync_n),
        .start    (search_start),
        .abort    (search_abort),
        .edges    (edges),
        .band     (band),
        .band_next(search_band_next),
        .done     (search_done),
        .result   (search_result)
    );

    lock_detect #(
        .LOCK_CYCLES   (LOCK_CYCLES),
        .OUTSIDE_CYCLES(OUTSIDE_CYCLES)
    ) detect (
        .clk         (ref_clk),
        .clear       (detect_clear),
        .edges       (edges),
        .vlow        (vlow_q),
        .vhigh       (vhigh_q),
        .lock_ok     (lock_ok),
        .moved       (moved),
        .drifted     (drifted),
        .behind      (behind),
        .outside_long(outside_long),
        .outside_many(outside_many),
        .outside_high(outside_high)
    );

    // N = 20 to 32 differ in their low four bits, which index the table.
    band_table entries (
        .clk       (ref_clk),
        .rst_n     (rst_sync_n),
        .index     (n[3:0]),
        .read_valid(table_valid),
        .read_band (table_band),
        .write     (table_write),
        .invalidate(table_invalidate),
        .write_band(band),
        .step      (table_step),
        .step_up   (table_step_up)
    );

    pump_table codes (.band(code_band), .n(n), .icp(code_icp));

    sequencer #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .PRESET_CYCLES(PRESET_CYCLES),
        .SEARCH_BOUND (SEARCH_BOUND),
        .TRIAL_BOUND  (TRIAL_BOUND)
    ) control (
        .clk             (ref_clk),
        .rst_n           (rst_sync_n),
        .run             (run),
        .manual          (manual),
        .research        (research),
        .n_change        (n_change),
        .band_manual     (band_manual),
        .icp_manual      (icp_manual),
        .go              (go),
        .settled         (settled),
        .search_ahead    (search_ahead),
        .vlow            (vlow_q),
        .vhigh           (vhigh_q),
        .search_start    (search_start),
        .search_abort    (search_abort),
        .search_band_next(search_band_next),
        .search_done     (search_done),
        .search_result   (search_result),
        .detect_clear    (detect_clear),
        .lock_ok         (lock_ok),
        .moved           (moved),
        .drifted         (drifted),
        .behind          (behind),
        .outside_long    (outside_long),
        .outside_many    (outside_many),
        .outside_high    (outside_high),
        .table_valid     (table_valid),
        .table_band      (table_band),
        .table_write     (table_write),
        .table_invalidate(table_invalidate),
        .table_step      (table_step),
        .table_step_up   (table_step_up),
        .code_band       (code_band),
        .code_icp        (code_icp),
        .bias_en         (bias_en),
        .preset          (preset),
        .band            (band),
        .icp             (icp),
        .locked          (locked),
        .cal_fail        (cal_fail),
        .searching       (searching),
        .tracked_set     (tracked_set),
        .lost_set        (lost_set),
        .timeout_set     (timeout_set),
        .band_end_set    (band_end_set)
    );
endmodule

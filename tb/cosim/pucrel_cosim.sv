// Control logic for ngspice's d_cosim: one input and one output vector, with the boot writes of the chip
`timescale 1ps / 1fs

module pucrel_cosim (
    // {ref_clk, rst_n, fb, vlow, vhigh, manual, band_manual[4:0], icp_manual[5:0], droop, out_ack}
    input  logic [18:0] ins,
    // {bias_en, preset, band[4:0], icp[5:0], p[3:0], s[1:0], locked, cal_fail, out_div[2:0], out_sel, out_en}
    output logic [25:0] outs
);
    localparam logic [2:0] CTRL    = 3'd0;
    localparam logic [2:0] BAND    = 3'd2;
    localparam logic [2:0] ICP     = 3'd3;
    localparam logic [2:0] OUTCTRL = 3'd5;

    // OUTCTRL at boot: gate on lock, /1 from the ring
    localparam logic [7:0] OUT_BOOT = 8'h08;

    logic [18:0] live, replayed, applied;
    logic [25:0] driven, held;
    logic        replaying = 1'b0;

    logic       ref_clk, rst_n, fb, vlow, vhigh, manual, droop, out_ack;
    logic [4:0] band_manual;
    logic [5:0] icp_manual;

    logic       reg_we;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata, reg_rdata;
    logic [2:0] boot_step;

    logic       bias_en, preset, locked, cal_fail;
    logic [4:0] band;
    logic [5:0] icp;
    logic [3:0] p;
    logic [1:0] s;
    logic [2:0] out_div;
    logic       out_sel, out_en;

    logic reset_n, power_on_n = 1'b1, powered = 1'b0;

    assign live = ins;
    assign applied = replaying ? replayed : live;
    assign {ref_clk, reset_n, fb, vlow, vhigh, manual, band_manual, icp_manual, droop, out_ack} = applied;

    // ngspice's shim sets the inputs to 0 before the logic waits on them, so no reset edge is seen at
    // time zero. A reset edge of our own at 1 fs gives known outputs from the start.
    assign rst_n = powered ? reset_n : power_on_n;

    initial begin
        #0.001 power_on_n = 1'b0;
        #0.001 powered = 1'b1;
    end

    // Boot writes, one a reference cycle once the reset release has passed the synchroniser. NDIV keeps its
    // reset value, 32, so that the first write can set OUTCTRL without moving the later ones.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            boot_step <= 3'd0;
        else if (boot_step != 3'd6)
            boot_step <= boot_step + 3'd1;
    end

    always_comb begin
        reg_we    = 1'b1;
        reg_addr  = CTRL;
        reg_wdata = 8'd0;
        case (boot_step)
            3'd2: begin reg_addr = OUTCTRL; reg_wdata = OUT_BOOT; end
            3'd3: begin reg_addr = BAND; reg_wdata = {3'd0, band_manual}; end
            3'd4: begin reg_addr = ICP;  reg_wdata = {2'd0, icp_manual}; end
            3'd5: begin reg_addr = CTRL; reg_wdata = {6'd0, manual, 1'b1}; end
            default: begin reg_we = 1'b0; reg_addr = 3'd4; end
        endcase
    end

    pucrel_ctrl control (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .fb       (fb),
        .vlow     (vlow),
        .vhigh    (vhigh),
        .reg_we   (reg_we),
        .reg_addr (reg_addr),
        .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata),
        .bias_en  (bias_en),
        .preset   (preset),
        .band     (band),
        .icp      (icp),
        .p        (p),
        .s        (s),
        .locked   (locked),
        .cal_fail (cal_fail),
        .droop    (droop),
        .out_ack  (out_ack),
        .out_div  (out_div),
        .out_sel  (out_sel),
        .out_en   (out_en)
    );

    assign driven = {bias_en, preset, band, icp, p, s, locked, cal_fail, out_div, out_sel, out_en};
    assign outs = replaying ? held : driven;

    // Segmented runs: +log:FILE records every change of the inputs that the logic takes and of the outputs,
    // with its time in ps. +replay:FILE plays the inputs of the earlier segments back, one change a
    // femtosecond, while the outputs stay at +hold:HEX, the value that the last segment ended with. The
    // logic takes the deck's inputs from 100 ps on, so the deck must release rst_n before then; an edge
    // that comes earlier is taken late, at 100 ps. A replay that does not end on the held value is
    // reported, because the carried analog state would then not match the logic.
    integer log_file = 0;
    logic   logging = 1'b0;
    string  path;

    initial begin
        if ($value$plusargs("log:%s", path)) begin
            log_file = $fopen(path, "w");
            if (log_file == 0) $display("cosim error: cannot write %s", path);
        end
        logging = !$test$plusargs("replay:");
    end

    // Inputs are not logged during a replay, because the logic does not see them then.
    always @(applied)
        if (log_file != 0 && logging && !$isunknown(applied))
            $fdisplay(log_file, "i %0.3f %h", $realtime, applied);

    always @(outs)
        if (log_file != 0 && logging && !$isunknown(outs))
            $fdisplay(log_file, "o %0.3f %h", $realtime, outs);

    initial begin : replay
        integer      replay_file, count, events;
        real         when;
        logic [18:0] vector;
        string       kind;

        if ($value$plusargs("replay:%s", path)) begin
            if (!$value$plusargs("hold:%h", held)) $display("cosim error: +replay without +hold");
            replaying = 1'b1;
            replayed = '0;
            events = 0;
            #0.01;
            replay_file = $fopen(path, "r");
            if (replay_file == 0) $display("cosim error: cannot read %s", path);
            while (replay_file != 0 && !$feof(replay_file)) begin
                count = $fscanf(replay_file, "%s %f %h\n", kind, when, vector);
                if (count == 3 && kind == "i") begin
                    #0.001 replayed = vector;
                    events = events + 1;
                end else if (count != 3 && count > 0) begin
                    $display("cosim error: unreadable line %0d of %s", events + 1, path);
                end
            end
            #0.001;
            if ($realtime < 100.0) #(100.0 - $realtime);
            if (driven !== held)
                $display("cosim error: replay of %0d events ended on %h, the segment ended on %h", events, driven, held);
            else
                $display("cosim: replayed %0d events", events);
            replaying = 1'b0;
            logging = 1'b1;
        end
    end
endmodule

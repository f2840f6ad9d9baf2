// Reset test: every output bit must be known after reset and after its release
`timescale 1ps / 1ps

module reset_tb;
    parameter int SEED = 1;
    localparam int PERIOD = 4000;
    localparam int RESET_CYCLES = 8;
    localparam int RELEASED_CYCLES = 16;
    localparam int OUTPUT_BITS = 34;

    logic       ref_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       fb = 1'b0;
    logic       vlow, vhigh, reg_we, droop, out_ack;
    logic [2:0] reg_addr;
    logic [7:0] reg_wdata, reg_rdata;
    logic       bias_en, preset, locked, cal_fail;
    logic [4:0] band;
    logic [5:0] icp;
    logic [3:0] p;
    logic [1:0] s;
    logic [2:0] out_div;
    logic       out_sel, out_en;

    logic [OUTPUT_BITS-1:0] outputs, unknown;
    int                     seed = SEED;
    bit                     fb_running = 1'b1;

    pucrel_ctrl dut (.*);

    assign outputs = {out_div, out_sel, out_en, reg_rdata, bias_en, preset, band, icp, p, s, locked, cal_fail};

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    // fb toggles at random intervals around the reference period
    initial begin
        while (fb_running) begin
            #($urandom_range(2600, 1400));
            fb = ~fb;
        end
    end

    // new random inputs after every reference edge
    always @(posedge ref_clk or negedge ref_clk) begin
        #($urandom_range(900, 100));
        vlow      = 1'($urandom);
        vhigh     = 1'($urandom);
        reg_we    = 1'($urandom);
        reg_addr  = 3'($urandom);
        reg_wdata = 8'($urandom);
        droop     = 1'($urandom);
        out_ack   = 1'($urandom);
    end

    // Note every output bit that is X or Z, with reg_rdata read at every address.
    task automatic sample();
        logic [2:0] held_addr;
        held_addr = reg_addr;
        for (int address = 0; address < 8; address++) begin
            reg_addr = 3'(address);
            #1;
            for (int i = 0; i < OUTPUT_BITS; i++)
                if ($isunknown(outputs[i]))
                    unknown[i] = 1'b1;
        end
        reg_addr = held_addr;
    endtask

    function automatic string bit_name(int i);
        if (i >= 31) return $sformatf("out_div[%0d]", i - 31);
        if (i == 30) return "out_sel";
        if (i == 29) return "out_en";
        if (i >= 21) return $sformatf("reg_rdata[%0d]", i - 21);
        if (i == 20) return "bias_en";
        if (i == 19) return "preset";
        if (i >= 14) return $sformatf("band[%0d]", i - 14);
        if (i >= 8)  return $sformatf("icp[%0d]", i - 8);
        if (i >= 4)  return $sformatf("p[%0d]", i - 4);
        if (i >= 2)  return $sformatf("s[%0d]", i - 2);
        if (i == 1)  return "locked";
        return "cal_fail";
    endfunction

    initial begin
        void'($urandom(seed));
        unknown   = '0;
        vlow      = 1'b0;
        vhigh     = 1'b0;
        reg_we    = 1'b0;
        reg_addr  = 3'd0;
        reg_wdata = 8'd0;
        droop     = 1'b0;
        out_ack   = 1'b0;

        // assert at a random point of the first cycle
        #($urandom_range(PERIOD - 1, 1));
        rst_n = 1'b0;
        repeat (RESET_CYCLES) begin
            @(negedge ref_clk);
            sample();
        end

        // release away from the reference edge, then keep checking
        @(posedge ref_clk);
        #($urandom_range(PERIOD - 200, 200));
        rst_n = 1'b1;
        repeat (RELEASED_CYCLES) begin
            @(negedge ref_clk);
            sample();
        end

        for (int i = OUTPUT_BITS - 1; i >= 0; i--)
            if (unknown[i])
                $display("unknown after reset: %s", bit_name(i));
        $display("reset_unknowns = %0d", $countones(unknown));
        fb_running = 1'b0;
        $finish;
    end
endmodule

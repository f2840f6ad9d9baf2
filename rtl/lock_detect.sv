// Lock and loss-of-lock detector
//
// We accumulate fb edges minus reference edges and report lock once the
// difference has stayed within one count of its anchor for LOCK_CYCLES cycles
// with vctrl inside the window. A move of two counts re-anchors the
// difference and pulses moved, which is a loss of lock once locked. Since the
// last clear, drifted flags a move of two and outside_many flags
// OUTSIDE_CYCLES cycles outside the window on either side, while outside_long
// pulses after OUTSIDE_CYCLES cycles in a row outside. The sequencer clears
// the detector on entry to every state that reads it, so nothing here needs a
// reset.
module lock_detect #(
    parameter int LOCK_CYCLES    = 256,
    parameter int OUTSIDE_CYCLES = 64
) (
    input  logic       clk,
    input  logic       clear,
    input  logic [3:0] edges,
    input  logic       vlow,
    input  logic       vhigh,
    output logic       lock_ok,
    output logic       moved,
    output logic       drifted,
    output logic       behind,
    output logic       outside_long,
    output logic       outside_many,
    output logic       outside_high
);
    localparam int STABLE_BITS  = $clog2(LOCK_CYCLES + 1);
    localparam int OUTSIDE_BITS = $clog2(OUTSIDE_CYCLES + 1);

    // The difference is taken from its anchor, so a move of two re-anchors it
    // at zero. It moves by -1 to 14 a cycle from within one count of zero, so
    // five bits hold it, and the first move since the clear is also the drift.
    logic [4:0]              difference, difference_next;
    logic                    near_anchor, in_window;
    logic [STABLE_BITS-1:0]  stable;
    logic [OUTSIDE_BITS-1:0] outside, outside_total;

    assign difference_next = difference + {1'b0, edges} - 5'd1;
    assign near_anchor     = difference_next == 5'd0 || difference_next == 5'd1 || difference_next == 5'h1f;
    assign in_window       = !vlow && !vhigh;

    // edge difference; behind is its sign, kept through the cycle of a move
    always_ff @(posedge clk) begin
        difference <= clear || !near_anchor ? 5'd0 : difference_next;
        moved      <= !clear && !near_anchor;
        drifted    <= !clear && (drifted || !near_anchor);
        behind     <= !clear && difference_next[4];
    end

    // cycles in lock
    always_ff @(posedge clk) begin
        if (clear || !near_anchor || !in_window)
            stable <= '0;
        else if (stable != STABLE_BITS'(LOCK_CYCLES))
            stable <= stable + 1'b1;
        lock_ok <= !clear && near_anchor && in_window && stable >= STABLE_BITS'(LOCK_CYCLES - 1);
    end

    // vctrl outside the window
    always_ff @(posedge clk) begin
        if (clear || in_window || outside == OUTSIDE_BITS'(OUTSIDE_CYCLES - 1))
            outside <= '0;
        else
            outside <= outside + 1'b1;
        outside_long <= !clear && !in_window && outside == OUTSIDE_BITS'(OUTSIDE_CYCLES - 1);
        if (!in_window)
            outside_high <= vhigh;

        // A failing band can swing from one side to the other through the
        // window, which restarts the run count, so the total is kept too.
        if (clear)
            outside_total <= '0;
        else if (!in_window && outside_total != OUTSIDE_BITS'(OUTSIDE_CYCLES))
            outside_total <= outside_total + 1'b1;
    end

    assign outside_many = outside_total == OUTSIDE_BITS'(OUTSIDE_CYCLES);
endmodule

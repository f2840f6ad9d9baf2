// Output stage control
//
// We drive outdiv's doubling request and clkmux's enable from the reference.
// With gate on, the output stops whenever the loop is not settled in lock.
// With safe on, it stops until the first lock and through every search, and
// otherwise runs at twice its ratio while out of lock. quiet tells the
// sequencer and the register block that the protection asked for is in
// force, so that N, the band or the pump code may change. A droop doubles the
// ratio on outdiv's own pin, and we hold the doubling until DROOP_HOLD cycles
// after the synchronised droop falls.
module out_ctrl #(
    // clkmux takes en through two flops on falling edges of its own clock and
    // stops only after a whole high phase, so three of its periods at most.
    // The slowest side is the ring at /16 (5 GHz / 16, 3.2 ns) or the
    // reference in bypass (4 ns): 12 ns. Six reference cycles (24 ns) cover
    // that twice over.
    parameter int GATE_CYCLES = 6,
    parameter int DROOP_HOLD  = 16
) (
    input  logic clk,
    input  logic rst_n,
    input  logic gate,
    input  logic safe,
    input  logic running,
    input  logic settled,
    input  logic search_ahead,
    input  logic droop,
    input  logic ack,
    output logic double_ratio,
    output logic enable,
    output logic quiet,
    output logic droop_now,
    output logic ack_now
);
    localparam int GATE_BITS = $clog2(GATE_CYCLES + 1);
    localparam int HOLD_BITS = $clog2(DROOP_HOLD);

    logic                 droop_meta, ack_meta;
    logic [GATE_BITS-1:0] stopped;
    logic [HOLD_BITS-1:0] hold;
    logic [1:0]           age;
    logic                 first_lock, first_lock_d, search_gate, search_gate_d;
    logic                 enable_d, double_ratio_d, acked, gated;

    // two-flop synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            droop_meta <= 1'b0;
            droop_now  <= 1'b0;
            ack_meta   <= 1'b0;
            ack_now    <= 1'b0;
        end else begin
            droop_meta <= droop;
            droop_now  <= droop_meta;
            ack_meta   <= ack;
            ack_now    <= ack_meta;
        end
    end

    assign first_lock_d  = running && (first_lock || settled);
    assign search_gate_d = running && safe && (search_ahead || (search_gate && !settled));

    assign enable_d = !(gate && !settled) && !(safe && (!first_lock_d || search_gate_d));
    assign double_ratio_d = droop_now || hold != '0 || (safe && first_lock && !settled);

    // An ack counts only from the third cycle of a request, when the
    // synchroniser holds a sample taken after outdiv saw it. Before that a
    // high ack can be left from an earlier doubling.
    assign acked = double_ratio && age == 2'd3 && ack_now;
    assign gated = !enable && stopped == GATE_BITS'(GATE_CYCLES);
    assign quiet = gated || (safe && !gate && !search_gate && acked);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable  <= 1'b0;
            double_ratio  <= 1'b0;
            stopped <= '0;
            hold    <= '0;
        end else begin
            enable <= enable_d;
            double_ratio <= double_ratio_d;
            if (enable)
                stopped <= '0;
            else if (stopped != GATE_BITS'(GATE_CYCLES))
                stopped <= stopped + 1'b1;
            if (droop_now)
                hold <= HOLD_BITS'(DROOP_HOLD - 1);
            else if (hold != '0)
                hold <= hold - 1'b1;
        end
    end

    // Cleared while the loop is off, which it is in reset, so no reset
    always_ff @(posedge clk) begin
        first_lock  <= first_lock_d;
        search_gate <= search_gate_d;
        age         <= !double_ratio ? 2'd0 : age == 2'd3 ? age : age + 2'd1;
    end
endmodule

// fb edges seen in each reference cycle
//
// The fb Gray counter is sampled on every reference edge through two flops.
// Only one bit of a Gray code changes per fb edge, so a sample taken while
// the counter moves is either the old or the new value. The edge count of a
// cycle is the difference of two successive samples, which needs no
// handshake, and a stopped fb reads zero.
module edge_sampler (
    input  logic       clk,
    input  logic [3:0] gray,
    output logic [3:0] edges
);
    logic [3:0] meta, synced, previous, binary;

    // No reset: the counter is held at zero through reset, and the search and
    // the detector start only after the start state's 11 cycles.
    always_ff @(posedge clk) begin
        meta     <= gray;
        synced   <= meta;
        previous <= binary;
    end

    // Gray to binary
    assign binary = {synced[3], ^synced[3:2], ^synced[3:1], ^synced[3:0]};

    assign edges = binary - previous;
endmodule

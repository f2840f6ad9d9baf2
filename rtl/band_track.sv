// Band tracking in lock
//
// A request comes when vctrl has stayed outside the window for the detector's
// count. vctrl railed high means the band is too slow (UP raises vctrl and
// Kvco is positive), so the band steps up, and a low vctrl steps it down. A
// second request within SPACING cycles of a step is reported as too_soon
// instead, which the sequencer takes as a loss of lock.
module band_track #(
    parameter int SPACING = 250
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       request,
    input  logic       high,
    input  logic [4:0] band,
    output logic       step,
    output logic       step_up,
    output logic       too_soon
);
    localparam int SINCE_BITS = $clog2(SPACING + 1);

    logic                  stepped;
    logic [SINCE_BITS-1:0] since;
    logic                  recent, at_end;

    assign recent   = stepped && since < SINCE_BITS'(SPACING);
    assign at_end   = high ? band == 5'd31 : band == 5'd0;
    assign too_soon = request && recent;
    assign step     = request && !recent && !at_end;
    assign step_up  = high;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stepped <= 1'b0;
            since   <= '0;
        end else if (clear) begin
            stepped <= 1'b0;
            since   <= '0;
        end else if (step) begin
            stepped <= 1'b1;
            since   <= '0;
        end else if (since != SINCE_BITS'(SPACING)) begin
            since <= since + 1'b1;
        end
    end
endmodule

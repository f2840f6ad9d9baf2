// Binary band search with vctrl held at vmid
//
// Each trial sets a band, waits WAIT cycles and counts fb edges over a window
// of W reference cycles, so a band on target reads W. Band 0 sets the floor,
// then bits 4 to 1 are decided by successive approximation at W = COARSE: a
// trial is too fast when its count exceeds W, or when it falls below the
// count of the highest band already found too slow (bands are monotonic, so a
// lower count means the prescaler is over range and a stopped fb reads zero).
// Bit 0 compares b and b + 1 at W = FINE and keeps the count nearer W. The
// sequencer follows band_next, so the band it drives is the search's own.
module band_search #(
    parameter int WAIT   = 2,
    parameter int COARSE = 32,
    parameter int FINE   = 128
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic [3:0] edges,
    input  logic [4:0] band,
    output logic [4:0] band_next,
    output logic       done,
    output logic [4:0] result
);
    typedef enum logic [2:0] {IDLE, FLOOR, SAR, LOWER, UPPER} step_t;

    // Counts saturate at 255. Every decision compares with COARSE or FINE, so
    // a saturated count still reads too fast or farther from the target. The
    // kept count is the highest slow band's during bits 4 to 1 and band b's
    // during bit 0.
    step_t      step, step_next;
    logic [4:0] sar, sar_next;
    logic [2:0] bit_index, bit_index_next;
    logic [7:0] cycle, cycle_next;
    logic [7:0] count, count_next, total;
    logic [7:0] kept, kept_next;
    logic [8:0] sum, pair;
    logic [7:0] window;
    logic       last, too_fast, keep_upper;

    assign window = (step == LOWER || step == UPPER) ? 8'(FINE) : 8'(COARSE);
    assign last   = cycle == 8'(WAIT) + window - 8'd1;
    assign sum    = {1'b0, count} + {5'd0, edges};
    assign total  = sum[8] ? 8'hff : sum[7:0];

    assign too_fast = total > 8'(COARSE) || total < kept;

    // When b + 1 counts more than b, it is nearer the target exactly when the
    // two counts add up to less than twice the target.
    assign pair       = {1'b0, total} + {1'b0, kept};
    assign keep_upper = total > kept && pair < 9'(2 * FINE);

    // The result does not depend on start, so done never loops back through
    // the sequencer into start.
    assign done   = step == UPPER && last;
    assign result = keep_upper ? band : band - 5'd1;

    always_comb begin
        step_next        = step;
        band_next        = band;
        sar_next         = sar;
        bit_index_next   = bit_index;
        kept_next        = kept;
        cycle_next       = step == IDLE ? 8'd0 : cycle + 8'd1;
        count_next       = step != IDLE && cycle >= 8'(WAIT) ? total : 8'd0;

        if (abort) begin
            step_next = IDLE;
        end else if (start) begin
            step_next  = FLOOR;
            band_next  = 5'd0;
            sar_next   = 5'd0;
            cycle_next = 8'd0;
            count_next = 8'd0;
        end else if (step != IDLE && last) begin
            cycle_next = 8'd0;
            count_next = 8'd0;
            case (step)
                FLOOR: begin
                    kept_next       = total;
                    step_next       = SAR;
                    bit_index_next  = 3'd4;
                    band_next       = 5'b10000;
                end
                SAR: begin
                    if (!too_fast) begin
                        sar_next        = band;
                        kept_next       = total;
                    end
                    if (bit_index == 3'd1) begin
                        step_next = LOWER;
                        band_next = too_fast ? sar : band;
                    end else begin
                        bit_index_next = bit_index - 3'd1;
                        band_next      = (too_fast ? sar : band) | (5'd1 << (bit_index - 3'd1));
                    end
                end
                LOWER: begin
                    kept_next = total;
                    step_next = UPPER;
                    band_next = band + 5'd1;
                end
                UPPER: begin
                    band_next = result;
                    step_next = IDLE;
                end
                default: step_next = IDLE;
            endcase
        end
    end

    // Only the step has a reset: every other field is written at the start or
    // at the end of a window before it is read.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            step <= IDLE;
        else
            step <= step_next;
    end

    always_ff @(posedge clk) begin
        sar         <= sar_next;
        bit_index   <= bit_index_next;
        cycle       <= cycle_next;
        count       <= count_next;
        kept        <= kept_next;
    end
endmodule

// Band table, one entry per channel
//
// Each entry holds a valid bit and the absolute band that last locked the
// channel, at index N mod 16 (N = 20 to 32 fills 0 and 4 to 15). An entry is
// written on lock and invalidated when its own trial fails. A tracking step
// moves every band by one in the same cycle, saturating at 0 and 31, so no
// entry is ever read half moved. Bands behind a clear valid bit move too,
// which is harmless because a band is written whenever its valid bit is set.
module band_table (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] index,
    output logic       read_valid,
    output logic [4:0] read_band,
    input  logic       write,
    input  logic       invalidate,
    input  logic [4:0] write_band,
    input  logic       step,
    input  logic       step_up
);
    logic [15:0]      valid;
    logic [15:0][4:0] bands;

    for (genvar i = 0; i < 16; i++) begin : entry
        if (i == 0 || i >= 4) begin : used
            logic [4:0] band, flip;
            logic [5:0] carry;
            logic       held, chosen;

            // A bit flips when every bit below it already reads the step's
            // direction; all five reading it is the end, where the band holds.
            assign chosen   = index == 4'(i);
            assign carry[0] = 1'b1;
            for (genvar k = 0; k < 5; k++) begin : ripple
                assign carry[k + 1] = carry[k] && band[k] == step_up;
            end
            assign flip = carry[4:0] & {5{step && !carry[5]}};

            always_ff @(posedge clk or negedge rst_n) begin
                if (!rst_n)
                    held <= 1'b0;
                else if (chosen && (write || invalidate))
                    held <= write;
            end

            always_ff @(posedge clk) begin
                if (chosen && write)
                    band <= write_band;
                else
                    band <= band ^ flip;
            end

            assign valid[i] = held;
            assign bands[i] = band;
        end else begin : unused
            assign valid[i] = 1'b0;
            assign bands[i] = 5'd0;
        end
    end

    assign read_valid = valid[index];
    assign read_band  = bands[index];
endmodule

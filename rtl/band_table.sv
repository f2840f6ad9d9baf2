// Band table, one entry per channel
//
// Each entry holds a valid bit, the band and the pump code that locked the
// channel N = 20 + index. An entry is written on lock. A band-tracking step
// walks all 13 entries, one a cycle, moving every valid band by the same step
// and reloading its pump code from the pump table, so an entry written cold
// still relocks hot.
module band_table (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] read_index,
    output logic       read_valid,
    output logic [4:0] read_band,
    output logic [5:0] read_icp,
    input  logic       write,
    input  logic [3:0] write_index,
    input  logic [4:0] write_band,
    input  logic [5:0] write_icp,
    input  logic       step,
    input  logic       step_up
);
    localparam int ENTRIES = 13;

    logic       valid [ENTRIES];
    logic [4:0] band  [ENTRIES];
    logic [5:0] icp   [ENTRIES];

    logic       walking, walk_up;
    logic [3:0] walk_index;
    logic [4:0] walk_band, moved_band;
    logic [5:0] moved_icp;
    logic       in_range;

    assign in_range   = read_index < 4'(ENTRIES);
    assign read_valid = in_range && valid[read_index];
    assign read_band  = in_range ? band[read_index] : 5'd0;
    assign read_icp   = in_range ? icp[read_index] : 6'd0;

    // band moved by one step, held at the ends
    assign walk_band  = band[walk_index];
    assign moved_band = walk_up ? (walk_band == 5'd31 ? walk_band : walk_band + 5'd1)
                                : (walk_band == 5'd0  ? walk_band : walk_band - 5'd1);

    pump_table walk_codes (
        .band(moved_band),
        .n   (6'd20 + {2'd0, walk_index}),
        .icp (moved_icp)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            walking    <= 1'b0;
            walk_up    <= 1'b0;
            walk_index <= 4'd0;
            for (int i = 0; i < ENTRIES; i++) begin
                valid[i] <= 1'b0;
                band[i]  <= 5'd0;
                icp[i]   <= 6'd0;
            end
        end else begin
            // walk after a tracking step
            if (step) begin
                walking    <= 1'b1;
                walk_up    <= step_up;
                walk_index <= 4'd0;
            end else if (walking) begin
                if (valid[walk_index]) begin
                    band[walk_index] <= moved_band;
                    icp[walk_index]  <= moved_icp;
                end
                if (walk_index == 4'(ENTRIES - 1))
                    walking <= 1'b0;
                else
                    walk_index <= walk_index + 4'd1;
            end

            // a write on lock takes precedence over the walk
            if (write && write_index < 4'(ENTRIES)) begin
                valid[write_index] <= 1'b1;
                band[write_index]  <= write_band;
                icp[write_index]   <= write_icp;
            end
        end
    end
endmodule

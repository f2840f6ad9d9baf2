// Free-running Gray counter on the divider output
module fb_counter (
    input  logic       fb,
    input  logic       rst_n,
    output logic [3:0] gray
);
    logic       fb_rst_n;
    logic [3:0] count;

    // The release is retimed onto fb, so a stopped fb keeps the counter at zero.
    reset_sync release_on_fb (.clk(fb), .rst_n(rst_n), .rst_sync_n(fb_rst_n));

    always_ff @(posedge fb or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            count <= 4'd0;
            gray  <= 4'd0;
        end else begin
            count <= count + 4'd1;
            gray  <= (count + 4'd1) ^ ((count + 4'd1) >> 1);
        end
    end
endmodule

// RAKTO loop reset control

module rakto_ctrl (
    input  logic \ref ,
    input  logic en,
    input  logic bias_ready,
    input  logic tap0_clk,
    input  logic tap5_n,
    output logic lf_rst
);

    logic       run;
    logic       period_ok;
    logic       sync_clear_n;
    logic [3:0] sync;

    assign run = en & bias_ready;

    // Sample tap 5 on tap 0. tap5_n comes from a feedback buffer with crossed inputs, so it
    // rises with a falling tap 5, like tap0_clk with a rising tap 0, and the buffer's duty
    // cycle cannot move the sample into the flop's setup window. A stopped line gives no
    // tap0_clk edge, so the flop is set with run low.
    always_ff @(posedge tap0_clk or negedge run) begin
        if (!run)
            period_ok <= 1'b1;
        else
            period_ok <= tap5_n;
    end

    // Release lf_rst through four REF flops
    assign sync_clear_n = run & period_ok;

    always_ff @(posedge \ref  or negedge sync_clear_n) begin
        if (!sync_clear_n)
            sync <= 4'b0000;
        else
            sync <= {sync[2:0], 1'b1};
    end

    // Gate with the clear as well, so lf_rst is 1 even before the flops settle
    assign lf_rst = ~(sync[3] & sync_clear_n);

endmodule

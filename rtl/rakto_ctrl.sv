// RAKTO loop reset control

module rakto_ctrl (
    input  logic \ref ,
    input  logic en,
    input  logic bias_ready,
    input  logic tap0_clk,
    input  logic tap5,
    output logic lf_rst
);

    logic       run;
    logic       wrong_period;
    logic       sync_clear_n;
    logic [3:0] sync;

    assign run = en & bias_ready;

    // Sample tap 5 on tap 0. It is cleared with run low, because a stopped line
    // gives no tap0_clk edge and would otherwise hold lf_rst forever.
    always_ff @(posedge tap0_clk or negedge run) begin
        if (!run)
            wrong_period <= 1'b0;
        else
            wrong_period <= tap5;
    end

    // Release lf_rst through four REF flops
    assign sync_clear_n = run & ~wrong_period;

    always_ff @(posedge \ref  or negedge sync_clear_n) begin
        if (!sync_clear_n)
            sync <= 4'b0000;
        else
            sync <= {sync[2:0], 1'b1};
    end

    // Gate with the clear as well, so lf_rst is 1 even before the flops settle
    assign lf_rst = ~(sync[3] & sync_clear_n);

endmodule

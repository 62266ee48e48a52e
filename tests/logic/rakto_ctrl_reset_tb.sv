// Power-up reset test of rakto_ctrl

`timescale 1ps/1ps

module rakto_ctrl_reset_tb;

    localparam int REF_PERIOD = 1250;

    logic ref_clk = 1'b0;
    logic en = 1'b1;
    logic bias_ready = 1'b0;
    logic tap0_clk = 1'b0;
    logic tap5_n = 1'b1;
    logic lf_rst;

    int unknowns = 0;
    int samples = 0;
    int released_at = -1;

    rakto_ctrl dut (
        .\ref (ref_clk),
        .en(en),
        .bias_ready(bias_ready),
        .tap0_clk(tap0_clk),
        .tap5_n(tap5_n),
        .lf_rst(lf_rst)
    );

    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    // Sample lf_rst every 50 ps; it must be 1 until the release
    initial begin
        forever begin
            #50;
            samples++;
            if ($isunknown(lf_rst)) begin
                unknowns++;
                if (unknowns <= 10)
                    $display("rakto_ctrl_reset_tb: lf_rst = %b at %0t ps", lf_rst, $time);
            end
        end
    end

    // Start the line and the bias late, as after a supply ramp
    initial begin
        $display("rakto_ctrl_reset_tb: EN high from time zero, bias_ready low");
        #20000;
        if (lf_rst !== 1'b1) begin
            unknowns++;
            $display("rakto_ctrl_reset_tb: lf_rst = %b before bias_ready", lf_rst);
        end
        bias_ready = 1'b1;
        fork
            forever #(REF_PERIOD / 2) tap0_clk = ~tap0_clk;
        join_none
        wait (lf_rst === 1'b0);
        released_at = $time;
        $display("rakto_ctrl_reset_tb: lf_rst released at %0t ps, %0d REF periods after bias_ready",
                 released_at, (released_at - 20000) / REF_PERIOD);
        #10000;
        if (lf_rst !== 1'b0) begin
            unknowns++;
            $display("rakto_ctrl_reset_tb: lf_rst = %b after release", lf_rst);
        end
        $display("rakto_ctrl_reset_tb: %0d samples", samples);
        $display("RESULT reset_unknowns %0d", unknowns);
        $finish;
    end

    // Fail a run that never releases
    initial begin
        #100000;
        $display("rakto_ctrl_reset_tb: lf_rst never released");
        $display("RESULT reset_unknowns %0d", unknowns + 1);
        $finish;
    end

endmodule

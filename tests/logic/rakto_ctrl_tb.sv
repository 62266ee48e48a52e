// Randomised testbench of rakto_ctrl

`timescale 1ps/1ps

module rakto_ctrl_tb;

    localparam int REF_PERIOD = 1250;
    localparam int CYCLES = 20000;

    logic ref_clk = 1'b0;
    logic en = 1'b0;
    logic bias_ready = 1'b0;
    logic tap0_clk = 1'b0;
    logic tap5_n = 1'b1;
    logic lf_rst;

    int failures = 0;
    int checks = 0;
    int releases = 0;
    int wrong_events = 0;

    rakto_ctrl dut (
        .\ref (ref_clk),
        .en(en),
        .bias_ready(bias_ready),
        .tap0_clk(tap0_clk),
        .tap5_n(tap5_n),
        .lf_rst(lf_rst)
    );

    // Reference model: count REF edges since the last clear
    int  model_count = 0;
    logic model_wrong = 1'b0;
    logic model_rst;

    always @(posedge tap0_clk or negedge en or negedge bias_ready) begin
        if (!(en && bias_ready))
            model_wrong <= 1'b0;
        else if (tap0_clk)
            model_wrong <= ~tap5_n;
    end

    always @(posedge ref_clk or negedge en or negedge bias_ready or posedge model_wrong) begin
        if (!(en && bias_ready) || model_wrong)
            model_count <= 0;
        else if (ref_clk && model_count < 4)
            model_count <= model_count + 1;
    end

    assign model_rst = !(en && bias_ready) || model_wrong || (model_count < 4);

    // Compare the output away from every edge
    task automatic check(string where);
        checks++;
        if (lf_rst !== model_rst) begin
            failures++;
            if (failures <= 10)
                $display("rakto_ctrl_tb: mismatch at %0t ps (%s): lf_rst = %b, model %b",
                         $time, where, lf_rst, model_rst);
        end
    endtask

    // Run REF at 800 MHz
    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    // Run the line output with its own phase while biased
    initial begin
        #300;
        forever begin
            #(REF_PERIOD / 2);
            tap0_clk = (en && bias_ready) ? ~tap0_clk : 1'b0;
        end
    end

    always @(negedge ref_clk) begin
        #20 check("REF low");
    end

    always @(posedge ref_clk) begin
        #20 check("REF high");
    end

    always @(negedge lf_rst) releases++;

    // Drive random enables and wrong-period events
    initial begin
        $display("rakto_ctrl_tb: %0d REF cycles of random stimulus", CYCLES);
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge ref_clk);
            #(100 + $urandom_range(0, 400));
            case ($urandom_range(0, 99))
                0, 1:  en = ~en;
                2, 3:  bias_ready = ~bias_ready;
                4:     begin tap5_n = 1'b0; wrong_events++; end
                default: tap5_n = 1'b1;
            endcase
            #20 check("input change");
            if (cycle % 5000 == 0)
                $display("rakto_ctrl_tb: cycle %0d, %0d checks, %0d failures", cycle, checks, failures);
        end
        $display("rakto_ctrl_tb: %0d checks, %0d releases, %0d wrong-period events",
                 checks, releases, wrong_events);
        $display("RESULT failures %0d", failures);
        $finish;
    end

endmodule

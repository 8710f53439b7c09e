// Sequencer count testbench

`timescale 1ns / 1ps

module sequencer_count_tb;

    localparam real PERIOD = 976.5625;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic bias_en, rst, boost, cmp_clk, valid;
    real enable_time;
    integer edges = 0;
    integer rst_clocks = -1;

    sequencer dut (
        .clk(clk), .en(en), .bias_en(bias_en), .rst(rst),
        .boost(boost), .cmp_clk(cmp_clk), .valid(valid)
    );

    // clock as the SPICE benches drive it, crossing mid-supply 0.5 ns after each period starts
    always begin
        #0.5 clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 2 - 0.5);
    end

    // raise en at the deck's time, once the flops have been reset by a clock
    initial begin
        if (!$value$plusargs("ten=%f", enable_time)) begin
            $display("error: no +ten given");
            $finish;
        end
        #(enable_time);
        if (rst !== 1'b1 || valid !== 1'b0 || bias_en !== 1'b0) begin
            $display("error: outputs not in reset before en (rst %b valid %b bias_en %b)", rst, valid, bias_en);
            $finish;
        end
        en = 1'b1;
    end

    // count rising edges from en
    always @(posedge clk)
        if (en) edges = edges + 1;

    always @(negedge rst)
        if (en && rst_clocks < 0) rst_clocks = edges;

    always @(posedge valid) begin
        $display("rst_clocks = %0d", rst_clocks);
        $display("valid_clocks = %0d", edges);
        $finish;
    end

    initial begin
        #100000;
        $display("error: valid never rose");
        $finish;
    end

endmodule

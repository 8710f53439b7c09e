// Sequencer reset test on the synthesised netlist

`timescale 1ns / 1ps

// One power-up of the netlist, with the clock low, high or running as en is first driven low
module seq_reset_run #(parameter integer START = 0);

    localparam integer LOW = 0;
    localparam integer HIGH = 1;
    localparam integer RUNNING = 2;
    localparam real PERIOD = 976.5625;
    localparam real SPACING = 25.0;
    localparam integer HELD_SAMPLES = 40;
    localparam integer RUNNING_CLOCKS = 8;
    localparam integer WAKE_CLOCKS = 22;

    logic clk;
    logic en;
    wire bias_en, rst, boost, cmp_clk, valid;

    string phase = "";
    string start_name;
    integer phase_samples = 0;
    integer phase_unknown = 0;
    integer samples = 0;
    integer unknown_outputs = 0;
    integer valid_clocks = -1;
    integer edges = 0;
    bit done = 1'b0;
    bit broken = 1'b0;

    sequencer dut (
        .clk(clk), .en(en), .bias_en(bias_en), .rst(rst),
        .boost(boost), .cmp_clk(cmp_clk), .valid(valid)
    );

    // count rising edges from en to valid
    always @(posedge clk) if (en === 1'b1) edges++;
    always @(posedge en) edges = 0;
    always @(posedge valid) if (valid_clocks < 0) valid_clocks = edges;

    task automatic judge(input string name, input logic value);
        if (value !== 1'b0 && value !== 1'b1) begin
            unknown_outputs++;
            phase_unknown++;
            $display("UNKNOWN [power-up with the clock %s, %s] at %0.3f us: %s is %b",
                     start_name, phase, $realtime / 1000.0, name, value);
        end
    endtask

    task automatic sample;
        samples++;
        phase_samples++;
        judge("bias_en", bias_en);
        judge("rst", rst);
        judge("boost", boost);
        judge("cmp_clk", cmp_clk);
        judge("valid", valid);
    endtask

    task automatic begin_phase(input string name);
        phase = name;
        phase_samples = 0;
        phase_unknown = 0;
    endtask

    task automatic end_phase;
        $display("power-up with the clock %s, %s: %0d samples, %0d unknown outputs",
                 start_name, phase, phase_samples, phase_unknown);
    endtask

    task automatic hold_clock(input logic level);
        clk = level;
        #(2.0);
        sample();
        repeat (HELD_SAMPLES) begin
            #(SPACING);
            sample();
        end
    endtask

    // four samples a clock, just after each edge and in the middle of each half
    task automatic run_clocks(input integer count);
        repeat (count) begin
            clk = 1'b1;
            #(2.0);
            sample();
            #(PERIOD / 4 - 2.0);
            sample();
            #(PERIOD / 4);
            clk = 1'b0;
            #(2.0);
            sample();
            #(PERIOD / 4 - 2.0);
            sample();
            #(PERIOD / 4);
        end
    endtask

    initial begin
        start_name = START == HIGH ? "high" : START == RUNNING ? "running" : "low";

        // power up with the inputs and every flop unknown
        #(10.0);
        if (!$isunknown(bias_en) || !$isunknown(rst) || !$isunknown(boost) || !$isunknown(cmp_clk)
            || !$isunknown(valid)) begin
            $display("error: an output of the run with the clock %s is known before en is driven, so its flops did not power up unknown", start_name);
            broken = 1'b1;
        end

        // drive en low with the clock in its starting state
        begin_phase("en driven low");
        en = 1'b0;
        if (START == RUNNING) run_clocks(RUNNING_CLOCKS);
        else hold_clock(START == HIGH);
        end_phase();

        // hold en low with the clock low, high, running and stopped
        begin_phase("en low, clock low");
        hold_clock(1'b0);
        end_phase();

        begin_phase("en low, clock high");
        hold_clock(1'b1);
        end_phase();

        begin_phase("en low, clock running");
        clk = 1'b0;
        #(PERIOD / 2);
        run_clocks(RUNNING_CLOCKS);
        end_phase();

        begin_phase("en low, clock stopped high");
        hold_clock(1'b1);
        end_phase();

        begin_phase("en low, clock stopped low");
        hold_clock(1'b0);
        end_phase();

        // wake up once, then power down with the clock running and with it stopped high
        begin_phase("en high, clock running");
        #(PERIOD / 4);
        en = 1'b1;
        #(2.0);
        sample();
        run_clocks(WAKE_CLOCKS);
        end_phase();
        if (valid_clocks < 0) begin
            $display("error: valid never rose in the run with the clock %s, so its netlist did not leave reset", start_name);
            broken = 1'b1;
        end else begin
            $display("power-up with the clock %s: valid rose %0d clocks after en", start_name, valid_clocks);
        end

        begin_phase("en falling, clock running");
        en = 1'b0;
        #(2.0);
        sample();
        run_clocks(RUNNING_CLOCKS);
        end_phase();

        begin_phase("en falling, clock stopped high");
        en = 1'b1;
        run_clocks(WAKE_CLOCKS);
        clk = 1'b1;
        #(PERIOD / 4);
        en = 1'b0;
        #(2.0);
        sample();
        hold_clock(1'b1);
        end_phase();

        done = 1'b1;
    end

endmodule

module seq_reset;

    seq_reset_run #(.START(0)) clock_low ();
    seq_reset_run #(.START(1)) clock_high ();
    seq_reset_run #(.START(2)) clock_running ();

    // add up the three runs once all have finished
    initial begin
        wait (clock_low.done && clock_high.done && clock_running.done);
        if (clock_low.broken || clock_high.broken || clock_running.broken) begin
            $display("error: the reset test could not run as planned");
            $finish;
        end
        $display("samples = %0d", clock_low.samples + clock_high.samples + clock_running.samples);
        $display("unknown_outputs = %0d",
                 clock_low.unknown_outputs + clock_high.unknown_outputs + clock_running.unknown_outputs);
        $finish;
    end

endmodule

// DECANT model stream testbench

`timescale 1ns / 1fs

module decant_model_tb;

    localparam real PERIOD = 976.5625;
    localparam real PI = 3.14159265358979323846;

    real    vin;
    logic   clk;
    logic   bias_en;
    logic   rst;
    logic   clock_gate;
    logic   cmp_clk;
    logic   range_high;
    logic   valid;
    logic   dout;
    integer edges;
    integer written;
    integer clocks;
    integer handle;
    real    amplitude;
    real    frequency;
    real    offset;
    real    phase;
    string  stream_path;

    decant_model model (
        .vin       (vin),
        .bias_en   (bias_en),
        .rst       (rst),
        .cmp_clk   (cmp_clk),
        .range_high(range_high),
        .dout      (dout)
    );

    // read the run settings
    initial begin
        integer range_setting;
        if (!$value$plusargs("stream=%s", stream_path))
            $fatal(1, "decant_model_tb: no +stream=PATH given");
        if (!$value$plusargs("clocks=%d", clocks) || clocks < 1)
            $fatal(1, "decant_model_tb: no +clocks=N given");
        amplitude = 0;
        frequency = 0;
        offset = 0;
        phase = 0;
        range_setting = 0;
        void'($value$plusargs("amplitude_v=%f", amplitude));
        void'($value$plusargs("frequency_hz=%f", frequency));
        void'($value$plusargs("offset_v=%f", offset));
        void'($value$plusargs("phase_rad=%f", phase));
        void'($value$plusargs("range_high=%d", range_setting));
        range_high = (range_setting != 0);
        handle = $fopen(stream_path, "w");
        if (handle == 0)
            $fatal(1, "decant_model_tb: cannot write %s", stream_path);
        $display("decant_model_tb: %0d clocks after valid, %g V at %g Hz on %g V, range %0s",
                 clocks, amplitude, frequency, offset, range_high ? "high" : "low");

        // drive the input every step of the model
        vin = offset;
        if (amplitude != 0)
            forever begin
                #(PERIOD / 32);
                vin = offset + amplitude * $sin(2.0 * PI * frequency * $realtime * 1e-9 + phase);
            end
    end

    // clock with rising edges at whole periods
    initial begin
        clk = 0;
        forever begin
            #(PERIOD / 2) clk = 1;
            #(PERIOD / 2) clk = 0;
        end
    end

    // wake-up as the sequencer orders it
    // Bias is on from the start; rst falls at the eighth rising edge, cmp_clk runs from the
    // ninth, and valid rises at the sixteenth, so the first sample is the eighth decision.
    initial begin
        bias_en = 1;
        rst = 1;
        valid = 0;
        edges = 0;
    end

    always @(posedge clk) begin
        edges <= edges + 1;
        if (edges + 1 == 8)
            rst <= 0;
        if (edges + 1 == 16)
            valid <= 1;
    end

    always @(clk or rst)
        if (!clk)
            clock_gate = !rst;

    assign cmp_clk = clk && clock_gate;

    // write dout at each falling edge after valid
    initial written = 0;

    always @(negedge clk)
        if (valid) begin
            $fwrite(handle, "%0d\n", dout);
            written = written + 1;
            if (written == clocks) begin
                $fclose(handle);
                $display("decant_model_tb: wrote %0d samples to %s", written, stream_path);
                $finish;
            end
        end

endmodule

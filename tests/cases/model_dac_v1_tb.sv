// DECANT model DAC transition harness

`timescale 1ns / 1fs

module model_dac_v1_tb;

    localparam real PERIOD = 976.5625;

    real    vin;
    logic   bias_en;
    logic   rst;
    logic   clk;
    logic   cmp_clk;
    logic   range_high;
    logic   dout;
    logic   state_before;
    real    v1_before;
    real    switch_delay;
    integer transitions;
    integer wanted;
    integer handle;
    string  log_path;

    decant_model model (
        .vin       (vin),
        .bias_en   (bias_en),
        .rst       (rst),
        .cmp_clk   (cmp_clk),
        .range_high(range_high),
        .dout      (dout)
    );

    // read the run settings and release reset
    initial begin
        real offset;
        integer range_setting;
        if (!$value$plusargs("log=%s", log_path))
            $fatal(1, "model_dac_v1_tb: no +log=PATH given");
        if (!$value$plusargs("transitions=%d", wanted) || wanted < 1)
            $fatal(1, "model_dac_v1_tb: no +transitions=N given");
        if (!$value$plusargs("switch_ns=%f", switch_delay) || !(switch_delay > 0))
            $fatal(1, "model_dac_v1_tb: no +switch_ns=T given");
        offset = 0;
        range_setting = 0;
        void'($value$plusargs("offset_v=%f", offset));
        void'($value$plusargs("range_high=%d", range_setting));
        handle = $fopen(log_path, "w");
        if (handle == 0)
            $fatal(1, "model_dac_v1_tb: cannot write %s", log_path);
        vin = offset;
        range_high = (range_setting != 0);
        bias_en = 1;
        rst = 1;
        clk = 0;
        transitions = 0;
        #(4 * PERIOD + PERIOD / 4) rst = 0;
    end

    always #(PERIOD / 2) clk = !clk;
    assign cmp_clk = clk && !rst;

    // v1 a femtosecond either side of the switching instant
    // The model's v1 is only brought up to date by advance(), so it is called here first.
    always @(posedge cmp_clk) begin
        #(switch_delay - 1e-6);
        model.advance();
        v1_before = model.v1;
        state_before = model.dac_state;
        #2e-6;
        if (model.dac_state !== state_before) begin
            $fwrite(handle, "transition %0d %.15e %.15e\n", model.dac_state, v1_before, model.v1);
            transitions++;
            if (transitions == wanted) begin
                $fclose(handle);
                $finish;
            end
        end
    end

endmodule

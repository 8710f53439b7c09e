// DECANT model quantizer timing harness

`timescale 1ns / 1fs

module model_timing_tb;

    localparam real PERIOD = 976.5625;
    localparam integer PROBES = 12;

    real    vin;
    logic   bias_en;
    logic   rst;
    logic   clk;
    logic   cmp_clk;
    logic   range_high;
    logic   dout;
    logic   held;
    real    t_edge;
    real    t_change;
    real    trip_at_edge;
    real    v2_at_edge;
    real    overdrive_at_edge;
    logic   decision_at_edge;
    integer clocks;
    integer count;
    integer handle;
    string  log_path;
    real    probe [0:PROBES-1];

    decant_model model (
        .vin       (vin),
        .bias_en   (bias_en),
        .rst       (rst),
        .cmp_clk   (cmp_clk),
        .range_high(range_high),
        .dout      (dout)
    );

    // write the switching times at fixed overdrives, then run the loop
    initial begin
        real offset;
        integer index;
        if (!$value$plusargs("log=%s", log_path))
            $fatal(1, "model_timing_tb: no +log=PATH given");
        if (!$value$plusargs("clocks=%d", clocks) || clocks < 1)
            $fatal(1, "model_timing_tb: no +clocks=N given");
        offset = 0;
        void'($value$plusargs("offset_v=%f", offset));
        handle = $fopen(log_path, "w");
        if (handle == 0)
            $fatal(1, "model_timing_tb: cannot write %s", log_path);
        vin = offset;
        range_high = 0;
        bias_en = 1;
        rst = 1;
        clk = 0;
        count = 0;
        held = 0;
        t_change = -1;

        // probe the table function once the parameters are read
        probe = '{0.5, 0.1, 0.05, 0.01, 0.003, 0.001, 0.0005, 0.0001, 3e-5, 1e-6, 1e-9, 0.0};
        #1;
        for (index = 0; index < PROBES; index++)
            $fwrite(handle, "point %.9e %.9e %.9e\n", probe[index],
                    model.switching_time(probe[index], 1'b1), model.switching_time(probe[index], 1'b0));

        // release reset on the fourth clock, as far from an edge as can be
        #(4 * PERIOD - 1 + PERIOD / 4) rst = 0;
    end

    // clock from time zero; cmp_clk runs while rst is low
    always #(PERIOD / 2) clk = !clk;
    assign cmp_clk = clk && !rst;

    // what the model decided at each edge, read just after it
    always @(posedge cmp_clk) begin
        t_edge = $realtime;
        t_change = -1;
        #0.001;
        trip_at_edge = model.trip_point;
        v2_at_edge = model.v2;
        overdrive_at_edge = model.overdrive;
        decision_at_edge = model.decision;
    end

    always @(dout)
        t_change = $realtime;

    // one line a clock: held bit, decision, trip, v2, overdrive, dout, DAC state, delay
    always @(negedge clk)
        if (!rst && t_edge > 0) begin
            $fwrite(handle, "clock %0d %0d %.9e %.9e %.9e %0d %0d %.6f\n", held, decision_at_edge,
                    trip_at_edge, v2_at_edge, overdrive_at_edge, dout, model.dac_state,
                    (t_change >= t_edge) ? t_change - t_edge : -1.0);
            held = dout;
            count++;
            if (count == clocks) begin
                $fclose(handle);
                $finish;
            end
        end

endmodule

// Sequencer self-checking testbench

`timescale 1ns / 1ps

module seq_bench;

    localparam real PERIOD = 976.5625;
    localparam real UNIT = 1.0;              // kit cells' UNIT_DELAY
    localparam real SETTLE = 3.0;            // longest cell chain is one unit; two spare
    localparam real EDGE_MARGIN = 2.0;       // en changes no closer than this to a clk edge
    localparam real STOP_TIME = 5000.0;
    localparam integer SEED = 1024;

    // clock of each event after en rises, from the RTL's structure
    // Two synchroniser flops, then the count starts; rst_q falls as the count reaches 8 and
    // count[4] raises valid at 16. The clock gate's latch opens while clk is low, so the first
    // cmp_clk pulse comes one clock after rst falls.
    localparam integer SYNC_STAGES = 2;
    localparam integer RST_COUNT = 8;
    localparam integer VALID_COUNT = 16;
    localparam integer BOOST_CLOCKS = 2;
    localparam integer BIAS_EDGE = SYNC_STAGES;
    localparam integer BOOST_FALL_EDGE = BIAS_EDGE + BOOST_CLOCKS;
    localparam integer RST_EDGE = SYNC_STAGES + RST_COUNT;
    localparam integer CMP_EDGE = RST_EDGE + 1;
    localparam integer VALID_EDGE = SYNC_STAGES + VALID_COUNT;

    // sinc2 mean
    localparam integer BOXCAR = 64;
    localparam integer TAPS = 2 * BOXCAR - 1;
    localparam real MEAN_LIMIT = 0.01;

    // event indices of one wake-up
    localparam integer BIAS_RISE = 0;
    localparam integer BOOST_RISE = 1;
    localparam integer BOOST_FALL = 2;
    localparam integer RST_FALL = 3;
    localparam integer CMP_RISE = 4;
    localparam integer VALID_RISE = 5;
    localparam integer EVENTS = 6;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic range_high = 1'b0;
    real vin = 0.0;
    wire bias_en, rst, boost, cmp_clk, valid, dout;

    bit clock_running = 1'b1;
    real next_toggle = PERIOD / 2;
    real last_clk_rise = -1.0e9;
    real last_stimulus = -1.0e9;
    real enable_time = 0.0;
    real count_start = 0.0;
    integer edges = 0;

    integer seed = SEED;
    string group = "";
    integer group_checks = 0;
    integer group_failures = 0;
    integer checks = 0;
    integer failures = 0;

    integer event_edge [EVENTS];
    real event_time [EVENTS];
    string event_name [EVENTS];
    integer expected_edge [EVENTS];
    bit woke;

    sequencer dut (
        .clk(clk), .en(en), .bias_en(bias_en), .rst(rst),
        .boost(boost), .cmp_clk(cmp_clk), .valid(valid)
    );

    decant_model model (
        .vin(vin), .bias_en(bias_en), .rst(rst), .cmp_clk(cmp_clk),
        .range_high(range_high), .dout(dout)
    );

    // run clk, holding its level while clock_running is clear
    always begin
        next_toggle = $realtime + PERIOD / 2;
        #(PERIOD / 2);
        if (clock_running) clk = !clk;
    end

    // count rising edges since en rose, as the reference
    always @(posedge clk) begin
        last_clk_rise = $realtime;
        if (en === 1'b1) edges = edges + 1;
    end

    always @(clk or en) last_stimulus = $realtime;

    // record the first of each event after en rises
    always @(posedge en) begin
        enable_time = $realtime;
        count_start = $realtime;
        edges = 0;
        for (int i = 0; i < EVENTS; i++) event_edge[i] = -1;
    end

    always @(posedge bias_en) note_event(BIAS_RISE);
    always @(posedge boost) note_event(BOOST_RISE);
    always @(negedge boost) note_event(BOOST_FALL);
    always @(negedge rst) note_event(RST_FALL);
    always @(posedge cmp_clk) note_event(CMP_RISE);
    always @(posedge valid) note_event(VALID_RISE);

    always @(posedge bias_en or posedge boost or negedge rst or posedge cmp_clk or posedge valid)
        woke = 1'b1;

    // judge every wake-up when en falls
    always @(negedge en) judge_wakeup(edges);

    // compare the outputs with the reference once they have settled after each stimulus
    always @(clk or en)
        fork
            begin
                #(SETTLE);
                if ($realtime - last_stimulus >= SETTLE - 0.001) compare_outputs("settled");
            end
        join_none

    // allow an output to move only within SETTLE of a stimulus
    always @(bias_en or rst or boost or cmp_clk or valid)
        check($realtime - last_stimulus <= SETTLE,
              $sformatf("an output moved %0.3f ns after the last clk or en change", $realtime - last_stimulus));

    initial begin
        event_name[BIAS_RISE] = "bias_en rising";
        event_name[BOOST_RISE] = "boost rising";
        event_name[BOOST_FALL] = "boost falling";
        event_name[RST_FALL] = "rst falling";
        event_name[CMP_RISE] = "first cmp_clk edge";
        event_name[VALID_RISE] = "valid rising";
        expected_edge[BIAS_RISE] = BIAS_EDGE;
        expected_edge[BOOST_RISE] = BIAS_EDGE;
        expected_edge[BOOST_FALL] = BOOST_FALL_EDGE;
        expected_edge[RST_FALL] = RST_EDGE;
        expected_edge[CMP_RISE] = CMP_EDGE;
        expected_edge[VALID_RISE] = VALID_EDGE;
        for (int i = 0; i < EVENTS; i++) event_edge[i] = -1;
    end

    task automatic check(input bit condition, input string message);
        checks++;
        group_checks++;
        if (!condition) begin
            failures++;
            group_failures++;
            $display("FAIL [%s] at %0.3f us: %s", group, $realtime / 1000.0, message);
        end
    endtask

    task automatic begin_group(input string name);
        group = name;
        group_checks = 0;
        group_failures = 0;
        $display("group %s: start at %0.3f us", name, $realtime / 1000.0);
    endtask

    task automatic end_group;
        $display("group %s: %0d checks, %0d failed", group, group_checks, group_failures);
    endtask

    function automatic logic [4:0] reference_outputs;
        logic on;
        on = en === 1'b1;
        reference_outputs = {
            on && edges >= BIAS_EDGE,
            !(on && edges >= RST_EDGE),
            on && edges >= BIAS_EDGE && edges < BOOST_FALL_EDGE,
            on && edges >= CMP_EDGE && clk === 1'b1,
            on && edges >= VALID_EDGE
        };
    endfunction

    function automatic string output_text(input logic [4:0] values);
        return $sformatf("bias_en %b rst %b boost %b cmp_clk %b valid %b",
                         values[4], values[3], values[2], values[1], values[0]);
    endfunction

    task automatic compare_outputs(input string when);
        logic [4:0] actual, expected;
        actual = {bias_en, rst, boost, cmp_clk, valid};
        expected = reference_outputs();
        check(actual === expected,
              $sformatf("%s: %s, expected %s (%0d clocks after en)", when,
                        output_text(actual), output_text(expected), edges));
    endtask

    task automatic check_power_down(input string when);
        check({bias_en, rst, boost, cmp_clk, valid} === 5'b01000,
              $sformatf("%s: %s, expected power-down", when,
                        output_text({bias_en, rst, boost, cmp_clk, valid})));
    endtask

    task automatic note_event(input integer index);
        if (en === 1'b1 && event_edge[index] < 0) begin
            event_edge[index] = edges;
            event_time[index] = $realtime;
        end
    endtask

    // each event must come within SETTLE of its clock edge, and in the window of clocks after en
    // that the edge implies; an event whose edge was not reached must not have come at all
    task automatic judge_wakeup(input integer reached);
        real after;
        for (int i = 0; i < EVENTS; i++) begin
            if (reached < expected_edge[i]) begin
                check(event_edge[i] < 0,
                      $sformatf("%s came at clock %0d, before its clock %0d", event_name[i],
                                event_edge[i], expected_edge[i]));
            end else begin
                after = (event_time[i] - count_start) / PERIOD;
                check(event_edge[i] == expected_edge[i],
                      $sformatf("%s at clock %0d after en, expected clock %0d", event_name[i],
                                event_edge[i], expected_edge[i]));
                check(event_edge[i] >= 0 && after > expected_edge[i] - 1
                      && after <= expected_edge[i] + SETTLE / PERIOD,
                      $sformatf("%s %0.3f clocks after en, expected %0d to %0d", event_name[i],
                                after, expected_edge[i] - 1, expected_edge[i]));
            end
        end
    endtask

    // wait a time that ends at least EDGE_MARGIN from any clk edge
    task automatic wait_clear(input real delay);
        real target, phase;
        target = $realtime + delay;
        phase = target - next_toggle;
        phase = phase - $floor(phase / (PERIOD / 2)) * (PERIOD / 2);
        if (phase < EDGE_MARGIN) target = target + EDGE_MARGIN - phase;
        else if (phase > PERIOD / 2 - EDGE_MARGIN) target = target + PERIOD / 2 - phase + EDGE_MARGIN;
        #(target - $realtime);
    endtask

    function automatic real random_time(input real low, input real high);
        // picosecond steps from the fixed seed
        random_time = low + $dist_uniform(seed, 0, $rtoi((high - low) * 1000.0)) / 1000.0;
    endfunction

    task automatic raise_en;
        en = 1'b1;
    endtask

    task automatic drop_en(input string when);
        en = 1'b0;
        #(UNIT + 0.001);
        check_power_down($sformatf("%s, one unit delay after en fell", when));
    endtask

    task automatic wait_edges(input integer count);
        repeat (count) @(posedge clk);
    endtask

    task automatic print_wakeup(input real offset);
        for (int i = 0; i < EVENTS; i++)
            if (event_edge[i] >= 0)
                $display("  en %0.1f ns after an edge: %s at clock %0d, %0.3f us after en",
                         offset, event_name[i], event_edge[i], (event_time[i] - enable_time) / 1000.0);
    endtask

    // wake up with en at a given time after a rising edge, and power down after valid
    task automatic wakeup_at(input real offset);
        @(posedge clk);
        #(offset);
        raise_en();
        wait_edges(VALID_EDGE + 2);
        #(PERIOD / 4);
        print_wakeup(offset);
        drop_en($sformatf("en %0.1f ns after an edge", offset));
        wait_edges(2);
    endtask

    // drop en at seeded random times over the whole sequence and after valid
    task automatic random_power_down(input integer trials);
        real hold;
        integer after_valid;
        after_valid = 0;
        for (int trial = 0; trial < trials; trial++) begin
            wait_clear(random_time(2.0, 3.0 * PERIOD));
            raise_en();
            hold = random_time(0.0, 30.0 * PERIOD);
            wait_clear(hold);
            if (valid === 1'b1) after_valid++;
            drop_en($sformatf("trial %0d, en high for %0.3f clocks", trial, ($realtime - enable_time) / PERIOD));
        end
        $display("  %0d of %0d trials dropped en after valid", after_valid, trials);
    endtask

    // en high for less than a clock, repeatedly, then a full wake-up
    task automatic high_pulses(input integer pulses);
        woke = 1'b0;
        for (int pulse = 0; pulse < pulses; pulse++) begin
            wait_clear(random_time(2.0, 2.0 * PERIOD));
            raise_en();
            wait_clear(random_time(2.0, PERIOD - 3.0 * EDGE_MARGIN));
            drop_en($sformatf("high pulse %0d of %0.1f ns", pulse, $realtime - enable_time));
        end
        check(!woke, "an output left power-down during en pulses shorter than a clock");
        wait_clear(PERIOD / 3);
        raise_en();
        wait_edges(VALID_EDGE + 2);
        wait_clear(PERIOD / 4);
        drop_en("full wake-up after the high pulses");
    endtask

    // en low for less than a clock at random points of the sequence; each rise starts again
    task automatic low_pulses(input integer pulses);
        real width;
        wait_clear(PERIOD / 3);
        raise_en();
        for (int pulse = 0; pulse < pulses; pulse++) begin
            wait_clear(random_time(0.0, 24.0 * PERIOD));
            width = random_time(2.0, PERIOD - 3.0 * EDGE_MARGIN);
            drop_en($sformatf("low pulse %0d of %0.1f ns, %0.3f clocks after en", pulse, width,
                              ($realtime - enable_time) / PERIOD));
            wait_clear(width - UNIT);
            raise_en();
        end
        wait_edges(VALID_EDGE + 2);
        wait_clear(PERIOD / 4);
        drop_en("full wake-up after the low pulses");
    endtask

    // stop clk high or low after some clocks, then drop en while it is stopped
    task automatic stopped_clock(input bit stop_high, input integer clocks);
        string when;
        when = $sformatf("clock stopped %s after %0d clocks", stop_high ? "high" : "low", clocks);
        wait_clear(PERIOD / 3);
        raise_en();
        wait_edges(clocks);
        if (!stop_high) @(negedge clk);
        #(PERIOD / 8);
        clock_running = 1'b0;
        #(STOP_TIME);
        compare_outputs($sformatf("%s, %0.0f ns later", when, STOP_TIME));
        drop_en(when);
        #(STOP_TIME);
        check_power_down($sformatf("%s, %0.0f ns after en fell", when, STOP_TIME));
        clock_running = 1'b1;
        wait_edges(3);
        #(SETTLE);
        check_power_down($sformatf("%s, clock restarted with en low", when));
    endtask

    // raise en while clk is stopped; the sequence counts from the restart
    task automatic enable_while_stopped(input bit stop_high);
        string when;
        when = $sformatf("en raised with the clock stopped %s", stop_high ? "high" : "low");
        if (stop_high) @(posedge clk);
        else @(negedge clk);
        #(PERIOD / 8);
        clock_running = 1'b0;
        #(PERIOD);
        raise_en();
        #(STOP_TIME);
        compare_outputs(when);
        check_power_down(when);
        // time the sequence from the restart, which is where its clocks begin
        clock_running = 1'b1;
        count_start = $realtime;
        wait_edges(VALID_EDGE + 2);
        wait_clear(PERIOD / 4);
        drop_en($sformatf("%s, after valid", when));
    endtask

    // sinc2 mean of the stream over the TAPS falling edges from valid
    task automatic zero_input_mean(input bit high);
        real mean, weight;
        integer unknown, ones;
        range_high = high;
        vin = 0.0;
        wait_clear(PERIOD / 3);
        raise_en();
        wait_edges(VALID_EDGE);
        #(SETTLE);
        check(valid === 1'b1, $sformatf("range_high %0d: valid low at clock %0d, no mean taken", high, VALID_EDGE));
        if (valid === 1'b1) begin
            mean = 0.0;
            unknown = 0;
            ones = 0;
            for (int k = 0; k < TAPS; k++) begin
                @(negedge clk);
                weight = (k < BOXCAR ? k + 1 : TAPS - k) / real'(BOXCAR * BOXCAR);
                if (dout === 1'b1) ones++;
                if (dout === 1'b1) mean = mean + weight;
                else if (dout === 1'b0) mean = mean - weight;
                else unknown++;
            end
            $display("  range_high %0d: sinc2 mean %0.6f over %0d clocks from valid, %0d ones", high, mean, TAPS, ones);
            check(unknown == 0, $sformatf("range_high %0d: dout unknown at %0d of %0d samples", high, unknown, TAPS));
            check(mean >= -MEAN_LIMIT && mean <= MEAN_LIMIT,
                  $sformatf("range_high %0d: zero-input mean %0.6f outside +-%0.2f", high, mean, MEAN_LIMIT));
        end
        wait_clear(PERIOD / 5);
        drop_en($sformatf("range_high %0d, after the mean", high));
        range_high = 1'b0;
        wait_edges(2);
    endtask

    initial begin
        real offsets [10];
        integer stops [6];

        offsets[0] = 0.5;
        offsets[1] = 6.4;
        offsets[2] = 23.4;
        offsets[3] = 117.0;
        offsets[4] = 300.0;
        offsets[5] = 486.0;
        offsets[6] = 491.0;
        offsets[7] = 700.0;
        offsets[8] = 846.5;
        offsets[9] = 975.0;
        stops[0] = 1;
        stops[1] = BIAS_EDGE + 1;
        stops[2] = RST_EDGE - 1;
        stops[3] = CMP_EDGE;
        stops[4] = CMP_EDGE + 3;
        stops[5] = VALID_EDGE + 2;

        // start in power-down
        begin_group("power-down at start");
        #(PERIOD * 2.3);
        check_power_down("en low from the start");
        end_group();

        begin_group("wake-up order and counts");
        foreach (offsets[i]) wakeup_at(offsets[i]);
        end_group();

        begin_group("en falling at random times");
        random_power_down(200);
        end_group();

        begin_group("en high for less than a clock");
        high_pulses(40);
        end_group();

        begin_group("en low for less than a clock");
        low_pulses(30);
        end_group();

        begin_group("clock stopped");
        foreach (stops[i]) begin
            stopped_clock(1'b1, stops[i]);
            stopped_clock(1'b0, stops[i]);
        end
        enable_while_stopped(1'b1);
        enable_while_stopped(1'b0);
        end_group();

        begin_group("zero-input mean after valid");
        zero_input_mean(1'b0);
        zero_input_mean(1'b1);
        end_group();

        $display("seq_bench: %0d checks in all", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // stop a bench that runs far past its plan
    initial begin
        #(PERIOD * 20000);
        $display("error: seq_bench still running after 20000 clocks");
        $finish;
    end

endmodule

// DECANT real-number model

`timescale 1ns / 1fs

module decant_model (
    input  real  vin,        // differential input, volts (inp - inn)
    input  logic bias_en,
    input  logic rst,
    input  logic cmp_clk,
    input  logic range_high,
    output logic dout
);

    localparam real PI = 3.14159265358979323846;
    localparam real SECOND = 1e9;
    localparam integer MAX_PARAMETERS = 64;
    localparam integer MAX_TABLE = 2048;
    localparam integer FLICKER_POLES = 9;
    localparam integer TIMING_POINTS = 4;

    // parameters as read
    string  parameter_name  [0:MAX_PARAMETERS-1];
    string  parameter_text  [0:MAX_PARAMETERS-1];
    integer parameter_count;
    string  parameter_folder;

    real clock_period;
    real step;
    real c1;
    real i_dac_level [0:1];
    real int1_leak [0:1];
    real int2_rate [0:1];
    real int2_leak [0:1];
    real int2_zero [0:1];
    real quantizer_offset;
    real quantizer_hysteresis;
    real quantizer_hold;
    real dac_pulse_even [0:1];
    real dac_pulse_odd [0:1];
    real dac_v1_even [0:1];
    real dac_v1_even_cube [0:1];
    real dac_v1_odd_square [0:1];
    real dac_v1_odd_fourth [0:1];
    real noise_white;
    real noise_flicker;
    real dac_white [0:1];
    real dac_flicker [0:1];
    real dac_band;

    // i_od against v_id, one uniform table per range
    real    table_current [0:1][0:MAX_TABLE-1];
    real    table_start [0:1];
    real    table_spacing [0:1];
    integer table_size [0:1];

    // switching time against overdrive, one column per direction (0 down, 1 up)
    real timing_overdrive [0:TIMING_POINTS-1];
    real timing_time [0:1][0:TIMING_POINTS-1];

    // loop state
    real    v1;
    real    x2;
    real    v2;
    real    vin_held;
    real    noise_now;
    real    dac_error;
    logic   dac_state;
    logic   decision;
    real    trip_point;
    real    overdrive;
    real    switch_delay;
    real    t_state;
    integer range_index;

    // noise state
    logic [63:0] prng;
    logic        spare_ready;
    real         spare;
    real         flicker_state [0:FLICKER_POLES-1];
    real         flicker_decay [0:FLICKER_POLES-1];
    real         flicker_drive [0:FLICKER_POLES-1];
    real         dac_flicker_state [0:FLICKER_POLES-1];
    real         dac_lowpass [0:3];
    real         lowpass_b0, lowpass_b1, lowpass_b2, lowpass_a1, lowpass_a2;
    integer      tick_count;
    logic        noisy;

    // read the parameter file
    function automatic string folder_of(input string path);
        integer index;
        for (index = path.len() - 1; index >= 0; index--)
            if (path[index] == "/")
                return path.substr(0, index);
        return "";
    endfunction

    task automatic read_parameters(input string path);
        integer handle, fields, number;
        string line, name, equals, text, extra;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "decant_model: cannot open parameter file %s", path);
        parameter_folder = folder_of(path);
        parameter_count = 0;
        number = 0;
        while ($fgets(line, handle)) begin
            number++;
            fields = $sscanf({line, " ;"}, "%s %s %s %s", name, equals, text, extra);
            if (name == ";" || name.substr(0, 0) == "#")
                continue;
            if (fields != 4 || equals != "=" || extra != ";")
                $fatal(1, "decant_model: %s:%0d: not a 'name = value' line: %s", path, number, line);
            if (parameter_count == MAX_PARAMETERS)
                $fatal(1, "decant_model: %s: more than %0d parameters", path, MAX_PARAMETERS);
            parameter_name[parameter_count] = name;
            parameter_text[parameter_count] = text;
            parameter_count++;
        end
        $fclose(handle);
        if (parameter_count == 0)
            $fatal(1, "decant_model: %s holds no parameters", path);
        $display("decant_model: read %0d parameters from %s", parameter_count, path);
    endtask

    function automatic string text_of(input string name);
        integer index;
        for (index = 0; index < parameter_count; index++)
            if (parameter_name[index] == name)
                return parameter_text[index];
        $fatal(1, "decant_model: parameter %s is missing", name);
        return "";
    endfunction

    function automatic real number_of(input string name);
        string text, extra;
        real value;
        text = text_of(name);
        if ($sscanf({text, " ;"}, "%f %s", value, extra) != 2 || extra != ";" || value != value)
            $fatal(1, "decant_model: parameter %s = %s is not a number", name, text);
        return value;
    endfunction

    function automatic real positive(input string name);
        real value;
        value = number_of(name);
        if (!(value > 0))
            $fatal(1, "decant_model: parameter %s = %g must be positive", name, value);
        return value;
    endfunction

    function automatic real not_negative(input string name);
        real value;
        value = number_of(name);
        if (value < 0)
            $fatal(1, "decant_model: parameter %s = %g must not be negative", name, value);
        return value;
    endfunction

    // read one gm table: v_id and i_od per line, uniform in v_id
    task automatic read_table(input string name, input integer range);
        integer handle, fields, number, count;
        string path, line, extra, first_word;
        real voltage, current, first, spacing;
        path = {parameter_folder, text_of(name)};
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "decant_model: cannot open table %s (%s)", path, name);
        count = 0;
        number = 0;
        while ($fgets(line, handle)) begin
            number++;
            if ($sscanf({line, " ;"}, "%s", first_word) != 1 || first_word == ";"
                || first_word.substr(0, 0) == "#")
                continue;
            fields = $sscanf({line, " ;"}, "%f %f %s", voltage, current, extra);
            if (fields != 3 || extra != ";" || voltage != voltage || current != current)
                $fatal(1, "decant_model: %s:%0d: expected 'v_id i_od': %s", path, number, line);
            if (count == MAX_TABLE)
                $fatal(1, "decant_model: %s: more than %0d rows", path, MAX_TABLE);
            if (count == 0)
                first = voltage;
            if (count == 1)
                spacing = voltage - first;
            if (count >= 1 && !(spacing > 0))
                $fatal(1, "decant_model: %s: v_id does not rise", path);
            if (count >= 1 && (voltage - first - count * spacing > 1e-3 * spacing
                               || first + count * spacing - voltage > 1e-3 * spacing))
                $fatal(1, "decant_model: %s:%0d: v_id is not on a uniform grid", path, number);
            table_current[range][count] = current;
            count++;
        end
        $fclose(handle);
        if (count < 3)
            $fatal(1, "decant_model: %s holds %0d rows, too few for a table", path, count);
        table_start[range] = first;
        table_spacing[range] = spacing;
        table_size[range] = count;
        $display("decant_model: %s: %0d rows from %.4f to %.4f V", name, count, first,
                 first + (count - 1) * spacing);
    endtask

    // i_od(v_id), interpolated, extended by the end slopes
    function real table_lookup(input real voltage, input integer range);
        real position, fraction;
        integer index;
        position = (voltage - table_start[range]) / table_spacing[range];
        index = $rtoi(position < 0 ? 0 : position);
        if (index > table_size[range] - 2)
            index = table_size[range] - 2;
        fraction = position - index;
        return table_current[range][index]
             + fraction * (table_current[range][index + 1] - table_current[range][index]);
    endfunction

    // read the switching-time table: overdrive, time up, time down, one decade a row
    task automatic read_timing(input string name);
        integer handle, fields, number, count;
        string path, line, extra, first_word;
        real voltage, time_up, time_down, expected;
        path = {parameter_folder, text_of(name)};
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "decant_model: cannot open table %s (%s)", path, name);
        count = 0;
        number = 0;
        while ($fgets(line, handle)) begin
            number++;
            if ($sscanf({line, " ;"}, "%s", first_word) != 1 || first_word == ";"
                || first_word.substr(0, 0) == "#")
                continue;
            fields = $sscanf({line, " ;"}, "%f %f %f %s", voltage, time_up, time_down, extra);
            if (fields != 4 || extra != ";" || voltage != voltage || time_up != time_up
                || time_down != time_down)
                $fatal(1, "decant_model: %s:%0d: expected 'overdrive t_up t_down': %s", path, number, line);
            if (count == TIMING_POINTS)
                $fatal(1, "decant_model: %s: more than %0d overdrives", path, TIMING_POINTS);
            expected = 0.1 / 10.0 ** count;
            if (voltage > expected * (1 + 1e-6) || voltage < expected * (1 - 1e-6))
                $fatal(1, "decant_model: %s:%0d: overdrive %g V where %g V belongs", path, number,
                       voltage, expected);
            if (time_up < 0 || time_down < 0)
                $fatal(1, "decant_model: %s:%0d: negative switching time", path, number);
            timing_overdrive[count] = voltage;
            timing_time[1][count] = time_up;
            timing_time[0][count] = time_down;
            count++;
        end
        $fclose(handle);
        if (count != TIMING_POINTS)
            $fatal(1, "decant_model: %s holds %0d overdrives, not %0d", path, count, TIMING_POINTS);
        $display("decant_model: %s: up %.3f to %.3f ns, down %.3f to %.3f ns", name,
                 1e9 * timing_time[1][0], 1e9 * timing_time[1][TIMING_POINTS-1],
                 1e9 * timing_time[0][0], 1e9 * timing_time[0][TIMING_POINTS-1]);
    endtask

    // switching time of a decision, linear in log overdrive between the decades
    // Above 100 mV the time is held, and below 0.1 mV it grows at the last decade's slope.
    // A falling slope is not extended, and a zero overdrive never resolves.
    function real switching_time(input real drive, input logic up);
        integer index;
        real position, fraction, slope;
        if (drive >= timing_overdrive[0])
            return timing_time[up][0];
        if (!(drive > 0))
            return clock_period;
        position = $log10(timing_overdrive[0] / drive);
        index = $rtoi(position);
        if (index >= TIMING_POINTS - 1) begin
            slope = timing_time[up][TIMING_POINTS-1] - timing_time[up][TIMING_POINTS-2];
            if (slope < 0)
                slope = 0;
            return timing_time[up][TIMING_POINTS-1] + slope * (position - (TIMING_POINTS - 1));
        end
        fraction = position - index;
        return timing_time[up][index] + fraction * (timing_time[up][index + 1] - timing_time[up][index]);
    endfunction

    // uniform and Gaussian samples from xorshift64 and Box-Muller
    function real uniform();
        prng ^= prng << 13;
        prng ^= prng >> 7;
        prng ^= prng << 17;
        return (real'(prng >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function real gaussian();
        real radius, angle;
        if (spare_ready) begin
            spare_ready = 0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        spare = radius * $sin(angle);
        spare_ready = 1;
        return radius * $cos(angle);
    endfunction

    // set up the noise shapes
    // Flicker is a sum of equal Ornstein-Uhlenbeck processes with poles two per decade from
    // 10 Hz, which gives a 1/f density within about 0.5 dB between 30 Hz and 30 kHz.
    task automatic set_up_noise();
        integer pole;
        real corner, spacing_log, k, norm;
        spacing_log = $ln(10.0) / 2.0;
        for (pole = 0; pole < FLICKER_POLES; pole++) begin
            corner = 10.0 * 10.0 ** (pole / 2.0);
            flicker_decay[pole] = $exp(-2.0 * PI * corner * clock_period);
            flicker_drive[pole] = $sqrt(spacing_log * (1.0 - flicker_decay[pole] ** 2));
        end

        // start every flicker process from its stationary spread
        for (pole = 0; pole < FLICKER_POLES; pole++) begin
            flicker_state[pole] = $sqrt(spacing_log) * gaussian();
            dac_flicker_state[pole] = $sqrt(spacing_log) * gaussian();
        end

        // second-order Butterworth at dac_band, bilinear, for the DAC level noise
        k = $tan(PI * dac_band * clock_period);
        norm = 1.0 / (1.0 + $sqrt(2.0) * k + k * k);
        lowpass_b0 = k * k * norm;
        lowpass_b1 = 2.0 * lowpass_b0;
        lowpass_b2 = lowpass_b0;
        lowpass_a1 = 2.0 * (k * k - 1.0) * norm;
        lowpass_a2 = (1.0 - $sqrt(2.0) * k + k * k) * norm;
        for (pole = 0; pole < 4; pole++)
            dac_lowpass[pole] = 0;
        noise_now = 0;
        dac_error = 0;
        noisy = (noise_white > 0 || noise_flicker > 0 || dac_white[0] > 0 || dac_flicker[0] > 0
                 || dac_white[1] > 0 || dac_flicker[1] > 0);
    endtask

    // draw the input noise for the next step
    // White noise is drawn every step at its density up to half the step rate; the flicker
    // processes move once a clock period.
    task draw_noise(input logic new_clock);
        integer pole;
        real flicker, dac_sum, filtered;
        if (!noisy)
            return;
        if (new_clock) begin
            for (pole = 0; pole < FLICKER_POLES; pole++) begin
                flicker_state[pole] = flicker_decay[pole] * flicker_state[pole]
                                    + flicker_drive[pole] * gaussian();
                dac_flicker_state[pole] = flicker_decay[pole] * dac_flicker_state[pole]
                                        + flicker_drive[pole] * gaussian();
            end

            // DAC level noise, low-passed so that only its in-band part moves the level
            dac_sum = $sqrt(dac_white[range_index] / (2.0 * clock_period)) * gaussian();
            for (pole = 0; pole < FLICKER_POLES; pole++)
                dac_sum += $sqrt(dac_flicker[range_index]) * dac_flicker_state[pole];
            filtered = lowpass_b0 * dac_sum + lowpass_b1 * dac_lowpass[0] + lowpass_b2 * dac_lowpass[1]
                     - lowpass_a1 * dac_lowpass[2] - lowpass_a2 * dac_lowpass[3];
            dac_lowpass[1] = dac_lowpass[0];
            dac_lowpass[0] = dac_sum;
            dac_lowpass[3] = dac_lowpass[2];
            dac_lowpass[2] = filtered;
            dac_error = filtered;
        end
        flicker = 0;
        for (pole = 0; pole < FLICKER_POLES; pole++)
            flicker += flicker_state[pole];
        noise_now = $sqrt(noise_flicker) * flicker;
        if (noise_white > 0)
            noise_now += $sqrt(noise_white / (2.0 * step)) * gaussian();
    endtask

    // integrate both integrators from t_state to now
    // The inputs are constant over the interval, so v1 is exact; v1 is close to a ramp over
    // one step, and x2 is integrated exactly for a ramp.
    task advance();
        real now, h, i_net, rate, decay, v1_start, slope, leak, drive, gain, hold, ramp;
        now = $realtime / SECOND;
        h = now - t_state;
        t_state = now;
        if (bias_en !== 1'b1 || rst !== 1'b0) begin
            v1 = 0;
            x2 = 0;
            v2 = 0;
            return;
        end
        if (h <= 0)
            return;

        // first integrator: floating C1 with its leak
        i_net = table_lookup(vin_held + noise_now, range_index)
              - (dac_state ? 1.0 : -1.0) * i_dac_level[range_index] * (1.0 + dac_error);
        rate = i_net / (2.0 * c1);
        leak = int1_leak[range_index];
        v1_start = v1;
        if (leak * h > 1e-9) begin
            decay = $exp(-leak * h);
            v1 = v1 * decay + rate / leak * (1.0 - decay);
        end else
            v1 = v1 + (rate - leak * v1) * h;
        slope = (v1 - v1_start) / h;

        // second integrator: x2 follows k2 (1 - tz a2) v1 with leak a2
        leak = int2_leak[range_index];
        drive = int2_rate[range_index] * (1.0 - int2_zero[range_index] * leak);
        if (leak * h > 1e-3) begin
            decay = $exp(-leak * h);
            hold = (1.0 - decay) / leak;
            ramp = (h - hold) / leak;
        end else begin
            decay = 1.0 - leak * h + (leak * h) ** 2 / 2.0;
            hold = h - leak * h * h / 2.0 + leak * leak * h * h * h / 6.0;
            ramp = h * h / 2.0 - leak * h * h * h / 6.0 + leak * leak * h ** 4 / 24.0;
        end
        x2 = x2 * decay + drive * (v1_start * hold + slope * ramp);

        // v2 carries the zero as a direct part of v1
        gain = int2_rate[range_index] * int2_zero[range_index];
        v2 = gain * v1 + x2;
    endtask

    // charge of a DAC transition beyond a step at the switching instant
    // The benches give it in ppm of I_dac·T towards a 1, which lowers v1. Both parts follow
    // v1 at the switching instant, because the DAC's tail node jumps by v1 as the current
    // moves to the other side.
    task dac_pulse(input logic rising);
        real even, odd, ppm;
        integer r;
        r = range_index;

        // even and odd parts against v1
        even = dac_pulse_even[r] + dac_v1_even[r] * v1 + dac_v1_even_cube[r] * v1 ** 3;
        odd = dac_pulse_odd[r] + dac_v1_odd_square[r] * v1 ** 2 + dac_v1_odd_fourth[r] * v1 ** 4;
        ppm = even + (rising ? 1.0 : -1.0) * odd;

        // charge onto C1
        v1 = v1 - 1e-6 * ppm * i_dac_level[r] * clock_period / (2.0 * c1);
        v2 = int2_rate[r] * int2_zero[r] * v1 + x2;
    endtask

    // start-up
    initial begin : load
        string path;
        longint unsigned seed;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "decant_model: no +params=PATH given");
        read_parameters(path);

        clock_period = positive("clock_period_s");
        step = clock_period / 32.0;
        c1 = positive("c1_f");
        i_dac_level[0] = positive("i_dac_a");
        i_dac_level[1] = positive("i_dac_high_a");
        int1_leak[0] = not_negative("int1_leak_per_s");
        int1_leak[1] = not_negative("int1_leak_high_per_s");
        int2_rate[0] = positive("int2_rate_per_s");
        int2_rate[1] = positive("int2_rate_high_per_s");
        int2_leak[0] = not_negative("int2_leak_per_s");
        int2_leak[1] = not_negative("int2_leak_high_per_s");
        int2_zero[0] = not_negative("int2_zero_s");
        int2_zero[1] = not_negative("int2_zero_high_s");
        quantizer_offset = number_of("quantizer_offset_v");
        quantizer_hysteresis = number_of("quantizer_hysteresis_v");
        quantizer_hold = not_negative("quantizer_hold_v");
        dac_pulse_even[0] = number_of("dac_pulse_even_ppm");
        dac_pulse_odd[0] = number_of("dac_pulse_odd_ppm");
        dac_pulse_even[1] = number_of("dac_pulse_even_high_ppm");
        dac_pulse_odd[1] = number_of("dac_pulse_odd_high_ppm");
        dac_v1_even[0] = number_of("dac_v1_even_ppm_per_v");
        dac_v1_even_cube[0] = number_of("dac_v1_even_ppm_per_v3");
        dac_v1_odd_square[0] = number_of("dac_v1_odd_ppm_per_v2");
        dac_v1_odd_fourth[0] = number_of("dac_v1_odd_ppm_per_v4");
        dac_v1_even[1] = number_of("dac_v1_even_high_ppm_per_v");
        dac_v1_even_cube[1] = number_of("dac_v1_even_high_ppm_per_v3");
        dac_v1_odd_square[1] = number_of("dac_v1_odd_high_ppm_per_v2");
        dac_v1_odd_fourth[1] = number_of("dac_v1_odd_high_ppm_per_v4");
        noise_white = not_negative("noise_white_v2_per_hz");
        noise_flicker = not_negative("noise_flicker_v2");
        dac_white[0] = not_negative("dac_noise_white_per_hz");
        dac_flicker[0] = not_negative("dac_noise_flicker");
        dac_white[1] = not_negative("dac_noise_white_high_per_hz");
        dac_flicker[1] = not_negative("dac_noise_flicker_high");
        dac_band = positive("dac_noise_band_hz");
        read_table("gm_table", 0);
        read_table("gm_table_high", 1);
        read_timing("quantizer_table");

        // seed, overridable
        seed = 64'd88172645463325252;
        if ($value$plusargs("seed=%d", seed))
            $display("decant_model: noise seed %0d", seed);
        prng = (seed == 0) ? 64'd88172645463325252 : seed;
        spare_ready = 0;

        set_up_noise();
        v1 = 0;
        x2 = 0;
        v2 = 0;
        vin_held = vin;
        dac_state = 0;
        decision = 0;
        dout = 0;
        range_index = (range_high === 1'b1) ? 1 : 0;
        tick_count = 0;
        t_state = $realtime / SECOND;

        // fixed step, with new noise for each
        forever begin
            #(step * SECOND);
            advance();
            draw_noise(tick_count % 32 == 0);
            tick_count++;
        end
    end

    // input and range changes, placed at their own time
    always @(vin) begin
        advance();
        vin_held = vin;
    end

    always @(range_high) begin
        advance();
        range_index = (range_high === 1'b1) ? 1 : 0;
    end

    // reset and power-down: states to zero, quantizer preset to 0
    always @(rst or bias_en) begin
        advance();
        if (rst !== 1'b0 || bias_en !== 1'b1) begin
            dac_state = 0;
            dout = 0;
        end
    end

    // quantizer: decide on the rising edge, move dout and the DAC together when it resolves
    // The trip point follows the bit held. A decision that would resolve after cmp_clk falls,
    // or one below the hold overdrive, leaves the previous bit in place.
    always @(posedge cmp_clk) begin
        if (bias_en === 1'b1 && rst === 1'b0) begin
            advance();
            trip_point = quantizer_offset + (dac_state ? -quantizer_hysteresis : quantizer_hysteresis);
            decision = (v2 > trip_point);
            overdrive = (v2 > trip_point) ? v2 - trip_point : trip_point - v2;
            switch_delay = switching_time(overdrive, decision);
            if (decision != dac_state && overdrive >= quantizer_hold
                && switch_delay < clock_period / 2) begin
                if (switch_delay > 0)
                    #(switch_delay * SECOND);
                advance();
                if (bias_en === 1'b1 && rst === 1'b0) begin
                    dac_state = decision;
                    dout = decision;
                    dac_pulse(decision);
                end
            end
        end
    end

endmodule

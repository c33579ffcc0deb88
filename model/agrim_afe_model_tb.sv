// agrim front end model testbench
//
// Tone mode (+tone_hz): a sine of +tone_amplitude (peak) for +settle seconds and then +cycles
// whole periods; prints the fundamental of the source and of the output, the output's phase
// against the source, its mean, and its harmonics up to +harmonics, as "name = number".
// Data mode (+data=FILE, one bit a line): NRZ at +rate with +amplitude peak to peak and linear
// edges of +edge (0 to 100 %, starting on the bit boundary, as the PRBS source of the eye bench),
// and writes "time value" of the output from +trace_start to the end into +trace.
// +eq and +gain set the codes; +drive=port takes the source as the port EMF, else the pin;
// +linear (read by the model) leaves compression out.

`timescale 1ps/1fs

module agrim_afe_model_tb;
    logic clock = 0;
    real source = 0.0;
    real out;
    logic [2:0] eq = 6;
    logic [2:0] gain = 4;
    logic drive = 0;

    agrim_afe_model model (.clock(clock), .source(source), .eq(eq), .gain(gain), .drive(drive), .out(out));

    localparam real PI = 3.14159265358979;
    localparam int MAX_HARMONICS = 9;

    real step, tone_hz, tone_amplitude, settle, cycles, rate, amplitude, edge_time, trace_start;
    int code, harmonics, steps, first, handle;
    int bits [$];
    string drive_name, data_path, trace_path;
    real cosine_sum [0:MAX_HARMONICS], sine_sum [0:MAX_HARMONICS], source_cosine, source_sine, output_sum;

    // Read a real plusarg, failing when it is missing
    function automatic real real_argument(input string name);
        real value;
        if (!$value$plusargs({name, "=%g"}, value)) $fatal(1, "model_tb: give +%s", name);
        return value;
    endfunction

    // One model step: set the source, then a clock edge
    task automatic advance(input real value);
        source = value;
        #(step * 0.5e12) clock = 1;
        #(step * 0.5e12) clock = 0;
    endtask

    // NRZ level at time t from the bit list
    function automatic real data_level(input real t);
        int index;
        real into, previous, present;
        index = $floor(t * rate);
        if (index >= bits.size()) index = bits.size() - 1;
        into = t - index / rate;
        present = bits[index] ? amplitude / 2 : -amplitude / 2;
        previous = index > 0 ? (bits[index - 1] ? amplitude / 2 : -amplitude / 2) : present;
        if (into < edge_time) return previous + (present - previous) * into / edge_time;
        return present;
    endfunction

    initial begin
        if ($value$plusargs("eq=%d", code)) eq = code;
        if ($value$plusargs("gain=%d", code)) gain = code;
        if ($value$plusargs("drive=%s", drive_name)) begin
            if (drive_name == "port") drive = 1;
            else if (drive_name != "pin") $fatal(1, "model_tb: +drive is pin or port");
        end
        // the model reads its parameters at time 0
        #0.001;
        step = model.time_step;

        if ($value$plusargs("tone_hz=%g", tone_hz)) begin
            tone_amplitude = real_argument("tone_amplitude");
            settle = real_argument("settle");
            cycles = real_argument("cycles");
            if (!$value$plusargs("harmonics=%d", harmonics)) harmonics = 1;
            if (harmonics < 1 || harmonics > MAX_HARMONICS) $fatal(1, "model_tb: +harmonics is 1 to %0d", MAX_HARMONICS);
            first = $rtoi(settle / step);
            steps = first + $rtoi(cycles / (tone_hz * step) + 0.5);
            for (int k = 0; k <= MAX_HARMONICS; k++) begin
                cosine_sum[k] = 0.0;
                sine_sum[k] = 0.0;
            end
            source_cosine = 0.0;
            source_sine = 0.0;
            output_sum = 0.0;
            for (int n = 0; n < steps; n++) begin
                real t, x;
                t = n * step;
                x = tone_amplitude * $sin(2.0 * PI * tone_hz * t);
                advance(x);
                if (n >= first) begin
                    source_cosine += x * $cos(2.0 * PI * tone_hz * t);
                    source_sine += x * $sin(2.0 * PI * tone_hz * t);
                    output_sum += out;
                    for (int k = 1; k <= harmonics; k++) begin
                        cosine_sum[k] += out * $cos(2.0 * PI * k * tone_hz * t);
                        sine_sum[k] += out * $sin(2.0 * PI * k * tone_hz * t);
                    end
                end
            end
            $display("source_amplitude = %.9g", 2.0 * $sqrt(source_cosine ** 2 + source_sine ** 2) / (steps - first));
            $display("harmonic1_phase_degrees = %.6f", 180.0 / PI *
                     $atan2(cosine_sum[1] * source_sine - sine_sum[1] * source_cosine,
                            sine_sum[1] * source_sine + cosine_sum[1] * source_cosine));
            $display("output_mean = %.9g", output_sum / (steps - first));
            for (int k = 1; k <= harmonics; k++)
                $display("harmonic%0d_amplitude = %.9g", k, 2.0 * $sqrt(cosine_sum[k] ** 2 + sine_sum[k] ** 2) / (steps - first));
        end else if ($value$plusargs("data=%s", data_path)) begin
            int bit_value;
            rate = real_argument("rate");
            amplitude = real_argument("amplitude");
            edge_time = real_argument("edge");
            trace_start = real_argument("trace_start");
            if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "model_tb: give +trace");
            handle = $fopen(data_path, "r");
            if (handle == 0) $fatal(1, "model_tb: data file '%s' not found", data_path);
            while ($fscanf(handle, "%d", bit_value) == 1) begin
                if (bit_value != 0 && bit_value != 1) $fatal(1, "model_tb: '%0d' in %s is not a bit", bit_value, data_path);
                bits.push_back(bit_value);
            end
            $fclose(handle);
            if (bits.size() < 2) $fatal(1, "model_tb: %s holds under two bits", data_path);
            handle = $fopen(trace_path, "w");
            steps = $rtoi(bits.size() / (rate * step));
            for (int n = 0; n < steps; n++) begin
                real t;
                t = n * step;
                advance(data_level(t));
                if (t >= trace_start) $fdisplay(handle, "%.6e %.6e", t, out);
            end
            $fclose(handle);
            $display("trace_steps = %0d", steps);
        end else begin
            $fatal(1, "model_tb: give +tone_hz or +data");
        end
        $finish;
    end
endmodule

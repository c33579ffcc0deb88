// agrim front end, real-number signal path
//
// Stages in chain order, each a tanh compression at its own 1-dB input followed by a gain and a
// cascade of sections, every section discretised by the bilinear transform at the fixed step:
//
//   cable     (optional) constant-resistance bridged-T sections, (1 + s/wz) / (1 + s/wp)
//   input     port EMF through 75 ohm to the pin, v(in)/v(port)
//   preamp    shunt-feedback preamplifier, (out - ref)/v(in): gain, pole, and the shelf of ref
//   splitter  (split_p - split_n)/(out - ref) at each eq code, with the pole of the equalizer's gates
//   ctle      (ctle_p - ctle_n)/(split_p - split_n) at each eq code: flat gain, zero, peaking poles
//   vga       (outp - outn)/(ctle_p - ctle_n) at each gain code
//
// A section is N(s)/D(s) with N = 1, 1 + s/wz or 1 + s/(Qz wz) + (s/wz)^2 and D = 1 + s/wp or
// 1 + s/(Qp wp) + (s/wp)^2, as model_fit.tcl writes them. The parameter file is named by
// +parameters=FILE and holds lines of
//
//   time_step SECONDS
//   STAGE CODE gain VALUE
//   STAGE CODE section ZERO_HZ ZERO_Q POLE_HZ POLE_Q
//   STAGE CODE one_db VOLTS        (peak input amplitude of 1 dB compression, 0 for none)
//
// Input is the pin voltage (drive = 0) or the port EMF (drive = 1, through the input stage);
// both take the cable first when it is loaded. The output is outp - outn.

`timescale 1ps/1fs

module agrim_afe_model #(parameter int MAX_SECTIONS = 10) (
    input  logic        clock,
    input  real         source,
    input  logic [2:0]  eq,
    input  logic [2:0]  gain,
    input  logic        drive,
    output real         out
);
    localparam int CABLE = 0, INPUT = 1, PREAMP = 2, SPLITTER = 3, CTLE = 4, VGA = 5, STAGES = 6;
    localparam real PI = 3.14159265358979;
    // amplitude over scale at which the fundamental of tanh is 1 dB down
    localparam real TANH_ONE_DB = 0.712697;

    real time_step;
    real stage_gain [0:STAGES-1][0:7];
    real zero_hz    [0:STAGES-1][0:7][0:MAX_SECTIONS-1];
    real zero_q     [0:STAGES-1][0:7][0:MAX_SECTIONS-1];
    real pole_hz    [0:STAGES-1][0:7][0:MAX_SECTIONS-1];
    real pole_q     [0:STAGES-1][0:7][0:MAX_SECTIONS-1];
    int  section_count [0:STAGES-1][0:7];
    real one_db     [0:STAGES-1];
    bit  loaded     [0:STAGES-1][0:7];

    // bilinear coefficients of the section in use, and its state
    real b0 [0:STAGES-1][0:MAX_SECTIONS-1];
    real b1 [0:STAGES-1][0:MAX_SECTIONS-1];
    real b2 [0:STAGES-1][0:MAX_SECTIONS-1];
    real a1 [0:STAGES-1][0:MAX_SECTIONS-1];
    real a2 [0:STAGES-1][0:MAX_SECTIONS-1];
    real state1 [0:STAGES-1][0:MAX_SECTIONS-1];
    real state2 [0:STAGES-1][0:MAX_SECTIONS-1];
    int  code_in_use [0:STAGES-1];

    // Stage name from its number
    function automatic string stage_name(input int stage);
        string names [0:STAGES-1] = '{"cable", "input", "preamp", "splitter", "ctle", "vga"};
        return names[stage];
    endfunction

    // Stage number from its name
    function automatic int stage_index(input string name);
        for (int stage = 0; stage < STAGES; stage++)
            if (name == stage_name(stage)) return stage;
        return -1;
    endfunction

    // Read the parameter file
    task automatic load(input string path);
        int handle, count, stage, code, index;
        string word, name, kind;
        real value, zero_frequency, zero_quality, pole_frequency, pole_quality;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "model: parameter file '%s' not found", path);
        while (1) begin
            count = $fscanf(handle, "%s", word);
            if (count != 1) break;
            if (word.substr(0, 0) == "#") begin
                count = $fgets(word, handle);
                continue;
            end
            if (word == "time_step") begin
                if ($fscanf(handle, "%g", time_step) != 1) $fatal(1, "model: time_step needs a value");
                continue;
            end
            name = word;
            stage = stage_index(name);
            if (stage < 0) $fatal(1, "model: unknown stage '%s' in %s", name, path);
            if ($fscanf(handle, "%d %s", code, kind) != 2 || code < 0 || code > 7)
                $fatal(1, "model: %s needs a code 0 to 7 and a kind", name);
            if (kind == "gain") begin
                if ($fscanf(handle, "%g", value) != 1) $fatal(1, "model: %s %0d gain needs a value", name, code);
                stage_gain[stage][code] = value;
                loaded[stage][code] = 1;
            end else if (kind == "section") begin
                if ($fscanf(handle, "%g %g %g %g", zero_frequency, zero_quality, pole_frequency, pole_quality) != 4)
                    $fatal(1, "model: %s %0d section needs four values", name, code);
                index = section_count[stage][code];
                if (index >= MAX_SECTIONS) $fatal(1, "model: %s %0d has over %0d sections", name, code, MAX_SECTIONS);
                if (pole_frequency <= 0 || pole_quality < 0 || (zero_quality != 0 && pole_quality == 0))
                    $fatal(1, "model: %s %0d section %0d is not a stable proper section", name, code, index);
                zero_hz[stage][code][index] = zero_frequency;
                zero_q[stage][code][index] = zero_quality;
                pole_hz[stage][code][index] = pole_frequency;
                pole_q[stage][code][index] = pole_quality;
                section_count[stage][code] = index + 1;
            end else if (kind == "one_db") begin
                if ($fscanf(handle, "%g", value) != 1 || value < 0) $fatal(1, "model: %s one_db needs a value", name);
                one_db[stage] = value;
            end else begin
                $fatal(1, "model: unknown kind '%s' for %s", kind, name);
            end
        end
        $fclose(handle);
        if (time_step <= 0) $fatal(1, "model: %s has no time_step", path);
    endtask

    // Polynomial coefficients of one factor, in s: c0 + c1 s + c2 s^2
    task automatic factor(input real hertz, input real quality, output real c0, output real c1, output real c2);
        real w;
        c0 = 1.0;
        c1 = 0.0;
        c2 = 0.0;
        if (hertz != 0) begin
            w = 2.0 * PI * hertz;
            if (quality == 0) begin
                c1 = 1.0 / w;
            end else begin
                c1 = 1.0 / (quality * w);
                c2 = 1.0 / (w * w);
            end
        end
    endtask

    // Bilinear transform of each section of one stage at one code, s = k (1 - 1/z) / (1 + 1/z)
    task automatic discretise(input int stage, input int code);
        real n0, n1, n2, d0, d1, d2, k, a0;
        k = 2.0 / time_step;
        for (int index = 0; index < MAX_SECTIONS; index++) begin
            if (index < section_count[stage][code]) begin
                factor(zero_hz[stage][code][index], zero_q[stage][code][index], n0, n1, n2);
                factor(pole_hz[stage][code][index], pole_q[stage][code][index], d0, d1, d2);
            end else begin
                n0 = 1.0; n1 = 0.0; n2 = 0.0;
                d0 = 1.0; d1 = 0.0; d2 = 0.0;
            end
            a0 = d0 + d1 * k + d2 * k * k;
            b0[stage][index] = (n0 + n1 * k + n2 * k * k) / a0;
            b1[stage][index] = (2.0 * n0 - 2.0 * n2 * k * k) / a0;
            b2[stage][index] = (n0 - n1 * k + n2 * k * k) / a0;
            a1[stage][index] = (2.0 * d0 - 2.0 * d2 * k * k) / a0;
            a2[stage][index] = (d0 - d1 * k + d2 * k * k) / a0;
        end
        code_in_use[stage] = code;
    endtask

    // Code of each stage from the pins
    function automatic int stage_code(input int stage);
        case (stage)
            SPLITTER, CTLE: return eq;
            VGA:            return gain;
            default:        return 0;
        endcase
    endfunction

    // One stage for one step: compression, gain, sections in direct form II transposed
    function automatic real run_stage(input int stage, input real x);
        real y, input_limit;
        int code;
        code = code_in_use[stage];
        if (one_db[stage] > 0) begin
            input_limit = one_db[stage] / TANH_ONE_DB;
            x = input_limit * $tanh(x / input_limit);
        end
        y = stage_gain[stage][code] * x;
        for (int index = 0; index < section_count[stage][code]; index++) begin
            x = y;
            y = b0[stage][index] * x + state1[stage][index];
            state1[stage][index] = b1[stage][index] * x - a1[stage][index] * y + state2[stage][index];
            state2[stage][index] = b2[stage][index] * x - a2[stage][index] * y;
        end
        return y;
    endfunction

    string path;
    initial begin
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model: give +parameters=FILE");
        load(path);
        for (int stage = INPUT; stage < STAGES; stage++)
            for (int code = 0; code < 8; code++)
                if ((stage == SPLITTER || stage == CTLE || stage == VGA || code == 0) && !loaded[stage][code])
                    $fatal(1, "model: %s has no %s code %0d", path, stage_name(stage), code);
        for (int stage = 0; stage < STAGES; stage++) begin
            code_in_use[stage] = -1;
            for (int index = 0; index < MAX_SECTIONS; index++) begin
                state1[stage][index] = 0.0;
                state2[stage][index] = 0.0;
            end
        end
        out = 0.0;
    end

    // one step a clock edge
    always @(posedge clock) begin
        real x;
        for (int stage = 0; stage < STAGES; stage++)
            if (loaded[stage][stage_code(stage)] && code_in_use[stage] != stage_code(stage))
                discretise(stage, stage_code(stage));
        x = source;
        if (loaded[CABLE][0]) x = run_stage(CABLE, x);
        if (drive) x = run_stage(INPUT, x);
        for (int stage = PREAMP; stage < STAGES; stage++)
            x = run_stage(stage, x);
        out = x;
    end
endmodule

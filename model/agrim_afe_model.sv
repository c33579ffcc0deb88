// agrim front end, real-number signal path
//
// Stages in chain order, each a gain and a cascade of sections, every section discretised by the
// bilinear transform at the fixed step; from the preamplifier on, a second-order term
// x + A2 HP(x^2) and a limiter x / (1 + |x/S|^N)^(1/N) of its own scale S and order N go ahead:
//
//   cable     (optional) constant-resistance bridged-T sections, (1 + s/wz) / (1 + s/wp)
//   input     port EMF through 75 ohm to the pin, v(in)/v(port)
//   preamp    shunt-feedback preamplifier, (out - ref)/v(in): gain, pole, and the shelf of ref
//   splitter  (split_p - split_n)/(out - ref), loaded by the equalizer's gates
//   ctle      (ctle_p - ctle_n)/(split_p - split_n), loaded by the VGA's input: flat gain, zero,
//             peaking poles
//   vga       (outp - outn)/(ctle_p - ctle_n)
//
// A section is N(s)/D(s) with N = 1, 1 + s/wz or 1 + s/(Qz wz) + (s/wz)^2 and D = 1 + s/wp or
// 1 + s/(Qp wp) + (s/wp)^2, as model_fit.tcl writes them. The parameter file is named by
// +parameters=FILE and holds lines of
//
//   time_step SECONDS
//   STAGE SETTING gain VALUE
//   STAGE SETTING section ZERO_HZ ZERO_Q POLE_HZ POLE_Q
//   STAGE SETTING limit SCALE ORDER   (scale in volts of input; order, how sharply it compresses)
//   STAGE SETTING expand K            (optional: x (1 + K x^2) ahead of the limiter, K >= 0 per V^2)
//   STAGE SETTING second A2           (optional: x + A2 HP(x^2) ahead of the limiter, A2 per V)
//
// The DC that x^2 carries is taken out by a one-pole high-pass of the square, HP, at 10 MHz. The
// offset loop takes it out of the transistors' output below its corner (0.13 to 2.2 MHz at the
// codes that its bench reads); the model's corner sits higher so that a tone settles in a short
// run. It passes the square's content above 30 MHz (the fits' lowest frequency) within 0.5 dB,
// and 200 MHz within 0.01 dB and 3 degrees; its time constant is 16 ns, so let a large tone
// settle for 130 ns (eight of them) before reading it.
// Each stage holds its own high-pass state; a stage or pair without a second line has none.
//
// SETTING is "all", for a stage that holds at every code, or eqE_gainG for one pair of codes:
// the VGA's input loads the equalizer differently at each gain code, so the splitter, equalizer
// and VGA are fitted at each pair that is used. Run at a pair that the file does not hold, the
// model stops. The preamplifier, splitter, equalizer and VGA compress with their limiter at the
// pair in use; +linear leaves compression and the second-order terms out, for small-signal runs
// at pairs whose compression was not measured.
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
    // settings 0 to 63 are eq * 8 + gain; a stage fitted at every code keeps its values at 0
    localparam int SETTINGS = 64;
    localparam real PI = 3.14159265358979;
    // corner of the high-pass on each second-order term
    localparam real SECOND_HIGH_PASS_HZ = 10e6;

    real time_step;
    real stage_gain [0:STAGES-1][0:SETTINGS-1];
    real zero_hz    [0:STAGES-1][0:SETTINGS-1][0:MAX_SECTIONS-1];
    real zero_q     [0:STAGES-1][0:SETTINGS-1][0:MAX_SECTIONS-1];
    real pole_hz    [0:STAGES-1][0:SETTINGS-1][0:MAX_SECTIONS-1];
    real pole_q     [0:STAGES-1][0:SETTINGS-1][0:MAX_SECTIONS-1];
    int  section_count [0:STAGES-1][0:SETTINGS-1];
    bit  loaded     [0:STAGES-1][0:SETTINGS-1];
    real limit_scale [0:STAGES-1][0:SETTINGS-1];
    real limit_order [0:STAGES-1][0:SETTINGS-1];
    real expansion  [0:STAGES-1][0:SETTINGS-1];
    bit  expanded   [0:STAGES-1][0:SETTINGS-1];
    real second_order [0:STAGES-1][0:SETTINGS-1];
    bit  second_given [0:STAGES-1][0:SETTINGS-1];
    bit  compressed [0:STAGES-1][0:SETTINGS-1];
    // 1 for "all", 2 for per-pair lines, 0 before the first line
    int  linear_form [0:STAGES-1];
    int  compression_form [0:STAGES-1];
    int  second_form [0:STAGES-1];
    bit  linear;

    // bilinear coefficients of the setting in use, and its state
    real b0 [0:STAGES-1][0:MAX_SECTIONS-1];
    real b1 [0:STAGES-1][0:MAX_SECTIONS-1];
    real b2 [0:STAGES-1][0:MAX_SECTIONS-1];
    real a1 [0:STAGES-1][0:MAX_SECTIONS-1];
    real a2 [0:STAGES-1][0:MAX_SECTIONS-1];
    real state1 [0:STAGES-1][0:MAX_SECTIONS-1];
    real state2 [0:STAGES-1][0:MAX_SECTIONS-1];
    int  setting_in_use [0:STAGES-1];
    real scale_in_use [0:STAGES-1];
    real order_in_use [0:STAGES-1];
    real expansion_in_use [0:STAGES-1];
    real second_in_use [0:STAGES-1];
    // high-pass of x^2: y = c (x - x_previous) + p y_previous
    real square_previous [0:STAGES-1];
    real square_high_pass [0:STAGES-1];
    real high_pass_c, high_pass_p;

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

    // Setting number from "all" (0) or "eqE_gainG"; -1 when garbled
    task automatic setting_index(input string word, output int setting, output bit shared);
        int e, g;
        string digit;
        shared = (word == "all");
        setting = 0;
        if (!shared) begin
            setting = -1;
            if (word.len() == 9 && word.substr(0, 1) == "eq" && word.substr(3, 7) == "_gain"
                    && word.substr(2, 2) >= "0" && word.substr(2, 2) <= "7"
                    && word.substr(8, 8) >= "0" && word.substr(8, 8) <= "7") begin
                digit = word.substr(2, 2);
                e = digit.atoi();
                digit = word.substr(8, 8);
                g = digit.atoi();
                setting = e * 8 + g;
            end
        end
    endtask

    // Form of one stage's lines of one kind after one more line: all shared or all per pair
    function automatic int next_form(input int form, input bit shared, input string name, input string kind);
        int wanted;
        wanted = shared ? 1 : 2;
        if (form != 0 && form != wanted)
            $fatal(1, "model: %s mixes 'all' and per-pair %s lines", name, kind);
        return wanted;
    endfunction

    // Read the parameter file
    task automatic load(input string path);
        int handle, count, stage, setting, index;
        bit shared;
        string word, name, setting_word, kind;
        real value, order, zero_frequency, zero_quality, pole_frequency, pole_quality;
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
            if ($fscanf(handle, "%s %s", setting_word, kind) != 2)
                $fatal(1, "model: %s needs a setting and a kind", name);
            setting_index(setting_word, setting, shared);
            if (setting < 0) $fatal(1, "model: %s has setting '%s', not all or eqE_gainG", name, setting_word);
            if (kind == "gain") begin
                if ($fscanf(handle, "%g", value) != 1) $fatal(1, "model: %s %s gain needs a value", name, setting_word);
                linear_form[stage] = next_form(linear_form[stage], shared, name, "gain and section");
                if (loaded[stage][setting]) $fatal(1, "model: %s %s has two gains", name, setting_word);
                stage_gain[stage][setting] = value;
                loaded[stage][setting] = 1;
            end else if (kind == "section") begin
                if ($fscanf(handle, "%g %g %g %g", zero_frequency, zero_quality, pole_frequency, pole_quality) != 4)
                    $fatal(1, "model: %s %s section needs four values", name, setting_word);
                linear_form[stage] = next_form(linear_form[stage], shared, name, "gain and section");
                index = section_count[stage][setting];
                if (index >= MAX_SECTIONS) $fatal(1, "model: %s %s has over %0d sections", name, setting_word, MAX_SECTIONS);
                if (pole_frequency <= 0 || pole_quality < 0 || (zero_quality != 0 && pole_quality == 0))
                    $fatal(1, "model: %s %s section %0d is not a stable proper section", name, setting_word, index);
                zero_hz[stage][setting][index] = zero_frequency;
                zero_q[stage][setting][index] = zero_quality;
                pole_hz[stage][setting][index] = pole_frequency;
                pole_q[stage][setting][index] = pole_quality;
                section_count[stage][setting] = index + 1;
            end else if (kind == "limit") begin
                if ($fscanf(handle, "%g %g", value, order) != 2 || value <= 0 || order < 0.5)
                    $fatal(1, "model: %s %s limit needs a positive scale and an order of 0.5 or more", name, setting_word);
                compression_form[stage] = next_form(compression_form[stage], shared, name, "limit");
                if (compressed[stage][setting]) $fatal(1, "model: %s %s has two limits", name, setting_word);
                limit_scale[stage][setting] = value;
                limit_order[stage][setting] = order;
                compressed[stage][setting] = 1;
            end else if (kind == "expand") begin
                if ($fscanf(handle, "%g", value) != 1 || value < 0)
                    $fatal(1, "model: %s %s expand needs a value of 0 or more", name, setting_word);
                if (setting_word == "all" || expanded[stage][setting])
                    $fatal(1, "model: %s %s: expand is given once per pair", name, setting_word);
                expansion[stage][setting] = value;
                expanded[stage][setting] = 1;
            end else if (kind == "second") begin
                if ($fscanf(handle, "%g", value) != 1)
                    $fatal(1, "model: %s %s second needs a value", name, setting_word);
                if (stage < PREAMP)
                    $fatal(1, "model: %s has no second-order term; it is linear", name);
                second_form[stage] = next_form(second_form[stage], shared, name, "second");
                if (second_given[stage][setting]) $fatal(1, "model: %s %s has two second-order terms", name, setting_word);
                second_order[stage][setting] = value;
                second_given[stage][setting] = 1;
            end else begin
                $fatal(1, "model: unknown kind '%s' for %s", kind, name);
            end
        end
        $fclose(handle);
        if (time_step <= 0) $fatal(1, "model: %s has no time_step", path);
        for (int stage = INPUT; stage < STAGES; stage++)
            if (linear_form[stage] == 0) $fatal(1, "model: %s has no %s", path, stage_name(stage));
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

    // Setting that a stage takes at the pins' codes
    function automatic int stage_setting(input int stage);
        return linear_form[stage] == 1 ? 0 : eq * 8 + gain;
    endfunction

    // Bilinear transform of each section of one stage at one setting, s = k (1 - 1/z) / (1 + 1/z)
    // The stage's compression at that setting is taken here too.
    task automatic discretise(input int stage, input int setting);
        real n0, n1, n2, d0, d1, d2, k, a0;
        int compression;
        if (!loaded[stage][setting])
            $fatal(1, "model: %s is not fitted at eq %0d, gain %0d", stage_name(stage), eq, gain);
        scale_in_use[stage] = 0.0;
        expansion_in_use[stage] = 0.0;
        second_in_use[stage] = 0.0;
        if (stage >= PREAMP && !linear) begin
            compression = compression_form[stage] == 1 ? 0 : eq * 8 + gain;
            if (!compressed[stage][compression])
                $fatal(1, "model: %s has no compression at eq %0d, gain %0d (run with +linear for small signals)",
                       stage_name(stage), eq, gain);
            scale_in_use[stage] = limit_scale[stage][compression];
            order_in_use[stage] = limit_order[stage][compression];
            if (expanded[stage][eq * 8 + gain]) expansion_in_use[stage] = expansion[stage][eq * 8 + gain];
            compression = second_form[stage] == 1 ? 0 : eq * 8 + gain;
            if (second_given[stage][compression]) second_in_use[stage] = second_order[stage][compression];
        end
        k = 2.0 / time_step;
        for (int index = 0; index < MAX_SECTIONS; index++) begin
            if (index < section_count[stage][setting]) begin
                factor(zero_hz[stage][setting][index], zero_q[stage][setting][index], n0, n1, n2);
                factor(pole_hz[stage][setting][index], pole_q[stage][setting][index], d0, d1, d2);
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
        setting_in_use[stage] = setting;
    endtask

    // One stage for one step: second-order term, expansion, limiter, gain, sections in direct form
    // II transposed
    function automatic real run_stage(input int stage, input real x);
        real y, square;
        int setting;
        setting = setting_in_use[stage];
        if (second_in_use[stage] != 0) begin
            square = x * x;
            square_high_pass[stage] = high_pass_c * (square - square_previous[stage])
                                      + high_pass_p * square_high_pass[stage];
            square_previous[stage] = square;
            x = x + second_in_use[stage] * square_high_pass[stage];
        end
        if (expansion_in_use[stage] > 0) x = x * (1.0 + expansion_in_use[stage] * x * x);
        if (scale_in_use[stage] > 0)
            x = x / $pow(1.0 + $pow((x < 0 ? -x : x) / scale_in_use[stage], order_in_use[stage]),
                         1.0 / order_in_use[stage]);
        y = stage_gain[stage][setting] * x;
        for (int index = 0; index < section_count[stage][setting]; index++) begin
            x = y;
            y = b0[stage][index] * x + state1[stage][index];
            state1[stage][index] = b1[stage][index] * x - a1[stage][index] * y + state2[stage][index];
            state2[stage][index] = b2[stage][index] * x - a2[stage][index] * y;
        end
        return y;
    endfunction

    string path;
    int  last_codes;
    initial begin
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model: give +parameters=FILE");
        linear = $test$plusargs("linear");
        load(path);
        // bilinear one-pole high-pass s / (s + w)
        high_pass_c = 1.0 / (1.0 + PI * SECOND_HIGH_PASS_HZ * time_step);
        high_pass_p = (1.0 - PI * SECOND_HIGH_PASS_HZ * time_step) / (1.0 + PI * SECOND_HIGH_PASS_HZ * time_step);
        for (int stage = 0; stage < STAGES; stage++) begin
            setting_in_use[stage] = -1;
            scale_in_use[stage] = 0.0;
            order_in_use[stage] = 1.0;
            expansion_in_use[stage] = 0.0;
            second_in_use[stage] = 0.0;
            square_previous[stage] = 0.0;
            square_high_pass[stage] = 0.0;
            for (int index = 0; index < MAX_SECTIONS; index++) begin
                state1[stage][index] = 0.0;
                state2[stage][index] = 0.0;
            end
        end
        last_codes = -1;
        out = 0.0;
    end

    // one step a clock edge
    always @(posedge clock) begin
        real x;
        if (eq * 8 + gain != last_codes) begin
            for (int stage = 0; stage < STAGES; stage++)
                if (linear_form[stage] != 0) discretise(stage, stage_setting(stage));
            last_codes = eq * 8 + gain;
        end
        x = source;
        if (linear_form[CABLE] != 0) x = run_stage(CABLE, x);
        if (drive) x = run_stage(INPUT, x);
        for (int stage = PREAMP; stage < STAGES; stage++)
            x = run_stage(stage, x);
        out = x;
    end
endmodule

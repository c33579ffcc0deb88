// Calibration sweep: cal_sar on the trim model over the untrimmed I*R spread
//
// For each untrimmed I*R from 0.78 to 1.45 of the drawn value, and a comparator offset of 0 and
// +-12 mV (3 sigma of the comparator's 4 mV), one calibration from reset. The held I*R error is
// (replica drop at the held code - vref) / vref. A point fails when its error is over the
// specification's 5%, when the held drop is more than half a step from vref - offset, or when
// cal_done is late (over 300 ns after release). Prints a Markdown table and "failures = N".
`timescale 1ns / 1ps

module calibration_sweep;

    localparam real PERIOD_NS = 20.0;
    localparam real VREF_V = 0.9;
    localparam real ERROR_LIMIT_PCT = 5.0;
    localparam real FLAG_LIMIT_NS = 300.0;
    localparam int  POINTS = 68;                // 0.78 to 1.45 in steps of 0.01

    logic clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    logic       rst_n = 1'b1;
    logic [4:0] code;
    logic       half, cal_done, comp_clk, comp_out;

    real ir_ratio = 1.0;
    real vref_v = VREF_V;
    real offset_v = 0.0;
    real decision_ns = 0.3;
    real regeneration_ns = 0.05;
    real dac_a, replica_v;

    cal_sar dut (
        .clk(clk), .rst_n(rst_n), .comp_out(comp_out),
        .code(code), .half(half), .cal_done(cal_done), .comp_clk(comp_clk)
    );

    agrim_trim_model model (
        .code(code), .half(half), .comp_clk(comp_clk),
        .ir_ratio(ir_ratio), .vref_v(vref_v), .offset_v(offset_v),
        .decision_ns(decision_ns), .regeneration_ns(regeneration_ns),
        .dac_a(dac_a), .replica_v(replica_v), .comp_out(comp_out)
    );

    int failures = 0;
    real worst_error_pct [3];
    real offsets [3] = '{0.0, 12e-3, -12e-3};

    // one calibration from reset: held error and flag time
    task automatic calibrate(output real error_pct, output real steps_off, output real flag_ns);
        real released, step_v, drop_v;
        int edges;
        @(negedge clk);
        #2 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        released = $realtime;
        edges = 0;
        while (cal_done !== 1'b1 && edges < 40) begin
            @(posedge clk);
            edges++;
            #1;
        end
        flag_ns = cal_done === 1'b1 ? $realtime - released : 1e9;
        step_v = ir_ratio * model.UNIT_A * model.REPLICA_OHM;
        drop_v = dac_a * model.REPLICA_OHM;
        error_pct = 100.0 * (drop_v - vref_v) / vref_v;
        steps_off = (drop_v - (vref_v - offset_v)) / step_v;
    endtask

    initial begin
        real ratio, error_pct, steps_off, flag_ns, magnitude;
        bit failed;
        $display("calibration sweep: cal_sar on the trim model, untrimmed I*R 0.78 to 1.45, comparator offset 0 and +-12 mV");
        $display("");
        $display("| untrimmed I*R | offset (mV) | target (units) | code | held (units) | held I*R (V) | error (%%) | steps off | flag (ns) | result |");
        $display("|---|---|---|---|---|---|---|---|---|---|");
        for (int k = 0; k < POINTS; k++) begin
            ratio = 0.78 + 0.01 * k;
            for (int o = 0; o < 3; o++) begin
                ir_ratio = ratio;
                offset_v = offsets[o];
                calibrate(error_pct, steps_off, flag_ns);
                magnitude = error_pct < 0.0 ? -error_pct : error_pct;
                failed = magnitude > ERROR_LIMIT_PCT || steps_off > 0.5 + 1e-9 || steps_off < -0.5 - 1e-9
                         || flag_ns > FLAG_LIMIT_NS;
                if (failed) failures++;
                if (magnitude > worst_error_pct[o]) worst_error_pct[o] = magnitude;
                $display("| %0.2f | %0.0f | %0.2f | %0d | %0.1f | %0.4f | %0.2f | %0.2f | %0.0f | %s |",
                         ratio, offset_v * 1e3, (vref_v - offset_v) / (ratio * model.UNIT_A * model.REPLICA_OHM),
                         code, 32.0 + code + (half ? 0.5 : 0.0), dac_a * model.REPLICA_OHM, error_pct,
                         steps_off, flag_ns, failed ? "FAIL" : "pass");
            end
        end
        $display("");
        $display("worst |error|: %0.2f %% with no offset, %0.2f %% at +12 mV, %0.2f %% at -12 mV; limit %0.0f %%",
                 worst_error_pct[0], worst_error_pct[1], worst_error_pct[2], ERROR_LIMIT_PCT);
        $display("%0d points, %0d failed", POINTS * 3, failures);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// Calibration search test: ideal comparator, held value against target, reset behaviour
//
// The comparator is a real-number model of the DAC and replica: the DAC gives
// I = Iu*(32 + code + 0.5*half), the target is T units, and the comparator reports
// "replica above vref" when I > Iu*T. It fires on the rising edge of comp_clk, as the
// StrongARM does, and holds its decision until the next firing, as its SR latch does.
`timescale 1ns / 1ps

module cal_sar_test;

    localparam real PERIOD_NS = 20.0;   // 50 MHz calibration clock
    localparam real UNIT = 1.0;         // Iu

    logic       clk = 1'b0;
    logic       rst_n;              // unknown until the first reset, as at power-on
    logic       comp_out = 1'b0;
    logic [4:0] code;
    logic       half, cal_done, comp_clk;

    int  failures = 0;
    int  checks = 0;
    real target_units = 48.0;

    cal_sar dut (.clk(clk), .rst_n(rst_n), .comp_out(comp_out),
                 .code(code), .half(half), .cal_done(cal_done), .comp_clk(comp_clk));

    always #(PERIOD_NS / 2) clk = ~clk;

    // ideal comparator
    function automatic real dac_current(input logic [4:0] c, input logic h);
        return UNIT * (32.0 + c + (h ? 0.5 : 0.0));
    endfunction

    int firings = 0;
    int firings_while_half = 0;
    always @(posedge comp_clk) begin
        comp_out <= (dac_current(code, half) > UNIT * target_units);
        firings++;
        if (half) firings_while_half++;
    end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL: %s", what);
        end
    endtask

    // an unknown or floating bit makes the reduction unknown
    function automatic bit known_outputs();
        logic [7:0] outputs;
        outputs = {code, half, cal_done, comp_clk};
        if ((^outputs) === 1'bx) begin
            $display("  unknown output at %0d ns: code %b half %b cal_done %b comp_clk %b",
                     $time, code, half, cal_done, comp_clk);
            return 1'b0;
        end
        return 1'b1;
    endfunction

    // one calibration from reset; returns the number of rising edges from release to cal_done
    task automatic calibrate(input real target, output int edges);
        target_units = target;
        firings = 0;
        firings_while_half = 0;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        edges = 0;
        while (!cal_done && edges < 40) begin
            @(posedge clk);
            edges++;
            #1;
        end
    endtask

    // held value within half a unit of the target
    task automatic target_case(input real target);
        int edges;
        real held;
        logic [4:0] held_code;
        int firings_held;
        calibrate(target, edges);
        held = 32.0 + code + (half ? 0.5 : 0.0);
        $display("target %6.2f units: code %2d, half %0d, held %6.2f, error %5.2f units, cal_done on edge %0d",
                 target, code, half, held, held - target, edges);
        check(cal_done === 1'b1, $sformatf("target %0.2f: cal_done never rose", target));
        check(half === 1'b1, $sformatf("target %0.2f: half low after cal_done", target));
        check(held - target <= 0.5 + 1e-9 && target - held <= 0.5 + 1e-9,
              $sformatf("target %0.2f: held %0.2f is more than half a unit away", target, held));
        check(edges == 8, $sformatf("target %0.2f: cal_done on edge %0d, expected 8", target, edges));
        check(firings == 5, $sformatf("target %0.2f: comparator fired %0d times, expected 5", target, firings));
        check(firings_while_half == 0, $sformatf("target %0.2f: comparator fired with half high", target));
        // held: no further firing, code steady
        held_code = code;
        firings_held = firings;
        repeat (10) @(posedge clk);
        check(code === held_code && firings == firings_held && cal_done === 1'b1,
              $sformatf("target %0.2f: code or comparator clock moved after cal_done", target));
    endtask

    // reset: every output known and at its reset value, with and without a clock, and mid-search
    task automatic reset_case();
        int unknown_count = 0;
        $display("reset test");
        rst_n = 1'b0;   // from unknown: an edge, as a power-on reset gives
        #1;
        if (!known_outputs()) unknown_count++;
        repeat (4) begin
            @(posedge clk); #1;
            if (!known_outputs()) unknown_count++;
            check(code === 5'd16 && cal_done === 1'b0 && half === 1'b0 && comp_clk === 1'b0,
                  "reset: outputs not at code 16, flag low, half low, comparator clock low");
        end
        // release, then reset again halfway through the search
        target_units = 40.49;
        @(negedge clk); rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #3 rst_n = 1'b0;
        #1;
        if (!known_outputs()) unknown_count++;
        check(code === 5'd16 && cal_done === 1'b0 && half === 1'b0,
              "reset during the search: outputs did not return at once");
        repeat (3) begin
            @(posedge clk); #1;
            if (!known_outputs()) unknown_count++;
        end
        check(unknown_count == 0, $sformatf("reset: %0d samples with unknown outputs", unknown_count));
        $display("reset test: %0d samples with unknown outputs", unknown_count);
    endtask

    real targets [5] = '{33.3, 40.49, 48.0, 48.45, 61.9};
    int  sweep_failures_before;
    int  sweep_edges;
    real sweep_target, sweep_held;

    initial begin
        $display("cal_sar test: ideal comparator, clock %0.0f ns", PERIOD_NS);
        reset_case();
        for (int i = 0; i < 5; i++) target_case(targets[i]);
        // sweep of the whole range, quarter-unit steps
        sweep_failures_before = failures;
        for (int k = 0; k < 128; k++) begin
            sweep_target = 32.1 + 0.25 * k;
            calibrate(sweep_target, sweep_edges);
            sweep_held = 32.0 + code + (half ? 0.5 : 0.0);
            check(sweep_held - sweep_target <= 0.5 + 1e-9 && sweep_target - sweep_held <= 0.5 + 1e-9
                  && sweep_edges == 8,
                  $sformatf("sweep target %0.2f: held %0.2f on edge %0d", sweep_target, sweep_held, sweep_edges));
        end
        $display("sweep 32.10 to 63.85 units: %0d failures", failures - sweep_failures_before);
        reset_case();
        $display("%0d checks, %0d failures", checks, failures);
        if (failures == 0) $display("PASS");
        else $fatal(1, "FAIL: %0d of %0d checks", failures, checks);
        $finish;
    end

endmodule

// Trim model test: known answers of the DAC, replica and comparator
//
// Each check has an answer worked out by hand from the model's equations, tight enough to catch
// a factor of 2, a swapped sign or a wrong edge.
`timescale 1ns / 1ps

module trim_model_test;

    logic [4:0] code = 5'd16;
    logic       half = 1'b0;
    logic       comp_clk = 1'b0;
    real ir_ratio = 1.0;
    real vref_v = 0.9;
    real offset_v = 0.0;
    real decision_ns = 1.0;
    real regeneration_ns = 0.1;
    real dac_a, replica_v;
    logic comp_out;

    agrim_trim_model model (
        .code(code), .half(half), .comp_clk(comp_clk),
        .ir_ratio(ir_ratio), .vref_v(vref_v), .offset_v(offset_v),
        .decision_ns(decision_ns), .regeneration_ns(regeneration_ns),
        .dac_a(dac_a), .replica_v(replica_v), .comp_out(comp_out)
    );

    int checks = 0;
    int failures = 0;

    task automatic near(input real value, input real expected, input real tolerance, input string what);
        checks++;
        if (value - expected > tolerance || expected - value > tolerance) begin
            failures++;
            $display("FAIL: %s: %g, expected %g", what, value, expected);
        end else begin
            $display("  %s: %g", what, value);
        end
    endtask

    task automatic same(input logic value, input logic expected, input string what);
        checks++;
        if (value !== expected) begin
            failures++;
            $display("FAIL: %s: %b, expected %b", what, value, expected);
        end else begin
            $display("  %s: %b", what, value);
        end
    endtask

    // one comparator firing with a 10 ns evaluation phase
    task automatic fire();
        comp_clk = 1'b1;
        #10 comp_clk = 1'b0;
        #10;
    endtask

    real t0, expected, dv;

    initial begin
        $display("trim model test");
        #1 same(comp_out, 1'bx, "comparator latch before its first firing");

        // DAC: 48 units of 5.2 uA at code 16
        near(dac_a, 48 * 5.2e-6, 1e-12, "DAC current at code 16 (A)");
        code = 5'd31; half = 1'b1;
        #1 near(dac_a, 63.5 * 5.2e-6, 1e-12, "DAC current at code 31 with half (A)");
        ir_ratio = 1.2;
        #1 near(dac_a, 1.2 * 63.5 * 5.2e-6, 1e-12, "DAC current at code 31 with half, I*R 1.2 (A)");
        ir_ratio = 1.0; code = 5'd16; half = 1'b0;

        // replica: settled drop 48 * 5.2 uA * 3.6 kohm = 0.89856 V
        #50 near(replica_v, 0.89856, 1e-6, "replica drop at code 16 (V)");

        // replica: one time constant (0.72 ns) after a step from 48 to 32 units
        code = 5'd0;
        t0 = $realtime;
        #0.72;
        expected = 32 * 5.2e-6 * 3600.0 + 16 * 5.2e-6 * 3600.0 * $exp(-1.0);
        near(model.replica_at($realtime), expected, 1e-6, "replica drop one time constant after a step (V)");
        #50;

        // comparator: replica 0.89856 V against 0.9 V decides low
        code = 5'd16;
        #50 fire();
        same(comp_out, 1'b0, "comparator, replica 1.44 mV under vref");
        // with +2 mV of offset on the replica side it decides high
        offset_v = 2e-3;
        fire();
        same(comp_out, 1'b1, "comparator, replica 1.44 mV under vref, +2 mV offset");
        offset_v = 0.0;

        // decision delay: 1 ns + 0.1 ns * ln(1.8 V / 1.44 mV) = 1.713 ns; the latch moves after it
        dv = 0.89856 - 0.9;
        expected = 1.0 + 0.1 * $ln(1.8 / -dv);
        comp_clk = 1'b1;
        #(expected - 0.01) same(comp_out, 1'b1, "comparator just before its decision delay");
        #0.02 same(comp_out, 1'b0, "comparator just after its decision delay");
        near(model.last_delay_ns, expected, 1e-9, "decision delay (ns)");
        #10 comp_clk = 1'b0;
        #10;

        // a decision later than the evaluation phase is lost: the latch keeps its state
        offset_v = 2e-3;
        decision_ns = 12.0;
        fire();
        same(comp_out, 1'b0, "decision after comp_clk fell, latch kept");
        decision_ns = 1.0;
        fire();
        same(comp_out, 1'b1, "decision within the phase, latch set");

        $display("%0d checks, %0d failures", checks, failures);
        if (failures == 0) $display("PASS");
        else $display("FAIL: %0d of %0d checks", failures, checks);
        $finish;
    end

endmodule

// Calibration logic bench: cal_sar around the trim model, self-checking
//
// cal_sar drives the DAC of the trim model and reads its comparator. Cases:
//   every target over the DAC range, with and without comparator offset;
//   reset asserted in each cycle of the search, in both clock phases, and as a short pulse;
//   reset while the code is held (after cal_done);
//   clock stopped high and low in the search, in reset and while holding, then restarted;
//   a comparator that decides late in its evaluation phase, and one that decides too late.
// A held value is right when the replica drop is within half a DAC step of vref - offset.
// Prints "failures = N" at the end; a failed check never stops the run.
`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD_NS = 20.0;          // clk_cal, 50 MHz
    localparam real VREF_V = 0.9;
    localparam int  DONE_EDGE = 8;              // cal_done on the eighth rising edge after release
    localparam real FLAG_LIMIT_NS = 300.0;      // flag within 300 ns of reset release

    // clock that can be stopped in either state
    logic clk = 1'b0;
    bit   clock_running = 1'b1;
    always begin
        #(PERIOD_NS / 2);
        if (clock_running) clk = ~clk;
    end

    logic       rst_n = 1'b1;   // high first, then lowered: the reset acts on its edge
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

    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40) $display("FAIL at %0.1f ns: %s", $realtime, what);
            if (failures == 40) $display("(further failures counted, not printed)");
        end
    endtask

    // comparator firings with the half unit on, counted for every case
    int firings_with_half = 0;
    always @(posedge comp_clk) if (half === 1'b1) firings_with_half++;

    // target in DAC units: set the untrimmed I*R so that vref - offset sits at T units
    task automatic set_target(input real target_units, input real offset);
        offset_v = offset;
        ir_ratio = (vref_v - offset) / (target_units * model.UNIT_A * model.REPLICA_OHM);
    endtask

    function automatic real target_units();
        return (vref_v - offset_v) / (ir_ratio * model.UNIT_A * model.REPLICA_OHM);
    endfunction

    function automatic real held_units();
        return 32.0 + code + (half ? 0.5 : 0.0);
    endfunction

    // reset values: code 16, half low, flag low, comparator clock low
    task automatic check_reset_state(input string where);
        check(code === 5'd16 && half === 1'b0 && cal_done === 1'b0 && comp_clk === 1'b0,
              $sformatf("%s: code %b half %b cal_done %b comp_clk %b, not the reset values",
                        where, code, half, cal_done, comp_clk));
    endtask

    // reset asserted in the low phase, held for three rising edges
    task automatic assert_reset();
        @(negedge clk);
        #2 rst_n = 1'b0;
        #1 check_reset_state("reset asserted");
        repeat (3) @(posedge clk);
    endtask

    // release at a falling edge, then count rising edges up to cal_done
    // rising edges until cal_done, at most 40
    task automatic wait_for_flag(inout int edges);
        while (cal_done !== 1'b1 && edges < 40) begin
            @(posedge clk);
            edges++;
            #1;
        end
    endtask

    task automatic release_and_wait(output int edges, output real flag_ns);
        real released;
        @(negedge clk);
        rst_n = 1'b1;
        released = $realtime;
        edges = 0;
        wait_for_flag(edges);
        flag_ns = $realtime - released;
    endtask

    // held result: the replica drop within half a step of vref - offset, checked on the model's DAC
    task automatic check_held(input string what, input int edges, input real flag_ns);
        real step_v, drop_v, error_v;
        step_v  = ir_ratio * model.UNIT_A * model.REPLICA_OHM;
        drop_v  = dac_a * model.REPLICA_OHM;
        error_v = drop_v - (vref_v - offset_v);
        check(cal_done === 1'b1 && half === 1'b1,
              $sformatf("%s: cal_done %b half %b after %0d edges", what, cal_done, half, edges));
        check(error_v <= 0.5 * step_v * (1.0 + 1e-9) && -error_v <= 0.5 * step_v * (1.0 + 1e-9),
              $sformatf("%s: target %0.3f units, held %0.1f (code %0d), %0.2f steps away",
                        what, target_units(), held_units(), code, error_v / step_v));
        check(edges == DONE_EDGE && flag_ns <= FLAG_LIMIT_NS,
              $sformatf("%s: cal_done on edge %0d, %0.1f ns after release", what, edges, flag_ns));
    endtask

    // code, flag and comparator steady while holding
    task automatic check_holding(input string what, input int cycles);
        logic [4:0] held_code;
        int firings_before;
        held_code = code;
        firings_before = model.firings;
        repeat (cycles) @(posedge clk);
        #1;
        check(code === held_code && half === 1'b1 && cal_done === 1'b1 && model.firings == firings_before,
              $sformatf("%s: code or comparator clock moved while holding", what));
    endtask

    // one calibration from reset
    task automatic calibrate(input string what);
        int edges;
        real flag_ns;
        assert_reset();
        release_and_wait(edges, flag_ns);
        check_held(what, edges, flag_ns);
    endtask

    // every target over the DAC range, tenth-unit steps placed between the comparator thresholds
    task automatic target_sweep(input real offset, input string label);
        int failed_before;
        failed_before = failures;
        for (int k = 0; k < 320; k++) begin
            set_target(32.05 + 0.1 * k, offset);
            calibrate($sformatf("%s, target %0.2f", label, 32.05 + 0.1 * k));
        end
        $display("%s: 320 targets from 32.05 to 63.95 units, %0d failed checks", label, failures - failed_before);
    endtask

    // reset in every cycle of the search, in the high and the low phase
    task automatic reset_in_search();
        int failed_before, edges;
        real flag_ns;
        failed_before = failures;
        for (int cycle = 1; cycle <= 7; cycle++) begin
            for (int phase = 0; phase < 2; phase++) begin
                set_target(40.3 + 2.7 * cycle, 0.0);
                assert_reset();
                @(negedge clk);
                rst_n = 1'b1;
                repeat (cycle) @(posedge clk);
                #(phase == 0 ? 3.0 : 13.0);
                rst_n = 1'b0;
                #0.5 check_reset_state($sformatf("reset in search cycle %0d, %s phase", cycle,
                                                 phase == 0 ? "high" : "low"));
                repeat (2) @(posedge clk);
                #1 check_reset_state("reset held in search");
                // another target, so a leftover decision shows
                set_target(61.2 - 3.1 * cycle, 0.0);
                release_and_wait(edges, flag_ns);
                check_held($sformatf("after reset in search cycle %0d", cycle), edges, flag_ns);
            end
        end
        // a reset pulse shorter than a clock cycle, between two rising edges
        for (int cycle = 1; cycle <= 7; cycle++) begin
            set_target(35.6 + 3.3 * cycle, 0.0);
            assert_reset();
            @(negedge clk);
            rst_n = 1'b1;
            repeat (cycle) @(posedge clk);
            #4 rst_n = 1'b0;
            #2 rst_n = 1'b1;
            check_reset_state($sformatf("short reset pulse in search cycle %0d", cycle));
            edges = 0;
            wait_for_flag(edges);
            check_held($sformatf("after a short reset pulse in cycle %0d", cycle), edges, 0.0);
        end
        $display("reset in the search: %0d failed checks", failures - failed_before);
    endtask

    // reset while the code is held
    task automatic reset_while_holding();
        int failed_before;
        failed_before = failures;
        set_target(57.7, 0.0);
        calibrate("before reset while holding");
        check_holding("before reset while holding", 5);
        #3 rst_n = 1'b0;
        #0.5 check_reset_state("reset while holding");
        repeat (2) @(posedge clk);
        #1 check_reset_state("reset held after holding");
        set_target(34.4, 0.0);
        begin
            int edges;
            real flag_ns;
            release_and_wait(edges, flag_ns);
            check_held("after reset while holding", edges, flag_ns);
        end
        check_holding("after reset while holding", 5);
        $display("reset while holding: %0d failed checks", failures - failed_before);
    endtask

    // clock stopped high or low in each cycle of the search, 1 us, then restarted
    task automatic stopped_clock();
        int failed_before, edges;
        failed_before = failures;
        for (int cycle = 1; cycle <= 7; cycle++) begin
            for (int level = 0; level < 2; level++) begin
                set_target(33.35 + 4.1 * cycle, 0.0);
                assert_reset();
                @(negedge clk);
                rst_n = 1'b1;
                edges = 0;
                repeat (cycle) begin
                    @(posedge clk);
                    edges++;
                end
                if (level == 0) @(negedge clk);
                #1 clock_running = 1'b0;   // clk stays high (level 1) or low (level 0)
                #1000;
                check(cal_done === 1'b0 && clk === level[0],
                      $sformatf("stopped clock in cycle %0d: flag rose or the clock moved", cycle));
                clock_running = 1'b1;
                wait_for_flag(edges);
                check_held($sformatf("clock stopped %s in search cycle %0d", level ? "high" : "low", cycle),
                           edges, 0.0);
            end
        end
        // reset asserted and released with the clock stopped, then the clock restarted
        set_target(50.55, 0.0);
        @(negedge clk);
        #1 clock_running = 1'b0;
        #200 rst_n = 1'b0;
        #1 check_reset_state("reset with the clock stopped");
        #200 rst_n = 1'b1;
        #200 check_reset_state("released with the clock stopped");
        clock_running = 1'b1;
        edges = 0;
        wait_for_flag(edges);
        check_held("reset with the clock stopped, then restarted", edges, 0.0);
        // clock stopped while holding
        @(negedge clk);
        #1 clock_running = 1'b0;
        #1000 clock_running = 1'b1;
        check_holding("clock stopped while holding", 5);
        $display("stopped clock: %0d failed checks", failures - failed_before);
    endtask

    // comparator deciding late in its evaluation phase
    task automatic late_comparator();
        int failed_before, off_targets;
        failed_before = failures;
        decision_ns = 9.0;
        regeneration_ns = 0.05;
        for (int k = 0; k < 64; k++) begin
            set_target(32.25 + 0.5 * k, 0.0);
            calibrate($sformatf("decision at 9 ns, target %0.2f", 32.25 + 0.5 * k));
        end
        $display("late comparator, decision 9 ns into a 10 ns evaluation: %0d failed checks", failures - failed_before);
        // a decision that misses the evaluation phase is lost: the bench must see it
        decision_ns = 10.5;
        off_targets = 0;
        for (int k = 0; k < 64; k++) begin
            int edges;
            real flag_ns;
            set_target(32.25 + 0.5 * k, 0.0);
            assert_reset();
            release_and_wait(edges, flag_ns);
            if (held_units() - target_units() > 0.5 || target_units() - held_units() > 0.5) off_targets++;
        end
        $display("decision at 10.5 ns, after the evaluation phase: %0d of 64 targets held off by more than half a step",
                 off_targets);
        check(off_targets > 0, "a decision after the evaluation phase went unseen by the bench");
        decision_ns = 0.3;
    endtask

    initial begin
        $display("logic bench: cal_sar with the trim model, clk_cal %0.0f ns", PERIOD_NS);
        #5 rst_n = 1'b0;
        #5 check_reset_state("power-on reset");

        $display("every target over the DAC range");
        target_sweep(0.0, "no offset");
        target_sweep(12e-3, "offset +12 mV");
        target_sweep(-12e-3, "offset -12 mV");

        $display("reset in the search");
        reset_in_search();
        $display("reset while holding");
        reset_while_holding();
        $display("clock stopped and restarted");
        stopped_clock();
        $display("late comparator");
        late_comparator();

        check(firings_with_half == 0,
              $sformatf("the comparator fired %0d times with the half unit on", firings_with_half));
        $display("logic bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

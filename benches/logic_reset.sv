// Calibration logic reset test: every output known after reset, whatever the inputs do
//
// cal_sar starts with every input unknown. Reset is then asserted while the clock and the
// comparator input are unknown, floating or toggling, and every output is sampled each
// nanosecond while reset is held: each must be a known 0 or 1 (the logic bench checks the
// reset values themselves). After release
// with a known comparator input, the outputs must stay known through a whole calibration.
// Prints "reset_unknowns = N", the number of samples with an unknown output.
`timescale 1ns / 1ps

module logic_reset;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       comp_out = 1'bx;
    logic [4:0] code;
    logic       half, cal_done, comp_clk;

    cal_sar dut (
        .clk(clk), .rst_n(rst_n), .comp_out(comp_out),
        .code(code), .half(half), .cal_done(cal_done), .comp_clk(comp_clk)
    );

    int samples = 0;
    int unknowns = 0;

    // one sample of every output: an unknown or floating bit makes the reduction unknown
    task automatic sample(input string where);
        logic [7:0] outputs;
        outputs = {code, half, cal_done, comp_clk};
        samples++;
        if ((^outputs) === 1'bx) begin
            unknowns++;
            if (unknowns <= 20)
                $display("  unknown output at %0.1f ns (%s): code %b half %b cal_done %b comp_clk %b",
                         $realtime, where, code, half, cal_done, comp_clk);
        end
    endtask

    // sample every nanosecond for a while
    task automatic watch(input int nanoseconds, input string where);
        repeat (nanoseconds) begin
            #1 sample(where);
        end
    endtask

    // inputs toggling at unrelated rates, each may be driven unknown or floating
    bit clock_toggling = 1'b0;
    bit comparator_toggling = 1'b0;
    always #7.3 if (clock_toggling) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
    always #3.1 if (comparator_toggling) comp_out = (comp_out === 1'b1) ? 1'b0 : 1'b1;

    initial begin
        $display("reset test: cal_sar with unknown and toggling inputs");

        // everything unknown, a few unknown clock edges
        #10 clk = 1'b0;
        #10 clk = 1'bx;
        #10 clk = 1'b1;
        #10 clk = 1'bx;

        // reset from unknown, clock and comparator unknown
        #5 rst_n = 1'b0;
        $display("reset asserted, clock and comparator input unknown");
        watch(100, "clock and comparator unknown");

        // clock floating, comparator toggling
        clk = 1'bz;
        comparator_toggling = 1'b1;
        $display("reset held, clock floating, comparator input toggling");
        watch(100, "clock floating");

        // clock toggling, comparator unknown
        comparator_toggling = 1'b0;
        comp_out = 1'bx;
        clk = 1'b0;
        clock_toggling = 1'b1;
        $display("reset held, clock toggling, comparator input unknown");
        watch(200, "clock toggling, comparator unknown");

        // both toggling, comparator floating between
        comparator_toggling = 1'b1;
        $display("reset held, clock and comparator input toggling");
        watch(200, "both toggling");
        comparator_toggling = 1'b0;
        comp_out = 1'bz;
        watch(50, "clock toggling, comparator floating");

        // reset pulsed from high with an unknown clock
        clock_toggling = 1'b0;
        clk = 1'bx;
        rst_n = 1'b1;
        #3 rst_n = 1'b0;
        $display("reset pulsed again, clock unknown");
        watch(50, "second reset, clock unknown");

        // release with a known, toggling comparator: known through a calibration and the hold
        clk = 1'b0;
        comp_out = 1'b0;
        comparator_toggling = 1'b1;
        clock_toggling = 1'b1;
        #20 rst_n = 1'b1;
        $display("released, comparator input toggling");
        watch(400, "after release");
        $display("reset test: %0d samples, cal_done %b at the end", samples, cal_done);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule

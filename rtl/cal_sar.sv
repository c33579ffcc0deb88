// Calibration search: successive approximation of the 5-bit DAC trim code
//
// Timing (clk = clk_cal, 50 MHz): after rst_n is released, two synchroniser stages, then one bit a
// cycle. The DAC takes a trial code on a rising edge, the comparator fires on the falling edge that
// follows (comp_clk is high during the low phase), and the decision is stored on the next rising edge.
// cal_done rises on the eighth rising edge after release.
//
// comp_out high means the replica drop exceeds vref, so the trial bit is too large and is cleared.
// The half-LSB unit stays off while deciding, so the search returns floor(T) for a target of T units;
// half then rises with cal_done and the held current is floor(T) + 0.5, within half a unit of T.

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,       // asynchronous, low active
    input  logic       comp_out,    // comparator decision, valid at the rising edge
    output logic [4:0] code,        // DAC trim code, 16 while in reset
    output logic       half,        // half-LSB unit, high once the code is held
    output logic       cal_done,
    output logic       comp_clk     // comparator clock, high while the comparator evaluates
);

    // reset synchroniser: asynchronous assertion, release on the second rising edge
    logic sync_first, sync_rst_n;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync_first <= 1'b0;
            sync_rst_n <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            sync_rst_n <= sync_first;
        end
    end

    // search state
    logic [4:0] trial_bit;   // one-hot, the bit under decision
    logic       searching;

    always_ff @(posedge clk or negedge sync_rst_n) begin
        if (!sync_rst_n) begin
            code      <= 5'b10000;
            trial_bit <= 5'b10000;
            searching <= 1'b0;
            half      <= 1'b0;
            cal_done  <= 1'b0;
        end else if (!searching && !cal_done) begin
            // first cycle: trial of the top bit, code 16
            code      <= 5'b10000;
            trial_bit <= 5'b10000;
            searching <= 1'b1;
        end else if (searching) begin
            if (trial_bit == 5'b00001) begin
                code      <= comp_out ? (code & ~trial_bit) : code;
                searching <= 1'b0;
                half      <= 1'b1;
                cal_done  <= 1'b1;
            end else begin
                code      <= (comp_out ? (code & ~trial_bit) : code) | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;
            end
        end
    end

    // comparator clock: the enable changes only while clk is high, so the gated low phase is clean
    assign comp_clk = searching & ~clk;

endmodule

// Trim model: current DAC, replica load and StrongARM comparator as real numbers
//
// DAC:        I = Iu * (32 + code + half/2), Iu = 5.2 uA; the same current flows in the main
//             output and in the replica output.
// Replica:    9 R_u = 3.6 kohm with 200 fF to ground, so
//             v_replica(t) = I*R + (v_start - I*R) * exp(-(t - t_change) / (R*C)).
// Untrimmed:  ir_ratio scales Iu*R together (1.0 is the drawn value, 48 Iu * 3.6 kohm = 0.899 V
//             at code 16); the target is vref / (ir_ratio * Iu * R) units.
// Comparator: fires on the rising edge of comp_clk, decides inp > inn with inp = replica + offset
//             and inn = vref (1 kohm from a decoupled node carries no DC current), and sets its
//             SR latch after decision_ns + regeneration_ns * ln(swing / |dv|). A decision that is
//             not complete when comp_clk falls is lost, and the latch keeps its last state.
`timescale 1ns / 1ps

module automatic agrim_trim_model #(
    parameter real UNIT_A       = 5.2e-6,     // Iu, one DAC unit
    parameter real REPLICA_OHM  = 3600.0,     // 9 R_u
    parameter real REPLICA_F    = 200e-15,    // replica MIM
    parameter real SWING_V      = 1.8         // latch output swing, the end of regeneration
) (
    input  logic [4:0] code,
    input  logic       half,
    input  logic       comp_clk,
    input  real        ir_ratio,          // untrimmed Iu*R over the drawn value
    input  real        vref_v,            // comparator reference
    input  real        offset_v,          // comparator input offset, added to the replica side
    input  real        decision_ns,       // decision delay at a large input
    input  real        regeneration_ns,   // latch regeneration time constant
    output real        dac_a,             // DAC output current
    output real        replica_v,         // replica node voltage, updated on every change
    output logic       comp_out           // high when the replica drop exceeds vref
);

    localparam real TAU_NS = REPLICA_OHM * REPLICA_F * 1e9;   // 0.72 ns

    // DAC
    function real dac_current(input logic [4:0] c, input logic h, input real ratio);
        if ((^{c, h}) === 1'bx) return 0.0;   // unknown switch state: no defined current
        return ratio * UNIT_A * (32.0 + c + (h ? 0.5 : 0.0));
    endfunction

    // replica: first-order settling from the last change
    real v_start = 0.0;
    real v_final = 0.0;
    real t_change = 0.0;

    function real replica_at(input real t_ns);
        return v_final + (v_start - v_final) * $exp(-(t_ns - t_change) / TAU_NS);
    endfunction

    assign dac_a = dac_current(code, half, ir_ratio);

    always @(code, half, ir_ratio) begin
        v_start  = replica_at($realtime);
        t_change = $realtime;
        v_final  = dac_current(code, half, ir_ratio) * REPLICA_OHM;
    end

    // replica voltage for waveforms, sampled every 0.1 ns of the settling
    always begin
        replica_v = replica_at($realtime);
        #0.1;
    end

    // comparator: input magnitude, floored where the latch would hang
    function real magnitude(input real v);
        return (v < 0.0 ? -v : v) > 1e-12 ? (v < 0.0 ? -v : v) : 1e-12;
    endfunction

    // comparator: SR latch state unknown at power-up
    int   firings = 0;
    real  last_dv = 0.0;
    real  last_delay_ns = 0.0;
    initial comp_out = 1'bx;

    always @(posedge comp_clk) begin
        real dv, delay_ns;
        logic decision;
        int firing;
        dv       = replica_at($realtime) + offset_v - vref_v;
        decision = dv > 0.0;
        delay_ns = decision_ns + regeneration_ns * $ln(SWING_V / magnitude(dv));
        firings++;
        firing        = firings;
        last_dv       = dv;
        last_delay_ns = delay_ns;
        fork
            begin
                #(delay_ns);
                // lost if the evaluation phase ended or a later firing began
                if (comp_clk === 1'b1 && firing == firings) comp_out = decision;
            end
        join_none
    end

endmodule

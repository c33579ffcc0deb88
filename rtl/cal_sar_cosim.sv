// Co-simulation wrapper of cal_sar for the ngspice d_cosim element (Icarus, "ivlng")
//
// One input vector and one output vector. d_cosim fills each vector from the A-element's node list
// most significant bit first: the first node of a list is bit [N-1], the last node is bit [0].
// With the vectors packed as below, the element reads in port order:
//   a_logic [clk_cal rst_n comp_out] [code4 code3 code2 code1 code0 half cal_done comp_clk] model
`timescale 1ns / 1ps

module cal_sar_cosim (
    input  logic [2:0] inputs,    // {clk, rst_n, comp_out}
    output logic [7:0] outputs    // {code[4:0], half, cal_done, comp_clk}
);

    cal_sar search (
        .clk      (inputs[2]),
        .rst_n    (inputs[1]),
        .comp_out (inputs[0]),
        .code     (outputs[7:3]),
        .half     (outputs[2]),
        .cal_done (outputs[1]),
        .comp_clk (outputs[0])
    );

endmodule

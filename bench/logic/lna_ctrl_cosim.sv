// lna_ctrl for d_cosim

// d_cosim's Icarus shim maps the instance's first input and output onto each vector's left
// bit, and reads time from this file's timescale, which lna_ctrl.sv does not set.
`timescale 1ns / 1ps
module lna_ctrl_cosim (
    input  logic [0:3] requests,  // CLK, RST_N, EN_REQ, GAIN_REQ
    output logic [0:3] controls   // EN, FAST, LG, READY
);
    lna_ctrl ctrl (
        .CLK(requests[0]), .RST_N(requests[1]), .EN_REQ(requests[2]), .GAIN_REQ(requests[3]),
        .EN(controls[0]), .FAST(controls[1]), .LG(controls[2]), .READY(controls[3])
    );
endmodule

// Gain-step controller for d_cosim

`timescale 1ns / 1ps

// d_cosim gives the first node of each SPICE list the highest bit, so the
// deck lists [clk rst_n gain_req] and [gain_low gain_ready unknown].
module lna_gain_ctrl_cosim (
    input  logic [2:0] ports_in,
    output logic [2:0] ports_out
);

    logic clk, rst_n, gain_req;
    logic gain_low, gain_ready;
    logic unknown;

    assign {clk, rst_n, gain_req} = ports_in;

    lna_gain_ctrl controller (
        .clk(clk),
        .rst_n(rst_n),
        .gain_req(gain_req),
        .gain_low(gain_low),
        .gain_ready(gain_ready)
    );

    // flag an unknown or high-impedance bit on any port of the controller
    assign unknown = ((^{clk, rst_n, gain_req, gain_low, gain_ready}) === 1'bx);

    assign ports_out = {gain_low, gain_ready, unknown};

endmodule

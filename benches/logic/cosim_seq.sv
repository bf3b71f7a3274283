// The sequencer as ngspice's d_cosim sees it: one input and one output vector, since the
// Icarus shim orders separate ports by its own rule. Bench wrapper only; not synthesised.
// in[0] CLK, in[1] RST_N, in[2] EN; out[0] DIV_RST, out[1] READY

`timescale 1ns / 1ps
`default_nettype none

module cuniq_seq_cosim (
    input  wire logic [2:0] in,
    output wire logic [1:0] out
);
    cuniq_seq dut (
        .CLK(in[0]), .RST_N(in[1]), .EN(in[2]), .DIV_RST(out[0]), .READY(out[1])
    );
endmodule

`default_nettype wire

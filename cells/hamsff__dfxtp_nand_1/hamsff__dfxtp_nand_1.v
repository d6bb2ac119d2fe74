// hamsff__dfxtp_nand_1: positive-edge D flip-flop (NAND-MSFF), functional model.
`timescale 1ns / 1ps
`default_nettype none
module hamsff__dfxtp_nand_1 (
    input  wire CLK,
    input  wire D,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output reg  Q
);
    always @(posedge CLK) Q <= D;
endmodule
`default_nettype wire

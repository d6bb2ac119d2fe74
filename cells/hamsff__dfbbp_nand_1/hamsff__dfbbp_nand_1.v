// hamsff__dfbbp_nand_1: positive-edge D flip-flop with active-low asynchronous set and
// reset (NAND-MSFF), functional model.  SET_B wins when both are low (Q=1), as in the
// cell; when SET_B rises while RESET_B is still low, the cell falls to Q=0.
`timescale 1ns / 1ps
`default_nettype none
module hamsff__dfbbp_nand_1 (
    input  wire CLK,
    input  wire D,
    input  wire SET_B,
    input  wire RESET_B,
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR,
`endif
    output reg  Q
);
    always @(posedge CLK or negedge SET_B or negedge RESET_B)
        if (!SET_B)        Q <= 1'b1;
        else if (!RESET_B) Q <= 1'b0;
        else               Q <= D;
    always @(posedge SET_B)
        if (!RESET_B) Q <= 1'b0;
endmodule
`default_nettype wire

// Flip-flops for yosys dfflibmap: plain, and with asynchronous active-low set and
// reset (reset wins when both are low, as in the hamsff dfbbp cells).
module liberty_map_plain (input wire clk, input wire d, output reg q);
  always @(posedge clk) q <= d;
endmodule

module liberty_map_sr (input wire clk, input wire d, input wire set_b, input wire reset_b,
                       output reg q);
  always @(posedge clk or negedge set_b or negedge reset_b)
    if (!reset_b) q <= 1'b0;
    else if (!set_b) q <= 1'b1;
    else q <= d;
endmodule

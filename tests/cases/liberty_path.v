// Two flops of the hamsff cell FLOP with a kit inverter between them
// (FLOP is replaced by tests/check_liberty.tcl).
module liberty_path (input wire clk, input wire d, output wire q);
  wire q1, n1;
  FLOP f1 (.CLK(clk), .D(d), .Q(q1));
  sky130_fd_sc_hd__inv_1 u1 (.A(q1), .Y(n1));
  FLOP f2 (.CLK(clk), .D(n1), .Q(q));
endmodule

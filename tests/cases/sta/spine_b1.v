// Test netlist for Eclat's OpenSTA tests: spine.v with the launch flop's Q on
// u_logic/B1 (the pin Eclat's spine path uses), A1_N on the port a1_n.
module spine (clk, din, a1_n, a2_n, b2, dout);
  input clk;
  input din;
  input a1_n;
  input a2_n;
  input b2;
  output dout;
  wire clk_trunk, clk_launch, clk_capture, q_launch, x_logic;
  sky130_fd_sc_hd__clkbuf_4 clk_root (.A(clk), .X(clk_trunk));
  sky130_fd_sc_hd__clkbuf_4 clk_br_launch (.A(clk_trunk), .X(clk_launch));
  sky130_fd_sc_hd__clkbuf_4 clk_br_capture (.A(clk_trunk), .X(clk_capture));
  sky130_fd_sc_hd__dfxtp_1 ff_launch (.CLK(clk_launch), .D(din), .Q(q_launch));
  sky130_fd_sc_hd__a2bb2o_1 u_logic (.A1_N(a1_n), .A2_N(a2_n), .B1(q_launch), .B2(b2), .X(x_logic));
  sky130_fd_sc_hd__dfxtp_1 ff_capture (.CLK(clk_capture), .D(x_logic), .Q(dout));
endmodule

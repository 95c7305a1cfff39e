// The design Eclat's Yosys mapping check maps (src/tools/yosys.rs map_check:
// `eclat run` maps it onto the library of the spec's default netlist kind, and
// tests/yosys.rs onto the test Liberty), for a library of three cells
// (dfxtp_1, a2bb2o_1, clkbuf_4): the logic x = (b1 & b2) | (~a1_n & ~a2_n) is the
// a2bb2o cell instantiated, the clock goes through clkbuf_4, and the registers are
// `always` blocks for dfflibmap to map. (ABC cannot map written logic onto this
// library: it refuses a library with fewer than three combinational cell classes.)
module small_cells (clk, a1_n, a2_n, b1, b2, q);
  input clk, a1_n, a2_n, b1, b2;
  output reg q;
  reg ra1_n, ra2_n, rb1, rb2;
  wire x, ck;
  sky130_fd_sc_hd__clkbuf_4 u_ck (.A(clk), .X(ck));
  sky130_fd_sc_hd__a2bb2o_1 u_x (.A1_N(ra1_n), .A2_N(ra2_n), .B1(rb1), .B2(rb2), .X(x));
  always @(posedge ck) begin
    ra1_n <= a1_n;
    ra2_n <= a2_n;
    rb1 <= b1;
    rb2 <= b2;
    q <= x;
  end
endmodule

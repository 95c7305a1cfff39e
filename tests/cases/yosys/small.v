// Test design for Eclat's Yosys mapping check: registered inputs, logic of the
// shape of a2bb2o, x = (b1 & b2) | (~a1_n & ~a2_n), and a registered output.
module small_logic (clk, a1_n, a2_n, b1, b2, q);
  input clk, a1_n, a2_n, b1, b2;
  output reg q;
  reg ra1_n, ra2_n, rb1, rb2;
  wire x = (rb1 & rb2) | (~ra1_n & ~ra2_n);
  always @(posedge clk) begin
    ra1_n <= a1_n;
    ra2_n <= a2_n;
    rb1 <= b1;
    rb2 <= b2;
    q <= x;
  end
endmodule

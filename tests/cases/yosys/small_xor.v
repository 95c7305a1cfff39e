// Test design for Eclat's Yosys mapping check: registered XOR, logic that the
// three-cell test library (no inverter, no XOR) cannot hold.
module small_xor (clk, a, b, q);
  input clk, a, b;
  output reg q;
  always @(posedge clk) q <= a ^ b;
endmodule

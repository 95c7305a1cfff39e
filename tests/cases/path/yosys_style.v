/* A netlist in the form Yosys writes (attributes, escaped names, constants,
   bus bits, parameters, assigns), written for the instance reader's test. */

(* top =  1  *)
(* src = "spine.v:1.1-12.10" *)
module spine(clk, din, dout);
  (* src = "spine.v:2.9-2.12" *)
  input clk;
  wire clk;
  input din;
  wire din;
  output dout;
  wire dout;
  wire _0_;
  wire _1_;
  wire _2_;
  wire [1:0] bus;
  (* module_not_derived = 32'd1 *)
  (* src = "spine.v:8.3-8.40" *)
  sky130_fd_sc_hd__dfxtp_1 _3_ (
    .CLK(clk),
    .D(din),
    .Q(_0_)
  );
  sky130_fd_sc_hd__a2bb2o_1 _4_ (
    .A1_N(_0_),
    .A2_N(1'h0),
    .B1(bus[0]),
    .B2(bus[1]),
    .X(_1_)
  );
  sky130_fd_sc_hd__clkbuf_4 \u$x[0]  (
    .A(clk),
    .X(_2_)
  );
  sky130_fd_sc_hd__dfxtp_1 #(
    .P(1)
  ) ff2 (
    .CLK(_2_),
    .D(_1_),
    .Q(dout)
  );
  assign bus = { 1'h0, 1'h0 };
endmodule

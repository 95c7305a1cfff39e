# Yosys test cases

Written by the project for its Yosys and OpenSTA tests.

- eclat_test.lib: TEST DATA ONLY. A Liberty with three cells named as
  sky130_fd_sc_hd's dfxtp_1, a2bb2o_1 and clkbuf_4, with area, pin directions,
  functions, an ff group and 2x2 tables of made-up round numbers (not copied from
  any library, not simulated). Also used by tests/sta.rs so that the saved
  OpenSTA reports hold no kit values.
- small.v: registers and the a2bb2o-shaped logic written as an expression.
  Yosys 0.69's ABC cannot map it onto eclat_test.lib (ABC refuses a library with
  fewer than three combinational cell classes); it maps onto the kit library.
- The design the run maps is written from each library's own cells
  (src/tools/yosys/design.rs; production code reads no file under tests/):
  for eclat_test.lib, a2bb2o_1 and clkbuf_4 instantiated between registers.
  It maps onto eclat_test.lib (flops by dfflibmap, ABC has nothing to map).
  tests/yosys.rs also cuts eclat_test.lib to dfxtp_1 and a2bb2o_1 at test
  time (the cells of the CI run's plain library).
- small_xor.v: a registered XOR that eclat_test.lib cannot hold.

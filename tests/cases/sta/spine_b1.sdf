(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "spine")
  (VENDOR "eclat")
  (PROGRAM "eclat test case: spine.sdf on u_logic/B1, no timing checks")
  (VERSION "0")
  (DIVIDER /)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "spine")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT clk_root/X clk_br_launch/A (0.0011:0.0011:0.0011) (0.0012:0.0012:0.0012))
        (INTERCONNECT clk_root/X clk_br_capture/A (0.0021:0.0021:0.0021) (0.0022:0.0022:0.0022))
        (INTERCONNECT clk_br_launch/X ff_launch/CLK (0.0031:0.0031:0.0031) (0.0032:0.0032:0.0032))
        (INTERCONNECT clk_br_capture/X ff_capture/CLK (0.0041:0.0041:0.0041) (0.0042:0.0042:0.0042))
        (INTERCONNECT ff_launch/Q u_logic/B1 (0.0051:0.0051:0.0051) (0.0057:0.0057:0.0057))
        (INTERCONNECT u_logic/X ff_capture/D (0.0063:0.0063:0.0063) (0.0068:0.0068:0.0068))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__clkbuf_4")
    (INSTANCE clk_root)
    (DELAY (ABSOLUTE (IOPATH A X (0.1013:0.1013:0.1013) (0.1024:0.1024:0.1024))))
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__clkbuf_4")
    (INSTANCE clk_br_launch)
    (DELAY (ABSOLUTE (IOPATH A X (0.1117:0.1117:0.1117) (0.1128:0.1128:0.1128))))
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__clkbuf_4")
    (INSTANCE clk_br_capture)
    (DELAY (ABSOLUTE (IOPATH A X (0.1219:0.1219:0.1219) (0.1221:0.1221:0.1221))))
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__dfxtp_1")
    (INSTANCE ff_launch)
    (DELAY (ABSOLUTE (IOPATH (posedge CLK) Q (0.3016:0.3016:0.3016) (0.3029:0.3029:0.3029))))
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__a2bb2o_1")
    (INSTANCE u_logic)
    (DELAY (ABSOLUTE (IOPATH B1 X (0.2014:0.2014:0.2014) (0.2135:0.2135:0.2135))))
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__dfxtp_1")
    (INSTANCE ff_capture)
    (DELAY (ABSOLUTE (IOPATH (posedge CLK) Q (0.3117:0.3117:0.3117) (0.3128:0.3128:0.3128))))
  )
)

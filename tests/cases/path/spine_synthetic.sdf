(DELAYFILE
  (SDFVERSION "3.0")
  (DESIGN "spine")
  (VENDOR "Eclat")
  (PROGRAM "eclat")
  (VERSION "0.1.0")
  (DIVIDER /)
  (VOLTAGE 1.8:1.8:1.8)
  (PROCESS "tt")
  (TEMPERATURE 25:25:25)
  (TIMESCALE 1ns)
  (CELL
    (CELLTYPE "spine")
    (INSTANCE)
    (DELAY
      (ABSOLUTE
        (INTERCONNECT clk clk_root/A (0.101000:0.101000:0.101000) (0.101500:0.101500:0.101500))
        (INTERCONNECT clk_root/X clk_br_launch/A (0.105000:0.105000:0.105000) (0.107500:0.107500:0.107500))
        (INTERCONNECT clk_root/X clk_br_capture/A (0.545000:0.545000:0.545000) (0.567500:0.567500:0.567500))
        (INTERCONNECT clk_br_launch/X ff_launch/CLK (0.109000:0.109000:0.109000) (0.113500:0.113500:0.113500))
        (INTERCONNECT clk_br_capture/X ff_capture/CLK (0.117000:0.117000:0.117000) (0.125500:0.125500:0.125500))
        (INTERCONNECT din ff_launch/D (0.000100:0.000100:0.000100) (0.000100:0.000100:0.000100))
        (INTERCONNECT ff_launch/Q u_logic/B1 (0.121000:0.121000:0.121000) (0.142000:0.142000:0.142000))
        (INTERCONNECT u_logic/X ff_capture/D (0.125000:0.125000:0.125000) (0.150000:0.150000:0.150000))
        (INTERCONNECT ff_capture/Q dout (0.158000:0.158000:0.158000) (0.163000:0.163000:0.163000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__clkbuf_4")
    (INSTANCE clk_root)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.103000:0.103000:0.103000) (0.104500:0.104500:0.104500))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__clkbuf_4")
    (INSTANCE clk_br_launch)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.107000:0.107000:0.107000) (0.110500:0.110500:0.110500))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__clkbuf_4")
    (INSTANCE clk_br_capture)
    (DELAY
      (ABSOLUTE
        (IOPATH A X (0.115000:0.115000:0.115000) (0.122500:0.122500:0.122500))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__dfxtp_1")
    (INSTANCE ff_launch)
    (DELAY
      (ABSOLUTE
        (IOPATH (posedge CLK) Q (0.575000:0.575000:0.575000) (0.650000:0.650000:0.650000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__a2bb2o_1")
    (INSTANCE u_logic)
    (DELAY
      (ABSOLUTE
        (IOPATH B1 X (0.123000:0.123000:0.123000) (0.146000:0.146000:0.146000))
      )
    )
  )
  (CELL
    (CELLTYPE "sky130_fd_sc_hd__dfxtp_1")
    (INSTANCE ff_capture)
    (DELAY
      (ABSOLUTE
        (IOPATH (posedge CLK) Q (0.730000:0.730000:0.730000) (0.157000:0.157000:0.157000))
      )
    )
  )
)

# Liberty samples

Written by `eclat run --publish` from the run made by `target/release/eclat run --publish --workers 5 --out runs/publish33` at commit 29223c086b77. Each library is Eclat's own characterization (ngspice) of the sample's cells; a library is copied here only when it holds every arc the spine's clock paths and data path need (OpenSTA drops a path through a missing arc without a warning).

- eclat_hd_extracted_tt_025C_1v80.lib: extracted netlists; can time the spine's clock paths and data path.
  It cannot time the setup check at ff_capture/D: it holds no sky130_fd_sc_hd__dfxtp_1 CLK->D (setup_rising).
  It cannot time the hold check at ff_capture/D: it holds no sky130_fd_sc_hd__dfxtp_1 CLK->D (hold_rising).
- eclat_hd_plain_tt_025C_1v80.lib: NOT PUBLISHED (plain netlists): it cannot time the spine: the launch clock path clk -> ff_launch/CLK needs sky130_fd_sc_hd__clkbuf_4 A->X (combinational); the data path ff_launch/CLK -> ff_capture/D needs sky130_fd_sc_hd__dfxtp_1 CLK->Q (rising_edge); the capture clock path clk -> ff_capture/CLK needs sky130_fd_sc_hd__clkbuf_4 A->X (combinational).
  It cannot time the setup check at ff_capture/D: it holds no sky130_fd_sc_hd__dfxtp_1 CLK->D (setup_rising).
  It cannot time the hold check at ff_capture/D: it holds no sky130_fd_sc_hd__dfxtp_1 CLK->D (hold_rising).

# Characterization tables before and after edges measured after a real opposite edge (issue 20)

Made by `python3 scripts/compare-characterized.py OLD runs/publish extracted plain` (OLD: a copy of the run folder of the run at 528a41d) on the characterized.json of two whole main-job runs of the default spec (`eclat`):

- OLD: `target/release/eclat run --publish --workers 6 --out runs/publish` at 528a41d: every combinational table, direct run and pin capacitance run measured its edge from the DC state before it (each transient started at DC with the pin at the edge's start level).
- NEW: `target/release/eclat run --publish --workers 6 --out runs/publish` at ff02f8f, the run behind reports/spine-report.md: each measured edge follows a real opposite edge of the pin (a history edge from a DC state at the measured edge's end level, then the settle time, 1 ns + 2 ramps + 30 ns/pF, checked to be at least 3 output transitions), and every crossing is measured below 1 fs.

The same two runs also differ in the printing of the decks (crossings measured twice and printed as whole picoseconds and the fraction: the old dfxtp_1 entries sat on a 0.01 ps grid, see the rows of dfxtp_1, which move by at most 0.02 ps); nothing else in the characterization changed between them (the path deck's port drive changes no table). The flip-flop decks measured after real clock edges before as well: dfxtp_1 CLK->Q moves only by the printing.

Each row: the median change NEW - OLD over the table's grid points (ps and % of OLD, each the median of its own column) and the largest |change| with its point. Pin capacitances: the change of each in %.

### extracted netlists

| arc and side state | table | median change | largest change | at (slew ns, load pF) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK->Q {} | cell_rise | -0.00 ps (-0.00%) | -0.01 ps (-0.00%) | (0.650743, 0.0618331) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q {} | cell_fall | -0.00 ps (-0.00%) | -0.01 ps (-0.00%) | (0.282311, 0.0005) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q {} | rise_transition | +0.00 ps (+0.00%) | +0.01 ps (+0.00%) | (0.0230506, 0.162058) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q {} | fall_transition | +0.00 ps (+0.00%) | +0.02 ps (+0.07%) | (1.5, 0.00343455) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=0} | cell_rise | -2.35 ps (-0.56%) | -3.00 ps (-0.88%) | (0.282311, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=0} | cell_fall | -0.00 ps (-0.00%) | -0.49 ps (-0.06%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=0} | rise_transition | +0.00 ps (+0.00%) | +0.06 ps (+0.12%) | (1.5, 0.00340849) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=0} | fall_transition | +0.00 ps (+0.00%) | +0.01 ps (+0.00%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=1} | cell_rise | -3.19 ps (-0.73%) | -3.83 ps (-1.09%) | (0.282311, 0.00130547) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=1} | cell_fall | -0.00 ps (-0.00%) | -0.47 ps (-0.05%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=1} | rise_transition | -0.01 ps (-0.00%) | -0.28 ps (-1.03%) | (0.0531329, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=1} | fall_transition | +0.00 ps (+0.00%) | +0.02 ps (+0.00%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=1,B2=0} | cell_rise | -2.35 ps (-0.56%) | -3.00 ps (-0.88%) | (0.282311, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=1,B2=0} | cell_fall | -0.00 ps (-0.00%) | -0.48 ps (-0.06%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=1,B2=0} | rise_transition | +0.00 ps (+0.00%) | +0.05 ps (+0.16%) | (0.650743, 0.00130547) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=1,B2=0} | fall_transition | +0.00 ps (+0.00%) | +0.02 ps (+0.00%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=0} | cell_rise | -0.00 ps (-0.00%) | -0.00 ps (-0.00%) | (1.5, 0.0606665) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=0} | cell_fall | -0.00 ps (-0.00%) | -0.48 ps (-0.06%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=0} | rise_transition | -0.00 ps (-0.00%) | +0.03 ps (+0.10%) | (0.122474, 0.00130547) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=0} | fall_transition | +0.00 ps (+0.00%) | -0.01 ps (-0.03%) | (0.0230506, 0.00340849) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=1} | cell_rise | -0.86 ps (-0.17%) | -0.96 ps (-0.40%) | (0.0230506, 0.00130547) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=1} | cell_fall | -0.00 ps (-0.00%) | -0.46 ps (-0.05%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=1} | rise_transition | -0.01 ps (-0.01%) | -0.32 ps (-0.94%) | (1.5, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=1} | fall_transition | -0.00 ps (-0.00%) | +0.02 ps (+0.00%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=1,B2=0} | cell_rise | +0.00 ps (+0.00%) | +0.00 ps (+0.00%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=1,B2=0} | cell_fall | -0.00 ps (-0.00%) | -0.47 ps (-0.06%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=1,B2=0} | rise_transition | +0.00 ps (+0.00%) | +0.03 ps (+0.10%) | (1.5, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=1,B2=0} | fall_transition | +0.00 ps (+0.00%) | +0.01 ps (+0.00%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=0,A2_N=1,B2=1} | cell_rise | -0.87 ps (-0.39%) | -1.27 ps (-0.47%) | (1.5, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=0,A2_N=1,B2=1} | cell_fall | -7.13 ps (-1.53%) | -9.07 ps (-1.85%) | (0.650743, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=0,A2_N=1,B2=1} | rise_transition | +0.01 ps (+0.00%) | +0.14 ps (+0.26%) | (1.5, 0.00130547) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=0,A2_N=1,B2=1} | fall_transition | +0.02 ps (+0.02%) | +0.59 ps (+0.56%) | (1.5, 0.00889933) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=0,B2=1} | cell_rise | -0.87 ps (-0.39%) | -1.27 ps (-0.47%) | (1.5, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=0,B2=1} | cell_fall | -7.13 ps (-1.53%) | -9.07 ps (-1.85%) | (0.650743, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=0,B2=1} | rise_transition | +0.01 ps (+0.00%) | +0.14 ps (+0.26%) | (1.5, 0.00130547) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=0,B2=1} | fall_transition | +0.02 ps (+0.02%) | +0.59 ps (+0.56%) | (1.5, 0.00889933) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=1,B2=1} | cell_rise | -0.87 ps (-0.39%) | -1.27 ps (-0.47%) | (1.5, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=1,B2=1} | cell_fall | -7.12 ps (-1.53%) | -9.05 ps (-1.85%) | (0.650743, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=1,B2=1} | rise_transition | +0.01 ps (+0.00%) | +0.13 ps (+0.23%) | (1.5, 0.00130547) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=1,B2=1} | fall_transition | +0.02 ps (+0.02%) | +0.59 ps (+0.56%) | (1.5, 0.00889933) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=0,A2_N=1,B1=1} | cell_rise | -0.00 ps (-0.00%) | -0.00 ps (-0.00%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=0,A2_N=1,B1=1} | cell_fall | -7.31 ps (-1.65%) | -9.62 ps (-1.44%) | (1.5, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=0,A2_N=1,B1=1} | rise_transition | +0.00 ps (+0.00%) | +0.00 ps (+0.00%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=0,A2_N=1,B1=1} | fall_transition | +0.03 ps (+0.02%) | +0.79 ps (+1.00%) | (1.5, 0.00340849) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=0,B1=1} | cell_rise | -0.00 ps (-0.00%) | +0.00 ps (+0.00%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=0,B1=1} | cell_fall | -7.31 ps (-1.65%) | -9.62 ps (-1.44%) | (1.5, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=0,B1=1} | rise_transition | +0.00 ps (+0.00%) | +0.00 ps (+0.00%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=0,B1=1} | fall_transition | +0.03 ps (+0.02%) | +0.79 ps (+1.00%) | (1.5, 0.00340849) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=1,B1=1} | cell_rise | -0.00 ps (-0.00%) | +0.00 ps (+0.00%) | (0.0531329, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=1,B1=1} | cell_fall | -7.28 ps (-1.65%) | -9.62 ps (-1.44%) | (1.5, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=1,B1=1} | rise_transition | -0.00 ps (-0.00%) | +0.01 ps (+0.00%) | (0.282311, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=1,B1=1} | fall_transition | +0.03 ps (+0.03%) | +0.79 ps (+1.00%) | (1.5, 0.00340849) |
| sky130_fd_sc_hd__clkbuf_4 A->X {} | cell_rise | -0.00 ps (+0.00%) | +0.00 ps (+0.00%) | (0.282311, 0.517283) |
| sky130_fd_sc_hd__clkbuf_4 A->X {} | cell_fall | -0.00 ps (-0.00%) | -0.00 ps (-0.00%) | (1.5, 0.517283) |
| sky130_fd_sc_hd__clkbuf_4 A->X {} | rise_transition | -0.00 ps (-0.00%) | +0.01 ps (+0.02%) | (0.650743, 0.0005) |
| sky130_fd_sc_hd__clkbuf_4 A->X {} | fall_transition | -0.00 ps (-0.00%) | +0.01 ps (+0.02%) | (1.5, 0.00159012) |

| pin | rise_capacitance | fall_capacitance |
|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK | -0.00% | +0.00% |
| sky130_fd_sc_hd__dfxtp_1 D | -0.00% | +0.00% |
| sky130_fd_sc_hd__a2bb2o_1 A1_N | +0.00% | +0.00% |
| sky130_fd_sc_hd__a2bb2o_1 A2_N | +0.00% | +0.00% |
| sky130_fd_sc_hd__a2bb2o_1 B1 | -0.95% | +0.00% |
| sky130_fd_sc_hd__a2bb2o_1 B2 | +0.00% | +0.00% |
| sky130_fd_sc_hd__clkbuf_4 A | +0.00% | +0.00% |

### plain netlists

| arc and side state | table | median change | largest change | at (slew ns, load pF) |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK->Q {} | cell_rise | -0.00 ps (+0.00%) | -0.01 ps (-0.00%) | (0.282311, 0.162058) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q {} | cell_fall | -0.00 ps (-0.00%) | +0.01 ps (+0.01%) | (0.0230506, 0.0005) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q {} | rise_transition | +0.00 ps (+0.00%) | +0.01 ps (+0.04%) | (1.5, 0.00131045) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q {} | fall_transition | +0.00 ps (+0.00%) | -0.01 ps (-0.03%) | (1.5, 0.00900162) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=0} | cell_rise | -1.72 ps (-0.52%) | -2.41 ps (-0.96%) | (0.282311, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=0} | cell_fall | -0.00 ps (-0.00%) | -0.90 ps (-0.13%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=0} | rise_transition | +0.00 ps (+0.00%) | +0.03 ps (+0.07%) | (1.5, 0.00340849) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=0} | fall_transition | +0.00 ps (+0.00%) | -0.02 ps (-0.07%) | (0.650743, 0.00130547) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=1} | cell_rise | -2.28 ps (-0.64%) | -2.97 ps (-1.16%) | (0.282311, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=1} | cell_fall | -0.00 ps (-0.00%) | -0.87 ps (-0.12%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=1} | rise_transition | -0.00 ps (-0.00%) | -0.15 ps (-0.90%) | (0.0531329, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=1} | fall_transition | +0.00 ps (+0.00%) | -0.01 ps (-0.03%) | (0.0531329, 0.00130547) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=1,B2=0} | cell_rise | -1.72 ps (-0.52%) | -2.41 ps (-0.96%) | (0.282311, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=1,B2=0} | cell_fall | -0.00 ps (-0.00%) | -0.89 ps (-0.12%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=1,B2=0} | rise_transition | +0.00 ps (+0.00%) | +0.04 ps (+0.08%) | (0.650743, 0.00340849) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=1,B2=0} | fall_transition | +0.00 ps (+0.00%) | +0.01 ps (+0.00%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=0} | cell_rise | +0.00 ps (+0.00%) | -0.00 ps (-0.00%) | (0.0531329, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=0} | cell_fall | +0.00 ps (+0.00%) | -0.88 ps (-0.13%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=0} | rise_transition | -0.00 ps (-0.00%) | -0.03 ps (-0.11%) | (1.5, 0.00130547) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=0} | fall_transition | +0.00 ps (+0.00%) | +0.00 ps (+0.02%) | (0.650743, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=1} | cell_rise | -0.59 ps (-0.15%) | -0.70 ps (-0.13%) | (1.5, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=1} | cell_fall | -0.00 ps (-0.00%) | -0.86 ps (-0.12%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=1} | rise_transition | -0.00 ps (-0.00%) | -0.16 ps (-0.94%) | (0.0531329, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=1} | fall_transition | +0.00 ps (+0.00%) | +0.01 ps (+0.04%) | (1.5, 0.00130547) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=1,B2=0} | cell_rise | -0.00 ps (-0.00%) | -0.01 ps (-0.00%) | (0.282311, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=1,B2=0} | cell_fall | -0.00 ps (-0.00%) | -0.87 ps (-0.12%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=1,B2=0} | rise_transition | -0.00 ps (-0.00%) | +0.02 ps (+0.04%) | (1.5, 0.00340849) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=1,B2=0} | fall_transition | -0.00 ps (-0.00%) | +0.01 ps (+0.00%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=0,A2_N=1,B2=1} | cell_rise | -0.61 ps (-0.36%) | -0.92 ps (-0.53%) | (1.5, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=0,A2_N=1,B2=1} | cell_fall | -2.48 ps (-0.72%) | -3.25 ps (-0.81%) | (0.650743, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=0,A2_N=1,B2=1} | rise_transition | +0.00 ps (+0.00%) | +0.09 ps (+0.15%) | (1.5, 0.00340849) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=0,A2_N=1,B2=1} | fall_transition | +0.02 ps (+0.02%) | +0.16 ps (+0.42%) | (0.650743, 0.00130547) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=0,B2=1} | cell_rise | -0.61 ps (-0.36%) | -0.93 ps (-0.53%) | (1.5, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=0,B2=1} | cell_fall | -2.48 ps (-0.72%) | -3.25 ps (-0.81%) | (0.650743, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=0,B2=1} | rise_transition | +0.00 ps (+0.00%) | +0.11 ps (+0.41%) | (0.650743, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=0,B2=1} | fall_transition | +0.02 ps (+0.02%) | +0.16 ps (+0.42%) | (0.650743, 0.00130547) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=1,B2=1} | cell_rise | -0.61 ps (-0.36%) | -0.92 ps (-0.53%) | (1.5, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=1,B2=1} | cell_fall | -2.47 ps (-0.71%) | -3.24 ps (-0.81%) | (0.650743, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=1,B2=1} | rise_transition | +0.00 ps (+0.00%) | +0.10 ps (+0.39%) | (0.650743, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=1,B2=1} | fall_transition | +0.02 ps (+0.02%) | +0.16 ps (+0.42%) | (0.650743, 0.00130547) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=0,A2_N=1,B1=1} | cell_rise | -0.00 ps (-0.00%) | -0.00 ps (-0.00%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=0,A2_N=1,B1=1} | cell_fall | -2.51 ps (-0.81%) | -3.43 ps (-0.95%) | (0.650743, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=0,A2_N=1,B1=1} | rise_transition | -0.00 ps (-0.00%) | -0.02 ps (-0.04%) | (0.650743, 0.00340849) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=0,A2_N=1,B1=1} | fall_transition | +0.03 ps (+0.02%) | +0.22 ps (+0.68%) | (0.650743, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=0,B1=1} | cell_rise | -0.00 ps (-0.00%) | -0.00 ps (-0.00%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=0,B1=1} | cell_fall | -2.51 ps (-0.81%) | -3.43 ps (-0.95%) | (0.650743, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=0,B1=1} | rise_transition | -0.00 ps (-0.00%) | -0.02 ps (-0.04%) | (0.650743, 0.00340849) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=0,B1=1} | fall_transition | +0.03 ps (+0.02%) | +0.22 ps (+0.68%) | (0.650743, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=1,B1=1} | cell_rise | -0.00 ps (-0.00%) | -0.00 ps (-0.00%) | (0.0230506, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=1,B1=1} | cell_fall | -2.50 ps (-0.81%) | -3.42 ps (-0.95%) | (0.650743, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=1,B1=1} | rise_transition | -0.00 ps (-0.00%) | -0.02 ps (-0.03%) | (0.650743, 0.00340849) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=1,B1=1} | fall_transition | +0.03 ps (+0.02%) | +0.22 ps (+0.68%) | (0.650743, 0.0005) |
| sky130_fd_sc_hd__clkbuf_4 A->X {} | cell_rise | +0.00 ps (+0.00%) | +0.00 ps (+0.00%) | (0.282311, 0.517283) |
| sky130_fd_sc_hd__clkbuf_4 A->X {} | cell_fall | -0.00 ps (-0.00%) | -0.00 ps (-0.00%) | (1.5, 0.0160823) |
| sky130_fd_sc_hd__clkbuf_4 A->X {} | rise_transition | -0.00 ps (-0.00%) | +0.00 ps (+0.00%) | (1.5, 0.517283) |
| sky130_fd_sc_hd__clkbuf_4 A->X {} | fall_transition | +0.00 ps (+0.00%) | +0.01 ps (+0.02%) | (1.5, 0.0160823) |

| pin | rise_capacitance | fall_capacitance |
|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK | -0.38% | +0.00% |
| sky130_fd_sc_hd__dfxtp_1 D | -0.03% | -0.00% |
| sky130_fd_sc_hd__a2bb2o_1 A1_N | +0.00% | +0.00% |
| sky130_fd_sc_hd__a2bb2o_1 A2_N | +0.00% | +0.00% |
| sky130_fd_sc_hd__a2bb2o_1 B1 | -1.43% | +0.00% |
| sky130_fd_sc_hd__a2bb2o_1 B2 | +0.00% | +0.00% |
| sky130_fd_sc_hd__clkbuf_4 A | +0.00% | +0.00% |

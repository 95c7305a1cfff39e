# Characterization tables before and after the converged step rule

Made by `python3 scripts/compare-characterized.py OLD NEW` on the characterized.json of two whole main-job runs (`eclat run`, every cell and kind of the default spec):

- OLD: `eclat run` at 96dbaa3 (step rule: maximum step 0.3 of the fastest edge, floor 1 ps; the full model library). Runs at 2c0a2ab (the one pool) and at 0db762e (the cut model include) gave byte-identical characterized.json files for both kinds, so this is also the table set of the cut model include and the one pool.
- NEW: `eclat run --publish` at fe28245 (step rule: 0.075 of the fastest edge, an internal edge of 0.05 ns counted among the edges, floor 0.25 ps; first steps chosen up front; pin capacitance runs at 0.01 of their ramp), a run published then. The runs at b2e6669 (`eclat run --workers 6`) and at fe27ca3 (`eclat run --publish`, the run behind reports/spine-report.md) wrote byte-identical characterized.json files for both kinds.

Each row: the largest |NEW - OLD| of the table over the 49 grid points, in ps and in % of OLD, and where. Pin capacitances: the change of each in %. The step check of the NEW run (every entry of every table at step/4 in a run at b2e6669 with every grid point checked; 16 points a table in the published run) moved no entry past max(0.2%, 0.5 ps): see the report.

### extracted netlists

| arc and side state | table | largest change | at (slew ns, load pF) |
|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK->Q {} | cell_rise | -32.04 ps (-1.94%) | (0.650743, 0.162058) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q {} | cell_fall | -53.62 ps (-4.93%) | (1.5, 0.162058) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q {} | rise_transition | -4.18 ps (-0.24%) | (0.650743, 0.162058) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q {} | fall_transition | -6.95 ps (-0.99%) | (0.650743, 0.162058) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=0} | cell_rise | -9.34 ps (-1.02%) | (0.650743, 0.0606665) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=0} | cell_fall | -27.08 ps (-3.10%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=0} | rise_transition | -5.50 ps (-0.33%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=0} | fall_transition | -6.99 ps (-2.47%) | (1.5, 0.0606665) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=1} | cell_rise | +5.79 ps (+0.36%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=1} | cell_fall | -10.99 ps (-1.15%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=1} | rise_transition | -5.38 ps (-0.32%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=1} | fall_transition | -12.67 ps (-1.81%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=1,B2=0} | cell_rise | -6.85 ps (-0.61%) | (1.5, 0.0606665) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=1,B2=0} | cell_fall | -8.84 ps (-0.96%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=1,B2=0} | rise_transition | -6.00 ps (-0.36%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=1,B2=0} | fall_transition | -11.74 ps (-1.68%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=0} | cell_rise | +25.15 ps (+1.55%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=0} | cell_fall | -50.38 ps (-5.76%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=0} | rise_transition | -4.55 ps (-0.27%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=0} | fall_transition | -6.96 ps (-2.46%) | (1.5, 0.0606665) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=1} | cell_rise | +23.70 ps (+1.45%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=1} | cell_fall | -19.93 ps (-2.11%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=1} | rise_transition | -3.58 ps (-0.21%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=1} | fall_transition | -12.86 ps (-1.83%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=1,B2=0} | cell_rise | +20.73 ps (+1.27%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=1,B2=0} | cell_fall | -36.38 ps (-3.94%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=1,B2=0} | rise_transition | -4.11 ps (-0.24%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=1,B2=0} | fall_transition | -11.35 ps (-1.62%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=0,A2_N=1,B2=1} | cell_rise | +10.31 ps (+0.74%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=0,A2_N=1,B2=1} | cell_fall | +9.15 ps (+0.85%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=0,A2_N=1,B2=1} | rise_transition | -6.15 ps (-0.36%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=0,A2_N=1,B2=1} | fall_transition | -13.24 ps (-1.89%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=0,B2=1} | cell_rise | +10.30 ps (+0.74%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=0,B2=1} | cell_fall | +9.15 ps (+0.85%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=0,B2=1} | rise_transition | -6.15 ps (-0.36%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=0,B2=1} | fall_transition | -13.24 ps (-1.89%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=1,B2=1} | cell_rise | +10.32 ps (+0.75%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=1,B2=1} | cell_fall | +9.20 ps (+0.86%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=1,B2=1} | rise_transition | -6.15 ps (-0.36%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=1,B2=1} | fall_transition | -13.18 ps (-1.88%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=0,A2_N=1,B1=1} | cell_rise | -15.90 ps (-1.17%) | (0.282311, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=0,A2_N=1,B1=1} | cell_fall | -9.25 ps (-0.71%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=0,A2_N=1,B1=1} | rise_transition | -5.90 ps (-0.35%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=0,A2_N=1,B1=1} | fall_transition | -12.30 ps (-1.74%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=0,B1=1} | cell_rise | -15.90 ps (-1.17%) | (0.282311, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=0,B1=1} | cell_fall | -9.25 ps (-0.71%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=0,B1=1} | rise_transition | -5.90 ps (-0.35%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=0,B1=1} | fall_transition | -12.31 ps (-1.75%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=1,B1=1} | cell_rise | -15.88 ps (-1.16%) | (0.282311, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=1,B1=1} | cell_fall | -9.25 ps (-0.71%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=1,B1=1} | rise_transition | -5.90 ps (-0.35%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=1,B1=1} | fall_transition | -12.30 ps (-1.75%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__clkbuf_4 A->X {} | cell_rise | -28.98 ps (-2.17%) | (1.5, 0.517283) |
| sky130_fd_sc_hd__clkbuf_4 A->X {} | cell_fall | -24.11 ps (-2.21%) | (0.650743, 0.517283) |
| sky130_fd_sc_hd__clkbuf_4 A->X {} | rise_transition | -10.26 ps (-0.74%) | (0.650743, 0.517283) |
| sky130_fd_sc_hd__clkbuf_4 A->X {} | fall_transition | -20.39 ps (-2.25%) | (1.5, 0.517283) |

| pin | rise_capacitance | fall_capacitance |
|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK | +1.25% | +1.17% |
| sky130_fd_sc_hd__dfxtp_1 D | +1.13% | +1.25% |
| sky130_fd_sc_hd__a2bb2o_1 A1_N | +1.19% | +1.29% |
| sky130_fd_sc_hd__a2bb2o_1 A2_N | +0.98% | +1.26% |
| sky130_fd_sc_hd__a2bb2o_1 B1 | +1.14% | +1.28% |
| sky130_fd_sc_hd__a2bb2o_1 B2 | +1.35% | +1.22% |
| sky130_fd_sc_hd__clkbuf_4 A | +1.37% | +1.14% |

### plain netlists

| arc and side state | table | largest change | at (slew ns, load pF) |
|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK->Q {} | cell_rise | -37.40 ps (-2.46%) | (1.5, 0.162058) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q {} | cell_fall | +66.60 ps (+9.28%) | (1.5, 0.162058) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q {} | rise_transition | -4.58 ps (-0.27%) | (0.650743, 0.162058) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q {} | fall_transition | -17.91 ps (-2.54%) | (1.5, 0.162058) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=0} | cell_rise | +42.41 ps (+2.59%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=0} | cell_fall | -47.25 ps (-6.27%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=0} | rise_transition | -5.59 ps (-0.33%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=0} | fall_transition | -9.67 ps (-1.41%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=1} | cell_rise | +30.41 ps (+1.83%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=1} | cell_fall | -56.56 ps (-6.76%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=1} | rise_transition | -5.31 ps (-0.32%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=0,B2=1} | fall_transition | -5.84 ps (-2.11%) | (0.282311, 0.0606665) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=1,B2=0} | cell_rise | +39.67 ps (+2.42%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=1,B2=0} | cell_fall | -50.98 ps (-6.40%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=1,B2=0} | rise_transition | -5.34 ps (-0.32%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X {A2_N=0,B1=1,B2=0} | fall_transition | -7.57 ps (-1.10%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=0} | cell_rise | +32.36 ps (+2.34%) | (0.282311, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=0} | cell_fall | -37.51 ps (-5.07%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=0} | rise_transition | -2.68 ps (-0.16%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=0} | fall_transition | -12.52 ps (-1.82%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=1} | cell_rise | +31.10 ps (+2.24%) | (0.282311, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=1} | cell_fall | -51.40 ps (-6.20%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=1} | rise_transition | -2.67 ps (-0.16%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=0,B2=1} | fall_transition | -6.37 ps (-0.93%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=1,B2=0} | cell_rise | +32.18 ps (+2.33%) | (0.282311, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=1,B2=0} | cell_fall | -46.16 ps (-5.85%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=1,B2=0} | rise_transition | -3.28 ps (-0.20%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X {A1_N=0,B1=1,B2=0} | fall_transition | -8.58 ps (-1.25%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=0,A2_N=1,B2=1} | cell_rise | +10.59 ps (+0.80%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=0,A2_N=1,B2=1} | cell_fall | -11.07 ps (-0.92%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=0,A2_N=1,B2=1} | rise_transition | -4.01 ps (-0.24%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=0,A2_N=1,B2=1} | fall_transition | -10.92 ps (-1.58%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=0,B2=1} | cell_rise | +10.59 ps (+0.80%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=0,B2=1} | cell_fall | -11.07 ps (-0.92%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=0,B2=1} | rise_transition | -4.01 ps (-0.24%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=0,B2=1} | fall_transition | -10.92 ps (-1.58%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=1,B2=1} | cell_rise | +10.58 ps (+0.80%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=1,B2=1} | cell_fall | -11.07 ps (-0.92%) | (1.5, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=1,B2=1} | rise_transition | -4.02 ps (-0.24%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X {A1_N=1,A2_N=1,B2=1} | fall_transition | -10.92 ps (-1.58%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=0,A2_N=1,B1=1} | cell_rise | +17.63 ps (+1.34%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=0,A2_N=1,B1=1} | cell_fall | -17.58 ps (-1.87%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=0,A2_N=1,B1=1} | rise_transition | -4.67 ps (-0.28%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=0,A2_N=1,B1=1} | fall_transition | -12.66 ps (-1.83%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=0,B1=1} | cell_rise | +17.63 ps (+1.34%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=0,B1=1} | cell_fall | -17.58 ps (-1.87%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=0,B1=1} | rise_transition | -4.67 ps (-0.28%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=0,B1=1} | fall_transition | -12.66 ps (-1.83%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=1,B1=1} | cell_rise | +17.62 ps (+1.34%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=1,B1=1} | cell_fall | -17.62 ps (-1.87%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=1,B1=1} | rise_transition | -4.67 ps (-0.28%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X {A1_N=1,A2_N=1,B1=1} | fall_transition | -12.67 ps (-1.83%) | (0.650743, 0.158396) |
| sky130_fd_sc_hd__clkbuf_4 A->X {} | cell_rise | -30.98 ps (-2.43%) | (1.5, 0.517283) |
| sky130_fd_sc_hd__clkbuf_4 A->X {} | cell_fall | -24.33 ps (-1.93%) | (1.5, 0.517283) |
| sky130_fd_sc_hd__clkbuf_4 A->X {} | rise_transition | -10.29 ps (-0.75%) | (1.5, 0.517283) |
| sky130_fd_sc_hd__clkbuf_4 A->X {} | fall_transition | -18.03 ps (-2.00%) | (1.5, 0.517283) |

| pin | rise_capacitance | fall_capacitance |
|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK | +1.16% | +1.08% |
| sky130_fd_sc_hd__dfxtp_1 D | +1.53% | +1.13% |
| sky130_fd_sc_hd__a2bb2o_1 A1_N | +1.00% | +1.16% |
| sky130_fd_sc_hd__a2bb2o_1 A2_N | +0.90% | +1.20% |
| sky130_fd_sc_hd__a2bb2o_1 B1 | +0.75% | +1.23% |
| sky130_fd_sc_hd__a2bb2o_1 B2 | +1.25% | +1.13% |
| sky130_fd_sc_hd__clkbuf_4 A | +1.40% | +1.12% |

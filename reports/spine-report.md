# Eclat run report: sky130_fd_sc_hd at tt_025C_1v80

**plain library eclat_hd_plain_tt_025C_1v80: cannot time the spine: the launch clock path clk -> ff_launch/CLK needs sky130_fd_sc_hd__clkbuf_4 A->X (combinational); the data path ff_launch/CLK -> ff_capture/D needs sky130_fd_sc_hd__dfxtp_1 CLK->Q (rising_edge); the capture clock path clk -> ff_capture/CLK needs sky130_fd_sc_hd__clkbuf_4 A->X (combinational).**

Made by `target/release/eclat run --publish --workers 5 --out runs/publish33` at commit 29223c086b77, started 2026-12-19 00:10:39 UTC. Overrides in force (ECLAT_<TOOL>, ECLAT_TEMPLATES): none (tools found on PATH, templates from the source tree's templates/).

Every number below comes from that run's own ngspice, OpenSTA, Magic, Netgen and Yosys runs; the kit Liberty (sky130_fd_sc_hd__tt_025C_1v80.lib) is the reference compared with.

Verdict: 237 gate rows judged on the written files, 0 missed. 2 items left out of the written libraries (on the list of unmet figures); against the file of known misses: every select-stage miss is known and every known miss missed again with its recorded figure.

Limits (spec `eclat`): kit median of each table 10% extracted, 25% plain; unseen points max(5%, 2 ps); timed path 10%; SDF arrival 1 ps; written pin capacitance against an independent run 10%; step convergence (step divided by 4) max(0.2%, 0.5 ps) for tables (0.2% for pin capacitances), max(0.5%, 1 ps) for the direct runs.

## Known misses (spec/known-misses.toml)

Every select-stage miss must be on the file for spec `eclat`, and every row of the file for that spec must miss again with its recorded figure, within 0.00025 either way; a new miss, a known miss that passes or one whose figure moved past that tolerance fails the run (exit 3). 2 rows of the file for this spec, 0 new misses.

| item | kind | gate | this run | limit | recorded | verdict |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__clkbuf_4 A capacitance | plain | independent_capacitance | 0.1106 | 0.1 | 0.1106 (eclat run --workers 6 at ee49ebf) | known miss |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | plain | kit_median | 0.3694 | 0.25 | 0.3694 (eclat run --workers 6 at ee49ebf) | known miss |

## Figures against the project's goals

Goals (spec `[goals]`, tighter than the limits; they gate nothing): kit median over all entries of the four tables at most 5% on every written arc of an extracted library; the spine path with Eclat's Liberty within 1% of ngspice for each path_delay and edge; the capture clock from the common point within 2%.

Not met in this run (each also on the list of unmet figures):

- kit median of extracted sky130_fd_sc_hd__a2bb2o_1 A1_N->X (gate input), goal 5%: not met: 5.0% (signed +5.0%) in this run
- kit median of extracted sky130_fd_sc_hd__a2bb2o_1 A2_N->X (gate input), goal 5%: not met: 6.5% (signed +6.5%) in this run

## extracted netlists: library eclat_hd_extracted_tt_025C_1v80

Kit median: each of the arc's tables (cell_rise, cell_fall, rise_transition, fall_transition) against the kit's table of the same kind at the grid points; each table's median |error| is held to the limit, and the arc's timing_sense must be the kit's. The kit median column gives the worst table's median; the next column names the tables past the limit and gives each table's median |error| with the median of the signed error (+ where Eclat's model is slower or larger than the kit's), and the median |error| over all entries of the four tables together (reported, not gated). Unseen: worst |error| of the model against direct ngspice runs at the spec's unseen points. Judged on the models before writing (select); an arc that misses is left out.

| arc | kit median (worst table) | per table, all entries | unseen worst | at | written |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | 7.6% pass | cell_rise 4.9% (signed +4.9%), cell_fall 7.6% (signed +7.6%), rise_transition 0.8% (signed +0.8%), fall_transition 5.2% (signed +5.2%); all entries 5.0% (signed +5.0%) | 1.70% pass | worst cell_fall at (0.988006 ns, 0.0144 pF): model 0.44151 ns, ngspice 0.44914 ns, error -1.70% (-7.63 ps) | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | 9.2% pass | cell_rise 8.0% (signed +8.0%), cell_fall 9.2% (signed +9.2%), rise_transition 1.0% (signed +1.0%), fall_transition 5.9% (signed +5.9%); all entries 6.5% (signed +6.5%) | 1.61% pass | worst cell_fall at (0.988066 ns, 0.0144 pF): model 0.42472 ns, ngspice 0.43168 ns, error -1.61% (-6.96 ps) | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | 5.8% pass | cell_rise 0.7% (signed +0.7%), cell_fall 5.8% (signed +5.8%), rise_transition 1.7% (signed +1.7%), fall_transition 5.5% (signed +5.5%); all entries 3.7% (signed +3.7%) | 2.92% pass | worst cell_rise at (0.98799 ns, 0.00211 pF): model 0.25580 ns, ngspice 0.26350 ns, error -2.92% (-7.69 ps) | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | 7.5% pass | cell_rise 4.6% (signed +4.6%), cell_fall 7.3% (signed +7.3%), rise_transition 1.8% (signed +1.8%), fall_transition 7.5% (signed +7.5%); all entries 4.9% (signed +4.9%) | 3.07% pass | worst cell_rise at (0.988075 ns, 0.00211 pF): model 0.25445 ns, ngspice 0.26250 ns, error -3.07% (-8.06 ps) | yes |
| sky130_fd_sc_hd__clkbuf_4 A->X | 7.7% pass | cell_rise 3.4% (signed -2.6%), cell_fall 2.6% (signed +2.4%), rise_transition 7.7% (signed -5.6%), fall_transition 5.9% (signed +0.8%); all entries 4.7% (signed -0.7%) | 3.03% pass | worst cell_rise at (0.988129 ns, 0.00902 pF): model 0.31099 ns, ngspice 0.32071 ns, error -3.03% (-9.73 ps) | yes |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | 5.7% pass | cell_rise 4.7% (signed +4.7%), cell_fall 4.0% (signed +4.0%), rise_transition 5.7% (signed +5.7%), fall_transition 0.9% (signed +0.2%); all entries 4.6% (signed +4.6%) | 1.51% pass | worst cell_fall at (0.988113 ns, 0.00556 pF): model 0.49030 ns, ngspice 0.49779 ns, error -1.51% (-7.50 ps) | yes |

Pin capacitance: the written entries read back against an independent ngspice run (another deck and method than characterization; gated): rise_capacitance and fall_capacitance (the `capacitance` rows), and the `capacitance` attribute against the mean of the run's rise and fall (the `capacitance attribute` rows); and against the kit's (reported, not gated: no timing table).

| pin | independent run | detail | rise vs kit | fall vs kit |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK capacitance | 3.1% pass | rise_capacitance 0.001659 pF vs 0.001711 (-3.1%), fall_capacitance 0.001590 vs 0.001576 (+0.9%) | -11.6% | -7.2% |
| sky130_fd_sc_hd__dfxtp_1 CLK capacitance attribute | 1.2% pass | capacitance 0.001624 pF vs 0.001643 (mean of the run's rise and fall), -1.2% | - | - |
| sky130_fd_sc_hd__dfxtp_1 D capacitance | 1.8% pass | rise_capacitance 0.001625 pF vs 0.001596 (+1.8%), fall_capacitance 0.001523 vs 0.001545 (-1.4%) | -2.9% | -9.4% |
| sky130_fd_sc_hd__dfxtp_1 D capacitance attribute | 0.3% pass | capacitance 0.001574 pF vs 0.001570 (mean of the run's rise and fall), +0.3% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance | 0.5% pass | rise_capacitance 0.001344 pF vs 0.001345 (-0.0%), fall_capacitance 0.001298 vs 0.001304 (-0.5%) | -5.2% | -3.7% |
| sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance attribute | 0.3% pass | capacitance 0.001321 pF vs 0.001325 (mean of the run's rise and fall), -0.3% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance | 5.5% pass | rise_capacitance 0.001366 pF vs 0.001299 (+5.1%), fall_capacitance 0.001215 vs 0.001286 (-5.5%) | -10.7% | -9.7% |
| sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance attribute | 0.2% pass | capacitance 0.001290 pF vs 0.001292 (mean of the run's rise and fall), -0.2% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 B1 capacitance | 1.3% pass | rise_capacitance 0.001503 pF vs 0.001484 (+1.3%), fall_capacitance 0.001445 vs 0.001443 (+0.2%) | -1.9% | -0.3% |
| sky130_fd_sc_hd__a2bb2o_1 B1 capacitance attribute | 0.8% pass | capacitance 0.001474 pF vs 0.001463 (mean of the run's rise and fall), +0.8% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 B2 capacitance | 3.8% pass | rise_capacitance 0.001441 pF vs 0.001498 (-3.8%), fall_capacitance 0.001480 vs 0.001473 (+0.5%) | -9.8% | -3.5% |
| sky130_fd_sc_hd__a2bb2o_1 B2 capacitance attribute | 1.6% pass | capacitance 0.001461 pF vs 0.001485 (mean of the run's rise and fall), -1.6% | - | - |
| sky130_fd_sc_hd__clkbuf_4 A capacitance | 8.2% pass | rise_capacitance 0.001929 pF vs 0.002100 (-8.2%), fall_capacitance 0.001838 vs 0.001748 (+5.2%) | -13.4% | -7.3% |
| sky130_fd_sc_hd__clkbuf_4 A capacitance attribute | 2.1% pass | capacitance 0.001884 pF vs 0.001924 (mean of the run's rise and fall), -2.1% | - | - |

Tightness of the comparisons with direct runs: the written model of each arc changed as a planted fault would change it, and the worst error the unseen-points comparison then finds (caught = past its limit). A change that is not caught is a miss of the tightness gate, except min for max where the side states' direct runs differ by less than the gate's relative tolerance: then no comparison of values can tell them apart, and the choice cannot matter by more than that.

| arc | change | worst error | caught |
|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | factor 2 | 101.0% | yes |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | factor 1/2 | 50.8% | yes |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | rise and fall swapped | 118.1% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | factor 2 | 101.7% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | factor 1/2 | 50.8% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | rise and fall swapped | 106.1% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | timing_sense flipped | 97.1% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | least side state written for the worst (side states' direct runs differ by up to 27.7%) | 27.9% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | factor 2 | 101.9% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | factor 1/2 | 50.8% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | rise and fall swapped | 105.8% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | timing_sense flipped | 97.2% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | least side state written for the worst (side states' direct runs differ by up to 28.1%) | 28.3% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | factor 2 | 101.9% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | factor 1/2 | 51.5% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | rise and fall swapped | 149.2% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | timing_sense flipped | 98.0% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | least side state written for the worst (side states' direct runs differ by up to 0.2%) | 2.9% | NO |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | factor 2 | 102.3% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | factor 1/2 | 51.5% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | rise and fall swapped | 125.8% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | timing_sense flipped | 98.0% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | least side state written for the worst (side states' direct runs differ by up to 0.2%) | 3.1% | NO |
| sky130_fd_sc_hd__clkbuf_4 A->X | factor 2 | 103.8% | yes |
| sky130_fd_sc_hd__clkbuf_4 A->X | factor 1/2 | 51.5% | yes |
| sky130_fd_sc_hd__clkbuf_4 A->X | rise and fall swapped | 51.4% | yes |
| sky130_fd_sc_hd__clkbuf_4 A->X | timing_sense flipped | 97.7% | yes |

Paths eclat_hd_extracted_tt_025C_1v80 can time in OpenSTA, from the arcs it holds (read back): OpenSTA drops a path through a missing arc without a warning ("No paths found").

| path | can time | needs | lacks |
|---|---|---|---|
| launch clock path clk -> ff_launch/CLK | yes | sky130_fd_sc_hd__clkbuf_4 A->X (combinational) | - |
| data path ff_launch/CLK -> ff_capture/D | yes | sky130_fd_sc_hd__dfxtp_1 CLK->Q (rising_edge), sky130_fd_sc_hd__a2bb2o_1 B1->X (combinational) | - |
| capture clock path clk -> ff_capture/CLK | yes | sky130_fd_sc_hd__clkbuf_4 A->X (combinational) | - |
| setup check at ff_capture/D | NO | sky130_fd_sc_hd__dfxtp_1 CLK->D (setup_rising) | sky130_fd_sc_hd__dfxtp_1 CLK->D (setup_rising) |
| hold check at ff_capture/D | NO | sky130_fd_sc_hd__dfxtp_1 CLK->D (hold_rising) | sky130_fd_sc_hd__dfxtp_1 CLK->D (hold_rising) |

eclat_hd_extracted_tt_025C_1v80 can time the spine's clock paths and data path; publishing copies it to samples/.

## plain netlists: library eclat_hd_plain_tt_025C_1v80

Kit median: each of the arc's tables (cell_rise, cell_fall, rise_transition, fall_transition) against the kit's table of the same kind at the grid points; each table's median |error| is held to the limit, and the arc's timing_sense must be the kit's. The kit median column gives the worst table's median; the next column names the tables past the limit and gives each table's median |error| with the median of the signed error (+ where Eclat's model is slower or larger than the kit's), and the median |error| over all entries of the four tables together (reported, not gated). Unseen: worst |error| of the model against direct ngspice runs at the spec's unseen points. Judged on the models before writing (select); an arc that misses is left out.

| arc | kit median (worst table) | per table, all entries | unseen worst | at | written |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | 20.5% pass | cell_rise 16.2% (signed -16.2%), cell_fall 20.5% (signed -20.5%), rise_transition 10.6% (signed +2.0%), fall_transition 17.9% (signed -17.9%); all entries 17.6% (signed -17.6%) | 1.98% pass | worst cell_fall at (0.988027 ns, 0.00551 pF): model 0.27205 ns, ngspice 0.27753 ns, error -1.98% (-5.48 ps) | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | 21.2% pass | cell_rise 13.4% (signed -13.4%), cell_fall 21.2% (signed -21.2%), rise_transition 10.5% (signed +2.1%), fall_transition 17.6% (signed -17.6%); all entries 16.0% (signed -16.0%) | 1.94% pass | worst cell_fall at (0.988034 ns, 0.00551 pF): model 0.24971 ns, ngspice 0.25466 ns, error -1.94% (-4.95 ps) | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | 16.0% pass | cell_rise 16.0% (signed -16.0%), cell_fall 13.0% (signed -13.0%), rise_transition 10.5% (signed +2.1%), fall_transition 13.6% (signed -13.6%); all entries 12.5% (signed -12.5%) | 3.74% pass | worst cell_rise at (0.987982 ns, 0.000808 pF): model 0.16762 ns, ngspice 0.17413 ns, error -3.74% (-6.51 ps) | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | 15.7% pass | cell_rise 13.5% (signed -13.5%), cell_fall 15.7% (signed -15.7%), rise_transition 10.6% (signed +2.0%), fall_transition 13.0% (signed -13.0%); all entries 13.6% (signed -13.6%) | 3.70% pass | worst cell_rise at (0.98804 ns, 0.00211 pF): model 0.18353 ns, ngspice 0.19059 ns, error -3.70% (-7.06 ps) | yes |
| sky130_fd_sc_hd__clkbuf_4 A->X | 16.7% pass | cell_rise 16.7% (signed -16.7%), cell_fall 4.6% (signed -4.6%), rise_transition 15.2% (signed -15.2%), fall_transition 11.0% (signed -11.0%); all entries 11.5% (signed -11.5%) | 3.61% pass | worst cell_rise at (0.988048 ns, 0.00902 pF): model 0.24918 ns, ngspice 0.25851 ns, error -3.61% (-9.34 ps) | left out |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | 36.9% MISS | past the limit: cell_rise, cell_fall; cell_rise 29.5% (signed -29.5%), cell_fall 36.9% (signed -36.9%), rise_transition 13.6% (signed +5.1%), fall_transition 15.3% (signed -15.3%); all entries 24.7% (signed -24.7%) | 2.43% pass | worst cell_fall at (0.98805 ns, 0.00212 pF): model 0.25579 ns, ngspice 0.26133 ns, error -2.12% (-5.54 ps) | left out |

Pin capacitance: the written entries read back against an independent ngspice run (another deck and method than characterization; gated): rise_capacitance and fall_capacitance (the `capacitance` rows), and the `capacitance` attribute against the mean of the run's rise and fall (the `capacitance attribute` rows); and against the kit's (reported, not gated: no timing table).

| pin | independent run | detail | rise vs kit | fall vs kit |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK capacitance | 4.8% pass | rise_capacitance 0.001168 pF vs 0.001227 (-4.8%), fall_capacitance 0.001101 vs 0.001073 (+2.6%) | -37.8% | -35.7% |
| sky130_fd_sc_hd__dfxtp_1 CLK capacitance attribute | 1.4% pass | capacitance 0.001135 pF vs 0.001150 (mean of the run's rise and fall), -1.4% | - | - |
| sky130_fd_sc_hd__dfxtp_1 D capacitance | 2.9% pass | rise_capacitance 0.000998 pF vs 0.000970 (+2.9%), fall_capacitance 0.000902 vs 0.000914 (-1.3%) | -40.4% | -46.4% |
| sky130_fd_sc_hd__dfxtp_1 D capacitance attribute | 0.8% pass | capacitance 0.000950 pF vs 0.000942 (mean of the run's rise and fall), +0.8% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance | 1.5% pass | rise_capacitance 0.000952 pF vs 0.000937 (+1.5%), fall_capacitance 0.000897 vs 0.000906 (-1.0%) | -32.9% | -33.5% |
| sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance attribute | 0.3% pass | capacitance 0.000924 pF vs 0.000921 (mean of the run's rise and fall), +0.3% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance | 7.0% pass | rise_capacitance 0.000975 pF vs 0.000919 (+6.1%), fall_capacitance 0.000835 vs 0.000898 (-7.0%) | -36.3% | -38.0% |
| sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance attribute | 0.4% pass | capacitance 0.000905 pF vs 0.000908 (mean of the run's rise and fall), -0.4% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 B1 capacitance | 1.4% pass | rise_capacitance 0.000962 pF vs 0.000949 (+1.4%), fall_capacitance 0.000901 vs 0.000910 (-1.0%) | -37.2% | -37.9% |
| sky130_fd_sc_hd__a2bb2o_1 B1 capacitance attribute | 0.3% pass | capacitance 0.000931 pF vs 0.000929 (mean of the run's rise and fall), +0.3% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 B2 capacitance | 7.1% pass | rise_capacitance 0.000856 pF vs 0.000921 (-7.1%), fall_capacitance 0.000896 vs 0.000900 (-0.4%) | -46.4% | -41.6% |
| sky130_fd_sc_hd__a2bb2o_1 B2 capacitance attribute | 3.8% pass | capacitance 0.000876 pF vs 0.000911 (mean of the run's rise and fall), -3.8% | - | - |

Tightness of the comparisons with direct runs: the written model of each arc changed as a planted fault would change it, and the worst error the unseen-points comparison then finds (caught = past its limit). A change that is not caught is a miss of the tightness gate, except min for max where the side states' direct runs differ by less than the gate's relative tolerance: then no comparison of values can tell them apart, and the choice cannot matter by more than that.

| arc | change | worst error | caught |
|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | factor 2 | 101.4% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | factor 1/2 | 51.0% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | rise and fall swapped | 143.1% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | timing_sense flipped | 98.0% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | least side state written for the worst (side states' direct runs differ by up to 30.7%) | 31.1% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | factor 2 | 101.4% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | factor 1/2 | 51.0% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | rise and fall swapped | 143.1% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | timing_sense flipped | 98.2% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | least side state written for the worst (side states' direct runs differ by up to 31.4%) | 31.7% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | factor 2 | 102.6% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | factor 1/2 | 51.9% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | rise and fall swapped | 177.7% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | timing_sense flipped | 98.6% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | least side state written for the worst (side states' direct runs differ by up to 0.2%) | 3.7% | NO |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | factor 2 | 103.3% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | factor 1/2 | 51.9% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | rise and fall swapped | 150.1% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | timing_sense flipped | 98.6% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | least side state written for the worst (side states' direct runs differ by up to 0.2%) | 3.7% | NO |

Left out of eclat_hd_plain_tt_025C_1v80:

- sky130_fd_sc_hd__clkbuf_4 (whole cell): sky130_fd_sc_hd__clkbuf_4 A capacitance 11.1% > 10%
- sky130_fd_sc_hd__dfxtp_1 CLK->Q: kit_median 36.9% > 25% (past the limit: cell_rise, cell_fall; cell_rise 29.5% (signed -29.5%), cell_fall 36.9% (signed -36.9%), rise_transition 13.6% (signed +5.1%), fall_transition 15.3% (signed -15.3%); all entries 24.7% (signed -24.7%))

Paths eclat_hd_plain_tt_025C_1v80 can time in OpenSTA, from the arcs it holds (read back): OpenSTA drops a path through a missing arc without a warning ("No paths found").

| path | can time | needs | lacks |
|---|---|---|---|
| launch clock path clk -> ff_launch/CLK | NO | sky130_fd_sc_hd__clkbuf_4 A->X (combinational) | sky130_fd_sc_hd__clkbuf_4 A->X (combinational) |
| data path ff_launch/CLK -> ff_capture/D | NO | sky130_fd_sc_hd__dfxtp_1 CLK->Q (rising_edge), sky130_fd_sc_hd__a2bb2o_1 B1->X (combinational) | sky130_fd_sc_hd__dfxtp_1 CLK->Q (rising_edge) |
| capture clock path clk -> ff_capture/CLK | NO | sky130_fd_sc_hd__clkbuf_4 A->X (combinational) | sky130_fd_sc_hd__clkbuf_4 A->X (combinational) |
| setup check at ff_capture/D | NO | sky130_fd_sc_hd__dfxtp_1 CLK->D (setup_rising) | sky130_fd_sc_hd__dfxtp_1 CLK->D (setup_rising) |
| hold check at ff_capture/D | NO | sky130_fd_sc_hd__dfxtp_1 CLK->D (hold_rising) | sky130_fd_sc_hd__dfxtp_1 CLK->D (hold_rising) |

eclat_hd_plain_tt_025C_1v80 CANNOT time the spine: publishing leaves it out of samples/ (and removes a stale copy) and says why in samples/README.md.

## Stress parameters of the extracted devices

The default "extracted" kind writes on every extracted device its sa and sb measured from the cell's layout (Magic's .mag, each gate walked to the ends of its diffusion on either side through neighbouring fingers; a gate whose diffusion is not a rectangle is cut into slices and combined by BSIM4's rule for irregular diffusion); no sd, since every Magic-extracted device is a single finger and BSIM4 reads sd only for several. The "extracted_cdl" comparison writes the kit CDL netlist's values instead, the same on every device; "extracted_nostress" writes none. Values in um.

| cell | device | model | w (um) | l (um) | gate net | sa measured (um) | sb measured (um) | slices | sa CDL | sb CDL | sd CDL |
|---|---|---|---|---|---|---|---|---|---|---|---|
| dfxtp_1 | X0 | nfet_01v8 | 0.65 | 0.15 | a_1059_315# | 0.68 | 0.26 | 1 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X1 | special_nfet_01v8 | 0.36 | 0.15 | a_193_47# | 2.91 | 1.265 | 1 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X2 | pfet_01v8_hvt | 0.42 | 0.15 | a_27_47# | 1.16 | 2.905 | 1 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X3 | pfet_01v8_hvt | 0.64 | 0.15 | CLK | 0.26 | 0.68 | 1 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X4 | pfet_01v8_hvt | 1 | 0.15 | a_1059_315# | 0.69 | 0.26 | 1 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X5 | pfet_01v8_hvt | 0.42 | 0.15 | D | 0.26 | 3.805 | 1 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X6 | nfet_01v8 | 0.42 | 0.15 | a_634_159# | 1.04322 | 1.89907 | 2 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X7 | pfet_01v8_hvt | 1 | 0.15 | a_891_413# | 0.27 | 0.68 | 1 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X8 | pfet_01v8_hvt | 0.42 | 0.15 | a_193_47# | 0.685 | 3.38 | 1 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X9 | pfet_01v8_hvt | 0.42 | 0.15 | a_634_159# | 1.675 | 2.39 | 1 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X10 | nfet_01v8 | 0.64 | 0.15 | a_466_413# | 0.646288 | 0.530682 | 3 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X11 | pfet_01v8_hvt | 0.75 | 0.15 | a_466_413# | 0.83815 | 0.525927 | 2 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X12 | pfet_01v8_hvt | 0.42 | 0.15 | a_193_47# | 3.23 | 0.835 | 1 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X13 | nfet_01v8 | 0.42 | 0.15 | a_1059_315# | 1.453157 | 0.26 | 2 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X14 | nfet_01v8 | 0.42 | 0.15 | a_27_47# | 0.68 | 0.26 | 1 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X15 | pfet_01v8_hvt | 0.42 | 0.15 | a_27_47# | 2.81 | 1.255 | 1 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X16 | special_nfet_01v8 | 0.36 | 0.15 | a_193_47# | 1.315 | 2.86 | 1 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X17 | pfet_01v8_hvt | 0.42 | 0.15 | a_1059_315# | 3.8 | 0.265 | 1 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X18 | special_nfet_01v8 | 0.36 | 0.15 | a_27_47# | 3.44 | 0.735 | 1 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X19 | pfet_01v8_hvt | 0.64 | 0.15 | a_27_47# | 0.68 | 0.26 | 1 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X20 | special_nfet_01v8 | 0.36 | 0.15 | a_27_47# | 0.82 | 3.355 | 1 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X21 | nfet_01v8 | 0.65 | 0.15 | a_891_413# | 0.26 | 0.68 | 1 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X22 | nfet_01v8 | 0.42 | 0.15 | D | 0.26 | 1.453157 | 2 | 0.265 | 0.265 | 0.28 |
| dfxtp_1 | X23 | nfet_01v8 | 0.42 | 0.15 | CLK | 0.26 | 0.68 | 1 | 0.265 | 0.265 | 0.28 |
| a2bb2o_1 | X0 | pfet_01v8_hvt | 0.42 | 0.15 | A2_N | 1.205 | 0.265 | 1 | 0.265 | 0.265 | 0.28 |
| a2bb2o_1 | X1 | pfet_01v8_hvt | 0.42 | 0.15 | B1 | 1.1 | 0.26 | 1 | 0.265 | 0.265 | 0.28 |
| a2bb2o_1 | X2 | pfet_01v8_hvt | 0.42 | 0.15 | A1_N | 0.845 | 0.625 | 1 | 0.265 | 0.265 | 0.28 |
| a2bb2o_1 | X3 | pfet_01v8_hvt | 0.42 | 0.15 | B2 | 0.68 | 0.68 | 1 | 0.265 | 0.265 | 0.28 |
| a2bb2o_1 | X4 | pfet_01v8_hvt | 0.42 | 0.15 | a_226_47# | 0.26 | 1.1 | 1 | 0.265 | 0.265 | 0.28 |
| a2bb2o_1 | X5 | nfet_01v8 | 0.42 | 0.15 | a_226_47# | 2.075 | 1.1 | 1 | 0.265 | 0.265 | 0.28 |
| a2bb2o_1 | X6 | nfet_01v8 | 0.42 | 0.15 | B1 | 2.915 | 0.26 | 1 | 0.265 | 0.265 | 0.28 |
| a2bb2o_1 | X7 | nfet_01v8 | 0.42 | 0.15 | B2 | 2.495 | 0.68 | 1 | 0.265 | 0.265 | 0.28 |
| a2bb2o_1 | X8 | nfet_01v8 | 0.42 | 0.15 | A2_N | 1.265 | 1.91 | 1 | 0.265 | 0.265 | 0.28 |
| a2bb2o_1 | X9 | nfet_01v8 | 0.42 | 0.15 | A1_N | 0.845 | 2.33 | 1 | 0.265 | 0.265 | 0.28 |
| a2bb2o_1 | X10 | pfet_01v8_hvt | 1 | 0.15 | a_76_199# | 0.26 | 0.410863 | 2 | 0.265 | 0.265 | 0.28 |
| a2bb2o_1 | X11 | nfet_01v8 | 0.65 | 0.15 | a_76_199# | 0.26 | 0.691364 | 2 | 0.265 | 0.265 | 0.28 |
| clkbuf_4 | X0 | pfet_01v8_hvt | 1 | 0.15 | A | 0.265 | 2.07 | 1 | 0.265 | 0.265 | 0.28 |
| clkbuf_4 | X1 | nfet_01v8 | 0.42 | 0.15 | a_27_47# | 2.04 | 0.29 | 1 | 0.265 | 0.265 | 0.28 |
| clkbuf_4 | X2 | nfet_01v8 | 0.42 | 0.15 | a_27_47# | 1.61 | 0.72 | 1 | 0.265 | 0.265 | 0.28 |
| clkbuf_4 | X3 | pfet_01v8_hvt | 1 | 0.15 | a_27_47# | 1.605 | 0.73 | 1 | 0.265 | 0.265 | 0.28 |
| clkbuf_4 | X4 | nfet_01v8 | 0.42 | 0.15 | a_27_47# | 1.18 | 1.15 | 1 | 0.265 | 0.265 | 0.28 |
| clkbuf_4 | X5 | nfet_01v8 | 0.42 | 0.15 | A | 0.265 | 2.065 | 1 | 0.265 | 0.265 | 0.28 |
| clkbuf_4 | X6 | pfet_01v8_hvt | 1 | 0.15 | a_27_47# | 2.035 | 0.3 | 1 | 0.265 | 0.265 | 0.28 |
| clkbuf_4 | X7 | nfet_01v8 | 0.42 | 0.15 | a_27_47# | 0.75 | 1.58 | 1 | 0.265 | 0.265 | 0.28 |
| clkbuf_4 | X8 | pfet_01v8_hvt | 1 | 0.15 | a_27_47# | 0.745 | 1.59 | 1 | 0.265 | 0.265 | 0.28 |
| clkbuf_4 | X9 | pfet_01v8_hvt | 1 | 0.15 | a_27_47# | 1.175 | 1.16 | 1 | 0.265 | 0.265 | 0.28 |

## Input drive

Mode gate: every delay and transition table's related pin, and every direct run's at unseen points, is driven by the pre-driver sky130_fd_sc_hd__inv_6 (of the kind's netlists), fed by a 0.02 ns source ramp, with a capacitor on the pin's net tuned inside each session: characterization by bisection (12 halvings in log scale of [0.0001, 4] pF, both ends checked first), the direct runs by their own regula falsi within the same bracket and count. Each point's measured 20-80% slew at the pin must lie within 1.0% of its index_1 value. The tables and the driver waveforms written (normalized_driver_waveform, one a cell, pin and edge) assume that gate-shaped input; pin capacitances are measured with ramps. The kit's index_1 point 0.01 ns is out of any kit gate's reach and not on the grids.

| kind | tunings | Cx pF (least .. greatest) | largest tuning-run miss | largest point miss | direct runs | largest direct-run miss |
|---|---|---|---|---|---|---|
| extracted | 165 | 0.00516 .. 2.0977 | 0.127% | 0.515% | 840 | 0.277% |
| plain | 165 | 0.00816 .. 2.1250 | 0.124% | 0.415% | 840 | 0.253% |

## Kit medians by netlist kind and input drive

Each entry is the median |error| against the kit's tables at the grid points, with the signed median in brackets (model over kit, minus 1): first over all entries of an arc's four tables, then table by table. The kit-median gate holds each table's median to its limit (the table-by-table figures); the median over all entries is reported beside them and is the figure the goals judge. "gated" marks the libraries this run writes and gates (input mode gate); the others are comparison characterizations (spec `sample.comparisons`), reported only: neither gated nor run again by the step check. extracted: sa and sb measured from each cell's layout on every extracted device; extracted_cdl: the kit CDL netlist's sa, sb and sd on every device; extracted_nostress: as Magic writes it. The effect columns give the change of the signed median over the four tables: stress = extracted ramp minus extracted_nostress ramp; input = extracted gate minus extracted ramp.

| arc | extracted_nostress ramp | extracted_cdl ramp | extracted ramp | extracted gate (gated) | plain ramp | plain gate (gated) | stress effect | input effect |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | 10.2% (+10.2%) | 4.0% (+3.6%) | 4.6% (+4.6%) | 5.0% (+5.0%) | 17.8% (-17.8%) | 17.6% (-17.6%) | -5.6 pp | +0.5 pp |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | 11.8% (+11.8%) | 4.3% (+4.3%) | 6.1% (+6.1%) | 6.5% (+6.5%) | 16.8% (-16.8%) | 16.0% (-16.0%) | -5.7 pp | +0.5 pp |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | 7.5% (+7.5%) | 2.4% (+2.2%) | 2.5% (+2.5%) | 3.7% (+3.7%) | 13.3% (-13.3%) | 12.5% (-12.5%) | -5.0 pp | +1.2 pp |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | 8.3% (+8.3%) | 3.5% (+3.3%) | 3.4% (+3.4%) | 4.9% (+4.9%) | 14.5% (-14.5%) | 13.6% (-13.6%) | -4.8 pp | +1.5 pp |
| sky130_fd_sc_hd__clkbuf_4 A->X | 5.5% (-3.7%) | 2.9% (-2.2%) | 3.5% (-2.7%) | 4.7% (-0.7%) | 13.1% (-13.1%) | 11.5% (-11.5%) | +1.0 pp | +2.0 pp |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | 5.0% (+4.8%) | 1.5% (+1.2%) | 3.3% (+3.3%) | 4.6% (+4.6%) | 24.8% (-24.8%) | 24.7% (-24.7%) | -1.5 pp | +1.3 pp |

Table by table:

| arc | table | extracted_nostress ramp | extracted_cdl ramp | extracted ramp | extracted gate (gated) | plain ramp | plain gate (gated) |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | cell_rise | 10.6% (+10.6%) | 2.4% (-0.2%) | 3.8% (+3.8%) | 4.9% (+4.9%) | 16.5% (-16.5%) | 16.2% (-16.2%) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | cell_fall | 9.4% (+9.4%) | 6.0% (+6.0%) | 7.2% (+7.2%) | 7.6% (+7.6%) | 20.9% (-20.9%) | 20.5% (-20.5%) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | rise_transition | 11.7% (+11.7%) | 2.3% (-1.5%) | 0.8% (+0.8%) | 0.8% (+0.8%) | 10.6% (+2.0%) | 10.6% (+2.0%) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | fall_transition | 5.0% (+5.0%) | 4.2% (+4.2%) | 5.2% (+5.2%) | 5.2% (+5.2%) | 18.0% (-18.0%) | 17.9% (-17.9%) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | cell_rise | 12.8% (+12.8%) | 3.2% (+3.2%) | 7.0% (+7.0%) | 8.0% (+8.0%) | 13.8% (-13.8%) | 13.4% (-13.4%) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | cell_fall | 11.1% (+11.1%) | 7.3% (+7.3%) | 8.8% (+8.8%) | 9.2% (+9.2%) | 21.5% (-21.5%) | 21.2% (-21.2%) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | rise_transition | 11.8% (+11.8%) | 2.3% (-1.3%) | 0.9% (+0.9%) | 1.0% (+1.0%) | 10.5% (+2.1%) | 10.5% (+2.1%) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | fall_transition | 5.7% (+5.7%) | 4.8% (+4.8%) | 5.9% (+5.9%) | 5.9% (+5.9%) | 17.6% (-17.6%) | 17.6% (-17.6%) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | cell_rise | 4.9% (+4.9%) | 2.7% (+2.4%) | 0.3% (+0.0%) | 0.7% (+0.7%) | 16.7% (-16.7%) | 16.0% (-16.0%) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | cell_fall | 7.3% (+7.3%) | 1.5% (+1.4%) | 4.2% (+4.2%) | 5.8% (+5.8%) | 14.8% (-14.8%) | 13.0% (-13.0%) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | rise_transition | 12.0% (+12.0%) | 2.3% (-0.3%) | 1.4% (+1.4%) | 1.7% (+1.7%) | 10.5% (+2.1%) | 10.5% (+2.1%) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | fall_transition | 5.3% (+5.3%) | 4.4% (+4.4%) | 5.4% (+5.4%) | 5.5% (+5.5%) | 15.4% (-15.4%) | 13.6% (-13.6%) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | cell_rise | 8.1% (+8.1%) | 5.6% (+5.6%) | 2.8% (+2.8%) | 4.6% (+4.6%) | 13.9% (-13.9%) | 13.5% (-13.5%) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | cell_fall | 5.6% (+5.6%) | 3.3% (+2.2%) | 4.8% (+4.8%) | 7.3% (+7.3%) | 16.8% (-16.8%) | 15.7% (-15.7%) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | rise_transition | 11.9% (+11.9%) | 2.4% (-0.3%) | 1.7% (+1.7%) | 1.8% (+1.8%) | 10.5% (+2.0%) | 10.6% (+2.0%) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | fall_transition | 5.6% (+5.6%) | 5.8% (+5.8%) | 6.7% (+6.7%) | 7.5% (+7.5%) | 14.6% (-14.6%) | 13.0% (-13.0%) |
| sky130_fd_sc_hd__clkbuf_4 A->X | cell_rise | 5.9% (-5.9%) | 5.0% (-5.0%) | 4.1% (-4.1%) | 3.4% (-2.6%) | 19.1% (-19.1%) | 16.7% (-16.7%) |
| sky130_fd_sc_hd__clkbuf_4 A->X | cell_fall | 4.6% (+4.6%) | 1.6% (-1.6%) | 1.5% (+0.8%) | 2.6% (+2.4%) | 7.2% (-7.2%) | 4.6% (-4.6%) |
| sky130_fd_sc_hd__clkbuf_4 A->X | rise_transition | 6.8% (-6.8%) | 14.0% (-14.0%) | 7.5% (-7.5%) | 7.7% (-5.6%) | 15.9% (-15.9%) | 15.2% (-15.2%) |
| sky130_fd_sc_hd__clkbuf_4 A->X | fall_transition | 5.6% (-0.3%) | 2.0% (-0.9%) | 4.9% (-1.9%) | 5.9% (+0.8%) | 14.4% (-14.4%) | 11.0% (-11.0%) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | cell_rise | 3.2% (+1.8%) | 1.0% (-1.0%) | 3.1% (+3.1%) | 4.7% (+4.7%) | 29.9% (-29.9%) | 29.5% (-29.5%) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | cell_fall | 3.2% (+3.2%) | 3.3% (+3.3%) | 2.8% (+2.8%) | 4.0% (+4.0%) | 37.8% (-37.8%) | 36.9% (-36.9%) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | rise_transition | 14.6% (+14.6%) | 0.9% (+0.9%) | 5.7% (+5.7%) | 5.7% (+5.7%) | 13.6% (+5.1%) | 13.6% (+5.1%) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | fall_transition | 4.3% (-1.5%) | 1.4% (+1.4%) | 0.9% (+0.1%) | 0.9% (+0.2%) | 15.3% (-15.3%) | 15.3% (-15.3%) |

## Spine path

ngspice simulates the path with the extracted netlists and the same R and C elements as the SPEF; OpenSTA times it with the kit Liberty and with Eclat's, clock paths expanded. CRPR common point: clk_root/X.

| library | path_delay | edge at D | OpenSTA arrival ns | ngspice ns | error |
|---|---|---|---|---|---|
| kit | max | rise | 0.7841 | 0.8103 | -3.2% |
| kit | max | fall | 0.8962 | 0.9362 | -4.3% |
| kit | min | rise | 0.7841 | 0.8103 | -3.2% |
| kit | min | fall | 0.8962 | 0.9362 | -4.3% |
| eclat | max | rise | 0.8080 | 0.8103 | -0.3% |
| eclat | max | fall | 0.9350 | 0.9362 | -0.1% |
| eclat | min | rise | 0.8080 | 0.8103 | -0.3% |
| eclat | min | fall | 0.9350 | 0.9362 | -0.1% |
| eclat extracted, ramp input | max | rise | 0.7799 | 0.8103 | -3.7% |
| eclat extracted, ramp input | max | fall | 0.9068 | 0.9362 | -3.1% |
| eclat extracted, ramp input | min | rise | 0.7799 | 0.8103 | -3.7% |
| eclat extracted, ramp input | min | fall | 0.9068 | 0.9362 | -3.1% |

The switching ports (clock and data) are driven in ngspice through the pre-driver sky130_fd_sc_hd__inv_6 with a capacitor on each port's net, tuned in the path's session (bisection) so that the port's slew on the tuned edge is the SDC input_transition, as OpenSTA reads it; the measured slew of a tuned edge must lie within 1% of it (sample.input.slew_tolerance). The other edge runs with the same capacitor and is reported only.

| port | edge | tuned | target ns | capacitor pF | ngspice slew ns | miss |
|---|---|---|---|---|---|---|
| clk | rise | yes | 0.1000 | 0.04776 | 0.09999 | -0.015% |
| clk | fall | no | 0.1000 | 0.04776 | 0.04085 | -59.151% |
| din | rise | yes | 0.1000 | 0.04889 | 0.10009 | +0.093% |
| din | fall | no | 0.1000 | 0.04889 | 0.04076 | -59.237% |

The SDF arrival check (gate sdf_arrival) compares OpenSTA, reading an SDF written from this same ngspice run, with that run: it checks the SDF's writing and reading (a round trip), not the models.

| SDF | path_delay | edge at D | OpenSTA arrival ns | ngspice ns | difference |
|---|---|---|---|---|---|
| Eclat SDF | max | rise | 0.81026 | 0.81026 | -0.001 ps |
| Eclat SDF | max | fall | 0.93623 | 0.93621 | 0.014 ps |

## Spine path: Eclat's libraries side by side

### max path, rise at D

| from | to | stage | ngspice delay ns | eclat (gated) error ps | eclat extracted, ramp input error ps |
|---|---|---|---|---|---|
| clk | clk_root/A rise | net | 0.0001 | -0.0 | -0.0 |
| clk_root/A | clk_root/X rise | cell | 0.1722 | -1.3 | -11.2 |
| clk_root/X | clk_br_launch/A rise | net | 0.0003 | -0.0 | -0.0 |
| clk_br_launch/A | clk_br_launch/X rise | cell | 0.1259 | +0.1 | -8.5 |
| clk_br_launch/X | ff_launch/CLK rise | net | 0.0001 | -0.0 | -0.0 |
| ff_launch/CLK | ff_launch/Q rise | cell | 0.3458 | +1.4 | -4.2 |
| ff_launch/Q | u_logic/B1 rise | net | 0.0004 | -0.0 | -0.0 |
| u_logic/B1 | u_logic/X rise | cell | 0.1654 | -2.4 | -6.4 |
| u_logic/X | ff_capture/D rise | net | 0.0002 | -0.0 | -0.0 |
| clk_root/X | clk_br_capture/A rise | net | 0.0005 | -0.0 | -0.0 |
| clk_br_capture/A | clk_br_capture/X rise | cell | 0.1293 | +0.2 | -8.5 |
| clk_br_capture/X | ff_capture/CLK rise | net | 0.0001 | -0.0 | -0.0 |

Whole path at D against ngspice (0.8103 ns): eclat (gated) -0.28%, eclat extracted, ramp input -3.75%.
Capture clock from the common point against ngspice: eclat (gated) +0.11%, eclat extracted, ramp input -6.57%.

### max path, fall at D

| from | to | stage | ngspice delay ns | eclat (gated) error ps | eclat extracted, ramp input error ps |
|---|---|---|---|---|---|
| clk | clk_root/A rise | net | 0.0001 | -0.0 | -0.0 |
| clk_root/A | clk_root/X rise | cell | 0.1722 | -1.3 | -11.2 |
| clk_root/X | clk_br_launch/A rise | net | 0.0003 | -0.0 | -0.0 |
| clk_br_launch/A | clk_br_launch/X rise | cell | 0.1259 | +0.1 | -8.5 |
| clk_br_launch/X | ff_launch/CLK rise | net | 0.0001 | -0.0 | -0.0 |
| ff_launch/CLK | ff_launch/Q fall | cell | 0.3256 | +1.0 | -4.5 |
| ff_launch/Q | u_logic/B1 fall | net | 0.0004 | -0.0 | -0.0 |
| u_logic/B1 | u_logic/X fall | cell | 0.3116 | -1.0 | -5.2 |
| u_logic/X | ff_capture/D fall | net | 0.0002 | -0.0 | -0.0 |
| clk_root/X | clk_br_capture/A rise | net | 0.0005 | -0.0 | -0.0 |
| clk_br_capture/A | clk_br_capture/X rise | cell | 0.1293 | +0.2 | -8.5 |
| clk_br_capture/X | ff_capture/CLK rise | net | 0.0001 | -0.0 | -0.0 |

Whole path at D against ngspice (0.9362 ns): eclat (gated) -0.13%, eclat extracted, ramp input -3.14%.
Capture clock from the common point against ngspice: eclat (gated) +0.11%, eclat extracted, ramp input -6.57%.


### kit Liberty, max path, rise at D: stage by stage

| from | to | stage | OpenSTA delay | ngspice delay | error ps | OpenSTA slew | ngspice slew | slew error |
|---|---|---|---|---|---|---|---|---|
| clk | clk_root/A rise | net | 0.0000 | 0.0001 | -0.0 | 0.1001 | 0.1000 | +0.1% |
| clk_root/A | clk_root/X rise | cell | 0.1699 | 0.1722 | -2.3 | 0.0653 | 0.0623 | +4.9% |
| clk_root/X | clk_br_launch/A rise | net | 0.0003 | 0.0003 | +0.0 | 0.0653 | 0.0623 | +4.9% |
| clk_br_launch/A | clk_br_launch/X rise | cell | 0.1251 | 0.1259 | -0.8 | 0.0326 | 0.0320 | +1.9% |
| clk_br_launch/X | ff_launch/CLK rise | net | 0.0001 | 0.0001 | +0.0 | 0.0326 | 0.0320 | +1.8% |
| ff_launch/CLK | ff_launch/Q rise | cell | 0.3315 | 0.3458 | -14.3 | 0.0880 | 0.0964 | -8.7% |
| ff_launch/Q | u_logic/B1 rise | net | 0.0004 | 0.0004 | -0.0 | 0.0880 | 0.0965 | -8.7% |
| u_logic/B1 | u_logic/X rise | cell | 0.1567 | 0.1654 | -8.7 | 0.0710 | 0.0795 | -10.7% |
| u_logic/X | ff_capture/D rise | net | 0.0002 | 0.0002 | -0.0 | 0.0710 | 0.0796 | -10.7% |
| clk_root/X | clk_br_capture/A rise | net | 0.0005 | 0.0005 | +0.0 | 0.0654 | 0.0623 | +4.9% |
| clk_br_capture/A | clk_br_capture/X rise | cell | 0.1287 | 0.1293 | -0.5 | 0.0361 | 0.0351 | +2.7% |
| clk_br_capture/X | ff_capture/CLK rise | net | 0.0002 | 0.0001 | +0.0 | 0.0361 | 0.0351 | +2.7% |

Capture clock from the common point: OpenSTA 0.1294 ns, ngspice 0.1299 ns.

### kit Liberty, max path, fall at D: stage by stage

| from | to | stage | OpenSTA delay | ngspice delay | error ps | OpenSTA slew | ngspice slew | slew error |
|---|---|---|---|---|---|---|---|---|
| clk | clk_root/A rise | net | 0.0000 | 0.0001 | -0.0 | 0.1001 | 0.1000 | +0.1% |
| clk_root/A | clk_root/X rise | cell | 0.1699 | 0.1722 | -2.3 | 0.0653 | 0.0623 | +4.9% |
| clk_root/X | clk_br_launch/A rise | net | 0.0003 | 0.0003 | +0.0 | 0.0653 | 0.0623 | +4.9% |
| clk_br_launch/A | clk_br_launch/X rise | cell | 0.1251 | 0.1259 | -0.8 | 0.0326 | 0.0321 | +1.8% |
| clk_br_launch/X | ff_launch/CLK rise | net | 0.0001 | 0.0001 | +0.0 | 0.0326 | 0.0321 | +1.8% |
| ff_launch/CLK | ff_launch/Q fall | cell | 0.3090 | 0.3256 | -16.6 | 0.0493 | 0.0505 | -2.3% |
| ff_launch/Q | u_logic/B1 fall | net | 0.0003 | 0.0004 | -0.0 | 0.0493 | 0.0505 | -2.3% |
| u_logic/B1 | u_logic/X fall | cell | 0.2914 | 0.3116 | -20.3 | 0.0651 | 0.0717 | -9.1% |
| u_logic/X | ff_capture/D fall | net | 0.0002 | 0.0002 | +0.0 | 0.0651 | 0.0717 | -9.1% |
| clk_root/X | clk_br_capture/A rise | net | 0.0005 | 0.0005 | +0.0 | 0.0654 | 0.0623 | +4.9% |
| clk_br_capture/A | clk_br_capture/X rise | cell | 0.1287 | 0.1293 | -0.5 | 0.0361 | 0.0351 | +2.8% |
| clk_br_capture/X | ff_capture/CLK rise | net | 0.0002 | 0.0001 | +0.0 | 0.0361 | 0.0351 | +2.7% |

Capture clock from the common point: OpenSTA 0.1294 ns, ngspice 0.1299 ns.

### eclat Liberty, max path, rise at D: stage by stage

| from | to | stage | OpenSTA delay | ngspice delay | error ps | OpenSTA slew | ngspice slew | slew error |
|---|---|---|---|---|---|---|---|---|
| clk | clk_root/A rise | net | 0.0000 | 0.0001 | -0.0 | 0.1001 | 0.1000 | +0.1% |
| clk_root/A | clk_root/X rise | cell | 0.1709 | 0.1722 | -1.3 | 0.0595 | 0.0623 | -4.4% |
| clk_root/X | clk_br_launch/A rise | net | 0.0002 | 0.0003 | -0.0 | 0.0595 | 0.0623 | -4.4% |
| clk_br_launch/A | clk_br_launch/X rise | cell | 0.1260 | 0.1259 | +0.1 | 0.0311 | 0.0320 | -3.0% |
| clk_br_launch/X | ff_launch/CLK rise | net | 0.0001 | 0.0001 | -0.0 | 0.0311 | 0.0320 | -3.0% |
| ff_launch/CLK | ff_launch/Q rise | cell | 0.3472 | 0.3458 | +1.4 | 0.0928 | 0.0964 | -3.8% |
| ff_launch/Q | u_logic/B1 rise | net | 0.0003 | 0.0004 | -0.0 | 0.0928 | 0.0965 | -3.8% |
| u_logic/B1 | u_logic/X rise | cell | 0.1631 | 0.1654 | -2.4 | 0.0727 | 0.0795 | -8.5% |
| u_logic/X | ff_capture/D rise | net | 0.0002 | 0.0002 | -0.0 | 0.0727 | 0.0796 | -8.6% |
| clk_root/X | clk_br_capture/A rise | net | 0.0005 | 0.0005 | -0.0 | 0.0595 | 0.0623 | -4.4% |
| clk_br_capture/A | clk_br_capture/X rise | cell | 0.1294 | 0.1293 | +0.2 | 0.0341 | 0.0351 | -2.8% |
| clk_br_capture/X | ff_capture/CLK rise | net | 0.0001 | 0.0001 | -0.0 | 0.0341 | 0.0351 | -2.8% |

Capture clock from the common point: OpenSTA 0.1300 ns, ngspice 0.1299 ns.

### eclat Liberty, max path, fall at D: stage by stage

| from | to | stage | OpenSTA delay | ngspice delay | error ps | OpenSTA slew | ngspice slew | slew error |
|---|---|---|---|---|---|---|---|---|
| clk | clk_root/A rise | net | 0.0000 | 0.0001 | -0.0 | 0.1001 | 0.1000 | +0.1% |
| clk_root/A | clk_root/X rise | cell | 0.1709 | 0.1722 | -1.3 | 0.0595 | 0.0623 | -4.4% |
| clk_root/X | clk_br_launch/A rise | net | 0.0002 | 0.0003 | -0.0 | 0.0595 | 0.0623 | -4.4% |
| clk_br_launch/A | clk_br_launch/X rise | cell | 0.1260 | 0.1259 | +0.1 | 0.0311 | 0.0321 | -3.1% |
| clk_br_launch/X | ff_launch/CLK rise | net | 0.0001 | 0.0001 | -0.0 | 0.0311 | 0.0321 | -3.1% |
| ff_launch/CLK | ff_launch/Q fall | cell | 0.3266 | 0.3256 | +1.0 | 0.0494 | 0.0505 | -2.1% |
| ff_launch/Q | u_logic/B1 fall | net | 0.0003 | 0.0004 | -0.0 | 0.0495 | 0.0505 | -2.0% |
| u_logic/B1 | u_logic/X fall | cell | 0.3106 | 0.3116 | -1.0 | 0.0682 | 0.0717 | -4.9% |
| u_logic/X | ff_capture/D fall | net | 0.0002 | 0.0002 | -0.0 | 0.0682 | 0.0717 | -4.9% |
| clk_root/X | clk_br_capture/A rise | net | 0.0005 | 0.0005 | -0.0 | 0.0595 | 0.0623 | -4.4% |
| clk_br_capture/A | clk_br_capture/X rise | cell | 0.1294 | 0.1293 | +0.2 | 0.0341 | 0.0351 | -2.8% |
| clk_br_capture/X | ff_capture/CLK rise | net | 0.0001 | 0.0001 | -0.0 | 0.0341 | 0.0351 | -2.8% |

Capture clock from the common point: OpenSTA 0.1300 ns, ngspice 0.1299 ns.

### eclat extracted, ramp input Liberty, max path, rise at D: stage by stage

| from | to | stage | OpenSTA delay | ngspice delay | error ps | OpenSTA slew | ngspice slew | slew error |
|---|---|---|---|---|---|---|---|---|
| clk | clk_root/A rise | net | 0.0000 | 0.0001 | -0.0 | 0.1001 | 0.1000 | +0.1% |
| clk_root/A | clk_root/X rise | cell | 0.1610 | 0.1722 | -11.2 | 0.0586 | 0.0623 | -5.9% |
| clk_root/X | clk_br_launch/A rise | net | 0.0002 | 0.0003 | -0.0 | 0.0586 | 0.0623 | -5.9% |
| clk_br_launch/A | clk_br_launch/X rise | cell | 0.1174 | 0.1259 | -8.5 | 0.0305 | 0.0320 | -4.8% |
| clk_br_launch/X | ff_launch/CLK rise | net | 0.0001 | 0.0001 | -0.0 | 0.0305 | 0.0320 | -4.8% |
| ff_launch/CLK | ff_launch/Q rise | cell | 0.3416 | 0.3458 | -4.2 | 0.0928 | 0.0964 | -3.8% |
| ff_launch/Q | u_logic/B1 rise | net | 0.0003 | 0.0004 | -0.0 | 0.0928 | 0.0965 | -3.8% |
| u_logic/B1 | u_logic/X rise | cell | 0.1591 | 0.1654 | -6.4 | 0.0722 | 0.0795 | -9.1% |
| u_logic/X | ff_capture/D rise | net | 0.0002 | 0.0002 | -0.0 | 0.0722 | 0.0796 | -9.2% |
| clk_root/X | clk_br_capture/A rise | net | 0.0005 | 0.0005 | -0.0 | 0.0586 | 0.0623 | -5.9% |
| clk_br_capture/A | clk_br_capture/X rise | cell | 0.1208 | 0.1293 | -8.5 | 0.0336 | 0.0351 | -4.4% |
| clk_br_capture/X | ff_capture/CLK rise | net | 0.0001 | 0.0001 | -0.0 | 0.0336 | 0.0351 | -4.4% |

Capture clock from the common point: OpenSTA 0.1214 ns, ngspice 0.1299 ns.

### eclat extracted, ramp input Liberty, max path, fall at D: stage by stage

| from | to | stage | OpenSTA delay | ngspice delay | error ps | OpenSTA slew | ngspice slew | slew error |
|---|---|---|---|---|---|---|---|---|
| clk | clk_root/A rise | net | 0.0000 | 0.0001 | -0.0 | 0.1001 | 0.1000 | +0.1% |
| clk_root/A | clk_root/X rise | cell | 0.1610 | 0.1722 | -11.2 | 0.0586 | 0.0623 | -5.9% |
| clk_root/X | clk_br_launch/A rise | net | 0.0002 | 0.0003 | -0.0 | 0.0586 | 0.0623 | -5.9% |
| clk_br_launch/A | clk_br_launch/X rise | cell | 0.1174 | 0.1259 | -8.5 | 0.0305 | 0.0321 | -4.9% |
| clk_br_launch/X | ff_launch/CLK rise | net | 0.0001 | 0.0001 | -0.0 | 0.0305 | 0.0321 | -4.9% |
| ff_launch/CLK | ff_launch/Q fall | cell | 0.3211 | 0.3256 | -4.5 | 0.0495 | 0.0505 | -2.0% |
| ff_launch/Q | u_logic/B1 fall | net | 0.0003 | 0.0004 | -0.0 | 0.0495 | 0.0505 | -2.0% |
| u_logic/B1 | u_logic/X fall | cell | 0.3065 | 0.3116 | -5.2 | 0.0681 | 0.0717 | -4.9% |
| u_logic/X | ff_capture/D fall | net | 0.0002 | 0.0002 | -0.0 | 0.0681 | 0.0717 | -4.9% |
| clk_root/X | clk_br_capture/A rise | net | 0.0005 | 0.0005 | -0.0 | 0.0586 | 0.0623 | -5.9% |
| clk_br_capture/A | clk_br_capture/X rise | cell | 0.1208 | 0.1293 | -8.5 | 0.0336 | 0.0351 | -4.4% |
| clk_br_capture/X | ff_capture/CLK rise | net | 0.0001 | 0.0001 | -0.0 | 0.0336 | 0.0351 | -4.4% |

Capture clock from the common point: OpenSTA 0.1214 ns, ngspice 0.1299 ns.

## Step check

The step rule (spec [sample]): characterization's maximum step is at most 0.075 of the fastest edge counted at a point (its input ramps, the output transitions measured there, and 50 ps standing in for the cell's internal edges, which the decks do not measure), never below 0.25 ps; each point's first step is chosen up front, 0.9 of the rule's step from the output transition measured at the point before it (the decks run a session's points by load, then slew), and a point is run again with a smaller step only while its step breaks the rule. The pin capacitance runs take a fixed step of 0.01 of the faster of their input ramps, the direct runs at unseen points 0.3 of the faster of their input ramps and 10 ps. The step check runs every characterization session again at 16 grid points a cell (the spec's slew and load indices, crossed), and the direct runs at 6 of each cell's unseen points (its unseen indices), with those fractions and the floor divided by 4, and holds each value to max(0.2%, 0.5 ps) (tables), 0.2% (pin capacitances: an absolute part in ns does not apply to pF) and max(0.5%, 1 ps) (direct runs: every delay and transition of every output crossing). Every run is compared, written to a library or left out; a value past its bound misses gate step_convergence (tables, pin capacitances) or step_convergence_direct, judged with the written files' rows. The independent capacitance runs take a fixed step of their own (no rule) and are not run again.

Step-convergence figures of this run (every netlist kind):

- tables: 0 of 1792 values past the bound; largest change +0.184 ps (+0.035%) at sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_fall (1.5 ns, 0.0005 pF); largest relative change -0.049 ps (-0.283%) at sky130_fd_sc_hd__clkbuf_4 A->X side {} rise_transition (0.122474 ns, 0.0005 pF); nearest the bound 0.28 of it at sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_fall (0.122474 ns, 0.0005 pF).
- pin capacitances: 0 of 28 values past the bound; largest change +0.0005 fF (+0.033%) at sky130_fd_sc_hd__dfxtp_1 D capacitance rise_capacitance; largest relative change +0.0004 fF (+0.041%) at sky130_fd_sc_hd__dfxtp_1 D capacitance rise_capacitance; nearest the bound 0.20 of it at sky130_fd_sc_hd__dfxtp_1 D capacitance rise_capacitance.
- direct runs at unseen points: 0 of 1344 values past the bound; largest change -0.255 ps (-1.453%) at sky130_fd_sc_hd__clkbuf_4 A->X direct runs side {} (0.035 ns, 0.000892 pF) input fall from output 1: output rise transition; largest relative change -0.231 ps (-1.844%) at sky130_fd_sc_hd__dfxtp_1 CLK->Q direct runs side {} (0.035 ns, 0.000809 pF) input rise from output 0: output fall transition; nearest the bound 0.26 of it at sky130_fd_sc_hd__clkbuf_4 A->X direct runs side {} (0.035 ns, 0.000892 pF) input fall from output 1: output rise transition.

Cost: the run's own ngspice sessions (199) took 4818.5 s of session time, the step check's (60) 4098.6 s, 0.85 times as much (session wall times summed over the pool's workers).

### extracted netlists

Transient runs of the characterization sessions (a repeat is a run of a point past its first):

| sessions | points | runs | repeats | points, step check | runs, step check | repeats, step check |
|---|---|---|---|---|---|---|
| capacitance | 7 | 7 | 0 | 7 | 7 | 0 |
| combinational | 546 | 547 | 1 | 208 | 209 | 1 |
| flop | 42 | 45 | 3 | 16 | 17 | 1 |

Largest change per table kind (over every arc and side state), when the step is made finer:

| table | groups | values | past the bound | largest change | at | largest relative change | at | nearest the bound |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 14 | 224 | 0 | -0.134 ps (-0.010%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_rise (1.5 ns, 0.517283 pF) | -0.077 ps (-0.024%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_rise (1.5 ns, 0.0005 pF) | 0.12 |
| cell_fall | 14 | 224 | 0 | +0.184 ps (+0.035%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_fall (1.5 ns, 0.0005 pF) | +0.138 ps (+0.083%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_fall (0.122474 ns, 0.0005 pF) | 0.28 |
| rise_transition | 14 | 224 | 0 | -0.081 ps (-0.132%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} rise_transition (0.122474 ns, 0.0160823 pF) | -0.061 ps (-0.226%) | sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} rise_transition (0.122474 ns, 0.0005 pF) | 0.16 |
| fall_transition | 14 | 224 | 0 | -0.063 ps (-0.125%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} fall_transition (0.122474 ns, 0.0160823 pF) | -0.029 ps (-0.163%) | sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} fall_transition (0.0230506 ns, 0.0005 pF) | 0.13 |
| capacitance | 7 | 14 | 0 | +0.0005 fF (+0.033%) | sky130_fd_sc_hd__dfxtp_1 D capacitance rise_capacitance | +0.0005 fF (+0.037%) | sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance fall_capacitance | 0.19 |
| direct runs | 6 | 672 | 0 | -0.191 ps (-0.817%) | sky130_fd_sc_hd__clkbuf_4 A->X direct runs side {} (0.035 ns, 0.000892 pF) input rise from output 0: output rise transition | -0.191 ps (-0.817%) | sky130_fd_sc_hd__clkbuf_4 A->X direct runs side {} (0.035 ns, 0.000892 pF) input rise from output 0: output rise transition | 0.19 |

Every group (nearest the bound: the value's |change| over its bound, past above 1):

| group | values | past | largest change | at | nearest the bound | at |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} cell_rise | 16 | 0 | +0.051 ps (+0.013%) | (0.122474 ns, 0.00900162 pF) | 0.07 | (0.122474 ns, 0.00900162 pF) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} cell_fall | 16 | 0 | -0.041 ps (-0.004%) | (0.650743 ns, 0.162058 pF) | 0.03 | (0.650743 ns, 0.0618331 pF) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} rise_transition | 16 | 0 | -0.022 ps (-0.087%) | (0.650743 ns, 0.0005 pF) | 0.04 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} fall_transition | 16 | 0 | -0.036 ps (-0.068%) | (1.5 ns, 0.00900162 pF) | 0.07 | (1.5 ns, 0.00900162 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=0} cell_rise | 16 | 0 | -0.025 ps (-0.007%) | (0.122474 ns, 0.00889933 pF) | 0.04 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=0} cell_fall | 16 | 0 | -0.016 ps (-0.003%) | (0.122474 ns, 0.0606665 pF) | 0.02 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=0} rise_transition | 16 | 0 | -0.053 ps (-0.184%) | (1.5 ns, 0.0005 pF) | 0.11 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=0} fall_transition | 16 | 0 | -0.054 ps (-0.074%) | (0.650743 ns, 0.00889933 pF) | 0.11 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=1} cell_rise | 16 | 0 | -0.023 ps (-0.007%) | (0.122474 ns, 0.00889933 pF) | 0.03 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=1} cell_fall | 16 | 0 | +0.021 ps (+0.006%) | (1.5 ns, 0.0005 pF) | 0.03 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=1} rise_transition | 16 | 0 | -0.061 ps (-0.224%) | (0.122474 ns, 0.0005 pF) | 0.12 | (0.122474 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=1} fall_transition | 16 | 0 | -0.041 ps (-0.048%) | (0.122474 ns, 0.00889933 pF) | 0.08 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=1,B2=0} cell_rise | 16 | 0 | -0.025 ps (-0.007%) | (0.122474 ns, 0.00889933 pF) | 0.04 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=1,B2=0} cell_fall | 16 | 0 | -0.016 ps (-0.004%) | (1.5 ns, 0.00889933 pF) | 0.02 | (0.0230506 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=1,B2=0} rise_transition | 16 | 0 | -0.042 ps (-0.170%) | (0.122474 ns, 0.0005 pF) | 0.08 | (0.122474 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=1,B2=0} fall_transition | 16 | 0 | -0.043 ps (-0.051%) | (0.650743 ns, 0.00889933 pF) | 0.09 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=0} cell_rise | 16 | 0 | -0.024 ps (-0.007%) | (0.122474 ns, 0.00889933 pF) | 0.04 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=0} cell_fall | 16 | 0 | +0.026 ps (+0.010%) | (1.5 ns, 0.0005 pF) | 0.05 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=0} rise_transition | 16 | 0 | -0.051 ps (-0.193%) | (0.650743 ns, 0.0005 pF) | 0.10 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=0} fall_transition | 16 | 0 | -0.054 ps (-0.075%) | (0.122474 ns, 0.00889933 pF) | 0.11 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} cell_rise | 16 | 0 | -0.022 ps (-0.006%) | (0.122474 ns, 0.00889933 pF) | 0.03 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} cell_fall | 16 | 0 | +0.031 ps (+0.009%) | (1.5 ns, 0.0005 pF) | 0.05 | (0.122474 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} rise_transition | 16 | 0 | -0.064 ps (-0.217%) | (0.650743 ns, 0.0005 pF) | 0.13 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} fall_transition | 16 | 0 | -0.046 ps (-0.054%) | (0.650743 ns, 0.00889933 pF) | 0.09 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=1,B2=0} cell_rise | 16 | 0 | -0.023 ps (-0.007%) | (0.122474 ns, 0.00889933 pF) | 0.03 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=1,B2=0} cell_fall | 16 | 0 | +0.030 ps (+0.010%) | (1.5 ns, 0.0005 pF) | 0.05 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=1,B2=0} rise_transition | 16 | 0 | -0.056 ps (-0.184%) | (1.5 ns, 0.0005 pF) | 0.11 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=1,B2=0} fall_transition | 16 | 0 | -0.053 ps (-0.063%) | (1.5 ns, 0.00889933 pF) | 0.11 | (1.5 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=0,A2_N=1,B2=1} cell_rise | 16 | 0 | -0.017 ps (-0.009%) | (0.122474 ns, 0.00889933 pF) | 0.03 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=0,A2_N=1,B2=1} cell_fall | 16 | 0 | +0.025 ps (+0.004%) | (1.5 ns, 0.0005 pF) | 0.02 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=0,A2_N=1,B2=1} rise_transition | 16 | 0 | -0.063 ps (-0.174%) | (0.650743 ns, 0.0005 pF) | 0.13 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=0,A2_N=1,B2=1} fall_transition | 16 | 0 | -0.041 ps (-0.038%) | (1.5 ns, 0.00889933 pF) | 0.08 | (1.5 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=0,B2=1} cell_rise | 16 | 0 | -0.017 ps (-0.009%) | (0.122474 ns, 0.00889933 pF) | 0.03 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=0,B2=1} cell_fall | 16 | 0 | +0.027 ps (+0.004%) | (1.5 ns, 0.0005 pF) | 0.02 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=0,B2=1} rise_transition | 16 | 0 | -0.063 ps (-0.174%) | (0.650743 ns, 0.0005 pF) | 0.13 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=0,B2=1} fall_transition | 16 | 0 | -0.041 ps (-0.039%) | (1.5 ns, 0.00889933 pF) | 0.08 | (1.5 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=1,B2=1} cell_rise | 16 | 0 | -0.017 ps (-0.009%) | (0.122474 ns, 0.00889933 pF) | 0.03 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=1,B2=1} cell_fall | 16 | 0 | +0.025 ps (+0.004%) | (1.5 ns, 0.0005 pF) | 0.02 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=1,B2=1} rise_transition | 16 | 0 | -0.062 ps (-0.170%) | (0.650743 ns, 0.0005 pF) | 0.12 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=1,B2=1} fall_transition | 16 | 0 | -0.042 ps (-0.040%) | (1.5 ns, 0.00889933 pF) | 0.08 | (1.5 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=0,A2_N=1,B1=1} cell_rise | 16 | 0 | +0.017 ps (+0.006%) | (1.5 ns, 0.0005 pF) | 0.03 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=0,A2_N=1,B1=1} cell_fall | 16 | 0 | +0.007 ps (+0.001%) | (1.5 ns, 0.0005 pF) | 0.01 | (0.0230506 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=0,A2_N=1,B1=1} rise_transition | 16 | 0 | -0.052 ps (-0.134%) | (0.650743 ns, 0.0005 pF) | 0.10 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=0,A2_N=1,B1=1} fall_transition | 16 | 0 | -0.042 ps (-0.046%) | (0.650743 ns, 0.00889933 pF) | 0.08 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=0,B1=1} cell_rise | 16 | 0 | +0.018 ps (+0.007%) | (1.5 ns, 0.0005 pF) | 0.04 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=0,B1=1} cell_fall | 16 | 0 | -0.012 ps (-0.001%) | (1.5 ns, 0.0606665 pF) | 0.01 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=0,B1=1} rise_transition | 16 | 0 | -0.052 ps (-0.133%) | (0.650743 ns, 0.0005 pF) | 0.10 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=0,B1=1} fall_transition | 16 | 0 | -0.042 ps (-0.046%) | (0.650743 ns, 0.00889933 pF) | 0.08 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=1,B1=1} cell_rise | 16 | 0 | +0.014 ps (+0.001%) | (0.0230506 ns, 0.158396 pF) | 0.03 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=1,B1=1} cell_fall | 16 | 0 | +0.011 ps (+0.002%) | (1.5 ns, 0.0005 pF) | 0.01 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=1,B1=1} rise_transition | 16 | 0 | -0.055 ps (-0.193%) | (0.122474 ns, 0.0005 pF) | 0.11 | (0.122474 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=1,B1=1} fall_transition | 16 | 0 | -0.045 ps (-0.049%) | (0.650743 ns, 0.00889933 pF) | 0.09 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_rise | 16 | 0 | -0.134 ps (-0.010%) | (1.5 ns, 0.517283 pF) | 0.12 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_fall | 16 | 0 | +0.184 ps (+0.035%) | (1.5 ns, 0.0005 pF) | 0.28 | (0.122474 ns, 0.0005 pF) |
| sky130_fd_sc_hd__clkbuf_4 A->X side {} rise_transition | 16 | 0 | -0.081 ps (-0.132%) | (0.122474 ns, 0.0160823 pF) | 0.16 | (0.122474 ns, 0.0160823 pF) |
| sky130_fd_sc_hd__clkbuf_4 A->X side {} fall_transition | 16 | 0 | -0.063 ps (-0.125%) | (0.122474 ns, 0.0160823 pF) | 0.13 | (0.122474 ns, 0.0160823 pF) |
| sky130_fd_sc_hd__dfxtp_1 CLK capacitance | 2 | 0 | +0.0005 fF (+0.029%) | fall_capacitance | 0.14 | fall_capacitance |
| sky130_fd_sc_hd__dfxtp_1 D capacitance | 2 | 0 | +0.0005 fF (+0.033%) | rise_capacitance | 0.17 | rise_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance | 2 | 0 | +0.0004 fF (+0.031%) | fall_capacitance | 0.16 | fall_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance | 2 | 0 | +0.0005 fF (+0.034%) | rise_capacitance | 0.19 | fall_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 B1 capacitance | 2 | 0 | +0.0004 fF (+0.029%) | rise_capacitance | 0.15 | fall_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 B2 capacitance | 2 | 0 | +0.0005 fF (+0.031%) | fall_capacitance | 0.16 | rise_capacitance |
| sky130_fd_sc_hd__clkbuf_4 A capacitance | 2 | 0 | +0.0005 fF (+0.028%) | rise_capacitance | 0.14 | rise_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X direct runs | 144 | 0 | -0.155 ps (-0.556%) | side {A2_N=0,B1=0,B2=0} (0.988 ns, 0.000808 pF) input rise from output 1: output rise transition | 0.15 | side {A2_N=0,B1=0,B2=0} (0.988 ns, 0.000808 pF) input rise from output 1: output rise transition |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X direct runs | 144 | 0 | -0.160 ps (-0.588%) | side {A1_N=0,B1=1,B2=0} (0.035 ns, 0.000808 pF) input fall from output 0: output rise transition | 0.16 | side {A1_N=0,B1=1,B2=0} (0.035 ns, 0.000808 pF) input fall from output 0: output rise transition |
| sky130_fd_sc_hd__a2bb2o_1 B1->X direct runs | 144 | 0 | -0.127 ps (-0.418%) | side {A1_N=1,A2_N=1,B2=1} (0.035 ns, 0.000808 pF) input fall from output 1: output rise transition | 0.13 | side {A1_N=1,A2_N=1,B2=1} (0.035 ns, 0.000808 pF) input fall from output 1: output rise transition |
| sky130_fd_sc_hd__a2bb2o_1 B2->X direct runs | 144 | 0 | -0.094 ps (-0.196%) | side {A1_N=1,A2_N=1,B1=1} (0.988 ns, 0.000808 pF) input rise from output 0: output rise transition | 0.09 | side {A1_N=1,A2_N=1,B1=1} (0.988 ns, 0.000808 pF) input rise from output 0: output rise transition |
| sky130_fd_sc_hd__clkbuf_4 A->X direct runs | 48 | 0 | -0.191 ps (-0.817%) | side {} (0.035 ns, 0.000892 pF) input rise from output 0: output rise transition | 0.19 | side {} (0.035 ns, 0.000892 pF) input rise from output 0: output rise transition |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q direct runs | 48 | 0 | -0.142 ps (-0.518%) | side {} (0.035 ns, 0.000809 pF) input rise from output 1: output rise transition | 0.14 | side {} (0.035 ns, 0.000809 pF) input rise from output 1: output rise transition |

### plain netlists

Transient runs of the characterization sessions (a repeat is a run of a point past its first):

| sessions | points | runs | repeats | points, step check | runs, step check | repeats, step check |
|---|---|---|---|---|---|---|
| capacitance | 7 | 7 | 0 | 7 | 7 | 0 |
| combinational | 546 | 559 | 13 | 208 | 221 | 13 |
| flop | 42 | 45 | 3 | 16 | 18 | 2 |

Largest change per table kind (over every arc and side state), when the step is made finer:

| table | groups | values | past the bound | largest change | at | largest relative change | at | nearest the bound |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 14 | 224 | 0 | -0.158 ps (-0.013%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_rise (1.5 ns, 0.517283 pF) | -0.110 ps (-0.036%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_rise (1.5 ns, 0.0160823 pF) | 0.18 |
| cell_fall | 14 | 224 | 0 | +0.112 ps (+0.009%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_fall (1.5 ns, 0.517283 pF) | +0.070 ps (+0.048%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_fall (0.122474 ns, 0.0005 pF) | 0.14 |
| rise_transition | 14 | 224 | 0 | -0.077 ps (-0.141%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} rise_transition (0.122474 ns, 0.0160823 pF) | -0.049 ps (-0.283%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} rise_transition (0.122474 ns, 0.0005 pF) | 0.15 |
| fall_transition | 14 | 224 | 0 | -0.085 ps (-0.149%) | sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=0} fall_transition (0.122474 ns, 0.00889933 pF) | -0.078 ps (-0.180%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} fall_transition (0.122474 ns, 0.0160823 pF) | 0.17 |
| capacitance | 7 | 14 | 0 | +0.0005 fF (+0.035%) | sky130_fd_sc_hd__clkbuf_4 A capacitance rise_capacitance | +0.0004 fF (+0.041%) | sky130_fd_sc_hd__dfxtp_1 D capacitance rise_capacitance | 0.20 |
| direct runs | 6 | 672 | 0 | -0.255 ps (-1.453%) | sky130_fd_sc_hd__clkbuf_4 A->X direct runs side {} (0.035 ns, 0.000892 pF) input fall from output 1: output rise transition | -0.231 ps (-1.844%) | sky130_fd_sc_hd__dfxtp_1 CLK->Q direct runs side {} (0.035 ns, 0.000809 pF) input rise from output 0: output fall transition | 0.26 |

Every group (nearest the bound: the value's |change| over its bound, past above 1):

| group | values | past | largest change | at | nearest the bound | at |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} cell_rise | 16 | 0 | -0.040 ps (-0.006%) | (0.122474 ns, 0.0618331 pF) | 0.04 | (1.5 ns, 0.00900162 pF) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} cell_fall | 16 | 0 | -0.063 ps (-0.016%) | (0.122474 ns, 0.0618331 pF) | 0.08 | (0.122474 ns, 0.0618331 pF) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} rise_transition | 16 | 0 | -0.016 ps (-0.016%) | (1.5 ns, 0.00900162 pF) | 0.03 | (1.5 ns, 0.00900162 pF) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} fall_transition | 16 | 0 | -0.065 ps (-0.143%) | (1.5 ns, 0.00900162 pF) | 0.13 | (1.5 ns, 0.00900162 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=0} cell_rise | 16 | 0 | -0.025 ps (-0.006%) | (0.650743 ns, 0.00889933 pF) | 0.05 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=0} cell_fall | 16 | 0 | +0.024 ps (+0.014%) | (1.5 ns, 0.0005 pF) | 0.05 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=0} rise_transition | 16 | 0 | -0.033 ps (-0.180%) | (1.5 ns, 0.0005 pF) | 0.07 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=0} fall_transition | 16 | 0 | -0.085 ps (-0.149%) | (0.122474 ns, 0.00889933 pF) | 0.17 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=1} cell_rise | 16 | 0 | -0.026 ps (-0.010%) | (0.122474 ns, 0.00889933 pF) | 0.05 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=1} cell_fall | 16 | 0 | +0.033 ps (+0.014%) | (0.650743 ns, 0.0005 pF) | 0.07 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=1} rise_transition | 16 | 0 | -0.043 ps (-0.208%) | (1.5 ns, 0.0005 pF) | 0.09 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=1} fall_transition | 16 | 0 | -0.074 ps (-0.111%) | (1.5 ns, 0.00889933 pF) | 0.15 | (1.5 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=1,B2=0} cell_rise | 16 | 0 | -0.025 ps (-0.006%) | (0.650743 ns, 0.00889933 pF) | 0.05 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=1,B2=0} cell_fall | 16 | 0 | +0.022 ps (+0.011%) | (1.5 ns, 0.0005 pF) | 0.04 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=1,B2=0} rise_transition | 16 | 0 | -0.023 ps (-0.146%) | (0.650743 ns, 0.0005 pF) | 0.05 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=1,B2=0} fall_transition | 16 | 0 | -0.064 ps (-0.098%) | (1.5 ns, 0.00889933 pF) | 0.13 | (1.5 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=0} cell_rise | 16 | 0 | -0.033 ps (-0.013%) | (0.122474 ns, 0.00889933 pF) | 0.06 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=0} cell_fall | 16 | 0 | -0.017 ps (-0.009%) | (0.122474 ns, 0.00889933 pF) | 0.03 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=0} rise_transition | 16 | 0 | -0.035 ps (-0.187%) | (1.5 ns, 0.0005 pF) | 0.07 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=0} fall_transition | 16 | 0 | -0.084 ps (-0.147%) | (0.122474 ns, 0.00889933 pF) | 0.17 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} cell_rise | 16 | 0 | -0.026 ps (-0.010%) | (0.122474 ns, 0.00889933 pF) | 0.05 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} cell_fall | 16 | 0 | -0.014 ps (-0.003%) | (0.122474 ns, 0.0606665 pF) | 0.02 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} rise_transition | 16 | 0 | -0.039 ps (-0.210%) | (0.650743 ns, 0.0005 pF) | 0.08 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} fall_transition | 16 | 0 | -0.067 ps (-0.101%) | (0.650743 ns, 0.00889933 pF) | 0.13 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=1,B2=0} cell_rise | 16 | 0 | -0.032 ps (-0.013%) | (0.122474 ns, 0.00889933 pF) | 0.06 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=1,B2=0} cell_fall | 16 | 0 | -0.012 ps (-0.006%) | (0.0230506 ns, 0.00889933 pF) | 0.02 | (0.0230506 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=1,B2=0} rise_transition | 16 | 0 | -0.031 ps (-0.164%) | (1.5 ns, 0.0005 pF) | 0.06 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=1,B2=0} fall_transition | 16 | 0 | -0.061 ps (-0.093%) | (0.650743 ns, 0.00889933 pF) | 0.12 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=0,A2_N=1,B2=1} cell_rise | 16 | 0 | -0.017 ps (-0.012%) | (0.0230506 ns, 0.00889933 pF) | 0.03 | (0.0230506 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=0,A2_N=1,B2=1} cell_fall | 16 | 0 | +0.010 ps (+0.002%) | (0.650743 ns, 0.0005 pF) | 0.01 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=0,A2_N=1,B2=1} rise_transition | 16 | 0 | -0.040 ps (-0.036%) | (1.5 ns, 0.00889933 pF) | 0.08 | (1.5 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=0,A2_N=1,B2=1} fall_transition | 16 | 0 | -0.063 ps (-0.094%) | (0.122474 ns, 0.00889933 pF) | 0.13 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=0,B2=1} cell_rise | 16 | 0 | -0.017 ps (-0.012%) | (0.0230506 ns, 0.00889933 pF) | 0.03 | (0.0230506 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=0,B2=1} cell_fall | 16 | 0 | +0.010 ps (+0.003%) | (0.650743 ns, 0.0005 pF) | 0.01 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=0,B2=1} rise_transition | 16 | 0 | -0.040 ps (-0.036%) | (1.5 ns, 0.00889933 pF) | 0.08 | (1.5 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=0,B2=1} fall_transition | 16 | 0 | -0.063 ps (-0.094%) | (0.122474 ns, 0.00889933 pF) | 0.13 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=1,B2=1} cell_rise | 16 | 0 | -0.017 ps (-0.012%) | (0.0230506 ns, 0.00889933 pF) | 0.03 | (0.0230506 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=1,B2=1} cell_fall | 16 | 0 | +0.008 ps (+0.001%) | (1.5 ns, 0.00889933 pF) | 0.01 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=1,B2=1} rise_transition | 16 | 0 | -0.042 ps (-0.162%) | (0.650743 ns, 0.0005 pF) | 0.08 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=1,B2=1} fall_transition | 16 | 0 | -0.056 ps (-0.084%) | (0.122474 ns, 0.00889933 pF) | 0.11 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=0,A2_N=1,B1=1} cell_rise | 16 | 0 | -0.014 ps (-0.006%) | (0.650743 ns, 0.00889933 pF) | 0.03 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=0,A2_N=1,B1=1} cell_fall | 16 | 0 | -0.009 ps (-0.002%) | (0.0230506 ns, 0.0606665 pF) | 0.01 | (0.0230506 ns, 0.0606665 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=0,A2_N=1,B1=1} rise_transition | 16 | 0 | -0.038 ps (-0.097%) | (1.5 ns, 0.0005 pF) | 0.08 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=0,A2_N=1,B1=1} fall_transition | 16 | 0 | -0.067 ps (-0.090%) | (0.650743 ns, 0.00889933 pF) | 0.13 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=0,B1=1} cell_rise | 16 | 0 | -0.014 ps (-0.006%) | (0.650743 ns, 0.00889933 pF) | 0.03 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=0,B1=1} cell_fall | 16 | 0 | -0.008 ps (-0.002%) | (0.0230506 ns, 0.0606665 pF) | 0.01 | (0.0230506 ns, 0.0606665 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=0,B1=1} rise_transition | 16 | 0 | -0.038 ps (-0.097%) | (1.5 ns, 0.0005 pF) | 0.08 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=0,B1=1} fall_transition | 16 | 0 | -0.067 ps (-0.090%) | (0.650743 ns, 0.00889933 pF) | 0.13 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=1,B1=1} cell_rise | 16 | 0 | -0.015 ps (-0.006%) | (0.650743 ns, 0.00889933 pF) | 0.03 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=1,B1=1} cell_fall | 16 | 0 | -0.008 ps (-0.002%) | (0.0230506 ns, 0.0606665 pF) | 0.01 | (0.0230506 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=1,B1=1} rise_transition | 16 | 0 | -0.036 ps (-0.092%) | (1.5 ns, 0.0005 pF) | 0.07 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=1,B1=1} fall_transition | 16 | 0 | -0.067 ps (-0.103%) | (0.122474 ns, 0.00889933 pF) | 0.13 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_rise | 16 | 0 | -0.158 ps (-0.013%) | (1.5 ns, 0.517283 pF) | 0.18 | (1.5 ns, 0.0160823 pF) |
| sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_fall | 16 | 0 | +0.112 ps (+0.009%) | (1.5 ns, 0.517283 pF) | 0.14 | (0.122474 ns, 0.0005 pF) |
| sky130_fd_sc_hd__clkbuf_4 A->X side {} rise_transition | 16 | 0 | -0.077 ps (-0.141%) | (0.122474 ns, 0.0160823 pF) | 0.15 | (0.122474 ns, 0.0160823 pF) |
| sky130_fd_sc_hd__clkbuf_4 A->X side {} fall_transition | 16 | 0 | -0.078 ps (-0.180%) | (0.122474 ns, 0.0160823 pF) | 0.16 | (0.122474 ns, 0.0160823 pF) |
| sky130_fd_sc_hd__dfxtp_1 CLK capacitance | 2 | 0 | +0.0004 fF (+0.038%) | rise_capacitance | 0.19 | rise_capacitance |
| sky130_fd_sc_hd__dfxtp_1 D capacitance | 2 | 0 | +0.0004 fF (+0.041%) | rise_capacitance | 0.20 | rise_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance | 2 | 0 | +0.0002 fF (+0.023%) | rise_capacitance | 0.12 | fall_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance | 2 | 0 | +0.0002 fF (+0.028%) | fall_capacitance | 0.14 | fall_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 B1 capacitance | 2 | 0 | +0.0002 fF (+0.025%) | fall_capacitance | 0.12 | fall_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 B2 capacitance | 2 | 0 | +0.0002 fF (+0.027%) | fall_capacitance | 0.14 | fall_capacitance |
| sky130_fd_sc_hd__clkbuf_4 A capacitance | 2 | 0 | +0.0005 fF (+0.035%) | rise_capacitance | 0.17 | rise_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X direct runs | 144 | 0 | -0.202 ps (-1.131%) | side {A2_N=0,B1=1,B2=0} (0.035 ns, 0.000808 pF) input fall from output 0: output rise transition | 0.20 | side {A2_N=0,B1=1,B2=0} (0.035 ns, 0.000808 pF) input fall from output 0: output rise transition |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X direct runs | 144 | 0 | -0.208 ps (-1.160%) | side {A1_N=0,B1=1,B2=0} (0.035 ns, 0.000808 pF) input rise from output 1: output rise transition | 0.21 | side {A1_N=0,B1=1,B2=0} (0.035 ns, 0.000808 pF) input rise from output 1: output rise transition |
| sky130_fd_sc_hd__a2bb2o_1 B1->X direct runs | 144 | 0 | -0.168 ps (-0.826%) | side {A1_N=1,A2_N=0,B2=1} (0.035 ns, 0.000808 pF) input rise from output 0: output rise transition | 0.17 | side {A1_N=1,A2_N=0,B2=1} (0.035 ns, 0.000808 pF) input rise from output 0: output rise transition |
| sky130_fd_sc_hd__a2bb2o_1 B2->X direct runs | 144 | 0 | -0.179 ps (-0.880%) | side {A1_N=0,A2_N=1,B1=1} (0.035 ns, 0.000808 pF) input rise from output 0: output rise transition | 0.18 | side {A1_N=0,A2_N=1,B1=1} (0.035 ns, 0.000808 pF) input rise from output 0: output rise transition |
| sky130_fd_sc_hd__clkbuf_4 A->X direct runs | 48 | 0 | -0.255 ps (-1.453%) | side {} (0.035 ns, 0.000892 pF) input fall from output 1: output rise transition | 0.26 | side {} (0.035 ns, 0.000892 pF) input fall from output 1: output rise transition |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q direct runs | 48 | 0 | -0.231 ps (-1.844%) | side {} (0.035 ns, 0.000809 pF) input rise from output 0: output fall transition | 0.23 | side {} (0.035 ns, 0.000809 pF) input rise from output 0: output fall transition |

## Yosys mapping check: ABC's warnings

Kept from each library's mapping log (yosys_map/LIBRARY/map.log) as printed, with the machine's folders written as $TMPDIR, $PDK_ROOT or relative to the repository; they do not fail the check (the ABC cache fallback warnings are accepted only in an ABC pass that maps nothing):

- eclat_hd_extracted_tt_025C_1v80 (yosys_map/eclat_hd_extracted_tt_025C_1v80/map.log):
  - Warning: ABC: failed to rename $TMPDIR/yosys-liberty-scl-cache-0/yosys_merged_65a9f3e5.scl.19660.tmp to $TMPDIR/yosys-liberty-scl-cache-0/yosys_merged_65a9f3e5.scl, falling back to liberty format
  - Warning: ABC: Merged scl conversion failed, using liberty format
- eclat_hd_plain_tt_025C_1v80 (yosys_map/eclat_hd_plain_tt_025C_1v80/map.log):
  - Warning: ABC: failed to rename $TMPDIR/yosys-liberty-scl-cache-0/yosys_merged_ca3e0fa5.scl.19664.tmp to $TMPDIR/yosys-liberty-scl-cache-0/yosys_merged_ca3e0fa5.scl, falling back to liberty format
  - Warning: ABC: Merged scl conversion failed, using liberty format
- eclat_hd_extracted_ramp_tt_025C_1v80 (yosys_map/eclat_hd_extracted_ramp_tt_025C_1v80/map.log):
  - Warning: ABC: failed to rename $TMPDIR/yosys-liberty-scl-cache-0/yosys_merged_443947e9.scl.19668.tmp to $TMPDIR/yosys-liberty-scl-cache-0/yosys_merged_443947e9.scl, falling back to liberty format
  - Warning: ABC: Merged scl conversion failed, using liberty format

## Gate rows on the written files (tightness rows are in the tables above; step_convergence rows that pass are in the step check's tables)

- PASS kit_median extracted sky130_fd_sc_hd__dfxtp_1 CLK->Q: 0.0574 (limit 0.1) cell_rise 4.7% (signed +4.7%), cell_fall 4.0% (signed +4.0%), rise_transition 5.7% (signed +5.7%), fall_transition 0.9% (signed +0.2%); all entries 4.6% (signed +4.6%)
- PASS unseen_points extracted sky130_fd_sc_hd__dfxtp_1 CLK->Q: 0.0151 (limit 0.05) worst cell_fall at (0.988113 ns, 0.00556 pF): model 0.49030 ns, ngspice 0.49779 ns, error -1.51% (-7.50 ps); allowed max(5%, 2 ps)
- PASS kit_median extracted sky130_fd_sc_hd__a2bb2o_1 A1_N->X: 0.0759 (limit 0.1) cell_rise 4.9% (signed +4.9%), cell_fall 7.6% (signed +7.6%), rise_transition 0.8% (signed +0.8%), fall_transition 5.2% (signed +5.2%); all entries 5.0% (signed +5.0%)
- PASS unseen_points extracted sky130_fd_sc_hd__a2bb2o_1 A1_N->X: 0.0170 (limit 0.05) worst cell_fall at (0.988006 ns, 0.0144 pF): model 0.44151 ns, ngspice 0.44914 ns, error -1.70% (-7.63 ps); allowed max(5%, 2 ps)
- PASS kit_median extracted sky130_fd_sc_hd__a2bb2o_1 A2_N->X: 0.0918 (limit 0.1) cell_rise 8.0% (signed +8.0%), cell_fall 9.2% (signed +9.2%), rise_transition 1.0% (signed +1.0%), fall_transition 5.9% (signed +5.9%); all entries 6.5% (signed +6.5%)
- PASS unseen_points extracted sky130_fd_sc_hd__a2bb2o_1 A2_N->X: 0.0161 (limit 0.05) worst cell_fall at (0.988066 ns, 0.0144 pF): model 0.42472 ns, ngspice 0.43168 ns, error -1.61% (-6.96 ps); allowed max(5%, 2 ps)
- PASS kit_median extracted sky130_fd_sc_hd__a2bb2o_1 B1->X: 0.0582 (limit 0.1) cell_rise 0.7% (signed +0.7%), cell_fall 5.8% (signed +5.8%), rise_transition 1.7% (signed +1.7%), fall_transition 5.5% (signed +5.5%); all entries 3.7% (signed +3.7%)
- PASS unseen_points extracted sky130_fd_sc_hd__a2bb2o_1 B1->X: 0.0292 (limit 0.05) worst cell_rise at (0.98799 ns, 0.00211 pF): model 0.25580 ns, ngspice 0.26350 ns, error -2.92% (-7.69 ps); allowed max(5%, 2 ps)
- PASS kit_median extracted sky130_fd_sc_hd__a2bb2o_1 B2->X: 0.0752 (limit 0.1) cell_rise 4.6% (signed +4.6%), cell_fall 7.3% (signed +7.3%), rise_transition 1.8% (signed +1.8%), fall_transition 7.5% (signed +7.5%); all entries 4.9% (signed +4.9%)
- PASS unseen_points extracted sky130_fd_sc_hd__a2bb2o_1 B2->X: 0.0307 (limit 0.05) worst cell_rise at (0.988075 ns, 0.00211 pF): model 0.25445 ns, ngspice 0.26250 ns, error -3.07% (-8.06 ps); allowed max(5%, 2 ps)
- PASS kit_median extracted sky130_fd_sc_hd__clkbuf_4 A->X: 0.0768 (limit 0.1) cell_rise 3.4% (signed -2.6%), cell_fall 2.6% (signed +2.4%), rise_transition 7.7% (signed -5.6%), fall_transition 5.9% (signed +0.8%); all entries 4.7% (signed -0.7%)
- PASS unseen_points extracted sky130_fd_sc_hd__clkbuf_4 A->X: 0.0303 (limit 0.05) worst cell_rise at (0.988129 ns, 0.00902 pF): model 0.31099 ns, ngspice 0.32071 ns, error -3.03% (-9.73 ps); allowed max(5%, 2 ps)
- PASS independent_capacitance extracted sky130_fd_sc_hd__dfxtp_1 CLK capacitance: 0.0305 (limit 0.1) rise_capacitance 0.001659 pF vs 0.001711 (-3.1%), fall_capacitance 0.001590 vs 0.001576 (+0.9%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__dfxtp_1 CLK capacitance attribute: 0.0116 (limit 0.1) capacitance 0.001624 pF vs 0.001643 (mean of the run's rise and fall), -1.2%
- PASS independent_capacitance extracted sky130_fd_sc_hd__dfxtp_1 D capacitance: 0.0184 (limit 0.1) rise_capacitance 0.001625 pF vs 0.001596 (+1.8%), fall_capacitance 0.001523 vs 0.001545 (-1.4%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__dfxtp_1 D capacitance attribute: 0.0025 (limit 0.1) capacitance 0.001574 pF vs 0.001570 (mean of the run's rise and fall), +0.3%
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance: 0.0048 (limit 0.1) rise_capacitance 0.001344 pF vs 0.001345 (-0.0%), fall_capacitance 0.001298 vs 0.001304 (-0.5%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance attribute: 0.0025 (limit 0.1) capacitance 0.001321 pF vs 0.001325 (mean of the run's rise and fall), -0.3%
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance: 0.0551 (limit 0.1) rise_capacitance 0.001366 pF vs 0.001299 (+5.1%), fall_capacitance 0.001215 vs 0.001286 (-5.5%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance attribute: 0.0017 (limit 0.1) capacitance 0.001290 pF vs 0.001292 (mean of the run's rise and fall), -0.2%
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 B1 capacitance: 0.0133 (limit 0.1) rise_capacitance 0.001503 pF vs 0.001484 (+1.3%), fall_capacitance 0.001445 vs 0.001443 (+0.2%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 B1 capacitance attribute: 0.0076 (limit 0.1) capacitance 0.001474 pF vs 0.001463 (mean of the run's rise and fall), +0.8%
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 B2 capacitance: 0.0377 (limit 0.1) rise_capacitance 0.001441 pF vs 0.001498 (-3.8%), fall_capacitance 0.001480 vs 0.001473 (+0.5%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 B2 capacitance attribute: 0.0164 (limit 0.1) capacitance 0.001461 pF vs 0.001485 (mean of the run's rise and fall), -1.6%
- PASS independent_capacitance extracted sky130_fd_sc_hd__clkbuf_4 A capacitance: 0.0816 (limit 0.1) rise_capacitance 0.001929 pF vs 0.002100 (-8.2%), fall_capacitance 0.001838 vs 0.001748 (+5.2%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__clkbuf_4 A capacitance attribute: 0.0210 (limit 0.1) capacitance 0.001884 pF vs 0.001924 (mean of the run's rise and fall), -2.1%
- PASS kit_median plain sky130_fd_sc_hd__a2bb2o_1 A1_N->X: 0.2047 (limit 0.25) cell_rise 16.2% (signed -16.2%), cell_fall 20.5% (signed -20.5%), rise_transition 10.6% (signed +2.0%), fall_transition 17.9% (signed -17.9%); all entries 17.6% (signed -17.6%)
- PASS unseen_points plain sky130_fd_sc_hd__a2bb2o_1 A1_N->X: 0.0198 (limit 0.05) worst cell_fall at (0.988027 ns, 0.00551 pF): model 0.27205 ns, ngspice 0.27753 ns, error -1.98% (-5.48 ps); allowed max(5%, 2 ps)
- PASS kit_median plain sky130_fd_sc_hd__a2bb2o_1 A2_N->X: 0.2123 (limit 0.25) cell_rise 13.4% (signed -13.4%), cell_fall 21.2% (signed -21.2%), rise_transition 10.5% (signed +2.1%), fall_transition 17.6% (signed -17.6%); all entries 16.0% (signed -16.0%)
- PASS unseen_points plain sky130_fd_sc_hd__a2bb2o_1 A2_N->X: 0.0194 (limit 0.05) worst cell_fall at (0.988034 ns, 0.00551 pF): model 0.24971 ns, ngspice 0.25466 ns, error -1.94% (-4.95 ps); allowed max(5%, 2 ps)
- PASS kit_median plain sky130_fd_sc_hd__a2bb2o_1 B1->X: 0.1604 (limit 0.25) cell_rise 16.0% (signed -16.0%), cell_fall 13.0% (signed -13.0%), rise_transition 10.5% (signed +2.1%), fall_transition 13.6% (signed -13.6%); all entries 12.5% (signed -12.5%)
- PASS unseen_points plain sky130_fd_sc_hd__a2bb2o_1 B1->X: 0.0374 (limit 0.05) worst cell_rise at (0.987982 ns, 0.000808 pF): model 0.16762 ns, ngspice 0.17413 ns, error -3.74% (-6.51 ps); allowed max(5%, 2 ps)
- PASS kit_median plain sky130_fd_sc_hd__a2bb2o_1 B2->X: 0.1566 (limit 0.25) cell_rise 13.5% (signed -13.5%), cell_fall 15.7% (signed -15.7%), rise_transition 10.6% (signed +2.0%), fall_transition 13.0% (signed -13.0%); all entries 13.6% (signed -13.6%)
- PASS unseen_points plain sky130_fd_sc_hd__a2bb2o_1 B2->X: 0.0370 (limit 0.05) worst cell_rise at (0.98804 ns, 0.00211 pF): model 0.18353 ns, ngspice 0.19059 ns, error -3.70% (-7.06 ps); allowed max(5%, 2 ps)
- PASS independent_capacitance plain sky130_fd_sc_hd__dfxtp_1 CLK capacitance: 0.0482 (limit 0.1) rise_capacitance 0.001168 pF vs 0.001227 (-4.8%), fall_capacitance 0.001101 vs 0.001073 (+2.6%)
- PASS independent_capacitance plain sky130_fd_sc_hd__dfxtp_1 CLK capacitance attribute: 0.0135 (limit 0.1) capacitance 0.001135 pF vs 0.001150 (mean of the run's rise and fall), -1.4%
- PASS independent_capacitance plain sky130_fd_sc_hd__dfxtp_1 D capacitance: 0.0287 (limit 0.1) rise_capacitance 0.000998 pF vs 0.000970 (+2.9%), fall_capacitance 0.000902 vs 0.000914 (-1.3%)
- PASS independent_capacitance plain sky130_fd_sc_hd__dfxtp_1 D capacitance attribute: 0.0084 (limit 0.1) capacitance 0.000950 pF vs 0.000942 (mean of the run's rise and fall), +0.8%
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance: 0.0155 (limit 0.1) rise_capacitance 0.000952 pF vs 0.000937 (+1.5%), fall_capacitance 0.000897 vs 0.000906 (-1.0%)
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance attribute: 0.0031 (limit 0.1) capacitance 0.000924 pF vs 0.000921 (mean of the run's rise and fall), +0.3%
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance: 0.0702 (limit 0.1) rise_capacitance 0.000975 pF vs 0.000919 (+6.1%), fall_capacitance 0.000835 vs 0.000898 (-7.0%)
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance attribute: 0.0036 (limit 0.1) capacitance 0.000905 pF vs 0.000908 (mean of the run's rise and fall), -0.4%
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 B1 capacitance: 0.0143 (limit 0.1) rise_capacitance 0.000962 pF vs 0.000949 (+1.4%), fall_capacitance 0.000901 vs 0.000910 (-1.0%)
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 B1 capacitance attribute: 0.0026 (limit 0.1) capacitance 0.000931 pF vs 0.000929 (mean of the run's rise and fall), +0.3%
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 B2 capacitance: 0.0707 (limit 0.1) rise_capacitance 0.000856 pF vs 0.000921 (-7.1%), fall_capacitance 0.000896 vs 0.000900 (-0.4%)
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 B2 capacitance attribute: 0.0377 (limit 0.1) capacitance 0.000876 pF vs 0.000911 (mean of the run's rise and fall), -3.8%
- PASS timed_path path max rise at ff_capture/D: 0.0028 (limit 0.1) OpenSTA 0.8080 ns, ngspice 0.8103 ns, error -0.28%
- PASS timed_path path max fall at ff_capture/D: 0.0013 (limit 0.1) OpenSTA 0.9350 ns, ngspice 0.9362 ns, error -0.13%
- PASS timed_path path min rise at ff_capture/D: 0.0028 (limit 0.1) OpenSTA 0.8080 ns, ngspice 0.8103 ns, error -0.28%
- PASS timed_path path min fall at ff_capture/D: 0.0013 (limit 0.1) OpenSTA 0.9350 ns, ngspice 0.9362 ns, error -0.13%
- PASS sdf_arrival path rise at ff_capture/D: 0.0000 (limit 0.001) OpenSTA 0.81026 ns, ngspice 0.81026 ns, difference 0.001 ps
- PASS sdf_arrival path fall at ff_capture/D: 0.0000 (limit 0.001) OpenSTA 0.93623 ns, ngspice 0.93621 ns, difference 0.014 ps

## Other checks that ran and passed

- tool ngspice: found (/usr/local/bin/ngspice)
- tool sta: found (/usr/local/bin/sta)
- tool yosys: found (/usr/local/bin/yosys)
- tool magic: found (/usr/local/bin/magic)
- tool netgen: found (/usr/local/bin/netgen)
- LVS sky130_fd_sc_hd__dfxtp_1: extracted netlist matches the kit netlist (netgen); sa, sb measured from the layout on every device
- LVS sky130_fd_sc_hd__a2bb2o_1: extracted netlist matches the kit netlist (netgen); sa, sb measured from the layout on every device
- LVS sky130_fd_sc_hd__clkbuf_4: extracted netlist matches the kit netlist (netgen); sa, sb measured from the layout on every device
- LVS sky130_fd_sc_hd__inv_6: extracted netlist matches the kit netlist (netgen); sa, sb measured from the layout on every device
- plain netlist sky130_fd_sc_hd__dfxtp_1: kit subcircuit, ports in kit order
- plain netlist sky130_fd_sc_hd__a2bb2o_1: kit subcircuit, ports in kit order
- plain netlist sky130_fd_sc_hd__clkbuf_4: kit subcircuit, ports in kit order
- plain netlist sky130_fd_sc_hd__inv_6: kit subcircuit, ports in kit order
- LVS sky130_fd_sc_hd__dfxtp_1: extracted netlist matches the kit netlist (netgen); no stress parameters
- LVS sky130_fd_sc_hd__a2bb2o_1: extracted netlist matches the kit netlist (netgen); no stress parameters
- LVS sky130_fd_sc_hd__clkbuf_4: extracted netlist matches the kit netlist (netgen); no stress parameters
- LVS sky130_fd_sc_hd__inv_6: extracted netlist matches the kit netlist (netgen); no stress parameters
- LVS sky130_fd_sc_hd__dfxtp_1: extracted netlist matches the kit netlist (netgen); the kit CDL's sa, sb, sd on every device
- LVS sky130_fd_sc_hd__a2bb2o_1: extracted netlist matches the kit netlist (netgen); the kit CDL's sa, sb, sd on every device
- LVS sky130_fd_sc_hd__clkbuf_4: extracted netlist matches the kit netlist (netgen); the kit CDL's sa, sb, sd on every device
- LVS sky130_fd_sc_hd__inv_6: extracted netlist matches the kit netlist (netgen); the kit CDL's sa, sb, sd on every device
- SDC, derates, case values and corner-RC pair written equal the spec's (read back)
- model include runs/publish33/models/models_tt.spice (section tt): 3 device subcircuits, every device the netlists name: sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt, sky130_fd_pr__special_nfet_01v8
- OpenSTA reads eclat_hd_extracted_tt_025C_1v80 (3 cells) with no warning
- Yosys reads eclat_hd_extracted_tt_025C_1v80 (3 cells) with no warning
- OpenSTA reads eclat_hd_plain_tt_025C_1v80 (2 cells) with no warning
- Yosys reads eclat_hd_plain_tt_025C_1v80 (2 cells) with no warning
- comparison library eclat_hd_extracted_ramp_tt_025C_1v80 (extracted, ramp input): written with every arc, not gated, for the spine's timing beside the gated library
- Yosys maps small_cells (yosys_map/eclat_hd_extracted_tt_025C_1v80/small_cells.v, written from the library's cells) with eclat_hd_extracted_tt_025C_1v80 to library cells only: {"sky130_fd_sc_hd__a2bb2o_1": 1, "sky130_fd_sc_hd__clkbuf_4": 1, "sky130_fd_sc_hd__dfxtp_1": 7}
- Yosys maps small_cells (yosys_map/eclat_hd_plain_tt_025C_1v80/small_cells.v, written from the library's cells) with eclat_hd_plain_tt_025C_1v80 to library cells only: {"sky130_fd_sc_hd__a2bb2o_1": 1, "sky130_fd_sc_hd__dfxtp_1": 5}
- Yosys maps small_cells (yosys_map/eclat_hd_extracted_ramp_tt_025C_1v80/small_cells.v, written from the library's cells) with eclat_hd_extracted_ramp_tt_025C_1v80 to library cells only: {"sky130_fd_sc_hd__a2bb2o_1": 1, "sky130_fd_sc_hd__clkbuf_4": 1, "sky130_fd_sc_hd__dfxtp_1": 7}
- OpenSTA reads eclat_hd_extracted_tt_025C_1v80 with the path's Verilog, SPEF, SDC and SDF, no warning
- CRPR common point clk_root/X: found from the built clock paths, equal to the last pin the launch and capture clock paths OpenSTA reports share

## Progress estimate (the ngspice pool's time left)

The pool ran 259 sessions on 5 workers in 1783.6 s wall. Each session's end printed an estimate of the time left: the rest of the schedule played out (the running sessions' expected lengths less the time each had run, then the queue in start order onto the first worker free), each expected length scaled by measured over expected of the ended sessions of its class (while its class had none, of its family, the classes of the same first word, else of every ended session, in units weighted by each class's prior weight, src/sim/cost.rs CLASS_WEIGHTS, times its own). 259 lines gave one.

The estimate against the time actually left (the last line printed at or before each share of the wall time):

| share of wall time | line at | said left | actually left | said / actual |
|---|---|---|---|---|
| 10% | 176.8 s | 1785 s | 1607 s | 1.11 |
| 25% | 404.6 s | 1444 s | 1379 s | 1.05 |
| 50% | 846.7 s | 861 s | 937 s | 0.92 |
| 75% | 1328.5 s | 435 s | 455 s | 0.96 |
| 90% | 1602.8 s | 189 s | 181 s | 1.05 |

Largest ratio over the lines printed while at least 10% of the wall time was left: 1.30 times too high (at 101.1 s), 1.19 times too low (at 654.6 s); a ratio below 1 is no error that way.

Sessions by class: measured wall time over expected length (devices times time points at the maximum step, src/sim/cost.rs), against the ratio over every session:

| class | sessions | wall s | expected (1e6 units) | s per 1e6 units | against all |
|---|---|---|---|---|---|
| characterize capacitance | 18 | 27.5 | 6.15 | 4.47 | 1.28 |
| characterize comb gate | 26 | 1388.2 | 235.31 | 5.90 | 1.69 |
| characterize comb ramp | 52 | 556.5 | 119.26 | 4.67 | 1.34 |
| characterize flop gate | 8 | 264.8 | 36.46 | 7.26 | 2.08 |
| characterize flop ramp | 16 | 271.6 | 40.65 | 6.68 | 1.91 |
| direct comb gate | 60 | 2052.4 | 798.61 | 2.57 | 0.74 |
| direct flop gate | 12 | 190.1 | 62.49 | 3.04 | 0.87 |
| independent capacitance | 6 | 10.5 | 2.63 | 4.01 | 1.15 |
| path | 1 | 56.9 | 9.80 | 5.80 | 1.66 |
| step check: characterize capacitance | 6 | 31.5 | 8.20 | 3.84 | 1.10 |
| step check: characterize comb gate | 26 | 2285.8 | 404.22 | 5.65 | 1.62 |
| step check: characterize flop gate | 4 | 401.9 | 58.62 | 6.86 | 1.96 |
| step check: direct comb gate | 20 | 1218.3 | 717.23 | 1.70 | 0.49 |
| step check: direct flop gate | 4 | 160.9 | 55.81 | 2.88 | 0.83 |
| every class | 259 | 8917.1 | 2555.44 | 3.49 | 1.00 |


## Stage wall and CPU times

CPU: this process and the tools it ran (ngspice, OpenSTA, Magic, Netgen, Yosys), from /proc/self/stat.

- tools: 0.0 s wall, 0.0 s CPU
- read kit Liberty: 0.2 s wall, 0.2 s CPU
- extracted: netlists (extract, LVS): 1.9 s wall, 1.9 s CPU
- plain: netlists (extract, LVS): 0.0 s wall, 0.0 s CPU
- extracted_nostress: netlists (extract, LVS): 1.9 s wall, 1.9 s CPU
- extracted_cdl: netlists (extract, LVS): 1.8 s wall, 1.8 s CPU
- path: build, RC, write Verilog/SPEF/SDC: 0.0 s wall, 0.0 s CPU
- models: cut the model library to the netlists' devices: 0.1 s wall, 0.1 s CPU
- ngspice: every session of the run in one pool (with the step check's and the comparisons'): 1783.6 s wall, 8272.7 s CPU
- extracted: step check (compare): 0.0 s wall, 0.0 s CPU
- extracted: select, write, gate: 0.0 s wall, 0.0 s CPU
- extracted: OpenSTA and Yosys read the Liberty: 0.1 s wall, 0.1 s CPU
- plain: step check (compare): 0.0 s wall, 0.0 s CPU
- plain: select, write, gate: 0.0 s wall, 0.0 s CPU
- plain: OpenSTA and Yosys read the Liberty: 0.1 s wall, 0.1 s CPU
- comparison extracted_nostress, ramp input: kit medians: 0.0 s wall, 0.0 s CPU
- comparison extracted_cdl, ramp input: kit medians: 0.0 s wall, 0.0 s CPU
- comparison extracted, ramp input: kit medians: 0.0 s wall, 0.0 s CPU
- comparison plain, ramp input: kit medians: 0.0 s wall, 0.0 s CPU
- Yosys maps a small design with each Liberty the run wrote: 0.3 s wall, 0.3 s CPU
- path: SDF: 0.0 s wall, 0.0 s CPU
- path: OpenSTA: 0.7 s wall, 0.6 s CPU
- path: correlate and gate: 0.0 s wall, 0.0 s CPU

# Eclat run report: sky130_fd_sc_hd at tt_025C_1v80

Made by `target/release/eclat run --publish` at commit a4753c597ab2, started 2026-12-17 13:58:47 UTC. Overrides in force (ECLAT_<TOOL>, ECLAT_TEMPLATES): none (tools found on PATH, templates from the source tree's templates/).

Every number below comes from that run's own ngspice, OpenSTA, Magic, Netgen and Yosys runs; the kit Liberty (sky130_fd_sc_hd__tt_025C_1v80.lib) is the reference compared with.

Verdict: 85 gate rows judged on the written files, 0 missed. 4 items left out of the written libraries (on the list of unmet figures).

Limits (spec/eclat.toml): kit median 10% extracted, 25% plain; unseen points max(5%, 2 ps); timed path 10%; SDF arrival 1 ps; written pin capacitance against an independent run 10%.

## extracted netlists: library eclat_hd_extracted_tt_025C_1v80

Kit median: the median |error| over every entry of the arc's four tables at the grid points against the kit's tables (each table's own median of |error| in the next column, with the median of the signed error: + where Eclat's model is slower or larger than the kit's). Unseen: worst |error| of the model against direct ngspice runs at the spec's unseen points. Judged on the models before writing (select); an arc that misses is left out.

| arc | kit median | per table | unseen worst | at | written |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | 10.7% MISS | cell_rise 10.9% (signed +10.9%), cell_fall 9.6% (signed +9.6%), rise_transition 12.2% (signed +12.2%), fall_transition 6.7% (signed +6.7%) | 1.84% pass | worst fall_transition at (0.19 ns, 0.015 pF): model 0.11251 ns, ngspice 0.11047 ns, error +1.84% (+2.04 ps) | left out |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | 12.1% MISS | cell_rise 13.1% (signed +13.1%), cell_fall 11.1% (signed +11.1%), rise_transition 12.2% (signed +12.2%), fall_transition 6.9% (signed +6.9%) | 1.84% pass | worst rise_transition at (0.035 ns, 0.0021 pF): model 0.04365 ns, ngspice 0.04286 ns, error +1.84% (+0.79 ps) | left out |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | 7.9% pass | cell_rise 6.4% (signed +6.4%), cell_fall 7.3% (signed +7.3%), rise_transition 12.3% (signed +12.3%), fall_transition 5.9% (signed +5.9%) | 2.59% pass | worst cell_rise at (0.9 ns, 0.0052 pF): model 0.27522 ns, ngspice 0.28254 ns, error -2.59% (-7.33 ps) | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | 8.6% pass | cell_rise 8.3% (signed +8.3%), cell_fall 6.1% (signed +6.1%), rise_transition 12.3% (signed +12.3%), fall_transition 6.7% (signed +6.7%) | 2.63% pass | worst cell_rise at (0.9 ns, 0.0052 pF): model 0.28242 ns, ngspice 0.29004 ns, error -2.63% (-7.62 ps) | yes |
| sky130_fd_sc_hd__clkbuf_4 A->X | 5.4% pass | cell_rise 5.7% (signed -5.7%), cell_fall 4.5% (signed +4.5%), rise_transition 5.4% (signed -5.4%), fall_transition 5.8% (signed +1.5%) | 3.18% pass | worst cell_rise at (0.9 ns, 0.009 pF): model 0.29150 ns, ngspice 0.30108 ns, error -3.18% (-9.58 ps) | yes |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | 5.6% pass | cell_rise 3.2% (signed +2.0%), cell_fall 4.7% (signed +4.7%), rise_transition 14.6% (signed +14.6%), fall_transition 3.7% (signed +0.5%) | 3.06% pass | worst cell_fall at (1.1 ns, 0.12 pF): model 0.90001 ns, ngspice 0.87328 ns, error +3.06% (+26.73 ps) | yes |

Pin capacitance: the written entries read back against an independent ngspice run (another deck and method than characterization; gated): rise_capacitance and fall_capacitance (the `capacitance` rows), and the `capacitance` attribute against the mean of the run's rise and fall (the `capacitance attribute` rows); and against the kit's (reported, not gated: no timing table).

| pin | independent run | detail | rise vs kit | fall vs kit |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK capacitance | 4.6% pass | rise_capacitance 0.001632 pF vs 0.001711 (-4.6%), fall_capacitance 0.001562 vs 0.001559 (+0.2%) | -13.1% | -8.7% |
| sky130_fd_sc_hd__dfxtp_1 CLK capacitance attribute | 2.3% pass | capacitance 0.001597 pF vs 0.001635 (mean of the run's rise and fall), -2.3% | - | - |
| sky130_fd_sc_hd__dfxtp_1 D capacitance | 2.4% pass | rise_capacitance 0.001609 pF vs 0.001601 (+0.5%), fall_capacitance 0.001503 vs 0.001540 (-2.4%) | -3.9% | -10.6% |
| sky130_fd_sc_hd__dfxtp_1 D capacitance attribute | 0.9% pass | capacitance 0.001556 pF vs 0.001570 (mean of the run's rise and fall), -0.9% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance | 1.7% pass | rise_capacitance 0.001326 pF vs 0.001342 (-1.2%), fall_capacitance 0.001280 vs 0.001301 (-1.7%) | -6.5% | -5.1% |
| sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance attribute | 1.5% pass | capacitance 0.001303 pF vs 0.001322 (mean of the run's rise and fall), -1.5% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance | 6.4% pass | rise_capacitance 0.001346 pF vs 0.001295 (+4.0%), fall_capacitance 0.001197 vs 0.001279 (-6.4%) | -12.0% | -11.0% |
| sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance attribute | 1.2% pass | capacitance 0.001271 pF vs 0.001287 (mean of the run's rise and fall), -1.2% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 B1 capacitance | 0.8% pass | rise_capacitance 0.001497 pF vs 0.001496 (+0.1%), fall_capacitance 0.001423 vs 0.001435 (-0.8%) | -2.3% | -1.8% |
| sky130_fd_sc_hd__a2bb2o_1 B1 capacitance attribute | 0.4% pass | capacitance 0.001460 pF vs 0.001466 (mean of the run's rise and fall), -0.4% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 B2 capacitance | 5.1% pass | rise_capacitance 0.001420 pF vs 0.001496 (-5.1%), fall_capacitance 0.001460 vs 0.001469 (-0.6%) | -11.1% | -4.8% |
| sky130_fd_sc_hd__a2bb2o_1 B2 capacitance attribute | 2.9% pass | capacitance 0.001440 pF vs 0.001483 (mean of the run's rise and fall), -2.9% | - | - |
| sky130_fd_sc_hd__clkbuf_4 A capacitance | 9.7% pass | rise_capacitance 0.001891 pF vs 0.002095 (-9.7%), fall_capacitance 0.001807 vs 0.001729 (+4.5%) | -15.1% | -8.9% |
| sky130_fd_sc_hd__clkbuf_4 A capacitance attribute | 3.3% pass | capacitance 0.001849 pF vs 0.001912 (mean of the run's rise and fall), -3.3% | - | - |

Tightness of the comparisons with direct runs: the written model of each arc changed as a planted fault would change it, and the worst error the unseen-points comparison then finds (caught = past its limit). A change that is not caught is a miss of the tightness gate, except min for max where the side states' direct runs differ by less than the gate's relative tolerance: then no comparison of values can tell them apart, and the choice cannot matter by more than that.

| arc | change | worst error | caught |
|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | factor 2 | 106.1% | yes |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | factor 1/2 | 50.7% | yes |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | rise and fall swapped | 148.2% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | factor 2 | 104.8% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | factor 1/2 | 51.3% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | rise and fall swapped | 140.8% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | timing_sense flipped | 95.4% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | least side state written for the worst (side states' direct runs differ by up to 0.2%) | 2.6% | NO |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | factor 2 | 104.6% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | factor 1/2 | 51.3% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | rise and fall swapped | 140.8% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | timing_sense flipped | 95.3% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | least side state written for the worst (side states' direct runs differ by up to 0.2%) | 2.6% | NO |
| sky130_fd_sc_hd__clkbuf_4 A->X | factor 2 | 106.2% | yes |
| sky130_fd_sc_hd__clkbuf_4 A->X | factor 1/2 | 51.6% | yes |
| sky130_fd_sc_hd__clkbuf_4 A->X | rise and fall swapped | 55.3% | yes |
| sky130_fd_sc_hd__clkbuf_4 A->X | timing_sense flipped | 95.2% | yes |

Left out of eclat_hd_extracted_tt_025C_1v80:

- sky130_fd_sc_hd__a2bb2o_1 A1_N->X: kit_median 10.7% > 10% (cell_rise 10.9% (signed +10.9%), cell_fall 9.6% (signed +9.6%), rise_transition 12.2% (signed +12.2%), fall_transition 6.7% (signed +6.7%))
- sky130_fd_sc_hd__a2bb2o_1 A2_N->X: kit_median 12.1% > 10% (cell_rise 13.1% (signed +13.1%), cell_fall 11.1% (signed +11.1%), rise_transition 12.2% (signed +12.2%), fall_transition 6.9% (signed +6.9%))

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

Kit median: the median |error| over every entry of the arc's four tables at the grid points against the kit's tables (each table's own median of |error| in the next column, with the median of the signed error: + where Eclat's model is slower or larger than the kit's). Unseen: worst |error| of the model against direct ngspice runs at the spec's unseen points. Judged on the models before writing (select); an arc that misses is left out.

| arc | kit median | per table | unseen worst | at | written |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | 17.1% pass | cell_rise 16.6% (signed -16.6%), cell_fall 20.8% (signed -20.8%), rise_transition 10.6% (signed +2.3%), fall_transition 15.9% (signed -15.9%) | 3.72% pass | worst cell_fall at (1.1 ns, 0.12 pF): model 0.69297 ns, ngspice 0.66809 ns, error +3.72% (+24.88 ps) | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | 15.6% pass | cell_rise 13.7% (signed -13.7%), cell_fall 20.9% (signed -20.9%), rise_transition 10.6% (signed +2.4%), fall_transition 16.4% (signed -16.4%) | 2.62% pass | worst fall_transition at (0.19 ns, 0.015 pF): model 0.09267 ns, ngspice 0.09069 ns, error +2.19% (+1.98 ps) | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | 13.2% pass | cell_rise 14.5% (signed -14.5%), cell_fall 15.2% (signed -15.2%), rise_transition 10.5% (signed +2.2%), fall_transition 14.9% (signed -14.9%) | 2.93% pass | worst cell_rise at (0.9 ns, 0.0052 pF): model 0.21021 ns, ngspice 0.21655 ns, error -2.93% (-6.34 ps) | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | 14.1% pass | cell_rise 13.4% (signed -13.4%), cell_fall 17.6% (signed -17.6%), rise_transition 10.5% (signed +2.3%), fall_transition 14.0% (signed -14.0%) | 3.00% pass | worst rise_transition at (0.9 ns, 0.0052 pF): model 0.07365 ns, ngspice 0.07150 ns, error +3.00% (+2.15 ps) | yes |
| sky130_fd_sc_hd__clkbuf_4 A->X | 12.9% pass | cell_rise 19.1% (signed -19.1%), cell_fall 7.9% (signed -7.9%), rise_transition 14.0% (signed -14.0%), fall_transition 12.1% (signed -12.1%) | 3.74% pass | worst fall_transition at (0.19 ns, 0.03 pF): model 0.06615 ns, ngspice 0.06376 ns, error +3.74% (+2.39 ps) | left out |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | 24.0% pass | cell_rise 28.4% (signed -28.4%), cell_fall 37.7% (signed -37.7%), rise_transition 13.7% (signed +5.4%), fall_transition 13.3% (signed -13.3%) | 5.76% MISS | worst cell_fall at (1.1 ns, 0.12 pF): model 0.61064 ns, ngspice 0.64799 ns, error -5.76% (-37.35 ps) | left out |

Pin capacitance: the written entries read back against an independent ngspice run (another deck and method than characterization; gated): rise_capacitance and fall_capacitance (the `capacitance` rows), and the `capacitance` attribute against the mean of the run's rise and fall (the `capacitance attribute` rows); and against the kit's (reported, not gated: no timing table).

| pin | independent run | detail | rise vs kit | fall vs kit |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK capacitance | 5.6% pass | rise_capacitance 0.001159 pF vs 0.001227 (-5.6%), fall_capacitance 0.001090 vs 0.001073 (+1.5%) | -38.3% | -36.3% |
| sky130_fd_sc_hd__dfxtp_1 CLK capacitance attribute | 2.3% pass | capacitance 0.001124 pF vs 0.001150 (mean of the run's rise and fall), -2.3% | - | - |
| sky130_fd_sc_hd__dfxtp_1 D capacitance | 2.4% pass | rise_capacitance 0.000983 pF vs 0.000970 (+1.4%), fall_capacitance 0.000892 vs 0.000914 (-2.4%) | -41.2% | -47.0% |
| sky130_fd_sc_hd__dfxtp_1 D capacitance attribute | 0.5% pass | capacitance 0.000938 pF vs 0.000942 (mean of the run's rise and fall), -0.5% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance | 2.1% pass | rise_capacitance 0.000942 pF vs 0.000937 (+0.5%), fall_capacitance 0.000887 vs 0.000905 (-2.1%) | -33.6% | -34.2% |
| sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance attribute | 0.8% pass | capacitance 0.000914 pF vs 0.000921 (mean of the run's rise and fall), -0.8% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance | 8.1% pass | rise_capacitance 0.000966 pF vs 0.000919 (+5.2%), fall_capacitance 0.000825 vs 0.000898 (-8.1%) | -36.8% | -38.7% |
| sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance attribute | 1.4% pass | capacitance 0.000895 pF vs 0.000908 (mean of the run's rise and fall), -1.4% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 B1 capacitance | 2.2% pass | rise_capacitance 0.000969 pF vs 0.000955 (+1.5%), fall_capacitance 0.000890 vs 0.000909 (-2.2%) | -36.8% | -38.6% |
| sky130_fd_sc_hd__a2bb2o_1 B1 capacitance attribute | 0.3% pass | capacitance 0.000929 pF vs 0.000932 (mean of the run's rise and fall), -0.3% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 B2 capacitance | 8.2% pass | rise_capacitance 0.000846 pF vs 0.000921 (-8.2%), fall_capacitance 0.000886 vs 0.000900 (-1.5%) | -47.0% | -42.2% |
| sky130_fd_sc_hd__a2bb2o_1 B2 capacitance attribute | 4.9% pass | capacitance 0.000866 pF vs 0.000911 (mean of the run's rise and fall), -4.9% | - | - |

Tightness of the comparisons with direct runs: the written model of each arc changed as a planted fault would change it, and the worst error the unseen-points comparison then finds (caught = past its limit). A change that is not caught is a miss of the tightness gate, except min for max where the side states' direct runs differ by less than the gate's relative tolerance: then no comparison of values can tell them apart, and the choice cannot matter by more than that.

| arc | change | worst error | caught |
|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | factor 2 | 107.4% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | factor 1/2 | 50.9% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | rise and fall swapped | 145.1% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | timing_sense flipped | 95.4% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | least side state written for the worst (side states' direct runs differ by up to 30.3%) | 30.8% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | factor 2 | 105.2% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | factor 1/2 | 50.9% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | rise and fall swapped | 144.9% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | timing_sense flipped | 95.8% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | least side state written for the worst (side states' direct runs differ by up to 30.9%) | 31.3% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | factor 2 | 105.1% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | factor 1/2 | 51.5% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | rise and fall swapped | 144.2% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | timing_sense flipped | 96.4% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | least side state written for the worst (side states' direct runs differ by up to 0.2%) | 2.9% | NO |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | factor 2 | 106.0% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | factor 1/2 | 51.5% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | rise and fall swapped | 144.6% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | timing_sense flipped | 96.4% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | least side state written for the worst (side states' direct runs differ by up to 0.2%) | 3.0% | NO |

Left out of eclat_hd_plain_tt_025C_1v80:

- sky130_fd_sc_hd__clkbuf_4 (whole cell): sky130_fd_sc_hd__clkbuf_4 A capacitance 12.3% > 10%
- sky130_fd_sc_hd__dfxtp_1 CLK->Q: unseen_points 5.8% > 5% (worst cell_fall at (1.1 ns, 0.12 pF): model 0.61064 ns, ngspice 0.64799 ns, error -5.76% (-37.35 ps); allowed max(5%, 2 ps))

Paths eclat_hd_plain_tt_025C_1v80 can time in OpenSTA, from the arcs it holds (read back): OpenSTA drops a path through a missing arc without a warning ("No paths found").

| path | can time | needs | lacks |
|---|---|---|---|
| launch clock path clk -> ff_launch/CLK | NO | sky130_fd_sc_hd__clkbuf_4 A->X (combinational) | sky130_fd_sc_hd__clkbuf_4 A->X (combinational) |
| data path ff_launch/CLK -> ff_capture/D | NO | sky130_fd_sc_hd__dfxtp_1 CLK->Q (rising_edge), sky130_fd_sc_hd__a2bb2o_1 B1->X (combinational) | sky130_fd_sc_hd__dfxtp_1 CLK->Q (rising_edge) |
| capture clock path clk -> ff_capture/CLK | NO | sky130_fd_sc_hd__clkbuf_4 A->X (combinational) | sky130_fd_sc_hd__clkbuf_4 A->X (combinational) |
| setup check at ff_capture/D | NO | sky130_fd_sc_hd__dfxtp_1 CLK->D (setup_rising) | sky130_fd_sc_hd__dfxtp_1 CLK->D (setup_rising) |
| hold check at ff_capture/D | NO | sky130_fd_sc_hd__dfxtp_1 CLK->D (hold_rising) | sky130_fd_sc_hd__dfxtp_1 CLK->D (hold_rising) |

eclat_hd_plain_tt_025C_1v80 CANNOT time the spine: publishing leaves it out of samples/ (and removes a stale copy) and says why in samples/README.md.

## Spine path

ngspice simulates the path with the extracted netlists and the same R and C elements as the SPEF; OpenSTA times it with the kit Liberty and with Eclat's, clock paths expanded. CRPR common point: clk_root/X.

| library | path_delay | edge at D | OpenSTA arrival ns | ngspice ns | error |
|---|---|---|---|---|---|
| kit | max | rise | 0.7841 | 0.8033 | -2.4% |
| kit | max | fall | 0.8962 | 0.9393 | -4.6% |
| kit | min | rise | 0.7841 | 0.8033 | -2.4% |
| kit | min | fall | 0.8962 | 0.9393 | -4.6% |
| eclat | max | rise | 0.7866 | 0.8033 | -2.1% |
| eclat | max | fall | 0.9210 | 0.9393 | -1.9% |
| eclat | min | rise | 0.7866 | 0.8033 | -2.1% |
| eclat | min | fall | 0.9210 | 0.9393 | -1.9% |

The SDF arrival check (gate sdf_arrival) compares OpenSTA, reading an SDF written from this same ngspice run, with that run: it checks the SDF's writing and reading (a round trip), not the models.

| SDF | path_delay | edge at D | OpenSTA arrival ns | ngspice ns | difference |
|---|---|---|---|---|---|
| Eclat SDF | max | rise | 0.80328 | 0.80328 | 0.000 ps |
| Eclat SDF | max | fall | 0.93927 | 0.93930 | -0.030 ps |

### kit Liberty, max path, rise at D: stage by stage

| from | to | stage | OpenSTA delay | ngspice delay | error ps | OpenSTA slew | ngspice slew | slew error |
|---|---|---|---|---|---|---|---|---|
| clk | clk_root/A rise | net | 0.0000 | 0.0001 | -0.0 | 0.1001 | 0.1000 | +0.1% |
| clk_root/A | clk_root/X rise | cell | 0.1699 | 0.1603 | +9.6 | 0.0653 | 0.0617 | +5.8% |
| clk_root/X | clk_br_launch/A rise | net | 0.0003 | 0.0003 | +0.0 | 0.0653 | 0.0617 | +5.8% |
| clk_br_launch/A | clk_br_launch/X rise | cell | 0.1251 | 0.1246 | +0.5 | 0.0326 | 0.0320 | +2.1% |
| clk_br_launch/X | ff_launch/CLK rise | net | 0.0001 | 0.0001 | +0.0 | 0.0326 | 0.0320 | +2.1% |
| ff_launch/CLK | ff_launch/Q rise | cell | 0.3315 | 0.3446 | -13.1 | 0.0880 | 0.1044 | -15.7% |
| ff_launch/Q | u_logic/B1 rise | net | 0.0004 | 0.0004 | -0.0 | 0.0880 | 0.1044 | -15.7% |
| u_logic/B1 | u_logic/X rise | cell | 0.1567 | 0.1729 | -16.2 | 0.0710 | 0.0875 | -18.8% |
| u_logic/X | ff_capture/D rise | net | 0.0002 | 0.0002 | -0.0 | 0.0710 | 0.0876 | -18.9% |
| clk_root/X | clk_br_capture/A rise | net | 0.0005 | 0.0005 | +0.0 | 0.0654 | 0.0617 | +5.8% |
| clk_br_capture/A | clk_br_capture/X rise | cell | 0.1287 | 0.1279 | +0.8 | 0.0361 | 0.0351 | +2.8% |
| clk_br_capture/X | ff_capture/CLK rise | net | 0.0002 | 0.0001 | +0.0 | 0.0361 | 0.0351 | +2.8% |

Capture clock from the common point: OpenSTA 0.1294 ns, ngspice 0.1286 ns.

### kit Liberty, max path, fall at D: stage by stage

| from | to | stage | OpenSTA delay | ngspice delay | error ps | OpenSTA slew | ngspice slew | slew error |
|---|---|---|---|---|---|---|---|---|
| clk | clk_root/A rise | net | 0.0000 | 0.0001 | -0.1 | 0.1001 | 0.1000 | +0.1% |
| clk_root/A | clk_root/X rise | cell | 0.1699 | 0.1603 | +9.6 | 0.0653 | 0.0618 | +5.7% |
| clk_root/X | clk_br_launch/A rise | net | 0.0003 | 0.0002 | +0.1 | 0.0653 | 0.0617 | +5.9% |
| clk_br_launch/A | clk_br_launch/X rise | cell | 0.1251 | 0.1246 | +0.5 | 0.0326 | 0.0321 | +1.7% |
| clk_br_launch/X | ff_launch/CLK rise | net | 0.0001 | 0.0001 | -0.0 | 0.0326 | 0.0320 | +2.0% |
| ff_launch/CLK | ff_launch/Q fall | cell | 0.3090 | 0.3343 | -25.3 | 0.0493 | 0.0497 | -0.9% |
| ff_launch/Q | u_logic/B1 fall | net | 0.0003 | 0.0004 | -0.1 | 0.0493 | 0.0496 | -0.6% |
| u_logic/B1 | u_logic/X fall | cell | 0.2914 | 0.3192 | -27.8 | 0.0651 | 0.0719 | -9.4% |
| u_logic/X | ff_capture/D fall | net | 0.0002 | 0.0001 | +0.1 | 0.0651 | 0.0720 | -9.5% |
| clk_root/X | clk_br_capture/A rise | net | 0.0005 | 0.0004 | +0.1 | 0.0654 | 0.0617 | +5.9% |
| clk_br_capture/A | clk_br_capture/X rise | cell | 0.1287 | 0.1280 | +0.7 | 0.0361 | 0.0350 | +3.0% |
| clk_br_capture/X | ff_capture/CLK rise | net | 0.0002 | 0.0002 | -0.0 | 0.0361 | 0.0351 | +2.8% |

Capture clock from the common point: OpenSTA 0.1294 ns, ngspice 0.1286 ns.

### eclat Liberty, max path, rise at D: stage by stage

| from | to | stage | OpenSTA delay | ngspice delay | error ps | OpenSTA slew | ngspice slew | slew error |
|---|---|---|---|---|---|---|---|---|
| clk | clk_root/A rise | net | 0.0000 | 0.0001 | -0.0 | 0.1001 | 0.1000 | +0.1% |
| clk_root/A | clk_root/X rise | cell | 0.1598 | 0.1603 | -0.4 | 0.0596 | 0.0617 | -3.5% |
| clk_root/X | clk_br_launch/A rise | net | 0.0002 | 0.0003 | -0.0 | 0.0596 | 0.0617 | -3.5% |
| clk_br_launch/A | clk_br_launch/X rise | cell | 0.1165 | 0.1246 | -8.1 | 0.0314 | 0.0320 | -1.9% |
| clk_br_launch/X | ff_launch/CLK rise | net | 0.0001 | 0.0001 | -0.0 | 0.0314 | 0.0320 | -1.9% |
| ff_launch/CLK | ff_launch/Q rise | cell | 0.3409 | 0.3446 | -3.7 | 0.1009 | 0.1044 | -3.4% |
| ff_launch/Q | u_logic/B1 rise | net | 0.0003 | 0.0004 | -0.0 | 0.1009 | 0.1044 | -3.4% |
| u_logic/B1 | u_logic/X rise | cell | 0.1685 | 0.1729 | -4.3 | 0.0797 | 0.0875 | -8.9% |
| u_logic/X | ff_capture/D rise | net | 0.0002 | 0.0002 | -0.0 | 0.0797 | 0.0876 | -8.9% |
| clk_root/X | clk_br_capture/A rise | net | 0.0005 | 0.0005 | -0.0 | 0.0596 | 0.0617 | -3.5% |
| clk_br_capture/A | clk_br_capture/X rise | cell | 0.1199 | 0.1279 | -8.1 | 0.0346 | 0.0351 | -1.5% |
| clk_br_capture/X | ff_capture/CLK rise | net | 0.0001 | 0.0001 | -0.0 | 0.0346 | 0.0351 | -1.5% |

Capture clock from the common point: OpenSTA 0.1205 ns, ngspice 0.1286 ns.

### eclat Liberty, max path, fall at D: stage by stage

| from | to | stage | OpenSTA delay | ngspice delay | error ps | OpenSTA slew | ngspice slew | slew error |
|---|---|---|---|---|---|---|---|---|
| clk | clk_root/A rise | net | 0.0000 | 0.0001 | -0.1 | 0.1001 | 0.1000 | +0.1% |
| clk_root/A | clk_root/X rise | cell | 0.1598 | 0.1603 | -0.5 | 0.0596 | 0.0618 | -3.6% |
| clk_root/X | clk_br_launch/A rise | net | 0.0002 | 0.0002 | +0.0 | 0.0596 | 0.0617 | -3.5% |
| clk_br_launch/A | clk_br_launch/X rise | cell | 0.1165 | 0.1246 | -8.1 | 0.0314 | 0.0321 | -2.2% |
| clk_br_launch/X | ff_launch/CLK rise | net | 0.0001 | 0.0001 | -0.0 | 0.0314 | 0.0320 | -1.9% |
| ff_launch/CLK | ff_launch/Q fall | cell | 0.3304 | 0.3343 | -3.9 | 0.0494 | 0.0497 | -0.6% |
| ff_launch/Q | u_logic/B1 fall | net | 0.0003 | 0.0004 | -0.1 | 0.0495 | 0.0496 | -0.3% |
| u_logic/B1 | u_logic/X fall | cell | 0.3135 | 0.3192 | -5.7 | 0.0692 | 0.0719 | -3.8% |
| u_logic/X | ff_capture/D fall | net | 0.0002 | 0.0001 | +0.1 | 0.0692 | 0.0720 | -3.9% |
| clk_root/X | clk_br_capture/A rise | net | 0.0005 | 0.0004 | +0.1 | 0.0596 | 0.0617 | -3.5% |
| clk_br_capture/A | clk_br_capture/X rise | cell | 0.1199 | 0.1280 | -8.1 | 0.0346 | 0.0350 | -1.2% |
| clk_br_capture/X | ff_capture/CLK rise | net | 0.0001 | 0.0002 | -0.1 | 0.0346 | 0.0351 | -1.5% |

Capture clock from the common point: OpenSTA 0.1205 ns, ngspice 0.1286 ns.

## Yosys mapping check: ABC's warnings

Kept from the mapping log (yosys_map/map.log) as printed, with the machine's folders written as $TMPDIR, $PDK_ROOT or relative to the repository; they do not fail the check (the ABC cache fallback warnings are accepted only in an ABC pass that maps nothing):

- Warning: ABC: failed to rename $TMPDIR/yosys-liberty-scl-cache-0/yosys_merged_eff58cfd.scl.17079.tmp to $TMPDIR/yosys-liberty-scl-cache-0/yosys_merged_eff58cfd.scl, falling back to liberty format
- Warning: ABC: Merged scl conversion failed, using liberty format

## Gate rows on the written files (tightness rows are in the tables above)

- PASS kit_median extracted sky130_fd_sc_hd__dfxtp_1 CLK->Q: 0.0564 (limit 0.1) cell_rise 3.2% (signed +2.0%), cell_fall 4.7% (signed +4.7%), rise_transition 14.6% (signed +14.6%), fall_transition 3.7% (signed +0.5%)
- PASS unseen_points extracted sky130_fd_sc_hd__dfxtp_1 CLK->Q: 0.0306 (limit 0.05) worst cell_fall at (1.1 ns, 0.12 pF): model 0.90001 ns, ngspice 0.87328 ns, error +3.06% (+26.73 ps); allowed max(5%, 2 ps)
- PASS kit_median extracted sky130_fd_sc_hd__a2bb2o_1 B1->X: 0.0787 (limit 0.1) cell_rise 6.4% (signed +6.4%), cell_fall 7.3% (signed +7.3%), rise_transition 12.3% (signed +12.3%), fall_transition 5.9% (signed +5.9%)
- PASS unseen_points extracted sky130_fd_sc_hd__a2bb2o_1 B1->X: 0.0259 (limit 0.05) worst cell_rise at (0.9 ns, 0.0052 pF): model 0.27522 ns, ngspice 0.28254 ns, error -2.59% (-7.33 ps); allowed max(5%, 2 ps)
- PASS kit_median extracted sky130_fd_sc_hd__a2bb2o_1 B2->X: 0.0855 (limit 0.1) cell_rise 8.3% (signed +8.3%), cell_fall 6.1% (signed +6.1%), rise_transition 12.3% (signed +12.3%), fall_transition 6.7% (signed +6.7%)
- PASS unseen_points extracted sky130_fd_sc_hd__a2bb2o_1 B2->X: 0.0263 (limit 0.05) worst cell_rise at (0.9 ns, 0.0052 pF): model 0.28242 ns, ngspice 0.29004 ns, error -2.63% (-7.62 ps); allowed max(5%, 2 ps)
- PASS kit_median extracted sky130_fd_sc_hd__clkbuf_4 A->X: 0.0539 (limit 0.1) cell_rise 5.7% (signed -5.7%), cell_fall 4.5% (signed +4.5%), rise_transition 5.4% (signed -5.4%), fall_transition 5.8% (signed +1.5%)
- PASS unseen_points extracted sky130_fd_sc_hd__clkbuf_4 A->X: 0.0318 (limit 0.05) worst cell_rise at (0.9 ns, 0.009 pF): model 0.29150 ns, ngspice 0.30108 ns, error -3.18% (-9.58 ps); allowed max(5%, 2 ps)
- PASS independent_capacitance extracted sky130_fd_sc_hd__dfxtp_1 CLK capacitance: 0.0462 (limit 0.1) rise_capacitance 0.001632 pF vs 0.001711 (-4.6%), fall_capacitance 0.001562 vs 0.001559 (+0.2%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__dfxtp_1 CLK capacitance attribute: 0.0231 (limit 0.1) capacitance 0.001597 pF vs 0.001635 (mean of the run's rise and fall), -2.3%
- PASS independent_capacitance extracted sky130_fd_sc_hd__dfxtp_1 D capacitance: 0.0242 (limit 0.1) rise_capacitance 0.001609 pF vs 0.001601 (+0.5%), fall_capacitance 0.001503 vs 0.001540 (-2.4%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__dfxtp_1 D capacitance attribute: 0.0094 (limit 0.1) capacitance 0.001556 pF vs 0.001570 (mean of the run's rise and fall), -0.9%
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance: 0.0167 (limit 0.1) rise_capacitance 0.001326 pF vs 0.001342 (-1.2%), fall_capacitance 0.001280 vs 0.001301 (-1.7%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance attribute: 0.0145 (limit 0.1) capacitance 0.001303 pF vs 0.001322 (mean of the run's rise and fall), -1.5%
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance: 0.0642 (limit 0.1) rise_capacitance 0.001346 pF vs 0.001295 (+4.0%), fall_capacitance 0.001197 vs 0.001279 (-6.4%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance attribute: 0.0119 (limit 0.1) capacitance 0.001271 pF vs 0.001287 (mean of the run's rise and fall), -1.2%
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 B1 capacitance: 0.0084 (limit 0.1) rise_capacitance 0.001497 pF vs 0.001496 (+0.1%), fall_capacitance 0.001423 vs 0.001435 (-0.8%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 B1 capacitance attribute: 0.0036 (limit 0.1) capacitance 0.001460 pF vs 0.001466 (mean of the run's rise and fall), -0.4%
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 B2 capacitance: 0.0509 (limit 0.1) rise_capacitance 0.001420 pF vs 0.001496 (-5.1%), fall_capacitance 0.001460 vs 0.001469 (-0.6%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 B2 capacitance attribute: 0.0287 (limit 0.1) capacitance 0.001440 pF vs 0.001483 (mean of the run's rise and fall), -2.9%
- PASS independent_capacitance extracted sky130_fd_sc_hd__clkbuf_4 A capacitance: 0.0975 (limit 0.1) rise_capacitance 0.001891 pF vs 0.002095 (-9.7%), fall_capacitance 0.001807 vs 0.001729 (+4.5%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__clkbuf_4 A capacitance attribute: 0.0329 (limit 0.1) capacitance 0.001849 pF vs 0.001912 (mean of the run's rise and fall), -3.3%
- PASS kit_median plain sky130_fd_sc_hd__a2bb2o_1 A1_N->X: 0.1706 (limit 0.25) cell_rise 16.6% (signed -16.6%), cell_fall 20.8% (signed -20.8%), rise_transition 10.6% (signed +2.3%), fall_transition 15.9% (signed -15.9%)
- PASS unseen_points plain sky130_fd_sc_hd__a2bb2o_1 A1_N->X: 0.0372 (limit 0.05) worst cell_fall at (1.1 ns, 0.12 pF): model 0.69297 ns, ngspice 0.66809 ns, error +3.72% (+24.88 ps); allowed max(5%, 2 ps)
- PASS kit_median plain sky130_fd_sc_hd__a2bb2o_1 A2_N->X: 0.1559 (limit 0.25) cell_rise 13.7% (signed -13.7%), cell_fall 20.9% (signed -20.9%), rise_transition 10.6% (signed +2.4%), fall_transition 16.4% (signed -16.4%)
- PASS unseen_points plain sky130_fd_sc_hd__a2bb2o_1 A2_N->X: 0.0262 (limit 0.05) worst fall_transition at (0.19 ns, 0.015 pF): model 0.09267 ns, ngspice 0.09069 ns, error +2.19% (+1.98 ps); allowed max(5%, 2 ps)
- PASS kit_median plain sky130_fd_sc_hd__a2bb2o_1 B1->X: 0.1324 (limit 0.25) cell_rise 14.5% (signed -14.5%), cell_fall 15.2% (signed -15.2%), rise_transition 10.5% (signed +2.2%), fall_transition 14.9% (signed -14.9%)
- PASS unseen_points plain sky130_fd_sc_hd__a2bb2o_1 B1->X: 0.0293 (limit 0.05) worst cell_rise at (0.9 ns, 0.0052 pF): model 0.21021 ns, ngspice 0.21655 ns, error -2.93% (-6.34 ps); allowed max(5%, 2 ps)
- PASS kit_median plain sky130_fd_sc_hd__a2bb2o_1 B2->X: 0.1414 (limit 0.25) cell_rise 13.4% (signed -13.4%), cell_fall 17.6% (signed -17.6%), rise_transition 10.5% (signed +2.3%), fall_transition 14.0% (signed -14.0%)
- PASS unseen_points plain sky130_fd_sc_hd__a2bb2o_1 B2->X: 0.0300 (limit 0.05) worst rise_transition at (0.9 ns, 0.0052 pF): model 0.07365 ns, ngspice 0.07150 ns, error +3.00% (+2.15 ps); allowed max(5%, 2 ps)
- PASS independent_capacitance plain sky130_fd_sc_hd__dfxtp_1 CLK capacitance: 0.0556 (limit 0.1) rise_capacitance 0.001159 pF vs 0.001227 (-5.6%), fall_capacitance 0.001090 vs 0.001073 (+1.5%)
- PASS independent_capacitance plain sky130_fd_sc_hd__dfxtp_1 CLK capacitance attribute: 0.0225 (limit 0.1) capacitance 0.001124 pF vs 0.001150 (mean of the run's rise and fall), -2.3%
- PASS independent_capacitance plain sky130_fd_sc_hd__dfxtp_1 D capacitance: 0.0242 (limit 0.1) rise_capacitance 0.000983 pF vs 0.000970 (+1.4%), fall_capacitance 0.000892 vs 0.000914 (-2.4%)
- PASS independent_capacitance plain sky130_fd_sc_hd__dfxtp_1 D capacitance attribute: 0.0047 (limit 0.1) capacitance 0.000938 pF vs 0.000942 (mean of the run's rise and fall), -0.5%
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance: 0.0209 (limit 0.1) rise_capacitance 0.000942 pF vs 0.000937 (+0.5%), fall_capacitance 0.000887 vs 0.000905 (-2.1%)
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance attribute: 0.0075 (limit 0.1) capacitance 0.000914 pF vs 0.000921 (mean of the run's rise and fall), -0.8%
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance: 0.0813 (limit 0.1) rise_capacitance 0.000966 pF vs 0.000919 (+5.2%), fall_capacitance 0.000825 vs 0.000898 (-8.1%)
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance attribute: 0.0139 (limit 0.1) capacitance 0.000895 pF vs 0.000908 (mean of the run's rise and fall), -1.4%
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 B1 capacitance: 0.0215 (limit 0.1) rise_capacitance 0.000969 pF vs 0.000955 (+1.5%), fall_capacitance 0.000890 vs 0.000909 (-2.2%)
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 B1 capacitance attribute: 0.0029 (limit 0.1) capacitance 0.000929 pF vs 0.000932 (mean of the run's rise and fall), -0.3%
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 B2 capacitance: 0.0823 (limit 0.1) rise_capacitance 0.000846 pF vs 0.000921 (-8.2%), fall_capacitance 0.000886 vs 0.000900 (-1.5%)
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 B2 capacitance attribute: 0.0489 (limit 0.1) capacitance 0.000866 pF vs 0.000911 (mean of the run's rise and fall), -4.9%
- PASS timed_path path max rise at ff_capture/D: 0.0208 (limit 0.1) OpenSTA 0.7866 ns, ngspice 0.8033 ns, error -2.08%
- PASS timed_path path max fall at ff_capture/D: 0.0194 (limit 0.1) OpenSTA 0.9210 ns, ngspice 0.9393 ns, error -1.94%
- PASS timed_path path min rise at ff_capture/D: 0.0208 (limit 0.1) OpenSTA 0.7866 ns, ngspice 0.8033 ns, error -2.08%
- PASS timed_path path min fall at ff_capture/D: 0.0194 (limit 0.1) OpenSTA 0.9210 ns, ngspice 0.9393 ns, error -1.94%
- PASS sdf_arrival path rise at ff_capture/D: 0.0000 (limit 0.001) OpenSTA 0.80328 ns, ngspice 0.80328 ns, difference 0.000 ps
- PASS sdf_arrival path fall at ff_capture/D: 0.0000 (limit 0.001) OpenSTA 0.93927 ns, ngspice 0.93930 ns, difference 0.030 ps

## Other checks that ran and passed

- tool ngspice: found (/usr/local/bin/ngspice)
- tool sta: found (/usr/local/bin/sta)
- tool yosys: found (/usr/local/bin/yosys)
- tool magic: found (/usr/local/bin/magic)
- tool netgen: found (/usr/local/bin/netgen)
- LVS sky130_fd_sc_hd__dfxtp_1: extracted netlist matches the kit netlist (netgen)
- LVS sky130_fd_sc_hd__a2bb2o_1: extracted netlist matches the kit netlist (netgen)
- LVS sky130_fd_sc_hd__clkbuf_4: extracted netlist matches the kit netlist (netgen)
- OpenSTA reads eclat_hd_extracted_tt_025C_1v80 (3 cells) with no warning
- Yosys reads eclat_hd_extracted_tt_025C_1v80 (3 cells) with no warning
- plain netlist sky130_fd_sc_hd__dfxtp_1: kit subcircuit, ports in kit order
- plain netlist sky130_fd_sc_hd__a2bb2o_1: kit subcircuit, ports in kit order
- plain netlist sky130_fd_sc_hd__clkbuf_4: kit subcircuit, ports in kit order
- OpenSTA reads eclat_hd_plain_tt_025C_1v80 (2 cells) with no warning
- Yosys reads eclat_hd_plain_tt_025C_1v80 (2 cells) with no warning
- Yosys maps small_cells (templates/yosys/small_cells.v) with eclat_hd_extracted_tt_025C_1v80 to library cells only: {"sky130_fd_sc_hd__a2bb2o_1": 1, "sky130_fd_sc_hd__clkbuf_4": 1, "sky130_fd_sc_hd__dfxtp_1": 5}
- SDC, derates, case values and corner-RC pair written equal the spec's (read back)
- OpenSTA reads eclat_hd_extracted_tt_025C_1v80 with the path's Verilog, SPEF, SDC and SDF, no warning
- CRPR common point clk_root/X: found from the built clock paths, equal to the last pin the launch and capture clock paths OpenSTA reports share

## Stage wall times

- tools: 0.0 s
- read kit Liberty: 0.3 s
- extracted: netlists (extract, LVS): 2.0 s
- extracted: characterize: 39.9 s
- extracted: direct runs at unseen points: 45.4 s
- extracted: select, write, gate: 0.0 s
- extracted: OpenSTA and Yosys read the Liberty: 0.2 s
- plain: netlists (extract, LVS): 0.0 s
- plain: characterize: 32.4 s
- plain: direct runs at unseen points: 38.1 s
- plain: select, write, gate: 0.1 s
- plain: OpenSTA and Yosys read the Liberty: 0.1 s
- Yosys maps a small design with Eclat's Liberty: 0.2 s
- path: build, RC, write Verilog/SPEF/SDC: 0.0 s
- path: ngspice: 27.7 s
- path: OpenSTA: 0.9 s
- path: correlate and gate: 0.0 s

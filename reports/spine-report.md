# Eclat run report: sky130_fd_sc_hd at tt_025C_1v80

Made by `target/release/eclat run --out runs/pub --publish` at commit fe27ca334401, started 2026-12-17 17:15:48 UTC. Overrides in force (ECLAT_<TOOL>, ECLAT_TEMPLATES): none (tools found on PATH, templates from the source tree's templates/).

Every number below comes from that run's own ngspice, OpenSTA, Magic, Netgen and Yosys runs; the kit Liberty (sky130_fd_sc_hd__tt_025C_1v80.lib) is the reference compared with.

Verdict: 228 gate rows judged on the written files, 0 missed. 3 items left out of the written libraries (on the list of unmet figures).

Limits (spec/eclat.toml): kit median 10% extracted, 25% plain; unseen points max(5%, 2 ps); timed path 10%; SDF arrival 1 ps; written pin capacitance against an independent run 10%; step convergence (step divided by 4) max(0.2%, 0.5 ps) for tables (0.2% for pin capacitances), max(0.5%, 1 ps) for the direct runs.

## extracted netlists: library eclat_hd_extracted_tt_025C_1v80

Kit median: the median |error| over every entry of the arc's four tables at the grid points against the kit's tables (each table's own median of |error| in the next column, with the median of the signed error: + where Eclat's model is slower or larger than the kit's). Unseen: worst |error| of the model against direct ngspice runs at the spec's unseen points. Judged on the models before writing (select); an arc that misses is left out.

| arc | kit median | per table | unseen worst | at | written |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | 10.5% MISS | cell_rise 11.0% (signed +11.0%), cell_fall 9.4% (signed +9.4%), rise_transition 11.7% (signed +11.7%), fall_transition 4.8% (signed +4.8%) | 1.63% pass | worst cell_fall at (0.9 ns, 0.0052 pF): model 0.39671 ns, ngspice 0.40327 ns, error -1.63% (-6.56 ps) | left out |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | 11.8% MISS | cell_rise 13.1% (signed +13.1%), cell_fall 11.1% (signed +11.1%), rise_transition 11.7% (signed +11.7%), fall_transition 5.7% (signed +5.7%) | 1.53% pass | worst cell_fall at (0.9 ns, 0.0052 pF): model 0.38171 ns, ngspice 0.38765 ns, error -1.53% (-5.94 ps) | left out |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | 7.8% pass | cell_rise 6.2% (signed +6.2%), cell_fall 7.4% (signed +7.4%), rise_transition 12.0% (signed +12.0%), fall_transition 5.3% (signed +5.3%) | 2.66% pass | worst cell_rise at (0.9 ns, 0.0052 pF): model 0.27504 ns, ngspice 0.28254 ns, error -2.66% (-7.51 ps) | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | 8.4% pass | cell_rise 8.3% (signed +8.3%), cell_fall 6.1% (signed +6.1%), rise_transition 12.0% (signed +12.0%), fall_transition 6.0% (signed +6.0%) | 2.68% pass | worst cell_rise at (0.9 ns, 0.0052 pF): model 0.28226 ns, ngspice 0.29004 ns, error -2.68% (-7.79 ps) | yes |
| sky130_fd_sc_hd__clkbuf_4 A->X | 5.6% pass | cell_rise 5.9% (signed -5.9%), cell_fall 4.6% (signed +4.6%), rise_transition 7.2% (signed -7.2%), fall_transition 5.7% (signed -0.5%) | 3.15% pass | worst cell_rise at (0.9 ns, 0.009 pF): model 0.29158 ns, ngspice 0.30108 ns, error -3.15% (-9.50 ps) | yes |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | 5.1% pass | cell_rise 3.2% (signed +1.8%), cell_fall 3.8% (signed +3.8%), rise_transition 14.6% (signed +14.6%), fall_transition 4.4% (signed -1.6%) | 1.49% pass | worst cell_fall at (0.9 ns, 0.0052 pF): model 0.47499 ns, ngspice 0.48220 ns, error -1.49% (-7.21 ps) | yes |

Pin capacitance: the written entries read back against an independent ngspice run (another deck and method than characterization; gated): rise_capacitance and fall_capacitance (the `capacitance` rows), and the `capacitance` attribute against the mean of the run's rise and fall (the `capacitance attribute` rows); and against the kit's (reported, not gated: no timing table).

| pin | independent run | detail | rise vs kit | fall vs kit |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK capacitance | 3.4% pass | rise_capacitance 0.001652 pF vs 0.001711 (-3.4%), fall_capacitance 0.001581 vs 0.001559 (+1.4%) | -12.0% | -7.7% |
| sky130_fd_sc_hd__dfxtp_1 CLK capacitance attribute | 1.1% pass | capacitance 0.001616 pF vs 0.001635 (mean of the run's rise and fall), -1.1% | - | - |
| sky130_fd_sc_hd__dfxtp_1 D capacitance | 1.6% pass | rise_capacitance 0.001627 pF vs 0.001601 (+1.6%), fall_capacitance 0.001521 vs 0.001540 (-1.2%) | -2.8% | -9.5% |
| sky130_fd_sc_hd__dfxtp_1 D capacitance attribute | 0.2% pass | capacitance 0.001574 pF vs 0.001570 (mean of the run's rise and fall), +0.2% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance | 0.4% pass | rise_capacitance 0.001342 pF vs 0.001342 (-0.1%), fall_capacitance 0.001296 vs 0.001301 (-0.4%) | -5.4% | -3.9% |
| sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance attribute | 0.2% pass | capacitance 0.001319 pF vs 0.001322 (mean of the run's rise and fall), -0.2% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance | 5.2% pass | rise_capacitance 0.001359 pF vs 0.001295 (+5.0%), fall_capacitance 0.001212 vs 0.001279 (-5.2%) | -11.2% | -9.9% |
| sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance attribute | 0.1% pass | capacitance 0.001286 pF vs 0.001287 (mean of the run's rise and fall), -0.1% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 B1 capacitance | 1.2% pass | rise_capacitance 0.001514 pF vs 0.001496 (+1.2%), fall_capacitance 0.001442 vs 0.001435 (+0.4%) | -1.2% | -0.6% |
| sky130_fd_sc_hd__a2bb2o_1 B1 capacitance attribute | 0.8% pass | capacitance 0.001478 pF vs 0.001466 (mean of the run's rise and fall), +0.8% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 B2 capacitance | 3.8% pass | rise_capacitance 0.001439 pF vs 0.001496 (-3.8%), fall_capacitance 0.001478 vs 0.001469 (+0.6%) | -9.9% | -3.7% |
| sky130_fd_sc_hd__a2bb2o_1 B2 capacitance attribute | 1.6% pass | capacitance 0.001458 pF vs 0.001483 (mean of the run's rise and fall), -1.6% | - | - |
| sky130_fd_sc_hd__clkbuf_4 A capacitance | 8.5% pass | rise_capacitance 0.001917 pF vs 0.002095 (-8.5%), fall_capacitance 0.001828 vs 0.001729 (+5.7%) | -14.0% | -7.9% |
| sky130_fd_sc_hd__clkbuf_4 A capacitance attribute | 2.1% pass | capacitance 0.001873 pF vs 0.001912 (mean of the run's rise and fall), -2.1% | - | - |

Tightness of the comparisons with direct runs: the written model of each arc changed as a planted fault would change it, and the worst error the unseen-points comparison then finds (caught = past its limit). A change that is not caught is a miss of the tightness gate, except min for max where the side states' direct runs differ by less than the gate's relative tolerance: then no comparison of values can tell them apart, and the choice cannot matter by more than that.

| arc | change | worst error | caught |
|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | factor 2 | 100.9% | yes |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | factor 1/2 | 50.7% | yes |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | rise and fall swapped | 147.7% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | factor 2 | 101.7% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | factor 1/2 | 51.3% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | rise and fall swapped | 140.2% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | timing_sense flipped | 95.4% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | least side state written for the worst (side states' direct runs differ by up to 0.2%) | 2.7% | NO |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | factor 2 | 102.3% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | factor 1/2 | 51.3% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | rise and fall swapped | 140.7% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | timing_sense flipped | 95.3% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | least side state written for the worst (side states' direct runs differ by up to 0.2%) | 2.7% | NO |
| sky130_fd_sc_hd__clkbuf_4 A->X | factor 2 | 102.7% | yes |
| sky130_fd_sc_hd__clkbuf_4 A->X | factor 1/2 | 51.6% | yes |
| sky130_fd_sc_hd__clkbuf_4 A->X | rise and fall swapped | 54.3% | yes |
| sky130_fd_sc_hd__clkbuf_4 A->X | timing_sense flipped | 95.2% | yes |

Left out of eclat_hd_extracted_tt_025C_1v80:

- sky130_fd_sc_hd__a2bb2o_1 A1_N->X: kit_median 10.5% > 10% (cell_rise 11.0% (signed +11.0%), cell_fall 9.4% (signed +9.4%), rise_transition 11.7% (signed +11.7%), fall_transition 4.8% (signed +4.8%))
- sky130_fd_sc_hd__a2bb2o_1 A2_N->X: kit_median 11.8% > 10% (cell_rise 13.1% (signed +13.1%), cell_fall 11.1% (signed +11.1%), rise_transition 11.7% (signed +11.7%), fall_transition 5.7% (signed +5.7%))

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
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | 17.9% pass | cell_rise 16.6% (signed -16.6%), cell_fall 20.7% (signed -20.7%), rise_transition 10.6% (signed +2.0%), fall_transition 18.0% (signed -18.0%) | 1.91% pass | worst cell_fall at (0.9 ns, 0.0052 pF): model 0.26987 ns, ngspice 0.27514 ns, error -1.91% (-5.26 ps) | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | 17.2% pass | cell_rise 13.8% (signed -13.8%), cell_fall 20.8% (signed -20.8%), rise_transition 10.5% (signed +2.0%), fall_transition 17.6% (signed -17.6%) | 1.88% pass | worst cell_fall at (0.9 ns, 0.0052 pF): model 0.24802 ns, ngspice 0.25278 ns, error -1.88% (-4.76 ps) | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | 13.3% pass | cell_rise 14.7% (signed -14.7%), cell_fall 15.1% (signed -15.1%), rise_transition 10.5% (signed +2.0%), fall_transition 15.5% (signed -15.5%) | 3.04% pass | worst cell_rise at (0.9 ns, 0.0052 pF): model 0.20998 ns, ngspice 0.21655 ns, error -3.04% (-6.58 ps) | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | 14.7% pass | cell_rise 13.4% (signed -13.4%), cell_fall 17.6% (signed -17.6%), rise_transition 10.3% (signed +2.0%), fall_transition 14.8% (signed -14.8%) | 3.01% pass | worst cell_rise at (0.9 ns, 0.0052 pF): model 0.20881 ns, ngspice 0.21529 ns, error -3.01% (-6.48 ps) | yes |
| sky130_fd_sc_hd__clkbuf_4 A->X | 13.6% pass | cell_rise 19.1% (signed -19.1%), cell_fall 7.7% (signed -7.7%), rise_transition 16.0% (signed -16.0%), fall_transition 14.6% (signed -14.6%) | 3.55% pass | worst cell_rise at (0.9 ns, 0.009 pF): model 0.24373 ns, ngspice 0.25271 ns, error -3.55% (-8.98 ps) | left out |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | 24.8% pass | cell_rise 28.4% (signed -28.4%), cell_fall 37.9% (signed -37.9%), rise_transition 13.6% (signed +5.1%), fall_transition 15.3% (signed -15.3%) | 2.00% pass | worst cell_fall at (0.9 ns, 0.0052 pF): model 0.26711 ns, ngspice 0.27256 ns, error -2.00% (-5.45 ps) | yes |

Pin capacitance: the written entries read back against an independent ngspice run (another deck and method than characterization; gated): rise_capacitance and fall_capacitance (the `capacitance` rows), and the `capacitance` attribute against the mean of the run's rise and fall (the `capacitance attribute` rows); and against the kit's (reported, not gated: no timing table).

| pin | independent run | detail | rise vs kit | fall vs kit |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK capacitance | 4.5% pass | rise_capacitance 0.001172 pF vs 0.001227 (-4.5%), fall_capacitance 0.001101 vs 0.001073 (+2.6%) | -37.5% | -35.7% |
| sky130_fd_sc_hd__dfxtp_1 CLK capacitance attribute | 1.2% pass | capacitance 0.001137 pF vs 0.001150 (mean of the run's rise and fall), -1.2% | - | - |
| sky130_fd_sc_hd__dfxtp_1 D capacitance | 2.9% pass | rise_capacitance 0.000998 pF vs 0.000970 (+2.9%), fall_capacitance 0.000902 vs 0.000914 (-1.3%) | -40.4% | -46.4% |
| sky130_fd_sc_hd__dfxtp_1 D capacitance attribute | 0.9% pass | capacitance 0.000950 pF vs 0.000942 (mean of the run's rise and fall), +0.9% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance | 1.5% pass | rise_capacitance 0.000952 pF vs 0.000937 (+1.5%), fall_capacitance 0.000897 vs 0.000905 (-1.0%) | -32.9% | -33.5% |
| sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance attribute | 0.3% pass | capacitance 0.000924 pF vs 0.000921 (mean of the run's rise and fall), +0.3% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance | 7.0% pass | rise_capacitance 0.000975 pF vs 0.000919 (+6.1%), fall_capacitance 0.000835 vs 0.000898 (-7.0%) | -36.3% | -38.0% |
| sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance attribute | 0.4% pass | capacitance 0.000905 pF vs 0.000908 (mean of the run's rise and fall), -0.4% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 B1 capacitance | 2.2% pass | rise_capacitance 0.000976 pF vs 0.000955 (+2.2%), fall_capacitance 0.000901 vs 0.000909 (-1.0%) | -36.3% | -37.9% |
| sky130_fd_sc_hd__a2bb2o_1 B1 capacitance attribute | 0.7% pass | capacitance 0.000938 pF vs 0.000932 (mean of the run's rise and fall), +0.7% | - | - |
| sky130_fd_sc_hd__a2bb2o_1 B2 capacitance | 7.1% pass | rise_capacitance 0.000856 pF vs 0.000921 (-7.1%), fall_capacitance 0.000896 vs 0.000900 (-0.4%) | -46.4% | -41.6% |
| sky130_fd_sc_hd__a2bb2o_1 B2 capacitance attribute | 3.8% pass | capacitance 0.000876 pF vs 0.000911 (mean of the run's rise and fall), -3.8% | - | - |

Tightness of the comparisons with direct runs: the written model of each arc changed as a planted fault would change it, and the worst error the unseen-points comparison then finds (caught = past its limit). A change that is not caught is a miss of the tightness gate, except min for max where the side states' direct runs differ by less than the gate's relative tolerance: then no comparison of values can tell them apart, and the choice cannot matter by more than that.

| arc | change | worst error | caught |
|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | factor 2 | 101.0% | yes |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | factor 1/2 | 51.0% | yes |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q | rise and fall swapped | 147.8% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | factor 2 | 101.3% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | factor 1/2 | 51.0% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | rise and fall swapped | 144.5% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | timing_sense flipped | 95.4% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X | least side state written for the worst (side states' direct runs differ by up to 30.3%) | 30.7% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | factor 2 | 101.3% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | factor 1/2 | 50.9% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | rise and fall swapped | 144.5% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | timing_sense flipped | 95.8% | yes |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X | least side state written for the worst (side states' direct runs differ by up to 30.9%) | 31.3% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | factor 2 | 102.6% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | factor 1/2 | 51.5% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | rise and fall swapped | 144.2% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | timing_sense flipped | 96.4% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B1->X | least side state written for the worst (side states' direct runs differ by up to 0.2%) | 3.0% | NO |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | factor 2 | 103.3% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | factor 1/2 | 51.5% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | rise and fall swapped | 144.6% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | timing_sense flipped | 96.4% | yes |
| sky130_fd_sc_hd__a2bb2o_1 B2->X | least side state written for the worst (side states' direct runs differ by up to 0.2%) | 3.0% | NO |

Left out of eclat_hd_plain_tt_025C_1v80:

- sky130_fd_sc_hd__clkbuf_4 (whole cell): sky130_fd_sc_hd__clkbuf_4 A capacitance 11.1% > 10%

Paths eclat_hd_plain_tt_025C_1v80 can time in OpenSTA, from the arcs it holds (read back): OpenSTA drops a path through a missing arc without a warning ("No paths found").

| path | can time | needs | lacks |
|---|---|---|---|
| launch clock path clk -> ff_launch/CLK | NO | sky130_fd_sc_hd__clkbuf_4 A->X (combinational) | sky130_fd_sc_hd__clkbuf_4 A->X (combinational) |
| data path ff_launch/CLK -> ff_capture/D | yes | sky130_fd_sc_hd__dfxtp_1 CLK->Q (rising_edge), sky130_fd_sc_hd__a2bb2o_1 B1->X (combinational) | - |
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
| eclat | max | rise | 0.7859 | 0.8033 | -2.2% |
| eclat | max | fall | 0.9208 | 0.9393 | -2.0% |
| eclat | min | rise | 0.7859 | 0.8033 | -2.2% |
| eclat | min | fall | 0.9208 | 0.9393 | -2.0% |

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
| clk_root/A | clk_root/X rise | cell | 0.1598 | 0.1603 | -0.5 | 0.0590 | 0.0617 | -4.4% |
| clk_root/X | clk_br_launch/A rise | net | 0.0002 | 0.0003 | -0.0 | 0.0590 | 0.0617 | -4.4% |
| clk_br_launch/A | clk_br_launch/X rise | cell | 0.1163 | 0.1246 | -8.3 | 0.0305 | 0.0320 | -4.8% |
| clk_br_launch/X | ff_launch/CLK rise | net | 0.0001 | 0.0001 | -0.0 | 0.0305 | 0.0320 | -4.8% |
| ff_launch/CLK | ff_launch/Q rise | cell | 0.3406 | 0.3446 | -4.0 | 0.1009 | 0.1044 | -3.4% |
| ff_launch/Q | u_logic/B1 rise | net | 0.0003 | 0.0004 | -0.0 | 0.1009 | 0.1044 | -3.4% |
| u_logic/B1 | u_logic/X rise | cell | 0.1684 | 0.1729 | -4.5 | 0.0794 | 0.0875 | -9.2% |
| u_logic/X | ff_capture/D rise | net | 0.0002 | 0.0002 | -0.0 | 0.0794 | 0.0876 | -9.3% |
| clk_root/X | clk_br_capture/A rise | net | 0.0005 | 0.0005 | -0.0 | 0.0590 | 0.0617 | -4.4% |
| clk_br_capture/A | clk_br_capture/X rise | cell | 0.1197 | 0.1279 | -8.3 | 0.0336 | 0.0351 | -4.4% |
| clk_br_capture/X | ff_capture/CLK rise | net | 0.0001 | 0.0001 | -0.0 | 0.0336 | 0.0351 | -4.4% |

Capture clock from the common point: OpenSTA 0.1203 ns, ngspice 0.1286 ns.

### eclat Liberty, max path, fall at D: stage by stage

| from | to | stage | OpenSTA delay | ngspice delay | error ps | OpenSTA slew | ngspice slew | slew error |
|---|---|---|---|---|---|---|---|---|
| clk | clk_root/A rise | net | 0.0000 | 0.0001 | -0.1 | 0.1001 | 0.1000 | +0.1% |
| clk_root/A | clk_root/X rise | cell | 0.1598 | 0.1603 | -0.5 | 0.0590 | 0.0618 | -4.5% |
| clk_root/X | clk_br_launch/A rise | net | 0.0002 | 0.0002 | +0.0 | 0.0590 | 0.0617 | -4.4% |
| clk_br_launch/A | clk_br_launch/X rise | cell | 0.1163 | 0.1246 | -8.3 | 0.0305 | 0.0321 | -5.1% |
| clk_br_launch/X | ff_launch/CLK rise | net | 0.0001 | 0.0001 | -0.0 | 0.0305 | 0.0320 | -4.8% |
| ff_launch/CLK | ff_launch/Q fall | cell | 0.3300 | 0.3343 | -4.3 | 0.0486 | 0.0497 | -2.1% |
| ff_launch/Q | u_logic/B1 fall | net | 0.0003 | 0.0004 | -0.1 | 0.0487 | 0.0496 | -1.8% |
| u_logic/B1 | u_logic/X fall | cell | 0.3139 | 0.3192 | -5.3 | 0.0685 | 0.0719 | -4.7% |
| u_logic/X | ff_capture/D fall | net | 0.0002 | 0.0001 | +0.1 | 0.0685 | 0.0720 | -4.9% |
| clk_root/X | clk_br_capture/A rise | net | 0.0005 | 0.0004 | +0.1 | 0.0590 | 0.0617 | -4.4% |
| clk_br_capture/A | clk_br_capture/X rise | cell | 0.1197 | 0.1280 | -8.3 | 0.0336 | 0.0350 | -4.1% |
| clk_br_capture/X | ff_capture/CLK rise | net | 0.0001 | 0.0002 | -0.1 | 0.0336 | 0.0351 | -4.4% |

Capture clock from the common point: OpenSTA 0.1203 ns, ngspice 0.1286 ns.

## Step check

The step rule (spec [sample]): characterization's maximum step is at most 0.075 of the fastest edge counted at a point (its input ramps, the output transitions measured there, and 50 ps standing in for the cell's internal edges, which the decks do not measure), never below 0.25 ps; each point's first step is chosen up front, 0.9 of the rule's step from the output transition measured at the point before it (the decks run a session's points by load, then slew), and a point is run again with a smaller step only while its step breaks the rule. The pin capacitance runs take a fixed step of 0.01 of the faster of their input ramps, the direct runs at unseen points 0.3 of the faster of their input ramps and 10 ps. The step check runs every characterization session and every direct-run session again with those fractions and the floor divided by 4, and holds each value to max(0.2%, 0.5 ps) (tables), 0.2% (pin capacitances: an absolute part in ns does not apply to pF) and max(0.5%, 1 ps) (direct runs: every delay and transition of every output crossing). Every run is compared, written to a library or left out; a value past its bound misses gate step_convergence (tables, pin capacitances) or step_convergence_direct, judged with the written files' rows. The independent capacitance runs take a fixed step of their own (no rule) and are not run again.

Step-convergence figures of this run (every netlist kind):

- tables: 0 of 1792 values past the bound; largest change -0.110 ps (-0.009%) at sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_rise (1.5 ns, 0.517283 pF); largest relative change -0.042 ps (-0.254%) at sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} rise_transition (0.01 ns, 0.0005 pF); nearest the bound 0.17 of it at sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=0} fall_transition (1.5 ns, 0.00889933 pF).
- pin capacitances: 0 of 28 values past the bound; largest change +0.0007 fF (+0.036%) at sky130_fd_sc_hd__clkbuf_4 A capacitance rise_capacitance; largest relative change +0.0005 fF (+0.045%) at sky130_fd_sc_hd__dfxtp_1 CLK capacitance rise_capacitance; nearest the bound 0.23 of it at sky130_fd_sc_hd__dfxtp_1 CLK capacitance rise_capacitance.
- direct runs at unseen points: 0 of 1120 values past the bound; largest change -0.123 ps (-0.432%) at sky130_fd_sc_hd__clkbuf_4 A->X direct runs side {} (0.035 ns, 0.0031 pF) input rise from output 0: output rise transition; largest relative change -0.120 ps (-0.472%) at sky130_fd_sc_hd__dfxtp_1 CLK->Q direct runs side {} (0.035 ns, 0.0021 pF) input rise from output 0: output fall transition; nearest the bound 0.12 of it at sky130_fd_sc_hd__clkbuf_4 A->X direct runs side {} (0.035 ns, 0.0031 pF) input rise from output 0: output rise transition.

Cost: the run's own ngspice sessions (59) took 550.1 s of session time, the step check's (48) 998.8 s, 1.82 times as much (session wall times summed over the pool's workers).

### extracted netlists

Transient runs of the characterization sessions (a repeat is a run of a point past its first):

| sessions | points | runs | repeats | points, step check | runs, step check | repeats, step check |
|---|---|---|---|---|---|---|
| capacitance | 7 | 7 | 0 | 7 | 7 | 0 |
| combinational | 637 | 637 | 0 | 208 | 208 | 0 |
| flop | 49 | 52 | 3 | 16 | 16 | 0 |

Largest change per table kind (over every arc and side state), when the step is made finer:

| table | groups | values | past the bound | largest change | at | largest relative change | at | nearest the bound |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 14 | 224 | 0 | -0.072 ps (-0.011%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_rise (1.5 ns, 0.162655 pF) | -0.070 ps (-0.019%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_rise (1.5 ns, 0.0160823 pF) | 0.09 |
| cell_fall | 14 | 224 | 0 | -0.080 ps (-0.011%) | sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} cell_fall (1.5 ns, 0.0618331 pF) | +0.035 ps (+0.032%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_fall (0.01 ns, 0.0005 pF) | 0.09 |
| rise_transition | 14 | 224 | 0 | -0.083 ps (-0.113%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} rise_transition (0.650743 ns, 0.0160823 pF) | -0.066 ps (-0.234%) | sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=1} rise_transition (0.122474 ns, 0.0005 pF) | 0.17 |
| fall_transition | 14 | 224 | 0 | -0.080 ps (-0.152%) | sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} fall_transition (0.122474 ns, 0.00900162 pF) | -0.030 ps (-0.164%) | sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} fall_transition (0.01 ns, 0.0005 pF) | 0.16 |
| capacitance | 7 | 14 | 0 | +0.0007 fF (+0.036%) | sky130_fd_sc_hd__clkbuf_4 A capacitance rise_capacitance | +0.0005 fF (+0.038%) | sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance fall_capacitance | 0.19 |
| direct runs | 6 | 560 | 0 | -0.123 ps (-0.432%) | sky130_fd_sc_hd__clkbuf_4 A->X direct runs side {} (0.035 ns, 0.0031 pF) input rise from output 0: output rise transition | -0.120 ps (-0.472%) | sky130_fd_sc_hd__dfxtp_1 CLK->Q direct runs side {} (0.035 ns, 0.0021 pF) input rise from output 0: output fall transition | 0.12 |

Every group (nearest the bound: the value's |change| over its bound, past above 1):

| group | values | past | largest change | at | nearest the bound | at |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} cell_rise | 16 | 0 | +0.050 ps (+0.010%) | (1.5 ns, 0.0005 pF) | 0.05 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} cell_fall | 16 | 0 | -0.080 ps (-0.011%) | (1.5 ns, 0.0618331 pF) | 0.06 | (1.5 ns, 0.0618331 pF) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} rise_transition | 16 | 0 | -0.030 ps (-0.117%) | (1.5 ns, 0.0005 pF) | 0.06 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} fall_transition | 16 | 0 | -0.080 ps (-0.152%) | (0.122474 ns, 0.00900162 pF) | 0.16 | (0.122474 ns, 0.00900162 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=0} cell_rise | 16 | 0 | +0.020 ps (+0.001%) | (0.01 ns, 0.158396 pF) | 0.04 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=0} cell_fall | 16 | 0 | +0.015 ps (+0.005%) | (1.5 ns, 0.0005 pF) | 0.03 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=0} rise_transition | 16 | 0 | -0.050 ps (-0.170%) | (1.5 ns, 0.0005 pF) | 0.10 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=0} fall_transition | 16 | 0 | -0.066 ps (-0.092%) | (0.650743 ns, 0.00889933 pF) | 0.13 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=1} cell_rise | 16 | 0 | -0.020 ps (-0.003%) | (1.5 ns, 0.00889933 pF) | 0.03 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=1} cell_fall | 16 | 0 | +0.026 ps (+0.010%) | (0.01 ns, 0.0005 pF) | 0.05 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=1} rise_transition | 16 | 0 | -0.066 ps (-0.234%) | (0.122474 ns, 0.0005 pF) | 0.13 | (0.122474 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=1} fall_transition | 16 | 0 | -0.055 ps (-0.065%) | (0.650743 ns, 0.00889933 pF) | 0.11 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=1,B2=0} cell_rise | 16 | 0 | -0.016 ps (-0.005%) | (0.122474 ns, 0.00889933 pF) | 0.03 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=1,B2=0} cell_fall | 16 | 0 | +0.015 ps (+0.005%) | (1.5 ns, 0.0005 pF) | 0.02 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=1,B2=0} rise_transition | 16 | 0 | -0.060 ps (-0.205%) | (1.5 ns, 0.0005 pF) | 0.12 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=1,B2=0} fall_transition | 16 | 0 | -0.052 ps (-0.062%) | (1.5 ns, 0.00889933 pF) | 0.10 | (1.5 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=0} cell_rise | 16 | 0 | +0.016 ps (+0.007%) | (0.01 ns, 0.0005 pF) | 0.03 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=0} cell_fall | 16 | 0 | +0.032 ps (+0.012%) | (1.5 ns, 0.0005 pF) | 0.06 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=0} rise_transition | 16 | 0 | -0.046 ps (-0.169%) | (0.650743 ns, 0.0005 pF) | 0.09 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=0} fall_transition | 16 | 0 | -0.061 ps (-0.084%) | (1.5 ns, 0.00889933 pF) | 0.12 | (1.5 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} cell_rise | 16 | 0 | +0.016 ps (+0.007%) | (0.01 ns, 0.0005 pF) | 0.03 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} cell_fall | 16 | 0 | +0.031 ps (+0.009%) | (1.5 ns, 0.0005 pF) | 0.05 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} rise_transition | 16 | 0 | -0.057 ps (-0.193%) | (0.650743 ns, 0.0005 pF) | 0.11 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} fall_transition | 16 | 0 | -0.052 ps (-0.061%) | (0.122474 ns, 0.00889933 pF) | 0.10 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=1,B2=0} cell_rise | 16 | 0 | -0.015 ps (-0.003%) | (0.650743 ns, 0.00889933 pF) | 0.02 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=1,B2=0} cell_fall | 16 | 0 | +0.032 ps (+0.010%) | (1.5 ns, 0.0005 pF) | 0.05 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=1,B2=0} rise_transition | 16 | 0 | -0.050 ps (-0.163%) | (1.5 ns, 0.0005 pF) | 0.10 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=1,B2=0} fall_transition | 16 | 0 | -0.049 ps (-0.059%) | (1.5 ns, 0.00889933 pF) | 0.10 | (1.5 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=0,A2_N=1,B2=1} cell_rise | 16 | 0 | +0.010 ps (+0.001%) | (0.01 ns, 0.158396 pF) | 0.02 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=0,A2_N=1,B2=1} cell_fall | 16 | 0 | +0.025 ps (+0.010%) | (0.01 ns, 0.0005 pF) | 0.05 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=0,A2_N=1,B2=1} rise_transition | 16 | 0 | -0.061 ps (-0.123%) | (1.5 ns, 0.0005 pF) | 0.12 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=0,A2_N=1,B2=1} fall_transition | 16 | 0 | -0.046 ps (-0.054%) | (0.122474 ns, 0.00889933 pF) | 0.09 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=0,B2=1} cell_rise | 16 | 0 | +0.015 ps (+0.006%) | (1.5 ns, 0.0005 pF) | 0.03 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=0,B2=1} cell_fall | 16 | 0 | +0.028 ps (+0.003%) | (0.01 ns, 0.158396 pF) | 0.05 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=0,B2=1} rise_transition | 16 | 0 | -0.062 ps (-0.125%) | (1.5 ns, 0.0005 pF) | 0.12 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=0,B2=1} fall_transition | 16 | 0 | -0.046 ps (-0.054%) | (0.122474 ns, 0.00889933 pF) | 0.09 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=1,B2=1} cell_rise | 16 | 0 | +0.010 ps (+0.001%) | (0.01 ns, 0.158396 pF) | 0.02 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=1,B2=1} cell_fall | 16 | 0 | +0.028 ps (+0.003%) | (0.01 ns, 0.158396 pF) | 0.05 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=1,B2=1} rise_transition | 16 | 0 | -0.053 ps (-0.144%) | (0.650743 ns, 0.0005 pF) | 0.11 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=1,B2=1} fall_transition | 16 | 0 | -0.054 ps (-0.063%) | (0.122474 ns, 0.00889933 pF) | 0.11 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=0,A2_N=1,B1=1} cell_rise | 16 | 0 | +0.013 ps (+0.005%) | (1.5 ns, 0.0005 pF) | 0.02 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=0,A2_N=1,B1=1} cell_fall | 16 | 0 | +0.010 ps (+0.001%) | (1.5 ns, 0.0005 pF) | 0.01 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=0,A2_N=1,B1=1} rise_transition | 16 | 0 | -0.062 ps (-0.160%) | (0.650743 ns, 0.0005 pF) | 0.12 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=0,A2_N=1,B1=1} fall_transition | 16 | 0 | -0.048 ps (-0.054%) | (0.650743 ns, 0.00889933 pF) | 0.10 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=0,B1=1} cell_rise | 16 | 0 | +0.015 ps (+0.006%) | (1.5 ns, 0.0005 pF) | 0.03 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=0,B1=1} cell_fall | 16 | 0 | +0.020 ps (+0.003%) | (1.5 ns, 0.0005 pF) | 0.02 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=0,B1=1} rise_transition | 16 | 0 | -0.063 ps (-0.161%) | (0.650743 ns, 0.0005 pF) | 0.13 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=0,B1=1} fall_transition | 16 | 0 | -0.050 ps (-0.048%) | (1.5 ns, 0.00889933 pF) | 0.10 | (1.5 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=1,B1=1} cell_rise | 16 | 0 | +0.014 ps (+0.005%) | (1.5 ns, 0.0005 pF) | 0.03 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=1,B1=1} cell_fall | 16 | 0 | +0.020 ps (+0.003%) | (1.5 ns, 0.0005 pF) | 0.02 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=1,B1=1} rise_transition | 16 | 0 | -0.060 ps (-0.155%) | (0.650743 ns, 0.0005 pF) | 0.12 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=1,B1=1} fall_transition | 16 | 0 | -0.051 ps (-0.058%) | (0.650743 ns, 0.00889933 pF) | 0.10 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_rise | 16 | 0 | -0.072 ps (-0.011%) | (1.5 ns, 0.162655 pF) | 0.09 | (1.5 ns, 0.0160823 pF) |
| sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_fall | 16 | 0 | +0.080 ps (+0.014%) | (1.5 ns, 0.0005 pF) | 0.09 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__clkbuf_4 A->X side {} rise_transition | 16 | 0 | -0.083 ps (-0.113%) | (0.650743 ns, 0.0160823 pF) | 0.17 | (0.650743 ns, 0.0160823 pF) |
| sky130_fd_sc_hd__clkbuf_4 A->X side {} fall_transition | 16 | 0 | -0.078 ps (-0.124%) | (0.650743 ns, 0.0160823 pF) | 0.16 | (0.650743 ns, 0.0160823 pF) |
| sky130_fd_sc_hd__dfxtp_1 CLK capacitance | 2 | 0 | +0.0005 fF (+0.030%) | rise_capacitance | 0.15 | fall_capacitance |
| sky130_fd_sc_hd__dfxtp_1 D capacitance | 2 | 0 | +0.0005 fF (+0.032%) | fall_capacitance | 0.16 | fall_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance | 2 | 0 | +0.0005 fF (+0.035%) | rise_capacitance | 0.17 | rise_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance | 2 | 0 | +0.0005 fF (+0.038%) | fall_capacitance | 0.19 | fall_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 B1 capacitance | 2 | 0 | +0.0004 fF (+0.031%) | fall_capacitance | 0.15 | fall_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 B2 capacitance | 2 | 0 | +0.0005 fF (+0.032%) | rise_capacitance | 0.16 | rise_capacitance |
| sky130_fd_sc_hd__clkbuf_4 A capacitance | 2 | 0 | +0.0007 fF (+0.036%) | rise_capacitance | 0.18 | rise_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X direct runs | 120 | 0 | -0.100 ps (-0.001%) | side {A2_N=0,B1=1,B2=0} (1.1 ns, 0.12 pF) input rise from output 1: output rise delay | 0.09 | side {A2_N=0,B1=0,B2=1} (0.035 ns, 0.0021 pF) input rise from output 1: output rise transition |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X direct runs | 120 | 0 | -0.071 ps (-0.171%) | side {A1_N=0,B1=0,B2=0} (0.035 ns, 0.0021 pF) input fall from output 0: output fall transition | 0.07 | side {A1_N=0,B1=0,B2=0} (0.035 ns, 0.0021 pF) input fall from output 0: output fall transition |
| sky130_fd_sc_hd__a2bb2o_1 B1->X direct runs | 120 | 0 | -0.066 ps (-0.149%) | side {A1_N=0,A2_N=1,B2=1} (0.035 ns, 0.0021 pF) input rise from output 0: output rise transition | 0.07 | side {A1_N=0,A2_N=1,B2=1} (0.035 ns, 0.0021 pF) input rise from output 0: output rise transition |
| sky130_fd_sc_hd__a2bb2o_1 B2->X direct runs | 120 | 0 | -0.077 ps (-0.173%) | side {A1_N=1,A2_N=1,B1=1} (0.035 ns, 0.0021 pF) input fall from output 1: output rise transition | 0.08 | side {A1_N=1,A2_N=1,B1=1} (0.035 ns, 0.0021 pF) input fall from output 1: output rise transition |
| sky130_fd_sc_hd__clkbuf_4 A->X direct runs | 40 | 0 | -0.123 ps (-0.432%) | side {} (0.035 ns, 0.0031 pF) input rise from output 0: output rise transition | 0.12 | side {} (0.035 ns, 0.0031 pF) input rise from output 0: output rise transition |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q direct runs | 40 | 0 | -0.120 ps (-0.472%) | side {} (0.035 ns, 0.0021 pF) input rise from output 0: output fall transition | 0.12 | side {} (0.035 ns, 0.0021 pF) input rise from output 0: output fall transition |

### plain netlists

Transient runs of the characterization sessions (a repeat is a run of a point past its first):

| sessions | points | runs | repeats | points, step check | runs, step check | repeats, step check |
|---|---|---|---|---|---|---|
| capacitance | 7 | 7 | 0 | 7 | 7 | 0 |
| combinational | 637 | 642 | 5 | 208 | 215 | 7 |
| flop | 49 | 53 | 4 | 16 | 18 | 2 |

Largest change per table kind (over every arc and side state), when the step is made finer:

| table | groups | values | past the bound | largest change | at | largest relative change | at | nearest the bound |
|---|---|---|---|---|---|---|---|---|
| cell_rise | 14 | 224 | 0 | -0.110 ps (-0.009%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_rise (1.5 ns, 0.517283 pF) | -0.103 ps (-0.033%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_rise (1.5 ns, 0.0160823 pF) | 0.17 |
| cell_fall | 14 | 224 | 0 | +0.100 ps (+0.020%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_fall (1.5 ns, 0.0005 pF) | +0.025 ps (+0.030%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_fall (0.01 ns, 0.0005 pF) | 0.12 |
| rise_transition | 14 | 224 | 0 | -0.074 ps (-0.113%) | sky130_fd_sc_hd__clkbuf_4 A->X side {} rise_transition (0.650743 ns, 0.0160823 pF) | -0.042 ps (-0.254%) | sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} rise_transition (0.01 ns, 0.0005 pF) | 0.15 |
| fall_transition | 14 | 224 | 0 | -0.084 ps (-0.146%) | sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=0} fall_transition (1.5 ns, 0.00889933 pF) | -0.020 ps (-0.185%) | sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} fall_transition (0.650743 ns, 0.0005 pF) | 0.17 |
| capacitance | 7 | 14 | 0 | +0.0005 fF (+0.036%) | sky130_fd_sc_hd__clkbuf_4 A capacitance rise_capacitance | +0.0005 fF (+0.045%) | sky130_fd_sc_hd__dfxtp_1 CLK capacitance rise_capacitance | 0.23 |
| direct runs | 6 | 560 | 0 | -0.110 ps (-0.363%) | sky130_fd_sc_hd__dfxtp_1 CLK->Q direct runs side {} (0.9 ns, 0.0052 pF) input rise from output 0: output fall transition | -0.080 ps (-0.447%) | sky130_fd_sc_hd__dfxtp_1 CLK->Q direct runs side {} (0.035 ns, 0.0021 pF) input rise from output 0: output fall transition | 0.11 |

Every group (nearest the bound: the value's |change| over its bound, past above 1):

| group | values | past | largest change | at | nearest the bound | at |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} cell_rise | 16 | 0 | -0.040 ps (-0.003%) | (0.122474 ns, 0.162058 pF) | 0.07 | (0.122474 ns, 0.00900162 pF) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} cell_fall | 16 | 0 | -0.060 ps (-0.008%) | (0.650743 ns, 0.162058 pF) | 0.12 | (0.122474 ns, 0.00900162 pF) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} rise_transition | 16 | 0 | -0.020 ps (-0.020%) | (0.650743 ns, 0.00900162 pF) | 0.04 | (0.650743 ns, 0.00900162 pF) |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q side {} fall_transition | 16 | 0 | -0.070 ps (-0.155%) | (0.122474 ns, 0.00900162 pF) | 0.14 | (0.122474 ns, 0.00900162 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=0} cell_rise | 16 | 0 | -0.024 ps (-0.009%) | (0.122474 ns, 0.00889933 pF) | 0.05 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=0} cell_fall | 16 | 0 | +0.026 ps (+0.016%) | (1.5 ns, 0.0005 pF) | 0.05 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=0} rise_transition | 16 | 0 | -0.040 ps (-0.222%) | (1.5 ns, 0.0005 pF) | 0.08 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=0} fall_transition | 16 | 0 | -0.083 ps (-0.144%) | (0.650743 ns, 0.00889933 pF) | 0.17 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=1} cell_rise | 16 | 0 | -0.030 ps (-0.002%) | (0.650743 ns, 0.158396 pF) | 0.04 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=1} cell_fall | 16 | 0 | +0.036 ps (+0.015%) | (0.650743 ns, 0.0005 pF) | 0.07 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=1} rise_transition | 16 | 0 | -0.040 ps (-0.194%) | (1.5 ns, 0.0005 pF) | 0.08 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=0,B2=1} fall_transition | 16 | 0 | -0.045 ps (-0.068%) | (0.650743 ns, 0.00889933 pF) | 0.09 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=1,B2=0} cell_rise | 16 | 0 | -0.024 ps (-0.009%) | (0.122474 ns, 0.00889933 pF) | 0.05 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=1,B2=0} cell_fall | 16 | 0 | +0.025 ps (+0.013%) | (1.5 ns, 0.0005 pF) | 0.05 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=1,B2=0} rise_transition | 16 | 0 | -0.030 ps (-0.167%) | (1.5 ns, 0.0005 pF) | 0.06 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X side {A2_N=0,B1=1,B2=0} fall_transition | 16 | 0 | -0.058 ps (-0.089%) | (0.650743 ns, 0.00889933 pF) | 0.12 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=0} cell_rise | 16 | 0 | -0.025 ps (-0.010%) | (0.122474 ns, 0.00889933 pF) | 0.05 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=0} cell_fall | 16 | 0 | -0.020 ps (-0.005%) | (0.122474 ns, 0.0606665 pF) | 0.04 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=0} rise_transition | 16 | 0 | -0.033 ps (-0.205%) | (0.650743 ns, 0.0005 pF) | 0.07 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=0} fall_transition | 16 | 0 | -0.084 ps (-0.146%) | (1.5 ns, 0.00889933 pF) | 0.17 | (1.5 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} cell_rise | 16 | 0 | -0.020 ps (-0.001%) | (0.122474 ns, 0.158396 pF) | 0.04 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} cell_fall | 16 | 0 | +0.019 ps (+0.010%) | (0.01 ns, 0.0005 pF) | 0.04 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} rise_transition | 16 | 0 | -0.042 ps (-0.254%) | (0.01 ns, 0.0005 pF) | 0.08 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=0,B2=1} fall_transition | 16 | 0 | -0.066 ps (-0.099%) | (0.650743 ns, 0.00889933 pF) | 0.13 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=1,B2=0} cell_rise | 16 | 0 | -0.027 ps (-0.011%) | (0.122474 ns, 0.00889933 pF) | 0.05 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=1,B2=0} cell_fall | 16 | 0 | -0.016 ps (-0.004%) | (0.122474 ns, 0.0606665 pF) | 0.03 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=1,B2=0} rise_transition | 16 | 0 | -0.030 ps (-0.161%) | (1.5 ns, 0.0005 pF) | 0.06 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X side {A1_N=0,B1=1,B2=0} fall_transition | 16 | 0 | -0.067 ps (-0.103%) | (1.5 ns, 0.00889933 pF) | 0.13 | (1.5 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=0,A2_N=1,B2=1} cell_rise | 16 | 0 | -0.013 ps (-0.008%) | (0.122474 ns, 0.00889933 pF) | 0.03 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=0,A2_N=1,B2=1} cell_fall | 16 | 0 | +0.023 ps (+0.013%) | (0.01 ns, 0.0005 pF) | 0.05 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=0,A2_N=1,B2=1} rise_transition | 16 | 0 | -0.036 ps (-0.097%) | (1.5 ns, 0.0005 pF) | 0.07 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=0,A2_N=1,B2=1} fall_transition | 16 | 0 | -0.067 ps (-0.093%) | (0.650743 ns, 0.00889933 pF) | 0.13 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=0,B2=1} cell_rise | 16 | 0 | -0.013 ps (-0.008%) | (0.122474 ns, 0.00889933 pF) | 0.03 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=0,B2=1} cell_fall | 16 | 0 | +0.023 ps (+0.013%) | (0.01 ns, 0.0005 pF) | 0.05 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=0,B2=1} rise_transition | 16 | 0 | -0.035 ps (-0.095%) | (1.5 ns, 0.0005 pF) | 0.07 | (1.5 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=0,B2=1} fall_transition | 16 | 0 | -0.067 ps (-0.093%) | (0.650743 ns, 0.00889933 pF) | 0.13 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=1,B2=1} cell_rise | 16 | 0 | -0.012 ps (-0.007%) | (0.122474 ns, 0.00889933 pF) | 0.02 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=1,B2=1} cell_fall | 16 | 0 | +0.023 ps (+0.013%) | (0.01 ns, 0.0005 pF) | 0.05 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=1,B2=1} rise_transition | 16 | 0 | -0.030 ps (-0.170%) | (0.122474 ns, 0.0005 pF) | 0.06 | (0.122474 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B1->X side {A1_N=1,A2_N=1,B2=1} fall_transition | 16 | 0 | -0.068 ps (-0.095%) | (0.650743 ns, 0.00889933 pF) | 0.14 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=0,A2_N=1,B1=1} cell_rise | 16 | 0 | -0.017 ps (-0.010%) | (0.122474 ns, 0.00889933 pF) | 0.03 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=0,A2_N=1,B1=1} cell_fall | 16 | 0 | +0.009 ps (+0.006%) | (0.01 ns, 0.0005 pF) | 0.02 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=0,A2_N=1,B1=1} rise_transition | 16 | 0 | -0.039 ps (-0.035%) | (1.5 ns, 0.00889933 pF) | 0.08 | (1.5 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=0,A2_N=1,B1=1} fall_transition | 16 | 0 | -0.058 ps (-0.089%) | (0.122474 ns, 0.00889933 pF) | 0.12 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=0,B1=1} cell_rise | 16 | 0 | -0.017 ps (-0.010%) | (0.122474 ns, 0.00889933 pF) | 0.03 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=0,B1=1} cell_fall | 16 | 0 | +0.010 ps (+0.007%) | (0.01 ns, 0.0005 pF) | 0.02 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=0,B1=1} rise_transition | 16 | 0 | -0.039 ps (-0.035%) | (1.5 ns, 0.00889933 pF) | 0.08 | (1.5 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=0,B1=1} fall_transition | 16 | 0 | -0.058 ps (-0.089%) | (0.122474 ns, 0.00889933 pF) | 0.12 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=1,B1=1} cell_rise | 16 | 0 | -0.018 ps (-0.011%) | (0.122474 ns, 0.00889933 pF) | 0.04 | (0.122474 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=1,B1=1} cell_fall | 16 | 0 | +0.012 ps (+0.008%) | (0.01 ns, 0.0005 pF) | 0.02 | (0.01 ns, 0.0005 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=1,B1=1} rise_transition | 16 | 0 | -0.038 ps (-0.034%) | (1.5 ns, 0.00889933 pF) | 0.08 | (1.5 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__a2bb2o_1 B2->X side {A1_N=1,A2_N=1,B1=1} fall_transition | 16 | 0 | -0.053 ps (-0.073%) | (0.650743 ns, 0.00889933 pF) | 0.11 | (0.650743 ns, 0.00889933 pF) |
| sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_rise | 16 | 0 | -0.110 ps (-0.009%) | (1.5 ns, 0.517283 pF) | 0.17 | (1.5 ns, 0.0160823 pF) |
| sky130_fd_sc_hd__clkbuf_4 A->X side {} cell_fall | 16 | 0 | +0.100 ps (+0.020%) | (1.5 ns, 0.0005 pF) | 0.12 | (0.650743 ns, 0.0005 pF) |
| sky130_fd_sc_hd__clkbuf_4 A->X side {} rise_transition | 16 | 0 | -0.074 ps (-0.113%) | (0.650743 ns, 0.0160823 pF) | 0.15 | (0.650743 ns, 0.0160823 pF) |
| sky130_fd_sc_hd__clkbuf_4 A->X side {} fall_transition | 16 | 0 | -0.066 ps (-0.157%) | (0.122474 ns, 0.0160823 pF) | 0.13 | (0.122474 ns, 0.0160823 pF) |
| sky130_fd_sc_hd__dfxtp_1 CLK capacitance | 2 | 0 | +0.0005 fF (+0.045%) | rise_capacitance | 0.23 | rise_capacitance |
| sky130_fd_sc_hd__dfxtp_1 D capacitance | 2 | 0 | +0.0004 fF (+0.041%) | rise_capacitance | 0.20 | rise_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance | 2 | 0 | +0.0002 fF (+0.025%) | fall_capacitance | 0.12 | fall_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance | 2 | 0 | +0.0002 fF (+0.028%) | fall_capacitance | 0.14 | fall_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 B1 capacitance | 2 | 0 | +0.0002 fF (+0.025%) | fall_capacitance | 0.12 | fall_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 B2 capacitance | 2 | 0 | +0.0002 fF (+0.027%) | fall_capacitance | 0.14 | fall_capacitance |
| sky130_fd_sc_hd__clkbuf_4 A capacitance | 2 | 0 | +0.0005 fF (+0.036%) | rise_capacitance | 0.18 | rise_capacitance |
| sky130_fd_sc_hd__a2bb2o_1 A1_N->X direct runs | 120 | 0 | -0.090 ps (-0.296%) | side {A2_N=0,B1=1,B2=0} (0.035 ns, 0.0021 pF) input rise from output 1: output rise transition | 0.09 | side {A2_N=0,B1=1,B2=0} (0.035 ns, 0.0021 pF) input rise from output 1: output rise transition |
| sky130_fd_sc_hd__a2bb2o_1 A2_N->X direct runs | 120 | 0 | -0.092 ps (-0.324%) | side {A1_N=0,B1=0,B2=0} (0.035 ns, 0.0021 pF) input fall from output 0: output fall transition | 0.09 | side {A1_N=0,B1=0,B2=0} (0.035 ns, 0.0021 pF) input fall from output 0: output fall transition |
| sky130_fd_sc_hd__a2bb2o_1 B1->X direct runs | 120 | 0 | -0.093 ps (-0.282%) | side {A1_N=0,A2_N=1,B2=1} (0.035 ns, 0.0021 pF) input fall from output 1: output rise transition | 0.09 | side {A1_N=0,A2_N=1,B2=1} (0.035 ns, 0.0021 pF) input fall from output 1: output rise transition |
| sky130_fd_sc_hd__a2bb2o_1 B2->X direct runs | 120 | 0 | -0.070 ps (-0.203%) | side {A1_N=1,A2_N=1,B1=1} (0.035 ns, 0.0021 pF) input rise from output 0: output fall transition | 0.07 | side {A1_N=1,A2_N=1,B1=1} (0.035 ns, 0.0021 pF) input rise from output 0: output fall transition |
| sky130_fd_sc_hd__clkbuf_4 A->X direct runs | 40 | 0 | -0.100 ps (-0.010%) | side {} (1.1 ns, 0.4 pF) input rise from output 0: output rise delay | 0.07 | side {} (0.035 ns, 0.0031 pF) input rise from output 0: output rise transition |
| sky130_fd_sc_hd__dfxtp_1 CLK->Q direct runs | 40 | 0 | -0.110 ps (-0.363%) | side {} (0.9 ns, 0.0052 pF) input rise from output 0: output fall transition | 0.11 | side {} (0.9 ns, 0.0052 pF) input rise from output 0: output fall transition |

## Yosys mapping check: ABC's warnings

Kept from the mapping log (yosys_map/map.log) as printed, with the machine's folders written as $TMPDIR, $PDK_ROOT or relative to the repository; they do not fail the check (the ABC cache fallback warnings are accepted only in an ABC pass that maps nothing):

- Warning: ABC: failed to rename $TMPDIR/yosys-liberty-scl-cache-0/yosys_merged_dc6067d7.scl.15566.tmp to $TMPDIR/yosys-liberty-scl-cache-0/yosys_merged_dc6067d7.scl, falling back to liberty format
- Warning: ABC: Merged scl conversion failed, using liberty format

## Gate rows on the written files (tightness rows are in the tables above; step_convergence rows that pass are in the step check's tables)

- PASS kit_median extracted sky130_fd_sc_hd__dfxtp_1 CLK->Q: 0.0508 (limit 0.1) cell_rise 3.2% (signed +1.8%), cell_fall 3.8% (signed +3.8%), rise_transition 14.6% (signed +14.6%), fall_transition 4.4% (signed -1.6%)
- PASS unseen_points extracted sky130_fd_sc_hd__dfxtp_1 CLK->Q: 0.0149 (limit 0.05) worst cell_fall at (0.9 ns, 0.0052 pF): model 0.47499 ns, ngspice 0.48220 ns, error -1.49% (-7.21 ps); allowed max(5%, 2 ps)
- PASS kit_median extracted sky130_fd_sc_hd__a2bb2o_1 B1->X: 0.0780 (limit 0.1) cell_rise 6.2% (signed +6.2%), cell_fall 7.4% (signed +7.4%), rise_transition 12.0% (signed +12.0%), fall_transition 5.3% (signed +5.3%)
- PASS unseen_points extracted sky130_fd_sc_hd__a2bb2o_1 B1->X: 0.0266 (limit 0.05) worst cell_rise at (0.9 ns, 0.0052 pF): model 0.27504 ns, ngspice 0.28254 ns, error -2.66% (-7.51 ps); allowed max(5%, 2 ps)
- PASS kit_median extracted sky130_fd_sc_hd__a2bb2o_1 B2->X: 0.0843 (limit 0.1) cell_rise 8.3% (signed +8.3%), cell_fall 6.1% (signed +6.1%), rise_transition 12.0% (signed +12.0%), fall_transition 6.0% (signed +6.0%)
- PASS unseen_points extracted sky130_fd_sc_hd__a2bb2o_1 B2->X: 0.0268 (limit 0.05) worst cell_rise at (0.9 ns, 0.0052 pF): model 0.28226 ns, ngspice 0.29004 ns, error -2.68% (-7.79 ps); allowed max(5%, 2 ps)
- PASS kit_median extracted sky130_fd_sc_hd__clkbuf_4 A->X: 0.0560 (limit 0.1) cell_rise 5.9% (signed -5.9%), cell_fall 4.6% (signed +4.6%), rise_transition 7.2% (signed -7.2%), fall_transition 5.7% (signed -0.5%)
- PASS unseen_points extracted sky130_fd_sc_hd__clkbuf_4 A->X: 0.0315 (limit 0.05) worst cell_rise at (0.9 ns, 0.009 pF): model 0.29158 ns, ngspice 0.30108 ns, error -3.15% (-9.50 ps); allowed max(5%, 2 ps)
- PASS independent_capacitance extracted sky130_fd_sc_hd__dfxtp_1 CLK capacitance: 0.0343 (limit 0.1) rise_capacitance 0.001652 pF vs 0.001711 (-3.4%), fall_capacitance 0.001581 vs 0.001559 (+1.4%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__dfxtp_1 CLK capacitance attribute: 0.0113 (limit 0.1) capacitance 0.001616 pF vs 0.001635 (mean of the run's rise and fall), -1.1%
- PASS independent_capacitance extracted sky130_fd_sc_hd__dfxtp_1 D capacitance: 0.0161 (limit 0.1) rise_capacitance 0.001627 pF vs 0.001601 (+1.6%), fall_capacitance 0.001521 vs 0.001540 (-1.2%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__dfxtp_1 D capacitance attribute: 0.0023 (limit 0.1) capacitance 0.001574 pF vs 0.001570 (mean of the run's rise and fall), +0.2%
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance: 0.0041 (limit 0.1) rise_capacitance 0.001342 pF vs 0.001342 (-0.1%), fall_capacitance 0.001296 vs 0.001301 (-0.4%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance attribute: 0.0023 (limit 0.1) capacitance 0.001319 pF vs 0.001322 (mean of the run's rise and fall), -0.2%
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance: 0.0524 (limit 0.1) rise_capacitance 0.001359 pF vs 0.001295 (+5.0%), fall_capacitance 0.001212 vs 0.001279 (-5.2%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance attribute: 0.0009 (limit 0.1) capacitance 0.001286 pF vs 0.001287 (mean of the run's rise and fall), -0.1%
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 B1 capacitance: 0.0124 (limit 0.1) rise_capacitance 0.001514 pF vs 0.001496 (+1.2%), fall_capacitance 0.001442 vs 0.001435 (+0.4%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 B1 capacitance attribute: 0.0084 (limit 0.1) capacitance 0.001478 pF vs 0.001466 (mean of the run's rise and fall), +0.8%
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 B2 capacitance: 0.0381 (limit 0.1) rise_capacitance 0.001439 pF vs 0.001496 (-3.8%), fall_capacitance 0.001478 vs 0.001469 (+0.6%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__a2bb2o_1 B2 capacitance attribute: 0.0163 (limit 0.1) capacitance 0.001458 pF vs 0.001483 (mean of the run's rise and fall), -1.6%
- PASS independent_capacitance extracted sky130_fd_sc_hd__clkbuf_4 A capacitance: 0.0851 (limit 0.1) rise_capacitance 0.001917 pF vs 0.002095 (-8.5%), fall_capacitance 0.001828 vs 0.001729 (+5.7%)
- PASS independent_capacitance extracted sky130_fd_sc_hd__clkbuf_4 A capacitance attribute: 0.0208 (limit 0.1) capacitance 0.001873 pF vs 0.001912 (mean of the run's rise and fall), -2.1%
- PASS kit_median plain sky130_fd_sc_hd__dfxtp_1 CLK->Q: 0.2480 (limit 0.25) cell_rise 28.4% (signed -28.4%), cell_fall 37.9% (signed -37.9%), rise_transition 13.6% (signed +5.1%), fall_transition 15.3% (signed -15.3%)
- PASS unseen_points plain sky130_fd_sc_hd__dfxtp_1 CLK->Q: 0.0200 (limit 0.05) worst cell_fall at (0.9 ns, 0.0052 pF): model 0.26711 ns, ngspice 0.27256 ns, error -2.00% (-5.45 ps); allowed max(5%, 2 ps)
- PASS kit_median plain sky130_fd_sc_hd__a2bb2o_1 A1_N->X: 0.1791 (limit 0.25) cell_rise 16.6% (signed -16.6%), cell_fall 20.7% (signed -20.7%), rise_transition 10.6% (signed +2.0%), fall_transition 18.0% (signed -18.0%)
- PASS unseen_points plain sky130_fd_sc_hd__a2bb2o_1 A1_N->X: 0.0191 (limit 0.05) worst cell_fall at (0.9 ns, 0.0052 pF): model 0.26987 ns, ngspice 0.27514 ns, error -1.91% (-5.26 ps); allowed max(5%, 2 ps)
- PASS kit_median plain sky130_fd_sc_hd__a2bb2o_1 A2_N->X: 0.1721 (limit 0.25) cell_rise 13.8% (signed -13.8%), cell_fall 20.8% (signed -20.8%), rise_transition 10.5% (signed +2.0%), fall_transition 17.6% (signed -17.6%)
- PASS unseen_points plain sky130_fd_sc_hd__a2bb2o_1 A2_N->X: 0.0188 (limit 0.05) worst cell_fall at (0.9 ns, 0.0052 pF): model 0.24802 ns, ngspice 0.25278 ns, error -1.88% (-4.76 ps); allowed max(5%, 2 ps)
- PASS kit_median plain sky130_fd_sc_hd__a2bb2o_1 B1->X: 0.1332 (limit 0.25) cell_rise 14.7% (signed -14.7%), cell_fall 15.1% (signed -15.1%), rise_transition 10.5% (signed +2.0%), fall_transition 15.5% (signed -15.5%)
- PASS unseen_points plain sky130_fd_sc_hd__a2bb2o_1 B1->X: 0.0304 (limit 0.05) worst cell_rise at (0.9 ns, 0.0052 pF): model 0.20998 ns, ngspice 0.21655 ns, error -3.04% (-6.58 ps); allowed max(5%, 2 ps)
- PASS kit_median plain sky130_fd_sc_hd__a2bb2o_1 B2->X: 0.1468 (limit 0.25) cell_rise 13.4% (signed -13.4%), cell_fall 17.6% (signed -17.6%), rise_transition 10.3% (signed +2.0%), fall_transition 14.8% (signed -14.8%)
- PASS unseen_points plain sky130_fd_sc_hd__a2bb2o_1 B2->X: 0.0301 (limit 0.05) worst cell_rise at (0.9 ns, 0.0052 pF): model 0.20881 ns, ngspice 0.21529 ns, error -3.01% (-6.48 ps); allowed max(5%, 2 ps)
- PASS independent_capacitance plain sky130_fd_sc_hd__dfxtp_1 CLK capacitance: 0.0446 (limit 0.1) rise_capacitance 0.001172 pF vs 0.001227 (-4.5%), fall_capacitance 0.001101 vs 0.001073 (+2.6%)
- PASS independent_capacitance plain sky130_fd_sc_hd__dfxtp_1 CLK capacitance attribute: 0.0116 (limit 0.1) capacitance 0.001137 pF vs 0.001150 (mean of the run's rise and fall), -1.2%
- PASS independent_capacitance plain sky130_fd_sc_hd__dfxtp_1 D capacitance: 0.0291 (limit 0.1) rise_capacitance 0.000998 pF vs 0.000970 (+2.9%), fall_capacitance 0.000902 vs 0.000914 (-1.3%)
- PASS independent_capacitance plain sky130_fd_sc_hd__dfxtp_1 D capacitance attribute: 0.0086 (limit 0.1) capacitance 0.000950 pF vs 0.000942 (mean of the run's rise and fall), +0.9%
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance: 0.0155 (limit 0.1) rise_capacitance 0.000952 pF vs 0.000937 (+1.5%), fall_capacitance 0.000897 vs 0.000905 (-1.0%)
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 A1_N capacitance attribute: 0.0032 (limit 0.1) capacitance 0.000924 pF vs 0.000921 (mean of the run's rise and fall), +0.3%
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance: 0.0703 (limit 0.1) rise_capacitance 0.000975 pF vs 0.000919 (+6.1%), fall_capacitance 0.000835 vs 0.000898 (-7.0%)
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 A2_N capacitance attribute: 0.0037 (limit 0.1) capacitance 0.000905 pF vs 0.000908 (mean of the run's rise and fall), -0.4%
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 B1 capacitance: 0.0223 (limit 0.1) rise_capacitance 0.000976 pF vs 0.000955 (+2.2%), fall_capacitance 0.000901 vs 0.000909 (-1.0%)
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 B1 capacitance attribute: 0.0068 (limit 0.1) capacitance 0.000938 pF vs 0.000932 (mean of the run's rise and fall), +0.7%
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 B2 capacitance: 0.0708 (limit 0.1) rise_capacitance 0.000856 pF vs 0.000921 (-7.1%), fall_capacitance 0.000896 vs 0.000900 (-0.4%)
- PASS independent_capacitance plain sky130_fd_sc_hd__a2bb2o_1 B2 capacitance attribute: 0.0376 (limit 0.1) capacitance 0.000876 pF vs 0.000911 (mean of the run's rise and fall), -3.8%
- PASS timed_path path max rise at ff_capture/D: 0.0216 (limit 0.1) OpenSTA 0.7859 ns, ngspice 0.8033 ns, error -2.16%
- PASS timed_path path max fall at ff_capture/D: 0.0197 (limit 0.1) OpenSTA 0.9208 ns, ngspice 0.9393 ns, error -1.97%
- PASS timed_path path min rise at ff_capture/D: 0.0216 (limit 0.1) OpenSTA 0.7859 ns, ngspice 0.8033 ns, error -2.16%
- PASS timed_path path min fall at ff_capture/D: 0.0197 (limit 0.1) OpenSTA 0.9208 ns, ngspice 0.9393 ns, error -1.97%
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
- plain netlist sky130_fd_sc_hd__dfxtp_1: kit subcircuit, ports in kit order
- plain netlist sky130_fd_sc_hd__a2bb2o_1: kit subcircuit, ports in kit order
- plain netlist sky130_fd_sc_hd__clkbuf_4: kit subcircuit, ports in kit order
- SDC, derates, case values and corner-RC pair written equal the spec's (read back)
- model include runs/pub/models/models_tt.spice (section tt): 3 device subcircuits, every device the netlists name: sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8_hvt, sky130_fd_pr__special_nfet_01v8
- OpenSTA reads eclat_hd_extracted_tt_025C_1v80 (3 cells) with no warning
- Yosys reads eclat_hd_extracted_tt_025C_1v80 (3 cells) with no warning
- OpenSTA reads eclat_hd_plain_tt_025C_1v80 (2 cells) with no warning
- Yosys reads eclat_hd_plain_tt_025C_1v80 (2 cells) with no warning
- Yosys maps small_cells (templates/yosys/small_cells.v) with eclat_hd_extracted_tt_025C_1v80 to library cells only: {"sky130_fd_sc_hd__a2bb2o_1": 1, "sky130_fd_sc_hd__clkbuf_4": 1, "sky130_fd_sc_hd__dfxtp_1": 5}
- OpenSTA reads eclat_hd_extracted_tt_025C_1v80 with the path's Verilog, SPEF, SDC and SDF, no warning
- CRPR common point clk_root/X: found from the built clock paths, equal to the last pin the launch and capture clock paths OpenSTA reports share

## Stage wall and CPU times

CPU: this process and the tools it ran (ngspice, OpenSTA, Magic, Netgen, Yosys), from /proc/self/stat.

- tools: 0.0 s wall, 0.0 s CPU
- read kit Liberty: 0.2 s wall, 0.2 s CPU
- extracted: netlists (extract, LVS): 1.6 s wall, 1.6 s CPU
- plain: netlists (extract, LVS): 0.0 s wall, 0.0 s CPU
- path: build, RC, write Verilog/SPEF/SDC: 0.0 s wall, 0.0 s CPU
- models: cut the model library to the netlists' devices: 0.1 s wall, 0.1 s CPU
- ngspice: every session of the run in one pool (with the step check's): 193.8 s wall, 1544.6 s CPU
- extracted: step check (compare): 0.0 s wall, 0.0 s CPU
- extracted: select, write, gate: 0.0 s wall, 0.0 s CPU
- extracted: OpenSTA and Yosys read the Liberty: 0.1 s wall, 0.1 s CPU
- plain: step check (compare): 0.0 s wall, 0.0 s CPU
- plain: select, write, gate: 0.0 s wall, 0.0 s CPU
- plain: OpenSTA and Yosys read the Liberty: 0.1 s wall, 0.1 s CPU
- Yosys maps a small design with Eclat's Liberty: 0.1 s wall, 0.1 s CPU
- path: SDF: 0.0 s wall, 0.0 s CPU
- path: OpenSTA: 0.6 s wall, 0.5 s CPU
- path: correlate and gate: 0.0 s wall, 0.0 s CPU

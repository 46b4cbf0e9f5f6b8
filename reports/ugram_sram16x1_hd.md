# ugram characterisation of ugram_sram16x1_hd at tt_025C_1v80

This report covers the bit slice ugram_sram16x1_hd with sky130_fd_sc_hd periphery, with the tt section of the models in /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice, Liberty corner tt_025C_1v80, 1.8 V and 25 C. Its results were read from build/char/macro_hd/ugram_sram16x1_hd.json. The report was written by `make lib`.

Simulation: CLK to DOUT[0], OE_B to DOUT[0] and the DOUT[0] capacitance were run on the output deck ugram_output_hd, and the input capacitances on the whole slice netlist.
Simulation: OE_B to DOUT[0] enable: runs settle 68.6 ps per fF.
Simulation: input capacitance is the largest over: CLK at 0 and 1 for ADDR, DIN and WE; the DOUT register holding 0 and 1 for OE_B; the other inputs at a read of address 0 with OE_B low.
Simulation: 739 points in 30 jobs and 65 ngspice runs; 0 points ran again at half the step after 'timestep too small'.

## Timing tables

| pin | related pin | timing type | when | table | grid | added by round (ns) | probes (full / bracket) | largest probe error | misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| DOUT[0] | CLK | rising_edge | - | cell_rise | 7 x 7 | none | 120 / 0 | 7.80 ps (1.2%) | none |
| DOUT[0] | CLK | rising_edge | - | cell_fall | 7 x 7 | none | 120 / 0 | 8.13 ps (1.2%) | none |
| DOUT[0] | CLK | rising_edge | - | rise_transition | 7 x 7 | none | 120 / 0 | 0.07 ps (0.0%) | none |
| DOUT[0] | CLK | rising_edge | - | fall_transition | 7 x 7 | none | 120 / 0 | 0.41 ps (0.3%) | none |
| DOUT[0] | OE_B | three_state_enable | - | cell_rise | 7 x 7 | none | 120 / 0 | 17.29 ps (3.0%) | none |
| DOUT[0] | OE_B | three_state_enable | - | cell_fall | 7 x 7 | none | 120 / 0 | 6.03 ps (1.7%) | none |
| DOUT[0] | OE_B | three_state_enable | - | rise_transition | 7 x 7 | none | 120 / 0 | 17.87 ps (1.8%) | none |
| DOUT[0] | OE_B | three_state_enable | - | fall_transition | 7 x 7 | none | 120 / 0 | 1.35 ps (1.4%) | none |
| DOUT[0] | OE_B | three_state_disable | - | cell_rise | 8 x 7 | 1: 1.075 / none | 13 / 0 | 2.08 ps | none |
| DOUT[0] | OE_B | three_state_disable | - | cell_fall | 8 x 7 | 1: 1.075 / none | 13 / 0 | 1.87 ps | none |
| DOUT[0] | OE_B | three_state_disable | - | rise_transition | 1 | none | not recorded | not recorded | none |
| DOUT[0] | OE_B | three_state_disable | - | fall_transition | 1 | none | not recorded | not recorded | none |

Added points are listed by refinement round as index_1 / index_2 values. A group without `when` beside groups with one holds the slowest of their states. Probes are counted over every round, as measured in full or decided by a bracket test, and the largest probe error is that of the last round. "not recorded" marks a figure that the result file does not hold.

No table of this cell has a listed miss.

## Pin capacitance

| pin | rise (fF) | rise state | fall (fF) | fall state |
| --- | --- | --- | --- | --- |
| CLK | 1.708 | ADDR[0]=0, ADDR[1]=0, ADDR[2]=0, ADDR[3]=0, DIN[0]=0, WE=0, OE_B=0 | 1.708 | ADDR[0]=0, ADDR[1]=0, ADDR[2]=0, ADDR[3]=0, DIN[0]=0, WE=0, OE_B=0 |
| ADDR[0] | 1.091 | CLK=0, ADDR[1]=0, ADDR[2]=0, ADDR[3]=0, DIN[0]=0, WE=0, OE_B=0 | 1.093 | CLK=1, ADDR[1]=0, ADDR[2]=0, ADDR[3]=0, DIN[0]=0, WE=0, OE_B=0 |
| ADDR[1] | 1.091 | CLK=0, ADDR[0]=0, ADDR[2]=0, ADDR[3]=0, DIN[0]=0, WE=0, OE_B=0 | 1.093 | CLK=1, ADDR[0]=0, ADDR[2]=0, ADDR[3]=0, DIN[0]=0, WE=0, OE_B=0 |
| ADDR[2] | 1.091 | CLK=0, ADDR[0]=0, ADDR[1]=0, ADDR[3]=0, DIN[0]=0, WE=0, OE_B=0 | 1.093 | CLK=1, ADDR[0]=0, ADDR[1]=0, ADDR[3]=0, DIN[0]=0, WE=0, OE_B=0 |
| ADDR[3] | 1.091 | CLK=0, ADDR[0]=0, ADDR[1]=0, ADDR[2]=0, DIN[0]=0, WE=0, OE_B=0 | 1.093 | CLK=1, ADDR[0]=0, ADDR[1]=0, ADDR[2]=0, DIN[0]=0, WE=0, OE_B=0 |
| DIN[0] | 1.091 | CLK=0, ADDR[0]=0, ADDR[1]=0, ADDR[2]=0, ADDR[3]=0, WE=0, OE_B=0 | 1.093 | CLK=1, ADDR[0]=0, ADDR[1]=0, ADDR[2]=0, ADDR[3]=0, WE=0, OE_B=0 |
| WE | 1.091 | CLK=0, ADDR[0]=0, ADDR[1]=0, ADDR[2]=0, ADDR[3]=0, DIN[0]=0, OE_B=0 | 1.093 | CLK=1, ADDR[0]=0, ADDR[1]=0, ADDR[2]=0, ADDR[3]=0, DIN[0]=0, OE_B=0 |
| OE_B | 3.189 | ADDR[0]=0, ADDR[1]=0, ADDR[2]=0, ADDR[3]=0, DIN[0]=0, WE=0, dout_q=1 | 3.203 | ADDR[0]=0, ADDR[1]=0, ADDR[2]=0, ADDR[3]=0, DIN[0]=0, WE=0, dout_q=1 |
| DOUT[0] (driver off) | 2.970 | OE_B=1, D=1 | 2.989 | OE_B=1, D=1 |

Each capacitance is the largest over the states that were run, and the state that gave it is named beside it. dout_q is the DOUT register's output, which drives ebufn_2 A.

## Output deck against the slice

CLK to DOUT of the whole slice at a step of 8 ps and of the output deck, at 3 fixed points (1180 s). cell_rise and cell_fall must agree within 1 ps; transitions are reported.

| clock slew | load | figure | slice | output deck | difference | bound | result |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.01 ns | 3.25 fF | cell_rise | 431.75 ps | 431.45 ps | -0.30 ps | 1.0 ps | pass |
| 0.01 ns | 3.25 fF | cell_fall | 419.02 ps | 418.85 ps | -0.17 ps | 1.0 ps | pass |
| 0.01 ns | 3.25 fF | rise_transition | 53.97 ps | 53.75 ps | -0.22 ps | reported | reported |
| 0.01 ns | 3.25 fF | fall_transition | 27.66 ps | 26.76 ps | -0.91 ps | reported | reported |
| 0.1225 ns | 10.7 fF | cell_rise | 535.65 ps | 535.24 ps | -0.41 ps | 1.0 ps | pass |
| 0.1225 ns | 10.7 fF | cell_fall | 487.01 ps | 486.62 ps | -0.39 ps | 1.0 ps | pass |
| 0.1225 ns | 10.7 fF | rise_transition | 134.03 ps | 133.96 ps | -0.07 ps | reported | reported |
| 0.1225 ns | 10.7 fF | fall_transition | 52.21 ps | 51.95 ps | -0.26 ps | reported | reported |
| 1.5 ns | 128 fF | cell_rise | 1634.40 ps | 1634.70 ps | +0.30 ps | 1.0 ps | pass |
| 1.5 ns | 128 fF | cell_fall | 979.95 ps | 980.25 ps | +0.29 ps | 1.0 ps | pass |
| 1.5 ns | 128 fF | rise_transition | 1395.79 ps | 1395.80 ps | +0.01 ps | reported | reported |
| 1.5 ns | 128 fF | fall_transition | 467.77 ps | 467.78 ps | +0.01 ps | reported | reported |

## CLK to DOUT against the cell tables

CLK to DOUT at clock slew 0.1225 ns and load 10.7 fF, against the sum of the cell tables. CLK rises at both edges, so clkbuf_4 A to X is its cell_rise. dfxtp_1 CLK to Q and ebufn_2 A to Z take the edge of DOUT.

| DOUT edge | stage | input slew | load | table | slice |
| --- | --- | --- | --- | --- | --- |
| rise | clkbuf_4 A to X cell_rise | 122.5 ps | 35.5 fF | 181.51 ps | 175.98 ps |
| rise | dfxtp_1 CLK to Q cell_rise | 93.3 ps | 1.34 fF | 203.00 ps | 205.31 ps |
| rise | ebufn_2 A to Z cell_rise | 22.8 ps | 10.7 fF | 151.60 ps | 154.35 ps |
| rise | sum against CLK to DOUT | | | 536.11 ps | 535.65 ps (+0.09%, pass) |
| fall | clkbuf_4 A to X cell_rise | 122.5 ps | 35.5 fF | 181.51 ps | 175.98 ps |
| fall | dfxtp_1 CLK to Q cell_fall | 93.4 ps | 1.33 fF | 182.55 ps | 183.90 ps |
| fall | ebufn_2 A to Z cell_fall | 15.5 ps | 10.7 fF | 126.11 ps | 127.13 ps |
| fall | sum against CLK to DOUT | | | 490.16 ps | 487.01 ps (+0.65%, pass) |

## Pulse widths and period

min_pulse_width and minimum_period of CLK were run on the whole slice at a 20 ps step with DOUT[0] on 3.254 fF. Each run starts with CLK high and every cell at 0, and plays the pattern W1@0, R0@1, W0@2, W1@2, R1@2, R0@1, W1@1, each operation by its address, whose ADDR[1:0] selects the row and ADDR[3:2] the column. A run works only where DOUT holds every value read just before the edge after the one that shows it, and CLK to DOUT at each edge of DOUT stays within 5% or 2 ps of the written rising_edge table at the same clock slew and load. The high pulse was searched with the low phase held at 12 ns and the low pulse with the high phase held at 6 ns (3230 s in all).

### Timing tables

| pin | related pin | timing type | when | table | grid | added by round (ns) | probes (full / bracket) | largest probe error | misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| CLK | CLK | min_pulse_width | - | rise_constraint | 5 | none | 0 / 4 | none measured | none |
| CLK | CLK | min_pulse_width | - | fall_constraint | 5 | none | 0 / 4 | none measured | none |
| CLK | CLK | minimum_period | - | rise_constraint | 5 | none | 0 / 4 | none measured | none |
| CLK | CLK | minimum_period | - | fall_constraint | 5 | none | 0 / 4 | none measured | none |

Added points are listed by refinement round as index_1 / index_2 values. A group without `when` beside groups with one holds the slowest of their states. Probes are counted over every round, as measured in full or decided by a bracket test, and the largest probe error is that of the last round. "not recorded" marks a figure that the result file does not hold.

No table of this cell has a listed miss.

### Bracketing pairs

Each entry gives the passing and the failing end of its bisection in ps. Rows are index_1 (related_pin_transition) and columns index_2 (constrained_pin_transition), both in ns. The table holds the passing end.

#### CLK from CLK, min_pulse_width, rise_constraint

The widest bracket is 10.74 ps.

| index_1 (ns) | passing / failing (ps) | written (ps) |
| --- | --- | --- |
| 0.01 | 3110.4 / 3099.6 | 3110.4 |
| 0.05 | 3110.4 / 3099.6 | 3110.4 |
| 0.15 | 3099.6 / 3088.9 | 3099.6 |
| 0.5 | 3045.9 / 3035.2 | 3045.9 |
| 1.5 | 2884.8 / 2874.0 | 2884.8 |

#### CLK from CLK, min_pulse_width, fall_constraint

The widest bracket is 39.06 ps.

| index_1 (ns) | passing / failing (ps) | written (ps) |
| --- | --- | --- |
| 0.01 | 10242.2 / 10203.1 | 10242.2 |
| 0.05 | 10242.2 / 10203.1 | 10242.2 |
| 0.15 | 10281.2 / 10242.2 | 10281.2 |
| 0.5 | 10320.3 / 10281.2 | 10320.3 |
| 1.5 | 10515.6 / 10476.6 | 10515.6 |

#### CLK from CLK, minimum_period

| index_1 (ns) | period (ps) | largest split | passing / failing (ps) |
| --- | --- | --- | --- |
| 0.01 | 15113.4 | high at minimum | 15113.4 / 15068.3 |
| 0.05 | 15068.3 | high at minimum | 15068.3 / 15023.1 |
| 0.15 | 15057.6 | high at minimum | 15057.6 / 15012.3 |
| 0.5 | 14889.4 | high at minimum | 14889.4 / 14843.3 |
| 1.5 | 14763.3 | high at minimum | 14763.3 / 14714.6 |

The period is searched at three splits: the high phase at its written pulse width, the low phase at its own, and the duty cycle of the two. Each clock is run with a whole period before the measured edge and as a clock that starts again after a long high or low phase. The largest split is written, and a clock at that period works at the other two. Where a clock at the sum of the written widths works, that sum is the period and no search is made. rise_constraint and fall_constraint hold the same period.

### Period at each split

Each column gives the least period in ns at that split of the written widths, with the passing and failing end of its bisection where one was made. Where a clock at the sum of the written widths works, the sum stands for every split.

| clock slew (ns) | high (ns) | low (ns) | high at minimum | low at minimum | duty of minima |
| --- | --- | --- | --- | --- | --- |
| 0.01 | 3.1104 | 10.2422 | 15.1134 (15.1134 / 15.0683) | 13.4880 (13.4880 / 13.4428) | 13.7589 (13.7589 / 13.7137) |
| 0.05 | 3.1104 | 10.2422 | 15.0683 (15.0683 / 15.0231) | 13.4880 (13.4880 / 13.4428) | 13.7137 (13.7137 / 13.6686) |
| 0.15 | 3.0996 | 10.2812 | 15.0576 (15.0576 / 15.0123) | 13.5168 (13.5168 / 13.4715) | 13.7434 (13.7434 / 13.6981) |
| 0.5 | 3.0459 | 10.3203 | 14.8894 (14.8894 / 14.8433) | 13.4585 (13.4585 / 13.4124) | 13.7355 (13.7355 / 13.6893) |
| 1.5 | 2.8848 | 10.5156 | 14.7633 (14.7633 / 14.7146) | 13.4977 (13.4977 / 13.4491) | 13.7411 (13.7411 / 13.6924) |

## Area

The area of 948.2 um2 is the sum of the 31 kit cells of the slice at the SIZE of their LEF macros (326.6 um2) and an estimate for the project's own cells, precharge and write drivers, which have no layout (621.6 um2). Each of their devices is counted as its gate grown by 0.5 um on every side, and the bit-line capacitors, which stand in for a long array, are given no area.

| part | count | area each (um2) | source |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__clkbuf_4 | 1 | 7.5072 | LEF SIZE |
| sky130_fd_sc_hd__clkinv_8 | 1 | 16.2656 | LEF SIZE |
| sky130_fd_sc_hd__dfxtp_1 | 7 | 20.0192 | LEF SIZE |
| sky130_fd_sc_hd__inv_1 | 5 | 3.7536 | LEF SIZE |
| sky130_fd_sc_hd__nor3_1 | 8 | 5.0048 | LEF SIZE |
| sky130_fd_sc_hd__clkbuf_8 | 4 | 13.7632 | LEF SIZE |
| sky130_fd_sc_hd__nand2_1 | 1 | 3.7536 | LEF SIZE |
| sky130_fd_sc_hd__mux2_1 | 3 | 11.2608 | LEF SIZE |
| sky130_fd_sc_hd__ebufn_2 | 1 | 11.2608 | LEF SIZE |
| ugram_sram_cell | 16 | 18.6000 | estimate |
| ugram_precharge | 4 | 27.0000 | estimate |
| ugram_write_driver | 4 | 54.0000 | estimate |

## Unseen-point gate

The gate's report (build/gate/macro_hd.md) follows.


22 points compared, 0 missed. Bounds: setup and hold 5 ps; pulse width, period and three_state_disable 5% or 2 ps; capacitance 5%.

### ugram_sram16x1_hd

| figure | point | table | fresh run | error | bound | result |
| --- | --- | --- | --- | --- | --- | --- |
| rise_capacitance DOUT[0] (driver off) | slew 0.0144 ns | 2.97 fF | 2.97 fF | 0.00 fF | 0.15 fF | pass |
| fall_capacitance DOUT[0] (driver off) | slew 0.0144 ns | 2.99 fF | 2.99 fF | 0.00 fF | 0.15 fF | pass |
| rise_capacitance DOUT[0] (driver off) | slew 0.0762 ns | 2.97 fF | 2.96 fF | 0.01 fF | 0.15 fF | pass |
| fall_capacitance DOUT[0] (driver off) | slew 0.0762 ns | 2.99 fF | 2.99 fF | 0.00 fF | 0.15 fF | pass |
| rise_capacitance DOUT[0] (driver off) | slew 0.4051 ns | 2.97 fF | 2.97 fF | 0.00 fF | 0.15 fF | pass |
| fall_capacitance DOUT[0] (driver off) | slew 0.4051 ns | 2.99 fF | 3.00 fF | 0.01 fF | 0.15 fF | pass |
| rise_capacitance DOUT[0] (driver off) | slew 0.9338 ns | 2.97 fF | 2.98 fF | 0.01 fF | 0.15 fF | pass |
| fall_capacitance DOUT[0] (driver off) | slew 0.9338 ns | 2.99 fF | 3.02 fF | 0.03 fF | 0.15 fF | pass |
| three_state_disable cell_rise | slew 0.0144 ns, load 77.86 fF | 31.18 ps | 31.16 ps | 0.01 ps | 2.00 ps | pass |
| three_state_disable cell_rise | slew 0.0762 ns, load 14.66 fF | 48.81 ps | 50.12 ps | 1.31 ps | 2.51 ps | pass |
| three_state_disable cell_rise | slew 0.4051 ns, load 4.64 fF | 72.25 ps | 75.07 ps | 2.83 ps | 3.75 ps | pass |
| three_state_disable cell_rise | slew 0.9338 ns, load 3.51 fF | 72.95 ps | 74.02 ps | 1.07 ps | 3.70 ps | pass |
| three_state_disable cell_fall | slew 0.0144 ns, load 77.86 fF | 34.69 ps | 34.51 ps | 0.18 ps | 2.00 ps | pass |
| three_state_disable cell_fall | slew 0.0762 ns, load 14.66 fF | 25.45 ps | 25.26 ps | 0.19 ps | 2.00 ps | pass |
| three_state_disable cell_fall | slew 0.4051 ns, load 4.64 fF | -8.79 ps | -8.96 ps | 0.17 ps | 2.00 ps | pass |
| three_state_disable cell_fall | slew 0.9338 ns, load 3.51 fF | -56.75 ps | -56.74 ps | 0.01 ps | 2.84 ps | pass |

The rows of ugram_sram16x1_hd ran on the output deck ugram_output_hd: 16 transients in 16 ngspice runs, 72 s on 6 workers, 0 points again at half the step.

### ugram_sram16x1_hd pulse widths and period

| figure | clock slew | table | floor | safe side | run | other side | run | result |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| min_pulse_width rise_constraint | 0.0233 ns | 3.1104 ns | 0.0389 ns | 3.2659 ns | works | 2.9548 ns | fails: operations 3 read wrong; clock_to_dout_4 14645.4 ps against 436.2 ps | pass |
| min_pulse_width rise_constraint | 0.8333 ns | 2.9922 ns | 1.3889 ns | 3.1418 ns | works | 2.8426 ns | fails: operations 3 read wrong; clock_to_dout_4 13858.1 ps against 593.3 ps | pass |
| min_pulse_width fall_constraint | 0.0233 ns | 10.2422 ns | 0.0389 ns | 10.7543 ns | works | 9.7301 ns | fails: operations 1, 5 read wrong; clock_to_dout_2 15420.6 ps against 423.6 ps; clock_to_dout_6 15420.6 ps against 423.6 ps; clock_to_dout_7 -9.4 ps against 436.2 ps | pass |
| min_pulse_width fall_constraint | 0.8333 ns | 10.3854 ns | 1.3889 ns | 10.9047 ns | works | 9.8661 ns | fails: operations 1, 5 read wrong; clock_to_dout_2 14881.7 ps against 580.7 ps; clock_to_dout_6 14881.7 ps against 580.7 ps; clock_to_dout_7 -684.4 ps against 593.3 ps | pass |
| minimum_period | 0.0233 ns | 15.0984 ns | 13.3525 ns | 15.8533 ns | works | 14.3434 ns | fails: operations 3 read wrong; clock_to_dout_4 14034.0 ps against 436.2 ps | pass |
| minimum_period | 0.8333 ns | 14.8474 ns | 13.3776 ns | 15.5898 ns | works | 14.1050 ns | fails: operations 3 read wrong; clock_to_dout_4 13120.6 ps against 593.3 ps | pass |

The pulse-width and period rows of ugram_sram16x1_hd ran on the whole slice at a 20 ps step over the pattern W1@0, R0@1, W0@2, W1@2, R1@2, R0@1, W1@1: 20 transients in 6 ngspice runs, 353 s on 6 workers, 0 points again at half the step. Each value is run 5% or 2 ps on its safe side, where the pattern must work, and as far on the other side, where it must not; where the floor (the clock's full ramp, or for the period the sum of the written widths) lies within the bound, only the safe side is run.

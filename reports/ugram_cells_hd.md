# ugram characterisation of sky130_fd_sc_hd at tt_025C_1v80

This report covers the characterisation of sky130_fd_sc_hd__mux2_1, sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__ebufn_2, sky130_fd_sc_hd__nor3_1, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__clkbuf_4, sky130_fd_sc_hd__clkbuf_8 and sky130_fd_sc_hd__clkinv_8 with the tt section of the models in /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice, Liberty corner tt_025C_1v80, 1.8 V and 25 C. The cells were simulated in ngspice from the kit netlist /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice, and their results were read from build/char/hd. The report was written by `make lib`.

## sky130_fd_sc_hd__mux2_1

Simulation: A0 to X: runs settle 60.2 ps per fF of load, from a run at 173.0 fF.
Simulation: A1 to X: runs settle 60.2 ps per fF of load, from a run at 173.0 fF.
Simulation: S to X: runs settle 62.6 ps per fF of load, from a run at 173.0 fF.
Simulation: 1549 points in 45 jobs and 82 ngspice runs; 0 points ran again at half the step after 'timestep too small'.

### Timing tables

| pin | related pin | timing type | when | table | grid | added by round (ns) | probes (full / bracket) | largest probe error | misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| X | A0 | combinational | !A1&!S | cell_rise | 7 x 7 | none | 120 / 0 | 7.71 ps (3.9%) | none |
| X | A0 | combinational | !A1&!S | cell_fall | 7 x 7 | none | 120 / 0 | 13.48 ps (2.2%) | none |
| X | A0 | combinational | !A1&!S | rise_transition | 7 x 7 | none | 120 / 0 | 1.98 ps (2.2%) | none |
| X | A0 | combinational | !A1&!S | fall_transition | 7 x 7 | none | 120 / 0 | 3.79 ps (3.1%) | none |
| X | A0 | combinational | A1&!S | cell_rise | 7 x 7 | none | 120 / 0 | 8.18 ps (4.1%) | none |
| X | A0 | combinational | A1&!S | cell_fall | 7 x 7 | none | 120 / 0 | 12.92 ps (2.1%) | none |
| X | A0 | combinational | A1&!S | rise_transition | 7 x 7 | none | 120 / 0 | 3.06 ps (2.5%) | none |
| X | A0 | combinational | A1&!S | fall_transition | 7 x 7 | none | 120 / 0 | 2.05 ps (2.6%) | none |
| X | A0 | combinational | slowest | cell_rise | 7 x 7 | none | 120 / 0 | 7.71 ps (3.9%) | none |
| X | A0 | combinational | slowest | cell_fall | 7 x 7 | none | 120 / 0 | 12.92 ps (2.1%) | none |
| X | A0 | combinational | slowest | rise_transition | 7 x 7 | none | 120 / 0 | 4.87 ps (4.9%) | none |
| X | A0 | combinational | slowest | fall_transition | 7 x 7 | none | 120 / 0 | 2.05 ps (2.6%) | none |
| X | A1 | combinational | !A0&S | cell_rise | 7 x 7 | none | 120 / 0 | 7.71 ps (3.9%) | none |
| X | A1 | combinational | !A0&S | cell_fall | 7 x 7 | none | 120 / 0 | 13.48 ps (2.2%) | none |
| X | A1 | combinational | !A0&S | rise_transition | 7 x 7 | none | 120 / 0 | 1.98 ps (2.0%) | none |
| X | A1 | combinational | !A0&S | fall_transition | 7 x 7 | none | 120 / 0 | 3.79 ps (3.1%) | none |
| X | A1 | combinational | A0&S | cell_rise | 7 x 7 | none | 120 / 0 | 8.18 ps (4.1%) | none |
| X | A1 | combinational | A0&S | cell_fall | 7 x 7 | none | 120 / 0 | 12.92 ps (2.1%) | none |
| X | A1 | combinational | A0&S | rise_transition | 7 x 7 | none | 120 / 0 | 3.07 ps (2.4%) | none |
| X | A1 | combinational | A0&S | fall_transition | 7 x 7 | none | 120 / 0 | 2.05 ps (2.6%) | none |
| X | A1 | combinational | slowest | cell_rise | 7 x 7 | none | 120 / 0 | 7.71 ps (3.9%) | none |
| X | A1 | combinational | slowest | cell_fall | 7 x 7 | none | 120 / 0 | 12.92 ps (2.1%) | none |
| X | A1 | combinational | slowest | rise_transition | 7 x 7 | none | 120 / 0 | 4.87 ps (4.9%) | none |
| X | A1 | combinational | slowest | fall_transition | 7 x 7 | none | 120 / 0 | 2.05 ps (2.6%) | none |
| X | S | combinational | !A0&A1 | cell_rise | 7 x 7 | none | 120 / 0 | 7.58 ps (3.9%) | none |
| X | S | combinational | !A0&A1 | cell_fall | 7 x 7 | none | 120 / 0 | 9.90 ps (1.6%) | none |
| X | S | combinational | !A0&A1 | rise_transition | 7 x 7 | none | 120 / 0 | 1.77 ps (2.0%) | none |
| X | S | combinational | !A0&A1 | fall_transition | 7 x 7 | none | 120 / 0 | 2.71 ps (1.1%) | none |
| X | S | combinational | A0&!A1 | cell_rise | 7 x 7 | none | 120 / 0 | 5.49 ps (1.4%) | none |
| X | S | combinational | A0&!A1 | cell_fall | 7 x 7 | none | 120 / 0 | 5.59 ps (1.9%) | none |
| X | S | combinational | A0&!A1 | rise_transition | 7 x 7 | none | 120 / 0 | 0.32 ps (0.4%) | none |
| X | S | combinational | A0&!A1 | fall_transition | 7 x 7 | none | 120 / 0 | 1.66 ps (0.9%) | none |
| X | S | combinational | slowest | cell_rise | 7 x 7 | none | 120 / 0 | 5.49 ps (1.4%) | none |
| X | S | combinational | slowest | cell_fall | 7 x 7 | none | 120 / 0 | 9.90 ps (1.6%) | none |
| X | S | combinational | slowest | rise_transition | 7 x 7 | none | 120 / 0 | 0.32 ps (0.4%) | none |
| X | S | combinational | slowest | fall_transition | 7 x 7 | none | 120 / 0 | 2.71 ps (1.1%) | none |

Added points are listed by refinement round as index_1 / index_2 values. A group without `when` beside groups with one holds the slowest of their states. Probes are counted over every round, as measured in full or decided by a bracket test, and the largest probe error is that of the last round. "not recorded" marks a figure that the result file does not hold.

No table of this cell has a listed miss.

### Pin capacitance

| pin | rise (fF) | rise state | fall (fF) | fall state |
| --- | --- | --- | --- | --- |
| A0 | 1.093 | A1=0, S=0 | 1.091 | A1=1, S=0 |
| A1 | 1.093 | A0=0, S=1 | 1.091 | A0=1, S=1 |
| S | 2.148 | A0=0, A1=1 | 2.127 | A0=0, A1=1 |

Each capacitance is the largest over the states of the other inputs, and the state that gave it is named beside it.

### Comparison with the kit

| pin | related pin | timing type | when | sense | table | class | points | median | largest |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| X | A0 | combinational | !A1&!S | positive_unate | cell_rise | delay | 49 | -9.9% | -24.8% |
| X | A0 | combinational | !A1&!S | positive_unate | cell_fall | delay | 49 | -24.8% | -41.0% |
| X | A0 | combinational | !A1&!S | positive_unate | rise_transition | slew | 49 | +10.1% | -37.2% |
| X | A0 | combinational | !A1&!S | positive_unate | fall_transition | slew | 49 | -9.9% | -37.3% |
| X | A0 | combinational | A1&!S | positive_unate | cell_rise | delay | 49 | -9.5% | -28.7% |
| X | A0 | combinational | A1&!S | positive_unate | cell_fall | delay | 49 | -18.2% | -28.6% |
| X | A0 | combinational | A1&!S | positive_unate | rise_transition | slew | 49 | +10.7% | -28.7% |
| X | A0 | combinational | A1&!S | positive_unate | fall_transition | slew | 49 | -17.2% | -34.0% |
| X | A0 | combinational | slowest | positive_unate | cell_rise | delay | 49 | -9.5% | -24.8% |
| X | A0 | combinational | slowest | positive_unate | cell_fall | delay | 49 | -18.2% | -28.6% |
| X | A0 | combinational | slowest | positive_unate | rise_transition | slew | 49 | +10.7% | -37.2% |
| X | A0 | combinational | slowest | positive_unate | fall_transition | slew | 49 | -17.2% | -34.0% |
| X | A1 | combinational | !A0&S | positive_unate | cell_rise | delay | 49 | -11.1% | -27.2% |
| X | A1 | combinational | !A0&S | positive_unate | cell_fall | delay | 49 | -26.0% | -43.8% |
| X | A1 | combinational | !A0&S | positive_unate | rise_transition | slew | 49 | +9.5% | -37.9% |
| X | A1 | combinational | !A0&S | positive_unate | fall_transition | slew | 49 | -10.3% | -37.9% |
| X | A1 | combinational | A0&S | positive_unate | cell_rise | delay | 49 | -10.5% | -30.1% |
| X | A1 | combinational | A0&S | positive_unate | cell_fall | delay | 49 | -20.2% | -32.0% |
| X | A1 | combinational | A0&S | positive_unate | rise_transition | slew | 49 | +10.1% | -30.0% |
| X | A1 | combinational | A0&S | positive_unate | fall_transition | slew | 49 | -17.8% | -35.1% |
| X | A1 | combinational | slowest | positive_unate | cell_rise | delay | 49 | -10.5% | -27.2% |
| X | A1 | combinational | slowest | positive_unate | cell_fall | delay | 49 | -20.2% | -32.0% |
| X | A1 | combinational | slowest | positive_unate | rise_transition | slew | 49 | +10.1% | -37.9% |
| X | A1 | combinational | slowest | positive_unate | fall_transition | slew | 49 | -17.8% | -35.1% |
| X | S | combinational | !A0&A1 | positive_unate | cell_rise | delay | 49 | -11.7% | -30.9% |
| X | S | combinational | !A0&A1 | positive_unate | cell_fall | delay | 49 | -21.1% | -33.8% |
| X | S | combinational | !A0&A1 | positive_unate | rise_transition | slew | 49 | +11.3% | -30.7% |
| X | S | combinational | !A0&A1 | positive_unate | fall_transition | slew | 49 | -18.6% | -34.8% |
| X | S | combinational | A0&!A1 | negative_unate | cell_rise | delay | 49 | -14.5% | -32.2% |
| X | S | combinational | A0&!A1 | negative_unate | cell_fall | delay | 49 | -26.4% | -45.3% |
| X | S | combinational | A0&!A1 | negative_unate | rise_transition | slew | 49 | +11.7% | -30.1% |
| X | S | combinational | A0&!A1 | negative_unate | fall_transition | slew | 49 | -22.5% | -34.8% |
| A0 | - | - | - | - | rise_capacitance | capacitance | 1 | -32.1% | -32.1% |
| A0 | - | - | - | - | fall_capacitance | capacitance | 1 | -27.5% | -27.5% |
| A1 | - | - | - | - | rise_capacitance | capacitance | 1 | -44.3% | -44.3% |
| A1 | - | - | - | - | fall_capacitance | capacitance | 1 | -39.6% | -39.6% |
| S | - | - | - | - | rise_capacitance | capacitance | 1 | -39.0% | -39.0% |
| S | - | - | - | - | fall_capacitance | capacitance | 1 | -35.3% | -35.3% |

Not compared:

- X from S combinational slowest cell_rise (the kit has no timing group of that arc and sense)
- X from S combinational slowest cell_fall (the kit has no timing group of that arc and sense)
- X from S combinational slowest rise_transition (the kit has no timing group of that arc and sense)
- X from S combinational slowest fall_transition (the kit has no timing group of that arc and sense)

## sky130_fd_sc_hd__dfxtp_1

Simulation: 8142 points in 383 jobs and 752 ngspice runs; 12 points ran again at half the step after 'timestep too small'.

### Timing tables

| pin | related pin | timing type | when | table | grid | added by round (ns) | probes (full / bracket) | largest probe error | misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| CLK | CLK | min_pulse_width | - | rise_constraint | 7 | none | 6 / 0 | 0.97 ps | none |
| CLK | CLK | min_pulse_width | - | fall_constraint | 7 | none | 6 / 0 | 3.12 ps | none |
| CLK | CLK | minimum_period | - | rise_constraint | 7 | none | 0 / 6 | none measured | none |
| CLK | CLK | minimum_period | - | fall_constraint | 7 | none | 0 / 6 | none measured | none |
| D | CLK | setup_rising | - | rise_constraint | 9 x 9 | 1: 0.325, 1 / 0.325, 1; 2: 0.1, 0.75 / 0.75; 3: none / 0.625 | 0 / 567 | none measured | none |
| D | CLK | setup_rising | - | fall_constraint | 9 x 9 | 1: 0.325, 1 / 0.325, 1; 2: 0.1, 0.75 / 0.75; 3: none / 0.625 | 0 / 567 | none measured | none |
| D | CLK | hold_rising | - | rise_constraint | 8 x 9 | 1: 0.325, 1 / 0.325, 1; 2: 0.75 / 0.2375, 0.75 | 0 / 359 | none measured | none |
| D | CLK | hold_rising | - | fall_constraint | 8 x 9 | 1: 0.325, 1 / 0.325, 1; 2: 0.75 / 0.2375, 0.75 | 0 / 359 | none measured | none |
| Q | CLK | rising_edge | - | cell_rise | 7 x 7 | none | 120 / 0 | 5.45 ps (1.9%) | none |
| Q | CLK | rising_edge | - | cell_fall | 7 x 7 | none | 120 / 0 | 5.97 ps (2.2%) | none |
| Q | CLK | rising_edge | - | rise_transition | 7 x 7 | none | 120 / 0 | 0.17 ps (0.4%) | none |
| Q | CLK | rising_edge | - | fall_transition | 7 x 7 | none | 120 / 0 | 0.41 ps (0.7%) | none |

Added points are listed by refinement round as index_1 / index_2 values. A group without `when` beside groups with one holds the slowest of their states. Probes are counted over every round, as measured in full or decided by a bracket test, and the largest probe error is that of the last round. "not recorded" marks a figure that the result file does not hold.

No table of this cell has a listed miss.

### Bracketing pairs

Each entry gives the passing and the failing end of its bisection in ps. Rows are index_1 (related_pin_transition) and columns index_2 (constrained_pin_transition), both in ns. The table holds the passing end.

#### CLK from CLK, min_pulse_width, rise_constraint

The widest bracket is 0.49 ps.

| index_1 (ns) | passing / failing (ps) | written (ps) |
| --- | --- | --- |
| 0.01 | 98.2 / 97.7 | 98.2 |
| 0.05 | 98.2 / 97.7 | 98.2 |
| 0.06039 | 99.2 / 98.7 | 100.6 (ramp) |
| 0.09368 | 106.9 / 106.4 | 156.1 (ramp) |
| 0.15 | 121.6 / 121.1 | 250.0 (ramp) |
| 0.5 | 175.8 / 175.3 | 833.3 (ramp) |
| 1.5 | 192.4 / 191.9 | 2500.0 (ramp) |

Entries marked (ramp) hold the clock's full ramp at that slew, which is longer than the functional minimum. The slews where the two meet (0.06039, 0.09368 ns) were added to the index.

#### CLK from CLK, min_pulse_width, fall_constraint

The widest bracket is 1.95 ps.

| index_1 (ns) | passing / failing (ps) | written (ps) |
| --- | --- | --- |
| 0.01 | 126.5 / 126.0 | 126.5 |
| 0.05 | 131.8 / 131.3 | 131.8 |
| 0.06039 | 135.2 / 134.8 | 135.2 |
| 0.09368 | 153.3 / 152.8 | 156.1 (ramp) |
| 0.15 | 187.5 / 187.0 | 250.0 (ramp) |
| 0.5 | 348.6 / 347.6 | 833.3 (ramp) |
| 1.5 | 657.1 / 655.1 | 2500.0 (ramp) |

Entries marked (ramp) hold the clock's full ramp at that slew, which is longer than the functional minimum. The slews where the two meet (0.06039, 0.09368 ns) were added to the index.

#### D from CLK, setup_rising, rise_constraint

The widest bracket is 0.37 ps.

| index_1 (ns) | 0.01 | 0.05 | 0.15 | 0.325 | 0.5 | 0.625 | 0.75 | 1 | 1.5 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.01 | 31.7 / 31.4 | 45.3 / 44.9 | 70.9 / 70.6 | 96.9 / 96.6 | 111.6 / 111.2 | 118.2 / 117.9 | 123.0 / 122.7 | 131.2 / 130.9 | 134.6 / 134.3 |
| 0.05 | 22.2 / 21.9 | 36.1 / 35.8 | 59.9 / 59.6 | 84.3 / 84.0 | 98.8 / 98.4 | 105.6 / 105.3 | 110.0 / 109.7 | 116.9 / 116.6 | 120.0 / 119.6 |
| 0.1 | 16.7 / 16.4 | 30.1 / 29.8 | 53.4 / 53.1 | 76.3 / 76.0 | 90.2 / 89.9 | 96.5 / 96.2 | 100.9 / 100.5 | 105.5 / 105.2 | 107.7 / 107.4 |
| 0.15 | 13.1 / 12.7 | 26.6 / 26.2 | 49.3 / 49.0 | 71.5 / 71.1 | 84.8 / 84.5 | 90.9 / 90.6 | 95.2 / 94.8 | 99.2 / 98.9 | 99.9 / 99.5 |
| 0.325 | 8.2 / 7.9 | 21.1 / 20.7 | 42.7 / 42.4 | 63.7 / 63.4 | 76.3 / 76.0 | 82.3 / 82.0 | 86.4 / 86.1 | 90.4 / 90.1 | 88.8 / 88.5 |
| 0.5 | 8.3 / 7.9 | 21.1 / 20.8 | 42.4 / 42.0 | 62.5 / 62.2 | 74.6 / 74.2 | 80.4 / 80.1 | 84.3 / 84.0 | 88.4 / 88.1 | 85.9 / 85.6 |
| 0.75 | 13.2 / 12.8 | 25.6 / 25.3 | 46.5 / 46.2 | 66.4 / 66.1 | 77.7 / 77.4 | 83.4 / 83.0 | 87.1 / 86.8 | 90.9 / 90.6 | 88.3 / 88.0 |
| 1 | 21.1 / 20.8 | 33.3 / 33.0 | 53.8 / 53.5 | 73.4 / 73.1 | 84.6 / 84.3 | 89.9 / 89.6 | 93.4 / 93.1 | 97.1 / 96.8 | 94.4 / 94.0 |
| 1.5 | 42.7 / 42.4 | 54.8 / 54.4 | 74.6 / 74.2 | 94.0 / 93.7 | 104.6 / 104.2 | 109.8 / 109.5 | 113.1 / 112.7 | 116.5 / 116.2 | 113.4 / 113.0 |

#### D from CLK, setup_rising, fall_constraint

The widest bracket is 0.37 ps.

| index_1 (ns) | 0.01 | 0.05 | 0.15 | 0.325 | 0.5 | 0.625 | 0.75 | 1 | 1.5 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.01 | 80.4 / 80.1 | 97.7 / 97.3 | 144.5 / 144.2 | 220.2 / 219.9 | 284.1 / 283.7 | 326.0 / 325.7 | 361.1 / 360.8 | 428.8 / 428.5 | 544.8 / 544.4 |
| 0.05 | 66.2 / 65.8 | 83.4 / 83.0 | 130.2 / 129.9 | 206.5 / 206.2 | 269.0 / 268.7 | 309.2 / 308.9 | 346.2 / 345.9 | 414.0 / 413.7 | 530.2 / 529.8 |
| 0.1 | 54.2 / 53.9 | 71.1 / 70.7 | 118.2 / 117.9 | 194.2 / 193.9 | 257.0 / 256.7 | 296.6 / 296.3 | 333.7 / 333.4 | 401.4 / 401.1 | 518.2 / 517.9 |
| 0.15 | 45.3 / 44.9 | 62.5 / 62.1 | 109.4 / 109.0 | 185.0 / 184.7 | 248.2 / 247.8 | 287.7 / 287.4 | 324.7 / 324.4 | 392.5 / 392.2 | 510.0 / 509.6 |
| 0.325 | 25.3 / 25.0 | 42.6 / 42.2 | 89.4 / 89.1 | 164.1 / 163.8 | 226.9 / 226.6 | 267.0 / 266.7 | 303.9 / 303.6 | 372.0 / 371.7 | 490.9 / 490.6 |
| 0.5 | 13.4 / 13.1 | 31.4 / 31.0 | 78.2 / 77.9 | 152.0 / 151.7 | 214.5 / 214.1 | 254.2 / 253.9 | 291.5 / 291.1 | 359.7 / 359.4 | 479.2 / 478.9 |
| 0.75 | 4.1 / 3.7 | 22.1 / 21.8 | 69.2 / 68.9 | 142.1 / 141.8 | 204.5 / 204.2 | 244.2 / 243.9 | 281.4 / 281.1 | 349.6 / 349.2 | 469.6 / 469.3 |
| 1 | 0.3 / -0.0 | 18.4 / 18.1 | 65.1 / 64.8 | 137.9 / 137.6 | 200.1 / 199.8 | 239.6 / 239.3 | 276.6 / 276.3 | 345.1 / 344.7 | 465.0 / 464.7 |
| 1.5 | 2.8 / 2.4 | 21.1 / 20.8 | 67.6 / 67.3 | 139.8 / 139.5 | 201.3 / 200.9 | 240.9 / 240.6 | 278.0 / 277.7 | 346.0 / 345.7 | 466.4 / 466.1 |

#### D from CLK, hold_rising, rise_constraint

The widest bracket is 0.37 ps.

| index_1 (ns) | 0.01 | 0.05 | 0.15 | 0.2375 | 0.325 | 0.5 | 0.75 | 1 | 1.5 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.01 | -19.3 / -19.7 | -33.6 / -33.9 | -57.0 / -57.4 | -69.7 / -70.0 | -78.7 / -79.0 | -90.3 / -90.7 | -98.3 / -98.6 | -100.1 / -100.4 | -92.9 / -93.3 |
| 0.05 | -11.6 / -12.0 | -25.1 / -25.5 | -47.5 / -47.9 | -59.4 / -59.7 | -68.1 / -68.4 | -79.3 / -79.7 | -87.0 / -87.3 | -88.9 / -89.2 | -82.3 / -82.6 |
| 0.15 | -5.0 / -5.4 | -17.8 / -18.2 | -38.3 / -38.7 | -49.8 / -50.1 | -58.2 / -58.5 | -68.7 / -69.1 | -76.2 / -76.6 | -78.1 / -78.4 | -71.3 / -71.7 |
| 0.325 | -2.1 / -2.4 | -14.7 / -15.0 | -34.9 / -35.2 | -45.4 / -45.7 | -53.4 / -53.7 | -63.7 / -64.0 | -70.9 / -71.2 | -72.5 / -72.8 | -66.3 / -66.6 |
| 0.5 | -3.5 / -3.9 | -16.0 / -16.4 | -35.8 / -36.1 | -46.5 / -46.8 | -54.1 / -54.4 | -64.3 / -64.7 | -71.2 / -71.5 | -73.1 / -73.4 | -66.9 / -67.3 |
| 0.75 | -10.1 / -10.5 | -21.9 / -22.3 | -41.8 / -42.1 | -52.4 / -52.7 | -59.8 / -60.1 | -69.9 / -70.2 | -76.8 / -77.1 | -78.6 / -78.9 | -72.7 / -73.0 |
| 1 | -19.3 / -19.6 | -31.0 / -31.3 | -50.9 / -51.2 | -61.4 / -61.7 | -68.7 / -69.0 | -78.6 / -78.9 | -85.4 / -85.7 | -87.2 / -87.5 | -81.7 / -82.0 |
| 1.5 | -43.1 / -43.5 | -54.8 / -55.2 | -74.2 / -74.6 | -84.7 / -85.0 | -92.0 / -92.3 | -101.7 / -102.1 | -108.4 / -108.7 | -110.0 / -110.3 | -104.6 / -105.0 |

#### D from CLK, hold_rising, fall_constraint

The widest bracket is 0.37 ps.

| index_1 (ns) | 0.01 | 0.05 | 0.15 | 0.2375 | 0.325 | 0.5 | 0.75 | 1 | 1.5 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0.01 | -47.1 / -47.5 | -64.7 / -65.1 | -111.6 / -111.9 | -150.1 / -150.4 | -183.6 / -183.9 | -241.9 / -242.3 | -311.9 / -312.2 | -373.0 / -373.4 | -478.5 / -478.9 |
| 0.05 | -34.7 / -35.0 | -51.9 / -52.2 | -98.8 / -99.1 | -137.5 / -137.8 | -171.2 / -171.5 | -229.9 / -230.2 | -301.0 / -301.3 | -362.8 / -363.1 | -470.1 / -470.5 |
| 0.15 | -13.8 / -14.2 | -31.0 / -31.4 | -77.9 / -78.2 | -116.0 / -116.3 | -149.8 / -150.1 | -208.6 / -209.0 | -280.7 / -281.0 | -344.0 / -344.3 | -454.3 / -454.7 |
| 0.325 | 6.7 / 6.4 | -11.0 / -11.3 | -58.1 / -58.4 | -95.5 / -95.8 | -129.2 / -129.5 | -187.6 / -187.9 | -260.1 / -260.4 | -323.9 / -324.2 | -436.1 / -436.4 |
| 0.5 | 19.2 / 18.8 | 0.9 / 0.5 | -46.4 / -46.8 | -83.6 / -83.9 | -117.1 / -117.4 | -175.3 / -175.7 | -247.8 / -248.1 | -312.2 / -312.5 | -424.7 / -425.0 |
| 0.75 | 28.4 / 28.1 | 10.0 / 9.7 | -37.3 / -37.6 | -74.1 / -74.5 | -107.5 / -107.8 | -165.7 / -166.0 | -238.2 / -238.5 | -302.5 / -302.8 | -416.0 / -416.3 |
| 1 | 32.1 / 31.7 | 13.6 / 13.3 | -33.3 / -33.6 | -70.3 / -70.6 | -103.6 / -103.9 | -161.8 / -162.1 | -234.2 / -234.5 | -298.5 / -298.8 | -412.4 / -412.7 |
| 1.5 | 28.7 / 28.3 | 10.7 / 10.4 | -35.8 / -36.1 | -72.0 / -72.3 | -105.1 / -105.4 | -163.2 / -163.6 | -235.7 / -236.0 | -300.1 / -300.4 | -414.4 / -414.8 |

#### CLK from CLK, minimum_period

| index_1 (ns) | period (ps) | largest split | passing / failing (ps) |
| --- | --- | --- | --- |
| 0.01 | 229.1 | high at minimum | 229.1 / 228.2 |
| 0.05 | 230.0 | every split | works at the sum |
| 0.06039 | 235.9 | every split | works at the sum |
| 0.09368 | 312.3 | every split | works at the sum |
| 0.15 | 500.0 | every split | works at the sum |
| 0.5 | 1666.7 | every split | works at the sum |
| 1.5 | 5000.0 | every split | works at the sum |

The period is searched at three splits: the high phase at its written pulse width, the low phase at its own, and the duty cycle of the two. Each clock is run with a whole period before the measured edge and as a clock that starts again after a long high or low phase. The largest split is written, and a clock at that period works at the other two. Where a clock at the sum of the written widths works, that sum is the period and no search is made. rise_constraint and fall_constraint hold the same period.

### Pin capacitance

| pin | rise (fF) | rise state | fall (fF) | fall state |
| --- | --- | --- | --- | --- |
| CLK | 1.339 | D=1 | 1.330 | D=1 |
| D | 1.091 | CLK=0 | 1.090 | CLK=0 |

Each capacitance is the largest over the states of the other inputs, and the state that gave it is named beside it.

### Comparison with the kit

| pin | related pin | timing type | when | sense | table | class | points | median | largest |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| CLK | CLK | min_pulse_width | - | - | rise_constraint | pulse width | 3 | +0.0 ps | -70.5 ps |
| CLK | CLK | min_pulse_width | - | - | fall_constraint | pulse width | 3 | +0.0 ps | -81.8 ps |
| D | CLK | setup_rising | - | - | rise_constraint | setup | 9 | -9.2 ps | -108.8 ps |
| D | CLK | setup_rising | - | - | fall_constraint | setup | 9 | +14.7 ps | +99.5 ps |
| D | CLK | hold_rising | - | - | rise_constraint | hold | 9 | -4.1 ps | -101.0 ps |
| D | CLK | hold_rising | - | - | fall_constraint | hold | 9 | -34.5 ps | -112.3 ps |
| Q | CLK | rising_edge | - | non_unate | cell_rise | delay | 49 | -28.4% | -45.2% |
| Q | CLK | rising_edge | - | non_unate | cell_fall | delay | 49 | -37.9% | -49.5% |
| Q | CLK | rising_edge | - | non_unate | rise_transition | slew | 49 | +5.1% | -37.5% |
| Q | CLK | rising_edge | - | non_unate | fall_transition | slew | 49 | -15.2% | -36.7% |
| CLK | - | - | - | - | rise_capacitance | capacitance | 1 | -28.6% | -28.6% |
| CLK | - | - | - | - | fall_capacitance | capacitance | 1 | -22.3% | -22.3% |
| D | - | - | - | - | rise_capacitance | capacitance | 1 | -34.8% | -34.8% |
| D | - | - | - | - | fall_capacitance | capacitance | 1 | -35.2% | -35.2% |

Not compared:

- CLK from CLK minimum_period - rise_constraint (the kit has no timing group of that arc and sense)
- CLK from CLK minimum_period - fall_constraint (the kit has no timing group of that arc and sense)

## sky130_fd_sc_hd__ebufn_2

Simulation: TE_B to Z enable: runs settle 68.6 ps per fF.
Simulation: 772 points in 24 jobs and 44 ngspice runs; 0 points ran again at half the step after 'timestep too small'.

### Timing tables

| pin | related pin | timing type | when | table | grid | added by round (ns) | probes (full / bracket) | largest probe error | misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Z | A | combinational | - | cell_rise | 7 x 7 | none | 120 / 0 | 6.01 ps (2.9%) | none |
| Z | A | combinational | - | cell_fall | 7 x 7 | none | 120 / 0 | 9.59 ps (2.0%) | none |
| Z | A | combinational | - | rise_transition | 7 x 7 | none | 120 / 0 | 1.04 ps (0.9%) | none |
| Z | A | combinational | - | fall_transition | 7 x 7 | none | 120 / 0 | 2.05 ps (3.1%) | none |
| Z | TE_B | three_state_enable | - | cell_rise | 7 x 7 | none | 120 / 0 | 17.11 ps (3.0%) | none |
| Z | TE_B | three_state_enable | - | cell_fall | 7 x 7 | none | 120 / 0 | 6.12 ps (1.7%) | none |
| Z | TE_B | three_state_enable | - | rise_transition | 7 x 7 | none | 120 / 0 | 17.70 ps (1.8%) | none |
| Z | TE_B | three_state_enable | - | fall_transition | 7 x 7 | none | 120 / 0 | 1.37 ps (1.5%) | none |
| Z | TE_B | three_state_disable | - | cell_rise | 7 x 7 | none | 6 / 0 | 2.99 ps | none |
| Z | TE_B | three_state_disable | - | cell_fall | 7 x 7 | none | 6 / 0 | 1.89 ps | none |
| Z | TE_B | three_state_disable | - | rise_transition | 1 | none | not recorded | not recorded | none |
| Z | TE_B | three_state_disable | - | fall_transition | 1 | none | not recorded | not recorded | none |

Added points are listed by refinement round as index_1 / index_2 values. A group without `when` beside groups with one holds the slowest of their states. Probes are counted over every round, as measured in full or decided by a bracket test, and the largest probe error is that of the last round. "not recorded" marks a figure that the result file does not hold.

No table of this cell has a listed miss.

### Pin capacitance

| pin | rise (fF) | rise state | fall (fF) | fall state |
| --- | --- | --- | --- | --- |
| A | 1.342 | TE_B=0 | 1.332 | TE_B=0 |
| TE_B | 3.201 | A=1 | 3.211 | A=1 |

Each capacitance is the largest over the states of the other inputs, and the state that gave it is named beside it.

### Comparison with the kit

| pin | related pin | timing type | when | sense | table | class | points | median | largest |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Z | A | combinational | - | positive_unate | cell_rise | delay | 49 | -7.9% | -26.6% |
| Z | A | combinational | - | positive_unate | cell_fall | delay | 49 | -4.8% | -9.2% |
| Z | A | combinational | - | positive_unate | rise_transition | slew | 49 | +5.6% | +39.6% |
| Z | A | combinational | - | positive_unate | fall_transition | slew | 49 | -0.2% | +15.4% |
| Z | TE_B | three_state_enable | - | negative_unate | cell_rise | delay | 49 | -3.1% | +17.4% |
| Z | TE_B | three_state_enable | - | negative_unate | cell_fall | delay | 49 | -10.7% | -18.7% |
| Z | TE_B | three_state_enable | - | negative_unate | rise_transition | slew | 49 | +5.9% | +36.5% |
| Z | TE_B | three_state_enable | - | negative_unate | fall_transition | slew | 49 | -1.2% | +32.1% |
| Z | TE_B | three_state_disable | - | positive_unate | cell_rise | disable | 49 | -24.9 ps | -102.3 ps |
| Z | TE_B | three_state_disable | - | positive_unate | cell_fall | disable | 49 | -9.9 ps | -47.4 ps |
| A | - | - | - | - | rise_capacitance | capacitance | 1 | -29.1% | -29.1% |
| A | - | - | - | - | fall_capacitance | capacitance | 1 | -23.6% | -23.6% |
| TE_B | - | - | - | - | rise_capacitance | capacitance | 1 | -27.4% | -27.4% |
| TE_B | - | - | - | - | fall_capacitance | capacitance | 1 | -14.5% | -14.5% |

Not compared:

- Z from TE_B three_state_disable - rise_transition (a scalar, as a disabled output has no edge of its own)
- Z from TE_B three_state_disable - fall_transition (a scalar, as a disabled output has no edge of its own)
- Z rise_capacitance (the kit gives none)
- Z fall_capacitance (the kit gives none)

## sky130_fd_sc_hd__nor3_1

Simulation: A to Y: runs settle 196.1 ps per fF of load, from a run at 52.2 fF.
Simulation: B to Y: runs settle 198.1 ps per fF of load, from a run at 52.2 fF.
Simulation: C to Y: runs settle 198.3 ps per fF of load, from a run at 52.2 fF.
Simulation: 1197 points in 26 jobs and 49 ngspice runs; 0 points ran again at half the step after 'timestep too small'.

### Timing tables

| pin | related pin | timing type | when | table | grid | added by round (ns) | probes (full / bracket) | largest probe error | misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Y | A | combinational | - | cell_rise | 8 x 7 | 1: 1.075 / none | 259 / 0 | 7.23 ps (1.5%) | none |
| Y | A | combinational | - | cell_fall | 8 x 7 | 1: 1.075 / none | 259 / 0 | 11.64 ps (4.1%) | none |
| Y | A | combinational | - | rise_transition | 8 x 7 | 1: 1.075 / none | 259 / 0 | 7.30 ps (1.2%) | none |
| Y | A | combinational | - | fall_transition | 8 x 7 | 1: 1.075 / none | 259 / 0 | 6.66 ps (3.0%) | none |
| Y | B | combinational | - | cell_rise | 8 x 7 | 1: 1.075 / none | 259 / 0 | 10.04 ps (1.8%) | none |
| Y | B | combinational | - | cell_fall | 8 x 7 | 1: 1.075 / none | 259 / 0 | 11.97 ps (4.6%) | none |
| Y | B | combinational | - | rise_transition | 8 x 7 | 1: 1.075 / none | 259 / 0 | 10.81 ps (2.1%) | none |
| Y | B | combinational | - | fall_transition | 8 x 7 | 1: 1.075 / none | 259 / 0 | 6.45 ps (3.3%) | none |
| Y | C | combinational | - | cell_rise | 10 x 9 | 1: 0.4665, 1.075 / none; 2: 0.8631 / 1.72e-06, 3.731e-06 | 511 / 0 | 14.18 ps (2.1%) | none |
| Y | C | combinational | - | cell_fall | 10 x 9 | 1: 0.4665, 1.075 / none; 2: 0.8631 / 1.72e-06, 3.731e-06 | 511 / 0 | 12.68 ps (36.1%) | none |
| Y | C | combinational | - | rise_transition | 10 x 9 | 1: 0.4665, 1.075 / none; 2: 0.8631 / 1.72e-06, 3.731e-06 | 511 / 0 | 16.49 ps (3.6%) | none |
| Y | C | combinational | - | fall_transition | 10 x 9 | 1: 0.4665, 1.075 / none; 2: 0.8631 / 1.72e-06, 3.731e-06 | 511 / 0 | 6.57 ps (4.9%) | none |

Added points are listed by refinement round as index_1 / index_2 values. A group without `when` beside groups with one holds the slowest of their states. Probes are counted over every round, as measured in full or decided by a bracket test, and the largest probe error is that of the last round. "not recorded" marks a figure that the result file does not hold.

No table of this cell has a listed miss.

### Pin capacitance

| pin | rise (fF) | rise state | fall (fF) | fall state |
| --- | --- | --- | --- | --- |
| A | 2.014 | B=0, C=0 | 2.024 | B=0, C=0 |
| B | 2.031 | A=0, C=0 | 2.021 | A=0, C=0 |
| C | 2.067 | A=0, B=0 | 2.055 | A=0, B=0 |

Each capacitance is the largest over the states of the other inputs, and the state that gave it is named beside it.

### Comparison with the kit

| pin | related pin | timing type | when | sense | table | class | points | median | largest |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Y | A | combinational | - | negative_unate | cell_rise | delay | 49 | -3.6% | -30.3% |
| Y | A | combinational | - | negative_unate | cell_fall | delay | 49 | -14.3% | -56.4% |
| Y | A | combinational | - | negative_unate | rise_transition | slew | 49 | -1.5% | -28.2% |
| Y | A | combinational | - | negative_unate | fall_transition | slew | 49 | -13.0% | -43.1% |
| Y | B | combinational | - | negative_unate | cell_rise | delay | 49 | -4.0% | -27.5% |
| Y | B | combinational | - | negative_unate | cell_fall | delay | 49 | -11.0% | -77.7% |
| Y | B | combinational | - | negative_unate | rise_transition | slew | 49 | -1.4% | -28.2% |
| Y | B | combinational | - | negative_unate | fall_transition | slew | 49 | -11.5% | -39.5% |
| Y | C | combinational | - | negative_unate | cell_rise | delay | 49 | +1.3% | -29.7% |
| Y | C | combinational | - | negative_unate | cell_fall | delay | 49 | -15.6% | -342.4% |
| Y | C | combinational | - | negative_unate | rise_transition | slew | 49 | -1.6% | -30.3% |
| Y | C | combinational | - | negative_unate | fall_transition | slew | 49 | -12.9% | -46.0% |
| A | - | - | - | - | rise_capacitance | capacitance | 1 | -21.0% | -21.0% |
| A | - | - | - | - | fall_capacitance | capacitance | 1 | -13.2% | -13.2% |
| B | - | - | - | - | rise_capacitance | capacitance | 1 | -19.7% | -19.7% |
| B | - | - | - | - | fall_capacitance | capacitance | 1 | -9.4% | -9.4% |
| C | - | - | - | - | rise_capacitance | capacitance | 1 | -17.2% | -17.2% |
| C | - | - | - | - | fall_capacitance | capacitance | 1 | -4.7% | -4.7% |

## sky130_fd_sc_hd__nand2_1

Simulation: A to Y: runs settle 65.0 ps per fF of load, from a run at 166.6 fF.
Simulation: B to Y: runs settle 65.3 ps per fF of load, from a run at 166.6 fF.
Simulation: 954 points in 18 jobs and 34 ngspice runs; 0 points ran again at half the step after 'timestep too small'.

### Timing tables

| pin | related pin | timing type | when | table | grid | added by round (ns) | probes (full / bracket) | largest probe error | misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Y | A | combinational | - | cell_rise | 9 x 11 | 1: 0.4665, 1.075 / 2.392e-06, 6.297e-06, 1.658e-05, 4.366e-05 | 378 / 0 | 10.62 ps (2.5%) | none |
| Y | A | combinational | - | cell_fall | 9 x 11 | 1: 0.4665, 1.075 / 2.392e-06, 6.297e-06, 1.658e-05, 4.366e-05 | 378 / 0 | 28.60 ps (24.0%) | none |
| Y | A | combinational | - | rise_transition | 9 x 11 | 1: 0.4665, 1.075 / 2.392e-06, 6.297e-06, 1.658e-05, 4.366e-05 | 378 / 0 | 26.11 ps (4.0%) | none |
| Y | A | combinational | - | fall_transition | 9 x 11 | 1: 0.4665, 1.075 / 2.392e-06, 6.297e-06, 1.658e-05, 4.366e-05 | 378 / 0 | 21.55 ps (4.0%) | none |
| Y | B | combinational | - | cell_rise | 9 x 9 | 1: 0.4665, 1.075 / 1.658e-05; 2: none / 2.392e-06 | 511 / 0 | 23.37 ps (2.4%) | none |
| Y | B | combinational | - | cell_fall | 9 x 9 | 1: 0.4665, 1.075 / 1.658e-05; 2: none / 2.392e-06 | 511 / 0 | 18.32 ps (10.7%) | none |
| Y | B | combinational | - | rise_transition | 9 x 9 | 1: 0.4665, 1.075 / 1.658e-05; 2: none / 2.392e-06 | 511 / 0 | 25.53 ps (3.3%) | none |
| Y | B | combinational | - | fall_transition | 9 x 9 | 1: 0.4665, 1.075 / 1.658e-05; 2: none / 2.392e-06 | 511 / 0 | 15.95 ps (2.3%) | none |

Added points are listed by refinement round as index_1 / index_2 values. A group without `when` beside groups with one holds the slowest of their states. Probes are counted over every round, as measured in full or decided by a bracket test, and the largest probe error is that of the last round. "not recorded" marks a figure that the result file does not hold.

No table of this cell has a listed miss.

### Pin capacitance

| pin | rise (fF) | rise state | fall (fF) | fall state |
| --- | --- | --- | --- | --- |
| A | 2.058 | B=1 | 2.053 | B=1 |
| B | 2.026 | A=1 | 1.994 | A=1 |

Each capacitance is the largest over the states of the other inputs, and the state that gave it is named beside it.

### Comparison with the kit

| pin | related pin | timing type | when | sense | table | class | points | median | largest |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Y | A | combinational | - | negative_unate | cell_rise | delay | 49 | +9.1% | +19.1% |
| Y | A | combinational | - | negative_unate | cell_fall | delay | 49 | -2.5% | -182.7% |
| Y | A | combinational | - | negative_unate | rise_transition | slew | 49 | +2.9% | -21.4% |
| Y | A | combinational | - | negative_unate | fall_transition | slew | 49 | +0.0% | -27.8% |
| Y | B | combinational | - | negative_unate | cell_rise | delay | 49 | +9.4% | +19.5% |
| Y | B | combinational | - | negative_unate | cell_fall | delay | 49 | -4.6% | -119.1% |
| Y | B | combinational | - | negative_unate | rise_transition | slew | 49 | +4.0% | +20.2% |
| Y | B | combinational | - | negative_unate | fall_transition | slew | 49 | -0.9% | -27.7% |
| A | - | - | - | - | rise_capacitance | capacitance | 1 | -13.3% | -13.3% |
| A | - | - | - | - | fall_capacitance | capacitance | 1 | -8.9% | -8.9% |
| B | - | - | - | - | rise_capacitance | capacitance | 1 | -16.6% | -16.6% |
| B | - | - | - | - | fall_capacitance | capacitance | 1 | -10.2% | -10.2% |

## sky130_fd_sc_hd__inv_1

Simulation: A to Y: runs settle 64.3 ps per fF of load, from a run at 181.3 fF.
Simulation: 689 points in 10 jobs and 18 ngspice runs; 0 points ran again at half the step after 'timestep too small'.

### Timing tables

| pin | related pin | timing type | when | table | grid | added by round (ns) | probes (full / bracket) | largest probe error | misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Y | A | combinational | - | cell_rise | 11 x 11 | 1: 0.2024, 0.4665, 1.075 / 2.45e-06, 6.543e-06, 1.747e-05, 4.666e-05; 2: 0.8631 / none | 729 / 0 | 11.24 ps (2.6%) | none |
| Y | A | combinational | - | cell_fall | 11 x 11 | 1: 0.2024, 0.4665, 1.075 / 2.45e-06, 6.543e-06, 1.747e-05, 4.666e-05; 2: 0.8631 / none | 729 / 0 | 30.42 ps (47.2%) | none |
| Y | A | combinational | - | rise_transition | 11 x 11 | 1: 0.2024, 0.4665, 1.075 / 2.45e-06, 6.543e-06, 1.747e-05, 4.666e-05; 2: 0.8631 / none | 729 / 0 | 27.54 ps (4.2%) | none |
| Y | A | combinational | - | fall_transition | 11 x 11 | 1: 0.2024, 0.4665, 1.075 / 2.45e-06, 6.543e-06, 1.747e-05, 4.666e-05; 2: 0.8631 / none | 729 / 0 | 15.44 ps (4.7%) | none |

Added points are listed by refinement round as index_1 / index_2 values. A group without `when` beside groups with one holds the slowest of their states. Probes are counted over every round, as measured in full or decided by a bracket test, and the largest probe error is that of the last round. "not recorded" marks a figure that the result file does not hold.

No table of this cell has a listed miss.

### Pin capacitance

| pin | rise (fF) | rise state | fall (fF) | fall state |
| --- | --- | --- | --- | --- |
| A | 2.042 | no side input | 2.060 | no side input |

Each capacitance is the largest over the states of the other inputs, and the state that gave it is named beside it.

### Comparison with the kit

| pin | related pin | timing type | when | sense | table | class | points | median | largest |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Y | A | combinational | - | negative_unate | cell_rise | delay | 49 | +19.0% | +34.9% |
| Y | A | combinational | - | negative_unate | cell_fall | delay | 49 | -10.7% | -298.1% |
| Y | A | combinational | - | negative_unate | rise_transition | slew | 49 | +9.9% | +29.9% |
| Y | A | combinational | - | negative_unate | fall_transition | slew | 49 | -6.9% | -42.4% |
| A | - | - | - | - | rise_capacitance | capacitance | 1 | -14.6% | -14.6% |
| A | - | - | - | - | fall_capacitance | capacitance | 1 | -7.0% | -7.0% |

## sky130_fd_sc_hd__clkbuf_4

Simulation: A to X: runs settle 30.0 ps per fF of load, from a run at 517.3 fF.
Simulation: 270 points in 8 jobs and 13 ngspice runs; 0 points ran again at half the step after 'timestep too small'.

### Timing tables

| pin | related pin | timing type | when | table | grid | added by round (ns) | probes (full / bracket) | largest probe error | misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| X | A | combinational | - | cell_rise | 7 x 7 | none | 120 / 0 | 9.95 ps (3.7%) | none |
| X | A | combinational | - | cell_fall | 7 x 7 | none | 120 / 0 | 12.25 ps (2.4%) | none |
| X | A | combinational | - | rise_transition | 7 x 7 | none | 120 / 0 | 3.77 ps (3.0%) | none |
| X | A | combinational | - | fall_transition | 7 x 7 | none | 120 / 0 | 3.55 ps (5.0%) | none |

Added points are listed by refinement round as index_1 / index_2 values. A group without `when` beside groups with one holds the slowest of their states. Probes are counted over every round, as measured in full or decided by a bracket test, and the largest probe error is that of the last round. "not recorded" marks a figure that the result file does not hold.

No table of this cell has a listed miss.

### Pin capacitance

| pin | rise (fF) | rise state | fall (fF) | fall state |
| --- | --- | --- | --- | --- |
| A | 1.711 | no side input | 1.706 | no side input |

Each capacitance is the largest over the states of the other inputs, and the state that gave it is named beside it.

### Comparison with the kit

| pin | related pin | timing type | when | sense | table | class | points | median | largest |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| X | A | combinational | - | positive_unate | cell_rise | delay | 49 | -19.1% | -29.1% |
| X | A | combinational | - | positive_unate | cell_fall | delay | 49 | -7.7% | -17.4% |
| X | A | combinational | - | positive_unate | rise_transition | slew | 49 | -16.0% | -34.8% |
| X | A | combinational | - | positive_unate | fall_transition | slew | 49 | -14.5% | -26.4% |
| A | - | - | - | - | rise_capacitance | capacitance | 1 | -23.2% | -23.2% |
| A | - | - | - | - | fall_capacitance | capacitance | 1 | -14.0% | -14.0% |

## sky130_fd_sc_hd__clkbuf_8

Simulation: A to X: runs settle 30.0 ps per fF of load, from a run at 909.1 fF.
Simulation: 275 points in 8 jobs and 14 ngspice runs; 0 points ran again at half the step after 'timestep too small'.

### Timing tables

| pin | related pin | timing type | when | table | grid | added by round (ns) | probes (full / bracket) | largest probe error | misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| X | A | combinational | - | cell_rise | 7 x 7 | none | 120 / 0 | 10.85 ps (3.7%) | none |
| X | A | combinational | - | cell_fall | 7 x 7 | none | 120 / 0 | 12.63 ps (2.6%) | none |
| X | A | combinational | - | rise_transition | 7 x 7 | none | 120 / 0 | 5.10 ps (3.2%) | none |
| X | A | combinational | - | fall_transition | 7 x 7 | none | 120 / 0 | 3.83 ps (5.0%) | none |

Added points are listed by refinement round as index_1 / index_2 values. A group without `when` beside groups with one holds the slowest of their states. Probes are counted over every round, as measured in full or decided by a bracket test, and the largest probe error is that of the last round. "not recorded" marks a figure that the result file does not hold.

No table of this cell has a listed miss.

### Pin capacitance

| pin | rise (fF) | rise state | fall (fF) | fall state |
| --- | --- | --- | --- | --- |
| A | 3.421 | no side input | 3.410 | no side input |

Each capacitance is the largest over the states of the other inputs, and the state that gave it is named beside it.

### Comparison with the kit

| pin | related pin | timing type | when | sense | table | class | points | median | largest |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| X | A | combinational | - | positive_unate | cell_rise | delay | 49 | -19.6% | -27.2% |
| X | A | combinational | - | positive_unate | cell_fall | delay | 49 | -10.6% | -19.0% |
| X | A | combinational | - | positive_unate | rise_transition | slew | 49 | -22.6% | -37.6% |
| X | A | combinational | - | positive_unate | fall_transition | slew | 49 | -17.6% | -31.1% |
| A | - | - | - | - | rise_capacitance | capacitance | 1 | -17.7% | -17.7% |
| A | - | - | - | - | fall_capacitance | capacitance | 1 | -7.3% | -7.3% |

## sky130_fd_sc_hd__clkinv_8

Simulation: A to Y: runs settle 30.0 ps per fF of load, from a run at 1381.5 fF.
Simulation: 508 points in 8 jobs and 14 ngspice runs; 0 points ran again at half the step after 'timestep too small'.

### Timing tables

| pin | related pin | timing type | when | table | grid | added by round (ns) | probes (full / bracket) | largest probe error | misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Y | A | combinational | - | cell_rise | 9 x 10 | 1: 0.4665, 1.075 / 1.665e-05, 6.237e-05, 0.0002336 | 353 / 0 | 36.24 ps (3.6%) | none |
| Y | A | combinational | - | cell_fall | 9 x 10 | 1: 0.4665, 1.075 / 1.665e-05, 6.237e-05, 0.0002336 | 353 / 0 | 50.94 ps (23.1%) | none |
| Y | A | combinational | - | rise_transition | 9 x 10 | 1: 0.4665, 1.075 / 1.665e-05, 6.237e-05, 0.0002336 | 353 / 0 | 34.95 ps (7.0%) | none |
| Y | A | combinational | - | fall_transition | 9 x 10 | 1: 0.4665, 1.075 / 1.665e-05, 6.237e-05, 0.0002336 | 353 / 0 | 32.68 ps (7.4%) | none |

Added points are listed by refinement round as index_1 / index_2 values. A group without `when` beside groups with one holds the slowest of their states. Probes are counted over every round, as measured in full or decided by a bracket test, and the largest probe error is that of the last round. "not recorded" marks a figure that the result file does not hold.

No table of this cell has a listed miss.

### Pin capacitance

| pin | rise (fF) | rise state | fall (fF) | fall state |
| --- | --- | --- | --- | --- |
| A | 17.883 | no side input | 17.991 | no side input |

Each capacitance is the largest over the states of the other inputs, and the state that gave it is named beside it.

### Comparison with the kit

| pin | related pin | timing type | when | sense | table | class | points | median | largest |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Y | A | combinational | - | negative_unate | cell_rise | delay | 49 | -17.0% | -37.6% |
| Y | A | combinational | - | negative_unate | cell_fall | delay | 49 | -18.1% | -247.6% |
| Y | A | combinational | - | negative_unate | rise_transition | slew | 49 | -18.8% | -50.1% |
| Y | A | combinational | - | negative_unate | fall_transition | slew | 49 | -17.6% | -52.1% |
| A | - | - | - | - | rise_capacitance | capacitance | 1 | -17.1% | -17.1% |
| A | - | - | - | - | fall_capacitance | capacitance | 1 | -4.5% | -4.5% |

## Comparison with the kit by figure class

ugram's tables are interpolated at every index point of the kit's tables in /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib that lies inside ugram's own range, and pin capacitances are set against the kit's rise_capacitance and fall_capacitance. Delay, slew and capacitance errors are relative to the kit's value. Setup, hold, pulse width and three-state disable errors are absolute, in ps, because values near zero make relative errors meaningless. A positive error means that ugram's value is the larger. The comparison is reported only and is not a gate of this run.

| class | tables | points | median | median magnitude |
| --- | --- | --- | --- | --- |
| delay | 40 | 1960 | -13.6% | 15.5% |
| slew | 40 | 1960 | -8.1% | 15.2% |
| disable | 2 | 98 | -19.2 ps | 19.2 ps |
| setup | 2 | 18 | -3.2 ps | 44.0 ps |
| hold | 2 | 18 | -12.5 ps | 40.3 ps |
| pulse width | 2 | 6 | +0.0 ps | 0.0 ps |
| capacitance | 32 | 32 | -18.7% | 18.7% |

Each histogram bin holds the errors from its lower edge up to, but not including, its upper edge.

PNG plots of the histograms are written to build/report.

### delay

| error | points |  |
| --- | --- | --- |
| below -30% | 183 | ########## |
| -30 to -20% | 414 | ####################### |
| -20 to -10% | 555 | ############################## |
| -10 to 0% | 421 | ####################### |
| 0 to 10% | 194 | ########### |
| 10 to 20% | 170 | ########## |
| 20 to 30% | 18 | # |
| 30% and above | 5 | # |

### slew

| error | points |  |
| --- | --- | --- |
| below -30% | 193 | ############ |
| -30 to -20% | 292 | ################# |
| -20 to -10% | 393 | ####################### |
| -10 to 0% | 526 | ############################## |
| 0 to 10% | 161 | ########## |
| 10 to 20% | 227 | ############# |
| 20 to 30% | 151 | ######### |
| 30% and above | 17 | # |

### disable

| error | points |  |
| --- | --- | --- |
| below -100 ps | 7 | ##### |
| -100 to -50 ps | 7 | ##### |
| -50 to -20 ps | 26 | ################### |
| -20 to -5 ps | 43 | ############################## |
| -5 to 5 ps | 15 | ########### |
| 5 to 20 ps | 0 |  |
| 20 to 50 ps | 0 |  |
| 50 to 100 ps | 0 |  |
| 100 ps and above | 0 |  |

### setup

| error | points |  |
| --- | --- | --- |
| below -100 ps | 1 | ###### |
| -100 to -50 ps | 3 | ################## |
| -50 to -20 ps | 2 | ############ |
| -20 to -5 ps | 3 | ################## |
| -5 to 5 ps | 1 | ###### |
| 5 to 20 ps | 1 | ###### |
| 20 to 50 ps | 2 | ############ |
| 50 to 100 ps | 5 | ############################## |
| 100 ps and above | 0 |  |

### hold

| error | points |  |
| --- | --- | --- |
| below -100 ps | 3 | ############################## |
| -100 to -50 ps | 2 | #################### |
| -50 to -20 ps | 3 | ############################## |
| -20 to -5 ps | 2 | #################### |
| -5 to 5 ps | 2 | #################### |
| 5 to 20 ps | 2 | #################### |
| 20 to 50 ps | 3 | ############################## |
| 50 to 100 ps | 1 | ########## |
| 100 ps and above | 0 |  |

### pulse width

| error | points |  |
| --- | --- | --- |
| below -100 ps | 0 |  |
| -100 to -50 ps | 2 | ############### |
| -50 to -20 ps | 0 |  |
| -20 to -5 ps | 0 |  |
| -5 to 5 ps | 4 | ############################## |
| 5 to 20 ps | 0 |  |
| 20 to 50 ps | 0 |  |
| 50 to 100 ps | 0 |  |
| 100 ps and above | 0 |  |

### capacitance

| error | points |  |
| --- | --- | --- |
| below -30% | 7 | #################### |
| -30 to -20% | 8 | ###################### |
| -20 to -10% | 11 | ############################## |
| -10 to 0% | 6 | ################# |
| 0 to 10% | 0 |  |
| 10 to 20% | 0 |  |
| 20 to 30% | 0 |  |
| 30% and above | 0 |  |

## Unseen-point gate

The gate's report (build/gate/hd.md) follows.


178 points compared, 0 missed. Bounds: setup and hold 5 ps; pulse width, period and three_state_disable 5% or 2 ps; capacitance 5%.

### sky130_fd_sc_hd__clkbuf_4

| figure | point | table | fresh run | error | bound | result |
| --- | --- | --- | --- | --- | --- | --- |
| rise_capacitance A | slew 0.0144 ns | 1.71 fF | 1.71 fF | 0.00 fF | 0.09 fF | pass |
| fall_capacitance A | slew 0.0144 ns | 1.71 fF | 1.70 fF | 0.00 fF | 0.09 fF | pass |
| rise_capacitance A | slew 0.0762 ns | 1.71 fF | 1.71 fF | 0.00 fF | 0.09 fF | pass |
| fall_capacitance A | slew 0.0762 ns | 1.71 fF | 1.71 fF | 0.01 fF | 0.09 fF | pass |
| rise_capacitance A | slew 0.4051 ns | 1.71 fF | 1.71 fF | 0.00 fF | 0.09 fF | pass |
| fall_capacitance A | slew 0.4051 ns | 1.71 fF | 1.71 fF | 0.01 fF | 0.09 fF | pass |
| rise_capacitance A | slew 0.9338 ns | 1.71 fF | 1.71 fF | 0.00 fF | 0.09 fF | pass |
| fall_capacitance A | slew 0.9338 ns | 1.71 fF | 1.71 fF | 0.00 fF | 0.09 fF | pass |

### sky130_fd_sc_hd__clkbuf_8

| figure | point | table | fresh run | error | bound | result |
| --- | --- | --- | --- | --- | --- | --- |
| rise_capacitance A | slew 0.0144 ns | 3.42 fF | 3.42 fF | 0.00 fF | 0.17 fF | pass |
| fall_capacitance A | slew 0.0144 ns | 3.41 fF | 3.41 fF | 0.00 fF | 0.17 fF | pass |
| rise_capacitance A | slew 0.0762 ns | 3.42 fF | 3.42 fF | 0.00 fF | 0.17 fF | pass |
| fall_capacitance A | slew 0.0762 ns | 3.41 fF | 3.42 fF | 0.01 fF | 0.17 fF | pass |
| rise_capacitance A | slew 0.4051 ns | 3.42 fF | 3.41 fF | 0.01 fF | 0.17 fF | pass |
| fall_capacitance A | slew 0.4051 ns | 3.41 fF | 3.43 fF | 0.02 fF | 0.17 fF | pass |
| rise_capacitance A | slew 0.9338 ns | 3.42 fF | 3.42 fF | 0.00 fF | 0.17 fF | pass |
| fall_capacitance A | slew 0.9338 ns | 3.41 fF | 3.42 fF | 0.01 fF | 0.17 fF | pass |

### sky130_fd_sc_hd__clkinv_8

| figure | point | table | fresh run | error | bound | result |
| --- | --- | --- | --- | --- | --- | --- |
| rise_capacitance A | slew 0.0144 ns | 17.88 fF | 17.97 fF | 0.08 fF | 0.89 fF | pass |
| fall_capacitance A | slew 0.0144 ns | 17.99 fF | 17.93 fF | 0.06 fF | 0.90 fF | pass |
| rise_capacitance A | slew 0.0762 ns | 17.88 fF | 18.12 fF | 0.24 fF | 0.89 fF | pass |
| fall_capacitance A | slew 0.0762 ns | 17.99 fF | 17.96 fF | 0.03 fF | 0.90 fF | pass |
| rise_capacitance A | slew 0.4051 ns | 17.88 fF | 18.03 fF | 0.15 fF | 0.89 fF | pass |
| fall_capacitance A | slew 0.4051 ns | 17.99 fF | 18.01 fF | 0.02 fF | 0.90 fF | pass |
| rise_capacitance A | slew 0.9338 ns | 17.88 fF | 17.99 fF | 0.10 fF | 0.89 fF | pass |
| fall_capacitance A | slew 0.9338 ns | 17.99 fF | 17.99 fF | 0.00 fF | 0.90 fF | pass |

### sky130_fd_sc_hd__dfxtp_1

| figure | point | table | fresh run | error | bound | result |
| --- | --- | --- | --- | --- | --- | --- |
| rise_capacitance CLK | slew 0.0144 ns | 1.34 fF | 1.33 fF | 0.01 fF | 0.07 fF | pass |
| fall_capacitance CLK | slew 0.0144 ns | 1.33 fF | 1.33 fF | 0.00 fF | 0.07 fF | pass |
| rise_capacitance CLK | slew 0.0762 ns | 1.34 fF | 1.33 fF | 0.01 fF | 0.07 fF | pass |
| fall_capacitance CLK | slew 0.0762 ns | 1.33 fF | 1.33 fF | 0.00 fF | 0.07 fF | pass |
| rise_capacitance CLK | slew 0.4051 ns | 1.34 fF | 1.34 fF | 0.00 fF | 0.07 fF | pass |
| fall_capacitance CLK | slew 0.4051 ns | 1.33 fF | 1.34 fF | 0.01 fF | 0.07 fF | pass |
| rise_capacitance CLK | slew 0.9338 ns | 1.34 fF | 1.34 fF | 0.00 fF | 0.07 fF | pass |
| fall_capacitance CLK | slew 0.9338 ns | 1.33 fF | 1.33 fF | 0.00 fF | 0.07 fF | pass |
| rise_capacitance D | slew 0.0144 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| fall_capacitance D | slew 0.0144 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| rise_capacitance D | slew 0.0762 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| fall_capacitance D | slew 0.0762 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| rise_capacitance D | slew 0.4051 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| fall_capacitance D | slew 0.4051 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| rise_capacitance D | slew 0.9338 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| fall_capacitance D | slew 0.9338 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| setup rise_constraint | clock 0.0233 ns, data 0.0233 ns | 33.12 ps | 32.50 ps | 0.63 ps | 5.00 ps | pass |
| setup rise_constraint | clock 0.0833 ns, data 0.2667 ns | 71.19 ps | 72.13 ps | 0.94 ps | 5.00 ps | pass |
| setup rise_constraint | clock 0.2667 ns, data 0.0833 ns | 30.24 ps | 30.87 ps | 0.62 ps | 5.00 ps | pass |
| setup rise_constraint | clock 0.0233 ns, data 0.8333 ns | 121.25 ps | 120.62 ps | 0.63 ps | 5.00 ps | pass |
| setup rise_constraint | clock 0.8333 ns, data 0.0233 ns | 19.94 ps | 19.94 ps | 0.00 ps | 5.00 ps | pass |
| setup rise_constraint | clock 0.8333 ns, data 0.8333 ns | 90.46 ps | 90.46 ps | 0.00 ps | 5.00 ps | pass |
| setup fall_constraint | clock 0.0233 ns, data 0.0233 ns | 81.42 ps | 80.17 ps | 1.25 ps | 5.00 ps | pass |
| setup fall_constraint | clock 0.0833 ns, data 0.2667 ns | 172.96 ps | 173.90 ps | 0.94 ps | 5.00 ps | pass |
| setup fall_constraint | clock 0.2667 ns, data 0.0833 ns | 64.83 ps | 63.58 ps | 1.25 ps | 5.00 ps | pass |
| setup fall_constraint | clock 0.0233 ns, data 0.8333 ns | 378.72 ps | 379.65 ps | 0.94 ps | 5.00 ps | pass |
| setup fall_constraint | clock 0.8333 ns, data 0.0233 ns | 8.83 ps | 8.20 ps | 0.62 ps | 5.00 ps | pass |
| setup fall_constraint | clock 0.8333 ns, data 0.8333 ns | 302.55 ps | 302.86 ps | 0.31 ps | 5.00 ps | pass |
| hold rise_constraint | clock 0.0233 ns, data 0.0233 ns | -21.40 ps | -20.78 ps | 0.62 ps | 5.00 ps | pass |
| hold rise_constraint | clock 0.0833 ns, data 0.2667 ns | -59.06 ps | -58.12 ps | 0.94 ps | 5.00 ps | pass |
| hold rise_constraint | clock 0.2667 ns, data 0.0833 ns | -22.51 ps | -23.13 ps | 0.62 ps | 5.00 ps | pass |
| hold rise_constraint | clock 0.0233 ns, data 0.8333 ns | -95.13 ps | -94.82 ps | 0.31 ps | 5.00 ps | pass |
| hold rise_constraint | clock 0.8333 ns, data 0.0233 ns | -17.11 ps | -17.11 ps | 0.00 ps | 5.00 ps | pass |
| hold rise_constraint | clock 0.8333 ns, data 0.8333 ns | -80.25 ps | -80.56 ps | 0.31 ps | 5.00 ps | pass |
| hold fall_constraint | clock 0.0233 ns, data 0.0233 ns | -48.79 ps | -48.16 ps | 0.62 ps | 5.00 ps | pass |
| hold fall_constraint | clock 0.0833 ns, data 0.2667 ns | -141.57 ps | -140.32 ps | 1.25 ps | 5.00 ps | pass |
| hold fall_constraint | clock 0.2667 ns, data 0.0833 ns | -33.34 ps | -32.09 ps | 1.25 ps | 5.00 ps | pass |
| hold fall_constraint | clock 0.0233 ns, data 0.8333 ns | -328.71 ps | -329.33 ps | 0.62 ps | 5.00 ps | pass |
| hold fall_constraint | clock 0.8333 ns, data 0.0233 ns | 23.50 ps | 24.12 ps | 0.63 ps | 5.00 ps | pass |
| hold fall_constraint | clock 0.8333 ns, data 0.8333 ns | -258.28 ps | -258.59 ps | 0.31 ps | 5.00 ps | pass |
| min_pulse_width rise_constraint | clock 0.0233 ns | 98.22 ps | 97.73 ps | 0.48 ps | 4.89 ps | pass |
| min_pulse_width rise_constraint | clock 0.0833 ns (ramp) | 138.89 ps | 138.89 ps | 0.00 ps | 6.94 ps | pass |
| min_pulse_width rise_constraint | clock 0.2667 ns (ramp) | 444.44 ps | 444.44 ps | 0.00 ps | 22.22 ps | pass |
| min_pulse_width rise_constraint | clock 0.8333 ns (ramp) | 1388.89 ps | 1388.89 ps | 0.00 ps | 69.44 ps | pass |
| min_pulse_width fall_constraint | clock 0.0233 ns | 128.25 ps | 126.95 ps | 1.30 ps | 6.35 ps | pass |
| min_pulse_width fall_constraint | clock 0.0833 ns | 149.64 ps | 146.47 ps | 3.17 ps | 7.32 ps | pass |
| min_pulse_width fall_constraint | clock 0.2667 ns (ramp) | 444.44 ps | 444.44 ps | 0.00 ps | 22.22 ps | pass |
| min_pulse_width fall_constraint | clock 0.8333 ns (ramp) | 1388.89 ps | 1388.89 ps | 0.00 ps | 69.44 ps | pass |
| minimum_period | clock 0.0233 ns, works at the sum of the written widths | 229.39 ps | 226.46 ps | 2.93 ps | 11.32 ps | pass |
| minimum_period | clock 0.8333 ns, works at the sum of the written widths | 2777.78 ps | 2777.78 ps | 0.00 ps | 138.89 ps | pass |

### sky130_fd_sc_hd__ebufn_2

| figure | point | table | fresh run | error | bound | result |
| --- | --- | --- | --- | --- | --- | --- |
| rise_capacitance A | slew 0.0144 ns | 1.34 fF | 1.33 fF | 0.01 fF | 0.07 fF | pass |
| fall_capacitance A | slew 0.0144 ns | 1.33 fF | 1.33 fF | 0.01 fF | 0.07 fF | pass |
| rise_capacitance A | slew 0.0762 ns | 1.34 fF | 1.33 fF | 0.01 fF | 0.07 fF | pass |
| fall_capacitance A | slew 0.0762 ns | 1.33 fF | 1.33 fF | 0.00 fF | 0.07 fF | pass |
| rise_capacitance A | slew 0.4051 ns | 1.34 fF | 1.34 fF | 0.00 fF | 0.07 fF | pass |
| fall_capacitance A | slew 0.4051 ns | 1.33 fF | 1.34 fF | 0.01 fF | 0.07 fF | pass |
| rise_capacitance A | slew 0.9338 ns | 1.34 fF | 1.33 fF | 0.01 fF | 0.07 fF | pass |
| fall_capacitance A | slew 0.9338 ns | 1.33 fF | 1.33 fF | 0.00 fF | 0.07 fF | pass |
| rise_capacitance TE_B | slew 0.0144 ns | 3.20 fF | 3.21 fF | 0.01 fF | 0.16 fF | pass |
| fall_capacitance TE_B | slew 0.0144 ns | 3.21 fF | 3.20 fF | 0.01 fF | 0.16 fF | pass |
| rise_capacitance TE_B | slew 0.0762 ns | 3.20 fF | 3.22 fF | 0.02 fF | 0.16 fF | pass |
| fall_capacitance TE_B | slew 0.0762 ns | 3.21 fF | 3.22 fF | 0.00 fF | 0.16 fF | pass |
| rise_capacitance TE_B | slew 0.4051 ns | 3.20 fF | 3.23 fF | 0.03 fF | 0.16 fF | pass |
| fall_capacitance TE_B | slew 0.4051 ns | 3.21 fF | 3.21 fF | 0.00 fF | 0.16 fF | pass |
| rise_capacitance TE_B | slew 0.9338 ns | 3.20 fF | 3.22 fF | 0.02 fF | 0.16 fF | pass |
| fall_capacitance TE_B | slew 0.9338 ns | 3.21 fF | 3.22 fF | 0.00 fF | 0.16 fF | pass |
| rise_capacitance Z (driver off) | slew 0.0144 ns | 3.17 fF | 3.17 fF | 0.00 fF | 0.16 fF | pass |
| fall_capacitance Z (driver off) | slew 0.0144 ns | 3.00 fF | 3.01 fF | 0.01 fF | 0.15 fF | pass |
| rise_capacitance Z (driver off) | slew 0.0762 ns | 3.17 fF | 3.17 fF | 0.00 fF | 0.16 fF | pass |
| fall_capacitance Z (driver off) | slew 0.0762 ns | 3.00 fF | 3.01 fF | 0.01 fF | 0.15 fF | pass |
| rise_capacitance Z (driver off) | slew 0.4051 ns | 3.17 fF | 3.17 fF | 0.00 fF | 0.16 fF | pass |
| fall_capacitance Z (driver off) | slew 0.4051 ns | 3.00 fF | 3.01 fF | 0.02 fF | 0.15 fF | pass |
| rise_capacitance Z (driver off) | slew 0.9338 ns | 3.17 fF | 3.17 fF | 0.00 fF | 0.16 fF | pass |
| fall_capacitance Z (driver off) | slew 0.9338 ns | 3.00 fF | 3.02 fF | 0.02 fF | 0.15 fF | pass |
| three_state_disable cell_rise | slew 0.0144 ns, load 77.86 fF | 31.15 ps | 31.15 ps | 0.01 ps | 2.00 ps | pass |
| three_state_disable cell_rise | slew 0.0762 ns, load 14.66 fF | 48.95 ps | 50.08 ps | 1.13 ps | 2.50 ps | pass |
| three_state_disable cell_rise | slew 0.4051 ns, load 4.64 fF | 75.35 ps | 76.90 ps | 1.55 ps | 3.84 ps | pass |
| three_state_disable cell_rise | slew 0.9338 ns, load 3.51 fF | 72.64 ps | 75.05 ps | 2.41 ps | 3.75 ps | pass |
| three_state_disable cell_fall | slew 0.0144 ns, load 77.86 fF | 34.70 ps | 34.52 ps | 0.18 ps | 2.00 ps | pass |
| three_state_disable cell_fall | slew 0.0762 ns, load 14.66 fF | 25.48 ps | 25.32 ps | 0.17 ps | 2.00 ps | pass |
| three_state_disable cell_fall | slew 0.4051 ns, load 4.64 fF | -8.46 ps | -9.03 ps | 0.57 ps | 2.00 ps | pass |
| three_state_disable cell_fall | slew 0.9338 ns, load 3.51 fF | -57.19 ps | -56.95 ps | 0.24 ps | 2.85 ps | pass |

### sky130_fd_sc_hd__inv_1

| figure | point | table | fresh run | error | bound | result |
| --- | --- | --- | --- | --- | --- | --- |
| rise_capacitance A | slew 0.0144 ns | 2.04 fF | 2.06 fF | 0.02 fF | 0.10 fF | pass |
| fall_capacitance A | slew 0.0144 ns | 2.06 fF | 2.05 fF | 0.01 fF | 0.10 fF | pass |
| rise_capacitance A | slew 0.0762 ns | 2.04 fF | 2.07 fF | 0.02 fF | 0.10 fF | pass |
| fall_capacitance A | slew 0.0762 ns | 2.06 fF | 2.06 fF | 0.00 fF | 0.10 fF | pass |
| rise_capacitance A | slew 0.4051 ns | 2.04 fF | 2.05 fF | 0.01 fF | 0.10 fF | pass |
| fall_capacitance A | slew 0.4051 ns | 2.06 fF | 2.07 fF | 0.01 fF | 0.10 fF | pass |
| rise_capacitance A | slew 0.9338 ns | 2.04 fF | 2.05 fF | 0.01 fF | 0.10 fF | pass |
| fall_capacitance A | slew 0.9338 ns | 2.06 fF | 2.06 fF | 0.00 fF | 0.10 fF | pass |

### sky130_fd_sc_hd__mux2_1

| figure | point | table | fresh run | error | bound | result |
| --- | --- | --- | --- | --- | --- | --- |
| rise_capacitance A0 | slew 0.0144 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| fall_capacitance A0 | slew 0.0144 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| rise_capacitance A0 | slew 0.0762 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| fall_capacitance A0 | slew 0.0762 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| rise_capacitance A0 | slew 0.4051 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| fall_capacitance A0 | slew 0.4051 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| rise_capacitance A0 | slew 0.9338 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| fall_capacitance A0 | slew 0.9338 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| rise_capacitance A1 | slew 0.0144 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| fall_capacitance A1 | slew 0.0144 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| rise_capacitance A1 | slew 0.0762 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| fall_capacitance A1 | slew 0.0762 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| rise_capacitance A1 | slew 0.4051 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| fall_capacitance A1 | slew 0.4051 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| rise_capacitance A1 | slew 0.9338 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| fall_capacitance A1 | slew 0.9338 ns | 1.09 fF | 1.09 fF | 0.00 fF | 0.05 fF | pass |
| rise_capacitance S | slew 0.0144 ns | 2.15 fF | 2.14 fF | 0.01 fF | 0.11 fF | pass |
| fall_capacitance S | slew 0.0144 ns | 2.13 fF | 2.12 fF | 0.00 fF | 0.11 fF | pass |
| rise_capacitance S | slew 0.0762 ns | 2.15 fF | 2.14 fF | 0.01 fF | 0.11 fF | pass |
| fall_capacitance S | slew 0.0762 ns | 2.13 fF | 2.13 fF | 0.00 fF | 0.11 fF | pass |
| rise_capacitance S | slew 0.4051 ns | 2.15 fF | 2.14 fF | 0.00 fF | 0.11 fF | pass |
| fall_capacitance S | slew 0.4051 ns | 2.13 fF | 2.13 fF | 0.00 fF | 0.11 fF | pass |
| rise_capacitance S | slew 0.9338 ns | 2.15 fF | 2.14 fF | 0.01 fF | 0.11 fF | pass |
| fall_capacitance S | slew 0.9338 ns | 2.13 fF | 2.13 fF | 0.00 fF | 0.11 fF | pass |

### sky130_fd_sc_hd__nand2_1

| figure | point | table | fresh run | error | bound | result |
| --- | --- | --- | --- | --- | --- | --- |
| rise_capacitance A | slew 0.0144 ns | 2.06 fF | 2.06 fF | 0.00 fF | 0.10 fF | pass |
| fall_capacitance A | slew 0.0144 ns | 2.05 fF | 2.05 fF | 0.00 fF | 0.10 fF | pass |
| rise_capacitance A | slew 0.0762 ns | 2.06 fF | 2.05 fF | 0.00 fF | 0.10 fF | pass |
| fall_capacitance A | slew 0.0762 ns | 2.05 fF | 2.06 fF | 0.01 fF | 0.10 fF | pass |
| rise_capacitance A | slew 0.4051 ns | 2.06 fF | 2.05 fF | 0.00 fF | 0.10 fF | pass |
| fall_capacitance A | slew 0.4051 ns | 2.05 fF | 2.04 fF | 0.01 fF | 0.10 fF | pass |
| rise_capacitance A | slew 0.9338 ns | 2.06 fF | 2.06 fF | 0.00 fF | 0.10 fF | pass |
| fall_capacitance A | slew 0.9338 ns | 2.05 fF | 2.05 fF | 0.00 fF | 0.10 fF | pass |
| rise_capacitance B | slew 0.0144 ns | 2.03 fF | 2.02 fF | 0.00 fF | 0.10 fF | pass |
| fall_capacitance B | slew 0.0144 ns | 1.99 fF | 1.99 fF | 0.00 fF | 0.10 fF | pass |
| rise_capacitance B | slew 0.0762 ns | 2.03 fF | 2.01 fF | 0.01 fF | 0.10 fF | pass |
| fall_capacitance B | slew 0.0762 ns | 1.99 fF | 2.00 fF | 0.01 fF | 0.10 fF | pass |
| rise_capacitance B | slew 0.4051 ns | 2.03 fF | 2.01 fF | 0.01 fF | 0.10 fF | pass |
| fall_capacitance B | slew 0.4051 ns | 1.99 fF | 2.01 fF | 0.02 fF | 0.10 fF | pass |
| rise_capacitance B | slew 0.9338 ns | 2.03 fF | 2.02 fF | 0.01 fF | 0.10 fF | pass |
| fall_capacitance B | slew 0.9338 ns | 1.99 fF | 2.00 fF | 0.01 fF | 0.10 fF | pass |

### sky130_fd_sc_hd__nor3_1

| figure | point | table | fresh run | error | bound | result |
| --- | --- | --- | --- | --- | --- | --- |
| rise_capacitance A | slew 0.0144 ns | 2.01 fF | 2.02 fF | 0.01 fF | 0.10 fF | pass |
| fall_capacitance A | slew 0.0144 ns | 2.02 fF | 2.02 fF | 0.01 fF | 0.10 fF | pass |
| rise_capacitance A | slew 0.0762 ns | 2.01 fF | 2.03 fF | 0.01 fF | 0.10 fF | pass |
| fall_capacitance A | slew 0.0762 ns | 2.02 fF | 2.03 fF | 0.00 fF | 0.10 fF | pass |
| rise_capacitance A | slew 0.4051 ns | 2.01 fF | 2.04 fF | 0.03 fF | 0.10 fF | pass |
| fall_capacitance A | slew 0.4051 ns | 2.02 fF | 2.02 fF | 0.00 fF | 0.10 fF | pass |
| rise_capacitance A | slew 0.9338 ns | 2.01 fF | 2.03 fF | 0.01 fF | 0.10 fF | pass |
| fall_capacitance A | slew 0.9338 ns | 2.02 fF | 2.02 fF | 0.00 fF | 0.10 fF | pass |
| rise_capacitance B | slew 0.0144 ns | 2.03 fF | 2.03 fF | 0.01 fF | 0.10 fF | pass |
| fall_capacitance B | slew 0.0144 ns | 2.02 fF | 2.02 fF | 0.00 fF | 0.10 fF | pass |
| rise_capacitance B | slew 0.0762 ns | 2.03 fF | 2.03 fF | 0.01 fF | 0.10 fF | pass |
| fall_capacitance B | slew 0.0762 ns | 2.02 fF | 2.03 fF | 0.01 fF | 0.10 fF | pass |
| rise_capacitance B | slew 0.4051 ns | 2.03 fF | 2.03 fF | 0.00 fF | 0.10 fF | pass |
| fall_capacitance B | slew 0.4051 ns | 2.02 fF | 2.03 fF | 0.00 fF | 0.10 fF | pass |
| rise_capacitance B | slew 0.9338 ns | 2.03 fF | 2.02 fF | 0.01 fF | 0.10 fF | pass |
| fall_capacitance B | slew 0.9338 ns | 2.02 fF | 2.02 fF | 0.00 fF | 0.10 fF | pass |
| rise_capacitance C | slew 0.0144 ns | 2.07 fF | 2.06 fF | 0.01 fF | 0.10 fF | pass |
| fall_capacitance C | slew 0.0144 ns | 2.05 fF | 2.05 fF | 0.00 fF | 0.10 fF | pass |
| rise_capacitance C | slew 0.0762 ns | 2.07 fF | 2.05 fF | 0.01 fF | 0.10 fF | pass |
| fall_capacitance C | slew 0.0762 ns | 2.05 fF | 2.06 fF | 0.00 fF | 0.10 fF | pass |
| rise_capacitance C | slew 0.4051 ns | 2.07 fF | 2.06 fF | 0.01 fF | 0.10 fF | pass |
| fall_capacitance C | slew 0.4051 ns | 2.05 fF | 2.06 fF | 0.00 fF | 0.10 fF | pass |
| rise_capacitance C | slew 0.9338 ns | 2.07 fF | 2.06 fF | 0.01 fF | 0.10 fF | pass |
| fall_capacitance C | slew 0.9338 ns | 2.05 fF | 2.06 fF | 0.00 fF | 0.10 fF | pass |

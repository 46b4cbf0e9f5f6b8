# ugram

ugram characterises a small synchronous SRAM macro on sky130A and the kit cells that it uses, and writes Liberty files that OpenSTA and Yosys read. The macro is one bit slice (ugram_sram16x1) of a 16-word by 4-bit array. Four slices placed side by side form the array, and each slice contains its own address and data registers, row decode, word-line drivers, precharge, write drivers, column select and three-state output driver. The periphery exists in a sky130_fd_sc_hd and a sky130_fd_sc_hdll variant. The numbers in a written library come from ngspice runs of the project on the device models of the PDK, and none is copied from a shipped library.

At present ugram writes the library of the sky130_fd_sc_hd kit cells, with dfxtp_1's pulse widths under the full-ramp rule and its minimum period, runs the bit-cell bench, builds the hd slice's netlist, which passes a functional march over all 16 addresses, and writes the hd slice's Liberty cell and its Verilog model. The committed cell holds CLK to DOUT, the three-state arcs of OE_B, its pin capacitances, and the min_pulse_width and minimum_period of CLK, which were searched on the whole slice. The `specify` block of the model holds the two delays and the `$width` and `$period` checks, and the gate of `make check` runs the pulse widths and the period again at unseen points. Setup and hold of ADDR[3:0], DIN[0] and WE are not in the committed library and have no `$setuphold` check. `make constraints` measures them, but its run on the hd slice measured ADDR[0]'s tables on an input-register deck that then missed the 1 ps cross-check with the whole slice (1.12 ps at one point), so no table was written, and they stand on `signoff/pending`. Until they are written, OpenSTA 3.1.0 gives the macro's pulse-width and period checks a required time of 0, so the two OpenSTA tests of the macro's period are listed misses. The hdll variant is not built.

## Tools

| tool | use |
| --- | --- |
| ngspice 45 | every simulation, in batch mode |
| OpenSTA (`sta`) | reads the written Liberty files |
| Yosys | reads the written Liberty files |
| Icarus Verilog (`iverilog`, `vvp`) | runs the Verilog model of the macro |
| sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`) | device models, cell netlists and the headers of the shipped Liberty files, read where they lie |
| `signoff` | the project's sign-off |
| Python 3.11 or newer with venv | the `ugram` package, installed into `.venv` |

The virtual environment is made with Debian's `/usr/bin/python3`. Another interpreter can be given with `SYSTEM_PYTHON`.

## Building and checking

On a fresh machine two commands are needed:

```
make lib
make check
```

`make lib` creates `.venv`, characterises the kit cells, writes the cell library and its report, runs the bit-cell study and runs the slice march at two time steps. For the hd slice it then characterises the output arcs and pin capacitances and checks them against the whole slice, writes the output arcs alone, measures the pulse widths and the minimum period of CLK on the whole slice against that CLK to DOUT, and writes the macro's Liberty file from those results, the `specify` block of its model, the macro's gate and its report. At present it characterises the nine sky130_fd_sc_hd cells that the macro and the path check use: mux2_1, dfxtp_1, ebufn_2, nor3_1, nand2_1, inv_1, clkbuf_4, clkbuf_8 and clkinv_8. It measures each table in full, which takes long, so it is not part of `make check`. The slice's setup and hold are not a step of `make lib`. `make constraints` measures them on the input-register deck, and the comment on that target in the `Makefile` says how `make lib` and the gate are to take them once a run writes them.

`make check` runs the tests, rebuilds the CI sample listed in `signoff/ci_sample`, runs the gate at points that the tables never saw, maps a small design with the committed library, reads and times the 16 by 4 array of slices, writes the slice netlist, and runs `signoff`. The steps run in three lanes that share the cores. The first rebuilds the sample, writes the netlist and runs `signoff` on `signoff/ugram_hd.toml`, the second runs the tests, and the third runs the gate, the mapping, the array and `signoff` on `signoff/bitcell.toml`. Each lane stops at its first failed step, and the output of the second and third lanes is printed after the first's. `make check` then prints `signoff/pending`, also when a step has failed, and exits non-zero if any step failed.

The tests run with `.venv/bin/python -m pytest`. Tests marked `sim` run ngspice, and tests marked `tools` run OpenSTA, Yosys or Icarus Verilog.

`UGRAM_WORKERS` sets the number of ngspice workers. It defaults to one per core.

A job that runs longer than 10 s prints its progress on stderr as its workers finish: the workers and points done and the elapsed time, at most one line every 10 s and one when the job ends. `UGRAM_PROGRESS=0` turns these lines off, and the tests run with it.

| target | action |
| --- | --- |
| `lib` | characterises the cells, writes `lib/ugram_cells_hd__tt_025C_1v80.lib` and `reports/ugram_cells_hd.md`, runs `bitcell`, runs `ugram march`, which writes the slice netlist to `build/macro/hd` and `reports/ugram_slice_hd.md`, then `ugram macro-output`, `macro-crosscheck`, `macro-liberty` (the output arcs alone, to `build/macro/hd/ugram_sram16x1_hd_output.lib`), `macro-clock`, `macro-liberty --parts build/char/macro_hd/clock.json`, `specify`, `gate --clock` and `macro-report --clock`, which write `lib/ugram_sram16x1_hd__tt_025C_1v80.lib`, the `specify` block of `verilog/ugram_sram16x1_hd.v`, `build/gate/macro_hd.md` and `reports/ugram_sram16x1_hd.md` |
| `constraints` | runs `ugram macro-constraints` on the hd slice, which measures setup and hold of ADDR[3:0], DIN[0] and WE on the input-register deck, checks the deck against the whole slice and writes its results to `build/char/macro_hd`. It is not part of `make lib`, and its run on the hd slice missed the input deck's 1 ps cross-check with the whole slice (by 0.12 ps at one point), so it wrote no table. A run that was stopped goes on from the points that it finished. |
| `check` | `sample`, `netlist` and `signoff` on ugram_hd in one lane, `test` in a second, `gate`, `mapping`, `array` and `signoff` on bitcell in a third, then `pending` |
| `venv` | installs the package and its test dependencies into `.venv`, again only when `pyproject.toml` changes |
| `test` | runs the tests |
| `sample` | rebuilds the CI sample into `build/lib`, one library for each committed library that `signoff/ci_sample` names (at present `ugram_cells_hd__tt_025C_1v80.lib`) |
| `gate` | checks the committed libraries at unseen points, the macro's pulse widths and period on the whole slice (`--clock`) among them, writes `build/gate/hd.md`, and fails on a miss or on a group that it cannot read. It does not run the macro's setup and hold (`--constraints`), which the committed library does not hold. |
| `mapping` | maps `synth/counter.v` onto the committed library with Yosys, times the netlist with OpenSTA, writes `build/mapping/hd.md`, and fails on an unmapped cell, a warning or an error |
| `array` | reads `lib/ugram_sram16x1_hd__tt_025C_1v80.lib` and `synth/ugram_sram16x4.v` in Yosys, times the array in OpenSTA, writes `build/array/hd.md`, and fails on a warning, an error or a link failure |
| `netlist` | writes the slice netlist `build/macro/hd/ugram_sram16x1_hd.sp` that `signoff` simulates |
| `vectors` | writes the march into `signoff/ugram_hd.toml` as the slice's `signoff` vectors |
| `bitcell` | runs the bit-cell bench on both model sets, plots the saved waveforms into `build/bitcell/plots`, and writes `reports/ugram_bitcell.md` |
| `signoff` | runs `signoff run` on `signoff/ugram_hd.toml` and `signoff/bitcell.toml` in turn, keeps each output in `build/signoff.NAME.out`, and fails unless each verdict is PASS or OPEN |
| `pending` | prints `signoff/pending` |
| `lock` | copies the locked files from `../shared/lock`, except the pending list |
| `clean` | removes `build/` |

CI runs `.ci/run` from a fresh clone. The script installs the Debian packages that the build uses, checks that ngspice, `sta`, `yosys`, `iverilog`, `vvp` and `signoff` are on PATH, and runs `make check`. It works with an empty HOME.

## Outputs

| path | content |
| --- | --- |
| `lib/` | the committed Liberty files, tt corner at 25 C and 1.80 V |
| `reports/` | the short report of the run that made each committed library, the bit-cell report and the slice march report |
| `verilog/` | behavioural models of the macro. The `specify` block of `ugram_sram16x1_hd.v` holds CLK to DOUT and OE_B to DOUT, and the `$width` and `$period` checks of CLK, each the largest entry of its table in the Liberty file. It holds no `$setuphold` check, because the Liberty file holds no setup or hold. Its one-bit buses are ports named by their bit (`\DIN[0]`, `\DOUT[0]`). The hdll model is not built yet. |
| `build/` | work files of the runs, not committed |

A committed Liberty file names the command that generated it in its first lines. Figures and errors are given in the reports, with the run that made them.

## Sign-off

`signoff` is the project's sign-off. It simulates the written models again and judges them against the limits in `signoff/`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on `signoff/pending`. `make check` accepts OPEN so that work can go on.

`signoff/pending` lists every unmet figure and each part of the specification that is not built yet. No release is cut while it holds a row.

## The hdll variant

sky130_fd_sc_hdll has no dfxtp_1. The hdll variant will therefore use sky130_fd_sc_hdll__dfrtp_1 with RESET_B tied to VPWR in each register, because its D input enters the master latch directly as in dfxtp_1. The hdll part is not built yet.

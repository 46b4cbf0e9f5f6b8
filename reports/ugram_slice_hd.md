# ugram slice march: ugram_sram16x1_hd

The march drives the slice netlist build/macro/hd/ugram_sram16x1_hd.sp through 73 operations at a clock 10 ns high and 12 ns low: a start of 9 operations (W1@0, W0@0, W1@15, R0@0, R1@15, W0@5, W1@10, R0@5, R1@10, with OE_B raised and lowered once in the cycles that show the first two on DOUT), a write of 0 to every address, a read of 0 and a write of 1 at each, and a read of 1 at each, in the address order 0, 5, 10, 15, 4, 9, 14, 3, 8, 13, 2, 7, 12, 1, 6, 11. Each word is judged on DOUT against half the supply 0.3 ns before the second rising edge after its operation. The report was written by `make lib`.

| maximum step | wrong reads | wall time | seconds per simulated ns |
| --- | --- | --- | --- |
| 50 ps | none | 403 s | 0.239 |
| 10 ps | none | 1845 s | 1.097 |

The reads at the two steps agree. The largest bit-line difference at a sampling edge is 0.55 mV (bl_1 at the edge that ends operation 9), against 10 mV. The two runs ran at the same time, on one core each.

## Read in place

Operation 25 reads the stored 0 at address 0. Its read time runs from the word line's 50% point to 200 mV between the column's bit lines, and its read disturb is the highest voltage of the cell's lower node in that low phase. The bit-cell bench's figures are those of its nominal run on libs.tech/combined.

| figure | slice, fine step | slice, march step | bit-cell bench |
| --- | --- | --- | --- |
| read time (ns) | 1.671 | 1.674 | 1.581 |
| read disturb (mV) | 136.9 | 136.9 | 136.8 |

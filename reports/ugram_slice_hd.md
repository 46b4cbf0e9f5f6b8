# ugram slice march: ugram_sram16x1_hd

The march drives the slice netlist build/macro/hd/ugram_sram16x1_hd.sp through 66 operations at a clock 10 ns high and 12 ns low: a write of 1 and then 0 at address 0 with OE_B raised and lowered once at each DOUT value, a write of 0 to every address, a read of 0 and a write of 1 at each, and a read of 1 at each, in the address order 0, 5, 10, 15, 4, 9, 14, 3, 8, 13, 2, 7, 12, 1, 6, 11. Each word is judged on DOUT against half the supply 0.3 ns before the second rising edge after its operation. The report was written by `make lib`.

| maximum step | wrong reads | wall time | seconds per simulated ns |
| --- | --- | --- | --- |
| 50 ps | none | 618 s | 0.405 |
| 10 ps | none | 2179 s | 1.426 |

The reads at the two steps agree. The largest bit-line difference at a sampling edge is 0.54 mV (blb_2 at the edge that ends operation 38), against 10 mV. The two runs ran at the same time, on one core each.

## Read in place

Operation 18 reads the stored 0 at address 0. Its read time runs from the word line's 50% point to 200 mV between the column's bit lines, and its read disturb is the highest voltage of the cell's lower node in that low phase. The bit-cell bench's figures are those of its nominal run on libs.tech/combined.

| figure | slice, fine step | slice, march step | bit-cell bench |
| --- | --- | --- | --- |
| read time (ns) | 1.671 | 1.674 | 1.581 |
| read disturb (mV) | 136.9 | 136.9 | 136.8 |

# ugram bit-cell study

The bit-cell bench bitslice (decks/bitslice.sp) writes a 1 over a stored 0 in the project's 6T cell (decks/sram_cells.sp), precharges both bit lines and reads the cell, with 1 pF on each bit line. The nominal cell has load W 0.5, access W 0.7 and driver W 2.0, all L 0.5. Read time runs from the word line's 50% point in the read phase to 200 mV of bit-line separation, and read disturb is the highest voltage of the low internal node during the read.

Every run used the tt section of /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice and /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice, at 1.8 V and 25 C in ngspice-45. libs.tech/combined holds the project's models, and libs.tech/ngspice is a second model set for comparison only. The runs were kept in build/bitcell. The report was written by `make lib`.

## Nominal cell

The nominal cell reads in 1.581 ns on libs.tech/combined, and its low node rises to 136.8 mV during the read. The reference notes give 1.45 ns and 144 mV in section L5. The last column gives the difference of libs.tech/combined from the notes.

| figure | libs.tech/combined | libs.tech/ngspice | reference notes (L5) | combined against the notes |
| --- | --- | --- | --- | --- |
| read time (ns) | 1.581 | 1.449 | 1.45 | +9.0% |
| read disturb (mV) | 136.8 | 143.3 | 144 | -5.0% |

## Every run

A write is taken when Q, read after the word line has fallen at the end of the write, is above 1.62 V. The read-disturb limit is 300 mV. Widths are in um.

| model set | run | load W | access W | driver W | read time (ns) | read disturb (mV) | written node (V) | written |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| libs.tech/combined | nominal | 0.5 | 0.7 | 2.0 | 1.581 | 136.8 | 1.800 | yes |
| libs.tech/combined | driver W 0.6 | 0.5 | 0.7 | 0.6 | 2.516 | 352.4 | 1.800 | yes |
| libs.tech/combined | load W 6.0 with access W 0.42 | 6.0 | 0.42 | 2.0 | 2.713 | 87.2 | 0.000 | no |
| libs.tech/combined | load W 6.0 alone | 6.0 | 0.7 | 2.0 | 1.769 | 137.3 | 0.000 | no |
| libs.tech/combined | access W 0.42 alone | 0.5 | 0.42 | 2.0 | 2.403 | 87.0 | 1.800 | yes |
| libs.tech/ngspice | nominal | 0.5 | 0.7 | 2.0 | 1.449 | 143.3 | 1.800 | yes |
| libs.tech/ngspice | driver W 0.6 | 0.5 | 0.7 | 0.6 | 2.259 | 350.7 | 1.800 | yes |
| libs.tech/ngspice | load W 6.0 with access W 0.36 | 6.0 | 0.36 | 2.0 | 3.023 | 71.8 | 0.000 | no |
| libs.tech/ngspice | load W 6.0 alone | 6.0 | 0.7 | 2.0 | 1.447 | 143.7 | 1.800 | yes |
| libs.tech/ngspice | access W 0.36 alone | 0.5 | 0.36 | 2.0 | 2.749 | 71.6 | 1.800 | yes |

## Which runs write

The reference notes state in section L7 that growing the load alone or narrowing the access device alone still writes, and that both must change before the write fails.

On libs.tech/combined the write is taken in these runs: nominal, driver W 0.6 and access W 0.42 alone. It is not taken in these: load W 6.0 with access W 0.42 and load W 6.0 alone. The run with load W 6.0 alone does not write, which differs from the notes.

On libs.tech/ngspice the write is taken in these runs: nominal, driver W 0.6, load W 6.0 alone and access W 0.36 alone. It is not taken in these: load W 6.0 with access W 0.36. Both runs with one change write, as the notes state.

## Faults

Each fault run breaks one stability condition of the cell. The access width of the write fault is 0.42 on libs.tech/combined, because its smallest nfet_01v8 bin starts there, and the notes' 0.36 on libs.tech/ngspice.

| run | figure | libs.tech/combined | libs.tech/ngspice | reference notes |
| --- | --- | --- | --- | --- |
| driver W 0.6 | read disturb (mV) | 352.4 | 350.7 | 351 (L6) |
| load W 6.0 with narrow access | written node (V) | 0.000 | 0.000 | 0.075 (L7) |

With the driver at W 0.6, the read disturb exceeds the 300 mV limit on both model sets, as in the notes.

With the load at W 6.0 and the narrow access device, the write is not taken on either model set, as in the notes. A write that is not taken leaves Q at ground by the time the bench reads it. Just before the word line falls at the end of the write, Q of the libs.tech/combined run is at 92.6 mV (read from its raw file), against the notes' 0.075 V.

## Waveforms

Each plot shows BL, BLB and WL above the internal nodes Q and QB against time in ns, read from the run's raw file. The plots lie in build/ and are not committed.

| model set | run | plot |
| --- | --- | --- |
| libs.tech/combined | nominal | build/bitcell/plots/combined_nominal.png |
| libs.tech/combined | driver W 0.6 | build/bitcell/plots/combined_weak_driver.png |
| libs.tech/combined | load W 6.0 with access W 0.42 | build/bitcell/plots/combined_write_fault.png |

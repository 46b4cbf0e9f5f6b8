yosys -import

if {$argc != 3} {
    error "usage: tcl counter_map.tcl LIBERTY NETLIST STATISTICS"
}
lassign $argv liberty netlist statistics
set folder [file dirname [info script]]

# design and library cells
read_liberty -lib $liberty
read_verilog $folder/counter.v
hierarchy -check -top counter

# generic synthesis
procs
tribuf
synth -top counter

# registers, drivers, logic
dfflibmap -liberty $liberty
techmap -map $folder/tribuf_map.v
opt
abc -liberty $liberty
opt_clean -purge
splitnets -ports

# The statistics go out before the check, because a three-state cell missing from the library makes the check fail
# and the statistics name it.
tee -o $statistics stat -liberty $liberty
check -assert
write_verilog -noattr -noexpr -nohex -nodec $netlist

yosys -import

if {$argc != 3} {
    error "usage: tcl ugram_sram16x4_read.tcl LIBERTY NETLIST STATISTICS"
}
lassign $argv liberty netlist statistics

# macro and array
read_liberty -lib $liberty
read_verilog $netlist
hierarchy -check -top ugram_sram16x4

tee -o $statistics stat
check -assert

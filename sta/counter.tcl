foreach name {liberty netlist} {
    if {![info exists $name]} {
        error "set $name before sourcing counter.tcl"
    }
}

# library and design
read_liberty $liberty
read_verilog $netlist
link_design counter
set_cmd_units -time ns -capacitance pF

# constraints
create_clock -name clock -period 10.0 [get_ports clock]
set_clock_transition 0.1 [get_clocks clock]
set inputs [get_ports {reset enable output_enable_b}]
set_input_delay 2.0 -clock clock $inputs
set_input_transition 0.1 [get_ports {clock reset enable output_enable_b}]
set_output_delay 2.0 -clock clock [get_ports count*]
set_load 0.01 [get_ports count*]

puts "ugram: section check_setup"
check_setup -verbose

# register paths
puts "ugram: section setup"
report_checks -path_delay max -to [all_registers -data_pins] -digits 4
puts "ugram: section hold"
report_checks -path_delay min -to [all_registers -data_pins] -digits 4

# three-state output, data and enable
puts "ugram: section output_max"
report_checks -path_delay max -from [all_registers -clock_pins] -to [get_ports count*] -digits 4
puts "ugram: section output_min"
report_checks -path_delay min -from [all_registers -clock_pins] -to [get_ports count*] -digits 4
puts "ugram: section enable_max"
report_checks -path_delay max -from [get_ports output_enable_b] -digits 4
puts "ugram: section enable_min"
report_checks -path_delay min -from [get_ports output_enable_b] -digits 4

puts "ugram: section worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "ugram: section end"

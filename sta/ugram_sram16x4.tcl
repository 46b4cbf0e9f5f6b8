foreach name {liberty netlist period} {
    if {![info exists $name]} {
        error "set $name before sourcing ugram_sram16x4.tcl"
    }
}

# library and design
read_liberty $liberty
read_verilog $netlist
link_design ugram_sram16x4
set_cmd_units -time ns -capacitance pF

# constraints
create_clock -name clock -period $period [get_ports CLK]
set_clock_transition 0.1 [get_clocks clock]
set_input_delay 2.0 -clock clock [get_ports {ADDR* DIN* WE OE_B}]
set_input_transition 0.1 [get_ports {CLK ADDR* DIN* WE OE_B}]
set_output_delay 2.0 -clock clock [get_ports DOUT*]
set_load 0.01 [get_ports DOUT*]

puts "ugram: section check_setup"
check_setup -verbose

source [file join [file dirname [info script]] instances.tcl]
print_instances

# clock to DOUT
puts "ugram: section clock_max"
report_checks -path_delay max -from [get_pins slice_*/CLK] -to [get_ports DOUT*] -digits 4
puts "ugram: section clock_min"
report_checks -path_delay min -from [get_pins slice_*/CLK] -to [get_ports DOUT*] -digits 4

# output enable to DOUT
puts "ugram: section enable_max"
report_checks -path_delay max -from [get_ports OE_B] -to [get_ports DOUT*] -digits 4
puts "ugram: section enable_min"
report_checks -path_delay min -from [get_ports OE_B] -to [get_ports DOUT*] -digits 4

# registered inputs of the slices
set registered [get_pins {slice_*/ADDR* slice_*/DIN* slice_*/WE}]
puts "ugram: section setup"
report_checks -path_delay max -to $registered -digits 4
puts "ugram: section hold"
report_checks -path_delay min -to $registered -digits 4

puts "ugram: section clock_checks"
report_check_types -min_pulse_width -min_period -violators -digits 4

puts "ugram: section worst"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "ugram: section end"

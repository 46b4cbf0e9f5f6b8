foreach name {liberty netlist top clock_port period high slew} {
    if {![info exists $name]} {
        error "set $name before sourcing clock_checks.tcl"
    }
}

# library and design
read_liberty $liberty
read_verilog $netlist
link_design $top
set_cmd_units -time ns -capacitance pF

# the clock under test
create_clock -name clock -period $period -waveform [list 0 $high] [get_ports $clock_port]
set_clock_transition $slew [get_clocks clock]

source [file join [file dirname [info script]] instances.tcl]
print_instances

# the worst check of each kind, then every violation
puts "ugram: section checks"
report_check_types -min_period -min_pulse_width -digits 4 -no_line_splits
puts "ugram: section violators"
report_check_types -min_period -min_pulse_width -violators -digits 4 -no_line_splits
puts "ugram: section end"

# every instance with the Liberty cell it is linked to
proc print_instances {} {
    puts "ugram: section instances"
    foreach instance [get_cells *] {
        set cell [get_property $instance liberty_cell]
        if {$cell eq "" || $cell eq "NULL"} {
            set linked none
        } else {
            set linked [get_name [get_property $cell library]]/[get_name $cell]
        }
        puts "ugram instance [get_full_name $instance] [get_property $instance ref_name] $linked"
    }
}

foreach name {PAD_LIB CORE_LIB NETLIST} {
    if {![info exists ::env($name)]} {
        puts "Error: gpio_loop.tcl needs $name in the environment"
        exit 1
    }
}
set period 20.0
set board_delay 2.0
set board_load 5.0

# The pad instance whose PAD pin lies on a top-level port, and one of its pins
proc pad_pin {port pin} {
    set pads [get_pins -of_objects [get_nets $port] -filter "lib_pin_name == PAD"]
    if {[llength $pads] != 1} {
        puts "Error: port $port reaches [llength $pads] PAD pins"
        exit 1
    }
    set instance [get_cells -of_objects [lindex $pads 0]]
    return [get_pins "[get_full_name $instance]/$pin"]
}

# LINK
puts "== libraries and netlist"
read_liberty $::env(CORE_LIB)
read_liberty $::env(PAD_LIB)
read_verilog $::env(NETLIST)
link_design -no_black_boxes gpio_loop
puts "linked [llength [get_cells *]] instances"

# CONSTRAINTS
# The pad library has no PAD to IN arc yet: the board's clock on its port does not reach the core,
# so the core clock starts at the clock pad's IN pin in phase with it, and the data pad's read-back
# is given its arrival at its IN pin as well as at the port
create_clock -name board -period $period [get_ports clock]
create_clock -name core -period $period [pad_pin clock IN]
set_input_delay $board_delay -clock board [get_ports data]
set_input_delay $board_delay -clock core [pad_pin data IN]
set_output_delay $board_delay -clock core [get_ports {data flag}]
set_load $board_load [get_ports {data flag}]

# REPORTS
puts "== setup check"
check_setup -verbose
puts "== worst setup paths"
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
puts "== worst hold path"
report_checks -path_delay min -fields {slew cap} -digits 3
puts "== pad OUT to PAD"
report_checks -path_delay max -through [pad_pin data OUT] -to [get_ports data] -digits 3
report_checks -path_delay max -through [pad_pin flag OUT] -to [get_ports flag] -digits 3
puts "== pad OE_N to PAD"
report_checks -path_delay max -through [pad_pin data OE_N] -to [get_ports data] -digits 3
puts "== slew and capacitance limits"
report_check_types -max_slew -max_capacitance -violators
puts "== worst slack"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "== end"

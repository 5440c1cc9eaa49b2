foreach name {PAD_LIB CORE_LIB NETLIST} {
    if {![info exists ::env($name)]} { error "map.tcl needs $name in the environment" }
}
set here [file dirname [info script]]
set pad_lib $::env(PAD_LIB)
set core_lib $::env(CORE_LIB)
# Low-power and probe cells of the hd library are kept out of the core
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

# CORE
yosys read_liberty -lib $pad_lib
yosys read_liberty -lib $core_lib
yosys read_slang $here/gpio_loop.v
yosys hierarchy -check -top gpio_loop
yosys proc
yosys tribuf
yosys synth -top gpio_loop -flatten

# PADS
# The pad's OE_N is active low: the ~ has iopadmap invert the tri-state's enable
yosys iopadmap -bits -tinoutpad ixems_pad_inout ~OE_N:IN:OUT:PAD \
    -outpad ixems_pad_output OUT:PAD -inpad ixems_pad_input IN:PAD
yosys techmap -map $here/pads.v

# CELLS
yosys dfflibmap -liberty $core_lib {*}$dont_use
yosys abc -liberty $core_lib {*}$dont_use
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys autoname t:sky130_fd_io__top_gpiov2 t:sky130_fd_sc_hd__dfxtp_1
yosys check -assert
yosys stat -liberty $core_lib
yosys write_verilog -noattr -noexpr $::env(NETLIST)

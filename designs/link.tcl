# Link one netlist against one Liberty file, from LIBERTY, NETLIST and TOP, and list its instances.
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

foreach instance [get_cells *] {
    puts "instance [get_full_name $instance] [get_property $instance ref_name]"
}

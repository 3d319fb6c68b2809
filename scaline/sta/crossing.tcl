# One OpenSTA session of the crossing design, driven by scaline/sta/flow.py through the environment.
# Lines that start with "scaline" mark the report that follows them.

proc env_list {name} {
    if {[info exists ::env($name)]} { return $::env($name) }
    return {}
}

# one file per cell name on each side, in the order given
foreach path [env_list LIBERTY_MIN] { read_liberty -min $path }
foreach path [env_list LIBERTY_MAX] { read_liberty -max $path }
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdc $::env(SDC)

set digits 6

# binding: each listed arc edge at one table entry, with no parasitics
if {[env_list BINDING] ne {}} {
    set file [open $::env(BINDING)]
    set entries [split [string trim [read $file]] "\n"]
    close $file
    set arcs {}
    foreach entry $entries {
        lassign $entry side instance from to edge_in slew edge_out load
        set_assigned_transition -$side -$edge_in $slew [get_pins $instance/$from]
        # set_load takes no edge on a net, so both edges share one load
        set_load -$side -subtract_pin_load $load [get_nets -of_objects [get_pins $instance/$to]]
        if {[lsearch -exact $arcs "$instance $from $to $side"] < 0} { lappend arcs "$instance $from $to $side" }
    }
    foreach arc $arcs {
        lassign $arc instance from to side
        puts "scaline dcalc $arc"
        report_dcalc -from $instance/$from -to $instance/$to -$side -digits $digits
        puts "scaline end"
    }
    exit
}

if {[env_list SPEF] ne {}} { read_spef $::env(SPEF) }

# every calculator in turn, each followed by the whole report
set calculators [env_list CALCULATORS]
if {$calculators eq {}} { set calculators default }
foreach calculator $calculators {
    if {$calculator ne "default"} { set_delay_calculator $calculator }
    puts "scaline calculator $calculator"

    foreach instance [get_cells *] {
        set name [get_full_name $instance]
        set reported {}
        foreach edge [join [get_timing_edges -of_objects $instance]] {
            set from [get_property [$edge from_pin] lib_pin_name]
            set to [get_property [$edge to_pin] lib_pin_name]
            # setup and hold share their pins, and one report_dcalc gives both
            if {[lsearch -exact $reported "$from $to"] >= 0} { continue }
            lappend reported "$from $to"
            foreach side {min max} {
                puts "scaline dcalc $name $from $to $side"
                report_dcalc -from $name/$from -to $name/$to -$side -digits $digits
                puts "scaline end"
            }
        }
    }

    # the delays that the timing used: cell arcs from every input pin, wires from every driver
    foreach pin [concat [get_pins *] [get_ports *]] {
        if {[get_property $pin direction] in {input output}} {
            puts "scaline edges [get_full_name $pin]"
            report_edges -from $pin -digits $digits
            puts "scaline end"
        }
    }
    foreach pin [concat [get_pins *] [get_ports *]] {
        puts "scaline slews [get_full_name $pin]"
        report_slews -digits $digits $pin
        puts "scaline end"
        puts "scaline arrival [get_full_name $pin]"
        report_arrival -digits $digits $pin
        puts "scaline end"
    }
}

# Times each path of $GALE_PATHS/paths.tcl with only its switching input arriving, on its own edge, and every
# other input held by case analysis, as ngspice runs it.
set build $::env(GALE_PATHS)
source $build/paths.tcl
read_liberty $::env(GALE_LIBERTY)
read_verilog $build/top.v
link_design $design

create_clock -name virtual -period 10
set_output_delay 0 -clock virtual [all_outputs]

foreach path $paths {
    lassign $path number input edge output output_edge sides held
    # An input with arrivals on both edges would merge the other edge's slew into nets where the two
    # reconverge, which ngspice, with one edge, never sees.
    set port [get_ports $input]
    set_input_delay -$edge 0 -clock virtual $port
    # OpenSTA takes the worst slew over every arc into a gate's output, a held pin's among them, so no input
    # keeps the transition of an earlier path and the arcs of the cell pins that hold their level are off
    set_input_transition 0 [all_inputs]
    set_input_transition -$edge $input_slew $port
    foreach {pin level} $sides {
        set_case_analysis $level [get_ports $pin]
    }
    foreach pin $held {
        set_disable_timing [get_pins $pin]
    }
    puts "GALE PATH $number"
    # The output edge is named, because an enable arc holds a table for each output edge.
    report_checks -${edge}_from $port -${output_edge}_to [get_ports $output] -format full -digits 4 \
        -fields {input_pins slew cap}
    foreach {pin level} $sides {
        unset_case_analysis [get_ports $pin]
    }
    foreach pin $held {
        unset_disable_timing [get_pins $pin]
    }
    unset_input_delay -$edge -clock virtual $port
    puts "GALE END $number"
}

write_sdf -digits 4 $build/$design.sdf
puts "GALE SDF"
read_sdf $build/$design.sdf
puts "GALE DONE"

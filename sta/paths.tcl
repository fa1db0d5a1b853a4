# Times each path of $GALE_PATHS/paths.tcl with its side inputs held by case analysis.
set build $::env(GALE_PATHS)
source $build/paths.tcl
read_liberty $::env(GALE_LIBERTY)
read_verilog $build/top.v
link_design $design

create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $input_slew [all_inputs]

foreach path $paths {
    lassign $path number input edge output output_edge sides
    foreach {pin level} $sides {
        set_case_analysis $level [get_ports $pin]
    }
    puts "GALE PATH $number"
    # The output edge is named, because an enable arc holds a table for each output edge.
    report_checks -${edge}_from [get_ports $input] -${output_edge}_to [get_ports $output] -format full -digits 4 \
        -fields {input_pins slew cap}
    foreach {pin level} $sides {
        unset_case_analysis [get_ports $pin]
    }
    puts "GALE END $number"
}

write_sdf -digits 4 $build/$design.sdf
puts "GALE SDF"
read_sdf $build/$design.sdf
puts "GALE DONE"

# DESIGN
# The run script that pimro.paths writes sets liberty, netlist, top, slew (ns), load (pF) and paths.
read_liberty $liberty
read_verilog $netlist
link_design $top
set_cmd_units -time ns -capacitance pF
set_input_transition $slew [all_inputs]
set_load $load [all_outputs]

# PATHS
foreach path $paths {
  lassign $path name from from_edge to to_edge
  puts "PIMRO_PATH $name"
  report_checks -unconstrained -path_delay max \
    -${from_edge}_from [get_ports $from] -${to_edge}_to [get_ports $to] \
    -format full -fields {slew cap input_pins} -digits 6
  puts "PIMRO_END $name"
}
puts "PIMRO_DONE"

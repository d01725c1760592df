# etwave: OpenSTA on the netlist of a path check (etwave.stapaths: several flops;
# etwave.stalatch: clock gate -> flop -> latches).  Filled in by their sta_script;
# every line that prints is a marker or a report the module parses, so anything else
# that sta prints fails the check.
$read_libs
read_verilog $verilog
link_design $top
set_cmd_units -time ns -capacitance pF
puts "ETWAVE_UNITS_BEGIN"
report_units
puts "ETWAVE_UNITS_END"
# async clear and preset arcs take part in timing (off by default in OpenSTA)
set sta_preset_clear_arcs_enabled 1
$constraints
$reports
puts "$done"

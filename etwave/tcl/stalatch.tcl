# etwave: OpenSTA on the clock-gate -> flop -> latch netlist (etwave.stalatch).
# Filled in by etwave.stalatch.sta_script; every line that prints is a marker or a
# report the module parses, so anything else that sta prints fails the check.
$read_libs
read_verilog $verilog
link_design $top
set_cmd_units -time ns -capacitance pF
puts "ETWAVE_UNITS_BEGIN"
report_units
puts "ETWAVE_UNITS_END"
# the flop's clear arc launches the latch D's fall (off by default in OpenSTA)
set sta_preset_clear_arcs_enabled 1
$constraints
$reports
puts "$done"

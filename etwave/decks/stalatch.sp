* etwave deck: clock gate -> flop -> two latches in one transient for the OpenSTA latch
* path check ($kind netlists), corner $corner.  The inputs are ideal linear ramps, the
* nets carry linear wire capacitors; the stimulus is described in etwave.stalatch.  The
* cells' netlists are written into the deck, so the deck text is all of the circuit.
.lib $corner_lib $section
$netlists
.param vdd=$vdd
.temp $temp
VDD VDD 0 {vdd}
VSS VSS 0 0
$instances
.end

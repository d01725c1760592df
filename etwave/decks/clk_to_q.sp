* etwave deck: CLK->Q of $cell ($kind netlist), corner $corner
* RESET_B clears Q, then Q rises on the first CLK rising edge (D=1) and falls on the
* second (D=0).  CLK edges are linear 0-100% ramps of length ramp; Q drives the lumped
* capacitor cl; Q_N is left open.  The points change the .param line only.
* The cell's netlist is written into the deck, so the deck text is all of the circuit.
.lib $corner_lib $section
$netlist
.param vdd=$vdd ramp=100p cl=10f tc1=1n td=2n tc2=4n tc3=6n
.temp $temp
VDD VDD 0 {vdd}
VSS VSS 0 0
$stimulus
X1 $ports $cell
CL Q 0 {cl}
.end

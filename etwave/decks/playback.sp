* etwave deck: ECSM playback into the D pin of an sg13g2_dfrbp_1 (the kit's plain netlist,
* renamed $receiver here)
* mode=$mode.  'driver': the D pin is driven by the Q of $cell ($kind netlist) clocked
* by a linear CLK ramp, with the extra load cl on Q.  'pwl': the D pin is driven by
* an ideal source playing the written ECSM waveform; the driver flop is absent.
* The receiver's CLK is held low (its master latch is transparent) and RESET_B high,
* so its internal node Db follows D.
.lib $corner_lib $section
$netlist
$receiver_netlist
.param vdd=$vdd ramp=100p cl=10f tc1=1n td=2n tc2=4n tc3=6n
.temp $temp
VDD VDD 0 {vdd}
VSS VSS 0 0
VRR RR 0 {vdd}
VRC RC 0 0
$driver
X2 $receiver_ports $receiver
.end

* etwave deck fragment: the CLK->Q stimulus, shared by the characterisation deck and the
* playback's driver deck.  RESET_B clears Q; D is 1 at the first CLK rising edge (tc1) and
* 0 at the second (tc3); CLK edges are linear 0-100% ramps of length ramp.
VR RESET_B 0 PWL(0 0 0.2n 0 0.3n {vdd})
VD D 0 PWL(0 {vdd} {td} {vdd} {td+0.1n} 0)
VC CLK 0 PWL(0 0 {tc1} 0 {tc1+ramp} {vdd} {tc2} {vdd} {tc2+ramp} 0 {tc3} 0 {tc3+ramp} {vdd})

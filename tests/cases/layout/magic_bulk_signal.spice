* shaped like Magic's sim-style output: the NMOS bulk is on the output node Y.

.subckt inv_cell Y VDD A VSS
X0 Y A VSS Y sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
C0 Y A 0.05f
.ends

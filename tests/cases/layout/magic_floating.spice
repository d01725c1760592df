* shaped like Magic's sim-style output: node a_5_5# is on a capacitor only.

.subckt inv_cell Y VDD A VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
C0 Y A 0.05f
C1 a_5_5# VSS 0.02f
.ends

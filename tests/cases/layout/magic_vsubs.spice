* shaped like Magic's sim-style output: an inverter whose substrate node is
* named VSUBS and whose PMOS bulk is an n-well node on nothing else.

.subckt inv_cell Y VDD A VSS
X0 Y A VSS VSUBS sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=0.13u
X1 Y A VDD w_0_600# sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
C0 Y A 0.05f
C1 Y VSUBS 0.2f
C2 w_0_600# VSUBS 0.3f
C3 VSS VSUBS 0.1f
.ends

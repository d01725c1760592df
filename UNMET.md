# The unmet list

Every cell, arc type, corner, format, proof, fault and figure of the etwave specification
that is not yet built or not yet met, each with its reason.  CI prints this list at the end
of every run (`python -m etwave.unmet`).  No release while it holds a row.  Accuracy gates
never stand here: a missed accuracy gate fails CI.

Built and judged in CI today (issue 2): sg13g2_dfrbp_1, corner typ 1.20 V 25 C (cornerMOSlv
mos_tt), arc CLK->Q (Q rising and falling) from the kit's plain netlist and from its layout
(Magic extraction with parasitic capacitances, LVS with netgen); NLDM cell_rise, cell_fall,
rise_transition, fall_transition and ECSM voltage waveforms written; gates: kit median,
unseen points, ECSM playback, OpenSTA read and CLK->Q arrival, Yosys import and mapping,
LVS; planted faults: ECSM time unit x1000, output pull-down NMOS length doubled; Liberty
parse -> write -> parse of all six shipped corners.

| id | area | item | state | reason |
|---|---|---|---|---|
| U01 | cell | sg13g2_dfrbpq_2 | not built | issue 2 covers sg13g2_dfrbp_1 only |
| U02 | cell | sg13g2_sdfbbp_1 | not built | issue 2 covers sg13g2_dfrbp_1 only; its shipped cell alone written by our writer is 64 KB, over the 50 KB split limit |
| U03 | cell | sg13g2_sdfrbpq_1 | not built | issue 2 covers sg13g2_dfrbp_1 only |
| U04 | cell | sg13g2_dlhq_1 (latch) | not built | no latch characterisation yet (D->Q transparent arc, latch group) |
| U05 | cell | sg13g2_dllrq_1 (latch) | not built | no latch characterisation yet |
| U06 | cell | sg13g2_slgcp_1 (clock gate) | not built | no clock-gate characterisation yet (statetable cell) |
| U07 | corner | typ 1.50 V 25 C | not built | only typ 1.20 V 25 C is defined in etwave/corner.py |
| U08 | corner | slow 1.08 V 125 C | not built | as U07 |
| U09 | corner | slow 1.35 V 125 C | not built | as U07 |
| U10 | corner | fast 1.32 V -40 C | not built | as U07 |
| U11 | corner | fast 1.65 V -40 C | not built | as U07 |
| U12 | corner | the team's reduced supply (Release 3 scale) | not built | no supply chosen yet; no scale routine |
| U13 | arc | RESET_B->Q (clear) waveforms and tables | not built | only CLK->Q is characterised |
| U14 | arc | Q_N arcs (CLK->Q_N, RESET_B->Q_N) | not built | Q_N is written with its function and no timing |
| U15 | arc | setup and hold (D vs CLK), by bisection with a CLK->Q pushout criterion | not built | no constraint search yet |
| U16 | arc | recovery and removal (RESET_B vs CLK) | not built | no constraint search yet |
| U17 | arc | min_pulse_width of CLK and RESET_B | not built | not characterised |
| U18 | entry | input pin capacitance of CLK, D, RESET_B | not built | not measured, so not written (OpenSTA then takes 0 for the pins) |
| U19 | entry | internal and leakage power | not built | not characterised |
| U20 | format | split one file per cell and corner for every cell, and merge with make | not built | only the one written cell file exists; no merge target; every per-cell file of a corner is named library etwave_<corner>, and OpenSTA warns (Warning 1140) when two files of one library name are read together, so split and merge must settle the names |
| U21 | format | subset of a shipped corner by cell as a command | not built | etwave.liberty.subset exists as a function only |
| U22 | format | SPEF and SDF written and read by OpenSTA | not built | etwave writes neither; OpenSTA's check has the hook for them |
| U23 | proof | error histograms per arc class | not built | only worst and median figures are reported |
| U24 | proof | CharLib deltas printed per arc | not built | CharLib is not installed or run yet (tool-facts: it needs PySpice 1.5 and a wrapper) |
| U25 | figure | whole timed paths within 10% of direct ngspice | not built | no multi-cell path is timed yet |
| U26 | proof | scale: delays and waveforms at a reduced supply against fresh ngspice, misses listed by arc | not built | Release 3 |
| U27 | proof | model cards from 100 Monte Carlo samples with a fixed seed, one deck per sample, with slew and load context; report naming the kit's statistical parameters | not built | Release 3 |
| U28 | proof | virtual instances over scan flop -> clock gate -> latch: 1000-instance worst-delay distribution against 50 direct Monte Carlo instances | not built | Release 3 |
| U29 | proof | study: cards without slew and load context against cards with it | not built | Release 3 |
| U30 | fault | rise and fall ECSM waveforms swapped on sg13g2_dfrbpq_2 CLK->Q | not built | sg13g2_dfrbpq_2 is not characterised |
| U31 | fault | the scale routine takes min where it should take max | not built | no scale routine |
| U32 | fault | a wrong timing sense | not built | no patch or catching check yet |
| U33 | test | a test comparing SDC and corner-RC pairs with the specification's values | not built | no SDC or RC corners are used yet (thresholds, derate, units, limits and the corner are compared) |
| U34 | test | worst-instance reduction (virtual instances) min/max test | not built | no virtual instances |
| U35 | kit | sg13g2_moslv_stat.lib: the pmos `muew` line lacks a comma before `num_sigmas`, so that parameter never varies | found in a file we cannot change | recorded in the shared tool notes (not yet re-measured by this project); matters for U27 |
| U36 | tool | OpenSTA reads ECSM groups and does not use them | found in a tool we cannot change | so ECSM is proven only by ngspice playback |

# The unmet list

Every cell, arc type, corner, format, proof, fault and figure of the etwave specification
that is not yet built or not yet met, each with its reason.  CI prints this list at the end
of every run (`python -m etwave.unmet`).  No release while it holds a row.  Accuracy gates
never stand here: a missed accuracy gate fails CI.

Built and judged in CI today (the issues on the four flip-flops, the latches and clock gate,
constraints and integrity): the four flip-flops sg13g2_dfrbp_1, sg13g2_dfrbpq_2,
sg13g2_sdfrbpq_1 and sg13g2_sdfbbp_1, the latches sg13g2_dlhq_1 and sg13g2_dllrq_1 and the
clock gate sg13g2_slgcp_1 at corner typ 1.20 V 25 C (cornerMOSlv mos_tt), from the kit's
plain netlist and from its layout (Magic extraction with parasitic capacitances, LVS with
netgen); every delay arc derived from the cells' logic, NLDM tables, ECSM voltage waveforms on
every arc of Q and GCLK (the scan flops' unconditional CLK arcs included), input pin
capacitances; every constraint arc by bisection with a push-out criterion, CI judging one table
of every timing_type and `make constraints` every table; gates: kit median (the specification's 10% and 25%, no bound widened),
unseen points and unseen slew pairs, timing sense and type, ECSM playback, pin capacitance,
OpenSTA read, the four-flop and the clock gate -> flop -> latch path checks and the OpenSTA
constraint checks against ngspice, Yosys import and mapping, LVS, the statetable at DC; every
gate ends as pass, miss or could not run (exit 0, 1, 2); planted faults as README lists them.
The models that miss are on this list by name with their measured errors and are left out of
the written library: on the extracted netlist the constraint tables of U48; on the
plain netlist the constraint tables of U50.  No cell is left out: the four cells that were
(sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_sdfbbp_1, sg13g2_sdfrbpq_1, extracted netlist) missed
the kit median while the extracted netlist counted the layout twice (the model's layout
allowance on top of the extracted capacitances); with pre_layout=0 they pass (the issue 22/23
report).  Clear and preset tables, a latch's clear and the clock gate's CLK->GCLK hold the
worst over every state of the logic in which the arc happens, and every constraint table the
worst over the levels of its other inputs under which it matters (README, "How it works"; the
stored state before a constraint probe is not drawn, U56).
CI runs every gate on the extracted netlist and the kit-median and sense gates on the plain
one (README, section "CI and its sample"); `make sample` runs every gate on both.

| id | area | item | state | reason |
|---|---|---|---|---|
| U07 | corner | typ 1.50 V 25 C | not built | only typ 1.20 V 25 C is defined in etwave/corner.py |
| U08 | corner | slow 1.08 V 125 C | not built | as U07 |
| U09 | corner | slow 1.35 V 125 C | not built | as U07 |
| U10 | corner | fast 1.32 V -40 C | not built | as U07 |
| U11 | corner | fast 1.65 V -40 C | not built | as U07 |
| U12 | corner | the team's reduced supply (Release 3 scale) | not built | no supply chosen yet; no scale routine |
| U19 | entry | internal and leakage power | not built | not characterised |
| U20 | format | split one file per cell and corner for every cell, and merge with make | not built | one file per cell is written; no split of shipped files and no merge target; each written file now has its own library name (etwave_<corner>__<cell>), so OpenSTA reads the four together without Warning 1140, and a merged library's name is still to be settled (issue 8) |
| U21 | format | subset of a shipped corner by cell as a command | not built | etwave.liberty.subset exists as a function only |
| U22 | format | SPEF and SDF written and read by OpenSTA | not built | etwave writes neither; OpenSTA's check has the hook for them |
| U23 | proof | error histograms per arc class | not built | only worst and median figures are reported |
| U24 | proof | CharLib deltas printed per arc | not built | CharLib is not installed or run yet (the shared tool notes, section "CharLib 1.0.0 (PyPI) as a peer": it needs PySpice 1.5 and a wrapper) |
| U25 | figure | whole timed paths within 10% of direct ngspice, on the path scan flop -> clock gate -> latch | not built | one path is timed whole at typ: clock port -> sg13g2_slgcp_1 -> sg13g2_dfrbp_1 -> sg13g2_dllrq_1 Q (gate "OpenSTA latch paths", judged at 5% or 2 ps); no timed path starts at a scan flop, and none at other corners |
| U26 | proof | scale: delays and waveforms at a reduced supply against fresh ngspice, misses listed by arc | not built | Release 3 |
| U27 | proof | model cards from 100 Monte Carlo samples with a fixed seed, one deck per sample, with slew and load context; report naming the kit's statistical parameters | not built | Release 3 |
| U28 | proof | virtual instances over scan flop -> clock gate -> latch: 1000-instance worst-delay distribution against 50 direct Monte Carlo instances | not built | Release 3 |
| U29 | proof | study: cards without slew and load context against cards with it | not built | Release 3 |
| U31 | fault | the scale routine takes min where it should take max | not built | no scale routine |
| U33 | test | a test comparing SDC and corner-RC pairs with the specification's values | not built | no SDC or RC corners are used yet (thresholds, derate, units, limits and the corner are compared) |
| U34 | test | worst-instance reduction (virtual instances) min/max test | not built | no virtual instances |
| U35 | kit | sg13g2_moslv_stat.lib: the pmos `muew` line lacks a comma before `num_sigmas`, so that parameter never varies | found in a file the project cannot change | recorded in the shared tool notes (not yet re-measured by this project); matters for U27 |
| U36 | tool | OpenSTA reads ECSM groups and does not use them | found in a tool the project cannot change | so ECSM is proven only by ngspice playback |
| U39 | kit | the shipped sg13g2_sdfbbp_1 declares CLK->Q and CLK->Q_N with when "SCE" and unconditional, but not with when "!SCE" (sg13g2_sdfrbpq_1 declares all three) | found in a file the project cannot change | etwave derives the "!SCE" arcs from the logic and writes them; they have no kit table, so their kit median is not judged (the other gates judge them); tests/test_derive.py holds the strict expected failure of the derived-equals-shipped test for this cell |
| U40 | tool | OpenSTA disables an unconditional arc when a conditional arc of the same pins is enabled by case analysis | found in a tool the project cannot change | so the four-flop OpenSTA check judges the scan flops' conditional CLK arcs (sg13g2_sdfrbpq_1 at !SCE, sg13g2_sdfbbp_1 at SCE) and not their unconditional ones, which the kit-median, unseen-point and playback gates judge |
| U44 | kit | the shipped sg13g2_dlhr_1 and sg13g2_dlhrq_1 (latches with an active-low clear, not cells of the specification) declare no RESET_B->Q release arc through the open latch; sg13g2_dllrq_1 declares it | found in a file the project cannot change | etwave derives the release arc from the logic of all three (tests/test_statetable.py names the difference) |
| U45 | tool | OpenSTA 3.1.0 builds a latch's D->Q arc with the sense of its latch group's data_in and does not read the timing group's timing_sense | found in a tool the project cannot change | so issue 6's planted wrong sense on a latch D->Q arc cannot be caught by an OpenSTA arrival (every arrival and slew stays the same, tests/test_stalatch.py); the sense gate catches it (tests/test_faults.py) |
| U47 | figure | CI within 60 minutes on a machine of 2 cores (and the constraints issue's 20 minutes on 8) | not met | clean-clone `.ci/run` with an empty HOME at e944408 on this machine's 8 cores, 19 and 20 December: 6,703 s; 2,089 passed, 1 xfailed (the kit finding on sg13g2_sdfbbp_1's CLK arcs), make test exit status 0, the unmet list printed last (32 rows); its sample job (every gate passed) took 34,908 worker CPU seconds and 5,578 s of wall time for 17,722 points (the constraint sample 15,654 CPU s, the ECSM playback 7,319, the extracted delay arcs 6,691, the plain delay arcs 2,809, the constraint unseen pairs 2,020), 1.8 to 2.3 times the CPU seconds of each part in the earlier clean-clone run of the same code in the session whose commits did not land (CI 2,851 s on 8 cores; the sample job 17,545 CPU s, 2,350 s; the extracted delay arcs, the same 1,332 transients, 2,973); the cause was not traced further, and vmstat read 7% to 42% CPU steal during it (a shared host).  So CI on 8 cores ends within 60 minutes only on a day of the earlier run's speed.  The constraint sample cost 1,388 CPU s before its tables were probed in every side state (the issue 28/29 report): sg13g2_sdfbbp_1's non_seq_setup and non_seq_hold tables have 16 side states each.  At the earlier run's speed the sample job alone needs about 8,800 worker CPU seconds per core on 2 cores, so CI on 2 cores cannot end within 60 minutes; no 2-core run was made at e944408.  Earlier: 1,447 s on 8 cores at 87b878a, a 2-core run at c30c4f9 stopped after 72 minutes, 3,097 s on 2 cores at 474cf47.  Not mended here: playback and fault tests that simulate only what they judge (the issue on half the simulation per model, items 2 to 4), and a constraint sample that does not search every side state of sg13g2_sdfbbp_1's non_seq tables at every point |
| U48 | arc | extracted netlist, typ 1.20 V 25 C, constraint tables that miss (full extracted run with every table the worst over its side states, pre_layout=0, `python -m etwave sample --constraints all --kinds extracted`; the issue 28/29 report): kit median against 10%: sg13g2_sdfrbpq_1 CLK->SCE setup_rising fall_constraint 47.2%; sg13g2_sdfbbp_1 CLK->RESET_B removal_rising rise_constraint 38.7%; sg13g2_dfrbp_1 CLK->D setup_rising rise_constraint 34.8%; sg13g2_sdfbbp_1 CLK->SCE hold_rising rise_constraint 34.4%; sg13g2_dfrbpq_2 CLK->D setup_rising rise_constraint 34.0%; sg13g2_dlhq_1 GATE->D setup_falling fall_constraint 29.0%; sg13g2_dlhq_1 GATE->D hold_falling fall_constraint 27.5%; sg13g2_sdfbbp_1 CLK->RESET_B recovery_rising rise_constraint 26.2%; sg13g2_slgcp_1 CLK->GATE setup_rising rise_constraint 25.7%; sg13g2_dfrbp_1 CLK->RESET_B recovery_rising rise_constraint 23.8%; sg13g2_dfrbpq_2 CLK->RESET_B recovery_rising rise_constraint 23.7%; sg13g2_dfrbp_1 CLK->D setup_rising fall_constraint 22.4%; sg13g2_dfrbp_1 CLK->D hold_rising rise_constraint 21.3%; sg13g2_slgcp_1 CLK->SCE setup_rising rise_constraint 20.4%; sg13g2_dfrbpq_2 CLK->D hold_rising rise_constraint 19.3%; sg13g2_dfrbpq_2 CLK->D setup_rising fall_constraint 19.1%; sg13g2_sdfrbpq_1 CLK->SCE hold_rising rise_constraint 18.7%; sg13g2_sdfbbp_1 CLK->SCE setup_rising fall_constraint 17.9%; sg13g2_sdfbbp_1 CLK->D setup_rising rise_constraint 17.5%; sg13g2_sdfbbp_1 CLK->D hold_rising rise_constraint 17.1%; sg13g2_dfrbp_1 CLK->RESET_B removal_rising rise_constraint 16.5%; sg13g2_sdfrbpq_1 CLK->SCD setup_rising fall_constraint 16.3%; sg13g2_sdfrbpq_1 CLK->RESET_B recovery_rising rise_constraint 15.8%; sg13g2_sdfbbp_1 CLK->SCE setup_rising rise_constraint 15.7%; sg13g2_sdfbbp_1 CLK->D setup_rising fall_constraint 15.6%; sg13g2_dllrq_1 GATE_N->RESET_B recovery_rising rise_constraint 15.0%; sg13g2_sdfbbp_1 CLK->SET_B recovery_rising rise_constraint 14.6%; sg13g2_dllrq_1 GATE_N->RESET_B removal_rising rise_constraint 14.6%; sg13g2_sdfbbp_1 CLK->D hold_rising fall_constraint 14.6%; sg13g2_sdfrbpq_1 CLK->SCD setup_rising rise_constraint 14.2%; sg13g2_slgcp_1 CLK->GATE hold_rising rise_constraint 13.9%; sg13g2_sdfrbpq_1 CLK->D setup_rising rise_constraint 13.9%; sg13g2_slgcp_1 CLK->GATE hold_rising fall_constraint 12.8%; sg13g2_slgcp_1 CLK->GATE setup_rising fall_constraint 12.5%; sg13g2_sdfrbpq_1 CLK->D setup_rising fall_constraint 12.5%; sg13g2_dfrbpq_2 CLK->RESET_B removal_rising rise_constraint 12.2%; sg13g2_sdfrbpq_1 CLK->RESET_B removal_rising rise_constraint 12.0%; sg13g2_dfrbp_1 CLK->D hold_rising fall_constraint 11.6%; sg13g2_slgcp_1 CLK->SCE setup_rising fall_constraint 10.7%; sg13g2_dllrq_1 GATE_N->D setup_rising rise_constraint 10.6%; sg13g2_sdfbbp_1 CLK->SET_B removal_rising rise_constraint 10.2%; unseen pairs (worst side ratio against 1): sg13g2_sdfbbp_1 CLK->SCE setup_rising rise_constraint 1.094; sg13g2_sdfbbp_1 CLK->SET_B recovery_rising rise_constraint 1.013 | model misses: left out of the written library | listed in etwave.conjob.LISTED_MISSES with the gate that misses: every run that holds one judges it again (gates "constraint listed misses" and "constraint listed unseen misses"), which fails once it passes; CI's sample holds five of them (sg13g2_dfrbp_1 CLK->D setup_rising rise_constraint and hold_rising fall_constraint, sg13g2_dlhq_1 GATE->D setup_falling fall_constraint, sg13g2_dllrq_1 GATE_N->RESET_B recovery and removal), `make constraints` judges all.  Of the run's 80 extracted tables 41 miss the kit median and 39 pass; 78 pass their unseen pairs.  Against the run before the side states (the issue 22/23 report): sg13g2_sdfrbpq_1 CLK->D and CLK->SCD setup_rising fall_constraint miss now (a second side state needs more), sg13g2_sdfbbp_1 CLK->SCE hold_rising fall_constraint passes now, and sg13g2_sdfbbp_1 CLK->SCE setup_rising rise_constraint (listed by its kit median) also misses its unseen pairs.  The plain netlist's tables of the same arcs mostly pass the plain limit (U50, measured before the side states); each table's stored state before its timed transitions is one of two (U56) |
| U49 | tool | OpenSTA 3.1.0 reads a cell's min_pulse_width tables as 0 when the cell has no setup or hold timing group | found in a tool the project cannot change | measured by tests/test_staconstraint.py (the required pulse width reads 0 for both polarities); the OpenSTA constraint check reports it as a problem, never a pass; the written files that hold a pulse width also hold the cell's hold tables |
| U50 | arc | plain netlist, typ 1.20 V 25 C, constraint tables that miss (full plain run of the issue 7 report, at 9d99fa4, when each table held its first side state only; the full plain run was not made again after the side states, so these figures and the plain tables that pass are not re-measured with them): kit median against 25%: sg13g2_sdfbbp_1 CLK->SCE setup_rising rise_constraint 46.5%; sg13g2_sdfbbp_1 CLK->SCE hold_rising rise_constraint 45.3%; sg13g2_sdfbbp_1 CLK->SCE hold_rising fall_constraint 30.8%; sg13g2_sdfrbpq_1 CLK->SCE setup_rising fall_constraint 28.0%; sg13g2_sdfrbpq_1 CLK->SCE hold_rising rise_constraint 27.8%; unseen pairs (worst side ratio against 1): sg13g2_sdfbbp_1 CLK->SET_B recovery_rising rise_constraint 1.004 | model misses: left out of the written library | listed in etwave.conjob.LISTED_MISSES with the gate that misses: every run that holds one judges it again (gates "constraint listed misses" and "constraint listed unseen misses"), which fails once it passes; CI's sample holds none of them, `make constraints` judges them. |
| U56 | proof | constraint tables over the stored state before the timed transitions (the history) | not built | since the issue on constraint side states each constraint table is the worst over every assignment of its side inputs (the inputs other than its two timed pins) under which the order of its two timed transitions matters (etwave.constraint.state_specs: 260 states in the 80 tables of the seven cells), and the gates (unseen pairs, the OpenSTA constraint checks' ngspice side, the listed misses) probe every one of them.  Within one side assignment the probe takes the stored state that makes the output change in the relaxed order where the logic allows one (a flop's setup: Q holding the other value); the other stored state, where the output must hold (judged by the glitch form), is probed neither by the tables nor by the gates |
| U57 | figure | OpenSTA constraint check against ngspice on every extracted table (`make constraints`) | not met | the full extracted run of U48 (and the run before it, the issue 22/23 report): 199 of 200 cases agree; sg13g2_dfrbp_1 CLK->D hold_rising rise_constraint (a listed table, timed from its check copy) at slews 0.2137/0.8121 ns: OpenSTA's interpolated constraint -36.911 ps, and at -38.911 ps (the constraint less the 2 ps allowance) ngspice passes with a push-out of 9.9% against the 10% criterion, where it must fail.  So `make constraints` fails on this gate; CI's sample does not hold this table.  The table's own unseen pairs pass; not investigated further |

# Constraint tables at their worst side state; samples/ that are what the product writes

What the issues on a constraint table written in one side state (28) and on a listed miss
committed in samples/ (29) changed, at typ 1.20 V 25 C, and what was run to show it.  All runs
on this project's machine kind (8 cores), 18 and 19 December 2026.

## Issue 28: every side state of a constraint table, the worst written

The fault: each constraint table was probed with its other inputs (its side inputs) at one
configuration, the logic's first in which the order of its two timed transitions matters, and
every gate drew the same one, so sg13g2_sdfrbpq_1 CLK->SCE setup_rising rise_constraint was
written for D=0, SCD=1 while D=1, SCD=0 needs up to 50.8 ps more (shared case c-02).

What changed (README, "How it works" and "Gates"; etwave.constraint, etwave.conjob,
etwave.staconstraint):

- `etwave.constraint.state_specs`: every assignment of a table's side inputs under which some
  configuration the logic reaches makes the order of its two timed transitions matter (a pulse:
  changes the output) is a side state, reached by the shortest set-up from the same start; the
  first is the configuration used before.  The seven cells' 80 tables have 260 states: 30
  tables have one, the scan flops' D, SCD and SCE tables two, their recovery and removal four,
  sg13g2_sdfbbp_1's non_seq tables 16 and its SET_B pulse 32.  Within one side assignment the
  stored state is the one that makes the output change; the other is not probed (unmet list U56).
- `etwave.constraint.characterise`: a point's value is the least separation that passes in
  every state.  At the axes' ends every state is searched over the whole bracket; at a later
  point the state that was the worst at the nearest point is searched first, every other state
  is probed at the value found (with its own relaxed probe), and a state that fails there is
  searched from that value up.  The table records which state each point took.
- The gates draw the states: at an unseen pair the probe at the written value plus the
  allowance must pass in every state and the one minus the allowance must fail in at least one;
  the OpenSTA constraint checks' ngspice side runs every state and passes a separation only
  where every state passes.
- Tests: tests/test_constraint_states.py (the states of every table, what each holds, that each
  left-out assignment is one where the order cannot matter; the worst state taken at every point
  on made-up boundaries that cross inside the grid, in both orders of the states; a dominated
  state's probe count; a state that could not run stops its table); tests/test_conjob.py and
  tests/test_staconstraint.py (each side of an unseen pair and the OpenSTA check's ngspice verdict
  over states, on unequal values in both orders, one state failing on each side);
  tests/test_faults.py with a deliberate-bug patch that takes the best state instead of the worst
  (caught by the worst-state tests by their values); tests/test_case_c02.py runs the shared case.

Case c-02 on the plain netlist, etwave's probes at (0.0629, 0.0348) ns (a scratch script
calling etwave.constraint.run_searches, code of this change): D=0, SCD=1 209.38 ps, D=1, SCD=0
262.02 ps, against the case's 209.5 and 261.7 ps.  On the extracted netlist the table written by
the run below, looked up bilinearly at the case's pairs (tests/libreader.py):

| pair (SCE, CLK) ns | needed (case) ps | written before ps | written now ps |
|---|---|---|---|
| (0.0629, 0.0348) | 295.3 | 244.5 | 295.2 |
| (0.1505, 0.1318) | 284.5 | 237.7 | 285.6 |
| (0.7574, 0.1284) | 392.6 | 350.4 | 393.5 |
| (1.9173, 0.0456) | 537.8 | 489.7 | 537.9 |
| (2.4495, 0.1823) | 523.4 | 482.9 | 523.9 |

sg13g2_sdfrbpq_1 CLK->D setup_rising fall_constraint at (0.4377, 2.1918): needed 84.2 ps (SCD=1),
written before 78.8 ps, now 84.4 ps.

The full extracted run, `python -m etwave sample --out out/full_ext --constraints all --kinds
extracted`, was made on 18 December 2026 by a session whose commits did not land (its machine was
shut down before its hand-in); its work was recovered and committed as e944408.  The code it ran
is that of e944408 but for docstrings and the listed misses, which were those of the issue 22/23
report and were brought up to date from this run; 8 workers: 7,942 s wall, 61,506 worker CPU s;
the tables 64,999 probes (5,728 s), their unseen pairs 14,963 (1,670 s).  How many of its points
came from the cache of earlier runs was not recorded, so these times are not a cost from an empty
cache: a repeat of `make samples` at e944408 from an empty cache on 19 December (8 workers) was
stopped after 10,161 s of wall time (set-up, extraction and the delay arcs 855 s, then 9,306 s in
the constraint tables, not yet finished), because the session's time would not hold both it and CI; it wrote no figures.  The
figures of the 18 December run:

- kit median (10%): 41 of 80 tables miss.  Against the run before the side states:
  sg13g2_sdfrbpq_1 CLK->D setup_rising fall_constraint (12.5%) and CLK->SCD setup_rising
  fall_constraint (16.3%) miss now, where a second state needs more (SCD=1, and D=1);
  sg13g2_sdfbbp_1 CLK->SCE hold_rising fall_constraint passes now (6.2%, listed at 44.4% before);
  the scan-enable tables moved most: sg13g2_sdfbbp_1 CLK->SCE setup_rising rise_constraint 41.0%
  to 15.7%, its hold_rising rise_constraint 43.6% to 34.4%, its setup_rising fall_constraint
  18.6% to 17.9%, sg13g2_sdfrbpq_1 CLK->SCE hold_rising rise_constraint 16.1% to 18.7%; every
  other listed figure is within 0.1 point of before (tables with one state are the same
  searches as before).  The list (etwave.conjob.LISTED_MISSES,
  unmet list U48) was brought up to date from these figures.
- unseen pairs: 78 of 80 pass; sg13g2_sdfbbp_1 CLK->SET_B recovery 1.013 (listed before) and
  sg13g2_sdfbbp_1 CLK->SCE setup_rising rise_constraint 1.094 (listed by its kit median; now by
  both gates).
- OpenSTA constraint checks: 199 of 200 cases agree, the one case of U57 as before.
- Every delay-arc gate passed (kit median, unseen points, sense, playback, pin capacitance,
  OpenSTA read, paths and latch paths, Yosys, LVS).
- Where a table has several states, the worst differs between them across the grid: the scan
  flops' SCE tables (sg13g2_sdfrbpq_1 setup rise: D=1, SCD=0 at 45 of 81 points, D=0, SCD=1 at
  36), sg13g2_sdfbbp_1's recovery, removal and non_seq tables (the non_seq_setup table's worst
  is one of 9 of its 16 states); in some tables one state is the worst everywhere
  (sg13g2_sdfrbpq_1 CLK->D setup_rising fall_constraint: SCD=1 at all 81 points, a state the
  table did not hold before).

Not run: the full plain run (`--kinds plain`) with the side states; the plain figures of U50 are
still those of the issue 7 report.

## Issue 29: samples/ as the product writes them

The fault: samples/ held sg13g2_dfrbp_1 CLK->D hold_rising fall_constraint, a listed miss
(11.6%).  The cause: the listed misses were brought up to date from the issue 22/23 run's
figures after that run had written the files, the files were committed as they were, and no test
compared samples/ with the list or with what the product writes.

What changed: `make samples` runs the full extracted job and copies its written files into
samples/.  The files committed in e944408 are those it wrote on 18 December in the session whose
commits did not land (out/samples, the code of e944408 but for docstrings, with the listed misses
above; 83,175 of its 83,311 points from the cache of the run above, 98 s; its verdict a miss of
the OpenSTA constraint checks only, the case of U57).  The repeat at e944408 above was stopped
before it wrote files, so that samples/ equals what e944408 writes was not shown by a full run in
this session; the tests below compare them with what CI's run writes where the two overlap.  Tests that fail when samples/ is not what the product
writes: tests/test_samples.py (a reader of its own: every derived table present unless listed, no
listed table present, every committed constraint table within the kit median, which finds the
old file's 11.59%), and tests/test_sample.py (the samples' delay tables, waveforms, pin
capacitances and CI's constraint sample equal to what CI's run writes).

## CI

Clean-clone `.ci/run` with an empty HOME and CI=true at e944408 on this machine's 8 cores, 19 and
20 December: 6,703 s; 2,089 passed, 1 xfailed (the kit finding on sg13g2_sdfbbp_1's CLK arcs), make test exit status 0, the unmet list printed last (32 rows).  The sample job inside it: "every gate passed"; 17,722 points (155 from
its own cache), 34,908 worker CPU s, 5,578 s wall; the parts in CPU s: extracted constraint
tables 15,654 (12,333 points), ECSM playback 7,319, extracted delay arcs 6,691 (1,332 points),
plain delay arcs 2,809, constraint unseen pairs 2,020 (2,064 points).  Every part took 1.8 to 2.3
times the CPU seconds of the same part in the earlier clean-clone run of the same code (but
docstrings and two fault tests mended after it), made in the session whose commits did not land:
CI 2,851 s (those two fault tests failed there on a probe label), the sample job 17,545 worker CPU s and 2,350 s wall, its constraint sample 8,112 CPU s
(1,388 at 87b878a, before the side states), the extracted delay arcs 2,973, the playback 3,764,
the plain delay arcs 1,330, the unseen pairs 1,143.  The extracted delay arcs are 1,332
transients here, planned by the same code but for docstrings; the cause of the difference was not traced further, and vmstat read 7%
to 42% CPU steal during this run (the host was shared).  Not run: CI on 2 cores (unmet list U47).

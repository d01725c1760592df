# Issue 7 figures: constraint arcs at typ 1.20 V 25 C, by bisection with a push-out criterion

Runs named below, all on this project's machine kind (8 cores), 17 December 2026.

## At the third stop (18 December 2026)

The extracted netlist's full run finished.  Run: `python -m etwave sample --constraints all
--kinds extracted`, at 379e8fb (6 workers; its probes mostly from the cache of the stopped run
of the second stop), then again at 4634b59 (3 workers, 272 s of wall time, 58,459 of 60,233
points from the cache) with its misses listed; the figures below are the second one's, and
every constraint value is the same in both.

- 80 extracted tables (every constraint arc of the seven cells), 5,562 table points, 53,780
  probes: 9.67 probes per point, median 7 per search, at most 22 (the limit is 24).  No probe's
  run failed in ngspice and no point could not run.
- Kit median against 10%: 19 tables pass (the 18 pulse widths, whose shipped values are mostly
  the ramp floor, and sg13g2_dfrbp_1 CLK->D hold_rising fall_constraint at 9.61%); 61 miss, from
  10.09% to 72.3%: the nine listed at the first stop and 52 more.  The 52 are listed by name with
  their figures (`etwave.conjob.LISTED_MISSES`; unmet list U55) and left out of the written
  library; the gate "constraint listed misses" judged all 61 again in the second run and each
  still misses.  The plain netlist's tables of the same arcs mostly pass the plain limit of 25%
  (U50 lists the six that do not), so the layout moves the constraints: the extracted netlist
  is simulated with the model's layout allowance still on, the double count the issue on values
  a team can trust measures and removes.
- Unseen pairs: 79 tables pass (worst side ratio 0.998, sg13g2_dfrbp_1 CLK->D hold_rising
  rise_constraint); sg13g2_sdfbbp_1 CLK->SET_B recovery_rising rise_constraint misses (1.013:
  at slews 1.492/1.054 ns the probe at the written value minus the allowance, 150.38 ps,
  recovered in time, so the written value is more than the allowance above the need there).
  The plain netlist's table of the same arc misses in the same way (1.004, U50).  It is listed
  with both figures ("kit median 22.6%; unseen pairs 1.013") and judged again by the gate
  "constraint listed unseen misses".
- OpenSTA constraint checks: 200 cases on 50 tables (setup and hold of every flop, latch and
  clock-gate table and the clock and enable pulses; recovery, removal, non_seq and the
  asynchronous pulses are not covered by the check), every case agrees with ngspice.  The first
  run could not decide one case: OpenSTA printed slack -0.008654 where required 9.826919 minus
  arrival 9.835571 is -0.008652, a difference of 2.0e-6 ns, just past the parser's consistency
  tolerance of 2e-6 ns.  OpenSTA keeps times in single precision (one float step near 10 ns is
  0.89e-6 ns), so that tolerance was tighter than the numbers it compares; it is 4e-6 ns now,
  with that output as a test fixture and cases just inside and just past it on both sides
  (tests/test_staconstraint.py).  This is a check that the report was read right, not an
  accuracy limit.
- Every other gate of the run passed (delay kit median worst 9.46% of 10%, unseen points 0.864,
  ECSM playback 0.329, pin capacitance 0.666, OpenSTA paths 0.667, latch paths 0.618).

CI (`.ci/run`, clean clone, empty HOME, its sample of nine tables, one per timing_type): on 2
cores 3,108 s at 2f6c753 and 3,097 s at 474cf47 (each while the other six cores ran a full
extracted constraint run), within the specification's 60 minutes; on 8 cores, nothing else
running, 1,245 s and 1,183 s at 907c0d8, about the issue's 20 minutes and not reliably within
it (unmet list U47; the issue on half the simulation per model takes it on).  Probes per
constraint point: 9.67 in the run above (halving); the false-position search of that issue
brings it to 7.28 on the same 80 tables (its report).

Per table (the run's report; "probes (per point)" counts every ngspice run of the table's
searches):

| netlist | table | kit median | unseen pairs | probes (per point) | floors | could not run |
|---|---|---|---|---|---|---|
| extracted | sg13g2_dfrbp_1 CLK->D setup_rising rise_constraint | 45.21% of 10% MISS (listed miss: not written) | 0.906x | 848 (10.5) | 0 | 0 |
| extracted | sg13g2_dfrbp_1 CLK->D setup_rising fall_constraint | 30.39% of 10% MISS (listed miss: not written) | 0.978x | 857 (10.6) | 0 | 0 |
| extracted | sg13g2_dfrbp_1 CLK->D hold_rising rise_constraint | 14.48% of 10% MISS (listed miss: not written) | 0.998x | 819 (10.1) | 0 | 0 |
| extracted | sg13g2_dfrbp_1 CLK->D hold_rising fall_constraint | 9.61% of 10% | 0.996x | 849 (10.5) | 0 | 0 |
| extracted | sg13g2_dfrbp_1 CLK->RESET_B recovery_rising rise_constraint | 32.85% of 10% MISS (listed miss: not written) | 0.902x | 776 (9.6) | 0 | 0 |
| extracted | sg13g2_dfrbp_1 CLK->RESET_B removal_rising rise_constraint | 25.91% of 10% MISS (listed miss: not written) | 0.007x | 669 (8.3) | 0 | 0 |
| extracted | sg13g2_dfrbp_1 CLK->CLK min_pulse_width rise_constraint | 1.00% of 10% | 0.279x | 283 (9.4) | 23 | 0 |
| extracted | sg13g2_dfrbp_1 CLK->CLK min_pulse_width fall_constraint | 1.00% of 10% | 0.767x | 298 (9.9) | 20 | 0 |
| extracted | sg13g2_dfrbp_1 RESET_B->RESET_B min_pulse_width fall_constraint | 1.00% of 10% | 0.615x | 296 (9.9) | 17 | 0 |
| extracted | sg13g2_dfrbpq_2 CLK->D setup_rising rise_constraint | 44.86% of 10% MISS (listed miss: not written) | 0.930x | 849 (10.5) | 0 | 0 |
| extracted | sg13g2_dfrbpq_2 CLK->D setup_rising fall_constraint | 27.15% of 10% MISS (listed miss: not written) | 0.997x | 858 (10.6) | 0 | 0 |
| extracted | sg13g2_dfrbpq_2 CLK->D hold_rising rise_constraint | 10.09% of 10% MISS (listed miss: not written) | 0.983x | 790 (9.8) | 0 | 0 |
| extracted | sg13g2_dfrbpq_2 CLK->D hold_rising fall_constraint | 10.28% of 10% MISS (listed miss: not written) | 0.989x | 859 (10.6) | 0 | 0 |
| extracted | sg13g2_dfrbpq_2 CLK->RESET_B recovery_rising rise_constraint | 33.01% of 10% MISS (listed miss: not written) | 0.928x | 776 (9.6) | 0 | 0 |
| extracted | sg13g2_dfrbpq_2 CLK->RESET_B removal_rising rise_constraint | 22.52% of 10% MISS (listed miss: not written) | 0.007x | 669 (8.3) | 0 | 0 |
| extracted | sg13g2_dfrbpq_2 CLK->CLK min_pulse_width rise_constraint | 1.00% of 10% | 0.209x | 273 (9.1) | 24 | 0 |
| extracted | sg13g2_dfrbpq_2 CLK->CLK min_pulse_width fall_constraint | 1.00% of 10% | 0.756x | 299 (10.0) | 20 | 0 |
| extracted | sg13g2_dfrbpq_2 RESET_B->RESET_B min_pulse_width fall_constraint | 1.00% of 10% | 0.587x | 296 (9.9) | 17 | 0 |
| extracted | sg13g2_sdfrbpq_1 CLK->D setup_rising rise_constraint | 31.77% of 10% MISS (listed miss: not written) | 0.759x | 766 (9.5) | 0 | 0 |
| extracted | sg13g2_sdfrbpq_1 CLK->D setup_rising fall_constraint | 28.77% of 10% MISS (listed miss: not written) | 0.925x | 767 (9.5) | 0 | 0 |
| extracted | sg13g2_sdfrbpq_1 CLK->D hold_rising rise_constraint | 14.81% of 10% MISS (listed miss: not written) | 0.879x | 736 (9.1) | 0 | 0 |
| extracted | sg13g2_sdfrbpq_1 CLK->D hold_rising fall_constraint | 16.25% of 10% MISS (listed miss: not written) | 0.929x | 726 (9.0) | 0 | 0 |
| extracted | sg13g2_sdfrbpq_1 CLK->SCD setup_rising rise_constraint | 31.93% of 10% MISS (listed miss: not written) | 0.755x | 766 (9.5) | 0 | 0 |
| extracted | sg13g2_sdfrbpq_1 CLK->SCD setup_rising fall_constraint | 29.55% of 10% MISS (listed miss: not written) | 0.917x | 776 (9.6) | 0 | 0 |
| extracted | sg13g2_sdfrbpq_1 CLK->SCD hold_rising rise_constraint | 10.78% of 10% MISS (listed miss: not written) | 0.880x | 888 (11.0) | 0 | 0 |
| extracted | sg13g2_sdfrbpq_1 CLK->SCD hold_rising fall_constraint | 20.29% of 10% MISS (listed miss: not written) | 0.932x | 726 (9.0) | 0 | 0 |
| extracted | sg13g2_sdfrbpq_1 CLK->SCE setup_rising rise_constraint | 26.28% of 10% MISS (listed miss: not written) | 0.772x | 766 (9.5) | 0 | 0 |
| extracted | sg13g2_sdfrbpq_1 CLK->SCE setup_rising fall_constraint | 72.28% of 10% MISS (listed miss: not written) | 0.716x | 806 (10.0) | 0 | 0 |
| extracted | sg13g2_sdfrbpq_1 CLK->SCE hold_rising rise_constraint | 21.74% of 10% MISS (listed miss: not written) | 0.923x | 766 (9.5) | 0 | 0 |
| extracted | sg13g2_sdfrbpq_1 CLK->SCE hold_rising fall_constraint | 13.62% of 10% MISS (listed miss: not written) | 0.924x | 726 (9.0) | 0 | 0 |
| extracted | sg13g2_sdfrbpq_1 CLK->RESET_B recovery_rising rise_constraint | 25.20% of 10% MISS (listed miss: not written) | 0.897x | 953 (11.8) | 0 | 0 |
| extracted | sg13g2_sdfrbpq_1 CLK->RESET_B removal_rising rise_constraint | 21.89% of 10% MISS (listed miss: not written) | 0.012x | 660 (8.1) | 0 | 0 |
| extracted | sg13g2_sdfrbpq_1 CLK->CLK min_pulse_width rise_constraint | 1.00% of 10% | 0.228x | 273 (9.1) | 25 | 0 |
| extracted | sg13g2_sdfrbpq_1 CLK->CLK min_pulse_width fall_constraint | 1.00% of 10% | 0.755x | 298 (9.9) | 20 | 0 |
| extracted | sg13g2_sdfrbpq_1 RESET_B->RESET_B min_pulse_width fall_constraint | 1.00% of 10% | 0.355x | 289 (9.6) | 20 | 0 |
| extracted | sg13g2_sdfbbp_1 CLK->D setup_rising rise_constraint | 27.70% of 10% MISS (listed miss: not written) | 0.713x | 849 (10.5) | 0 | 0 |
| extracted | sg13g2_sdfbbp_1 CLK->D setup_rising fall_constraint | 29.38% of 10% MISS (listed miss: not written) | 0.985x | 878 (10.8) | 0 | 0 |
| extracted | sg13g2_sdfbbp_1 CLK->D hold_rising rise_constraint | 26.81% of 10% MISS (listed miss: not written) | 0.758x | 832 (10.3) | 0 | 0 |
| extracted | sg13g2_sdfbbp_1 CLK->D hold_rising fall_constraint | 27.02% of 10% MISS (listed miss: not written) | 0.988x | 846 (10.4) | 0 | 0 |
| extracted | sg13g2_sdfbbp_1 CLK->SCD setup_rising rise_constraint | 20.35% of 10% MISS (listed miss: not written) | 0.629x | 866 (10.7) | 0 | 0 |
| extracted | sg13g2_sdfbbp_1 CLK->SCD setup_rising fall_constraint | 21.87% of 10% MISS (listed miss: not written) | 0.994x | 859 (10.6) | 0 | 0 |
| extracted | sg13g2_sdfbbp_1 CLK->SCD hold_rising rise_constraint | 18.10% of 10% MISS (listed miss: not written) | 0.668x | 827 (10.2) | 0 | 0 |
| extracted | sg13g2_sdfbbp_1 CLK->SCD hold_rising fall_constraint | 16.52% of 10% MISS (listed miss: not written) | 0.961x | 847 (10.5) | 0 | 0 |
| extracted | sg13g2_sdfbbp_1 CLK->SCE setup_rising rise_constraint | 28.51% of 10% MISS (listed miss: not written) | 0.984x | 811 (10.0) | 0 | 0 |
| extracted | sg13g2_sdfbbp_1 CLK->SCE setup_rising fall_constraint | 38.73% of 10% MISS (listed miss: not written) | 0.622x | 806 (10.0) | 0 | 0 |
| extracted | sg13g2_sdfbbp_1 CLK->SCE hold_rising rise_constraint | 40.71% of 10% MISS (listed miss: not written) | 0.838x | 806 (10.0) | 0 | 0 |
| extracted | sg13g2_sdfbbp_1 CLK->SCE hold_rising fall_constraint | 68.48% of 10% MISS (listed miss: not written) | 0.639x | 777 (9.6) | 0 | 0 |
| extracted | sg13g2_sdfbbp_1 CLK->RESET_B recovery_rising rise_constraint | 13.37% of 10% MISS (listed miss: not written) | 0.981x | 776 (9.6) | 0 | 0 |
| extracted | sg13g2_sdfbbp_1 CLK->RESET_B removal_rising rise_constraint | 24.06% of 10% MISS (listed miss: not written) | 0.265x | 731 (9.0) | 0 | 0 |
| extracted | sg13g2_sdfbbp_1 CLK->SET_B recovery_rising rise_constraint | 22.58% of 10% MISS (listed miss: not written) | 1.013x FAIL (listed miss: not written) | 978 (12.1) | 0 | 0 |
| extracted | sg13g2_sdfbbp_1 CLK->SET_B removal_rising rise_constraint | 25.52% of 10% MISS (listed miss: not written) | 0.002x | 702 (8.7) | 0 | 0 |
| extracted | sg13g2_sdfbbp_1 CLK->CLK min_pulse_width rise_constraint | 1.00% of 10% | 0.421x | 282 (9.4) | 22 | 0 |
| extracted | sg13g2_sdfbbp_1 CLK->CLK min_pulse_width fall_constraint | 1.00% of 10% | 0.719x | 319 (10.6) | 17 | 0 |
| extracted | sg13g2_sdfbbp_1 RESET_B->RESET_B min_pulse_width fall_constraint | 1.00% of 10% | 0.143x | 306 (10.2) | 19 | 0 |
| extracted | sg13g2_sdfbbp_1 SET_B->SET_B min_pulse_width fall_constraint | 1.00% of 10% | 0.487x | 290 (9.7) | 21 | 0 |
| extracted | sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_setup_rising rise_constraint | 24.47% of 10% MISS (listed miss: not written) | 0.936x | 963 (11.9) | 0 | 0 |
| extracted | sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_hold_rising rise_constraint | 16.38% of 10% MISS (listed miss: not written) | 0.297x | 637 (7.9) | 0 | 0 |
| extracted | sg13g2_dlhq_1 GATE->D setup_falling rise_constraint | 19.06% of 10% MISS (listed miss: not written) | 0.920x | 714 (8.8) | 0 | 0 |
| extracted | sg13g2_dlhq_1 GATE->D setup_falling fall_constraint | 29.05% of 10% MISS (listed miss: not written) | 0.880x | 806 (10.0) | 0 | 0 |
| extracted | sg13g2_dlhq_1 GATE->D hold_falling rise_constraint | 14.45% of 10% MISS (listed miss: not written) | 0.146x | 689 (8.5) | 0 | 0 |
| extracted | sg13g2_dlhq_1 GATE->D hold_falling fall_constraint | 29.83% of 10% MISS (listed miss: not written) | 0.260x | 729 (9.0) | 0 | 0 |
| extracted | sg13g2_dlhq_1 GATE->GATE min_pulse_width rise_constraint | 1.00% of 10% | 0.231x | 273 (9.1) | 24 | 0 |
| extracted | sg13g2_dllrq_1 GATE_N->D setup_rising rise_constraint | 14.26% of 10% MISS (listed miss: not written) | 0.898x | 806 (10.0) | 0 | 0 |
| extracted | sg13g2_dllrq_1 GATE_N->D setup_rising fall_constraint | 14.66% of 10% MISS (listed miss: not written) | 0.919x | 723 (8.9) | 0 | 0 |
| extracted | sg13g2_dllrq_1 GATE_N->D hold_rising rise_constraint | 17.44% of 10% MISS (listed miss: not written) | 0.303x | 729 (9.0) | 0 | 0 |
| extracted | sg13g2_dllrq_1 GATE_N->D hold_rising fall_constraint | 12.83% of 10% MISS (listed miss: not written) | 0.227x | 689 (8.5) | 0 | 0 |
| extracted | sg13g2_dllrq_1 GATE_N->RESET_B recovery_rising rise_constraint | 30.54% of 10% MISS (listed miss: not written) | 0.919x | 777 (9.6) | 0 | 0 |
| extracted | sg13g2_dllrq_1 GATE_N->RESET_B removal_rising rise_constraint | 33.08% of 10% MISS (listed miss: not written) | 0.775x | 722 (8.9) | 0 | 0 |
| extracted | sg13g2_dllrq_1 GATE_N->GATE_N min_pulse_width fall_constraint | 1.00% of 10% | 0.607x | 281 (9.4) | 23 | 0 |
| extracted | sg13g2_dllrq_1 RESET_B->RESET_B min_pulse_width fall_constraint | 1.00% of 10% | 0.418x | 269 (9.0) | 25 | 0 |
| extracted | sg13g2_slgcp_1 CLK->GATE setup_rising rise_constraint | 38.92% of 10% MISS (listed miss: not written) | 0.922x | 826 (10.2) | 0 | 0 |
| extracted | sg13g2_slgcp_1 CLK->GATE setup_rising fall_constraint | 21.79% of 10% MISS (listed miss: not written) | 0.946x | 749 (9.2) | 0 | 0 |
| extracted | sg13g2_slgcp_1 CLK->GATE hold_rising rise_constraint | 29.27% of 10% MISS (listed miss: not written) | 0.016x | 681 (8.4) | 0 | 0 |
| extracted | sg13g2_slgcp_1 CLK->GATE hold_rising fall_constraint | 23.90% of 10% MISS (listed miss: not written) | 0.591x | 792 (9.8) | 0 | 0 |
| extracted | sg13g2_slgcp_1 CLK->SCE setup_rising rise_constraint | 33.55% of 10% MISS (listed miss: not written) | 0.918x | 836 (10.3) | 0 | 0 |
| extracted | sg13g2_slgcp_1 CLK->SCE setup_rising fall_constraint | 20.93% of 10% MISS (listed miss: not written) | 0.929x | 660 (8.1) | 0 | 0 |
| extracted | sg13g2_slgcp_1 CLK->SCE hold_rising rise_constraint | 23.14% of 10% MISS (listed miss: not written) | 0.016x | 689 (8.5) | 0 | 0 |
| extracted | sg13g2_slgcp_1 CLK->SCE hold_rising fall_constraint | 21.35% of 10% MISS (listed miss: not written) | 0.565x | 733 (9.0) | 0 | 0 |
| extracted | sg13g2_slgcp_1 CLK->CLK min_pulse_width rise_constraint | 1.00% of 10% | 0.143x | 271 (9.0) | 25 | 0 |
| extracted | sg13g2_slgcp_1 CLK->CLK min_pulse_width fall_constraint | 1.00% of 10% | 0.698x | 296 (9.9) | 21 | 0 |

## At the second stop (18 December 2026)

What changed since the first stop, and what was run:

- CI's constraint sample is one table of every timing_type the seven cells derive (nine
  tables, `etwave.conjob.SAMPLE`): sg13g2_dfrbp_1 D setup_rising rise_constraint, hold_rising
  fall_constraint and CLK min_pulse_width rise_constraint; sg13g2_dlhq_1 D setup_falling
  fall_constraint and hold_falling rise_constraint; sg13g2_dllrq_1 RESET_B recovery_rising and
  removal_rising rise_constraint; sg13g2_sdfbbp_1 SET_B non_seq_setup_rising and
  non_seq_hold_rising rise_constraint.  So every form of the criterion (push-out launched by
  either transition, the glitch form, a pulse) and the OpenSTA setup and hold check of a flop
  and of a latch (sg13g2_dlhq_1, from its check copy: the integrity report) run in every CI.
  The `types` scope and `make constraint-types` are gone (the sample is that scope now).
- A listed constraint table names the gate it misses: "kit median <figure>" or "unseen pairs
  <figure>" (`etwave.conjob.LISTED_MISSES`).  A table listed by its unseen pairs is left out of
  the written library and judged again by the gate "constraint listed unseen misses", which
  fails once it passes.  The plain netlist's six misses of the full plain run below are listed
  (unmet list U50), so `make constraints` no longer fails on them.
- A probe whose run ngspice cannot finish is could-not-run, never a fail (the integrity
  report): the first stop's reading, which the constraints issue asked for, is replaced.
- CI wall times of this stop: in the integrity report (the two changes landed together).
- The extracted netlist's full run (`python -m etwave sample --constraints all --kinds
  extracted`, at e21eead's code, 6 workers) was started at 03:27 and stopped at 06:00 for time,
  in its last level (level 3 of 0 to 3, its fifth round of about eight): its delay arcs took 4
  minutes, its constraint levels 0 to 2 about 85 minutes of wall time (17 of them with every
  process of the machine held stopped by a SIGSTOP meant for another run), its level 3 rounds
  about 15 minutes each, while a plain re-run and a 2-core CI shared the machine.  It gave no figure (the job
  writes results.json at its end); the extracted tables outside CI's sample are still not
  judged (then unmet list U15, U16, U37, U38, U41 to U43; the third stop judged them and the rows are gone).  The plain re-run was stopped after its
  first levels to give the extracted run the cores.

## What was built

- One search routine (etwave/search.py): bisection on a separation or a pulse width, as a
  generator so that every search of a run advances by one probe per round of parallel
  simulation.  Limits are counts: a resolution (0.25 ps) and at most 24 probes per search.
  A bracket whose ends do not hold the boundary raises (monotonic the wrong way, no
  crossing), except a pulse's lower end, which is a floor (below).  A bracket around a
  guess probes its ends only when the halvings inside it did not show both a pass and a
  fail, and moves, doubling, within the whole bracket when it misses.  Tested on made-up
  probe functions with known answers (tests/test_search.py).
- Probes from the logic (etwave/constraint.py).  Every constraint is the least separation
  between two timed input transitions (their input-threshold crossings), in the order the
  logic needs them: setup, recovery and non_seq_setup the constrained pin first; hold,
  removal and non_seq_hold the related pin first; a pulse its two edges.  The transient
  starts where the logic decides the state and walks (one fast set-up transition at a time,
  the shortest way by breadth-first search over the logic) to the nearest configuration in
  which the two orders of the timed transitions end with different outputs, preferring one
  where the relaxed order changes the watched output (Q, or GCLK).  The constrained edges
  come from the logic too (both edges for setup and hold, the deasserting edge for
  recovery, removal and non_seq, the pulses of clocks, enables and asynchronous pins); the
  derived tables equal the 51 shipped constraint groups' tables of the seven cells
  (tests/test_constraint.py).
- The push-out criterion, one constant PUSHOUT = 10%: where the relaxed order changes the
  output, the delay from the launching transition's input-threshold crossing to the
  output's output-threshold crossing may be at most 1.1 times that delay at the relaxed
  separation (a probe run first at every point); where it does not (a latch's hold, a
  removal, a non_seq_hold, a clock gate's enable falling before its clock), the output may
  not move more than 10% of VDD from its rail; the output must end within 10% of VDD of the
  logic's level at the end of its window (an output still moving there, a metastable
  settle, fails).  A missing crossing and a run ngspice cannot finish fail the probe;
  nothing gets a default.  10% was chosen before any table was measured and never changed;
  at it the plain netlist's tables came within 0.98% to 22.7% of the kit's (below).
- A pulse cannot be narrower than its own edges: a pulse whose two ramps meet is the lower
  end of a pulse width's search.  Where the cell needs less (slow edges), the written width
  is that floor, and the report counts such points.
- The job (etwave/conjob.py): constraint scopes `all`, `types` (one table of every
  timing_type), `sample` (CI's) and `none`; the axes; the gates constraint kit median,
  constraint unseen pairs, constraint listed misses; and (etwave/staconstraint.py) the
  OpenSTA constraint checks.  The writer (etwave/libwrite.py) writes the tables in Liberty's
  shape (a timing group on the constrained pin with related_pin, timing_type,
  rise_constraint and fall_constraint; min_pulse_width on the pin itself, 1-D) and reads
  them back.

## Grid

The kit's constraint tables are 4x4 (0.0186, 0.51636, 1.263, 2.5074 ns on both axes).  On
that grid the unseen-pair gate missed on ten of eleven sampled tables (extracted netlist;
the probe at the written value plus the allowance failed, or the one minus it passed, with
side ratios up to 22).  A 10-point axis (the kit's four slews, 0.0576, 0.0966, 0.174, 0.3294,
0.85 and 1.8) was searched for three plain tables (sg13g2_dfrbp_1 D hold_rising
fall_constraint, sg13g2_dllrq_1 D setup_rising rise_constraint and RESET_B removal_rising):
interpolated from the kit's 4 points their values were 7.4 to 10.9 allowances off at the
held-out points; from 9 points (without 0.0576) 0.50 to 0.81; from 8 (without 0.0576 and 1.8)
up to 2.9.  The unseen-pair gate at 27 pairs per table passed on the 10- and 9-point axes
(worst side ratios 0.76 to 0.98, no pair missed) and missed 5 pairs on the 8-point one.  So
the constraint axes are the kit's four slews and 0.0966, 0.174, 0.3294, 0.85 and 1.8 on both
axes (9x9).

A pulse width is the larger of what the cell needs and the floor, which grows with the
slew: a kink.  On the 9-point axis the interpolation overshot it (sg13g2_dfrbp_1 CLK high
pulse, extracted: the probe at the written value minus the allowance passed at slew 0.042
ns, side ratio 1.79), so a pulse width's axis also has a point every 10 ps from 0.0186 to
0.25 ns (30 points); with it the same table's unseen slews passed (worst 0.28).

The files stay under 50 KB: the writer now writes each table's rows on one line, no
indentation, no 0 before the decimal point inside quoted number lists, and constraint values
to 0.05 ps or 0.1%, whichever allows fewer digits (etwave/libwrite.py).  sg13g2_sdfbbp_1
with all its constraint tables on these axes measured 47,951 bytes on made-up constraint
values with the sample's real delay tables (59,061 in the earlier layout).

## CI

(At the first stop; the third stop's CI is in its section above.)  CI runs three tables on the extracted netlist (`etwave.conjob.SAMPLE`: sg13g2_dfrbp_1 D
setup_rising rise_constraint, hold_rising fall_constraint and CLK min_pulse_width
rise_constraint), with every constraint gate; the setup table is a listed miss, so CI judges
the listed-miss gate too.  They cost about 2,000 probes, and the unseen pairs, the OpenSTA
checks and the end-to-end test's direct searches about 200 more: at 0.35 CPU seconds a probe,
about 13 minutes of one core.  One table per timing_type (the types scope above: 11 tables per
netlist, 8,069 probes on the extracted one) would be about 47 minutes of one core, which the 60
minutes on 2 cores cannot hold beside the delay gates (the issue 6 CI took 45 minutes on 2
cores).  So CI's sample is smaller than one per timing_type (unmet list U47): it lacks
setup_falling, hold_falling, recovery_rising, removal_rising, non_seq_setup_rising and
non_seq_hold_rising, no latch and not the glitch form.

Measured, `.ci/run` on a clean clone with an empty HOME, at the final code commit 3adaacf
(after it, documents only): 2 cores (`taskset -c 0,1`) 3,145 s, 8 cores 1,427 s; each 1,951
passed, 1 xfailed (the kit finding U39), the unmet list printed last.  A first 8-core run at
ca740aa took 1,193 s (with six orphaned ngspice workers of a stopped run still taking about
0.6 of a core), and one at 4450510 (documents only after 3adaacf) 974 s, 1,951 passed, 1
xfailed, the unmet list printed last.  The issue 6 CI took 2,681 s on 2 cores and 976 s on 8.  So CI ends within 60
minutes on 2 cores, and not reliably within the issue's 20 minutes on 8 (unmet list U47): the constraint
searches advance one probe per search per round, and the sample's first level has only ten
searches, so 8 workers are not kept busy; the 8-core runs of the same decks took 974 s to 1,427 s.

## Figures

Run: `python -m etwave sample --constraints types --out out/constraint-types` (one table of
every timing_type the seven cells derive, `etwave.conjob.TYPES`, on both netlists, with the
delay arcs and every other gate), last at commit 3adaacf, every point from the cache of the
earlier runs of the same decks: every gate passed, with the listed misses below.  The run
that simulated them (5,783 new points; the rest came from earlier runs of the same decks)
took 2,008 worker CPU seconds on 5 workers, 592 s wall: 0.35 CPU seconds per probe.  (A first
attempt stopped after the plain netlist's searches on a bug in the unseen-pair step, fixed
before that run.)

| netlist | table | kit median | near zero (median without) | unseen pairs (worst side ratio) | probes (per point) | floors |
|---|---|---|---|---|---|---|
| plain | sg13g2_dfrbp_1 CLK->D setup_rising rise_constraint | 4.75% of 25% | 1 of 16 (4.60%) | 0.798 pass | 776 (9.6) | 0 |
| plain | sg13g2_dfrbp_1 CLK->D hold_rising fall_constraint | 10.74% of 25% | 0 of 16 (10.74%) | 0.979 pass | 780 (9.6) | 0 |
| plain | sg13g2_dfrbp_1 CLK->CLK min_pulse_width rise_constraint | 0.98% of 25% | 0 of 4 (0.98%) | 0.288 pass | 273 (9.1) | 24 |
| plain | sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_setup_rising rise_constraint | 16.22% of 25% | 0 of 16 (16.22%) | 0.943 pass | 929 (11.5) | 0 |
| plain | sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_hold_rising rise_constraint | 13.37% of 25% | 0 of 16 (13.37%) | 0.227 pass | 625 (7.7) | 0 |
| plain | sg13g2_dlhq_1 GATE->D setup_falling fall_constraint | 7.81% of 25% | 0 of 16 (7.81%) | 0.784 pass | 806 (10.0) | 0 |
| plain | sg13g2_dlhq_1 GATE->D hold_falling rise_constraint | 1.68% of 25% | 0 of 16 (1.68%) | 0.121 pass | 678 (8.4) | 0 |
| plain | sg13g2_dllrq_1 GATE_N->D setup_rising rise_constraint | 1.81% of 25% | 0 of 16 (1.81%) | 0.836 pass | 806 (10.0) | 0 |
| plain | sg13g2_dllrq_1 GATE_N->D hold_rising fall_constraint | 2.00% of 25% | 0 of 16 (2.00%) | 0.200 pass | 678 (8.4) | 0 |
| plain | sg13g2_dllrq_1 GATE_N->RESET_B recovery_rising rise_constraint | 22.72% of 25% | 1 of 16 (19.73%) | 0.918 pass | 735 (9.1) | 0 |
| plain | sg13g2_dllrq_1 GATE_N->RESET_B removal_rising rise_constraint | 15.08% of 25% | 1 of 16 (14.72%) | 0.719 pass | 689 (8.5) | 0 |
| extracted | sg13g2_dfrbp_1 CLK->D setup_rising rise_constraint | 45.21% of 10% (listed miss) | 1 of 16 (44.82%) | 0.906 pass | 848 (10.5) | 0 |
| extracted | sg13g2_dfrbp_1 CLK->D hold_rising fall_constraint | 9.61% of 10% | 0 of 16 (9.61%) | 0.996 pass | 849 (10.5) | 0 |
| extracted | sg13g2_dfrbp_1 CLK->CLK min_pulse_width rise_constraint | 1.00% of 10% | 0 of 4 (1.00%) | 0.279 pass | 283 (9.4) | 23 |
| extracted | sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_setup_rising rise_constraint | 24.47% of 10% (listed miss) | 0 of 16 (24.47%) | 0.936 pass | 963 (11.9) | 0 |
| extracted | sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_hold_rising rise_constraint | 16.38% of 10% (listed miss) | 0 of 16 (16.38%) | 0.297 pass | 637 (7.9) | 0 |
| extracted | sg13g2_dlhq_1 GATE->D setup_falling fall_constraint | 29.05% of 10% (listed miss) | 0 of 16 (29.05%) | 0.880 pass | 806 (10.0) | 0 |
| extracted | sg13g2_dlhq_1 GATE->D hold_falling rise_constraint | 14.45% of 10% (listed miss) | 0 of 16 (14.45%) | 0.146 pass | 689 (8.5) | 0 |
| extracted | sg13g2_dllrq_1 GATE_N->D setup_rising rise_constraint | 14.26% of 10% (listed miss) | 0 of 16 (14.26%) | 0.898 pass | 806 (10.0) | 0 |
| extracted | sg13g2_dllrq_1 GATE_N->D hold_rising fall_constraint | 12.83% of 10% (listed miss) | 0 of 16 (12.83%) | 0.227 pass | 689 (8.5) | 0 |
| extracted | sg13g2_dllrq_1 GATE_N->RESET_B recovery_rising rise_constraint | 30.54% of 10% (listed miss) | 1 of 16 (30.15%) | 0.919 pass | 777 (9.6) | 0 |
| extracted | sg13g2_dllrq_1 GATE_N->RESET_B removal_rising rise_constraint | 33.08% of 10% (listed miss) | 1 of 16 (32.32%) | 0.775 pass | 722 (8.9) | 0 |


Probes per point: 7.7 to 11.9 for the 9x9 tables (the relaxed probe, the halvings of a
bracket around the guess, and at a level's first points the whole bracket), 9.1 to 9.4 for
the 30-point pulse widths.  No probe's run failed in ngspice.

- Plain netlist: every table within the kit-median limit (worst sg13g2_dllrq_1 RESET_B
  recovery_rising, 22.7% of 25%; 19.7% without its one shipped value within 10 ps of zero).
- Extracted netlist: sg13g2_dfrbp_1 D hold_rising fall_constraint (9.61% of 10%, the closest
  figure to a limit in the run) and CLK min_pulse_width pass; the other nine tables miss 10%
  (12.8% to 45.2%) and are left out of the extracted library as listed misses (unmet list U48,
  `etwave.conjob.LISTED_MISSES`).  The extracted tables are larger than the plain ones where
  the layout slows the cell's internal nodes (sg13g2_dfrbp_1 D setup_rising rise_constraint
  at the fastest slews: 0.190 ns extracted, 0.120 ns plain, 0.112 ns the kit's).  The kit's
  tables track the plain netlist.  No wider bound was raised for the constraints.
- Unseen pairs: every table, both netlists, passed (every probe at the written value plus
  the allowance passed the criterion and every probe at minus it failed); worst side ratio
  0.996 (extracted sg13g2_dfrbp_1 D hold_rising fall_constraint at slews 0.655/2.185 ns:
  the probe at minus the allowance showed 10.0% push-out, just over the limit, as it must).
  The side ratio measures the criterion, not the distance to the boundary: near the boundary
  the push-out moves slowly, so ratios near 1 are expected on the side that must fail.
- Pulse widths: 23 to 24 of the 30 points are the floor (the cell needs less than a pulse
  whose ramps meet); the kit's shipped pulse widths at the three slower kit slews are 1.65
  times the slew, close to the same floor (our ramps make it 1.67 times the slew), so the kit
  median of a pulse width compares mostly floors.
- OpenSTA constraint checks: plain 26 of 26 cases agree, extracted 18 of 18 (setup and hold
  of sg13g2_dfrbp_1, sg13g2_dlhq_1 (plain only: it is left out of the extracted library) and
  sg13g2_dllrq_1 at an inside pair (0.2137, 0.8121 ns) and a last-interval pair (1.871, 2.116
  ns), both sides of the written value by the allowance; sg13g2_dfrbp_1 CLK's high pulse at
  0.0186 ns).  Tables left out of the written library are read from a check copy of the
  cell's file in the run folder.  OpenSTA times a latch's setup at its opening edge with time
  borrowing (slack 0 while it borrows) and its hold at its closing edge (etwave/staconstraint.py).

## Every table on the plain netlist

Run: `python -m etwave sample --constraints all --kinds plain --out out/constraints-plain` at
commit 9d99fa4 (the code of 3adaacf; documents only after it), after the CI runs above: all
80 constraint tables of the seven cells on the plain netlist, with every other gate of the
plain netlist.  59,162 points (14,019 from the cache), 24,488 worker CPU seconds, 3,211 s
wall on 8 workers; 52,019 probes for the tables, 7.7 to 12.0 per point; no run failed in
ngspice; 420 pulse-width points are floors.  The job's verdict: gates failed, as follows.

- Kit median: 75 of 80 tables within 25% (median of the 80 medians 4.1%).  Five miss: the
  scan-enable tables of the scan flops, sg13g2_sdfbbp_1 CLK->SCE setup_rising rise_constraint
  46.5%, hold_rising rise_constraint 45.3%, hold_rising fall_constraint 30.8%, and
  sg13g2_sdfrbpq_1 CLK->SCE setup_rising fall_constraint 28.0%, hold_rising rise_constraint
  27.8%.  Not found yet: whether the kit measured them with other side inputs (our probe holds
  D and SCD at different levels, the logic's first such configuration).  24 tables have shipped
  values within 10 ps of zero; their detail gives the median without them.
- Unseen pairs: 79 of 80 tables pass; sg13g2_sdfbbp_1 CLK->SET_B recovery_rising misses at
  1.004 (at slews 0.374/0.679 ns the probe at the written value minus the allowance passed).
- OpenSTA constraint checks: 180 of 180 cases agree (setup and hold of every data pin of the
  four flops and two latches, and the clock's and enables' pulse widths, at the inside and the
  last-interval pairs, both sides).
- Every other gate of the plain netlist passed.

These six tables are on the unmet list by name with their figures (unmet list U50).  At the
first stop they were not yet in `etwave.conjob.LISTED_MISSES`; at the second stop they are (five
by the kit median, one by its unseen pairs).  This run's per-table figures were not kept in a
file, so this report gives the misses and the counts, not every table; a re-run at the second
stop was stopped after its first levels, for time (the extracted run below had the cores).

## Not done

As of the third stop:

- Every table is judged on both netlists (the full plain run of the first stop, the full
  extracted run of the third).  CI judges its sample of nine tables, one of every timing_type;
  `make constraints` judges every table.
- The OpenSTA constraint check covers setup, hold and the clock's and enables' pulse widths;
  recovery, removal, non_seq and asynchronous pulse widths are judged by the kit median and
  the unseen pairs only (the job lists them as not judged by OpenSTA).
- A pulse width is checked by OpenSTA at the grid slew 0.0186 ns and at 0.0236 ns off the grid
  (the integrity issue added the second); at slower slews the written value is the floor, and a
  pulse narrower than it cannot be made.
- 61 extracted tables and 6 plain ones miss and are left out of the written library (unmet list
  U48, U50, U55); no wider bound was raised.  The kit's tables track the plain netlist.
- The plain netlist's per-table figures of the first stop's full run are counted above, not
  listed table by table (that run's results.json was not kept).

## Noticed and left alone

- OpenSTA 3.1.0 reads a cell's min_pulse_width tables as 0 when the cell has no setup or hold
  group (unmet list U49); ideal clocks ignore set_input_transition on the clock port (the checks
  set propagated clocks); "library setup time" prints minus the setup value.
- OpenSTA looks a high pulse up at the clock's fall slew and a low pulse at its rise slew;
  our probes use one slew for both edges of a pulse.
- Reading a written file and writing it again can shorten a number once more (1.181 to 1.18).
- sg13g2_dfrbp_1's extracted hold table passes at 9.61% of 10% (the only setup or hold table of
  the extracted netlist that passes): a small change of the layout extraction or of the
  criterion could make it a listed miss.
- A listed table's unseen pairs are probed at its values before writing, a written table's at
  the values read back from the file (at most 0.05 ps apart): the two runs of the third stop
  probed the same pairs 0.009 ps apart where a table moved from written to listed.

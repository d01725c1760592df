# Issue 7 figures: constraint arcs at typ 1.20 V 25 C, by bisection with a push-out criterion

Runs named below, all on this project's machine kind (8 cores), 17 December 2026.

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
  nothing gets a default.  10% is a common choice of the field; it was not tuned on the kit's
  tables, and the plain netlist's tables came within 5% of the kit's at it (below).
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

RUNS_CI

## Figures

RUNS_FIGURES

## Not done

NOT_DONE

## Noticed and left alone

NOTICED

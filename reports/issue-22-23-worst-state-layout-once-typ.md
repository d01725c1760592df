# Clear and preset tables at their slowest state; the extracted netlist with the layout counted once

What the issues on clear and preset tables written at the faster side state (22) and on the
extracted library counting the layout twice (23) changed, at typ 1.20 V 25 C, and what was
run to show it.  All runs on this project's machine kind (8 cores), 18 December 2026.

## Issue 22: every state of the logic, the worst written

The fault: the clear and preset arcs were measured in one side state (the clock low), and
every gate that compared them with ngspice drew the same state, so a table up to 20% faster
than the slowest allowed state (the clock high) passed.

What changed (README, "How it works"; etwave.derive, etwave.stimulus, etwave.characterise):

- Each delay arc carries the states of the logic in which it happens (`Arc.states`).  A flop's
  clear or preset: the four pairs (clock level, next_state's value), the ff group seeing its
  inputs only through clocked_on, next_state, clear and preset.  A latch's or the clock gate's
  arc: every level of its other inputs under which it gives its edge (sg13g2_dllrq_1's clear 3
  states, sg13g2_slgcp_1's CLK->GCLK 3 rising and 4 falling).  A flop's clock arc keeps one.
- The stimulus plan asserts the clear and the preset once in each state; a state with the clock
  high is reached by a capture edge of the value the output must hold, the clock staying high.
- The table takes at each point the largest delay and the largest transition over the states,
  each its own worst, and the waveform of the state whose delay it took.  The scan flops'
  unconditional CLK arcs now take the largest transition of their conditions too (they took
  the transition of the slower-delay condition).
- The gates draw the states: the unseen-point gate's direct runs measure every state at every
  unseen point and take the worst; the four-flop OpenSTA check runs one transient per state of
  the clear and the preset; the clock gate -> flop -> latch check one per state of the flop's
  clear (the clock gate's enable is held at one of its states there, README "Gates"); the
  playback plays each point's waveform against the driver run of the state it came from.
- Tests: tests/test_states.py (the states derived for every flop, latch and the clock gate, the
  worst over states on unequal values in both orders for the tables, the direct values, the
  playback's choice and both OpenSTA checks), the stimulus and statetable tests replay each
  state through the logic, and tests/test_case_c01.py runs the shared case in CI.

A one-point run of the plans (etwave.characterise.run_plans from a scratch script, plain
netlist, slew 2.353 ns, load 35.99 fF, at ee27a54's code) shows the spread the old tables
missed, cell_fall in ns:

| arc | clock low, D 0 | clock low, D 1 | clock high, D 0 | clock high, D 1 |
|---|---|---|---|---|
| sg13g2_dfrbpq_2 RESET_B->Q | 0.6081 | 0.6080 | 0.7555 | 0.7553 |
| sg13g2_sdfbbp_1 RESET_B->Q | 0.6149 | 0.6282 | 0.6294 | 0.6294 |
| sg13g2_sdfbbp_1 SET_B->Q (cell_rise) | 0.6087 | 0.6087 | 0.5882 | 0.5883 |
| sg13g2_sdfrbpq_1 RESET_B->Q | 0.6768 | 0.6768 | 0.6721 | 0.6721 |

The slowest state is not always the clock high (the preset of sg13g2_sdfbbp_1, the clear of
sg13g2_sdfrbpq_1); and the largest transition is not always that of the slowest delay
(sg13g2_sdfrbpq_1 RESET_B->Q fall_transition 0.1476 ns with the clock high against 0.1382 ns
with it low; sg13g2_dfrbp_1 RESET_B->Q at 1.405 ns / 6.983 fF: 0.0330 ns low, 0.0312 ns high).

The shared case c-01, with the fixture of tests/test_case_c01.py called on its own at ee27a54's
code (plain netlist, the written Liberty files read back and looked up as OpenSTA does):

| point | written now | slowest state (the case) | written at 1ee7908 |
|---|---|---|---|
| sg13g2_dfrbp_1 RESET_B->Q cell_fall, 1.405 ns, 6.983 fF | 0.6098 | 0.615 | 0.519 |
| sg13g2_dfrbp_1 RESET_B->Q cell_fall, 2.193 ns, 11.73 fF | 0.7269 | 0.7335 | 0.6046 |
| sg13g2_dfrbp_1 RESET_B->Q_N cell_rise, 2.123 ns, 11.52 fF | 0.6949 | 0.7023 | 0.5749 |
| sg13g2_dfrbpq_2 RESET_B->Q cell_fall, 2.305 ns, 69.18 fF | 0.7833 | 0.7870 | 0.6386 |
| sg13g2_dfrbpq_2 RESET_B->Q cell_fall, 1.068 ns, 23.43 fF | 0.5532 | 0.5586 | 0.4629 |
| sg13g2_sdfrbpq_1 RESET_B->Q fall_transition, 2.353 ns, 35.99 fF | 0.1481 | 0.1474 | 0.1394 |

Each lies within 5% or 2 ps of the slowest state (the worst, 0.9% below it); CI asserts each,
and that the first is not within the allowance of the faster state (0.522 ns).  The decks run
in the test give 0.5221 and 0.6145 ns, as the case says.

Not done: the constraint tables still probe with the side inputs at one configuration (unmet
list U56).  The clock gate -> flop -> latch check holds the clock gate's enable at one state.

## Issue 23: the layout counted once

The fault: the extracted netlist, which carries Magic's capacitances, was simulated with the
kit model's default pre_layout=1, whose layout allowance (a fringe capacitance and longer
overlap and charge lengths) counted the layout a second time.  The unseen-point gate compared
with the same doubled netlist, so it passed.

What changed: every transistor of the extracted "sim" netlist is written with pre_layout=0
(etwave.layout.PRE_LAYOUT).  tests/test_layout.py asserts it on every device line and measures
that ngspice reads it: CLK->Q of the extracted sg13g2_dfrbp_1 at 0.0966 ns / 5 fF is more than
10% faster with it than with pre_layout=1, and the netlist without the parameter gives the
default's delays.  The unseen-point gate now compares the tables with direct runs of that
netlist.

With it, every cell passes the kit median on the extracted netlist, and the four cells left
out before are written again.  Worst kit-median figure per cell, extracted netlist, against
10% (before: the integrity report's CI run, layout counted twice; now: the CI-scope run
`python -m etwave sample --plain kit --constraints sample` of 18 December at the code of
c30c4f9, whose delay-arc code CI runs):

| cell | before | now |
|---|---|---|
| sg13g2_dfrbp_1 | within 10% | 6.33% (CLK->Q_N cell_fall) |
| sg13g2_dfrbpq_2 | within 10% | 4.73% (CLK->Q cell_rise) |
| sg13g2_sdfrbpq_1 | 11.31%, left out | 5.03% (RESET_B->Q cell_fall) |
| sg13g2_sdfbbp_1 | 13.45%, left out | 4.41% (RESET_B->Q cell_fall) |
| sg13g2_dlhq_1 | 16.41%, left out | 4.90% (GATE->Q cell_fall) |
| sg13g2_dllrq_1 | 12.22%, left out | 2.44% (RESET_B->Q preset cell_rise) |
| sg13g2_slgcp_1 | within 10% | 3.07% (CLK->GCLK cell_rise) |

The full extracted run, `python -m etwave sample --constraints all --kinds extracted --workers
6` at the code of c30c4f9 (4,470 s, 39,818 constraint probes of which 4,858 from the cache),
worst figure per gate as a fraction of its limit:

| gate | figures | worst |
|---|---|---|
| kit median (delay arcs) | 80 | 0.633 |
| unseen points | 88 | 0.670 |
| ECSM playback | 33 | 0.342 |
| pin capacitance | 25 | 0.617 |
| OpenSTA paths | 40 | 0.536 |
| OpenSTA latch paths | 26 | 0.732 |
| constraint kit median (tables not listed) | 19 | 1.162: sg13g2_dfrbp_1 CLK->D hold_rising fall_constraint 11.6%, now listed |
| constraint unseen pairs | 79 | 0.9998 |
| OpenSTA constraint checks | 200 | 199 agree (unmet list U57) |

Of the 61 constraint tables listed before (measured with the layout counted twice), 22 pass
the kit median now and are no longer listed; 39 still miss and one more misses now, so 40 of
80 extracted constraint tables are listed and left out of the library (unmet list U48, with
every figure).  samples/ holds the seven files this run wrote.

## CI

A clean clone with an empty HOME on 2 cores (`taskset -c 0,1 bash .ci/run`, at c30c4f9) was
stopped after 72 minutes, in its fault tests: the sample job alone spends about 8,000 worker CPU
seconds from an empty cache (the CI-scope run above: 8,018 s; of them the extracted delay arcs
2,629, the ECSM playback 3,387, the constraint sample 1,698), against 2,504 in the CI run of the issue 15 report (part of it
from the cache there),
because every clear and preset is simulated four times and the playback now plays the seven
cells instead of three.  So CI does not end within 60 minutes on 2 cores (unmet list U47).

On this machine's 8 cores, a clean clone of 87b878a with an empty HOME (`CI=true bash
.ci/run`): 1,447 s, 2,039 passed, 1 xfailed (the kit finding U39), the unmet list printed
last.  Its sample job: every gate passed; 8,648 points, 7,742 worker CPU seconds, 1,052 s of
wall time; worst fraction of the limit per gate: kit median 0.633 (extracted) and 0.222
(plain), unseen points 0.670, ECSM playback 0.342, pin capacitance 0.617, OpenSTA paths 0.536,
OpenSTA latch paths 0.732, constraint kit median 0.878, constraint unseen pairs 0.999; the
OpenSTA constraint checks agree with ngspice in 20 of 20 cases.

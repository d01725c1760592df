# Issue 6 figures: the latches and the clock gate at typ 1.20 V 25 C, every delay arc, plain and extracted

Runs named below, all on this project's machine kind (8 cores), 17 December 2026.  The
three cells are sg13g2_dlhq_1 (latch, enable GATE), sg13g2_dllrq_1 (latch, enable !GATE_N,
clear !RESET_B) and sg13g2_slgcp_1 (clock gate, statetable); the tables below hold the four
flip-flops too, with the same columns, from the same run.

## What was built

- Cell logic (etwave/logic.py).  The latch group was read before; the statetable is read
  now: its input and internal node names, its rows (symbols L, H and - for the inputs and
  the current state; L, H, N and X for the next state; the other symbols of the Liberty
  Reference Manual's statetable group are refused by name), rows that overlap with
  different next states refused; the pins' internal_node, state_function and the
  clock-gating roles.  A latch or statetable cell settles by its rows or its enable, data
  and clear (`stable_state`).  Checked: the latch groups of every latch of the shipped typ
  library against Yosys's own evaluation (as in issue 5); the clock gate's statetable, which
  Yosys cannot read without `-lib` (the test runs Yosys and asserts its error), against the
  kit's transistor netlist at DC: one transient of 62 steps of 2 ns, one input moving per
  step, int_GATE and GCLK sampled at the end of each step (below 20% of VDD is 0, above 80%
  is 1, between is an undecided point that fails): all 16 points (CLK, GATE, SCE, previous
  state) agree with the table and GCLK with CLK * int_GATE; a copy of the table with row 2's
  next state flipped disagrees at exactly that row's two points (tests/test_statetable_dc.py).
- Arcs from the logic (etwave/derive.py, `derive_level`): every input toggled from every
  configuration (inputs and a state the logic settles to).  An input that moves an output
  on both of its edges is combinational (sense from the edge pairs); one that moves it both
  ways on one edge is rising_edge or falling_edge (non_unate); a clear or preset pin gives a
  clear arc (output falls) and a preset arc (output rises).  So the release of
  sg13g2_dllrq_1's RESET_B into the open latch with D high is the preset arc that the
  shipped cell declares: its side inputs come out as D=1, GATE_N=0, and the simulation shows
  Q rising at every grid point (sense gate).  The clock gate's test pin (the pin Liberty
  marks clock_gate_test_pin, SCE) is held at 0, its functional level, so CLK->GCLK is
  measured with GATE=1, SCE=0.  The derived delay and constraint key sets equal the shipped
  ones of the three cells and of sg13g2_lgcp_1.  sg13g2_dlhr_1 and sg13g2_dlhrq_1 (not cells
  of the specification) lack the release arc in the shipped file (UNMET.md U44).  Constraint
  arcs are derived (keys only) and stand on the unmet list by name (U41, U42, U43).
- Stimulus (etwave/stimulus.py, `plans_for_level_cell`): one transient per output.  It
  starts in the first input assignment whose state the logic decides whatever it was (a
  transparent latch, or the clear asserted), so the operating point at time 0 has one
  solution.  Before each measured edge the inputs move one at a time, with a fast 50 ps ramp
  and a gap of at least 0.5 ns, along the shortest sequence (breadth-first search over the
  cell's logic) to a configuration where the arc happens; the plan is checked against the
  logic as it is built.  How D->Q is kept apart from the enable arc: for sg13g2_dlhq_1 the
  plan starts with GATE=1 and D=0, D rises at 1 ns and falls one measuring window later,
  both with the latch open since time 0 and the gate never moving between them; then GATE
  closes (fast), D moves 0.55 ns later while the latch is closed, and GATE opens with the
  point's ramp 0.55 ns after that: that edge is the enable arc, with D long settled.
  sg13g2_dllrq_1 is the same after releasing RESET_B, then the clear (latch closed holding
  1) and the release (latch open, D high).  The clock gate: GATE rises (fast) with CLK low,
  then CLK rises and falls with the point's ramp.
- Characterisation on the flops' grids (the kit's axes, the first load interval split in
  three), NLDM and ECSM on every arc of Q and GCLK (the latch D->Q arcs too), pin
  capacitance of every input in a stated state (a latch's enable and the clock gate's clock
  at the level where the state holds, clear inactive, other inputs 0, state 0) with the
  inverter-driver check.  New for every cell, the flops too: rise_capacitance_range and
  fall_capacitance_range, (the charge up to the input threshold, the whole edge's charge)
  of the same run (see "How the figures were reached").
- Layout: Magic extraction and netgen LVS of the three cells against the kit's CDL, judged
  from the report (18, 20 and 22 devices; 56, 53 and 52 non-zero parasitic capacitors, 9.36,
  7.58 and 8.37 fF); a CDL copy with one W changed (MN8, MN9, MN10 to 900 nm) fails for each.
- Gates of the same kinds as the flops', every arc: kit median, unseen points in every grid
  cell, sense, ECSM playback, pin capacitance, OpenSTA read, Yosys import, LVS; and two new
  checks:
  - OpenSTA latch paths (etwave/stalatch.py): one netlist, clock port -> sg13g2_slgcp_1 (GATE
    held at 1, SCE at 0) -> sg13g2_dfrbp_1 -> the D of the written latches, each latch's
    enable a port; OpenSTA's arrival and slew at GCLK, at the flop's Q (from the clock
    through the clock gate, and from its clear) and at each latch's Q through D->Q (the whole
    path from the clock port or the clear port) and through its enable arc, against one
    direct ngspice transient of the same transistor-level netlist, within 5% or 2 ps.  The
    latch D rises from the flop's clock edge and falls from the flop's clear, a port 0.5 ns
    later, so the two D edges arrive at different times.
  - Yosys latch mapping: a design of a positive-enable latch and a negative-enable latch with
    an active-low reset, `synth -run :fine; techmap; dfflibmap` with every written file:
    mapped to sg13g2_dlhq_1 and sg13g2_dllrq_1 (counts and wiring judged from what Yosys
    wrote); with the shipped typ library read whole it picks the same two cells.  Only the
    latch kinds whose cell is written take part (see the listed miss below).  The clock gate
    is checked by its import (`read_liberty -lib`, with its statetable read by etwave), since
    dfflibmap never maps a statetable cell.

## Gates of the sample job

`make sample` (`python -m etwave sample --out out/sample`, every gate on both netlists, the
seven cells) at commit 9fe2333, every ngspice point from the cache of earlier runs whose
decks are the same text (the cache key is the deck).  Every gate passed.  The text below
is `out/sample/report.md` of that run, copied unchanged from its third line on.

Made by `python -m etwave sample --out out/sample` at commit 9fe2333.
ngspice points: 5003 (5003 from the cache), 0 workers, 0.0 worker CPU s, 0.0 s inside ngspice's tran command, 0 runs repeated with a smaller maximum step after 'Timestep too small', 24.5 s wall for the whole job.

Verdict: every gate passed.

Limits (etwave specification, section "CI must run this check on every landing"): kit median at most 10% (extracted) or 25% (plain), with one wider bound, 15% for the extracted clock arcs, whose measured reason each figure's detail shows; unseen points: worst error at most 5% or 2 ps, whichever is larger.  ECSM playback, the pin-capacitance inverter check and OpenSTA paths are judged at that same limit by this project's choice.  "x" figures are the worst point's error divided by that allowance (at most 1 passes).

Unseen points: 336, one in every cell of each grid, drawn with seed 20261217.  Grids (input transition ns x load pF; the kit's axes, the load axis refined in its first interval):

- sg13g2_dfrbp_1: [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074] x [0.001, 0.0029, 0.0082, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3] (kit's load axis [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]), 48 unseen points
- sg13g2_dfrbpq_2: [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074] x [0.001, 0.0036, 0.013, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6] (kit's load axis [0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6]), 48 unseen points
- sg13g2_sdfrbpq_1: [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074] x [0.001, 0.0029, 0.0082, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3] (kit's load axis [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]), 48 unseen points
- sg13g2_sdfbbp_1: [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074] x [0.001, 0.0029, 0.0082, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3] (kit's load axis [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]), 48 unseen points
- sg13g2_dlhq_1: [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074] x [0.001, 0.0029, 0.0082, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3] (kit's load axis [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]), 48 unseen points
- sg13g2_dllrq_1: [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074] x [0.001, 0.0029, 0.0082, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3] (kit's load axis [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]), 48 unseen points
- sg13g2_slgcp_1: [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074] x [0.001, 0.0029, 0.0082, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3] (kit's load axis [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]), 48 unseen points

## Worst figure per cell and arc

| netlist | arc | kit median (worst table) | unseen points | sense | ECSM playback |
|---|---|---|---|---|---|
| extracted | sg13g2_dfrbp_1 CLK->Q rising_edge | 9.46% of 15% | 0.241x | pass | 0.198x |
| extracted | sg13g2_dfrbp_1 CLK->Q_N rising_edge | 6.67% of 15% | 0.421x | pass | - |
| extracted | sg13g2_dfrbp_1 RESET_B->Q clear | 5.32% of 10% | 0.194x | pass | 0.139x |
| extracted | sg13g2_dfrbp_1 RESET_B->Q_N preset | 4.82% of 10% | 0.217x | pass | - |
| extracted | sg13g2_dfrbpq_2 CLK->Q rising_edge | 8.75% of 15% | 0.252x | pass | 0.173x |
| extracted | sg13g2_dfrbpq_2 RESET_B->Q clear | 3.18% of 10% | 0.213x | pass | 0.133x |
| extracted | sg13g2_dlhq_1 D->Q combinational | 11.29% of 10% (listed miss: not written) | 0.231x | pass | - |
| extracted | sg13g2_dlhq_1 GATE->Q rising_edge | 16.41% of 15% (listed miss: not written) | 0.270x | pass | - |
| extracted | sg13g2_dllrq_1 D->Q combinational | 9.76% of 10% | 0.230x | pass | 0.174x |
| extracted | sg13g2_dllrq_1 GATE_N->Q falling_edge | 12.18% of 15% | 0.234x | pass | 0.175x |
| extracted | sg13g2_dllrq_1 RESET_B->Q clear | 6.46% of 10% | 0.758x | pass | 0.332x |
| extracted | sg13g2_dllrq_1 RESET_B->Q preset | 3.99% of 10% | 0.360x | pass | 0.308x |
| extracted | sg13g2_sdfbbp_1 CLK->Q rising_edge | 13.42% of 15% | 0.210x | pass | - |
| extracted | sg13g2_sdfbbp_1 CLK->Q rising_edge when !SCE | - | 0.210x | pass | 0.130x |
| extracted | sg13g2_sdfbbp_1 CLK->Q rising_edge when SCE | 13.42% of 15% | 0.209x | pass | 0.133x |
| extracted | sg13g2_sdfbbp_1 CLK->Q_N rising_edge | 11.10% of 15% | 0.236x | pass | - |
| extracted | sg13g2_sdfbbp_1 CLK->Q_N rising_edge when !SCE | - | 0.236x | pass | - |
| extracted | sg13g2_sdfbbp_1 CLK->Q_N rising_edge when SCE | 11.10% of 15% | 0.236x | pass | - |
| extracted | sg13g2_sdfbbp_1 RESET_B->Q clear | 6.59% of 10% | 0.251x | pass | 0.165x |
| extracted | sg13g2_sdfbbp_1 RESET_B->Q_N preset | 4.36% of 10% | 0.287x | pass | - |
| extracted | sg13g2_sdfbbp_1 SET_B->Q preset | 6.11% of 10% | 0.315x | pass | 0.220x |
| extracted | sg13g2_sdfbbp_1 SET_B->Q_N clear | 3.97% of 10% | 0.863x | pass | - |
| extracted | sg13g2_sdfrbpq_1 CLK->Q rising_edge | 11.23% of 15% | 0.229x | pass | - |
| extracted | sg13g2_sdfrbpq_1 CLK->Q rising_edge when !SCE | 11.23% of 15% | 0.229x | pass | 0.194x |
| extracted | sg13g2_sdfrbpq_1 CLK->Q rising_edge when SCE | 11.24% of 15% | 0.229x | pass | 0.194x |
| extracted | sg13g2_sdfrbpq_1 RESET_B->Q clear | 2.63% of 10% | 0.736x | pass | 0.315x |
| extracted | sg13g2_slgcp_1 CLK->GCLK combinational | 3.04% of 10% | 0.363x | pass | 0.340x |
| plain | sg13g2_dfrbp_1 CLK->Q rising_edge | 2.14% of 25% | 0.236x | pass | 0.198x |
| plain | sg13g2_dfrbp_1 CLK->Q_N rising_edge | 3.11% of 25% | 0.284x | pass | - |
| plain | sg13g2_dfrbp_1 RESET_B->Q clear | 5.91% of 25% | 0.200x | pass | 0.150x |
| plain | sg13g2_dfrbp_1 RESET_B->Q_N preset | 6.13% of 25% | 0.232x | pass | - |
| plain | sg13g2_dfrbpq_2 CLK->Q rising_edge | 4.12% of 25% | 0.250x | pass | 0.181x |
| plain | sg13g2_dfrbpq_2 RESET_B->Q clear | 11.44% of 25% | 0.211x | pass | 0.130x |
| plain | sg13g2_dlhq_1 D->Q combinational | 3.82% of 25% | 0.250x | pass | 0.213x |
| plain | sg13g2_dlhq_1 GATE->Q rising_edge | 2.44% of 25% | 0.281x | pass | 0.208x |
| plain | sg13g2_dllrq_1 D->Q combinational | 2.99% of 25% | 0.238x | pass | 0.210x |
| plain | sg13g2_dllrq_1 GATE_N->Q falling_edge | 3.28% of 25% | 0.228x | pass | 0.198x |
| plain | sg13g2_dllrq_1 RESET_B->Q clear | 1.59% of 25% | 0.514x | pass | 0.347x |
| plain | sg13g2_dllrq_1 RESET_B->Q preset | 2.15% of 25% | 0.419x | pass | 0.342x |
| plain | sg13g2_sdfbbp_1 CLK->Q rising_edge | 3.59% of 25% | 0.211x | pass | - |
| plain | sg13g2_sdfbbp_1 CLK->Q rising_edge when !SCE | - | 0.211x | pass | 0.156x |
| plain | sg13g2_sdfbbp_1 CLK->Q rising_edge when SCE | 3.59% of 25% | 0.209x | pass | 0.157x |
| plain | sg13g2_sdfbbp_1 CLK->Q_N rising_edge | 5.56% of 25% | 0.240x | pass | - |
| plain | sg13g2_sdfbbp_1 CLK->Q_N rising_edge when !SCE | - | 0.240x | pass | - |
| plain | sg13g2_sdfbbp_1 CLK->Q_N rising_edge when SCE | 5.56% of 25% | 0.237x | pass | - |
| plain | sg13g2_sdfbbp_1 RESET_B->Q clear | 4.92% of 25% | 0.253x | pass | 0.168x |
| plain | sg13g2_sdfbbp_1 RESET_B->Q_N preset | 6.07% of 25% | 0.289x | pass | - |
| plain | sg13g2_sdfbbp_1 SET_B->Q preset | 1.45% of 25% | 0.320x | pass | 0.243x |
| plain | sg13g2_sdfbbp_1 SET_B->Q_N clear | 2.46% of 25% | 0.702x | pass | - |
| plain | sg13g2_sdfrbpq_1 CLK->Q rising_edge | 3.55% of 25% | 0.237x | pass | - |
| plain | sg13g2_sdfrbpq_1 CLK->Q rising_edge when !SCE | 3.55% of 25% | 0.237x | pass | 0.228x |
| plain | sg13g2_sdfrbpq_1 CLK->Q rising_edge when SCE | 3.55% of 25% | 0.237x | pass | 0.228x |
| plain | sg13g2_sdfrbpq_1 RESET_B->Q clear | 2.97% of 25% | 0.608x | pass | 0.341x |
| plain | sg13g2_slgcp_1 CLK->GCLK combinational | 1.95% of 25% | 0.421x | pass | 0.363x |

## Other gates

| gate | worst figure | subject | detail |
|---|---|---|---|
| pin capacitance (plain) | 0.690x (25 figures) | plain sg13g2_sdfbbp_1 SET_B inverter check | worst: inverter output rise, capacitor 0.0045851 pF |
| OpenSTA read (plain) | pass (7 figures) | plain sg13g2_dfrbp_1 read with no warning or error |  |
| OpenSTA paths (plain) | 0.838x (40 figures) | plain u_sg13g2_dfrbp_1 CLK->Q rise arrival | OpenSTA 234.92 ps, ngspice 225.47 ps |
| OpenSTA latch paths (plain) | 0.565x (26 figures) | plain u_sg13g2_dfrbp_1 CLK->Q rise slew | OpenSTA 143.50 ps, ngspice 147.68 ps |
| Yosys (plain) | pass (11 figures) | plain sg13g2_dfrbp_1 imports one cell | read_liberty -lib imported ['sg13g2_dfrbp_1'] |
| LVS (extracted) | pass (14 figures) | sg13g2_dfrbp_1 layout against the kit's CDL |  |
| listed misses (extracted) | 1.129x (1 figures) | extracted sg13g2_dlhq_1 still misses as listed, left out of the written library | D->Q combinational cell_rise 11.29% (limit 10%); D->Q combinational cell_fall 10.09% (limit 10%); GATE->Q rising_edge cell_fall 16.41% (limit 15%) |
| pin capacitance (extracted) | 0.666x (23 figures) | extracted sg13g2_sdfbbp_1 SET_B inverter check | worst: inverter output rise, capacitor 0.0076367 pF |
| OpenSTA read (extracted) | pass (6 figures) | extracted sg13g2_dfrbp_1 read with no warning or error |  |
| OpenSTA paths (extracted) | 0.667x (40 figures) | extracted u_sg13g2_dfrbp_1 CLK->Q rise arrival | OpenSTA 260.18 ps, ngspice 251.78 ps |
| OpenSTA latch paths (extracted) | 0.618x (18 figures) | extracted u_sg13g2_slgcp_1 CLK->GCLK fall slew | OpenSTA 76.70 ps, ngspice 74.41 ps |
| Yosys (extracted) | pass (10 figures) | extracted sg13g2_dfrbp_1 imports one cell | read_liberty -lib imported ['sg13g2_dfrbp_1'] |

OpenSTA paths and latch paths, worst per cell, arc and quantity (arrival and slew at the output, both edges):

| netlist | cell and arc | arrival | slew |
|---|---|---|---|
| extracted | sg13g2_dfrbp_1 CLK->Q | 0.667x | 0.261x |
| extracted | sg13g2_dfrbp_1 CLK->Q_N | 0.094x | 0.060x |
| extracted | sg13g2_dfrbp_1 RESET_B->Q | 0.513x | 0.355x |
| extracted | sg13g2_dfrbp_1 RESET_B->Q_N | 0.004x | 0.078x |
| extracted | sg13g2_dfrbpq_2 CLK->Q | 0.064x | 0.008x |
| extracted | sg13g2_dfrbpq_2 RESET_B->Q | 0.032x | 0.006x |
| extracted | sg13g2_dllrq_1 D->Q | 0.234x | 0.011x |
| extracted | sg13g2_dllrq_1 GATE_N->Q | 0.075x | 0.023x |
| extracted | sg13g2_sdfbbp_1 CLK->Q | 0.091x | 0.034x |
| extracted | sg13g2_sdfbbp_1 CLK->Q_N | 0.086x | 0.002x |
| extracted | sg13g2_sdfbbp_1 RESET_B->Q | 0.009x | 0.028x |
| extracted | sg13g2_sdfbbp_1 RESET_B->Q_N | 0.104x | 0.015x |
| extracted | sg13g2_sdfbbp_1 SET_B->Q | 0.123x | 0.018x |
| extracted | sg13g2_sdfbbp_1 SET_B->Q_N | 0.120x | 0.007x |
| extracted | sg13g2_sdfrbpq_1 CLK->Q | 0.182x | 0.025x |
| extracted | sg13g2_sdfrbpq_1 RESET_B->Q | 0.058x | 0.121x |
| extracted | sg13g2_slgcp_1 CLK->GCLK | 0.395x | 0.618x |
| plain | sg13g2_dfrbp_1 CLK->Q | 0.838x | 0.565x |
| plain | sg13g2_dfrbp_1 CLK->Q_N | 0.087x | 0.132x |
| plain | sg13g2_dfrbp_1 RESET_B->Q | 0.550x | 0.225x |
| plain | sg13g2_dfrbp_1 RESET_B->Q_N | 0.107x | 0.134x |
| plain | sg13g2_dfrbpq_2 CLK->Q | 0.079x | 0.016x |
| plain | sg13g2_dfrbpq_2 RESET_B->Q | 0.116x | 0.001x |
| plain | sg13g2_dlhq_1 D->Q | 0.178x | 0.016x |
| plain | sg13g2_dlhq_1 GATE->Q | 0.020x | 0.008x |
| plain | sg13g2_dllrq_1 D->Q | 0.160x | 0.008x |
| plain | sg13g2_dllrq_1 GATE_N->Q | 0.061x | 0.010x |
| plain | sg13g2_sdfbbp_1 CLK->Q | 0.167x | 0.007x |
| plain | sg13g2_sdfbbp_1 CLK->Q_N | 0.080x | 0.007x |
| plain | sg13g2_sdfbbp_1 RESET_B->Q | 0.091x | 0.001x |
| plain | sg13g2_sdfbbp_1 RESET_B->Q_N | 0.080x | 0.008x |
| plain | sg13g2_sdfbbp_1 SET_B->Q | 0.223x | 0.004x |
| plain | sg13g2_sdfbbp_1 SET_B->Q_N | 0.103x | 0.001x |
| plain | sg13g2_sdfrbpq_1 CLK->Q | 0.169x | 0.033x |
| plain | sg13g2_sdfrbpq_1 RESET_B->Q | 0.022x | 0.048x |
| plain | sg13g2_slgcp_1 CLK->GCLK | 0.318x | 0.471x |

## Figures that failed and checks that could not decide

None.

Left out of the written library (listed misses, on the unmet list): extracted: sg13g2_dlhq_1.  Their kit-median figures, every one:

- extracted sg13g2_dlhq_1 D->Q combinational cell_rise: 11.29% of 10% (misses)
- extracted sg13g2_dlhq_1 D->Q combinational rise_transition: 0.80% of 10%
- extracted sg13g2_dlhq_1 D->Q combinational cell_fall: 10.09% of 10% (misses)
- extracted sg13g2_dlhq_1 D->Q combinational fall_transition: 0.97% of 10%
- extracted sg13g2_dlhq_1 GATE->Q rising_edge cell_rise: 14.37% of 15%
- extracted sg13g2_dlhq_1 GATE->Q rising_edge rise_transition: 0.62% of 15%
- extracted sg13g2_dlhq_1 GATE->Q rising_edge cell_fall: 16.41% of 15% (misses)
- extracted sg13g2_dlhq_1 GATE->Q rising_edge fall_transition: 0.97% of 15%

Not judged, with the reason:

- plain sg13g2_sdfbbp_1 CLK->Q rising_edge when !SCE: no shipped timing group of this key, so no kit median
- plain sg13g2_sdfbbp_1 CLK->Q_N rising_edge when !SCE: no shipped timing group of this key, so no kit median
- extracted sg13g2_sdfbbp_1 CLK->Q rising_edge when !SCE: no shipped timing group of this key, so no kit median
- extracted sg13g2_sdfbbp_1 CLK->Q_N rising_edge when !SCE: no shipped timing group of this key, so no kit median
- extracted OpenSTA latch paths: sg13g2_dlhq_1 is left out of the written library (listed miss), so its paths are not timed
- extracted Yosys latch mapping: the design's q0 latch (enable) is not mapped, its cell sg13g2_dlhq_1 is left out of the written library (listed miss)

## Input pin capacitance (pF) and its error against the kit's shipped value

rise and fall: the charge up to the input threshold; the ranges' upper ends: the whole edge's charge (OpenSTA's max-delay value).

| netlist | cell | pin | rise | fall | capacitance | shipped | error | rise range max | fall range max |
|---|---|---|---|---|---|---|---|---|---|
| plain | sg13g2_dfrbp_1 | CLK | 0.00274 | 0.00266 | 0.00270 | 0.00280 | -3.4% | 0.00374 | 0.00374 |
| plain | sg13g2_dfrbp_1 | D | 0.00120 | 0.00126 | 0.00123 | 0.00155 | -20.8% | 0.00171 | 0.00172 |
| plain | sg13g2_dfrbp_1 | RESET_B | 0.00354 | 0.00391 | 0.00372 | 0.00513 | -27.4% | 0.00380 | 0.00391 |
| plain | sg13g2_dfrbpq_2 | CLK | 0.00274 | 0.00266 | 0.00270 | 0.00278 | -2.8% | 0.00375 | 0.00374 |
| plain | sg13g2_dfrbpq_2 | D | 0.00120 | 0.00126 | 0.00123 | 0.00142 | -13.8% | 0.00171 | 0.00172 |
| plain | sg13g2_dfrbpq_2 | RESET_B | 0.00354 | 0.00391 | 0.00372 | 0.00513 | -27.4% | 0.00380 | 0.00391 |
| plain | sg13g2_sdfrbpq_1 | CLK | 0.00275 | 0.00266 | 0.00270 | 0.00294 | -8.0% | 0.00375 | 0.00374 |
| plain | sg13g2_sdfrbpq_1 | D | 0.00248 | 0.00245 | 0.00247 | 0.00277 | -11.0% | 0.00352 | 0.00352 |
| plain | sg13g2_sdfrbpq_1 | RESET_B | 0.00354 | 0.00391 | 0.00372 | 0.00510 | -26.9% | 0.00380 | 0.00391 |
| plain | sg13g2_sdfrbpq_1 | SCD | 0.00221 | 0.00177 | 0.00199 | 0.00288 | -31.0% | 0.00221 | 0.00213 |
| plain | sg13g2_sdfrbpq_1 | SCE | 0.00456 | 0.00459 | 0.00458 | 0.00484 | -5.5% | 0.00550 | 0.00541 |
| plain | sg13g2_sdfbbp_1 | CLK | 0.00275 | 0.00266 | 0.00270 | 0.00302 | -10.6% | 0.00375 | 0.00374 |
| plain | sg13g2_sdfbbp_1 | D | 0.00152 | 0.00147 | 0.00150 | 0.00198 | -24.3% | 0.00213 | 0.00213 |
| plain | sg13g2_sdfbbp_1 | RESET_B | 0.00156 | 0.00151 | 0.00153 | 0.00174 | -11.9% | 0.00213 | 0.00213 |
| plain | sg13g2_sdfbbp_1 | SCD | 0.00153 | 0.00148 | 0.00150 | 0.00198 | -24.0% | 0.00159 | 0.00154 |
| plain | sg13g2_sdfbbp_1 | SCE | 0.00300 | 0.00272 | 0.00286 | 0.00354 | -19.2% | 0.00342 | 0.00349 |
| plain | sg13g2_sdfbbp_1 | SET_B | 0.00459 | 0.00449 | 0.00454 | 0.00525 | -13.5% | 0.00554 | 0.00596 |
| plain | sg13g2_dlhq_1 | D | 0.00205 | 0.00199 | 0.00202 | 0.00228 | -11.6% | 0.00280 | 0.00280 |
| plain | sg13g2_dlhq_1 | GATE | 0.00230 | 0.00235 | 0.00232 | 0.00228 | +1.7% | 0.00323 | 0.00322 |
| plain | sg13g2_dllrq_1 | D | 0.00205 | 0.00199 | 0.00202 | 0.00204 | -0.9% | 0.00280 | 0.00280 |
| plain | sg13g2_dllrq_1 | GATE_N | 0.00230 | 0.00235 | 0.00232 | 0.00217 | +7.0% | 0.00323 | 0.00322 |
| plain | sg13g2_dllrq_1 | RESET_B | 0.00251 | 0.00262 | 0.00257 | 0.00298 | -14.0% | 0.00261 | 0.00262 |
| plain | sg13g2_slgcp_1 | CLK | 0.00443 | 0.00458 | 0.00451 | 0.00498 | -9.5% | 0.00545 | 0.00545 |
| plain | sg13g2_slgcp_1 | GATE | 0.00200 | 0.00195 | 0.00198 | 0.00193 | +2.4% | 0.00281 | 0.00279 |
| plain | sg13g2_slgcp_1 | SCE | 0.00204 | 0.00195 | 0.00200 | 0.00233 | -14.3% | 0.00269 | 0.00269 |
| extracted | sg13g2_dfrbp_1 | CLK | 0.00315 | 0.00307 | 0.00311 | 0.00280 | +11.4% | 0.00439 | 0.00440 |
| extracted | sg13g2_dfrbp_1 | D | 0.00173 | 0.00179 | 0.00176 | 0.00155 | +13.7% | 0.00253 | 0.00253 |
| extracted | sg13g2_dfrbp_1 | RESET_B | 0.00649 | 0.00692 | 0.00670 | 0.00513 | +30.6% | 0.00684 | 0.00692 |
| extracted | sg13g2_dfrbpq_2 | CLK | 0.00331 | 0.00324 | 0.00328 | 0.00278 | +17.9% | 0.00466 | 0.00467 |
| extracted | sg13g2_dfrbpq_2 | D | 0.00162 | 0.00168 | 0.00165 | 0.00142 | +16.0% | 0.00231 | 0.00231 |
| extracted | sg13g2_dfrbpq_2 | RESET_B | 0.00653 | 0.00697 | 0.00675 | 0.00513 | +31.5% | 0.00688 | 0.00697 |
| extracted | sg13g2_sdfrbpq_1 | CLK | 0.00331 | 0.00324 | 0.00328 | 0.00294 | +11.5% | 0.00466 | 0.00467 |
| extracted | sg13g2_sdfrbpq_1 | D | 0.00301 | 0.00298 | 0.00300 | 0.00277 | +8.1% | 0.00413 | 0.00413 |
| extracted | sg13g2_sdfrbpq_1 | RESET_B | 0.00654 | 0.00697 | 0.00675 | 0.00510 | +32.5% | 0.00688 | 0.00697 |
| extracted | sg13g2_sdfrbpq_1 | SCD | 0.00323 | 0.00280 | 0.00302 | 0.00288 | +4.6% | 0.00323 | 0.00323 |
| extracted | sg13g2_sdfrbpq_1 | SCE | 0.00513 | 0.00519 | 0.00516 | 0.00484 | +6.5% | 0.00624 | 0.00616 |
| extracted | sg13g2_sdfbbp_1 | CLK | 0.00339 | 0.00331 | 0.00335 | 0.00302 | +10.8% | 0.00476 | 0.00477 |
| extracted | sg13g2_sdfbbp_1 | D | 0.00211 | 0.00206 | 0.00209 | 0.00198 | +5.5% | 0.00296 | 0.00296 |
| extracted | sg13g2_sdfbbp_1 | RESET_B | 0.00193 | 0.00188 | 0.00190 | 0.00174 | +9.5% | 0.00263 | 0.00263 |
| extracted | sg13g2_sdfbbp_1 | SCD | 0.00204 | 0.00201 | 0.00203 | 0.00198 | +2.6% | 0.00212 | 0.00207 |
| extracted | sg13g2_sdfbbp_1 | SCE | 0.00407 | 0.00379 | 0.00393 | 0.00354 | +10.9% | 0.00462 | 0.00469 |
| extracted | sg13g2_sdfbbp_1 | SET_B | 0.00764 | 0.00751 | 0.00757 | 0.00525 | +44.4% | 0.00931 | 0.00947 |
| extracted | sg13g2_dllrq_1 | D | 0.00246 | 0.00239 | 0.00242 | 0.00204 | +19.0% | 0.00334 | 0.00334 |
| extracted | sg13g2_dllrq_1 | GATE_N | 0.00271 | 0.00277 | 0.00274 | 0.00217 | +26.2% | 0.00383 | 0.00383 |
| extracted | sg13g2_dllrq_1 | RESET_B | 0.00303 | 0.00318 | 0.00311 | 0.00298 | +4.0% | 0.00317 | 0.00318 |
| extracted | sg13g2_slgcp_1 | CLK | 0.00503 | 0.00523 | 0.00513 | 0.00498 | +3.1% | 0.00621 | 0.00621 |
| extracted | sg13g2_slgcp_1 | GATE | 0.00245 | 0.00241 | 0.00243 | 0.00193 | +25.9% | 0.00350 | 0.00350 |
| extracted | sg13g2_slgcp_1 | SCE | 0.00240 | 0.00230 | 0.00235 | 0.00233 | +0.9% | 0.00307 | 0.00308 |

## Files

- plain: plain/sg13g2_dfrbp_1__typ_1p20V_25C.lib, 20226 bytes
- plain: plain/sg13g2_dfrbpq_2__typ_1p20V_25C.lib, 17038 bytes
- plain: plain/sg13g2_sdfrbpq_1__typ_1p20V_25C.lib, 30109 bytes
- plain: plain/sg13g2_sdfbbp_1__typ_1p20V_25C.lib, 44177 bytes
- plain: plain/sg13g2_dlhq_1__typ_1p20V_25C.lib, 21813 bytes
- plain: plain/sg13g2_dllrq_1__typ_1p20V_25C.lib, 32309 bytes
- plain: plain/sg13g2_slgcp_1__typ_1p20V_25C.lib, 12684 bytes
- extracted: extracted/sg13g2_dfrbp_1__typ_1p20V_25C.lib, 20173 bytes
- extracted: extracted/sg13g2_dfrbpq_2__typ_1p20V_25C.lib, 16898 bytes
- extracted: extracted/sg13g2_sdfrbpq_1__typ_1p20V_25C.lib, 29974 bytes
- extracted: extracted/sg13g2_sdfbbp_1__typ_1p20V_25C.lib, 43725 bytes
- extracted: extracted/sg13g2_dllrq_1__typ_1p20V_25C.lib, 31975 bytes
- extracted: extracted/sg13g2_slgcp_1__typ_1p20V_25C.lib, 12620 bytes

Extracted netlist parasitics: sg13g2_dfrbp_1: 85 non-zero capacitors (and 14 written as 0), 16.59 fF in all; sg13g2_dfrbpq_2: 81 non-zero capacitors (and 15 written as 0), 16.61 fF in all; sg13g2_sdfrbpq_1: 110 non-zero capacitors (and 25 written as 0), 20.12 fF in all; sg13g2_sdfbbp_1: 138 non-zero capacitors (and 41 written as 0), 21.73 fF in all; sg13g2_dlhq_1: 56 non-zero capacitors (and 7 written as 0), 9.36 fF in all; sg13g2_dllrq_1: 53 non-zero capacitors (and 8 written as 0), 7.58 fF in all; sg13g2_slgcp_1: 52 non-zero capacitors (and 8 written as 0), 8.37 fF in all

Constraint arcs derived and not characterised (on the unmet list): 51.

## How the figures were reached (measured)

- The listed miss, sg13g2_dlhq_1 on the extracted netlist.  Its kit medians (table above):
  GATE->Q cell_fall 16.41% against the clock class's wider bound of 15% (cell_rise 14.37%),
  D->Q cell_rise 11.29% and cell_fall 10.09% against 10%.  The plain netlist of the same
  cell is within 2.4% to 3.8% of the kit, and the extracted delays are 13.6% to 20.4% above
  the plain ones (median of extracted over plain on the kit's grid: GATE->Q cell_rise
  +16.2%, cell_fall +20.4%, D->Q +13.6% and +14.5%; a scratch evaluation, not kept, of the
  tables written by an earlier run of the same decks), from 9.36 fF of parasitic
  capacitance (Magic), among them 0.92 fF between the two enable-buffer nodes, which switch
  in opposite directions on the GATE path.  Our tables of the cell agree with ngspice of the
  layout (unseen points 0.23 and 0.27 of the allowance; sense passes), so the miss is
  between the kit's tables and the layout.  The specification's limit is kept: the cell
  stands in `etwave.job.LISTED_MISSES` and on UNMET.md (U04); it is characterised and judged
  in every run, left out of the extracted library while it misses, and the gate "listed
  misses" fails once every figure passes.  For sg13g2_dllrq_1 the same comparison passes:
  GATE_N->Q 12.18% of 15%, D->Q 9.76% of 10% (the figure of the run closest to its limit).
- Pin capacitance ranges.  Before them, the OpenSTA latch path check on the plain netlist
  missed one figure: sg13g2_dfrbp_1's Q rising into the D pins of both latches (wire
  28.1 fF) had a 20-80% slew of 147.68 ps by ngspice and 137.53 ps by OpenSTA (1.374 of the
  allowance; `make sample` at commit 7be035e), while the same edge's arrival passed.  A
  scratch run of the same deck with the two latch instances replaced by a linear 4.1 fF
  (two times the written D rise_capacitance, 2.05 fF) gave 137.51 ps, OpenSTA's value, and
  moved the 50% crossing by 0.19 ps: the latch pins take their charge late in the edge,
  which one capacitance per edge cannot carry.  (Measuring the D pins with the latch open
  instead of closed changed nothing: 2.0506 fF rise both ways.)  The whole edge's charge of
  the same pin-capacitance run (the 'settled' window) is 23% to 43% above the charge up to
  the input threshold on the clock, data and enable pins (latch D 2.80 against 2.05 fF,
  sg13g2_dfrbp_1 CLK 3.75 against 2.75 fF; scratch runs of the plain netlists) and close to
  it on the clear pins.  Written as the upper end of rise_capacitance_range and
  fall_capacitance_range (the kit's files carry such ranges too), it is what OpenSTA takes
  for max-delay paths, while rise_capacitance and fall_capacitance keep the threshold charge
  that the inverter check judges.  With them the flop's slew into the latches is 143.50 ps
  (0.565 of the allowance), every latch arrival moves closer to ngspice, and every gate
  passes on both netlists (table above).  The ranges' upper ends are judged by this check
  (through the slews and arrivals of nets that drive cell pins: GCLK into the flop's CLK,
  the flop's Q into the latches' D); no check judges them at a pin alone.
- OpenSTA and latches (measured with OpenSTA 3.1.0; etwave/stalatch.py says more).  A path
  into an open latch ends at the latch with time borrowed and goes on as a path that starts
  at the latch, so the arrival at Q through D->Q is reported with `-through <latch>/D -to
  <Q port>`; data that arrives before the latch opens has no D->Q path.  A latch data pin is
  an endpoint only when its cell has a setup check, and etwave writes none yet, so the paths
  up to the latches are reported to a port on the flop's Q net.  OpenSTA takes a latch's
  D->Q sense from the latch group's data_in, not from the timing group's timing_sense
  (UNMET.md U45): with the D->Q arc written negative_unate every arrival and slew stays the
  same, so issue 6's planted wrong sense is caught by the sense gate, not by an arrival.
- Yosys.  With our two latch files dfflibmap maps $_DLATCH_P_ to sg13g2_dlhq_1 and
  $_DLATCH_NN0_ to sg13g2_dllrq_1 (plain library, `make sample`).  With only sg13g2_dllrq_1
  offered it maps the positive-enable latch to it with an inverter on its enable and its
  reset tied off, which the check refuses.  On the extracted library, where sg13g2_dlhq_1
  is left out, the design holds the negative-enable latch alone (UNMET.md U46).

## Planted fault

`pytest tests/test_faults.py::test_fault_wrong_timing_sense_on_a_latch_d_to_q` (in CI):
the patch writes sg13g2_dllrq_1's D->Q arc negative_unate.  The sense gate fails on that
arc alone: written combinational/negative_unate, simulated combinational/positive_unate at
every grid point (D rising, Q rising; D falling, Q falling).  The OpenSTA latch path check
on the same files passes, as the test asserts (see above), and every other gate passes.
The issue asked for the catch by an OpenSTA arrival; OpenSTA 3.1.0 does not read the value
the fault changes, so that catch cannot be built with this tool (U45).  The fault targets
sg13g2_dllrq_1 because sg13g2_dlhq_1 is not in the extracted library.

## CI and speed

`.ci/run` on a clean clone of main with an empty HOME and CI=true (apt-get, the venv, every
test; the sample job in CI's scope, README section "CI and its sample": the seven cells,
every gate on the extracted netlist, the kit median and sense gates on the plain one; every
ngspice run from an empty cache):
- 8 cores, commit 1f8876f: 1,019 s wall, 1,629 passed, 1 expected failure (the kit finding
  U39), unmet list printed last.  Its sample job simulated 1,509 of its 3,023 points (the
  planted-fault tests, which run first, had filled the cache with the rest) in 2,392 worker
  CPU s.
- 2 cores (`taskset -c 0,1`, two workers), commit 1f8876f: 2,943 s wall, 1,629 passed,
  1 expected failure, unmet list printed last; its sample job simulated its 1,509 points in
  2,261 worker CPU s, 1,165 s wall.
- 8 cores, commit 0310dbe (the Yosys map checks' code merged into one runner and judge, no
  simulation added): 1,007 s wall, 1,629 passed, 1 expected failure, unmet list printed last.
- Final code commit 9f78d0b (one event measurement for both path checks, no simulation
  added): 8 cores 976 s wall, 2 cores (`taskset -c 0,1`) 2,681 s wall, each 1,629 passed,
  1 expected failure, unmet list printed last.  The commits after it change documents only.

The ngspice pool now hands out one point per task, the decks with the most work first and
each deck's points longest first (stop time over maximum step), instead of three points per
task in row order.  `make bench` at commit 1f8876f, pinned to 6 cores (`taskset -c 2-7`)
while the 2-core CI run used cores 0 and 1: 126 points in 26.4 s wall, 0.795 points per
core-second; worker CPU 152.8 s, inside ngspice's tran command 142.6 s; share of worker time
outside ngspice's solve 10.1% (of worker CPU time 6.7%).  The issue 5 report's 0.508 points
per core-second came from another machine of this kind, with 1.69 worker CPU s per point
against 1.21 here, so most of the difference is the machine; the scheduling's own share
was not measured apart.

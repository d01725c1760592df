# etwave

A Liberty toolkit and characteriser for the IHP SG13G2 sequential cells, for a low-voltage
sensor-chip team that needs flip-flop and latch models it can trust.  Every table etwave
writes comes from its own ngspice runs on the kit's transistor netlists; OpenSTA and Yosys
read what it writes, and each model is judged against direct ngspice runs and against the
kit's shipped tables with the limits of the etwave specification.

What is built today: the four flip-flops sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfrbpq_1
and sg13g2_sdfbbp_1, the latches sg13g2_dlhq_1 and sg13g2_dllrq_1 and the clock gate
sg13g2_slgcp_1 at corner typ 1.20 V 25 C, every delay arc derived from each cell's logic (CLK
to Q and Q_N, conditional on SCE for the scan flops, clear and preset to Q and Q_N; a latch's
enabling edge to Q, D->Q through the open latch, its clear and the clear's release through the
open latch; the clock gate's CLK->GCLK), with NLDM tables, ECSM voltage waveforms on the arcs
of Q and GCLK and input pin capacitances, and every constraint arc the cells' logic derives
(setup, hold, recovery, removal, non_seq_setup, non_seq_hold and min_pulse_width, found by
a bracketing search with a push-out criterion), from the kit's plain netlist and from the netlist
that Magic extracts from the kit's layout (LVS with netgen against the kit's CDL; the
extracted one is the product).  Every table is judged at the specification's limits, none
widened: a cell whose model misses is left out of that netlist's library and listed by name.
At typ 1.20 V 25 C every one of the seven cells is written to both libraries, the extracted
one (the product) and the plain one (`make sample`); their worst kit-median figures on the
extracted netlist lie between 2.4% and 6.3% against the specification's 10% (the issue 22/23
report, which names the run).  The extracted netlist is simulated with each transistor at
pre_layout=0: the kit's MOS models otherwise add a layout allowance on top of the
capacitances the extraction already holds, which counted the layout twice (before, four
cells missed 10% that way and were left out).

Where a delay depends on inputs its table does not name, the table holds the worst over
every state of the logic in which the arc happens: a clear or preset with the clock at
either level and next_state at either value, a latch's clear with its enable and data at
each level it allows, the clock gate's CLK->GCLK with each enable level (section "How it
works").  So do the constraint tables: each is probed in every assignment of its other inputs
under which the order of its two timed transitions matters (a scan flop's SCE setup with D=0,
SCD=1 and with D=1, SCD=0; 260 such states in the 80 tables of the seven cells), and each
point holds the least separation that passes in all of them; the gates draw the same states.
The stored state before the timed transitions (the history) is not drawn: each state takes
the one that makes the output change (unmet list U56).  A listed table of a written cell is
left out of its file in the same way (constraint tables, below).
Constraint arcs: every table judged on the extracted netlist, each the worst over its side
states (the issue 28/29 report: 39 of 80 within the kit median's 10%, 78 of 80 at the unseen
pairs; the 41 that miss are left out of the extracted library, unmet list U48; OpenSTA's
constraint checks agree with ngspice in 199 of 200 cases, U57) and on the plain netlist (the
issue 7 report, before the side states and not run again since: 75 of 80 within the kit
median's 25%, 79 of 80 at the unseen pairs, unmet list U50).  Everything else the
specification asks for is on [the unmet list](UNMET.md), which CI prints at the
end of every run.

## Set-up: two commands

On a fresh machine of this project's kind (Debian with the EDA tools below), from the top
of a clone:

    make sample    # makes the venv, checks the tools, runs the main job on the default sample
    make test      # makes the venv, checks the tools, runs the tests, prints the unmet list

`make sample` characterises the seven cells at typ 1.20 V 25 C (and CI's sample of constraint
tables, `etwave.conjob.SAMPLE`) and writes
`out/sample/<kind>/<cell>__typ_1p20V_25C.lib` (kind `extracted`, the product, and `plain`),
`out/sample/results.json` (every figure) and the short report `out/sample/report.md`.  It
shows its progress (points done of points planned) while it runs.  The job's verdict, in
results.json and on its last line, is one of three: "every gate passed", "a gate missed: ...",
"could not run: <cause>" (a missing tool, kit file or input, a run ngspice could not finish, a
full or unwritable output folder, a crash); `python -m etwave sample` exits 0, 1 or 2 for them,
and `make sample` fails (make's status 2) unless every gate passed.  A second run takes its
ngspice results from the cache in `build/cache`.  `make sample ARGS="--cells sg13g2_dfrbp_1
--kinds plain"` (or `python -m etwave sample --cells sg13g2_dfrbp_1 --kinds plain`) runs a
part, `OUT=...` into another folder.
`make constraints` (`python -m etwave sample --constraints all --out out/constraints`) also
characterises and judges every constraint table of the seven cells on both netlists; it is
the long run (on the extracted netlist alone, `--kinds extracted`, with the side states:
64,999 probes for the tables and 14,963 at their unseen pairs, each one ngspice transient,
7,942 s on 8 workers, how many of its points came from a cache not recorded; from an empty
cache it takes longer: a repeat on 8 workers was stopped after 10,161 s with its tables not finished; both in
the issue 28/29 report; on the plain netlist alone, before the side
states, 3,211 s on 8 workers, the issue 7 report).  It fails today on the OpenSTA
constraint check of one listed table (unmet list U57).

Both commands stop with a message that names whatever is missing.

## What it needs

- Python 3.11 (`python3.11`, or `python3` of that version) with venv; the Makefile installs
  numpy, scipy, lark, pandas, matplotlib and pytest into `.venv` (versions in requirements.txt).
- ngspice 45 and its shared library libngspice.so.0; OpenSTA (`sta`); Yosys; Magic; netgen;
  git; make.  They are looked up on PATH (libngspice by the dynamic loader).
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.  The Makefile sets `PDK=ihp-sg13g2`
  (the kit's .spiceinit loads its OSDI models from `$PDK_ROOT/$PDK`).

`.ci/run` is what CI runs: it installs the Debian packages it uses (after `apt-get update`),
checks the tools, runs `make test`, and prints the unmet list last.

## CI and its sample

`make test` runs the sample job once (tests/conftest.py) in a smaller scope than
`make sample`: the extracted netlist (the
product) of all seven cells with every gate on every arc, and the plain netlist of all
seven on the kit's 7x7 grid with the kit-median and sense gates only (its tables are not
written).  `make sample` (`python -m etwave sample`, `--plain full`) also runs the unseen
points, playback, pin capacitance, OpenSTA and Yosys gates on the plain netlist.  Constraint
arcs: CI characterises one table of every timing_type the seven cells derive on the extracted
netlist (`etwave.conjob.SAMPLE`, nine tables: sg13g2_dfrbp_1 D setup_rising rise_constraint
and hold_rising fall_constraint and CLK min_pulse_width rise_constraint; sg13g2_dlhq_1 D
setup_falling fall_constraint and hold_falling rise_constraint; sg13g2_dllrq_1 RESET_B
recovery_rising and removal_rising rise_constraint; sg13g2_sdfbbp_1 SET_B non_seq_setup_rising
and non_seq_hold_rising rise_constraint) with every constraint gate; `make constraints` runs all
80 tables on both netlists.  CI's wall time on this machine's 8 cores at e944408 (a clean
clone with an empty HOME, 19 and 20 December; the issue 28/29 report) was 6,703 s, over the
60 minutes: its sample job took 5,578 s and 34,908 worker CPU seconds for 17,722 points.  Each
part took 1.8 to 2.3 times its CPU seconds in the earlier clean-clone run of the same code but
docstrings and two fault tests (2,851 s for CI, 17,545 CPU s for the sample job, in the session
whose commits did not land; the extracted delay arcs 6,691 against 2,973 CPU s); the cause was
not traced further, and vmstat read 7% to 42% CPU steal during it (a shared host).  The
constraint sample took 15,654 CPU s (8,112 in the earlier run, 1,388 before the side states:
sg13g2_sdfbbp_1's two non_seq tables have 16 side states each).  CI does not end within 60
minutes on a machine of 2 cores, nor on this one of 8 at that day's speed (unmet list U47).  Why the
plain netlist gets only two gates in CI: its remaining gates check the same code paths as the
extracted one's, and every gate on both netlists roughly doubles the simulation (the issue 5
report measured 2,667 points in 5,239 worker CPU seconds for the four flops).

CI also runs the shared case c-01 (tests/test_case_c01.py, its decks copied into
tests/fixtures/c-01-clear-side-state and compared with the shared copy where that sits beside
the clone): the case's two decks of sg13g2_dfrbp_1 with the clear asserted while CLK is low
and while it is high, run with `ngspice -b` and read from their raw files in the test; then
the plain netlist's Liberty files of sg13g2_dfrbp_1, sg13g2_dfrbpq_2 and sg13g2_sdfrbpq_1
written on the job's grid (most points from the cache of the sample's plain run) and looked
up at the case's points: each within 5% or 2 ps of the slower state, and at the decks' point
not within that allowance of the faster one.

And the shared case c-02 (tests/test_case_c02.py, copied into
tests/fixtures/c-02-scan-enable-side-state in the same way): the case's two decks of
sg13g2_sdfrbpq_1 with SCE rising 235 ps before CLK, D=0, SCD=1 and D=1, SCD=0, run with
`ngspice -b` (the first captures SCD, the second D); etwave's probes of CLK->SCE setup_rising
rise_constraint have exactly those two states, its search at the case's slew pair on the plain
netlist lies within 5% or 2 ps of the case's least passing separation in each (209.5 and 261.7
ps), and its table on a 2x2 grid around the point takes the worse one there and is not within
the allowance of the better; the committed extracted table (samples/, read by the test's own
reader) lies within the allowance of the case's extracted values at its five pairs, and
sg13g2_sdfrbpq_1 CLK->D setup_rising fall_constraint of the issue's pair too.

## How it works

- `etwave/liberty/`: a lark grammar, parser, writer and typed header for Liberty.  Every
  shipped sg13g2_stdcell corner goes parse -> write -> parse to an equal tree (comments are
  dropped).
- `etwave/logic.py`: Liberty Boolean expressions (function, next_state, clear, preset, when)
  parsed into trees that evaluate, and a typed model of a cell (pins with function,
  state_function, internal_node and the clock-gating roles; ff group, latch group,
  statetable with its rows; timing keys), read from the shipped library's functional
  description only.  Tested against the truth tables Yosys builds from the same file; the
  clock gate's statetable, which Yosys cannot read without -lib, is tested against the
  transistor netlist at DC, every row and every previous state.  A latch or statetable cell
  settles (`stable_state`) by its rows or its enable, data and clear.
- `etwave/derive.py`: the arcs of a flip-flop from its logic: clock arcs to every output that
  shows a state variable, conditional clock arcs where next_state is a mux (SCE), clear and
  preset arcs with their timing_type and timing_sense, the level of every other input while
  each arc is measured, and the constraint arcs (their keys; etwave/constraint.py gives their stimulus).
  Every delay arc also carries the states of the logic in which it happens (`Arc.states`):
  a flop's clear or preset with the clock at either level and next_state at either value (the
  ff group sees its inputs only through clocked_on, next_state, clear and preset; each state
  is represented by the input levels that differ least from the arc's first ones), a latch's
  or clock gate's arc in every level of its other inputs under which it gives its edge
  (sg13g2_dllrq_1's clear: 3 states; sg13g2_slgcp_1's CLK->GCLK: 3 rising, 4 falling).  A
  latch's or a clock gate's arcs come from toggling each input in every configuration its
  logic allows (`derive_level`): an input that moves an output on both of its edges is
  combinational (D->Q, CLK->GCLK), one that moves it both ways on one edge is an edge arc
  (GATE rising_edge, GATE_N falling_edge), a clear or preset pin gives clear (output falls)
  and preset (output rises) arcs, so the release of a latch's clear into the open latch with
  D high is a preset arc.  The derived sets equal the shipped cells'.
- `etwave/stimulus.py`: from the arcs of one output, a stimulus plan: one transient that
  initialises the flop, clocks a 1 and a 0 in, then asserts the clear and the preset, with
  every transition time a `.param`; the clear and the preset are asserted once in each of
  their states (a state with the clock high is reached by a capture edge of the value the
  output must hold, the clock staying high).  For a latch or a clock gate the plan starts where its
  logic decides the state, and before each measured edge it moves one input at a time (the
  shortest way, found by breadth-first search over the logic) to where the arc happens: a
  latch's D->Q edges come with the latch held open since an earlier step, its enable edges
  with D set while the latch was closed.
- `etwave/ngspice.py`: libngspice through ctypes, one library per worker process, one run
  folder per worker with the kit's .spiceinit copied beside the deck, one thread per run,
  as many workers as the process may use cores (its CPU affinity; `ETWAVE_WORKERS` sets
  another number).  A run that stops with 'Timestep too small' is repeated once or twice
  with a slightly smaller maximum step, and counted in the report.
  A deck is loaded once and each point is `alterparam` + `reset` + `tran`.  Results are
  cached under the SHA-256 of the point's full deck text, the kit's model files, OSDI
  models and .spiceinit, and the libngspice file.  A failed run is an error that names the
  deck and the point.
- `etwave/characterise.py`: every plan at every (input slew, load) point.  The related pin
  is a linear 0-100% ramp whose 20-80% time equals the table's slew index (thresholds and
  derate from the shipped header).  cell_rise/cell_fall, rise_transition/fall_transition and
  the ECSM voltage waveform (the times at which the output crosses 10, 30, 45, 55, 70 and 90%
  of VDD: six points, so that the largest file stays under 50 KB; the measured cost against
  nine is in the integrity report) come from the output waveform by crossing-time
  interpolation; the simulated edge directions are kept for the sense gate.  An arc
  measured in several states takes, at each point and edge, the largest delay and the
  largest transition over its states (each its own worst) and the waveform of the state
  whose delay it took; the unconditional CLK arc of a scan flop takes the same worst over
  its conditional arcs.  The playback gate plays each point's waveform against the driver
  run of the state or condition it came from.  The other output is
  left open while one output is measured.
- `etwave/pincap.py`: input pin capacitance: the charge into the pin up to the library's
  input threshold, over the swing to it, with the cell in a stated state (clock idle, or a
  latch's enable and the clock gate's clock at the level where the state holds; clear and
  preset inactive, other inputs 0, state 0); and, from the same run, the whole edge's charge
  over VDD: the two are written as rise_capacitance_range and fall_capacitance_range, whose
  upper end OpenSTA takes for max-delay paths (a pin takes much of its charge late in the
  edge, which slows the driver's slew; see the issue 6 report); checked by a kit inverter driving the pin
  and a linear capacitor of the written value.
- `etwave/layout.py`: Magic extraction from the kit's GDS (with parasitic capacitances for
  simulation; `ngspice(lvs)` style for LVS) and netgen LVS against the kit's CDL, judged
  from netgen's report, never its exit code.
- `etwave/libwrite.py`: one Liberty file per cell and corner (under 50 KB), header values
  from the shipped header, logic from the shipped cell, tables from etwave's own ngspice runs, 4 significant
  digits at most (writing changes a value by at most 0.1%; a constraint value by at most
  0.1% or 0.05 ps, whichever allows fewer digits), one delay table template per file, and
  ECSM waveforms as one `ecsm_waveform_set` group per transition table; constraint tables on
  their own templates.  To stay under 50 KB with the refined constraint tables the layout is
  compact: no indentation, each table's rows on one line, no 0 before the decimal point inside
  quoted number lists (format in the module's docstring; OpenSTA reads the same numbers as
  from the earlier layout, a test compares them).  Each file's library is named
  `etwave_<corner>__<cell>`.
- `etwave/search.py`: the one search routine of the constraints (a generator, so that
  every search of a run advances by one probe per round of parallel simulation): a bracket
  with a probed fail and a probed pass, narrowed by halving and, where the probes carry a
  score (ln(PUSHOUT / push-out)), by false-position steps, to 0.25 ps, with at most two
  probes more than halving would spend; tested on made-up probe functions with known answers
  (a smooth push-out, a kink, a flat region), monotonic-the-wrong-way and no-crossing inputs.
- `etwave/constraint.py`: a constraint is the least separation between two timed input
  transitions (their input-threshold crossings) at which a probe passes; the transient's
  stimulus comes from the logic (the two orders of the transitions must end differently; the
  set-up walks there one input at a time).  The push-out criterion, one constant PUSHOUT =
  10%: where the relaxed order changes the output, its delay from the launching transition
  may grow by at most 10% over the delay at the relaxed separation; where it does not (a
  latch's hold, a removal), the output may not move more than 10% of VDD from its rail; the
  output must end at the logic's level.  Searches run in levels (the axes' ends over the
  whole bracket, then the kit's points, every other point and the rest from a narrow bracket
  around the interpolation of the level before), to 0.25 ps.  Every table is searched in each
  of its side states (the levels of its other inputs under which the order matters): at the
  axes' ends every state is searched; at a later point the state that was the worst at the
  nearest point is searched first, every other state is probed at the value found (with its
  own relaxed probe), and a state that fails there is searched from that value up; the point
  takes the largest value (tests/test_constraint_states.py, on made-up boundaries that cross,
  in both orders of the states).  A pulse cannot be narrower
  than its own edges: where the cell needs less, the written width is that floor.
- `etwave/conjob.py`: the constraint scope of a run, the refined axes (the kit's four slews
  and five more; a pulse width's axis also every 10 ps up to 0.25 ns), and the constraint
  gates.
- `etwave/staconstraint.py`: the OpenSTA constraint checks (report_checks setup and hold
  slack, report_check_types -min_pulse_width) against ngspice at the same separations.
- `etwave/playback.py`: the ECSM playback; `etwave/stapaths.py`: the four-flop OpenSTA
  check; `etwave/stalatch.py`: the OpenSTA check of a clock gate -> flop -> latches path;
  `etwave/tools.py`: the OpenSTA and Yosys checks; `etwave/job.py`: the main job and
  its gates; `etwave/gates.py`: the specification's limits and the judging functions.

## Gates (each fails CI when missed)

The kit-median and unseen-point limits are the specification's (etwave specification,
section "CI must run this check on every landing"), for every arc of every cell and both
netlists.  The specification names no limit for the ECSM playback, the pin-capacitance
inverter check and the OpenSTA checks of single arcs; for these the limit is the project's own
choice, the unseen-point limit (5% or 2 ps, whichever is larger), because each compares a
model with a direct ngspice run at points that the tables were not made from (its whole-path
10% is looser than that for paths of one or two arcs).

- kit median: median |relative error| of each table against the kit's shipped table of the
  same arc, at most 10% (extracted netlist) or 25% (plain), on the kit's grid points (etwave's
  grid holds them; no table value is copied).  No bound is widened: the specification allows
  a wider bound with a measured reason, and etwave raises none.  An extracted figure's detail
  also gives, as information, the plain table's median against the kit and the shift of the
  extracted table against the plain one.  The kit lacks sg13g2_sdfbbp_1's CLK arcs
  "when !SCE", so those are not judged here (unmet list U39).  A cell whose model misses is
  left out of the written library and listed by name (`etwave.job.LISTED_MISSES`, with its
  row on the unmet list; none is listed at present); the gate "listed misses" judges it again
  in every run and fails once it passes.  Its tables are still judged against ngspice: the unseen-point and sense gates read
  a check copy of its file in the run folder (written by the same writer, not part of the
  library), and the OpenSTA path and constraint checks time it from that copy;
- unseen points: the written tables, read back and interpolated bilinearly as OpenSTA does,
  against direct ngspice at one off-grid point in every cell of the grid (positions drawn
  once with a fixed seed): worst error at most 5% or 2 ps, whichever is larger.  At each
  point the direct run measures the arc in every one of its states and takes the worst (the
  largest delay, the largest transition), as the table does.  The kit's
  load axis has one more point in its first interval (the transition tables missed there);
- sense: each written timing_sense and timing_type against the edges of the simulation that
  measured the arc;
- ECSM playback: every written waveform (every grid point, both edges, every arc of pins Q
  and GCLK, a scan flop's unconditional CLK arc against the driver run of the condition whose
  waveform it carries at that point), interpolated at the load the driver sees (grid load plus the receiver's D-pin capacitance)
  and played as a PWL source into the D pin of an sg13g2_dfrbp_1, against the same receiver
  driven by the transistor-level cell: crossing times of the D node (10, 50, 90%) and of the
  receiver's internal node Db within 5% or 2 ps;
- pin capacitance: the kit inverter's output crossing times with the pin and with a linear
  capacitor of the written value agree within 5% or 2 ps;
- OpenSTA reads each written file with no warning or error; on one netlist holding all four
  flops at off-grid slews and loads, with clear and preset arcs enabled, its arrival and
  slew at each Q and Q_N from CLK, RESET_B and SET_B agree with a direct ngspice run of the
  same transistor-level netlist within 5% or 2 ps (one transient per state of the clear and
  preset, the worst of them taken);
- OpenSTA on one netlist clock port -> sg13g2_slgcp_1 -> sg13g2_dfrbp_1 -> the written
  latches: arrival and slew at GCLK, at the flop's Q and at each latch's Q, through D->Q and
  through the enable arc, the D rise and fall launched at different times, against a direct
  ngspice run of the same transistor-level netlist within 5% or 2 ps (in one state: the clock
  gate's enable high and test pin low, where its CLK->GCLK table holds the worst of 3 or 4
  enable states; not drawn over the other states);
- Yosys imports exactly one cell from each file (a statetable cell with -lib, its table read
  by etwave), a design of three flops with an active-low asynchronous reset maps with
  dfflibmap to etwave's cells, and a design of a positive-enable latch and a negative-enable
  latch with an active-low reset maps to etwave's latch cells (counts and wiring checked; only
  the latch kinds whose cell is written);
- LVS of each layout against the kit's CDL, and the simulated netlist's devices equal to the
  LVS'd netlist's;
- constraint kit median: each constraint table at the kit's grid points against the shipped
  table, at most 10% (extracted) or 25% (plain); the detail gives how many shipped values lie
  within 10 ps of zero and the median without them (the limit is not changed).  A table that
  misses is left out of the written library and listed by name with the gate it misses
  (`etwave.conjob.LISTED_MISSES`, the unmet list); the gate "constraint listed misses" judges it
  again and fails once it passes;
- constraint unseen pairs: at one off-grid slew pair in every cell of the kit's 4x4 grid and
  one more in every interval of each refined axis (a pulse width: one slew in every interval),
  a transient at the written value plus the allowance (5% or 2 ps, whichever is larger) must
  pass the push-out criterion in every side state of the table and one at the written value
  minus the allowance must fail it in at least one (the worst)
  (a pulse narrower than its own edges does not exist: there the minus side is not probed,
  and the figure counts those pairs).  A table that misses is left out of the written library
  and listed by name; the gate "constraint listed unseen misses" judges it again and fails
  once it passes;
- OpenSTA constraint checks: report_checks setup and hold slack and the min_pulse_width check
  at two values either side of the written constraint, against the pass or fail of ngspice at
  the same separations (ngspice passes a separation only where it passes in every side state;
  OpenSTA holds the other inputs at the first state's levels by case analysis, which does not
  change a table without `when`).

Every gate ends as pass, miss or could not run.  A run ngspice cannot finish, a missing
crossing that a measurement needs, a missing input, garbled input or a crash is never counted
as a pass or as the expected failure: the gate cannot decide, the job's verdict is "could not
run: ..." and its exit status 2 (a gate that missed: 1; every gate passed: 0).  A constraint
search whose probe could not run stops that table, which is then not written; the report names
each such point with its deck, separation and ngspice's message.

A fresh-seed score, `python -m etwave score --seed N` (with `--cells`, `--kinds` and
`--constraints`), draws new unseen delay points and constraint slew pairs with seed N,
simulates them and prints each arc's worst fraction of the allowance with the point behind it.
It is not a gate and never runs in CI (a random draw is a score): the gates' fixed draws are
the ones the grids were refined on, so the score is how a grid is tested on points its
refinement never saw.  A miss it finds goes on the unmet list by name, with the seed and the
point.

Planted faults (tests/patches/, applied by tests/test_faults.py to a copy of the project):
the ECSM time unit scaled by 1000, the rise and fall ECSM waveforms swapped on
sg13g2_dfrbpq_2 CLK->Q (both caught by the playback gate on that arc), a wrong timing
sense written on sg13g2_dfrbpq_2 RESET_B->Q and one on sg13g2_dllrq_1 D->Q (each caught by
the sense gate on that arc; OpenSTA does not read a latch D->Q arc's sense, unmet list U45), and the
output pull-down NMOS length doubled in the extracted sg13g2_dfrbp_1 netlist (caught by the
extracted kit-median gate on Q falling); and the constraint search's bilinear guess with its
two axes' weights swapped (caught by the interpolation tests of tests/test_constraint.py, run
in the patched copy: off the grid in both axes and in each axis's last interval, on tables
whose corners all differ); and a constraint table that takes the least separation over its
side states instead of the largest (caught by the worst-state tests of
tests/test_constraint_states.py, run in the patched copy, by their values, in both orders of
the states).

The latest figures are in [reports/](reports/), each naming the command and commit that
made it.  [samples/](samples/) holds the seven extracted-netlist Liberty files that `make
samples` wrote (the full extracted run, `python -m etwave sample --constraints all --kinds
extracted`, its files copied, in a session whose commits did not land, on the code of the
commit that holds them but for docstrings; the issue 28/29 report), with every constraint
table the product writes: each the worst over its side states, the 41 listed misses left out
(unmet list U48).  Tests hold them to being what the product writes: tests/test_samples.py
reads them with a reader of its own and fails where a listed miss is committed, a table the
product writes is missing or a committed constraint table misses the kit median;
tests/test_sample.py fails where their delay tables, waveforms, pin capacitances or the tables
of CI's constraint sample differ from what CI's own run writes; tests/test_case_c02.py judges
the scan-enable table against shared case c-02.  Until the issue on them, samples/ held one
listed miss (sg13g2_dfrbp_1 CLK->D hold_rising fall_constraint, 11.6%): the list had been
brought up to date from a run's figures after that run wrote the files, and no test compared
the two.  The OpenSTA constraint check's tests also use samples/ as base files (they write
their own made-up constraint tables into copies).

## Speed

`make bench` simulates fixed counts of points of sg13g2_dfrbp_1 (plain netlist) with an empty
cache and prints the worker CPU seconds per delay point (both outputs on its 7x9 grid, with
points per core-second and the share of worker time outside ngspice's tran command), per
constraint probe (D setup at four slews, three separations each, and their relaxed probes) and
per playback driver run (four grid points); and, after `make test`, the CI sample job's worker
CPU per part of the run (also in every run's report and results.json).

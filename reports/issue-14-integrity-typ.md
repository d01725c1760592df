# Integrity figures: three outcomes, the specification's bounds only, exit codes, exact patches

What the integrity issue changed, at typ 1.20 V 25 C, and what was run to show it.  Runs are
named where their figures are given; all on this project's machine kind (8 cores), 18 December
2026.

## Three outcomes for every probe and gate

- A constraint probe whose run ngspice cannot finish is could-not-run (etwave.constraint,
  `ProbeOutcome.error`), never a fail.  In a search it stops that point: no later level is
  searched for its table, the table is neither judged nor written, and the constraint
  kit-median gate names the point with its deck, separation and ngspice's message (the gate
  cannot decide).  In a direct check (the unseen pairs, the OpenSTA constraint check) either
  side's could-not-run makes that gate undecided; `conjob.side_ratio` refuses such a probe.
- The job's verdict is one of three (`etwave.job.verdict`): "every gate passed" (exit 0), "a
  gate missed: ..." (1), "could not run: ..." (2, whenever a gate could not decide, even beside
  a miss).  Every exception class ends as could-not-run with exit 2 and a results.json that says
  so: the job's known errors, an OSError (a full disk, a read-only folder) and any other
  exception (a crash, with its traceback on stderr).  The job checks the tools and the kit
  itself before it simulates, so that `make sample` with a tool missing leaves that verdict.
- Gates turn garbled input (a short table, a missing key, a word for a number) into a
  problem, never a crash; their tests accept only that as the expected outcome, not any
  exception (tests/test_job_gates.py, `_does_not_pass`).
- An OpenSTA path that OpenSTA does not time where ngspice shows one ("No paths found." in both
  of its report sections) is a miss on that arc, not an unreadable report: the planted wrong
  sense on sg13g2_dfrbpq_2 RESET_B->Q now fails the OpenSTA path check on that arc alone, beside
  the sense gate (before, it made the check undecided).

Tests: tests/patches/one_run_could_not_run.patch makes the runs of points the test chooses end
as if ngspice could not finish them; tests/test_faults.py asserts could-not-run and exit 2 for a
delay point, a constraint search (the hold table's corner point, whose table is then not
written), the unseen pair's side that must pass and the one that must fail, and an OpenSTA
constraint case, with the delay gates passing beside them.  tests/test_make.py runs `make
sample` with a bad cell name, with OpenSTA missing from PATH and with an output folder that
cannot be written; each ends as could-not-run (make's status 2; results.json where it can be
written).  A full disk is simulated at the job's entry (OSError 28) in tests/test_job_gates.py,
not with a real small filesystem.

## The specification's bounds only

The 15% bound of the extracted clock arcs is gone from code (etwave.gates, etwave.job), tests
and documents; every extracted table is judged at 10%, every plain one at 25%.  Four cells miss
on the extracted netlist and are left out of its written library, listed by name (unmet list
U04, U51 to U53; figures of the issue 6 report's run, where they were judged at 15%, and of
this change's CI run below):

| cell (extracted) | worst table (this CI run) | kit median (this CI run) | issue 6 run | plain netlist, same arc (issue 6 run) |
|---|---|---|---|---|
| sg13g2_dlhq_1 | GATE->Q cell_fall | 16.41% | 16.41% | 2.44% |
| sg13g2_dllrq_1 | GATE_N->Q cell_rise | 12.22% | 12.18% | 3.28% |
| sg13g2_sdfbbp_1 | CLK->Q when SCE cell_fall | 13.45% | 13.42% | 3.59% |
| sg13g2_sdfrbpq_1 | CLK->Q when SCE cell_fall | 11.31% | 11.23% | 3.55% |

sg13g2_dfrbp_1 (CLK->Q 9.5%), sg13g2_dfrbpq_2 (8.8%) and sg13g2_slgcp_1 (3.0%) pass at 10% and
stay in the extracted library.  A left-out cell is still judged against ngspice: its file is
written as a check copy in the run folder (same writer, not part of the library), which the
unseen-point, unseen-pair and sense gates read back and the OpenSTA path, latch-path and
constraint checks time.  So the latch path check and the latch's OpenSTA constraint check keep
running in CI on the extracted netlist.  The Yosys latch mapping of the extracted library has
no latch to map (both latches are left out; unmet list U46).

The planted NMOS-length fault is caught at 10% on sg13g2_dfrbp_1 CLK->Q fall_transition (15.8%
in the issue 5 report); the wrong-sense fault on sg13g2_dllrq_1 D->Q is caught by the sense
gate on the cell's check copy (the writer wrote the wrong sense there too).

An extracted figure's detail now gives, as information only, the plain table's median against
the kit and the extracted table's shift against the plain one.

## Patches, words, the kit name, the cache key

- Every patch in tests/patches was made again against the current code; a test applies each
  with `patch --fuzz=0` and refuses any offset or fuzz, and one refuses a patch whose file has
  drifted by a line.  No fallback is left.  The NMOS patch's header names the limit that now
  catches it (10%).
- An unset PDK is an error that names the variable (no default kit); a wrong one names its
  value (tests with the made-up name nokit).
- The cache key's libngspice file is found through LD_LIBRARY_PATH first, then the loader's
  cache (ldconfig from PATH or its usual folders); when neither finds it the run stops saying
  so, never a key without it.
- Documents cite the unmet list by its name, not its file; no "we" in the unmet list; the
  README says which limits are the specification's and which the project's own choice, with
  the reason (playback, pin capacitance, OpenSTA single-arc checks: the unseen-point limit).
- OpenSTA min_pulse_width cases run at an off-grid slew (0.0236 ns, inside the pulse axis's
  first interval) beside the grid point; on sg13g2_dfrbp_1's clock both sides agreed with
  ngspice in the CI run below (the sample holds no other pulse-width table).

## A fresh-seed score

`python -m etwave score --seed N` draws new unseen delay points and constraint slew pairs with
seed N (one in every grid cell, as the gates' fixed draws), simulates them and prints each arc's
worst fraction of the allowance, worst first.  It never gates CI; it refuses the gates' own
seeds.  One run so far: `python -m etwave score --seed 7 --cells sg13g2_slgcp_1 --kinds plain`
(at commit fb3dfa2; the grid from the cache, 48 new points): the four tables of CLK->GCLK
at 0.354 to 0.426 of the allowance (worst rise_transition at slew 1.931 ns, load 0.004365 pF:
table 72.73 ps, ngspice 74.31 ps).  The other cells and the constraint pairs have not been
scored yet.

## ECSM on the unconditional scan arcs (item 5)

Built at 4634b59.  The writer puts ECSM waveforms on every arc of Q and GCLK, the scan flops'
unconditional CLK->Q arcs included: at each point and edge the waveform of the conditional arc
whose delay the table took (etwave.characterise.combine_default, unchanged).  The playback gate
plays such an arc's waveform at every grid point against the driver run of the conditional arc
whose written waveform it carries there (equal in every voltage point; etwave.playback,
default_jobs), so no driver run is added; a grid point whose waveform is none of its conditions'
is an error, never a row.

Room in the file.  With nine voltage points (0.1 to 0.9) the two more waveform sets put
sg13g2_sdfbbp_1 over the specification's 50 KB (54,867 bytes on the made-up values of
tests/test_libwrite_constraints.py with all its constraint tables; 7 points 49,446, 6 points
46,766, 5 points 44,028).  So the waveforms now have six points, 10, 30, 45, 55, 70 and 90% of
VDD.  Their cost was measured by the playback of sg13g2_dfrbpq_2 and sg13g2_slgcp_1 on the
extracted netlist (their files written with each set of points, every crossing of every grid
point compared with the same driver runs; 1,260 crossings; one run each, at 379e8fb's code with
the points changed):

| voltage points | median error | 95th percentile | worst | worst gate ratio (dfrbpq_2 / slgcp_1) |
|---|---|---|---|---|
| 0.1 to 0.9 by 0.1 (nine, before) | 0.317 ps | 2.758 ps | 5.564 ps | 0.173 / 0.340 |
| 0.1, 0.3, 0.45, 0.55, 0.7, 0.9 (chosen) | 0.519 ps | 3.091 ps | 5.564 ps | 0.167 / 0.329 |
| 0.1 to 0.9 by 0.2 | 0.434 ps | 3.900 ps | 8.336 ps | 0.169 / 0.331 |
| 0.1, 0.35, 0.5, 0.65, 0.9 | 0.449 ps | 4.556 ps | 5.564 ps | |
| 0.1, 0.2, 0.4, 0.6, 0.8, 0.9 | 0.864 ps | 4.243 ps | 7.952 ps | 0.171 / 0.333 |
| 0.1, 0.4, 0.5, 0.6, 0.9 | 0.451 ps | 8.123 ps | 9.255 ps | |

The worst crossing (5.56 ps, sg13g2_dfrbpq_2 at slew 0.0186 ns, load 0.6 pF, against an
allowance of 5% of a much larger time) and every gate figure stay where they were; the median
and the 95th percentile grow by 0.2 and 0.3 ps.  The gate's limit is unchanged.

Figures with the six points:

- sg13g2_sdfbbp_1 extracted, with every constraint table and eight waveform sets: 46,347 bytes
  (the check copy of the full extracted run of the constraints report, 4634b59).
- The unconditional arcs played back on the plain netlist (`python -m etwave sample --cells
  sg13g2_sdfrbpq_1,sg13g2_sdfbbp_1 --kinds plain --plain full --constraints none`, 4634b59;
  both cells are left out of the extracted library, so the extracted playback does not play
  them): sg13g2_sdfbbp_1 CLK->Q rise 0.157, fall 0.138; sg13g2_sdfrbpq_1 CLK->Q rise 0.224, fall
  0.203 (fractions of the 5%-or-2-ps limit; the conditional arcs' figures are the same to 0.001).
  That run's Yosys gate missed: the design of async-reset flops cannot be mapped with only the
  two scan flops in the library (the run's cell list, not a fault of the files).
- CI does not play a scan flop's waveforms: its extracted library leaves both scan flops out
  (listed misses) and its plain netlist runs the kit-median and sense gates only.  The test of
  default_jobs (tests/test_playback.py) builds the PWL and the rows on made-up waveforms.

## Not done

- A full disk is not made with a real small filesystem in the tests (simulated at the job's
  entry); `make sample` is not run with a full disk.

## CI

`.ci/run` on a clean clone of main with an empty HOME:

At the second stop (ECSM on the unconditional arcs, the constraint search of the issue on half
the simulation):

- at 907c0d8, on all 8 cores, nothing else running: 1,245 s, and again 1,183 s; 1,993 passed,
  1 xfailed (U39), the unmet list printed last.  In the second run the sample job took 428 s
  and the planted faults about 540 s.
- at 474cf47, on 2 cores (`taskset -c 0,1`) while the other six ran the full extracted
  constraint run: 3,097 s, 1,991 passed, 1 xfailed; at 2f6c753 (before the search's change) the
  same way 3,108 s, 1,958 passed, 1 xfailed.

So CI ends within the specification's 60 minutes on 2 cores, and within the constraints issue's
20 minutes on 8 in one run of two (unmet list U47).

At the first stop:

- at f1365ea (the final commit before this report's last figures): on all 8 cores, nothing
  else running, 1,120 s, 1,948 passed, 1 xfailed, the unmet list printed last.

- at 32b422f (the final code; after it, documents only): on 6 cores (`taskset -c 2-7`, while a
  2-core CI ran on the other two) 1,519 s, 1,948 passed, 1 xfailed (the kit finding U39), every
  gate of the sample job passed, the unmet list printed last.  The sample job inside it: 9,477
  points (3,560 from the cache the fault tests filled), 2,909 worker CPU seconds, 611 s.
- at d5213f3 (the same code but for comments and documents): on 2 cores (`taskset -c 0,1`)
  3,715 s, 1,948 passed, 1 xfailed, the unmet list printed last; for its first half an hour the
  other six cores ran the extracted constraint run, for its last the 6-core CI above.
- at 48217bf (eleven constraint sample tables, three tests since fixed): on 2 cores 4,648 s of
  wall time, about 1,000 s of it with every process held stopped (a SIGSTOP meant for another
  run), so about 3,650 s running; not a clean measurement.

The final figures of the sample job at 32b422f, worst per gate (fraction of the limit): kit
median extracted 0.946 (sg13g2_dfrbp_1 CLK->Q, 9.46% of 10%), plain 0.459; unseen points 0.863;
constraint kit median 0.961; constraint unseen pairs 0.996; ECSM playback 0.340; pin
capacitance 0.666; OpenSTA paths 0.667; OpenSTA latch paths 0.618 (with the latches' check
copies); OpenSTA constraint checks 20 of 20 cases agree; listed misses: the four cells above and
the seven listed constraint tables of the sample still miss as listed.

So CI ends within the constraints issue's 20 minutes on 8 cores (1,120 s, one run) and about two
minutes past the specification's 60 minutes on 2 cores (3,715 s, with other work on the other six
cores): unmet list U47, the plan being the issue on half the simulation per model.

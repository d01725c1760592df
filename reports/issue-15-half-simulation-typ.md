# Half the simulation per model: first figures (the constraint search)

What the issue on half the simulation per model has changed so far, at typ 1.20 V 25 C, and
what was run to show it.  All runs on this project's machine kind (8 cores), 18 December 2026.
Only the constraint search (the issue's item 1) has been worked on; the other items are listed
under "Not done".

## The constraint search

etwave.search keeps its bracket (a probed fail below, a probed pass above, to 0.25 ps) and its
halvings, and where the probes carry a score it steps by false position instead of halving:

- The score of a probe is ln(PUSHOUT / push-out) (for the glitch form, the largest move from the
  rail over VDD in place of the push-out; etwave.constraint.score): 0 at the criterion, >= 0
  exactly where the probe passes, larger for an easier probe.  A probe with no such measure (no
  output crossing, a wrong end level) has no score.  The log was chosen over 1/push-out - 10
  on made-up push-outs (tests/test_search.py): 164 against 178 probes around a guess, where
  halving needs 195.
- Where both ends of the bracket are scored: the false position (the Illinois rule), moved 0.4
  of the resolution towards the bracket's larger side so that a good estimate closes the
  bracket in two probes.  Where they are not (a bracket around a guess, whose ends are not
  probed): the zero of the line through the last two scored probes, if it lies in the bracket.
  Two slow steps in a row are followed by a halving.
- Counts, never seconds: a scored search spends at most two probes (SCORED_SLACK) more than
  halving would on its first bracket, and never more than the 24 allowed.  The tests of the
  bisection are kept; new ones use a smooth (logarithmic, metastable) push-out, a kink, a flat
  region, unscored fails, scores that contradict their verdict, and a probe budget exactly that
  of halving.

The first brackets of levels 1 and 2 (around the interpolation of the level before) were sized
from the measured errors of those guesses (the run below): level 1 median 55 ps, 90th
percentile 79 ps; level 2 17.5 and 67 ps; level 3 3.9 and 7.2 ps.  At half widths of 32 and 16
ps, 71% and 54% of those brackets did not hold the boundary and moved by doubling; they are 96
and 48 ps now (level 3 stays at 8 ps).

## Probes before and after, on the same tables

Every extracted table (80 tables, 5,562 points), `python -m etwave sample --constraints all
--kinds extracted`, 6 workers each:

- before: halving, at 4634b59 (the constraints report's third stop);
- scored search, first brackets as before (32, 16, 8 ps), at 46a8ab9: 3,886 s of wall time,
  22,286 worker CPU seconds for 36,159 simulated points (0.62 CPU s per probe);
- scored search with the wider first brackets (96, 48, 8 ps), at 474cf47: 3,410 s of wall
  time, 18,521 worker CPU seconds for 28,843 simulated points.

| search | probes | per point | median per search | worst | level 0 | level 1 | level 2 | level 3 |
|---|---|---|---|---|---|---|---|---|
| halving (4634b59) | 53,780 | 9.67 | 7 | 22 | 15.4 | 16.3 | 11.9 | 7.35 |
| scored (46a8ab9) | 47,827 | 8.60 | 6 | 22 | 12.3 | 15.7 | 11.2 | 6.25 |
| scored, wider brackets (474cf47) | 40,485 | 7.28 | 6 | 24 | 12.3 | 8.7 | 8.8 | 6.25 |

(levels: mean probes per point; 284, 780, 810 and 3,688 points.)  So the search spends 25% fewer
probes than halving did: not half.  Most of what is left is level 3 (6.25 probes per point, of
which one is the relaxed probe that gives the push-out its reference) and level 0 (the corner
points, searched over the whole bracket).  The worst search spent 24 probes, the former limit:
level-1 points of the scan flops' recovery tables and sg13g2_sdfbbp_1's non_seq_setup table,
whose guesses were hundreds of ps off, so that their brackets moved several times.  MAX_PROBES
is 32 now (a count; it shapes no search that ends within it, and a search that needs more stops
the run with an error).

Every gate of both after runs passed, with the same listed misses; worst figures at 474cf47:
constraint kit median 9.58% of 10% (before 9.61%), unseen pairs 0.998 (0.998), OpenSTA
constraint checks 200 of 200 cases agree.

The written values' largest changes against halving (474cf47): four points moved by more than
the 0.25 ps resolution, every other one by at most that.

| table | slews (ns) | halving | scored | change |
|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK->D hold_rising rise_constraint | 0.174 / 0.174 | -44.001 ps | -43.548 ps | 0.453 ps |
| sg13g2_slgcp_1 CLK->SCE setup_rising rise_constraint | 2.5074 / 0.85 | 535.229 ps | 534.841 ps | 0.388 ps |
| sg13g2_dfrbpq_2 CLK->D hold_rising rise_constraint | 2.5074 / 1.263 | -326.437 ps | -326.113 ps | 0.324 ps |
| sg13g2_slgcp_1 CLK->GATE setup_rising rise_constraint | 0.3294 / 0.3294 | 199.268 ps | 199.014 ps | 0.254 ps |

Direct probes every 0.05 ps across each pair of values (etwave.constraint.run_checks, extracted
netlist, the relaxed probe of each point as the reference) settle them: near the boundary the
push-out stays within 0.1% of the 10% criterion over about a picosecond and ngspice's numbers
scatter by about 0.03% of push-out, so the verdicts alternate.  sg13g2_dfrbp_1 hold: fail to
-44.051, pass -44.001 and -43.951, fail -43.901, pass -43.851 to -43.701, fail -43.651 and
-43.601, pass from -43.551.  sg13g2_slgcp_1 SCE setup: fail to 534.761, pass 534.811 and 534.861,
fail 534.911 and 534.961, pass from 535.011.  sg13g2_dfrbpq_2 hold: fail to -326.487, pass
-326.437 to -326.337, fail -326.287 and -326.237, pass from -326.187.  sg13g2_slgcp_1 GATE setup:
fail to 199.064 (199.014 at push-out 10.003%), pass from 199.114; the search's own pass at its
written 199.014 ps had push-out just under 10%.  Each written value is a probed pass with a
probed fail within 0.25 ps below it, as both searches promise; the boundary itself is not
defined more closely than about half a picosecond at these points, far inside the unseen-pair
allowance of 5% or 2 ps.

Per table, halving against the scored search with the wider brackets (probes and per point;
median and worst probes per point; largest value change):

|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK->D setup_rising rise_constraint | 848 (10.5) | 569 (7.0) | 7 / 20 | 6 / 16 | 0.217 ps |
| sg13g2_dfrbp_1 CLK->D setup_rising fall_constraint | 857 (10.6) | 621 (7.7) | 7 / 20 | 6 / 19 | 0.189 ps |
| sg13g2_dfrbp_1 CLK->D hold_rising rise_constraint | 819 (10.1) | 596 (7.4) | 7 / 20 | 6 / 20 | 0.453 ps |
| sg13g2_dfrbp_1 CLK->D hold_rising fall_constraint | 849 (10.5) | 606 (7.5) | 7 / 20 | 6 / 19 | 0.210 ps |
| sg13g2_dfrbp_1 CLK->RESET_B recovery_rising rise_constraint | 776 (9.6) | 493 (6.1) | 7 / 20 | 6 / 15 | 0.188 ps |
| sg13g2_dfrbp_1 CLK->RESET_B removal_rising rise_constraint | 669 (8.3) | 604 (7.5) | 6 / 19 | 6 / 18 | 0.241 ps |
| sg13g2_dfrbp_1 CLK->CLK min_pulse_width rise_constraint | 283 (9.4) | 303 (10.1) | 9 / 18 | 10.5 / 20 | 0.188 ps |
| sg13g2_dfrbp_1 CLK->CLK min_pulse_width fall_constraint | 298 (9.9) | 294 (9.8) | 9 / 19 | 9 / 21 | 0.137 ps |
| sg13g2_dfrbp_1 RESET_B->RESET_B min_pulse_width fall_constraint | 296 (9.9) | 273 (9.1) | 8 / 18 | 7.5 / 20 | 0.148 ps |
| sg13g2_dfrbpq_2 CLK->D setup_rising rise_constraint | 849 (10.5) | 563 (7.0) | 7 / 20 | 6 / 19 | 0.209 ps |
| sg13g2_dfrbpq_2 CLK->D setup_rising fall_constraint | 858 (10.6) | 622 (7.7) | 7 / 20 | 6 / 16 | 0.203 ps |
| sg13g2_dfrbpq_2 CLK->D hold_rising rise_constraint | 790 (9.8) | 569 (7.0) | 7 / 20 | 6 / 16 | 0.324 ps |
| sg13g2_dfrbpq_2 CLK->D hold_rising fall_constraint | 859 (10.6) | 589 (7.3) | 7 / 20 | 6 / 16 | 0.191 ps |
| sg13g2_dfrbpq_2 CLK->RESET_B recovery_rising rise_constraint | 776 (9.6) | 506 (6.2) | 7 / 20 | 6 / 20 | 0.206 ps |
| sg13g2_dfrbpq_2 CLK->RESET_B removal_rising rise_constraint | 669 (8.3) | 602 (7.4) | 6 / 19 | 6 / 18 | 0.233 ps |
| sg13g2_dfrbpq_2 CLK->CLK min_pulse_width rise_constraint | 273 (9.1) | 277 (9.2) | 9 / 18 | 9.5 / 12 | 0.129 ps |
| sg13g2_dfrbpq_2 CLK->CLK min_pulse_width fall_constraint | 299 (10.0) | 299 (10.0) | 9 / 20 | 10 / 21 | 0.149 ps |
| sg13g2_dfrbpq_2 RESET_B->RESET_B min_pulse_width fall_constraint | 296 (9.9) | 280 (9.3) | 8 / 18 | 8 / 20 | 0.110 ps |
| sg13g2_sdfrbpq_1 CLK->D setup_rising rise_constraint | 766 (9.5) | 470 (5.8) | 7 / 20 | 6 / 14 | 0.205 ps |
| sg13g2_sdfrbpq_1 CLK->D setup_rising fall_constraint | 767 (9.5) | 519 (6.4) | 7 / 20 | 6 / 15 | 0.185 ps |
| sg13g2_sdfrbpq_1 CLK->D hold_rising rise_constraint | 736 (9.1) | 526 (6.5) | 7 / 20 | 6 / 19 | 0.193 ps |
| sg13g2_sdfrbpq_1 CLK->D hold_rising fall_constraint | 726 (9.0) | 506 (6.2) | 7 / 20 | 5 / 16 | 0.175 ps |
| sg13g2_sdfrbpq_1 CLK->SCD setup_rising rise_constraint | 766 (9.5) | 478 (5.9) | 7 / 20 | 6 / 14 | 0.157 ps |
| sg13g2_sdfrbpq_1 CLK->SCD setup_rising fall_constraint | 776 (9.6) | 528 (6.5) | 7 / 20 | 6 / 16 | 0.160 ps |
| sg13g2_sdfrbpq_1 CLK->SCD hold_rising rise_constraint | 888 (11.0) | 646 (8.0) | 7 / 20 | 6 / 19 | 0.189 ps |
| sg13g2_sdfrbpq_1 CLK->SCD hold_rising fall_constraint | 726 (9.0) | 506 (6.2) | 7 / 20 | 5 / 16 | 0.208 ps |
| sg13g2_sdfrbpq_1 CLK->SCE setup_rising rise_constraint | 766 (9.5) | 482 (6.0) | 7 / 20 | 6 / 13 | 0.180 ps |
| sg13g2_sdfrbpq_1 CLK->SCE setup_rising fall_constraint | 806 (10.0) | 474 (5.9) | 7 / 20 | 5 / 13 | 0.183 ps |
| sg13g2_sdfrbpq_1 CLK->SCE hold_rising rise_constraint | 766 (9.5) | 496 (6.1) | 7 / 20 | 5 / 13 | 0.164 ps |
| sg13g2_sdfrbpq_1 CLK->SCE hold_rising fall_constraint | 726 (9.0) | 498 (6.1) | 7 / 20 | 5 / 19 | 0.148 ps |
| sg13g2_sdfrbpq_1 CLK->RESET_B recovery_rising rise_constraint | 953 (11.8) | 773 (9.5) | 8 / 22 | 6 / 24 | 0.215 ps |
| sg13g2_sdfrbpq_1 CLK->RESET_B removal_rising rise_constraint | 660 (8.1) | 606 (7.5) | 6 / 19 | 6 / 18 | 0.214 ps |
| sg13g2_sdfrbpq_1 CLK->CLK min_pulse_width rise_constraint | 273 (9.1) | 271 (9.0) | 9 / 18 | 9.5 / 13 | 0.201 ps |
| sg13g2_sdfrbpq_1 CLK->CLK min_pulse_width fall_constraint | 298 (9.9) | 294 (9.8) | 9 / 19 | 9 / 21 | 0.156 ps |
| sg13g2_sdfrbpq_1 RESET_B->RESET_B min_pulse_width fall_constraint | 289 (9.6) | 284 (9.5) | 9 / 18 | 10 / 18 | 0.179 ps |
| sg13g2_sdfbbp_1 CLK->D setup_rising rise_constraint | 849 (10.5) | 580 (7.2) | 7 / 20 | 6 / 16 | 0.227 ps |
| sg13g2_sdfbbp_1 CLK->D setup_rising fall_constraint | 878 (10.8) | 627 (7.7) | 7 / 20 | 6 / 16 | 0.173 ps |
| sg13g2_sdfbbp_1 CLK->D hold_rising rise_constraint | 832 (10.3) | 590 (7.3) | 7 / 20 | 6 / 16 | 0.196 ps |
| sg13g2_sdfbbp_1 CLK->D hold_rising fall_constraint | 846 (10.4) | 656 (8.1) | 7 / 20 | 7 / 16 | 0.208 ps |
| sg13g2_sdfbbp_1 CLK->SCD setup_rising rise_constraint | 866 (10.7) | 604 (7.5) | 7 / 20 | 6 / 17 | 0.226 ps |
| sg13g2_sdfbbp_1 CLK->SCD setup_rising fall_constraint | 859 (10.6) | 620 (7.7) | 7 / 20 | 6 / 20 | 0.226 ps |
| sg13g2_sdfbbp_1 CLK->SCD hold_rising rise_constraint | 827 (10.2) | 623 (7.7) | 7 / 20 | 6 / 16 | 0.223 ps |
| sg13g2_sdfbbp_1 CLK->SCD hold_rising fall_constraint | 847 (10.5) | 644 (8.0) | 7 / 20 | 6 / 20 | 0.215 ps |
| sg13g2_sdfbbp_1 CLK->SCE setup_rising rise_constraint | 811 (10.0) | 497 (6.1) | 7 / 20 | 5 / 14 | 0.224 ps |
| sg13g2_sdfbbp_1 CLK->SCE setup_rising fall_constraint | 806 (10.0) | 508 (6.3) | 7 / 20 | 6 / 15 | 0.178 ps |
| sg13g2_sdfbbp_1 CLK->SCE hold_rising rise_constraint | 806 (10.0) | 507 (6.3) | 7 / 20 | 6 / 13 | 0.194 ps |
| sg13g2_sdfbbp_1 CLK->SCE hold_rising fall_constraint | 777 (9.6) | 507 (6.3) | 7 / 20 | 5 / 15 | 0.153 ps |
| sg13g2_sdfbbp_1 CLK->RESET_B recovery_rising rise_constraint | 776 (9.6) | 503 (6.2) | 7 / 20 | 6 / 13 | 0.186 ps |
| sg13g2_sdfbbp_1 CLK->RESET_B removal_rising rise_constraint | 731 (9.0) | 613 (7.6) | 6 / 19 | 6 / 18 | 0.224 ps |
| sg13g2_sdfbbp_1 CLK->SET_B recovery_rising rise_constraint | 978 (12.1) | 840 (10.4) | 8 / 22 | 7 / 24 | 0.223 ps |
| sg13g2_sdfbbp_1 CLK->SET_B removal_rising rise_constraint | 702 (8.7) | 603 (7.4) | 6 / 19 | 6 / 18 | 0.230 ps |
| sg13g2_sdfbbp_1 CLK->CLK min_pulse_width rise_constraint | 282 (9.4) | 287 (9.6) | 9 / 18 | 9 / 20 | 0.234 ps |
| sg13g2_sdfbbp_1 CLK->CLK min_pulse_width fall_constraint | 319 (10.6) | 318 (10.6) | 9.5 / 20 | 9.5 / 22 | 0.186 ps |
| sg13g2_sdfbbp_1 RESET_B->RESET_B min_pulse_width fall_constraint | 306 (10.2) | 323 (10.8) | 9 / 19 | 10 / 21 | 0.204 ps |
| sg13g2_sdfbbp_1 SET_B->SET_B min_pulse_width fall_constraint | 290 (9.7) | 271 (9.0) | 9 / 18 | 9 / 13 | 0.033 ps |
| sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_setup_rising rise_constraint | 963 (11.9) | 813 (10.0) | 7 / 22 | 7 / 24 | 0.242 ps |
| sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_hold_rising rise_constraint | 637 (7.9) | 440 (5.4) | 6 / 19 | 5 / 14 | 0.135 ps |
| sg13g2_dlhq_1 GATE->D setup_falling rise_constraint | 714 (8.8) | 520 (6.4) | 7 / 20 | 6 / 15 | 0.193 ps |
| sg13g2_dlhq_1 GATE->D setup_falling fall_constraint | 806 (10.0) | 528 (6.5) | 7 / 20 | 6 / 14 | 0.195 ps |
| sg13g2_dlhq_1 GATE->D hold_falling rise_constraint | 689 (8.5) | 562 (6.9) | 6 / 19 | 6 / 18 | 0.206 ps |
| sg13g2_dlhq_1 GATE->D hold_falling fall_constraint | 729 (9.0) | 618 (7.6) | 6 / 19 | 7 / 18 | 0.220 ps |
| sg13g2_dlhq_1 GATE->GATE min_pulse_width rise_constraint | 273 (9.1) | 265 (8.8) | 9 / 18 | 8.5 / 12 | 0.073 ps |
| sg13g2_dllrq_1 GATE_N->D setup_rising rise_constraint | 806 (10.0) | 567 (7.0) | 7 / 20 | 7 / 15 | 0.196 ps |
| sg13g2_dllrq_1 GATE_N->D setup_rising fall_constraint | 723 (8.9) | 521 (6.4) | 7 / 20 | 6 / 15 | 0.208 ps |
| sg13g2_dllrq_1 GATE_N->D hold_rising rise_constraint | 729 (9.0) | 591 (7.3) | 6 / 19 | 6 / 20 | 0.213 ps |
| sg13g2_dllrq_1 GATE_N->D hold_rising fall_constraint | 689 (8.5) | 542 (6.7) | 6 / 19 | 6 / 16 | 0.226 ps |
| sg13g2_dllrq_1 GATE_N->RESET_B recovery_rising rise_constraint | 777 (9.6) | 506 (6.2) | 7 / 20 | 6 / 16 | 0.208 ps |
| sg13g2_dllrq_1 GATE_N->RESET_B removal_rising rise_constraint | 722 (8.9) | 561 (6.9) | 6 / 19 | 6 / 18 | 0.204 ps |
| sg13g2_dllrq_1 GATE_N->GATE_N min_pulse_width fall_constraint | 281 (9.4) | 287 (9.6) | 9 / 18 | 9 / 20 | 0.080 ps |
| sg13g2_dllrq_1 RESET_B->RESET_B min_pulse_width fall_constraint | 269 (9.0) | 269 (9.0) | 8.5 / 17 | 10 / 13 | 0.089 ps |
| sg13g2_slgcp_1 CLK->GATE setup_rising rise_constraint | 826 (10.2) | 519 (6.4) | 7 / 20 | 6 / 16 | 0.255 ps |
| sg13g2_slgcp_1 CLK->GATE setup_rising fall_constraint | 749 (9.2) | 501 (6.2) | 6 / 19 | 5 / 20 | 0.230 ps |
| sg13g2_slgcp_1 CLK->GATE hold_rising rise_constraint | 681 (8.4) | 612 (7.6) | 6 / 19 | 6 / 18 | 0.219 ps |
| sg13g2_slgcp_1 CLK->GATE hold_rising fall_constraint | 792 (9.8) | 706 (8.7) | 7 / 20 | 7 / 18 | 0.226 ps |
| sg13g2_slgcp_1 CLK->SCE setup_rising rise_constraint | 836 (10.3) | 531 (6.6) | 7 / 20 | 6 / 16 | 0.388 ps |
| sg13g2_slgcp_1 CLK->SCE setup_rising fall_constraint | 660 (8.1) | 429 (5.3) | 6 / 19 | 5 / 17 | 0.159 ps |
| sg13g2_slgcp_1 CLK->SCE hold_rising rise_constraint | 689 (8.5) | 613 (7.6) | 6 / 19 | 6 / 18 | 0.187 ps |
| sg13g2_slgcp_1 CLK->SCE hold_rising fall_constraint | 733 (9.0) | 659 (8.1) | 7 / 20 | 7 / 18 | 0.207 ps |
| sg13g2_slgcp_1 CLK->CLK min_pulse_width rise_constraint | 271 (9.0) | 274 (9.1) | 9 / 17 | 10 / 13 | 0.135 ps |
| sg13g2_slgcp_1 CLK->CLK min_pulse_width fall_constraint | 296 (9.9) | 307 (10.2) | 9 / 19 | 10 / 22 | 0.132 ps |

## Simulation per part, and the benchmark (item 6, in part)

Every run's results.json (`run.parts`) and report now give the points, points from the cache,
worker CPU and wall seconds of each part of the run.  CI's sample job at 907c0d8 (8 cores, a
clean clone; the fault tests before it had filled part of the cache):

| part of the run | points (from the cache) | worker CPU s | share | wall s |
|---|---|---|---|---|
| plain delay arcs | 588 (294) | 362.6 | 14.5% | 46.5 |
| extracted netlists and LVS | 0 (0) | 0.0 | 0.0% | 9.7 |
| extracted delay arcs | 1332 (666) | 819.0 | 32.7% | 104.3 |
| extracted constraint tables | 4888 (1478) | 1145.4 | 45.7% | 204.5 |
| extracted pin capacitances | 100 (56) | 24.3 | 1.0% | 6.1 |
| extracted constraint unseen pairs | 472 (166) | 112.1 | 4.5% | 14.8 |
| extracted OpenSTA constraint checks | 30 (18) | 4.8 | 0.2% | 3.1 |
| extracted ECSM playback | 378 (378) | 0.0 | 0.0% | 0.8 |
| extracted OpenSTA and Yosys | 2 (1) | 35.5 | 1.4% | 36.8 |

(parts with no simulation left out; 2,504 worker CPU s, 428 s of wall time in all.)  The nine
constraint sample tables are the largest part of the sample job, and their searches keep 8
workers busy only part of the time (1,145 CPU s in 205 s of wall time).  The ECSM playback's
runs all came from the cache: the fault tests had made them.

`make bench` at 6b96ffd (8 cores, empty cache): 1.270 worker CPU s per delay point (126 points
of sg13g2_dfrbp_1's plain netlist; 7.3% of it outside ngspice's tran command), 0.449 s per
constraint probe (16), 3.202 s per playback driver run (4).  The fault tests' simulation is not
split by part: each is a job of its own in a copy of the project, with its own results.json.

## Not done

- Item 2 (transients that end when the measurement does, measured settle windows, a closer
  crossing interpolation), item 3 (playback and fault tests that simulate only what they
  judge), item 4 (CI's sample as a fixed list chosen by count with its CPU in the README),
  item 5 (a quick `make sample`, one updating progress line) and item 7's before/after of every
  gate: not started.  Item 6 in part (above): the fault tests' CPU is not split.
- The probes per constraint point are not halved: 7.28 against 9.67.  A further step was
  tried and not landed: where the scores put the boundary beyond an end of a guess's bracket,
  probe that end at once (on made-up push-outs it saved 4 of 16 probes for boundaries 30 ps
  outside the bracket and nothing for those hundreds of ps away, where the push-out is flat
  and a failed capture has no score); it was not run on the cells.

## CI

`.ci/run` on a clean clone of main with an empty HOME:

- at 474cf47 (the scored search with the wider brackets), on 2 cores (`taskset -c 0,1`), while
  the other six cores ran the full extracted constraint run above: 3,097 s, 1,991 passed, 1
  xfailed (the kit finding U39), the unmet list printed last.  Inside it the sample job took
  1,285 s and the fault tests 1,586 s (slowest: the latch timing-sense fault 430 s, the ECSM
  time-unit fault 282 s, the NMOS-length fault 275 s).
- at 2f6c753 (halving), the same way: 3,108 s, 1,958 passed, 1 xfailed.

CI's constraint sample is nine tables of about 81 points, a small part of the CI's simulation,
so the search's saving shows little there; the sample job and the planted faults are where
CI's time goes (items 3 and 4, not done).

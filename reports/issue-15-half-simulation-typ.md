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

Every extracted table (80), `python -m etwave sample --constraints all --kinds extracted`:
before, halving, at 4634b59 (the constraints report's third stop); after, the scored search with
the old brackets, at 46a8ab9 (6 workers, 3,886 s of wall time, 22,286 worker CPU seconds for
36,159 simulated points: 0.62 CPU s per probe).

| | probes | per point | median per search | worst | level 0 | level 1 | level 2 | level 3 |
|---|---|---|---|---|---|---|---|---|
| halving (4634b59) | 53,780 | 9.67 | 7 | 22 | 15.4 | 16.3 | 11.9 | 7.35 |
| scored (46a8ab9) | 47,827 | 8.60 | 6 | 22 | 12.3 | 15.7 | 11.2 | 6.25 |

(levels: mean probes per point; 284, 780, 810 and 3,688 points.)  So the scored search saved
11% of the probes, most of it on level 3; levels 1 and 2 spent their probes on brackets that
moved, which the wider brackets above address (run at 474cf47: figures below when it ends).

Every gate of the after run passed, with the same listed misses; its worst figures: constraint
kit median 9.63% of 10% (before 9.61%), unseen pairs 0.998 (0.998), OpenSTA constraint checks
200 of 200 cases agree.

The written values' largest change: 0.417 ps (sg13g2_slgcp_1 CLK->SCE setup_rising
rise_constraint at slews 2.5074/0.85 ns: 535.229 to 534.811 ps) and 0.405 ps (sg13g2_dfrbpq_2
CLK->D hold_rising rise_constraint at 2.5074/1.263 ns: -326.437 to -326.032 ps); every other
value moved by at most the 0.25 ps resolution.  Direct probes every 0.05 ps across both values
(etwave.constraint.run_checks, extracted netlist) settle it: at the slowest constrained slew
the push-out stays within 0.04% of the 10% criterion over a picosecond and the verdicts
alternate (slgcp_1: fail up to 534.761, pass at 534.811 and 534.861, fail at 534.911 and
534.961, pass from 535.011; dfrbpq_2: fail up to -326.487, pass -326.437 to -326.337, fail
-326.287 and -326.237, pass from -326.187).  Each written value is a pass with a fail within
0.25 ps below it, as both searches promise; the boundary itself is not defined more closely
than about half a picosecond there, far inside the unseen-pair allowance of 5% or 2 ps.

Per table (probes and per point; median and worst probes per point; largest value change):

|---|---|---|---|---|---|
| sg13g2_dfrbp_1 CLK->D setup_rising rise_constraint | 848 (10.5) | 723 (8.9) | 7 / 20 | 6 / 20 | 0.219 ps |
| sg13g2_dfrbp_1 CLK->D setup_rising fall_constraint | 857 (10.6) | 741 (9.1) | 7 / 20 | 6 / 20 | 0.190 ps |
| sg13g2_dfrbp_1 CLK->D hold_rising rise_constraint | 819 (10.1) | 712 (8.8) | 7 / 20 | 6 / 20 | 0.207 ps |
| sg13g2_dfrbp_1 CLK->D hold_rising fall_constraint | 849 (10.5) | 739 (9.1) | 7 / 20 | 6 / 20 | 0.222 ps |
| sg13g2_dfrbp_1 CLK->RESET_B recovery_rising rise_constraint | 776 (9.6) | 645 (8.0) | 7 / 20 | 6 / 20 | 0.202 ps |
| sg13g2_dfrbp_1 CLK->RESET_B removal_rising rise_constraint | 669 (8.3) | 670 (8.3) | 6 / 19 | 6 / 19 | 0.000 ps |
| sg13g2_dfrbp_1 CLK->CLK min_pulse_width rise_constraint | 283 (9.4) | 284 (9.5) | 9 / 18 | 9 / 18 | 0.188 ps |
| sg13g2_dfrbp_1 CLK->CLK min_pulse_width fall_constraint | 298 (9.9) | 285 (9.5) | 9 / 19 | 8 / 19 | 0.115 ps |
| sg13g2_dfrbp_1 RESET_B->RESET_B min_pulse_width fall_constraint | 296 (9.9) | 276 (9.2) | 8 / 18 | 8 / 18 | 0.093 ps |
| sg13g2_dfrbpq_2 CLK->D setup_rising rise_constraint | 849 (10.5) | 725 (9.0) | 7 / 20 | 6 / 20 | 0.224 ps |
| sg13g2_dfrbpq_2 CLK->D setup_rising fall_constraint | 858 (10.6) | 738 (9.1) | 7 / 20 | 6 / 20 | 0.233 ps |
| sg13g2_dfrbpq_2 CLK->D hold_rising rise_constraint | 790 (9.8) | 681 (8.4) | 7 / 20 | 6 / 20 | 0.405 ps |
| sg13g2_dfrbpq_2 CLK->D hold_rising fall_constraint | 859 (10.6) | 730 (9.0) | 7 / 20 | 6 / 20 | 0.230 ps |
| sg13g2_dfrbpq_2 CLK->RESET_B recovery_rising rise_constraint | 776 (9.6) | 646 (8.0) | 7 / 20 | 6 / 20 | 0.247 ps |
| sg13g2_dfrbpq_2 CLK->RESET_B removal_rising rise_constraint | 669 (8.3) | 671 (8.3) | 6 / 19 | 6 / 19 | 0.235 ps |
| sg13g2_dfrbpq_2 CLK->CLK min_pulse_width rise_constraint | 273 (9.1) | 274 (9.1) | 9 / 18 | 9.5 / 18 | 0.145 ps |
| sg13g2_dfrbpq_2 CLK->CLK min_pulse_width fall_constraint | 299 (10.0) | 288 (9.6) | 9 / 20 | 9 / 20 | 0.005 ps |
| sg13g2_dfrbpq_2 RESET_B->RESET_B min_pulse_width fall_constraint | 296 (9.9) | 280 (9.3) | 8 / 18 | 8 / 18 | 0.105 ps |
| sg13g2_sdfrbpq_1 CLK->D setup_rising rise_constraint | 766 (9.5) | 625 (7.7) | 7 / 20 | 6 / 20 | 0.205 ps |
| sg13g2_sdfrbpq_1 CLK->D setup_rising fall_constraint | 767 (9.5) | 627 (7.7) | 7 / 20 | 6 / 20 | 0.227 ps |
| sg13g2_sdfrbpq_1 CLK->D hold_rising rise_constraint | 736 (9.1) | 629 (7.8) | 7 / 20 | 6 / 20 | 0.199 ps |
| sg13g2_sdfrbpq_1 CLK->D hold_rising fall_constraint | 726 (9.0) | 574 (7.1) | 7 / 20 | 5 / 20 | 0.175 ps |
| sg13g2_sdfrbpq_1 CLK->SCD setup_rising rise_constraint | 766 (9.5) | 632 (7.8) | 7 / 20 | 6 / 20 | 0.234 ps |
| sg13g2_sdfrbpq_1 CLK->SCD setup_rising fall_constraint | 776 (9.6) | 634 (7.8) | 7 / 20 | 6 / 20 | 0.202 ps |
| sg13g2_sdfrbpq_1 CLK->SCD hold_rising rise_constraint | 888 (11.0) | 810 (10.0) | 7 / 20 | 6 / 20 | 0.230 ps |
| sg13g2_sdfrbpq_1 CLK->SCD hold_rising fall_constraint | 726 (9.0) | 574 (7.1) | 7 / 20 | 5 / 20 | 0.207 ps |
| sg13g2_sdfrbpq_1 CLK->SCE setup_rising rise_constraint | 766 (9.5) | 631 (7.8) | 7 / 20 | 6 / 20 | 0.164 ps |
| sg13g2_sdfrbpq_1 CLK->SCE setup_rising fall_constraint | 806 (10.0) | 669 (8.3) | 7 / 20 | 5 / 20 | 0.183 ps |
| sg13g2_sdfrbpq_1 CLK->SCE hold_rising rise_constraint | 766 (9.5) | 617 (7.6) | 7 / 20 | 5 / 20 | 0.195 ps |
| sg13g2_sdfrbpq_1 CLK->SCE hold_rising fall_constraint | 726 (9.0) | 580 (7.2) | 7 / 20 | 5 / 20 | 0.151 ps |
| sg13g2_sdfrbpq_1 CLK->RESET_B recovery_rising rise_constraint | 953 (11.8) | 854 (10.5) | 8 / 22 | 6 / 22 | 0.206 ps |
| sg13g2_sdfrbpq_1 CLK->RESET_B removal_rising rise_constraint | 660 (8.1) | 662 (8.2) | 6 / 19 | 6 / 19 | 0.000 ps |
| sg13g2_sdfrbpq_1 CLK->CLK min_pulse_width rise_constraint | 273 (9.1) | 273 (9.1) | 9 / 18 | 9.5 / 18 | 0.207 ps |
| sg13g2_sdfrbpq_1 CLK->CLK min_pulse_width fall_constraint | 298 (9.9) | 280 (9.3) | 9 / 19 | 8 / 19 | 0.162 ps |
| sg13g2_sdfrbpq_1 RESET_B->RESET_B min_pulse_width fall_constraint | 289 (9.6) | 289 (9.6) | 9 / 18 | 9 / 18 | 0.000 ps |
| sg13g2_sdfbbp_1 CLK->D setup_rising rise_constraint | 849 (10.5) | 729 (9.0) | 7 / 20 | 6 / 20 | 0.217 ps |
| sg13g2_sdfbbp_1 CLK->D setup_rising fall_constraint | 878 (10.8) | 768 (9.5) | 7 / 20 | 6 / 20 | 0.209 ps |
| sg13g2_sdfbbp_1 CLK->D hold_rising rise_constraint | 832 (10.3) | 710 (8.8) | 7 / 20 | 6 / 21 | 0.222 ps |
| sg13g2_sdfbbp_1 CLK->D hold_rising fall_constraint | 846 (10.4) | 745 (9.2) | 7 / 20 | 6 / 20 | 0.202 ps |
| sg13g2_sdfbbp_1 CLK->SCD setup_rising rise_constraint | 866 (10.7) | 756 (9.3) | 7 / 20 | 6 / 20 | 0.227 ps |
| sg13g2_sdfbbp_1 CLK->SCD setup_rising fall_constraint | 859 (10.6) | 742 (9.2) | 7 / 20 | 6 / 20 | 0.227 ps |
| sg13g2_sdfbbp_1 CLK->SCD hold_rising rise_constraint | 827 (10.2) | 714 (8.8) | 7 / 20 | 6 / 20 | 0.228 ps |
| sg13g2_sdfbbp_1 CLK->SCD hold_rising fall_constraint | 847 (10.5) | 746 (9.2) | 7 / 20 | 6 / 20 | 0.216 ps |
| sg13g2_sdfbbp_1 CLK->SCE setup_rising rise_constraint | 811 (10.0) | 668 (8.2) | 7 / 20 | 5 / 20 | 0.223 ps |
| sg13g2_sdfbbp_1 CLK->SCE setup_rising fall_constraint | 806 (10.0) | 694 (8.6) | 7 / 20 | 6 / 20 | 0.231 ps |
| sg13g2_sdfbbp_1 CLK->SCE hold_rising rise_constraint | 806 (10.0) | 691 (8.5) | 7 / 20 | 6 / 20 | 0.224 ps |
| sg13g2_sdfbbp_1 CLK->SCE hold_rising fall_constraint | 777 (9.6) | 656 (8.1) | 7 / 20 | 6 / 21 | 0.234 ps |
| sg13g2_sdfbbp_1 CLK->RESET_B recovery_rising rise_constraint | 776 (9.6) | 646 (8.0) | 7 / 20 | 6 / 20 | 0.197 ps |
| sg13g2_sdfbbp_1 CLK->RESET_B removal_rising rise_constraint | 731 (9.0) | 735 (9.1) | 6 / 19 | 6 / 19 | 0.236 ps |
| sg13g2_sdfbbp_1 CLK->SET_B recovery_rising rise_constraint | 978 (12.1) | 897 (11.1) | 8 / 22 | 7 / 22 | 0.223 ps |
| sg13g2_sdfbbp_1 CLK->SET_B removal_rising rise_constraint | 702 (8.7) | 701 (8.7) | 6 / 19 | 6 / 19 | 0.144 ps |
| sg13g2_sdfbbp_1 CLK->CLK min_pulse_width rise_constraint | 282 (9.4) | 271 (9.0) | 9 / 18 | 8 / 18 | 0.150 ps |
| sg13g2_sdfbbp_1 CLK->CLK min_pulse_width fall_constraint | 319 (10.6) | 298 (9.9) | 9.5 / 20 | 8.5 / 20 | 0.220 ps |
| sg13g2_sdfbbp_1 RESET_B->RESET_B min_pulse_width fall_constraint | 306 (10.2) | 306 (10.2) | 9 / 19 | 9 / 19 | 0.000 ps |
| sg13g2_sdfbbp_1 SET_B->SET_B min_pulse_width fall_constraint | 290 (9.7) | 287 (9.6) | 9 / 18 | 9 / 18 | 0.014 ps |
| sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_setup_rising rise_constraint | 963 (11.9) | 930 (11.5) | 7 / 22 | 7 / 22 | 0.237 ps |
| sg13g2_sdfbbp_1 RESET_B->SET_B non_seq_hold_rising rise_constraint | 637 (7.9) | 510 (6.3) | 6 / 19 | 5 / 19 | 0.219 ps |
| sg13g2_dlhq_1 GATE->D setup_falling rise_constraint | 714 (8.8) | 600 (7.4) | 7 / 20 | 6 / 20 | 0.234 ps |
| sg13g2_dlhq_1 GATE->D setup_falling fall_constraint | 806 (10.0) | 694 (8.6) | 7 / 20 | 6 / 20 | 0.242 ps |
| sg13g2_dlhq_1 GATE->D hold_falling rise_constraint | 689 (8.5) | 661 (8.2) | 6 / 19 | 6 / 19 | 0.233 ps |
| sg13g2_dlhq_1 GATE->D hold_falling fall_constraint | 729 (9.0) | 741 (9.1) | 6 / 19 | 7 / 19 | 0.232 ps |
| sg13g2_dlhq_1 GATE->GATE min_pulse_width rise_constraint | 273 (9.1) | 266 (8.9) | 9 / 18 | 9 / 18 | 0.147 ps |
| sg13g2_dllrq_1 GATE_N->D setup_rising rise_constraint | 806 (10.0) | 727 (9.0) | 7 / 20 | 6 / 20 | 0.236 ps |
| sg13g2_dllrq_1 GATE_N->D setup_rising fall_constraint | 723 (8.9) | 606 (7.5) | 7 / 20 | 6 / 20 | 0.204 ps |
| sg13g2_dllrq_1 GATE_N->D hold_rising rise_constraint | 729 (9.0) | 729 (9.0) | 6 / 19 | 6 / 20 | 0.233 ps |
| sg13g2_dllrq_1 GATE_N->D hold_rising fall_constraint | 689 (8.5) | 654 (8.1) | 6 / 19 | 6 / 19 | 0.240 ps |
| sg13g2_dllrq_1 GATE_N->RESET_B recovery_rising rise_constraint | 777 (9.6) | 659 (8.1) | 7 / 20 | 6 / 20 | 0.237 ps |
| sg13g2_dllrq_1 GATE_N->RESET_B removal_rising rise_constraint | 722 (8.9) | 678 (8.4) | 6 / 19 | 6 / 19 | 0.211 ps |
| sg13g2_dllrq_1 GATE_N->GATE_N min_pulse_width fall_constraint | 281 (9.4) | 268 (8.9) | 9 / 18 | 8 / 18 | 0.046 ps |
| sg13g2_dllrq_1 RESET_B->RESET_B min_pulse_width fall_constraint | 269 (9.0) | 267 (8.9) | 8.5 / 17 | 8.5 / 17 | 0.000 ps |
| sg13g2_slgcp_1 CLK->GATE setup_rising rise_constraint | 826 (10.2) | 702 (8.7) | 7 / 20 | 6 / 20 | 0.219 ps |
| sg13g2_slgcp_1 CLK->GATE setup_rising fall_constraint | 749 (9.2) | 662 (8.2) | 6 / 19 | 5 / 20 | 0.214 ps |
| sg13g2_slgcp_1 CLK->GATE hold_rising rise_constraint | 681 (8.4) | 681 (8.4) | 6 / 19 | 6 / 19 | 0.000 ps |
| sg13g2_slgcp_1 CLK->GATE hold_rising fall_constraint | 792 (9.8) | 764 (9.4) | 7 / 20 | 7 / 20 | 0.237 ps |
| sg13g2_slgcp_1 CLK->SCE setup_rising rise_constraint | 836 (10.3) | 719 (8.9) | 7 / 20 | 6 / 20 | 0.417 ps |
| sg13g2_slgcp_1 CLK->SCE setup_rising fall_constraint | 660 (8.1) | 533 (6.6) | 6 / 19 | 5 / 19 | 0.227 ps |
| sg13g2_slgcp_1 CLK->SCE hold_rising rise_constraint | 689 (8.5) | 689 (8.5) | 6 / 19 | 6 / 19 | 0.000 ps |
| sg13g2_slgcp_1 CLK->SCE hold_rising fall_constraint | 733 (9.0) | 701 (8.7) | 7 / 20 | 7 / 20 | 0.228 ps |
| sg13g2_slgcp_1 CLK->CLK min_pulse_width rise_constraint | 271 (9.0) | 271 (9.0) | 9 / 17 | 9 / 17 | 0.000 ps |
| sg13g2_slgcp_1 CLK->CLK min_pulse_width fall_constraint | 296 (9.9) | 287 (9.6) | 9 / 19 | 8.5 / 19 | 0.131 ps |

## Not done

- Item 2 (transients that end when the measurement does, measured settle windows, a closer
  crossing interpolation), item 3 (playback and fault tests that simulate only what they
  judge), item 4 (CI's sample as a fixed list chosen by count with its CPU in the README),
  item 5 (a quick `make sample`, one updating progress line), item 6 (`make bench` per part)
  and item 7's before/after of every gate: not started.
- The scored search's probes per point are not halved: 8.6 against 9.67 on the full extracted
  run with the old brackets.

## CI

See the integrity report for the CI runs of this stop.

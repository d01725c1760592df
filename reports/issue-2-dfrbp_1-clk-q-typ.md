# Issue 2 figures: sg13g2_dfrbp_1 CLK->Q, typ 1.20 V 25 C, plain and extracted

Runs named below, all on this project's machine kind (8 cores), 17 December 2026.

## Gates of the sample job

The table below is `out/sample/report.md` as written by `make sample`
(`python -m etwave sample --out out/sample`) at commit 46ed759, copied here unchanged
from its fourth line on.

ngspice points: 124 (65 from the cache), 8 workers, 75.9 worker CPU s, 68.4 s inside ngspice's tran command, 24.5 s wall for the whole job.

Verdict: every gate passed.

Limits are the specification's (etwave specification, section "CI must run this check on every landing"): kit median at most 10% (extracted) or 25% (plain); unseen points, playback and OpenSTA arrival: worst error at most 5% or 2 ps, whichever is larger. "x of the allowance" is the worst point's error divided by that allowance (at most 1 passes).

| gate | subject | figure | verdict | worst point / detail |
|---|---|---|---|---|
| kit median (plain) | plain cell_rise | 0.65% (limit 25%) | pass | signed relative error from -0.059 to +0.005 |
| kit median (plain) | plain rise_transition | 0.76% (limit 25%) | pass | signed relative error from -0.082 to -0.006 |
| kit median (plain) | plain cell_fall | 2.15% (limit 25%) | pass | signed relative error from -0.078 to -0.010 |
| kit median (plain) | plain fall_transition | 1.07% (limit 25%) | pass | signed relative error from -0.059 to -0.010 |
| unseen points (plain) | plain cell_rise | 0.184 of the allowance | pass | worst at slew 1.9 load 0.03: table 559.91 ps, ngspice 565.10 ps (-5.19 ps, -0.92%) |
| unseen points (plain) | plain rise_transition | 0.724 of the allowance | pass | worst at slew 0.05 load 0.012: table 59.87 ps, ngspice 57.78 ps (+2.09 ps, +3.62%) |
| unseen points (plain) | plain cell_fall | 0.253 of the allowance | pass | worst at slew 0.05 load 0.012: table 200.79 ps, ngspice 203.36 ps (-2.57 ps, -1.26%) |
| unseen points (plain) | plain fall_transition | 0.354 of the allowance | pass | worst at slew 0.05 load 0.012: table 46.06 ps, ngspice 45.26 ps (+0.80 ps, +1.77%) |
| ECSM playback (plain) | plain Q rise waveform | 0.576 of the allowance | pass | worst D@90% at slew 0.0966 load 0.0234: playback 373.46 ps, driver 384.53 ps (-11.08 ps) |
| ECSM playback (plain) | plain Q fall waveform | 0.423 of the allowance | pass | worst D@10% at slew 0.0966 load 0.0234: playback 313.18 ps, driver 319.95 ps (-6.76 ps) |
| OpenSTA (plain) | plain read with no warning or error | pass | pass |  |
| OpenSTA (plain) | plain CLK->Q rise arrival | 0.093 of the allowance | pass | slew 0.45 ns load 0.085 pF: OpenSTA 539.38 ps, ngspice 541.89 ps |
| OpenSTA (plain) | plain Q rise slew | 0.003 of the allowance | pass | OpenSTA 348.01 ps, ngspice 347.97 ps |
| OpenSTA (plain) | plain CLK->Q fall arrival | 0.109 of the allowance | pass | slew 0.45 ns load 0.085 pF: OpenSTA 469.97 ps, ngspice 472.54 ps |
| OpenSTA (plain) | plain Q fall slew | 0.002 of the allowance | pass | OpenSTA 260.00 ps, ngspice 259.98 ps |
| Yosys (plain) | plain import 1 cell, map the async-reset flop | pass | pass |  |
| LVS (extracted) | layout against the kit's CDL | pass | pass |  |
| LVS (extracted) | simulated netlist's devices equal the LVS'd netlist's | pass | pass |  |
| kit median (extracted) | extracted cell_rise | 6.48% (limit 10%) | pass | signed relative error from +0.015 to +0.119 |
| kit median (extracted) | extracted rise_transition | 0.81% (limit 10%) | pass | signed relative error from -0.008 to +0.131 |
| kit median (extracted) | extracted cell_fall | 9.47% (limit 10%) | pass | signed relative error from +0.025 to +0.162 |
| kit median (extracted) | extracted fall_transition | 0.68% (limit 10%) | pass | signed relative error from -0.009 to +0.156 |
| unseen points (extracted) | extracted cell_rise | 0.191 of the allowance | pass | worst at slew 1.9 load 0.03: table 619.95 ps, ngspice 625.91 ps (-5.97 ps, -0.95%) |
| unseen points (extracted) | extracted rise_transition | 0.749 of the allowance | pass | worst at slew 0.05 load 0.012: table 63.24 ps, ngspice 60.96 ps (+2.28 ps, +3.74%) |
| unseen points (extracted) | extracted cell_fall | 0.208 of the allowance | pass | worst at slew 0.05 load 0.012: table 238.80 ps, ngspice 241.32 ps (-2.51 ps, -1.04%) |
| unseen points (extracted) | extracted fall_transition | 0.314 of the allowance | pass | worst at slew 0.05 load 0.012: table 49.02 ps, ngspice 48.26 ps (+0.76 ps, +1.57%) |
| ECSM playback (extracted) | extracted Q rise waveform | 0.540 of the allowance | pass | worst D@90% at slew 0.0966 load 0.0234: playback 401.36 ps, driver 412.51 ps (-11.15 ps) |
| ECSM playback (extracted) | extracted Q fall waveform | 0.385 of the allowance | pass | worst D@10% at slew 0.0966 load 0.0234: playback 353.59 ps, driver 360.53 ps (-6.95 ps) |
| OpenSTA (extracted) | extracted read with no warning or error | pass | pass |  |
| OpenSTA (extracted) | extracted CLK->Q rise arrival | 0.091 of the allowance | pass | slew 0.45 ns load 0.085 pF: OpenSTA 575.57 ps, ngspice 578.21 ps |
| OpenSTA (extracted) | extracted Q rise slew | 0.002 of the allowance | pass | OpenSTA 350.58 ps, ngspice 350.55 ps |
| OpenSTA (extracted) | extracted CLK->Q fall arrival | 0.109 of the allowance | pass | slew 0.45 ns load 0.085 pF: OpenSTA 521.42 ps, ngspice 524.27 ps |
| OpenSTA (extracted) | extracted Q fall slew | 0.001 of the allowance | pass | OpenSTA 262.13 ps, ngspice 262.11 ps |
| Yosys (extracted) | extracted import 1 cell, map the async-reset flop | pass | pass |  |

Extracted netlist parasitics: 85 non-zero capacitors (and 14 written as 0), 16.59 fF in all.

Unseen points (slew ns, load pF), never part of a table: (0.05, 0.012), (0.25, 0.05), (0.45, 0.085), (0.9, 0.14), (1.9, 0.03), (0.13, 0.24), (2.0, 0.25).

What the figures say, read from the table above:
- The plain netlist agrees with the kit's shipped typ tables to a median of 0.7% to 2.2%;
  the extracted netlist (85 non-zero parasitic capacitors, 16.6 fF in all) is slower, with
  medians of 6.5% (cell_rise) and 9.5% (cell_fall) against the 10% limit for extracted
  netlists.  cell_fall of the extracted netlist passes with 0.5 percentage points to spare.
- The largest unseen-point error is rise_transition at slew 0.05 ns, load 0.012 pF (first
  interval of both axes): 0.75 of the allowance, so the kit's 7x7 grid was kept unrefined.
- The playback's largest difference (-11 ps, 2.7%, at D 90%) is the receiver's own input
  capacitance, which loads the driver in the reference run and not in the characterisation.

## Planted faults

`pytest tests/test_faults.py` (with `--basetemp` set to a scratch folder, to keep the copies' reports) at commit 46ed759 (3 passed):
- ECSM time unit x1000 (tests/patches/ecsm_time_unit_x1000.patch, plain netlist): the
  playback gate fails on the CLK->Q arc, Q rise 19958 and Q fall 19960 times the
  allowance (worst: playback 570378 ps against the driver's 571 ps); every other gate passes.
- Output pull-down NMOS length doubled (tests/patches/nmos_length_doubled.patch, extracted
  netlist): kit median of the extracted netlist, cell_fall 15.79% and fall_transition
  18.34% against the 10% limit; cell_rise and rise_transition pass; LVS of the layout passes
  and the check that the simulated netlist has the LVS'd devices fails.
- An earlier version of the second patch doubled the length in the plain netlist instead.
  In that run (the same test on the uncommitted working tree before commit 3a2b131, not
  kept) the plain fall_transition median rose to 17.16%, inside the plain limit of 25%, so
  the plain-netlist gate does not catch this fault; the patch now targets the extracted
  netlist, from which the written Liberty is made.

## CI and speed

- `.ci/run` on a clean clone at commit cec0d96 with an empty HOME and CI=true: 521 tests
  passed, wall time 177 s (apt-get, venv install and all ngspice runs from an empty cache).
  An earlier run at commit 3a2b131 (309 tests then) took 184 s.
- `make bench` at commit 46ed759 (49 points of the plain 7x7 grid, empty cache, 8 workers):
  points: 49 simulated with 8 workers on 8 cores, wall 11.5 s
  points per core-second: 0.535
  worker CPU 59.1 s; inside ngspice's tran command 53.3 s
  share of worker time outside ngspice's solve: 41.8% (of worker CPU time: 9.7%)

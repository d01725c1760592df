# etwave

A Liberty toolkit and characteriser for the IHP SG13G2 sequential cells, for a low-voltage
sensor-chip team that needs flip-flop and latch models it can trust.  Every table etwave
writes comes from its own ngspice runs on the kit's transistor netlists; OpenSTA and Yosys
read what it writes, and each model is judged against direct ngspice runs and against the
kit's shipped tables with the limits of the etwave specification.

What is built today: sg13g2_dfrbp_1, arc CLK->Q (Q rising and falling), corner typ 1.20 V
25 C, from the kit's plain netlist and from the netlist that Magic extracts from the kit's
layout (LVS with netgen against the kit's CDL).  Everything else the specification asks for
is on the unmet list, [UNMET.md](UNMET.md), which CI prints at the end of every run.

## Set-up: two commands

On a fresh machine of this project's kind (Debian with the EDA tools below), from the top
of a clone:

    make sample    # makes the venv, checks the tools, runs the main job on the default sample
    make test      # makes the venv, checks the tools, runs the tests, prints the unmet list

`make sample` characterises sg13g2_dfrbp_1 at typ 1.20 V 25 C and writes
`out/sample/<kind>/sg13g2_dfrbp_1__typ_1p20V_25C.lib` (kind `extracted`, the product, and
`plain`), `out/sample/results.json` and the short report `out/sample/report.md`.  It exits 1
if any gate fails.  A second run takes its ngspice results from the cache in `build/cache`.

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

## How it works

- `etwave/liberty/`: a lark grammar, parser, writer and typed header for Liberty.  Every
  shipped sg13g2_stdcell corner goes parse -> write -> parse to an equal tree (comments are
  dropped).
- `etwave/ngspice.py`: libngspice through ctypes, one library per worker process, one run
  folder per worker with the kit's .spiceinit copied beside the deck, one thread per run.
  A deck is loaded once and each point is `alterparam` + `reset` + `tran`.  Results are
  cached under the SHA-256 of the point's full deck text, the kit's model files, OSDI
  models and .spiceinit, and the libngspice file.  A failed run is an error that names the
  deck and the point.
- `etwave/decks/`: the SPICE deck templates (CLK->Q, playback).
- `etwave/characterise.py`: for each (input slew, load) point, one transient: RESET_B clears
  Q, Q rises on the first CLK edge (D=1) and falls on the second (D=0).  CLK is a linear
  0-100% ramp whose 20-80% time equals the table's slew index (thresholds and derate from
  the shipped header).  cell_rise/cell_fall, rise_transition/fall_transition and the ECSM
  voltage waveform (the times at which Q crosses 5, 10, 20, ..., 90, 95% of VDD) come from
  the Q waveform by crossing-time interpolation.
- `etwave/layout.py`: Magic extraction from the kit's GDS (with parasitic capacitances for
  simulation; `ngspice(lvs)` style for LVS) and netgen LVS against the kit's CDL, judged
  from netgen's report, never its exit code.
- `etwave/libwrite.py`: one Liberty file per cell and corner (under 50 KB), header values
  from the shipped header, tables from our runs, ECSM waveforms as `ecsm_waveform (k)`
  groups inside rise_transition/fall_transition (format in the module's docstring).
- `etwave/job.py`: the main job and its gates; `etwave/gates.py`: the specification's limits
  and the judging functions; `etwave/playback.py`: the ECSM playback; `etwave/tools.py`:
  the OpenSTA and Yosys checks.

## Gates (each fails CI when missed)

Limits are the specification's (etwave specification, section "CI must run this check on
every landing"):

- kit median: median |relative error| of each of the four quantities against the kit's
  shipped typ table, at most 10% (extracted netlist) or 25% (plain), on the kit's own 7x7
  slew x load grid (its index values are our axis points; no table value is copied);
- unseen points: the written tables, read back and interpolated bilinearly as OpenSTA does,
  against direct ngspice at seven fixed off-grid points (both axes off the grid, some in the
  last interval of each axis): worst error at most 5% or 2 ps, whichever is larger;
- ECSM playback: the written Q waveform played as a PWL source into the D pin of an
  sg13g2_dfrbp_1 against the same receiver driven by the transistor-level flop: crossing
  times of the D node (10, 50, 90%) and of the receiver's internal node Db within 5% or 2 ps;
- OpenSTA reads each written file with no warning or error, and its CLK->Q arrival and Q
  slew on a one-flop netlist at an off-grid clock slew and load agree with direct ngspice
  within 5% or 2 ps;
- Yosys imports exactly one cell and maps an active-low asynchronous-reset flop to
  sg13g2_dfrbp_1 with dfflibmap (counts checked);
- LVS of the layout against the kit's CDL, and the simulated netlist's devices equal to the
  LVS'd netlist's.

Planted faults (tests/patches/, applied by tests/test_faults.py to a copy of the project):
the ECSM time unit scaled by 1000 (caught by the playback gate) and the output pull-down
NMOS length doubled in the extracted sg13g2_dfrbp_1 netlist (caught by the extracted
kit-median gate on Q falling).  Why the second patch targets the extracted netlist and not
the plain one is in the issue 2 report in reports/ (a measured run).

The latest figures are in [reports/](reports/), each naming the command and commit that
made it.  [samples/](samples/) holds the Liberty file that `make sample` wrote at commit
46ed759 from the extracted netlist (the product; kept as a sample to read, not as a
reference any test compares with).

## Speed

`make bench` characterises the 7x7 plain grid with an empty cache and prints points per
core-second and the share of worker time spent outside ngspice's tran command.

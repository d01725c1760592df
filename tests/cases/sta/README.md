# Inputs for tests/test_sta_yosys.py

Written by hand for these tests; no value comes from a kit file.

- `madeup_dfrbp.lib`: library `etwave_madeup_typ`, one cell `sg13g2_dfrbp_1` (ff group with
  `clear : "!RESET_B"`), 3x3 CLK->Q tables on Q and Q_N with made-up numbers, every table
  cell distinct (the test repeats the Q tables and checks that they match this file).
- `madeup_garbled.lib`: the same with a Liberty syntax error on the `cell_rise` line.
- `madeup_short_row.lib`: the same with a `cell_rise` row of 2 values on a 3-point axis
  (sta 3.1.0 prints Warning 1259).
- `madeup_two_cells.lib`: the cell twice, as `sg13g2_dfrbp_1` and `sg13g2_dfrbp_2`.
- `madeup_no_clear.lib`: the flop without RESET_B and without `clear`, so yosys cannot map
  an asynchronous-reset flop to it.
- `junk_group.lib` (a group that is no library: sta prints nothing, yosys imports 0 cells
  with exit 0), `junk_text.lib`, `empty.lib`.
- `one_flop.v`, `one_flop.spef`: one flop instance `ff` in module `top`, and a small SPEF on
  net q; `one_flop_bad_pin.spef` names a pin `ff:QX` that does not exist; `one_flop.sdf` one
  IOPATH with made-up delays, `one_flop_bad_port.sdf` the same on a port `CLKX` that does not exist.
- `clk_to_q_report.txt`: the printed output of the `sta_clk_to_q` script on
  `madeup_dfrbp.lib` at 0.237 ns clock slew and 0.0437 pF load (sta 3.1.0);
  `clk_to_q_report_no_arrival.txt`: the same with the first "data arrival time" line removed.

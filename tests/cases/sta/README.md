# Inputs for tests/test_sta_yosys.py

Written for these tests as literal text (the two captured paths excepted, see the end); no value
comes from a kit file.

- `madeup_dfrbp.lib`: library `etwave_madeup_typ`, one cell `sg13g2_dfrbp_1` (ff group with
  `clear : "!RESET_B"`), 3x3 CLK->Q tables on Q and Q_N with made-up numbers.
- `madeup_garbled.lib`: the same with a Liberty syntax error on the `cell_rise` line.
- `madeup_short_row.lib`: the same with a `cell_rise` row of 2 values on a 3-point axis
  (sta 3.1.0 prints Warning 1259).
- `madeup_two_cells.lib`: the cell twice, as `sg13g2_dfrbp_1` and `sg13g2_dfrbp_2`.
- `madeup_dfrbp_set.lib`: the same flop with an active-low preset pin `SET_B` as well
  (`preset : "!SET_B"`): dfflibmap maps the reset-only chain to it with SET_B tied to 1.
- `madeup_no_clear.lib`: the flop without RESET_B and without `clear`, so yosys cannot map
  an asynchronous-reset flop to it.
- `junk_group.lib` (a group that is no library: sta prints nothing, yosys imports 0 cells
  with exit 0), `junk_text.lib`, `empty.lib`.
- `one_flop.v`, `one_flop.spef`: one flop instance `ff` in module `top`, and a small SPEF on
  net q; `one_flop_bad_pin.spef` names a pin `ff:QX` that does not exist; `one_flop.sdf` one
  IOPATH with made-up delays, `one_flop_bad_port.sdf` the same on a port `CLKX` that does not exist.
- `path_from_clock.txt`, `path_from_port.txt`: one `report_checks -format full -fields
  {slew cap input_pins} -digits 6` path each (sta 3.1.0), cut verbatim from
  `tests/cases/stapaths/madeup_sta_output.txt` (sections `PATH u_sg13g2_dfrbp_1 Q CLK rise`
  and `PATH u_sg13g2_dfrbp_1 Q RESET_B fall`; a test checks they are found there): a path
  from a flop's clock pin, and a path from an input port, with its "input external delay"
  row.  The tests garble copies of them in memory.

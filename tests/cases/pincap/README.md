# Inputs for tests/test_pincap.py

Written for these tests, small, with made-up names and numbers; none is a copy of a kit file.

- etw_caps.sp.tpl: a made-up "cell" of linear capacitors (A: 2 fF, B: 5 fF; S: 2 fF plus
  3 fF behind an ideal switch that an internal source opens between the two measured
  windows, so S's first edge sees 5 fF and its second 2 fF).  The test writes it with
  the switch's opening time ($t_open, $t_off) from etwave.pincap.timing.
- shipped_like.lib: a Liberty library shaped like a shipped one for shipped_caps (pins
  with capacitance, rise and fall that all differ, a test_cell pin that must not be read,
  a cell without fall_capacitance, a cell with a value that is not a number).
- flop_states.py: the states (etwave.pincap.PinState) in which the four flip-flops'
  input pins are measured, written out in this file until they are derived from the cell logic.
- etw_bad.sp: a made-up cell whose pin A charges 5 fF through 1 Mohm (not settled in the
  window) and whose pin B carries 0.005 fF (below the smallest accepted capacitance);
  each must raise.

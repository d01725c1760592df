/* Made-up statetable and latch cells for tests/test_statetable.py.  Not any kit's cells.
   good_*: cells etwave.logic reads and etwave.derive derives; bad_*: wrong in one way each. */
library (etwave_madeup_statetables) {
  /* a clock gate that latches EN while CK is high (negative-level latch) and ANDs with !CK:
     the mirror of a positive-edge clock gate */
  cell (good_gate_neg) {
    statetable ("CK EN", "iq") {
      table : "H L : - : L,\
               H H : - : H,\
               L - : - : N";
    }
    pin (iq) { direction : internal; internal_node : "iq"; }
    pin (GCK) { direction : output; state_function : "!CK * iq"; clock_gate_out_pin : true; }
    pin (CK) { direction : input; clock : true; clock_gate_clock_pin : true; }
    pin (EN) { direction : input; clock_gate_enable_pin : true; }
  }
  /* a latch with an active-high preset and inverted data: Q rises when P asserts, and
     when P releases with the latch open and D low */
  cell (good_latch_preset) {
    latch (IQ,IQN) { enable : "G"; data_in : "!D"; preset : "P"; }
    pin (Q) { direction : output; function : "IQ"; }
    pin (D) { direction : input; }
    pin (G) { direction : input; clock : true; }
    pin (P) { direction : input; }
  }
  cell (bad_st_symbol) {
    statetable ("CK EN", "iq") { table : "R L : - : L, L - : - : N"; }
    pin (iq) { direction : internal; internal_node : "iq"; }
    pin (GCK) { direction : output; state_function : "CK * iq"; }
    pin (CK) { direction : input; }
    pin (EN) { direction : input; }
  }
  cell (bad_st_count) {
    statetable ("CK EN", "iq") { table : "L L L : - : L"; }
    pin (iq) { direction : internal; internal_node : "iq"; }
    pin (GCK) { direction : output; state_function : "CK * iq"; }
    pin (CK) { direction : input; }
    pin (EN) { direction : input; }
  }
  cell (bad_st_overlap) {
    statetable ("CK EN", "iq") { table : "L - : - : L, L H : - : H, H - : - : N"; }
    pin (iq) { direction : internal; internal_node : "iq"; }
    pin (GCK) { direction : output; state_function : "CK * iq"; }
    pin (CK) { direction : input; }
    pin (EN) { direction : input; }
  }
  cell (bad_st_no_colon) {
    statetable ("CK EN", "iq") { table : "L L - L, H - : - : N"; }
    pin (iq) { direction : internal; internal_node : "iq"; }
    pin (GCK) { direction : output; state_function : "CK * iq"; }
    pin (CK) { direction : input; }
    pin (EN) { direction : input; }
  }
  cell (bad_st_empty_row) {
    statetable ("CK EN", "iq") { table : "L L : - : L,, H - : - : N"; }
    pin (iq) { direction : internal; internal_node : "iq"; }
    pin (GCK) { direction : output; state_function : "CK * iq"; }
    pin (CK) { direction : input; }
    pin (EN) { direction : input; }
  }
  cell (bad_st_no_table) {
    statetable ("CK EN", "iq") { }
    pin (iq) { direction : internal; internal_node : "iq"; }
    pin (GCK) { direction : output; state_function : "CK * iq"; }
    pin (CK) { direction : input; }
    pin (EN) { direction : input; }
  }
  cell (bad_st_node_undeclared) {
    statetable ("CK EN", "iq") { table : "L - : - : L, H - : - : N"; }
    pin (GCK) { direction : output; state_function : "CK * iq"; }
    pin (CK) { direction : input; }
    pin (EN) { direction : input; }
  }
  cell (bad_st_unknown_input) {
    statetable ("CK EX", "iq") { table : "L - : - : L, H - : - : N"; }
    pin (iq) { direction : internal; internal_node : "iq"; }
    pin (GCK) { direction : output; state_function : "CK * iq"; }
    pin (CK) { direction : input; }
    pin (EN) { direction : input; }
  }
  cell (bad_st_function_unknown) {
    statetable ("CK EN", "iq") { table : "L - : - : L, H - : - : N"; }
    pin (iq) { direction : internal; internal_node : "iq"; }
    pin (GCK) { direction : output; state_function : "CK * iz"; }
    pin (CK) { direction : input; }
    pin (EN) { direction : input; }
  }
  cell (bad_st_and_latch) {
    statetable ("CK EN", "iq") { table : "L - : - : L, H - : - : N"; }
    latch (IQ,IQN) { enable : "CK"; data_in : "EN"; }
    pin (iq) { direction : internal; internal_node : "iq"; }
    pin (GCK) { direction : output; state_function : "CK * iq"; }
    pin (CK) { direction : input; }
    pin (EN) { direction : input; }
  }
  cell (bad_st_role_value) {
    statetable ("CK EN", "iq") { table : "L - : - : L, H - : - : N"; }
    pin (iq) { direction : internal; internal_node : "iq"; }
    pin (GCK) { direction : output; state_function : "CK * iq"; }
    pin (CK) { direction : input; clock_gate_clock_pin : maybe; }
    pin (EN) { direction : input; }
  }
  /* cells cell_logic reads but whose state never settles or is unknown */
  cell (odd_st_oscillates) {
    statetable ("EN", "iq") { table : "H : L : H, H : H : L, L : - : N"; }
    pin (iq) { direction : internal; internal_node : "iq"; }
    pin (Z) { direction : output; state_function : "iq"; }
    pin (EN) { direction : input; }
  }
  cell (odd_st_unknown) {
    statetable ("EN", "iq") { table : "H : - : X, L : - : N"; }
    pin (iq) { direction : internal; internal_node : "iq"; }
    pin (Z) { direction : output; state_function : "iq"; }
    pin (EN) { direction : input; }
  }
  cell (odd_st_gap) {
    statetable ("EN", "iq") { table : "H : - : L"; }
    pin (iq) { direction : internal; internal_node : "iq"; }
    pin (Z) { direction : output; state_function : "iq"; }
    pin (EN) { direction : input; }
  }
}

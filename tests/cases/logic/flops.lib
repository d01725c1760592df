/* Made-up flip-flops for etwave's tests of the arc derivation (tests/test_derive.py)
   and of the logic model (tests/test_logic.py).  Functional description only: no
   kit's cells, no timing tables.  Each cell tests one rule:
     madeup_dffn_1   falling-edge clock ("!CLK_N"), no clear or preset
     madeup_dffs_1   preset only ("!SET_B"), rising edge written as CLK
     madeup_dffr_1   active-high clear ("R"), falling edge written with postfix NOT
     madeup_dffe_1   enable flop: next_state (D*EN)+(IQ*!EN), no mux select
     madeup_dfrs_1   clear and preset where clear wins (clear_preset_var1 L, var2 H)
   The cells below must be refused by derive:
     madeup_dfll_1   clear and preset, both active give IQ=IQN=0 (neither wins)
     madeup_dfnv_1   clear and preset with no clear_preset_var
     madeup_mux4_1   next_state a 4:1 mux: four data paths, no single mux select
     madeup_dfqn_1   output function !IQ (not a state variable)
     madeup_dfgc_1   clocked_on "CLK*EN" (a gated clock, not one pin)
   And a latch, which derive sends to derive_level:
     madeup_dlat_1   a latch */
library (etwave_madeup_flops) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  cell (madeup_dffn_1) {
    area : 1;
    pin (Q) { direction : output; function : "IQ"; }
    pin (Q_N) { direction : output; function : "IQN"; }
    pin (CLK_N) { direction : input; clock : true; }
    pin (D) { direction : input; }
    ff (IQ,IQN) {
      clocked_on : "!CLK_N";
      next_state : "D";
    }
  }
  cell (madeup_dffs_1) {
    area : 1;
    pin (Q) { direction : output; function : "IQ"; }
    pin (Q_N) { direction : output; function : "IQN"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (SET_B) { direction : input; }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      preset : "!SET_B";
    }
  }
  cell (madeup_dffr_1) {
    area : 1;
    pin (Q) { direction : output; function : "IQ"; }
    pin (CLKB) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (R) { direction : input; }
    ff (IQ,IQN) {
      clocked_on : "CLKB'";
      next_state : "D";
      clear : "R";
    }
  }
  cell (madeup_dffe_1) {
    area : 1;
    pin (Q) { direction : output; function : "IQ"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (EN) { direction : input; }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(D*EN)+(IQ*!EN)";
    }
  }
  cell (madeup_dfrs_1) {
    area : 1;
    pin (Q) { direction : output; function : "IQ"; }
    pin (Q_N) { direction : output; function : "IQN"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (RESET_B) { direction : input; }
    pin (SET_B) { direction : input; }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : L;
      clear_preset_var2 : H;
    }
  }
  cell (madeup_dfll_1) {
    area : 1;
    pin (Q) { direction : output; function : "IQ"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (RESET_B) { direction : input; }
    pin (SET_B) { direction : input; }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : L;
      clear_preset_var2 : L;
    }
  }
  cell (madeup_dfnv_1) {
    area : 1;
    pin (Q) { direction : output; function : "IQ"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (RESET_B) { direction : input; }
    pin (SET_B) { direction : input; }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
      preset : "!SET_B";
    }
  }
  cell (madeup_mux4_1) {
    area : 1;
    pin (Q) { direction : output; function : "IQ"; }
    pin (CLK) { direction : input; clock : true; }
    pin (A0) { direction : input; }
    pin (A1) { direction : input; }
    pin (A2) { direction : input; }
    pin (A3) { direction : input; }
    pin (S0) { direction : input; }
    pin (S1) { direction : input; }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(A0*!S0*!S1)+(A1*S0*!S1)+(A2*!S0*S1)+(A3*S0*S1)";
    }
  }
  cell (madeup_dfqn_1) {
    area : 1;
    pin (Q_N) { direction : output; function : "!IQ"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (madeup_dfgc_1) {
    area : 1;
    pin (Q) { direction : output; function : "IQ"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (EN) { direction : input; }
    ff (IQ,IQN) {
      clocked_on : "CLK*EN";
      next_state : "D";
    }
  }
  cell (madeup_dlat_1) {
    area : 1;
    pin (Q) { direction : output; function : "IQ"; }
    pin (GATE) { direction : input; }
    pin (D) { direction : input; }
    latch (IQ,IQN) {
      enable : "GATE";
      data_in : "D";
    }
  }
}

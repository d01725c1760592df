/* Made-up library for etwave parser tests: made-up cell names and numbers.
   It collects the awkward spots of Liberty syntax in one small file. */
library (etw_traps_lib) {
  // a line comment
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  define (etw_flag, cell, string);
  define_group (etw_extra, pin);
  wire_load ("0_1k") {
    area : 0.5;
    fanout_length (1, 2.25);
  }
  wire_load_selection ("etw_sel") {
    wire_load_from_area (0, 635, 0_1k);
    wire_load_from_area (635, 1.27008e+06, 2k);
    wire_load_from_area (1.27008e+06, 3.5E-3, 500k);
  }
  lu_table_template (etw_tmpl_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.002, 0.2");
  }
  cell (etw_dff) {
    area : 40.5;
    etw_flag : "kept as written";
    dont_touch : true;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    leakage_power () {
      value : -0.125;
      when : "!CLK&D&RESET_B&!Q*Q_N";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    statetable ("CLK E", "int_E") {
      table : "L L : - : L ,\
               H - : - : N ";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0031;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        sdf_cond : "RESET_B == 1'b1";
        when : "(D * !RESET_B)";
        cell_rise (etw_tmpl_2x2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.002, 0.2");
          values ( \
            "0.11, 0.42", \
            "0.13, 0.47" \
          );
        }
        rise_transition (etw_tmpl_2x2) {
          values ("1, 2", \
                  "3, 4");
        }
        ecsm_waveform_set (etw_ws) {
          ecsm_waveform (etw_wf_1) {
            index_1 ("0.01");
            index_2 ("0.002");
            index_3 ("0.1, 0.5, 0.9");
            values ("0.03, 0.04, 0.09");
          }
        }
      }
    }
    pin (QN) {
      direction : "output";
      function : "IQN";
      etw_note : "escaped \"quote\" and back\\slash";
      etw_level : VDD;
      etw_const : 1'b0;
      etw_bus : D[3:0];
    }
  }
  cell ("etw_latch") {
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
  }
}

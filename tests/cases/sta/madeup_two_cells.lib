/* etwave test input: a made-up library with made-up numbers, written for the
   OpenSTA/Yosys check tests; no value is taken from a kit file. */
library (etwave_madeup_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (etwave_madeup_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : etwave_madeup_typ;
  lu_table_template (madeup_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (madeup_cons_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.5");
    index_2 ("0.01, 0.5");
  }
  cell (sg13g2_dfrbp_1) {
    area : 40;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0031;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0022;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (madeup_cons_2x2) {
          values ("0.051, 0.063", "0.072, 0.084");
        }
        fall_constraint (madeup_cons_2x2) {
          values ("0.057, 0.069", "0.078, 0.091");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (madeup_cons_2x2) {
          values ("-0.021, -0.013", "-0.032, -0.024");
        }
        fall_constraint (madeup_cons_2x2) {
          values ("-0.027, -0.019", "-0.038, -0.029");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0027;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (madeup_3x3) {
          values ("0.1011, 0.1137, 0.2243", \
                  "0.1162, 0.1289, 0.2398", \
                  "0.1731, 0.1866, 0.2989");
        }
        rise_transition (madeup_3x3) {
          values ("0.0213, 0.0391, 0.2647", \
                  "0.0242, 0.0427, 0.2681", \
                  "0.0359, 0.0543, 0.2793");
        }
        cell_fall (madeup_3x3) {
          values ("0.0919, 0.1043, 0.1958", \
                  "0.1071, 0.1196, 0.2117", \
                  "0.1638, 0.1762, 0.2694");
        }
        fall_transition (madeup_3x3) {
          values ("0.0187, 0.0329, 0.2011", \
                  "0.0216, 0.0358, 0.2046", \
                  "0.0324, 0.0471, 0.2159");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (madeup_3x3) {
          values ("0.0811, 0.0935, 0.1847", \
                  "0.0962, 0.1089, 0.2006", \
                  "0.1526, 0.1653, 0.2583");
        }
        fall_transition (madeup_3x3) {
          values ("0.0177, 0.0318, 0.2003", \
                  "0.0205, 0.0347, 0.2035", \
                  "0.0313, 0.0462, 0.2148");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (madeup_3x3) {
          values ("0.1212, 0.1338, 0.2447", \
                  "0.1363, 0.1491, 0.2601", \
                  "0.1932, 0.2068, 0.3192");
        }
        rise_transition (madeup_3x3) {
          values ("0.0223, 0.0401, 0.2657", \
                  "0.0252, 0.0437, 0.2691", \
                  "0.0369, 0.0553, 0.2803");
        }
        cell_fall (madeup_3x3) {
          values ("0.1119, 0.1243, 0.2158", \
                  "0.1271, 0.1396, 0.2317", \
                  "0.1838, 0.1962, 0.2894");
        }
        fall_transition (madeup_3x3) {
          values ("0.0197, 0.0339, 0.2021", \
                  "0.0226, 0.0368, 0.2056", \
                  "0.0334, 0.0481, 0.2169");
        }
      }
    }
  }
  cell (sg13g2_dfrbp_2) {
    area : 40;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0031;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0022;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (madeup_cons_2x2) {
          values ("0.051, 0.063", "0.072, 0.084");
        }
        fall_constraint (madeup_cons_2x2) {
          values ("0.057, 0.069", "0.078, 0.091");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (madeup_cons_2x2) {
          values ("-0.021, -0.013", "-0.032, -0.024");
        }
        fall_constraint (madeup_cons_2x2) {
          values ("-0.027, -0.019", "-0.038, -0.029");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0027;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (madeup_3x3) {
          values ("0.1011, 0.1137, 0.2243", \
                  "0.1162, 0.1289, 0.2398", \
                  "0.1731, 0.1866, 0.2989");
        }
        rise_transition (madeup_3x3) {
          values ("0.0213, 0.0391, 0.2647", \
                  "0.0242, 0.0427, 0.2681", \
                  "0.0359, 0.0543, 0.2793");
        }
        cell_fall (madeup_3x3) {
          values ("0.0919, 0.1043, 0.1958", \
                  "0.1071, 0.1196, 0.2117", \
                  "0.1638, 0.1762, 0.2694");
        }
        fall_transition (madeup_3x3) {
          values ("0.0187, 0.0329, 0.2011", \
                  "0.0216, 0.0358, 0.2046", \
                  "0.0324, 0.0471, 0.2159");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (madeup_3x3) {
          values ("0.0811, 0.0935, 0.1847", \
                  "0.0962, 0.1089, 0.2006", \
                  "0.1526, 0.1653, 0.2583");
        }
        fall_transition (madeup_3x3) {
          values ("0.0177, 0.0318, 0.2003", \
                  "0.0205, 0.0347, 0.2035", \
                  "0.0313, 0.0462, 0.2148");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (madeup_3x3) {
          values ("0.1212, 0.1338, 0.2447", \
                  "0.1363, 0.1491, 0.2601", \
                  "0.1932, 0.2068, 0.3192");
        }
        rise_transition (madeup_3x3) {
          values ("0.0223, 0.0401, 0.2657", \
                  "0.0252, 0.0437, 0.2691", \
                  "0.0369, 0.0553, 0.2803");
        }
        cell_fall (madeup_3x3) {
          values ("0.1119, 0.1243, 0.2158", \
                  "0.1271, 0.1396, 0.2317", \
                  "0.1838, 0.1962, 0.2894");
        }
        fall_transition (madeup_3x3) {
          values ("0.0197, 0.0339, 0.2021", \
                  "0.0226, 0.0368, 0.2056", \
                  "0.0334, 0.0481, 0.2169");
        }
      }
    }
  }
}

/* Made-up library header for etwave tests: made-up names and numbers.
   Rise and fall thresholds differ, lower/upper are not symmetric about 50 %,
   and slew_derate_from_library is not 1, so a wrong slew formula or a swapped
   rise/fall gives a different answer. */
library (etw_skewed_lib) {
  delay_model : table_lookup;
  time_unit : "10ps";
  capacitive_load_unit (1, ff);
  voltage_unit : "1mV";
  current_unit : "100uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1ohm";
  input_threshold_pct_rise : 45;
  input_threshold_pct_fall : 55;
  output_threshold_pct_rise : 40;
  output_threshold_pct_fall : 60;
  slew_lower_threshold_pct_rise : 25;
  slew_upper_threshold_pct_rise : 65;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 75;
  slew_derate_from_library : 0.6;
  nom_process : 1;
  nom_temperature : 37.5;
  nom_voltage : 0.95;
  default_max_transition : 3.25;
  default_max_capacitance : 0.45;
  operating_conditions (etw_oc_a) {
    process : 1;
    temperature : 37.5;
    voltage : 0.95;
  }
  operating_conditions (etw_oc_b) {
    process : 1.5;
    temperature : -10;
    voltage : 1.05;
  }
  default_operating_conditions : etw_oc_a;
  cell (etw_inv) {
    area : 3.5;
  }
}

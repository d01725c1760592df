library (etwave_typ_1p20V_25C__sg13g2_sdfbbp_1) {
 delay_model : table_lookup;
 time_unit : "1ns";
 voltage_unit : "1V";
 current_unit : "1uA";
 pulling_resistance_unit : "1kohm";
 leakage_power_unit : "1pW";
 capacitive_load_unit (1, pf);
 input_threshold_pct_rise : 50;
 input_threshold_pct_fall : 50;
 output_threshold_pct_rise : 50;
 output_threshold_pct_fall : 50;
 slew_lower_threshold_pct_rise : 20;
 slew_lower_threshold_pct_fall : 20;
 slew_upper_threshold_pct_rise : 80;
 slew_upper_threshold_pct_fall : 80;
 slew_derate_from_library : 1;
 nom_process : 1;
 nom_temperature : 25;
 nom_voltage : 1.2;
 default_max_transition : 2.5074;
 default_max_capacitance : 0.3;
 default_max_fanout : 8;
 default_fanout_load : 1;
 default_output_pin_cap : 0;
 operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
  process : 1;
  temperature : 25;
  voltage : 1.2;
 }
 default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
 lu_table_template (etwave_delay_7x9) {
  variable_1 : input_net_transition;
  variable_2 : total_output_net_capacitance;
  index_1 ("0.0186,0.0966,0.174,0.3294,0.6408,1.263,2.5074");
  index_2 ("0.001,0.0029,0.0082,0.0234,0.039,0.0648,0.108,0.18,0.3");
 }
 cell (sg13g2_sdfbbp_1) {
  area : 63.504;
  dont_touch : true;
  dont_use : true;
  ff (IQ, IQN) {
   clear : "!RESET_B";
   clear_preset_var1 : "H";
   clear_preset_var2 : "L";
   clocked_on : "CLK";
   next_state : "(SCE*SCD)+(!SCE*D)";
   preset : "!SET_B";
  }
  test_cell () {
   pin (Q) {
    direction : output;
    function : "IQ";
    signal_type : test_scan_out;
   }
   pin (Q_N) {
    direction : output;
    function : "IQN";
    signal_type : test_scan_out_inverted;
   }
   pin (CLK) {
    direction : input;
   }
   pin (D) {
    direction : input;
   }
   pin (RESET_B) {
    direction : input;
   }
   pin (SCD) {
    direction : input;
    signal_type : test_scan_in;
   }
   pin (SCE) {
    direction : input;
    signal_type : test_scan_enable;
   }
   pin (SET_B) {
    direction : input;
   }
   ff (IQ, IQN) {
    clear : "!RESET_B";
    clear_preset_var1 : H;
    clear_preset_var2 : L;
    clocked_on : "CLK";
    next_state : "D";
    preset : "!SET_B";
   }
  }
  pin (Q) {
   direction : output;
   function : "IQ";
   timing () {
    related_pin : "CLK";
    timing_sense : non_unate;
    timing_type : rising_edge;
    when : "!SCE";
    sdf_cond : "SCE == 1'b0";
    cell_rise (etwave_delay_7x9) {
     values ( \
"0.352,0.36,0.3765,0.419,0.463,0.534,0.653,0.851,1.181", \
"0.387,0.3944,0.411,0.454,0.498,0.569,0.688,0.886,1.216", \
"0.418,0.426,0.443,0.486,0.529,0.6,0.72,0.918,1.248", \
"0.466,0.473,0.49,0.533,0.576,0.648,0.767,0.965,1.295", \
"0.531,0.539,0.556,0.599,0.642,0.713,0.832,1.03,1.36", \
"0.619,0.626,0.643,0.686,0.73,0.801,0.92,1.118,1.448", \
"0.733,0.74,0.757,0.8,0.844,0.915,1.034,1.232,1.562" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.0239,0.02957,0.0475,0.1056,0.1673,0.27,0.4424,0.73,1.21", \
"0.0238,0.0296,0.0473,0.1055,0.1673,0.27,0.442,0.73,1.21", \
"0.02387,0.02956,0.0475,0.1055,0.1672,0.27,0.4425,0.73,1.21", \
"0.02383,0.02955,0.0474,0.1056,0.1673,0.27,0.4425,0.73,1.21", \
"0.02387,0.0296,0.0474,0.1056,0.1673,0.27,0.4425,0.73,1.21", \
"0.02387,0.0296,0.0475,0.1054,0.1672,0.27,0.4425,0.73,1.21", \
"0.0239,0.0296,0.0475,0.1056,0.1673,0.27,0.4425,0.73,1.21" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9");
      values ( \
"0.334,0.34,0.3446,0.3486,0.352,0.356,0.3596,0.364,0.37", \
"0.338,0.345,0.3505,0.355,0.36,0.364,0.369,0.375,0.383", \
"0.3456,0.355,0.362,0.3694,0.3765,0.384,0.392,0.402,0.417", \
"0.358,0.374,0.3884,0.4035,0.419,0.436,0.456,0.479,0.515", \
"0.368,0.391,0.414,0.4375,0.463,0.49,0.52,0.558,0.615", \
"0.382,0.418,0.455,0.493,0.534,0.578,0.627,0.688,0.78", \
"0.4045,0.463,0.524,0.586,0.653,0.725,0.806,0.906,1.056", \
"0.442,0.538,0.638,0.742,0.851,0.97,1.103,1.268,1.517", \
"0.503,0.663,0.828,1,1.181,1.378,1.6,1.873,2.285", \
"0.369,0.3746,0.379,0.383,0.387,0.3905,0.394,0.3984,0.405", \
"0.373,0.38,0.385,0.39,0.3944,0.399,0.404,0.409,0.417", \
"0.38,0.3895,0.397,0.404,0.411,0.419,0.427,0.437,0.452", \
"0.393,0.409,0.4234,0.4385,0.454,0.471,0.491,0.514,0.55", \
"0.403,0.426,0.449,0.4725,0.498,0.525,0.555,0.593,0.65", \
"0.417,0.453,0.49,0.528,0.569,0.613,0.662,0.723,0.815", \
"0.4395,0.498,0.559,0.621,0.688,0.76,0.84,0.94,1.091", \
"0.477,0.573,0.673,0.777,0.886,1.004,1.138,1.303,1.552", \
"0.538,0.698,0.863,1.035,1.216,1.413,1.634,1.908,2.32", \
"0.4,0.406,0.411,0.415,0.418,0.422,0.426,0.43,0.436", \
"0.404,0.411,0.4165,0.421,0.426,0.43,0.435,0.441,0.449", \
"0.412,0.421,0.4284,0.4355,0.443,0.45,0.458,0.468,0.483", \
"0.424,0.44,0.455,0.47,0.486,0.503,0.522,0.546,0.581", \
"0.434,0.457,0.48,0.504,0.529,0.556,0.587,0.624,0.681", \
"0.448,0.484,0.521,0.56,0.6,0.644,0.694,0.754,0.846", \
"0.471,0.53,0.59,0.653,0.72,0.791,0.872,0.972,1.123", \
"0.508,0.605,0.704,0.808,0.918,1.036,1.17,1.335,1.584", \
"0.57,0.73,0.895,1.066,1.248,1.444,1.666,1.94,2.35", \
"0.447,0.453,0.458,0.462,0.466,0.469,0.473,0.477,0.483", \
"0.451,0.458,0.464,0.469,0.473,0.478,0.482,0.488,0.496", \
"0.459,0.468,0.476,0.483,0.49,0.497,0.506,0.516,0.53", \
"0.472,0.487,0.502,0.517,0.533,0.55,0.569,0.593,0.628", \
"0.481,0.504,0.527,0.551,0.576,0.603,0.634,0.672,0.728", \
"0.496,0.532,0.569,0.607,0.648,0.691,0.741,0.802,0.893", \
"0.518,0.577,0.637,0.7,0.767,0.838,0.92,1.02,1.17", \
"0.555,0.652,0.752,0.855,0.965,1.083,1.217,1.382,1.63", \
"0.617,0.777,0.942,1.114,1.295,1.49,1.713,1.986,2.4", \
"0.513,0.519,0.524,0.528,0.531,0.535,0.539,0.543,0.549", \
"0.517,0.524,0.53,0.534,0.539,0.543,0.548,0.554,0.562", \
"0.525,0.534,0.541,0.549,0.556,0.563,0.571,0.581,0.596", \
"0.538,0.553,0.568,0.583,0.599,0.616,0.635,0.659,0.694", \
"0.547,0.57,0.593,0.617,0.642,0.669,0.7,0.737,0.794", \
"0.561,0.597,0.634,0.673,0.713,0.757,0.807,0.867,0.96", \
"0.584,0.643,0.703,0.766,0.832,0.904,0.985,1.085,1.236", \
"0.621,0.718,0.817,0.921,1.03,1.15,1.283,1.448,1.696", \
"0.683,0.843,1.008,1.18,1.36,1.557,1.78,2.052,2.464", \
"0.601,0.607,0.611,0.615,0.619,0.623,0.626,0.63,0.637", \
"0.605,0.612,0.617,0.622,0.626,0.631,0.636,0.641,0.65", \
"0.612,0.621,0.629,0.636,0.643,0.65,0.659,0.669,0.684", \
"0.625,0.641,0.655,0.67,0.686,0.703,0.723,0.746,0.782", \
"0.635,0.658,0.68,0.705,0.73,0.757,0.787,0.825,0.881", \
"0.649,0.685,0.722,0.76,0.801,0.845,0.894,0.955,1.047", \
"0.672,0.73,0.79,0.853,0.92,0.992,1.073,1.173,1.323", \
"0.709,0.805,0.905,1.009,1.118,1.237,1.37,1.535,1.784", \
"0.77,0.93,1.095,1.267,1.448,1.645,1.866,2.14,2.55", \
"0.715,0.72,0.725,0.729,0.733,0.736,0.74,0.744,0.75", \
"0.719,0.726,0.731,0.736,0.74,0.745,0.75,0.755,0.763", \
"0.726,0.735,0.743,0.75,0.757,0.765,0.773,0.783,0.798", \
"0.739,0.755,0.77,0.784,0.8,0.817,0.837,0.86,0.896", \
"0.749,0.772,0.795,0.818,0.844,0.87,0.901,0.939,0.995", \
"0.763,0.799,0.836,0.874,0.915,0.959,1.008,1.069,1.16", \
"0.785,0.844,0.905,0.967,1.034,1.106,1.187,1.287,1.437", \
"0.823,0.92,1.019,1.122,1.232,1.35,1.484,1.65,1.898", \
"0.884,1.044,1.21,1.38,1.562,1.76,1.98,2.254,2.666" \
      );
     }
    }
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.298,0.305,0.3194,0.355,0.389,0.446,0.541,0.699,0.962", \
"0.331,0.338,0.353,0.3884,0.423,0.48,0.575,0.732,0.995", \
"0.361,0.368,0.383,0.4185,0.453,0.51,0.605,0.762,1.025", \
"0.409,0.415,0.43,0.466,0.5,0.557,0.652,0.81,1.073", \
"0.477,0.484,0.499,0.534,0.569,0.626,0.72,0.878,1.141", \
"0.573,0.58,0.595,0.63,0.665,0.722,0.816,0.974,1.237", \
"0.702,0.709,0.724,0.76,0.794,0.851,0.946,1.103,1.366" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.01947,0.02453,0.0387,0.0813,0.1267,0.203,0.331,0.544,0.9", \
"0.0195,0.02453,0.0387,0.0814,0.1267,0.2028,0.331,0.544,0.9", \
"0.01952,0.02453,0.0387,0.0814,0.1268,0.203,0.331,0.544,0.9", \
"0.0195,0.02453,0.03874,0.0814,0.1267,0.2027,0.331,0.544,0.9", \
"0.0195,0.0246,0.0387,0.0813,0.1267,0.203,0.331,0.544,0.9", \
"0.01955,0.02456,0.0387,0.0815,0.1267,0.2028,0.331,0.544,0.9", \
"0.01964,0.02463,0.03875,0.0814,0.1267,0.2028,0.331,0.544,0.9" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1");
      values ( \
"0.2834,0.288,0.2916,0.295,0.298,0.301,0.304,0.3074,0.3116", \
"0.287,0.292,0.297,0.301,0.305,0.3085,0.3125,0.317,0.3224", \
"0.293,0.3005,0.307,0.3134,0.3194,0.3256,0.332,0.339,0.349", \
"0.3033,0.317,0.3296,0.342,0.355,0.368,0.382,0.398,0.421", \
"0.312,0.3314,0.3504,0.3696,0.389,0.41,0.4325,0.458,0.494", \
"0.324,0.354,0.384,0.4145,0.446,0.479,0.515,0.557,0.614", \
"0.343,0.3906,0.439,0.489,0.541,0.595,0.654,0.721,0.815", \
"0.373,0.451,0.531,0.614,0.699,0.788,0.885,0.996,1.15", \
"0.423,0.553,0.685,0.82,0.962,1.11,1.27,1.453,1.708", \
"0.3167,0.321,0.325,0.328,0.331,0.334,0.3374,0.3406,0.345", \
"0.32,0.3255,0.33,0.334,0.338,0.342,0.346,0.35,0.356", \
"0.326,0.334,0.3405,0.347,0.353,0.359,0.365,0.3726,0.3824", \
"0.337,0.351,0.363,0.376,0.3884,0.402,0.416,0.432,0.454", \
"0.3454,0.365,0.384,0.403,0.423,0.444,0.466,0.492,0.527", \
"0.3576,0.3875,0.4175,0.448,0.48,0.513,0.549,0.59,0.647", \
"0.3764,0.424,0.473,0.523,0.575,0.629,0.687,0.755,0.848", \
"0.407,0.485,0.565,0.647,0.732,0.822,0.918,1.03,1.183", \
"0.457,0.586,0.719,0.854,0.995,1.143,1.303,1.487,1.74", \
"0.3466,0.351,0.355,0.358,0.361,0.364,0.367,0.3706,0.375", \
"0.35,0.3554,0.36,0.364,0.368,0.372,0.376,0.38,0.386", \
"0.356,0.364,0.3705,0.377,0.383,0.389,0.395,0.403,0.412", \
"0.367,0.381,0.393,0.406,0.4185,0.432,0.446,0.462,0.485", \
"0.3755,0.395,0.414,0.433,0.453,0.474,0.496,0.522,0.557", \
"0.388,0.4176,0.4475,0.478,0.51,0.543,0.579,0.62,0.677", \
"0.4065,0.454,0.503,0.553,0.605,0.659,0.718,0.785,0.878", \
"0.437,0.515,0.595,0.677,0.762,0.852,0.948,1.06,1.214", \
"0.487,0.616,0.749,0.885,1.025,1.173,1.333,1.517,1.77", \
"0.394,0.3985,0.402,0.4055,0.409,0.412,0.415,0.418,0.422", \
"0.397,0.403,0.407,0.4114,0.415,0.419,0.423,0.427,0.433", \
"0.4035,0.411,0.418,0.424,0.43,0.436,0.443,0.45,0.46", \
"0.4145,0.428,0.441,0.453,0.466,0.479,0.493,0.51,0.532", \
"0.423,0.4425,0.4615,0.481,0.5,0.521,0.544,0.569,0.605", \
"0.435,0.465,0.495,0.526,0.557,0.59,0.626,0.668,0.725", \
"0.454,0.502,0.55,0.6,0.652,0.706,0.765,0.832,0.926", \
"0.484,0.563,0.643,0.725,0.81,0.9,0.996,1.107,1.26", \
"0.534,0.664,0.796,0.932,1.073,1.22,1.38,1.564,1.82", \
"0.463,0.467,0.471,0.474,0.477,0.48,0.483,0.487,0.491", \
"0.466,0.471,0.476,0.48,0.484,0.488,0.492,0.496,0.502", \
"0.472,0.48,0.487,0.493,0.499,0.505,0.511,0.519,0.528", \
"0.483,0.497,0.509,0.522,0.534,0.548,0.562,0.578,0.601", \
"0.491,0.511,0.53,0.549,0.569,0.59,0.612,0.638,0.673", \
"0.504,0.534,0.564,0.594,0.626,0.659,0.695,0.736,0.793", \
"0.522,0.57,0.619,0.669,0.72,0.775,0.834,0.901,0.994", \
"0.553,0.631,0.711,0.793,0.878,0.968,1.064,1.176,1.33", \
"0.603,0.732,0.865,1,1.141,1.29,1.45,1.633,1.888", \
"0.558,0.563,0.567,0.57,0.573,0.576,0.579,0.582,0.587", \
"0.562,0.567,0.572,0.576,0.58,0.584,0.588,0.592,0.597", \
"0.568,0.576,0.582,0.589,0.595,0.601,0.607,0.614,0.624", \
"0.579,0.593,0.605,0.618,0.63,0.643,0.658,0.674,0.696", \
"0.587,0.607,0.626,0.645,0.665,0.686,0.708,0.734,0.769", \
"0.6,0.629,0.659,0.69,0.722,0.755,0.791,0.832,0.89", \
"0.618,0.666,0.715,0.765,0.816,0.87,0.93,0.997,1.09", \
"0.649,0.727,0.807,0.89,0.974,1.064,1.16,1.271,1.425", \
"0.699,0.828,0.96,1.096,1.237,1.385,1.545,1.73,1.984", \
"0.687,0.692,0.696,0.699,0.702,0.705,0.708,0.712,0.716", \
"0.691,0.696,0.701,0.705,0.709,0.713,0.717,0.721,0.727", \
"0.697,0.705,0.712,0.718,0.724,0.73,0.736,0.744,0.753", \
"0.708,0.722,0.734,0.747,0.76,0.773,0.787,0.803,0.825", \
"0.716,0.736,0.755,0.774,0.794,0.815,0.837,0.863,0.898", \
"0.729,0.759,0.789,0.819,0.851,0.884,0.92,0.961,1.018", \
"0.747,0.795,0.844,0.894,0.946,1,1.059,1.126,1.22", \
"0.778,0.856,0.936,1.018,1.103,1.193,1.29,1.4,1.554", \
"0.828,0.957,1.09,1.226,1.366,1.514,1.674,1.858,2.113" \
      );
     }
    }
   }
   timing () {
    related_pin : "CLK";
    timing_sense : non_unate;
    timing_type : rising_edge;
    when : "SCE";
    sdf_cond : "SCE == 1'b1";
    cell_rise (etwave_delay_7x9) {
     values ( \
"0.352,0.36,0.3765,0.419,0.463,0.534,0.653,0.851,1.181", \
"0.387,0.3944,0.411,0.454,0.498,0.569,0.688,0.886,1.216", \
"0.418,0.426,0.443,0.486,0.529,0.6,0.72,0.918,1.248", \
"0.466,0.473,0.49,0.533,0.576,0.648,0.767,0.965,1.295", \
"0.531,0.539,0.556,0.599,0.642,0.713,0.832,1.03,1.36", \
"0.619,0.626,0.643,0.686,0.73,0.801,0.92,1.118,1.448", \
"0.733,0.74,0.757,0.8,0.844,0.915,1.034,1.232,1.562" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.0239,0.02957,0.0475,0.1056,0.1673,0.27,0.4424,0.73,1.21", \
"0.0238,0.0296,0.0473,0.1055,0.1673,0.27,0.442,0.73,1.21", \
"0.02387,0.02956,0.0475,0.1055,0.1672,0.27,0.4425,0.73,1.21", \
"0.02383,0.02955,0.0474,0.1056,0.1673,0.27,0.4425,0.73,1.21", \
"0.02387,0.0296,0.0474,0.1056,0.1673,0.27,0.4425,0.73,1.21", \
"0.02387,0.0296,0.0475,0.1054,0.1672,0.27,0.4425,0.73,1.21", \
"0.0239,0.0296,0.0475,0.1056,0.1673,0.27,0.4425,0.73,1.21" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9");
      values ( \
"0.334,0.34,0.3446,0.3486,0.352,0.356,0.3596,0.364,0.37", \
"0.338,0.345,0.3505,0.355,0.36,0.364,0.369,0.375,0.383", \
"0.3456,0.355,0.362,0.3694,0.3765,0.384,0.392,0.402,0.417", \
"0.358,0.374,0.3885,0.4036,0.419,0.436,0.456,0.479,0.515", \
"0.368,0.391,0.414,0.4375,0.463,0.49,0.52,0.558,0.615", \
"0.382,0.418,0.455,0.493,0.534,0.578,0.627,0.688,0.78", \
"0.4045,0.463,0.524,0.586,0.653,0.725,0.806,0.906,1.056", \
"0.442,0.538,0.638,0.742,0.851,0.97,1.103,1.268,1.517", \
"0.503,0.663,0.828,1,1.181,1.378,1.6,1.873,2.285", \
"0.369,0.3746,0.379,0.383,0.387,0.3905,0.394,0.3984,0.405", \
"0.373,0.38,0.385,0.39,0.3944,0.399,0.404,0.409,0.417", \
"0.38,0.3895,0.397,0.404,0.411,0.419,0.427,0.437,0.452", \
"0.393,0.409,0.4234,0.4385,0.454,0.471,0.491,0.514,0.55", \
"0.403,0.426,0.449,0.4725,0.498,0.525,0.555,0.593,0.65", \
"0.417,0.453,0.49,0.528,0.569,0.613,0.662,0.723,0.815", \
"0.4395,0.498,0.559,0.621,0.688,0.76,0.84,0.94,1.091", \
"0.477,0.573,0.673,0.777,0.886,1.004,1.138,1.303,1.552", \
"0.538,0.698,0.863,1.035,1.216,1.413,1.634,1.908,2.32", \
"0.4,0.406,0.411,0.415,0.418,0.422,0.426,0.43,0.436", \
"0.404,0.411,0.4165,0.421,0.426,0.43,0.435,0.441,0.449", \
"0.412,0.421,0.4284,0.4355,0.443,0.45,0.458,0.468,0.483", \
"0.424,0.44,0.455,0.47,0.486,0.503,0.522,0.546,0.581", \
"0.434,0.457,0.48,0.504,0.529,0.556,0.587,0.624,0.681", \
"0.448,0.484,0.521,0.56,0.6,0.644,0.694,0.754,0.846", \
"0.471,0.53,0.59,0.653,0.72,0.791,0.872,0.972,1.123", \
"0.508,0.605,0.704,0.808,0.918,1.036,1.17,1.335,1.584", \
"0.57,0.73,0.895,1.066,1.248,1.444,1.666,1.94,2.35", \
"0.447,0.453,0.458,0.462,0.466,0.469,0.473,0.477,0.483", \
"0.451,0.458,0.464,0.469,0.473,0.478,0.482,0.488,0.496", \
"0.459,0.468,0.476,0.483,0.49,0.497,0.506,0.516,0.53", \
"0.472,0.487,0.502,0.517,0.533,0.55,0.569,0.593,0.628", \
"0.481,0.504,0.527,0.551,0.576,0.603,0.634,0.672,0.728", \
"0.496,0.532,0.569,0.607,0.648,0.691,0.741,0.802,0.893", \
"0.518,0.577,0.637,0.7,0.767,0.838,0.92,1.02,1.17", \
"0.555,0.652,0.752,0.855,0.965,1.083,1.217,1.382,1.63", \
"0.617,0.777,0.942,1.114,1.295,1.49,1.713,1.986,2.4", \
"0.513,0.519,0.524,0.528,0.531,0.535,0.539,0.543,0.549", \
"0.517,0.524,0.53,0.534,0.539,0.543,0.548,0.554,0.562", \
"0.525,0.534,0.541,0.549,0.556,0.563,0.571,0.581,0.596", \
"0.538,0.553,0.568,0.583,0.599,0.616,0.635,0.659,0.694", \
"0.547,0.57,0.593,0.617,0.642,0.669,0.7,0.737,0.794", \
"0.561,0.597,0.634,0.673,0.713,0.757,0.807,0.867,0.96", \
"0.584,0.643,0.703,0.766,0.832,0.904,0.985,1.085,1.236", \
"0.621,0.718,0.817,0.921,1.03,1.15,1.283,1.448,1.696", \
"0.683,0.843,1.008,1.18,1.36,1.557,1.78,2.052,2.464", \
"0.601,0.607,0.611,0.615,0.619,0.623,0.626,0.63,0.637", \
"0.605,0.612,0.617,0.622,0.626,0.631,0.636,0.641,0.65", \
"0.612,0.621,0.629,0.636,0.643,0.65,0.659,0.669,0.684", \
"0.625,0.641,0.655,0.67,0.686,0.703,0.723,0.746,0.782", \
"0.635,0.658,0.68,0.705,0.73,0.757,0.787,0.825,0.881", \
"0.649,0.685,0.722,0.76,0.801,0.845,0.894,0.955,1.047", \
"0.672,0.73,0.79,0.853,0.92,0.992,1.073,1.173,1.323", \
"0.709,0.805,0.905,1.009,1.118,1.237,1.37,1.535,1.784", \
"0.77,0.93,1.095,1.267,1.448,1.645,1.866,2.14,2.55", \
"0.715,0.72,0.725,0.729,0.733,0.736,0.74,0.744,0.75", \
"0.719,0.726,0.731,0.736,0.74,0.745,0.75,0.755,0.763", \
"0.726,0.735,0.743,0.75,0.757,0.765,0.773,0.783,0.798", \
"0.739,0.755,0.77,0.784,0.8,0.817,0.836,0.86,0.896", \
"0.749,0.772,0.795,0.818,0.844,0.87,0.901,0.939,0.995", \
"0.763,0.799,0.836,0.874,0.915,0.959,1.008,1.069,1.16", \
"0.785,0.844,0.905,0.967,1.034,1.106,1.187,1.287,1.437", \
"0.823,0.92,1.019,1.122,1.232,1.35,1.484,1.65,1.898", \
"0.884,1.044,1.21,1.38,1.562,1.76,1.98,2.254,2.666" \
      );
     }
    }
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.298,0.305,0.3195,0.355,0.3895,0.446,0.541,0.699,0.962", \
"0.331,0.338,0.353,0.3884,0.423,0.48,0.575,0.732,0.995", \
"0.361,0.368,0.383,0.4185,0.453,0.51,0.605,0.762,1.025", \
"0.409,0.415,0.43,0.466,0.5,0.557,0.652,0.81,1.073", \
"0.477,0.484,0.499,0.534,0.569,0.626,0.72,0.878,1.141", \
"0.573,0.58,0.595,0.63,0.665,0.722,0.816,0.974,1.237", \
"0.702,0.709,0.724,0.76,0.794,0.851,0.946,1.103,1.366" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.01948,0.02453,0.0387,0.0813,0.1267,0.203,0.331,0.544,0.9", \
"0.0195,0.02453,0.0387,0.0814,0.1267,0.2028,0.331,0.544,0.9", \
"0.01952,0.02453,0.0387,0.0814,0.1268,0.203,0.331,0.544,0.9", \
"0.0195,0.02453,0.03874,0.0814,0.1267,0.2027,0.331,0.544,0.9", \
"0.01952,0.0246,0.0387,0.0813,0.1267,0.203,0.331,0.544,0.9", \
"0.01955,0.02456,0.0387,0.0815,0.1267,0.2028,0.331,0.544,0.9", \
"0.01964,0.02463,0.03875,0.0814,0.1267,0.2028,0.331,0.544,0.9" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1");
      values ( \
"0.2835,0.288,0.2917,0.295,0.298,0.301,0.304,0.3075,0.312", \
"0.287,0.292,0.297,0.301,0.305,0.3086,0.3125,0.317,0.3225", \
"0.293,0.3006,0.307,0.3135,0.3195,0.3256,0.332,0.339,0.349", \
"0.3034,0.317,0.33,0.342,0.355,0.368,0.382,0.3984,0.421", \
"0.312,0.3315,0.3505,0.37,0.3895,0.41,0.4326,0.458,0.494", \
"0.324,0.354,0.384,0.4145,0.446,0.4795,0.515,0.557,0.614", \
"0.343,0.391,0.439,0.489,0.541,0.595,0.654,0.721,0.815", \
"0.373,0.4515,0.531,0.614,0.699,0.788,0.885,0.996,1.15", \
"0.423,0.553,0.685,0.821,0.962,1.11,1.27,1.453,1.708", \
"0.317,0.321,0.325,0.328,0.331,0.3343,0.3374,0.3407,0.345", \
"0.32,0.3255,0.33,0.334,0.338,0.342,0.346,0.35,0.356", \
"0.326,0.334,0.3405,0.347,0.353,0.359,0.3654,0.3726,0.3825", \
"0.337,0.351,0.363,0.376,0.3884,0.402,0.416,0.432,0.454", \
"0.3455,0.365,0.384,0.403,0.423,0.444,0.466,0.492,0.527", \
"0.358,0.3875,0.4175,0.448,0.48,0.513,0.549,0.59,0.647", \
"0.3765,0.424,0.473,0.523,0.575,0.629,0.688,0.755,0.848", \
"0.407,0.485,0.565,0.647,0.732,0.822,0.918,1.03,1.183", \
"0.457,0.586,0.719,0.855,0.995,1.143,1.303,1.487,1.74", \
"0.3466,0.351,0.355,0.358,0.361,0.364,0.367,0.371,0.375", \
"0.35,0.3554,0.36,0.364,0.368,0.372,0.376,0.38,0.386", \
"0.356,0.364,0.3705,0.377,0.383,0.389,0.395,0.403,0.412", \
"0.367,0.381,0.393,0.406,0.4185,0.432,0.446,0.462,0.485", \
"0.3755,0.395,0.414,0.433,0.453,0.474,0.496,0.522,0.557", \
"0.388,0.4176,0.4475,0.478,0.51,0.543,0.579,0.62,0.677", \
"0.4065,0.454,0.503,0.553,0.605,0.659,0.718,0.785,0.878", \
"0.437,0.515,0.595,0.677,0.762,0.852,0.948,1.06,1.214", \
"0.487,0.616,0.749,0.885,1.025,1.173,1.333,1.517,1.772", \
"0.394,0.3985,0.402,0.4055,0.409,0.412,0.415,0.418,0.422", \
"0.397,0.403,0.407,0.411,0.415,0.419,0.423,0.427,0.433", \
"0.4035,0.411,0.418,0.424,0.43,0.436,0.443,0.45,0.46", \
"0.4145,0.428,0.441,0.453,0.466,0.479,0.493,0.51,0.532", \
"0.423,0.4425,0.461,0.481,0.5,0.521,0.544,0.569,0.605", \
"0.435,0.465,0.495,0.526,0.557,0.59,0.626,0.668,0.725", \
"0.454,0.502,0.55,0.6,0.652,0.706,0.765,0.832,0.926", \
"0.484,0.562,0.643,0.725,0.81,0.9,0.996,1.107,1.26", \
"0.534,0.664,0.796,0.932,1.073,1.22,1.38,1.564,1.82", \
"0.463,0.467,0.471,0.474,0.477,0.48,0.483,0.487,0.491", \
"0.466,0.471,0.476,0.48,0.484,0.488,0.492,0.496,0.502", \
"0.472,0.48,0.4865,0.493,0.499,0.505,0.511,0.519,0.528", \
"0.483,0.497,0.509,0.522,0.534,0.548,0.562,0.578,0.6", \
"0.491,0.511,0.53,0.549,0.569,0.59,0.612,0.638,0.673", \
"0.504,0.534,0.564,0.594,0.626,0.659,0.695,0.736,0.793", \
"0.522,0.57,0.619,0.669,0.72,0.775,0.834,0.901,0.994", \
"0.553,0.631,0.711,0.793,0.878,0.968,1.064,1.176,1.33", \
"0.603,0.732,0.865,1,1.141,1.29,1.45,1.633,1.888", \
"0.558,0.563,0.567,0.57,0.573,0.576,0.579,0.582,0.587", \
"0.562,0.567,0.572,0.576,0.58,0.584,0.587,0.592,0.597", \
"0.568,0.576,0.582,0.588,0.595,0.601,0.607,0.614,0.624", \
"0.579,0.593,0.605,0.618,0.63,0.643,0.658,0.674,0.696", \
"0.587,0.607,0.626,0.645,0.665,0.686,0.708,0.734,0.769", \
"0.6,0.629,0.659,0.69,0.722,0.755,0.79,0.832,0.89", \
"0.618,0.666,0.715,0.765,0.816,0.87,0.93,0.997,1.09", \
"0.649,0.727,0.807,0.889,0.974,1.064,1.16,1.271,1.425", \
"0.699,0.828,0.96,1.096,1.237,1.385,1.545,1.73,1.984", \
"0.687,0.692,0.696,0.699,0.702,0.705,0.708,0.712,0.716", \
"0.691,0.696,0.701,0.705,0.709,0.713,0.717,0.721,0.727", \
"0.697,0.705,0.712,0.718,0.724,0.73,0.736,0.744,0.753", \
"0.708,0.722,0.734,0.747,0.76,0.773,0.787,0.803,0.825", \
"0.716,0.736,0.755,0.774,0.794,0.815,0.837,0.863,0.898", \
"0.729,0.759,0.788,0.819,0.851,0.884,0.92,0.961,1.018", \
"0.747,0.795,0.844,0.894,0.946,1,1.059,1.126,1.22", \
"0.778,0.856,0.936,1.018,1.103,1.193,1.29,1.4,1.554", \
"0.828,0.957,1.09,1.226,1.366,1.514,1.674,1.858,2.113" \
      );
     }
    }
   }
   timing () {
    related_pin : "CLK";
    timing_sense : non_unate;
    timing_type : rising_edge;
    cell_rise (etwave_delay_7x9) {
     values ( \
"0.352,0.36,0.3765,0.419,0.463,0.534,0.653,0.851,1.181", \
"0.387,0.3944,0.411,0.454,0.498,0.569,0.688,0.886,1.216", \
"0.418,0.426,0.443,0.486,0.529,0.6,0.72,0.918,1.248", \
"0.466,0.473,0.49,0.533,0.576,0.648,0.767,0.965,1.295", \
"0.531,0.539,0.556,0.599,0.642,0.713,0.832,1.03,1.36", \
"0.619,0.626,0.643,0.686,0.73,0.801,0.92,1.118,1.448", \
"0.733,0.74,0.757,0.8,0.844,0.915,1.034,1.232,1.562" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.0239,0.02957,0.0475,0.1056,0.1673,0.27,0.4424,0.73,1.21", \
"0.0238,0.0296,0.0473,0.1055,0.1673,0.27,0.442,0.73,1.21", \
"0.02387,0.02956,0.0475,0.1055,0.1672,0.27,0.4425,0.73,1.21", \
"0.02383,0.02955,0.0474,0.1056,0.1673,0.27,0.4425,0.73,1.21", \
"0.02387,0.0296,0.0474,0.1056,0.1673,0.27,0.4425,0.73,1.21", \
"0.02387,0.0296,0.0475,0.1054,0.1672,0.27,0.4425,0.73,1.21", \
"0.0239,0.0296,0.0475,0.1056,0.1673,0.27,0.4425,0.73,1.21" \
     );
    }
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.298,0.305,0.3195,0.355,0.3895,0.446,0.541,0.699,0.962", \
"0.331,0.338,0.353,0.3884,0.423,0.48,0.575,0.732,0.995", \
"0.361,0.368,0.383,0.4185,0.453,0.51,0.605,0.762,1.025", \
"0.409,0.415,0.43,0.466,0.5,0.557,0.652,0.81,1.073", \
"0.477,0.484,0.499,0.534,0.569,0.626,0.72,0.878,1.141", \
"0.573,0.58,0.595,0.63,0.665,0.722,0.816,0.974,1.237", \
"0.702,0.709,0.724,0.76,0.794,0.851,0.946,1.103,1.366" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.01948,0.02453,0.0387,0.0813,0.1267,0.203,0.331,0.544,0.9", \
"0.0195,0.02453,0.0387,0.0814,0.1267,0.2028,0.331,0.544,0.9", \
"0.01952,0.02453,0.0387,0.0814,0.1268,0.203,0.331,0.544,0.9", \
"0.0195,0.02453,0.03874,0.0814,0.1267,0.2027,0.331,0.544,0.9", \
"0.0195,0.0246,0.0387,0.0813,0.1267,0.203,0.331,0.544,0.9", \
"0.01955,0.02456,0.0387,0.0815,0.1267,0.2028,0.331,0.544,0.9", \
"0.01964,0.02463,0.03875,0.0814,0.1267,0.2028,0.331,0.544,0.9" \
     );
    }
   }
   timing () {
    related_pin : "RESET_B";
    timing_sense : positive_unate;
    timing_type : clear;
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.23,0.2368,0.2515,0.287,0.3214,0.378,0.473,0.631,0.894", \
"0.2634,0.27,0.285,0.3206,0.355,0.412,0.507,0.665,0.928", \
"0.2955,0.302,0.317,0.353,0.387,0.444,0.539,0.697,0.96", \
"0.348,0.355,0.3696,0.405,0.44,0.497,0.592,0.75,1.012", \
"0.4215,0.428,0.443,0.479,0.514,0.57,0.665,0.823,1.086", \
"0.519,0.525,0.54,0.576,0.611,0.668,0.762,0.92,1.183", \
"0.642,0.649,0.664,0.7,0.734,0.791,0.886,1.044,1.307" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.01974,0.02483,0.0389,0.0815,0.1268,0.203,0.331,0.544,0.9", \
"0.01976,0.0248,0.0389,0.0815,0.1268,0.203,0.331,0.544,0.9", \
"0.01973,0.02477,0.0389,0.0816,0.127,0.203,0.331,0.544,0.9", \
"0.01975,0.0248,0.0389,0.0816,0.1269,0.203,0.331,0.544,0.9", \
"0.01993,0.0249,0.039,0.0816,0.127,0.203,0.331,0.545,0.9", \
"0.02026,0.02525,0.0392,0.0816,0.127,0.203,0.331,0.545,0.9", \
"0.0211,0.02596,0.03976,0.082,0.127,0.203,0.331,0.544,0.9" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1");
      values ( \
"0.215,0.2198,0.2235,0.227,0.23,0.233,0.236,0.2395,0.244", \
"0.2186,0.224,0.2287,0.233,0.2368,0.2406,0.2445,0.249,0.2545", \
"0.2247,0.2325,0.239,0.2454,0.2515,0.2577,0.264,0.2713,0.281", \
"0.2353,0.249,0.2616,0.274,0.287,0.3,0.314,0.3304,0.353", \
"0.244,0.2634,0.2824,0.3016,0.3214,0.342,0.3646,0.39,0.426", \
"0.256,0.286,0.316,0.3465,0.378,0.4115,0.447,0.489,0.546", \
"0.275,0.3226,0.371,0.421,0.473,0.527,0.586,0.654,0.747", \
"0.305,0.3835,0.4635,0.546,0.631,0.72,0.817,0.928,1.082", \
"0.355,0.485,0.617,0.753,0.894,1.042,1.2,1.385,1.64", \
"0.2485,0.253,0.257,0.26,0.2634,0.2664,0.2695,0.273,0.277", \
"0.252,0.2574,0.262,0.266,0.27,0.274,0.278,0.282,0.288", \
"0.258,0.266,0.2726,0.279,0.285,0.291,0.2976,0.305,0.3146", \
"0.269,0.283,0.2954,0.308,0.3206,0.334,0.348,0.364,0.3866", \
"0.2775,0.297,0.316,0.3354,0.355,0.376,0.398,0.424,0.46", \
"0.29,0.3197,0.3496,0.38,0.412,0.445,0.481,0.523,0.58", \
"0.3086,0.3564,0.405,0.455,0.507,0.561,0.62,0.687,0.78", \
"0.339,0.417,0.497,0.58,0.665,0.754,0.85,0.962,1.116", \
"0.389,0.519,0.651,0.787,0.928,1.075,1.235,1.42,1.674", \
"0.2806,0.285,0.289,0.2923,0.2955,0.2985,0.3016,0.305,0.309", \
"0.284,0.2895,0.294,0.298,0.302,0.306,0.31,0.314,0.32", \
"0.29,0.298,0.305,0.311,0.317,0.323,0.33,0.337,0.347", \
"0.301,0.315,0.3276,0.34,0.353,0.366,0.38,0.3965,0.419", \
"0.3096,0.3293,0.348,0.3676,0.387,0.408,0.4304,0.456,0.492", \
"0.322,0.352,0.382,0.4124,0.444,0.477,0.513,0.555,0.612", \
"0.341,0.3885,0.437,0.487,0.539,0.593,0.652,0.72,0.813", \
"0.371,0.449,0.529,0.612,0.697,0.786,0.883,0.994,1.148", \
"0.421,0.551,0.683,0.819,0.96,1.107,1.267,1.45,1.706", \
"0.333,0.338,0.3414,0.345,0.348,0.351,0.354,0.3574,0.362", \
"0.3365,0.342,0.3466,0.351,0.355,0.3586,0.3625,0.367,0.3726", \
"0.343,0.3506,0.357,0.3635,0.3696,0.376,0.382,0.3895,0.399", \
"0.3536,0.3675,0.38,0.3926,0.405,0.4185,0.433,0.449,0.471", \
"0.362,0.382,0.401,0.42,0.44,0.461,0.483,0.509,0.544", \
"0.3744,0.404,0.434,0.465,0.497,0.53,0.566,0.607,0.664", \
"0.393,0.441,0.49,0.54,0.592,0.646,0.704,0.772,0.865", \
"0.424,0.502,0.582,0.664,0.75,0.839,0.935,1.046,1.2", \
"0.474,0.603,0.736,0.871,1.012,1.16,1.32,1.504,1.76", \
"0.4065,0.411,0.415,0.418,0.4215,0.425,0.428,0.431,0.435", \
"0.41,0.4155,0.42,0.424,0.428,0.432,0.436,0.44,0.446", \
"0.416,0.424,0.431,0.437,0.443,0.449,0.456,0.463,0.473", \
"0.427,0.441,0.454,0.466,0.479,0.492,0.506,0.523,0.545", \
"0.436,0.4555,0.4745,0.494,0.514,0.534,0.557,0.582,0.618", \
"0.448,0.478,0.508,0.539,0.57,0.604,0.64,0.681,0.738", \
"0.467,0.515,0.563,0.613,0.665,0.72,0.778,0.846,0.939", \
"0.497,0.576,0.656,0.738,0.823,0.912,1.009,1.12,1.274", \
"0.547,0.677,0.809,0.945,1.086,1.234,1.393,1.577,1.832", \
"0.503,0.508,0.512,0.515,0.519,0.522,0.525,0.528,0.533", \
"0.507,0.512,0.517,0.521,0.525,0.529,0.533,0.538,0.543", \
"0.513,0.521,0.528,0.534,0.54,0.547,0.553,0.56,0.57", \
"0.524,0.538,0.551,0.563,0.576,0.589,0.604,0.62,0.642", \
"0.533,0.553,0.572,0.591,0.611,0.631,0.654,0.68,0.715", \
"0.545,0.575,0.605,0.636,0.668,0.701,0.737,0.778,0.835", \
"0.564,0.612,0.66,0.71,0.762,0.817,0.875,0.943,1.036", \
"0.594,0.673,0.753,0.835,0.92,1.01,1.106,1.217,1.37", \
"0.645,0.774,0.906,1.042,1.183,1.33,1.49,1.675,1.93", \
"0.625,0.63,0.635,0.638,0.642,0.645,0.648,0.652,0.656", \
"0.629,0.635,0.64,0.644,0.649,0.653,0.657,0.661,0.667", \
"0.636,0.644,0.651,0.657,0.664,0.67,0.676,0.684,0.694", \
"0.647,0.661,0.674,0.687,0.7,0.713,0.727,0.743,0.765", \
"0.656,0.676,0.695,0.714,0.734,0.755,0.777,0.803,0.838", \
"0.668,0.699,0.729,0.759,0.791,0.824,0.86,0.901,0.959", \
"0.687,0.735,0.784,0.834,0.886,0.94,0.999,1.066,1.16", \
"0.718,0.796,0.876,0.959,1.044,1.133,1.23,1.34,1.495", \
"0.768,0.898,1.03,1.166,1.307,1.454,1.614,1.798,2.053" \
      );
     }
    }
   }
   timing () {
    related_pin : "SET_B";
    timing_sense : negative_unate;
    timing_type : preset;
    cell_rise (etwave_delay_7x9) {
     values ( \
"0.138,0.145,0.161,0.2037,0.247,0.318,0.437,0.635,0.966", \
"0.1708,0.1777,0.194,0.237,0.28,0.3515,0.4705,0.669,0.999", \
"0.2037,0.2106,0.227,0.27,0.313,0.384,0.503,0.702,1.032", \
"0.2604,0.2675,0.284,0.327,0.37,0.441,0.56,0.759,1.09", \
"0.34,0.3475,0.364,0.407,0.45,0.522,0.641,0.839,1.17", \
"0.444,0.452,0.47,0.513,0.556,0.628,0.747,0.945,1.275", \
"0.574,0.584,0.604,0.647,0.69,0.761,0.88,1.078,1.41" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.02014,0.02643,0.0456,0.1049,0.167,0.27,0.442,0.73,1.21", \
"0.02014,0.02646,0.0456,0.105,0.167,0.27,0.442,0.73,1.21", \
"0.0202,0.0265,0.0456,0.105,0.167,0.27,0.4424,0.73,1.21", \
"0.02136,0.0274,0.0461,0.105,0.167,0.27,0.442,0.73,1.21", \
"0.0244,0.02995,0.0477,0.1055,0.1672,0.27,0.4425,0.73,1.21", \
"0.0297,0.03476,0.0508,0.1066,0.1677,0.27,0.4425,0.73,1.21", \
"0.0372,0.0423,0.0565,0.1087,0.1686,0.2706,0.443,0.73,1.21" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9");
      values ( \
"0.1237,0.128,0.1317,0.135,0.138,0.141,0.1444,0.1482,0.154", \
"0.127,0.1323,0.1368,0.141,0.145,0.149,0.1534,0.1588,0.1667", \
"0.133,0.1407,0.1476,0.1543,0.161,0.1683,0.1764,0.1863,0.2012", \
"0.1437,0.1586,0.173,0.188,0.2037,0.2207,0.24,0.2634,0.299", \
"0.1528,0.1753,0.198,0.222,0.247,0.274,0.3047,0.342,0.399", \
"0.1666,0.2024,0.2393,0.2777,0.318,0.362,0.4114,0.472,0.564", \
"0.189,0.2476,0.308,0.371,0.437,0.509,0.59,0.69,0.84", \
"0.226,0.3226,0.422,0.526,0.635,0.754,0.888,1.053,1.3", \
"0.288,0.4475,0.612,0.784,0.966,1.162,1.384,1.657,2.07", \
"0.1565,0.161,0.1645,0.1677,0.1708,0.174,0.177,0.181,0.1867", \
"0.1598,0.165,0.1696,0.1737,0.1777,0.1818,0.1862,0.1916,0.1995", \
"0.1658,0.1737,0.1805,0.187,0.194,0.2013,0.2093,0.2193,0.234", \
"0.177,0.1918,0.2063,0.2212,0.237,0.254,0.273,0.297,0.332", \
"0.186,0.2086,0.2314,0.255,0.28,0.3073,0.338,0.3755,0.432", \
"0.2,0.2357,0.2726,0.311,0.3515,0.395,0.445,0.506,0.597", \
"0.2223,0.281,0.341,0.404,0.4705,0.542,0.623,0.723,0.874", \
"0.2594,0.356,0.455,0.559,0.669,0.787,0.921,1.086,1.335", \
"0.321,0.481,0.646,0.818,0.999,1.195,1.417,1.69,2.103", \
"0.1893,0.1937,0.1973,0.2006,0.2037,0.2068,0.21,0.214,0.2196", \
"0.1925,0.198,0.2024,0.2066,0.2106,0.2147,0.219,0.2245,0.2323", \
"0.1986,0.2065,0.2133,0.22,0.227,0.234,0.242,0.252,0.267", \
"0.21,0.2246,0.239,0.254,0.27,0.287,0.306,0.3296,0.365", \
"0.219,0.2414,0.264,0.288,0.313,0.34,0.371,0.408,0.465", \
"0.2327,0.2686,0.3054,0.344,0.384,0.428,0.478,0.538,0.63", \
"0.255,0.314,0.374,0.437,0.503,0.575,0.656,0.756,0.907", \
"0.292,0.389,0.488,0.592,0.702,0.82,0.954,1.119,1.368", \
"0.354,0.514,0.679,0.85,1.032,1.228,1.45,1.723,2.135", \
"0.2447,0.2497,0.2536,0.257,0.2604,0.2637,0.267,0.271,0.277", \
"0.2483,0.254,0.259,0.2633,0.2675,0.2717,0.276,0.2816,0.2896", \
"0.255,0.263,0.27,0.277,0.284,0.291,0.299,0.309,0.324", \
"0.2664,0.2815,0.296,0.311,0.327,0.344,0.363,0.3865,0.422", \
"0.276,0.2983,0.321,0.345,0.37,0.397,0.428,0.465,0.522", \
"0.2897,0.3256,0.3625,0.401,0.441,0.485,0.535,0.595,0.687", \
"0.312,0.371,0.431,0.494,0.56,0.632,0.713,0.813,0.964", \
"0.3494,0.446,0.545,0.649,0.759,0.877,1.01,1.176,1.425", \
"0.411,0.571,0.736,0.907,1.09,1.285,1.507,1.78,2.193", \
"0.321,0.327,0.332,0.336,0.34,0.3436,0.347,0.3516,0.358", \
"0.325,0.3324,0.338,0.343,0.3475,0.352,0.357,0.3624,0.3706", \
"0.333,0.342,0.35,0.357,0.364,0.3716,0.38,0.39,0.405", \
"0.3456,0.3615,0.376,0.391,0.407,0.424,0.4435,0.467,0.502", \
"0.3555,0.3785,0.4015,0.425,0.45,0.478,0.508,0.546,0.602", \
"0.37,0.406,0.443,0.481,0.522,0.565,0.615,0.676,0.768", \
"0.3925,0.451,0.512,0.574,0.641,0.713,0.794,0.894,1.044", \
"0.43,0.526,0.626,0.73,0.839,0.957,1.091,1.256,1.505", \
"0.491,0.651,0.816,0.988,1.17,1.366,1.587,1.86,2.273", \
"0.42,0.428,0.434,0.439,0.444,0.448,0.453,0.457,0.464", \
"0.425,0.434,0.441,0.447,0.452,0.4575,0.463,0.469,0.4775", \
"0.434,0.446,0.455,0.4625,0.47,0.478,0.486,0.496,0.512", \
"0.449,0.467,0.482,0.497,0.513,0.53,0.55,0.573,0.609", \
"0.46,0.484,0.507,0.531,0.556,0.584,0.614,0.652,0.708", \
"0.475,0.511,0.549,0.587,0.628,0.671,0.721,0.782,0.873", \
"0.498,0.557,0.617,0.68,0.747,0.818,0.9,1,1.15", \
"0.535,0.632,0.732,0.835,0.945,1.063,1.197,1.362,1.61", \
"0.597,0.757,0.922,1.094,1.275,1.47,1.693,1.967,2.38", \
"0.543,0.553,0.561,0.568,0.574,0.579,0.585,0.59,0.598", \
"0.549,0.561,0.57,0.577,0.584,0.59,0.596,0.603,0.613", \
"0.56,0.575,0.586,0.595,0.604,0.612,0.621,0.631,0.647", \
"0.579,0.599,0.615,0.631,0.647,0.665,0.684,0.708,0.743", \
"0.592,0.617,0.641,0.665,0.69,0.718,0.748,0.786,0.842", \
"0.608,0.645,0.682,0.721,0.761,0.805,0.855,0.916,1.007", \
"0.631,0.69,0.751,0.814,0.88,0.952,1.033,1.133,1.284", \
"0.669,0.766,0.865,0.969,1.078,1.197,1.33,1.496,1.744", \
"0.731,0.89,1.056,1.227,1.41,1.605,1.827,2.1,2.51" \
      );
     }
    }
   }
  }
  pin (Q_N) {
   direction : output;
   function : "IQN";
   timing () {
    related_pin : "CLK";
    timing_sense : non_unate;
    timing_type : rising_edge;
    when : "!SCE";
    sdf_cond : "SCE == 1'b0";
    cell_rise (etwave_delay_7x9) {
     values ( \
"0.2503,0.26,0.2813,0.3296,0.3746,0.446,0.566,0.764,1.094", \
"0.2835,0.293,0.3146,0.363,0.408,0.48,0.599,0.798,1.128", \
"0.3135,0.323,0.3446,0.393,0.438,0.51,0.63,0.828,1.158", \
"0.361,0.3705,0.392,0.441,0.486,0.557,0.677,0.875,1.205", \
"0.4295,0.439,0.461,0.509,0.554,0.626,0.745,0.944,1.274", \
"0.525,0.535,0.556,0.605,0.65,0.722,0.841,1.04,1.37", \
"0.654,0.664,0.685,0.734,0.779,0.851,0.97,1.169,1.5" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.03086,0.0384,0.0584,0.115,0.174,0.2746,0.446,0.733,1.213", \
"0.03085,0.0384,0.0584,0.115,0.174,0.2746,0.446,0.733,1.213", \
"0.0308,0.0384,0.0583,0.115,0.174,0.2746,0.446,0.733,1.213", \
"0.0309,0.03845,0.0584,0.115,0.174,0.2746,0.446,0.733,1.213", \
"0.03094,0.03855,0.0585,0.115,0.174,0.2746,0.446,0.733,1.213", \
"0.03116,0.03874,0.0586,0.115,0.174,0.2746,0.446,0.733,1.213", \
"0.03183,0.03936,0.0591,0.1153,0.1742,0.2747,0.446,0.733,1.213" \
     );
    }
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.296,0.3074,0.3314,0.381,0.421,0.482,0.578,0.736,1", \
"0.3307,0.342,0.366,0.416,0.456,0.517,0.613,0.771,1.034", \
"0.362,0.3734,0.3975,0.447,0.488,0.548,0.644,0.803,1.066", \
"0.409,0.421,0.445,0.494,0.535,0.595,0.691,0.85,1.113", \
"0.475,0.486,0.511,0.56,0.601,0.661,0.757,0.916,1.179", \
"0.563,0.574,0.598,0.648,0.688,0.749,0.845,1.003,1.266", \
"0.677,0.688,0.712,0.762,0.802,0.862,0.959,1.117,1.38" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.0374,0.04495,0.0628,0.106,0.147,0.217,0.34,0.55,0.905", \
"0.0374,0.0449,0.0628,0.106,0.147,0.217,0.34,0.55,0.905", \
"0.0374,0.0449,0.0628,0.1058,0.147,0.217,0.3397,0.55,0.906", \
"0.0374,0.0449,0.0629,0.106,0.147,0.217,0.34,0.55,0.905", \
"0.0374,0.0449,0.0628,0.106,0.147,0.217,0.34,0.55,0.905", \
"0.0374,0.0449,0.0628,0.1059,0.147,0.217,0.3396,0.55,0.906", \
"0.0374,0.0449,0.0628,0.106,0.147,0.217,0.34,0.55,0.905" \
     );
    }
   }
   timing () {
    related_pin : "CLK";
    timing_sense : non_unate;
    timing_type : rising_edge;
    when : "SCE";
    sdf_cond : "SCE == 1'b1";
    cell_rise (etwave_delay_7x9) {
     values ( \
"0.2504,0.26,0.2814,0.33,0.375,0.4465,0.566,0.764,1.094", \
"0.2836,0.293,0.3147,0.363,0.408,0.48,0.599,0.798,1.128", \
"0.3135,0.323,0.3446,0.393,0.438,0.51,0.63,0.828,1.158", \
"0.361,0.3705,0.392,0.441,0.486,0.557,0.677,0.875,1.205", \
"0.4295,0.439,0.461,0.509,0.554,0.626,0.745,0.944,1.274", \
"0.525,0.535,0.556,0.605,0.65,0.722,0.841,1.04,1.37", \
"0.654,0.664,0.685,0.734,0.779,0.851,0.97,1.169,1.5" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.03085,0.0384,0.0584,0.115,0.174,0.2746,0.446,0.733,1.213", \
"0.03085,0.0384,0.0584,0.115,0.174,0.2746,0.446,0.733,1.213", \
"0.0308,0.0384,0.0583,0.115,0.174,0.2746,0.446,0.733,1.213", \
"0.0309,0.03846,0.0584,0.115,0.174,0.2746,0.446,0.733,1.213", \
"0.03094,0.03855,0.0585,0.115,0.174,0.2746,0.446,0.733,1.213", \
"0.03115,0.03874,0.0586,0.115,0.174,0.2746,0.446,0.733,1.213", \
"0.03184,0.03936,0.0591,0.1153,0.1742,0.2747,0.446,0.733,1.213" \
     );
    }
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.296,0.3074,0.3314,0.381,0.421,0.482,0.578,0.736,1", \
"0.3307,0.342,0.366,0.416,0.456,0.517,0.613,0.771,1.034", \
"0.362,0.3734,0.3975,0.447,0.488,0.548,0.644,0.803,1.066", \
"0.409,0.421,0.445,0.494,0.535,0.595,0.691,0.85,1.113", \
"0.475,0.486,0.511,0.56,0.601,0.661,0.757,0.916,1.179", \
"0.563,0.574,0.598,0.648,0.688,0.749,0.845,1.003,1.266", \
"0.677,0.688,0.712,0.762,0.802,0.862,0.959,1.117,1.38" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.0374,0.04495,0.0628,0.106,0.147,0.217,0.34,0.55,0.905", \
"0.0374,0.0449,0.0628,0.106,0.147,0.217,0.34,0.55,0.905", \
"0.0374,0.0449,0.0628,0.1058,0.147,0.217,0.3397,0.55,0.906", \
"0.0374,0.0449,0.0629,0.106,0.147,0.217,0.34,0.55,0.905", \
"0.0374,0.0449,0.0628,0.106,0.147,0.217,0.34,0.55,0.905", \
"0.0374,0.0449,0.0628,0.1059,0.147,0.217,0.3396,0.55,0.906", \
"0.0374,0.0449,0.0628,0.106,0.147,0.217,0.34,0.55,0.905" \
     );
    }
   }
   timing () {
    related_pin : "CLK";
    timing_sense : non_unate;
    timing_type : rising_edge;
    cell_rise (etwave_delay_7x9) {
     values ( \
"0.2504,0.26,0.2814,0.33,0.375,0.4465,0.566,0.764,1.094", \
"0.2836,0.293,0.3147,0.363,0.408,0.48,0.599,0.798,1.128", \
"0.3135,0.323,0.3446,0.393,0.438,0.51,0.63,0.828,1.158", \
"0.361,0.3705,0.392,0.441,0.486,0.557,0.677,0.875,1.205", \
"0.4295,0.439,0.461,0.509,0.554,0.626,0.745,0.944,1.274", \
"0.525,0.535,0.556,0.605,0.65,0.722,0.841,1.04,1.37", \
"0.654,0.664,0.685,0.734,0.779,0.851,0.97,1.169,1.5" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.03085,0.0384,0.0584,0.115,0.174,0.2746,0.446,0.733,1.213", \
"0.03085,0.0384,0.0584,0.115,0.174,0.2746,0.446,0.733,1.213", \
"0.0308,0.0384,0.0583,0.115,0.174,0.2746,0.446,0.733,1.213", \
"0.0309,0.03845,0.0584,0.115,0.174,0.2746,0.446,0.733,1.213", \
"0.03094,0.03855,0.0585,0.115,0.174,0.2746,0.446,0.733,1.213", \
"0.03116,0.03874,0.0586,0.115,0.174,0.2746,0.446,0.733,1.213", \
"0.03183,0.03936,0.0591,0.1153,0.1742,0.2747,0.446,0.733,1.213" \
     );
    }
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.296,0.3074,0.3314,0.381,0.421,0.482,0.578,0.736,1", \
"0.3307,0.342,0.366,0.416,0.456,0.517,0.613,0.771,1.034", \
"0.362,0.3734,0.3975,0.447,0.488,0.548,0.644,0.803,1.066", \
"0.409,0.421,0.445,0.494,0.535,0.595,0.691,0.85,1.113", \
"0.475,0.486,0.511,0.56,0.601,0.661,0.757,0.916,1.179", \
"0.563,0.574,0.598,0.648,0.688,0.749,0.845,1.003,1.266", \
"0.677,0.688,0.712,0.762,0.802,0.862,0.959,1.117,1.38" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.0374,0.04495,0.0628,0.106,0.147,0.217,0.34,0.55,0.905", \
"0.0374,0.0449,0.0628,0.106,0.147,0.217,0.34,0.55,0.905", \
"0.0374,0.0449,0.0628,0.1058,0.147,0.217,0.3397,0.55,0.906", \
"0.0374,0.0449,0.0629,0.106,0.147,0.217,0.34,0.55,0.905", \
"0.0374,0.0449,0.0628,0.106,0.147,0.217,0.34,0.55,0.905", \
"0.0374,0.0449,0.0628,0.1059,0.147,0.217,0.3396,0.55,0.906", \
"0.0374,0.0449,0.0628,0.106,0.147,0.217,0.34,0.55,0.905" \
     );
    }
   }
   timing () {
    related_pin : "SET_B";
    timing_sense : positive_unate;
    timing_type : clear;
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.0937,0.102,0.1204,0.162,0.2,0.2585,0.3535,0.511,0.774", \
"0.1266,0.1348,0.1532,0.195,0.233,0.292,0.387,0.545,0.807", \
"0.1593,0.1675,0.186,0.228,0.266,0.3246,0.42,0.577,0.84", \
"0.211,0.2207,0.2413,0.285,0.323,0.382,0.477,0.634,0.897", \
"0.281,0.293,0.318,0.367,0.407,0.465,0.56,0.718,0.98", \
"0.3704,0.386,0.418,0.477,0.518,0.577,0.672,0.83,1.093", \
"0.482,0.501,0.542,0.615,0.659,0.718,0.812,0.97,1.232" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.02434,0.03076,0.0475,0.0923,0.136,0.2086,0.333,0.545,0.9", \
"0.0244,0.03085,0.0477,0.0924,0.136,0.2086,0.333,0.545,0.9", \
"0.0253,0.03155,0.0481,0.0924,0.136,0.2085,0.333,0.545,0.9", \
"0.0322,0.0384,0.054,0.0955,0.1372,0.2085,0.333,0.545,0.9", \
"0.0435,0.0506,0.0667,0.1052,0.1433,0.2115,0.334,0.545,0.9", \
"0.0602,0.0692,0.0877,0.1222,0.154,0.216,0.335,0.546,0.901", \
"0.0833,0.0947,0.1175,0.1468,0.1696,0.222,0.337,0.546,0.902" \
     );
    }
   }
   timing () {
    related_pin : "RESET_B";
    timing_sense : negative_unate;
    timing_type : preset;
    cell_rise (etwave_delay_7x9) {
     values ( \
"0.182,0.1916,0.2134,0.2634,0.31,0.3845,0.506,0.704,1.035", \
"0.215,0.225,0.247,0.297,0.344,0.418,0.539,0.738,1.068", \
"0.247,0.257,0.279,0.329,0.376,0.45,0.572,0.77,1.1", \
"0.2996,0.3094,0.3314,0.382,0.428,0.503,0.624,0.823,1.153", \
"0.3725,0.3826,0.405,0.455,0.502,0.576,0.697,0.896,1.226", \
"0.468,0.479,0.501,0.552,0.599,0.674,0.795,0.993,1.324", \
"0.587,0.599,0.624,0.676,0.723,0.797,0.918,1.117,1.447" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.03093,0.0389,0.0597,0.1186,0.1795,0.2805,0.45,0.735,1.212", \
"0.03096,0.0389,0.0597,0.1186,0.1795,0.2805,0.45,0.735,1.212", \
"0.031,0.0389,0.0598,0.1186,0.1795,0.2805,0.45,0.735,1.212", \
"0.0313,0.0392,0.0599,0.1187,0.1795,0.2805,0.45,0.735,1.212", \
"0.0324,0.0402,0.0608,0.119,0.1797,0.2805,0.45,0.734,1.212", \
"0.0349,0.0426,0.0627,0.1202,0.1803,0.2806,0.45,0.734,1.212", \
"0.0403,0.048,0.0673,0.1228,0.1817,0.281,0.45,0.734,1.212" \
     );
    }
   }
  }
  pin (CLK) {
   direction : input;
   clock : true;
   capacitance : 0.00335;
   rise_capacitance : 0.003386;
   fall_capacitance : 0.00331;
   rise_capacitance_range (0.003386, 0.004765);
   fall_capacitance_range (0.00331, 0.00477);
  }
  pin (D) {
   direction : input;
   nextstate_type : data;
   capacitance : 0.002087;
   rise_capacitance : 0.00211;
   fall_capacitance : 0.002062;
   rise_capacitance_range (0.00211, 0.00296);
   fall_capacitance_range (0.002062, 0.00296);
  }
  pin (RESET_B) {
   direction : input;
   capacitance : 0.001905;
   rise_capacitance : 0.001928;
   fall_capacitance : 0.001882;
   rise_capacitance_range (0.001928, 0.002625);
   fall_capacitance_range (0.001882, 0.00263);
  }
  pin (SCD) {
   direction : input;
   nextstate_type : scan_in;
   capacitance : 0.00203;
   rise_capacitance : 0.002042;
   fall_capacitance : 0.002014;
   rise_capacitance_range (0.002042, 0.002117);
   fall_capacitance_range (0.002014, 0.002067);
  }
  pin (SCE) {
   direction : input;
   nextstate_type : scan_enable;
   capacitance : 0.00393;
   rise_capacitance : 0.00407;
   fall_capacitance : 0.003786;
   rise_capacitance_range (0.00407, 0.00462);
   fall_capacitance_range (0.003786, 0.00469);
  }
  pin (SET_B) {
   direction : input;
   capacitance : 0.00757;
   rise_capacitance : 0.00764;
   fall_capacitance : 0.00751;
   rise_capacitance_range (0.00764, 0.00931);
   fall_capacitance_range (0.00751, 0.00947);
  }
 }
}

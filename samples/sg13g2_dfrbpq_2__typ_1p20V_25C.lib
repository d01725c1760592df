library (etwave_typ_1p20V_25C__sg13g2_dfrbpq_2) {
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
  index_2 ("0.001,0.0036,0.013,0.0468,0.078,0.1296,0.216,0.36,0.6");
 }
 cell (sg13g2_dfrbpq_2) {
  area : 50.8032;
  ff (IQ, IQN) {
   clear : "!RESET_B";
   clocked_on : "CLK";
   next_state : "D";
  }
  pin (Q) {
   direction : "output";
   function : "IQ";
   timing () {
    related_pin : "CLK";
    timing_sense : non_unate;
    timing_type : rising_edge;
    cell_rise (etwave_delay_7x9) {
     values ( \
"0.1833,0.1896,0.2063,0.255,0.298,0.369,0.488,0.686,1.017", \
"0.2167,0.223,0.24,0.2886,0.332,0.403,0.522,0.72,1.05", \
"0.246,0.2524,0.2693,0.318,0.3614,0.433,0.552,0.75,1.08", \
"0.291,0.2977,0.3146,0.363,0.4066,0.478,0.597,0.795,1.125", \
"0.3564,0.363,0.38,0.4285,0.472,0.543,0.662,0.86,1.19", \
"0.446,0.453,0.47,0.519,0.562,0.633,0.752,0.95,1.28", \
"0.567,0.574,0.591,0.64,0.683,0.754,0.873,1.071,1.402" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.02188,0.02626,0.0421,0.1056,0.167,0.27,0.442,0.73,1.21", \
"0.0219,0.0263,0.0422,0.1055,0.167,0.27,0.442,0.73,1.21", \
"0.02186,0.0263,0.04205,0.1057,0.167,0.27,0.442,0.73,1.21", \
"0.0219,0.0263,0.0422,0.1056,0.167,0.27,0.442,0.73,1.21", \
"0.022,0.0264,0.0424,0.1055,0.167,0.27,0.442,0.73,1.21", \
"0.0225,0.0268,0.0424,0.1057,0.167,0.27,0.442,0.73,1.21", \
"0.0237,0.02804,0.0433,0.1058,0.1672,0.27,0.442,0.73,1.21" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9");
      values ( \
"0.1672,0.172,0.1762,0.18,0.1833,0.1866,0.19,0.194,0.1997", \
"0.1705,0.1764,0.1812,0.1855,0.1896,0.1936,0.198,0.2027,0.2096", \
"0.178,0.1864,0.1934,0.2,0.2063,0.213,0.22,0.2285,0.241", \
"0.193,0.209,0.224,0.239,0.255,0.272,0.291,0.3145,0.3495", \
"0.203,0.226,0.249,0.273,0.298,0.325,0.356,0.393,0.4495", \
"0.2172,0.2534,0.2904,0.329,0.369,0.413,0.462,0.523,0.615", \
"0.24,0.2986,0.359,0.422,0.488,0.56,0.641,0.741,0.891", \
"0.277,0.374,0.473,0.577,0.686,0.805,0.939,1.103,1.352", \
"0.339,0.499,0.664,0.835,1.017,1.213,1.435,1.708,2.12", \
"0.2007,0.2056,0.2096,0.2133,0.2167,0.22,0.2236,0.2275,0.233", \
"0.204,0.21,0.2147,0.219,0.223,0.227,0.2313,0.236,0.243", \
"0.2116,0.22,0.227,0.2336,0.24,0.2465,0.2537,0.2623,0.275", \
"0.2267,0.2427,0.2576,0.273,0.2886,0.3057,0.325,0.348,0.3834", \
"0.2366,0.26,0.283,0.307,0.332,0.359,0.3895,0.427,0.483", \
"0.251,0.287,0.324,0.3626,0.403,0.447,0.496,0.557,0.648", \
"0.274,0.3324,0.393,0.456,0.522,0.594,0.675,0.775,0.925", \
"0.311,0.4074,0.507,0.611,0.72,0.839,0.972,1.137,1.386", \
"0.373,0.532,0.697,0.87,1.05,1.247,1.468,1.74,2.154", \
"0.23,0.235,0.239,0.2426,0.246,0.2494,0.253,0.257,0.2625", \
"0.2334,0.239,0.244,0.2483,0.2524,0.2564,0.2606,0.2655,0.2725", \
"0.241,0.2495,0.2565,0.263,0.2693,0.276,0.283,0.2916,0.304", \
"0.2563,0.272,0.287,0.302,0.318,0.335,0.354,0.378,0.413", \
"0.266,0.2894,0.3124,0.336,0.3614,0.3885,0.419,0.4565,0.513", \
"0.2805,0.317,0.354,0.392,0.433,0.476,0.526,0.586,0.678", \
"0.303,0.362,0.422,0.485,0.552,0.623,0.704,0.804,0.954", \
"0.3404,0.437,0.537,0.64,0.75,0.868,1.002,1.167,1.415", \
"0.402,0.562,0.727,0.899,1.08,1.276,1.498,1.77,2.183", \
"0.275,0.28,0.284,0.288,0.291,0.2947,0.298,0.302,0.308", \
"0.2786,0.2844,0.289,0.2936,0.2977,0.3017,0.306,0.311,0.3177", \
"0.2863,0.2947,0.302,0.308,0.3146,0.321,0.328,0.337,0.3494", \
"0.3014,0.3174,0.332,0.3474,0.363,0.38,0.3995,0.423,0.458", \
"0.3113,0.3346,0.3576,0.3815,0.4066,0.434,0.464,0.502,0.558", \
"0.326,0.362,0.399,0.437,0.478,0.522,0.571,0.632,0.723", \
"0.3484,0.407,0.4675,0.53,0.597,0.669,0.75,0.85,1", \
"0.3856,0.482,0.582,0.685,0.795,0.913,1.047,1.212,1.46", \
"0.447,0.607,0.772,0.944,1.125,1.321,1.543,1.816,2.23", \
"0.34,0.345,0.349,0.353,0.3564,0.36,0.363,0.367,0.373", \
"0.3436,0.3495,0.354,0.359,0.363,0.367,0.371,0.376,0.383", \
"0.351,0.36,0.367,0.373,0.38,0.386,0.3935,0.402,0.415", \
"0.3665,0.3825,0.3975,0.413,0.4285,0.4455,0.465,0.488,0.523", \
"0.3765,0.4,0.423,0.447,0.472,0.499,0.529,0.567,0.623", \
"0.391,0.427,0.464,0.502,0.543,0.587,0.636,0.697,0.788", \
"0.4136,0.472,0.533,0.596,0.662,0.734,0.815,0.915,1.065", \
"0.451,0.547,0.647,0.75,0.86,0.979,1.112,1.277,1.526", \
"0.512,0.672,0.837,1.01,1.19,1.387,1.608,1.88,2.293", \
"0.43,0.435,0.439,0.443,0.446,0.45,0.453,0.457,0.463", \
"0.433,0.439,0.444,0.449,0.453,0.457,0.461,0.466,0.473", \
"0.441,0.45,0.457,0.463,0.47,0.476,0.484,0.492,0.505", \
"0.4565,0.4725,0.488,0.503,0.519,0.536,0.555,0.578,0.613", \
"0.4665,0.49,0.513,0.537,0.562,0.589,0.62,0.657,0.713", \
"0.481,0.517,0.554,0.593,0.633,0.677,0.726,0.787,0.878", \
"0.504,0.562,0.623,0.686,0.752,0.824,0.905,1.005,1.155", \
"0.541,0.637,0.737,0.84,0.95,1.069,1.202,1.367,1.616", \
"0.603,0.762,0.927,1.1,1.28,1.477,1.7,1.97,2.384", \
"0.549,0.555,0.559,0.563,0.567,0.571,0.574,0.579,0.585", \
"0.553,0.56,0.565,0.569,0.574,0.578,0.582,0.587,0.595", \
"0.561,0.57,0.578,0.584,0.591,0.598,0.605,0.614,0.626", \
"0.577,0.594,0.609,0.624,0.64,0.657,0.676,0.7,0.735", \
"0.587,0.611,0.634,0.658,0.683,0.71,0.74,0.778,0.834", \
"0.602,0.638,0.675,0.714,0.754,0.798,0.847,0.908,1", \
"0.625,0.684,0.744,0.807,0.873,0.945,1.026,1.126,1.276", \
"0.662,0.759,0.858,0.962,1.071,1.19,1.324,1.488,1.737", \
"0.724,0.884,1.048,1.22,1.402,1.598,1.82,2.093,2.505" \
      );
     }
    }
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.1937,0.1995,0.2147,0.256,0.291,0.348,0.443,0.6,0.863", \
"0.2277,0.2335,0.249,0.29,0.325,0.382,0.477,0.635,0.898", \
"0.2574,0.2633,0.279,0.32,0.355,0.412,0.507,0.665,0.928", \
"0.302,0.308,0.3234,0.365,0.4,0.457,0.551,0.71,0.972", \
"0.3645,0.37,0.386,0.427,0.462,0.519,0.614,0.772,1.035", \
"0.448,0.454,0.469,0.511,0.545,0.602,0.697,0.855,1.118", \
"0.557,0.562,0.578,0.619,0.654,0.711,0.806,0.964,1.227" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.0196,0.02345,0.0365,0.0833,0.1283,0.2042,0.332,0.546,0.902", \
"0.01957,0.02344,0.0366,0.0834,0.1284,0.204,0.332,0.546,0.902", \
"0.01956,0.0234,0.03656,0.0834,0.1284,0.2043,0.332,0.546,0.902", \
"0.01954,0.02344,0.0364,0.0834,0.1284,0.2042,0.332,0.546,0.902", \
"0.01956,0.0234,0.0365,0.0834,0.1284,0.2043,0.332,0.546,0.902", \
"0.01955,0.0234,0.0365,0.0834,0.1284,0.2042,0.332,0.546,0.902", \
"0.01943,0.0233,0.0365,0.0834,0.1284,0.2042,0.332,0.546,0.902" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1");
      values ( \
"0.1792,0.1835,0.1872,0.1905,0.1937,0.1967,0.2,0.203,0.2073", \
"0.1823,0.1874,0.1918,0.1957,0.1995,0.203,0.207,0.211,0.216", \
"0.189,0.1966,0.203,0.209,0.2147,0.2205,0.2264,0.233,0.2417", \
"0.2025,0.217,0.23,0.243,0.256,0.2694,0.284,0.3,0.323", \
"0.2114,0.232,0.251,0.2707,0.291,0.312,0.3343,0.36,0.396", \
"0.224,0.2546,0.285,0.316,0.348,0.381,0.417,0.459,0.516", \
"0.2433,0.2915,0.3404,0.391,0.443,0.497,0.556,0.624,0.717", \
"0.274,0.3524,0.433,0.515,0.6,0.69,0.787,0.898,1.052", \
"0.324,0.454,0.586,0.722,0.863,1.011,1.171,1.355,1.61", \
"0.2132,0.2175,0.221,0.2245,0.2277,0.2307,0.234,0.237,0.2413", \
"0.2164,0.2214,0.226,0.2298,0.2335,0.237,0.241,0.245,0.25", \
"0.2232,0.231,0.2373,0.243,0.249,0.2547,0.2607,0.2674,0.276", \
"0.237,0.2513,0.2644,0.277,0.29,0.304,0.318,0.335,0.357", \
"0.246,0.266,0.2856,0.305,0.325,0.346,0.369,0.3946,0.43", \
"0.2584,0.289,0.319,0.35,0.382,0.4156,0.452,0.493,0.55", \
"0.2776,0.326,0.375,0.425,0.477,0.531,0.59,0.658,0.751", \
"0.308,0.387,0.467,0.55,0.635,0.724,0.821,0.932,1.086", \
"0.3585,0.488,0.62,0.757,0.898,1.046,1.206,1.39,1.645", \
"0.243,0.2473,0.251,0.2543,0.2574,0.2605,0.2636,0.267,0.271", \
"0.246,0.251,0.2556,0.2595,0.2633,0.267,0.2706,0.2746,0.28", \
"0.253,0.2606,0.267,0.273,0.279,0.2845,0.2905,0.297,0.306", \
"0.267,0.281,0.294,0.307,0.32,0.3336,0.348,0.3645,0.387", \
"0.276,0.296,0.3155,0.335,0.355,0.376,0.3986,0.4245,0.46", \
"0.2883,0.319,0.349,0.38,0.412,0.4455,0.482,0.523,0.58", \
"0.3075,0.356,0.405,0.455,0.507,0.561,0.62,0.688,0.781", \
"0.338,0.417,0.497,0.579,0.665,0.754,0.851,0.962,1.116", \
"0.3884,0.518,0.65,0.787,0.928,1.076,1.235,1.42,1.675", \
"0.2876,0.292,0.2956,0.299,0.302,0.305,0.308,0.3115,0.3157", \
"0.2907,0.296,0.3,0.304,0.308,0.3115,0.315,0.319,0.324", \
"0.298,0.305,0.312,0.3176,0.3234,0.329,0.335,0.342,0.35", \
"0.3114,0.326,0.339,0.352,0.365,0.378,0.393,0.409,0.432", \
"0.3204,0.341,0.36,0.38,0.4,0.421,0.443,0.469,0.505", \
"0.333,0.3635,0.394,0.425,0.457,0.49,0.526,0.568,0.625", \
"0.352,0.4,0.449,0.5,0.551,0.606,0.665,0.733,0.826", \
"0.383,0.461,0.542,0.624,0.71,0.799,0.896,1.007,1.16", \
"0.433,0.563,0.695,0.831,0.972,1.12,1.28,1.464,1.72", \
"0.35,0.354,0.358,0.361,0.3645,0.3675,0.3706,0.374,0.378", \
"0.353,0.358,0.3626,0.3665,0.37,0.374,0.378,0.382,0.387", \
"0.36,0.368,0.374,0.38,0.386,0.3915,0.3974,0.404,0.413", \
"0.374,0.388,0.401,0.414,0.427,0.441,0.455,0.472,0.494", \
"0.383,0.403,0.4225,0.442,0.462,0.483,0.506,0.531,0.567", \
"0.395,0.426,0.456,0.487,0.519,0.552,0.589,0.63,0.687", \
"0.4145,0.463,0.512,0.562,0.614,0.668,0.727,0.795,0.888", \
"0.445,0.524,0.604,0.686,0.772,0.861,0.958,1.07,1.223", \
"0.495,0.625,0.757,0.894,1.035,1.183,1.343,1.527,1.782", \
"0.4335,0.438,0.4415,0.445,0.448,0.451,0.454,0.457,0.462", \
"0.437,0.442,0.446,0.45,0.454,0.457,0.461,0.465,0.47", \
"0.4436,0.451,0.458,0.4635,0.469,0.475,0.481,0.488,0.496", \
"0.457,0.472,0.485,0.498,0.511,0.524,0.538,0.555,0.578", \
"0.466,0.486,0.506,0.525,0.545,0.566,0.589,0.615,0.65", \
"0.479,0.509,0.54,0.57,0.602,0.636,0.672,0.713,0.77", \
"0.498,0.546,0.595,0.645,0.697,0.752,0.81,0.878,0.972", \
"0.529,0.607,0.687,0.77,0.855,0.945,1.041,1.153,1.307", \
"0.579,0.708,0.841,0.977,1.118,1.266,1.426,1.61,1.865", \
"0.542,0.547,0.55,0.554,0.557,0.56,0.563,0.566,0.57", \
"0.545,0.55,0.555,0.559,0.562,0.566,0.57,0.574,0.579", \
"0.552,0.56,0.566,0.572,0.578,0.584,0.59,0.596,0.605", \
"0.566,0.58,0.593,0.606,0.619,0.633,0.647,0.664,0.686", \
"0.575,0.595,0.614,0.634,0.654,0.675,0.698,0.723,0.759", \
"0.587,0.618,0.648,0.679,0.711,0.744,0.78,0.822,0.88", \
"0.607,0.655,0.704,0.754,0.806,0.86,0.92,0.987,1.08", \
"0.637,0.716,0.796,0.878,0.964,1.053,1.15,1.261,1.415", \
"0.687,0.817,0.95,1.086,1.227,1.375,1.534,1.72,1.974" \
      );
     }
    }
   }
   timing () {
    related_pin : "RESET_B";
    timing_sense : positive_unate;
    timing_type : clear;
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.2506,0.2565,0.272,0.313,0.348,0.405,0.5,0.658,0.92", \
"0.284,0.29,0.3057,0.347,0.382,0.439,0.534,0.692,0.955", \
"0.315,0.321,0.337,0.378,0.413,0.47,0.565,0.723,0.986", \
"0.363,0.369,0.385,0.4264,0.461,0.518,0.613,0.771,1.034", \
"0.433,0.439,0.454,0.496,0.531,0.588,0.683,0.84,1.104", \
"0.53,0.536,0.552,0.593,0.628,0.685,0.78,0.938,1.2", \
"0.664,0.67,0.686,0.727,0.762,0.82,0.914,1.072,1.335" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.02035,0.02416,0.0373,0.0838,0.1286,0.2043,0.332,0.546,0.902", \
"0.02035,0.0242,0.0373,0.0838,0.1286,0.2043,0.332,0.546,0.902", \
"0.02035,0.02416,0.0373,0.0838,0.1286,0.2044,0.332,0.546,0.902", \
"0.02036,0.02427,0.0373,0.0838,0.1286,0.2043,0.332,0.546,0.902", \
"0.0204,0.0243,0.0373,0.0837,0.1287,0.2043,0.332,0.546,0.902", \
"0.0205,0.0244,0.0373,0.0838,0.1286,0.2043,0.332,0.546,0.902", \
"0.0207,0.0245,0.0376,0.0839,0.1287,0.2043,0.332,0.546,0.902" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1");
      values ( \
"0.2355,0.24,0.244,0.2474,0.2506,0.254,0.257,0.2604,0.2647", \
"0.2385,0.244,0.2485,0.2526,0.2565,0.2603,0.264,0.268,0.2735", \
"0.2454,0.2533,0.26,0.266,0.272,0.278,0.284,0.2906,0.299", \
"0.259,0.274,0.287,0.3,0.313,0.327,0.341,0.358,0.38", \
"0.2684,0.289,0.3086,0.328,0.348,0.369,0.392,0.418,0.453", \
"0.281,0.312,0.342,0.373,0.405,0.439,0.475,0.516,0.573", \
"0.3006,0.349,0.398,0.448,0.5,0.555,0.613,0.681,0.774", \
"0.331,0.41,0.49,0.573,0.658,0.747,0.844,0.955,1.11", \
"0.3816,0.511,0.644,0.78,0.92,1.069,1.229,1.413,1.668", \
"0.269,0.2735,0.2773,0.281,0.284,0.287,0.2904,0.294,0.298", \
"0.272,0.2775,0.282,0.286,0.29,0.294,0.2976,0.3017,0.307", \
"0.2793,0.287,0.294,0.3,0.3057,0.3115,0.3176,0.3244,0.333", \
"0.293,0.308,0.321,0.334,0.347,0.361,0.375,0.392,0.414", \
"0.3024,0.323,0.3426,0.362,0.382,0.403,0.426,0.452,0.487", \
"0.315,0.346,0.376,0.407,0.439,0.473,0.509,0.55,0.607", \
"0.3346,0.383,0.432,0.482,0.534,0.589,0.647,0.715,0.809", \
"0.365,0.444,0.524,0.607,0.692,0.781,0.878,0.99,1.144", \
"0.416,0.545,0.678,0.814,0.955,1.103,1.263,1.447,1.702", \
"0.3,0.3045,0.3083,0.312,0.315,0.318,0.3214,0.325,0.329", \
"0.303,0.3085,0.313,0.317,0.321,0.325,0.3286,0.3327,0.338", \
"0.31,0.318,0.3247,0.331,0.337,0.3425,0.3486,0.355,0.364", \
"0.3244,0.339,0.352,0.365,0.378,0.392,0.406,0.423,0.445", \
"0.3334,0.354,0.3735,0.393,0.413,0.434,0.457,0.483,0.518", \
"0.346,0.377,0.407,0.438,0.47,0.504,0.54,0.581,0.638", \
"0.3655,0.414,0.463,0.513,0.565,0.62,0.678,0.746,0.84", \
"0.396,0.475,0.555,0.637,0.723,0.812,0.91,1.02,1.175", \
"0.4465,0.576,0.709,0.845,0.986,1.134,1.294,1.478,1.733", \
"0.348,0.353,0.3565,0.36,0.363,0.3664,0.37,0.373,0.377", \
"0.351,0.3566,0.361,0.365,0.369,0.373,0.377,0.381,0.386", \
"0.3584,0.366,0.373,0.379,0.385,0.391,0.397,0.4036,0.4125", \
"0.3724,0.387,0.4004,0.413,0.4264,0.44,0.454,0.471,0.493", \
"0.3815,0.402,0.422,0.441,0.461,0.482,0.505,0.531,0.566", \
"0.3944,0.425,0.455,0.486,0.518,0.552,0.588,0.63,0.687", \
"0.414,0.462,0.511,0.561,0.613,0.668,0.727,0.794,0.888", \
"0.444,0.523,0.603,0.686,0.771,0.86,0.957,1.069,1.223", \
"0.495,0.624,0.757,0.893,1.034,1.182,1.342,1.526,1.78", \
"0.4176,0.422,0.426,0.4295,0.433,0.436,0.439,0.4425,0.447", \
"0.421,0.426,0.431,0.435,0.439,0.4425,0.446,0.45,0.456", \
"0.428,0.436,0.442,0.4485,0.454,0.46,0.466,0.473,0.482", \
"0.442,0.457,0.47,0.483,0.496,0.509,0.524,0.54,0.563", \
"0.451,0.472,0.491,0.511,0.531,0.552,0.574,0.6,0.636", \
"0.464,0.495,0.525,0.556,0.588,0.621,0.657,0.699,0.756", \
"0.483,0.532,0.58,0.631,0.683,0.737,0.796,0.864,0.957", \
"0.514,0.593,0.673,0.755,0.84,0.93,1.027,1.138,1.292", \
"0.564,0.694,0.826,0.963,1.104,1.252,1.41,1.596,1.85", \
"0.515,0.519,0.523,0.527,0.53,0.533,0.536,0.54,0.544", \
"0.518,0.523,0.528,0.532,0.536,0.54,0.543,0.548,0.553", \
"0.525,0.533,0.54,0.546,0.552,0.557,0.563,0.57,0.579", \
"0.539,0.554,0.567,0.58,0.593,0.607,0.621,0.638,0.66", \
"0.548,0.569,0.588,0.608,0.628,0.649,0.672,0.697,0.733", \
"0.561,0.592,0.622,0.653,0.685,0.719,0.755,0.796,0.853", \
"0.58,0.629,0.678,0.728,0.78,0.834,0.893,0.96,1.054", \
"0.611,0.69,0.77,0.852,0.938,1.027,1.124,1.235,1.39", \
"0.661,0.791,0.924,1.06,1.2,1.35,1.51,1.693,1.948", \
"0.649,0.653,0.657,0.661,0.664,0.668,0.671,0.674,0.678", \
"0.652,0.658,0.662,0.666,0.67,0.674,0.678,0.682,0.687", \
"0.659,0.667,0.674,0.68,0.686,0.692,0.698,0.705,0.713", \
"0.673,0.688,0.701,0.714,0.727,0.741,0.755,0.772,0.794", \
"0.682,0.703,0.723,0.742,0.762,0.783,0.806,0.832,0.867", \
"0.695,0.726,0.757,0.787,0.82,0.853,0.889,0.93,0.988", \
"0.715,0.763,0.812,0.862,0.914,0.969,1.028,1.095,1.189", \
"0.746,0.824,0.904,0.987,1.072,1.162,1.258,1.37,1.524", \
"0.796,0.925,1.058,1.194,1.335,1.483,1.643,1.827,2.082" \
      );
     }
    }
   }
  }
  pin (CLK) {
   direction : "input";
   clock : true;
   capacitance : 0.003276;
   rise_capacitance : 0.003314;
   fall_capacitance : 0.00324;
   rise_capacitance_range (0.003314, 0.00466);
   fall_capacitance_range (0.00324, 0.00467);
  }
  pin (D) {
   direction : "input";
   nextstate_type : "data";
   capacitance : 0.00165;
   rise_capacitance : 0.00162;
   fall_capacitance : 0.00168;
   rise_capacitance_range (0.00162, 0.002307);
   fall_capacitance_range (0.00168, 0.002308);
  }
  pin (RESET_B) {
   direction : "input";
   capacitance : 0.00675;
   rise_capacitance : 0.00653;
   fall_capacitance : 0.00697;
   rise_capacitance_range (0.00653, 0.00688);
   fall_capacitance_range (0.00689, 0.00697);
  }
 }
}

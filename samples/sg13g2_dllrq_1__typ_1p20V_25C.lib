library (etwave_typ_1p20V_25C__sg13g2_dllrq_1) {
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
 cell (sg13g2_dllrq_1) {
  area : 29.0304;
  latch (IQ, IQN) {
   clear : "!RESET_B";
   data_in : "D";
   enable : "!GATE_N";
  }
  pin (Q) {
   direction : "output";
   function : "IQ";
   timing () {
    related_pin : "GATE_N";
    timing_sense : non_unate;
    timing_type : falling_edge;
    cell_rise (etwave_delay_7x9) {
     values ( \
"0.256,0.2644,0.283,0.328,0.372,0.443,0.562,0.76,1.09", \
"0.2886,0.297,0.316,0.361,0.405,0.476,0.596,0.794,1.124", \
"0.318,0.3266,0.3455,0.391,0.434,0.506,0.625,0.823,1.154", \
"0.361,0.37,0.3886,0.434,0.4775,0.549,0.668,0.866,1.197", \
"0.42,0.4285,0.447,0.493,0.536,0.608,0.727,0.925,1.256", \
"0.498,0.507,0.526,0.571,0.615,0.686,0.805,1.004,1.334", \
"0.604,0.612,0.631,0.676,0.72,0.791,0.91,1.109,1.44" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.02633,0.03316,0.052,0.109,0.17,0.272,0.4445,0.732,1.212", \
"0.0264,0.03317,0.052,0.1091,0.17,0.272,0.445,0.732,1.212", \
"0.0263,0.03317,0.052,0.109,0.17,0.272,0.4445,0.732,1.212", \
"0.0263,0.03315,0.052,0.109,0.17,0.272,0.4446,0.732,1.212", \
"0.0264,0.0332,0.052,0.1092,0.17,0.272,0.445,0.732,1.212", \
"0.02636,0.0332,0.052,0.109,0.17,0.272,0.4445,0.732,1.212", \
"0.02633,0.03317,0.0519,0.109,0.17,0.272,0.4445,0.732,1.212" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9");
      values ( \
"0.2364,0.2424,0.2474,0.252,0.256,0.26,0.264,0.269,0.2756", \
"0.2405,0.248,0.254,0.2593,0.2644,0.2694,0.275,0.281,0.29", \
"0.2484,0.2587,0.2673,0.2753,0.283,0.291,0.3,0.311,0.3264", \
"0.2626,0.28,0.296,0.3117,0.328,0.3455,0.365,0.389,0.425", \
"0.2735,0.298,0.322,0.346,0.372,0.399,0.43,0.468,0.525", \
"0.289,0.326,0.3635,0.402,0.443,0.487,0.537,0.598,0.69", \
"0.3123,0.3716,0.432,0.496,0.562,0.634,0.716,0.816,0.967", \
"0.35,0.447,0.547,0.651,0.76,0.88,1.014,1.18,1.428", \
"0.412,0.572,0.737,0.91,1.09,1.288,1.51,1.783,2.196", \
"0.269,0.275,0.28,0.2845,0.2886,0.2926,0.297,0.3016,0.3084", \
"0.2733,0.2807,0.2867,0.292,0.297,0.302,0.3076,0.314,0.323", \
"0.2813,0.2916,0.3,0.308,0.316,0.324,0.333,0.3436,0.359", \
"0.296,0.313,0.329,0.345,0.361,0.379,0.3984,0.4224,0.458", \
"0.307,0.3315,0.355,0.3796,0.405,0.4325,0.463,0.501,0.559", \
"0.322,0.3595,0.397,0.436,0.476,0.521,0.57,0.632,0.724", \
"0.346,0.405,0.466,0.529,0.596,0.668,0.749,0.85,1", \
"0.383,0.48,0.58,0.684,0.794,0.913,1.047,1.212,1.46", \
"0.445,0.605,0.77,0.942,1.124,1.32,1.543,1.817,2.23", \
"0.2986,0.3046,0.3096,0.314,0.318,0.322,0.326,0.331,0.338", \
"0.303,0.31,0.316,0.3215,0.3266,0.3317,0.337,0.343,0.352", \
"0.311,0.321,0.3296,0.3376,0.3455,0.3535,0.3624,0.373,0.389", \
"0.325,0.3426,0.3585,0.374,0.391,0.408,0.428,0.452,0.488", \
"0.336,0.361,0.3846,0.409,0.434,0.462,0.493,0.531,0.588", \
"0.3515,0.389,0.426,0.465,0.506,0.55,0.6,0.661,0.753", \
"0.375,0.434,0.495,0.558,0.625,0.697,0.778,0.879,1.03", \
"0.4125,0.509,0.609,0.713,0.823,0.942,1.076,1.242,1.49", \
"0.474,0.634,0.8,0.972,1.154,1.35,1.572,1.846,2.26", \
"0.342,0.348,0.353,0.357,0.361,0.365,0.369,0.374,0.381", \
"0.346,0.353,0.359,0.3646,0.37,0.375,0.38,0.386,0.395", \
"0.354,0.364,0.373,0.381,0.3886,0.397,0.4055,0.416,0.432", \
"0.368,0.386,0.402,0.4175,0.434,0.451,0.471,0.495,0.531", \
"0.379,0.404,0.428,0.452,0.4775,0.505,0.536,0.574,0.631", \
"0.395,0.432,0.469,0.508,0.549,0.593,0.643,0.704,0.796", \
"0.418,0.477,0.538,0.601,0.668,0.74,0.822,0.922,1.073", \
"0.456,0.553,0.652,0.756,0.866,0.985,1.12,1.285,1.534", \
"0.517,0.678,0.843,1.015,1.197,1.393,1.615,1.89,2.3", \
"0.4005,0.4065,0.4115,0.416,0.42,0.424,0.428,0.433,0.44", \
"0.405,0.412,0.418,0.423,0.4285,0.434,0.439,0.445,0.454", \
"0.413,0.423,0.4316,0.4395,0.447,0.4555,0.464,0.475,0.491", \
"0.427,0.445,0.4605,0.476,0.493,0.51,0.53,0.554,0.59", \
"0.438,0.463,0.487,0.511,0.536,0.564,0.595,0.633,0.69", \
"0.453,0.491,0.528,0.567,0.608,0.652,0.702,0.763,0.855", \
"0.477,0.536,0.597,0.66,0.727,0.799,0.88,0.98,1.132", \
"0.515,0.611,0.711,0.815,0.925,1.044,1.178,1.344,1.593", \
"0.576,0.736,0.902,1.074,1.256,1.452,1.674,1.948,2.36", \
"0.479,0.485,0.49,0.494,0.498,0.502,0.507,0.511,0.518", \
"0.483,0.4905,0.497,0.502,0.507,0.512,0.517,0.524,0.533", \
"0.491,0.501,0.51,0.518,0.526,0.534,0.543,0.553,0.569", \
"0.506,0.523,0.539,0.555,0.571,0.589,0.608,0.632,0.668", \
"0.516,0.541,0.565,0.589,0.615,0.642,0.673,0.711,0.768", \
"0.532,0.569,0.607,0.645,0.686,0.73,0.78,0.841,0.934", \
"0.555,0.615,0.675,0.739,0.805,0.877,0.959,1.06,1.21", \
"0.593,0.69,0.79,0.894,1.004,1.122,1.257,1.422,1.67", \
"0.655,0.815,0.98,1.152,1.334,1.53,1.753,2.026,2.44", \
"0.584,0.59,0.595,0.6,0.604,0.608,0.612,0.617,0.623", \
"0.588,0.596,0.602,0.607,0.612,0.617,0.623,0.629,0.638", \
"0.596,0.607,0.615,0.623,0.631,0.639,0.648,0.659,0.674", \
"0.611,0.628,0.644,0.66,0.676,0.694,0.713,0.737,0.773", \
"0.622,0.646,0.67,0.694,0.72,0.747,0.778,0.816,0.873", \
"0.637,0.674,0.712,0.75,0.791,0.835,0.885,0.947,1.039", \
"0.66,0.72,0.78,0.844,0.91,0.983,1.064,1.164,1.315", \
"0.698,0.795,0.895,0.999,1.109,1.228,1.362,1.527,1.776", \
"0.76,0.92,1.085,1.257,1.44,1.636,1.858,2.13,2.544" \
      );
     }
    }
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.191,0.198,0.2134,0.2495,0.2843,0.341,0.436,0.594,0.857", \
"0.2235,0.2306,0.246,0.2826,0.3174,0.374,0.469,0.627,0.89", \
"0.2535,0.2606,0.276,0.313,0.3475,0.404,0.499,0.657,0.92", \
"0.301,0.308,0.3236,0.36,0.395,0.452,0.547,0.704,0.967", \
"0.368,0.375,0.39,0.427,0.462,0.519,0.613,0.771,1.034", \
"0.459,0.466,0.482,0.518,0.553,0.61,0.705,0.863,1.126", \
"0.582,0.59,0.605,0.642,0.677,0.734,0.829,0.987,1.25" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.02037,0.02567,0.0401,0.0825,0.1275,0.2033,0.331,0.545,0.9", \
"0.02037,0.02565,0.0401,0.0825,0.1274,0.2032,0.331,0.545,0.9", \
"0.02038,0.02565,0.0401,0.0825,0.1275,0.2033,0.331,0.545,0.901", \
"0.02046,0.02573,0.04015,0.0825,0.1274,0.2032,0.331,0.545,0.901", \
"0.02066,0.0259,0.0403,0.0826,0.1275,0.2033,0.331,0.545,0.901", \
"0.02108,0.0263,0.0405,0.0827,0.1276,0.2033,0.331,0.545,0.901", \
"0.02198,0.0272,0.04115,0.083,0.1277,0.2033,0.331,0.545,0.901" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1");
      values ( \
"0.1756,0.1803,0.184,0.1877,0.191,0.194,0.1972,0.2006,0.205", \
"0.179,0.1848,0.1896,0.194,0.198,0.202,0.206,0.2105,0.2162", \
"0.1855,0.1937,0.2006,0.207,0.2134,0.2198,0.2264,0.2338,0.244", \
"0.1967,0.211,0.224,0.2367,0.2495,0.263,0.277,0.2935,0.316", \
"0.2055,0.226,0.245,0.2644,0.2843,0.305,0.3275,0.353,0.389", \
"0.218,0.2486,0.2787,0.3094,0.341,0.3745,0.41,0.452,0.509", \
"0.2373,0.2854,0.334,0.384,0.436,0.49,0.549,0.617,0.71", \
"0.268,0.346,0.426,0.509,0.594,0.683,0.78,0.891,1.045", \
"0.318,0.4475,0.58,0.716,0.857,1.005,1.164,1.348,1.603", \
"0.2082,0.213,0.217,0.2203,0.2235,0.2267,0.23,0.2332,0.2376", \
"0.2117,0.2174,0.222,0.2265,0.2306,0.2346,0.2387,0.243,0.249", \
"0.218,0.2264,0.2334,0.24,0.246,0.2525,0.259,0.2665,0.2766", \
"0.23,0.244,0.257,0.27,0.2826,0.296,0.31,0.3266,0.349", \
"0.2386,0.259,0.278,0.2976,0.3174,0.338,0.361,0.386,0.422", \
"0.2513,0.2817,0.312,0.3425,0.374,0.4076,0.4435,0.485,0.542", \
"0.2705,0.3185,0.367,0.417,0.469,0.523,0.582,0.65,0.743", \
"0.301,0.3794,0.4595,0.542,0.627,0.716,0.813,0.924,1.078", \
"0.351,0.481,0.613,0.749,0.89,1.038,1.197,1.382,1.637", \
"0.238,0.243,0.247,0.2503,0.2535,0.2567,0.26,0.263,0.2677", \
"0.2417,0.2474,0.252,0.2565,0.2606,0.2646,0.2687,0.273,0.279", \
"0.2483,0.2564,0.2634,0.27,0.276,0.2825,0.289,0.2965,0.3064", \
"0.26,0.274,0.287,0.3,0.313,0.326,0.34,0.357,0.379", \
"0.2687,0.289,0.3083,0.3277,0.3475,0.368,0.391,0.4165,0.452", \
"0.2813,0.312,0.342,0.3726,0.404,0.438,0.474,0.515,0.572", \
"0.3005,0.3486,0.397,0.447,0.499,0.554,0.612,0.68,0.773", \
"0.331,0.4095,0.49,0.572,0.657,0.746,0.843,0.954,1.108", \
"0.3814,0.511,0.643,0.779,0.92,1.068,1.227,1.412,1.667", \
"0.2855,0.29,0.294,0.2976,0.301,0.304,0.307,0.3107,0.315", \
"0.289,0.295,0.2996,0.304,0.308,0.312,0.316,0.3205,0.3263", \
"0.2955,0.304,0.311,0.317,0.3236,0.33,0.3365,0.344,0.354", \
"0.307,0.3215,0.3345,0.347,0.36,0.3734,0.388,0.404,0.4265", \
"0.316,0.3364,0.356,0.375,0.395,0.416,0.438,0.464,0.499", \
"0.329,0.359,0.389,0.42,0.452,0.485,0.521,0.562,0.62", \
"0.348,0.396,0.445,0.495,0.547,0.601,0.66,0.727,0.82", \
"0.3785,0.457,0.537,0.619,0.704,0.794,0.89,1.002,1.156", \
"0.429,0.558,0.69,0.826,0.967,1.115,1.275,1.46,1.714", \
"0.352,0.357,0.361,0.3644,0.368,0.371,0.374,0.3775,0.382", \
"0.3556,0.3614,0.366,0.371,0.375,0.379,0.383,0.387,0.393", \
"0.362,0.3705,0.3775,0.384,0.39,0.397,0.403,0.411,0.421", \
"0.374,0.388,0.401,0.414,0.427,0.44,0.4545,0.471,0.493", \
"0.383,0.403,0.4225,0.442,0.462,0.4825,0.505,0.531,0.566", \
"0.3955,0.426,0.456,0.487,0.519,0.552,0.588,0.629,0.686", \
"0.415,0.463,0.512,0.562,0.613,0.668,0.726,0.794,0.887", \
"0.445,0.524,0.604,0.686,0.771,0.86,0.957,1.069,1.223", \
"0.496,0.625,0.757,0.893,1.034,1.182,1.342,1.526,1.78", \
"0.443,0.448,0.452,0.4555,0.459,0.462,0.465,0.469,0.473", \
"0.446,0.452,0.457,0.462,0.466,0.47,0.474,0.479,0.485", \
"0.453,0.4615,0.469,0.475,0.482,0.488,0.495,0.502,0.512", \
"0.465,0.479,0.493,0.505,0.518,0.531,0.546,0.562,0.585", \
"0.474,0.494,0.514,0.533,0.553,0.574,0.596,0.622,0.657", \
"0.487,0.517,0.547,0.578,0.61,0.643,0.679,0.72,0.778", \
"0.506,0.554,0.603,0.653,0.705,0.759,0.818,0.885,0.979", \
"0.537,0.615,0.695,0.777,0.863,0.952,1.049,1.16,1.314", \
"0.587,0.716,0.849,0.985,1.126,1.273,1.433,1.617,1.872", \
"0.565,0.57,0.575,0.579,0.582,0.586,0.589,0.593,0.597", \
"0.569,0.575,0.581,0.585,0.59,0.594,0.598,0.603,0.609", \
"0.576,0.585,0.592,0.599,0.605,0.612,0.619,0.626,0.636", \
"0.588,0.603,0.616,0.629,0.642,0.655,0.67,0.686,0.708", \
"0.597,0.618,0.638,0.657,0.677,0.698,0.72,0.746,0.782", \
"0.61,0.641,0.671,0.702,0.734,0.767,0.803,0.845,0.902", \
"0.63,0.678,0.727,0.777,0.829,0.883,0.942,1.01,1.103", \
"0.661,0.739,0.819,0.901,0.987,1.076,1.173,1.284,1.438", \
"0.711,0.84,0.973,1.109,1.25,1.397,1.557,1.74,1.996" \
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
"0.0741,0.0814,0.0975,0.1358,0.173,0.231,0.326,0.483,0.746", \
"0.107,0.1142,0.1303,0.169,0.2063,0.2645,0.359,0.517,0.78", \
"0.1366,0.1442,0.1608,0.2,0.237,0.295,0.39,0.547,0.81", \
"0.179,0.1878,0.2065,0.2477,0.285,0.343,0.4375,0.595,0.858", \
"0.235,0.246,0.2685,0.314,0.352,0.4094,0.504,0.662,0.924", \
"0.3064,0.3205,0.349,0.402,0.441,0.497,0.591,0.749,1.012", \
"0.395,0.413,0.449,0.514,0.552,0.608,0.701,0.858,1.12" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.02004,0.02594,0.0417,0.0876,0.1325,0.2064,0.3314,0.543,0.9", \
"0.02027,0.0261,0.0418,0.0876,0.1325,0.2063,0.3313,0.543,0.9", \
"0.0231,0.0286,0.0435,0.0878,0.1324,0.206,0.331,0.543,0.9", \
"0.0296,0.03506,0.0495,0.0915,0.134,0.2064,0.331,0.543,0.9", \
"0.0401,0.0462,0.0606,0.099,0.1384,0.208,0.3316,0.544,0.9", \
"0.0554,0.0628,0.0792,0.1122,0.1455,0.21,0.332,0.544,0.9", \
"0.077,0.0864,0.1064,0.131,0.1554,0.212,0.332,0.544,0.9" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1");
      values ( \
"0.0596,0.0638,0.0675,0.0709,0.0741,0.0773,0.0805,0.0839,0.0884", \
"0.0629,0.0683,0.073,0.0773,0.0814,0.0855,0.0896,0.0943,0.1003", \
"0.0691,0.0772,0.0842,0.091,0.0975,0.1041,0.1111,0.119,0.1294", \
"0.08,0.0948,0.1085,0.122,0.1358,0.15,0.1652,0.1823,0.205", \
"0.089,0.1104,0.131,0.1518,0.173,0.1944,0.217,0.243,0.2783", \
"0.1022,0.1347,0.167,0.199,0.231,0.2643,0.3,0.341,0.398", \
"0.1226,0.174,0.224,0.274,0.326,0.38,0.438,0.505,0.599", \
"0.1555,0.2365,0.3165,0.3984,0.483,0.572,0.669,0.78,0.934", \
"0.208,0.338,0.47,0.606,0.746,0.894,1.053,1.237,1.492", \
"0.0921,0.0966,0.1004,0.1038,0.107,0.1102,0.1134,0.117,0.1214", \
"0.0954,0.101,0.1057,0.11,0.1142,0.1183,0.1225,0.127,0.1331", \
"0.1016,0.11,0.117,0.1237,0.1303,0.137,0.144,0.1517,0.1622", \
"0.1132,0.128,0.1418,0.1553,0.169,0.1834,0.1986,0.2156,0.2385", \
"0.1224,0.1438,0.1644,0.1852,0.2063,0.228,0.2505,0.2763,0.3116", \
"0.1357,0.1682,0.2004,0.2324,0.2645,0.2977,0.3334,0.3745,0.431", \
"0.1562,0.2076,0.2576,0.3077,0.359,0.413,0.472,0.539,0.632", \
"0.189,0.27,0.35,0.432,0.517,0.606,0.702,0.813,0.967", \
"0.2416,0.371,0.503,0.639,0.78,0.927,1.087,1.27,1.525", \
"0.1185,0.1243,0.1289,0.133,0.1366,0.1401,0.1437,0.1474,0.152", \
"0.1224,0.1292,0.1348,0.1397,0.1442,0.1486,0.153,0.1578,0.164", \
"0.1297,0.139,0.147,0.154,0.1608,0.1676,0.1747,0.1826,0.193", \
"0.1428,0.1584,0.1724,0.186,0.2,0.214,0.229,0.246,0.269", \
"0.1526,0.1744,0.195,0.216,0.237,0.2584,0.281,0.307,0.342", \
"0.1662,0.199,0.231,0.263,0.295,0.328,0.364,0.405,0.462", \
"0.187,0.2384,0.2883,0.338,0.39,0.444,0.502,0.57,0.663", \
"0.22,0.3007,0.3806,0.463,0.547,0.637,0.733,0.844,0.998", \
"0.2724,0.402,0.534,0.67,0.81,0.958,1.117,1.3,1.556", \
"0.1545,0.1626,0.1688,0.174,0.179,0.1833,0.1877,0.1922,0.1978", \
"0.1595,0.1688,0.176,0.1822,0.1878,0.193,0.1984,0.204,0.211", \
"0.1688,0.181,0.1903,0.1987,0.2065,0.214,0.222,0.2303,0.2415", \
"0.185,0.203,0.2186,0.233,0.2477,0.2623,0.2775,0.2946,0.317", \
"0.1963,0.2206,0.2426,0.264,0.285,0.3065,0.329,0.355,0.39", \
"0.2116,0.2464,0.279,0.311,0.343,0.376,0.412,0.453,0.51", \
"0.234,0.286,0.336,0.386,0.4375,0.492,0.55,0.617,0.71", \
"0.2677,0.3484,0.428,0.51,0.595,0.684,0.78,0.892,1.045", \
"0.32,0.45,0.582,0.717,0.858,1.005,1.165,1.35,1.604", \
"0.201,0.2126,0.221,0.2285,0.235,0.241,0.247,0.2527,0.2597", \
"0.2073,0.2205,0.2303,0.2387,0.246,0.253,0.26,0.2666,0.275", \
"0.2195,0.236,0.2483,0.259,0.2685,0.2777,0.287,0.2965,0.309", \
"0.24,0.263,0.2815,0.298,0.314,0.3293,0.345,0.362,0.385", \
"0.2547,0.2835,0.308,0.33,0.352,0.3734,0.396,0.422,0.457", \
"0.273,0.3115,0.345,0.377,0.4094,0.443,0.478,0.52,0.577", \
"0.298,0.352,0.402,0.452,0.504,0.558,0.617,0.684,0.777", \
"0.3334,0.4145,0.495,0.577,0.662,0.75,0.847,0.958,1.112", \
"0.386,0.516,0.648,0.784,0.924,1.072,1.231,1.415,1.67", \
"0.259,0.2753,0.2873,0.2974,0.3064,0.315,0.323,0.331,0.34", \
"0.2665,0.285,0.299,0.31,0.3205,0.33,0.339,0.348,0.359", \
"0.282,0.305,0.322,0.336,0.349,0.3606,0.372,0.384,0.399", \
"0.31,0.34,0.3634,0.384,0.402,0.419,0.435,0.452,0.475", \
"0.3285,0.365,0.394,0.419,0.441,0.462,0.485,0.511,0.546", \
"0.352,0.398,0.433,0.465,0.497,0.531,0.566,0.608,0.665", \
"0.382,0.44,0.49,0.54,0.591,0.646,0.704,0.772,0.865", \
"0.42,0.502,0.582,0.664,0.749,0.838,0.935,1.046,1.2", \
"0.473,0.603,0.735,0.871,1.012,1.16,1.32,1.503,1.758", \
"0.328,0.352,0.369,0.383,0.395,0.407,0.418,0.429,0.441", \
"0.3376,0.364,0.383,0.399,0.413,0.426,0.438,0.4505,0.465", \
"0.357,0.389,0.412,0.4315,0.449,0.465,0.48,0.496,0.513", \
"0.393,0.435,0.466,0.492,0.514,0.532,0.548,0.566,0.589", \
"0.418,0.467,0.503,0.53,0.552,0.574,0.597,0.622,0.658", \
"0.449,0.506,0.544,0.576,0.608,0.641,0.677,0.718,0.775", \
"0.487,0.549,0.599,0.65,0.701,0.755,0.814,0.881,0.975", \
"0.529,0.611,0.691,0.773,0.858,0.947,1.044,1.155,1.31", \
"0.582,0.712,0.844,0.98,1.12,1.268,1.428,1.612,1.867" \
      );
     }
    }
   }
   timing () {
    related_pin : "RESET_B";
    timing_sense : positive_unate;
    timing_type : preset;
    cell_rise (etwave_delay_7x9) {
     values ( \
"0.0944,0.1028,0.1215,0.1662,0.21,0.281,0.4,0.599,0.929", \
"0.12,0.1283,0.147,0.192,0.2357,0.307,0.426,0.625,0.955", \
"0.1436,0.1522,0.171,0.216,0.26,0.331,0.45,0.649,0.98", \
"0.181,0.1905,0.2107,0.257,0.301,0.3724,0.492,0.69,1.02", \
"0.2355,0.2467,0.2695,0.3176,0.362,0.434,0.553,0.752,1.082", \
"0.31,0.324,0.352,0.405,0.45,0.522,0.642,0.84,1.17", \
"0.4094,0.427,0.462,0.526,0.576,0.649,0.77,0.968,1.3" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.0256,0.0325,0.0515,0.109,0.17,0.272,0.4446,0.732,1.212", \
"0.02557,0.0325,0.0516,0.109,0.17,0.272,0.4445,0.732,1.212", \
"0.0272,0.03376,0.0522,0.109,0.17,0.272,0.4445,0.732,1.212", \
"0.0314,0.03804,0.056,0.1112,0.1712,0.273,0.445,0.732,1.212", \
"0.0398,0.0465,0.0634,0.1155,0.174,0.2747,0.446,0.733,1.212", \
"0.0533,0.061,0.0778,0.1254,0.18,0.278,0.448,0.734,1.213", \
"0.0729,0.0824,0.102,0.147,0.1963,0.288,0.453,0.737,1.215" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9");
      values ( \
"0.0758,0.0815,0.0862,0.0904,0.0944,0.0983,0.1024,0.107,0.1139", \
"0.0799,0.0868,0.0926,0.0978,0.1028,0.1078,0.1131,0.1193,0.1283", \
"0.0876,0.0975,0.1059,0.1137,0.1215,0.1296,0.1384,0.149,0.1646", \
"0.1012,0.1185,0.1342,0.15,0.1662,0.1837,0.2033,0.2274,0.263", \
"0.1119,0.1365,0.1602,0.1844,0.21,0.2374,0.2683,0.3064,0.3635", \
"0.1271,0.1643,0.2017,0.2404,0.281,0.3254,0.375,0.4365,0.529", \
"0.1505,0.2097,0.2705,0.3337,0.4,0.4725,0.554,0.654,0.805", \
"0.188,0.285,0.385,0.489,0.599,0.717,0.852,1.017,1.266", \
"0.25,0.41,0.575,0.747,0.929,1.126,1.348,1.62,2.034", \
"0.1014,0.107,0.1117,0.116,0.12,0.1238,0.128,0.1326,0.1393", \
"0.1053,0.1123,0.118,0.1233,0.1283,0.1333,0.1386,0.1448,0.1538", \
"0.113,0.123,0.1314,0.1392,0.147,0.155,0.164,0.1745,0.19", \
"0.127,0.1442,0.16,0.1757,0.192,0.2095,0.229,0.253,0.289", \
"0.1376,0.1622,0.186,0.2102,0.2357,0.263,0.294,0.332,0.389", \
"0.153,0.19,0.2275,0.2663,0.307,0.351,0.401,0.462,0.555", \
"0.1764,0.2356,0.2963,0.3595,0.426,0.498,0.58,0.68,0.831", \
"0.214,0.311,0.411,0.515,0.625,0.743,0.878,1.043,1.292", \
"0.2757,0.436,0.601,0.773,0.955,1.151,1.374,1.647,2.06", \
"0.1232,0.1296,0.1348,0.1393,0.1436,0.1477,0.152,0.1568,0.1636", \
"0.1275,0.1352,0.1415,0.147,0.1522,0.1574,0.1628,0.169,0.178", \
"0.1357,0.1464,0.1552,0.1632,0.171,0.179,0.188,0.1987,0.2143", \
"0.1505,0.168,0.184,0.1997,0.216,0.2335,0.253,0.277,0.313", \
"0.1614,0.1862,0.21,0.2343,0.26,0.287,0.318,0.356,0.413", \
"0.177,0.2142,0.2516,0.2904,0.331,0.375,0.425,0.486,0.579", \
"0.2005,0.26,0.3205,0.384,0.45,0.523,0.604,0.704,0.855", \
"0.238,0.335,0.435,0.539,0.649,0.768,0.902,1.067,1.316", \
"0.3,0.46,0.625,0.797,0.98,1.176,1.398,1.67,2.084", \
"0.1565,0.1644,0.1707,0.176,0.181,0.1858,0.1905,0.196,0.2033", \
"0.1614,0.171,0.1783,0.1847,0.1905,0.1963,0.202,0.209,0.2185", \
"0.171,0.1835,0.1934,0.2022,0.2107,0.2193,0.2285,0.2394,0.2554", \
"0.1877,0.207,0.224,0.24,0.257,0.2745,0.2944,0.3183,0.3544", \
"0.2,0.226,0.2506,0.275,0.301,0.3284,0.359,0.397,0.454", \
"0.2165,0.255,0.293,0.3315,0.3724,0.4165,0.466,0.528,0.62", \
"0.241,0.301,0.362,0.425,0.492,0.564,0.645,0.745,0.897", \
"0.279,0.376,0.476,0.58,0.69,0.809,0.943,1.108,1.357", \
"0.341,0.501,0.666,0.839,1.02,1.217,1.44,1.713,2.126", \
"0.203,0.214,0.222,0.229,0.2355,0.2414,0.2473,0.2536,0.262", \
"0.209,0.2217,0.2313,0.2394,0.2467,0.2536,0.2605,0.268,0.279", \
"0.221,0.237,0.2494,0.26,0.2695,0.279,0.289,0.3005,0.317", \
"0.2417,0.2646,0.283,0.3004,0.3176,0.336,0.356,0.38,0.416", \
"0.256,0.285,0.311,0.336,0.362,0.39,0.421,0.459,0.517", \
"0.2747,0.315,0.3534,0.3926,0.434,0.478,0.528,0.59,0.682", \
"0.3005,0.3615,0.423,0.486,0.553,0.626,0.707,0.807,0.958", \
"0.3394,0.437,0.538,0.642,0.752,0.87,1.005,1.17,1.42", \
"0.402,0.563,0.728,0.9,1.082,1.279,1.5,1.775,2.187", \
"0.2653,0.2804,0.2916,0.301,0.31,0.318,0.3256,0.334,0.344", \
"0.273,0.29,0.303,0.314,0.324,0.333,0.342,0.351,0.3636", \
"0.288,0.31,0.326,0.3396,0.352,0.363,0.375,0.388,0.406", \
"0.315,0.344,0.3665,0.386,0.405,0.424,0.445,0.47,0.506", \
"0.333,0.3685,0.397,0.4235,0.45,0.4785,0.51,0.549,0.606", \
"0.356,0.401,0.441,0.481,0.522,0.567,0.617,0.679,0.771", \
"0.385,0.449,0.511,0.574,0.642,0.714,0.796,0.896,1.048", \
"0.426,0.525,0.625,0.73,0.84,0.96,1.094,1.26,1.508", \
"0.489,0.65,0.816,0.99,1.17,1.368,1.59,1.864,2.276", \
"0.348,0.369,0.3844,0.398,0.4094,0.42,0.431,0.442,0.455", \
"0.357,0.381,0.399,0.414,0.427,0.439,0.451,0.463,0.479", \
"0.3755,0.406,0.428,0.446,0.462,0.477,0.492,0.508,0.529", \
"0.4105,0.45,0.479,0.504,0.526,0.548,0.571,0.597,0.635", \
"0.435,0.481,0.516,0.546,0.576,0.605,0.638,0.677,0.736", \
"0.464,0.52,0.564,0.606,0.649,0.695,0.746,0.808,0.9", \
"0.5,0.572,0.636,0.701,0.77,0.842,0.924,1.025,1.177", \
"0.547,0.65,0.752,0.858,0.968,1.088,1.222,1.388,1.637", \
"0.614,0.777,0.944,1.117,1.3,1.496,1.72,1.992,2.405" \
      );
     }
    }
   }
   timing () {
    related_pin : "D";
    timing_sense : positive_unate;
    timing_type : combinational;
    cell_rise (etwave_delay_7x9) {
     values ( \
"0.218,0.2263,0.245,0.29,0.3336,0.405,0.524,0.722,1.053", \
"0.251,0.2595,0.2783,0.3234,0.367,0.4385,0.558,0.756,1.086", \
"0.277,0.2854,0.304,0.3494,0.393,0.465,0.584,0.782,1.112", \
"0.3146,0.323,0.342,0.387,0.431,0.502,0.621,0.82,1.15", \
"0.3675,0.376,0.395,0.44,0.484,0.555,0.674,0.872,1.203", \
"0.441,0.449,0.468,0.513,0.557,0.628,0.747,0.946,1.276", \
"0.541,0.549,0.568,0.613,0.657,0.729,0.848,1.046,1.376" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.0261,0.0329,0.0519,0.109,0.17,0.272,0.4445,0.732,1.212", \
"0.02605,0.0329,0.0519,0.109,0.17,0.272,0.4445,0.732,1.212", \
"0.02606,0.0329,0.0518,0.109,0.17,0.272,0.4445,0.732,1.212", \
"0.0261,0.0329,0.0519,0.109,0.17,0.272,0.445,0.732,1.212", \
"0.0261,0.03294,0.0519,0.109,0.17,0.272,0.4445,0.732,1.212", \
"0.02614,0.033,0.0519,0.109,0.17,0.272,0.4446,0.732,1.212", \
"0.0264,0.0332,0.052,0.1092,0.17,0.272,0.445,0.732,1.212" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9");
      values ( \
"0.1986,0.2046,0.2095,0.214,0.218,0.222,0.226,0.2307,0.2375", \
"0.2027,0.21,0.216,0.2213,0.2263,0.2314,0.2367,0.243,0.252", \
"0.2105,0.2207,0.2293,0.237,0.245,0.253,0.262,0.2726,0.288", \
"0.2246,0.242,0.258,0.2736,0.29,0.3074,0.327,0.351,0.387", \
"0.2354,0.26,0.284,0.308,0.3336,0.361,0.392,0.43,0.487", \
"0.251,0.288,0.3255,0.364,0.405,0.449,0.499,0.56,0.653", \
"0.274,0.3335,0.394,0.4575,0.524,0.596,0.678,0.778,0.93", \
"0.312,0.409,0.509,0.613,0.722,0.841,0.975,1.14,1.39", \
"0.3736,0.534,0.699,0.871,1.053,1.25,1.472,1.745,2.16", \
"0.232,0.238,0.2427,0.247,0.251,0.255,0.259,0.264,0.2707", \
"0.236,0.2433,0.249,0.2545,0.2595,0.2646,0.27,0.276,0.285", \
"0.244,0.254,0.2626,0.2705,0.2783,0.2864,0.295,0.306,0.3215", \
"0.258,0.2754,0.291,0.307,0.3234,0.341,0.3605,0.3844,0.4205", \
"0.269,0.2935,0.317,0.3416,0.367,0.3945,0.4254,0.463,0.521", \
"0.284,0.3215,0.359,0.398,0.4385,0.483,0.532,0.594,0.686", \
"0.308,0.367,0.428,0.491,0.558,0.63,0.711,0.812,0.963", \
"0.345,0.442,0.542,0.646,0.756,0.875,1.009,1.174,1.423", \
"0.407,0.567,0.732,0.905,1.086,1.283,1.505,1.78,2.19", \
"0.2576,0.2637,0.2685,0.273,0.277,0.281,0.285,0.29,0.2965", \
"0.262,0.269,0.275,0.2803,0.2854,0.2904,0.296,0.302,0.311", \
"0.27,0.28,0.2884,0.2964,0.304,0.312,0.321,0.332,0.3474", \
"0.284,0.3014,0.317,0.333,0.3494,0.367,0.3865,0.4105,0.4465", \
"0.295,0.3196,0.3433,0.368,0.393,0.4205,0.4515,0.489,0.547", \
"0.31,0.3475,0.385,0.424,0.465,0.509,0.558,0.62,0.712", \
"0.334,0.393,0.454,0.517,0.584,0.656,0.737,0.838,0.989", \
"0.371,0.468,0.568,0.672,0.782,0.9,1.035,1.2,1.45", \
"0.433,0.593,0.758,0.93,1.112,1.31,1.53,1.805,2.217", \
"0.2953,0.3013,0.306,0.3105,0.3146,0.3185,0.323,0.3274,0.334", \
"0.2994,0.307,0.3126,0.318,0.323,0.328,0.3334,0.3396,0.3486", \
"0.3074,0.3175,0.326,0.334,0.342,0.35,0.359,0.3694,0.385", \
"0.3216,0.339,0.355,0.371,0.387,0.4045,0.424,0.448,0.484", \
"0.3325,0.357,0.381,0.405,0.431,0.458,0.489,0.527,0.584", \
"0.348,0.385,0.423,0.461,0.502,0.546,0.596,0.657,0.75", \
"0.3714,0.431,0.491,0.555,0.621,0.693,0.775,0.875,1.026", \
"0.409,0.506,0.606,0.71,0.82,0.938,1.073,1.238,1.487", \
"0.471,0.631,0.796,0.968,1.15,1.347,1.57,1.842,2.255", \
"0.348,0.354,0.359,0.3634,0.3675,0.3715,0.3756,0.38,0.387", \
"0.3524,0.3596,0.3655,0.371,0.376,0.381,0.386,0.3925,0.4016", \
"0.36,0.3704,0.379,0.387,0.395,0.403,0.412,0.422,0.438", \
"0.3745,0.392,0.408,0.424,0.44,0.457,0.477,0.501,0.537", \
"0.385,0.41,0.434,0.458,0.484,0.511,0.542,0.58,0.637", \
"0.401,0.438,0.475,0.514,0.555,0.599,0.649,0.71,0.803", \
"0.424,0.484,0.544,0.607,0.674,0.746,0.828,0.928,1.08", \
"0.462,0.559,0.659,0.763,0.872,0.991,1.125,1.29,1.54", \
"0.524,0.684,0.849,1.021,1.203,1.4,1.62,1.895,2.31", \
"0.421,0.427,0.432,0.437,0.441,0.445,0.449,0.4535,0.46", \
"0.4255,0.433,0.439,0.444,0.449,0.454,0.4595,0.466,0.475", \
"0.4335,0.444,0.452,0.46,0.468,0.476,0.485,0.496,0.511", \
"0.448,0.465,0.481,0.497,0.513,0.531,0.55,0.574,0.61", \
"0.4585,0.483,0.507,0.531,0.557,0.584,0.615,0.653,0.71", \
"0.474,0.511,0.549,0.587,0.628,0.672,0.722,0.783,0.876", \
"0.497,0.557,0.617,0.68,0.747,0.82,0.901,1.001,1.152", \
"0.535,0.632,0.732,0.836,0.946,1.064,1.199,1.364,1.613", \
"0.597,0.757,0.922,1.094,1.276,1.473,1.695,1.97,2.38", \
"0.521,0.527,0.532,0.537,0.541,0.545,0.549,0.554,0.561", \
"0.526,0.533,0.539,0.544,0.549,0.555,0.56,0.566,0.575", \
"0.533,0.544,0.552,0.56,0.568,0.576,0.585,0.596,0.611", \
"0.548,0.565,0.581,0.597,0.613,0.631,0.65,0.675,0.71", \
"0.559,0.584,0.607,0.632,0.657,0.685,0.716,0.754,0.81", \
"0.574,0.612,0.649,0.688,0.729,0.773,0.823,0.884,0.976", \
"0.598,0.657,0.718,0.781,0.848,0.92,1.001,1.102,1.253", \
"0.635,0.732,0.832,0.936,1.046,1.165,1.3,1.464,1.714", \
"0.697,0.857,1.023,1.195,1.376,1.573,1.795,2.07,2.48" \
      );
     }
    }
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.19,0.197,0.2125,0.2487,0.2836,0.3405,0.435,0.593,0.856", \
"0.2223,0.2293,0.245,0.2813,0.316,0.373,0.468,0.626,0.889", \
"0.248,0.255,0.2704,0.307,0.342,0.399,0.494,0.652,0.914", \
"0.2835,0.2906,0.306,0.343,0.3775,0.434,0.529,0.687,0.95", \
"0.331,0.338,0.354,0.3904,0.425,0.482,0.577,0.735,0.998", \
"0.393,0.4,0.415,0.452,0.487,0.544,0.639,0.796,1.06", \
"0.468,0.475,0.491,0.528,0.562,0.619,0.714,0.872,1.135" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.01997,0.0254,0.03996,0.0824,0.1274,0.2033,0.331,0.545,0.9", \
"0.02,0.02545,0.04,0.0825,0.1274,0.2032,0.331,0.545,0.901", \
"0.01997,0.0254,0.03995,0.0825,0.1274,0.2032,0.331,0.545,0.9", \
"0.02,0.02546,0.04,0.0824,0.1274,0.2033,0.331,0.545,0.901", \
"0.02,0.0255,0.04,0.0825,0.1275,0.2033,0.331,0.545,0.901", \
"0.02014,0.0255,0.0401,0.0825,0.1275,0.2033,0.331,0.545,0.901", \
"0.0204,0.02577,0.04025,0.0826,0.1274,0.2033,0.331,0.545,0.9" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1");
      values ( \
"0.1752,0.1796,0.1834,0.1868,0.19,0.193,0.1962,0.1996,0.204", \
"0.1785,0.184,0.1887,0.193,0.197,0.201,0.205,0.2094,0.2153", \
"0.1848,0.193,0.1998,0.206,0.2125,0.2188,0.2254,0.233,0.243", \
"0.196,0.21,0.223,0.236,0.2487,0.262,0.2763,0.2926,0.315", \
"0.205,0.225,0.2444,0.2637,0.2836,0.3044,0.327,0.3526,0.388", \
"0.2175,0.248,0.278,0.309,0.3405,0.374,0.41,0.451,0.508", \
"0.237,0.285,0.3336,0.3836,0.435,0.49,0.548,0.616,0.71", \
"0.2674,0.346,0.426,0.508,0.593,0.683,0.779,0.89,1.045", \
"0.3176,0.447,0.579,0.715,0.856,1.004,1.164,1.348,1.603", \
"0.2074,0.212,0.2157,0.219,0.2223,0.2254,0.2285,0.232,0.2363", \
"0.211,0.2163,0.221,0.2253,0.2293,0.2333,0.2373,0.242,0.2476", \
"0.217,0.2252,0.232,0.2386,0.245,0.251,0.258,0.265,0.275", \
"0.2285,0.243,0.256,0.2685,0.2813,0.2946,0.309,0.325,0.3476", \
"0.2374,0.2577,0.277,0.2963,0.316,0.337,0.3594,0.385,0.421", \
"0.25,0.2805,0.3106,0.341,0.373,0.406,0.442,0.484,0.541", \
"0.2694,0.3175,0.366,0.416,0.468,0.522,0.581,0.649,0.742", \
"0.3,0.3784,0.458,0.541,0.626,0.715,0.812,0.923,1.077", \
"0.35,0.48,0.612,0.748,0.889,1.037,1.196,1.38,1.636", \
"0.233,0.2374,0.241,0.2446,0.248,0.251,0.254,0.2574,0.262", \
"0.2363,0.242,0.2465,0.251,0.255,0.259,0.263,0.267,0.273", \
"0.243,0.2507,0.2576,0.264,0.2704,0.2767,0.283,0.2906,0.3005", \
"0.254,0.2685,0.2814,0.294,0.307,0.32,0.3345,0.351,0.373", \
"0.263,0.2833,0.3026,0.322,0.342,0.3626,0.385,0.411,0.446", \
"0.276,0.306,0.336,0.367,0.399,0.432,0.468,0.509,0.566", \
"0.295,0.343,0.392,0.442,0.494,0.548,0.607,0.674,0.768", \
"0.326,0.404,0.484,0.566,0.652,0.741,0.837,0.949,1.103", \
"0.376,0.505,0.638,0.774,0.914,1.062,1.222,1.406,1.66", \
"0.2687,0.273,0.277,0.2804,0.2835,0.2867,0.29,0.293,0.2975", \
"0.272,0.2776,0.2823,0.2865,0.2906,0.2945,0.2986,0.303,0.309", \
"0.2785,0.2865,0.2934,0.3,0.306,0.3125,0.319,0.3265,0.3364", \
"0.29,0.304,0.317,0.33,0.343,0.356,0.37,0.3866,0.409", \
"0.299,0.319,0.338,0.358,0.3775,0.398,0.421,0.4465,0.482", \
"0.3114,0.342,0.372,0.403,0.434,0.468,0.504,0.545,0.602", \
"0.331,0.379,0.4275,0.478,0.529,0.584,0.642,0.71,0.803", \
"0.3614,0.44,0.52,0.602,0.687,0.777,0.873,0.985,1.139", \
"0.412,0.541,0.673,0.81,0.95,1.098,1.258,1.442,1.697", \
"0.3164,0.321,0.3247,0.328,0.331,0.3344,0.3375,0.341,0.345", \
"0.32,0.325,0.33,0.334,0.338,0.342,0.346,0.351,0.357", \
"0.326,0.334,0.341,0.3476,0.354,0.36,0.367,0.374,0.384", \
"0.3376,0.352,0.365,0.3776,0.3904,0.404,0.418,0.434,0.457", \
"0.3465,0.367,0.386,0.4054,0.425,0.446,0.468,0.494,0.53", \
"0.359,0.39,0.42,0.45,0.482,0.516,0.551,0.593,0.65", \
"0.3785,0.4266,0.475,0.525,0.577,0.631,0.69,0.758,0.851", \
"0.409,0.488,0.568,0.65,0.735,0.824,0.921,1.032,1.186", \
"0.46,0.589,0.721,0.857,0.998,1.146,1.306,1.49,1.745", \
"0.378,0.382,0.386,0.3895,0.393,0.396,0.399,0.4024,0.407", \
"0.381,0.387,0.3914,0.396,0.4,0.404,0.408,0.412,0.418", \
"0.3875,0.396,0.4026,0.409,0.415,0.422,0.428,0.436,0.446", \
"0.399,0.413,0.426,0.439,0.452,0.465,0.4795,0.496,0.518", \
"0.408,0.428,0.4475,0.467,0.487,0.508,0.53,0.556,0.591", \
"0.421,0.451,0.481,0.512,0.544,0.577,0.613,0.654,0.712", \
"0.44,0.488,0.537,0.587,0.639,0.693,0.752,0.82,0.913", \
"0.471,0.549,0.629,0.711,0.796,0.886,0.982,1.094,1.248", \
"0.521,0.65,0.783,0.919,1.06,1.207,1.367,1.55,1.806", \
"0.453,0.458,0.4615,0.465,0.468,0.471,0.475,0.478,0.482", \
"0.456,0.462,0.467,0.471,0.475,0.479,0.483,0.488,0.494", \
"0.463,0.471,0.478,0.485,0.491,0.497,0.504,0.511,0.521", \
"0.4745,0.489,0.502,0.515,0.528,0.541,0.555,0.571,0.594", \
"0.483,0.504,0.523,0.543,0.562,0.583,0.606,0.631,0.667", \
"0.496,0.527,0.557,0.588,0.619,0.653,0.689,0.73,0.787", \
"0.516,0.564,0.612,0.662,0.714,0.769,0.827,0.895,0.988", \
"0.546,0.625,0.705,0.787,0.872,0.962,1.058,1.17,1.324", \
"0.597,0.726,0.858,0.994,1.135,1.283,1.443,1.627,1.882" \
      );
     }
    }
   }
  }
  pin (D) {
   direction : "input";
   capacitance : 0.002425;
   rise_capacitance : 0.002455;
   fall_capacitance : 0.002395;
   rise_capacitance_range (0.002455, 0.00334);
   fall_capacitance_range (0.002395, 0.00334);
  }
  pin (GATE_N) {
   direction : "input";
   clock : true;
   capacitance : 0.00274;
   rise_capacitance : 0.002714;
   fall_capacitance : 0.00277;
   rise_capacitance_range (0.002714, 0.003826);
   fall_capacitance_range (0.00277, 0.00383);
  }
  pin (RESET_B) {
   direction : "input";
   capacitance : 0.003105;
   rise_capacitance : 0.00303;
   fall_capacitance : 0.00318;
   rise_capacitance_range (0.00303, 0.003173);
   fall_capacitance_range (0.00318, 0.00318);
  }
 }
}

library (etwave_typ_1p20V_25C__sg13g2_dfrbp_1) {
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
 cell (sg13g2_dfrbp_1) {
  area : 52.6176;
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
"0.206,0.213,0.2293,0.272,0.315,0.3865,0.505,0.704,1.034", \
"0.2395,0.2467,0.263,0.306,0.349,0.4205,0.54,0.738,1.068", \
"0.2686,0.276,0.292,0.335,0.3785,0.45,0.569,0.767,1.097", \
"0.3136,0.321,0.337,0.38,0.4236,0.495,0.614,0.812,1.142", \
"0.3786,0.386,0.402,0.445,0.488,0.56,0.679,0.877,1.207", \
"0.47,0.477,0.494,0.537,0.58,0.651,0.77,0.969,1.3", \
"0.597,0.604,0.62,0.663,0.707,0.778,0.897,1.095,1.426" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.02267,0.0285,0.0466,0.1053,0.1672,0.27,0.442,0.73,1.21", \
"0.0227,0.0285,0.0466,0.1053,0.167,0.27,0.442,0.73,1.21", \
"0.0227,0.0285,0.0467,0.1054,0.1672,0.27,0.442,0.73,1.21", \
"0.0227,0.0285,0.0467,0.1054,0.1672,0.27,0.442,0.73,1.21", \
"0.02274,0.0285,0.0468,0.1054,0.1672,0.27,0.442,0.73,1.21", \
"0.02294,0.02867,0.0468,0.1054,0.1672,0.27,0.442,0.73,1.21", \
"0.0239,0.02945,0.0473,0.1055,0.1673,0.27,0.442,0.73,1.21" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9");
      values ( \
"0.189,0.1943,0.1986,0.2024,0.206,0.2093,0.213,0.217,0.223", \
"0.1926,0.199,0.204,0.2087,0.213,0.2174,0.222,0.2275,0.2356", \
"0.1994,0.208,0.2154,0.2224,0.2293,0.2367,0.245,0.255,0.27", \
"0.211,0.2265,0.241,0.256,0.272,0.289,0.308,0.332,0.367", \
"0.2206,0.2434,0.2664,0.29,0.315,0.3424,0.373,0.411,0.467", \
"0.2347,0.2706,0.3076,0.346,0.3865,0.43,0.48,0.541,0.632", \
"0.257,0.316,0.376,0.439,0.505,0.577,0.658,0.758,0.909", \
"0.2945,0.391,0.491,0.594,0.704,0.822,0.956,1.12,1.37", \
"0.356,0.516,0.681,0.853,1.034,1.23,1.452,1.725,2.138", \
"0.2225,0.228,0.2323,0.236,0.2395,0.243,0.2465,0.2506,0.2566", \
"0.2263,0.2327,0.238,0.2424,0.2467,0.251,0.2556,0.261,0.2693", \
"0.233,0.242,0.249,0.256,0.263,0.2704,0.2785,0.2886,0.3036", \
"0.245,0.2605,0.275,0.29,0.306,0.323,0.342,0.366,0.401", \
"0.2546,0.2774,0.3003,0.324,0.349,0.376,0.407,0.4445,0.501", \
"0.2686,0.3046,0.3416,0.38,0.4205,0.464,0.514,0.575,0.666", \
"0.291,0.35,0.41,0.473,0.54,0.611,0.692,0.792,0.943", \
"0.3284,0.425,0.525,0.628,0.738,0.856,0.99,1.155,1.404", \
"0.39,0.55,0.715,0.887,1.068,1.264,1.486,1.76,2.17", \
"0.2516,0.257,0.2614,0.265,0.2686,0.272,0.2756,0.28,0.286", \
"0.2554,0.262,0.267,0.2715,0.276,0.28,0.285,0.2903,0.2983", \
"0.2623,0.271,0.2783,0.285,0.292,0.2995,0.308,0.318,0.3326", \
"0.2744,0.29,0.3044,0.3194,0.335,0.352,0.3715,0.395,0.4305", \
"0.284,0.3066,0.3296,0.3534,0.3785,0.406,0.436,0.474,0.53", \
"0.298,0.334,0.371,0.409,0.45,0.494,0.543,0.604,0.696", \
"0.3205,0.379,0.44,0.502,0.569,0.64,0.722,0.822,0.972", \
"0.358,0.454,0.554,0.657,0.767,0.885,1.02,1.184,1.433", \
"0.4195,0.579,0.744,0.916,1.097,1.293,1.515,1.79,2.2", \
"0.2965,0.302,0.3063,0.31,0.3136,0.317,0.3206,0.325,0.331", \
"0.3003,0.307,0.312,0.3165,0.321,0.325,0.33,0.335,0.3434", \
"0.307,0.316,0.323,0.33,0.337,0.3445,0.353,0.363,0.3776", \
"0.3195,0.335,0.3494,0.3645,0.38,0.397,0.4165,0.44,0.476", \
"0.329,0.352,0.3746,0.3985,0.4236,0.451,0.481,0.519,0.576", \
"0.343,0.379,0.416,0.454,0.495,0.539,0.588,0.649,0.74", \
"0.3655,0.424,0.485,0.547,0.614,0.686,0.767,0.867,1.017", \
"0.403,0.499,0.599,0.702,0.812,0.93,1.064,1.23,1.478", \
"0.4645,0.624,0.789,0.96,1.142,1.338,1.56,1.834,2.246", \
"0.3615,0.367,0.371,0.375,0.3786,0.382,0.3856,0.39,0.396", \
"0.365,0.372,0.377,0.3814,0.386,0.39,0.395,0.4,0.408", \
"0.372,0.381,0.388,0.395,0.402,0.4095,0.418,0.428,0.443", \
"0.384,0.4,0.414,0.429,0.445,0.462,0.481,0.505,0.54", \
"0.394,0.4165,0.4395,0.463,0.488,0.516,0.546,0.584,0.64", \
"0.408,0.444,0.481,0.519,0.56,0.603,0.653,0.714,0.806", \
"0.43,0.489,0.55,0.612,0.679,0.75,0.832,0.931,1.082", \
"0.468,0.564,0.664,0.767,0.877,0.995,1.13,1.294,1.543", \
"0.529,0.689,0.854,1.026,1.207,1.403,1.625,1.9,2.31", \
"0.453,0.4585,0.463,0.467,0.47,0.474,0.477,0.481,0.487", \
"0.457,0.463,0.4685,0.473,0.477,0.482,0.486,0.492,0.5", \
"0.464,0.473,0.48,0.487,0.494,0.501,0.509,0.519,0.534", \
"0.476,0.491,0.506,0.521,0.537,0.554,0.573,0.597,0.632", \
"0.485,0.508,0.531,0.555,0.58,0.607,0.638,0.675,0.732", \
"0.499,0.535,0.572,0.611,0.651,0.695,0.745,0.805,0.897", \
"0.522,0.581,0.641,0.704,0.77,0.842,0.923,1.023,1.174", \
"0.559,0.656,0.755,0.859,0.969,1.087,1.22,1.386,1.635", \
"0.621,0.78,0.946,1.117,1.3,1.495,1.717,1.99,2.402", \
"0.578,0.584,0.589,0.593,0.597,0.6,0.604,0.608,0.614", \
"0.582,0.589,0.595,0.6,0.604,0.609,0.613,0.619,0.627", \
"0.59,0.599,0.607,0.614,0.62,0.628,0.636,0.646,0.661", \
"0.602,0.618,0.633,0.648,0.663,0.68,0.7,0.723,0.759", \
"0.612,0.635,0.658,0.682,0.707,0.734,0.764,0.802,0.859", \
"0.626,0.662,0.699,0.737,0.778,0.822,0.871,0.932,1.024", \
"0.649,0.707,0.768,0.83,0.897,0.969,1.05,1.15,1.3", \
"0.686,0.783,0.882,0.986,1.095,1.214,1.347,1.512,1.76", \
"0.748,0.907,1.072,1.244,1.426,1.622,1.843,2.117,2.53" \
      );
     }
    }
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.1977,0.204,0.2183,0.2533,0.288,0.345,0.4395,0.597,0.86", \
"0.2318,0.238,0.2525,0.288,0.3224,0.379,0.474,0.632,0.894", \
"0.2613,0.2677,0.282,0.3175,0.352,0.409,0.504,0.661,0.924", \
"0.3056,0.312,0.3264,0.362,0.396,0.453,0.548,0.706,0.969", \
"0.368,0.374,0.3885,0.424,0.458,0.515,0.61,0.768,1.03", \
"0.451,0.457,0.472,0.507,0.542,0.598,0.693,0.85,1.114", \
"0.559,0.565,0.58,0.615,0.65,0.706,0.801,0.959,1.222" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.0184,0.02345,0.0377,0.0808,0.1262,0.2023,0.33,0.544,0.9", \
"0.01843,0.02343,0.0377,0.0807,0.1262,0.2023,0.33,0.544,0.9", \
"0.0184,0.0234,0.0376,0.0807,0.1261,0.2023,0.33,0.544,0.9", \
"0.0184,0.0234,0.0376,0.0806,0.1261,0.2023,0.33,0.544,0.9", \
"0.0184,0.02345,0.03764,0.0807,0.126,0.2023,0.33,0.544,0.9", \
"0.01838,0.0234,0.03765,0.0807,0.126,0.2023,0.33,0.544,0.9", \
"0.01833,0.0234,0.03766,0.0806,0.126,0.2023,0.33,0.544,0.9" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1");
      values ( \
"0.184,0.188,0.1917,0.1948,0.1977,0.2006,0.2035,0.2066,0.2107", \
"0.187,0.192,0.1965,0.2004,0.204,0.2077,0.2115,0.2156,0.221", \
"0.193,0.2,0.2065,0.2125,0.2183,0.2243,0.2306,0.238,0.2475", \
"0.203,0.216,0.2285,0.241,0.2533,0.2665,0.2806,0.297,0.319", \
"0.211,0.2303,0.249,0.268,0.288,0.3086,0.331,0.3565,0.392", \
"0.223,0.2526,0.2825,0.313,0.345,0.378,0.414,0.455,0.512", \
"0.2416,0.2894,0.338,0.388,0.4395,0.494,0.552,0.62,0.713", \
"0.272,0.35,0.43,0.512,0.597,0.686,0.783,0.894,1.048", \
"0.322,0.451,0.584,0.72,0.86,1.008,1.167,1.35,1.606", \
"0.218,0.2222,0.2257,0.229,0.2318,0.2346,0.2375,0.2407,0.2447", \
"0.2212,0.2263,0.2305,0.2344,0.238,0.242,0.2456,0.2497,0.255", \
"0.227,0.2343,0.2406,0.2466,0.2525,0.2585,0.265,0.272,0.2817", \
"0.237,0.2506,0.263,0.275,0.288,0.301,0.315,0.331,0.3536", \
"0.2454,0.2647,0.2835,0.3027,0.3224,0.343,0.365,0.391,0.426", \
"0.2573,0.287,0.317,0.3475,0.379,0.412,0.448,0.489,0.546", \
"0.276,0.324,0.372,0.422,0.474,0.528,0.587,0.654,0.747", \
"0.3064,0.385,0.4645,0.547,0.632,0.721,0.817,0.928,1.082", \
"0.3566,0.486,0.618,0.754,0.894,1.042,1.202,1.386,1.64", \
"0.2477,0.252,0.2553,0.2584,0.2613,0.264,0.267,0.27,0.2744", \
"0.251,0.256,0.26,0.264,0.2677,0.2714,0.275,0.279,0.285", \
"0.2565,0.264,0.27,0.276,0.282,0.288,0.2944,0.3015,0.311", \
"0.267,0.28,0.2926,0.305,0.3175,0.3306,0.345,0.361,0.383", \
"0.275,0.2944,0.313,0.3323,0.352,0.373,0.395,0.4205,0.456", \
"0.287,0.317,0.3466,0.377,0.409,0.442,0.478,0.519,0.576", \
"0.306,0.3535,0.402,0.452,0.504,0.558,0.616,0.684,0.777", \
"0.336,0.414,0.494,0.576,0.661,0.75,0.847,0.958,1.112", \
"0.386,0.516,0.648,0.784,0.924,1.072,1.231,1.415,1.67", \
"0.292,0.296,0.2996,0.3027,0.3056,0.3085,0.3113,0.3145,0.3186", \
"0.295,0.3,0.3044,0.308,0.312,0.3156,0.3194,0.3235,0.329", \
"0.301,0.308,0.3145,0.3205,0.3264,0.3324,0.339,0.346,0.3555", \
"0.311,0.3245,0.337,0.349,0.362,0.375,0.389,0.405,0.428", \
"0.3195,0.339,0.3575,0.377,0.396,0.417,0.439,0.465,0.5", \
"0.3313,0.361,0.391,0.4215,0.453,0.486,0.522,0.563,0.62", \
"0.35,0.398,0.446,0.496,0.548,0.602,0.66,0.728,0.821", \
"0.3804,0.459,0.539,0.621,0.706,0.795,0.891,1.003,1.156", \
"0.431,0.56,0.692,0.828,0.969,1.116,1.276,1.46,1.715", \
"0.354,0.358,0.3616,0.365,0.368,0.3705,0.3734,0.3766,0.381", \
"0.357,0.362,0.3665,0.37,0.374,0.378,0.3815,0.386,0.391", \
"0.363,0.37,0.3766,0.3826,0.3885,0.3944,0.401,0.408,0.418", \
"0.373,0.3866,0.399,0.411,0.424,0.437,0.451,0.467,0.489", \
"0.3815,0.401,0.4196,0.439,0.458,0.479,0.501,0.527,0.562", \
"0.393,0.423,0.453,0.484,0.515,0.548,0.584,0.625,0.682", \
"0.412,0.46,0.508,0.558,0.61,0.664,0.723,0.79,0.883", \
"0.442,0.521,0.6,0.683,0.768,0.857,0.953,1.065,1.218", \
"0.493,0.622,0.754,0.89,1.03,1.178,1.338,1.522,1.777", \
"0.437,0.441,0.445,0.448,0.451,0.454,0.457,0.46,0.464", \
"0.44,0.445,0.45,0.454,0.457,0.461,0.465,0.469,0.474", \
"0.446,0.453,0.46,0.466,0.472,0.478,0.484,0.491,0.501", \
"0.4565,0.47,0.482,0.494,0.507,0.52,0.534,0.55,0.573", \
"0.465,0.484,0.503,0.522,0.542,0.562,0.584,0.61,0.645", \
"0.4765,0.506,0.536,0.567,0.598,0.631,0.667,0.708,0.765", \
"0.495,0.543,0.592,0.641,0.693,0.747,0.806,0.873,0.967", \
"0.526,0.604,0.684,0.766,0.85,0.94,1.036,1.148,1.302", \
"0.576,0.705,0.837,0.973,1.114,1.261,1.42,1.605,1.86", \
"0.545,0.55,0.553,0.556,0.559,0.562,0.565,0.568,0.572", \
"0.549,0.554,0.558,0.562,0.565,0.569,0.573,0.577,0.582", \
"0.554,0.562,0.568,0.574,0.58,0.586,0.592,0.599,0.609", \
"0.565,0.578,0.59,0.603,0.615,0.628,0.642,0.658,0.681", \
"0.573,0.592,0.611,0.63,0.65,0.67,0.693,0.718,0.754", \
"0.585,0.614,0.644,0.675,0.706,0.74,0.775,0.817,0.874", \
"0.603,0.651,0.7,0.75,0.801,0.855,0.914,0.981,1.075", \
"0.634,0.712,0.792,0.874,0.959,1.048,1.145,1.256,1.41", \
"0.684,0.813,0.945,1.081,1.222,1.37,1.53,1.713,1.968" \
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
"0.275,0.2817,0.2964,0.3316,0.366,0.423,0.518,0.676,0.939", \
"0.309,0.3155,0.3304,0.366,0.401,0.458,0.552,0.71,0.973", \
"0.34,0.3465,0.361,0.397,0.432,0.4885,0.583,0.741,1.004", \
"0.387,0.394,0.409,0.444,0.479,0.536,0.631,0.788,1.051", \
"0.455,0.462,0.476,0.512,0.547,0.604,0.698,0.856,1.12", \
"0.549,0.556,0.571,0.606,0.641,0.698,0.793,0.95,1.213", \
"0.681,0.688,0.702,0.738,0.773,0.83,0.924,1.082,1.345" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.02082,0.02564,0.03926,0.0816,0.1268,0.2026,0.33,0.544,0.9", \
"0.02082,0.0256,0.0393,0.0816,0.1268,0.2026,0.3304,0.544,0.9", \
"0.02082,0.0256,0.0393,0.0815,0.1267,0.2026,0.3304,0.544,0.9", \
"0.02085,0.0256,0.0393,0.0816,0.1268,0.2026,0.3304,0.544,0.9", \
"0.02085,0.02564,0.0393,0.0816,0.1267,0.2026,0.3304,0.544,0.9", \
"0.0209,0.0257,0.0393,0.0816,0.1268,0.2026,0.3304,0.544,0.9", \
"0.02104,0.0258,0.0394,0.0817,0.1268,0.2026,0.3304,0.544,0.9" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1");
      values ( \
"0.259,0.264,0.268,0.2716,0.275,0.278,0.2813,0.285,0.289", \
"0.2623,0.2684,0.2733,0.2776,0.2817,0.2856,0.2896,0.294,0.3", \
"0.2687,0.277,0.284,0.29,0.2964,0.3025,0.309,0.316,0.326", \
"0.2797,0.294,0.3064,0.319,0.3316,0.345,0.359,0.375,0.3975", \
"0.2883,0.308,0.327,0.3465,0.366,0.387,0.409,0.435,0.47", \
"0.301,0.331,0.361,0.3915,0.423,0.456,0.492,0.533,0.59", \
"0.3197,0.368,0.416,0.466,0.518,0.572,0.63,0.698,0.791", \
"0.35,0.429,0.509,0.591,0.676,0.765,0.861,0.972,1.126", \
"0.4005,0.53,0.662,0.798,0.939,1.086,1.246,1.43,1.685", \
"0.2926,0.298,0.302,0.3055,0.309,0.312,0.315,0.3186,0.323", \
"0.296,0.302,0.307,0.3115,0.3155,0.3195,0.3235,0.328,0.3336", \
"0.3027,0.311,0.318,0.324,0.3304,0.3365,0.343,0.35,0.36", \
"0.314,0.328,0.341,0.353,0.366,0.379,0.3934,0.41,0.432", \
"0.323,0.3426,0.362,0.381,0.401,0.4215,0.444,0.469,0.505", \
"0.335,0.365,0.395,0.426,0.458,0.491,0.527,0.568,0.625", \
"0.354,0.402,0.451,0.501,0.552,0.607,0.665,0.732,0.826", \
"0.385,0.463,0.543,0.625,0.71,0.8,0.896,1.007,1.16", \
"0.435,0.564,0.696,0.832,0.973,1.12,1.28,1.464,1.72", \
"0.3236,0.329,0.333,0.3364,0.34,0.343,0.346,0.3496,0.354", \
"0.327,0.333,0.338,0.3425,0.3465,0.3505,0.3545,0.359,0.3645", \
"0.334,0.342,0.349,0.355,0.361,0.3675,0.374,0.381,0.391", \
"0.345,0.359,0.372,0.384,0.397,0.41,0.424,0.4406,0.463", \
"0.354,0.3736,0.393,0.412,0.432,0.452,0.475,0.5,0.536", \
"0.366,0.396,0.426,0.457,0.4885,0.522,0.557,0.599,0.656", \
"0.385,0.433,0.482,0.532,0.583,0.637,0.696,0.763,0.857", \
"0.4156,0.494,0.574,0.656,0.741,0.83,0.927,1.038,1.192", \
"0.466,0.595,0.727,0.863,1.004,1.152,1.31,1.495,1.75", \
"0.371,0.376,0.38,0.384,0.387,0.39,0.3935,0.397,0.401", \
"0.3745,0.3806,0.3855,0.39,0.394,0.398,0.402,0.406,0.412", \
"0.381,0.389,0.396,0.4026,0.409,0.415,0.421,0.429,0.4385", \
"0.392,0.4065,0.419,0.432,0.444,0.458,0.472,0.488,0.51", \
"0.401,0.421,0.44,0.459,0.479,0.5,0.522,0.548,0.583", \
"0.4135,0.4435,0.474,0.504,0.536,0.569,0.605,0.646,0.703", \
"0.432,0.48,0.529,0.579,0.631,0.685,0.743,0.811,0.904", \
"0.463,0.541,0.621,0.703,0.788,0.878,0.974,1.085,1.24", \
"0.513,0.643,0.775,0.91,1.051,1.2,1.359,1.543,1.797", \
"0.439,0.444,0.448,0.4515,0.455,0.458,0.461,0.465,0.469", \
"0.442,0.448,0.453,0.4575,0.462,0.4655,0.4695,0.474,0.48", \
"0.449,0.457,0.464,0.47,0.476,0.483,0.489,0.496,0.506", \
"0.46,0.474,0.487,0.499,0.512,0.525,0.539,0.556,0.578", \
"0.469,0.489,0.508,0.527,0.547,0.567,0.59,0.615,0.651", \
"0.481,0.511,0.541,0.572,0.604,0.637,0.673,0.714,0.77", \
"0.5,0.548,0.597,0.647,0.698,0.752,0.811,0.878,0.972", \
"0.531,0.609,0.689,0.771,0.856,0.945,1.042,1.153,1.307", \
"0.581,0.71,0.842,0.978,1.12,1.267,1.426,1.61,1.865", \
"0.533,0.538,0.542,0.546,0.549,0.552,0.556,0.559,0.563", \
"0.537,0.543,0.548,0.552,0.556,0.56,0.564,0.568,0.574", \
"0.543,0.551,0.558,0.565,0.571,0.577,0.583,0.591,0.6", \
"0.554,0.569,0.581,0.594,0.606,0.62,0.634,0.65,0.673", \
"0.563,0.583,0.602,0.621,0.641,0.662,0.684,0.71,0.745", \
"0.575,0.606,0.636,0.666,0.698,0.731,0.767,0.808,0.865", \
"0.594,0.643,0.691,0.741,0.793,0.847,0.905,0.973,1.066", \
"0.625,0.703,0.783,0.865,0.95,1.04,1.136,1.247,1.4", \
"0.675,0.805,0.937,1.073,1.213,1.36,1.52,1.705,1.96", \
"0.664,0.67,0.674,0.678,0.681,0.684,0.687,0.691,0.695", \
"0.668,0.674,0.679,0.684,0.688,0.692,0.696,0.7,0.706", \
"0.675,0.683,0.69,0.696,0.702,0.709,0.715,0.722,0.732", \
"0.686,0.7,0.713,0.725,0.738,0.751,0.765,0.782,0.804", \
"0.695,0.715,0.734,0.753,0.773,0.794,0.816,0.841,0.877", \
"0.707,0.737,0.767,0.798,0.83,0.863,0.899,0.94,0.997", \
"0.726,0.774,0.823,0.873,0.924,0.979,1.037,1.105,1.198", \
"0.757,0.835,0.915,0.997,1.082,1.171,1.268,1.38,1.533", \
"0.807,0.936,1.069,1.204,1.345,1.493,1.652,1.836,2.09" \
      );
     }
    }
   }
  }
  pin (Q_N) {
   direction : "output";
   function : "IQN";
   timing () {
    related_pin : "CLK";
    timing_sense : non_unate;
    timing_type : rising_edge;
    cell_rise (etwave_delay_7x9) {
     values ( \
"0.1536,0.164,0.187,0.238,0.2836,0.356,0.475,0.673,1.004", \
"0.1877,0.198,0.221,0.2724,0.318,0.39,0.509,0.708,1.038", \
"0.2173,0.2275,0.251,0.302,0.348,0.42,0.539,0.737,1.068", \
"0.2615,0.272,0.295,0.346,0.392,0.464,0.583,0.782,1.112", \
"0.3237,0.334,0.357,0.408,0.454,0.526,0.645,0.844,1.174", \
"0.407,0.417,0.44,0.491,0.537,0.609,0.728,0.927,1.257", \
"0.515,0.525,0.548,0.599,0.645,0.717,0.836,1.035,1.365" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.02983,0.0388,0.0608,0.1172,0.175,0.2743,0.445,0.732,1.211", \
"0.0298,0.03874,0.0607,0.1173,0.175,0.2743,0.445,0.732,1.211", \
"0.0298,0.0387,0.0608,0.1172,0.175,0.2743,0.445,0.732,1.21", \
"0.0298,0.0387,0.0608,0.1172,0.175,0.274,0.445,0.732,1.211", \
"0.02973,0.03865,0.0607,0.1172,0.175,0.2743,0.445,0.732,1.211", \
"0.0296,0.0385,0.0606,0.1171,0.175,0.2743,0.445,0.732,1.211", \
"0.0296,0.0383,0.0603,0.1169,0.175,0.274,0.445,0.732,1.211" \
     );
    }
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.1546,0.167,0.194,0.2484,0.291,0.353,0.45,0.608,0.871", \
"0.1882,0.2006,0.2277,0.2824,0.325,0.387,0.484,0.642,0.905", \
"0.2174,0.2297,0.257,0.3117,0.3544,0.416,0.513,0.671,0.934", \
"0.2624,0.2747,0.302,0.3566,0.399,0.461,0.558,0.716,0.98", \
"0.327,0.3396,0.3666,0.421,0.464,0.526,0.623,0.781,1.044", \
"0.418,0.431,0.458,0.513,0.556,0.617,0.714,0.873,1.136", \
"0.541,0.555,0.584,0.64,0.683,0.745,0.842,1,1.263" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.03625,0.0458,0.0673,0.1123,0.1524,0.22,0.34,0.549,0.904", \
"0.0363,0.0458,0.0673,0.1124,0.1524,0.22,0.34,0.549,0.904", \
"0.03624,0.0458,0.0673,0.1124,0.1524,0.22,0.34,0.549,0.904", \
"0.03635,0.0459,0.0674,0.1125,0.1524,0.22,0.34,0.549,0.904", \
"0.0368,0.0463,0.0677,0.1126,0.1524,0.22,0.34,0.549,0.904", \
"0.03894,0.0481,0.0689,0.1132,0.1527,0.22,0.34,0.549,0.904", \
"0.0453,0.0541,0.0735,0.1156,0.1542,0.221,0.3407,0.55,0.904" \
     );
    }
   }
   timing () {
    related_pin : "RESET_B";
    timing_sense : negative_unate;
    timing_type : preset;
    cell_rise (etwave_delay_7x9) {
     values ( \
"0.2227,0.2358,0.2636,0.32,0.368,0.441,0.56,0.759,1.09", \
"0.2566,0.2696,0.2976,0.3546,0.402,0.475,0.595,0.793,1.124", \
"0.2876,0.3006,0.3286,0.3855,0.433,0.506,0.626,0.824,1.155", \
"0.335,0.348,0.376,0.433,0.48,0.553,0.673,0.872,1.202", \
"0.4025,0.416,0.4436,0.5,0.548,0.621,0.74,0.939,1.27", \
"0.497,0.51,0.538,0.595,0.642,0.715,0.835,1.033,1.364", \
"0.628,0.641,0.67,0.727,0.774,0.847,0.967,1.165,1.496" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.041,0.0508,0.0731,0.1275,0.183,0.2796,0.448,0.735,1.214", \
"0.041,0.0508,0.0732,0.1275,0.183,0.2796,0.448,0.735,1.214", \
"0.041,0.0508,0.073,0.1273,0.183,0.2796,0.448,0.735,1.214", \
"0.041,0.0509,0.0732,0.1275,0.183,0.2796,0.448,0.735,1.214", \
"0.0412,0.0511,0.0733,0.1274,0.183,0.2795,0.448,0.735,1.214", \
"0.0419,0.0517,0.0738,0.1277,0.1832,0.2794,0.448,0.734,1.214", \
"0.0434,0.0531,0.0748,0.1284,0.1835,0.28,0.448,0.734,1.213" \
     );
    }
   }
  }
  pin (CLK) {
   direction : "input";
   clock : true;
   capacitance : 0.003114;
   rise_capacitance : 0.003154;
   fall_capacitance : 0.003074;
   rise_capacitance_range (0.003154, 0.00439);
   fall_capacitance_range (0.003074, 0.0044);
  }
  pin (D) {
   direction : "input";
   nextstate_type : "data";
   capacitance : 0.001762;
   rise_capacitance : 0.001733;
   fall_capacitance : 0.00179;
   rise_capacitance_range (0.001733, 0.002533);
   fall_capacitance_range (0.00179, 0.002534);
  }
  pin (RESET_B) {
   direction : "input";
   capacitance : 0.0067;
   rise_capacitance : 0.00649;
   fall_capacitance : 0.00692;
   rise_capacitance_range (0.00649, 0.00684);
   fall_capacitance_range (0.00684, 0.00692);
  }
 }
}

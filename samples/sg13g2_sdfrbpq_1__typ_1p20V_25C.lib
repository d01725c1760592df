library (etwave_typ_1p20V_25C__sg13g2_sdfrbpq_1) {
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
 cell (sg13g2_sdfrbpq_1) {
  area : 63.504;
  ff (IQ, IQN) {
   clear : "!RESET_B";
   clocked_on : "CLK";
   next_state : "(SCE*SCD)+(!SCE*D)";
  }
  test_cell () {
   pin (Q) {
    direction : output;
    function : "IQ";
    signal_type : test_scan_out;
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
   ff (IQ, IQN) {
    clear : "!RESET_B";
    clocked_on : "CLK";
    next_state : "D";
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
"0.2013,0.2115,0.2325,0.2795,0.324,0.395,0.515,0.713,1.043", \
"0.2348,0.245,0.266,0.313,0.3575,0.429,0.548,0.747,1.077", \
"0.264,0.274,0.295,0.3425,0.387,0.458,0.578,0.776,1.106", \
"0.308,0.318,0.339,0.3865,0.431,0.502,0.622,0.82,1.15", \
"0.37,0.38,0.401,0.448,0.493,0.564,0.684,0.882,1.212", \
"0.453,0.463,0.484,0.532,0.576,0.647,0.767,0.965,1.295", \
"0.562,0.572,0.593,0.641,0.685,0.757,0.876,1.074,1.405" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.0316,0.0387,0.0573,0.1128,0.1727,0.274,0.446,0.734,1.213", \
"0.0316,0.0387,0.0573,0.1128,0.1726,0.274,0.446,0.734,1.213", \
"0.0316,0.0387,0.0573,0.1129,0.1727,0.274,0.446,0.734,1.213", \
"0.03166,0.0387,0.0573,0.113,0.1727,0.274,0.446,0.734,1.213", \
"0.0318,0.0389,0.0574,0.113,0.1727,0.274,0.446,0.734,1.213", \
"0.0322,0.0392,0.0576,0.113,0.1728,0.274,0.446,0.734,1.213", \
"0.0325,0.0396,0.058,0.1134,0.173,0.274,0.446,0.734,1.213" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9");
      values ( \
"0.1774,0.185,0.191,0.1963,0.2013,0.206,0.211,0.2165,0.224", \
"0.1824,0.1916,0.199,0.2054,0.2115,0.2173,0.2234,0.2303,0.24", \
"0.1923,0.2046,0.2147,0.224,0.2325,0.2413,0.251,0.262,0.278", \
"0.209,0.2287,0.246,0.2626,0.2795,0.2974,0.3173,0.3415,0.378", \
"0.2214,0.248,0.273,0.298,0.324,0.3515,0.383,0.421,0.478", \
"0.238,0.277,0.315,0.354,0.395,0.44,0.49,0.551,0.644", \
"0.263,0.323,0.384,0.448,0.515,0.587,0.669,0.769,0.92", \
"0.301,0.398,0.499,0.603,0.713,0.832,0.966,1.132,1.38", \
"0.363,0.523,0.689,0.861,1.043,1.24,1.462,1.736,2.15", \
"0.2108,0.2183,0.2243,0.2297,0.2348,0.2396,0.2445,0.25,0.2573", \
"0.216,0.225,0.2324,0.239,0.245,0.251,0.257,0.2637,0.2734", \
"0.226,0.238,0.248,0.2573,0.266,0.275,0.284,0.2954,0.3116", \
"0.243,0.2625,0.28,0.2963,0.313,0.331,0.351,0.375,0.4115", \
"0.255,0.282,0.307,0.3316,0.3575,0.385,0.416,0.455,0.512", \
"0.272,0.311,0.349,0.388,0.429,0.4735,0.524,0.585,0.677", \
"0.2966,0.357,0.418,0.481,0.548,0.621,0.702,0.803,0.954", \
"0.335,0.432,0.532,0.637,0.747,0.866,1,1.166,1.415", \
"0.397,0.557,0.723,0.895,1.077,1.274,1.496,1.77,2.183", \
"0.24,0.2474,0.2534,0.259,0.264,0.2687,0.2736,0.279,0.2865", \
"0.245,0.254,0.2615,0.268,0.274,0.28,0.286,0.293,0.3025", \
"0.255,0.2673,0.2773,0.2864,0.295,0.304,0.3134,0.3246,0.341", \
"0.272,0.292,0.309,0.3256,0.3425,0.3604,0.38,0.4046,0.4406", \
"0.2845,0.311,0.336,0.361,0.387,0.4145,0.446,0.484,0.541", \
"0.301,0.34,0.378,0.417,0.458,0.503,0.553,0.614,0.707", \
"0.326,0.386,0.447,0.511,0.578,0.65,0.732,0.832,0.983", \
"0.364,0.461,0.562,0.666,0.776,0.895,1.03,1.195,1.444", \
"0.426,0.586,0.752,0.924,1.106,1.303,1.525,1.8,2.21", \
"0.284,0.2913,0.2974,0.303,0.308,0.3127,0.3176,0.323,0.3304", \
"0.289,0.298,0.3054,0.312,0.318,0.324,0.33,0.337,0.3465", \
"0.299,0.311,0.321,0.3304,0.339,0.348,0.3574,0.3686,0.385", \
"0.316,0.336,0.353,0.3696,0.3865,0.404,0.424,0.449,0.485", \
"0.3285,0.355,0.38,0.405,0.431,0.4585,0.49,0.528,0.585", \
"0.345,0.384,0.422,0.461,0.502,0.547,0.597,0.658,0.75", \
"0.37,0.43,0.491,0.555,0.622,0.694,0.776,0.876,1.027", \
"0.408,0.505,0.606,0.71,0.82,0.939,1.073,1.24,1.488", \
"0.47,0.63,0.796,0.968,1.15,1.347,1.57,1.843,2.256", \
"0.3456,0.353,0.359,0.365,0.37,0.3746,0.3795,0.385,0.3924", \
"0.351,0.36,0.367,0.374,0.38,0.386,0.392,0.399,0.4084", \
"0.361,0.373,0.383,0.392,0.401,0.41,0.419,0.4305,0.447", \
"0.378,0.3976,0.415,0.4315,0.448,0.466,0.486,0.51,0.547", \
"0.39,0.417,0.442,0.467,0.493,0.52,0.552,0.59,0.647", \
"0.407,0.446,0.484,0.523,0.564,0.609,0.659,0.72,0.812", \
"0.432,0.492,0.553,0.617,0.684,0.756,0.838,0.938,1.09", \
"0.47,0.567,0.667,0.772,0.882,1,1.135,1.3,1.55", \
"0.532,0.692,0.858,1.03,1.212,1.41,1.63,1.905,2.32", \
"0.428,0.436,0.442,0.448,0.453,0.458,0.463,0.468,0.476", \
"0.433,0.443,0.45,0.457,0.463,0.469,0.475,0.482,0.492", \
"0.443,0.456,0.466,0.475,0.484,0.493,0.503,0.514,0.53", \
"0.461,0.481,0.498,0.515,0.532,0.549,0.569,0.594,0.63", \
"0.473,0.5,0.525,0.55,0.576,0.604,0.635,0.673,0.73", \
"0.49,0.529,0.567,0.606,0.647,0.692,0.742,0.803,0.896", \
"0.515,0.575,0.636,0.7,0.767,0.839,0.92,1.021,1.172", \
"0.553,0.65,0.75,0.855,0.965,1.084,1.219,1.384,1.633", \
"0.615,0.775,0.941,1.113,1.295,1.492,1.715,1.99,2.4", \
"0.537,0.545,0.551,0.557,0.562,0.567,0.572,0.577,0.585", \
"0.542,0.552,0.559,0.566,0.572,0.578,0.584,0.591,0.601", \
"0.552,0.565,0.575,0.585,0.593,0.602,0.612,0.623,0.639", \
"0.57,0.59,0.607,0.624,0.641,0.659,0.679,0.703,0.739", \
"0.582,0.609,0.634,0.659,0.685,0.713,0.744,0.782,0.84", \
"0.599,0.638,0.676,0.716,0.757,0.801,0.851,0.913,1.005", \
"0.624,0.684,0.746,0.809,0.876,0.948,1.03,1.13,1.282", \
"0.662,0.76,0.86,0.964,1.074,1.193,1.328,1.493,1.743", \
"0.724,0.885,1.05,1.223,1.405,1.602,1.824,2.098,2.51" \
      );
     }
    }
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.219,0.228,0.247,0.287,0.323,0.3805,0.476,0.634,0.897", \
"0.253,0.262,0.281,0.3213,0.3574,0.415,0.51,0.668,0.931", \
"0.283,0.292,0.311,0.351,0.387,0.445,0.54,0.698,0.96", \
"0.327,0.336,0.355,0.3954,0.4316,0.489,0.584,0.742,1.005", \
"0.389,0.398,0.417,0.457,0.493,0.551,0.646,0.804,1.067", \
"0.471,0.481,0.5,0.54,0.576,0.633,0.728,0.886,1.15", \
"0.579,0.588,0.607,0.647,0.683,0.74,0.836,0.994,1.257" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.02794,0.0339,0.0486,0.0898,0.1334,0.2078,0.335,0.548,0.904", \
"0.02796,0.0339,0.0485,0.0898,0.1334,0.208,0.335,0.548,0.904", \
"0.028,0.0339,0.0486,0.0899,0.1334,0.2077,0.335,0.548,0.904", \
"0.028,0.03394,0.0486,0.0898,0.1333,0.2078,0.335,0.548,0.904", \
"0.028,0.034,0.0486,0.0899,0.1334,0.2078,0.335,0.548,0.904", \
"0.028,0.034,0.0486,0.0899,0.1334,0.2077,0.335,0.548,0.904", \
"0.02797,0.03394,0.0486,0.0899,0.1334,0.2077,0.335,0.548,0.904" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1");
      values ( \
"0.1976,0.2042,0.2097,0.2145,0.219,0.2234,0.2277,0.232,0.2377", \
"0.2023,0.2103,0.217,0.223,0.228,0.2335,0.2387,0.244,0.251", \
"0.211,0.222,0.231,0.2393,0.247,0.2546,0.2623,0.2707,0.2817", \
"0.226,0.2437,0.2587,0.273,0.287,0.301,0.3164,0.3335,0.357", \
"0.237,0.2606,0.2817,0.302,0.323,0.3446,0.3676,0.394,0.43", \
"0.252,0.285,0.3166,0.348,0.3805,0.4145,0.451,0.493,0.551", \
"0.273,0.323,0.373,0.423,0.476,0.531,0.59,0.658,0.752", \
"0.305,0.3845,0.465,0.548,0.634,0.724,0.82,0.932,1.087", \
"0.356,0.486,0.619,0.755,0.897,1.045,1.205,1.39,1.645", \
"0.2316,0.238,0.2436,0.2485,0.253,0.2574,0.2617,0.266,0.2717", \
"0.2363,0.2443,0.251,0.257,0.262,0.2675,0.2727,0.278,0.285", \
"0.245,0.256,0.2653,0.2734,0.281,0.2887,0.2964,0.305,0.316", \
"0.2606,0.278,0.293,0.3073,0.3213,0.3356,0.351,0.368,0.391", \
"0.2714,0.295,0.316,0.3367,0.3574,0.379,0.402,0.428,0.464", \
"0.286,0.3195,0.351,0.3825,0.415,0.449,0.485,0.527,0.585", \
"0.3073,0.3575,0.407,0.458,0.51,0.565,0.624,0.692,0.786", \
"0.339,0.419,0.499,0.582,0.668,0.758,0.855,0.967,1.121", \
"0.39,0.52,0.653,0.79,0.931,1.08,1.24,1.424,1.68", \
"0.2613,0.268,0.2733,0.278,0.283,0.287,0.2914,0.296,0.3014", \
"0.266,0.274,0.2806,0.2864,0.292,0.297,0.3024,0.308,0.315", \
"0.275,0.286,0.295,0.303,0.311,0.3184,0.326,0.3346,0.3456", \
"0.29,0.308,0.323,0.337,0.351,0.3654,0.3805,0.398,0.421", \
"0.301,0.325,0.346,0.3665,0.387,0.409,0.432,0.458,0.494", \
"0.316,0.349,0.381,0.412,0.445,0.479,0.515,0.557,0.615", \
"0.337,0.387,0.437,0.487,0.54,0.595,0.654,0.722,0.816", \
"0.369,0.449,0.529,0.612,0.698,0.788,0.885,0.997,1.15", \
"0.42,0.55,0.683,0.82,0.96,1.11,1.27,1.454,1.71", \
"0.3055,0.312,0.3176,0.3225,0.327,0.3314,0.3356,0.34,0.346", \
"0.31,0.318,0.325,0.331,0.336,0.3414,0.347,0.352,0.359", \
"0.319,0.33,0.339,0.3474,0.355,0.363,0.3704,0.379,0.39", \
"0.3345,0.352,0.367,0.3814,0.3954,0.41,0.425,0.442,0.465", \
"0.3455,0.369,0.39,0.411,0.4316,0.453,0.476,0.502,0.539", \
"0.36,0.394,0.425,0.457,0.489,0.523,0.56,0.601,0.659", \
"0.3814,0.432,0.481,0.532,0.584,0.639,0.698,0.766,0.86", \
"0.4134,0.493,0.574,0.656,0.742,0.832,0.93,1.04,1.196", \
"0.464,0.594,0.727,0.864,1.005,1.154,1.314,1.498,1.754", \
"0.3674,0.374,0.3795,0.384,0.389,0.393,0.3975,0.402,0.4076", \
"0.372,0.38,0.387,0.393,0.398,0.403,0.4086,0.414,0.421", \
"0.381,0.392,0.401,0.409,0.417,0.4245,0.432,0.441,0.452", \
"0.396,0.414,0.429,0.443,0.457,0.472,0.487,0.504,0.527", \
"0.407,0.431,0.452,0.473,0.493,0.515,0.538,0.564,0.6", \
"0.422,0.455,0.487,0.518,0.551,0.585,0.621,0.663,0.721", \
"0.443,0.493,0.543,0.594,0.646,0.701,0.76,0.828,0.922", \
"0.475,0.555,0.635,0.718,0.804,0.894,0.991,1.103,1.257", \
"0.526,0.656,0.789,0.926,1.067,1.215,1.376,1.56,1.816", \
"0.45,0.4565,0.462,0.467,0.471,0.476,0.48,0.485,0.49", \
"0.455,0.463,0.469,0.475,0.481,0.486,0.491,0.497,0.504", \
"0.4635,0.475,0.484,0.492,0.5,0.507,0.515,0.523,0.534", \
"0.479,0.496,0.512,0.526,0.54,0.554,0.569,0.586,0.609", \
"0.49,0.513,0.535,0.555,0.576,0.597,0.62,0.647,0.683", \
"0.505,0.538,0.569,0.601,0.633,0.667,0.704,0.746,0.803", \
"0.526,0.576,0.625,0.676,0.728,0.783,0.843,0.91,1.005", \
"0.558,0.637,0.718,0.8,0.886,0.976,1.073,1.185,1.34", \
"0.609,0.739,0.872,1.008,1.15,1.298,1.458,1.643,1.9", \
"0.557,0.564,0.569,0.574,0.579,0.583,0.587,0.592,0.597", \
"0.562,0.57,0.577,0.583,0.588,0.593,0.598,0.604,0.611", \
"0.571,0.582,0.591,0.599,0.607,0.614,0.622,0.63,0.642", \
"0.586,0.604,0.619,0.633,0.647,0.661,0.676,0.694,0.717", \
"0.597,0.621,0.642,0.662,0.683,0.705,0.728,0.754,0.79", \
"0.612,0.645,0.677,0.708,0.74,0.775,0.811,0.853,0.91", \
"0.633,0.683,0.733,0.783,0.836,0.89,0.95,1.018,1.112", \
"0.665,0.745,0.825,0.908,0.994,1.084,1.18,1.293,1.447", \
"0.716,0.846,0.979,1.115,1.257,1.405,1.565,1.75,2.006" \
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
"0.2013,0.2115,0.2325,0.2795,0.324,0.395,0.515,0.713,1.043", \
"0.2348,0.245,0.266,0.313,0.3575,0.429,0.548,0.747,1.077", \
"0.264,0.274,0.295,0.3425,0.387,0.458,0.578,0.776,1.106", \
"0.308,0.318,0.339,0.3865,0.431,0.502,0.622,0.82,1.15", \
"0.37,0.38,0.401,0.448,0.493,0.564,0.684,0.882,1.212", \
"0.453,0.463,0.484,0.532,0.576,0.647,0.767,0.965,1.295", \
"0.562,0.572,0.593,0.641,0.685,0.757,0.876,1.074,1.405" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.0316,0.0387,0.0573,0.1128,0.1727,0.274,0.446,0.734,1.213", \
"0.0316,0.0387,0.0573,0.1128,0.1726,0.274,0.446,0.734,1.213", \
"0.0316,0.0387,0.0573,0.1129,0.1727,0.274,0.446,0.734,1.213", \
"0.03166,0.0387,0.0573,0.113,0.1727,0.274,0.446,0.734,1.213", \
"0.0318,0.0389,0.0574,0.113,0.1727,0.274,0.446,0.734,1.213", \
"0.0322,0.0392,0.0576,0.113,0.1728,0.274,0.446,0.734,1.213", \
"0.0325,0.0396,0.058,0.1134,0.173,0.274,0.446,0.734,1.213" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9");
      values ( \
"0.1774,0.185,0.191,0.1963,0.2013,0.206,0.211,0.2165,0.224", \
"0.1824,0.1916,0.199,0.2054,0.2115,0.2173,0.2234,0.2303,0.24", \
"0.1923,0.2046,0.2147,0.224,0.2325,0.2413,0.251,0.262,0.278", \
"0.209,0.2287,0.246,0.2626,0.2795,0.2974,0.3173,0.3415,0.378", \
"0.2214,0.248,0.273,0.298,0.324,0.3515,0.383,0.421,0.478", \
"0.238,0.277,0.315,0.354,0.395,0.44,0.49,0.551,0.644", \
"0.263,0.323,0.384,0.448,0.515,0.587,0.669,0.769,0.92", \
"0.301,0.398,0.499,0.603,0.713,0.832,0.966,1.132,1.38", \
"0.363,0.523,0.689,0.861,1.043,1.24,1.462,1.736,2.15", \
"0.2108,0.2183,0.2243,0.2297,0.2348,0.2396,0.2445,0.25,0.2573", \
"0.216,0.225,0.2324,0.239,0.245,0.251,0.257,0.2637,0.2734", \
"0.226,0.238,0.248,0.2573,0.266,0.275,0.284,0.2954,0.3116", \
"0.243,0.2625,0.28,0.2963,0.313,0.331,0.351,0.375,0.4115", \
"0.255,0.282,0.307,0.3316,0.3575,0.385,0.416,0.455,0.512", \
"0.272,0.311,0.349,0.388,0.429,0.4735,0.524,0.585,0.677", \
"0.2966,0.357,0.418,0.481,0.548,0.621,0.702,0.803,0.954", \
"0.335,0.432,0.532,0.637,0.747,0.866,1,1.166,1.415", \
"0.397,0.557,0.723,0.895,1.077,1.274,1.496,1.77,2.183", \
"0.24,0.2474,0.2534,0.259,0.264,0.2687,0.2736,0.279,0.2865", \
"0.245,0.254,0.2615,0.268,0.274,0.28,0.286,0.293,0.3025", \
"0.255,0.2673,0.2773,0.2864,0.295,0.304,0.3134,0.3246,0.341", \
"0.272,0.292,0.309,0.3256,0.3425,0.3604,0.38,0.4046,0.4406", \
"0.2845,0.311,0.336,0.361,0.387,0.4145,0.446,0.484,0.541", \
"0.301,0.34,0.378,0.417,0.458,0.503,0.553,0.614,0.707", \
"0.326,0.386,0.447,0.511,0.578,0.65,0.732,0.832,0.983", \
"0.364,0.461,0.562,0.666,0.776,0.895,1.03,1.195,1.444", \
"0.426,0.586,0.752,0.924,1.106,1.303,1.525,1.8,2.21", \
"0.284,0.2913,0.2974,0.303,0.308,0.3127,0.3176,0.323,0.3304", \
"0.289,0.298,0.3054,0.312,0.318,0.324,0.33,0.337,0.3465", \
"0.299,0.311,0.321,0.3304,0.339,0.348,0.3574,0.3686,0.385", \
"0.316,0.336,0.353,0.3696,0.3865,0.404,0.424,0.449,0.485", \
"0.3285,0.355,0.38,0.405,0.431,0.4585,0.49,0.528,0.585", \
"0.345,0.384,0.422,0.461,0.502,0.547,0.597,0.658,0.75", \
"0.37,0.43,0.491,0.555,0.622,0.694,0.776,0.876,1.027", \
"0.408,0.505,0.606,0.71,0.82,0.939,1.073,1.24,1.488", \
"0.47,0.63,0.796,0.968,1.15,1.347,1.57,1.843,2.256", \
"0.3456,0.353,0.359,0.365,0.37,0.3746,0.3795,0.385,0.3924", \
"0.351,0.36,0.367,0.374,0.38,0.386,0.392,0.399,0.4084", \
"0.361,0.373,0.383,0.392,0.401,0.41,0.419,0.4305,0.447", \
"0.378,0.3976,0.415,0.4315,0.448,0.466,0.486,0.51,0.547", \
"0.39,0.417,0.442,0.467,0.493,0.52,0.552,0.59,0.647", \
"0.407,0.446,0.484,0.523,0.564,0.609,0.659,0.72,0.812", \
"0.432,0.492,0.553,0.617,0.684,0.756,0.838,0.938,1.09", \
"0.47,0.567,0.667,0.772,0.882,1,1.135,1.3,1.55", \
"0.532,0.692,0.858,1.03,1.212,1.41,1.63,1.905,2.32", \
"0.428,0.436,0.442,0.448,0.453,0.458,0.463,0.468,0.476", \
"0.433,0.443,0.45,0.457,0.463,0.469,0.475,0.482,0.492", \
"0.443,0.456,0.466,0.475,0.484,0.493,0.503,0.514,0.53", \
"0.461,0.481,0.498,0.515,0.532,0.549,0.569,0.594,0.63", \
"0.473,0.5,0.525,0.55,0.576,0.604,0.635,0.673,0.73", \
"0.49,0.529,0.567,0.606,0.647,0.692,0.742,0.803,0.896", \
"0.515,0.575,0.636,0.7,0.767,0.839,0.92,1.021,1.172", \
"0.553,0.65,0.75,0.855,0.965,1.084,1.219,1.384,1.633", \
"0.615,0.775,0.941,1.113,1.295,1.492,1.715,1.99,2.4", \
"0.537,0.545,0.551,0.557,0.562,0.567,0.572,0.577,0.585", \
"0.542,0.552,0.559,0.566,0.572,0.578,0.584,0.591,0.601", \
"0.552,0.565,0.575,0.585,0.593,0.602,0.612,0.623,0.639", \
"0.57,0.59,0.607,0.624,0.641,0.659,0.679,0.703,0.739", \
"0.582,0.609,0.634,0.659,0.685,0.713,0.744,0.782,0.84", \
"0.599,0.638,0.676,0.716,0.757,0.801,0.851,0.913,1.005", \
"0.624,0.684,0.746,0.809,0.876,0.948,1.03,1.13,1.282", \
"0.662,0.76,0.86,0.964,1.074,1.193,1.328,1.493,1.743", \
"0.724,0.885,1.05,1.223,1.405,1.602,1.824,2.098,2.51" \
      );
     }
    }
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.219,0.228,0.247,0.287,0.323,0.3805,0.476,0.634,0.897", \
"0.253,0.262,0.281,0.3213,0.3574,0.415,0.51,0.668,0.931", \
"0.283,0.292,0.311,0.351,0.387,0.445,0.54,0.698,0.96", \
"0.327,0.336,0.355,0.3954,0.4316,0.489,0.584,0.742,1.005", \
"0.389,0.398,0.417,0.457,0.493,0.551,0.646,0.804,1.067", \
"0.471,0.481,0.5,0.54,0.576,0.633,0.728,0.886,1.15", \
"0.579,0.588,0.607,0.647,0.683,0.74,0.836,0.994,1.257" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.02794,0.0339,0.0486,0.0898,0.1334,0.2078,0.335,0.548,0.904", \
"0.02796,0.0339,0.0485,0.0898,0.1334,0.208,0.335,0.548,0.904", \
"0.028,0.0339,0.0486,0.0899,0.1334,0.2077,0.335,0.548,0.904", \
"0.028,0.03394,0.0486,0.0898,0.1333,0.2078,0.335,0.548,0.904", \
"0.028,0.034,0.0486,0.0899,0.1334,0.2078,0.335,0.548,0.904", \
"0.028,0.034,0.0486,0.0899,0.1334,0.2077,0.335,0.548,0.904", \
"0.02797,0.03394,0.0486,0.0899,0.1334,0.2077,0.335,0.548,0.904" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1");
      values ( \
"0.1976,0.2042,0.2097,0.2145,0.219,0.2234,0.2277,0.232,0.2377", \
"0.2023,0.2103,0.217,0.223,0.228,0.2335,0.2387,0.244,0.251", \
"0.211,0.222,0.231,0.2393,0.247,0.2546,0.2623,0.2707,0.2817", \
"0.226,0.2437,0.2587,0.273,0.287,0.301,0.3164,0.3335,0.357", \
"0.237,0.2606,0.282,0.302,0.323,0.3446,0.3676,0.394,0.43", \
"0.252,0.285,0.3166,0.348,0.3805,0.4145,0.451,0.493,0.551", \
"0.273,0.323,0.373,0.423,0.476,0.531,0.59,0.658,0.752", \
"0.305,0.3845,0.465,0.548,0.634,0.724,0.82,0.932,1.087", \
"0.356,0.486,0.619,0.755,0.897,1.045,1.205,1.39,1.645", \
"0.2316,0.238,0.2437,0.2485,0.253,0.2574,0.2617,0.266,0.2717", \
"0.2363,0.2443,0.251,0.257,0.262,0.2675,0.2727,0.278,0.285", \
"0.245,0.256,0.2653,0.2734,0.281,0.2887,0.2964,0.305,0.316", \
"0.2606,0.278,0.293,0.3073,0.3213,0.3356,0.351,0.368,0.391", \
"0.2714,0.295,0.316,0.3367,0.3574,0.379,0.402,0.428,0.464", \
"0.286,0.3195,0.351,0.3825,0.415,0.449,0.485,0.527,0.585", \
"0.3073,0.3575,0.407,0.458,0.51,0.565,0.624,0.692,0.786", \
"0.339,0.419,0.499,0.582,0.668,0.758,0.855,0.967,1.121", \
"0.39,0.52,0.653,0.79,0.931,1.08,1.24,1.424,1.68", \
"0.2613,0.268,0.2733,0.278,0.283,0.287,0.2914,0.296,0.3014", \
"0.266,0.274,0.2806,0.2864,0.292,0.297,0.3024,0.308,0.315", \
"0.275,0.286,0.295,0.303,0.311,0.3184,0.326,0.3346,0.3456", \
"0.29,0.308,0.323,0.337,0.351,0.3654,0.3805,0.398,0.421", \
"0.301,0.325,0.346,0.3665,0.387,0.409,0.432,0.458,0.494", \
"0.316,0.349,0.381,0.412,0.445,0.479,0.515,0.557,0.615", \
"0.337,0.387,0.437,0.487,0.54,0.595,0.654,0.722,0.816", \
"0.369,0.449,0.529,0.612,0.698,0.788,0.885,0.997,1.15", \
"0.42,0.55,0.683,0.82,0.96,1.11,1.27,1.454,1.71", \
"0.3055,0.312,0.3176,0.3225,0.327,0.3314,0.3357,0.34,0.346", \
"0.31,0.318,0.325,0.331,0.336,0.3414,0.347,0.352,0.359", \
"0.319,0.33,0.339,0.3474,0.355,0.363,0.3704,0.379,0.39", \
"0.3345,0.352,0.367,0.3814,0.3954,0.41,0.425,0.442,0.465", \
"0.3455,0.369,0.39,0.411,0.4316,0.453,0.476,0.502,0.539", \
"0.36,0.394,0.425,0.457,0.489,0.523,0.56,0.601,0.659", \
"0.3814,0.432,0.481,0.532,0.584,0.639,0.698,0.766,0.86", \
"0.4134,0.493,0.574,0.656,0.742,0.832,0.93,1.04,1.196", \
"0.464,0.594,0.727,0.864,1.005,1.154,1.314,1.498,1.754", \
"0.3674,0.374,0.3795,0.384,0.389,0.393,0.3975,0.402,0.4076", \
"0.372,0.38,0.387,0.393,0.398,0.403,0.4086,0.414,0.421", \
"0.381,0.392,0.401,0.409,0.417,0.4245,0.432,0.441,0.452", \
"0.396,0.414,0.429,0.443,0.457,0.472,0.487,0.504,0.527", \
"0.407,0.431,0.452,0.473,0.493,0.515,0.538,0.564,0.6", \
"0.422,0.455,0.487,0.518,0.551,0.585,0.621,0.663,0.721", \
"0.443,0.493,0.543,0.594,0.646,0.701,0.76,0.828,0.922", \
"0.475,0.555,0.635,0.718,0.804,0.894,0.991,1.103,1.257", \
"0.526,0.656,0.789,0.926,1.067,1.215,1.376,1.56,1.816", \
"0.45,0.4565,0.462,0.467,0.471,0.476,0.48,0.485,0.49", \
"0.455,0.463,0.469,0.475,0.481,0.486,0.491,0.497,0.504", \
"0.4635,0.475,0.484,0.492,0.5,0.507,0.515,0.523,0.534", \
"0.479,0.496,0.512,0.526,0.54,0.554,0.569,0.586,0.609", \
"0.49,0.513,0.535,0.555,0.576,0.597,0.62,0.647,0.683", \
"0.505,0.538,0.569,0.601,0.633,0.667,0.704,0.746,0.803", \
"0.526,0.576,0.625,0.676,0.728,0.783,0.843,0.91,1.005", \
"0.558,0.637,0.718,0.8,0.886,0.976,1.073,1.185,1.34", \
"0.609,0.739,0.872,1.008,1.15,1.298,1.458,1.643,1.9", \
"0.557,0.564,0.569,0.574,0.579,0.583,0.587,0.592,0.597", \
"0.562,0.57,0.577,0.583,0.588,0.593,0.598,0.604,0.611", \
"0.571,0.582,0.591,0.599,0.607,0.614,0.622,0.63,0.642", \
"0.586,0.604,0.619,0.633,0.647,0.661,0.676,0.694,0.717", \
"0.597,0.621,0.642,0.662,0.683,0.705,0.728,0.754,0.79", \
"0.612,0.645,0.677,0.708,0.74,0.775,0.811,0.853,0.91", \
"0.633,0.683,0.733,0.783,0.836,0.89,0.95,1.018,1.112", \
"0.665,0.745,0.825,0.908,0.994,1.084,1.18,1.293,1.447", \
"0.716,0.846,0.979,1.115,1.257,1.405,1.565,1.75,2.006" \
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
"0.2013,0.2115,0.2325,0.2795,0.324,0.395,0.515,0.713,1.043", \
"0.2348,0.245,0.266,0.313,0.3575,0.429,0.548,0.747,1.077", \
"0.264,0.274,0.295,0.3425,0.387,0.458,0.578,0.776,1.106", \
"0.308,0.318,0.339,0.3865,0.431,0.502,0.622,0.82,1.15", \
"0.37,0.38,0.401,0.448,0.493,0.564,0.684,0.882,1.212", \
"0.453,0.463,0.484,0.532,0.576,0.647,0.767,0.965,1.295", \
"0.562,0.572,0.593,0.641,0.685,0.757,0.876,1.074,1.405" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.0316,0.0387,0.0573,0.1128,0.1727,0.274,0.446,0.734,1.213", \
"0.0316,0.0387,0.0573,0.1128,0.1726,0.274,0.446,0.734,1.213", \
"0.0316,0.0387,0.0573,0.1129,0.1727,0.274,0.446,0.734,1.213", \
"0.03166,0.0387,0.0573,0.113,0.1727,0.274,0.446,0.734,1.213", \
"0.0318,0.0389,0.0574,0.113,0.1727,0.274,0.446,0.734,1.213", \
"0.0322,0.0392,0.0576,0.113,0.1728,0.274,0.446,0.734,1.213", \
"0.0325,0.0396,0.058,0.1134,0.173,0.274,0.446,0.734,1.213" \
     );
    }
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.219,0.228,0.247,0.287,0.323,0.3805,0.476,0.634,0.897", \
"0.253,0.262,0.281,0.3213,0.3574,0.415,0.51,0.668,0.931", \
"0.283,0.292,0.311,0.351,0.387,0.445,0.54,0.698,0.96", \
"0.327,0.336,0.355,0.3954,0.4316,0.489,0.584,0.742,1.005", \
"0.389,0.398,0.417,0.457,0.493,0.551,0.646,0.804,1.067", \
"0.471,0.481,0.5,0.54,0.576,0.633,0.728,0.886,1.15", \
"0.579,0.588,0.607,0.647,0.683,0.74,0.836,0.994,1.257" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.02794,0.0339,0.0486,0.0898,0.1334,0.2078,0.335,0.548,0.904", \
"0.02796,0.0339,0.0485,0.0898,0.1334,0.208,0.335,0.548,0.904", \
"0.028,0.0339,0.0486,0.0899,0.1334,0.2077,0.335,0.548,0.904", \
"0.028,0.03394,0.0486,0.0898,0.1333,0.2078,0.335,0.548,0.904", \
"0.028,0.034,0.0486,0.0899,0.1334,0.2078,0.335,0.548,0.904", \
"0.028,0.034,0.0486,0.0899,0.1334,0.2077,0.335,0.548,0.904", \
"0.02797,0.03394,0.0486,0.0899,0.1334,0.2077,0.335,0.548,0.904" \
     );
    }
   }
   timing () {
    related_pin : "RESET_B";
    timing_sense : positive_unate;
    timing_type : clear;
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.1064,0.116,0.1365,0.1813,0.2195,0.277,0.371,0.529,0.791", \
"0.1405,0.15,0.1706,0.2157,0.254,0.3113,0.406,0.563,0.826", \
"0.175,0.1845,0.205,0.25,0.2883,0.346,0.44,0.598,0.86", \
"0.2355,0.246,0.268,0.314,0.352,0.409,0.504,0.661,0.924", \
"0.321,0.3344,0.361,0.413,0.451,0.508,0.602,0.759,1.022", \
"0.437,0.454,0.488,0.549,0.587,0.643,0.737,0.894,1.157", \
"0.594,0.615,0.658,0.731,0.769,0.823,0.916,1.072,1.334" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.0289,0.0359,0.0536,0.0973,0.138,0.208,0.332,0.544,0.9", \
"0.0289,0.0359,0.0536,0.0973,0.138,0.208,0.332,0.544,0.9", \
"0.0292,0.0362,0.0538,0.0973,0.138,0.208,0.332,0.544,0.9", \
"0.036,0.0425,0.0586,0.0988,0.1382,0.208,0.332,0.544,0.9", \
"0.04955,0.057,0.074,0.1086,0.1434,0.209,0.332,0.544,0.9", \
"0.0704,0.0796,0.0996,0.125,0.152,0.2116,0.333,0.545,0.9", \
"0.1004,0.1118,0.1357,0.1475,0.163,0.2146,0.3336,0.546,0.902" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1");
      values ( \
"0.0846,0.0913,0.0968,0.1017,0.1064,0.111,0.1154,0.1202,0.126", \
"0.0893,0.0974,0.1042,0.1103,0.116,0.1216,0.1273,0.1333,0.141", \
"0.0983,0.1096,0.1192,0.128,0.1365,0.145,0.1537,0.163,0.1754", \
"0.1135,0.1325,0.1494,0.1656,0.1813,0.197,0.2126,0.23,0.2525", \
"0.1253,0.1515,0.1754,0.198,0.2195,0.241,0.2637,0.2895,0.325", \
"0.1415,0.179,0.213,0.245,0.277,0.31,0.346,0.387,0.444", \
"0.1655,0.22,0.2695,0.3196,0.371,0.4255,0.484,0.552,0.645", \
"0.2008,0.2815,0.3615,0.444,0.529,0.618,0.715,0.826,0.98", \
"0.253,0.3826,0.515,0.651,0.791,0.94,1.099,1.283,1.538", \
"0.1186,0.1253,0.1308,0.1358,0.1405,0.145,0.1495,0.1543,0.16", \
"0.1233,0.1314,0.1382,0.1443,0.15,0.1557,0.1613,0.1674,0.175", \
"0.1322,0.1436,0.1532,0.162,0.1706,0.179,0.1877,0.1972,0.2094", \
"0.1478,0.167,0.184,0.2,0.2157,0.2312,0.247,0.264,0.287", \
"0.1596,0.186,0.21,0.2324,0.254,0.2755,0.298,0.324,0.359", \
"0.176,0.2137,0.2475,0.2793,0.3113,0.3446,0.3805,0.422,0.479", \
"0.2,0.2543,0.304,0.354,0.406,0.46,0.519,0.586,0.68", \
"0.2353,0.316,0.396,0.478,0.563,0.653,0.749,0.86,1.014", \
"0.2876,0.417,0.549,0.685,0.826,0.974,1.133,1.317,1.572", \
"0.1527,0.1596,0.1653,0.1703,0.175,0.1795,0.184,0.189,0.1947", \
"0.1573,0.1657,0.1726,0.1787,0.1845,0.19,0.196,0.202,0.2094", \
"0.166,0.1778,0.1875,0.1964,0.205,0.2135,0.222,0.2316,0.244", \
"0.182,0.2013,0.2182,0.2343,0.25,0.2656,0.2814,0.2986,0.3214", \
"0.194,0.2203,0.2443,0.267,0.2883,0.31,0.3324,0.358,0.3936", \
"0.2105,0.248,0.282,0.314,0.346,0.379,0.415,0.456,0.513", \
"0.2345,0.289,0.3385,0.3885,0.44,0.494,0.553,0.62,0.714", \
"0.27,0.3505,0.4305,0.513,0.598,0.687,0.784,0.895,1.049", \
"0.322,0.452,0.584,0.72,0.86,1.008,1.168,1.352,1.607", \
"0.206,0.216,0.2233,0.2297,0.2355,0.241,0.2463,0.252,0.2584", \
"0.212,0.223,0.232,0.2393,0.246,0.2527,0.259,0.2657,0.274", \
"0.223,0.2374,0.249,0.259,0.268,0.277,0.286,0.296,0.3084", \
"0.242,0.2635,0.2815,0.298,0.314,0.3295,0.345,0.362,0.385", \
"0.2554,0.2836,0.308,0.3306,0.352,0.3734,0.396,0.422,0.457", \
"0.273,0.312,0.3455,0.377,0.409,0.4425,0.478,0.52,0.577", \
"0.298,0.3524,0.402,0.452,0.504,0.558,0.617,0.684,0.777", \
"0.3336,0.414,0.494,0.576,0.661,0.75,0.847,0.958,1.112", \
"0.386,0.515,0.647,0.783,0.924,1.072,1.231,1.416,1.67", \
"0.28,0.294,0.304,0.313,0.321,0.329,0.336,0.3434,0.352", \
"0.287,0.303,0.315,0.325,0.3344,0.343,0.3514,0.36,0.37", \
"0.301,0.321,0.336,0.349,0.361,0.3724,0.3835,0.395,0.409", \
"0.326,0.354,0.376,0.395,0.413,0.429,0.445,0.462,0.485", \
"0.343,0.3775,0.405,0.429,0.451,0.472,0.495,0.521,0.556", \
"0.365,0.409,0.444,0.476,0.508,0.541,0.577,0.618,0.675", \
"0.3936,0.45,0.5,0.55,0.602,0.656,0.715,0.782,0.875", \
"0.431,0.512,0.592,0.674,0.759,0.849,0.945,1.056,1.21", \
"0.483,0.613,0.745,0.881,1.022,1.17,1.33,1.513,1.77", \
"0.378,0.398,0.413,0.426,0.437,0.448,0.458,0.469,0.48", \
"0.387,0.41,0.4266,0.441,0.454,0.466,0.478,0.489,0.503", \
"0.405,0.433,0.454,0.472,0.488,0.503,0.518,0.533,0.549", \
"0.4375,0.475,0.504,0.529,0.549,0.567,0.583,0.6,0.624", \
"0.46,0.506,0.539,0.565,0.587,0.609,0.632,0.658,0.693", \
"0.489,0.542,0.579,0.611,0.643,0.677,0.713,0.754,0.811", \
"0.524,0.585,0.635,0.685,0.737,0.791,0.85,0.918,1.01", \
"0.565,0.646,0.726,0.809,0.894,0.983,1.08,1.19,1.345", \
"0.617,0.747,0.88,1.016,1.157,1.304,1.464,1.648,1.903", \
"0.51,0.539,0.56,0.578,0.594,0.61,0.625,0.64,0.656", \
"0.52,0.553,0.577,0.597,0.615,0.632,0.648,0.665,0.683", \
"0.542,0.582,0.611,0.636,0.658,0.679,0.699,0.718,0.737", \
"0.585,0.637,0.676,0.708,0.731,0.75,0.767,0.784,0.808", \
"0.615,0.677,0.718,0.746,0.769,0.79,0.814,0.84,0.875", \
"0.653,0.72,0.758,0.791,0.823,0.857,0.893,0.934,0.992", \
"0.698,0.763,0.813,0.864,0.916,0.97,1.03,1.097,1.19", \
"0.742,0.824,0.905,0.987,1.072,1.162,1.258,1.37,1.524", \
"0.795,0.925,1.057,1.194,1.334,1.482,1.642,1.826,2.08" \
      );
     }
    }
   }
  }
  pin (CLK) {
   direction : input;
   clock : true;
   capacitance : 0.003276;
   rise_capacitance : 0.003314;
   fall_capacitance : 0.00324;
   rise_capacitance_range (0.003314, 0.00466);
   fall_capacitance_range (0.00324, 0.00467);
  }
  pin (D) {
   direction : input;
   nextstate_type : data;
   capacitance : 0.002996;
   rise_capacitance : 0.00301;
   fall_capacitance : 0.00298;
   rise_capacitance_range (0.00301, 0.004126);
   fall_capacitance_range (0.00298, 0.00413);
  }
  pin (RESET_B) {
   direction : input;
   capacitance : 0.00675;
   rise_capacitance : 0.00654;
   fall_capacitance : 0.00697;
   rise_capacitance_range (0.00654, 0.00688);
   fall_capacitance_range (0.00689, 0.00697);
  }
  pin (SCD) {
   direction : input;
   nextstate_type : scan_in;
   capacitance : 0.00302;
   rise_capacitance : 0.00323;
   fall_capacitance : 0.0028;
   rise_capacitance_range (0.003124, 0.00323);
   fall_capacitance_range (0.0028, 0.00323);
  }
  pin (SCE) {
   direction : input;
   nextstate_type : scan_enable;
   capacitance : 0.00516;
   rise_capacitance : 0.00513;
   fall_capacitance : 0.00519;
   rise_capacitance_range (0.00513, 0.00624);
   fall_capacitance_range (0.00519, 0.00616);
  }
 }
}

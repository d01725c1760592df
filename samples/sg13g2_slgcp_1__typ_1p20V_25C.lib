library (etwave_typ_1p20V_25C__sg13g2_slgcp_1) {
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
 cell (sg13g2_slgcp_1) {
  area : 30.8448;
  clock_gating_integrated_cell : "latch_posedge_precontrol";
  dont_touch : true;
  dont_use : true;
  statetable ("CLK GATE SCE", "int_GATE") {
   table : "L L L : - : L,\
               L L H : - : H,\
               L H L : - : H,\
               L H H : - : H,\
               H - - : - : N";
  }
  pin (int_GATE) {
   direction : "internal";
   internal_node : "int_GATE";
  }
  pin (GCLK) {
   direction : "output";
   state_function : "CLK * int_GATE";
   clock_gate_out_pin : true;
   timing () {
    related_pin : "CLK";
    timing_sense : positive_unate;
    timing_type : combinational;
    cell_rise (etwave_delay_7x9) {
     values ( \
"0.0802,0.088,0.1056,0.1494,0.193,0.264,0.383,0.581,0.912", \
"0.1063,0.114,0.1317,0.1757,0.219,0.2906,0.41,0.608,0.938", \
"0.1291,0.1373,0.1554,0.1995,0.243,0.3144,0.434,0.632,0.962", \
"0.1642,0.1733,0.1926,0.2377,0.2815,0.353,0.472,0.67,1", \
"0.2137,0.2246,0.2465,0.2934,0.337,0.409,0.528,0.726,1.057", \
"0.2804,0.294,0.321,0.3726,0.417,0.489,0.608,0.806,1.137", \
"0.369,0.386,0.42,0.482,0.531,0.604,0.724,0.922,1.252" \
     );
    }
    rise_transition (etwave_delay_7x9) {
     values ( \
"0.0223,0.0292,0.0488,0.1073,0.169,0.2716,0.444,0.732,1.211", \
"0.0226,0.0295,0.0489,0.1074,0.169,0.2716,0.444,0.732,1.211", \
"0.0248,0.03144,0.0501,0.1076,0.169,0.2716,0.444,0.732,1.211", \
"0.02946,0.036,0.0538,0.1097,0.17,0.272,0.444,0.732,1.211", \
"0.0383,0.04485,0.0615,0.1139,0.1727,0.274,0.445,0.732,1.211", \
"0.0521,0.0597,0.0764,0.1236,0.1788,0.277,0.447,0.734,1.213", \
"0.0721,0.0814,0.1012,0.1457,0.1953,0.2876,0.453,0.738,1.215" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9");
      values ( \
"0.0646,0.0693,0.0732,0.0768,0.0802,0.0837,0.0873,0.0916,0.0978", \
"0.0682,0.074,0.0789,0.0835,0.088,0.0925,0.0974,0.1032,0.1117", \
"0.0748,0.0834,0.091,0.0983,0.1056,0.1133,0.1218,0.1322,0.1475", \
"0.0868,0.1028,0.118,0.1333,0.1494,0.1667,0.186,0.21,0.246", \
"0.0966,0.12,0.1434,0.1675,0.193,0.22,0.251,0.289,0.346", \
"0.111,0.1475,0.1847,0.2233,0.264,0.308,0.358,0.419,0.511", \
"0.1338,0.1927,0.2533,0.3165,0.383,0.455,0.537,0.637,0.787", \
"0.171,0.2677,0.3676,0.472,0.581,0.7,0.834,1,1.248", \
"0.2327,0.393,0.558,0.73,0.912,1.108,1.33,1.604,2.016", \
"0.0903,0.095,0.0991,0.1028,0.1063,0.1098,0.1134,0.1177,0.124", \
"0.0938,0.0998,0.1049,0.1095,0.114,0.1186,0.1235,0.1293,0.1379", \
"0.1006,0.1094,0.117,0.1244,0.1317,0.1394,0.148,0.1583,0.1735", \
"0.113,0.129,0.1443,0.1597,0.1757,0.193,0.2125,0.2364,0.272", \
"0.123,0.1465,0.1698,0.194,0.219,0.2466,0.2774,0.3154,0.372", \
"0.1375,0.174,0.211,0.25,0.2906,0.3346,0.384,0.446,0.538", \
"0.1603,0.219,0.28,0.343,0.41,0.482,0.563,0.663,0.814", \
"0.1975,0.294,0.394,0.498,0.608,0.727,0.86,1.026,1.275", \
"0.259,0.419,0.584,0.757,0.938,1.135,1.357,1.63,2.043", \
"0.111,0.1166,0.1212,0.1253,0.1291,0.133,0.137,0.1414,0.148", \
"0.115,0.1218,0.1274,0.1325,0.1373,0.142,0.1472,0.1532,0.162", \
"0.1224,0.132,0.1402,0.148,0.1554,0.1632,0.1718,0.182,0.1975", \
"0.1358,0.1526,0.168,0.1834,0.1995,0.217,0.2363,0.26,0.296", \
"0.1463,0.1702,0.1936,0.2177,0.243,0.2704,0.301,0.339,0.396", \
"0.161,0.1978,0.235,0.2736,0.3144,0.3585,0.408,0.469,0.561", \
"0.184,0.243,0.304,0.367,0.434,0.506,0.587,0.687,0.838", \
"0.2214,0.318,0.418,0.522,0.632,0.75,0.885,1.05,1.3", \
"0.283,0.443,0.608,0.78,0.962,1.159,1.38,1.655,2.067", \
"0.1416,0.149,0.1546,0.1596,0.1642,0.1687,0.1733,0.1783,0.1855", \
"0.1463,0.155,0.1617,0.1677,0.1733,0.1788,0.1844,0.191,0.2", \
"0.1552,0.1668,0.176,0.1845,0.1926,0.201,0.21,0.2206,0.236", \
"0.1706,0.189,0.2054,0.2213,0.2377,0.255,0.275,0.299,0.335", \
"0.182,0.2075,0.2315,0.256,0.2815,0.309,0.34,0.378,0.4345", \
"0.198,0.2357,0.273,0.312,0.353,0.397,0.447,0.508,0.6", \
"0.222,0.2814,0.342,0.405,0.472,0.544,0.625,0.726,0.876", \
"0.2596,0.3566,0.456,0.56,0.67,0.789,0.923,1.088,1.337", \
"0.3216,0.482,0.647,0.819,1,1.197,1.42,1.693,2.105", \
"0.183,0.193,0.201,0.2076,0.2137,0.2195,0.2252,0.2315,0.24", \
"0.189,0.2007,0.2098,0.2175,0.2246,0.2313,0.238,0.2456,0.256", \
"0.2002,0.2154,0.227,0.237,0.2465,0.256,0.2655,0.277,0.293", \
"0.2197,0.2415,0.2595,0.2764,0.2934,0.311,0.331,0.3554,0.391", \
"0.2333,0.2615,0.2865,0.3114,0.337,0.365,0.396,0.434,0.491", \
"0.251,0.2905,0.3286,0.368,0.409,0.453,0.503,0.564,0.656", \
"0.276,0.3365,0.398,0.461,0.528,0.6,0.682,0.782,0.933", \
"0.3145,0.412,0.512,0.616,0.726,0.845,0.98,1.144,1.393", \
"0.377,0.537,0.703,0.875,1.057,1.253,1.475,1.75,2.16", \
"0.238,0.252,0.263,0.272,0.2804,0.2883,0.296,0.304,0.3145", \
"0.245,0.2615,0.274,0.2845,0.294,0.303,0.312,0.321,0.3335", \
"0.2595,0.28,0.296,0.309,0.321,0.332,0.344,0.357,0.3745", \
"0.285,0.313,0.335,0.354,0.3726,0.3915,0.412,0.437,0.473", \
"0.3024,0.3365,0.364,0.391,0.417,0.4455,0.477,0.515,0.573", \
"0.324,0.368,0.408,0.447,0.489,0.533,0.584,0.645,0.737", \
"0.352,0.415,0.477,0.541,0.608,0.68,0.762,0.862,1.014", \
"0.3926,0.491,0.592,0.696,0.806,0.925,1.06,1.225,1.474", \
"0.4555,0.616,0.782,0.955,1.137,1.333,1.555,1.83,2.24", \
"0.31,0.3296,0.3444,0.357,0.369,0.38,0.391,0.402,0.415", \
"0.318,0.341,0.358,0.3726,0.386,0.398,0.41,0.422,0.438", \
"0.336,0.3646,0.386,0.404,0.42,0.435,0.45,0.466,0.487", \
"0.369,0.407,0.436,0.46,0.482,0.504,0.527,0.553,0.591", \
"0.392,0.437,0.471,0.502,0.531,0.56,0.593,0.632,0.69", \
"0.42,0.475,0.519,0.561,0.604,0.649,0.7,0.762,0.855", \
"0.4555,0.526,0.59,0.656,0.724,0.797,0.879,0.98,1.13", \
"0.501,0.604,0.706,0.812,0.922,1.042,1.176,1.342,1.59", \
"0.567,0.73,0.897,1.07,1.252,1.45,1.672,1.946,2.36" \
      );
     }
    }
    cell_fall (etwave_delay_7x9) {
     values ( \
"0.066,0.0726,0.0873,0.1225,0.1572,0.214,0.309,0.467,0.73", \
"0.099,0.1056,0.1203,0.156,0.1907,0.2477,0.3426,0.5,0.763", \
"0.127,0.134,0.1492,0.185,0.22,0.277,0.372,0.53,0.793", \
"0.1662,0.1742,0.191,0.228,0.263,0.32,0.415,0.573,0.836", \
"0.2178,0.2276,0.247,0.286,0.3217,0.379,0.474,0.632,0.895", \
"0.2827,0.295,0.319,0.363,0.3995,0.457,0.552,0.71,0.973", \
"0.3625,0.378,0.408,0.461,0.502,0.56,0.656,0.814,1.077" \
     );
    }
    fall_transition (etwave_delay_7x9) {
     values ( \
"0.01792,0.02337,0.0382,0.0814,0.127,0.2033,0.331,0.545,0.901", \
"0.01816,0.02363,0.0384,0.0816,0.127,0.2032,0.331,0.545,0.901", \
"0.0211,0.02615,0.04,0.0821,0.1274,0.2034,0.3313,0.545,0.901", \
"0.027,0.0318,0.0448,0.085,0.1293,0.2044,0.332,0.545,0.901", \
"0.0367,0.0416,0.0535,0.0905,0.1327,0.2068,0.3335,0.546,0.902", \
"0.0508,0.0565,0.0686,0.1017,0.1405,0.211,0.336,0.548,0.903", \
"0.0713,0.0783,0.0925,0.1238,0.158,0.223,0.3435,0.553,0.907" \
     );
     ecsm_waveform_set (etwave_delay_7x9) {
      index_1 ("0.9,0.8,0.7,0.6,0.5,0.4,0.3,0.2,0.1");
      values ( \
"0.0533,0.057,0.0602,0.0632,0.066,0.0688,0.0717,0.0749,0.079", \
"0.0563,0.061,0.0651,0.0689,0.0726,0.0763,0.0801,0.0844,0.0899", \
"0.0618,0.0689,0.0753,0.0813,0.0873,0.0934,0.0998,0.107,0.117", \
"0.0714,0.0848,0.0974,0.1098,0.1225,0.1357,0.15,0.1662,0.189", \
"0.0796,0.0991,0.118,0.1373,0.1572,0.178,0.2004,0.226,0.2616", \
"0.0916,0.1215,0.1515,0.1823,0.214,0.2474,0.2833,0.325,0.382", \
"0.1104,0.1583,0.207,0.257,0.309,0.363,0.422,0.49,0.583", \
"0.1407,0.219,0.299,0.3815,0.467,0.556,0.653,0.764,0.918", \
"0.191,0.32,0.453,0.589,0.73,0.877,1.037,1.221,1.476", \
"0.0859,0.0898,0.0931,0.0962,0.099,0.102,0.1048,0.108,0.1122", \
"0.0889,0.0937,0.098,0.1018,0.1056,0.1093,0.1131,0.1174,0.123", \
"0.0945,0.1017,0.1082,0.1143,0.1203,0.1264,0.133,0.14,0.15", \
"0.1049,0.1183,0.1308,0.1432,0.156,0.1692,0.1834,0.2,0.222", \
"0.113,0.1327,0.1516,0.171,0.1907,0.2115,0.234,0.2597,0.295", \
"0.1252,0.155,0.185,0.216,0.2477,0.281,0.317,0.3584,0.4154", \
"0.144,0.192,0.2407,0.291,0.3426,0.397,0.456,0.523,0.617", \
"0.1745,0.253,0.333,0.415,0.5,0.59,0.686,0.798,0.952", \
"0.2246,0.354,0.4865,0.623,0.763,0.911,1.07,1.255,1.51", \
"0.1107,0.1158,0.12,0.1236,0.127,0.1302,0.1334,0.137,0.1413", \
"0.1142,0.1203,0.1253,0.1297,0.134,0.138,0.142,0.1465,0.1523", \
"0.1208,0.1293,0.1364,0.143,0.1492,0.1555,0.162,0.1693,0.179", \
"0.1326,0.147,0.1598,0.1724,0.185,0.1984,0.2127,0.229,0.2516", \
"0.1416,0.1617,0.1808,0.2,0.22,0.241,0.263,0.289,0.3243", \
"0.154,0.1843,0.2144,0.245,0.277,0.3103,0.346,0.388,0.445", \
"0.1732,0.2213,0.27,0.32,0.372,0.426,0.485,0.553,0.646", \
"0.2038,0.282,0.362,0.445,0.53,0.619,0.716,0.827,0.981", \
"0.254,0.3835,0.516,0.652,0.793,0.94,1.1,1.285,1.54", \
"0.1443,0.1515,0.157,0.1618,0.1662,0.1703,0.1743,0.1785,0.1837", \
"0.1488,0.157,0.1636,0.169,0.1742,0.179,0.184,0.189,0.1954", \
"0.1572,0.168,0.1763,0.1838,0.191,0.1978,0.205,0.2126,0.223", \
"0.171,0.1876,0.2015,0.215,0.228,0.2416,0.256,0.2727,0.2954", \
"0.1814,0.2033,0.223,0.243,0.263,0.284,0.307,0.3326,0.368", \
"0.1952,0.2267,0.2573,0.2884,0.32,0.354,0.39,0.431,0.488", \
"0.2152,0.264,0.313,0.363,0.415,0.47,0.528,0.596,0.689", \
"0.2463,0.3254,0.4055,0.488,0.573,0.662,0.759,0.87,1.024", \
"0.297,0.427,0.559,0.695,0.836,0.984,1.144,1.328,1.583", \
"0.187,0.1975,0.2052,0.212,0.2178,0.2233,0.2287,0.234,0.2407", \
"0.193,0.2046,0.2134,0.221,0.2276,0.234,0.24,0.246,0.254", \
"0.204,0.2183,0.229,0.2385,0.247,0.255,0.263,0.272,0.283", \
"0.222,0.242,0.258,0.272,0.286,0.3004,0.3153,0.332,0.355", \
"0.2342,0.259,0.2806,0.301,0.3217,0.343,0.366,0.392,0.428", \
"0.25,0.284,0.315,0.3465,0.379,0.4126,0.449,0.491,0.548", \
"0.2716,0.3216,0.371,0.422,0.474,0.529,0.588,0.655,0.749", \
"0.3035,0.383,0.464,0.547,0.632,0.721,0.818,0.93,1.083", \
"0.3546,0.485,0.618,0.754,0.895,1.043,1.202,1.387,1.642", \
"0.2397,0.2545,0.2653,0.2744,0.2827,0.2904,0.298,0.305,0.314", \
"0.247,0.2634,0.2756,0.286,0.295,0.3035,0.3117,0.32,0.3296", \
"0.261,0.281,0.2955,0.308,0.319,0.329,0.339,0.3495,0.3624", \
"0.2846,0.3106,0.33,0.347,0.363,0.3785,0.3945,0.412,0.436", \
"0.3006,0.331,0.3556,0.378,0.3995,0.422,0.445,0.472,0.508", \
"0.32,0.3584,0.392,0.424,0.457,0.491,0.528,0.57,0.627", \
"0.3445,0.398,0.448,0.499,0.552,0.607,0.666,0.734,0.828", \
"0.379,0.46,0.541,0.624,0.71,0.8,0.897,1.008,1.162", \
"0.431,0.562,0.695,0.831,0.973,1.12,1.28,1.465,1.72", \
"0.302,0.323,0.338,0.351,0.3625,0.3734,0.384,0.394,0.406", \
"0.3104,0.334,0.351,0.365,0.378,0.3895,0.401,0.412,0.425", \
"0.328,0.356,0.376,0.393,0.408,0.422,0.435,0.448,0.464", \
"0.359,0.394,0.42,0.442,0.461,0.48,0.498,0.518,0.543", \
"0.38,0.4205,0.451,0.477,0.502,0.526,0.551,0.578,0.616", \
"0.405,0.453,0.491,0.526,0.56,0.596,0.633,0.676,0.735", \
"0.436,0.497,0.55,0.602,0.656,0.712,0.772,0.84,0.934", \
"0.475,0.561,0.644,0.728,0.814,0.904,1.002,1.114,1.268", \
"0.53,0.664,0.798,0.935,1.077,1.226,1.386,1.57,1.826" \
      );
     }
    }
   }
  }
  pin (CLK) {
   direction : "input";
   clock : true;
   clock_gate_clock_pin : true;
   capacitance : 0.00513;
   rise_capacitance : 0.00503;
   fall_capacitance : 0.00523;
   rise_capacitance_range (0.00503, 0.00621);
   fall_capacitance_range (0.00523, 0.00621);
  }
  pin (GATE) {
   direction : "input";
   clock_gate_enable_pin : true;
   capacitance : 0.00243;
   rise_capacitance : 0.00245;
   fall_capacitance : 0.00241;
   rise_capacitance_range (0.00245, 0.0035);
   fall_capacitance_range (0.00241, 0.0035);
  }
  pin (SCE) {
   direction : "input";
   clock_gate_test_pin : "true";
   capacitance : 0.002347;
   rise_capacitance : 0.002398;
   fall_capacitance : 0.002297;
   rise_capacitance_range (0.002398, 0.00307);
   fall_capacitance_range (0.002297, 0.00308);
  }
 }
}

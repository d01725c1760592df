library (etwave_typ_1p20V_25C) {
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
  lu_table_template (etwave_clkq_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
        cell_rise (etwave_clkq_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.205884, 0.271965, 0.315299, 0.386522, 0.505482, 0.703726, 1.03398", \
            "0.239519, 0.305984, 0.34928, 0.420518, 0.539505, 0.737727, 1.06797", \
            "0.268626, 0.335226, 0.378549, 0.449762, 0.568744, 0.76698, 1.09723", \
            "0.313603, 0.380279, 0.423555, 0.494795, 0.61379, 0.811981, 1.14226", \
            "0.378559, 0.445165, 0.488433, 0.559675, 0.678686, 0.876882, 1.20718", \
            "0.470218, 0.536797, 0.580077, 0.651317, 0.770339, 0.96853, 1.29882", \
            "0.596758, 0.663467, 0.706745, 0.777989, 0.897028, 1.09525, 1.42554" \
          );
        }
        rise_transition (etwave_clkq_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0226694, 0.105297, 0.167222, 0.269987, 0.442339, 0.729966, 1.20946", \
            "0.0226822, 0.105281, 0.167156, 0.270006, 0.44235, 0.729968, 1.20946", \
            "0.0226958, 0.105376, 0.167241, 0.269991, 0.442368, 0.729956, 1.20945", \
            "0.0227057, 0.105407, 0.167225, 0.269967, 0.442352, 0.72994, 1.20946", \
            "0.022743, 0.105407, 0.167234, 0.269953, 0.442384, 0.72995, 1.20946", \
            "0.0229378, 0.105435, 0.167242, 0.269959, 0.442384, 0.729937, 1.20946", \
            "0.0238837, 0.105535, 0.167287, 0.269973, 0.442393, 0.729922, 1.20943" \
          );
          ecsm_waveform (0) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.185185, 0.188872, 0.194338, 0.198623, 0.202385, 0.205884, 0.209304, 0.212865, 0.217007, 0.222963, 0.228666");
          }
          ecsm_waveform (1) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.201764, 0.211124, 0.226512, 0.241144, 0.256186, 0.271965, 0.289047, 0.308266, 0.33181, 0.367315, 0.399972");
          }
          ecsm_waveform (2) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.208016, 0.22063, 0.243373, 0.266359, 0.290188, 0.315299, 0.342379, 0.372969, 0.410595, 0.467181, 0.519565");
          }
          ecsm_waveform (3) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.216307, 0.234658, 0.270649, 0.307627, 0.34603, 0.386522, 0.430288, 0.479732, 0.540636, 0.632439, 0.717349");
          }
          ecsm_waveform (4) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.228202, 0.257215, 0.315914, 0.376321, 0.439158, 0.505482, 0.577225, 0.658325, 0.758253, 0.908885, 1.04836");
          }
          ecsm_waveform (5) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.246965, 0.294459, 0.390993, 0.490547, 0.594224, 0.703726, 0.82213, 0.955967, 1.12096, 1.36969, 1.60009");
          }
          ecsm_waveform (6) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.27783, 0.356227, 0.515914, 0.680835, 0.852575, 1.03398, 1.2302, 1.45196, 1.72537, 2.13762, 2.51956");
          }
          ecsm_waveform (7) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.21882, 0.222492, 0.227962, 0.232252, 0.236021, 0.239519, 0.242939, 0.246507, 0.250644, 0.25662, 0.262296");
          }
          ecsm_waveform (8) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.235687, 0.245109, 0.26051, 0.275142, 0.29016, 0.305984, 0.323052, 0.342274, 0.365791, 0.401363, 0.433917");
          }
          ecsm_waveform (9) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.242117, 0.254627, 0.27737, 0.300343, 0.324188, 0.34928, 0.376339, 0.406933, 0.444526, 0.501202, 0.553643");
          }
          ecsm_waveform (10) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.250365, 0.268644, 0.304643, 0.341618, 0.380021, 0.420518, 0.464263, 0.513706, 0.574649, 0.666437, 0.751409");
          }
          ecsm_waveform (11) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.262203, 0.291205, 0.349904, 0.410315, 0.473154, 0.539505, 0.611254, 0.692342, 0.792254, 0.94291, 1.08237");
          }
          ecsm_waveform (12) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.280956, 0.328448, 0.424983, 0.524538, 0.628213, 0.737727, 0.856125, 0.989958, 1.15495, 1.40367, 1.6341");
          }
          ecsm_waveform (13) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.311821, 0.390218, 0.549906, 0.714829, 0.886569, 1.06797, 1.26419, 1.48596, 1.75937, 2.1716, 2.55356");
          }
          ecsm_waveform (14) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.247888, 0.251623, 0.25705, 0.261372, 0.26512, 0.268626, 0.272045, 0.275596, 0.279746, 0.285726, 0.291427");
          }
          ecsm_waveform (15) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.26521, 0.274446, 0.289754, 0.304383, 0.319441, 0.335226, 0.352269, 0.371478, 0.395129, 0.430468, 0.463319");
          }
          ecsm_waveform (16) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.271217, 0.283898, 0.306629, 0.329609, 0.353425, 0.378549, 0.405643, 0.436225, 0.473871, 0.530497, 0.582918");
          }
          ecsm_waveform (17) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.279509, 0.297905, 0.333894, 0.370873, 0.409277, 0.449762, 0.493544, 0.542985, 0.603885, 0.695661, 0.780661");
          }
          ecsm_waveform (18) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.291447, 0.320465, 0.379163, 0.43957, 0.502416, 0.568744, 0.640495, 0.721575, 0.821531, 0.972116, 1.11164");
          }
          ecsm_waveform (19) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.310214, 0.357709, 0.454246, 0.553798, 0.657466, 0.76698, 0.885376, 1.01921, 1.1842, 1.43295, 1.66336");
          }
          ecsm_waveform (20) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.34108, 0.419477, 0.579166, 0.744071, 0.915828, 1.09723, 1.29344, 1.51521, 1.78862, 2.20087, 2.5828");
          }
          ecsm_waveform (21) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.29286, 0.296548, 0.302032, 0.306328, 0.3101, 0.313603, 0.317028, 0.320595, 0.324738, 0.330705, 0.336399");
          }
          ecsm_waveform (22) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.310184, 0.31952, 0.334771, 0.34942, 0.364452, 0.380279, 0.397301, 0.416499, 0.440178, 0.475582, 0.50837");
          }
          ecsm_waveform (23) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.316347, 0.328959, 0.351657, 0.374625, 0.398467, 0.423555, 0.450664, 0.48122, 0.518882, 0.575557, 0.62785");
          }
          ecsm_waveform (24) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.324518, 0.342926, 0.378925, 0.415894, 0.454292, 0.494795, 0.538563, 0.587992, 0.648893, 0.740702, 0.825611");
          }
          ecsm_waveform (25) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.336489, 0.36549, 0.424187, 0.484598, 0.547446, 0.61379, 0.68553, 0.766612, 0.866539, 1.01719, 1.15671");
          }
          ecsm_waveform (26) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.355243, 0.402738, 0.499274, 0.598824, 0.702499, 0.811981, 0.930427, 1.06423, 1.22921, 1.47797, 1.7084");
          }
          ecsm_waveform (27) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.38611, 0.464507, 0.624197, 0.789089, 0.960875, 1.14226, 1.33848, 1.56024, 1.83366, 2.24588, 2.62784");
          }
          ecsm_waveform (28) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.357779, 0.361462, 0.366959, 0.37127, 0.375053, 0.378559, 0.381987, 0.385561, 0.389702, 0.395686, 0.40136");
          }
          ecsm_waveform (29) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.374975, 0.384362, 0.399651, 0.414305, 0.429333, 0.445165, 0.462194, 0.481397, 0.505058, 0.540355, 0.573293");
          }
          ecsm_waveform (30) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.381228, 0.393826, 0.416538, 0.439505, 0.463351, 0.488433, 0.515543, 0.546098, 0.583772, 0.640438, 0.692766");
          }
          ecsm_waveform (31) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.389393, 0.407807, 0.443809, 0.480779, 0.519178, 0.559675, 0.60345, 0.652882, 0.713762, 0.805604, 0.89056");
          }
          ecsm_waveform (32) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.401378, 0.430376, 0.489073, 0.549485, 0.612338, 0.678686, 0.750429, 0.831504, 0.931457, 1.0821, 1.22165");
          }
          ecsm_waveform (33) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.420132, 0.467628, 0.564165, 0.663716, 0.767396, 0.876882, 0.9953, 1.12914, 1.29411, 1.54285, 1.77327");
          }
          ecsm_waveform (34) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.451003, 0.5294, 0.68909, 0.853986, 1.02575, 1.20718, 1.40338, 1.62513, 1.89855, 2.31078, 2.69273");
          }
          ecsm_waveform (35) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.449081, 0.452884, 0.458478, 0.46286, 0.466672, 0.470218, 0.473668, 0.477245, 0.481416, 0.487418, 0.493138");
          }
          ecsm_waveform (36) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.466586, 0.475991, 0.491271, 0.505931, 0.520976, 0.536797, 0.553809, 0.573, 0.596705, 0.632074, 0.664902");
          }
          ecsm_waveform (37) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.472695, 0.485454, 0.508167, 0.531142, 0.55498, 0.580077, 0.607184, 0.637747, 0.675408, 0.732075, 0.784397");
          }
          ecsm_waveform (38) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.480985, 0.49944, 0.535447, 0.572416, 0.610816, 0.651317, 0.695092, 0.744523, 0.805405, 0.89722, 0.982129");
          }
          ecsm_waveform (39) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.493005, 0.522025, 0.580726, 0.641136, 0.703991, 0.770339, 0.842082, 0.923157, 1.02311, 1.17369, 1.31326");
          }
          ecsm_waveform (40) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.511788, 0.559288, 0.655826, 0.75538, 0.859054, 0.96853, 1.08694, 1.22077, 1.38576, 1.63449, 1.86496");
          }
          ecsm_waveform (41) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.542668, 0.621066, 0.780758, 0.945653, 1.11742, 1.29882, 1.49504, 1.71683, 1.99022, 2.40245, 2.7844");
          }
          ecsm_waveform (42) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.574163, 0.578391, 0.58438, 0.589043, 0.59307, 0.596758, 0.60033, 0.604012, 0.608264, 0.614353, 0.620163");
          }
          ecsm_waveform (43) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.592747, 0.602403, 0.617858, 0.632573, 0.64764, 0.663467, 0.68048, 0.699671, 0.723393, 0.758744, 0.791595");
          }
          ecsm_waveform (44) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.598932, 0.611997, 0.634797, 0.657793, 0.681637, 0.706745, 0.733854, 0.764423, 0.802084, 0.858747, 0.911089");
          }
          ecsm_waveform (45) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.60746, 0.62606, 0.662101, 0.699081, 0.737489, 0.777989, 0.821768, 0.871202, 0.932073, 1.02392, 1.10887");
          }
          ecsm_waveform (46) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.619615, 0.648688, 0.707407, 0.767821, 0.830679, 0.897028, 0.968773, 1.04984, 1.1498, 1.30037, 1.43991");
          }
          ecsm_waveform (47) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.63846, 0.685979, 0.782527, 0.882084, 0.985764, 1.09525, 1.21367, 1.34749, 1.51245, 1.76117, 1.99158");
          }
          ecsm_waveform (48) {
            index_1 ("0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95");
            values ("0.669367, 0.747776, 0.907473, 1.07237, 1.24413, 1.42554, 1.62175, 1.84349, 2.1169, 2.52915, 2.91112");
          }
        }
        cell_fall (etwave_clkq_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.197708, 0.253345, 0.287977, 0.344719, 0.439455, 0.597236, 0.86015", \
            "0.231734, 0.28776, 0.322379, 0.379118, 0.473853, 0.631637, 0.894551", \
            "0.26129, 0.31744, 0.352031, 0.408782, 0.503526, 0.661301, 0.924214", \
            "0.305558, 0.361762, 0.396341, 0.453091, 0.547844, 0.705626, 0.968536", \
            "0.367657, 0.423789, 0.458383, 0.515133, 0.609876, 0.767662, 1.03057", \
            "0.450853, 0.50694, 0.54153, 0.59828, 0.693024, 0.850802, 1.11371", \
            "0.559039, 0.615068, 0.649647, 0.706401, 0.801149, 0.958933, 1.22184" \
          );
        }
        fall_transition (etwave_clkq_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0184158, 0.0807523, 0.126205, 0.202291, 0.330187, 0.543757, 0.899937", \
            "0.0184272, 0.0807176, 0.126215, 0.202309, 0.330268, 0.543758, 0.89993", \
            "0.0183966, 0.0807225, 0.126132, 0.202255, 0.330235, 0.543772, 0.899943", \
            "0.0184075, 0.0806099, 0.126137, 0.202297, 0.33027, 0.543872, 0.899998", \
            "0.0183873, 0.0807293, 0.126143, 0.202262, 0.330255, 0.543863, 0.899999", \
            "0.0183819, 0.0807158, 0.126129, 0.20225, 0.330237, 0.543838, 0.899998", \
            "0.0183236, 0.0806754, 0.126092, 0.202256, 0.33025, 0.543865, 0.899972" \
          );
          ecsm_waveform (0) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.181413, 0.184037, 0.18818, 0.19166, 0.194775, 0.197708, 0.200568, 0.203458, 0.206596, 0.210708, 0.214293");
          }
          ecsm_waveform (1) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.195093, 0.202805, 0.216137, 0.228495, 0.240795, 0.253345, 0.266506, 0.28059, 0.29689, 0.319102, 0.338341");
          }
          ecsm_waveform (2) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.199933, 0.210954, 0.230304, 0.249129, 0.268257, 0.287977, 0.308618, 0.330823, 0.356509, 0.391825, 0.422532");
          }
          ecsm_waveform (3) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.207102, 0.222923, 0.252622, 0.282501, 0.313093, 0.344719, 0.377874, 0.413684, 0.454913, 0.511917, 0.561528");
          }
          ecsm_waveform (4) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.217367, 0.2416, 0.289359, 0.337951, 0.387826, 0.439455, 0.493629, 0.552097, 0.619547, 0.712877, 0.794256");
          }
          ecsm_waveform (5) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.233114, 0.271982, 0.350215, 0.43012, 0.512222, 0.597236, 0.686484, 0.782855, 0.893972, 1.04779, 1.18223");
          }
          ecsm_waveform (6) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.258413, 0.322241, 0.451476, 0.583642, 0.719476, 0.86015, 1.00785, 1.16738, 1.35141, 1.60629, 1.82911");
          }
          ecsm_waveform (7) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.215452, 0.218076, 0.222207, 0.225695, 0.228798, 0.231734, 0.234593, 0.237479, 0.240634, 0.244706, 0.248335");
          }
          ecsm_waveform (8) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.229266, 0.237149, 0.250561, 0.2629, 0.275203, 0.28776, 0.300894, 0.315024, 0.331278, 0.353588, 0.372836");
          }
          ecsm_waveform (9) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.234374, 0.245356, 0.264707, 0.283532, 0.302659, 0.322379, 0.343027, 0.365254, 0.390923, 0.426151, 0.456892");
          }
          ecsm_waveform (10) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.241563, 0.257312, 0.287026, 0.316905, 0.347489, 0.379118, 0.412285, 0.448084, 0.489334, 0.546334, 0.59597");
          }
          ecsm_waveform (11) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.25179, 0.276002, 0.323762, 0.372354, 0.42223, 0.473853, 0.528048, 0.58656, 0.654029, 0.747332, 0.828753");
          }
          ecsm_waveform (12) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.267509, 0.306384, 0.384618, 0.46452, 0.546624, 0.631637, 0.720887, 0.817257, 0.928376, 1.08221, 1.21664");
          }
          ecsm_waveform (13) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.292815, 0.356642, 0.485877, 0.618044, 0.753878, 0.894551, 1.04225, 1.20178, 1.38581, 1.64069, 1.86351");
          }
          ecsm_waveform (14) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.245022, 0.247622, 0.251793, 0.255226, 0.258349, 0.26129, 0.264145, 0.267043, 0.27019, 0.274326, 0.277827");
          }
          ecsm_waveform (15) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.258894, 0.26698, 0.28018, 0.292559, 0.304848, 0.31744, 0.330569, 0.344634, 0.360902, 0.383, 0.402129");
          }
          ecsm_waveform (16) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.264073, 0.275085, 0.294377, 0.313191, 0.332316, 0.352031, 0.372657, 0.39494, 0.420509, 0.455924, 0.486559");
          }
          ecsm_waveform (17) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.271116, 0.286996, 0.316691, 0.346573, 0.377164, 0.408782, 0.441939, 0.477734, 0.518946, 0.575907, 0.625509");
          }
          ecsm_waveform (18) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.281418, 0.305671, 0.353422, 0.402013, 0.451892, 0.503526, 0.557701, 0.61621, 0.683657, 0.77701, 0.858338");
          }
          ecsm_waveform (19) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.297179, 0.336049, 0.414284, 0.494188, 0.576285, 0.661301, 0.750545, 0.846914, 0.958056, 1.11187, 1.24626");
          }
          ecsm_waveform (20) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.32248, 0.386308, 0.515541, 0.64771, 0.783544, 0.924214, 1.07191, 1.23145, 1.41548, 1.67035, 1.89317");
          }
          ecsm_waveform (21) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.289282, 0.291902, 0.296038, 0.299516, 0.302626, 0.305558, 0.308416, 0.311304, 0.314445, 0.318548, 0.322142");
          }
          ecsm_waveform (22) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.303145, 0.311213, 0.324499, 0.33688, 0.349179, 0.361762, 0.374858, 0.389007, 0.405109, 0.427525, 0.446726");
          }
          ecsm_waveform (23) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.308632, 0.319419, 0.3387, 0.357506, 0.376625, 0.396341, 0.416995, 0.43927, 0.464837, 0.500186, 0.530743");
          }
          ecsm_waveform (24) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.315472, 0.331303, 0.361012, 0.390893, 0.421481, 0.453091, 0.486268, 0.522029, 0.563309, 0.620251, 0.669926");
          }
          ecsm_waveform (25) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.325759, 0.349989, 0.397744, 0.446335, 0.496214, 0.547844, 0.602038, 0.660551, 0.728014, 0.821302, 0.902769");
          }
          ecsm_waveform (26) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.341494, 0.380369, 0.458604, 0.538506, 0.620609, 0.705626, 0.794888, 0.891277, 1.00248, 1.15638, 1.29085");
          }
          ecsm_waveform (27) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.366801, 0.430627, 0.55986, 0.69203, 0.827865, 0.968536, 1.11625, 1.27579, 1.45986, 1.71475, 1.93758");
          }
          ecsm_waveform (28) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.351374, 0.353986, 0.358144, 0.361598, 0.364729, 0.367657, 0.370513, 0.373408, 0.376531, 0.380692, 0.384135");
          }
          ecsm_waveform (29) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.365282, 0.373356, 0.386536, 0.398913, 0.411203, 0.423789, 0.436922, 0.45097, 0.467265, 0.489312, 0.50851");
          }
          ecsm_waveform (30) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.370405, 0.381423, 0.400728, 0.419543, 0.438668, 0.458383, 0.479012, 0.501285, 0.526871, 0.562268, 0.592945");
          }
          ecsm_waveform (31) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.377473, 0.393352, 0.423042, 0.452923, 0.483514, 0.515133, 0.54828, 0.584094, 0.625304, 0.682305, 0.731894");
          }
          ecsm_waveform (32) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.387771, 0.412023, 0.459773, 0.508363, 0.558239, 0.609876, 0.664063, 0.722567, 0.790028, 0.883377, 0.964763");
          }
          ecsm_waveform (33) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.403533, 0.442399, 0.520634, 0.600538, 0.682641, 0.767662, 0.85692, 0.953316, 1.0645, 1.21838, 1.35285");
          }
          ecsm_waveform (34) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.428831, 0.492658, 0.621892, 0.754061, 0.889896, 1.03057, 1.17828, 1.33782, 1.52189, 1.77681, 1.99966");
          }
          ecsm_waveform (35) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.434632, 0.43722, 0.441368, 0.444801, 0.447917, 0.450853, 0.453706, 0.4566, 0.45975, 0.463871, 0.467399");
          }
          ecsm_waveform (36) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.448424, 0.4565, 0.469688, 0.482065, 0.494353, 0.50694, 0.520069, 0.534129, 0.550404, 0.572484, 0.591621");
          }
          ecsm_waveform (37) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.453583, 0.464589, 0.483881, 0.502693, 0.521816, 0.54153, 0.562157, 0.584437, 0.610011, 0.645423, 0.676062");
          }
          ecsm_waveform (38) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.460627, 0.476503, 0.506192, 0.536071, 0.566662, 0.59828, 0.631436, 0.667233, 0.708442, 0.76541, 0.815001");
          }
          ecsm_waveform (39) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.470925, 0.495174, 0.542921, 0.591511, 0.64139, 0.693024, 0.747203, 0.805711, 0.873158, 0.966513, 1.04783");
          }
          ecsm_waveform (40) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.486684, 0.525548, 0.603782, 0.683686, 0.765785, 0.850802, 0.940048, 1.03643, 1.14762, 1.30151, 1.43595");
          }
          ecsm_waveform (41) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.51198, 0.575806, 0.70504, 0.837209, 0.973043, 1.11371, 1.26142, 1.42097, 1.60504, 1.85995, 2.0828");
          }
          ecsm_waveform (42) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.542852, 0.545439, 0.549577, 0.553002, 0.556114, 0.559039, 0.561883, 0.564771, 0.567901, 0.572042, 0.575496");
          }
          ecsm_waveform (43) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.556547, 0.564623, 0.577826, 0.590199, 0.602482, 0.615068, 0.628186, 0.642267, 0.658501, 0.680669, 0.699815");
          }
          ecsm_waveform (44) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.561787, 0.572762, 0.592019, 0.610819, 0.629937, 0.649647, 0.670273, 0.692563, 0.718111, 0.753537, 0.784158");
          }
          ecsm_waveform (45) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.568776, 0.584637, 0.614322, 0.644196, 0.674785, 0.706401, 0.739562, 0.77535, 0.816578, 0.873508, 0.923154");
          }
          ecsm_waveform (46) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.579068, 0.603307, 0.651046, 0.699635, 0.749515, 0.801149, 0.855335, 0.913844, 0.981296, 1.07464, 1.15601");
          }
          ecsm_waveform (47) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.594819, 0.633676, 0.711907, 0.791811, 0.873911, 0.958933, 1.04818, 1.14458, 1.25577, 1.40967, 1.54408");
          }
          ecsm_waveform (48) {
            index_1 ("0.95, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.05");
            values ("0.620111, 0.683932, 0.813165, 0.945335, 1.08117, 1.22184, 1.36955, 1.52908, 1.71314, 1.96801, 2.19082");
          }
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
}

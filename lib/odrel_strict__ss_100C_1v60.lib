/* odrel_strict__ss_100C_1v60: written by odrel.characterize from ngspice runs on the netlists of signoff extract */
library (odrel_strict__ss_100C_1v60) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  default_max_transition : 1.5;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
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
  nom_temperature : 100;
  nom_voltage : 1.6;
  voltage_map (VPWR, 1.6);
  voltage_map (VPB, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  operating_conditions (ss_100C_1v60) {
    process : 1;
    temperature : 100;
    voltage : 1.6;
  }
  default_operating_conditions : ss_100C_1v60;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
    index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
  }
  cell (odrel_strict__xor2_1) {
    area : 32.5312;
    cell_footprint : "odrel_strict__xor2";
    cell_leakage_power : 1.16612;
    leakage_power () {
      when : "!A&!B";
      value : 1.11144;
    }
    leakage_power () {
      when : "!A&B";
      value : 1.10053;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.784414;
    }
    leakage_power () {
      when : "A&B";
      value : 1.66808;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
      related_bias_pin : VNB;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
      related_bias_pin : VPB;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00535959;
      rise_capacitance : 0.00534805;
      fall_capacitance : 0.00537112;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00461633;
      rise_capacitance : 0.00462342;
      fall_capacitance : 0.00460923;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "A^B";
      max_capacitance : 0.0299379;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "!B";
        cell_rise ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.231586, 0.273471, 0.44435, 1.09458, 3.19553", \
            "0.246225, 0.288757, 0.459819, 1.10911, 3.20856", \
            "0.285807, 0.330695, 0.507613, 1.15853, 3.25573", \
            "0.380646, 0.425642, 0.60798, 1.26713, 3.36455", \
            "0.543014, 0.588945, 0.769533, 1.42822, 3.53014" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.194844, 0.259809, 0.519092, 1.46814, 4.48582", \
            "0.194816, 0.259802, 0.519108, 1.46816, 4.48583", \
            "0.194875, 0.259827, 0.51912, 1.46816, 4.48583", \
            "0.186196, 0.252241, 0.516542, 1.46814, 4.48575", \
            "0.187934, 0.248404, 0.500423, 1.45597, 4.48588" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.375264, 0.39973, 0.476539, 0.70071, 1.36088", \
            "0.381202, 0.405771, 0.48237, 0.706568, 1.36707", \
            "0.410531, 0.435159, 0.512696, 0.736707, 1.39733", \
            "0.510487, 0.535575, 0.614942, 0.84127, 1.50355", \
            "0.716923, 0.7461, 0.835832, 1.07541, 1.74236" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0971143, 0.117636, 0.192429, 0.451426, 1.31664", \
            "0.0971157, 0.11764, 0.192489, 0.451465, 1.31671", \
            "0.0972753, 0.117771, 0.192449, 0.451531, 1.31667", \
            "0.100931, 0.120589, 0.193327, 0.451656, 1.31686", \
            "0.119721, 0.139992, 0.212392, 0.466744, 1.32161" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.196813, 0.241668, 0.415827, 1.0476, 3.05448", \
            "0.204885, 0.250972, 0.426865, 1.06004, 3.06742", \
            "0.237228, 0.283676, 0.462577, 1.0982, 3.10712", \
            "0.327357, 0.381456, 0.563574, 1.20305, 3.21512", \
            "0.452644, 0.538408, 0.803009, 1.49925, 3.51576" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.168275, 0.229954, 0.476203, 1.37822, 4.24793", \
            "0.168279, 0.229952, 0.476209, 1.37827, 4.24793", \
            "0.168326, 0.229947, 0.476224, 1.37823, 4.24789", \
            "0.21028, 0.260315, 0.48406, 1.37832, 4.24794", \
            "0.357406, 0.417064, 0.633481, 1.41872, 4.24808" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.132818, 0.160872, 0.269122, 0.657034, 1.88368", \
            "0.143213, 0.171497, 0.279899, 0.668141, 1.89488", \
            "0.185899, 0.214973, 0.32505, 0.713292, 1.94018", \
            "0.320873, 0.35744, 0.473181, 0.863689, 2.08866", \
            "0.56305, 0.627317, 0.827816, 1.29736, 2.52324" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.116913, 0.151432, 0.290295, 0.801708, 2.42927", \
            "0.116903, 0.151408, 0.290343, 0.801756, 2.42931", \
            "0.115819, 0.151072, 0.290413, 0.801763, 2.42918", \
            "0.167676, 0.19343, 0.305408, 0.801893, 2.42941", \
            "0.313868, 0.356465, 0.489325, 0.878042, 2.42945" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "!A";
        cell_rise ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.201467, 0.244763, 0.415046, 1.04218, 3.04672", \
            "0.214804, 0.258427, 0.428933, 1.05591, 3.05988", \
            "0.255788, 0.3002, 0.473576, 1.1017, 3.10521", \
            "0.349181, 0.392681, 0.567309, 1.19954, 3.20362", \
            "0.49907, 0.543339, 0.716132, 1.34587, 3.35223" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.168368, 0.229962, 0.476186, 1.37827, 4.2479", \
            "0.168369, 0.229966, 0.47621, 1.37827, 4.24788", \
            "0.16842, 0.22997, 0.476224, 1.37824, 4.24795", \
            "0.166788, 0.228238, 0.475354, 1.37831, 4.24796", \
            "0.180205, 0.235687, 0.473215, 1.37511, 4.24811" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.348524, 0.373302, 0.451717, 0.678312, 1.34", \
            "0.353493, 0.378282, 0.456493, 0.683203, 1.34539", \
            "0.387115, 0.411982, 0.490713, 0.716948, 1.37942", \
            "0.513145, 0.538333, 0.618331, 0.846006, 1.50788", \
            "0.760684, 0.789653, 0.878761, 1.11853, 1.78654" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0969828, 0.117268, 0.191223, 0.450369, 1.31617", \
            "0.0970046, 0.1173, 0.191229, 0.450483, 1.31632", \
            "0.0971045, 0.117343, 0.191235, 0.45058, 1.31669", \
            "0.0992472, 0.119012, 0.191798, 0.450522, 1.3168", \
            "0.121871, 0.141128, 0.211844, 0.466537, 1.32121" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.212321, 0.258507, 0.440914, 1.10462, 3.21241", \
            "0.22264, 0.269276, 0.452039, 1.11634, 3.22441", \
            "0.25777, 0.305011, 0.489676, 1.1548, 3.26382", \
            "0.35161, 0.404107, 0.590612, 1.25845, 3.369", \
            "0.496133, 0.575862, 0.833658, 1.54698, 3.66067" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.194684, 0.259717, 0.519049, 1.46809, 4.48568", \
            "0.1947, 0.25972, 0.51906, 1.46811, 4.48573", \
            "0.194833, 0.259813, 0.519104, 1.46817, 4.48583", \
            "0.226424, 0.283298, 0.525127, 1.46825, 4.48569", \
            "0.367243, 0.430119, 0.65912, 1.50238, 4.48596" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.129228, 0.157181, 0.265315, 0.653155, 1.87977", \
            "0.141572, 0.169558, 0.277131, 0.665272, 1.89174", \
            "0.182297, 0.21087, 0.320124, 0.708028, 1.9349", \
            "0.301233, 0.335401, 0.451827, 0.842434, 2.07025", \
            "0.540355, 0.595328, 0.768888, 1.22269, 2.45423" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.116908, 0.151432, 0.290342, 0.801727, 2.4293", \
            "0.116871, 0.151422, 0.290378, 0.801771, 2.42928", \
            "0.116026, 0.15106, 0.290403, 0.801663, 2.42909", \
            "0.149409, 0.179733, 0.302433, 0.801882, 2.42943", \
            "0.25907, 0.295683, 0.424109, 0.857238, 2.4297" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00950521, 0.00932283, 0.00879815, 0.00790736, 0.00620822", \
            "0.00947692, 0.00931563, 0.0088008, 0.00788151, 0.00610356", \
            "0.00895818, 0.00891871, 0.00867221, 0.0078597, 0.00599635", \
            "0.00835372, 0.0083725, 0.00837506, 0.00796357, 0.00620028", \
            "0.00876936, 0.00879103, 0.0088572, 0.00885961, 0.0075521" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0218347, 0.0218261, 0.0215253, 0.0209143, 0.0204776", \
            "0.021507, 0.0215052, 0.0212155, 0.0206033, 0.0201909", \
            "0.0211174, 0.0211158, 0.020876, 0.0202706, 0.0198461", \
            "0.0206789, 0.0206924, 0.02062, 0.0202316, 0.0198662", \
            "0.0208699, 0.0209064, 0.0209945, 0.020919, 0.0205988" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0146466, 0.0147079, 0.0147448, 0.0145421, 0.0134681", \
            "0.0144104, 0.01454, 0.0146869, 0.0145491, 0.0135249", \
            "0.0140069, 0.0141473, 0.014421, 0.0144149, 0.0134869", \
            "0.013718, 0.0137983, 0.0140312, 0.0142456, 0.0135485", \
            "0.0137527, 0.013768, 0.0138424, 0.0140165, 0.0135512" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-1.70498e-05, 1.10514e-05, 7.89299e-05, 0.000193781, 0.000361358", \
            "-0.000308337, -0.000258107, -0.000150307, -7.91063e-06, 0.00014009", \
            "-0.000752674, -0.000643876, -0.000430815, -0.000202353, -2.9039e-05", \
            "-0.00114022, -0.00104935, -0.000785217, -0.000409713, -0.000143627", \
            "-0.000938689, -0.000944554, -0.0008899, -0.000613268, -0.000268" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00803897, 0.00802648, 0.00788532, 0.00745595, 0.00633371", \
            "0.00801032, 0.00800268, 0.00787708, 0.00744356, 0.00628157", \
            "0.00759747, 0.00764177, 0.00764284, 0.00731226, 0.00612781", \
            "0.00723293, 0.00728209, 0.00738898, 0.00728912, 0.00623134", \
            "0.00790155, 0.00793142, 0.00802246, 0.00812654, 0.00740088" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0190783, 0.0191093, 0.0190341, 0.0188239, 0.0186379", \
            "0.0188187, 0.0188515, 0.0187806, 0.0185723, 0.0183965", \
            "0.0185361, 0.0185737, 0.0185312, 0.0183175, 0.0181379", \
            "0.018484, 0.0185306, 0.0185976, 0.0185077, 0.0183233", \
            "0.0193408, 0.01938, 0.0195055, 0.0196112, 0.0195274" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0144285, 0.0144468, 0.0144542, 0.0141647, 0.0127071", \
            "0.0143013, 0.0143428, 0.0143843, 0.0141248, 0.0127041", \
            "0.0140829, 0.014145, 0.014257, 0.0140493, 0.0126877", \
            "0.0139078, 0.0139551, 0.01408, 0.0140457, 0.0128578", \
            "0.013951, 0.0139652, 0.01402, 0.014058, 0.0131026" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.000937313, 0.000953678, 0.000995848, 0.00106832, 0.00118479", \
            "0.000819789, 0.00085033, 0.000908172, 0.00100447, 0.00110434", \
            "0.000592488, 0.000657088, 0.000790502, 0.000932499, 0.00104911", \
            "0.000337542, 0.000404358, 0.000584331, 0.000830731, 0.00101051", \
            "0.000423845, 0.000435026, 0.000509283, 0.000720953, 0.000952694" \
          );
        }
      }
    }
  }
}

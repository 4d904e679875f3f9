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
    area : 17.5168;
    cell_footprint : "odrel_strict__xor2";
    cell_leakage_power : 2.26738;
    leakage_power () {
      when : "!A&!B";
      value : 2.36048;
    }
    leakage_power () {
      when : "!A&B";
      value : 2.23306;
    }
    leakage_power () {
      when : "A&!B";
      value : 1.42856;
    }
    leakage_power () {
      when : "A&B";
      value : 3.04742;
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
      capacitance : 0.0039558;
      rise_capacitance : 0.00394071;
      fall_capacitance : 0.00397089;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00355232;
      rise_capacitance : 0.00356442;
      fall_capacitance : 0.00354021;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "A^B";
      max_capacitance : 0.0496506;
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
            "0.171426, 0.201168, 0.314994, 0.730882, 2.06366", \
            "0.183482, 0.213115, 0.326937, 0.743123, 2.07554", \
            "0.227842, 0.257622, 0.372969, 0.79018, 2.12275", \
            "0.345125, 0.375572, 0.492468, 0.913722, 2.24683", \
            "0.551574, 0.584814, 0.702773, 1.12617, 2.46118" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0941107, 0.135295, 0.29982, 0.901285, 2.81268", \
            "0.0941146, 0.135295, 0.299862, 0.90134, 2.81272", \
            "0.0943215, 0.135396, 0.299871, 0.901281, 2.81272", \
            "0.0926367, 0.133801, 0.29826, 0.901491, 2.8125", \
            "0.101741, 0.138241, 0.293753, 0.896307, 2.81276" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.195099, 0.213768, 0.268628, 0.423389, 0.88191", \
            "0.205434, 0.224107, 0.278416, 0.433363, 0.891721", \
            "0.238964, 0.257644, 0.312856, 0.467562, 0.925779", \
            "0.324283, 0.344774, 0.404089, 0.562828, 1.02131", \
            "0.440492, 0.465962, 0.536586, 0.709498, 1.17474" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0447574, 0.0596573, 0.112069, 0.295446, 0.906654", \
            "0.044763, 0.0596072, 0.112002, 0.295257, 0.906875", \
            "0.0449087, 0.0597633, 0.112357, 0.295218, 0.906445", \
            "0.051153, 0.0661708, 0.117823, 0.298045, 0.907434", \
            "0.0693918, 0.0858241, 0.138443, 0.314835, 0.912774" \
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
            "0.092581, 0.120745, 0.229808, 0.625795, 1.88429", \
            "0.102832, 0.131525, 0.241273, 0.637955, 1.89662", \
            "0.138456, 0.167325, 0.278049, 0.675218, 1.93484", \
            "0.198428, 0.242892, 0.378998, 0.781297, 2.04238", \
            "0.248325, 0.32866, 0.553506, 1.0711, 2.34442" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0717644, 0.110624, 0.265424, 0.830924, 2.62873", \
            "0.0718757, 0.110668, 0.265452, 0.830969, 2.62872", \
            "0.0764505, 0.112698, 0.265466, 0.830959, 2.6286", \
            "0.126646, 0.162734, 0.293837, 0.831235, 2.62854", \
            "0.254994, 0.301627, 0.456624, 0.929211, 2.62994" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.069483, 0.0892578, 0.163291, 0.424368, 1.24692", \
            "0.0793417, 0.0991767, 0.173234, 0.43445, 1.25708", \
            "0.121866, 0.14129, 0.215621, 0.476475, 1.29925", \
            "0.216063, 0.249474, 0.350361, 0.616152, 1.43581", \
            "0.362132, 0.418534, 0.591786, 0.994949, 1.83825" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0646217, 0.0882138, 0.182797, 0.530856, 1.63948", \
            "0.0643683, 0.088095, 0.182885, 0.531028, 1.63938", \
            "0.0701034, 0.0909874, 0.182491, 0.53104, 1.63951", \
            "0.12457, 0.150116, 0.228673, 0.53456, 1.63924", \
            "0.235333, 0.278308, 0.401965, 0.69531, 1.65236" \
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
            "0.131818, 0.161022, 0.272187, 0.669596, 1.92822", \
            "0.144226, 0.173265, 0.284267, 0.681623, 1.94038", \
            "0.189652, 0.218396, 0.329049, 0.726411, 1.98572", \
            "0.299297, 0.328489, 0.438781, 0.836495, 2.09624", \
            "0.482863, 0.517689, 0.63026, 1.02749, 2.28683" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0728975, 0.111135, 0.265486, 0.830929, 2.62851", \
            "0.0728756, 0.111144, 0.265464, 0.830881, 2.6286", \
            "0.0730863, 0.111217, 0.265493, 0.830964, 2.62871", \
            "0.07976, 0.115187, 0.266207, 0.83103, 2.62876", \
            "0.103288, 0.134972, 0.272298, 0.83196, 2.62908" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.175372, 0.194095, 0.249318, 0.404982, 0.863932", \
            "0.183236, 0.201889, 0.257151, 0.412729, 0.871771", \
            "0.219282, 0.237974, 0.293446, 0.449133, 0.908424", \
            "0.318366, 0.338609, 0.397964, 0.557559, 1.01581", \
            "0.440347, 0.466201, 0.53579, 0.706164, 1.17199" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0447625, 0.0596, 0.111845, 0.295251, 0.907016", \
            "0.0447971, 0.0597127, 0.111788, 0.295131, 0.906969", \
            "0.044924, 0.0598896, 0.1121, 0.294909, 0.906439", \
            "0.0517928, 0.0666918, 0.118624, 0.298562, 0.907276", \
            "0.0746169, 0.0897032, 0.138457, 0.313722, 0.914645" \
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
            "0.116194, 0.146027, 0.26229, 0.683371, 2.01921", \
            "0.127373, 0.157372, 0.273586, 0.695087, 2.03101", \
            "0.16292, 0.193228, 0.310484, 0.731929, 2.06801", \
            "0.233905, 0.274801, 0.409463, 0.833923, 2.1721", \
            "0.31335, 0.383169, 0.592824, 1.11477, 2.46068" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0934061, 0.134941, 0.299765, 0.901349, 2.81246", \
            "0.093496, 0.134993, 0.299768, 0.90135, 2.8127", \
            "0.0956901, 0.135988, 0.300028, 0.90134, 2.81259", \
            "0.139182, 0.177887, 0.322388, 0.901752, 2.8126", \
            "0.262053, 0.311173, 0.474354, 0.987429, 2.81333" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0751974, 0.0949592, 0.168954, 0.430038, 1.25257", \
            "0.0863003, 0.106039, 0.179611, 0.440754, 1.26341", \
            "0.123093, 0.14304, 0.21764, 0.478526, 1.30052", \
            "0.209854, 0.238508, 0.330311, 0.598351, 1.42194", \
            "0.354068, 0.403906, 0.554435, 0.914631, 1.7639" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0646228, 0.0882781, 0.182797, 0.53103, 1.63935", \
            "0.0644466, 0.0881732, 0.182908, 0.530878, 1.63941", \
            "0.0674313, 0.0899123, 0.182696, 0.531083, 1.6395", \
            "0.104559, 0.127701, 0.211229, 0.534347, 1.6396", \
            "0.200175, 0.232935, 0.336476, 0.639089, 1.65176" \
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
            "0.00720886, 0.00721808, 0.00710003, 0.00677524, 0.00665231", \
            "0.00706222, 0.00705439, 0.00694291, 0.00666204, 0.00647391", \
            "0.00664928, 0.00666627, 0.00664769, 0.00648088, 0.0062755", \
            "0.00622614, 0.00625181, 0.00633007, 0.00641156, 0.00629361", \
            "0.00696713, 0.00696566, 0.00699937, 0.00715719, 0.00716257" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0172729, 0.0173912, 0.017444, 0.0173176, 0.0171679", \
            "0.0171172, 0.0172195, 0.0172843, 0.0171319, 0.0170252", \
            "0.0169035, 0.0169998, 0.0171096, 0.0169793, 0.0168731", \
            "0.0166896, 0.0167745, 0.016979, 0.0170827, 0.0170563", \
            "0.0172405, 0.0172591, 0.0174087, 0.0176401, 0.0176768" \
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
            "0.0112532, 0.0113004, 0.011367, 0.0114007, 0.0113526", \
            "0.0110849, 0.0111821, 0.0113246, 0.0114036, 0.0114009", \
            "0.0108871, 0.0109562, 0.0111225, 0.0112548, 0.0113245", \
            "0.0108197, 0.0108457, 0.0109326, 0.011132, 0.0113347", \
            "0.0115403, 0.0114289, 0.0112542, 0.0111516, 0.0112302" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.000104269, 0.000138802, 0.000232117, 0.000384011, 0.000595465", \
            "-0.000282503, -0.000230066, -0.000114399, 6.22628e-05, 0.000258965", \
            "-0.000633547, -0.000564262, -0.000399699, -0.000190317, 1.09127e-05", \
            "-0.000637791, -0.000623642, -0.000531015, -0.000311825, -7.87715e-05", \
            "0.000530673, 0.000404277, 0.000137464, -5.56498e-05, -1.83879e-05" \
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
            "0.0043339, 0.00446177, 0.00467319, 0.00476714, 0.00480422", \
            "0.00425268, 0.00435259, 0.00455216, 0.00466458, 0.00467848", \
            "0.0039206, 0.00400536, 0.00417061, 0.00433105, 0.00436274", \
            "0.003821, 0.0038594, 0.00398639, 0.00417007, 0.004295", \
            "0.00493094, 0.00491722, 0.00493924, 0.0051123, 0.00523408" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0149545, 0.0150692, 0.0152136, 0.0152443, 0.0152088", \
            "0.014808, 0.0149183, 0.0150819, 0.0150845, 0.0150682", \
            "0.0146295, 0.0147348, 0.0149074, 0.0149602, 0.014959", \
            "0.0147882, 0.014859, 0.0150689, 0.0152836, 0.0153607", \
            "0.0161645, 0.0161573, 0.0162703, 0.0165325, 0.0166835" \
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
            "0.0120803, 0.0121154, 0.0121701, 0.0122542, 0.0122738", \
            "0.011956, 0.0120022, 0.0120862, 0.0121894, 0.0122367", \
            "0.0118278, 0.0118727, 0.0119772, 0.0121075, 0.0121774", \
            "0.0117795, 0.0118086, 0.011893, 0.0120585, 0.0123064", \
            "0.0123898, 0.0123298, 0.0122257, 0.0121695, 0.0122279" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00133508, 0.00135157, 0.00140413, 0.00149763, 0.00163786", \
            "0.00118048, 0.00121466, 0.00129307, 0.00141005, 0.00153431", \
            "0.000979837, 0.00103519, 0.00116718, 0.00131767, 0.00145408", \
            "0.000896965, 0.000932476, 0.0010494, 0.00125028, 0.0014418", \
            "0.00162256, 0.00155732, 0.00144047, 0.00140655, 0.00149454" \
          );
        }
      }
    }
  }
}

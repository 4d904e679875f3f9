/* odrel_strict__tt_025C_1v80: written by odrel.characterize from ngspice runs on the netlists of signoff extract */
library (odrel_strict__tt_025C_1v80) {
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
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map (VPWR, 1.8);
  voltage_map (VPB, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : tt_025C_1v80;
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
    cell_leakage_power : 0.343212;
    leakage_power () {
      when : "!A&!B";
      value : 0.422847;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.390074;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.193404;
    }
    leakage_power () {
      when : "A&B";
      value : 0.366523;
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
      capacitance : 0.00399764;
      rise_capacitance : 0.00397923;
      fall_capacitance : 0.00401606;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00362314;
      rise_capacitance : 0.00363147;
      fall_capacitance : 0.00361481;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "A^B";
      max_capacitance : 0.1;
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
            "0.116631, 0.139606, 0.227507, 0.549946, 1.58343", \
            "0.126942, 0.149774, 0.237898, 0.560626, 1.59408", \
            "0.160649, 0.183718, 0.273467, 0.598201, 1.63172", \
            "0.222884, 0.246371, 0.337198, 0.663658, 1.69868", \
            "0.301118, 0.327408, 0.418252, 0.745567, 1.78081" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0716293, 0.104038, 0.233008, 0.703939, 2.20071", \
            "0.0716295, 0.104041, 0.232967, 0.703903, 2.20058", \
            "0.0720494, 0.104221, 0.233044, 0.703997, 2.20087", \
            "0.0672488, 0.0985837, 0.228146, 0.702487, 2.20091", \
            "0.0782473, 0.106229, 0.225899, 0.696499, 2.19732" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.135972, 0.149085, 0.187052, 0.292145, 0.596643", \
            "0.14516, 0.158227, 0.195908, 0.30115, 0.60563", \
            "0.177614, 0.190774, 0.229417, 0.334855, 0.63929", \
            "0.25163, 0.266728, 0.309586, 0.420072, 0.725445", \
            "0.372259, 0.391305, 0.443585, 0.565805, 0.875014" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0309283, 0.0413382, 0.0772788, 0.198566, 0.603134", \
            "0.030941, 0.041395, 0.0772115, 0.198622, 0.603228", \
            "0.0312505, 0.0416302, 0.0773201, 0.198732, 0.602199", \
            "0.0380076, 0.0488095, 0.0846593, 0.203948, 0.604265", \
            "0.0530115, 0.0652971, 0.102453, 0.219956, 0.61063" \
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
            "0.0698406, 0.0916633, 0.175408, 0.478247, 1.43996", \
            "0.0793176, 0.101341, 0.185819, 0.48951, 1.45147", \
            "0.111305, 0.135198, 0.220013, 0.524532, 1.48739", \
            "0.160943, 0.200002, 0.314616, 0.629618, 1.59501", \
            "0.233042, 0.295952, 0.479171, 0.906489, 1.89887" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0530735, 0.0830205, 0.202472, 0.638637, 2.02525", \
            "0.0532099, 0.083089, 0.202506, 0.63864, 2.02518", \
            "0.0620167, 0.0884873, 0.202859, 0.638615, 2.02522", \
            "0.110982, 0.139794, 0.242275, 0.642969, 2.02515", \
            "0.216878, 0.254542, 0.385015, 0.763202, 2.03748" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0425933, 0.0550317, 0.100933, 0.261767, 0.767902", \
            "0.0519033, 0.064308, 0.110256, 0.271266, 0.777388", \
            "0.0856257, 0.101127, 0.148708, 0.309137, 0.815396", \
            "0.133242, 0.160439, 0.242966, 0.434797, 0.937912", \
            "0.180578, 0.224719, 0.361477, 0.687254, 1.29926" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0397879, 0.0543545, 0.112806, 0.329178, 1.01899", \
            "0.0386899, 0.0537435, 0.112955, 0.328983, 1.01931", \
            "0.0550203, 0.0677729, 0.117294, 0.329124, 1.01921", \
            "0.102614, 0.123309, 0.185144, 0.358442, 1.01868", \
            "0.197414, 0.232595, 0.333143, 0.565871, 1.11099" \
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
            "0.0889074, 0.111233, 0.196357, 0.500053, 1.46207", \
            "0.0996502, 0.121767, 0.206876, 0.510757, 1.47279", \
            "0.134232, 0.155963, 0.240506, 0.544797, 1.50735", \
            "0.189955, 0.21221, 0.296071, 0.600253, 1.56275", \
            "0.251398, 0.279217, 0.365882, 0.669516, 1.63155" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0532076, 0.0829851, 0.20249, 0.638492, 2.02527", \
            "0.0531856, 0.0830204, 0.202469, 0.638645, 2.0252", \
            "0.0541294, 0.0833704, 0.202539, 0.638509, 2.02498", \
            "0.0609698, 0.0875512, 0.203017, 0.638883, 2.02532", \
            "0.0805628, 0.105884, 0.210225, 0.640003, 2.02567" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.121228, 0.13439, 0.172707, 0.27829, 0.583073", \
            "0.128915, 0.141993, 0.180297, 0.285888, 0.59079", \
            "0.16609, 0.179225, 0.21775, 0.323232, 0.628201", \
            "0.251453, 0.266684, 0.309329, 0.420238, 0.72506", \
            "0.372811, 0.392761, 0.446183, 0.566904, 0.875455" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0308816, 0.0413456, 0.0770084, 0.198356, 0.603088", \
            "0.0309808, 0.0413929, 0.0771268, 0.198499, 0.603228", \
            "0.0312154, 0.0416112, 0.0773538, 0.198518, 0.603305", \
            "0.0405529, 0.0505846, 0.0852536, 0.205014, 0.604197", \
            "0.0590134, 0.0709035, 0.105408, 0.218869, 0.610607" \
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
            "0.0883468, 0.111394, 0.201398, 0.527639, 1.56337", \
            "0.0986272, 0.121873, 0.212195, 0.538927, 1.57479", \
            "0.131582, 0.155237, 0.246034, 0.573019, 1.60914", \
            "0.192071, 0.226985, 0.339391, 0.673407, 1.71176", \
            "0.286001, 0.341123, 0.512471, 0.942492, 2.00016" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.071535, 0.103963, 0.232962, 0.703891, 2.20083", \
            "0.0716346, 0.104026, 0.232979, 0.703971, 2.20083", \
            "0.0768782, 0.10737, 0.233332, 0.70395, 2.20062", \
            "0.121535, 0.152359, 0.264898, 0.707113, 2.20103", \
            "0.221958, 0.263346, 0.401066, 0.811674, 2.20968" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0452848, 0.0576817, 0.103566, 0.264391, 0.770495", \
            "0.0543463, 0.0667868, 0.112405, 0.273419, 0.779583", \
            "0.0827741, 0.0970996, 0.145171, 0.306075, 0.812484", \
            "0.129529, 0.153439, 0.225741, 0.409995, 0.918198", \
            "0.175114, 0.216029, 0.340234, 0.628272, 1.21451" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0397023, 0.0543538, 0.112883, 0.329016, 1.01903", \
            "0.0390376, 0.0539092, 0.112943, 0.329156, 1.0191", \
            "0.0489697, 0.061984, 0.115873, 0.329049, 1.01895", \
            "0.0884288, 0.105003, 0.160723, 0.347861, 1.01958", \
            "0.175119, 0.201381, 0.28137, 0.490694, 1.07771" \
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
            "0.00868213, 0.00870786, 0.00850965, 0.00813118, 0.00798531", \
            "0.0084637, 0.00844654, 0.0082942, 0.00795628, 0.0077588", \
            "0.00768517, 0.00772164, 0.00774885, 0.00766974, 0.00747267", \
            "0.00756707, 0.00758719, 0.00767826, 0.00780898, 0.00779897", \
            "0.0102052, 0.0101745, 0.0101553, 0.0102739, 0.0103575" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.021556, 0.0216665, 0.021703, 0.021493, 0.0213075", \
            "0.0212596, 0.0213657, 0.0213884, 0.0211641, 0.0210585", \
            "0.0209384, 0.0210386, 0.0211702, 0.0210265, 0.0209636", \
            "0.0209986, 0.021072, 0.0213137, 0.0214298, 0.0213765", \
            "0.0235436, 0.0234912, 0.0236082, 0.0238711, 0.0238652" \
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
            "0.0140072, 0.0141007, 0.0142267, 0.0142961, 0.0142613", \
            "0.0137041, 0.0138403, 0.0140838, 0.0142448, 0.0142877", \
            "0.0135057, 0.0135677, 0.0137745, 0.0140469, 0.0142145", \
            "0.0136027, 0.0135945, 0.0136276, 0.0138326, 0.0141611", \
            "0.0162026, 0.0158309, 0.0151492, 0.0144986, 0.014263" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-0.000333398, -0.000297863, -0.000208801, -5.18496e-05, 0.000167183", \
            "-0.000870627, -0.000820025, -0.000688574, -0.000500393, -0.00029846", \
            "-0.00123763, -0.001166, -0.00100629, -0.000778832, -0.000561384", \
            "-0.000901715, -0.000951769, -0.000975802, -0.000846499, -0.000660532", \
            "0.00202995, 0.00168561, 0.000873716, 2.56909e-05, -0.000323339" \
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
            "0.00518562, 0.005357, 0.00563503, 0.00578864, 0.00586184", \
            "0.00503949, 0.00517759, 0.00546501, 0.00564481, 0.00568979", \
            "0.00464225, 0.00474079, 0.00497716, 0.00523882, 0.00532679", \
            "0.00501752, 0.00504036, 0.00517212, 0.0054404, 0.00560582", \
            "0.00859183, 0.00854052, 0.00849869, 0.00865419, 0.0088227" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0186478, 0.0187799, 0.0189458, 0.018941, 0.0189055", \
            "0.0183957, 0.0185183, 0.0186924, 0.0186901, 0.0186847", \
            "0.0182756, 0.0183883, 0.0186059, 0.0186891, 0.0187075", \
            "0.0192772, 0.0193237, 0.0195559, 0.0198009, 0.0198944", \
            "0.0233699, 0.0232533, 0.0232973, 0.0235795, 0.0237354" \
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
            "0.0149846, 0.0150299, 0.0150885, 0.0151765, 0.0152128", \
            "0.0147638, 0.0148189, 0.0149445, 0.0150727, 0.0151529", \
            "0.0146234, 0.0146678, 0.0148123, 0.0149938, 0.0151289", \
            "0.0146846, 0.0146945, 0.0147442, 0.0149079, 0.0152053", \
            "0.0170301, 0.0167822, 0.0162411, 0.0156576, 0.0153894" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00122558, 0.0012398, 0.00128402, 0.00136621, 0.00150641", \
            "0.00102486, 0.00106503, 0.00113494, 0.00125702, 0.00137636", \
            "0.000770118, 0.000835651, 0.000981453, 0.00115575, 0.00129017", \
            "0.000876657, 0.000875188, 0.000932668, 0.00110664, 0.00128606", \
            "0.00313946, 0.00287128, 0.00227427, 0.00171742, 0.00153827" \
          );
        }
      }
    }
  }
}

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
    cell_footprint : "odrel_strict__xor2";
    cell_leakage_power : 0.330046;
    leakage_power () {
      when : "!A&!B";
      value : 0.413137;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.380364;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.173957;
    }
    leakage_power () {
      when : "A&B";
      value : 0.352724;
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
      capacitance : 0.00399682;
      rise_capacitance : 0.00397885;
      fall_capacitance : 0.00401479;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00362516;
      rise_capacitance : 0.00363547;
      fall_capacitance : 0.00361484;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "A^B";
      max_capacitance : 0.0644625;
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
            "0.116637, 0.13962, 0.227501, 0.549991, 1.58346", \
            "0.126958, 0.149781, 0.237915, 0.560639, 1.59415", \
            "0.160663, 0.183733, 0.27348, 0.598227, 1.63177", \
            "0.222907, 0.246396, 0.337224, 0.663682, 1.69867", \
            "0.301156, 0.327449, 0.418295, 0.745611, 1.78086" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0716283, 0.10402, 0.232989, 0.703924, 2.20058", \
            "0.0716593, 0.104026, 0.232974, 0.703905, 2.2009", \
            "0.0720495, 0.104217, 0.233026, 0.703991, 2.20082", \
            "0.0672517, 0.0985863, 0.228196, 0.702523, 2.20085", \
            "0.0782543, 0.106237, 0.225906, 0.696502, 2.19737" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.135916, 0.149095, 0.187074, 0.292257, 0.596639", \
            "0.145162, 0.158228, 0.195915, 0.301101, 0.605641", \
            "0.17762, 0.190781, 0.229424, 0.334744, 0.639486", \
            "0.251639, 0.266736, 0.309592, 0.420074, 0.725502", \
            "0.372275, 0.391321, 0.4436, 0.565798, 0.875027" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0309027, 0.0413538, 0.0772867, 0.198431, 0.603215", \
            "0.030943, 0.0413935, 0.0772181, 0.198626, 0.603234", \
            "0.0312465, 0.0416233, 0.0772696, 0.198741, 0.60241", \
            "0.0380094, 0.0488091, 0.0846473, 0.203851, 0.604245", \
            "0.0530113, 0.0652959, 0.102452, 0.219939, 0.610632" \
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
            "0.0698435, 0.0916947, 0.175425, 0.47828, 1.43998", \
            "0.0793295, 0.101351, 0.185823, 0.489497, 1.45155", \
            "0.111318, 0.135211, 0.220028, 0.524543, 1.48741", \
            "0.160965, 0.200021, 0.314632, 0.629634, 1.59501", \
            "0.233049, 0.29596, 0.479182, 0.906499, 1.89889" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0530615, 0.0830558, 0.20249, 0.638643, 2.02523", \
            "0.0532263, 0.083091, 0.202513, 0.638549, 2.02527", \
            "0.0620139, 0.0884924, 0.202863, 0.638596, 2.02524", \
            "0.11097, 0.139785, 0.242267, 0.642963, 2.02496", \
            "0.216883, 0.254545, 0.385012, 0.763197, 2.03748" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0425845, 0.0550266, 0.100935, 0.26178, 0.767863", \
            "0.0518972, 0.0643, 0.110248, 0.271247, 0.777336", \
            "0.0856238, 0.101125, 0.148705, 0.309138, 0.815378", \
            "0.133242, 0.160439, 0.242965, 0.434797, 0.937932", \
            "0.180583, 0.224723, 0.361479, 0.687255, 1.29926" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0397425, 0.0543914, 0.112898, 0.329251, 1.0193", \
            "0.0386903, 0.0537249, 0.112948, 0.329106, 1.01932", \
            "0.0550256, 0.0677604, 0.117351, 0.32903, 1.01932", \
            "0.10262, 0.123313, 0.185148, 0.358394, 1.01886", \
            "0.19742, 0.2326, 0.333145, 0.565877, 1.11102" \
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
            "0.0889084, 0.111228, 0.196358, 0.500042, 1.46208", \
            "0.0996339, 0.12173, 0.206841, 0.510733, 1.47277", \
            "0.134211, 0.155943, 0.240483, 0.544806, 1.50731", \
            "0.189925, 0.212178, 0.296041, 0.600203, 1.56272", \
            "0.251357, 0.279172, 0.365833, 0.669462, 1.63151" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0531925, 0.0829965, 0.202513, 0.638504, 2.02526", \
            "0.0531798, 0.0829921, 0.202468, 0.638652, 2.0252", \
            "0.0541274, 0.0833686, 0.202543, 0.638647, 2.025", \
            "0.0609632, 0.0875481, 0.20302, 0.638882, 2.02533", \
            "0.0805559, 0.105874, 0.210224, 0.639997, 2.02567" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.121223, 0.134401, 0.17272, 0.278239, 0.58308", \
            "0.128919, 0.141999, 0.180304, 0.285897, 0.590765", \
            "0.166097, 0.179226, 0.217747, 0.323248, 0.628156", \
            "0.251452, 0.266682, 0.309326, 0.420233, 0.725055", \
            "0.372798, 0.392746, 0.446168, 0.566887, 0.875498" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0309318, 0.0412895, 0.0770291, 0.198348, 0.603117", \
            "0.0309835, 0.0413905, 0.0771283, 0.198501, 0.603232", \
            "0.0312497, 0.04161, 0.0773228, 0.198637, 0.603167", \
            "0.0405554, 0.0505863, 0.0852522, 0.205016, 0.604196", \
            "0.0590164, 0.0709049, 0.105407, 0.21887, 0.611134" \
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
            "0.0883385, 0.111408, 0.201406, 0.52765, 1.56337", \
            "0.0986333, 0.121879, 0.212198, 0.538936, 1.57471", \
            "0.131591, 0.155243, 0.246044, 0.573019, 1.6092", \
            "0.192084, 0.226998, 0.339403, 0.673419, 1.71171", \
            "0.286002, 0.341126, 0.512477, 0.9425, 2.00017" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0715335, 0.103958, 0.232948, 0.703906, 2.2008", \
            "0.0716332, 0.104027, 0.232976, 0.703974, 2.20083", \
            "0.0768763, 0.107323, 0.233332, 0.703959, 2.20091", \
            "0.121524, 0.15235, 0.264894, 0.707112, 2.20103", \
            "0.22195, 0.26334, 0.401061, 0.811815, 2.20965" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0455647, 0.0579555, 0.103835, 0.264673, 0.770796", \
            "0.0546669, 0.0671079, 0.112787, 0.273764, 0.779922", \
            "0.0831377, 0.0974703, 0.145499, 0.306333, 0.812714", \
            "0.13006, 0.15393, 0.226121, 0.410328, 0.919096", \
            "0.175486, 0.216427, 0.340634, 0.628629, 1.215" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0397085, 0.0543645, 0.112935, 0.329069, 1.01879", \
            "0.0390599, 0.0539272, 0.112972, 0.329089, 1.0188", \
            "0.0488269, 0.0618841, 0.11578, 0.329337, 1.01889", \
            "0.0880403, 0.104661, 0.16046, 0.34772, 1.01958", \
            "0.174703, 0.200967, 0.280979, 0.4904, 1.07808" \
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
            "0.00868657, 0.00870917, 0.0084989, 0.00813936, 0.0079844", \
            "0.00846583, 0.00844644, 0.00829605, 0.00795606, 0.00775915", \
            "0.00768544, 0.00772208, 0.00774929, 0.00767037, 0.00748013", \
            "0.0075673, 0.00758752, 0.00767879, 0.00780981, 0.00779954", \
            "0.0102052, 0.0101746, 0.0101555, 0.0102745, 0.0103578" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0215396, 0.0216768, 0.0217014, 0.0214904, 0.0213249", \
            "0.0212565, 0.0213612, 0.0213921, 0.0211676, 0.0210612", \
            "0.0209381, 0.0210382, 0.021171, 0.0210119, 0.0209476", \
            "0.0209984, 0.0210719, 0.0213139, 0.0214293, 0.021372", \
            "0.0235435, 0.0234911, 0.0236082, 0.0238708, 0.0238684" \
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
            "0.0139873, 0.0141118, 0.014227, 0.0142961, 0.0142616", \
            "0.0137044, 0.0138416, 0.0140847, 0.0142452, 0.0142887", \
            "0.0135068, 0.0135692, 0.0137764, 0.0140483, 0.0142152", \
            "0.0136038, 0.0135957, 0.0136288, 0.0138339, 0.0141787", \
            "0.0162029, 0.015831, 0.0151496, 0.0144995, 0.0142631" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-0.000334172, -0.000297896, -0.000204668, -4.87655e-05, 0.000170348", \
            "-0.000871166, -0.000820382, -0.000687968, -0.000500602, -0.000300749", \
            "-0.00123766, -0.00116634, -0.00100577, -0.000777959, -0.000560646", \
            "-0.000901435, -0.000951559, -0.000975511, -0.000846141, -0.000660076", \
            "0.00203056, 0.00168613, 0.00087408, 2.59063e-05, -0.000323133" \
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
            "0.00518845, 0.00535747, 0.00563592, 0.00579057, 0.00586045", \
            "0.00503926, 0.00517564, 0.00546331, 0.00564307, 0.00568951", \
            "0.00464211, 0.00474065, 0.00496285, 0.00524268, 0.00532431", \
            "0.00501742, 0.00504026, 0.00517212, 0.00543889, 0.00560573", \
            "0.00859182, 0.00854056, 0.00849869, 0.00865379, 0.00882333" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0186485, 0.0187755, 0.0189459, 0.0189375, 0.0189048", \
            "0.0183961, 0.0185184, 0.0186916, 0.0186893, 0.0186857", \
            "0.0182758, 0.0183882, 0.0186061, 0.0186886, 0.018709", \
            "0.0192769, 0.0193234, 0.0195555, 0.0198004, 0.019894", \
            "0.0233694, 0.0232527, 0.0232966, 0.0235787, 0.0237263" \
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
            "0.014983, 0.0150283, 0.0150888, 0.0151744, 0.0152168", \
            "0.0147613, 0.0148164, 0.014943, 0.0150714, 0.0151574", \
            "0.0146214, 0.0146656, 0.01481, 0.0149903, 0.0151236", \
            "0.0146825, 0.0146924, 0.0147421, 0.0149061, 0.0151997", \
            "0.0170271, 0.0167792, 0.0162383, 0.0156552, 0.0153875" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00122713, 0.00124053, 0.00128327, 0.00136667, 0.00150704", \
            "0.00102641, 0.00105637, 0.00113589, 0.00125729, 0.00137422", \
            "0.000768365, 0.000832016, 0.000981478, 0.00115299, 0.0012906", \
            "0.000861541, 0.000862574, 0.000924788, 0.00110322, 0.00127883", \
            "0.00308883, 0.00282556, 0.00224119, 0.00169996, 0.00152609" \
          );
        }
      }
    }
  }
}

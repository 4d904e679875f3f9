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
      capacitance : 0.00400325;
      rise_capacitance : 0.00398487;
      fall_capacitance : 0.00402163;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00362497;
      rise_capacitance : 0.00363526;
      fall_capacitance : 0.00361468;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "A^B";
      max_capacitance : 0.0644777;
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
            "0.116449, 0.139417, 0.227286, 0.549756, 1.58303", \
            "0.12676, 0.149581, 0.237697, 0.560374, 1.59362", \
            "0.160419, 0.183486, 0.273216, 0.597901, 1.63124", \
            "0.222485, 0.245962, 0.336773, 0.663165, 1.69786", \
            "0.300484, 0.326749, 0.417548, 0.744809, 1.78022" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0715072, 0.103848, 0.232858, 0.70359, 2.2001", \
            "0.0715094, 0.103876, 0.232808, 0.703614, 2.20005", \
            "0.0719031, 0.104061, 0.232853, 0.703711, 2.2003", \
            "0.0670745, 0.0984047, 0.227993, 0.702289, 2.20033", \
            "0.0780942, 0.106004, 0.225684, 0.696235, 2.19688" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.135558, 0.148743, 0.18673, 0.291905, 0.596305", \
            "0.144777, 0.157842, 0.195423, 0.30069, 0.60528", \
            "0.177204, 0.190363, 0.229, 0.334176, 0.639133", \
            "0.25106, 0.266163, 0.309018, 0.419513, 0.724925", \
            "0.371443, 0.390487, 0.442767, 0.564939, 0.874182" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0308894, 0.0412982, 0.077225, 0.198346, 0.603163", \
            "0.0308779, 0.0413474, 0.0772131, 0.1986, 0.603155", \
            "0.0312406, 0.0416164, 0.077034, 0.198529, 0.603277", \
            "0.0379294, 0.0488105, 0.0845835, 0.203713, 0.603943", \
            "0.0529307, 0.0652367, 0.10241, 0.21989, 0.610588" \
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
            "0.0697271, 0.0915892, 0.175322, 0.478166, 1.43985", \
            "0.07922, 0.101236, 0.185704, 0.489369, 1.45144", \
            "0.111171, 0.135079, 0.2199, 0.524413, 1.48727", \
            "0.160731, 0.199825, 0.314487, 0.629513, 1.59487", \
            "0.23283, 0.295766, 0.479024, 0.90638, 1.89878" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0529348, 0.0829275, 0.202379, 0.638519, 2.02509", \
            "0.0531129, 0.0829745, 0.202395, 0.638425, 2.02506", \
            "0.0619369, 0.0884045, 0.202751, 0.638478, 2.02509", \
            "0.110915, 0.139735, 0.242208, 0.64284, 2.02481", \
            "0.216702, 0.254383, 0.384899, 0.763124, 2.03735" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0425887, 0.0550166, 0.100914, 0.261756, 0.767866", \
            "0.0518815, 0.0642851, 0.110229, 0.271191, 0.777283", \
            "0.0855848, 0.10109, 0.148677, 0.3091, 0.815313", \
            "0.13313, 0.160344, 0.242899, 0.434757, 0.937897", \
            "0.180349, 0.224524, 0.361338, 0.687173, 1.29921" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0397318, 0.054326, 0.112906, 0.329088, 1.01907", \
            "0.0386386, 0.0536424, 0.112828, 0.328979, 1.01922", \
            "0.0549687, 0.0677119, 0.117305, 0.328921, 1.01925", \
            "0.10254, 0.123243, 0.185098, 0.358281, 1.01888", \
            "0.19728, 0.232487, 0.333069, 0.565833, 1.11094" \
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
            "0.0886449, 0.110951, 0.196079, 0.499757, 1.46179", \
            "0.099371, 0.121447, 0.206556, 0.51044, 1.47248", \
            "0.133918, 0.155636, 0.240171, 0.544432, 1.50699", \
            "0.18949, 0.211703, 0.295532, 0.599697, 1.56219", \
            "0.250647, 0.278442, 0.365031, 0.668629, 1.63073" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0529926, 0.0828559, 0.202368, 0.638365, 2.02509", \
            "0.0530121, 0.0828236, 0.20238, 0.638518, 2.02504", \
            "0.0539355, 0.0832119, 0.202423, 0.638423, 2.02488", \
            "0.0607716, 0.0873395, 0.202868, 0.638749, 2.0252", \
            "0.0803979, 0.105673, 0.210021, 0.639845, 2.02554" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.120794, 0.133962, 0.1723, 0.277879, 0.582655", \
            "0.128471, 0.141549, 0.179852, 0.285447, 0.590315", \
            "0.165635, 0.178778, 0.217309, 0.322787, 0.627744", \
            "0.250781, 0.266014, 0.308639, 0.419545, 0.724413", \
            "0.371883, 0.391816, 0.445182, 0.565864, 0.874451" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.030914, 0.0413311, 0.0770298, 0.198329, 0.603061", \
            "0.0309364, 0.041359, 0.0770923, 0.19847, 0.603176", \
            "0.0312385, 0.0415778, 0.0773264, 0.198524, 0.603263", \
            "0.0404696, 0.0505499, 0.0851814, 0.204987, 0.604268", \
            "0.0588856, 0.0707501, 0.105313, 0.218896, 0.611128" \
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
            "0.0881792, 0.111243, 0.201222, 0.52741, 1.56293", \
            "0.0984791, 0.121719, 0.212026, 0.538698, 1.57429", \
            "0.131422, 0.155075, 0.245854, 0.572776, 1.60878", \
            "0.191854, 0.226788, 0.339217, 0.673192, 1.7113", \
            "0.285783, 0.340919, 0.512291, 0.94231, 1.9998" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0713994, 0.103821, 0.232785, 0.70365, 2.20027", \
            "0.0714982, 0.103884, 0.232819, 0.70372, 2.20028", \
            "0.0767759, 0.107246, 0.233169, 0.703672, 2.20038", \
            "0.121452, 0.15227, 0.264778, 0.706868, 2.20041", \
            "0.221755, 0.263176, 0.400937, 0.811734, 2.20912" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0455276, 0.0579147, 0.103783, 0.264615, 0.770649", \
            "0.0546319, 0.067068, 0.112756, 0.273704, 0.779847", \
            "0.0830871, 0.0974203, 0.145451, 0.306264, 0.812641", \
            "0.129949, 0.153831, 0.226049, 0.41024, 0.919028", \
            "0.17526, 0.216228, 0.340496, 0.628542, 1.21493" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0396523, 0.0543038, 0.112874, 0.329001, 1.01919", \
            "0.0389926, 0.0538742, 0.112904, 0.329027, 1.01881", \
            "0.048772, 0.0618316, 0.115753, 0.329046, 1.01886", \
            "0.0879739, 0.1046, 0.16041, 0.347778, 1.01948", \
            "0.174601, 0.200879, 0.280916, 0.490345, 1.07798" \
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
            "0.00861219, 0.00862073, 0.00841619, 0.00805851, 0.00789995", \
            "0.00837779, 0.00835798, 0.00820596, 0.00786814, 0.00767246", \
            "0.00759486, 0.00763212, 0.00766012, 0.00757976, 0.00738942", \
            "0.00747778, 0.0074983, 0.00759064, 0.00772157, 0.00771084", \
            "0.0101193, 0.0100892, 0.0100713, 0.0101909, 0.0102966" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0215449, 0.0216848, 0.0217056, 0.0214964, 0.0213345", \
            "0.0212639, 0.0213726, 0.0213848, 0.0211714, 0.021058", \
            "0.0209421, 0.0210429, 0.0211781, 0.0210219, 0.0209465", \
            "0.0210049, 0.021079, 0.0213167, 0.0214377, 0.0213837", \
            "0.023555, 0.0235031, 0.0236213, 0.0238725, 0.0238823" \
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
            "0.013981, 0.014111, 0.014224, 0.0142929, 0.014257", \
            "0.0137006, 0.0138374, 0.0140811, 0.0142418, 0.0142871", \
            "0.013503, 0.0135659, 0.0137731, 0.0140455, 0.0142126", \
            "0.0136013, 0.0135929, 0.0136259, 0.0138308, 0.0141755", \
            "0.0162063, 0.0158336, 0.0151505, 0.0144984, 0.0142615" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-0.000345818, -0.000311792, -0.000217844, -6.27335e-05, 0.000154958", \
            "-0.00088778, -0.00083687, -0.000704924, -0.000518242, -0.000319289", \
            "-0.00125544, -0.00118389, -0.00102343, -0.000796355, -0.000578412", \
            "-0.000919795, -0.000969883, -0.000994051, -0.000864087, -0.000678292", \
            "0.00201225, 0.00166767, 0.000855396, 7.22226e-06, -0.000341835" \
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
            "0.00509198, 0.00526205, 0.00554187, 0.00569565, 0.00576474", \
            "0.00494445, 0.00508189, 0.0053702, 0.00554868, 0.00559656", \
            "0.00454963, 0.00464865, 0.00487182, 0.00514656, 0.00523465", \
            "0.00492939, 0.0049527, 0.00508557, 0.00535266, 0.00551928", \
            "0.00851108, 0.00846026, 0.00841975, 0.00857572, 0.00874875" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0186529, 0.0187784, 0.0189515, 0.0189412, 0.0189101", \
            "0.0183977, 0.0185203, 0.0186945, 0.0186917, 0.0186884", \
            "0.0182798, 0.0183927, 0.0186112, 0.0186948, 0.0187173", \
            "0.0192848, 0.0193319, 0.0195652, 0.0198102, 0.0199042", \
            "0.0233804, 0.0232643, 0.0233096, 0.0235942, 0.0237405" \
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
            "0.0149819, 0.0150274, 0.0150877, 0.0151742, 0.0152153", \
            "0.0147607, 0.0148159, 0.0149422, 0.0150705, 0.0151583", \
            "0.014621, 0.0146656, 0.0148093, 0.0149904, 0.0151236", \
            "0.0146828, 0.0146925, 0.014742, 0.0149052, 0.0151952", \
            "0.0170328, 0.0167843, 0.016242, 0.0156575, 0.0153872" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00120508, 0.00121745, 0.0012599, 0.00134409, 0.00148469", \
            "0.00100479, 0.0010349, 0.00111479, 0.00123531, 0.00135151", \
            "0.000746741, 0.000810588, 0.000957572, 0.00113193, 0.00126763", \
            "0.000839676, 0.000840709, 0.000903024, 0.00108083, 0.00125622", \
            "0.00306712, 0.00280371, 0.00221916, 0.00167777, 0.00150352" \
          );
        }
      }
    }
  }
}

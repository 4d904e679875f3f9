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
      capacitance : 0.00397342;
      rise_capacitance : 0.00395493;
      fall_capacitance : 0.00399191;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00362517;
      rise_capacitance : 0.00363544;
      fall_capacitance : 0.0036149;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "A^B";
      max_capacitance : 0.0644659;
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
            "0.116778, 0.139781, 0.227695, 0.550217, 1.58367", \
            "0.127106, 0.14994, 0.23809, 0.560821, 1.59427", \
            "0.160831, 0.183901, 0.273647, 0.598393, 1.63194", \
            "0.223114, 0.246609, 0.337445, 0.663905, 1.69887", \
            "0.301439, 0.32775, 0.418612, 0.745925, 1.78121" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0715801, 0.103951, 0.232896, 0.703785, 2.20084", \
            "0.0716189, 0.103985, 0.232916, 0.703825, 2.20055", \
            "0.0720235, 0.104174, 0.232958, 0.703908, 2.20084", \
            "0.0672385, 0.0985675, 0.228161, 0.702497, 2.20093", \
            "0.078261, 0.106238, 0.225881, 0.696469, 2.19736" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.136238, 0.149399, 0.18742, 0.292573, 0.597064", \
            "0.145409, 0.158496, 0.196224, 0.301368, 0.605972", \
            "0.177838, 0.191015, 0.229661, 0.334919, 0.639787", \
            "0.251902, 0.267011, 0.309902, 0.420439, 0.725811", \
            "0.372665, 0.391722, 0.444024, 0.566261, 0.875543" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0309505, 0.0413857, 0.0773235, 0.198508, 0.603208", \
            "0.0309771, 0.0414148, 0.077223, 0.198652, 0.603231", \
            "0.031241, 0.0416227, 0.077455, 0.198482, 0.602878", \
            "0.03804, 0.0488066, 0.0846809, 0.20398, 0.604295", \
            "0.0530144, 0.0652958, 0.102459, 0.219971, 0.610668" \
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
            "0.0697074, 0.0915487, 0.175293, 0.478152, 1.43987", \
            "0.0792212, 0.10124, 0.185739, 0.489372, 1.45145", \
            "0.111216, 0.135109, 0.219923, 0.524433, 1.48729", \
            "0.160851, 0.199917, 0.314538, 0.629539, 1.59491", \
            "0.232925, 0.295847, 0.479085, 0.906415, 1.8988" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.053004, 0.0829696, 0.202449, 0.638586, 2.02521", \
            "0.0531789, 0.0830412, 0.202401, 0.638461, 2.02517", \
            "0.0619616, 0.0884378, 0.202808, 0.638543, 2.0252", \
            "0.110916, 0.139736, 0.242212, 0.642898, 2.02534", \
            "0.216794, 0.254462, 0.384945, 0.763137, 2.03743" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0425334, 0.0549521, 0.100876, 0.261728, 0.767849", \
            "0.0518379, 0.0642454, 0.110193, 0.271169, 0.7773", \
            "0.0855661, 0.101069, 0.148651, 0.309088, 0.815308", \
            "0.13317, 0.160372, 0.242906, 0.434744, 0.937893", \
            "0.180475, 0.224627, 0.361403, 0.687195, 1.29921" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0397522, 0.0543914, 0.112964, 0.329163, 1.01918", \
            "0.0386839, 0.0537029, 0.112954, 0.32908, 1.01927", \
            "0.0550181, 0.0677565, 0.11735, 0.328989, 1.01935", \
            "0.102612, 0.123307, 0.185145, 0.358319, 1.019", \
            "0.197393, 0.232582, 0.333138, 0.565881, 1.11104" \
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
            "0.089013, 0.111337, 0.196468, 0.500143, 1.46219", \
            "0.0997378, 0.12184, 0.206944, 0.510842, 1.47288", \
            "0.134333, 0.156067, 0.240606, 0.544879, 1.50741", \
            "0.19011, 0.212374, 0.296241, 0.600393, 1.56292", \
            "0.251638, 0.279474, 0.366157, 0.669782, 1.63184" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0531602, 0.0829574, 0.20245, 0.638465, 2.02518", \
            "0.0531458, 0.0829528, 0.202426, 0.638596, 2.02514", \
            "0.0541011, 0.0833349, 0.202488, 0.638562, 2.02507", \
            "0.0609487, 0.0875247, 0.202968, 0.638825, 2.02527", \
            "0.0805504, 0.105884, 0.210188, 0.639939, 2.02561" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.121378, 0.13456, 0.172923, 0.278549, 0.583324", \
            "0.129079, 0.142175, 0.180507, 0.286118, 0.591061", \
            "0.166252, 0.179396, 0.217964, 0.323485, 0.628358", \
            "0.251699, 0.266941, 0.309617, 0.420565, 0.725364", \
            "0.373173, 0.393128, 0.446596, 0.567369, 0.87608" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0309431, 0.0413989, 0.0770949, 0.198383, 0.603127", \
            "0.0310032, 0.0414167, 0.0771734, 0.198535, 0.603209", \
            "0.0313004, 0.0416362, 0.0774251, 0.198582, 0.602925", \
            "0.0405642, 0.0505879, 0.0852856, 0.205038, 0.604086", \
            "0.0590283, 0.0709392, 0.105493, 0.218902, 0.610825" \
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
            "0.088285, 0.111356, 0.201354, 0.5276, 1.56331", \
            "0.0985889, 0.121835, 0.212154, 0.538892, 1.57468", \
            "0.131551, 0.155202, 0.246004, 0.572978, 1.60915", \
            "0.192033, 0.226953, 0.339368, 0.673389, 1.71168", \
            "0.285943, 0.341073, 0.512436, 0.942473, 2.00014" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0714818, 0.103907, 0.232889, 0.703855, 2.20075", \
            "0.0715795, 0.103973, 0.232923, 0.70392, 2.20081", \
            "0.076827, 0.107281, 0.233278, 0.703903, 2.20083", \
            "0.121475, 0.152303, 0.264848, 0.70706, 2.20089", \
            "0.221867, 0.263267, 0.401006, 0.811739, 2.20959" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0455536, 0.0579468, 0.103825, 0.264666, 0.770731", \
            "0.0546603, 0.067101, 0.112795, 0.273758, 0.779915", \
            "0.0831303, 0.0974638, 0.145494, 0.306319, 0.812704", \
            "0.130044, 0.153917, 0.226114, 0.410322, 0.919091", \
            "0.175439, 0.216388, 0.340613, 0.628622, 1.21499" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0397046, 0.0543595, 0.112934, 0.329049, 1.01924", \
            "0.0390473, 0.0539268, 0.112965, 0.329053, 1.01885", \
            "0.048821, 0.0618782, 0.115798, 0.329087, 1.01888", \
            "0.0880345, 0.104656, 0.160455, 0.347716, 1.01957", \
            "0.174687, 0.200955, 0.280974, 0.490394, 1.07807" \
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
            "0.00876695, 0.00879203, 0.00858494, 0.00822919, 0.00807451", \
            "0.00854609, 0.00852507, 0.0083753, 0.00803812, 0.00784325", \
            "0.00776213, 0.00779897, 0.00782644, 0.00774642, 0.00755549", \
            "0.00764169, 0.00766195, 0.00775364, 0.00788494, 0.00787681", \
            "0.0102786, 0.0102481, 0.0102296, 0.0103483, 0.0104324" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0214989, 0.0216344, 0.021663, 0.0214555, 0.0212889", \
            "0.0212101, 0.0213193, 0.0213498, 0.0211204, 0.0210197", \
            "0.0208864, 0.0209872, 0.0211229, 0.0209708, 0.0208955", \
            "0.0209469, 0.0210207, 0.0212568, 0.0213816, 0.0213291", \
            "0.0234923, 0.0234398, 0.0235575, 0.0238213, 0.0238213" \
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
            "0.0138894, 0.0140207, 0.0141308, 0.0141999, 0.0141656", \
            "0.0136089, 0.0137454, 0.01398, 0.0141481, 0.0141936", \
            "0.013412, 0.0134744, 0.0136812, 0.0139526, 0.014119", \
            "0.0135093, 0.0135012, 0.0135342, 0.0137388, 0.0140633", \
            "0.0161091, 0.0157372, 0.0150555, 0.0144049, 0.0141681" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-0.000236774, -0.000209894, -0.000112796, 4.27285e-05, 0.00026141", \
            "-0.000781238, -0.000730022, -0.000597968, -0.000411862, -0.000211919", \
            "-0.00114714, -0.00107567, -0.000915717, -0.000688193, -0.000470412", \
            "-0.000810877, -0.000860857, -0.000885007, -0.000755385, -0.000569392", \
            "0.00211997, 0.00177582, 0.00096449, 0.00011686, -0.000232287" \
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
            "0.00518276, 0.00535198, 0.00563089, 0.00578528, 0.0058549", \
            "0.00503477, 0.00517134, 0.00545893, 0.0056391, 0.00568634", \
            "0.00463873, 0.0047373, 0.00495978, 0.00523546, 0.00532015", \
            "0.00501408, 0.00503702, 0.00516903, 0.00543541, 0.00560426", \
            "0.00858662, 0.00853542, 0.00849394, 0.00864949, 0.00882048" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0186756, 0.0188016, 0.0189749, 0.0189666, 0.0189363", \
            "0.0184237, 0.0185464, 0.0187208, 0.0187206, 0.0187147", \
            "0.0183038, 0.0184166, 0.0186348, 0.018719, 0.0187405", \
            "0.0193046, 0.019351, 0.019584, 0.0198301, 0.0199236", \
            "0.0233959, 0.0232793, 0.0233235, 0.023607, 0.0237527" \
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
            "0.0149786, 0.0150237, 0.0150841, 0.01517, 0.0152108", \
            "0.0147568, 0.0148121, 0.0149384, 0.0150667, 0.0151533", \
            "0.0146168, 0.0146611, 0.0148052, 0.0149856, 0.0151195", \
            "0.0146781, 0.014688, 0.0147375, 0.0149014, 0.0151913", \
            "0.0170233, 0.0167753, 0.0162343, 0.015651, 0.0153832" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.001229, 0.00124158, 0.0012839, 0.00136858, 0.00151013", \
            "0.00102868, 0.00105887, 0.00113854, 0.00125977, 0.00137671", \
            "0.000770559, 0.000834356, 0.000983132, 0.00115641, 0.00129314", \
            "0.000862999, 0.000864278, 0.000926858, 0.00110556, 0.00128124", \
            "0.0030889, 0.00282589, 0.00224228, 0.00170192, 0.00152846" \
          );
        }
      }
    }
  }
}

/* odrel_relaxed__tt_025C_1v80: written by odrel.characterize from ngspice runs on the netlists of signoff extract */
library (odrel_relaxed__tt_025C_1v80) {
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
  cell (odrel_relaxed__xor2_1) {
    area : 17.5168;
    cell_footprint : "odrel_relaxed__xor2";
    cell_leakage_power : 0.3574;
    leakage_power () {
      when : "!A&!B";
      value : 0.482587;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.380502;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.174079;
    }
    leakage_power () {
      when : "A&B";
      value : 0.392431;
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
      capacitance : 0.00415814;
      rise_capacitance : 0.0041377;
      fall_capacitance : 0.00417857;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00383449;
      rise_capacitance : 0.00384739;
      fall_capacitance : 0.00382158;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "A^B";
      max_capacitance : 0.0698617;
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
            "0.11987, 0.141304, 0.222957, 0.520508, 1.47513", \
            "0.130231, 0.151484, 0.233274, 0.531301, 1.48585", \
            "0.163974, 0.185333, 0.268461, 0.568775, 1.52359", \
            "0.227505, 0.249274, 0.333372, 0.63526, 1.59194", \
            "0.308102, 0.332595, 0.416851, 0.719308, 1.67612" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0724606, 0.102387, 0.221476, 0.656287, 2.03819", \
            "0.0724806, 0.102381, 0.221442, 0.656276, 2.03815", \
            "0.0729629, 0.102605, 0.221482, 0.656376, 2.03797", \
            "0.0674584, 0.096445, 0.216173, 0.654441, 2.03832", \
            "0.0778692, 0.10396, 0.213896, 0.647914, 2.03418" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.13612, 0.14796, 0.18187, 0.272695, 0.52633", \
            "0.145386, 0.157119, 0.190717, 0.281668, 0.535393", \
            "0.177926, 0.189716, 0.22422, 0.315359, 0.569188", \
            "0.252878, 0.266413, 0.30487, 0.401117, 0.656079", \
            "0.375048, 0.392136, 0.439512, 0.547757, 0.808332" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0298588, 0.038864, 0.0697731, 0.170471, 0.502836", \
            "0.0298592, 0.0388925, 0.0696416, 0.170332, 0.502571", \
            "0.0301542, 0.0392758, 0.0699476, 0.170278, 0.501397", \
            "0.0368272, 0.0462667, 0.0772856, 0.175157, 0.503292", \
            "0.0518564, 0.062569, 0.0950636, 0.193261, 0.512894" \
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
            "0.0700313, 0.0902813, 0.16747, 0.445667, 1.32874", \
            "0.079188, 0.0995271, 0.177492, 0.456719, 1.33995", \
            "0.110966, 0.133191, 0.211325, 0.491258, 1.37577", \
            "0.160546, 0.19695, 0.304603, 0.596579, 1.48338", \
            "0.239848, 0.297225, 0.467483, 0.869799, 1.789" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0520876, 0.0795837, 0.189114, 0.588963, 1.86002", \
            "0.0522742, 0.079617, 0.189161, 0.589036, 1.86018", \
            "0.0612597, 0.0854419, 0.189643, 0.589012, 1.86018", \
            "0.110238, 0.13688, 0.231712, 0.594923, 1.86026", \
            "0.212736, 0.247697, 0.370214, 0.72226, 1.8774" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0380248, 0.0483157, 0.0861058, 0.217445, 0.629823", \
            "0.0474599, 0.0576737, 0.0954824, 0.226893, 0.639315", \
            "0.0792163, 0.092904, 0.13401, 0.264846, 0.677204", \
            "0.120438, 0.144408, 0.217832, 0.389249, 0.799707", \
            "0.154081, 0.193228, 0.315233, 0.607657, 1.15715" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0351918, 0.04719, 0.0948286, 0.270637, 0.832688", \
            "0.034287, 0.0463019, 0.0947938, 0.270792, 0.832633", \
            "0.0513677, 0.062531, 0.101734, 0.270849, 0.832597", \
            "0.0972744, 0.115263, 0.169379, 0.310978, 0.83268", \
            "0.189535, 0.220491, 0.309331, 0.514797, 0.959376" \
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
            "0.0899589, 0.110548, 0.18911, 0.468499, 1.35189", \
            "0.100718, 0.121105, 0.199586, 0.479181, 1.36259", \
            "0.135974, 0.155988, 0.233708, 0.513367, 1.39764", \
            "0.193583, 0.214151, 0.291185, 0.5707, 1.45452", \
            "0.257838, 0.283758, 0.36403, 0.642733, 1.52662" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0523691, 0.0795872, 0.189111, 0.588979, 1.85975", \
            "0.052384, 0.0796171, 0.189148, 0.589013, 1.85977", \
            "0.0532862, 0.0800796, 0.189189, 0.588931, 1.86009", \
            "0.0603303, 0.0846398, 0.189871, 0.589281, 1.86024", \
            "0.0798173, 0.103418, 0.198051, 0.59043, 1.86067" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.121609, 0.133427, 0.167629, 0.258894, 0.512709", \
            "0.129304, 0.14104, 0.175232, 0.266482, 0.520421", \
            "0.166475, 0.178251, 0.212632, 0.30383, 0.55771", \
            "0.253262, 0.267016, 0.305379, 0.401927, 0.65696", \
            "0.376104, 0.394129, 0.443097, 0.550786, 0.810779" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0298546, 0.0388646, 0.0694102, 0.16992, 0.502599", \
            "0.0298739, 0.0388895, 0.0697194, 0.17035, 0.502672", \
            "0.0301421, 0.0392223, 0.0698216, 0.170206, 0.501595", \
            "0.0396785, 0.0484122, 0.0780694, 0.176649, 0.504697", \
            "0.0584466, 0.0689587, 0.099715, 0.193903, 0.511694" \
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
            "0.090426, 0.111769, 0.195126, 0.496885, 1.45423", \
            "0.100435, 0.122011, 0.205753, 0.507879, 1.4654", \
            "0.133179, 0.15505, 0.239146, 0.541746, 1.49965", \
            "0.194415, 0.226599, 0.331477, 0.641808, 1.60206", \
            "0.296111, 0.345971, 0.504189, 0.907679, 1.89066" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0723128, 0.10228, 0.221458, 0.656252, 2.03805", \
            "0.0723822, 0.102357, 0.221494, 0.656225, 2.03821", \
            "0.0775846, 0.105747, 0.221855, 0.656343, 2.03793", \
            "0.122043, 0.150594, 0.254838, 0.660663, 2.03845", \
            "0.219288, 0.257881, 0.387412, 0.771032, 2.05115" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.040798, 0.0511104, 0.0888295, 0.220171, 0.632541", \
            "0.0499746, 0.0602307, 0.0979238, 0.229132, 0.641592", \
            "0.0773919, 0.0896996, 0.130486, 0.261858, 0.67436", \
            "0.11903, 0.140202, 0.204428, 0.363986, 0.780286", \
            "0.151758, 0.188317, 0.300108, 0.559999, 1.07096" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0350877, 0.0470858, 0.0948043, 0.270692, 0.832799", \
            "0.0345854, 0.0466145, 0.0946673, 0.270458, 0.831987", \
            "0.0453105, 0.0561143, 0.0988837, 0.270755, 0.832906", \
            "0.0840167, 0.0982345, 0.145562, 0.295672, 0.832996", \
            "0.169418, 0.192251, 0.262266, 0.442368, 0.913367" \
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
            "0.00961497, 0.0096576, 0.00949097, 0.00905809, 0.00883397", \
            "0.0094036, 0.00940192, 0.00927832, 0.00889609, 0.00862347", \
            "0.00855141, 0.00858856, 0.0086297, 0.00856333, 0.00831673", \
            "0.00836378, 0.00838054, 0.00847463, 0.00862749, 0.00861887", \
            "0.0109903, 0.0109546, 0.0109167, 0.0110177, 0.0111276" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0225191, 0.0226505, 0.0226827, 0.0224612, 0.0222496", \
            "0.0222425, 0.0223467, 0.0223908, 0.022141, 0.0219988", \
            "0.0219219, 0.0220138, 0.0221554, 0.0220058, 0.0218969", \
            "0.0219843, 0.0220393, 0.022278, 0.0224093, 0.0223481", \
            "0.0245852, 0.0244866, 0.0245565, 0.0248221, 0.0248549" \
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
            "0.0149894, 0.0151394, 0.0152808, 0.0153699, 0.0153473", \
            "0.0146511, 0.0147992, 0.0150883, 0.015306, 0.0153697", \
            "0.0144357, 0.0144981, 0.0147133, 0.015031, 0.0152615", \
            "0.0145829, 0.0145662, 0.0145849, 0.014774, 0.0152333", \
            "0.0177462, 0.0173407, 0.0165514, 0.0157317, 0.0153639" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-0.000151377, -0.000114709, -1.26751e-05, 0.000146109, 0.000374522", \
            "-0.000719387, -0.000666446, -0.000520942, -0.000319535, -0.000106637", \
            "-0.00110635, -0.00103041, -0.000862437, -0.000613294, -0.000377734", \
            "-0.000677491, -0.000738779, -0.000787225, -0.000652993, -0.000456385", \
            "0.002797, 0.00242439, 0.00150162, 0.000450303, 2.85253e-06" \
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
            "0.00562784, 0.00580426, 0.00612867, 0.00635284, 0.00644804", \
            "0.00549231, 0.00563224, 0.00596376, 0.00621588, 0.00628871", \
            "0.00511363, 0.00520868, 0.00543388, 0.00575897, 0.00591516", \
            "0.00550009, 0.00551459, 0.00563543, 0.00593384, 0.00612894", \
            "0.009096, 0.00903321, 0.00895854, 0.00915657, 0.00931411" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0195755, 0.0197039, 0.0198874, 0.0198942, 0.0198513", \
            "0.0193227, 0.0194464, 0.0196369, 0.0196456, 0.0196298", \
            "0.0191947, 0.0192995, 0.0195316, 0.0196228, 0.0196583", \
            "0.020218, 0.0202406, 0.02046, 0.0207259, 0.0208219", \
            "0.0244191, 0.0242402, 0.0242104, 0.0244998, 0.024669" \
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
            "0.0164405, 0.0164987, 0.0165738, 0.0166683, 0.0167169", \
            "0.016177, 0.016235, 0.016393, 0.0165427, 0.0166431", \
            "0.0160142, 0.016062, 0.0162166, 0.016435, 0.0165995", \
            "0.0161026, 0.01611, 0.0161566, 0.0163335, 0.0167618", \
            "0.0189412, 0.0186796, 0.0180696, 0.0173476, 0.0169545" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00141494, 0.00143989, 0.00147886, 0.00156623, 0.00171481", \
            "0.00119247, 0.00121997, 0.00131409, 0.00143537, 0.00156871", \
            "0.000915111, 0.000981444, 0.00113683, 0.00131786, 0.00147614", \
            "0.0010445, 0.00104058, 0.00109657, 0.00129176, 0.00147646", \
            "0.00368502, 0.0033999, 0.0027315, 0.0020454, 0.00180936" \
          );
        }
      }
    }
  }
}

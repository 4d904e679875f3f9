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
      capacitance : 0.00413565;
      rise_capacitance : 0.00411617;
      fall_capacitance : 0.00415513;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00383449;
      rise_capacitance : 0.00384734;
      fall_capacitance : 0.00382163;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "A^B";
      max_capacitance : 0.0698639;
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
            "0.120023, 0.141479, 0.22316, 0.520706, 1.47529", \
            "0.130371, 0.151635, 0.233451, 0.531475, 1.48602", \
            "0.16414, 0.1855, 0.268628, 0.568942, 1.52378", \
            "0.227708, 0.249487, 0.333589, 0.635483, 1.59216", \
            "0.308379, 0.33289, 0.417164, 0.719628, 1.6766" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0724449, 0.102294, 0.221458, 0.656318, 2.03811", \
            "0.072437, 0.102311, 0.221422, 0.656213, 2.03809", \
            "0.0729275, 0.102562, 0.22144, 0.656318, 2.03798", \
            "0.0674537, 0.0964311, 0.216148, 0.654379, 2.03821", \
            "0.0778541, 0.103964, 0.213862, 0.64788, 2.03407" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.136391, 0.148261, 0.18222, 0.273081, 0.526508", \
            "0.145631, 0.157379, 0.190935, 0.282044, 0.535722", \
            "0.178142, 0.189945, 0.224471, 0.315488, 0.56945", \
            "0.253138, 0.26668, 0.305165, 0.401492, 0.656627", \
            "0.375427, 0.39253, 0.439918, 0.548226, 0.808854" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.029865, 0.0388844, 0.0698793, 0.170091, 0.50236", \
            "0.0298914, 0.0389579, 0.0696177, 0.170338, 0.502146", \
            "0.0301676, 0.0392921, 0.070017, 0.170221, 0.501507", \
            "0.0368355, 0.0462988, 0.0773148, 0.176052, 0.503329", \
            "0.0518701, 0.0625876, 0.0951342, 0.193124, 0.512931" \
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
            "0.0698982, 0.090151, 0.167345, 0.445515, 1.32859", \
            "0.0790801, 0.0994119, 0.177372, 0.456566, 1.33983", \
            "0.110864, 0.133091, 0.211221, 0.491161, 1.37566", \
            "0.160433, 0.196846, 0.30451, 0.596485, 1.48326", \
            "0.239726, 0.297114, 0.467388, 0.869716, 1.78891" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0520365, 0.0795335, 0.18902, 0.588939, 1.86004", \
            "0.0522218, 0.0795726, 0.189114, 0.58896, 1.86012", \
            "0.061218, 0.0853904, 0.189584, 0.588975, 1.86013", \
            "0.110182, 0.13683, 0.231654, 0.594873, 1.86022", \
            "0.212644, 0.247615, 0.370149, 0.722209, 1.87735" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0379562, 0.048266, 0.0860511, 0.217397, 0.629787", \
            "0.0474031, 0.057627, 0.095433, 0.226835, 0.639257", \
            "0.0791604, 0.0928502, 0.133959, 0.264795, 0.677236", \
            "0.120366, 0.144343, 0.217774, 0.389193, 0.799654", \
            "0.153974, 0.193133, 0.315157, 0.6076, 1.1571" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0352086, 0.0471314, 0.0947068, 0.270592, 0.832791", \
            "0.0342926, 0.0463331, 0.094764, 0.27079, 0.832586", \
            "0.0513595, 0.0625251, 0.101748, 0.270859, 0.832888", \
            "0.0972671, 0.115258, 0.169376, 0.310995, 0.832689", \
            "0.189508, 0.220473, 0.309325, 0.514796, 0.959331" \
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
            "0.0900638, 0.110654, 0.189222, 0.468606, 1.352", \
            "0.100824, 0.121216, 0.199685, 0.47929, 1.3627", \
            "0.136092, 0.156115, 0.233835, 0.513486, 1.39777", \
            "0.193763, 0.214343, 0.291379, 0.570891, 1.45471", \
            "0.258112, 0.28405, 0.364346, 0.643045, 1.52694" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.052338, 0.0795533, 0.189062, 0.588921, 1.85969", \
            "0.0523579, 0.0795717, 0.189072, 0.588947, 1.8597", \
            "0.053264, 0.080042, 0.189134, 0.588866, 1.86004", \
            "0.0603179, 0.0846097, 0.189827, 0.589226, 1.86019", \
            "0.07982, 0.103413, 0.19801, 0.590375, 1.86062" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.121761, 0.133592, 0.167828, 0.259145, 0.512947", \
            "0.129462, 0.14121, 0.175428, 0.266701, 0.520645", \
            "0.166625, 0.178418, 0.212828, 0.304075, 0.557967", \
            "0.253507, 0.267266, 0.305657, 0.402247, 0.657296", \
            "0.376471, 0.394503, 0.443505, 0.551254, 0.811275" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0298772, 0.0388971, 0.0696038, 0.169931, 0.502519", \
            "0.0298911, 0.038929, 0.069734, 0.170389, 0.502614", \
            "0.0301735, 0.0392381, 0.0698246, 0.169929, 0.501571", \
            "0.0396837, 0.0484091, 0.0780822, 0.176729, 0.504641", \
            "0.0584582, 0.0689727, 0.099755, 0.193945, 0.511652" \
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
            "0.0903759, 0.111716, 0.195075, 0.49683, 1.45418", \
            "0.100389, 0.121967, 0.205711, 0.507844, 1.46536", \
            "0.133138, 0.155009, 0.239106, 0.541707, 1.4996", \
            "0.194364, 0.226554, 0.331442, 0.641761, 1.60179", \
            "0.296054, 0.34592, 0.504149, 0.907651, 1.89065" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0722364, 0.10223, 0.221407, 0.656186, 2.03804", \
            "0.0723326, 0.102305, 0.221437, 0.656209, 2.03816", \
            "0.0775324, 0.105695, 0.2218, 0.656283, 2.03791", \
            "0.121992, 0.15055, 0.254798, 0.6606, 2.0384", \
            "0.219204, 0.257806, 0.387355, 0.770985, 2.05112" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0408035, 0.0510864, 0.0888319, 0.220164, 0.632533", \
            "0.0499694, 0.0602289, 0.0979154, 0.229151, 0.641593", \
            "0.0773854, 0.089694, 0.13048, 0.261891, 0.674362", \
            "0.119014, 0.14019, 0.204421, 0.363981, 0.780279", \
            "0.151711, 0.188279, 0.300086, 0.559991, 1.07095" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0350996, 0.047076, 0.094789, 0.270733, 0.832802", \
            "0.0345726, 0.0466179, 0.0946875, 0.270529, 0.832057", \
            "0.0453056, 0.0561094, 0.0988664, 0.270738, 0.832906", \
            "0.0840115, 0.0982301, 0.145559, 0.295669, 0.833055", \
            "0.169403, 0.192241, 0.26226, 0.442363, 0.913386" \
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
            "0.00970707, 0.00974571, 0.00958956, 0.00914635, 0.00891894", \
            "0.0094755, 0.00947538, 0.00935946, 0.00897769, 0.00870415", \
            "0.00862829, 0.0086656, 0.00870677, 0.00864154, 0.00839639", \
            "0.00843824, 0.00845494, 0.00854868, 0.00870178, 0.00869515", \
            "0.0110638, 0.0110283, 0.0109906, 0.0110924, 0.0112175" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0224692, 0.0226083, 0.0226419, 0.0224207, 0.0222087", \
            "0.022195, 0.0223004, 0.0223412, 0.0221011, 0.0219567", \
            "0.0218706, 0.0219634, 0.0221074, 0.0219443, 0.0218482", \
            "0.021933, 0.0219883, 0.0222281, 0.0223593, 0.0223043", \
            "0.024534, 0.0244354, 0.0245058, 0.0247727, 0.0248074" \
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
            "0.0148926, 0.0150435, 0.0151846, 0.0152738, 0.0152514", \
            "0.0145555, 0.0147031, 0.0149822, 0.0152086, 0.0152722", \
            "0.0143409, 0.0144034, 0.0146182, 0.0149359, 0.015165", \
            "0.0144885, 0.0144718, 0.0144905, 0.0146791, 0.0151369", \
            "0.0176525, 0.0172468, 0.0164572, 0.0156372, 0.0152674" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-5.77053e-05, -2.19549e-05, 7.78289e-05, 0.000238791, 0.000466898", \
            "-0.000629333, -0.000575996, -0.000432004, -0.000230417, -1.82751e-05", \
            "-0.00101579, -0.000939775, -0.000773409, -0.000522826, -0.000292216", \
            "-0.000587239, -0.000648239, -0.000696469, -0.000562183, -0.000365719", \
            "0.00288592, 0.00251359, 0.00159161, 0.000541167, 9.45445e-05" \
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
            "0.00562203, 0.00579771, 0.00612361, 0.00634715, 0.00644259", \
            "0.00548768, 0.0056276, 0.00595957, 0.00621107, 0.00628373", \
            "0.00511011, 0.00520516, 0.00543092, 0.00575563, 0.00591375", \
            "0.00549658, 0.00551128, 0.00563238, 0.00593066, 0.00612746", \
            "0.00909087, 0.00902819, 0.00895396, 0.00915143, 0.00931086" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0196027, 0.019732, 0.019914, 0.0199248, 0.0198823", \
            "0.0193504, 0.0194747, 0.0196671, 0.0196753, 0.0196612", \
            "0.0192227, 0.019328, 0.0195613, 0.0196499, 0.0196888", \
            "0.0202455, 0.0202683, 0.0204885, 0.0207557, 0.0208518", \
            "0.0244457, 0.0242671, 0.0242374, 0.024528, 0.0246978" \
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
            "0.0164364, 0.0164943, 0.0165694, 0.0166632, 0.0167124", \
            "0.0161724, 0.0162304, 0.0163885, 0.0165384, 0.0166387", \
            "0.0160096, 0.0160575, 0.016212, 0.0164304, 0.0165935", \
            "0.0160982, 0.0161056, 0.0161522, 0.0163282, 0.0166561", \
            "0.0189375, 0.0186759, 0.0180657, 0.0173434, 0.0169502" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00141947, 0.00143581, 0.00148173, 0.0015685, 0.00171675", \
            "0.00119473, 0.00122331, 0.00131668, 0.00143955, 0.00157112", \
            "0.000917212, 0.000983687, 0.0011393, 0.00132127, 0.00147891", \
            "0.00104573, 0.00104205, 0.00109855, 0.00129408, 0.0014787", \
            "0.00368462, 0.00339974, 0.00273216, 0.00204719, 0.0018117" \
          );
        }
      }
    }
  }
}

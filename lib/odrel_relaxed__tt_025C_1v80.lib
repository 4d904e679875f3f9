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
      capacitance : 0.00416472;
      rise_capacitance : 0.00414464;
      fall_capacitance : 0.00418479;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00383427;
      rise_capacitance : 0.00384714;
      fall_capacitance : 0.0038214;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "A^B";
      max_capacitance : 0.0698815;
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
            "0.119699, 0.141133, 0.222782, 0.520257, 1.47466", \
            "0.130044, 0.151287, 0.233057, 0.531023, 1.48539", \
            "0.163732, 0.185089, 0.268201, 0.568464, 1.52309", \
            "0.227087, 0.248846, 0.332931, 0.634729, 1.59125", \
            "0.307432, 0.331906, 0.416123, 0.718523, 1.6753" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0723613, 0.102219, 0.221362, 0.656125, 2.03764", \
            "0.0723594, 0.102245, 0.221309, 0.656025, 2.03761", \
            "0.0728429, 0.102464, 0.221352, 0.656119, 2.03743", \
            "0.0672889, 0.0962993, 0.21598, 0.65425, 2.03772", \
            "0.0777325, 0.103746, 0.21372, 0.647656, 2.03355" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.135805, 0.147646, 0.181515, 0.272254, 0.525871", \
            "0.145059, 0.156776, 0.190264, 0.28124, 0.534797", \
            "0.177581, 0.189356, 0.223825, 0.314711, 0.568642", \
            "0.252391, 0.265923, 0.304349, 0.400499, 0.655512", \
            "0.374304, 0.391373, 0.438742, 0.546898, 0.807467" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0297646, 0.0387862, 0.0697066, 0.170095, 0.502702", \
            "0.0297518, 0.0387638, 0.0695718, 0.170184, 0.501383", \
            "0.0300809, 0.0391908, 0.0698282, 0.169934, 0.50127", \
            "0.0367525, 0.0461574, 0.0771943, 0.175226, 0.503042", \
            "0.0517478, 0.0625082, 0.0949794, 0.193607, 0.512812" \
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
            "0.0699233, 0.0901817, 0.167372, 0.445558, 1.32863", \
            "0.079085, 0.0994189, 0.177412, 0.456585, 1.3399", \
            "0.110831, 0.133073, 0.211208, 0.491151, 1.37566", \
            "0.160337, 0.196773, 0.304473, 0.596472, 1.48327", \
            "0.239657, 0.297057, 0.467346, 0.869695, 1.7889" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0519756, 0.0794772, 0.188993, 0.588861, 1.8598", \
            "0.0521705, 0.079524, 0.189058, 0.588895, 1.85997", \
            "0.0612029, 0.0853642, 0.189529, 0.588924, 1.86005", \
            "0.110174, 0.136825, 0.231659, 0.594826, 1.86013", \
            "0.212551, 0.247536, 0.370103, 0.722196, 1.87727" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0380113, 0.0483158, 0.0860962, 0.217435, 0.629812", \
            "0.0474487, 0.0576664, 0.0954474, 0.226865, 0.639282", \
            "0.0791822, 0.0928769, 0.133991, 0.264816, 0.677158", \
            "0.120338, 0.144327, 0.217777, 0.389224, 0.799658", \
            "0.153879, 0.193054, 0.31511, 0.60759, 1.15709" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0351701, 0.0470861, 0.0946738, 0.270559, 0.832693", \
            "0.0342569, 0.0462716, 0.0947283, 0.270739, 0.832558", \
            "0.0513168, 0.062487, 0.101689, 0.270675, 0.832426", \
            "0.0972097, 0.115211, 0.169336, 0.310924, 0.833082", \
            "0.189418, 0.220396, 0.309267, 0.514753, 0.959193" \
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
            "0.0897629, 0.110345, 0.188918, 0.468288, 1.35168", \
            "0.100509, 0.120901, 0.199413, 0.478974, 1.36238", \
            "0.135705, 0.155712, 0.23344, 0.513106, 1.39735", \
            "0.193116, 0.21368, 0.29071, 0.570218, 1.45405", \
            "0.257084, 0.283002, 0.363247, 0.641966, 1.52584" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0522427, 0.0794964, 0.189011, 0.588874, 1.85973", \
            "0.0522683, 0.0795176, 0.189058, 0.58891, 1.85963", \
            "0.0531846, 0.0799799, 0.189096, 0.588845, 1.85993", \
            "0.0602149, 0.0845276, 0.189763, 0.589159, 1.86011", \
            "0.0796613, 0.103286, 0.197934, 0.590296, 1.86053" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.12121, 0.133018, 0.167174, 0.258373, 0.512184", \
            "0.12891, 0.140634, 0.174783, 0.265956, 0.519865", \
            "0.166092, 0.177848, 0.212184, 0.303306, 0.557156", \
            "0.25267, 0.266422, 0.30474, 0.401218, 0.656228", \
            "0.375231, 0.393253, 0.442162, 0.549731, 0.80957" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0297705, 0.0387479, 0.0693628, 0.16982, 0.502601", \
            "0.0298063, 0.0387664, 0.0696194, 0.170249, 0.502634", \
            "0.030039, 0.0391431, 0.0697663, 0.170191, 0.50153", \
            "0.0396071, 0.0483604, 0.0780065, 0.17648, 0.504657", \
            "0.0583206, 0.0688314, 0.0995405, 0.193686, 0.511457" \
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
            "0.0902817, 0.111618, 0.194962, 0.496656, 1.45383", \
            "0.100289, 0.121864, 0.205593, 0.507678, 1.465", \
            "0.133017, 0.15489, 0.238976, 0.541511, 1.49922", \
            "0.194202, 0.226406, 0.331305, 0.64157, 1.60142", \
            "0.295914, 0.345786, 0.504023, 0.907503, 1.89033" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0721612, 0.102155, 0.221303, 0.655996, 2.03758", \
            "0.0722658, 0.102226, 0.221334, 0.656063, 2.0377", \
            "0.0774778, 0.105629, 0.221695, 0.656102, 2.03747", \
            "0.121965, 0.150522, 0.254746, 0.660362, 2.03792", \
            "0.219097, 0.257711, 0.387279, 0.770845, 2.05066" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0407815, 0.0510629, 0.0888016, 0.220124, 0.632483", \
            "0.0499452, 0.0602015, 0.0978831, 0.229107, 0.641541", \
            "0.0773456, 0.0896571, 0.130445, 0.26185, 0.674318", \
            "0.118931, 0.140113, 0.204363, 0.363936, 0.780228", \
            "0.151553, 0.188141, 0.299981, 0.559921, 1.0709" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0350575, 0.0470303, 0.0946295, 0.270673, 0.832717", \
            "0.0345301, 0.0465771, 0.0946393, 0.270411, 0.831976", \
            "0.0452677, 0.0560733, 0.0988189, 0.270682, 0.832818", \
            "0.0839577, 0.0981818, 0.145518, 0.295619, 0.832974", \
            "0.169331, 0.192178, 0.262209, 0.442324, 0.913304" \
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
            "0.00954123, 0.00957609, 0.00941859, 0.00897426, 0.0087463", \
            "0.00931242, 0.00930868, 0.00918673, 0.00880606, 0.00853512", \
            "0.00845989, 0.00849744, 0.00853874, 0.00847335, 0.0082281", \
            "0.00827412, 0.00829104, 0.00838537, 0.00853837, 0.00853135", \
            "0.010905, 0.0108697, 0.0108331, 0.0109339, 0.0110592" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.02252, 0.0226587, 0.0226932, 0.0224642, 0.02226", \
            "0.0222475, 0.0223534, 0.0223912, 0.0221466, 0.0220114", \
            "0.0219254, 0.0220186, 0.0221616, 0.0219963, 0.0219013", \
            "0.021989, 0.0220451, 0.0222855, 0.0224166, 0.0223565", \
            "0.0245937, 0.0244956, 0.0245671, 0.0248347, 0.0248669" \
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
            "0.0149851, 0.0151332, 0.015278, 0.0153669, 0.0153411", \
            "0.0146471, 0.0147958, 0.015079, 0.0153023, 0.0153688", \
            "0.014432, 0.0144947, 0.0147101, 0.0150278, 0.0152588", \
            "0.0145807, 0.0145639, 0.0145822, 0.0147708, 0.0152282", \
            "0.0177498, 0.0173436, 0.0165528, 0.015731, 0.0153606" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-0.000161763, -0.000126949, -2.68051e-05, 0.000133707, 0.000360698", \
            "-0.000736019, -0.000681278, -0.000537106, -0.000336995, -0.000124763", \
            "-0.00112419, -0.00104801, -0.000881625, -0.000627388, -0.00039442", \
            "-0.000695851, -0.000757049, -0.000805333, -0.000670921, -0.000473467", \
            "0.00277869, 0.00240593, 0.00148298, 0.000431781, -1.49315e-05" \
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
            "0.0055372, 0.00571336, 0.00604002, 0.00626198, 0.00635667", \
            "0.00540154, 0.00554225, 0.00587502, 0.00612662, 0.00619627", \
            "0.00502279, 0.00511821, 0.00534367, 0.00566946, 0.00582673", \
            "0.0054129, 0.00542789, 0.00554945, 0.00584773, 0.00604924", \
            "0.00901586, 0.00895351, 0.00888012, 0.00908152, 0.00923655" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0195765, 0.0197058, 0.0198881, 0.0198972, 0.0198554", \
            "0.0193238, 0.0194481, 0.0196398, 0.0196485, 0.0196341", \
            "0.0191953, 0.0193028, 0.0195367, 0.0196287, 0.0196651", \
            "0.0202233, 0.0202468, 0.020468, 0.0207342, 0.020831", \
            "0.0244262, 0.0242482, 0.0242201, 0.0245109, 0.0246803" \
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
            "0.0164405, 0.0164979, 0.0165734, 0.0166671, 0.0167166", \
            "0.0161766, 0.0162344, 0.0163921, 0.0165426, 0.0166438", \
            "0.0160139, 0.0160617, 0.016218, 0.0164344, 0.0165987", \
            "0.016103, 0.0161102, 0.0161567, 0.016331, 0.0166601", \
            "0.0189472, 0.0186852, 0.0180739, 0.01735, 0.0169538" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00139589, 0.00141228, 0.00145779, 0.00154413, 0.00169167", \
            "0.00117105, 0.00119948, 0.00129274, 0.00141519, 0.00154622", \
            "0.000893675, 0.000960147, 0.00111554, 0.0012972, 0.00145429", \
            "0.00102271, 0.00101886, 0.00107497, 0.00126994, 0.00145398", \
            "0.00366328, 0.00337801, 0.00270949, 0.00202334, 0.00178701" \
          );
        }
      }
    }
  }
}

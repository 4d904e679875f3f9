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
    cell_leakage_power : 0.370563;
    leakage_power () {
      when : "!A&!B";
      value : 0.492298;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.390213;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.19357;
    }
    leakage_power () {
      when : "A&B";
      value : 0.40617;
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
      capacitance : 0.00415921;
      rise_capacitance : 0.00413911;
      fall_capacitance : 0.00417931;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00383197;
      rise_capacitance : 0.00384236;
      fall_capacitance : 0.00382158;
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
            "0.119864, 0.1413, 0.222945, 0.520542, 1.47517", \
            "0.130217, 0.151466, 0.233269, 0.531289, 1.48585", \
            "0.16396, 0.185319, 0.268443, 0.568759, 1.52357", \
            "0.227483, 0.249248, 0.333348, 0.635236, 1.59192", \
            "0.308064, 0.332556, 0.416808, 0.719269, 1.67613" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0724605, 0.102377, 0.221518, 0.656204, 2.0382", \
            "0.0724966, 0.102377, 0.22145, 0.656279, 2.03816", \
            "0.0729634, 0.102608, 0.221511, 0.65639, 2.03795", \
            "0.0674525, 0.0964423, 0.216192, 0.654407, 2.03839", \
            "0.0778656, 0.103952, 0.213896, 0.64791, 2.03419" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.136169, 0.147954, 0.181856, 0.272596, 0.526325", \
            "0.145384, 0.157116, 0.190677, 0.281682, 0.535395", \
            "0.177919, 0.189709, 0.224253, 0.315373, 0.569162", \
            "0.252868, 0.266404, 0.304856, 0.401093, 0.656224", \
            "0.375032, 0.392121, 0.439498, 0.547769, 0.808359" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0298413, 0.038874, 0.0698442, 0.170395, 0.502747", \
            "0.0298544, 0.0389098, 0.0696279, 0.170255, 0.502528", \
            "0.0301528, 0.0392759, 0.0697827, 0.170505, 0.501964", \
            "0.036826, 0.0462659, 0.0772797, 0.17584, 0.504296", \
            "0.0518561, 0.0625708, 0.0950631, 0.192953, 0.512916" \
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
            "0.0700148, 0.0902589, 0.167452, 0.445681, 1.32872", \
            "0.0791775, 0.0995198, 0.177463, 0.456736, 1.34007", \
            "0.110953, 0.133179, 0.211312, 0.491254, 1.37576", \
            "0.160527, 0.196932, 0.304589, 0.596571, 1.48337", \
            "0.239841, 0.297218, 0.467474, 0.86979, 1.78898" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0520572, 0.0795781, 0.189118, 0.588881, 1.8599", \
            "0.0522639, 0.0795981, 0.18907, 0.588976, 1.86005", \
            "0.0612587, 0.0854387, 0.189639, 0.589042, 1.86018", \
            "0.110247, 0.136887, 0.231716, 0.594871, 1.86026", \
            "0.212729, 0.247692, 0.370211, 0.722257, 1.87742" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0380328, 0.0483576, 0.0860911, 0.217435, 0.629781", \
            "0.0474661, 0.057677, 0.0954968, 0.226909, 0.639328", \
            "0.0792186, 0.0929063, 0.134012, 0.264847, 0.67725", \
            "0.120439, 0.144408, 0.217832, 0.389246, 0.799686", \
            "0.154074, 0.193223, 0.31523, 0.607655, 1.15717" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0352262, 0.0471125, 0.094821, 0.270802, 0.832301", \
            "0.034285, 0.0463698, 0.0946421, 0.270862, 0.832735", \
            "0.0513641, 0.0625265, 0.1017, 0.270839, 0.832932", \
            "0.0972678, 0.115256, 0.169376, 0.310951, 0.832776", \
            "0.189527, 0.220485, 0.309329, 0.514795, 0.959456" \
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
            "0.0899885, 0.110517, 0.189135, 0.468514, 1.35191", \
            "0.100735, 0.121121, 0.199603, 0.47923, 1.36251", \
            "0.135995, 0.156009, 0.233713, 0.513496, 1.39765", \
            "0.193613, 0.214182, 0.291216, 0.570731, 1.45455", \
            "0.257879, 0.283802, 0.364078, 0.642779, 1.52667" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0523928, 0.079637, 0.189107, 0.588859, 1.8601", \
            "0.0523829, 0.0796153, 0.189159, 0.588883, 1.86011", \
            "0.0532923, 0.0800805, 0.189153, 0.588911, 1.8601", \
            "0.060337, 0.0846455, 0.189869, 0.589276, 1.86024", \
            "0.0798254, 0.103425, 0.198053, 0.590424, 1.86066" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.121608, 0.133417, 0.167639, 0.258878, 0.512706", \
            "0.129298, 0.141036, 0.175235, 0.266508, 0.520387", \
            "0.166473, 0.178247, 0.212628, 0.303869, 0.557819", \
            "0.253263, 0.267018, 0.305381, 0.40193, 0.656952", \
            "0.376116, 0.394142, 0.443112, 0.550802, 0.810839" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.029845, 0.0389043, 0.0694553, 0.169936, 0.502629", \
            "0.0298769, 0.0388546, 0.0697368, 0.170319, 0.502682", \
            "0.0301306, 0.0392264, 0.0698548, 0.170102, 0.502522", \
            "0.0396758, 0.0484116, 0.0780616, 0.176629, 0.504702", \
            "0.0584432, 0.0689563, 0.0997139, 0.193904, 0.51224" \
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
            "0.0904059, 0.111802, 0.195154, 0.496912, 1.4542", \
            "0.100431, 0.122008, 0.20575, 0.507893, 1.46544", \
            "0.133172, 0.155042, 0.239137, 0.541727, 1.49967", \
            "0.194405, 0.226588, 0.331467, 0.641788, 1.60207", \
            "0.296112, 0.34597, 0.504185, 0.907672, 1.89066" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0723081, 0.102254, 0.221443, 0.656223, 2.03807", \
            "0.0723788, 0.102349, 0.221493, 0.656286, 2.03828", \
            "0.0775885, 0.105747, 0.221853, 0.656395, 2.038", \
            "0.122053, 0.150602, 0.25484, 0.660659, 2.03846", \
            "0.219295, 0.257887, 0.387416, 0.771033, 2.05117" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.040581, 0.0508721, 0.0885888, 0.219924, 0.632264", \
            "0.0497026, 0.0599582, 0.0976143, 0.228918, 0.64129", \
            "0.077053, 0.0894046, 0.130198, 0.26147, 0.674005", \
            "0.118534, 0.139729, 0.204072, 0.36371, 0.78001", \
            "0.151397, 0.187944, 0.299725, 0.559661, 1.07054" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0350849, 0.0470514, 0.094717, 0.270806, 0.83262", \
            "0.0345746, 0.0465967, 0.0947266, 0.27052, 0.831935", \
            "0.0454429, 0.0562068, 0.0990333, 0.270897, 0.832933", \
            "0.0844075, 0.0985652, 0.14582, 0.296014, 0.833552", \
            "0.169834, 0.192669, 0.26263, 0.442649, 0.9118" \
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
            "0.00961144, 0.00966062, 0.0094885, 0.00905146, 0.00883669", \
            "0.00939866, 0.00939347, 0.0092796, 0.00889609, 0.00862366", \
            "0.00855115, 0.00858804, 0.00862917, 0.00856316, 0.00831819", \
            "0.00836353, 0.00838026, 0.00847361, 0.00862681, 0.00861811", \
            "0.0109902, 0.0109545, 0.0109164, 0.0110173, 0.011131" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0225327, 0.0226388, 0.0226837, 0.0224571, 0.0222342", \
            "0.0222439, 0.0223473, 0.0223872, 0.0221336, 0.0219968", \
            "0.0219221, 0.0220143, 0.0221563, 0.0220268, 0.0218981", \
            "0.0219844, 0.0220396, 0.0222777, 0.0224009, 0.0223487", \
            "0.0245853, 0.0244866, 0.0245564, 0.0248215, 0.0248525" \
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
            "0.0150045, 0.0151236, 0.0152823, 0.0153674, 0.0153449", \
            "0.0146507, 0.014799, 0.015089, 0.0152992, 0.0153664", \
            "0.0144346, 0.0144966, 0.0147117, 0.0150299, 0.015262", \
            "0.0145819, 0.0145652, 0.0145838, 0.0147736, 0.0152335", \
            "0.0177461, 0.0173405, 0.016551, 0.015731, 0.0153622" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-0.000149632, -0.000110211, -1.83742e-05, 0.000142251, 0.000370926", \
            "-0.000718938, -0.000664235, -0.000524284, -0.000317975, -0.000105212", \
            "-0.00110621, -0.00103014, -0.000862541, -0.00061422, -0.000381837", \
            "-0.000677933, -0.000739079, -0.000787317, -0.000653279, -0.000457111", \
            "0.00279621, 0.0024237, 0.00150112, 0.000449998, 2.91694e-06" \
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
            "0.0056279, 0.00579332, 0.00612966, 0.00635204, 0.00645436", \
            "0.00549288, 0.00563152, 0.00596152, 0.00622079, 0.00628851", \
            "0.00511378, 0.00520879, 0.00543152, 0.00577604, 0.00591447", \
            "0.00550007, 0.00551483, 0.00563561, 0.00593424, 0.00613099", \
            "0.00909599, 0.00903325, 0.00895785, 0.00915637, 0.00931407" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0195743, 0.0197034, 0.0198888, 0.0198965, 0.019852", \
            "0.0193225, 0.0194455, 0.0196358, 0.0196463, 0.0196301", \
            "0.0191948, 0.0192994, 0.0195317, 0.0196285, 0.0196557", \
            "0.0202184, 0.020241, 0.0204604, 0.0207265, 0.0208227", \
            "0.0244194, 0.0242407, 0.0242109, 0.0245005, 0.0246684" \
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
            "0.016442, 0.0165027, 0.0165755, 0.0166701, 0.0167207", \
            "0.0161797, 0.0162373, 0.0163945, 0.0165452, 0.0166468", \
            "0.0160163, 0.0160637, 0.016219, 0.016439, 0.0166038", \
            "0.0161049, 0.0161122, 0.0161588, 0.0163351, 0.0167653", \
            "0.0189441, 0.0186825, 0.0180723, 0.0173502, 0.0169563" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00141732, 0.00143746, 0.00147904, 0.00156514, 0.00171471", \
            "0.00119885, 0.00122448, 0.00131126, 0.0014374, 0.00156825", \
            "0.000914946, 0.000983715, 0.00113813, 0.00131916, 0.00147483", \
            "0.00106048, 0.00105413, 0.00110362, 0.00129708, 0.00148691", \
            "0.00373878, 0.00344886, 0.00276766, 0.00206508, 0.0018176" \
          );
        }
      }
    }
  }
}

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
    area : 32.5312;
    cell_footprint : "odrel_strict__xor2";
    cell_leakage_power : 0.12516;
    leakage_power () {
      when : "!A&!B";
      value : 0.135721;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.135595;
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0766935;
    }
    leakage_power () {
      when : "A&B";
      value : 0.152631;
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
      capacitance : 0.00541832;
      rise_capacitance : 0.005404;
      fall_capacitance : 0.00543264;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00470326;
      rise_capacitance : 0.00471024;
      fall_capacitance : 0.00469627;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "A^B";
      max_capacitance : 0.040099;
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
            "0.171209, 0.203957, 0.33247, 0.817445, 2.38962", \
            "0.18179, 0.214919, 0.345344, 0.830842, 2.40164", \
            "0.208425, 0.242835, 0.378032, 0.86902, 2.43988", \
            "0.263561, 0.297306, 0.429938, 0.927319, 2.50152", \
            "0.324435, 0.358644, 0.493578, 0.987517, 2.56149" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.149154, 0.198572, 0.395844, 1.11819, 3.41556", \
            "0.149152, 0.198585, 0.39584, 1.11823, 3.4156", \
            "0.149216, 0.198574, 0.395896, 1.11827, 3.41548", \
            "0.135908, 0.183503, 0.385997, 1.11835, 3.41563", \
            "0.143761, 0.188716, 0.379638, 1.10149, 3.41286" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.232072, 0.247043, 0.293493, 0.423839, 0.787742", \
            "0.237223, 0.252261, 0.298659, 0.429231, 0.793677", \
            "0.267211, 0.282217, 0.329343, 0.460291, 0.825045", \
            "0.358749, 0.37493, 0.425175, 0.55927, 0.924151", \
            "0.539335, 0.558326, 0.616102, 0.761339, 1.1315" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0602938, 0.0724811, 0.115327, 0.254725, 0.715279", \
            "0.0603363, 0.0725084, 0.115345, 0.254788, 0.71508", \
            "0.0606142, 0.0727462, 0.115329, 0.25489, 0.715391", \
            "0.0664591, 0.0782655, 0.120135, 0.257879, 0.716271", \
            "0.0829012, 0.0952677, 0.137362, 0.274248, 0.724917" \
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
            "0.142816, 0.177049, 0.307163, 0.774814, 2.2581", \
            "0.148581, 0.183443, 0.315851, 0.785745, 2.27003", \
            "0.18013, 0.213961, 0.346392, 0.819322, 2.30576", \
            "0.258094, 0.30166, 0.44707, 0.919472, 2.40984", \
            "0.391812, 0.45793, 0.667093, 1.21757, 2.70782" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.124581, 0.170815, 0.355581, 1.03262, 3.18666", \
            "0.124583, 0.170791, 0.355561, 1.03272, 3.18688", \
            "0.125031, 0.170907, 0.355598, 1.03271, 3.18685", \
            "0.17705, 0.218099, 0.375681, 1.03269, 3.18689", \
            "0.291899, 0.342066, 0.518748, 1.10193, 3.18707" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0610573, 0.0745036, 0.125501, 0.306205, 0.876167", \
            "0.0700648, 0.0836141, 0.134697, 0.315616, 0.885667", \
            "0.10517, 0.120502, 0.171676, 0.352244, 0.922431", \
            "0.158056, 0.185129, 0.269882, 0.473887, 1.04083", \
            "0.204127, 0.248575, 0.390648, 0.73458, 1.39187" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0556092, 0.0715243, 0.136246, 0.375428, 1.1393", \
            "0.055184, 0.0713532, 0.136254, 0.375523, 1.13935", \
            "0.0686412, 0.0808852, 0.138214, 0.37571, 1.13948", \
            "0.127621, 0.146164, 0.206506, 0.398251, 1.13967", \
            "0.243749, 0.274641, 0.370804, 0.609062, 1.21362" \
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
            "0.14218, 0.175232, 0.302473, 0.766131, 2.24722", \
            "0.153119, 0.186122, 0.314244, 0.778419, 2.2591", \
            "0.183768, 0.216847, 0.346375, 0.813365, 2.2946", \
            "0.236719, 0.268829, 0.396052, 0.864445, 2.34768", \
            "0.288278, 0.320941, 0.448042, 0.913684, 2.39578" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.12455, 0.170792, 0.355566, 1.03267, 3.18674", \
            "0.124541, 0.17077, 0.355583, 1.0327, 3.18682", \
            "0.124679, 0.170794, 0.355614, 1.03262, 3.1868", \
            "0.123901, 0.168032, 0.352996, 1.0328, 3.1868", \
            "0.139175, 0.179137, 0.355024, 1.02847, 3.18603" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.213074, 0.228239, 0.275736, 0.40727, 0.772017", \
            "0.218215, 0.23336, 0.280731, 0.41233, 0.777632", \
            "0.254468, 0.269646, 0.317309, 0.448988, 0.814443", \
            "0.372471, 0.388663, 0.43913, 0.572729, 0.937468", \
            "0.574375, 0.594382, 0.653829, 0.799524, 1.17108" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0601496, 0.0721534, 0.114286, 0.253773, 0.715283", \
            "0.0601729, 0.0721631, 0.11437, 0.254138, 0.715211", \
            "0.0603436, 0.0722635, 0.114433, 0.25385, 0.715395", \
            "0.066998, 0.0785257, 0.119361, 0.25681, 0.715642", \
            "0.0918897, 0.10359, 0.142805, 0.275687, 0.725651" \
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
            "0.158831, 0.193685, 0.33048, 0.82777, 2.40682", \
            "0.16732, 0.202668, 0.340677, 0.83895, 2.41852", \
            "0.199634, 0.234829, 0.373388, 0.873234, 2.45407", \
            "0.28241, 0.32463, 0.471416, 0.971831, 2.55557", \
            "0.430977, 0.492615, 0.69579, 1.25929, 2.84196" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.14913, 0.198533, 0.395837, 1.11825, 3.4156", \
            "0.149138, 0.198568, 0.395822, 1.11823, 3.41554", \
            "0.14959, 0.198723, 0.395867, 1.11818, 3.41559", \
            "0.192088, 0.234788, 0.411395, 1.11835, 3.41553", \
            "0.304497, 0.356743, 0.542886, 1.17702, 3.41571" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.059962, 0.073346, 0.124247, 0.304894, 0.874864", \
            "0.0688931, 0.082335, 0.133046, 0.313842, 0.883829", \
            "0.0983905, 0.113345, 0.165492, 0.346298, 0.91674", \
            "0.150353, 0.174317, 0.249608, 0.449559, 1.0221", \
            "0.198375, 0.239573, 0.368878, 0.676474, 1.31624" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0555259, 0.0715412, 0.136199, 0.375662, 1.13901", \
            "0.0551143, 0.071326, 0.136259, 0.375668, 1.13917", \
            "0.0638235, 0.0775559, 0.138048, 0.375651, 1.1393", \
            "0.10913, 0.125274, 0.182996, 0.39072, 1.13898", \
            "0.210187, 0.234831, 0.314893, 0.535918, 1.18711" \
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
            "0.0122078, 0.0120854, 0.0115014, 0.0105685, 0.00980958", \
            "0.0119789, 0.011869, 0.0114436, 0.0105606, 0.00967195", \
            "0.0108781, 0.010895, 0.0108362, 0.0104183, 0.0095254", \
            "0.0102979, 0.0103292, 0.010418, 0.0104285, 0.00983702", \
            "0.0121077, 0.0121114, 0.0121587, 0.0123613, 0.012129" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0274114, 0.0273466, 0.0268734, 0.0260768, 0.0255326", \
            "0.0268463, 0.0267878, 0.0263383, 0.0255682, 0.0250328", \
            "0.0263785, 0.0263154, 0.0259519, 0.0252066, 0.0247107", \
            "0.0259805, 0.0259759, 0.025898, 0.0254753, 0.0250108", \
            "0.0276387, 0.0276254, 0.0276581, 0.0275559, 0.0270213" \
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
            "0.0183297, 0.0184963, 0.0186826, 0.0187496, 0.0185483", \
            "0.0177841, 0.0180075, 0.01841, 0.01866, 0.0185659", \
            "0.0172743, 0.01741, 0.0177985, 0.0183124, 0.0184131", \
            "0.0171408, 0.0171837, 0.0173474, 0.0177635, 0.0181798", \
            "0.0185872, 0.0184299, 0.0181195, 0.0178673, 0.0179266" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "-0.000350702, -0.000317908, -0.000243222, -0.00013172, 3.49035e-05", \
            "-0.000772071, -0.000708263, -0.000577684, -0.000419507, -0.000263652", \
            "-0.00127938, -0.00116277, -0.000907751, -0.000639886, -0.000453996", \
            "-0.00137658, -0.00133889, -0.00115956, -0.000825352, -0.000562892", \
            "0.00048278, 0.00028113, -0.000151713, -0.00045769, -0.000439787" \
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
            "0.00992662, 0.00999805, 0.00994625, 0.0096828, 0.00938542", \
            "0.00979299, 0.00985356, 0.0098823, 0.00966492, 0.00930521", \
            "0.00916079, 0.00924153, 0.00940232, 0.00943819, 0.00910943", \
            "0.00903917, 0.00908678, 0.00923639, 0.00942952, 0.00931801", \
            "0.0113242, 0.0113251, 0.0113761, 0.0116034, 0.0116567" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0239436, 0.0239369, 0.0237869, 0.0234934, 0.0232385", \
            "0.0235085, 0.0235052, 0.0233636, 0.0230744, 0.0228478", \
            "0.0232436, 0.0232498, 0.0231565, 0.0228686, 0.0226445", \
            "0.0236204, 0.0236432, 0.0237008, 0.0235965, 0.023439", \
            "0.0262611, 0.0262223, 0.0262509, 0.0263274, 0.0261608" \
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
            "0.0182488, 0.0182981, 0.0183628, 0.0183684, 0.018059", \
            "0.017937, 0.018029, 0.0181984, 0.0182887, 0.0180405", \
            "0.0176229, 0.0176923, 0.0178885, 0.0181098, 0.0179826", \
            "0.0175268, 0.0175572, 0.0176607, 0.0178872, 0.0179626", \
            "0.0188673, 0.01874, 0.0184638, 0.0181782, 0.0179741" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.000909523, 0.00092445, 0.000962518, 0.00102241, 0.00113294", \
            "0.000730459, 0.000763824, 0.000842161, 0.000935831, 0.00103173", \
            "0.000432187, 0.000509861, 0.000679591, 0.000845651, 0.000971494", \
            "0.000336016, 0.00037537, 0.000518537, 0.000751453, 0.00094099", \
            "0.00176799, 0.00161709, 0.00130496, 0.00108237, 0.00107104" \
          );
        }
      }
    }
  }
}

/* odrel_relaxed__ss_100C_1v60: written by odrel.characterize from ngspice runs on the netlists of signoff extract */
library (odrel_relaxed__ss_100C_1v60) {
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
  cell (odrel_relaxed__xor2_1) {
    area : 17.5168;
    cell_footprint : "odrel_relaxed__xor2";
    cell_leakage_power : 2.39732;
    leakage_power () {
      when : "!A&!B";
      value : 2.62629;
    }
    leakage_power () {
      when : "!A&B";
      value : 2.23796;
    }
    leakage_power () {
      when : "A&!B";
      value : 1.43298;
    }
    leakage_power () {
      when : "A&B";
      value : 3.29205;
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
      capacitance : 0.00410773;
      rise_capacitance : 0.00409045;
      fall_capacitance : 0.00412501;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0037567;
      rise_capacitance : 0.00377128;
      fall_capacitance : 0.00374212;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "A^B";
      max_capacitance : 0.0541379;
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
            "0.175868, 0.203341, 0.308011, 0.688232, 1.90759", \
            "0.187939, 0.215286, 0.319949, 0.700444, 1.91955", \
            "0.232387, 0.259758, 0.365663, 0.747548, 1.9668", \
            "0.350977, 0.378936, 0.486093, 0.871844, 2.09226", \
            "0.560784, 0.591498, 0.700025, 1.08772, 2.31014" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0948254, 0.132545, 0.283202, 0.833944, 2.58365", \
            "0.0948394, 0.132555, 0.283188, 0.833966, 2.58366", \
            "0.0950438, 0.132687, 0.283197, 0.834013, 2.58373", \
            "0.0932734, 0.131051, 0.28155, 0.834111, 2.58371", \
            "0.101595, 0.135273, 0.276897, 0.828088, 2.58346" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.194794, 0.21136, 0.25976, 0.391223, 0.767928", \
            "0.205192, 0.221762, 0.269714, 0.401328, 0.777865", \
            "0.238832, 0.255416, 0.304102, 0.435665, 0.811835", \
            "0.325009, 0.34318, 0.395654, 0.531274, 0.907883", \
            "0.443541, 0.466249, 0.529496, 0.680043, 1.06491" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0430612, 0.0558235, 0.100372, 0.250169, 0.749079", \
            "0.0430342, 0.0558532, 0.100179, 0.250082, 0.748882", \
            "0.0432049, 0.0560265, 0.100572, 0.250291, 0.749157", \
            "0.0493682, 0.0623351, 0.106144, 0.253564, 0.749866", \
            "0.0677167, 0.0819742, 0.127239, 0.273216, 0.755696" \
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
            "0.0925239, 0.118333, 0.217876, 0.578348, 1.72337", \
            "0.102347, 0.128687, 0.229032, 0.59041, 1.73563", \
            "0.137657, 0.164083, 0.265213, 0.627164, 1.77351", \
            "0.19674, 0.237932, 0.364687, 0.732851, 1.88097", \
            "0.250346, 0.323706, 0.533336, 1.01856, 2.18342" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0702941, 0.105711, 0.246595, 0.761056, 2.39616", \
            "0.0704447, 0.105757, 0.246639, 0.760966, 2.39598", \
            "0.0751353, 0.108058, 0.246712, 0.760971, 2.396", \
            "0.125518, 0.1586, 0.277776, 0.762115, 2.39638", \
            "0.251651, 0.294561, 0.438737, 0.870227, 2.40007" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0615726, 0.0778298, 0.138431, 0.350903, 1.01922", \
            "0.0714484, 0.0877349, 0.148334, 0.361011, 1.02934", \
            "0.113417, 0.129962, 0.190404, 0.402693, 1.07112", \
            "0.198566, 0.227968, 0.317753, 0.541057, 1.20645", \
            "0.325732, 0.375363, 0.529465, 0.891868, 1.6051" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0575765, 0.0767572, 0.153755, 0.437235, 1.34121", \
            "0.057098, 0.0765733, 0.153676, 0.437409, 1.34128", \
            "0.0652306, 0.0815987, 0.153772, 0.437481, 1.34129", \
            "0.118388, 0.140562, 0.209039, 0.447257, 1.34109", \
            "0.226077, 0.263814, 0.373262, 0.631545, 1.37485" \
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
            "0.133745, 0.160475, 0.2622, 0.624385, 1.76987", \
            "0.146167, 0.172782, 0.274303, 0.63661, 1.782", \
            "0.191849, 0.218201, 0.319301, 0.681503, 1.82734", \
            "0.303769, 0.330581, 0.431159, 0.793655, 1.94008", \
            "0.49135, 0.523687, 0.627153, 0.988557, 2.1342" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0718759, 0.10649, 0.246644, 0.761054, 2.39597", \
            "0.0718651, 0.106487, 0.246657, 0.761068, 2.39625", \
            "0.0720641, 0.106634, 0.246701, 0.760968, 2.39603", \
            "0.0788879, 0.111008, 0.247558, 0.761175, 2.39637", \
            "0.102523, 0.131671, 0.255004, 0.76197, 2.39638" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.175413, 0.192043, 0.240809, 0.3731, 0.750074", \
            "0.183336, 0.199894, 0.248662, 0.38103, 0.758088", \
            "0.219402, 0.235987, 0.284877, 0.417357, 0.794338", \
            "0.320177, 0.338147, 0.390589, 0.527005, 0.903494", \
            "0.444975, 0.468335, 0.531362, 0.679536, 1.06504" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0430875, 0.0559119, 0.0999445, 0.249778, 0.748918", \
            "0.0430777, 0.0558514, 0.100199, 0.250153, 0.748617", \
            "0.0432418, 0.0560961, 0.100113, 0.249888, 0.748596", \
            "0.0502435, 0.0629772, 0.106603, 0.254245, 0.749966", \
            "0.0739474, 0.0872005, 0.128653, 0.271962, 0.758968" \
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
            "0.118517, 0.145888, 0.252467, 0.638081, 1.86125", \
            "0.129324, 0.156909, 0.263608, 0.649726, 1.87299", \
            "0.164404, 0.192244, 0.299923, 0.686146, 1.90963", \
            "0.235389, 0.272907, 0.397716, 0.787507, 2.01302", \
            "0.319846, 0.382946, 0.576653, 1.06454, 2.30102" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0940118, 0.13208, 0.283099, 0.833958, 2.58363", \
            "0.0941098, 0.132144, 0.283138, 0.833929, 2.58356", \
            "0.0962048, 0.133114, 0.283369, 0.834037, 2.58372", \
            "0.139501, 0.175092, 0.307376, 0.834659, 2.58361", \
            "0.260081, 0.305536, 0.457553, 0.928384, 2.58607" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0670914, 0.0833165, 0.143882, 0.356393, 1.02465", \
            "0.0780792, 0.0943218, 0.154556, 0.366989, 1.03531", \
            "0.114235, 0.131106, 0.192059, 0.404263, 1.07273", \
            "0.194835, 0.219889, 0.299557, 0.523004, 1.19246", \
            "0.321963, 0.366162, 0.500913, 0.819749, 1.53059" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.057528, 0.0767931, 0.153802, 0.437389, 1.34126", \
            "0.0572729, 0.0766572, 0.15379, 0.437238, 1.34073", \
            "0.061463, 0.0794037, 0.15402, 0.437439, 1.34101", \
            "0.0991502, 0.118532, 0.188012, 0.445113, 1.34133", \
            "0.193493, 0.221753, 0.311222, 0.565338, 1.36781" \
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
            "0.00804516, 0.00806847, 0.00796882, 0.00760847, 0.00744097", \
            "0.00790908, 0.0079145, 0.00782756, 0.00749899, 0.00727296", \
            "0.00748988, 0.00751101, 0.00751065, 0.00732158, 0.00709193", \
            "0.00700353, 0.00702821, 0.00711001, 0.00720364, 0.0070982", \
            "0.00772476, 0.00772018, 0.00774532, 0.00789558, 0.00794516" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0180288, 0.0181432, 0.0182066, 0.0180734, 0.0178925", \
            "0.0178814, 0.0179801, 0.01805, 0.0178968, 0.0177637", \
            "0.0176729, 0.0177658, 0.0178838, 0.0177465, 0.0176196", \
            "0.0174557, 0.0175315, 0.0177364, 0.0178508, 0.017785", \
            "0.0180336, 0.0180327, 0.0181595, 0.0184054, 0.0184431" \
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
            "0.0121067, 0.0121645, 0.0122332, 0.0122773, 0.0122563", \
            "0.0118963, 0.0120073, 0.0121824, 0.01229, 0.01231", \
            "0.011671, 0.0117416, 0.0119242, 0.012112, 0.012219", \
            "0.0116056, 0.0116304, 0.0117168, 0.011935, 0.012188", \
            "0.0125579, 0.0124201, 0.0121876, 0.0120206, 0.0120794" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.000293913, 0.000327975, 0.000426928, 0.000580172, 0.00081117", \
            "-0.000112162, -6.28514e-05, 6.41658e-05, 0.000259922, 0.00046372", \
            "-0.000486349, -0.000414414, -0.000238533, 6.66323e-06, 0.000205917", \
            "-0.000448394, -0.000439211, -0.000354066, -0.000130598, 0.000120576", \
            "0.00101313, 0.000867188, 0.00053875, 0.000252282, 0.000235488" \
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
            "0.00480013, 0.00491689, 0.00516789, 0.0053171, 0.00538365", \
            "0.00471797, 0.00481851, 0.00506131, 0.00522345, 0.00525408", \
            "0.0043975, 0.00448356, 0.00467359, 0.00487839, 0.0049366", \
            "0.00430078, 0.00433483, 0.00445998, 0.00466956, 0.00484921", \
            "0.00542857, 0.00540682, 0.00541078, 0.00557778, 0.00571297" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0156721, 0.0157847, 0.0159426, 0.0159914, 0.0159592", \
            "0.0155308, 0.0156421, 0.0158177, 0.0158464, 0.0158277", \
            "0.0153526, 0.0154542, 0.0156394, 0.0156984, 0.0157062", \
            "0.0155143, 0.0155758, 0.0157796, 0.01602, 0.0161048", \
            "0.0169453, 0.0169117, 0.0169908, 0.0172541, 0.0174219" \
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
            "0.0132986, 0.0133344, 0.0133983, 0.0134931, 0.0135465", \
            "0.0131373, 0.0131928, 0.0132892, 0.0134141, 0.0134949", \
            "0.0129844, 0.0130322, 0.0131506, 0.0133077, 0.0134152", \
            "0.0129321, 0.0129627, 0.0130522, 0.0132423, 0.0135213", \
            "0.0137298, 0.013657, 0.0135174, 0.0134153, 0.0134641" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00153828, 0.0015579, 0.00161374, 0.00171413, 0.00186496", \
            "0.00136132, 0.00140396, 0.00148672, 0.00161661, 0.0017481", \
            "0.00114315, 0.00120097, 0.00134394, 0.00151345, 0.00166649", \
            "0.0010678, 0.00110269, 0.0012222, 0.00143847, 0.00164594", \
            "0.00197764, 0.00189993, 0.00174725, 0.00166614, 0.00173097" \
          );
        }
      }
    }
  }
}

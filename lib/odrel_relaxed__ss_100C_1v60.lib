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
      capacitance : 0.00411407;
      rise_capacitance : 0.0040969;
      fall_capacitance : 0.00413124;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0037565;
      rise_capacitance : 0.0037711;
      fall_capacitance : 0.00374191;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "A^B";
      max_capacitance : 0.0541478;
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
            "0.175569, 0.203034, 0.307681, 0.687811, 1.9071", \
            "0.187624, 0.214964, 0.319598, 0.700035, 1.91896", \
            "0.232051, 0.259416, 0.365301, 0.747106, 1.96622", \
            "0.350458, 0.378411, 0.485555, 0.871227, 2.09146", \
            "0.559899, 0.590593, 0.699085, 1.08672, 2.30896" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0946905, 0.132395, 0.282974, 0.833682, 2.58312", \
            "0.0946739, 0.132396, 0.28302, 0.833701, 2.58306", \
            "0.094898, 0.132525, 0.283027, 0.83374, 2.58321", \
            "0.0930815, 0.130863, 0.281342, 0.833847, 2.58318", \
            "0.10138, 0.13502, 0.276663, 0.827808, 2.58288" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.194345, 0.210891, 0.259237, 0.390732, 0.767124", \
            "0.20472, 0.221268, 0.269128, 0.400696, 0.777056", \
            "0.238333, 0.254894, 0.303544, 0.435006, 0.811238", \
            "0.32437, 0.342528, 0.394963, 0.530523, 0.907079", \
            "0.442485, 0.465184, 0.528404, 0.678858, 1.06368" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0429645, 0.0557499, 0.100241, 0.250218, 0.749024", \
            "0.0429386, 0.0557588, 0.100279, 0.249934, 0.748694", \
            "0.0431127, 0.0558878, 0.100408, 0.250163, 0.749023", \
            "0.0492757, 0.0622148, 0.106022, 0.253456, 0.749583", \
            "0.0676127, 0.0818829, 0.1271, 0.273071, 0.755506" \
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
            "0.0923948, 0.118202, 0.217744, 0.578215, 1.72323", \
            "0.102219, 0.128559, 0.228899, 0.590275, 1.73548", \
            "0.137509, 0.163939, 0.265066, 0.627013, 1.77334", \
            "0.196485, 0.237715, 0.364525, 0.732704, 1.88082", \
            "0.250028, 0.323427, 0.533128, 1.01841, 2.18328" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0701628, 0.10559, 0.246458, 0.760938, 2.396", \
            "0.07031, 0.105632, 0.246514, 0.760831, 2.39597", \
            "0.0750448, 0.107952, 0.246588, 0.760836, 2.39584", \
            "0.125458, 0.158548, 0.27771, 0.761988, 2.39623", \
            "0.251523, 0.29446, 0.438667, 0.870144, 2.39993" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0615555, 0.07782, 0.138382, 0.350863, 1.01916", \
            "0.0714169, 0.0877028, 0.148296, 0.360963, 1.02924", \
            "0.113371, 0.129924, 0.190362, 0.402637, 1.07106", \
            "0.198448, 0.227867, 0.317682, 0.541002, 1.20638", \
            "0.325491, 0.375151, 0.529315, 0.891779, 1.60503" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0575345, 0.0766811, 0.15366, 0.43725, 1.34113", \
            "0.0570295, 0.0765002, 0.15364, 0.437321, 1.34076", \
            "0.0651709, 0.0815315, 0.153693, 0.437397, 1.34116", \
            "0.118304, 0.140488, 0.208983, 0.447143, 1.34095", \
            "0.225942, 0.263706, 0.373189, 0.631482, 1.37479" \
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
            "0.133411, 0.160141, 0.261859, 0.62407, 1.76954", \
            "0.145822, 0.172437, 0.273946, 0.636202, 1.78162", \
            "0.191486, 0.21784, 0.318928, 0.681127, 1.82696", \
            "0.303177, 0.329984, 0.430555, 0.793042, 1.93928", \
            "0.49035, 0.522673, 0.626089, 0.987501, 2.13314" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.071728, 0.106363, 0.246492, 0.76088, 2.39591", \
            "0.0717224, 0.106341, 0.246508, 0.760931, 2.39614", \
            "0.0719258, 0.10649, 0.246575, 0.760846, 2.39589", \
            "0.0787401, 0.110872, 0.247411, 0.761048, 2.39624", \
            "0.102358, 0.1315, 0.254795, 0.761839, 2.39621" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.174843, 0.191447, 0.240155, 0.372361, 0.749348", \
            "0.182766, 0.199299, 0.248014, 0.380296, 0.757263", \
            "0.218835, 0.235401, 0.284233, 0.41663, 0.793701", \
            "0.319393, 0.337351, 0.389743, 0.526097, 0.902569", \
            "0.443706, 0.467045, 0.530005, 0.678052, 1.06328" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0429625, 0.0557064, 0.0998693, 0.249736, 0.748761", \
            "0.0429372, 0.0556999, 0.100069, 0.250014, 0.748006", \
            "0.0431146, 0.0559801, 0.0999334, 0.249783, 0.748357", \
            "0.0501336, 0.0628422, 0.106383, 0.254145, 0.749886", \
            "0.0738288, 0.0870668, 0.128484, 0.27171, 0.758948" \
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
            "0.11834, 0.145715, 0.252269, 0.637821, 1.8608", \
            "0.129154, 0.156736, 0.263416, 0.649455, 1.87255", \
            "0.164216, 0.192053, 0.299714, 0.685876, 1.90916", \
            "0.235135, 0.272673, 0.397507, 0.787247, 2.01258", \
            "0.319537, 0.382665, 0.576415, 1.06431, 2.3007" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0938655, 0.131932, 0.282934, 0.833688, 2.58307", \
            "0.093967, 0.131996, 0.282972, 0.83366, 2.58295", \
            "0.0960736, 0.132975, 0.283199, 0.833768, 2.58311", \
            "0.139411, 0.175015, 0.30725, 0.834383, 2.58303", \
            "0.259937, 0.305409, 0.457448, 0.928189, 2.58576" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0670333, 0.0832511, 0.143815, 0.356314, 1.02456", \
            "0.0780248, 0.0942764, 0.154484, 0.366918, 1.03524", \
            "0.114173, 0.131045, 0.191994, 0.404192, 1.07264", \
            "0.194722, 0.219789, 0.299475, 0.522928, 1.19237", \
            "0.321737, 0.365961, 0.500768, 0.819652, 1.53051" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0574525, 0.0767125, 0.15372, 0.437291, 1.34113", \
            "0.0571961, 0.0765307, 0.153705, 0.437211, 1.34089", \
            "0.0614006, 0.0793372, 0.153943, 0.437405, 1.34103", \
            "0.0990811, 0.11846, 0.187951, 0.445026, 1.34124", \
            "0.193394, 0.221665, 0.311153, 0.565271, 1.3677" \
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
            "0.00798145, 0.00800605, 0.00790645, 0.0075406, 0.00737789", \
            "0.0078391, 0.00784293, 0.00775814, 0.00742782, 0.00720255", \
            "0.00741791, 0.00743922, 0.00743924, 0.00724924, 0.00702271", \
            "0.00693159, 0.00695642, 0.0070387, 0.00713164, 0.00702745", \
            "0.00765432, 0.00764994, 0.00767541, 0.00782666, 0.00787455" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0180356, 0.0181508, 0.0182168, 0.0180758, 0.0179001", \
            "0.0178867, 0.0179864, 0.0180708, 0.0179035, 0.01777", \
            "0.0176768, 0.0177705, 0.0178905, 0.0177513, 0.0176253", \
            "0.0174593, 0.0175357, 0.0177418, 0.0178575, 0.01779", \
            "0.0180385, 0.018038, 0.0181657, 0.0184118, 0.01845" \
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
            "0.0121041, 0.0121622, 0.0122288, 0.0122726, 0.0122536", \
            "0.0118932, 0.012004, 0.0121797, 0.0122942, 0.0123075", \
            "0.0116684, 0.011739, 0.0119216, 0.0121093, 0.0122172", \
            "0.011603, 0.0116278, 0.0117142, 0.0119323, 0.012185", \
            "0.0125585, 0.0124202, 0.0121867, 0.012019, 0.0120764" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.000284905, 0.000318039, 0.000416864, 0.000569836, 0.000800082", \
            "-0.000126322, -7.60834e-05, 5.04378e-05, 0.000245938, 0.0004486", \
            "-0.000500381, -0.000428302, -0.000252293, -7.16077e-06, 0.000191693", \
            "-0.000462666, -0.000453531, -0.000368338, -0.000145014, 0.000105936", \
            "0.000998886, 0.000852836, 0.000524174, 0.000237482, 0.000220352" \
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
            "0.00472882, 0.00484781, 0.00509663, 0.00524703, 0.00531459", \
            "0.00464648, 0.00474754, 0.0049862, 0.00515355, 0.00518236", \
            "0.00432561, 0.00441187, 0.00460199, 0.00480678, 0.00486627", \
            "0.00423022, 0.00426456, 0.00439003, 0.00459886, 0.00476905", \
            "0.00536071, 0.0053392, 0.00534369, 0.00551193, 0.00564605" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0156731, 0.0157887, 0.0159497, 0.0159937, 0.0159612", \
            "0.0155321, 0.0156439, 0.0158203, 0.0158487, 0.0158303", \
            "0.0153542, 0.0154564, 0.0156424, 0.0157014, 0.0157093", \
            "0.0155174, 0.015579, 0.0157841, 0.0160249, 0.0161101", \
            "0.0169494, 0.0169163, 0.0169961, 0.0172604, 0.0174271" \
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
            "0.0132985, 0.0133339, 0.0133971, 0.0134919, 0.0135447", \
            "0.0131369, 0.0131922, 0.0132885, 0.0134133, 0.0134929", \
            "0.0129843, 0.013032, 0.0131504, 0.0133073, 0.0134149", \
            "0.0129318, 0.0129624, 0.0130519, 0.0132418, 0.0135211", \
            "0.0137322, 0.0136593, 0.0135189, 0.0134158, 0.0134641" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0015212, 0.00153959, 0.00159613, 0.00169669, 0.00184658", \
            "0.00134434, 0.00138161, 0.00146996, 0.0015986, 0.00172984", \
            "0.00112638, 0.00118421, 0.00132707, 0.00149555, 0.00164869", \
            "0.00105088, 0.00108606, 0.00120516, 0.00142102, 0.00162781", \
            "0.00196061, 0.00188285, 0.00173001, 0.00164858, 0.00171295" \
          );
        }
      }
    }
  }
}

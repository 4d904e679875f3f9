/* odrel_strict__ss_100C_1v60: written by odrel.characterize from ngspice runs on the netlists of signoff extract */
library (odrel_strict__ss_100C_1v60) {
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
  cell (odrel_strict__xor2_1) {
    area : 17.5168;
    cell_leakage_power : 2.27781;
    leakage_power () {
      when : "!A&!B";
      value : 2.36816;
    }
    leakage_power () {
      when : "!A&B";
      value : 2.24073;
    }
    leakage_power () {
      when : "A&!B";
      value : 1.44403;
    }
    leakage_power () {
      when : "A&B";
      value : 3.05833;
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
      capacitance : 0.00395015;
      rise_capacitance : 0.0039354;
      fall_capacitance : 0.00396491;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00355182;
      rise_capacitance : 0.003563;
      fall_capacitance : 0.00354063;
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
            "0.171706, 0.201377, 0.315278, 0.731357, 2.06423", \
            "0.183794, 0.213428, 0.327234, 0.74347, 2.07627", \
            "0.228166, 0.257952, 0.373309, 0.790599, 2.12334", \
            "0.345621, 0.37608, 0.492988, 0.914301, 2.24739", \
            "0.552416, 0.585687, 0.703701, 1.12714, 2.46245" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0942954, 0.13546, 0.30002, 0.901644, 2.81327", \
            "0.0942943, 0.135486, 0.300047, 0.901567, 2.81304", \
            "0.0944923, 0.135571, 0.300064, 0.901603, 2.81325", \
            "0.0928587, 0.134019, 0.298427, 0.901755, 2.81309", \
            "0.102007, 0.138467, 0.29399, 0.896587, 2.81346" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.195555, 0.214207, 0.269118, 0.423941, 0.882334", \
            "0.205951, 0.224625, 0.278951, 0.433932, 0.892315", \
            "0.239508, 0.258192, 0.313396, 0.468218, 0.926304", \
            "0.325003, 0.345496, 0.404794, 0.563522, 1.02221", \
            "0.441639, 0.467119, 0.537751, 0.710727, 1.17595" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0447775, 0.0596721, 0.112156, 0.295452, 0.906824", \
            "0.0448336, 0.0596797, 0.112145, 0.295292, 0.906848", \
            "0.0449967, 0.0598728, 0.112404, 0.295353, 0.906752", \
            "0.0511984, 0.0662342, 0.117779, 0.298092, 0.907565", \
            "0.0694922, 0.0859034, 0.138484, 0.315177, 0.912949" \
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
            "0.0926896, 0.120847, 0.229946, 0.62598, 1.88444", \
            "0.102972, 0.131661, 0.241402, 0.638128, 1.89684", \
            "0.138614, 0.167481, 0.278213, 0.675391, 1.93499", \
            "0.198701, 0.243122, 0.37917, 0.781459, 2.04254", \
            "0.248689, 0.328972, 0.553733, 1.07126, 2.34458" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0719027, 0.110777, 0.265583, 0.831053, 2.62889", \
            "0.0720045, 0.110797, 0.265618, 0.831069, 2.62888", \
            "0.0765557, 0.112806, 0.265616, 0.831101, 2.6286", \
            "0.126707, 0.162786, 0.293906, 0.831361, 2.62895", \
            "0.255105, 0.301719, 0.456692, 0.929315, 2.63006" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0694944, 0.0892689, 0.163293, 0.424388, 1.247", \
            "0.0793909, 0.0992223, 0.173329, 0.43451, 1.25723", \
            "0.12192, 0.141345, 0.215684, 0.476548, 1.29932", \
            "0.216198, 0.249595, 0.350446, 0.616228, 1.4359", \
            "0.362412, 0.418774, 0.591961, 0.995093, 1.83834" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0647161, 0.0883268, 0.182955, 0.531085, 1.63939", \
            "0.0644558, 0.0882425, 0.182978, 0.531155, 1.63919", \
            "0.0701753, 0.0910716, 0.182633, 0.53118, 1.63965", \
            "0.124659, 0.150197, 0.228725, 0.534587, 1.6394", \
            "0.235486, 0.278433, 0.402054, 0.695469, 1.6524" \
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
            "0.132232, 0.161457, 0.272637, 0.670058, 1.92866", \
            "0.144643, 0.173712, 0.28475, 0.682066, 1.9408", \
            "0.190071, 0.218835, 0.329488, 0.726917, 1.98617", \
            "0.299903, 0.329138, 0.43946, 0.837336, 2.09693", \
            "0.483877, 0.518741, 0.631405, 1.02864, 2.28815" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0731309, 0.111341, 0.265566, 0.831049, 2.62859", \
            "0.0731331, 0.111339, 0.265618, 0.831084, 2.62888", \
            "0.0733465, 0.111433, 0.265646, 0.831122, 2.62888", \
            "0.0799703, 0.115408, 0.266362, 0.831092, 2.62892", \
            "0.103511, 0.135256, 0.272507, 0.832115, 2.62912" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.175944, 0.194672, 0.249942, 0.405513, 0.86449", \
            "0.183836, 0.202493, 0.257768, 0.413455, 0.872413", \
            "0.219901, 0.238592, 0.29407, 0.449865, 0.909059", \
            "0.319246, 0.339496, 0.398855, 0.558363, 1.0167", \
            "0.441728, 0.467617, 0.537262, 0.707667, 1.17364" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0448558, 0.0597253, 0.111988, 0.295093, 0.907124", \
            "0.0448533, 0.0597833, 0.111875, 0.295247, 0.90704", \
            "0.0450054, 0.0599614, 0.112184, 0.294972, 0.907155", \
            "0.0519036, 0.0667135, 0.118703, 0.298583, 0.907383", \
            "0.0747282, 0.0897735, 0.138572, 0.313753, 0.914755" \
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
            "0.116418, 0.146245, 0.262481, 0.683592, 2.01968", \
            "0.127555, 0.15756, 0.27383, 0.695372, 2.03149", \
            "0.163119, 0.193432, 0.310707, 0.732215, 2.06847", \
            "0.234179, 0.275053, 0.409682, 0.834192, 2.17255", \
            "0.313707, 0.383488, 0.593082, 1.11501, 2.4611" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0935756, 0.135098, 0.299971, 0.901569, 2.81317", \
            "0.0936608, 0.135136, 0.299962, 0.901623, 2.81326", \
            "0.0958379, 0.136142, 0.300212, 0.901621, 2.81318", \
            "0.139277, 0.177972, 0.322525, 0.902053, 2.81311", \
            "0.262197, 0.311294, 0.474452, 0.987644, 2.81388" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0751615, 0.0949067, 0.168914, 0.430016, 1.25255", \
            "0.0862251, 0.105953, 0.179478, 0.440769, 1.26341", \
            "0.122994, 0.142945, 0.21754, 0.478537, 1.30048", \
            "0.209743, 0.238404, 0.330225, 0.598284, 1.4219", \
            "0.354054, 0.403873, 0.554381, 0.914576, 1.76373" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.064685, 0.088373, 0.182923, 0.531143, 1.6395", \
            "0.0645071, 0.0882647, 0.182953, 0.531067, 1.63944", \
            "0.0675559, 0.0900255, 0.182806, 0.531198, 1.63963", \
            "0.10479, 0.127905, 0.211389, 0.534507, 1.63975", \
            "0.200535, 0.233267, 0.33674, 0.639276, 1.65247" \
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
            "0.00726368, 0.00726977, 0.00714543, 0.00684489, 0.00671735", \
            "0.00712865, 0.007125, 0.00700567, 0.00673139, 0.00654332", \
            "0.00672051, 0.00673797, 0.00672087, 0.00654983, 0.00634549", \
            "0.00629776, 0.00632327, 0.00640093, 0.00648274, 0.00635664", \
            "0.0070375, 0.00703588, 0.00706909, 0.00722574, 0.0072315" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0172685, 0.0173883, 0.0174406, 0.0172985, 0.0171674", \
            "0.0171124, 0.0172145, 0.0172608, 0.017125, 0.017026", \
            "0.0168996, 0.0169955, 0.0171026, 0.0169783, 0.0168607", \
            "0.0166856, 0.0167702, 0.0169737, 0.0170739, 0.0170457", \
            "0.0172345, 0.0172528, 0.0174018, 0.0176335, 0.017669" \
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
            "0.0112567, 0.0113081, 0.01137, 0.0113885, 0.0113554", \
            "0.0110879, 0.0111884, 0.0113267, 0.011406, 0.0114058", \
            "0.0108902, 0.0109583, 0.0111261, 0.011258, 0.0113268", \
            "0.0108223, 0.0108483, 0.0109351, 0.0111345, 0.0113408", \
            "0.0115402, 0.0114292, 0.0112553, 0.0111534, 0.0112316" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.000103711, 0.00013701, 0.000228766, 0.000380475, 0.000603723", \
            "-0.000267766, -0.000222707, -0.000106118, 7.43748e-05, 0.000271895", \
            "-0.000619372, -0.000550009, -0.000385788, -0.000176623, 2.2321e-05", \
            "-0.000623573, -0.000609314, -0.000516742, -0.000297305, -6.46326e-05", \
            "0.000544747, 0.00041851, 0.000152026, -4.06804e-05, -3.14447e-06" \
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
            "0.00441004, 0.00453537, 0.00474099, 0.00484084, 0.00487827", \
            "0.00432844, 0.00442612, 0.00462689, 0.00473937, 0.00474763", \
            "0.00399381, 0.00407782, 0.00424774, 0.00440442, 0.00443437", \
            "0.0038921, 0.00393022, 0.00405661, 0.00424717, 0.00436484", \
            "0.00499923, 0.00498522, 0.00500665, 0.00517875, 0.00530082" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0149519, 0.0150655, 0.0152066, 0.0152438, 0.0152078", \
            "0.0148059, 0.0149164, 0.0150792, 0.0150953, 0.0150711", \
            "0.0146276, 0.0147322, 0.0149046, 0.0149653, 0.0149511", \
            "0.0147843, 0.0148552, 0.015064, 0.0152768, 0.0153552", \
            "0.016159, 0.0161516, 0.016264, 0.0165252, 0.0166763" \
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
            "0.0120838, 0.0121192, 0.0121689, 0.0122606, 0.0122738", \
            "0.0119575, 0.0120024, 0.0120897, 0.012191, 0.0122386", \
            "0.0118281, 0.0118731, 0.0119776, 0.0121083, 0.0121777", \
            "0.0117798, 0.0118089, 0.0118934, 0.0120594, 0.0123064", \
            "0.0123877, 0.0123282, 0.0122247, 0.0121692, 0.0122278" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00135363, 0.00136857, 0.00142106, 0.00151613, 0.00165586", \
            "0.00119702, 0.00123104, 0.00131083, 0.00142792, 0.00155218", \
            "0.000997095, 0.00105195, 0.00118362, 0.00133658, 0.00147231", \
            "0.000915639, 0.000950917, 0.00106753, 0.00126834, 0.00146202", \
            "0.00164768, 0.00158156, 0.00146272, 0.00142672, 0.00151244" \
          );
        }
      }
    }
  }
}

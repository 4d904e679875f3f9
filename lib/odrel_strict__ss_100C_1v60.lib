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
    cell_footprint : "odrel_strict__xor2";
    cell_leakage_power : 2.26738;
    leakage_power () {
      when : "!A&!B";
      value : 2.36048;
    }
    leakage_power () {
      when : "!A&B";
      value : 2.23306;
    }
    leakage_power () {
      when : "A&!B";
      value : 1.42856;
    }
    leakage_power () {
      when : "A&B";
      value : 3.04742;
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
      capacitance : 0.00392594;
      rise_capacitance : 0.00391074;
      fall_capacitance : 0.00394114;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00355253;
      rise_capacitance : 0.00356462;
      fall_capacitance : 0.00354043;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "A^B";
      max_capacitance : 0.0496405;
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
            "0.171982, 0.201733, 0.315602, 0.731574, 2.06453", \
            "0.184038, 0.213685, 0.327544, 0.743759, 2.07658", \
            "0.228411, 0.258201, 0.373569, 0.790818, 2.12361", \
            "0.345927, 0.376395, 0.493311, 0.914636, 2.24767", \
            "0.552836, 0.586124, 0.704163, 1.12761, 2.46288" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0942474, 0.135422, 0.299954, 0.901493, 2.8132", \
            "0.0942541, 0.135429, 0.299995, 0.901525, 2.81322", \
            "0.0944463, 0.135542, 0.299981, 0.901605, 2.8132", \
            "0.0928572, 0.13401, 0.298412, 0.901708, 2.81304", \
            "0.102025, 0.138475, 0.293971, 0.896433, 2.81336" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.196, 0.214684, 0.269613, 0.424483, 0.883007", \
            "0.20634, 0.225035, 0.279412, 0.434447, 0.892777", \
            "0.239845, 0.25855, 0.313821, 0.468592, 0.926858", \
            "0.325368, 0.345884, 0.405224, 0.563998, 1.02246", \
            "0.442171, 0.467666, 0.538326, 0.711366, 1.17659" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0448563, 0.0596983, 0.11219, 0.295507, 0.90674", \
            "0.0448531, 0.059692, 0.11222, 0.295312, 0.907176", \
            "0.0450326, 0.0599424, 0.11243, 0.295366, 0.906361", \
            "0.0512124, 0.0662731, 0.117813, 0.298115, 0.907447", \
            "0.0694947, 0.0859076, 0.138492, 0.315179, 0.912615" \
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
            "0.0925521, 0.120704, 0.229785, 0.625796, 1.88426", \
            "0.102833, 0.131528, 0.24128, 0.637981, 1.89663", \
            "0.138501, 0.167367, 0.278089, 0.675252, 1.93481", \
            "0.19859, 0.243019, 0.379068, 0.781348, 2.04242", \
            "0.24856, 0.328856, 0.553637, 1.07117, 2.34448" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0718468, 0.110688, 0.265542, 0.83094, 2.62879", \
            "0.0719596, 0.110753, 0.265536, 0.831029, 2.62883", \
            "0.0765022, 0.112758, 0.265549, 0.831049, 2.62877", \
            "0.12665, 0.162733, 0.293856, 0.831319, 2.6289", \
            "0.255028, 0.301651, 0.456633, 0.929233, 2.63004" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0694488, 0.0892246, 0.163269, 0.424359, 1.24693", \
            "0.0793145, 0.0991511, 0.173234, 0.43445, 1.2571", \
            "0.121852, 0.141274, 0.215614, 0.476483, 1.29927", \
            "0.21612, 0.249518, 0.350377, 0.616162, 1.43583", \
            "0.36231, 0.418682, 0.591881, 0.994986, 1.83827" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0647193, 0.0882936, 0.182878, 0.530986, 1.63961", \
            "0.0644505, 0.0881932, 0.182974, 0.531135, 1.63954", \
            "0.0701724, 0.0910625, 0.182579, 0.531134, 1.63962", \
            "0.124655, 0.150194, 0.228739, 0.534658, 1.63937", \
            "0.235473, 0.278425, 0.40205, 0.695383, 1.65249" \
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
            "0.132362, 0.161588, 0.272766, 0.67019, 1.92881", \
            "0.144768, 0.173835, 0.28484, 0.682241, 1.94096", \
            "0.190196, 0.218967, 0.329642, 0.727023, 1.98631", \
            "0.30009, 0.329333, 0.439661, 0.837379, 2.09713", \
            "0.484179, 0.519064, 0.631748, 1.02894, 2.28848" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.073106, 0.111263, 0.265573, 0.830997, 2.62857", \
            "0.073089, 0.111295, 0.265559, 0.830979, 2.62867", \
            "0.0733043, 0.11139, 0.265586, 0.831062, 2.62883", \
            "0.0799472, 0.115381, 0.266311, 0.831147, 2.62888", \
            "0.103504, 0.135249, 0.27246, 0.832062, 2.62903" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.176177, 0.194927, 0.250205, 0.405852, 0.864899", \
            "0.184073, 0.202753, 0.258065, 0.413729, 0.872695", \
            "0.220128, 0.23884, 0.294356, 0.450106, 0.909444", \
            "0.319556, 0.339823, 0.399216, 0.558755, 1.0171", \
            "0.44223, 0.468129, 0.537824, 0.708294, 1.17423" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0448887, 0.0597674, 0.111988, 0.295097, 0.907069", \
            "0.0448754, 0.0598072, 0.111922, 0.295181, 0.907072", \
            "0.0450551, 0.0599924, 0.112242, 0.295042, 0.906453", \
            "0.0519285, 0.0667309, 0.118744, 0.298602, 0.90738", \
            "0.0747477, 0.0897989, 0.138604, 0.313742, 0.914909" \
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
            "0.116323, 0.146162, 0.262445, 0.683588, 2.01963", \
            "0.127504, 0.15751, 0.273745, 0.695314, 2.03139", \
            "0.163076, 0.19339, 0.310667, 0.732176, 2.06841", \
            "0.234131, 0.275011, 0.409651, 0.834165, 2.17245", \
            "0.313641, 0.383432, 0.593044, 1.11499, 2.46108" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0935087, 0.135043, 0.299888, 0.901569, 2.81295", \
            "0.0935996, 0.135095, 0.299891, 0.901565, 2.81323", \
            "0.0957759, 0.136086, 0.300155, 0.901558, 2.81311", \
            "0.139221, 0.177923, 0.322474, 0.901983, 2.81316", \
            "0.262113, 0.311221, 0.474398, 0.987593, 2.81385" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0752528, 0.0950193, 0.169026, 0.430125, 1.25267", \
            "0.0863574, 0.106101, 0.179683, 0.440843, 1.26352", \
            "0.123156, 0.143103, 0.217714, 0.478622, 1.30062", \
            "0.209963, 0.238609, 0.330398, 0.598439, 1.42204", \
            "0.35429, 0.404099, 0.55458, 0.914735, 1.764" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0647096, 0.0883671, 0.182884, 0.531132, 1.63948", \
            "0.0645297, 0.0882647, 0.183003, 0.530981, 1.63953", \
            "0.0675122, 0.0899965, 0.182792, 0.531189, 1.63963", \
            "0.104636, 0.127776, 0.211299, 0.53444, 1.63973", \
            "0.200284, 0.233025, 0.336549, 0.639162, 1.65184" \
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
            "0.00734058, 0.00734963, 0.00723399, 0.00691082, 0.00678655", \
            "0.00719542, 0.00718741, 0.00707677, 0.00679579, 0.00661075", \
            "0.00678155, 0.00679842, 0.00677994, 0.00660974, 0.00640895", \
            "0.00635626, 0.0063818, 0.00645972, 0.00654197, 0.00641395", \
            "0.00709481, 0.00709316, 0.0071265, 0.00728374, 0.00728791" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0172322, 0.017351, 0.0174079, 0.0172816, 0.0171346", \
            "0.0170756, 0.0171778, 0.0172436, 0.0170974, 0.0169895", \
            "0.0168601, 0.016957, 0.0170679, 0.0169402, 0.0168363", \
            "0.0166453, 0.01673, 0.0169347, 0.0170364, 0.0170176", \
            "0.0171949, 0.0172134, 0.0173626, 0.0175955, 0.0176321" \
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
            "0.0111799, 0.0112273, 0.0112783, 0.0113139, 0.0112792", \
            "0.011012, 0.0111107, 0.011251, 0.0113303, 0.0113258", \
            "0.0108148, 0.0108836, 0.0110496, 0.0111813, 0.0112504", \
            "0.0107477, 0.0107736, 0.0108602, 0.0110594, 0.0112642", \
            "0.0114657, 0.0113547, 0.0111807, 0.0110786, 0.0111568" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.000189101, 0.00022205, 0.000315109, 0.000467371, 0.000680249", \
            "-0.000197943, -0.00014805, -3.0959e-05, 0.000146727, 0.000344357", \
            "-0.000548171, -0.000478982, -0.000314499, -0.000104957, 9.72647e-05", \
            "-0.000551551, -0.000537354, -0.000444807, -0.000225713, 7.61255e-06", \
            "0.000616817, 0.000490629, 0.0002242, 3.13102e-05, 6.85561e-05" \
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
            "0.00440463, 0.00453218, 0.00474398, 0.0048376, 0.00487669", \
            "0.00432326, 0.00442261, 0.0046216, 0.00473726, 0.00474883", \
            "0.00399093, 0.00407553, 0.00424099, 0.00440111, 0.00443356", \
            "0.0038895, 0.00392761, 0.00405403, 0.00423966, 0.00436205", \
            "0.00499601, 0.0049821, 0.00500355, 0.00515815, 0.00529782" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0149724, 0.0150869, 0.0152319, 0.0152675, 0.0152283", \
            "0.0148274, 0.0149378, 0.0151021, 0.0151132, 0.0150903", \
            "0.0146496, 0.0147544, 0.0149275, 0.0149808, 0.0149795", \
            "0.014806, 0.0148771, 0.0150862, 0.0152997, 0.0153785", \
            "0.0161804, 0.0161729, 0.0162855, 0.0165472, 0.0166988" \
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
            "0.0120773, 0.0121125, 0.0121674, 0.0122517, 0.012272", \
            "0.0119529, 0.0119992, 0.0120836, 0.0121868, 0.0122336", \
            "0.0118245, 0.0118694, 0.0119739, 0.0121045, 0.0121725", \
            "0.0117763, 0.0118054, 0.0118898, 0.0120557, 0.0122996", \
            "0.0123844, 0.0123246, 0.0122212, 0.0121657, 0.0122247" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00135391, 0.00137047, 0.00142323, 0.0015173, 0.00165826", \
            "0.00119915, 0.00123342, 0.00131212, 0.00142957, 0.0015545", \
            "0.000998594, 0.00105403, 0.00118621, 0.00133738, 0.00147427", \
            "0.000915588, 0.000951207, 0.0010684, 0.00126974, 0.00146197", \
            "0.00164076, 0.00157572, 0.00145929, 0.001426, 0.00151469" \
          );
        }
      }
    }
  }
}

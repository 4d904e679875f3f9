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
      capacitance : 0.00408443;
      rise_capacitance : 0.00406724;
      fall_capacitance : 0.00410163;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0037567;
      rise_capacitance : 0.00377127;
      fall_capacitance : 0.00374213;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "A^B";
      max_capacitance : 0.0541364;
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
            "0.176108, 0.203587, 0.308278, 0.68849, 1.90794", \
            "0.188172, 0.215522, 0.320209, 0.700709, 1.91983", \
            "0.232616, 0.259991, 0.365905, 0.747787, 1.9671", \
            "0.351251, 0.379217, 0.486382, 0.87213, 2.09256", \
            "0.561154, 0.591883, 0.700426, 1.08813, 2.31058" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0948043, 0.132506, 0.283098, 0.833888, 2.58365", \
            "0.0948096, 0.132509, 0.283122, 0.833901, 2.58348", \
            "0.0950084, 0.132636, 0.28313, 0.833956, 2.5837", \
            "0.0932757, 0.131042, 0.281513, 0.834056, 2.58365", \
            "0.101592, 0.135277, 0.276876, 0.828046, 2.58341" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.19521, 0.211784, 0.260243, 0.391835, 0.768475", \
            "0.205579, 0.222169, 0.270163, 0.401844, 0.778273", \
            "0.239162, 0.25577, 0.304519, 0.436124, 0.812462", \
            "0.325361, 0.34355, 0.396063, 0.531736, 0.90837", \
            "0.444046, 0.466774, 0.530046, 0.680657, 1.06556" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0430736, 0.0558915, 0.100419, 0.250241, 0.749076", \
            "0.0430804, 0.055862, 0.100441, 0.250056, 0.748732", \
            "0.0432111, 0.0560847, 0.100632, 0.25028, 0.749166", \
            "0.0493825, 0.0623661, 0.106186, 0.2536, 0.749862", \
            "0.0677162, 0.0819989, 0.127275, 0.27327, 0.755865" \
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
            "0.0923657, 0.118176, 0.217715, 0.578186, 1.72319", \
            "0.102214, 0.128552, 0.228884, 0.590257, 1.73548", \
            "0.137542, 0.163966, 0.26509, 0.627043, 1.77336", \
            "0.196623, 0.237822, 0.364581, 0.732739, 1.88085", \
            "0.250213, 0.323584, 0.533233, 1.01846, 2.18332" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0702223, 0.105631, 0.246504, 0.760997, 2.39607", \
            "0.0703779, 0.105698, 0.246577, 0.760889, 2.39608", \
            "0.0750837, 0.108002, 0.246665, 0.760915, 2.39595", \
            "0.125464, 0.158549, 0.277722, 0.762057, 2.39632", \
            "0.25157, 0.294492, 0.438678, 0.870158, 2.40001" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0615157, 0.0777822, 0.138356, 0.35084, 1.01912", \
            "0.0713827, 0.0876723, 0.148264, 0.36095, 1.02924", \
            "0.113353, 0.129901, 0.190345, 0.402635, 1.07106", \
            "0.198493, 0.227899, 0.31769, 0.540997, 1.20639", \
            "0.325634, 0.375272, 0.52939, 0.891804, 1.60504" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0575979, 0.0767532, 0.153727, 0.437334, 1.3412", \
            "0.0570794, 0.0765536, 0.153774, 0.437398, 1.34112", \
            "0.0652197, 0.0815897, 0.153766, 0.437459, 1.34127", \
            "0.118377, 0.140553, 0.209034, 0.447219, 1.34103", \
            "0.226058, 0.263803, 0.373259, 0.631542, 1.37489" \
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
            "0.133883, 0.160627, 0.262344, 0.624564, 1.77004", \
            "0.146309, 0.172929, 0.274428, 0.636693, 1.78215", \
            "0.191998, 0.218354, 0.31946, 0.68166, 1.82747", \
            "0.303985, 0.330809, 0.431387, 0.793887, 1.94035", \
            "0.491694, 0.524048, 0.627542, 0.988942, 2.13458" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0718498, 0.106464, 0.246577, 0.760944, 2.39598", \
            "0.0718381, 0.106453, 0.246593, 0.760988, 2.39618", \
            "0.0720375, 0.106598, 0.246644, 0.760905, 2.39622", \
            "0.0788715, 0.110975, 0.247512, 0.761115, 2.39632", \
            "0.102526, 0.131659, 0.254984, 0.761921, 2.39633" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.175634, 0.19228, 0.241076, 0.373424, 0.750487", \
            "0.183561, 0.200137, 0.248943, 0.381358, 0.758433", \
            "0.219621, 0.236222, 0.285151, 0.417681, 0.79464", \
            "0.320479, 0.338459, 0.390932, 0.527388, 0.903888", \
            "0.445468, 0.468839, 0.53191, 0.680149, 1.06575" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0431279, 0.0559102, 0.100127, 0.249861, 0.748813", \
            "0.0431095, 0.0558929, 0.100233, 0.250188, 0.748604", \
            "0.0432758, 0.0561235, 0.100181, 0.249802, 0.748824", \
            "0.0502622, 0.063001, 0.106672, 0.254263, 0.749955", \
            "0.0739503, 0.087214, 0.12869, 0.272037, 0.758898" \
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
            "0.118451, 0.145833, 0.252405, 0.638015, 1.86119", \
            "0.129271, 0.156857, 0.263556, 0.649659, 1.87294", \
            "0.164359, 0.1922, 0.299879, 0.686104, 1.90958", \
            "0.235339, 0.272863, 0.397681, 0.787472, 2.01293", \
            "0.319783, 0.382891, 0.576611, 1.06451, 2.30107" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0939545, 0.132025, 0.283046, 0.833898, 2.58357", \
            "0.0940549, 0.13209, 0.283086, 0.833874, 2.58349", \
            "0.0961468, 0.133058, 0.283314, 0.83398, 2.58362", \
            "0.139448, 0.175046, 0.307326, 0.834599, 2.58378", \
            "0.260005, 0.305467, 0.457498, 0.928335, 2.58627" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0670752, 0.0832979, 0.14387, 0.356379, 1.02464", \
            "0.0780702, 0.0943199, 0.154541, 0.366987, 1.03531", \
            "0.114225, 0.131098, 0.192052, 0.40426, 1.07271", \
            "0.194821, 0.219878, 0.29955, 0.522998, 1.19245", \
            "0.321928, 0.366133, 0.500896, 0.81974, 1.53059" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.057518, 0.0767845, 0.153794, 0.437375, 1.34125", \
            "0.0572642, 0.0766211, 0.153777, 0.437282, 1.34099", \
            "0.0614565, 0.0793983, 0.154012, 0.437488, 1.34066", \
            "0.0991428, 0.118525, 0.188004, 0.445104, 1.34134", \
            "0.193482, 0.221744, 0.311215, 0.56533, 1.3678" \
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
            "0.00811311, 0.00813805, 0.00804047, 0.00767668, 0.0075131", \
            "0.00797068, 0.00797781, 0.00789305, 0.0075648, 0.00733802", \
            "0.00755107, 0.00757247, 0.00757307, 0.00738431, 0.00715657", \
            "0.00706212, 0.00708683, 0.00716884, 0.00726278, 0.00715889", \
            "0.00778206, 0.00777748, 0.00780269, 0.00795267, 0.00800244" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.017995, 0.0181112, 0.0181806, 0.0180413, 0.0178643", \
            "0.0178458, 0.0179449, 0.0180347, 0.0178674, 0.0177321", \
            "0.0176339, 0.0177276, 0.0178489, 0.0177123, 0.0175922", \
            "0.0174156, 0.0174917, 0.0176976, 0.0178136, 0.017749", \
            "0.0179942, 0.0179934, 0.0181206, 0.0183676, 0.0184065" \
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
            "0.0120305, 0.0120891, 0.012156, 0.0122011, 0.0121811", \
            "0.0118208, 0.0119332, 0.0120987, 0.0122142, 0.0122338", \
            "0.0115959, 0.0116664, 0.0118493, 0.0120362, 0.0121431", \
            "0.0115309, 0.0115556, 0.0116418, 0.0118596, 0.0121118", \
            "0.0124834, 0.0123455, 0.0121129, 0.0119456, 0.0120031" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.000367593, 0.000401735, 0.000498352, 0.000653004, 0.000881202", \
            "-4.13777e-05, 6.47656e-06, 0.00013495, 0.000330482, 0.000533608", \
            "-0.000415021, -0.00034299, -0.000167141, 7.77032e-05, 0.000277533", \
            "-0.000376554, -0.000367355, -0.000282514, -5.89657e-05, 0.000192784", \
            "0.00108473, 0.0009389, 0.000610702, 0.000324282, 0.000307168" \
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
            "0.00479585, 0.00491488, 0.00516313, 0.00531435, 0.00538133", \
            "0.00471451, 0.00481496, 0.00505292, 0.0052191, 0.00524981", \
            "0.00439492, 0.00448103, 0.00467137, 0.00487628, 0.00494091", \
            "0.00429818, 0.00433225, 0.00445735, 0.00466739, 0.00484914", \
            "0.00542548, 0.00540377, 0.00540783, 0.00557461, 0.00570845" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0156925, 0.0158078, 0.0159694, 0.0160147, 0.0159793", \
            "0.0155526, 0.0156643, 0.0158407, 0.0158695, 0.0158518", \
            "0.0153747, 0.0154765, 0.0156625, 0.0157221, 0.0157303", \
            "0.0155362, 0.0155979, 0.015802, 0.0160433, 0.0161283", \
            "0.016967, 0.0169334, 0.0170127, 0.0172767, 0.0174453" \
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
            "0.0132953, 0.0133308, 0.0133945, 0.0134887, 0.013543", \
            "0.0131338, 0.013189, 0.0132856, 0.0134102, 0.0134898", \
            "0.0129809, 0.0130287, 0.013147, 0.0133041, 0.0134117", \
            "0.0129286, 0.0129592, 0.0130486, 0.0132386, 0.0135151", \
            "0.0137265, 0.0136539, 0.0135141, 0.0134118, 0.0134609" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00153973, 0.00155816, 0.00161495, 0.00171604, 0.00186666", \
            "0.00136291, 0.00140076, 0.00148874, 0.00161794, 0.00174974", \
            "0.00114499, 0.00120286, 0.00134593, 0.0015149, 0.00166834", \
            "0.00106933, 0.0011046, 0.00122398, 0.00144034, 0.0016478", \
            "0.00197854, 0.00190098, 0.0017486, 0.00166782, 0.00173286" \
          );
        }
      }
    }
  }
}

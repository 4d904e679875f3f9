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
    cell_leakage_power : 2.40775;
    leakage_power () {
      when : "!A&!B";
      value : 2.63396;
    }
    leakage_power () {
      when : "!A&B";
      value : 2.24563;
    }
    leakage_power () {
      when : "A&!B";
      value : 1.44847;
    }
    leakage_power () {
      when : "A&B";
      value : 3.30293;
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
      capacitance : 0.00410881;
      rise_capacitance : 0.00409206;
      fall_capacitance : 0.00412556;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00375636;
      rise_capacitance : 0.00377039;
      fall_capacitance : 0.00374233;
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
            "0.175831, 0.203243, 0.307957, 0.688276, 1.90758", \
            "0.187932, 0.21527, 0.319925, 0.700415, 1.91953", \
            "0.23237, 0.259737, 0.36564, 0.747527, 1.96679", \
            "0.350951, 0.378909, 0.486063, 0.872022, 2.09222", \
            "0.560741, 0.591454, 0.69998, 1.08767, 2.31009" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0948367, 0.132541, 0.2832, 0.833943, 2.58359", \
            "0.0948473, 0.132555, 0.283179, 0.833967, 2.58371", \
            "0.0950427, 0.132685, 0.283212, 0.834011, 2.58375", \
            "0.0932692, 0.131045, 0.281548, 0.834104, 2.58367", \
            "0.101589, 0.135266, 0.276892, 0.828106, 2.58347" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.194762, 0.211352, 0.259759, 0.391338, 0.767775", \
            "0.205195, 0.221767, 0.269639, 0.401304, 0.777833", \
            "0.238831, 0.255413, 0.304105, 0.43582, 0.811606", \
            "0.325004, 0.343176, 0.395649, 0.531264, 0.908189", \
            "0.443531, 0.46624, 0.529487, 0.680036, 1.06493" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0430581, 0.0559247, 0.100379, 0.250377, 0.749091", \
            "0.0430299, 0.055837, 0.100394, 0.250147, 0.748537", \
            "0.0432052, 0.0560241, 0.100579, 0.250249, 0.74923", \
            "0.0493662, 0.062334, 0.106142, 0.253574, 0.749957", \
            "0.0677162, 0.0819741, 0.127239, 0.273212, 0.755633" \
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
            "0.0924983, 0.118313, 0.217869, 0.578352, 1.72338", \
            "0.102347, 0.128674, 0.229029, 0.59042, 1.73566", \
            "0.137654, 0.164076, 0.2652, 0.627188, 1.77348", \
            "0.196731, 0.237923, 0.364679, 0.732843, 1.88096", \
            "0.250337, 0.323696, 0.533326, 1.01855, 2.18341" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.07031, 0.105711, 0.24657, 0.76106, 2.39621", \
            "0.070443, 0.105751, 0.246634, 0.761019, 2.39606", \
            "0.0751311, 0.108058, 0.246703, 0.761094, 2.396", \
            "0.125519, 0.1586, 0.27777, 0.762108, 2.39637", \
            "0.251646, 0.294557, 0.438733, 0.870233, 2.40007" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0615602, 0.0778186, 0.138402, 0.350901, 1.01917", \
            "0.0714564, 0.0877428, 0.14838, 0.361005, 1.02933", \
            "0.113422, 0.129966, 0.190406, 0.402696, 1.07115", \
            "0.198569, 0.227971, 0.317756, 0.541057, 1.20645", \
            "0.32573, 0.375361, 0.529465, 0.891876, 1.60511" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0575748, 0.0767786, 0.153717, 0.437211, 1.34091", \
            "0.0570878, 0.0765326, 0.153699, 0.437418, 1.34125", \
            "0.065229, 0.0815939, 0.153796, 0.437471, 1.3413", \
            "0.118381, 0.140558, 0.209026, 0.447289, 1.34111", \
            "0.226069, 0.263809, 0.373259, 0.631568, 1.3748" \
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
            "0.133771, 0.160517, 0.262236, 0.624386, 1.76989", \
            "0.146191, 0.172807, 0.274252, 0.636563, 1.78204", \
            "0.191876, 0.218225, 0.319327, 0.681549, 1.82735", \
            "0.303803, 0.330615, 0.431192, 0.793689, 1.94012", \
            "0.491395, 0.523736, 0.627206, 0.988612, 2.13428" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0718753, 0.106501, 0.246648, 0.761059, 2.39597", \
            "0.0718689, 0.106489, 0.246651, 0.761042, 2.39627", \
            "0.0720655, 0.106635, 0.246697, 0.760962, 2.3963", \
            "0.0788939, 0.111012, 0.247556, 0.761171, 2.39637", \
            "0.102532, 0.131678, 0.255007, 0.761957, 2.39638" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.175403, 0.19203, 0.240787, 0.373072, 0.750082", \
            "0.18333, 0.199886, 0.248657, 0.380999, 0.758093", \
            "0.219399, 0.235984, 0.284874, 0.417342, 0.7945", \
            "0.320177, 0.338146, 0.39059, 0.527007, 0.903499", \
            "0.444981, 0.468342, 0.53137, 0.679545, 1.06559" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0430515, 0.0558921, 0.100166, 0.24992, 0.749032", \
            "0.0430751, 0.0558408, 0.100198, 0.250111, 0.748779", \
            "0.0432329, 0.0560962, 0.100104, 0.250112, 0.748722", \
            "0.0502403, 0.0629752, 0.106601, 0.254243, 0.749951", \
            "0.0739436, 0.087198, 0.128652, 0.271946, 0.758791" \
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
            "0.118532, 0.145844, 0.252524, 0.638152, 1.86121", \
            "0.129325, 0.156908, 0.263609, 0.649696, 1.87297", \
            "0.164403, 0.192242, 0.29992, 0.686143, 1.90963", \
            "0.235387, 0.272905, 0.397712, 0.787502, 2.01301", \
            "0.319847, 0.382945, 0.57665, 1.06454, 2.30109" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0940094, 0.132082, 0.283116, 0.833951, 2.58357", \
            "0.0941092, 0.132145, 0.283145, 0.833922, 2.58368", \
            "0.0962044, 0.133111, 0.283371, 0.834031, 2.58376", \
            "0.139503, 0.175093, 0.307375, 0.834657, 2.58358", \
            "0.260089, 0.305541, 0.457555, 0.928384, 2.58624" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0670018, 0.0832372, 0.143794, 0.356305, 1.02457", \
            "0.0779775, 0.0942063, 0.154479, 0.366875, 1.03521", \
            "0.114121, 0.130994, 0.191934, 0.40417, 1.07209", \
            "0.194661, 0.219732, 0.299426, 0.522896, 1.19238", \
            "0.321774, 0.36598, 0.500758, 0.819629, 1.53045" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0575116, 0.0767849, 0.153795, 0.437423, 1.34126", \
            "0.0572579, 0.0766249, 0.153802, 0.437314, 1.34101", \
            "0.0614764, 0.0794119, 0.154025, 0.437409, 1.34102", \
            "0.0992533, 0.118614, 0.188096, 0.44513, 1.3408", \
            "0.193666, 0.221918, 0.311351, 0.565427, 1.36779" \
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
            "0.00803908, 0.00805927, 0.00796021, 0.00761102, 0.00744009", \
            "0.00790393, 0.00791382, 0.00781921, 0.0074978, 0.00726905", \
            "0.00748983, 0.00751055, 0.00751029, 0.00732196, 0.00709117", \
            "0.00700351, 0.00702814, 0.00710985, 0.00721337, 0.00709778", \
            "0.00772466, 0.0077201, 0.00774525, 0.00789522, 0.00794503" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0180309, 0.0181322, 0.0182118, 0.0180557, 0.0178953", \
            "0.0178824, 0.0179812, 0.0180439, 0.0178924, 0.0177618", \
            "0.0176732, 0.0177663, 0.0178839, 0.0177529, 0.0176087", \
            "0.0174558, 0.0175316, 0.0177364, 0.017852, 0.0178175", \
            "0.0180336, 0.0180327, 0.0181596, 0.0184056, 0.0184427" \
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
            "0.0121061, 0.012171, 0.0122482, 0.0122784, 0.0122559", \
            "0.0118972, 0.0120109, 0.0121823, 0.0122847, 0.0123103", \
            "0.0116713, 0.0117411, 0.0119244, 0.0121087, 0.0122158", \
            "0.0116055, 0.0116302, 0.0117168, 0.0119347, 0.0121884", \
            "0.0125579, 0.0124201, 0.0121876, 0.0120206, 0.0120795" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.000281562, 0.000317975, 0.000417897, 0.000576317, 0.000799189", \
            "-0.000111569, -6.52842e-05, 6.17743e-05, 0.000260866, 0.000464954", \
            "-0.000486493, -0.000414017, -0.000238414, 5.81362e-06, 0.00020635", \
            "-0.00044856, -0.000439299, -0.000354209, -0.000130733, 0.000119899", \
            "0.00101278, 0.000866893, 0.00053856, 0.000252147, 0.000235372" \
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
            "0.00480075, 0.00491817, 0.00516931, 0.00531514, 0.00538332", \
            "0.00471816, 0.00481864, 0.00505603, 0.00521654, 0.00525426", \
            "0.00439751, 0.00448367, 0.00467369, 0.0048825, 0.00494491", \
            "0.00430086, 0.00433489, 0.00445999, 0.00466941, 0.00484938", \
            "0.00542863, 0.00540688, 0.00541094, 0.00557842, 0.00571322" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0156739, 0.0157851, 0.0159415, 0.0159917, 0.0159577", \
            "0.0155309, 0.0156415, 0.0158176, 0.0158486, 0.0158274", \
            "0.0153526, 0.0154542, 0.0156394, 0.0157, 0.0157048", \
            "0.0155144, 0.0155759, 0.0157797, 0.0160202, 0.0161051", \
            "0.0169454, 0.016912, 0.0169909, 0.0172542, 0.0174196" \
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
            "0.0132987, 0.0133342, 0.0134007, 0.0134949, 0.0135424", \
            "0.0131383, 0.0131926, 0.0132905, 0.013414, 0.013493", \
            "0.0129845, 0.0130324, 0.0131507, 0.0133077, 0.0134162", \
            "0.0129322, 0.0129626, 0.0130521, 0.0132423, 0.0135213", \
            "0.0137298, 0.013657, 0.0135176, 0.0134153, 0.0134645" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00153719, 0.00155732, 0.00161267, 0.00171272, 0.00186363", \
            "0.00136136, 0.00139489, 0.00148751, 0.00161133, 0.00174772", \
            "0.00114241, 0.00120108, 0.00134068, 0.00150716, 0.0016662", \
            "0.0010693, 0.00110431, 0.00122298, 0.00143896, 0.00164732", \
            "0.00198456, 0.0019061, 0.0017516, 0.0016684, 0.00173169" \
          );
        }
      }
    }
  }
}

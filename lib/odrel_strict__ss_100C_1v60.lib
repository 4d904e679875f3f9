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
      capacitance : 0.00394926;
      rise_capacitance : 0.00393408;
      fall_capacitance : 0.00396445;
      max_transition : 1.5;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00355255;
      rise_capacitance : 0.00356468;
      fall_capacitance : 0.00354042;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "A^B";
      max_capacitance : 0.0496384;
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
            "0.171742, 0.201487, 0.315335, 0.731301, 2.0644", \
            "0.183813, 0.213446, 0.327286, 0.743526, 2.07625", \
            "0.228183, 0.257968, 0.373331, 0.790621, 2.12336", \
            "0.345647, 0.376107, 0.493019, 0.914338, 2.24736", \
            "0.55246, 0.585732, 0.703749, 1.12718, 2.4625" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0942748, 0.135469, 0.300022, 0.901553, 2.81326", \
            "0.0942625, 0.135475, 0.300051, 0.901615, 2.81318", \
            "0.0944935, 0.135584, 0.300057, 0.901619, 2.81326", \
            "0.0928623, 0.134022, 0.298443, 0.901763, 2.81308", \
            "0.102015, 0.138473, 0.293995, 0.896576, 2.81346" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.195579, 0.214252, 0.269119, 0.423937, 0.882446", \
            "0.205948, 0.224622, 0.278949, 0.433933, 0.892256", \
            "0.23951, 0.258193, 0.313414, 0.468148, 0.926294", \
            "0.325008, 0.345501, 0.4048, 0.563528, 1.02196", \
            "0.441649, 0.467128, 0.537761, 0.710732, 1.17593" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0448346, 0.0596927, 0.112156, 0.295504, 0.906776", \
            "0.0448356, 0.0596547, 0.112161, 0.295304, 0.906909", \
            "0.0450008, 0.059882, 0.112409, 0.295281, 0.906446", \
            "0.0512, 0.0662351, 0.117797, 0.298086, 0.907432", \
            "0.0694927, 0.0859031, 0.138482, 0.31513, 0.912487" \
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
            "0.0927115, 0.120893, 0.229944, 0.625962, 1.88444", \
            "0.102974, 0.13167, 0.241423, 0.638124, 1.89678", \
            "0.138618, 0.167487, 0.278217, 0.675395, 1.93497", \
            "0.19871, 0.243131, 0.379178, 0.781466, 2.04256", \
            "0.248699, 0.328982, 0.553742, 1.07127, 2.34459" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0719081, 0.11076, 0.265615, 0.831085, 2.62889", \
            "0.0720139, 0.110808, 0.265578, 0.831117, 2.62889", \
            "0.0765592, 0.112812, 0.265609, 0.831106, 2.62884", \
            "0.126706, 0.162786, 0.293912, 0.831374, 2.62869", \
            "0.255108, 0.301722, 0.456693, 0.929307, 2.6301" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0695202, 0.0892807, 0.163334, 0.424388, 1.24697", \
            "0.0793821, 0.0992206, 0.1733, 0.434511, 1.25722", \
            "0.121918, 0.14134, 0.215681, 0.476548, 1.29933", \
            "0.216195, 0.249592, 0.350444, 0.616227, 1.43589", \
            "0.362413, 0.418775, 0.591961, 0.995054, 1.83834" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0647042, 0.0883553, 0.18293, 0.531058, 1.63961", \
            "0.0644637, 0.088198, 0.182933, 0.531149, 1.63953", \
            "0.070181, 0.0910663, 0.182616, 0.531162, 1.63964", \
            "0.124664, 0.150201, 0.228734, 0.534632, 1.63936", \
            "0.235492, 0.278438, 0.402056, 0.695412, 1.65246" \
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
            "0.132224, 0.161445, 0.272614, 0.669913, 1.92869", \
            "0.144627, 0.173688, 0.284699, 0.682082, 1.94081", \
            "0.190048, 0.218812, 0.329491, 0.726935, 1.98615", \
            "0.29987, 0.329103, 0.439427, 0.83714, 2.09689", \
            "0.48383, 0.518691, 0.631352, 1.02859, 2.2881" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0731257, 0.111316, 0.265632, 0.831046, 2.62882", \
            "0.0731138, 0.111337, 0.265619, 0.831041, 2.62873", \
            "0.0733292, 0.111429, 0.265633, 0.831133, 2.62889", \
            "0.0799646, 0.115405, 0.266367, 0.831207, 2.62893", \
            "0.103502, 0.135247, 0.272508, 0.832121, 2.62912" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.175938, 0.194683, 0.249925, 0.40559, 0.864533", \
            "0.183842, 0.202502, 0.257773, 0.413399, 0.872247", \
            "0.219904, 0.238595, 0.294073, 0.449774, 0.909105", \
            "0.319246, 0.339495, 0.398854, 0.558361, 1.01669", \
            "0.441721, 0.467609, 0.537253, 0.707657, 1.17356" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0448369, 0.0597126, 0.11194, 0.2953, 0.906542", \
            "0.0448565, 0.0597775, 0.111848, 0.295162, 0.906995", \
            "0.0450131, 0.0599618, 0.112191, 0.294995, 0.90657", \
            "0.0519063, 0.0667152, 0.118704, 0.298584, 0.907373", \
            "0.0747317, 0.0897762, 0.138573, 0.313737, 0.91473" \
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
            "0.116381, 0.14622, 0.262502, 0.683646, 2.01969", \
            "0.127556, 0.157562, 0.273797, 0.695366, 2.03144", \
            "0.16312, 0.193434, 0.310711, 0.732217, 2.06846", \
            "0.234181, 0.275056, 0.409687, 0.834194, 2.17253", \
            "0.313708, 0.383489, 0.593086, 1.11502, 2.46111" \
          );
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0935678, 0.135097, 0.29994, 0.901627, 2.81302", \
            "0.0936578, 0.135149, 0.299952, 0.901625, 2.81328", \
            "0.0958361, 0.136144, 0.300212, 0.901614, 2.81317", \
            "0.139275, 0.177971, 0.322526, 0.902064, 2.81313", \
            "0.262189, 0.311288, 0.47445, 0.987645, 2.81391" \
          );
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0752876, 0.0950308, 0.169045, 0.430145, 1.25268", \
            "0.0863681, 0.10611, 0.17968, 0.440863, 1.26354", \
            "0.123166, 0.143112, 0.217721, 0.478653, 1.30063", \
            "0.209978, 0.238622, 0.330407, 0.598447, 1.42204", \
            "0.354326, 0.404128, 0.554597, 0.914744, 1.76401" \
          );
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0646866, 0.0883807, 0.182949, 0.531144, 1.63949", \
            "0.0645376, 0.0882755, 0.183018, 0.531039, 1.63953", \
            "0.0675253, 0.0900081, 0.182809, 0.531201, 1.63964", \
            "0.104645, 0.127785, 0.211306, 0.534449, 1.63971", \
            "0.200297, 0.233035, 0.336557, 0.639172, 1.65196" \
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
            "0.00727264, 0.00728063, 0.00715411, 0.00684191, 0.00672615", \
            "0.00713287, 0.00712537, 0.00701088, 0.00673162, 0.00654352", \
            "0.00672057, 0.00673707, 0.00672121, 0.00654974, 0.00634551", \
            "0.00629777, 0.00632328, 0.00640108, 0.00648306, 0.00635352", \
            "0.00703759, 0.00703593, 0.00706916, 0.00722581, 0.00723149" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.017266, 0.0173842, 0.0174362, 0.0173117, 0.0171649", \
            "0.0171114, 0.0172131, 0.017276, 0.0171278, 0.0170284", \
            "0.0168992, 0.0169953, 0.0171044, 0.0169753, 0.016858", \
            "0.0166855, 0.01677, 0.0169737, 0.0170737, 0.0170535", \
            "0.0172343, 0.0172528, 0.0174015, 0.0176333, 0.0176692" \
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
            "0.0112559, 0.0113036, 0.0113529, 0.0113871, 0.011354", \
            "0.0110872, 0.0111867, 0.0113276, 0.0114066, 0.0114029", \
            "0.0108898, 0.0109587, 0.011125, 0.011258, 0.0113272", \
            "0.0108225, 0.0108484, 0.0109353, 0.0111349, 0.0113386", \
            "0.0115402, 0.0114292, 0.0112553, 0.0111535, 0.0112314" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.000116429, 0.000146626, 0.000242357, 0.000385483, 0.000606441", \
            "-0.000268599, -0.000216818, -0.000101759, 7.58468e-05, 0.000270677", \
            "-0.000619499, -0.000550294, -0.000385827, -0.000176301, 2.56967e-05", \
            "-0.000623471, -0.000609242, -0.000516615, -0.000297201, -6.37795e-05", \
            "0.000544993, 0.000418725, 0.000152168, -4.06578e-05, -3.02786e-06" \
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
            "0.00440907, 0.00453545, 0.00474683, 0.00484389, 0.00487616", \
            "0.00432661, 0.00442595, 0.00462516, 0.0047395, 0.00475149", \
            "0.00399346, 0.00407789, 0.00424354, 0.00440444, 0.00443455", \
            "0.00389206, 0.00393014, 0.00405664, 0.00424201, 0.0043648", \
            "0.00499919, 0.00498519, 0.00500649, 0.0051787, 0.00530087" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.0149485, 0.0150654, 0.0152094, 0.0152407, 0.0152075", \
            "0.0148058, 0.0149156, 0.0150793, 0.0150901, 0.0150772", \
            "0.0146276, 0.0147323, 0.0149046, 0.0149573, 0.0149555", \
            "0.0147842, 0.0148551, 0.0150638, 0.0152766, 0.0153551", \
            "0.0161589, 0.0161514, 0.0162638, 0.0165249, 0.016676" \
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
            "0.0120811, 0.0121163, 0.0121713, 0.0122554, 0.0122755", \
            "0.0119564, 0.0120028, 0.0120872, 0.0121904, 0.0122371", \
            "0.011828, 0.0118729, 0.0119774, 0.0121081, 0.0121759", \
            "0.0117798, 0.011809, 0.0118933, 0.0120594, 0.0123043", \
            "0.0123877, 0.012328, 0.0122247, 0.0121692, 0.0122282" \
          );
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.04, 0.15, 0.5, 1.5");
          index_2 ("0.0005, 0.002, 0.008, 0.03, 0.1");
          values ( \
            "0.00135342, 0.00136938, 0.00142191, 0.00151674, 0.00165681", \
            "0.00119719, 0.00123158, 0.00131057, 0.00142813, 0.00155277", \
            "0.000996802, 0.00105209, 0.00118415, 0.00133577, 0.00147218", \
            "0.000913999, 0.000949321, 0.00106663, 0.00126788, 0.0014602", \
            "0.00163963, 0.00157447, 0.00145781, 0.00142427, 0.00151296" \
          );
        }
      }
    }
  }
}

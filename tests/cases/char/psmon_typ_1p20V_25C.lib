/* test case for char/libread.py, char/verilog.py and char/datasheet.py. The
   figures are made up in the shape of the kit's Liberty and were never simulated. */

library (psmon_typ_1p20V_25C) {
  comment : "characterised by char/characterise.py, ngspice-45, on the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (psmon_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : psmon_typ_1p20V_25C;
  power_lut_template (POWER_4x4psc) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263");
    index_2 ("0.001, 0.004, 0.01, 0.0234");
  }
  lu_table_template (TIMING_DELAY_4x4psc) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263");
    index_2 ("0.001, 0.004, 0.01, 0.0234");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (psc_x1) {
    area : 45.36;
    cell_footprint : "psc";
    cell_leakage_power : 1142.75;
    leakage_power () {
      value : 412.5;
      when : "!A";
    }
    leakage_power () {
      value : 1873.0;
      when : "A";
    }
    pin (X) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.0234;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_4x4psc) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.004, 0.01, 0.0234");
          values ( \
            "0.0688265, 0.0805878, 0.104111, 0.156645", \
            "0.0852923, 0.097311, 0.121349, 0.175032", \
            "0.134436, 0.147223, 0.172797, 0.229913", \
            "0.331519, 0.347387, 0.379123, 0.45" \
          );
        }
        rise_transition (TIMING_DELAY_4x4psc) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.004, 0.01, 0.0234");
          values ( \
            "0.02703, 0.05133, 0.09993, 0.20847", \
            "0.03093, 0.05523, 0.10383, 0.21237", \
            "0.04257, 0.06687, 0.11547, 0.22401", \
            "0.08925, 0.11355, 0.16215, 0.27069" \
          );
        }
        cell_fall (TIMING_DELAY_4x4psc) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.004, 0.01, 0.0234");
          values ( \
            "0.427436, 0.55077, 0.79744, 1.34834", \
            "0.454424, 0.579162, 0.82864, 1.38581", \
            "0.534972, 0.663902, 0.92176, 1.49764", \
            "0.857998, 1.00373, 1.2952, 1.94615" \
          );
        }
        fall_transition (TIMING_DELAY_4x4psc) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.004, 0.01, 0.0234");
          values ( \
            "0.185558, 0.470558, 1.04056, 2.31356", \
            "0.187898, 0.472898, 1.0429, 2.3159", \
            "0.194882, 0.479882, 1.04988, 2.32288", \
            "0.22289, 0.50789, 1.07789, 2.35089" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_4x4psc) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.004, 0.01, 0.0234");
          values ( \
            "0.0102963, 0.0103563, 0.0104763, 0.0107443", \
            "0.0106161, 0.0106761, 0.0107961, 0.0110641", \
            "0.0115705, 0.0116305, 0.0117505, 0.0120185", \
            "0.0153983, 0.0154583, 0.0155783, 0.0158463" \
          );
        }
        fall_power (POWER_4x4psc) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.004, 0.01, 0.0234");
          values ( \
            "0.0118117, 0.0118567, 0.0119467, 0.0121477", \
            "0.0122173, 0.0122623, 0.0123523, 0.0125533", \
            "0.0134279, 0.0134729, 0.0135629, 0.0137639", \
            "0.0182826, 0.0183276, 0.0184176, 0.0186186" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.005995;
      rise_capacitance : 0.00612;
      fall_capacitance : 0.00587;
    }
  }
  cell (dly2_x1) {
    area : 16.3296;
    cell_footprint : "dly";
    cell_leakage_power : 92.515;
    leakage_power () {
      value : 96.31;
      when : "!A";
    }
    leakage_power () {
      value : 88.72;
      when : "A";
    }
    pin (X) {
      direction : "output";
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.440907, 0.491452, 0.526654, 0.584872, 0.682353, 0.844822, 1.1156", \
            "0.460434, 0.511591, 0.547219, 0.606141, 0.704801, 0.869236, 1.14329", \
            "0.479811, 0.531575, 0.567625, 0.627246, 0.727077, 0.893462, 1.17077", \
            "0.518715, 0.571698, 0.608596, 0.669621, 0.771801, 0.942102, 1.22594", \
            "0.596674, 0.652098, 0.690697, 0.754533, 0.861422, 1.03957, 1.33648", \
            "0.752442, 0.812744, 0.85474, 0.924195, 1.04049, 1.23432, 1.55736", \
            "1.06398, 1.13404, 1.18283, 1.26352, 1.39863, 1.62382, 1.99913" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0251244, 0.115844, 0.179024, 0.283514, 0.458474, 0.750074, 1.23607", \
            "0.0254364, 0.116156, 0.179336, 0.283826, 0.458786, 0.750386, 1.23639", \
            "0.025746, 0.116466, 0.179646, 0.284136, 0.459096, 0.750696, 1.2367", \
            "0.0263676, 0.117088, 0.180268, 0.284758, 0.459718, 0.751318, 1.23732", \
            "0.0276132, 0.118333, 0.181513, 0.286003, 0.460963, 0.752563, 1.23856", \
            "0.030102, 0.120822, 0.184002, 0.288492, 0.463452, 0.755052, 1.24105", \
            "0.0350796, 0.1258, 0.18898, 0.29347, 0.46843, 0.76003, 1.24603" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.428352, 0.472202, 0.502741, 0.553248, 0.637818, 0.778767, 1.01368", \
            "0.451004, 0.495571, 0.526609, 0.57794, 0.663891, 0.807143, 1.0459", \
            "0.473481, 0.518759, 0.550292, 0.602443, 0.689765, 0.835301, 1.07786", \
            "0.518611, 0.565316, 0.597843, 0.651637, 0.741712, 0.891836, 1.14204", \
            "0.609045, 0.65861, 0.693128, 0.750217, 0.845807, 1.00512, 1.27065", \
            "0.789738, 0.845017, 0.883515, 0.947185, 1.0538, 1.23148, 1.52762", \
            "1.15112, 1.21783, 1.26429, 1.34112, 1.46977, 1.68419, 2.04156" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0281558, 0.0975958, 0.145956, 0.225936, 0.359856, 0.583056, 0.955056", \
            "0.0283898, 0.0978298, 0.14619, 0.22617, 0.36009, 0.58329, 0.95529", \
            "0.028622, 0.098062, 0.146422, 0.226402, 0.360322, 0.583522, 0.955522", \
            "0.0290882, 0.0985282, 0.146888, 0.226868, 0.360788, 0.583988, 0.955988", \
            "0.0300224, 0.0994624, 0.147822, 0.227802, 0.361722, 0.584922, 0.956922", \
            "0.031889, 0.101329, 0.149689, 0.229669, 0.363589, 0.586789, 0.958789", \
            "0.0356222, 0.105062, 0.153422, 0.233402, 0.367322, 0.590522, 0.962522" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0142235, 0.0142907, 0.0143375, 0.0144149, 0.0145445, 0.0147605, 0.0151205", \
            "0.0143093, 0.0143765, 0.0144233, 0.0145007, 0.0146303, 0.0148463, 0.0152063", \
            "0.0143944, 0.0144616, 0.0145084, 0.0145858, 0.0147154, 0.0149314, 0.0152914", \
            "0.0145653, 0.0146325, 0.0146793, 0.0147567, 0.0148863, 0.0151023, 0.0154623", \
            "0.0149079, 0.0149751, 0.0150219, 0.0150993, 0.0152289, 0.0154449, 0.0158049", \
            "0.0155923, 0.0156595, 0.0157063, 0.0157837, 0.0159133, 0.0161293, 0.0164893", \
            "0.0169611, 0.0170283, 0.0170751, 0.0171525, 0.0172821, 0.0174981, 0.0178581" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0139263, 0.0140159, 0.0140783, 0.0141815, 0.0143543, 0.0146423, 0.0151223", \
            "0.0140199, 0.0141095, 0.0141719, 0.0142751, 0.0144479, 0.0147359, 0.0152159", \
            "0.0141128, 0.0142024, 0.0142648, 0.014368, 0.0145408, 0.0148288, 0.0153088", \
            "0.0142993, 0.0143889, 0.0144513, 0.0145545, 0.0147273, 0.0150153, 0.0154953", \
            "0.014673, 0.0147626, 0.014825, 0.0149282, 0.015101, 0.015389, 0.015869", \
            "0.0154196, 0.0155092, 0.0155716, 0.0156748, 0.0158476, 0.0161356, 0.0166156", \
            "0.0169129, 0.0170025, 0.0170649, 0.0171681, 0.0173409, 0.0176289, 0.0181089" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0015;
      rise_capacitance : 0.00151;
      fall_capacitance : 0.00149;
    }
  }
}

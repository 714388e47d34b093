/* omtile_plb, corner typ (mos_tt, 1.2 V, 25 C):
   Liberty view written by omtile.signoff.views from the characterisation results.
   characterisation run: command python -m omtile.flow char xcheck, commit 81a3f3d+changes, date 2026-12-17 08:05 UTC, where local
   Units: time ns, capacitance pF, internal energy pJ, leakage nW. */
library (omtile_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_derate_from_library : 1;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    process_label : "mos_tt";
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (omtile_delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
  }
  power_lut_template (omtile_energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
    index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
  }
  cell (omtile_plb) {
    area : 12.9024;
    cell_leakage_power : 0.041229;
    pin (A) {
      direction : input;
      capacitance : 0.0008789;
    }
    pin (Abar) {
      direction : input;
      capacitance : 0.0008789;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0011942;
    }
    pin (Bbar) {
      direction : input;
      capacitance : 0.0011942;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0027109;
    }
    pin (Sbar) {
      direction : input;
      capacitance : 0.0026103;
    }
    pin (O) {
      direction : output;
      function : "(!S&A)|(S&B)";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S&Sbar";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.012435, 0.021413, 0.04039, 0.085605, 0.202586", \
            "0.019026, 0.026801, 0.043227, 0.086213, 0.201786", \
            "0.028429, 0.041542, 0.059954, 0.095921, 0.204288", \
            "0.037369, 0.058668, 0.089168, 0.137258, 0.229606", \
            "0.043378, 0.073805, 0.122338, 0.201846, 0.332577" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.011127, 0.017661, 0.031246, 0.06341, 0.146483", \
            "0.018483, 0.025137, 0.037415, 0.068499, 0.150894", \
            "0.028693, 0.040657, 0.056964, 0.085164, 0.164038", \
            "0.039355, 0.059644, 0.087849, 0.130929, 0.205008", \
            "0.047237, 0.078547, 0.125591, 0.199786, 0.317572" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025987, 0.043041, 0.080765, 0.170281, 0.400483", \
            "0.04288, 0.056298, 0.08705, 0.17046, 0.400483", \
            "0.093389, 0.103022, 0.127117, 0.1944, 0.402141", \
            "0.211934, 0.224963, 0.244992, 0.296918, 0.465561", \
            "0.509165, 0.519899, 0.546418, 0.598404, 0.726318" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.014896, 0.024348, 0.045907, 0.096556, 0.226794", \
            "0.030169, 0.03348, 0.048456, 0.096555, 0.226794", \
            "0.077647, 0.0785, 0.080906, 0.108172, 0.226796", \
            "0.193366, 0.192375, 0.194532, 0.197001, 0.25917", \
            "0.492298, 0.48644, 0.480133, 0.483846, 0.488989" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S&!Sbar";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.012656, 0.021617, 0.040582, 0.08579, 0.202767", \
            "0.019312, 0.027032, 0.043437, 0.086408, 0.201971", \
            "0.028887, 0.041882, 0.060203, 0.096136, 0.204484", \
            "0.03802, 0.05919, 0.089551, 0.137525, 0.229821", \
            "0.044127, 0.074506, 0.122917, 0.202262, 0.332852" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.011298, 0.017832, 0.03142, 0.063587, 0.14666", \
            "0.018685, 0.025302, 0.037581, 0.068671, 0.151069", \
            "0.02902, 0.040896, 0.05714, 0.085327, 0.164208", \
            "0.039869, 0.060025, 0.08812, 0.131119, 0.205169", \
            "0.047918, 0.079124, 0.126025, 0.200079, 0.317765" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025999, 0.043026, 0.080762, 0.170282, 0.400483", \
            "0.042991, 0.056342, 0.08703, 0.170455, 0.400483", \
            "0.093535, 0.103141, 0.127189, 0.194389, 0.402129", \
            "0.212098, 0.225123, 0.245116, 0.297003, 0.465554", \
            "0.509299, 0.52005, 0.546584, 0.598535, 0.726407" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.014777, 0.024329, 0.045909, 0.096556, 0.226794", \
            "0.029992, 0.0333, 0.048393, 0.096554, 0.226794", \
            "0.077545, 0.078341, 0.080697, 0.108071, 0.226795", \
            "0.193245, 0.192274, 0.194398, 0.196792, 0.259059", \
            "0.49217, 0.486311, 0.480022, 0.483725, 0.488782" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S&Sbar";
        rise_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00097678, 0.00193878, 0.00399742, 0.0089603, 0.021742", \
            "0.00069882, 0.00146309, 0.00325239, 0.0079076, 0.0204238", \
            "0.000458377, 0.00099769, 0.00237809, 0.0063236, 0.0178936", \
            "0.000294322, 0.000602, 0.0015462, 0.0045554, 0.0140996", \
            "0.000212577, 0.00035097, 0.00084306, 0.0027898, 0.0075264" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "6.0656e-05, -0.00107563, -0.00327825, -0.00834785, -0.0211938", \
            "-0.000243694, -0.00151637, -0.00386513, -0.00906932, -0.0219973", \
            "-0.000554488, -0.00209003, -0.00477193, -0.0104048, -0.0237077", \
            "-0.000731164, -0.00257593, -0.00585103, -0.0123502, -0.026636", \
            "-0.000814131, -0.00283472, -0.00665715, -0.0146196, -0.0289494" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "S&!Sbar";
        rise_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00116469, 0.00213125, 0.00419401, 0.0091602, 0.0219434", \
            "0.00087812, 0.00164664, 0.00344082, 0.0081013, 0.0206215", \
            "0.000631241, 0.00117442, 0.00255907, 0.0065101, 0.0180858", \
            "0.000462261, 0.00077297, 0.0017212, 0.0047352, 0.0142843", \
            "0.000377941, 0.00051781, 0.00101256, 0.0029636, 0.0076968" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "-7.4336e-05, -0.00120664, -0.00340617, -0.00847359, -0.0213179", \
            "-0.000388228, -0.00165577, -0.00399963, -0.00919946, -0.022124", \
            "-0.000708058, -0.0022381, -0.00491428, -0.0105412, -0.0238381", \
            "-0.000890218, -0.0027318, -0.00600168, -0.012494, -0.0267717", \
            "-0.000975797, -0.0029949, -0.00681464, -0.0147717, -0.0290848" \
          );
        }
      }
    }
    pin (Obar) {
      direction : output;
      function : "(!S&Abar)|(S&Bbar)";
      max_capacitance : 0.03;
      timing () {
        related_pin : "Abar";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S&Sbar";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.012435, 0.021413, 0.04039, 0.085605, 0.202586", \
            "0.019026, 0.026801, 0.043227, 0.086213, 0.201786", \
            "0.028429, 0.041542, 0.059954, 0.095921, 0.204288", \
            "0.037369, 0.058668, 0.089168, 0.137258, 0.229606", \
            "0.043378, 0.073805, 0.122338, 0.201846, 0.332577" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.011127, 0.017661, 0.031246, 0.06341, 0.146483", \
            "0.018483, 0.025137, 0.037415, 0.068499, 0.150894", \
            "0.028693, 0.040657, 0.056964, 0.085164, 0.164038", \
            "0.039355, 0.059644, 0.087849, 0.130929, 0.205008", \
            "0.047237, 0.078547, 0.125591, 0.199786, 0.317572" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025987, 0.043041, 0.080765, 0.170281, 0.400483", \
            "0.04288, 0.056298, 0.08705, 0.17046, 0.400483", \
            "0.093389, 0.103022, 0.127117, 0.1944, 0.402141", \
            "0.211934, 0.224963, 0.244992, 0.296918, 0.465561", \
            "0.509165, 0.519899, 0.546418, 0.598404, 0.726318" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.014896, 0.024348, 0.045907, 0.096556, 0.226794", \
            "0.030169, 0.03348, 0.048456, 0.096555, 0.226794", \
            "0.077647, 0.0785, 0.080906, 0.108172, 0.226796", \
            "0.193366, 0.192375, 0.194532, 0.197001, 0.25917", \
            "0.492298, 0.48644, 0.480133, 0.483846, 0.488989" \
          );
        }
      }
      timing () {
        related_pin : "Bbar";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S&!Sbar";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.012656, 0.021617, 0.040582, 0.08579, 0.202767", \
            "0.019312, 0.027032, 0.043437, 0.086408, 0.201971", \
            "0.028887, 0.041882, 0.060203, 0.096136, 0.204484", \
            "0.03802, 0.05919, 0.089551, 0.137525, 0.229821", \
            "0.044127, 0.074506, 0.122917, 0.202262, 0.332852" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.011298, 0.017832, 0.03142, 0.063587, 0.14666", \
            "0.018685, 0.025302, 0.037581, 0.068671, 0.151069", \
            "0.02902, 0.040896, 0.05714, 0.085327, 0.164208", \
            "0.039869, 0.060025, 0.08812, 0.131119, 0.205169", \
            "0.047918, 0.079124, 0.126025, 0.200079, 0.317765" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025999, 0.043026, 0.080762, 0.170282, 0.400483", \
            "0.042991, 0.056342, 0.08703, 0.170455, 0.400483", \
            "0.093535, 0.103141, 0.127189, 0.194389, 0.402129", \
            "0.212098, 0.225123, 0.245116, 0.297003, 0.465554", \
            "0.509299, 0.52005, 0.546584, 0.598535, 0.726407" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.014777, 0.024329, 0.045909, 0.096556, 0.226794", \
            "0.029992, 0.0333, 0.048393, 0.096554, 0.226794", \
            "0.077545, 0.078341, 0.080697, 0.108071, 0.226795", \
            "0.193245, 0.192274, 0.194398, 0.196792, 0.259059", \
            "0.49217, 0.486311, 0.480022, 0.483725, 0.488782" \
          );
        }
      }
      internal_power () {
        related_pin : "Abar";
        when : "!S&Sbar";
        rise_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00097678, 0.00193878, 0.00399742, 0.0089603, 0.021742", \
            "0.00069882, 0.00146309, 0.00325239, 0.0079076, 0.0204238", \
            "0.000458377, 0.00099769, 0.00237809, 0.0063236, 0.0178936", \
            "0.000294322, 0.000602, 0.0015462, 0.0045554, 0.0140996", \
            "0.000212577, 0.00035097, 0.00084306, 0.0027898, 0.0075264" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "6.0656e-05, -0.00107563, -0.00327825, -0.00834785, -0.0211938", \
            "-0.000243694, -0.00151637, -0.00386513, -0.00906932, -0.0219973", \
            "-0.000554488, -0.00209003, -0.00477193, -0.0104048, -0.0237077", \
            "-0.000731164, -0.00257593, -0.00585103, -0.0123502, -0.026636", \
            "-0.000814131, -0.00283472, -0.00665715, -0.0146196, -0.0289494" \
          );
        }
      }
      internal_power () {
        related_pin : "Bbar";
        when : "S&!Sbar";
        rise_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00116469, 0.00213125, 0.00419401, 0.0091602, 0.0219434", \
            "0.00087812, 0.00164664, 0.00344082, 0.0081013, 0.0206215", \
            "0.000631241, 0.00117442, 0.00255907, 0.0065101, 0.0180858", \
            "0.000462261, 0.00077297, 0.0017212, 0.0047352, 0.0142843", \
            "0.000377941, 0.00051781, 0.00101256, 0.0029636, 0.0076968" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "-7.4336e-05, -0.00120664, -0.00340617, -0.00847359, -0.0213179", \
            "-0.000388228, -0.00165577, -0.00399963, -0.00919946, -0.022124", \
            "-0.000708058, -0.0022381, -0.00491428, -0.0105412, -0.0238381", \
            "-0.000890218, -0.0027318, -0.00600168, -0.012494, -0.0267717", \
            "-0.000975797, -0.0029949, -0.00681464, -0.0147717, -0.0290848" \
          );
        }
      }
    }
  }
}

/* omtile_plb, corner typ (mos_tt, 1.2 V, 25 C):
   Liberty view written by omtile.signoff.views from the characterisation results.
   characterisation run: command python -m omtile.flow gds drc lvs pinaccess pex sim char views xcheck xor balance compare --build build/me, commit 0c75ee0+changes, date 2026-12-17 11:07 UTC, where local
   Units: time ns, capacitance pF, internal energy pJ, leakage nW.
   A pass-transistor cell: its energy comes from the drivers of its inputs, not from VDD.
   Internal energy = energy from all sources over the half cycle minus 0.5*C_load*VDD^2
   (negative where the source takes charge back). Data-pin capacitance is measured with
   the pin's path off; when selected, the pin's driver also charges the output load. */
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
    area : 14.5152;
    cell_leakage_power : 0.033451;
    pin (A) {
      direction : input;
      capacitance : 0.0008824;
    }
    pin (Abar) {
      direction : input;
      capacitance : 0.0008824;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0011487;
    }
    pin (Bbar) {
      direction : input;
      capacitance : 0.0011487;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0027714;
    }
    pin (Sbar) {
      direction : input;
      capacitance : 0.00274;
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
            "0.012229, 0.021199, 0.040173, 0.085389, 0.20237", \
            "0.018788, 0.026611, 0.043021, 0.085998, 0.20157", \
            "0.028037, 0.041258, 0.059755, 0.095721, 0.204074", \
            "0.036767, 0.058214, 0.088843, 0.13704, 0.229407", \
            "0.042613, 0.073137, 0.12182, 0.201493, 0.332353" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.010973, 0.017501, 0.031082, 0.063245, 0.146318", \
            "0.018292, 0.024992, 0.037261, 0.068338, 0.15073", \
            "0.028351, 0.040419, 0.0568, 0.085015, 0.163877", \
            "0.038799, 0.059245, 0.087575, 0.13075, 0.204859", \
            "0.046451, 0.077911, 0.125131, 0.199485, 0.317387" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025714, 0.042733, 0.080432, 0.169952, 0.400152", \
            "0.042646, 0.056038, 0.086775, 0.170136, 0.400153", \
            "0.093171, 0.102806, 0.126871, 0.194136, 0.401825", \
            "0.211661, 0.224713, 0.244804, 0.296681, 0.4653", \
            "0.508975, 0.519648, 0.546147, 0.59821, 0.726085" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.014794, 0.024179, 0.045718, 0.096368, 0.226607", \
            "0.030198, 0.033434, 0.048323, 0.096368, 0.226607", \
            "0.077652, 0.078536, 0.080912, 0.10806, 0.226609", \
            "0.193461, 0.192388, 0.194553, 0.197026, 0.259066", \
            "0.49244, 0.486565, 0.480178, 0.48386, 0.48902" \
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
            "0.012502, 0.02145, 0.040409, 0.085615, 0.202591", \
            "0.019146, 0.026894, 0.043278, 0.086236, 0.201796", \
            "0.028596, 0.041674, 0.060059, 0.095983, 0.204314", \
            "0.037564, 0.058849, 0.089313, 0.137367, 0.229671", \
            "0.043526, 0.073994, 0.122529, 0.202001, 0.332689" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.011182, 0.01771, 0.031295, 0.06346, 0.146533", \
            "0.018538, 0.025195, 0.037463, 0.068546, 0.150943", \
            "0.028758, 0.040712, 0.057016, 0.085213, 0.164084", \
            "0.039431, 0.05971, 0.087904, 0.130981, 0.205056", \
            "0.047286, 0.078617, 0.125661, 0.199842, 0.317623" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025725, 0.042719, 0.080432, 0.169951, 0.400152", \
            "0.042773, 0.056097, 0.08675, 0.17013, 0.400152", \
            "0.09335, 0.102955, 0.126962, 0.194123, 0.40181", \
            "0.211859, 0.224908, 0.244957, 0.296786, 0.465291", \
            "0.509137, 0.519832, 0.54635, 0.598371, 0.726193" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.014654, 0.024149, 0.04572, 0.096368, 0.226607", \
            "0.029973, 0.033219, 0.048236, 0.096368, 0.226607", \
            "0.077526, 0.078346, 0.080657, 0.107936, 0.226608", \
            "0.193312, 0.192265, 0.194391, 0.196772, 0.25893", \
            "0.492283, 0.486408, 0.480043, 0.483713, 0.488767" \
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
            "0.00094127, 0.00190051, 0.00395717, 0.0089188, 0.0217007", \
            "0.00066915, 0.0014299, 0.00321582, 0.0078681, 0.0203835", \
            "0.000434345, 0.00096996, 0.00234665, 0.0062881, 0.0178557", \
            "0.000275382, 0.00057971, 0.00151992, 0.0045249, 0.0140665", \
            "0.000196526, 0.0003332, 0.00082228, 0.0027648, 0.0075066" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "5.0385e-05, -0.00108788, -0.00329174, -0.00836209, -0.0212093", \
            "-0.000248667, -0.00152483, -0.00387628, -0.00908237, -0.0220124", \
            "-0.000551647, -0.0020926, -0.0047788, -0.0104152, -0.0237217", \
            "-0.00072242, -0.00257079, -0.00585142, -0.0123561, -0.0266483", \
            "-0.000802453, -0.00282478, -0.0066503, -0.0146188, -0.0289654" \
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
            "0.00105467, 0.00201955, 0.00408129, 0.0090469, 0.0218308", \
            "0.00077242, 0.0015384, 0.00333032, 0.0079892, 0.0205094", \
            "0.000529879, 0.00107028, 0.00245218, 0.0064003, 0.0179749", \
            "0.000364995, 0.00067304, 0.00161821, 0.004629, 0.0141767", \
            "0.000283061, 0.00042153, 0.00091386, 0.0028616, 0.0075999" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "1.61e-07, -0.00113314, -0.0033332, -0.00840086, -0.0212461", \
            "-0.000310197, -0.00158001, -0.00392542, -0.00912616, -0.022052", \
            "-0.000624068, -0.00215824, -0.00483742, -0.0104665, -0.0237658", \
            "-0.00080141, -0.00264589, -0.00592012, -0.0124165, -0.0266988", \
            "-0.000884566, -0.00290508, -0.00672731, -0.0146892, -0.0290161" \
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
            "0.012229, 0.021199, 0.040173, 0.085389, 0.20237", \
            "0.018788, 0.026611, 0.043021, 0.085998, 0.20157", \
            "0.028037, 0.041258, 0.059755, 0.095721, 0.204074", \
            "0.036767, 0.058214, 0.088843, 0.13704, 0.229407", \
            "0.042613, 0.073137, 0.12182, 0.201493, 0.332353" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.010973, 0.017501, 0.031082, 0.063245, 0.146318", \
            "0.018292, 0.024992, 0.037261, 0.068338, 0.15073", \
            "0.028351, 0.040419, 0.0568, 0.085015, 0.163877", \
            "0.038799, 0.059245, 0.087575, 0.13075, 0.204859", \
            "0.046451, 0.077911, 0.125131, 0.199485, 0.317387" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025714, 0.042733, 0.080432, 0.169952, 0.400152", \
            "0.042646, 0.056038, 0.086775, 0.170136, 0.400153", \
            "0.093171, 0.102806, 0.126871, 0.194136, 0.401825", \
            "0.211661, 0.224713, 0.244804, 0.296681, 0.4653", \
            "0.508975, 0.519648, 0.546147, 0.59821, 0.726085" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.014794, 0.024179, 0.045718, 0.096368, 0.226607", \
            "0.030198, 0.033434, 0.048323, 0.096368, 0.226607", \
            "0.077652, 0.078536, 0.080912, 0.10806, 0.226609", \
            "0.193461, 0.192388, 0.194553, 0.197026, 0.259066", \
            "0.49244, 0.486565, 0.480178, 0.48386, 0.48902" \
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
            "0.012502, 0.02145, 0.040409, 0.085615, 0.202591", \
            "0.019146, 0.026894, 0.043278, 0.086236, 0.201796", \
            "0.028596, 0.041674, 0.060059, 0.095983, 0.204314", \
            "0.037564, 0.058849, 0.089313, 0.137367, 0.229671", \
            "0.043526, 0.073994, 0.122529, 0.202001, 0.332689" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.011182, 0.01771, 0.031295, 0.06346, 0.146533", \
            "0.018538, 0.025195, 0.037463, 0.068546, 0.150943", \
            "0.028758, 0.040712, 0.057016, 0.085213, 0.164084", \
            "0.039431, 0.05971, 0.087904, 0.130981, 0.205056", \
            "0.047286, 0.078617, 0.125661, 0.199842, 0.317623" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025725, 0.042719, 0.080432, 0.169951, 0.400152", \
            "0.042773, 0.056097, 0.08675, 0.17013, 0.400152", \
            "0.09335, 0.102955, 0.126962, 0.194123, 0.40181", \
            "0.211859, 0.224908, 0.244957, 0.296786, 0.465291", \
            "0.509137, 0.519832, 0.54635, 0.598371, 0.726193" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.014654, 0.024149, 0.04572, 0.096368, 0.226607", \
            "0.029973, 0.033219, 0.048236, 0.096368, 0.226607", \
            "0.077526, 0.078346, 0.080657, 0.107936, 0.226608", \
            "0.193312, 0.192265, 0.194391, 0.196772, 0.25893", \
            "0.492283, 0.486408, 0.480043, 0.483713, 0.488767" \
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
            "0.00094127, 0.00190051, 0.00395717, 0.0089188, 0.0217007", \
            "0.00066915, 0.0014299, 0.00321582, 0.0078681, 0.0203835", \
            "0.000434345, 0.00096996, 0.00234665, 0.0062881, 0.0178557", \
            "0.000275382, 0.00057971, 0.00151992, 0.0045249, 0.0140665", \
            "0.000196526, 0.0003332, 0.00082228, 0.0027648, 0.0075066" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "5.0385e-05, -0.00108788, -0.00329174, -0.00836209, -0.0212093", \
            "-0.000248667, -0.00152483, -0.00387628, -0.00908237, -0.0220124", \
            "-0.000551647, -0.0020926, -0.0047788, -0.0104152, -0.0237217", \
            "-0.00072242, -0.00257079, -0.00585142, -0.0123561, -0.0266483", \
            "-0.000802453, -0.00282478, -0.0066503, -0.0146188, -0.0289654" \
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
            "0.00105467, 0.00201955, 0.00408129, 0.0090469, 0.0218308", \
            "0.00077242, 0.0015384, 0.00333032, 0.0079892, 0.0205094", \
            "0.000529879, 0.00107028, 0.00245218, 0.0064003, 0.0179749", \
            "0.000364995, 0.00067304, 0.00161821, 0.004629, 0.0141767", \
            "0.000283061, 0.00042153, 0.00091386, 0.0028616, 0.0075999" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "1.61e-07, -0.00113314, -0.0033332, -0.00840086, -0.0212461", \
            "-0.000310197, -0.00158001, -0.00392542, -0.00912616, -0.022052", \
            "-0.000624068, -0.00215824, -0.00483742, -0.0104665, -0.0237658", \
            "-0.00080141, -0.00264589, -0.00592012, -0.0124165, -0.0266988", \
            "-0.000884566, -0.00290508, -0.00672731, -0.0146892, -0.0290161" \
          );
        }
      }
    }
  }
}

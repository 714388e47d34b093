/* omtile_plb, corner slow (mos_ss, 1.08 V, 125 C):
   Liberty view written by omtile.signoff.views from the characterisation results.
   characterisation run: command python -m omtile.flow all, commit e6249d5, date 2026-12-17 08:34 UTC, where local
   Units: time ns, capacitance pF, internal energy pJ, leakage nW.
   A pass-transistor cell: its energy comes from the drivers of its inputs, not from VDD.
   Internal energy = energy from all sources over the half cycle minus 0.5*C_load*VDD^2
   (negative where the source takes charge back). Data-pin capacitance is measured with
   the pin's path off; when selected, the pin's driver also charges the output load. */
library (omtile_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_derate_from_library : 1;
  operating_conditions (slow_1p08V_125C) {
    process : 1;
    process_label : "mos_ss";
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_125C;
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
    cell_leakage_power : 0.243445;
    pin (A) {
      direction : input;
      capacitance : 0.0009055;
    }
    pin (Abar) {
      direction : input;
      capacitance : 0.0009055;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0012265;
    }
    pin (Bbar) {
      direction : input;
      capacitance : 0.0012265;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0026003;
    }
    pin (Sbar) {
      direction : input;
      capacitance : 0.0026034;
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
            "0.019829, 0.035742, 0.068333, 0.145018, 0.342676", \
            "0.0261, 0.03963, 0.070042, 0.145084, 0.34178", \
            "0.042489, 0.058496, 0.083586, 0.151487, 0.342646", \
            "0.063692, 0.091258, 0.128719, 0.188797, 0.359733", \
            "0.086538, 0.133431, 0.198127, 0.296512, 0.456789" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.016588, 0.028163, 0.051739, 0.107111, 0.24964", \
            "0.024596, 0.034867, 0.05729, 0.111805, 0.253827", \
            "0.041201, 0.05553, 0.076004, 0.126689, 0.265867", \
            "0.063424, 0.088718, 0.122633, 0.174221, 0.302383", \
            "0.08936, 0.133644, 0.193471, 0.283182, 0.423245" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.038681, 0.068941, 0.131237, 0.276612, 0.650438", \
            "0.052967, 0.076899, 0.132336, 0.276611, 0.650438", \
            "0.101113, 0.119762, 0.163528, 0.284418, 0.650438", \
            "0.223543, 0.241199, 0.274396, 0.370885, 0.673719", \
            "0.51752, 0.541457, 0.583037, 0.656921, 0.897888" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.023025, 0.041193, 0.078182, 0.164487, 0.386417", \
            "0.033978, 0.045033, 0.07827, 0.164487, 0.386417", \
            "0.080861, 0.082558, 0.096943, 0.166384, 0.386418", \
            "0.195903, 0.19949, 0.201085, 0.224095, 0.392788", \
            "0.489224, 0.486488, 0.493635, 0.500163, 0.548043" \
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
            "0.020188, 0.036076, 0.068652, 0.145326, 0.342979", \
            "0.026489, 0.039992, 0.070378, 0.145402, 0.342087", \
            "0.043089, 0.058929, 0.083953, 0.151826, 0.342964", \
            "0.064674, 0.091958, 0.129211, 0.189168, 0.360072", \
            "0.088017, 0.134568, 0.198931, 0.297046, 0.457161" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.016883, 0.02846, 0.052037, 0.10741, 0.249939", \
            "0.024875, 0.035147, 0.057577, 0.112099, 0.254123", \
            "0.041633, 0.055848, 0.076276, 0.12697, 0.266157", \
            "0.064154, 0.089223, 0.122986, 0.174488, 0.302662", \
            "0.090556, 0.134502, 0.194053, 0.283563, 0.423511" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.038648, 0.068938, 0.131234, 0.276611, 0.650437", \
            "0.053039, 0.076847, 0.132302, 0.276611, 0.650438", \
            "0.101303, 0.119878, 0.163511, 0.284352, 0.650437", \
            "0.223814, 0.241393, 0.27454, 0.370896, 0.673646", \
            "0.517771, 0.54174, 0.583267, 0.657079, 0.897907" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022978, 0.041195, 0.078181, 0.164487, 0.386418", \
            "0.033629, 0.044865, 0.078262, 0.164487, 0.386417", \
            "0.08063, 0.082204, 0.096661, 0.166329, 0.386417", \
            "0.195774, 0.199304, 0.200765, 0.223759, 0.392724", \
            "0.489029, 0.486339, 0.493481, 0.499863, 0.547686" \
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
            "0.0008935, 0.00171634, 0.00342568, 0.0074785, 0.0165932", \
            "0.000692752, 0.00140113, 0.00297901, 0.0069049, 0.0158495", \
            "0.000497867, 0.0010458, 0.00236171, 0.0059107, 0.0142329", \
            "0.0003292, 0.00070687, 0.0017082, 0.0046193, 0.0110884", \
            "0.000221204, 0.0004192, 0.00106168, 0.0030306, 0.0029724" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000116165, -0.000784204, -0.002552, -0.00664536, -0.0157972", \
            "-7.4534e-05, -0.00104472, -0.00287923, -0.00702772, -0.0161367", \
            "-0.000313669, -0.00142416, -0.00343818, -0.00779066, -0.0168377", \
            "-0.000515045, -0.00185887, -0.00419374, -0.00901222, -0.0177908", \
            "-0.000624695, -0.00217625, -0.00501174, -0.0104995, -0.0157507" \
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
            "0.00104565, 0.00187174, 0.00358368, 0.0076384, 0.01675", \
            "0.00083796, 0.00154991, 0.00313156, 0.007061, 0.0160037", \
            "0.000637827, 0.00118886, 0.00250837, 0.0060618, 0.0143831", \
            "0.000464567, 0.0008453, 0.00184985, 0.0047648, 0.011231", \
            "0.000353243, 0.00055324, 0.00119875, 0.0031697, 0.0030947" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "1.251e-05, -0.000885247, -0.00265116, -0.00674323, -0.0158902", \
            "-0.000184933, -0.0011514, -0.00298256, -0.00712832, -0.0162311", \
            "-0.000430731, -0.00153707, -0.00354696, -0.00789521, -0.0169337", \
            "-0.00063809, -0.00197815, -0.00430845, -0.00912202, -0.0178878", \
            "-0.000751121, -0.00230069, -0.00513284, -0.0106137, -0.015838" \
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
            "0.019829, 0.035742, 0.068333, 0.145018, 0.342676", \
            "0.0261, 0.03963, 0.070042, 0.145084, 0.34178", \
            "0.042489, 0.058496, 0.083586, 0.151487, 0.342646", \
            "0.063692, 0.091258, 0.128719, 0.188797, 0.359733", \
            "0.086538, 0.133431, 0.198127, 0.296512, 0.456789" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.016588, 0.028163, 0.051739, 0.107111, 0.24964", \
            "0.024596, 0.034867, 0.05729, 0.111805, 0.253827", \
            "0.041201, 0.05553, 0.076004, 0.126689, 0.265867", \
            "0.063424, 0.088718, 0.122633, 0.174221, 0.302383", \
            "0.08936, 0.133644, 0.193471, 0.283182, 0.423245" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.038681, 0.068941, 0.131237, 0.276612, 0.650438", \
            "0.052967, 0.076899, 0.132336, 0.276611, 0.650438", \
            "0.101113, 0.119762, 0.163528, 0.284418, 0.650438", \
            "0.223543, 0.241199, 0.274396, 0.370885, 0.673719", \
            "0.51752, 0.541457, 0.583037, 0.656921, 0.897888" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.023025, 0.041193, 0.078182, 0.164487, 0.386417", \
            "0.033978, 0.045033, 0.07827, 0.164487, 0.386417", \
            "0.080861, 0.082558, 0.096943, 0.166384, 0.386418", \
            "0.195903, 0.19949, 0.201085, 0.224095, 0.392788", \
            "0.489224, 0.486488, 0.493635, 0.500163, 0.548043" \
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
            "0.020188, 0.036076, 0.068652, 0.145326, 0.342979", \
            "0.026489, 0.039992, 0.070378, 0.145402, 0.342087", \
            "0.043089, 0.058929, 0.083953, 0.151826, 0.342964", \
            "0.064674, 0.091958, 0.129211, 0.189168, 0.360072", \
            "0.088017, 0.134568, 0.198931, 0.297046, 0.457161" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.016883, 0.02846, 0.052037, 0.10741, 0.249939", \
            "0.024875, 0.035147, 0.057577, 0.112099, 0.254123", \
            "0.041633, 0.055848, 0.076276, 0.12697, 0.266157", \
            "0.064154, 0.089223, 0.122986, 0.174488, 0.302662", \
            "0.090556, 0.134502, 0.194053, 0.283563, 0.423511" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.038648, 0.068938, 0.131234, 0.276611, 0.650437", \
            "0.053039, 0.076847, 0.132302, 0.276611, 0.650438", \
            "0.101303, 0.119878, 0.163511, 0.284352, 0.650437", \
            "0.223814, 0.241393, 0.27454, 0.370896, 0.673646", \
            "0.517771, 0.54174, 0.583267, 0.657079, 0.897907" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022978, 0.041195, 0.078181, 0.164487, 0.386418", \
            "0.033629, 0.044865, 0.078262, 0.164487, 0.386417", \
            "0.08063, 0.082204, 0.096661, 0.166329, 0.386417", \
            "0.195774, 0.199304, 0.200765, 0.223759, 0.392724", \
            "0.489029, 0.486339, 0.493481, 0.499863, 0.547686" \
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
            "0.0008935, 0.00171634, 0.00342568, 0.0074785, 0.0165932", \
            "0.000692752, 0.00140113, 0.00297901, 0.0069049, 0.0158495", \
            "0.000497867, 0.0010458, 0.00236171, 0.0059107, 0.0142329", \
            "0.0003292, 0.00070687, 0.0017082, 0.0046193, 0.0110884", \
            "0.000221204, 0.0004192, 0.00106168, 0.0030306, 0.0029724" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000116165, -0.000784204, -0.002552, -0.00664536, -0.0157972", \
            "-7.4534e-05, -0.00104472, -0.00287923, -0.00702772, -0.0161367", \
            "-0.000313669, -0.00142416, -0.00343818, -0.00779066, -0.0168377", \
            "-0.000515045, -0.00185887, -0.00419374, -0.00901222, -0.0177908", \
            "-0.000624695, -0.00217625, -0.00501174, -0.0104995, -0.0157507" \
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
            "0.00104565, 0.00187174, 0.00358368, 0.0076384, 0.01675", \
            "0.00083796, 0.00154991, 0.00313156, 0.007061, 0.0160037", \
            "0.000637827, 0.00118886, 0.00250837, 0.0060618, 0.0143831", \
            "0.000464567, 0.0008453, 0.00184985, 0.0047648, 0.011231", \
            "0.000353243, 0.00055324, 0.00119875, 0.0031697, 0.0030947" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "1.251e-05, -0.000885247, -0.00265116, -0.00674323, -0.0158902", \
            "-0.000184933, -0.0011514, -0.00298256, -0.00712832, -0.0162311", \
            "-0.000430731, -0.00153707, -0.00354696, -0.00789521, -0.0169337", \
            "-0.00063809, -0.00197815, -0.00430845, -0.00912202, -0.0178878", \
            "-0.000751121, -0.00230069, -0.00513284, -0.0106137, -0.015838" \
          );
        }
      }
    }
  }
}

/* omtile_plb, corner slow (mos_ss, 1.08 V, 125 C):
   Liberty view written by omtile.signoff.views from the characterisation results.
   characterisation run: command python -m omtile.flow char xcheck, commit 81a3f3d+changes, date 2026-12-17 08:05 UTC, where local
   Units: time ns, capacitance pF, internal energy pJ, leakage nW. */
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
    cell_leakage_power : 0.243449;
    pin (A) {
      direction : input;
      capacitance : 0.0009054;
    }
    pin (Abar) {
      direction : input;
      capacitance : 0.0009054;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0012207;
    }
    pin (Bbar) {
      direction : input;
      capacitance : 0.0012207;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0026343;
    }
    pin (Sbar) {
      direction : input;
      capacitance : 0.0025338;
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
            "0.01983, 0.035743, 0.068335, 0.14502, 0.342677", \
            "0.026102, 0.039632, 0.070043, 0.145085, 0.341781", \
            "0.042492, 0.058498, 0.083588, 0.151489, 0.342648", \
            "0.063696, 0.091262, 0.128722, 0.188799, 0.359734", \
            "0.086545, 0.133436, 0.19813, 0.296514, 0.456791" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.01659, 0.028164, 0.05174, 0.107112, 0.249641", \
            "0.024597, 0.034868, 0.057292, 0.111807, 0.253828", \
            "0.041203, 0.055532, 0.076006, 0.126691, 0.265868", \
            "0.063427, 0.088721, 0.122634, 0.174222, 0.302384", \
            "0.089366, 0.133648, 0.193473, 0.283184, 0.423246" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.038681, 0.068941, 0.131237, 0.276612, 0.650438", \
            "0.052968, 0.076899, 0.132336, 0.276611, 0.650438", \
            "0.101114, 0.119762, 0.163528, 0.284418, 0.650438", \
            "0.223544, 0.2412, 0.274397, 0.370885, 0.673719", \
            "0.517521, 0.541458, 0.583038, 0.656922, 0.897888" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.023025, 0.041194, 0.078182, 0.164487, 0.386417", \
            "0.033976, 0.045033, 0.07827, 0.164487, 0.386417", \
            "0.08086, 0.082557, 0.096942, 0.166384, 0.386418", \
            "0.195903, 0.199489, 0.201084, 0.224094, 0.392788", \
            "0.489223, 0.486488, 0.493635, 0.500161, 0.548041" \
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
            "0.020187, 0.036075, 0.068651, 0.145326, 0.342979", \
            "0.026489, 0.039991, 0.070377, 0.145402, 0.342087", \
            "0.043088, 0.058929, 0.083953, 0.151826, 0.342964", \
            "0.064673, 0.091957, 0.12921, 0.189168, 0.360071", \
            "0.088016, 0.134567, 0.19893, 0.297045, 0.45716" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.016883, 0.02846, 0.052036, 0.10741, 0.249939", \
            "0.024875, 0.035147, 0.057577, 0.112098, 0.254123", \
            "0.041633, 0.055848, 0.076275, 0.12697, 0.266157", \
            "0.064153, 0.089222, 0.122986, 0.174488, 0.302662", \
            "0.090554, 0.134501, 0.194052, 0.283562, 0.42351" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.038648, 0.068938, 0.131234, 0.276611, 0.650438", \
            "0.053039, 0.076847, 0.132302, 0.276611, 0.650438", \
            "0.101302, 0.119878, 0.163511, 0.284352, 0.650437", \
            "0.223814, 0.241393, 0.27454, 0.370896, 0.673647", \
            "0.517771, 0.54174, 0.583267, 0.657079, 0.897907" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022978, 0.041195, 0.078181, 0.164487, 0.386418", \
            "0.033629, 0.044865, 0.078262, 0.164487, 0.386418", \
            "0.08063, 0.082204, 0.096662, 0.166329, 0.386417", \
            "0.195774, 0.199304, 0.200765, 0.223759, 0.392724", \
            "0.48903, 0.48634, 0.493481, 0.499863, 0.547686" \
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
            "0.00089338, 0.00171624, 0.0034256, 0.0074784, 0.0165932", \
            "0.000692609, 0.00140101, 0.0029789, 0.0069048, 0.0158494", \
            "0.000497701, 0.00104565, 0.00236157, 0.0059106, 0.0142328", \
            "0.000329013, 0.0007067, 0.00170804, 0.0046191, 0.0110882", \
            "0.000221002, 0.00041901, 0.0010615, 0.0030304, 0.0029722" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000116493, -0.000783864, -0.00255166, -0.00664501, -0.0157968", \
            "-7.4233e-05, -0.00104441, -0.0028789, -0.00702738, -0.0161364", \
            "-0.000313397, -0.00142387, -0.00343787, -0.00779033, -0.0168374", \
            "-0.000514801, -0.00185861, -0.00419345, -0.00901191, -0.0177905", \
            "-0.000624467, -0.00217601, -0.00501149, -0.0104993, -0.0157503" \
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
            "0.00104861, 0.00187469, 0.00358663, 0.0076413, 0.016753", \
            "0.00084093, 0.00155288, 0.00313453, 0.0070639, 0.0160067", \
            "0.000640811, 0.00119184, 0.00251134, 0.0060648, 0.0143861", \
            "0.000467557, 0.00084829, 0.00185283, 0.0047678, 0.011234", \
            "0.000356238, 0.00055623, 0.00120174, 0.0031727, 0.0030977" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "9.463e-06, -0.000888297, -0.00265421, -0.00674628, -0.0158932", \
            "-0.000187959, -0.00115443, -0.0029856, -0.00713136, -0.0162342", \
            "-0.000433745, -0.00154009, -0.00354998, -0.00789823, -0.0169367", \
            "-0.000641096, -0.00198116, -0.00431146, -0.00912504, -0.0178908", \
            "-0.000754122, -0.00230369, -0.00513585, -0.0106168, -0.015841" \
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
            "0.01983, 0.035743, 0.068335, 0.14502, 0.342677", \
            "0.026102, 0.039632, 0.070043, 0.145085, 0.341781", \
            "0.042492, 0.058498, 0.083588, 0.151489, 0.342648", \
            "0.063696, 0.091262, 0.128722, 0.188799, 0.359734", \
            "0.086545, 0.133436, 0.19813, 0.296514, 0.456791" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.01659, 0.028164, 0.05174, 0.107112, 0.249641", \
            "0.024597, 0.034868, 0.057292, 0.111807, 0.253828", \
            "0.041203, 0.055532, 0.076006, 0.126691, 0.265868", \
            "0.063427, 0.088721, 0.122634, 0.174222, 0.302384", \
            "0.089366, 0.133648, 0.193473, 0.283184, 0.423246" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.038681, 0.068941, 0.131237, 0.276612, 0.650438", \
            "0.052968, 0.076899, 0.132336, 0.276611, 0.650438", \
            "0.101114, 0.119762, 0.163528, 0.284418, 0.650438", \
            "0.223544, 0.2412, 0.274397, 0.370885, 0.673719", \
            "0.517521, 0.541458, 0.583038, 0.656922, 0.897888" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.023025, 0.041194, 0.078182, 0.164487, 0.386417", \
            "0.033976, 0.045033, 0.07827, 0.164487, 0.386417", \
            "0.08086, 0.082557, 0.096942, 0.166384, 0.386418", \
            "0.195903, 0.199489, 0.201084, 0.224094, 0.392788", \
            "0.489223, 0.486488, 0.493635, 0.500161, 0.548041" \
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
            "0.020187, 0.036075, 0.068651, 0.145326, 0.342979", \
            "0.026489, 0.039991, 0.070377, 0.145402, 0.342087", \
            "0.043088, 0.058929, 0.083953, 0.151826, 0.342964", \
            "0.064673, 0.091957, 0.12921, 0.189168, 0.360071", \
            "0.088016, 0.134567, 0.19893, 0.297045, 0.45716" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.016883, 0.02846, 0.052036, 0.10741, 0.249939", \
            "0.024875, 0.035147, 0.057577, 0.112098, 0.254123", \
            "0.041633, 0.055848, 0.076275, 0.12697, 0.266157", \
            "0.064153, 0.089222, 0.122986, 0.174488, 0.302662", \
            "0.090554, 0.134501, 0.194052, 0.283562, 0.42351" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.038648, 0.068938, 0.131234, 0.276611, 0.650438", \
            "0.053039, 0.076847, 0.132302, 0.276611, 0.650438", \
            "0.101302, 0.119878, 0.163511, 0.284352, 0.650437", \
            "0.223814, 0.241393, 0.27454, 0.370896, 0.673647", \
            "0.517771, 0.54174, 0.583267, 0.657079, 0.897907" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022978, 0.041195, 0.078181, 0.164487, 0.386418", \
            "0.033629, 0.044865, 0.078262, 0.164487, 0.386418", \
            "0.08063, 0.082204, 0.096662, 0.166329, 0.386417", \
            "0.195774, 0.199304, 0.200765, 0.223759, 0.392724", \
            "0.48903, 0.48634, 0.493481, 0.499863, 0.547686" \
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
            "0.00089338, 0.00171624, 0.0034256, 0.0074784, 0.0165932", \
            "0.000692609, 0.00140101, 0.0029789, 0.0069048, 0.0158494", \
            "0.000497701, 0.00104565, 0.00236157, 0.0059106, 0.0142328", \
            "0.000329013, 0.0007067, 0.00170804, 0.0046191, 0.0110882", \
            "0.000221002, 0.00041901, 0.0010615, 0.0030304, 0.0029722" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000116493, -0.000783864, -0.00255166, -0.00664501, -0.0157968", \
            "-7.4233e-05, -0.00104441, -0.0028789, -0.00702738, -0.0161364", \
            "-0.000313397, -0.00142387, -0.00343787, -0.00779033, -0.0168374", \
            "-0.000514801, -0.00185861, -0.00419345, -0.00901191, -0.0177905", \
            "-0.000624467, -0.00217601, -0.00501149, -0.0104993, -0.0157503" \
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
            "0.00104861, 0.00187469, 0.00358663, 0.0076413, 0.016753", \
            "0.00084093, 0.00155288, 0.00313453, 0.0070639, 0.0160067", \
            "0.000640811, 0.00119184, 0.00251134, 0.0060648, 0.0143861", \
            "0.000467557, 0.00084829, 0.00185283, 0.0047678, 0.011234", \
            "0.000356238, 0.00055623, 0.00120174, 0.0031727, 0.0030977" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "9.463e-06, -0.000888297, -0.00265421, -0.00674628, -0.0158932", \
            "-0.000187959, -0.00115443, -0.0029856, -0.00713136, -0.0162342", \
            "-0.000433745, -0.00154009, -0.00354998, -0.00789823, -0.0169367", \
            "-0.000641096, -0.00198116, -0.00431146, -0.00912504, -0.0178908", \
            "-0.000754122, -0.00230369, -0.00513585, -0.0106168, -0.015841" \
          );
        }
      }
    }
  }
}

/* omtile_plb, corner typ (mos_tt, 1.2 V, 25 C):
   Liberty view written by omtile.signoff.views from the characterisation results.
   characterisation run: command python -m omtile.flow all, commit e6249d5, date 2026-12-17 08:34 UTC, where local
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
    area : 12.9024;
    cell_leakage_power : 0.041224;
    pin (A) {
      direction : input;
      capacitance : 0.0008791;
    }
    pin (Abar) {
      direction : input;
      capacitance : 0.0008791;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0012;
    }
    pin (Bbar) {
      direction : input;
      capacitance : 0.0012;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0026768;
    }
    pin (Sbar) {
      direction : input;
      capacitance : 0.0026799;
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
            "0.012434, 0.021412, 0.040389, 0.085604, 0.202585", \
            "0.019025, 0.0268, 0.043226, 0.086212, 0.201785", \
            "0.028427, 0.04154, 0.059953, 0.09592, 0.204287", \
            "0.037366, 0.058666, 0.089167, 0.137257, 0.229605", \
            "0.043374, 0.073801, 0.122335, 0.201844, 0.332576" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.011127, 0.01766, 0.031245, 0.06341, 0.146482", \
            "0.018482, 0.025136, 0.037415, 0.068498, 0.150894", \
            "0.028691, 0.040656, 0.056963, 0.085164, 0.164037", \
            "0.039353, 0.059642, 0.087848, 0.130928, 0.205007", \
            "0.047234, 0.078544, 0.125589, 0.199785, 0.317571" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025987, 0.043041, 0.080765, 0.170281, 0.400483", \
            "0.04288, 0.056297, 0.08705, 0.17046, 0.400483", \
            "0.093388, 0.103021, 0.127116, 0.1944, 0.402141", \
            "0.211933, 0.224962, 0.244992, 0.296918, 0.465561", \
            "0.509165, 0.519898, 0.546417, 0.598403, 0.726318" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.014897, 0.024348, 0.045907, 0.096556, 0.226794", \
            "0.03017, 0.03348, 0.048457, 0.096555, 0.226794", \
            "0.077647, 0.0785, 0.080907, 0.108172, 0.226796", \
            "0.193367, 0.192376, 0.194532, 0.197002, 0.259171", \
            "0.492299, 0.48644, 0.480134, 0.483847, 0.48899" \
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
            "0.012656, 0.021618, 0.040583, 0.08579, 0.202767", \
            "0.019312, 0.027032, 0.043437, 0.086408, 0.201971", \
            "0.028887, 0.041882, 0.060203, 0.096136, 0.204484", \
            "0.038021, 0.05919, 0.089551, 0.137526, 0.229822", \
            "0.044128, 0.074507, 0.122918, 0.202262, 0.332852" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.011298, 0.017832, 0.031421, 0.063587, 0.146661", \
            "0.018685, 0.025302, 0.037581, 0.068671, 0.151069", \
            "0.02902, 0.040896, 0.057141, 0.085328, 0.164208", \
            "0.039869, 0.060025, 0.08812, 0.131119, 0.205169", \
            "0.047919, 0.079125, 0.126025, 0.200079, 0.317766" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025999, 0.043026, 0.080762, 0.170282, 0.400483", \
            "0.042991, 0.056342, 0.08703, 0.170455, 0.400483", \
            "0.093535, 0.103141, 0.127189, 0.194389, 0.402129", \
            "0.212098, 0.225123, 0.245116, 0.297003, 0.465553", \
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
            "0.193244, 0.192274, 0.194398, 0.196792, 0.259059", \
            "0.492169, 0.486311, 0.480022, 0.483725, 0.488781" \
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
            "0.00097694, 0.00193892, 0.00399754, 0.0089604, 0.0217421", \
            "0.00069901, 0.00146327, 0.00325254, 0.0079077, 0.0204239", \
            "0.000458599, 0.00099789, 0.00237828, 0.0063238, 0.0178937", \
            "0.000294568, 0.00060223, 0.00154641, 0.0045556, 0.0140998", \
            "0.000212834, 0.00035122, 0.0008433, 0.00279, 0.0075266" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "6.0264e-05, -0.00107604, -0.00327867, -0.00834828, -0.0211942", \
            "-0.000244047, -0.00151675, -0.00386553, -0.00906974, -0.0219978", \
            "-0.000554799, -0.00209037, -0.0047723, -0.0104052, -0.0237081", \
            "-0.000731451, -0.00257623, -0.00585136, -0.0123505, -0.0266364", \
            "-0.000814406, -0.002835, -0.00665744, -0.0146199, -0.0289497" \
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
            "0.00116104, 0.00212761, 0.00419037, 0.0091565, 0.0219398", \
            "0.00087444, 0.00164296, 0.00343715, 0.0080977, 0.0206179", \
            "0.000627552, 0.00117074, 0.00255539, 0.0065064, 0.0180821", \
            "0.000458565, 0.00076928, 0.00171752, 0.0047315, 0.0142806", \
            "0.000374243, 0.00051411, 0.00100886, 0.0029599, 0.0076931" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "-7.0578e-05, -0.00120288, -0.00340241, -0.00846982, -0.0213141", \
            "-0.000384498, -0.00165203, -0.00399589, -0.00919571, -0.0221203", \
            "-0.000704343, -0.00223438, -0.00491055, -0.0105374, -0.0238343", \
            "-0.000886511, -0.00272809, -0.00599797, -0.0124903, -0.0267679", \
            "-0.000972093, -0.00299119, -0.00681093, -0.014768, -0.029081" \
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
            "0.012434, 0.021412, 0.040389, 0.085604, 0.202585", \
            "0.019025, 0.0268, 0.043226, 0.086212, 0.201785", \
            "0.028427, 0.04154, 0.059953, 0.09592, 0.204287", \
            "0.037366, 0.058666, 0.089167, 0.137257, 0.229605", \
            "0.043374, 0.073801, 0.122335, 0.201844, 0.332576" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.011127, 0.01766, 0.031245, 0.06341, 0.146482", \
            "0.018482, 0.025136, 0.037415, 0.068498, 0.150894", \
            "0.028691, 0.040656, 0.056963, 0.085164, 0.164037", \
            "0.039353, 0.059642, 0.087848, 0.130928, 0.205007", \
            "0.047234, 0.078544, 0.125589, 0.199785, 0.317571" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025987, 0.043041, 0.080765, 0.170281, 0.400483", \
            "0.04288, 0.056297, 0.08705, 0.17046, 0.400483", \
            "0.093388, 0.103021, 0.127116, 0.1944, 0.402141", \
            "0.211933, 0.224962, 0.244992, 0.296918, 0.465561", \
            "0.509165, 0.519898, 0.546417, 0.598403, 0.726318" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.014897, 0.024348, 0.045907, 0.096556, 0.226794", \
            "0.03017, 0.03348, 0.048457, 0.096555, 0.226794", \
            "0.077647, 0.0785, 0.080907, 0.108172, 0.226796", \
            "0.193367, 0.192376, 0.194532, 0.197002, 0.259171", \
            "0.492299, 0.48644, 0.480134, 0.483847, 0.48899" \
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
            "0.012656, 0.021618, 0.040583, 0.08579, 0.202767", \
            "0.019312, 0.027032, 0.043437, 0.086408, 0.201971", \
            "0.028887, 0.041882, 0.060203, 0.096136, 0.204484", \
            "0.038021, 0.05919, 0.089551, 0.137526, 0.229822", \
            "0.044128, 0.074507, 0.122918, 0.202262, 0.332852" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.011298, 0.017832, 0.031421, 0.063587, 0.146661", \
            "0.018685, 0.025302, 0.037581, 0.068671, 0.151069", \
            "0.02902, 0.040896, 0.057141, 0.085328, 0.164208", \
            "0.039869, 0.060025, 0.08812, 0.131119, 0.205169", \
            "0.047919, 0.079125, 0.126025, 0.200079, 0.317766" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025999, 0.043026, 0.080762, 0.170282, 0.400483", \
            "0.042991, 0.056342, 0.08703, 0.170455, 0.400483", \
            "0.093535, 0.103141, 0.127189, 0.194389, 0.402129", \
            "0.212098, 0.225123, 0.245116, 0.297003, 0.465553", \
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
            "0.193244, 0.192274, 0.194398, 0.196792, 0.259059", \
            "0.492169, 0.486311, 0.480022, 0.483725, 0.488781" \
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
            "0.00097694, 0.00193892, 0.00399754, 0.0089604, 0.0217421", \
            "0.00069901, 0.00146327, 0.00325254, 0.0079077, 0.0204239", \
            "0.000458599, 0.00099789, 0.00237828, 0.0063238, 0.0178937", \
            "0.000294568, 0.00060223, 0.00154641, 0.0045556, 0.0140998", \
            "0.000212834, 0.00035122, 0.0008433, 0.00279, 0.0075266" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "6.0264e-05, -0.00107604, -0.00327867, -0.00834828, -0.0211942", \
            "-0.000244047, -0.00151675, -0.00386553, -0.00906974, -0.0219978", \
            "-0.000554799, -0.00209037, -0.0047723, -0.0104052, -0.0237081", \
            "-0.000731451, -0.00257623, -0.00585136, -0.0123505, -0.0266364", \
            "-0.000814406, -0.002835, -0.00665744, -0.0146199, -0.0289497" \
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
            "0.00116104, 0.00212761, 0.00419037, 0.0091565, 0.0219398", \
            "0.00087444, 0.00164296, 0.00343715, 0.0080977, 0.0206179", \
            "0.000627552, 0.00117074, 0.00255539, 0.0065064, 0.0180821", \
            "0.000458565, 0.00076928, 0.00171752, 0.0047315, 0.0142806", \
            "0.000374243, 0.00051411, 0.00100886, 0.0029599, 0.0076931" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "-7.0578e-05, -0.00120288, -0.00340241, -0.00846982, -0.0213141", \
            "-0.000384498, -0.00165203, -0.00399589, -0.00919571, -0.0221203", \
            "-0.000704343, -0.00223438, -0.00491055, -0.0105374, -0.0238343", \
            "-0.000886511, -0.00272809, -0.00599797, -0.0124903, -0.0267679", \
            "-0.000972093, -0.00299119, -0.00681093, -0.014768, -0.029081" \
          );
        }
      }
    }
  }
}

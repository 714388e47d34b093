/* omtile_plb, corner slow (mos_ss, 1.08 V, 125 C):
   Liberty view written by omtile.signoff.views from the characterisation results.
   characterisation run: command python -m omtile.flow gds drc lvs pinaccess pex sim char views xcheck xor balance compare --build build/me, commit 0c75ee0+changes, date 2026-12-17 11:07 UTC, where local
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
    area : 14.5152;
    cell_leakage_power : 0.237146;
    pin (A) {
      direction : input;
      capacitance : 0.0009089;
    }
    pin (Abar) {
      direction : input;
      capacitance : 0.0009089;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0011751;
    }
    pin (Bbar) {
      direction : input;
      capacitance : 0.0011751;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0026949;
    }
    pin (Sbar) {
      direction : input;
      capacitance : 0.0026635;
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
            "0.019469, 0.035378, 0.067969, 0.144655, 0.342314", \
            "0.025786, 0.039289, 0.069684, 0.144721, 0.341418", \
            "0.041995, 0.058152, 0.083262, 0.151136, 0.342285", \
            "0.062851, 0.090676, 0.128323, 0.188485, 0.359383", \
            "0.085191, 0.132447, 0.197454, 0.296078, 0.456481" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.016316, 0.027884, 0.051458, 0.10683, 0.249359", \
            "0.024358, 0.034608, 0.057019, 0.111527, 0.253547", \
            "0.040786, 0.055241, 0.07576, 0.126422, 0.265591", \
            "0.062693, 0.088225, 0.1223, 0.173985, 0.302119", \
            "0.08812, 0.132778, 0.192893, 0.282815, 0.423013" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.038198, 0.06841, 0.1307, 0.276075, 0.649901", \
            "0.052556, 0.076477, 0.131835, 0.276075, 0.649901", \
            "0.100779, 0.119386, 0.163129, 0.283949, 0.649901", \
            "0.223101, 0.2409, 0.274041, 0.370498, 0.673259", \
            "0.517084, 0.540969, 0.582675, 0.656579, 0.897504" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022734, 0.040876, 0.077863, 0.164168, 0.386099", \
            "0.033947, 0.044838, 0.077966, 0.164169, 0.386099", \
            "0.0809, 0.082586, 0.09683, 0.166101, 0.386099", \
            "0.195865, 0.199494, 0.201146, 0.224033, 0.392513", \
            "0.489397, 0.486504, 0.493613, 0.500248, 0.547991" \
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
            "0.019904, 0.035783, 0.068355, 0.14503, 0.342682", \
            "0.026262, 0.039728, 0.070093, 0.145108, 0.341791", \
            "0.042731, 0.058679, 0.083709, 0.151547, 0.342671", \
            "0.064056, 0.09153, 0.12892, 0.188935, 0.359795", \
            "0.086995, 0.133833, 0.198433, 0.296726, 0.456932" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.016675, 0.028246, 0.05182, 0.107192, 0.249722", \
            "0.024695, 0.034949, 0.057367, 0.111883, 0.253907", \
            "0.041311, 0.055626, 0.076089, 0.126764, 0.265943", \
            "0.063587, 0.088837, 0.122728, 0.174309, 0.302457", \
            "0.089582, 0.133825, 0.193601, 0.283279, 0.423336" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.038157, 0.068401, 0.130699, 0.276075, 0.649901", \
            "0.052657, 0.076414, 0.131794, 0.276075, 0.649901", \
            "0.101011, 0.119528, 0.163111, 0.28387, 0.649901", \
            "0.223432, 0.241137, 0.274215, 0.370512, 0.673171", \
            "0.517386, 0.541314, 0.582955, 0.656773, 0.897529" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022686, 0.040874, 0.077864, 0.164169, 0.386099", \
            "0.033525, 0.044628, 0.077949, 0.164169, 0.386099", \
            "0.080624, 0.08216, 0.096487, 0.166036, 0.386099", \
            "0.195712, 0.19927, 0.20076, 0.223622, 0.392435", \
            "0.489161, 0.486321, 0.493425, 0.499885, 0.547558" \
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
            "0.00086282, 0.00168401, 0.00339229, 0.0074445, 0.0165653", \
            "0.000666067, 0.0013719, 0.00294761, 0.0068719, 0.0158223", \
            "0.000475362, 0.00102057, 0.00233368, 0.00588, 0.0142077", \
            "0.000310972, 0.00068561, 0.00168405, 0.004592, 0.011068", \
            "0.000206535, 0.00040229, 0.00104164, 0.0030096, 0.0029646" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000107052, -0.000794458, -0.00256295, -0.00665674, -0.0158151", \
            "-8.0485e-05, -0.00105285, -0.00288893, -0.0070385, -0.0161547", \
            "-0.000314994, -0.00142873, -0.00344537, -0.00780002, -0.0168559", \
            "-0.000510502, -0.00185831, -0.00419714, -0.00901899, -0.0178102", \
            "-0.000616464, -0.00217026, -0.00500943, -0.0105046, -0.0157761" \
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
            "0.00095835, 0.00178355, 0.00349502, 0.0075495, 0.0166669", \
            "0.00075348, 0.00146369, 0.00304402, 0.0069726, 0.0159211", \
            "0.000556515, 0.00110553, 0.00242304, 0.0059747, 0.0143017", \
            "0.000386595, 0.000765, 0.00176737, 0.0046801, 0.0111531", \
            "0.00027818, 0.00047637, 0.00111941, 0.0030901, 0.003026" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "6.9205e-05, -0.000829063, -0.00259522, -0.00668743, -0.0158402", \
            "-0.000126231, -0.00109401, -0.00292599, -0.00707222, -0.0161812", \
            "-0.000368733, -0.00147736, -0.00348895, -0.00783844, -0.0168842", \
            "-0.000571423, -0.00191465, -0.00424789, -0.00906377, -0.0178399", \
            "-0.000681421, -0.0022328, -0.00506791, -0.0105548, -0.0157952" \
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
            "0.019469, 0.035378, 0.067969, 0.144655, 0.342314", \
            "0.025786, 0.039289, 0.069684, 0.144721, 0.341418", \
            "0.041995, 0.058152, 0.083262, 0.151136, 0.342285", \
            "0.062851, 0.090676, 0.128323, 0.188485, 0.359383", \
            "0.085191, 0.132447, 0.197454, 0.296078, 0.456481" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.016316, 0.027884, 0.051458, 0.10683, 0.249359", \
            "0.024358, 0.034608, 0.057019, 0.111527, 0.253547", \
            "0.040786, 0.055241, 0.07576, 0.126422, 0.265591", \
            "0.062693, 0.088225, 0.1223, 0.173985, 0.302119", \
            "0.08812, 0.132778, 0.192893, 0.282815, 0.423013" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.038198, 0.06841, 0.1307, 0.276075, 0.649901", \
            "0.052556, 0.076477, 0.131835, 0.276075, 0.649901", \
            "0.100779, 0.119386, 0.163129, 0.283949, 0.649901", \
            "0.223101, 0.2409, 0.274041, 0.370498, 0.673259", \
            "0.517084, 0.540969, 0.582675, 0.656579, 0.897504" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022734, 0.040876, 0.077863, 0.164168, 0.386099", \
            "0.033947, 0.044838, 0.077966, 0.164169, 0.386099", \
            "0.0809, 0.082586, 0.09683, 0.166101, 0.386099", \
            "0.195865, 0.199494, 0.201146, 0.224033, 0.392513", \
            "0.489397, 0.486504, 0.493613, 0.500248, 0.547991" \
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
            "0.019904, 0.035783, 0.068355, 0.14503, 0.342682", \
            "0.026262, 0.039728, 0.070093, 0.145108, 0.341791", \
            "0.042731, 0.058679, 0.083709, 0.151547, 0.342671", \
            "0.064056, 0.09153, 0.12892, 0.188935, 0.359795", \
            "0.086995, 0.133833, 0.198433, 0.296726, 0.456932" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.016675, 0.028246, 0.05182, 0.107192, 0.249722", \
            "0.024695, 0.034949, 0.057367, 0.111883, 0.253907", \
            "0.041311, 0.055626, 0.076089, 0.126764, 0.265943", \
            "0.063587, 0.088837, 0.122728, 0.174309, 0.302457", \
            "0.089582, 0.133825, 0.193601, 0.283279, 0.423336" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.038157, 0.068401, 0.130699, 0.276075, 0.649901", \
            "0.052657, 0.076414, 0.131794, 0.276075, 0.649901", \
            "0.101011, 0.119528, 0.163111, 0.28387, 0.649901", \
            "0.223432, 0.241137, 0.274215, 0.370512, 0.673171", \
            "0.517386, 0.541314, 0.582955, 0.656773, 0.897529" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022686, 0.040874, 0.077864, 0.164169, 0.386099", \
            "0.033525, 0.044628, 0.077949, 0.164169, 0.386099", \
            "0.080624, 0.08216, 0.096487, 0.166036, 0.386099", \
            "0.195712, 0.19927, 0.20076, 0.223622, 0.392435", \
            "0.489161, 0.486321, 0.493425, 0.499885, 0.547558" \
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
            "0.00086282, 0.00168401, 0.00339229, 0.0074445, 0.0165653", \
            "0.000666067, 0.0013719, 0.00294761, 0.0068719, 0.0158223", \
            "0.000475362, 0.00102057, 0.00233368, 0.00588, 0.0142077", \
            "0.000310972, 0.00068561, 0.00168405, 0.004592, 0.011068", \
            "0.000206535, 0.00040229, 0.00104164, 0.0030096, 0.0029646" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000107052, -0.000794458, -0.00256295, -0.00665674, -0.0158151", \
            "-8.0485e-05, -0.00105285, -0.00288893, -0.0070385, -0.0161547", \
            "-0.000314994, -0.00142873, -0.00344537, -0.00780002, -0.0168559", \
            "-0.000510502, -0.00185831, -0.00419714, -0.00901899, -0.0178102", \
            "-0.000616464, -0.00217026, -0.00500943, -0.0105046, -0.0157761" \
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
            "0.00095835, 0.00178355, 0.00349502, 0.0075495, 0.0166669", \
            "0.00075348, 0.00146369, 0.00304402, 0.0069726, 0.0159211", \
            "0.000556515, 0.00110553, 0.00242304, 0.0059747, 0.0143017", \
            "0.000386595, 0.000765, 0.00176737, 0.0046801, 0.0111531", \
            "0.00027818, 0.00047637, 0.00111941, 0.0030901, 0.003026" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "6.9205e-05, -0.000829063, -0.00259522, -0.00668743, -0.0158402", \
            "-0.000126231, -0.00109401, -0.00292599, -0.00707222, -0.0161812", \
            "-0.000368733, -0.00147736, -0.00348895, -0.00783844, -0.0168842", \
            "-0.000571423, -0.00191465, -0.00424789, -0.00906377, -0.0178399", \
            "-0.000681421, -0.0022328, -0.00506791, -0.0105548, -0.0157952" \
          );
        }
      }
    }
  }
}

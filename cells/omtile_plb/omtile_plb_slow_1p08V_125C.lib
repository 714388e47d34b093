/* omtile_plb, corner slow (mos_ss, 1.08 V, 125 C):
   Liberty view written by omtile.signoff.views from the characterisation results.
   characterisation run: command python -m omtile.flow gds drc lvs pex sim char balance xor, commit 381aa64+changes, date 2026-12-17 07:57 UTC, where local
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
  lu_table_template (omtile_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.32");
    index_2 ("0.001, 0.004, 0.016");
  }
  power_lut_template (omtile_energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.32");
    index_2 ("0.001, 0.004, 0.016");
  }
  cell (omtile_plb) {
    area : 12.9024;
    cell_leakage_power : 0.243449;
    pin (A) {
      direction : input;
      capacitance : 0.0009053;
    }
    pin (Abar) {
      direction : input;
      capacitance : 0.0009053;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0012205;
    }
    pin (Bbar) {
      direction : input;
      capacitance : 0.0012205;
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
      max_capacitance : 0.016;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S&Sbar";
        cell_rise (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.027175, 0.058128, 0.188603", \
            "0.048514, 0.074942, 0.192961", \
            "0.089405, 0.147189, 0.270141" \
          );
        }
        cell_fall (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.02386, 0.046562, 0.140044", \
            "0.046619, 0.069383, 0.156196", \
            "0.089509, 0.142708, 0.251261" \
          );
        }
        rise_transition (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.053173, 0.110541, 0.359683", \
            "0.106935, 0.148279, 0.361929", \
            "0.349313, 0.386374, 0.5354" \
          );
        }
        fall_transition (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.031332, 0.065853, 0.213805", \
            "0.081038, 0.090476, 0.213925", \
            "0.311801, 0.318738, 0.350694" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S&!Sbar";
        cell_rise (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.027539, 0.058459, 0.188912", \
            "0.049035, 0.075315, 0.19329", \
            "0.090494, 0.147877, 0.270519" \
          );
        }
        cell_fall (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.024142, 0.046851, 0.140339", \
            "0.046995, 0.069651, 0.156479", \
            "0.090328, 0.143204, 0.251539" \
          );
        }
        rise_transition (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.053129, 0.110539, 0.359684", \
            "0.1071, 0.148303, 0.361895", \
            "0.34959, 0.386561, 0.535454" \
          );
        }
        fall_transition (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.03118, 0.065853, 0.213805", \
            "0.080758, 0.090139, 0.213917", \
            "0.311662, 0.318548, 0.350305" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S&Sbar";
        rise_power (omtile_energy_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.0010159, 0.0026186, 0.0069059", \
            "0.0006675, 0.0018976, 0.0045912", \
            "6.68e-05, -0.00055, -0.0052616" \
          );
        }
        fall_power (omtile_energy_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "-0.0003109, -0.002132, -0.0067036", \
            "-0.0006982, -0.0027827, -0.0068281", \
            "-0.0008079, -0.0021939, -0.0020622" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "S&!Sbar";
        rise_power (omtile_energy_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.0011682, 0.0027756, 0.0070533", \
            "0.0008119, 0.0020463, 0.0047279", \
            "0.0001771, -0.0004536, -0.0051815" \
          );
        }
        fall_power (omtile_energy_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "-0.0004206, -0.0022376, -0.0067923", \
            "-0.0008168, -0.0028958, -0.0069163", \
            "-0.0009081, -0.0022713, -0.0021103" \
          );
        }
      }
    }
    pin (Obar) {
      direction : output;
      function : "(!S&Abar)|(S&Bbar)";
      max_capacitance : 0.016;
      timing () {
        related_pin : "Abar";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S&Sbar";
        cell_rise (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.027175, 0.058128, 0.188603", \
            "0.048514, 0.074942, 0.192961", \
            "0.089405, 0.147189, 0.270141" \
          );
        }
        cell_fall (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.02386, 0.046562, 0.140044", \
            "0.046619, 0.069383, 0.156196", \
            "0.089509, 0.142708, 0.251261" \
          );
        }
        rise_transition (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.053173, 0.110541, 0.359683", \
            "0.106935, 0.148279, 0.361929", \
            "0.349313, 0.386374, 0.5354" \
          );
        }
        fall_transition (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.031332, 0.065853, 0.213805", \
            "0.081038, 0.090476, 0.213925", \
            "0.311801, 0.318738, 0.350694" \
          );
        }
      }
      timing () {
        related_pin : "Bbar";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S&!Sbar";
        cell_rise (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.027539, 0.058459, 0.188912", \
            "0.049035, 0.075315, 0.19329", \
            "0.090494, 0.147877, 0.270519" \
          );
        }
        cell_fall (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.024142, 0.046851, 0.140339", \
            "0.046995, 0.069651, 0.156479", \
            "0.090328, 0.143204, 0.251539" \
          );
        }
        rise_transition (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.053129, 0.110539, 0.359684", \
            "0.1071, 0.148303, 0.361895", \
            "0.34959, 0.386561, 0.535454" \
          );
        }
        fall_transition (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.03118, 0.065853, 0.213805", \
            "0.080758, 0.090139, 0.213917", \
            "0.311662, 0.318548, 0.350305" \
          );
        }
      }
      internal_power () {
        related_pin : "Abar";
        when : "!S&Sbar";
        rise_power (omtile_energy_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.0010159, 0.0026186, 0.0069059", \
            "0.0006675, 0.0018976, 0.0045912", \
            "6.68e-05, -0.00055, -0.0052616" \
          );
        }
        fall_power (omtile_energy_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "-0.0003109, -0.002132, -0.0067036", \
            "-0.0006982, -0.0027827, -0.0068281", \
            "-0.0008079, -0.0021939, -0.0020622" \
          );
        }
      }
      internal_power () {
        related_pin : "Bbar";
        when : "S&!Sbar";
        rise_power (omtile_energy_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.0011682, 0.0027756, 0.0070533", \
            "0.0008119, 0.0020463, 0.0047279", \
            "0.0001771, -0.0004536, -0.0051815" \
          );
        }
        fall_power (omtile_energy_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "-0.0004206, -0.0022376, -0.0067923", \
            "-0.0008168, -0.0028958, -0.0069163", \
            "-0.0009081, -0.0022713, -0.0021103" \
          );
        }
      }
    }
  }
}

/* omtile_plb, corner typ (mos_tt, 1.2 V, 25 C):
   Liberty view written by omtile.signoff.views from the characterisation results.
   characterisation run: command python -m omtile.flow gds drc lvs pex sim char balance xor, commit 381aa64+changes, date 2026-12-17 07:57 UTC, where local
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
            "0.018232, 0.035232, 0.111361", \
            "0.033319, 0.054508, 0.118807", \
            "0.050336, 0.094618, 0.195975" \
          );
        }
        cell_fall (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.017105, 0.029684, 0.084143", \
            "0.033196, 0.05219, 0.102066", \
            "0.053478, 0.095908, 0.18829" \
          );
        }
        rise_transition (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.038541, 0.070483, 0.221437", \
            "0.096573, 0.118585, 0.23708", \
            "0.334194, 0.360282, 0.443055" \
          );
        }
        fall_transition (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.022987, 0.039446, 0.125498", \
            "0.078069, 0.079384, 0.131364", \
            "0.310813, 0.307498, 0.312309" \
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
            "0.018465, 0.035439, 0.111549", \
            "0.033722, 0.054778, 0.119014", \
            "0.051025, 0.095137, 0.196269" \
          );
        }
        cell_fall (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.017269, 0.029853, 0.084317", \
            "0.033479, 0.052379, 0.102231", \
            "0.054039, 0.096286, 0.188496" \
          );
        }
        rise_transition (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.038585, 0.070463, 0.221438", \
            "0.096702, 0.118674, 0.237054", \
            "0.334349, 0.360441, 0.443156" \
          );
        }
        fall_transition (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.022814, 0.039406, 0.125497", \
            "0.077949, 0.079178, 0.131304", \
            "0.310685, 0.307395, 0.312115" \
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
            "0.0010713, 0.00291, 0.0106622", \
            "0.0006207, 0.0018863, 0.007848", \
            "3.44e-05, -0.0002716, -0.0050754" \
          );
        }
        fall_power (omtile_energy_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "-0.0005312, -0.0028514, -0.0110858", \
            "-0.0010926, -0.0039101, -0.0125116", \
            "-0.0011783, -0.0040148, -0.0068357" \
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
            "0.0012553, 0.0031004, 0.0108567", \
            "0.0007952, 0.0020662, 0.0080309", \
            "0.0001721, -0.0001403, -0.0049681" \
          );
        }
        fall_power (omtile_energy_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "-0.0006701, -0.0029842, -0.0112102", \
            "-0.0012441, -0.004054, -0.0126406", \
            "-0.0013087, -0.0041308, -0.0069104" \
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
            "0.018232, 0.035232, 0.111361", \
            "0.033319, 0.054508, 0.118807", \
            "0.050336, 0.094618, 0.195975" \
          );
        }
        cell_fall (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.017105, 0.029684, 0.084143", \
            "0.033196, 0.05219, 0.102066", \
            "0.053478, 0.095908, 0.18829" \
          );
        }
        rise_transition (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.038541, 0.070483, 0.221437", \
            "0.096573, 0.118585, 0.23708", \
            "0.334194, 0.360282, 0.443055" \
          );
        }
        fall_transition (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.022987, 0.039446, 0.125498", \
            "0.078069, 0.079384, 0.131364", \
            "0.310813, 0.307498, 0.312309" \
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
            "0.018465, 0.035439, 0.111549", \
            "0.033722, 0.054778, 0.119014", \
            "0.051025, 0.095137, 0.196269" \
          );
        }
        cell_fall (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.017269, 0.029853, 0.084317", \
            "0.033479, 0.052379, 0.102231", \
            "0.054039, 0.096286, 0.188496" \
          );
        }
        rise_transition (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.038585, 0.070463, 0.221438", \
            "0.096702, 0.118674, 0.237054", \
            "0.334349, 0.360441, 0.443156" \
          );
        }
        fall_transition (omtile_delay_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "0.022814, 0.039406, 0.125497", \
            "0.077949, 0.079178, 0.131304", \
            "0.310685, 0.307395, 0.312115" \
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
            "0.0010713, 0.00291, 0.0106622", \
            "0.0006207, 0.0018863, 0.007848", \
            "3.44e-05, -0.0002716, -0.0050754" \
          );
        }
        fall_power (omtile_energy_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "-0.0005312, -0.0028514, -0.0110858", \
            "-0.0010926, -0.0039101, -0.0125116", \
            "-0.0011783, -0.0040148, -0.0068357" \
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
            "0.0012553, 0.0031004, 0.0108567", \
            "0.0007952, 0.0020662, 0.0080309", \
            "0.0001721, -0.0001403, -0.0049681" \
          );
        }
        fall_power (omtile_energy_3x3) {
          index_1 ("0.02, 0.08, 0.32");
          index_2 ("0.001, 0.004, 0.016");
          values ( \
            "-0.0006701, -0.0029842, -0.0112102", \
            "-0.0012441, -0.004054, -0.0126406", \
            "-0.0013087, -0.0041308, -0.0069104" \
          );
        }
      }
    }
  }
}

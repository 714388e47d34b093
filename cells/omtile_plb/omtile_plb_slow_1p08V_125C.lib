/* omtile_plb, corner slow (mos_ss, 1.08 V, 125 C):
   Liberty view written by omtile.signoff.views from the characterisation results.
   characterisation run: command python -m omtile.flow gds lvs pex char --build build/regen, commit a74ee64, date 2026-12-17 11:26 UTC, where local
   Units: time ns, capacitance pF, internal energy pJ, leakage nW.
   A pass-transistor cell: its energy comes from the drivers of its inputs, not from VDD.
   Every table is driven from an ideal voltage ramp (zero source impedance) at the index_1 slew
   (20-80 %), with the index_2 load on the arc's output and the same load on the other output
   rail.
   Data-pin capacitance is measured with the pin's own path ON (the select code that passes it)
   and both outputs unloaded: the charge the pin's source delivers on a 0 -> VDD ramp, over VDD.
   It holds the cell's own output-node capacitance seen through the pass devices; the driver also
   charges the load on the output through the pass device, which a table-based timer books on the
   output, not on this pin. Select-pin capacitance: the other select held at VDD, data rails at
   0, outputs unloaded.
   Select arcs S/Sbar -> O/Obar: S and Sbar are driven complementary with the same slew,
   switching between the two evaluation codes with the data rails held as the arc's when states;
   the related pin's own edge defines the arc (its 50 % crossing starts the delay).
   Internal energy of one edge: the energy from all sources of the cell over the half cycle,
   minus 0.5*C_load*VDD^2 for each output that switches, split equally among the timing arcs that
   the same edge exercises (one for a data arc; S->O, S->Obar, Sbar->O and Sbar->Obar for a
   select edge). Negative where the source takes charge back.
   max_capacitance of an output: the largest load, not past the last index_2 entry, at which
   every transition table of every arc ending on that output stays at or below max_transition in
   its first index_1 row (the sharpest input; larger input slews add to it and are bounded by
   max_transition on the output net), linear along index_2 between the two table entries that
   bracket max_transition.
   A pass cell has no drive of its own: a chain of pass cells is an RC ladder that one NLDM table
   per stage does not model; the tables are not tuned to it (see the chain table of the
   datasheet). */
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
      capacitance : 0.002172;
      max_transition : 0.5;
    }
    pin (Abar) {
      direction : input;
      capacitance : 0.002172;
      max_transition : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002547;
      max_transition : 0.5;
    }
    pin (Bbar) {
      direction : input;
      capacitance : 0.002547;
      max_transition : 0.5;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0026003;
      max_transition : 0.5;
    }
    pin (Sbar) {
      direction : input;
      capacitance : 0.0026034;
      max_transition : 0.5;
    }
    pin (O) {
      direction : output;
      function : "(!S&Sbar&A)|(S&!Sbar&B)|(S&Sbar&A&B)";
      max_transition : 0.5;
      max_capacitance : 0.0227497;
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
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A&!B";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025285, 0.041738, 0.074685, 0.15159, 0.349366", \
            "0.035714, 0.051899, 0.084608, 0.161347, 0.359028", \
            "0.061889, 0.078575, 0.110619, 0.186484, 0.383532", \
            "0.106809, 0.13691, 0.174995, 0.249665, 0.444162", \
            "0.176025, 0.232918, 0.306822, 0.410086, 0.602744" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.019718, 0.031596, 0.055373, 0.110872, 0.253599", \
            "0.029687, 0.041463, 0.065133, 0.120549, 0.263227", \
            "0.052118, 0.06653, 0.09004, 0.145082, 0.287457", \
            "0.087064, 0.113671, 0.148618, 0.205141, 0.346465", \
            "0.138841, 0.187638, 0.252102, 0.346046, 0.496831" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.037924, 0.069074, 0.131372, 0.276749, 0.650576", \
            "0.038891, 0.069073, 0.131373, 0.276748, 0.650576", \
            "0.049587, 0.075105, 0.132399, 0.276749, 0.650576", \
            "0.083079, 0.10545, 0.153291, 0.282061, 0.650575", \
            "0.147462, 0.185181, 0.236031, 0.342134, 0.666803" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022755, 0.041243, 0.078229, 0.164535, 0.386465", \
            "0.024165, 0.041345, 0.078229, 0.164535, 0.386466", \
            "0.035783, 0.04854, 0.080128, 0.164534, 0.386465", \
            "0.065012, 0.079852, 0.10322, 0.172457, 0.386465", \
            "0.120597, 0.146936, 0.181882, 0.237628, 0.409476" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&B";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025897, 0.042404, 0.075392, 0.152324, 0.350115", \
            "0.036292, 0.052495, 0.085256, 0.162044, 0.359759", \
            "0.062671, 0.079199, 0.111212, 0.18712, 0.384226", \
            "0.107936, 0.137808, 0.175684, 0.250263, 0.444797", \
            "0.177513, 0.234176, 0.307824, 0.410829, 0.603345" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0204, 0.032308, 0.056106, 0.111619, 0.25422", \
            "0.030333, 0.042133, 0.065833, 0.121278, 0.263833", \
            "0.052902, 0.067201, 0.090703, 0.145776, 0.288026", \
            "0.088046, 0.11452, 0.149343, 0.205805, 0.346942", \
            "0.140055, 0.188698, 0.253011, 0.346805, 0.496974" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.037926, 0.069067, 0.131372, 0.276748, 0.650575", \
            "0.038781, 0.069069, 0.131371, 0.276747, 0.650575", \
            "0.049436, 0.07494, 0.132323, 0.276747, 0.650575", \
            "0.082991, 0.105316, 0.153111, 0.281953, 0.650575", \
            "0.147397, 0.18508, 0.235934, 0.341954, 0.666683" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022748, 0.041241, 0.078228, 0.164534, 0.386465", \
            "0.023984, 0.041301, 0.078228, 0.164535, 0.386465", \
            "0.035429, 0.048265, 0.079997, 0.164535, 0.386466", \
            "0.064614, 0.079471, 0.102892, 0.172281, 0.386466", \
            "0.120207, 0.146522, 0.181476, 0.237268, 0.409633" \
          );
        }
      }
      timing () {
        related_pin : "Sbar";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&!B";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025285, 0.041738, 0.074685, 0.15159, 0.349366", \
            "0.035714, 0.051899, 0.084608, 0.161347, 0.359028", \
            "0.061889, 0.078575, 0.110619, 0.186484, 0.383532", \
            "0.106809, 0.13691, 0.174995, 0.249665, 0.444162", \
            "0.176025, 0.232918, 0.306822, 0.410086, 0.602744" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.019718, 0.031596, 0.055373, 0.110872, 0.253599", \
            "0.029687, 0.041463, 0.065133, 0.120549, 0.263227", \
            "0.052118, 0.06653, 0.09004, 0.145082, 0.287457", \
            "0.087064, 0.113671, 0.148618, 0.205141, 0.346465", \
            "0.138841, 0.187638, 0.252102, 0.346046, 0.496831" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.037924, 0.069074, 0.131372, 0.276749, 0.650576", \
            "0.038891, 0.069073, 0.131373, 0.276748, 0.650576", \
            "0.049587, 0.075105, 0.132399, 0.276749, 0.650576", \
            "0.083079, 0.10545, 0.153291, 0.282061, 0.650575", \
            "0.147462, 0.185181, 0.236031, 0.342134, 0.666803" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022755, 0.041243, 0.078229, 0.164535, 0.386465", \
            "0.024165, 0.041345, 0.078229, 0.164535, 0.386466", \
            "0.035783, 0.04854, 0.080128, 0.164534, 0.386465", \
            "0.065012, 0.079852, 0.10322, 0.172457, 0.386465", \
            "0.120597, 0.146936, 0.181882, 0.237628, 0.409476" \
          );
        }
      }
      timing () {
        related_pin : "Sbar";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A&B";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025897, 0.042404, 0.075392, 0.152324, 0.350115", \
            "0.036292, 0.052495, 0.085256, 0.162044, 0.359759", \
            "0.062671, 0.079199, 0.111212, 0.18712, 0.384226", \
            "0.107936, 0.137808, 0.175684, 0.250263, 0.444797", \
            "0.177513, 0.234176, 0.307824, 0.410829, 0.603345" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0204, 0.032308, 0.056106, 0.111619, 0.25422", \
            "0.030333, 0.042133, 0.065833, 0.121278, 0.263833", \
            "0.052902, 0.067201, 0.090703, 0.145776, 0.288026", \
            "0.088046, 0.11452, 0.149343, 0.205805, 0.346942", \
            "0.140055, 0.188698, 0.253011, 0.346805, 0.496974" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.037926, 0.069067, 0.131372, 0.276748, 0.650575", \
            "0.038781, 0.069069, 0.131371, 0.276747, 0.650575", \
            "0.049436, 0.07494, 0.132323, 0.276747, 0.650575", \
            "0.082991, 0.105316, 0.153111, 0.281953, 0.650575", \
            "0.147397, 0.18508, 0.235934, 0.341954, 0.666683" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022748, 0.041241, 0.078228, 0.164534, 0.386465", \
            "0.023984, 0.041301, 0.078228, 0.164535, 0.386465", \
            "0.035429, 0.048265, 0.079997, 0.164535, 0.386466", \
            "0.064614, 0.079471, 0.102892, 0.172281, 0.386466", \
            "0.120207, 0.146522, 0.181476, 0.237268, 0.409633" \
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
      internal_power () {
        related_pin : "S";
        when : "A&!B";
        rise_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000368845, 0.000369402, 0.000369762, 0.0003703, 0.0007149", \
            "0.000361835, 0.0003628, 0.000363552, 0.00036445, 0.00074305", \
            "0.00036068, 0.000361105, 0.000361565, 0.000362825, 0.000840875", \
            "0.000369727, 0.000367322, 0.000365387, 0.000366625, 0.0011924", \
            "0.000414505, 0.000402317, 0.000390865, 0.000481575, 0.00310415" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000440715, 0.000441562, 0.000442135, 0.000442175, 9.0725e-05", \
            "0.000433285, 0.000434457, 0.00043554, 0.00043595, 5.04e-05", \
            "0.00043265, 0.000432627, 0.000433112, 0.0004333, -5.3075e-05", \
            "0.00044267, 0.000439747, 0.000437082, 0.0004323, -0.0004104", \
            "0.000487538, 0.000475352, 0.000463277, 0.000350275, -0.00234857" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "!A&B";
        rise_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000440715, 0.000441562, 0.000442135, 0.000442175, 9.0725e-05", \
            "0.000433285, 0.000434457, 0.00043554, 0.00043595, 5.04e-05", \
            "0.00043265, 0.000432627, 0.000433112, 0.0004333, -5.3075e-05", \
            "0.00044267, 0.000439747, 0.000437082, 0.0004323, -0.0004104", \
            "0.000487538, 0.000475352, 0.000463277, 0.000350275, -0.00234857" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000368845, 0.000369402, 0.000369762, 0.0003703, 0.0007149", \
            "0.000361835, 0.0003628, 0.000363552, 0.00036445, 0.00074305", \
            "0.00036068, 0.000361105, 0.000361565, 0.000362825, 0.000840875", \
            "0.000369727, 0.000367322, 0.000365387, 0.000366625, 0.0011924", \
            "0.000414505, 0.000402317, 0.000390865, 0.000481575, 0.00310415" \
          );
        }
      }
      internal_power () {
        related_pin : "Sbar";
        when : "A&!B";
        rise_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000368845, 0.000369402, 0.000369762, 0.0003703, 0.0007149", \
            "0.000361835, 0.0003628, 0.000363552, 0.00036445, 0.00074305", \
            "0.00036068, 0.000361105, 0.000361565, 0.000362825, 0.000840875", \
            "0.000369727, 0.000367322, 0.000365387, 0.000366625, 0.0011924", \
            "0.000414505, 0.000402317, 0.000390865, 0.000481575, 0.00310415" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000440715, 0.000441562, 0.000442135, 0.000442175, 9.0725e-05", \
            "0.000433285, 0.000434457, 0.00043554, 0.00043595, 5.04e-05", \
            "0.00043265, 0.000432627, 0.000433112, 0.0004333, -5.3075e-05", \
            "0.00044267, 0.000439747, 0.000437082, 0.0004323, -0.0004104", \
            "0.000487538, 0.000475352, 0.000463277, 0.000350275, -0.00234857" \
          );
        }
      }
      internal_power () {
        related_pin : "Sbar";
        when : "!A&B";
        rise_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000440715, 0.000441562, 0.000442135, 0.000442175, 9.0725e-05", \
            "0.000433285, 0.000434457, 0.00043554, 0.00043595, 5.04e-05", \
            "0.00043265, 0.000432627, 0.000433112, 0.0004333, -5.3075e-05", \
            "0.00044267, 0.000439747, 0.000437082, 0.0004323, -0.0004104", \
            "0.000487538, 0.000475352, 0.000463277, 0.000350275, -0.00234857" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000368845, 0.000369402, 0.000369762, 0.0003703, 0.0007149", \
            "0.000361835, 0.0003628, 0.000363552, 0.00036445, 0.00074305", \
            "0.00036068, 0.000361105, 0.000361565, 0.000362825, 0.000840875", \
            "0.000369727, 0.000367322, 0.000365387, 0.000366625, 0.0011924", \
            "0.000414505, 0.000402317, 0.000390865, 0.000481575, 0.00310415" \
          );
        }
      }
    }
    pin (Obar) {
      direction : output;
      function : "(!S&Sbar&Abar)|(S&!Sbar&Bbar)|(S&Sbar&Abar&Bbar)";
      max_transition : 0.5;
      max_capacitance : 0.0227497;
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
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!Abar&Bbar";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025897, 0.042404, 0.075392, 0.152324, 0.350115", \
            "0.036292, 0.052495, 0.085256, 0.162044, 0.359759", \
            "0.062671, 0.079199, 0.111212, 0.18712, 0.384226", \
            "0.107936, 0.137808, 0.175684, 0.250263, 0.444797", \
            "0.177513, 0.234176, 0.307824, 0.410829, 0.603345" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0204, 0.032308, 0.056106, 0.111619, 0.25422", \
            "0.030333, 0.042133, 0.065833, 0.121278, 0.263833", \
            "0.052902, 0.067201, 0.090703, 0.145776, 0.288026", \
            "0.088046, 0.11452, 0.149343, 0.205805, 0.346942", \
            "0.140055, 0.188698, 0.253011, 0.346805, 0.496974" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.037926, 0.069067, 0.131372, 0.276748, 0.650575", \
            "0.038781, 0.069069, 0.131371, 0.276747, 0.650575", \
            "0.049436, 0.07494, 0.132323, 0.276747, 0.650575", \
            "0.082991, 0.105316, 0.153111, 0.281953, 0.650575", \
            "0.147397, 0.18508, 0.235934, 0.341954, 0.666683" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022748, 0.041241, 0.078228, 0.164534, 0.386465", \
            "0.023984, 0.041301, 0.078228, 0.164535, 0.386465", \
            "0.035429, 0.048265, 0.079997, 0.164535, 0.386466", \
            "0.064614, 0.079471, 0.102892, 0.172281, 0.386466", \
            "0.120207, 0.146522, 0.181476, 0.237268, 0.409633" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "Abar&!Bbar";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025285, 0.041738, 0.074685, 0.15159, 0.349366", \
            "0.035714, 0.051899, 0.084608, 0.161347, 0.359028", \
            "0.061889, 0.078575, 0.110619, 0.186484, 0.383532", \
            "0.106809, 0.13691, 0.174995, 0.249665, 0.444162", \
            "0.176025, 0.232918, 0.306822, 0.410086, 0.602744" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.019718, 0.031596, 0.055373, 0.110872, 0.253599", \
            "0.029687, 0.041463, 0.065133, 0.120549, 0.263227", \
            "0.052118, 0.06653, 0.09004, 0.145082, 0.287457", \
            "0.087064, 0.113671, 0.148618, 0.205141, 0.346465", \
            "0.138841, 0.187638, 0.252102, 0.346046, 0.496831" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.037924, 0.069074, 0.131372, 0.276749, 0.650576", \
            "0.038891, 0.069073, 0.131373, 0.276748, 0.650576", \
            "0.049587, 0.075105, 0.132399, 0.276749, 0.650576", \
            "0.083079, 0.10545, 0.153291, 0.282061, 0.650575", \
            "0.147462, 0.185181, 0.236031, 0.342134, 0.666803" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022755, 0.041243, 0.078229, 0.164535, 0.386465", \
            "0.024165, 0.041345, 0.078229, 0.164535, 0.386466", \
            "0.035783, 0.04854, 0.080128, 0.164534, 0.386465", \
            "0.065012, 0.079852, 0.10322, 0.172457, 0.386465", \
            "0.120597, 0.146936, 0.181882, 0.237628, 0.409476" \
          );
        }
      }
      timing () {
        related_pin : "Sbar";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!Abar&Bbar";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025897, 0.042404, 0.075392, 0.152324, 0.350115", \
            "0.036292, 0.052495, 0.085256, 0.162044, 0.359759", \
            "0.062671, 0.079199, 0.111212, 0.18712, 0.384226", \
            "0.107936, 0.137808, 0.175684, 0.250263, 0.444797", \
            "0.177513, 0.234176, 0.307824, 0.410829, 0.603345" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0204, 0.032308, 0.056106, 0.111619, 0.25422", \
            "0.030333, 0.042133, 0.065833, 0.121278, 0.263833", \
            "0.052902, 0.067201, 0.090703, 0.145776, 0.288026", \
            "0.088046, 0.11452, 0.149343, 0.205805, 0.346942", \
            "0.140055, 0.188698, 0.253011, 0.346805, 0.496974" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.037926, 0.069067, 0.131372, 0.276748, 0.650575", \
            "0.038781, 0.069069, 0.131371, 0.276747, 0.650575", \
            "0.049436, 0.07494, 0.132323, 0.276747, 0.650575", \
            "0.082991, 0.105316, 0.153111, 0.281953, 0.650575", \
            "0.147397, 0.18508, 0.235934, 0.341954, 0.666683" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022748, 0.041241, 0.078228, 0.164534, 0.386465", \
            "0.023984, 0.041301, 0.078228, 0.164535, 0.386465", \
            "0.035429, 0.048265, 0.079997, 0.164535, 0.386466", \
            "0.064614, 0.079471, 0.102892, 0.172281, 0.386466", \
            "0.120207, 0.146522, 0.181476, 0.237268, 0.409633" \
          );
        }
      }
      timing () {
        related_pin : "Sbar";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "Abar&!Bbar";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025285, 0.041738, 0.074685, 0.15159, 0.349366", \
            "0.035714, 0.051899, 0.084608, 0.161347, 0.359028", \
            "0.061889, 0.078575, 0.110619, 0.186484, 0.383532", \
            "0.106809, 0.13691, 0.174995, 0.249665, 0.444162", \
            "0.176025, 0.232918, 0.306822, 0.410086, 0.602744" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.019718, 0.031596, 0.055373, 0.110872, 0.253599", \
            "0.029687, 0.041463, 0.065133, 0.120549, 0.263227", \
            "0.052118, 0.06653, 0.09004, 0.145082, 0.287457", \
            "0.087064, 0.113671, 0.148618, 0.205141, 0.346465", \
            "0.138841, 0.187638, 0.252102, 0.346046, 0.496831" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.037924, 0.069074, 0.131372, 0.276749, 0.650576", \
            "0.038891, 0.069073, 0.131373, 0.276748, 0.650576", \
            "0.049587, 0.075105, 0.132399, 0.276749, 0.650576", \
            "0.083079, 0.10545, 0.153291, 0.282061, 0.650575", \
            "0.147462, 0.185181, 0.236031, 0.342134, 0.666803" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022755, 0.041243, 0.078229, 0.164535, 0.386465", \
            "0.024165, 0.041345, 0.078229, 0.164535, 0.386466", \
            "0.035783, 0.04854, 0.080128, 0.164534, 0.386465", \
            "0.065012, 0.079852, 0.10322, 0.172457, 0.386465", \
            "0.120597, 0.146936, 0.181882, 0.237628, 0.409476" \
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
      internal_power () {
        related_pin : "S";
        when : "!Abar&Bbar";
        rise_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000440715, 0.000441562, 0.000442135, 0.000442175, 9.0725e-05", \
            "0.000433285, 0.000434457, 0.00043554, 0.00043595, 5.04e-05", \
            "0.00043265, 0.000432627, 0.000433112, 0.0004333, -5.3075e-05", \
            "0.00044267, 0.000439747, 0.000437082, 0.0004323, -0.0004104", \
            "0.000487538, 0.000475352, 0.000463277, 0.000350275, -0.00234857" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000368845, 0.000369402, 0.000369762, 0.0003703, 0.0007149", \
            "0.000361835, 0.0003628, 0.000363552, 0.00036445, 0.00074305", \
            "0.00036068, 0.000361105, 0.000361565, 0.000362825, 0.000840875", \
            "0.000369727, 0.000367322, 0.000365387, 0.000366625, 0.0011924", \
            "0.000414505, 0.000402317, 0.000390865, 0.000481575, 0.00310415" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        when : "Abar&!Bbar";
        rise_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000368845, 0.000369402, 0.000369762, 0.0003703, 0.0007149", \
            "0.000361835, 0.0003628, 0.000363552, 0.00036445, 0.00074305", \
            "0.00036068, 0.000361105, 0.000361565, 0.000362825, 0.000840875", \
            "0.000369727, 0.000367322, 0.000365387, 0.000366625, 0.0011924", \
            "0.000414505, 0.000402317, 0.000390865, 0.000481575, 0.00310415" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000440715, 0.000441562, 0.000442135, 0.000442175, 9.0725e-05", \
            "0.000433285, 0.000434457, 0.00043554, 0.00043595, 5.04e-05", \
            "0.00043265, 0.000432627, 0.000433112, 0.0004333, -5.3075e-05", \
            "0.00044267, 0.000439747, 0.000437082, 0.0004323, -0.0004104", \
            "0.000487538, 0.000475352, 0.000463277, 0.000350275, -0.00234857" \
          );
        }
      }
      internal_power () {
        related_pin : "Sbar";
        when : "!Abar&Bbar";
        rise_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000440715, 0.000441562, 0.000442135, 0.000442175, 9.0725e-05", \
            "0.000433285, 0.000434457, 0.00043554, 0.00043595, 5.04e-05", \
            "0.00043265, 0.000432627, 0.000433112, 0.0004333, -5.3075e-05", \
            "0.00044267, 0.000439747, 0.000437082, 0.0004323, -0.0004104", \
            "0.000487538, 0.000475352, 0.000463277, 0.000350275, -0.00234857" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000368845, 0.000369402, 0.000369762, 0.0003703, 0.0007149", \
            "0.000361835, 0.0003628, 0.000363552, 0.00036445, 0.00074305", \
            "0.00036068, 0.000361105, 0.000361565, 0.000362825, 0.000840875", \
            "0.000369727, 0.000367322, 0.000365387, 0.000366625, 0.0011924", \
            "0.000414505, 0.000402317, 0.000390865, 0.000481575, 0.00310415" \
          );
        }
      }
      internal_power () {
        related_pin : "Sbar";
        when : "Abar&!Bbar";
        rise_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000368845, 0.000369402, 0.000369762, 0.0003703, 0.0007149", \
            "0.000361835, 0.0003628, 0.000363552, 0.00036445, 0.00074305", \
            "0.00036068, 0.000361105, 0.000361565, 0.000362825, 0.000840875", \
            "0.000369727, 0.000367322, 0.000365387, 0.000366625, 0.0011924", \
            "0.000414505, 0.000402317, 0.000390865, 0.000481575, 0.00310415" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000440715, 0.000441562, 0.000442135, 0.000442175, 9.0725e-05", \
            "0.000433285, 0.000434457, 0.00043554, 0.00043595, 5.04e-05", \
            "0.00043265, 0.000432627, 0.000433112, 0.0004333, -5.3075e-05", \
            "0.00044267, 0.000439747, 0.000437082, 0.0004323, -0.0004104", \
            "0.000487538, 0.000475352, 0.000463277, 0.000350275, -0.00234857" \
          );
        }
      }
    }
  }
}

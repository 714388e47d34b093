/* omtile_plb, corner typ (mos_tt, 1.2 V, 25 C):
   Liberty view written by omtile.signoff.views from the characterisation results.
   characterisation run: command python -m omtile.flow gds lvs pex char --build build/regen, commit 238e38b, date 2026-12-17 11:48 UTC, where local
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
      capacitance : 0.0021363;
      max_transition : 0.5;
    }
    pin (Abar) {
      direction : input;
      capacitance : 0.0021363;
      max_transition : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0024798;
      max_transition : 0.5;
    }
    pin (Bbar) {
      direction : input;
      capacitance : 0.0024798;
      max_transition : 0.5;
    }
    pin (S) {
      direction : input;
      capacitance : 0.002742;
      max_transition : 0.5;
    }
    pin (Sbar) {
      direction : input;
      capacitance : 0.0027398;
      max_transition : 0.5;
    }
    pin (O) {
      direction : output;
      function : "(!S&Sbar&A)|(S&!Sbar&B)|(S&Sbar&A&B)";
      max_transition : 0.5;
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
            "0.018788, 0.026612, 0.043021, 0.085999, 0.20157", \
            "0.028037, 0.041258, 0.059755, 0.095721, 0.204075", \
            "0.036768, 0.058214, 0.088843, 0.13704, 0.229408", \
            "0.042613, 0.073137, 0.121821, 0.201493, 0.332353" \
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
            "0.046452, 0.077912, 0.125131, 0.199485, 0.317387" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025714, 0.042733, 0.080432, 0.169952, 0.400153", \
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
            "0.014794, 0.024179, 0.045718, 0.096369, 0.226607", \
            "0.030198, 0.033434, 0.048323, 0.096369, 0.226607", \
            "0.077652, 0.078536, 0.080912, 0.10806, 0.22661", \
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
            "0.019146, 0.026894, 0.043278, 0.086237, 0.201796", \
            "0.028596, 0.041675, 0.060059, 0.095983, 0.204314", \
            "0.037565, 0.05885, 0.089313, 0.137368, 0.229671", \
            "0.043527, 0.073994, 0.122529, 0.202001, 0.332689" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.011182, 0.017711, 0.031295, 0.06346, 0.146533", \
            "0.018538, 0.025195, 0.037463, 0.068546, 0.150943", \
            "0.028758, 0.040712, 0.057016, 0.085213, 0.164084", \
            "0.039432, 0.059711, 0.087904, 0.130981, 0.205056", \
            "0.047286, 0.078618, 0.125661, 0.199842, 0.317623" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025725, 0.042719, 0.080432, 0.169951, 0.400153", \
            "0.042773, 0.056097, 0.08675, 0.17013, 0.400153", \
            "0.093351, 0.102955, 0.126962, 0.194124, 0.40181", \
            "0.211859, 0.224908, 0.244957, 0.296786, 0.465292", \
            "0.509137, 0.519832, 0.54635, 0.598371, 0.726193" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.014654, 0.024149, 0.045721, 0.096369, 0.226607", \
            "0.029973, 0.033219, 0.048236, 0.096368, 0.226607", \
            "0.077526, 0.078346, 0.080657, 0.107936, 0.226608", \
            "0.193312, 0.192265, 0.194391, 0.196772, 0.25893", \
            "0.492283, 0.486408, 0.480043, 0.483713, 0.488767" \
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
            "0.016777, 0.026468, 0.045945, 0.09148, 0.208634", \
            "0.027132, 0.036586, 0.055709, 0.100943, 0.217911", \
            "0.048501, 0.062269, 0.081621, 0.125819, 0.241749", \
            "0.079615, 0.105783, 0.139645, 0.188527, 0.30184", \
            "0.125796, 0.171204, 0.23388, 0.325459, 0.458907" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013339, 0.020231, 0.034064, 0.06639, 0.149553", \
            "0.022754, 0.029797, 0.043491, 0.075681, 0.158755", \
            "0.038825, 0.051168, 0.067558, 0.099425, 0.182046", \
            "0.061099, 0.08332, 0.112975, 0.156785, 0.239178", \
            "0.09013, 0.128855, 0.181836, 0.260991, 0.381519" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.023088, 0.042245, 0.080608, 0.170129, 0.40033", \
            "0.026182, 0.043285, 0.08061, 0.170129, 0.40033", \
            "0.039911, 0.054402, 0.086481, 0.17053, 0.400329", \
            "0.068168, 0.088014, 0.117076, 0.189185, 0.401972", \
            "0.115947, 0.150585, 0.19742, 0.269821, 0.452008" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.01333, 0.024076, 0.045776, 0.096427, 0.226665", \
            "0.01682, 0.025556, 0.045845, 0.096426, 0.226665", \
            "0.029649, 0.03737, 0.052868, 0.097492, 0.226665", \
            "0.053217, 0.066313, 0.084198, 0.118393, 0.230216", \
            "0.09616, 0.119722, 0.150826, 0.197657, 0.28544" \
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
            "0.017128, 0.026848, 0.04636, 0.091921, 0.20909", \
            "0.027524, 0.036942, 0.056079, 0.101349, 0.218349", \
            "0.049098, 0.062743, 0.081995, 0.126183, 0.242151", \
            "0.080395, 0.106446, 0.140174, 0.188921, 0.302205", \
            "0.126685, 0.172031, 0.234598, 0.326024, 0.45931" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013738, 0.020654, 0.034506, 0.066845, 0.150015", \
            "0.023187, 0.030197, 0.043907, 0.076119, 0.159208", \
            "0.039352, 0.051638, 0.067966, 0.099837, 0.182481", \
            "0.061727, 0.083882, 0.113472, 0.157211, 0.239589", \
            "0.090851, 0.129515, 0.182427, 0.261505, 0.381946" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.023062, 0.042245, 0.080609, 0.170129, 0.400329", \
            "0.026108, 0.043219, 0.080607, 0.170127, 0.400329", \
            "0.039972, 0.054339, 0.086393, 0.170503, 0.400329", \
            "0.068232, 0.088063, 0.117052, 0.189097, 0.401941", \
            "0.116039, 0.150661, 0.197471, 0.269828, 0.45192" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013296, 0.024073, 0.045781, 0.096426, 0.226664", \
            "0.016657, 0.025453, 0.045823, 0.096426, 0.226664", \
            "0.029472, 0.037196, 0.052721, 0.09744, 0.226665", \
            "0.053055, 0.06613, 0.08401, 0.11823, 0.230154", \
            "0.096023, 0.119562, 0.150645, 0.197466, 0.285276" \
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
            "0.016777, 0.026468, 0.045945, 0.09148, 0.208634", \
            "0.027132, 0.036586, 0.055709, 0.100943, 0.217911", \
            "0.048501, 0.062269, 0.081621, 0.125819, 0.241749", \
            "0.079615, 0.105783, 0.139645, 0.188527, 0.30184", \
            "0.125796, 0.171204, 0.23388, 0.325459, 0.458907" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013339, 0.020231, 0.034064, 0.06639, 0.149553", \
            "0.022754, 0.029797, 0.043491, 0.075681, 0.158755", \
            "0.038825, 0.051168, 0.067558, 0.099425, 0.182046", \
            "0.061099, 0.08332, 0.112975, 0.156785, 0.239178", \
            "0.09013, 0.128855, 0.181836, 0.260991, 0.381519" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.023088, 0.042245, 0.080608, 0.170129, 0.40033", \
            "0.026182, 0.043285, 0.08061, 0.170129, 0.40033", \
            "0.039911, 0.054402, 0.086481, 0.17053, 0.400329", \
            "0.068168, 0.088014, 0.117076, 0.189185, 0.401972", \
            "0.115947, 0.150585, 0.19742, 0.269821, 0.452008" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.01333, 0.024076, 0.045776, 0.096427, 0.226665", \
            "0.01682, 0.025556, 0.045845, 0.096426, 0.226665", \
            "0.029649, 0.03737, 0.052868, 0.097492, 0.226665", \
            "0.053217, 0.066313, 0.084198, 0.118393, 0.230216", \
            "0.09616, 0.119722, 0.150826, 0.197657, 0.28544" \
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
            "0.017128, 0.026848, 0.04636, 0.091921, 0.20909", \
            "0.027524, 0.036942, 0.056079, 0.101349, 0.218349", \
            "0.049098, 0.062743, 0.081995, 0.126183, 0.242151", \
            "0.080395, 0.106446, 0.140174, 0.188921, 0.302205", \
            "0.126685, 0.172031, 0.234598, 0.326024, 0.45931" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013738, 0.020654, 0.034506, 0.066845, 0.150015", \
            "0.023187, 0.030197, 0.043907, 0.076119, 0.159208", \
            "0.039352, 0.051638, 0.067966, 0.099837, 0.182481", \
            "0.061727, 0.083882, 0.113472, 0.157211, 0.239589", \
            "0.090851, 0.129515, 0.182427, 0.261505, 0.381946" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.023062, 0.042245, 0.080609, 0.170129, 0.400329", \
            "0.026108, 0.043219, 0.080607, 0.170127, 0.400329", \
            "0.039972, 0.054339, 0.086393, 0.170503, 0.400329", \
            "0.068232, 0.088063, 0.117052, 0.189097, 0.401941", \
            "0.116039, 0.150661, 0.197471, 0.269828, 0.45192" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013296, 0.024073, 0.045781, 0.096426, 0.226664", \
            "0.016657, 0.025453, 0.045823, 0.096426, 0.226664", \
            "0.029472, 0.037196, 0.052721, 0.09744, 0.226665", \
            "0.053055, 0.06613, 0.08401, 0.11823, 0.230154", \
            "0.096023, 0.119562, 0.150645, 0.197466, 0.285276" \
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
            "0.00094127, 0.0019005, 0.00395717, 0.0089188, 0.0217007", \
            "0.00066914, 0.00142989, 0.00321581, 0.0078681, 0.0203835", \
            "0.000434333, 0.00096995, 0.00234664, 0.0062881, 0.0178557", \
            "0.000275367, 0.0005797, 0.00151991, 0.0045248, 0.0140665", \
            "0.00019651, 0.00033318, 0.00082227, 0.0027647, 0.0075066" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "5.0416e-05, -0.00108785, -0.00329171, -0.00836206, -0.0212093", \
            "-0.000248639, -0.0015248, -0.00387625, -0.00908234, -0.0220124", \
            "-0.000551623, -0.00209257, -0.00477878, -0.0104152, -0.0237217", \
            "-0.0007224, -0.00257077, -0.00585139, -0.0123561, -0.0266483", \
            "-0.000802434, -0.00282476, -0.00665028, -0.0146188, -0.0289654" \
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
            "0.00104637, 0.00201126, 0.004073, 0.0090386, 0.0218226", \
            "0.00076409, 0.00153008, 0.003322, 0.0079808, 0.0205011", \
            "0.000521538, 0.00106194, 0.00244384, 0.006392, 0.0179666", \
            "0.000356647, 0.00066469, 0.00160986, 0.0046206, 0.0141684", \
            "0.00027471, 0.00041318, 0.00090551, 0.0028533, 0.0075915" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "8.577e-06, -0.00112473, -0.00332478, -0.00839244, -0.0212376", \
            "-0.000301816, -0.00157162, -0.00391704, -0.00911778, -0.0220436", \
            "-0.000615703, -0.00214988, -0.00482905, -0.0104581, -0.0237574", \
            "-0.000793052, -0.00263753, -0.00591176, -0.0124082, -0.0266905", \
            "-0.00087621, -0.00289672, -0.00671895, -0.0146809, -0.0290077" \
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
            "0.000439138, 0.000439982, 0.000440597, 0.000441, 0.0004751", \
            "0.000431823, 0.000432228, 0.000432852, 0.000433425, 0.000472975", \
            "0.000438783, 0.000436763, 0.000434595, 0.0004331, 0.000488825", \
            "0.000482043, 0.00046982, 0.00045862, 0.00044785, 0.000576925", \
            "0.000634205, 0.00059931, 0.000561738, 0.000528075, 0.00170808" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000543197, 0.000544558, 0.000545633, 0.000546375, 0.00051285", \
            "0.000535885, 0.00053616, 0.00053716, 0.0005383, 0.0004999", \
            "0.000544465, 0.000541395, 0.000538597, 0.000537275, 0.00048065", \
            "0.000588255, 0.000575893, 0.000563805, 0.0005519, 0.000405825", \
            "0.000740417, 0.000705547, 0.00066795, 0.000620125, -0.00063815" \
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
            "0.000543197, 0.000544558, 0.000545633, 0.000546375, 0.00051285", \
            "0.000535885, 0.00053616, 0.00053716, 0.0005383, 0.0004999", \
            "0.000544465, 0.000541395, 0.000538597, 0.000537275, 0.00048065", \
            "0.000588255, 0.000575893, 0.000563805, 0.0005519, 0.000405825", \
            "0.000740417, 0.000705547, 0.00066795, 0.000620125, -0.00063815" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000439138, 0.000439982, 0.000440597, 0.000441, 0.0004751", \
            "0.000431823, 0.000432228, 0.000432852, 0.000433425, 0.000472975", \
            "0.000438783, 0.000436763, 0.000434595, 0.0004331, 0.000488825", \
            "0.000482043, 0.00046982, 0.00045862, 0.00044785, 0.000576925", \
            "0.000634205, 0.00059931, 0.000561738, 0.000528075, 0.00170808" \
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
            "0.000439138, 0.000439982, 0.000440597, 0.000441, 0.0004751", \
            "0.000431823, 0.000432228, 0.000432852, 0.000433425, 0.000472975", \
            "0.000438783, 0.000436763, 0.000434595, 0.0004331, 0.000488825", \
            "0.000482043, 0.00046982, 0.00045862, 0.00044785, 0.000576925", \
            "0.000634205, 0.00059931, 0.000561738, 0.000528075, 0.00170808" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000543197, 0.000544558, 0.000545633, 0.000546375, 0.00051285", \
            "0.000535885, 0.00053616, 0.00053716, 0.0005383, 0.0004999", \
            "0.000544465, 0.000541395, 0.000538597, 0.000537275, 0.00048065", \
            "0.000588255, 0.000575893, 0.000563805, 0.0005519, 0.000405825", \
            "0.000740417, 0.000705547, 0.00066795, 0.000620125, -0.00063815" \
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
            "0.000543197, 0.000544558, 0.000545633, 0.000546375, 0.00051285", \
            "0.000535885, 0.00053616, 0.00053716, 0.0005383, 0.0004999", \
            "0.000544465, 0.000541395, 0.000538597, 0.000537275, 0.00048065", \
            "0.000588255, 0.000575893, 0.000563805, 0.0005519, 0.000405825", \
            "0.000740417, 0.000705547, 0.00066795, 0.000620125, -0.00063815" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000439138, 0.000439982, 0.000440597, 0.000441, 0.0004751", \
            "0.000431823, 0.000432228, 0.000432852, 0.000433425, 0.000472975", \
            "0.000438783, 0.000436763, 0.000434595, 0.0004331, 0.000488825", \
            "0.000482043, 0.00046982, 0.00045862, 0.00044785, 0.000576925", \
            "0.000634205, 0.00059931, 0.000561738, 0.000528075, 0.00170808" \
          );
        }
      }
    }
    pin (Obar) {
      direction : output;
      function : "(!S&Sbar&Abar)|(S&!Sbar&Bbar)|(S&Sbar&Abar&Bbar)";
      max_transition : 0.5;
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
            "0.018788, 0.026612, 0.043021, 0.085999, 0.20157", \
            "0.028037, 0.041258, 0.059755, 0.095721, 0.204075", \
            "0.036768, 0.058214, 0.088843, 0.13704, 0.229408", \
            "0.042613, 0.073137, 0.121821, 0.201493, 0.332353" \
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
            "0.046452, 0.077912, 0.125131, 0.199485, 0.317387" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025714, 0.042733, 0.080432, 0.169952, 0.400153", \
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
            "0.014794, 0.024179, 0.045718, 0.096369, 0.226607", \
            "0.030198, 0.033434, 0.048323, 0.096369, 0.226607", \
            "0.077652, 0.078536, 0.080912, 0.10806, 0.22661", \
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
            "0.019146, 0.026894, 0.043278, 0.086237, 0.201796", \
            "0.028596, 0.041675, 0.060059, 0.095983, 0.204314", \
            "0.037565, 0.05885, 0.089313, 0.137368, 0.229671", \
            "0.043527, 0.073994, 0.122529, 0.202001, 0.332689" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.011182, 0.017711, 0.031295, 0.06346, 0.146533", \
            "0.018538, 0.025195, 0.037463, 0.068546, 0.150943", \
            "0.028758, 0.040712, 0.057016, 0.085213, 0.164084", \
            "0.039432, 0.059711, 0.087904, 0.130981, 0.205056", \
            "0.047286, 0.078618, 0.125661, 0.199842, 0.317623" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.025725, 0.042719, 0.080432, 0.169951, 0.400153", \
            "0.042773, 0.056097, 0.08675, 0.17013, 0.400153", \
            "0.093351, 0.102955, 0.126962, 0.194124, 0.40181", \
            "0.211859, 0.224908, 0.244957, 0.296786, 0.465292", \
            "0.509137, 0.519832, 0.54635, 0.598371, 0.726193" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.014654, 0.024149, 0.045721, 0.096369, 0.226607", \
            "0.029973, 0.033219, 0.048236, 0.096368, 0.226607", \
            "0.077526, 0.078346, 0.080657, 0.107936, 0.226608", \
            "0.193312, 0.192265, 0.194391, 0.196772, 0.25893", \
            "0.492283, 0.486408, 0.480043, 0.483713, 0.488767" \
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
            "0.017128, 0.026848, 0.04636, 0.091921, 0.20909", \
            "0.027524, 0.036942, 0.056079, 0.101349, 0.218349", \
            "0.049098, 0.062743, 0.081995, 0.126183, 0.242151", \
            "0.080395, 0.106446, 0.140174, 0.188921, 0.302205", \
            "0.126685, 0.172031, 0.234598, 0.326024, 0.45931" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013738, 0.020654, 0.034506, 0.066845, 0.150015", \
            "0.023187, 0.030197, 0.043907, 0.076119, 0.159208", \
            "0.039352, 0.051638, 0.067966, 0.099837, 0.182481", \
            "0.061727, 0.083882, 0.113472, 0.157211, 0.239589", \
            "0.090851, 0.129515, 0.182427, 0.261505, 0.381946" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.023062, 0.042245, 0.080609, 0.170129, 0.400329", \
            "0.026108, 0.043219, 0.080607, 0.170127, 0.400329", \
            "0.039972, 0.054339, 0.086393, 0.170503, 0.400329", \
            "0.068232, 0.088063, 0.117052, 0.189097, 0.401941", \
            "0.116039, 0.150661, 0.197471, 0.269828, 0.45192" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013296, 0.024073, 0.045781, 0.096426, 0.226664", \
            "0.016657, 0.025453, 0.045823, 0.096426, 0.226664", \
            "0.029472, 0.037196, 0.052721, 0.09744, 0.226665", \
            "0.053055, 0.06613, 0.08401, 0.11823, 0.230154", \
            "0.096023, 0.119562, 0.150645, 0.197466, 0.285276" \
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
            "0.016777, 0.026468, 0.045945, 0.09148, 0.208634", \
            "0.027132, 0.036586, 0.055709, 0.100943, 0.217911", \
            "0.048501, 0.062269, 0.081621, 0.125819, 0.241749", \
            "0.079615, 0.105783, 0.139645, 0.188527, 0.30184", \
            "0.125796, 0.171204, 0.23388, 0.325459, 0.458907" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013339, 0.020231, 0.034064, 0.06639, 0.149553", \
            "0.022754, 0.029797, 0.043491, 0.075681, 0.158755", \
            "0.038825, 0.051168, 0.067558, 0.099425, 0.182046", \
            "0.061099, 0.08332, 0.112975, 0.156785, 0.239178", \
            "0.09013, 0.128855, 0.181836, 0.260991, 0.381519" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.023088, 0.042245, 0.080608, 0.170129, 0.40033", \
            "0.026182, 0.043285, 0.08061, 0.170129, 0.40033", \
            "0.039911, 0.054402, 0.086481, 0.17053, 0.400329", \
            "0.068168, 0.088014, 0.117076, 0.189185, 0.401972", \
            "0.115947, 0.150585, 0.19742, 0.269821, 0.452008" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.01333, 0.024076, 0.045776, 0.096427, 0.226665", \
            "0.01682, 0.025556, 0.045845, 0.096426, 0.226665", \
            "0.029649, 0.03737, 0.052868, 0.097492, 0.226665", \
            "0.053217, 0.066313, 0.084198, 0.118393, 0.230216", \
            "0.09616, 0.119722, 0.150826, 0.197657, 0.28544" \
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
            "0.017128, 0.026848, 0.04636, 0.091921, 0.20909", \
            "0.027524, 0.036942, 0.056079, 0.101349, 0.218349", \
            "0.049098, 0.062743, 0.081995, 0.126183, 0.242151", \
            "0.080395, 0.106446, 0.140174, 0.188921, 0.302205", \
            "0.126685, 0.172031, 0.234598, 0.326024, 0.45931" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013738, 0.020654, 0.034506, 0.066845, 0.150015", \
            "0.023187, 0.030197, 0.043907, 0.076119, 0.159208", \
            "0.039352, 0.051638, 0.067966, 0.099837, 0.182481", \
            "0.061727, 0.083882, 0.113472, 0.157211, 0.239589", \
            "0.090851, 0.129515, 0.182427, 0.261505, 0.381946" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.023062, 0.042245, 0.080609, 0.170129, 0.400329", \
            "0.026108, 0.043219, 0.080607, 0.170127, 0.400329", \
            "0.039972, 0.054339, 0.086393, 0.170503, 0.400329", \
            "0.068232, 0.088063, 0.117052, 0.189097, 0.401941", \
            "0.116039, 0.150661, 0.197471, 0.269828, 0.45192" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013296, 0.024073, 0.045781, 0.096426, 0.226664", \
            "0.016657, 0.025453, 0.045823, 0.096426, 0.226664", \
            "0.029472, 0.037196, 0.052721, 0.09744, 0.226665", \
            "0.053055, 0.06613, 0.08401, 0.11823, 0.230154", \
            "0.096023, 0.119562, 0.150645, 0.197466, 0.285276" \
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
            "0.016777, 0.026468, 0.045945, 0.09148, 0.208634", \
            "0.027132, 0.036586, 0.055709, 0.100943, 0.217911", \
            "0.048501, 0.062269, 0.081621, 0.125819, 0.241749", \
            "0.079615, 0.105783, 0.139645, 0.188527, 0.30184", \
            "0.125796, 0.171204, 0.23388, 0.325459, 0.458907" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013339, 0.020231, 0.034064, 0.06639, 0.149553", \
            "0.022754, 0.029797, 0.043491, 0.075681, 0.158755", \
            "0.038825, 0.051168, 0.067558, 0.099425, 0.182046", \
            "0.061099, 0.08332, 0.112975, 0.156785, 0.239178", \
            "0.09013, 0.128855, 0.181836, 0.260991, 0.381519" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.023088, 0.042245, 0.080608, 0.170129, 0.40033", \
            "0.026182, 0.043285, 0.08061, 0.170129, 0.40033", \
            "0.039911, 0.054402, 0.086481, 0.17053, 0.400329", \
            "0.068168, 0.088014, 0.117076, 0.189185, 0.401972", \
            "0.115947, 0.150585, 0.19742, 0.269821, 0.452008" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.01333, 0.024076, 0.045776, 0.096427, 0.226665", \
            "0.01682, 0.025556, 0.045845, 0.096426, 0.226665", \
            "0.029649, 0.03737, 0.052868, 0.097492, 0.226665", \
            "0.053217, 0.066313, 0.084198, 0.118393, 0.230216", \
            "0.09616, 0.119722, 0.150826, 0.197657, 0.28544" \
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
            "0.00094127, 0.0019005, 0.00395717, 0.0089188, 0.0217007", \
            "0.00066914, 0.00142989, 0.00321581, 0.0078681, 0.0203835", \
            "0.000434333, 0.00096995, 0.00234664, 0.0062881, 0.0178557", \
            "0.000275367, 0.0005797, 0.00151991, 0.0045248, 0.0140665", \
            "0.00019651, 0.00033318, 0.00082227, 0.0027647, 0.0075066" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "5.0416e-05, -0.00108785, -0.00329171, -0.00836206, -0.0212093", \
            "-0.000248639, -0.0015248, -0.00387625, -0.00908234, -0.0220124", \
            "-0.000551623, -0.00209257, -0.00477878, -0.0104152, -0.0237217", \
            "-0.0007224, -0.00257077, -0.00585139, -0.0123561, -0.0266483", \
            "-0.000802434, -0.00282476, -0.00665028, -0.0146188, -0.0289654" \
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
            "0.00104637, 0.00201126, 0.004073, 0.0090386, 0.0218226", \
            "0.00076409, 0.00153008, 0.003322, 0.0079808, 0.0205011", \
            "0.000521538, 0.00106194, 0.00244384, 0.006392, 0.0179666", \
            "0.000356647, 0.00066469, 0.00160986, 0.0046206, 0.0141684", \
            "0.00027471, 0.00041318, 0.00090551, 0.0028533, 0.0075915" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "8.577e-06, -0.00112473, -0.00332478, -0.00839244, -0.0212376", \
            "-0.000301816, -0.00157162, -0.00391704, -0.00911778, -0.0220436", \
            "-0.000615703, -0.00214988, -0.00482905, -0.0104581, -0.0237574", \
            "-0.000793052, -0.00263753, -0.00591176, -0.0124082, -0.0266905", \
            "-0.00087621, -0.00289672, -0.00671895, -0.0146809, -0.0290077" \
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
            "0.000543197, 0.000544558, 0.000545633, 0.000546375, 0.00051285", \
            "0.000535885, 0.00053616, 0.00053716, 0.0005383, 0.0004999", \
            "0.000544465, 0.000541395, 0.000538597, 0.000537275, 0.00048065", \
            "0.000588255, 0.000575893, 0.000563805, 0.0005519, 0.000405825", \
            "0.000740417, 0.000705547, 0.00066795, 0.000620125, -0.00063815" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000439138, 0.000439982, 0.000440597, 0.000441, 0.0004751", \
            "0.000431823, 0.000432228, 0.000432852, 0.000433425, 0.000472975", \
            "0.000438783, 0.000436763, 0.000434595, 0.0004331, 0.000488825", \
            "0.000482043, 0.00046982, 0.00045862, 0.00044785, 0.000576925", \
            "0.000634205, 0.00059931, 0.000561738, 0.000528075, 0.00170808" \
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
            "0.000439138, 0.000439982, 0.000440597, 0.000441, 0.0004751", \
            "0.000431823, 0.000432228, 0.000432852, 0.000433425, 0.000472975", \
            "0.000438783, 0.000436763, 0.000434595, 0.0004331, 0.000488825", \
            "0.000482043, 0.00046982, 0.00045862, 0.00044785, 0.000576925", \
            "0.000634205, 0.00059931, 0.000561738, 0.000528075, 0.00170808" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000543197, 0.000544558, 0.000545633, 0.000546375, 0.00051285", \
            "0.000535885, 0.00053616, 0.00053716, 0.0005383, 0.0004999", \
            "0.000544465, 0.000541395, 0.000538597, 0.000537275, 0.00048065", \
            "0.000588255, 0.000575893, 0.000563805, 0.0005519, 0.000405825", \
            "0.000740417, 0.000705547, 0.00066795, 0.000620125, -0.00063815" \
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
            "0.000543197, 0.000544558, 0.000545633, 0.000546375, 0.00051285", \
            "0.000535885, 0.00053616, 0.00053716, 0.0005383, 0.0004999", \
            "0.000544465, 0.000541395, 0.000538597, 0.000537275, 0.00048065", \
            "0.000588255, 0.000575893, 0.000563805, 0.0005519, 0.000405825", \
            "0.000740417, 0.000705547, 0.00066795, 0.000620125, -0.00063815" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000439138, 0.000439982, 0.000440597, 0.000441, 0.0004751", \
            "0.000431823, 0.000432228, 0.000432852, 0.000433425, 0.000472975", \
            "0.000438783, 0.000436763, 0.000434595, 0.0004331, 0.000488825", \
            "0.000482043, 0.00046982, 0.00045862, 0.00044785, 0.000576925", \
            "0.000634205, 0.00059931, 0.000561738, 0.000528075, 0.00170808" \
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
            "0.000439138, 0.000439982, 0.000440597, 0.000441, 0.0004751", \
            "0.000431823, 0.000432228, 0.000432852, 0.000433425, 0.000472975", \
            "0.000438783, 0.000436763, 0.000434595, 0.0004331, 0.000488825", \
            "0.000482043, 0.00046982, 0.00045862, 0.00044785, 0.000576925", \
            "0.000634205, 0.00059931, 0.000561738, 0.000528075, 0.00170808" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000543197, 0.000544558, 0.000545633, 0.000546375, 0.00051285", \
            "0.000535885, 0.00053616, 0.00053716, 0.0005383, 0.0004999", \
            "0.000544465, 0.000541395, 0.000538597, 0.000537275, 0.00048065", \
            "0.000588255, 0.000575893, 0.000563805, 0.0005519, 0.000405825", \
            "0.000740417, 0.000705547, 0.00066795, 0.000620125, -0.00063815" \
          );
        }
      }
    }
  }
}

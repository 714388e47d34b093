/* omtile_plb, corner typ (mos_tt, 1.2 V, 25 C):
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
      capacitance : 0.0021728;
      max_transition : 0.5;
    }
    pin (Abar) {
      direction : input;
      capacitance : 0.0021728;
      max_transition : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0025478;
      max_transition : 0.5;
    }
    pin (Bbar) {
      direction : input;
      capacitance : 0.0025478;
      max_transition : 0.5;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0026768;
      max_transition : 0.5;
    }
    pin (Sbar) {
      direction : input;
      capacitance : 0.0026799;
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
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A&!B";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.016895, 0.026586, 0.046064, 0.0916, 0.208755", \
            "0.027247, 0.036702, 0.055827, 0.101062, 0.218032", \
            "0.048703, 0.062401, 0.081734, 0.125935, 0.241868", \
            "0.07998, 0.10603, 0.139803, 0.18864, 0.301956", \
            "0.126399, 0.171639, 0.234173, 0.325637, 0.459021" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013441, 0.020334, 0.034167, 0.066494, 0.149656", \
            "0.022875, 0.029899, 0.043593, 0.075785, 0.158859", \
            "0.03905, 0.051321, 0.067661, 0.099527, 0.182149", \
            "0.061503, 0.083595, 0.113158, 0.156898, 0.23928", \
            "0.090824, 0.129341, 0.182163, 0.261195, 0.381637" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.023322, 0.04248, 0.080844, 0.170366, 0.400567", \
            "0.026385, 0.043507, 0.080847, 0.170366, 0.400567", \
            "0.040098, 0.054592, 0.08669, 0.170762, 0.400566", \
            "0.068486, 0.088232, 0.117262, 0.189391, 0.402204", \
            "0.116522, 0.150972, 0.197677, 0.270002, 0.452212" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013486, 0.024234, 0.045934, 0.096583, 0.226821", \
            "0.016934, 0.025692, 0.046, 0.096582, 0.226822", \
            "0.029782, 0.037468, 0.05299, 0.09764, 0.226821", \
            "0.053454, 0.066474, 0.084309, 0.118509, 0.230361", \
            "0.096583, 0.120009, 0.151016, 0.197779, 0.285554" \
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
            "0.017237, 0.026956, 0.046468, 0.092028, 0.209197", \
            "0.027627, 0.037046, 0.056186, 0.101456, 0.218456", \
            "0.049277, 0.062859, 0.082096, 0.126289, 0.242258", \
            "0.080731, 0.10667, 0.140315, 0.189022, 0.30231", \
            "0.127258, 0.172439, 0.234869, 0.326184, 0.459412" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013828, 0.020744, 0.034596, 0.066935, 0.150105", \
            "0.023292, 0.030287, 0.043997, 0.076209, 0.159298", \
            "0.039562, 0.051778, 0.068057, 0.099927, 0.182571", \
            "0.062111, 0.084141, 0.113639, 0.157311, 0.239679", \
            "0.09152, 0.12998, 0.182736, 0.261693, 0.382051" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0233, 0.042485, 0.080847, 0.170367, 0.400567", \
            "0.026317, 0.043442, 0.080845, 0.170365, 0.400567", \
            "0.040154, 0.054537, 0.086608, 0.170737, 0.400567", \
            "0.068552, 0.088281, 0.117241, 0.189305, 0.402173", \
            "0.116618, 0.151049, 0.197727, 0.27001, 0.452126" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013448, 0.024229, 0.045938, 0.096582, 0.226821", \
            "0.016779, 0.025593, 0.045977, 0.096583, 0.22682", \
            "0.029615, 0.037297, 0.052848, 0.097588, 0.226821", \
            "0.053294, 0.066298, 0.084127, 0.118351, 0.230301", \
            "0.09645, 0.119854, 0.15084, 0.197593, 0.285395" \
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
            "0.016895, 0.026586, 0.046064, 0.0916, 0.208755", \
            "0.027247, 0.036702, 0.055827, 0.101062, 0.218032", \
            "0.048703, 0.062401, 0.081734, 0.125935, 0.241868", \
            "0.07998, 0.10603, 0.139803, 0.18864, 0.301956", \
            "0.126399, 0.171639, 0.234173, 0.325637, 0.459021" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013441, 0.020334, 0.034167, 0.066494, 0.149656", \
            "0.022875, 0.029899, 0.043593, 0.075785, 0.158859", \
            "0.03905, 0.051321, 0.067661, 0.099527, 0.182149", \
            "0.061503, 0.083595, 0.113158, 0.156898, 0.23928", \
            "0.090824, 0.129341, 0.182163, 0.261195, 0.381637" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.023322, 0.04248, 0.080844, 0.170366, 0.400567", \
            "0.026385, 0.043507, 0.080847, 0.170366, 0.400567", \
            "0.040098, 0.054592, 0.08669, 0.170762, 0.400566", \
            "0.068486, 0.088232, 0.117262, 0.189391, 0.402204", \
            "0.116522, 0.150972, 0.197677, 0.270002, 0.452212" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013486, 0.024234, 0.045934, 0.096583, 0.226821", \
            "0.016934, 0.025692, 0.046, 0.096582, 0.226822", \
            "0.029782, 0.037468, 0.05299, 0.09764, 0.226821", \
            "0.053454, 0.066474, 0.084309, 0.118509, 0.230361", \
            "0.096583, 0.120009, 0.151016, 0.197779, 0.285554" \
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
            "0.017237, 0.026956, 0.046468, 0.092028, 0.209197", \
            "0.027627, 0.037046, 0.056186, 0.101456, 0.218456", \
            "0.049277, 0.062859, 0.082096, 0.126289, 0.242258", \
            "0.080731, 0.10667, 0.140315, 0.189022, 0.30231", \
            "0.127258, 0.172439, 0.234869, 0.326184, 0.459412" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013828, 0.020744, 0.034596, 0.066935, 0.150105", \
            "0.023292, 0.030287, 0.043997, 0.076209, 0.159298", \
            "0.039562, 0.051778, 0.068057, 0.099927, 0.182571", \
            "0.062111, 0.084141, 0.113639, 0.157311, 0.239679", \
            "0.09152, 0.12998, 0.182736, 0.261693, 0.382051" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0233, 0.042485, 0.080847, 0.170367, 0.400567", \
            "0.026317, 0.043442, 0.080845, 0.170365, 0.400567", \
            "0.040154, 0.054537, 0.086608, 0.170737, 0.400567", \
            "0.068552, 0.088281, 0.117241, 0.189305, 0.402173", \
            "0.116618, 0.151049, 0.197727, 0.27001, 0.452126" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013448, 0.024229, 0.045938, 0.096582, 0.226821", \
            "0.016779, 0.025593, 0.045977, 0.096583, 0.22682", \
            "0.029615, 0.037297, 0.052848, 0.097588, 0.226821", \
            "0.053294, 0.066298, 0.084127, 0.118351, 0.230301", \
            "0.09645, 0.119854, 0.15084, 0.197593, 0.285395" \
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
      internal_power () {
        related_pin : "S";
        when : "A&!B";
        rise_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00045393, 0.000454778, 0.000455397, 0.0004558, 0.0004901", \
            "0.000446753, 0.000447158, 0.000447787, 0.000448375, 0.000488125", \
            "0.000453742, 0.000451725, 0.00044956, 0.000448075, 0.0005041", \
            "0.000496843, 0.00048473, 0.000473577, 0.000462825, 0.000592525", \
            "0.000648625, 0.000614, 0.00057659, 0.0005431, 0.00172598" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000542198, 0.000543535, 0.000544595, 0.000545325, 0.000511625", \
            "0.000535003, 0.000535288, 0.00053628, 0.0005374, 0.000498775", \
            "0.000543548, 0.000540518, 0.000537753, 0.00053645, 0.0004795", \
            "0.000587175, 0.000574928, 0.000562912, 0.000551075, 0.0004044", \
            "0.00073896, 0.00070436, 0.000666925, 0.0006191, -0.00064195" \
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
            "0.000542198, 0.000543535, 0.000544595, 0.000545325, 0.000511625", \
            "0.000535003, 0.000535288, 0.00053628, 0.0005374, 0.000498775", \
            "0.000543548, 0.000540518, 0.000537753, 0.00053645, 0.0004795", \
            "0.000587175, 0.000574928, 0.000562912, 0.000551075, 0.0004044", \
            "0.00073896, 0.00070436, 0.000666925, 0.0006191, -0.00064195" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00045393, 0.000454778, 0.000455397, 0.0004558, 0.0004901", \
            "0.000446753, 0.000447158, 0.000447787, 0.000448375, 0.000488125", \
            "0.000453742, 0.000451725, 0.00044956, 0.000448075, 0.0005041", \
            "0.000496843, 0.00048473, 0.000473577, 0.000462825, 0.000592525", \
            "0.000648625, 0.000614, 0.00057659, 0.0005431, 0.00172598" \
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
            "0.00045393, 0.000454778, 0.000455397, 0.0004558, 0.0004901", \
            "0.000446753, 0.000447158, 0.000447787, 0.000448375, 0.000488125", \
            "0.000453742, 0.000451725, 0.00044956, 0.000448075, 0.0005041", \
            "0.000496843, 0.00048473, 0.000473577, 0.000462825, 0.000592525", \
            "0.000648625, 0.000614, 0.00057659, 0.0005431, 0.00172598" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000542198, 0.000543535, 0.000544595, 0.000545325, 0.000511625", \
            "0.000535003, 0.000535288, 0.00053628, 0.0005374, 0.000498775", \
            "0.000543548, 0.000540518, 0.000537753, 0.00053645, 0.0004795", \
            "0.000587175, 0.000574928, 0.000562912, 0.000551075, 0.0004044", \
            "0.00073896, 0.00070436, 0.000666925, 0.0006191, -0.00064195" \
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
            "0.000542198, 0.000543535, 0.000544595, 0.000545325, 0.000511625", \
            "0.000535003, 0.000535288, 0.00053628, 0.0005374, 0.000498775", \
            "0.000543548, 0.000540518, 0.000537753, 0.00053645, 0.0004795", \
            "0.000587175, 0.000574928, 0.000562912, 0.000551075, 0.0004044", \
            "0.00073896, 0.00070436, 0.000666925, 0.0006191, -0.00064195" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00045393, 0.000454778, 0.000455397, 0.0004558, 0.0004901", \
            "0.000446753, 0.000447158, 0.000447787, 0.000448375, 0.000488125", \
            "0.000453742, 0.000451725, 0.00044956, 0.000448075, 0.0005041", \
            "0.000496843, 0.00048473, 0.000473577, 0.000462825, 0.000592525", \
            "0.000648625, 0.000614, 0.00057659, 0.0005431, 0.00172598" \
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
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!Abar&Bbar";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.017237, 0.026956, 0.046468, 0.092028, 0.209197", \
            "0.027627, 0.037046, 0.056186, 0.101456, 0.218456", \
            "0.049277, 0.062859, 0.082096, 0.126289, 0.242258", \
            "0.080731, 0.10667, 0.140315, 0.189022, 0.30231", \
            "0.127258, 0.172439, 0.234869, 0.326184, 0.459412" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013828, 0.020744, 0.034596, 0.066935, 0.150105", \
            "0.023292, 0.030287, 0.043997, 0.076209, 0.159298", \
            "0.039562, 0.051778, 0.068057, 0.099927, 0.182571", \
            "0.062111, 0.084141, 0.113639, 0.157311, 0.239679", \
            "0.09152, 0.12998, 0.182736, 0.261693, 0.382051" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0233, 0.042485, 0.080847, 0.170367, 0.400567", \
            "0.026317, 0.043442, 0.080845, 0.170365, 0.400567", \
            "0.040154, 0.054537, 0.086608, 0.170737, 0.400567", \
            "0.068552, 0.088281, 0.117241, 0.189305, 0.402173", \
            "0.116618, 0.151049, 0.197727, 0.27001, 0.452126" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013448, 0.024229, 0.045938, 0.096582, 0.226821", \
            "0.016779, 0.025593, 0.045977, 0.096583, 0.22682", \
            "0.029615, 0.037297, 0.052848, 0.097588, 0.226821", \
            "0.053294, 0.066298, 0.084127, 0.118351, 0.230301", \
            "0.09645, 0.119854, 0.15084, 0.197593, 0.285395" \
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
            "0.016895, 0.026586, 0.046064, 0.0916, 0.208755", \
            "0.027247, 0.036702, 0.055827, 0.101062, 0.218032", \
            "0.048703, 0.062401, 0.081734, 0.125935, 0.241868", \
            "0.07998, 0.10603, 0.139803, 0.18864, 0.301956", \
            "0.126399, 0.171639, 0.234173, 0.325637, 0.459021" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013441, 0.020334, 0.034167, 0.066494, 0.149656", \
            "0.022875, 0.029899, 0.043593, 0.075785, 0.158859", \
            "0.03905, 0.051321, 0.067661, 0.099527, 0.182149", \
            "0.061503, 0.083595, 0.113158, 0.156898, 0.23928", \
            "0.090824, 0.129341, 0.182163, 0.261195, 0.381637" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.023322, 0.04248, 0.080844, 0.170366, 0.400567", \
            "0.026385, 0.043507, 0.080847, 0.170366, 0.400567", \
            "0.040098, 0.054592, 0.08669, 0.170762, 0.400566", \
            "0.068486, 0.088232, 0.117262, 0.189391, 0.402204", \
            "0.116522, 0.150972, 0.197677, 0.270002, 0.452212" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013486, 0.024234, 0.045934, 0.096583, 0.226821", \
            "0.016934, 0.025692, 0.046, 0.096582, 0.226822", \
            "0.029782, 0.037468, 0.05299, 0.09764, 0.226821", \
            "0.053454, 0.066474, 0.084309, 0.118509, 0.230361", \
            "0.096583, 0.120009, 0.151016, 0.197779, 0.285554" \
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
            "0.017237, 0.026956, 0.046468, 0.092028, 0.209197", \
            "0.027627, 0.037046, 0.056186, 0.101456, 0.218456", \
            "0.049277, 0.062859, 0.082096, 0.126289, 0.242258", \
            "0.080731, 0.10667, 0.140315, 0.189022, 0.30231", \
            "0.127258, 0.172439, 0.234869, 0.326184, 0.459412" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013828, 0.020744, 0.034596, 0.066935, 0.150105", \
            "0.023292, 0.030287, 0.043997, 0.076209, 0.159298", \
            "0.039562, 0.051778, 0.068057, 0.099927, 0.182571", \
            "0.062111, 0.084141, 0.113639, 0.157311, 0.239679", \
            "0.09152, 0.12998, 0.182736, 0.261693, 0.382051" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0233, 0.042485, 0.080847, 0.170367, 0.400567", \
            "0.026317, 0.043442, 0.080845, 0.170365, 0.400567", \
            "0.040154, 0.054537, 0.086608, 0.170737, 0.400567", \
            "0.068552, 0.088281, 0.117241, 0.189305, 0.402173", \
            "0.116618, 0.151049, 0.197727, 0.27001, 0.452126" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013448, 0.024229, 0.045938, 0.096582, 0.226821", \
            "0.016779, 0.025593, 0.045977, 0.096583, 0.22682", \
            "0.029615, 0.037297, 0.052848, 0.097588, 0.226821", \
            "0.053294, 0.066298, 0.084127, 0.118351, 0.230301", \
            "0.09645, 0.119854, 0.15084, 0.197593, 0.285395" \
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
            "0.016895, 0.026586, 0.046064, 0.0916, 0.208755", \
            "0.027247, 0.036702, 0.055827, 0.101062, 0.218032", \
            "0.048703, 0.062401, 0.081734, 0.125935, 0.241868", \
            "0.07998, 0.10603, 0.139803, 0.18864, 0.301956", \
            "0.126399, 0.171639, 0.234173, 0.325637, 0.459021" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013441, 0.020334, 0.034167, 0.066494, 0.149656", \
            "0.022875, 0.029899, 0.043593, 0.075785, 0.158859", \
            "0.03905, 0.051321, 0.067661, 0.099527, 0.182149", \
            "0.061503, 0.083595, 0.113158, 0.156898, 0.23928", \
            "0.090824, 0.129341, 0.182163, 0.261195, 0.381637" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.023322, 0.04248, 0.080844, 0.170366, 0.400567", \
            "0.026385, 0.043507, 0.080847, 0.170366, 0.400567", \
            "0.040098, 0.054592, 0.08669, 0.170762, 0.400566", \
            "0.068486, 0.088232, 0.117262, 0.189391, 0.402204", \
            "0.116522, 0.150972, 0.197677, 0.270002, 0.452212" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.013486, 0.024234, 0.045934, 0.096583, 0.226821", \
            "0.016934, 0.025692, 0.046, 0.096582, 0.226822", \
            "0.029782, 0.037468, 0.05299, 0.09764, 0.226821", \
            "0.053454, 0.066474, 0.084309, 0.118509, 0.230361", \
            "0.096583, 0.120009, 0.151016, 0.197779, 0.285554" \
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
      internal_power () {
        related_pin : "S";
        when : "!Abar&Bbar";
        rise_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000542198, 0.000543535, 0.000544595, 0.000545325, 0.000511625", \
            "0.000535003, 0.000535288, 0.00053628, 0.0005374, 0.000498775", \
            "0.000543548, 0.000540518, 0.000537753, 0.00053645, 0.0004795", \
            "0.000587175, 0.000574928, 0.000562912, 0.000551075, 0.0004044", \
            "0.00073896, 0.00070436, 0.000666925, 0.0006191, -0.00064195" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00045393, 0.000454778, 0.000455397, 0.0004558, 0.0004901", \
            "0.000446753, 0.000447158, 0.000447787, 0.000448375, 0.000488125", \
            "0.000453742, 0.000451725, 0.00044956, 0.000448075, 0.0005041", \
            "0.000496843, 0.00048473, 0.000473577, 0.000462825, 0.000592525", \
            "0.000648625, 0.000614, 0.00057659, 0.0005431, 0.00172598" \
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
            "0.00045393, 0.000454778, 0.000455397, 0.0004558, 0.0004901", \
            "0.000446753, 0.000447158, 0.000447787, 0.000448375, 0.000488125", \
            "0.000453742, 0.000451725, 0.00044956, 0.000448075, 0.0005041", \
            "0.000496843, 0.00048473, 0.000473577, 0.000462825, 0.000592525", \
            "0.000648625, 0.000614, 0.00057659, 0.0005431, 0.00172598" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000542198, 0.000543535, 0.000544595, 0.000545325, 0.000511625", \
            "0.000535003, 0.000535288, 0.00053628, 0.0005374, 0.000498775", \
            "0.000543548, 0.000540518, 0.000537753, 0.00053645, 0.0004795", \
            "0.000587175, 0.000574928, 0.000562912, 0.000551075, 0.0004044", \
            "0.00073896, 0.00070436, 0.000666925, 0.0006191, -0.00064195" \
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
            "0.000542198, 0.000543535, 0.000544595, 0.000545325, 0.000511625", \
            "0.000535003, 0.000535288, 0.00053628, 0.0005374, 0.000498775", \
            "0.000543548, 0.000540518, 0.000537753, 0.00053645, 0.0004795", \
            "0.000587175, 0.000574928, 0.000562912, 0.000551075, 0.0004044", \
            "0.00073896, 0.00070436, 0.000666925, 0.0006191, -0.00064195" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00045393, 0.000454778, 0.000455397, 0.0004558, 0.0004901", \
            "0.000446753, 0.000447158, 0.000447787, 0.000448375, 0.000488125", \
            "0.000453742, 0.000451725, 0.00044956, 0.000448075, 0.0005041", \
            "0.000496843, 0.00048473, 0.000473577, 0.000462825, 0.000592525", \
            "0.000648625, 0.000614, 0.00057659, 0.0005431, 0.00172598" \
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
            "0.00045393, 0.000454778, 0.000455397, 0.0004558, 0.0004901", \
            "0.000446753, 0.000447158, 0.000447787, 0.000448375, 0.000488125", \
            "0.000453742, 0.000451725, 0.00044956, 0.000448075, 0.0005041", \
            "0.000496843, 0.00048473, 0.000473577, 0.000462825, 0.000592525", \
            "0.000648625, 0.000614, 0.00057659, 0.0005431, 0.00172598" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000542198, 0.000543535, 0.000544595, 0.000545325, 0.000511625", \
            "0.000535003, 0.000535288, 0.00053628, 0.0005374, 0.000498775", \
            "0.000543548, 0.000540518, 0.000537753, 0.00053645, 0.0004795", \
            "0.000587175, 0.000574928, 0.000562912, 0.000551075, 0.0004044", \
            "0.00073896, 0.00070436, 0.000666925, 0.0006191, -0.00064195" \
          );
        }
      }
    }
  }
}

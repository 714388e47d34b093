/* omtile_drvd, corner typ (mos_tt, 1.2 V, 25 C):
   Liberty view written by omtile.signoff.views from the characterisation results.
   characterisation run: command python -m omtile.flow char --cell omtile_drvd --build build/f, commit 8970e10, date 2026-12-17 15:01 UTC, where local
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
  cell (omtile_drvd) {
    area : 37.0944;
    cell_leakage_power : 0.408506;
    pin (X) {
      direction : input;
      capacitance : 0.0038919;
      max_transition : 0.5;
    }
    pin (EV) {
      direction : input;
      capacitance : 0.007811;
      max_transition : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "X&EV";
      max_transition : 0.5;
      max_capacitance : 0.03;
      timing () {
        related_pin : "X";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "EV";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.205816, 0.216298, 0.233399, 0.264128, 0.325282", \
            "0.214161, 0.22464, 0.241738, 0.272464, 0.333616", \
            "0.230908, 0.241386, 0.258483, 0.289206, 0.350354", \
            "0.266352, 0.276831, 0.293927, 0.324645, 0.38576", \
            "0.347725, 0.358482, 0.376129, 0.40763, 0.469252" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.123833, 0.12988, 0.139258, 0.154969, 0.182633", \
            "0.132332, 0.138378, 0.147758, 0.163473, 0.191146", \
            "0.154384, 0.160424, 0.169792, 0.18549, 0.213164", \
            "0.208465, 0.214477, 0.2238, 0.239447, 0.267125", \
            "0.326562, 0.333511, 0.34432, 0.362132, 0.392148" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.052156, 0.059082, 0.071545, 0.0975, 0.162196", \
            "0.052156, 0.059082, 0.071546, 0.0975, 0.162196", \
            "0.052152, 0.059082, 0.071544, 0.097499, 0.162195", \
            "0.052138, 0.059064, 0.071532, 0.097494, 0.162207", \
            "0.056841, 0.063599, 0.07587, 0.101137, 0.164284" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.034655, 0.037344, 0.042045, 0.051359, 0.072379", \
            "0.034659, 0.037344, 0.042048, 0.05136, 0.072378", \
            "0.034653, 0.037343, 0.042058, 0.051385, 0.072395", \
            "0.034655, 0.037391, 0.042169, 0.051544, 0.072519", \
            "0.04906, 0.051271, 0.055179, 0.06287, 0.080633" \
          );
        }
      }
      timing () {
        related_pin : "EV";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "X";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.313762, 0.32424, 0.341337, 0.372059, 0.433197", \
            "0.320554, 0.331032, 0.348127, 0.378848, 0.439985", \
            "0.337413, 0.347891, 0.364987, 0.395707, 0.456841", \
            "0.368875, 0.379353, 0.396448, 0.427168, 0.488304", \
            "0.438779, 0.449215, 0.466274, 0.49695, 0.558001" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.081064, 0.086073, 0.09385, 0.107267, 0.132462", \
            "0.089792, 0.094825, 0.102654, 0.116169, 0.141294", \
            "0.111778, 0.116796, 0.124606, 0.138132, 0.163196", \
            "0.163348, 0.168473, 0.176334, 0.18986, 0.214938", \
            "0.249804, 0.256552, 0.267093, 0.284708, 0.314063" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.052172, 0.059096, 0.071559, 0.097512, 0.162208", \
            "0.052169, 0.059098, 0.071558, 0.097512, 0.162207", \
            "0.052172, 0.059096, 0.071559, 0.097512, 0.162208", \
            "0.052169, 0.059098, 0.071558, 0.097511, 0.162206", \
            "0.052874, 0.059681, 0.071991, 0.097818, 0.162386" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0241, 0.026817, 0.031706, 0.04184, 0.061877", \
            "0.024307, 0.02705, 0.031976, 0.042003, 0.061468", \
            "0.024368, 0.027136, 0.032117, 0.042068, 0.061215", \
            "0.027373, 0.02966, 0.033985, 0.043097, 0.061602", \
            "0.046207, 0.048639, 0.053025, 0.060749, 0.07387" \
          );
        }
      }
      internal_power () {
        related_pin : "X";
        when : "EV";
        rise_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0114025, 0.0113003, 0.0112594, 0.0113267, 0.0115147", \
            "0.0113048, 0.0112026, 0.0111616, 0.0112288, 0.011417", \
            "0.0111711, 0.0110686, 0.0110274, 0.0110944, 0.0112829", \
            "0.0110435, 0.0109407, 0.0108981, 0.0109617, 0.0111446", \
            "0.011122, 0.0109928, 0.0109201, 0.0109461, 0.0110356" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0113685, 0.0112669, 0.0112274, 0.0112964, 0.0114827", \
            "0.0112675, 0.011166, 0.0111267, 0.0111959, 0.0113839", \
            "0.0111583, 0.0110563, 0.011015, 0.0110788, 0.011265", \
            "0.0110669, 0.0109586, 0.0109038, 0.0109458, 0.0111199", \
            "0.0113733, 0.0112044, 0.0110651, 0.0110116, 0.0111647" \
          );
        }
      }
      internal_power () {
        related_pin : "EV";
        when : "X";
        rise_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0197889, 0.0207442, 0.0228367, 0.0278855, 0.0409887", \
            "0.0193041, 0.0202593, 0.0223518, 0.0274006, 0.0405037", \
            "0.0185594, 0.0195147, 0.0216072, 0.0266559, 0.0397587", \
            "0.0180486, 0.0190038, 0.0210964, 0.0261451, 0.0392463", \
            "0.0184308, 0.0193762, 0.0214545, 0.0264768, 0.0390764" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0222753, 0.0212386, 0.0192116, 0.0144002, 0.0016653", \
            "0.0217012, 0.0206622, 0.0186316, 0.0138212, 0.0010926", \
            "0.021149, 0.0200979, 0.0180433, 0.0132101, 0.0004935", \
            "0.0207098, 0.0195983, 0.0174672, 0.0125619, -0.0001629", \
            "0.0215447, 0.0202718, 0.0179343, 0.0128321, 0.0004484" \
          );
        }
      }
    }
    pin (Ybar) {
      direction : output;
      function : "!X&EV";
      max_transition : 0.5;
      max_capacitance : 0.03;
      timing () {
        related_pin : "X";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "EV";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.258942, 0.269433, 0.286559, 0.317336, 0.378553", \
            "0.267024, 0.277515, 0.29464, 0.325417, 0.386633", \
            "0.288788, 0.299278, 0.316403, 0.347179, 0.408392", \
            "0.336882, 0.347372, 0.364497, 0.395271, 0.456482", \
            "0.415861, 0.426358, 0.443505, 0.474301, 0.535511" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.157898, 0.163987, 0.17343, 0.189238, 0.21703", \
            "0.166596, 0.172684, 0.182126, 0.197936, 0.225728", \
            "0.188349, 0.194434, 0.203873, 0.219681, 0.247476", \
            "0.229122, 0.235202, 0.244632, 0.260427, 0.28822", \
            "0.29188, 0.297986, 0.307452, 0.323299, 0.351173" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.052297, 0.059231, 0.071707, 0.097672, 0.16234", \
            "0.052297, 0.059229, 0.071708, 0.097673, 0.162341", \
            "0.052296, 0.059232, 0.071707, 0.097672, 0.162341", \
            "0.052294, 0.059231, 0.071707, 0.097671, 0.162341", \
            "0.052412, 0.059349, 0.071823, 0.09777, 0.162395" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.034886, 0.037592, 0.042314, 0.051636, 0.072625", \
            "0.034887, 0.037592, 0.042313, 0.051635, 0.072626", \
            "0.034883, 0.037593, 0.042316, 0.051635, 0.072624", \
            "0.034886, 0.037595, 0.042325, 0.051652, 0.072636", \
            "0.035213, 0.037922, 0.042658, 0.051981, 0.072908" \
          );
        }
      }
      timing () {
        related_pin : "EV";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!X";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.314415, 0.324905, 0.342028, 0.372803, 0.43401", \
            "0.321221, 0.331711, 0.348834, 0.379607, 0.440812", \
            "0.338163, 0.348651, 0.365775, 0.396547, 0.45775", \
            "0.369917, 0.380406, 0.397529, 0.428302, 0.489505", \
            "0.43991, 0.450353, 0.467435, 0.498159, 0.559276" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.080972, 0.085985, 0.093769, 0.107195, 0.132438", \
            "0.089674, 0.094709, 0.102541, 0.116063, 0.14125", \
            "0.111641, 0.116659, 0.124469, 0.137998, 0.163136", \
            "0.163227, 0.168346, 0.176197, 0.18971, 0.214863", \
            "0.249631, 0.256372, 0.266894, 0.28447, 0.31397" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.052311, 0.059244, 0.071721, 0.097683, 0.16235", \
            "0.052313, 0.059245, 0.07172, 0.097683, 0.16235", \
            "0.052311, 0.059243, 0.071722, 0.097683, 0.16235", \
            "0.05231, 0.059245, 0.07172, 0.097682, 0.16235", \
            "0.052932, 0.059747, 0.072097, 0.097957, 0.162515" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.024163, 0.026873, 0.03176, 0.041913, 0.062052", \
            "0.024362, 0.027101, 0.032024, 0.042082, 0.061659", \
            "0.024404, 0.027173, 0.032147, 0.042152, 0.061425", \
            "0.027382, 0.029659, 0.033976, 0.04315, 0.061818", \
            "0.046133, 0.048555, 0.052929, 0.06084, 0.07429" \
          );
        }
      }
      internal_power () {
        related_pin : "X";
        when : "EV";
        rise_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0113685, 0.0112669, 0.0112274, 0.0112964, 0.0114827", \
            "0.0112675, 0.011166, 0.0111267, 0.0111959, 0.0113839", \
            "0.0111583, 0.0110563, 0.011015, 0.0110788, 0.011265", \
            "0.0110669, 0.0109586, 0.0109038, 0.0109458, 0.0111199", \
            "0.0113733, 0.0112044, 0.0110651, 0.0110116, 0.0111647" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0114025, 0.0113003, 0.0112594, 0.0113267, 0.0115147", \
            "0.0113048, 0.0112026, 0.0111616, 0.0112288, 0.011417", \
            "0.0111711, 0.0110686, 0.0110274, 0.0110944, 0.0112829", \
            "0.0110435, 0.0109407, 0.0108981, 0.0109617, 0.0111446", \
            "0.011122, 0.0109928, 0.0109201, 0.0109461, 0.0110356" \
          );
        }
      }
      internal_power () {
        related_pin : "EV";
        when : "!X";
        rise_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0201138, 0.0210679, 0.0231592, 0.0282067, 0.0413088", \
            "0.0196288, 0.0205829, 0.0226742, 0.0277217, 0.0408236", \
            "0.018881, 0.0198351, 0.0219264, 0.0269738, 0.0400754", \
            "0.0183697, 0.0193239, 0.0214152, 0.0264626, 0.0395625", \
            "0.0187502, 0.0196952, 0.0217727, 0.0267942, 0.0393821" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0219566, 0.02092, 0.0188936, 0.0140831, 0.0013479", \
            "0.0213752, 0.0203361, 0.0183059, 0.013496, 0.0007675", \
            "0.0208196, 0.0197685, 0.0177138, 0.0128807, 0.0001642", \
            "0.0203821, 0.0192703, 0.0171389, 0.0122334, -0.0004917", \
            "0.0212203, 0.019948, 0.0176107, 0.0125084, 0.0001359" \
          );
        }
      }
    }
  }
}

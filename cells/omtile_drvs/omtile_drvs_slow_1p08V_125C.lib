/* omtile_drvs, corner slow (mos_ss, 1.08 V, 125 C):
   Liberty view written by omtile.signoff.views from the characterisation results.
   characterisation run: command python -m omtile.flow char --cell omtile_drvs --build build/f, commit 7fbd4e0, date 2026-12-17 15:05 UTC, where local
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
  cell (omtile_drvs) {
    area : 25.8048;
    cell_leakage_power : 1.2686;
    pin (X) {
      direction : input;
      capacitance : 0.0036545;
      max_transition : 0.5;
    }
    pin (EV) {
      direction : input;
      capacitance : 0.0030209;
      max_transition : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "X|!EV";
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
            "0.145935, 0.156812, 0.174644, 0.209684, 0.29144", \
            "0.154943, 0.165819, 0.183651, 0.218689, 0.300455", \
            "0.178093, 0.188968, 0.206798, 0.241812, 0.32349", \
            "0.234804, 0.245648, 0.263402, 0.298232, 0.3796", \
            "0.365851, 0.377874, 0.396751, 0.432022, 0.512661" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.221256, 0.231579, 0.247529, 0.274265, 0.321564", \
            "0.22943, 0.239744, 0.255697, 0.282449, 0.329768", \
            "0.248146, 0.258433, 0.274355, 0.301079, 0.348389", \
            "0.29012, 0.300385, 0.316264, 0.342916, 0.390173", \
            "0.390702, 0.401354, 0.417805, 0.445053, 0.492722" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.042189, 0.050451, 0.066682, 0.106016, 0.213332", \
            "0.042187, 0.050451, 0.066683, 0.106016, 0.213332", \
            "0.042185, 0.050451, 0.066683, 0.10602, 0.213337", \
            "0.04222, 0.050499, 0.066757, 0.106101, 0.213369", \
            "0.053127, 0.060279, 0.074331, 0.110111, 0.21433" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.061818, 0.066295, 0.074196, 0.090019, 0.125847", \
            "0.061816, 0.066293, 0.074194, 0.090017, 0.125841", \
            "0.061791, 0.066266, 0.074168, 0.089994, 0.125817", \
            "0.061736, 0.066207, 0.074126, 0.089985, 0.125785", \
            "0.068604, 0.072523, 0.079522, 0.093963, 0.127929" \
          );
        }
      }
      timing () {
        related_pin : "EV";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!X";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.446708, 0.458653, 0.477652, 0.51343, 0.594781", \
            "0.450252, 0.462193, 0.481186, 0.51696, 0.598309", \
            "0.468684, 0.480624, 0.499616, 0.535388, 0.616734", \
            "0.523707, 0.535648, 0.554642, 0.590414, 0.671758", \
            "0.669827, 0.681774, 0.700773, 0.736547, 0.817882" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.252245, 0.262659, 0.278751, 0.30568, 0.353188", \
            "0.26165, 0.272055, 0.288144, 0.315079, 0.362595", \
            "0.284155, 0.294537, 0.310599, 0.337513, 0.385025", \
            "0.330777, 0.341145, 0.357184, 0.384067, 0.43156", \
            "0.405636, 0.416011, 0.432068, 0.458966, 0.506464" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.050061, 0.057982, 0.073185, 0.110251, 0.214722", \
            "0.050061, 0.057983, 0.073184, 0.110253, 0.214722", \
            "0.050062, 0.057983, 0.073186, 0.110254, 0.214722", \
            "0.050071, 0.057992, 0.073193, 0.110259, 0.214724", \
            "0.050125, 0.058041, 0.073238, 0.110286, 0.214733" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.06289, 0.067317, 0.075144, 0.09085, 0.126465", \
            "0.062887, 0.067314, 0.075142, 0.090848, 0.126462", \
            "0.062881, 0.067309, 0.075139, 0.090845, 0.126461", \
            "0.062878, 0.067305, 0.075136, 0.09085, 0.126463", \
            "0.063165, 0.067592, 0.07541, 0.09109, 0.126612" \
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
            "0.00860895, 0.00861395, 0.008666, 0.00880945, 0.0090419", \
            "0.00854775, 0.0085526, 0.0086046, 0.008748, 0.00898105", \
            "0.00845205, 0.0084567, 0.0085082, 0.0086491, 0.0088746", \
            "0.00832385, 0.00832565, 0.0083704, 0.00849535, 0.00869395", \
            "0.00822835, 0.00820895, 0.0082257, 0.0083118, 0.0080618" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00851815, 0.00851995, 0.008567, 0.0086999, 0.0089177", \
            "0.008449, 0.00845085, 0.0084982, 0.00863175, 0.0088509", \
            "0.0083561, 0.00835765, 0.0084044, 0.0085368, 0.00875645", \
            "0.00824885, 0.0082494, 0.00829285, 0.00841745, 0.0086355", \
            "0.008231, 0.00821355, 0.0082322, 0.0083282, 0.00893635" \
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
            "0.0102081, 0.0111096, 0.0129181, 0.0171195, 0.0278263", \
            "0.0100411, 0.0109425, 0.0127509, 0.0169522, 0.027659", \
            "0.0098789, 0.0107802, 0.0125886, 0.0167899, 0.0274966", \
            "0.009753, 0.0106543, 0.0124627, 0.0166639, 0.0273707", \
            "0.00965871, 0.0105607, 0.0123706, 0.0165766, 0.0273057" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0109268, 0.01001, 0.0082709, 0.0043005, -0.0060117", \
            "0.0108224, 0.0099053, 0.0081661, 0.0041961, -0.0061158", \
            "0.0106297, 0.0097119, 0.0079719, 0.0040008, -0.0063113", \
            "0.0103397, 0.0094214, 0.0076802, 0.0037064, -0.0066069", \
            "0.0100589, 0.0091378, 0.0073906, 0.0034035, -0.006938" \
          );
        }
      }
    }
    pin (Ybar) {
      direction : output;
      function : "!X|!EV";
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
            "0.252791, 0.263976, 0.282143, 0.317371, 0.398993", \
            "0.261185, 0.27237, 0.290535, 0.325763, 0.407385", \
            "0.283749, 0.294932, 0.313096, 0.34832, 0.429938", \
            "0.339921, 0.351101, 0.369258, 0.404473, 0.486072", \
            "0.459651, 0.470846, 0.488998, 0.524151, 0.605604" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.278727, 0.289175, 0.305332, 0.332354, 0.379978", \
            "0.287703, 0.298144, 0.314293, 0.341314, 0.388941", \
            "0.310209, 0.320635, 0.336764, 0.363764, 0.411381", \
            "0.36204, 0.372455, 0.388565, 0.415539, 0.463141", \
            "0.453317, 0.46367, 0.479695, 0.506587, 0.554161" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.04444, 0.052607, 0.068537, 0.107214, 0.213746", \
            "0.044441, 0.052607, 0.068537, 0.107215, 0.213746", \
            "0.044445, 0.052611, 0.068542, 0.107218, 0.213747", \
            "0.044466, 0.052633, 0.068561, 0.107229, 0.213751", \
            "0.044963, 0.053052, 0.068876, 0.107404, 0.2138" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.063032, 0.067486, 0.075367, 0.091149, 0.126791", \
            "0.063033, 0.067486, 0.075367, 0.091148, 0.126791", \
            "0.063029, 0.067484, 0.075367, 0.09115, 0.126794", \
            "0.06301, 0.06747, 0.075363, 0.091154, 0.126797", \
            "0.063, 0.067513, 0.075423, 0.091191, 0.12681" \
          );
        }
      }
      timing () {
        related_pin : "EV";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "X";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.449162, 0.461181, 0.480282, 0.516177, 0.597595", \
            "0.452762, 0.464777, 0.483874, 0.519764, 0.601179", \
            "0.471164, 0.483179, 0.502275, 0.538163, 0.619576", \
            "0.526135, 0.538151, 0.557248, 0.593137, 0.674549", \
            "0.672188, 0.68421, 0.703313, 0.739204, 0.820606" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.254768, 0.265228, 0.281393, 0.308435, 0.356099", \
            "0.264176, 0.274625, 0.290786, 0.317837, 0.365512", \
            "0.286596, 0.297018, 0.313147, 0.340172, 0.387844", \
            "0.333154, 0.34356, 0.359664, 0.386656, 0.434306", \
            "0.40793, 0.418341, 0.434469, 0.461474, 0.509127" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.050507, 0.058444, 0.07364, 0.11062, 0.214909", \
            "0.050508, 0.058445, 0.07364, 0.110621, 0.214909", \
            "0.05051, 0.058447, 0.073641, 0.110622, 0.21491", \
            "0.05052, 0.058456, 0.073649, 0.110627, 0.214911", \
            "0.050579, 0.058511, 0.073695, 0.110656, 0.214922" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.06318, 0.067629, 0.07548, 0.091205, 0.126824", \
            "0.063178, 0.067626, 0.075477, 0.091202, 0.126822", \
            "0.063174, 0.067621, 0.075473, 0.0912, 0.12682", \
            "0.063168, 0.067616, 0.075471, 0.091203, 0.126821", \
            "0.063442, 0.067889, 0.075734, 0.09144, 0.12697" \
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
            "0.00851815, 0.00851995, 0.008567, 0.0086999, 0.0089177", \
            "0.008449, 0.00845085, 0.0084982, 0.00863175, 0.0088509", \
            "0.0083561, 0.00835765, 0.0084044, 0.0085368, 0.00875645", \
            "0.00824885, 0.0082494, 0.00829285, 0.00841745, 0.0086355", \
            "0.008231, 0.00821355, 0.0082322, 0.0083282, 0.00893635" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00860895, 0.00861395, 0.008666, 0.00880945, 0.0090419", \
            "0.00854775, 0.0085526, 0.0086046, 0.008748, 0.00898105", \
            "0.00845205, 0.0084567, 0.0085082, 0.0086491, 0.0088746", \
            "0.00832385, 0.00832565, 0.0083704, 0.00849535, 0.00869395", \
            "0.00822835, 0.00820895, 0.0082257, 0.0083118, 0.0080618" \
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
            "0.01017, 0.0110706, 0.0128782, 0.0170787, 0.0277851", \
            "0.0100041, 0.0109047, 0.0127122, 0.0169126, 0.027619", \
            "0.0098422, 0.0107427, 0.0125502, 0.0167506, 0.0274569", \
            "0.009716, 0.0106165, 0.0124239, 0.0166242, 0.0273307", \
            "0.00962034, 0.0105215, 0.0123306, 0.0165361, 0.0272664" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0110829, 0.0101653, 0.008425, 0.004454, -0.0058576", \
            "0.0109791, 0.0100611, 0.0083208, 0.0043502, -0.0059609", \
            "0.0107842, 0.0098654, 0.008124, 0.0041523, -0.0061591", \
            "0.0104883, 0.009569, 0.0078264, 0.0038519, -0.0064609", \
            "0.0102003, 0.0092784, 0.0075302, 0.0035421, -0.0068004" \
          );
        }
      }
    }
  }
}

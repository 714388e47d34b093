/* omtile_drvs, corner slow (mos_ss, 1.08 V, 125 C):
   Liberty view written by omtile.signoff.views from the characterisation results.
   characterisation run: command python -m omtile.flow gds lvs pex char --cell omtile_drvs --build build/regen-omtile_drvs, commit 602f096+changes, date 2026-12-17 15:34 UTC, where local
   Units: time ns, capacitance pF, internal energy pJ, leakage nW.
   A restoring CMOS cell: each output is driven from VDD or VSS by the cell's own devices; its
   energy comes from VDD.
   Every table is driven from an ideal voltage ramp (zero source impedance) at the index_1 slew
   (20-80 %), with the index_2 load on the arc's output and the same load on the other output
   rail.
   Input capacitance: the charge the pin's source delivers on a 0 -> VDD ramp, over VDD, with the
   other inputs at the levels of the cell table's pin_cap_hold (chosen so that an output depends
   on the pin) and both outputs unloaded. It holds the gate and Miller charge of the devices the
   pin drives; the outputs are driven by the cell's own devices, so no output load is seen
   through the pin.
   Each arc of the cell table is measured with its related pin rising then falling (each edge
   given bench char_phase_ns to settle), the other inputs held at the arc's levels; an edge that
   switches both outputs (X -> Y and X -> Ybar) gives one arc per output, each with its own
   timing_sense; an input whose arcs need different held levels (EV -> Y with X at 0, EV -> Ybar
   with X at 1) has one timing group per held state, named by its when.
   Internal energy of one edge: the energy from the supply of the cell over the half cycle, minus
   C_load*VDD^2 for each output that rises in it (the charge of its load, drawn from VDD; a
   falling output discharges its load into VSS), split equally among the timing arcs that the
   same edge exercises. The energy an input's source delivers to the pin is not included: a timer
   books it as the switching energy of the input net (0.5*C_pin*VDD^2 per edge), and that of each
   output net (0.5*C_load*VDD^2 per edge), on top of these tables.
   cell_leakage_power: the mean static power of all sources of the cell over every combination of
   input levels (pre-discharge and evaluation states alike), each held constant.
   max_capacitance of an output: the largest load, not past the last index_2 entry, at which
   every transition table of every arc ending on that output stays at or below max_transition in
   its first index_1 row (the sharpest input; larger input slews add to it and are bounded by
   max_transition on the output net), linear along index_2 between the two table entries that
   bracket max_transition. */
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
    cell_leakage_power : 1.18843;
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
            "0.0071565, 0.0071615, 0.0072136, 0.00735715, 0.0075898", \
            "0.00711825, 0.0071231, 0.00717505, 0.0073184, 0.0075515", \
            "0.0070521, 0.0070567, 0.0071082, 0.0072491, 0.0074746", \
            "0.00697405, 0.00697585, 0.00702055, 0.00714545, 0.0073441", \
            "0.00694625, 0.00692765, 0.00694535, 0.0070324, 0.00678375" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0093134, 0.00931545, 0.0093628, 0.00949605, 0.00971405", \
            "0.00927015, 0.00927205, 0.0093194, 0.00945305, 0.0096723", \
            "0.00920805, 0.00920955, 0.0092563, 0.00938865, 0.00960825", \
            "0.0091389, 0.00913945, 0.00918285, 0.00930735, 0.0095253", \
            "0.0091754, 0.00915855, 0.0091778, 0.0092744, 0.0098822" \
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
            "0.0110964, 0.0111231, 0.0111821, 0.0113011, 0.0115103", \
            "0.010977, 0.0110035, 0.0110624, 0.0111813, 0.0113905", \
            "0.0108588, 0.0108854, 0.0109442, 0.0110631, 0.0112722", \
            "0.0107748, 0.0108013, 0.0108601, 0.0109789, 0.0111881", \
            "0.010741, 0.0107682, 0.0108285, 0.0109521, 0.0111836" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00885696, 0.00881494, 0.00882544, 0.00893751, 0.00912297", \
            "0.00882254, 0.00878022, 0.00879063, 0.00890296, 0.00908874", \
            "0.00872284, 0.00867982, 0.00868934, 0.0088007, 0.00898621", \
            "0.00857402, 0.00853055, 0.00853893, 0.00864758, 0.00883186", \
            "0.00841424, 0.00836787, 0.00837026, 0.00846545, 0.00862159" \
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
            "0.0093134, 0.00931545, 0.0093628, 0.00949605, 0.00971405", \
            "0.00927015, 0.00927205, 0.0093194, 0.00945305, 0.0096723", \
            "0.00920805, 0.00920955, 0.0092563, 0.00938865, 0.00960825", \
            "0.0091389, 0.00913945, 0.00918285, 0.00930735, 0.0095253", \
            "0.0091754, 0.00915855, 0.0091778, 0.0092744, 0.0098822" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0071565, 0.0071615, 0.0072136, 0.00735715, 0.0075898", \
            "0.00711825, 0.0071231, 0.00717505, 0.0073184, 0.0075515", \
            "0.0070521, 0.0070567, 0.0071082, 0.0072491, 0.0074746", \
            "0.00697405, 0.00697585, 0.00702055, 0.00714545, 0.0073441", \
            "0.00694625, 0.00692765, 0.00694535, 0.0070324, 0.00678375" \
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
            "0.0112396, 0.0112654, 0.0113234, 0.0114415, 0.0116504", \
            "0.011121, 0.0111467, 0.0112046, 0.0113227, 0.0115315", \
            "0.0110019, 0.0110276, 0.0110855, 0.0112035, 0.0114122", \
            "0.0109156, 0.0109413, 0.0109992, 0.0111171, 0.0113259", \
            "0.0108762, 0.0109026, 0.010962, 0.0110851, 0.0113177" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00879088, 0.00874809, 0.00875743, 0.0088689, 0.00905498", \
            "0.0087572, 0.00871402, 0.00872325, 0.00883507, 0.00902158", \
            "0.00865446, 0.00861047, 0.00861865, 0.00872935, 0.00891554", \
            "0.00850019, 0.00845571, 0.00846273, 0.00857063, 0.00875551", \
            "0.00833506, 0.00828788, 0.00828911, 0.00838339, 0.00853847" \
          );
        }
      }
    }
  }
}

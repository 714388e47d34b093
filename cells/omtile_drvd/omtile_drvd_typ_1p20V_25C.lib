/* omtile_drvd, corner typ (mos_tt, 1.2 V, 25 C):
   Liberty view written by omtile.signoff.views from the characterisation results.
   characterisation run: command python -m omtile.flow gds lvs pex char --cell omtile_drvd --build build/regen-omtile_drvd, commit 602f096+changes, date 2026-12-17 15:35 UTC, where local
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
    cell_leakage_power : 0.411018;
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
            "0.0095776, 0.00947545, 0.00943455, 0.00950185, 0.00969", \
            "0.00952935, 0.0094271, 0.0093861, 0.0094533, 0.00964145", \
            "0.0094521, 0.0093497, 0.00930845, 0.00937545, 0.0095639", \
            "0.00938865, 0.00928585, 0.0092433, 0.00930685, 0.00948975", \
            "0.0095253, 0.0093969, 0.0093254, 0.0093527, 0.00944435" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0124039, 0.0123024, 0.0122632, 0.0123323, 0.0125187", \
            "0.0123361, 0.0122345, 0.0121951, 0.0122643, 0.0124522", \
            "0.0122644, 0.0121624, 0.012121, 0.0121847, 0.0123708", \
            "0.0122293, 0.0121209, 0.0120662, 0.012108, 0.0122819", \
            "0.0126031, 0.0124347, 0.0122962, 0.0122438, 0.0123975" \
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
            "0.0124233, 0.0122985, 0.012231, 0.0122398, 0.0123832", \
            "0.0121855, 0.0120607, 0.0119932, 0.012002, 0.0121451", \
            "0.0117539, 0.0116292, 0.0115617, 0.0115704, 0.0117132", \
            "0.0115348, 0.0114101, 0.0113426, 0.0113513, 0.0114926", \
            "0.011994, 0.0118597, 0.0117783, 0.0117614, 0.0114093" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0272697, 0.0273133, 0.0274467, 0.0276759, 0.0279015", \
            "0.0269187, 0.0269594, 0.0270886, 0.0273179, 0.0275493", \
            "0.026586, 0.0266148, 0.0267198, 0.0269263, 0.0271693", \
            "0.0264081, 0.0263776, 0.0264075, 0.026543, 0.0267787", \
            "0.0274312, 0.0272394, 0.0270633, 0.0270028, 0.0275733" \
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
            "0.0124039, 0.0123024, 0.0122632, 0.0123323, 0.0125187", \
            "0.0123361, 0.0122345, 0.0121951, 0.0122643, 0.0124522", \
            "0.0122644, 0.0121624, 0.012121, 0.0121847, 0.0123708", \
            "0.0122293, 0.0121209, 0.0120662, 0.012108, 0.0122819", \
            "0.0126031, 0.0124347, 0.0122962, 0.0122438, 0.0123975" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0095776, 0.00947545, 0.00943455, 0.00950185, 0.00969", \
            "0.00952935, 0.0094271, 0.0093861, 0.0094533, 0.00964145", \
            "0.0094521, 0.0093497, 0.00930845, 0.00937545, 0.0095639", \
            "0.00938865, 0.00928585, 0.0092433, 0.00930685, 0.00948975", \
            "0.0095253, 0.0093969, 0.0093254, 0.0093527, 0.00944435" \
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
            "0.0129851, 0.0128592, 0.0127905, 0.0127981, 0.0129403", \
            "0.0127458, 0.0126199, 0.0125512, 0.0125586, 0.0127006", \
            "0.0123122, 0.0121863, 0.0121176, 0.012125, 0.0122667", \
            "0.0120922, 0.0119664, 0.0118977, 0.0119051, 0.0120451", \
            "0.0125491, 0.0124142, 0.0123321, 0.0123141, 0.011947" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0267127, 0.0267563, 0.0268904, 0.0271204, 0.0273459", \
            "0.0263557, 0.0263963, 0.0265258, 0.0267557, 0.0269871", \
            "0.0260216, 0.0260503, 0.0261553, 0.0263618, 0.0266049", \
            "0.0258456, 0.0258149, 0.0258446, 0.02598, 0.0262152", \
            "0.0268717, 0.0266805, 0.0265047, 0.0264442, 0.0270292" \
          );
        }
      }
    }
  }
}

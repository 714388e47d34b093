/* omtile_drvs, corner typ (mos_tt, 1.2 V, 25 C):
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
  cell (omtile_drvs) {
    area : 25.8048;
    cell_leakage_power : 0.258684;
    pin (X) {
      direction : input;
      capacitance : 0.0038017;
      max_transition : 0.5;
    }
    pin (EV) {
      direction : input;
      capacitance : 0.0031448;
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
            "0.089931, 0.096776, 0.108051, 0.130293, 0.182293", \
            "0.098647, 0.105492, 0.116766, 0.139003, 0.190988", \
            "0.120957, 0.127801, 0.139064, 0.161245, 0.213087", \
            "0.174388, 0.18122, 0.192401, 0.214374, 0.265901", \
            "0.270136, 0.278931, 0.292629, 0.316809, 0.368589" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.141864, 0.148231, 0.158225, 0.175131, 0.204933", \
            "0.149162, 0.15551, 0.165491, 0.182396, 0.212206", \
            "0.16532, 0.17165, 0.181606, 0.198472, 0.228255", \
            "0.20358, 0.209871, 0.219772, 0.236578, 0.266336", \
            "0.280521, 0.287504, 0.298579, 0.317281, 0.349541" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.026158, 0.031516, 0.04199, 0.067312, 0.136362", \
            "0.026155, 0.031518, 0.041988, 0.067311, 0.136363", \
            "0.026157, 0.031518, 0.041993, 0.067328, 0.136373", \
            "0.027887, 0.032881, 0.042895, 0.06777, 0.136483", \
            "0.042188, 0.04725, 0.056192, 0.077275, 0.140469" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.039168, 0.041966, 0.047004, 0.057032, 0.079315", \
            "0.039161, 0.041958, 0.046997, 0.057026, 0.079307", \
            "0.039118, 0.041919, 0.046959, 0.057004, 0.079281", \
            "0.03927, 0.042088, 0.047145, 0.057179, 0.079368", \
            "0.051075, 0.053524, 0.058089, 0.067285, 0.087859" \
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
            "0.273801, 0.281309, 0.293313, 0.316003, 0.367718", \
            "0.278498, 0.286004, 0.298004, 0.32069, 0.372402", \
            "0.298537, 0.306044, 0.318045, 0.34073, 0.392442", \
            "0.353372, 0.36088, 0.372883, 0.395569, 0.447278", \
            "0.490968, 0.498521, 0.510571, 0.533274, 0.584927" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.160513, 0.166924, 0.176994, 0.194012, 0.223938", \
            "0.169186, 0.175583, 0.185641, 0.202656, 0.232586", \
            "0.18911, 0.195491, 0.205529, 0.222523, 0.252444", \
            "0.221475, 0.227846, 0.237868, 0.254837, 0.284742", \
            "0.264629, 0.271011, 0.281046, 0.298033, 0.327973" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.03115, 0.036336, 0.046182, 0.070062, 0.137309", \
            "0.031149, 0.036333, 0.046186, 0.070062, 0.13731", \
            "0.031155, 0.03634, 0.046185, 0.070063, 0.13731", \
            "0.03117, 0.036355, 0.046197, 0.070073, 0.137313", \
            "0.031618, 0.036778, 0.046557, 0.070301, 0.137393" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.039809, 0.042577, 0.047572, 0.057532, 0.07969", \
            "0.039804, 0.042576, 0.047569, 0.057532, 0.079689", \
            "0.039804, 0.042573, 0.047568, 0.057532, 0.079688", \
            "0.039804, 0.042579, 0.047578, 0.057548, 0.079701", \
            "0.04003, 0.04281, 0.047813, 0.05779, 0.079907" \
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
            "0.00915545, 0.00912395, 0.00914755, 0.00930175, 0.00959605", \
            "0.00908775, 0.0090559, 0.0090791, 0.0092321, 0.00952385", \
            "0.0089873, 0.00895485, 0.00897585, 0.009119, 0.00938865", \
            "0.00894685, 0.0088978, 0.00889355, 0.00899905, 0.00922805", \
            "0.00919495, 0.00910385, 0.0090529, 0.00909855, 0.0092599" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0119039, 0.0118679, 0.0118848, 0.0120247, 0.0122979", \
            "0.0118273, 0.0117907, 0.0118072, 0.0119469, 0.0122212", \
            "0.0117371, 0.0117002, 0.0117149, 0.0118499, 0.0121212", \
            "0.0116884, 0.011644, 0.0116447, 0.0117566, 0.0120112", \
            "0.0119904, 0.0118942, 0.0118192, 0.0118386, 0.0120254" \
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
            "0.0140147, 0.0140336, 0.0140917, 0.0142281, 0.0144922", \
            "0.0138334, 0.0138522, 0.0139101, 0.0140464, 0.0143103", \
            "0.0136943, 0.013713, 0.013771, 0.0139072, 0.0141709", \
            "0.0136037, 0.0136223, 0.0136799, 0.0138157, 0.0140786", \
            "0.0136266, 0.0136405, 0.0136915, 0.0138161, 0.014061" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0114385, 0.0113195, 0.0112574, 0.0113471, 0.0115674", \
            "0.0113561, 0.0112361, 0.0111732, 0.0112626, 0.011483", \
            "0.0111832, 0.0110624, 0.010998, 0.0110853, 0.0113051", \
            "0.0110032, 0.0108811, 0.0108139, 0.0108949, 0.0111118", \
            "0.0109645, 0.0108393, 0.0107646, 0.0108308, 0.0110378" \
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
            "0.155926, 0.16296, 0.174438, 0.196788, 0.248685", \
            "0.164059, 0.171092, 0.182569, 0.204917, 0.256813", \
            "0.186026, 0.193058, 0.204533, 0.226877, 0.278767", \
            "0.236144, 0.243172, 0.254639, 0.276961, 0.328802", \
            "0.322708, 0.329852, 0.341429, 0.363783, 0.415498" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.176173, 0.182599, 0.192701, 0.209766, 0.239755", \
            "0.18466, 0.191075, 0.201166, 0.218224, 0.248211", \
            "0.205821, 0.212226, 0.2223, 0.23934, 0.269317", \
            "0.244726, 0.25112, 0.26117, 0.278175, 0.308137", \
            "0.303917, 0.310261, 0.320262, 0.337232, 0.367196" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.027576, 0.032875, 0.043167, 0.068076, 0.136632", \
            "0.027576, 0.03288, 0.043166, 0.068077, 0.136632", \
            "0.027584, 0.03289, 0.043177, 0.068085, 0.136634", \
            "0.027638, 0.032941, 0.043219, 0.068112, 0.136644", \
            "0.028783, 0.034012, 0.044117, 0.068681, 0.136852" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.039889, 0.042668, 0.04769, 0.057697, 0.079876", \
            "0.039889, 0.042668, 0.047691, 0.057698, 0.079878", \
            "0.039884, 0.042664, 0.047689, 0.057698, 0.079878", \
            "0.039815, 0.042624, 0.047679, 0.057703, 0.079879", \
            "0.040031, 0.042798, 0.047796, 0.057785, 0.079956" \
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
            "0.275255, 0.282804, 0.294866, 0.317624, 0.36938", \
            "0.279965, 0.287512, 0.299572, 0.322327, 0.374079", \
            "0.299972, 0.307519, 0.319579, 0.342334, 0.394086", \
            "0.354775, 0.362325, 0.374387, 0.397142, 0.448891", \
            "0.492377, 0.499972, 0.512081, 0.534854, 0.586548" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.161994, 0.168428, 0.178537, 0.195617, 0.225632", \
            "0.17065, 0.177067, 0.187161, 0.204237, 0.234258", \
            "0.190516, 0.196915, 0.206986, 0.224039, 0.254049", \
            "0.222831, 0.22922, 0.239274, 0.256301, 0.286293", \
            "0.266021, 0.272421, 0.282487, 0.299527, 0.329544" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0314, 0.036603, 0.046451, 0.070282, 0.137424", \
            "0.031403, 0.036602, 0.046451, 0.070281, 0.137423", \
            "0.031405, 0.036607, 0.046454, 0.070284, 0.137425", \
            "0.031422, 0.036621, 0.046467, 0.070292, 0.137428", \
            "0.031872, 0.03704, 0.046827, 0.070522, 0.137509" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.039966, 0.04275, 0.047755, 0.057731, 0.079894", \
            "0.039969, 0.042747, 0.047755, 0.057729, 0.079895", \
            "0.039963, 0.042746, 0.047753, 0.057731, 0.079895", \
            "0.039968, 0.04275, 0.047761, 0.057746, 0.079904", \
            "0.040184, 0.042965, 0.047983, 0.057965, 0.080082" \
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
            "0.0119039, 0.0118679, 0.0118848, 0.0120247, 0.0122979", \
            "0.0118273, 0.0117907, 0.0118072, 0.0119469, 0.0122212", \
            "0.0117371, 0.0117002, 0.0117149, 0.0118499, 0.0121212", \
            "0.0116884, 0.011644, 0.0116447, 0.0117566, 0.0120112", \
            "0.0119904, 0.0118942, 0.0118192, 0.0118386, 0.0120254" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00915545, 0.00912395, 0.00914755, 0.00930175, 0.00959605", \
            "0.00908775, 0.0090559, 0.0090791, 0.0092321, 0.00952385", \
            "0.0089873, 0.00895485, 0.00897585, 0.009119, 0.00938865", \
            "0.00894685, 0.0088978, 0.00889355, 0.00899905, 0.00922805", \
            "0.00919495, 0.00910385, 0.0090529, 0.00909855, 0.0092599" \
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
            "0.0142029, 0.0142205, 0.0142772, 0.0144122, 0.0146753", \
            "0.0140221, 0.0140396, 0.0140961, 0.0142309, 0.0144939", \
            "0.0138814, 0.0138989, 0.0139554, 0.0140901, 0.0143529", \
            "0.0137871, 0.0138044, 0.0138607, 0.013995, 0.0142569", \
            "0.013799, 0.0138117, 0.0138613, 0.0139843, 0.0142281" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.011348, 0.0112282, 0.0111646, 0.0112532, 0.0114738", \
            "0.0112647, 0.0111438, 0.0110793, 0.0111675, 0.0113883", \
            "0.0110847, 0.0109628, 0.0108967, 0.0109826, 0.0112026", \
            "0.0108971, 0.010774, 0.0107051, 0.0107848, 0.0110018", \
            "0.0108533, 0.0107273, 0.0106513, 0.0107163, 0.0109234" \
          );
        }
      }
    }
  }
}

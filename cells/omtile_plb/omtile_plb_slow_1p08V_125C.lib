/* omtile_plb, corner slow (mos_ss, 1.08 V, 125 C):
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
    area : 14.5152;
    cell_leakage_power : 0.237146;
    pin (A) {
      direction : input;
      capacitance : 0.0021356;
      max_transition : 0.5;
    }
    pin (Abar) {
      direction : input;
      capacitance : 0.0021356;
      max_transition : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0024791;
      max_transition : 0.5;
    }
    pin (Bbar) {
      direction : input;
      capacitance : 0.0024791;
      max_transition : 0.5;
    }
    pin (S) {
      direction : input;
      capacitance : 0.0026655;
      max_transition : 0.5;
    }
    pin (Sbar) {
      direction : input;
      capacitance : 0.0026632;
      max_transition : 0.5;
    }
    pin (O) {
      direction : output;
      function : "(!S&Sbar&A)|(S&!Sbar&B)|(S&Sbar&A&B)";
      max_transition : 0.5;
      max_capacitance : 0.0227682;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S&Sbar";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.019469, 0.035378, 0.067969, 0.144655, 0.342314", \
            "0.025786, 0.039289, 0.069684, 0.144722, 0.341418", \
            "0.041996, 0.058152, 0.083263, 0.151136, 0.342285", \
            "0.062852, 0.090677, 0.128324, 0.188485, 0.359384", \
            "0.085192, 0.132448, 0.197454, 0.296079, 0.456481" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.016316, 0.027884, 0.051458, 0.10683, 0.249359", \
            "0.024358, 0.034608, 0.057019, 0.111527, 0.253547", \
            "0.040787, 0.055241, 0.075761, 0.126423, 0.265591", \
            "0.062693, 0.088225, 0.1223, 0.173985, 0.302119", \
            "0.088121, 0.132779, 0.192893, 0.282815, 0.423014" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.038199, 0.068411, 0.1307, 0.276075, 0.649902", \
            "0.052556, 0.076477, 0.131835, 0.276075, 0.649902", \
            "0.10078, 0.119386, 0.16313, 0.283949, 0.649902", \
            "0.223101, 0.2409, 0.274041, 0.370498, 0.673259", \
            "0.517084, 0.54097, 0.582676, 0.656579, 0.897505" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022734, 0.040876, 0.077863, 0.164169, 0.386099", \
            "0.033947, 0.044838, 0.077966, 0.164169, 0.386099", \
            "0.0809, 0.082586, 0.096831, 0.166101, 0.386099", \
            "0.195865, 0.199494, 0.201146, 0.224033, 0.392513", \
            "0.489397, 0.486504, 0.493613, 0.500248, 0.547991" \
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
            "0.019904, 0.035783, 0.068356, 0.14503, 0.342682", \
            "0.026262, 0.039728, 0.070093, 0.145108, 0.341791", \
            "0.042731, 0.058679, 0.083709, 0.151547, 0.342671", \
            "0.064056, 0.091531, 0.12892, 0.188935, 0.359795", \
            "0.086996, 0.133834, 0.198433, 0.296726, 0.456932" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.016676, 0.028246, 0.05182, 0.107192, 0.249722", \
            "0.024695, 0.03495, 0.057367, 0.111883, 0.253907", \
            "0.041312, 0.055626, 0.07609, 0.126764, 0.265943", \
            "0.063587, 0.088837, 0.122728, 0.174309, 0.302458", \
            "0.089583, 0.133826, 0.193601, 0.283279, 0.423336" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.038157, 0.068402, 0.130699, 0.276076, 0.649901", \
            "0.052657, 0.076415, 0.131794, 0.276075, 0.649902", \
            "0.101011, 0.119528, 0.163112, 0.28387, 0.649901", \
            "0.223432, 0.241137, 0.274215, 0.370512, 0.673172", \
            "0.517387, 0.541314, 0.582955, 0.656773, 0.897529" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022686, 0.040874, 0.077864, 0.164169, 0.386099", \
            "0.033525, 0.044628, 0.077949, 0.164169, 0.386099", \
            "0.080624, 0.08216, 0.096487, 0.166036, 0.386099", \
            "0.195712, 0.19927, 0.20076, 0.223622, 0.392435", \
            "0.489161, 0.486321, 0.493425, 0.499885, 0.547558" \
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
            "0.025082, 0.041535, 0.074481, 0.151386, 0.349161", \
            "0.035516, 0.051699, 0.084406, 0.161143, 0.358823", \
            "0.061654, 0.078379, 0.110422, 0.186282, 0.383329", \
            "0.106366, 0.13662, 0.174798, 0.24947, 0.443962", \
            "0.175214, 0.232373, 0.306473, 0.40988, 0.602549" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.019542, 0.031419, 0.055195, 0.110694, 0.253422", \
            "0.029511, 0.041289, 0.064956, 0.120372, 0.26305", \
            "0.051851, 0.06635, 0.089866, 0.144906, 0.28728", \
            "0.08657, 0.113342, 0.148404, 0.204967, 0.346289", \
            "0.13795, 0.187035, 0.251708, 0.345807, 0.496656" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.037548, 0.06869, 0.130991, 0.276365, 0.650192", \
            "0.03854, 0.068689, 0.130989, 0.276365, 0.650192", \
            "0.049293, 0.074771, 0.13203, 0.276364, 0.650192", \
            "0.082746, 0.105171, 0.152973, 0.281701, 0.65019", \
            "0.146851, 0.184775, 0.235756, 0.341825, 0.666446" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.02249, 0.040978, 0.077963, 0.164269, 0.3862", \
            "0.023941, 0.041086, 0.077963, 0.16427, 0.3862", \
            "0.035627, 0.048337, 0.079887, 0.16427, 0.3862", \
            "0.064746, 0.079671, 0.10304, 0.172226, 0.3862", \
            "0.120112, 0.146616, 0.181669, 0.237461, 0.409248" \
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
            "0.025713, 0.042221, 0.075209, 0.152142, 0.349933", \
            "0.036114, 0.052314, 0.085073, 0.161862, 0.359577", \
            "0.062466, 0.079025, 0.111033, 0.186938, 0.384044", \
            "0.107535, 0.137549, 0.175508, 0.250085, 0.444616", \
            "0.176757, 0.233674, 0.307508, 0.410646, 0.603169" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.020244, 0.032152, 0.055951, 0.111465, 0.254067", \
            "0.030178, 0.041978, 0.065678, 0.121123, 0.263679", \
            "0.05266, 0.067044, 0.090549, 0.145621, 0.287872", \
            "0.087587, 0.11422, 0.149152, 0.20565, 0.346789", \
            "0.139207, 0.188131, 0.252647, 0.346589, 0.496823" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.037537, 0.06868, 0.130987, 0.276362, 0.65019", \
            "0.038414, 0.068683, 0.130984, 0.276362, 0.650191", \
            "0.049127, 0.074599, 0.13195, 0.27636, 0.65019", \
            "0.082644, 0.10503, 0.152785, 0.281587, 0.650189", \
            "0.146774, 0.184664, 0.235654, 0.341639, 0.66632" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022476, 0.040972, 0.077963, 0.164269, 0.3862", \
            "0.023748, 0.041042, 0.077962, 0.164269, 0.3862", \
            "0.035265, 0.04805, 0.07975, 0.16427, 0.3862", \
            "0.064337, 0.079275, 0.102701, 0.172043, 0.3862", \
            "0.119713, 0.146191, 0.181251, 0.23709, 0.409397" \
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
            "0.025082, 0.041535, 0.074481, 0.151386, 0.349161", \
            "0.035516, 0.051699, 0.084406, 0.161143, 0.358823", \
            "0.061654, 0.078379, 0.110422, 0.186282, 0.383329", \
            "0.106366, 0.13662, 0.174798, 0.24947, 0.443962", \
            "0.175214, 0.232373, 0.306473, 0.40988, 0.602549" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.019542, 0.031419, 0.055195, 0.110694, 0.253422", \
            "0.029511, 0.041289, 0.064956, 0.120372, 0.26305", \
            "0.051851, 0.06635, 0.089866, 0.144906, 0.28728", \
            "0.08657, 0.113342, 0.148404, 0.204967, 0.346289", \
            "0.13795, 0.187035, 0.251708, 0.345807, 0.496656" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.037548, 0.06869, 0.130991, 0.276365, 0.650192", \
            "0.03854, 0.068689, 0.130989, 0.276365, 0.650192", \
            "0.049293, 0.074771, 0.13203, 0.276364, 0.650192", \
            "0.082746, 0.105171, 0.152973, 0.281701, 0.65019", \
            "0.146851, 0.184775, 0.235756, 0.341825, 0.666446" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.02249, 0.040978, 0.077963, 0.164269, 0.3862", \
            "0.023941, 0.041086, 0.077963, 0.16427, 0.3862", \
            "0.035627, 0.048337, 0.079887, 0.16427, 0.3862", \
            "0.064746, 0.079671, 0.10304, 0.172226, 0.3862", \
            "0.120112, 0.146616, 0.181669, 0.237461, 0.409248" \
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
            "0.025713, 0.042221, 0.075209, 0.152142, 0.349933", \
            "0.036114, 0.052314, 0.085073, 0.161862, 0.359577", \
            "0.062466, 0.079025, 0.111033, 0.186938, 0.384044", \
            "0.107535, 0.137549, 0.175508, 0.250085, 0.444616", \
            "0.176757, 0.233674, 0.307508, 0.410646, 0.603169" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.020244, 0.032152, 0.055951, 0.111465, 0.254067", \
            "0.030178, 0.041978, 0.065678, 0.121123, 0.263679", \
            "0.05266, 0.067044, 0.090549, 0.145621, 0.287872", \
            "0.087587, 0.11422, 0.149152, 0.20565, 0.346789", \
            "0.139207, 0.188131, 0.252647, 0.346589, 0.496823" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.037537, 0.06868, 0.130987, 0.276362, 0.65019", \
            "0.038414, 0.068683, 0.130984, 0.276362, 0.650191", \
            "0.049127, 0.074599, 0.13195, 0.27636, 0.65019", \
            "0.082644, 0.10503, 0.152785, 0.281587, 0.650189", \
            "0.146774, 0.184664, 0.235654, 0.341639, 0.66632" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022476, 0.040972, 0.077963, 0.164269, 0.3862", \
            "0.023748, 0.041042, 0.077962, 0.164269, 0.3862", \
            "0.035265, 0.04805, 0.07975, 0.16427, 0.3862", \
            "0.064337, 0.079275, 0.102701, 0.172043, 0.3862", \
            "0.119713, 0.146191, 0.181251, 0.23709, 0.409397" \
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
            "0.00086281, 0.00168401, 0.00339228, 0.0074445, 0.0165653", \
            "0.000666061, 0.0013719, 0.00294761, 0.0068719, 0.0158223", \
            "0.000475353, 0.00102057, 0.00233368, 0.00588, 0.0142077", \
            "0.000310961, 0.0006856, 0.00168405, 0.004592, 0.011068", \
            "0.000206522, 0.00040228, 0.00104163, 0.0030096, 0.0029646" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000107077, -0.000794433, -0.00256293, -0.00665672, -0.0158151", \
            "-8.0461e-05, -0.00105283, -0.00288891, -0.00703847, -0.0161547", \
            "-0.000314972, -0.00142871, -0.00344535, -0.00779999, -0.0168559", \
            "-0.000510483, -0.00185829, -0.00419712, -0.00901897, -0.0178101", \
            "-0.000616448, -0.00217024, -0.00500941, -0.0105046, -0.0157761" \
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
            "0.00095164, 0.00177684, 0.00348831, 0.0075428, 0.0166602", \
            "0.00074673, 0.00145695, 0.00303728, 0.0069659, 0.0159144", \
            "0.000549761, 0.00109878, 0.00241628, 0.005968, 0.014295", \
            "0.000379835, 0.00075824, 0.00176062, 0.0046734, 0.0111464", \
            "0.000271417, 0.00046961, 0.00111265, 0.0030833, 0.0030192" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "7.6022e-05, -0.000822245, -0.0025884, -0.00668062, -0.0158333", \
            "-0.000119442, -0.00108722, -0.0029192, -0.00706543, -0.0161744", \
            "-0.000361955, -0.00147058, -0.00348216, -0.00783166, -0.0168774", \
            "-0.000564651, -0.00190787, -0.00424111, -0.00905699, -0.0178331", \
            "-0.000674652, -0.00222603, -0.00506114, -0.010548, -0.0157884" \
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
            "0.000356857, 0.000357415, 0.00035777, 0.0003583, 0.000701725", \
            "0.00034973, 0.000350697, 0.00035145, 0.00035235, 0.000729675", \
            "0.000348533, 0.000348972, 0.000349432, 0.00035065, 0.000827225", \
            "0.000357615, 0.000355182, 0.00035325, 0.00035445, 0.00117813", \
            "0.000402555, 0.000390257, 0.00037874, 0.0004685, 0.00308873" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00044154, 0.000442402, 0.00044298, 0.000443025, 9.28e-05", \
            "0.00043398, 0.000435167, 0.00043626, 0.0004367, 5.245e-05", \
            "0.000433343, 0.000433307, 0.00043379, 0.000433975, -5.0825e-05", \
            "0.00044342, 0.000440457, 0.000437762, 0.000433025, -0.0004075", \
            "0.000488447, 0.000476155, 0.00046402, 0.0003519, -0.00234428" \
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
            "0.00044154, 0.000442402, 0.00044298, 0.000443025, 9.28e-05", \
            "0.00043398, 0.000435167, 0.00043626, 0.0004367, 5.245e-05", \
            "0.000433343, 0.000433307, 0.00043379, 0.000433975, -5.0825e-05", \
            "0.00044342, 0.000440457, 0.000437762, 0.000433025, -0.0004075", \
            "0.000488447, 0.000476155, 0.00046402, 0.0003519, -0.00234428" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000356857, 0.000357415, 0.00035777, 0.0003583, 0.000701725", \
            "0.00034973, 0.000350697, 0.00035145, 0.00035235, 0.000729675", \
            "0.000348533, 0.000348972, 0.000349432, 0.00035065, 0.000827225", \
            "0.000357615, 0.000355182, 0.00035325, 0.00035445, 0.00117813", \
            "0.000402555, 0.000390257, 0.00037874, 0.0004685, 0.00308873" \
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
            "0.000356857, 0.000357415, 0.00035777, 0.0003583, 0.000701725", \
            "0.00034973, 0.000350697, 0.00035145, 0.00035235, 0.000729675", \
            "0.000348533, 0.000348972, 0.000349432, 0.00035065, 0.000827225", \
            "0.000357615, 0.000355182, 0.00035325, 0.00035445, 0.00117813", \
            "0.000402555, 0.000390257, 0.00037874, 0.0004685, 0.00308873" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00044154, 0.000442402, 0.00044298, 0.000443025, 9.28e-05", \
            "0.00043398, 0.000435167, 0.00043626, 0.0004367, 5.245e-05", \
            "0.000433343, 0.000433307, 0.00043379, 0.000433975, -5.0825e-05", \
            "0.00044342, 0.000440457, 0.000437762, 0.000433025, -0.0004075", \
            "0.000488447, 0.000476155, 0.00046402, 0.0003519, -0.00234428" \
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
            "0.00044154, 0.000442402, 0.00044298, 0.000443025, 9.28e-05", \
            "0.00043398, 0.000435167, 0.00043626, 0.0004367, 5.245e-05", \
            "0.000433343, 0.000433307, 0.00043379, 0.000433975, -5.0825e-05", \
            "0.00044342, 0.000440457, 0.000437762, 0.000433025, -0.0004075", \
            "0.000488447, 0.000476155, 0.00046402, 0.0003519, -0.00234428" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000356857, 0.000357415, 0.00035777, 0.0003583, 0.000701725", \
            "0.00034973, 0.000350697, 0.00035145, 0.00035235, 0.000729675", \
            "0.000348533, 0.000348972, 0.000349432, 0.00035065, 0.000827225", \
            "0.000357615, 0.000355182, 0.00035325, 0.00035445, 0.00117813", \
            "0.000402555, 0.000390257, 0.00037874, 0.0004685, 0.00308873" \
          );
        }
      }
    }
    pin (Obar) {
      direction : output;
      function : "(!S&Sbar&Abar)|(S&!Sbar&Bbar)|(S&Sbar&Abar&Bbar)";
      max_transition : 0.5;
      max_capacitance : 0.0227682;
      timing () {
        related_pin : "Abar";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S&Sbar";
        cell_rise (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.019469, 0.035378, 0.067969, 0.144655, 0.342314", \
            "0.025786, 0.039289, 0.069684, 0.144722, 0.341418", \
            "0.041996, 0.058152, 0.083263, 0.151136, 0.342285", \
            "0.062852, 0.090677, 0.128324, 0.188485, 0.359384", \
            "0.085192, 0.132448, 0.197454, 0.296079, 0.456481" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.016316, 0.027884, 0.051458, 0.10683, 0.249359", \
            "0.024358, 0.034608, 0.057019, 0.111527, 0.253547", \
            "0.040787, 0.055241, 0.075761, 0.126423, 0.265591", \
            "0.062693, 0.088225, 0.1223, 0.173985, 0.302119", \
            "0.088121, 0.132779, 0.192893, 0.282815, 0.423014" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.038199, 0.068411, 0.1307, 0.276075, 0.649902", \
            "0.052556, 0.076477, 0.131835, 0.276075, 0.649902", \
            "0.10078, 0.119386, 0.16313, 0.283949, 0.649902", \
            "0.223101, 0.2409, 0.274041, 0.370498, 0.673259", \
            "0.517084, 0.54097, 0.582676, 0.656579, 0.897505" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022734, 0.040876, 0.077863, 0.164169, 0.386099", \
            "0.033947, 0.044838, 0.077966, 0.164169, 0.386099", \
            "0.0809, 0.082586, 0.096831, 0.166101, 0.386099", \
            "0.195865, 0.199494, 0.201146, 0.224033, 0.392513", \
            "0.489397, 0.486504, 0.493613, 0.500248, 0.547991" \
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
            "0.019904, 0.035783, 0.068356, 0.14503, 0.342682", \
            "0.026262, 0.039728, 0.070093, 0.145108, 0.341791", \
            "0.042731, 0.058679, 0.083709, 0.151547, 0.342671", \
            "0.064056, 0.091531, 0.12892, 0.188935, 0.359795", \
            "0.086996, 0.133834, 0.198433, 0.296726, 0.456932" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.016676, 0.028246, 0.05182, 0.107192, 0.249722", \
            "0.024695, 0.03495, 0.057367, 0.111883, 0.253907", \
            "0.041312, 0.055626, 0.07609, 0.126764, 0.265943", \
            "0.063587, 0.088837, 0.122728, 0.174309, 0.302458", \
            "0.089583, 0.133826, 0.193601, 0.283279, 0.423336" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.038157, 0.068402, 0.130699, 0.276076, 0.649901", \
            "0.052657, 0.076415, 0.131794, 0.276075, 0.649902", \
            "0.101011, 0.119528, 0.163112, 0.28387, 0.649901", \
            "0.223432, 0.241137, 0.274215, 0.370512, 0.673172", \
            "0.517387, 0.541314, 0.582955, 0.656773, 0.897529" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022686, 0.040874, 0.077864, 0.164169, 0.386099", \
            "0.033525, 0.044628, 0.077949, 0.164169, 0.386099", \
            "0.080624, 0.08216, 0.096487, 0.166036, 0.386099", \
            "0.195712, 0.19927, 0.20076, 0.223622, 0.392435", \
            "0.489161, 0.486321, 0.493425, 0.499885, 0.547558" \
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
            "0.025713, 0.042221, 0.075209, 0.152142, 0.349933", \
            "0.036114, 0.052314, 0.085073, 0.161862, 0.359577", \
            "0.062466, 0.079025, 0.111033, 0.186938, 0.384044", \
            "0.107535, 0.137549, 0.175508, 0.250085, 0.444616", \
            "0.176757, 0.233674, 0.307508, 0.410646, 0.603169" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.020244, 0.032152, 0.055951, 0.111465, 0.254067", \
            "0.030178, 0.041978, 0.065678, 0.121123, 0.263679", \
            "0.05266, 0.067044, 0.090549, 0.145621, 0.287872", \
            "0.087587, 0.11422, 0.149152, 0.20565, 0.346789", \
            "0.139207, 0.188131, 0.252647, 0.346589, 0.496823" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.037537, 0.06868, 0.130987, 0.276362, 0.65019", \
            "0.038414, 0.068683, 0.130984, 0.276362, 0.650191", \
            "0.049127, 0.074599, 0.13195, 0.27636, 0.65019", \
            "0.082644, 0.10503, 0.152785, 0.281587, 0.650189", \
            "0.146774, 0.184664, 0.235654, 0.341639, 0.66632" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022476, 0.040972, 0.077963, 0.164269, 0.3862", \
            "0.023748, 0.041042, 0.077962, 0.164269, 0.3862", \
            "0.035265, 0.04805, 0.07975, 0.16427, 0.3862", \
            "0.064337, 0.079275, 0.102701, 0.172043, 0.3862", \
            "0.119713, 0.146191, 0.181251, 0.23709, 0.409397" \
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
            "0.025082, 0.041535, 0.074481, 0.151386, 0.349161", \
            "0.035516, 0.051699, 0.084406, 0.161143, 0.358823", \
            "0.061654, 0.078379, 0.110422, 0.186282, 0.383329", \
            "0.106366, 0.13662, 0.174798, 0.24947, 0.443962", \
            "0.175214, 0.232373, 0.306473, 0.40988, 0.602549" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.019542, 0.031419, 0.055195, 0.110694, 0.253422", \
            "0.029511, 0.041289, 0.064956, 0.120372, 0.26305", \
            "0.051851, 0.06635, 0.089866, 0.144906, 0.28728", \
            "0.08657, 0.113342, 0.148404, 0.204967, 0.346289", \
            "0.13795, 0.187035, 0.251708, 0.345807, 0.496656" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.037548, 0.06869, 0.130991, 0.276365, 0.650192", \
            "0.03854, 0.068689, 0.130989, 0.276365, 0.650192", \
            "0.049293, 0.074771, 0.13203, 0.276364, 0.650192", \
            "0.082746, 0.105171, 0.152973, 0.281701, 0.65019", \
            "0.146851, 0.184775, 0.235756, 0.341825, 0.666446" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.02249, 0.040978, 0.077963, 0.164269, 0.3862", \
            "0.023941, 0.041086, 0.077963, 0.16427, 0.3862", \
            "0.035627, 0.048337, 0.079887, 0.16427, 0.3862", \
            "0.064746, 0.079671, 0.10304, 0.172226, 0.3862", \
            "0.120112, 0.146616, 0.181669, 0.237461, 0.409248" \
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
            "0.025713, 0.042221, 0.075209, 0.152142, 0.349933", \
            "0.036114, 0.052314, 0.085073, 0.161862, 0.359577", \
            "0.062466, 0.079025, 0.111033, 0.186938, 0.384044", \
            "0.107535, 0.137549, 0.175508, 0.250085, 0.444616", \
            "0.176757, 0.233674, 0.307508, 0.410646, 0.603169" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.020244, 0.032152, 0.055951, 0.111465, 0.254067", \
            "0.030178, 0.041978, 0.065678, 0.121123, 0.263679", \
            "0.05266, 0.067044, 0.090549, 0.145621, 0.287872", \
            "0.087587, 0.11422, 0.149152, 0.20565, 0.346789", \
            "0.139207, 0.188131, 0.252647, 0.346589, 0.496823" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.037537, 0.06868, 0.130987, 0.276362, 0.65019", \
            "0.038414, 0.068683, 0.130984, 0.276362, 0.650191", \
            "0.049127, 0.074599, 0.13195, 0.27636, 0.65019", \
            "0.082644, 0.10503, 0.152785, 0.281587, 0.650189", \
            "0.146774, 0.184664, 0.235654, 0.341639, 0.66632" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.022476, 0.040972, 0.077963, 0.164269, 0.3862", \
            "0.023748, 0.041042, 0.077962, 0.164269, 0.3862", \
            "0.035265, 0.04805, 0.07975, 0.16427, 0.3862", \
            "0.064337, 0.079275, 0.102701, 0.172043, 0.3862", \
            "0.119713, 0.146191, 0.181251, 0.23709, 0.409397" \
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
            "0.025082, 0.041535, 0.074481, 0.151386, 0.349161", \
            "0.035516, 0.051699, 0.084406, 0.161143, 0.358823", \
            "0.061654, 0.078379, 0.110422, 0.186282, 0.383329", \
            "0.106366, 0.13662, 0.174798, 0.24947, 0.443962", \
            "0.175214, 0.232373, 0.306473, 0.40988, 0.602549" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.019542, 0.031419, 0.055195, 0.110694, 0.253422", \
            "0.029511, 0.041289, 0.064956, 0.120372, 0.26305", \
            "0.051851, 0.06635, 0.089866, 0.144906, 0.28728", \
            "0.08657, 0.113342, 0.148404, 0.204967, 0.346289", \
            "0.13795, 0.187035, 0.251708, 0.345807, 0.496656" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.037548, 0.06869, 0.130991, 0.276365, 0.650192", \
            "0.03854, 0.068689, 0.130989, 0.276365, 0.650192", \
            "0.049293, 0.074771, 0.13203, 0.276364, 0.650192", \
            "0.082746, 0.105171, 0.152973, 0.281701, 0.65019", \
            "0.146851, 0.184775, 0.235756, 0.341825, 0.666446" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.02249, 0.040978, 0.077963, 0.164269, 0.3862", \
            "0.023941, 0.041086, 0.077963, 0.16427, 0.3862", \
            "0.035627, 0.048337, 0.079887, 0.16427, 0.3862", \
            "0.064746, 0.079671, 0.10304, 0.172226, 0.3862", \
            "0.120112, 0.146616, 0.181669, 0.237461, 0.409248" \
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
            "0.00086281, 0.00168401, 0.00339228, 0.0074445, 0.0165653", \
            "0.000666061, 0.0013719, 0.00294761, 0.0068719, 0.0158223", \
            "0.000475353, 0.00102057, 0.00233368, 0.00588, 0.0142077", \
            "0.000310961, 0.0006856, 0.00168405, 0.004592, 0.011068", \
            "0.000206522, 0.00040228, 0.00104163, 0.0030096, 0.0029646" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000107077, -0.000794433, -0.00256293, -0.00665672, -0.0158151", \
            "-8.0461e-05, -0.00105283, -0.00288891, -0.00703847, -0.0161547", \
            "-0.000314972, -0.00142871, -0.00344535, -0.00779999, -0.0168559", \
            "-0.000510483, -0.00185829, -0.00419712, -0.00901897, -0.0178101", \
            "-0.000616448, -0.00217024, -0.00500941, -0.0105046, -0.0157761" \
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
            "0.00095164, 0.00177684, 0.00348831, 0.0075428, 0.0166602", \
            "0.00074673, 0.00145695, 0.00303728, 0.0069659, 0.0159144", \
            "0.000549761, 0.00109878, 0.00241628, 0.005968, 0.014295", \
            "0.000379835, 0.00075824, 0.00176062, 0.0046734, 0.0111464", \
            "0.000271417, 0.00046961, 0.00111265, 0.0030833, 0.0030192" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "7.6022e-05, -0.000822245, -0.0025884, -0.00668062, -0.0158333", \
            "-0.000119442, -0.00108722, -0.0029192, -0.00706543, -0.0161744", \
            "-0.000361955, -0.00147058, -0.00348216, -0.00783166, -0.0168774", \
            "-0.000564651, -0.00190787, -0.00424111, -0.00905699, -0.0178331", \
            "-0.000674652, -0.00222603, -0.00506114, -0.010548, -0.0157884" \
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
            "0.00044154, 0.000442402, 0.00044298, 0.000443025, 9.28e-05", \
            "0.00043398, 0.000435167, 0.00043626, 0.0004367, 5.245e-05", \
            "0.000433343, 0.000433307, 0.00043379, 0.000433975, -5.0825e-05", \
            "0.00044342, 0.000440457, 0.000437762, 0.000433025, -0.0004075", \
            "0.000488447, 0.000476155, 0.00046402, 0.0003519, -0.00234428" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000356857, 0.000357415, 0.00035777, 0.0003583, 0.000701725", \
            "0.00034973, 0.000350697, 0.00035145, 0.00035235, 0.000729675", \
            "0.000348533, 0.000348972, 0.000349432, 0.00035065, 0.000827225", \
            "0.000357615, 0.000355182, 0.00035325, 0.00035445, 0.00117813", \
            "0.000402555, 0.000390257, 0.00037874, 0.0004685, 0.00308873" \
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
            "0.000356857, 0.000357415, 0.00035777, 0.0003583, 0.000701725", \
            "0.00034973, 0.000350697, 0.00035145, 0.00035235, 0.000729675", \
            "0.000348533, 0.000348972, 0.000349432, 0.00035065, 0.000827225", \
            "0.000357615, 0.000355182, 0.00035325, 0.00035445, 0.00117813", \
            "0.000402555, 0.000390257, 0.00037874, 0.0004685, 0.00308873" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00044154, 0.000442402, 0.00044298, 0.000443025, 9.28e-05", \
            "0.00043398, 0.000435167, 0.00043626, 0.0004367, 5.245e-05", \
            "0.000433343, 0.000433307, 0.00043379, 0.000433975, -5.0825e-05", \
            "0.00044342, 0.000440457, 0.000437762, 0.000433025, -0.0004075", \
            "0.000488447, 0.000476155, 0.00046402, 0.0003519, -0.00234428" \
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
            "0.00044154, 0.000442402, 0.00044298, 0.000443025, 9.28e-05", \
            "0.00043398, 0.000435167, 0.00043626, 0.0004367, 5.245e-05", \
            "0.000433343, 0.000433307, 0.00043379, 0.000433975, -5.0825e-05", \
            "0.00044342, 0.000440457, 0.000437762, 0.000433025, -0.0004075", \
            "0.000488447, 0.000476155, 0.00046402, 0.0003519, -0.00234428" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.000356857, 0.000357415, 0.00035777, 0.0003583, 0.000701725", \
            "0.00034973, 0.000350697, 0.00035145, 0.00035235, 0.000729675", \
            "0.000348533, 0.000348972, 0.000349432, 0.00035065, 0.000827225", \
            "0.000357615, 0.000355182, 0.00035325, 0.00035445, 0.00117813", \
            "0.000402555, 0.000390257, 0.00037874, 0.0004685, 0.00308873" \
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
            "0.000356857, 0.000357415, 0.00035777, 0.0003583, 0.000701725", \
            "0.00034973, 0.000350697, 0.00035145, 0.00035235, 0.000729675", \
            "0.000348533, 0.000348972, 0.000349432, 0.00035065, 0.000827225", \
            "0.000357615, 0.000355182, 0.00035325, 0.00035445, 0.00117813", \
            "0.000402555, 0.000390257, 0.00037874, 0.0004685, 0.00308873" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00044154, 0.000442402, 0.00044298, 0.000443025, 9.28e-05", \
            "0.00043398, 0.000435167, 0.00043626, 0.0004367, 5.245e-05", \
            "0.000433343, 0.000433307, 0.00043379, 0.000433975, -5.0825e-05", \
            "0.00044342, 0.000440457, 0.000437762, 0.000433025, -0.0004075", \
            "0.000488447, 0.000476155, 0.00046402, 0.0003519, -0.00234428" \
          );
        }
      }
    }
  }
}

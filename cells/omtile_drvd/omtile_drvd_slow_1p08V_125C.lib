/* omtile_drvd, corner slow (mos_ss, 1.08 V, 125 C):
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
  cell (omtile_drvd) {
    area : 37.0944;
    cell_leakage_power : 1.73256;
    pin (X) {
      direction : input;
      capacitance : 0.0037592;
      max_transition : 0.5;
    }
    pin (EV) {
      direction : input;
      capacitance : 0.0075044;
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
            "0.341413, 0.358938, 0.386845, 0.436194, 0.533239", \
            "0.350765, 0.368286, 0.396189, 0.445535, 0.542582", \
            "0.371231, 0.38875, 0.41665, 0.465991, 0.563032", \
            "0.41285, 0.430369, 0.458269, 0.507608, 0.60464", \
            "0.510976, 0.528465, 0.55632, 0.605588, 0.702483" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.195519, 0.205312, 0.220331, 0.245374, 0.289698", \
            "0.20432, 0.214117, 0.229142, 0.254195, 0.29853", \
            "0.227342, 0.237135, 0.252153, 0.277201, 0.321546", \
            "0.283817, 0.293599, 0.308589, 0.333587, 0.377925", \
            "0.425777, 0.435513, 0.450455, 0.47545, 0.519896" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.086977, 0.097745, 0.116789, 0.156706, 0.25673", \
            "0.086977, 0.097746, 0.116789, 0.156706, 0.25673", \
            "0.086976, 0.097746, 0.116788, 0.156706, 0.25673", \
            "0.086975, 0.097742, 0.116787, 0.156704, 0.256731", \
            "0.086964, 0.097772, 0.11686, 0.156813, 0.256842" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.05533, 0.059614, 0.067057, 0.081943, 0.116045", \
            "0.05533, 0.059614, 0.067056, 0.081942, 0.11604", \
            "0.055331, 0.059615, 0.067062, 0.081951, 0.116042", \
            "0.055324, 0.05962, 0.067102, 0.082042, 0.116115", \
            "0.05895, 0.06271, 0.0695, 0.083664, 0.11705" \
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
            "0.515597, 0.533117, 0.561018, 0.610357, 0.707385", \
            "0.522812, 0.540331, 0.56823, 0.617568, 0.714594", \
            "0.541013, 0.558532, 0.586431, 0.635767, 0.73279", \
            "0.583422, 0.600941, 0.628839, 0.678175, 0.775197", \
            "0.659661, 0.677179, 0.705078, 0.754415, 0.851438" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.124941, 0.132777, 0.144913, 0.165946, 0.206213", \
            "0.134117, 0.141997, 0.154215, 0.175393, 0.21567", \
            "0.157173, 0.165078, 0.177339, 0.19862, 0.238846", \
            "0.212974, 0.220814, 0.233007, 0.25427, 0.294427", \
            "0.334048, 0.343418, 0.357695, 0.381475, 0.422983" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.086989, 0.097759, 0.1168, 0.156717, 0.256742", \
            "0.08699, 0.097759, 0.1168, 0.156717, 0.256742", \
            "0.086991, 0.097758, 0.116801, 0.156717, 0.256742", \
            "0.08699, 0.097759, 0.116799, 0.156716, 0.256742", \
            "0.086988, 0.097755, 0.116798, 0.156714, 0.25674" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.037461, 0.041695, 0.04939, 0.065726, 0.099655", \
            "0.037725, 0.041999, 0.04975, 0.066037, 0.099199", \
            "0.037967, 0.042287, 0.050106, 0.066283, 0.098687", \
            "0.038105, 0.042509, 0.050411, 0.066459, 0.098323", \
            "0.054904, 0.058465, 0.064848, 0.07732, 0.10316" \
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
            "0.0074493, 0.007407, 0.00740905, 0.00748705, 0.00764115", \
            "0.00742395, 0.00738155, 0.0073836, 0.00746155, 0.00761325", \
            "0.00737575, 0.0073333, 0.0073352, 0.00741295, 0.0075552", \
            "0.0073114, 0.0072688, 0.00727025, 0.00734645, 0.0074122", \
            "0.00721685, 0.0071669, 0.0071494, 0.00710755, 0.0033894" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0096877, 0.009646, 0.0096494, 0.00972855, 0.00989445", \
            "0.00964655, 0.00960485, 0.0096084, 0.00968815, 0.0098576", \
            "0.00959475, 0.00955295, 0.0095559, 0.0096345, 0.00981425", \
            "0.00954335, 0.0095007, 0.0095001, 0.00957065, 0.00982185", \
            "0.00962305, 0.00956955, 0.0095596, 0.0097089, 0.0137116" \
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
            "0.0099502, 0.0098869, 0.0098602, 0.0098906, 0.009922", \
            "0.009819, 0.0097558, 0.0097289, 0.0097589, 0.0097585", \
            "0.009564, 0.0095006, 0.0094735, 0.0095018, 0.0093709", \
            "0.00923617, 0.0091718, 0.0091419, 0.0091552, 0.0079699", \
            "0.00866638, 0.0085534, 0.0083026, 0.0052912, 0.0070131" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0215227, 0.0215836, 0.0217079, 0.0218936, 0.0221662", \
            "0.0213003, 0.0213608, 0.021485, 0.0216741, 0.0219815", \
            "0.0210463, 0.0211029, 0.0212185, 0.0214022, 0.021847", \
            "0.0207874, 0.0208244, 0.0209116, 0.0210821, 0.0225924", \
            "0.0213973, 0.0214109, 0.0216367, 0.0247538, 0.0233237" \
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
            "0.428439, 0.445989, 0.473948, 0.523386, 0.620544", \
            "0.436808, 0.454358, 0.482317, 0.531755, 0.628912", \
            "0.459191, 0.47674, 0.504698, 0.554135, 0.65129", \
            "0.514778, 0.532328, 0.560285, 0.60972, 0.706871", \
            "0.627623, 0.645173, 0.673129, 0.722561, 0.819702" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.253273, 0.26315, 0.278292, 0.303516, 0.348066", \
            "0.262379, 0.272256, 0.287398, 0.312623, 0.357174", \
            "0.285447, 0.295321, 0.310461, 0.335686, 0.38024", \
            "0.338651, 0.348522, 0.363656, 0.388873, 0.433429", \
            "0.434442, 0.444327, 0.459465, 0.484675, 0.529239" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.087229, 0.098013, 0.117076, 0.157003, 0.256973", \
            "0.087228, 0.098013, 0.117076, 0.157003, 0.256973", \
            "0.087228, 0.098013, 0.117076, 0.157003, 0.256973", \
            "0.087229, 0.098011, 0.117077, 0.157003, 0.256974", \
            "0.087229, 0.098012, 0.117077, 0.157004, 0.256977" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.055744, 0.060062, 0.067537, 0.082431, 0.116468", \
            "0.055746, 0.06006, 0.067536, 0.082431, 0.116468", \
            "0.055746, 0.060061, 0.067538, 0.082432, 0.116468", \
            "0.055746, 0.06006, 0.067539, 0.082437, 0.116469", \
            "0.056037, 0.060326, 0.067767, 0.082606, 0.116565" \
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
            "0.516905, 0.534454, 0.562412, 0.611847, 0.708993", \
            "0.524111, 0.541659, 0.569615, 0.619048, 0.716192", \
            "0.542379, 0.559927, 0.587883, 0.637315, 0.734456", \
            "0.584993, 0.602541, 0.630496, 0.679927, 0.777066", \
            "0.661798, 0.679346, 0.707302, 0.756734, 0.853874" \
          );
        }
        cell_fall (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.124802, 0.132644, 0.144789, 0.165836, 0.20616", \
            "0.133949, 0.141834, 0.15406, 0.17525, 0.215598", \
            "0.156972, 0.164878, 0.177143, 0.198432, 0.238747", \
            "0.212764, 0.220599, 0.232789, 0.254054, 0.294317", \
            "0.333809, 0.34317, 0.35743, 0.381188, 0.422876" \
          );
        }
        rise_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.087241, 0.098024, 0.117087, 0.157012, 0.256982", \
            "0.087241, 0.098024, 0.117086, 0.157011, 0.256982", \
            "0.087241, 0.098025, 0.117086, 0.157011, 0.256982", \
            "0.087242, 0.098024, 0.117087, 0.157013, 0.256983", \
            "0.08724, 0.09802, 0.117085, 0.157011, 0.256982" \
          );
        }
        fall_transition (omtile_delay_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.037552, 0.041778, 0.049469, 0.065818, 0.099927", \
            "0.037811, 0.04208, 0.049824, 0.066137, 0.099484", \
            "0.038039, 0.042352, 0.050167, 0.066393, 0.098998", \
            "0.03813, 0.042535, 0.050439, 0.066566, 0.098654", \
            "0.054871, 0.05842, 0.064802, 0.077456, 0.103603" \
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
            "0.0096877, 0.009646, 0.0096494, 0.00972855, 0.00989445", \
            "0.00964655, 0.00960485, 0.0096084, 0.00968815, 0.0098576", \
            "0.00959475, 0.00955295, 0.0095559, 0.0096345, 0.00981425", \
            "0.00954335, 0.0095007, 0.0095001, 0.00957065, 0.00982185", \
            "0.00962305, 0.00956955, 0.0095596, 0.0097089, 0.0137116" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0074493, 0.007407, 0.00740905, 0.00748705, 0.00764115", \
            "0.00742395, 0.00738155, 0.0073836, 0.00746155, 0.00761325", \
            "0.00737575, 0.0073333, 0.0073352, 0.00741295, 0.0075552", \
            "0.0073114, 0.0072688, 0.00727025, 0.00734645, 0.0074122", \
            "0.00721685, 0.0071669, 0.0071494, 0.00710755, 0.0033894" \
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
            "0.0104017, 0.0103377, 0.0103101, 0.0103396, 0.0103669", \
            "0.0102703, 0.0102062, 0.0101785, 0.0102075, 0.010202", \
            "0.0100136, 0.0099495, 0.0099214, 0.0099486, 0.0098088", \
            "0.0096832, 0.009618, 0.0095869, 0.0095977, 0.0083757", \
            "0.00904201, 0.0089245, 0.0086565, 0.0055479, 0.006829" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.021075, 0.0211362, 0.0212612, 0.0214478, 0.0217234", \
            "0.0208486, 0.0209091, 0.0210339, 0.0212238, 0.0215354", \
            "0.0205918, 0.0206486, 0.0207644, 0.0209486, 0.0214015", \
            "0.0203344, 0.0203715, 0.020459, 0.0206312, 0.0221776", \
            "0.0210176, 0.0210353, 0.0212775, 0.0244908, 0.0235004" \
          );
        }
      }
    }
  }
}

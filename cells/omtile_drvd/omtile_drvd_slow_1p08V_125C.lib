/* omtile_drvd, corner slow (mos_ss, 1.08 V, 125 C):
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
    cell_leakage_power : 1.87187;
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
            "0.008885, 0.00884265, 0.0088447, 0.0089226, 0.00907635", \
            "0.0088316, 0.00878925, 0.00879125, 0.0088692, 0.0090206", \
            "0.00874885, 0.00870635, 0.00870825, 0.008786, 0.0089277", \
            "0.0086423, 0.0085997, 0.0086011, 0.00867715, 0.0087408", \
            "0.0084956, 0.00844495, 0.0084256, 0.00837625, 0.0046509" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.00888155, 0.0088397, 0.0088429, 0.00892185, 0.0090878", \
            "0.0088192, 0.00877755, 0.00878105, 0.0088608, 0.0090305", \
            "0.00874535, 0.0087036, 0.0087066, 0.00878525, 0.0089656", \
            "0.00866195, 0.00861935, 0.0086188, 0.00868955, 0.008943", \
            "0.00869835, 0.0086453, 0.008637, 0.0087937, 0.0128036" \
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
            "0.0157407, 0.0165522, 0.018275, 0.0223875, 0.0329137", \
            "0.0154574, 0.016269, 0.0179917, 0.0221039, 0.0325979", \
            "0.0150195, 0.0158308, 0.0175532, 0.0216636, 0.0320248", \
            "0.0144418, 0.0152521, 0.0169713, 0.021065, 0.0303606", \
            "0.0136399, 0.014395, 0.0158789, 0.0169546, 0.0203337" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0176547, 0.0168403, 0.0152144, 0.0113172, 0.0010941", \
            "0.0172866, 0.0164723, 0.0148471, 0.0109539, 0.0007667", \
            "0.016884, 0.016066, 0.0144323, 0.0105341, 0.000487", \
            "0.0164526, 0.015615, 0.0139532, 0.0100437, 0.0010733", \
            "0.0169651, 0.0161096, 0.0145991, 0.0136267, 0.0105372" \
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
            "0.00888155, 0.0088397, 0.0088429, 0.00892185, 0.0090878", \
            "0.0088192, 0.00877755, 0.00878105, 0.0088608, 0.0090305", \
            "0.00874535, 0.0087036, 0.0087066, 0.00878525, 0.0089656", \
            "0.00866195, 0.00861935, 0.0086188, 0.00868955, 0.008943", \
            "0.00869835, 0.0086453, 0.008637, 0.0087937, 0.0128036" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.008885, 0.00884265, 0.0088447, 0.0089226, 0.00907635", \
            "0.0088316, 0.00878925, 0.00879125, 0.0088692, 0.0090206", \
            "0.00874885, 0.00870635, 0.00870825, 0.008786, 0.0089277", \
            "0.0086423, 0.0085997, 0.0086011, 0.00867715, 0.0087408", \
            "0.0084956, 0.00844495, 0.0084256, 0.00837625, 0.0046509" \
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
            "0.0160017, 0.0168125, 0.0185345, 0.0226461, 0.0331692", \
            "0.0157204, 0.0165311, 0.018253, 0.0223643, 0.0328546", \
            "0.0152806, 0.0160912, 0.0178127, 0.021922, 0.0322766", \
            "0.0147005, 0.01551, 0.0172282, 0.0213202, 0.0305858", \
            "0.0138694, 0.0146228, 0.016096, 0.0170721, 0.0203092" \
          );
        }
        fall_power (omtile_energy_5x5) {
          index_1 ("0.01, 0.03, 0.08, 0.2, 0.5");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.017398, 0.0165838, 0.0149586, 0.0110622, 0.000841", \
            "0.0170251, 0.0162109, 0.0145863, 0.0106939, 0.0005097", \
            "0.016618, 0.0158001, 0.0141666, 0.0102689, 0.0002277", \
            "0.0161864, 0.0153488, 0.0136872, 0.0097785, 0.0008376", \
            "0.0167309, 0.0158766, 0.014376, 0.0135023, 0.0105535" \
          );
        }
      }
    }
  }
}

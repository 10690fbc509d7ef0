/* Hand-written test library for the OpenSTA tests. Its currents come from a
   square-law inverter model and are not measured. Written by
   tclsh make_library.tcl > tiny_ccs.lib */
library (tiny_ccs) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.8;
  voltage_map (VDD, 1.8);
  voltage_map (VSS, 0);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.08, 0.3");
    index_2 ("0.004, 0.012, 0.03");
  }
  output_current_template (ccs_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  cell (tiny_inv) {
    area : 1.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.08, 0.3");
          index_2 ("0.004, 0.012, 0.03");
          values ("0.01643, 0.040607, 0.095904", "0.037752, 0.069953, 0.12517", "0.046575, 0.12246, 0.21154");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.08, 0.3");
          index_2 ("0.004, 0.012, 0.03");
          values ("0.018086, 0.05386, 0.1353", "0.033578, 0.059675, 0.13543", "0.075947, 0.11506, 0.17173");
        }
        output_current_rise () {
          vector (ccs_3x3) {
            reference_time : 0.00833333;
            index_1 ("0.01");
            index_2 ("0.004");
            index_3 ("0.00541667, 0.00750118, 0.00958568, 0.0116702, 0.0137547, 0.0158392, 0.0179237, 0.0200082, 0.0220927, 0.0241772, 0.0262618, 0.0283463, 0.0304308, 0.0325153, 0.0345998, 0.0366843, 0.0387688, 0.0408533, 0.0429378, 0.0450223, 0.0471068, 0.0491913, 0.0512759, 0.0533604, 0.0554449, 0.0575294, 0.0596139, 0.0616984, 0.0637829, 0.0658674, 0.0679519, 0.0700364, 0.0721209, 0.0742054, 0.07629, 0.0783745, 0.080459, 0.0825435, 0.084628, 0.0867125");
            values ("0.0030071, 0.021399, 0.056516, 0.10836, 0.17693, 0.26222, 0.30071, 0.29857, 0.28891, 0.27244, 0.25071, 0.2256, 0.19894, 0.17233, 0.14699, 0.12373, 0.103, 0.084952, 0.069535, 0.056561, 0.045774, 0.036892, 0.029635, 0.023742, 0.01898, 0.015147, 0.012072, 0.0096109, 0.0076448, 0.0060767, 0.0048276, 0.0038336, 0.0030432, 0.0024151, 0.0019163, 0.0015202, 0.0012058, 0.00095631, 0.00075839, 0.00060139");
          }
          vector (ccs_3x3) {
            reference_time : 0.00833333;
            index_1 ("0.01");
            index_2 ("0.012");
            index_3 ("0.00541667, 0.0113075, 0.0171983, 0.0230891, 0.0289799, 0.0348707, 0.0407615, 0.0466524, 0.0525432, 0.058434, 0.0643248, 0.0702156, 0.0761064, 0.0819972, 0.087888, 0.0937788, 0.0996697, 0.10556, 0.111451, 0.117342, 0.123233, 0.129124, 0.135015, 0.140905, 0.146796, 0.152687, 0.158578, 0.164469, 0.170359, 0.17625, 0.182141, 0.188032, 0.193923, 0.199813, 0.205704, 0.211595, 0.217486, 0.223377, 0.229268, 0.235158");
            values ("0.0030071, 0.098136, 0.30071, 0.30071, 0.30071, 0.29871, 0.28998, 0.2751, 0.25534, 0.23225, 0.20738, 0.18214, 0.15768, 0.13479, 0.114, 0.095544, 0.079468, 0.065679, 0.054, 0.044206, 0.036061, 0.029333, 0.023804, 0.01928, 0.015592, 0.012594, 0.010162, 0.0081933, 0.0066015, 0.0053162, 0.0042793, 0.0034435, 0.0027701, 0.002228, 0.0017916, 0.0014405, 0.001158, 0.0009309, 0.00074826, 0.00060141");
          }
          vector (ccs_3x3) {
            reference_time : 0.00833333;
            index_1 ("0.01");
            index_2 ("0.03");
            index_3 ("0.00541667, 0.0198717, 0.0343267, 0.0487817, 0.0632368, 0.0776918, 0.0921468, 0.106602, 0.121057, 0.135512, 0.149967, 0.164422, 0.178877, 0.193332, 0.207787, 0.222242, 0.236697, 0.251152, 0.265607, 0.280062, 0.294517, 0.308972, 0.323427, 0.337882, 0.352337, 0.366792, 0.381247, 0.395702, 0.410157, 0.424612, 0.439067, 0.453522, 0.467977, 0.482432, 0.496887, 0.511342, 0.525797, 0.540252, 0.554707, 0.569163");
            values ("0.0030071, 0.30071, 0.30071, 0.30071, 0.30015, 0.29399, 0.28155, 0.26389, 0.2424, 0.21856, 0.1938, 0.1693, 0.146, 0.1245, 0.10516, 0.08811, 0.073325, 0.060679, 0.04998, 0.04101, 0.033544, 0.027367, 0.02228, 0.018107, 0.014696, 0.011914, 0.0096495, 0.0078097, 0.0063169, 0.005107, 0.0041272, 0.0033343, 0.002693, 0.0021747, 0.0017558, 0.0014174, 0.0011441, 0.0009234, 0.00074523, 0.00060141");
          }
          vector (ccs_3x3) {
            reference_time : 0.0666667;
            index_1 ("0.08");
            index_2 ("0.004");
            index_3 ("0.0406, 0.0441094, 0.0476188, 0.0511282, 0.0546376, 0.058147, 0.0616564, 0.0651658, 0.0686752, 0.0721846, 0.075694, 0.0792034, 0.0827128, 0.0862222, 0.0897316, 0.093241, 0.0967504, 0.10026, 0.103769, 0.107279, 0.110788, 0.114297, 0.117807, 0.121316, 0.124826, 0.128335, 0.131844, 0.135354, 0.138863, 0.142373, 0.145882, 0.149391, 0.152901, 0.15641, 0.15992, 0.163429, 0.166938, 0.170448, 0.173957, 0.177467");
            values ("0.0015879, 0.003492, 0.0061368, 0.0095223, 0.013649, 0.018515, 0.024123, 0.030471, 0.03756, 0.04539, 0.053961, 0.063272, 0.073324, 0.084116, 0.09565, 0.10792, 0.12094, 0.13469, 0.14908, 0.15726, 0.15485, 0.14309, 0.12482, 0.10347, 0.082055, 0.062655, 0.046323, 0.032707, 0.022516, 0.015411, 0.010506, 0.0071426, 0.0048471, 0.0032852, 0.0022247, 0.0015056, 0.0010186, 0.00068895, 0.00046589, 0.00031501");
          }
          vector (ccs_3x3) {
            reference_time : 0.0666667;
            index_1 ("0.08");
            index_2 ("0.012");
            index_3 ("0.0429333, 0.0501573, 0.0573812, 0.0646051, 0.0718291, 0.079053, 0.0862769, 0.0935009, 0.100725, 0.107949, 0.115173, 0.122397, 0.129621, 0.136844, 0.144068, 0.151292, 0.158516, 0.16574, 0.172964, 0.180188, 0.187412, 0.194636, 0.20186, 0.209084, 0.216308, 0.223532, 0.230756, 0.237979, 0.245203, 0.252427, 0.259651, 0.266875, 0.274099, 0.281323, 0.288547, 0.295771, 0.302995, 0.310219, 0.317443, 0.324667");
            values ("0.0027714, 0.0085115, 0.01739, 0.029407, 0.044563, 0.062858, 0.08429, 0.10886, 0.13657, 0.16742, 0.20141, 0.23853, 0.26903, 0.26616, 0.23931, 0.2091, 0.17819, 0.14864, 0.1218, 0.098356, 0.078492, 0.062052, 0.048691, 0.037983, 0.029495, 0.022823, 0.017611, 0.013561, 0.010425, 0.0080043, 0.0061397, 0.004706, 0.0036051, 0.0027605, 0.0021131, 0.0016171, 0.0012372, 0.0009465, 0.000724, 0.00055375");
          }
          vector (ccs_3x3) {
            reference_time : 0.0666667;
            index_1 ("0.08");
            index_2 ("0.03");
            index_3 ("0.0433333, 0.0590581, 0.0747829, 0.0905077, 0.106232, 0.121957, 0.137682, 0.153407, 0.169132, 0.184856, 0.200581, 0.216306, 0.232031, 0.247756, 0.26348, 0.279205, 0.29493, 0.310655, 0.326379, 0.342104, 0.357829, 0.373554, 0.389279, 0.405003, 0.420728, 0.436453, 0.452178, 0.467903, 0.483627, 0.499352, 0.515077, 0.530802, 0.546526, 0.562251, 0.577976, 0.593701, 0.609426, 0.62515, 0.640875, 0.6566");
            values ("0.0030071, 0.0199, 0.051664, 0.0983, 0.15981, 0.23619, 0.30071, 0.29952, 0.29119, 0.27573, 0.25466, 0.22983, 0.20315, 0.17629, 0.15055, 0.12682, 0.10561, 0.087106, 0.071277, 0.057948, 0.046863, 0.037737, 0.030285, 0.024237, 0.019354, 0.015427, 0.01228, 0.0097642, 0.0077568, 0.0061577, 0.0048855, 0.0038745, 0.0030716, 0.0024343, 0.0019289, 0.0015281, 0.0012105, 0.00095874, 0.00075929, 0.00060129");
          }
          vector (ccs_3x3) {
            reference_time : 0.25;
            index_1 ("0.3");
            index_2 ("0.004");
            index_3 ("0.143875, 0.15301, 0.162144, 0.171279, 0.180413, 0.189548, 0.198683, 0.207817, 0.216952, 0.226087, 0.235221, 0.244356, 0.25349, 0.262625, 0.27176, 0.280894, 0.290029, 0.299163, 0.308298, 0.317433, 0.326567, 0.335702, 0.344837, 0.353971, 0.363106, 0.37224, 0.381375, 0.39051, 0.399644, 0.408779, 0.417913, 0.427048, 0.436183, 0.445317, 0.454452, 0.463587, 0.472721, 0.481856, 0.49099, 0.500125");
            values ("0.00076184, 0.0016777, 0.0029503, 0.0045799, 0.0065663, 0.0089096, 0.01161, 0.014667, 0.018081, 0.021851, 0.025979, 0.030463, 0.035305, 0.040503, 0.046058, 0.05197, 0.058238, 0.064864, 0.071846, 0.075017, 0.066077, 0.050063, 0.033671, 0.020727, 0.011959, 0.0065728, 0.0034761, 0.0017791, 0.00088413, 0.00042732, 0.00020105, 9.2131e-05, 4.1129e-05, 1.7889e-05, 7.5817e-06, 3.1312e-06, 1.2602e-06, 4.9425e-07, 1.8892e-07, 7.0352e-08");
          }
          vector (ccs_3x3) {
            reference_time : 0.25;
            index_1 ("0.3");
            index_2 ("0.012");
            index_3 ("0.150625, 0.162292, 0.173958, 0.185625, 0.197292, 0.208958, 0.220625, 0.232292, 0.243958, 0.255625, 0.267292, 0.278958, 0.290625, 0.302292, 0.313958, 0.325625, 0.337292, 0.348958, 0.360625, 0.372292, 0.383958, 0.395625, 0.407292, 0.418958, 0.430625, 0.442292, 0.453958, 0.465625, 0.477292, 0.488958, 0.500625, 0.512292, 0.523958, 0.535625, 0.547292, 0.558958, 0.570625, 0.582292, 0.593958, 0.605625");
            values ("0.0014042, 0.0029738, 0.0051256, 0.0078595, 0.011175, 0.015074, 0.019554, 0.024616, 0.030261, 0.036487, 0.043296, 0.050687, 0.05866, 0.067215, 0.076352, 0.086071, 0.096373, 0.10726, 0.11872, 0.13077, 0.13908, 0.13764, 0.12739, 0.11096, 0.091598, 0.072202, 0.054723, 0.040125, 0.028606, 0.019908, 0.013542, 0.0088439, 0.0057594, 0.0037438, 0.0024307, 0.0015769, 0.0010225, 0.00066281, 0.00042955, 0.00027834");
          }
          vector (ccs_3x3) {
            reference_time : 0.25;
            index_1 ("0.3");
            index_2 ("0.03");
            index_3 ("0.157625, 0.177891, 0.198157, 0.218423, 0.238689, 0.258955, 0.279221, 0.299487, 0.319753, 0.340019, 0.360285, 0.380551, 0.400817, 0.421083, 0.441349, 0.461615, 0.481881, 0.502147, 0.522413, 0.542679, 0.562946, 0.583212, 0.603478, 0.623744, 0.64401, 0.664276, 0.684542, 0.704808, 0.725074, 0.74534, 0.765606, 0.785872, 0.806138, 0.826404, 0.84667, 0.866936, 0.887202, 0.907468, 0.927734, 0.948");
            values ("0.0022761, 0.0059821, 0.011445, 0.018664, 0.027639, 0.038371, 0.05086, 0.065105, 0.081107, 0.098865, 0.11838, 0.13965, 0.16268, 0.18746, 0.21265, 0.22619, 0.2245, 0.20767, 0.17307, 0.14051, 0.11168, 0.087274, 0.067306, 0.051379, 0.038917, 0.029303, 0.021966, 0.016412, 0.012231, 0.0090985, 0.0067589, 0.0050157, 0.0037192, 0.0027563, 0.0020419, 0.0015121, 0.0011196, 0.00082879, 0.00061345, 0.00045401");
          }
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.08, 0.3");
          index_2 ("0.004, 0.012, 0.03");
          values ("0.012237, 0.028333, 0.064697", "0.028559, 0.056104, 0.093948", "0.024367, 0.090466, 0.16754");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.08, 0.3");
          index_2 ("0.004, 0.012, 0.03");
          values ("0.012023, 0.035665, 0.089278", "0.028435, 0.045514, 0.090732", "0.065548, 0.097784, 0.14133");
        }
        output_current_fall () {
          vector (ccs_3x3) {
            reference_time : 0.00833333;
            index_1 ("0.01");
            index_2 ("0.004");
            index_3 ("0.00541667, 0.00685417, 0.00829167, 0.00972917, 0.0111667, 0.0126042, 0.0140417, 0.0154792, 0.0169167, 0.0183542, 0.0197917, 0.0212292, 0.0226667, 0.0241042, 0.0255417, 0.0269792, 0.0284167, 0.0298542, 0.0312917, 0.0327292, 0.0341667, 0.0356042, 0.0370417, 0.0384792, 0.0399167, 0.0413542, 0.0427917, 0.0442292, 0.0456667, 0.0471042, 0.0485417, 0.0499792, 0.0514167, 0.0528542, 0.0542917, 0.0557292, 0.0571667, 0.0586042, 0.0600417, 0.0614792");
            values ("-0.0045563, -0.021061, -0.049618, -0.090225, -0.14288, -0.20759, -0.28436, -0.37317, -0.45493, -0.44409, -0.42129, -0.38895, -0.35019, -0.30824, -0.26597, -0.22559, -0.18856, -0.1557, -0.12727, -0.10318, -0.083095, -0.066558, -0.053082, -0.042189, -0.03344, -0.026448, -0.020881, -0.016464, -0.012968, -0.010205, -0.0080258, -0.0063086, -0.0049567, -0.0038933, -0.0030572, -0.0024003, -0.0018842, -0.0014788, -0.0011606, -0.00091079");
          }
          vector (ccs_3x3) {
            reference_time : 0.00833333;
            index_1 ("0.01");
            index_2 ("0.012");
            index_3 ("0.00541667, 0.00936635, 0.013316, 0.0172657, 0.0212154, 0.0251651, 0.0291147, 0.0330644, 0.0370141, 0.0409638, 0.0449135, 0.0488631, 0.0528128, 0.0567625, 0.0607122, 0.0646619, 0.0686115, 0.0725612, 0.0765109, 0.0804606, 0.0844103, 0.0883599, 0.0923096, 0.0962593, 0.100209, 0.104159, 0.108108, 0.112058, 0.116008, 0.119957, 0.123907, 0.127857, 0.131806, 0.135756, 0.139706, 0.143655, 0.147605, 0.151555, 0.155504, 0.159454");
            values ("-0.0045563, -0.078839, -0.2441, -0.45563, -0.45563, -0.45539, -0.44755, -0.42934, -0.40241, -0.36905, -0.33176, -0.29293, -0.25457, -0.2182, -0.18483, -0.155, -0.12889, -0.10643, -0.087384, -0.071403, -0.058119, -0.047157, -0.038164, -0.030823, -0.024852, -0.02001, -0.016095, -0.012934, -0.010386, -0.0083361, -0.0066874, -0.0053629, -0.0042994, -0.003446, -0.0027615, -0.0022127, -0.0017727, -0.00142, -0.0011375, -0.00091105");
          }
          vector (ccs_3x3) {
            reference_time : 0.00833333;
            index_1 ("0.01");
            index_2 ("0.03");
            index_3 ("0.00541667, 0.0150187, 0.0246207, 0.0342228, 0.0438248, 0.0534268, 0.0630288, 0.0726309, 0.0822329, 0.0918349, 0.101437, 0.111039, 0.120641, 0.130243, 0.139845, 0.149447, 0.159049, 0.168651, 0.178253, 0.187855, 0.197457, 0.207059, 0.216661, 0.226263, 0.235865, 0.245467, 0.255069, 0.264671, 0.274274, 0.283876, 0.293478, 0.30308, 0.312682, 0.322284, 0.331886, 0.341488, 0.35109, 0.360692, 0.370294, 0.379896");
            values ("-0.0045563, -0.34341, -0.45563, -0.45563, -0.45546, -0.44835, -0.43134, -0.40593, -0.37416, -0.33834, -0.30069, -0.26315, -0.22721, -0.19391, -0.16384, -0.13729, -0.11422, -0.094479, -0.07777, -0.063761, -0.052104, -0.042464, -0.034533, -0.028033, -0.022724, -0.018398, -0.014882, -0.012029, -0.0097167, -0.007845, -0.0063313, -0.0051079, -0.0041199, -0.0033223, -0.0026787, -0.0021594, -0.0017406, -0.0014029, -0.0011307, -0.00091118");
          }
          vector (ccs_3x3) {
            reference_time : 0.0666667;
            index_1 ("0.08");
            index_2 ("0.004");
            index_3 ("0.0398, 0.0426248, 0.0454496, 0.0482744, 0.0510991, 0.0539239, 0.0567487, 0.0595735, 0.0623983, 0.0652231, 0.0680479, 0.0708726, 0.0736974, 0.0765222, 0.079347, 0.0821718, 0.0849966, 0.0878214, 0.0906462, 0.0934709, 0.0962957, 0.0991205, 0.101945, 0.10477, 0.107595, 0.11042, 0.113244, 0.116069, 0.118894, 0.121719, 0.124544, 0.127368, 0.130193, 0.133018, 0.135843, 0.138668, 0.141492, 0.144317, 0.147142, 0.149967");
            values ("-0.0019053, -0.0039335, -0.0066887, -0.010171, -0.014381, -0.019317, -0.024981, -0.031372, -0.03849, -0.046335, -0.054907, -0.064207, -0.074233, -0.084987, -0.096468, -0.10868, -0.12161, -0.13527, -0.14966, -0.16478, -0.18062, -0.19024, -0.18584, -0.16932, -0.1449, -0.1174, -0.090784, -0.06751, -0.048587, -0.034019, -0.023264, -0.015584, -0.010248, -0.0066244, -0.0041321, -0.0025663, -0.0015929, -0.00098824, -0.00061297, -0.00038014");
          }
          vector (ccs_3x3) {
            reference_time : 0.0666667;
            index_1 ("0.08");
            index_2 ("0.012");
            index_3 ("0.0420333, 0.0474, 0.0527667, 0.0581333, 0.0635, 0.0688667, 0.0742333, 0.0796, 0.0849667, 0.0903333, 0.0957, 0.101067, 0.106433, 0.1118, 0.117167, 0.122533, 0.1279, 0.133267, 0.138633, 0.144, 0.149367, 0.154733, 0.1601, 0.165467, 0.170833, 0.1762, 0.181567, 0.186933, 0.1923, 0.197667, 0.203033, 0.2084, 0.213767, 0.219133, 0.2245, 0.229867, 0.235233, 0.2406, 0.245967, 0.251333");
            values ("-0.0034486, -0.0090155, -0.017207, -0.028023, -0.041463, -0.057528, -0.076217, -0.097531, -0.12147, -0.14803, -0.17722, -0.20903, -0.24347, -0.28053, -0.31874, -0.34039, -0.33913, -0.31711, -0.26474, -0.21504, -0.17094, -0.13356, -0.10297, -0.078562, -0.059468, -0.044745, -0.033516, -0.02502, -0.01863, -0.013846, -0.010277, -0.0076192, -0.0056447, -0.0041794, -0.0030932, -0.0022886, -0.0016929, -0.001252, -0.00092586, -0.0006846");
          }
          vector (ccs_3x3) {
            reference_time : 0.0666667;
            index_1 ("0.08");
            index_2 ("0.03");
            index_3 ("0.0433333, 0.0542068, 0.0650803, 0.0759538, 0.0868274, 0.0977009, 0.108574, 0.119448, 0.130321, 0.141195, 0.152068, 0.162942, 0.173815, 0.184689, 0.195562, 0.206436, 0.217309, 0.228183, 0.239056, 0.24993, 0.260803, 0.271677, 0.28255, 0.293424, 0.304297, 0.315171, 0.326044, 0.336918, 0.347791, 0.358665, 0.369538, 0.380412, 0.391285, 0.402159, 0.413032, 0.423906, 0.434779, 0.445653, 0.456526, 0.4674");
            values ("-0.0045563, -0.019852, -0.045921, -0.082765, -0.13038, -0.18877, -0.25794, -0.33788, -0.42859, -0.44802, -0.42782, -0.39722, -0.35933, -0.31747, -0.2747, -0.23344, -0.19535, -0.16138, -0.13191, -0.10689, -0.086006, -0.068811, -0.054804, -0.04349, -0.034413, -0.027169, -0.021411, -0.01685, -0.013245, -0.010403, -0.0081649, -0.0064048, -0.005022, -0.0039365, -0.0030848, -0.0024169, -0.0018933, -0.0014829, -0.0011614, -0.00090951");
          }
          vector (ccs_3x3) {
            reference_time : 0.25;
            index_1 ("0.3");
            index_2 ("0.004");
            index_3 ("0.14175, 0.150939, 0.160128, 0.169317, 0.178506, 0.187696, 0.196885, 0.206074, 0.215263, 0.224452, 0.233641, 0.24283, 0.252019, 0.261208, 0.270397, 0.279587, 0.288776, 0.297965, 0.307154, 0.316343, 0.325532, 0.334721, 0.34391, 0.353099, 0.362288, 0.371478, 0.380667, 0.389856, 0.399045, 0.408234, 0.417423, 0.426612, 0.435801, 0.44499, 0.454179, 0.463369, 0.472558, 0.481747, 0.490936, 0.500125");
            values ("-0.00090902, -0.00218, -0.0039981, -0.0063634, -0.0092759, -0.012736, -0.016742, -0.021296, -0.026398, -0.032046, -0.038241, -0.044984, -0.052274, -0.060111, -0.068495, -0.077426, -0.086905, -0.085817, -0.063722, -0.037973, -0.019512, -0.0091041, -0.0039739, -0.001647, -0.0006526, -0.00024797, -9.0466e-05, -3.1706e-05, -1.0678e-05, -3.4561e-06, -1.0751e-06, -3.2143e-07, -9.2374e-08, -2.5516e-08, -6.7756e-09, -1.7294e-09, -4.2437e-10, -1.0009e-10, -2.2698e-11, -4.9462e-12");
          }
          vector (ccs_3x3) {
            reference_time : 0.25;
            index_1 ("0.3");
            index_2 ("0.012");
            index_3 ("0.147875, 0.157426, 0.166978, 0.176529, 0.18608, 0.195631, 0.205183, 0.214734, 0.224285, 0.233837, 0.243388, 0.252939, 0.26249, 0.272042, 0.281593, 0.291144, 0.300696, 0.310247, 0.319798, 0.329349, 0.338901, 0.348452, 0.358003, 0.367554, 0.377106, 0.386657, 0.396208, 0.40576, 0.415311, 0.424862, 0.434413, 0.443965, 0.453516, 0.463067, 0.472619, 0.48217, 0.491721, 0.501272, 0.510824, 0.520375");
            values ("-0.0016954, -0.0034068, -0.0057093, -0.0086029, -0.012088, -0.016164, -0.020831, -0.026089, -0.031939, -0.038379, -0.045411, -0.053034, -0.061248, -0.070053, -0.079449, -0.089437, -0.10002, -0.11119, -0.12295, -0.1353, -0.14824, -0.16176, -0.1683, -0.16157, -0.14404, -0.12023, -0.094843, -0.071357, -0.051629, -0.036169, -0.024664, -0.016437, -0.010735, -0.0068843, -0.0043411, -0.002694, -0.0016463, -0.00098781, -0.00057639, -0.00033626");
          }
          vector (ccs_3x3) {
            reference_time : 0.25;
            index_1 ("0.3");
            index_2 ("0.03");
            index_3 ("0.15425, 0.16974, 0.185231, 0.200721, 0.216212, 0.231702, 0.247192, 0.262683, 0.278173, 0.293663, 0.309154, 0.324644, 0.340135, 0.355625, 0.371115, 0.386606, 0.402096, 0.417587, 0.433077, 0.448567, 0.464058, 0.479548, 0.495038, 0.510529, 0.526019, 0.54151, 0.557, 0.57249, 0.587981, 0.603471, 0.618962, 0.634452, 0.649942, 0.665433, 0.680923, 0.696413, 0.711904, 0.727394, 0.742885, 0.758375");
            values ("-0.002772, -0.0064855, -0.011754, -0.018577, -0.026955, -0.036888, -0.048376, -0.061419, -0.076017, -0.092169, -0.10988, -0.12914, -0.14996, -0.17233, -0.19626, -0.22174, -0.24877, -0.27146, -0.27659, -0.26419, -0.23788, -0.20313, -0.16555, -0.12614, -0.093036, -0.067766, -0.04891, -0.035069, -0.025026, -0.017798, -0.012628, -0.0089442, -0.0063274, -0.0044724, -0.0031593, -0.0022308, -0.0015747, -0.0011113, -0.00078417, -0.00055328");
          }
        }
      }
    }
  }
}

/* ifguard_typ_1p20V_25C: written by make characterise (python -m ifguard.characterise); do not edit */
library (ifguard_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (ifguard_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ifguard_typ_1p20V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  cell (ifg_inv_2) {
    area : 12.096;
    cell_leakage_power : 110.841;
    leakage_power () {
      value : 82.0786;
      when : "!A";
    }
    leakage_power () {
      value : 139.604;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0201798, 0.102017, 0.156748, 0.247092, 0.398247, 0.650091, 1.06978", \
            "0.0417614, 0.134967, 0.18984, 0.280365, 0.431685, 0.683658, 1.10344", \
            "0.0535664, 0.168432, 0.223192, 0.31368, 0.465025, 0.717047, 1.13688", \
            "0.0701417, 0.23154, 0.290765, 0.381086, 0.532301, 0.784278, 1.20411", \
            "0.0934327, 0.322071, 0.408372, 0.516372, 0.667921, 0.919599, 1.33923", \
            "0.126523, 0.444031, 0.570234, 0.729661, 0.930668, 1.19119, 1.61028", \
            "0.175061, 0.607574, 0.786622, 1.0187, 1.31598, 1.68843, 2.15397" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0123137, 0.12866, 0.208056, 0.339367, 0.559238, 0.925689, 1.53644", \
            "0.0293743, 0.12869, 0.208057, 0.339368, 0.559238, 0.92569, 1.53644", \
            "0.0414848, 0.13578, 0.208883, 0.33937, 0.559238, 0.92569, 1.53644", \
            "0.0601306, 0.167448, 0.227871, 0.344041, 0.559239, 0.92569, 1.53644", \
            "0.0898093, 0.24287, 0.298808, 0.392052, 0.577346, 0.925876, 1.53644", \
            "0.138883, 0.358842, 0.440763, 0.543332, 0.691707, 0.98371, 1.54338", \
            "0.224243, 0.530802, 0.652773, 0.805459, 0.996651, 1.24544, 1.70236" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0155676, 0.0596573, 0.0892335, 0.1381, 0.219891, 0.356189, 0.583339", \
            "0.0320895, 0.0946642, 0.124287, 0.173198, 0.255026, 0.39135, 0.618518", \
            "0.0402705, 0.128203, 0.159269, 0.208147, 0.289958, 0.426276, 0.653442", \
            "0.0498542, 0.178752, 0.223381, 0.278582, 0.360277, 0.49651, 0.723624", \
            "0.0590984, 0.24806, 0.315282, 0.397792, 0.500184, 0.637659, 0.864532", \
            "0.0638891, 0.336565, 0.43778, 0.562979, 0.717747, 0.907627, 1.14694", \
            "0.0555909, 0.441067, 0.590476, 0.778602, 1.01398, 1.30291, 1.6561" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00725202, 0.064514, 0.104278, 0.170039, 0.280157, 0.463689, 0.769576", \
            "0.0225379, 0.0676415, 0.104513, 0.170044, 0.280159, 0.46369, 0.769576", \
            "0.0338203, 0.0820015, 0.112281, 0.171336, 0.280159, 0.463689, 0.769577", \
            "0.0522714, 0.120212, 0.145012, 0.191278, 0.285748, 0.46369, 0.769577", \
            "0.0825403, 0.185005, 0.219764, 0.264144, 0.335009, 0.483522, 0.770168", \
            "0.133092, 0.289098, 0.341608, 0.405973, 0.487551, 0.600375, 0.830745", \
            "0.22104, 0.45491, 0.536127, 0.634816, 0.755862, 0.90603, 1.09913" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00719079, 0.00798259, 0.008059, 0.00810928, 0.00813881, 0.00814956, 0.00814081", \
            "0.00728196, 0.0075739, 0.00772408, 0.00786239, 0.00797095, 0.00804185, 0.00807472", \
            "0.0077101, 0.00752819, 0.00762302, 0.00774806, 0.00787224, 0.00796913, 0.00802653", \
            "0.00876815, 0.0078252, 0.00775746, 0.00776247, 0.00782453, 0.00790665, 0.00797326", \
            "0.0111975, 0.00901121, 0.0086295, 0.00833003, 0.00813873, 0.00805196, 0.00802925", \
            "0.0164803, 0.0122855, 0.0113491, 0.0104572, 0.00967394, 0.00906619, 0.00864914", \
            "0.0275562, 0.0203185, 0.0184092, 0.0164492, 0.0145105, 0.0127357, 0.0112491" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.000770017, -0.00014415, -0.000105711, -8.11373e-05, -6.56626e-05, -5.61514e-05, -5.03704e-05", \
            "-0.000821054, -0.000388746, -0.000280999, -0.000199037, -0.000141377, -0.000103401, -7.92969e-05", \
            "-0.000425003, -0.000441145, -0.000343369, -0.000253012, -0.00018135, -0.000130542, -9.68201e-05", \
            "0.000621633, -0.000234315, -0.000245908, -0.000216662, -0.000172276, -0.000130996, -9.95059e-05", \
            "0.00306223, 0.000790112, 0.000473715, 0.000254593, 0.000121902, 4.95101e-05, 1.08154e-05", \
            "0.00836522, 0.00387692, 0.0029399, 0.00211706, 0.00144952, 0.000955205, 0.000609949", \
            "0.0194624, 0.011822, 0.0097333, 0.00769181, 0.00580821, 0.00419864, 0.00291753" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00600871;
      rise_capacitance : 0.0060081;
      rise_capacitance_range (0.0060081, 0.00600999);
      fall_capacitance : 0.00600932;
      fall_capacitance_range (0.00600858, 0.00601006);
    }
  }
}

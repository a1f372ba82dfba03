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
    index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
    index_2 ("0.0186, 0.51636, 2.5074");
  }
  lu_table_template (pulse_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 2.5074");
  }
  power_lut_template (passive_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (ifg_buf_4) {
    area : 21.168;
    cell_leakage_power : 332.524;
    leakage_power () {
      value : 361.287;
      when : "!A";
    }
    leakage_power () {
      value : 303.761;
      when : "A";
    }
    pin (X) {
      direction : "output";
      function : "A";
      max_capacitance : 1.2;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0395656, 0.124229, 0.178958, 0.269283, 0.420416, 0.672243, 1.09192", \
            "0.0701816, 0.154794, 0.20965, 0.300103, 0.451332, 0.703225, 1.12295", \
            "0.0900753, 0.175818, 0.230594, 0.321024, 0.472272, 0.724183, 1.14392", \
            "0.116787, 0.205289, 0.260073, 0.350387, 0.501521, 0.753387, 1.17311", \
            "0.149991, 0.244707, 0.299092, 0.389279, 0.540433, 0.792054, 1.21163", \
            "0.188019, 0.295507, 0.349508, 0.439294, 0.590012, 0.841577, 1.261", \
            "0.225975, 0.356464, 0.411494, 0.501672, 0.652919, 0.904471, 1.32359" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0113509, 0.127559, 0.206928, 0.338222, 0.558082, 0.924528, 1.53528", \
            "0.0135782, 0.127564, 0.206929, 0.338224, 0.558083, 0.924528, 1.53528", \
            "0.0172684, 0.127911, 0.207019, 0.338224, 0.558083, 0.924528, 1.53528", \
            "0.0235598, 0.128981, 0.207751, 0.338654, 0.558166, 0.924528, 1.53528", \
            "0.0331683, 0.131144, 0.209051, 0.339706, 0.558959, 0.924923, 1.53528", \
            "0.0479064, 0.138406, 0.212797, 0.341868, 0.560547, 0.926023, 1.53604", \
            "0.0712265, 0.159075, 0.226118, 0.350176, 0.566388, 0.929821, 1.53812" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.05115, 0.105285, 0.135297, 0.184397, 0.266326, 0.402707, 0.629908", \
            "0.0834286, 0.137783, 0.16784, 0.216972, 0.298924, 0.43532, 0.66253", \
            "0.10747, 0.165032, 0.195058, 0.24413, 0.326043, 0.462417, 0.689615", \
            "0.141119, 0.204351, 0.234816, 0.284174, 0.36585, 0.502028, 0.729108", \
            "0.187103, 0.259565, 0.290519, 0.339742, 0.421642, 0.558078, 0.784732", \
            "0.250725, 0.337833, 0.370719, 0.420506, 0.502146, 0.638122, 0.865078", \
            "0.340854, 0.449702, 0.488081, 0.541481, 0.624956, 0.761888, 0.988834" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0130061, 0.0696062, 0.108583, 0.173916, 0.283884, 0.467369, 0.773232", \
            "0.0143769, 0.0697153, 0.108621, 0.173924, 0.283885, 0.467369, 0.773232", \
            "0.0188387, 0.0710249, 0.109162, 0.17403, 0.283894, 0.467369, 0.773232", \
            "0.0259263, 0.075066, 0.112093, 0.175706, 0.284634, 0.467424, 0.773232", \
            "0.0365385, 0.08237, 0.116927, 0.178944, 0.287015, 0.469116, 0.77401", \
            "0.0523795, 0.0971115, 0.127827, 0.185717, 0.29075, 0.471852, 0.776237", \
            "0.0768735, 0.125404, 0.152588, 0.204627, 0.303717, 0.480071, 0.78135" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0111136, 0.0128874, 0.0129947, 0.0130522, 0.013082, 0.0130966, 0.0131041", \
            "0.0106073, 0.0119957, 0.0122372, 0.012418, 0.0125383, 0.0126145, 0.0126619", \
            "0.0108601, 0.011946, 0.0122135, 0.0124377, 0.0126103, 0.0127254, 0.0127979", \
            "0.0118536, 0.0124648, 0.0127245, 0.0129746, 0.0131891, 0.0133511, 0.013463", \
            "0.0144727, 0.0143115, 0.0145237, 0.0147619, 0.0149967, 0.015198, 0.0153522", \
            "0.0205698, 0.0190536, 0.0191614, 0.0193353, 0.0195462, 0.0197591, 0.0199454", \
            "0.0336865, 0.0298176, 0.0297285, 0.0297537, 0.0298692, 0.0300375, 0.0302203" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.020677, 0.0221633, 0.0222417, 0.0222885, 0.0223166, 0.0223331, 0.022343", \
            "0.0203614, 0.0216258, 0.0217841, 0.0218919, 0.0219619, 0.0220055, 0.0220321", \
            "0.0207986, 0.021743, 0.0219361, 0.0220784, 0.0221758, 0.0222386, 0.0222778", \
            "0.0220864, 0.0224096, 0.0226204, 0.0227932, 0.0229211, 0.0230079, 0.023064", \
            "0.0250935, 0.024351, 0.024543, 0.0247268, 0.0248793, 0.0249918, 0.0250682", \
            "0.0315115, 0.0290913, 0.0292053, 0.0293592, 0.0295143, 0.0296447, 0.0297419", \
            "0.0447782, 0.0397708, 0.0397007, 0.0397442, 0.0398484, 0.039968, 0.0400741" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00648806;
      rise_capacitance : 0.00648722;
      rise_capacitance_range (0.00648678, 0.00649026);
      fall_capacitance : 0.0064889;
      fall_capacitance_range (0.0064889, 0.00649022);
    }
  }
  cell (ifg_dice_dff_1) {
    area : 151.2;
    cell_leakage_power : 1027.49;
    leakage_power () {
      value : 911.095;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 983.487;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 1084;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 917.518;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 1018.03;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 1090.42;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 1190.93;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 1024.45;
      when : "CLK&D&Q";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.164405, 0.240375, 0.283985, 0.354419, 0.471106, 0.664638, 0.986534", \
            "0.19964, 0.275123, 0.318641, 0.389111, 0.505896, 0.699545, 1.02153", \
            "0.235226, 0.309821, 0.35321, 0.423648, 0.540514, 0.734275, 1.05637", \
            "0.305551, 0.377723, 0.420918, 0.491281, 0.608199, 0.802113, 1.12438", \
            "0.416909, 0.488518, 0.53172, 0.601988, 0.71882, 0.912764, 1.23516", \
            "0.568584, 0.640861, 0.684001, 0.754282, 0.871208, 1.06541, 1.38777", \
            "0.77301, 0.846735, 0.889968, 0.960202, 1.07696, 1.27088, 1.59344" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0337892, 0.107173, 0.163566, 0.259199, 0.420653, 0.690191, 1.13947", \
            "0.0335522, 0.107149, 0.163595, 0.259188, 0.420649, 0.690195, 1.13947", \
            "0.0326099, 0.107023, 0.16355, 0.259181, 0.420646, 0.690195, 1.13947", \
            "0.0298339, 0.106401, 0.163312, 0.25913, 0.420647, 0.690198, 1.13948", \
            "0.0294682, 0.106568, 0.163534, 0.25932, 0.420662, 0.690182, 1.13946", \
            "0.0298073, 0.106834, 0.163881, 0.259787, 0.421441, 0.6908, 1.1398", \
            "0.0306962, 0.107523, 0.164269, 0.259923, 0.421401, 0.691058, 1.14051" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.215103, 0.27727, 0.309737, 0.360096, 0.441951, 0.576921, 0.801054", \
            "0.248941, 0.311078, 0.343551, 0.393916, 0.475774, 0.610744, 0.834876", \
            "0.282296, 0.344391, 0.376872, 0.427251, 0.509122, 0.644101, 0.868236", \
            "0.342409, 0.404477, 0.436995, 0.487424, 0.569337, 0.704351, 0.928509", \
            "0.437276, 0.499676, 0.532144, 0.582631, 0.664685, 0.799794, 1.02401", \
            "0.574002, 0.639259, 0.672026, 0.722568, 0.804465, 0.939309, 1.16334", \
            "0.766585, 0.836865, 0.870086, 0.920896, 1.003, 1.13809, 1.36217" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.024563, 0.0793314, 0.116056, 0.177872, 0.283337, 0.461077, 0.758538", \
            "0.0245959, 0.0793935, 0.116069, 0.177888, 0.283344, 0.461079, 0.758539", \
            "0.0246753, 0.0794319, 0.116088, 0.177882, 0.283342, 0.461082, 0.758547", \
            "0.0249662, 0.0795564, 0.116182, 0.177938, 0.283364, 0.461091, 0.758552", \
            "0.0262685, 0.0796876, 0.116198, 0.177944, 0.283465, 0.461197, 0.758597", \
            "0.0305355, 0.0812724, 0.117005, 0.178015, 0.282862, 0.460377, 0.758111", \
            "0.0353774, 0.084356, 0.118831, 0.178976, 0.283405, 0.460593, 0.757675" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.059773, 0.0609317, 0.0613138, 0.0616867, 0.062001, 0.0622406, 0.0624301", \
            "0.0590776, 0.0601395, 0.0604924, 0.0608805, 0.0612233, 0.0614983, 0.061712", \
            "0.0605996, 0.0615689, 0.0618867, 0.0622714, 0.0626394, 0.0629474, 0.0631952", \
            "0.0656916, 0.0665293, 0.066802, 0.0671756, 0.0675591, 0.0679116, 0.0682089", \
            "0.0766541, 0.0774133, 0.0776627, 0.0780032, 0.0783712, 0.0787384, 0.0790758", \
            "0.0969429, 0.0977069, 0.0979842, 0.0983003, 0.0986372, 0.0989839, 0.0993232", \
            "0.132504, 0.133388, 0.133693, 0.13401, 0.134334, 0.134656, 0.134975" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0717324, 0.0731207, 0.07351, 0.0738425, 0.0741174, 0.0743463, 0.0745411", \
            "0.0712031, 0.0725615, 0.0729542, 0.0732919, 0.0735713, 0.0738019, 0.0739981", \
            "0.0729216, 0.0742497, 0.074644, 0.0749884, 0.0752749, 0.0755109, 0.0757088", \
            "0.0776114, 0.0788727, 0.0792742, 0.0796372, 0.0799444, 0.0801958, 0.0804052", \
            "0.0874149, 0.0886015, 0.0890068, 0.089394, 0.0897337, 0.0900143, 0.090244", \
            "0.106434, 0.107543, 0.107942, 0.108346, 0.108718, 0.109034, 0.109293", \
            "0.141664, 0.142651, 0.143036, 0.143448, 0.14385, 0.144207, 0.144503" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.0379987;
      rise_capacitance : 0.0379987;
      rise_capacitance_range (0.0348601, 0.038618);
      fall_capacitance : 0.0379987;
      fall_capacitance_range (0.0348601, 0.038618);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.114305, 0.865109, 4.18301");
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.152391, 0.865067, 4.1838");
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.000527635, -0.000603066, -0.00069719, -0.000273682, 0.00128732, 0.00536688, 0.0149738");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0429314, 0.0419085, 0.0419401, 0.0424542, 0.0440671, 0.0481557, 0.0576829");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0207076;
      rise_capacitance : 0.0207124;
      rise_capacitance_range (0.0205484, 0.0208537);
      fall_capacitance : 0.0207029;
      fall_capacitance_range (0.0205522, 0.0208407);
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.130125, 0.141203, 0.108986", \
            "0.313688, 0.328328, 0.293423", \
            "0.702928, 0.821913, 0.914789" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.175437, 0.200133, 0.187945", \
            "0.348106, 0.363083, 0.348989", \
            "0.631356, 0.605364, 0.582333" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.118313, -0.136284, -0.108413", \
            "-0.30423, -0.324108, -0.29658", \
            "-0.698651, -0.818091, -0.915907" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.165969, -0.198466, -0.186451", \
            "-0.340992, -0.361333, -0.348099", \
            "-0.627754, -0.603907, -0.583986" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0811088, 0.0811263, 0.0826182, 0.0862973, 0.0946194, 0.112268, 0.145323");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.112296, 0.113179, 0.11534, 0.119433, 0.126602, 0.138751, 0.159918");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00131525, 0.000626559, 0.000510785, 0.000658491, 0.0013906, 0.0033824, 0.00811035");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0241358, 0.0236052, 0.0235659, 0.0237967, 0.0246033, 0.0266677, 0.0314616");
        }
      }
    }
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
  cell (ifg_tiehi) {
    area : 15.12;
    cell_leakage_power : 41.7845;
    pin (L_HI) {
      direction : "output";
      function : "1";
      max_capacitance : 1.2;
    }
  }
  cell (ifg_tielo) {
    area : 15.12;
    cell_leakage_power : 44.6374;
    pin (L_LO) {
      direction : "output";
      function : "0";
      max_capacitance : 1.2;
    }
  }
}

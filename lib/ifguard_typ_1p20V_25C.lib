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
            "0.184519, 0.262825, 0.306936, 0.377653, 0.494458, 0.688038, 1.00995", \
            "0.218695, 0.29669, 0.340709, 0.411432, 0.528331, 0.722015, 1.04401", \
            "0.252433, 0.329918, 0.373763, 0.444434, 0.561388, 0.755183, 1.07729", \
            "0.320588, 0.395805, 0.439371, 0.509888, 0.626866, 0.820812, 1.14311", \
            "0.435902, 0.509906, 0.553339, 0.623639, 0.740499, 0.934469, 1.25689", \
            "0.59521, 0.669452, 0.712727, 0.783057, 0.900023, 1.09423, 1.41661", \
            "0.809341, 0.884935, 0.928194, 0.998405, 1.11515, 1.30908, 1.63172" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0339804, 0.109012, 0.164984, 0.260021, 0.421055, 0.690403, 1.13962", \
            "0.0339918, 0.109089, 0.165037, 0.260052, 0.421066, 0.690413, 1.13963", \
            "0.0336829, 0.109152, 0.165083, 0.260069, 0.421077, 0.690426, 1.13965", \
            "0.0316336, 0.108681, 0.16484, 0.260015, 0.4211, 0.69048, 1.13971", \
            "0.0319838, 0.1085, 0.164829, 0.26005, 0.421081, 0.690503, 1.13974", \
            "0.0334475, 0.108845, 0.165156, 0.260611, 0.421971, 0.691191, 1.1401", \
            "0.0351493, 0.109691, 0.165598, 0.260725, 0.421928, 0.691513, 1.14096" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.227066, 0.290429, 0.323176, 0.373724, 0.455665, 0.590678, 0.814845", \
            "0.260668, 0.324133, 0.356905, 0.407466, 0.489412, 0.624425, 0.848591", \
            "0.293776, 0.357244, 0.390035, 0.440617, 0.522572, 0.657591, 0.881762", \
            "0.353839, 0.417452, 0.450292, 0.500931, 0.582939, 0.717991, 0.94218", \
            "0.448053, 0.513728, 0.546667, 0.59751, 0.679683, 0.814844, 1.0391", \
            "0.582846, 0.653659, 0.68741, 0.73844, 0.820463, 0.955271, 1.1793", \
            "0.778872, 0.853457, 0.888202, 0.939736, 1.02201, 1.15708, 1.38112" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0255202, 0.0803053, 0.116811, 0.178399, 0.283647, 0.461267, 0.758723", \
            "0.0256516, 0.0803615, 0.116861, 0.178412, 0.283649, 0.461276, 0.758729", \
            "0.0257957, 0.080386, 0.116908, 0.178453, 0.283669, 0.461278, 0.758733", \
            "0.0262437, 0.0806771, 0.117031, 0.178498, 0.283681, 0.461292, 0.758742", \
            "0.0290481, 0.0816135, 0.117606, 0.1788, 0.283901, 0.461388, 0.758775", \
            "0.0336069, 0.085794, 0.120125, 0.17964, 0.283404, 0.460465, 0.758169", \
            "0.0386807, 0.0903183, 0.123684, 0.181782, 0.284457, 0.460838, 0.757671" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.075719, 0.0769228, 0.0773349, 0.0777465, 0.078087, 0.0783454, 0.0785453", \
            "0.0748767, 0.0759855, 0.0763662, 0.0767833, 0.0771519, 0.0774411, 0.0776656", \
            "0.0763351, 0.077355, 0.0776906, 0.0780955, 0.0784826, 0.0788045, 0.079061", \
            "0.0813803, 0.0822493, 0.0825272, 0.082903, 0.0833007, 0.0836678, 0.083977", \
            "0.0926882, 0.0934402, 0.0936796, 0.0940266, 0.0944034, 0.0947823, 0.0951307", \
            "0.113971, 0.114649, 0.114902, 0.115223, 0.115568, 0.115924, 0.116273", \
            "0.151161, 0.151871, 0.15217, 0.152489, 0.152819, 0.153149, 0.153477" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0787406, 0.0801109, 0.080509, 0.0808529, 0.0811397, 0.0813778, 0.0815808", \
            "0.0779947, 0.0793468, 0.0797537, 0.0801068, 0.0803992, 0.0806407, 0.0808448", \
            "0.0797229, 0.0810433, 0.0814541, 0.0818144, 0.0821141, 0.0823608, 0.0825672", \
            "0.0845247, 0.0857855, 0.0862023, 0.0865815, 0.086901, 0.0871629, 0.0873802", \
            "0.0948025, 0.0959761, 0.0963924, 0.0967922, 0.0971426, 0.0974331, 0.0976699", \
            "0.114882, 0.11594, 0.116342, 0.116757, 0.117144, 0.117474, 0.117743", \
            "0.151462, 0.152342, 0.15272, 0.153137, 0.153552, 0.153925, 0.154235" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.0378285;
      rise_capacitance : 0.0378285;
      rise_capacitance_range (0.0345524, 0.0382634);
      fall_capacitance : 0.0378285;
      fall_capacitance_range (0.0345524, 0.0382634);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.120164, 0.864614, 4.18334");
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.140672, 0.86515, 4.18305");
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00261455, -0.00384064, -0.00396489, -0.00357474, -0.00205453, 0.00197205, 0.011498");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0476181, 0.0464813, 0.0464882, 0.0469892, 0.0485847, 0.0526411, 0.0621151");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0219429;
      rise_capacitance : 0.0219493;
      rise_capacitance_range (0.0215497, 0.0223238);
      fall_capacitance : 0.0219364;
      fall_capacitance_range (0.0215476, 0.0223084);
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.124656, 0.13755, 0.132873", \
            "0.305495, 0.314139, 0.296619", \
            "0.694736, 0.813192, 0.888297" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.155125, 0.177097, 0.170751", \
            "0.329609, 0.341081, 0.332829", \
            "0.61119, 0.587944, 0.570754" \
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
            "-0.11675, -0.134722, -0.131887", \
            "-0.299036, -0.313445, -0.299236", \
            "-0.689284, -0.807943, -0.888609" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.142531, -0.173212, -0.16704", \
            "-0.31937, -0.337114, -0.331285", \
            "-0.604463, -0.58505, -0.570971" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0647338, 0.0646024, 0.0659894, 0.069694, 0.0778094, 0.0942577, 0.125459");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.10139, 0.102579, 0.104797, 0.109129, 0.116114, 0.127692, 0.148335");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00176128, -0.00230518, -0.00235075, -0.00214407, -0.0013775, 0.000629849, 0.00535853");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0254789, 0.0250857, 0.0251039, 0.0253864, 0.0262256, 0.0283045, 0.0330976");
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
}

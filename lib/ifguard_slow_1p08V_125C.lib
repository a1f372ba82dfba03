/* ifguard_slow_1p08V_125C: written by make characterise (python -m ifguard.characterise); do not edit */
library (ifguard_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ifguard_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ifguard_slow_1p08V_125C;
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
    cell_leakage_power : 1672.25;
    leakage_power () {
      value : 1863.55;
      when : "!A";
    }
    leakage_power () {
      value : 1480.94;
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
            "0.059315, 0.192536, 0.278825, 0.421282, 0.659677, 1.05693, 1.71897", \
            "0.0939199, 0.2267, 0.313171, 0.45578, 0.69428, 1.09159, 1.75367", \
            "0.122058, 0.255315, 0.341816, 0.484491, 0.723058, 1.12042, 1.78254", \
            "0.161768, 0.297684, 0.383941, 0.526513, 0.765058, 1.16243, 1.82457", \
            "0.213312, 0.355801, 0.441983, 0.584432, 0.822631, 1.21983, 1.88187", \
            "0.27477, 0.432313, 0.517744, 0.659649, 0.897731, 1.29457, 1.95619", \
            "0.341366, 0.528773, 0.613809, 0.755046, 0.992432, 1.38879, 2.05019" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0177754, 0.19827, 0.321456, 0.525226, 0.866448, 1.43517, 2.38304", \
            "0.0182594, 0.198272, 0.321457, 0.525226, 0.866449, 1.43517, 2.38304", \
            "0.0221305, 0.198278, 0.321458, 0.525227, 0.866449, 1.43517, 2.38304", \
            "0.0298132, 0.199122, 0.321799, 0.52523, 0.866449, 1.43517, 2.38304", \
            "0.0428214, 0.20148, 0.323422, 0.526315, 0.866866, 1.43517, 2.38304", \
            "0.0626686, 0.207522, 0.326658, 0.52872, 0.868617, 1.43625, 2.38332", \
            "0.092945, 0.226863, 0.337249, 0.534616, 0.872719, 1.43914, 2.38507" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0770816, 0.164439, 0.213942, 0.295159, 0.430794, 0.656639, 1.03292", \
            "0.110997, 0.198274, 0.247826, 0.329077, 0.464735, 0.690594, 1.06688", \
            "0.143782, 0.231803, 0.281383, 0.362659, 0.498336, 0.724208, 1.1005", \
            "0.192525, 0.287051, 0.336539, 0.417627, 0.553186, 0.77899, 1.15525", \
            "0.259423, 0.365386, 0.41549, 0.496905, 0.632277, 0.857597, 1.23356", \
            "0.349287, 0.474663, 0.525888, 0.607064, 0.742285, 0.967897, 1.34334", \
            "0.472464, 0.628142, 0.683878, 0.766606, 0.901634, 1.12653, 1.50191" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0205484, 0.113081, 0.1773, 0.284711, 0.465234, 0.766307, 1.26816", \
            "0.0206689, 0.113101, 0.177307, 0.284713, 0.465234, 0.766308, 1.26816", \
            "0.0236481, 0.113273, 0.17736, 0.284722, 0.465235, 0.766308, 1.26816", \
            "0.0325423, 0.116136, 0.178669, 0.284995, 0.46525, 0.766308, 1.26816", \
            "0.0469506, 0.123987, 0.184132, 0.288368, 0.466933, 0.766779, 1.26816", \
            "0.0684593, 0.139656, 0.194494, 0.29481, 0.471431, 0.76998, 1.27", \
            "0.100563, 0.171417, 0.218699, 0.310423, 0.480315, 0.7759, 1.27475" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.00909812, 0.0104643, 0.0105292, 0.0105615, 0.0105768, 0.0105836, 0.0105861", \
            "0.0086126, 0.009806, 0.00995866, 0.0100623, 0.0101259, 0.0101616, 0.0101807", \
            "0.00854724, 0.00959424, 0.00978128, 0.00992599, 0.0100257, 0.0100882, 0.0101248", \
            "0.0087808, 0.00958805, 0.00979182, 0.00997024, 0.0101103, 0.0102079, 0.0102703", \
            "0.00967852, 0.0101101, 0.0103043, 0.0104976, 0.0106689, 0.0108031, 0.0108979", \
            "0.0119935, 0.011802, 0.0119552, 0.0121328, 0.0123141, 0.0124752, 0.0126025", \
            "0.0173028, 0.0159872, 0.0160562, 0.0161783, 0.0163338, 0.0164971, 0.0166453" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0936, 0.156, 0.2592, 0.432, 0.72, 1.2");
          values ( \
            "0.0165992, 0.0177655, 0.0178189, 0.0178501, 0.0178683, 0.0178788, 0.0178847", \
            "0.0161556, 0.0172426, 0.0173376, 0.0173983, 0.0174358, 0.0174582, 0.0174714", \
            "0.0161514, 0.0171277, 0.0172561, 0.0173446, 0.0174023, 0.0174381, 0.0174598", \
            "0.0164894, 0.0171987, 0.017356, 0.0174754, 0.0175589, 0.0176132, 0.0176471", \
            "0.0175342, 0.0177405, 0.0179069, 0.0180498, 0.0181596, 0.0182359, 0.0182857", \
            "0.0200097, 0.0193646, 0.0195045, 0.0196488, 0.0197756, 0.0198729, 0.0199408", \
            "0.0253769, 0.0233864, 0.0234452, 0.0235501, 0.0236689, 0.023776, 0.0238598" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00626862;
      rise_capacitance : 0.00626809;
      rise_capacitance_range (0.00626731, 0.00626996);
      fall_capacitance : 0.00626915;
      fall_capacitance_range (0.00626915, 0.00627016);
    }
  }
  cell (ifg_dice_dff_1) {
    area : 151.2;
    cell_leakage_power : 4829.2;
    leakage_power () {
      value : 4065.71;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 4344.16;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 5201.43;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 4040.79;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 4898.06;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 5176.52;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 6033.79;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 4873.13;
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
            "0.305341, 0.426904, 0.496107, 0.607262, 0.791067, 1.09584, 1.60275", \
            "0.341088, 0.462263, 0.531411, 0.642619, 0.826521, 1.13138, 1.63834", \
            "0.375702, 0.496764, 0.565776, 0.676964, 0.860947, 1.16591, 1.67296", \
            "0.445514, 0.565803, 0.634533, 0.745592, 0.929653, 1.23481, 1.74206", \
            "0.584442, 0.701024, 0.769315, 0.880137, 1.06419, 1.36953, 1.87707", \
            "0.80926, 0.92499, 0.993189, 1.10401, 1.28782, 1.5931, 2.10075", \
            "1.1193, 1.23622, 1.30426, 1.41487, 1.59886, 1.90452, 2.41239" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.051693, 0.168777, 0.255857, 0.40347, 0.653366, 1.07119, 1.76796", \
            "0.051635, 0.16884, 0.255887, 0.403482, 0.65337, 1.0712, 1.76797", \
            "0.0518788, 0.168991, 0.255959, 0.403512, 0.653386, 1.07121, 1.76798", \
            "0.0516082, 0.169154, 0.256067, 0.403552, 0.653417, 1.07125, 1.76802", \
            "0.0484807, 0.168222, 0.255641, 0.403455, 0.653451, 1.07133, 1.76811", \
            "0.0500311, 0.168412, 0.256097, 0.403913, 0.653724, 1.07135, 1.76815", \
            "0.0526669, 0.169315, 0.256613, 0.404592, 0.654965, 1.07284, 1.76915" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.376102, 0.476586, 0.529873, 0.612923, 0.74833, 0.971942, 1.34347", \
            "0.410724, 0.511353, 0.56467, 0.647733, 0.783141, 1.00675, 1.37828", \
            "0.44555, 0.546219, 0.59955, 0.682625, 0.818038, 1.04165, 1.41318", \
            "0.514668, 0.615317, 0.66867, 0.751783, 0.88723, 1.11086, 1.4824", \
            "0.637975, 0.739043, 0.792486, 0.875708, 1.01125, 1.23496, 1.60655", \
            "0.8259, 0.931916, 0.985681, 1.06885, 1.20468, 1.42863, 1.80037", \
            "1.09448, 1.20984, 1.26519, 1.34921, 1.48489, 1.70838, 2.07932" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0387076, 0.128989, 0.18964, 0.291719, 0.465667, 0.758505, 1.24824", \
            "0.0388259, 0.129052, 0.18965, 0.291742, 0.465675, 0.758513, 1.24825", \
            "0.0389701, 0.129123, 0.189694, 0.291754, 0.465679, 0.758518, 1.24826", \
            "0.0391235, 0.129221, 0.189777, 0.291785, 0.4657, 0.758531, 1.24827", \
            "0.0400461, 0.129648, 0.189989, 0.291884, 0.46572, 0.758534, 1.24827", \
            "0.0456021, 0.131977, 0.19091, 0.292075, 0.465723, 0.758758, 1.2484", \
            "0.0529429, 0.139722, 0.196252, 0.294329, 0.465585, 0.756935, 1.24702" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0617173, 0.0627114, 0.0630296, 0.063318, 0.0635898, 0.0637973, 0.0639524", \
            "0.0607002, 0.0616355, 0.0619433, 0.0622417, 0.0625308, 0.062752, 0.0629161", \
            "0.0608778, 0.0617652, 0.0620522, 0.0623502, 0.0626532, 0.0628919, 0.0630705", \
            "0.0626041, 0.0633973, 0.0636422, 0.0639298, 0.0642502, 0.0645204, 0.0647305", \
            "0.0676865, 0.0683565, 0.0685564, 0.0688277, 0.0691558, 0.0694613, 0.0697159", \
            "0.0782086, 0.0787926, 0.0789604, 0.0792417, 0.0795572, 0.0798699, 0.0801536", \
            "0.0973289, 0.0978561, 0.0980931, 0.0983798, 0.0986813, 0.0989843, 0.0992745" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0646934, 0.0658954, 0.0662398, 0.0665341, 0.0667776, 0.0669786, 0.0671492", \
            "0.0636059, 0.0648043, 0.0651571, 0.0654576, 0.0657053, 0.0659093, 0.0660817", \
            "0.0639166, 0.0651026, 0.0654585, 0.0657642, 0.0660153, 0.0662214, 0.066395", \
            "0.065895, 0.0670536, 0.0674137, 0.0677293, 0.0679908, 0.0682032, 0.0683814", \
            "0.0706417, 0.0717669, 0.0721322, 0.0724671, 0.0727514, 0.0729833, 0.073173", \
            "0.0801142, 0.0812321, 0.0815978, 0.0819531, 0.082269, 0.0825312, 0.0827435", \
            "0.098198, 0.0992368, 0.0995986, 0.0999713, 0.100323, 0.100626, 0.100874" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.0352624;
      rise_capacitance : 0.0352624;
      rise_capacitance_range (0.0320488, 0.0375269);
      fall_capacitance : 0.0352624;
      fall_capacitance_range (0.0320488, 0.0375269);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.193406, 0.865231, 4.18313");
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.230516, 0.86512, 4.18302");
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00153097, -0.00250556, -0.00276251, -0.00279789, -0.00234586, -0.000860317, 0.00285025");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0386195, 0.0376077, 0.0373713, 0.0373275, 0.0376635, 0.03886, 0.0419769");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0215423;
      rise_capacitance : 0.0215547;
      rise_capacitance_range (0.0211782, 0.0219161);
      fall_capacitance : 0.02153;
      fall_capacitance_range (0.021165, 0.0218886);
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.210594, 0.229842, 0.221827", \
            "0.418667, 0.427416, 0.403432", \
            "0.943108, 1.03589, 1.09594" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.250438, 0.287842, 0.273151", \
            "0.460327, 0.489575, 0.473759", \
            "0.877108, 0.859919, 0.835946" \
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
            "-0.150344, -0.217337, -0.223683", \
            "-0.385283, -0.416683, -0.410091", \
            "-0.935768, -1.03079, -1.10033" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.187062, -0.269489, -0.271662", \
            "-0.409292, -0.472531, -0.473485", \
            "-0.863802, -0.853947, -0.838839" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0523715, 0.0518808, 0.0522924, 0.0539217, 0.0577707, 0.0656939, 0.0813605");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0804682, 0.0805931, 0.0814854, 0.0837074, 0.0877824, 0.0941119, 0.104766");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("-0.00123603, -0.00166964, -0.00179116, -0.00181249, -0.00160959, -0.000937719, 0.000750144");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0203812, 0.0200495, 0.0199712, 0.0199817, 0.0201956, 0.0208454, 0.0224643");
        }
      }
    }
  }
  cell (ifg_inv_2) {
    area : 12.096;
    cell_leakage_power : 557.495;
    leakage_power () {
      value : 366.416;
      when : "!A";
    }
    leakage_power () {
      value : 748.574;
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
            "0.0281177, 0.156927, 0.243165, 0.385613, 0.624013, 1.02127, 1.68332", \
            "0.0573028, 0.191255, 0.277788, 0.420498, 0.659098, 1.0565, 1.71864", \
            "0.0752328, 0.22598, 0.312505, 0.455289, 0.69399, 1.09148, 1.75368", \
            "0.0999662, 0.296563, 0.38287, 0.525549, 0.764263, 1.16182, 1.8241", \
            "0.133586, 0.422759, 0.524761, 0.667348, 0.905765, 1.30318, 1.96544", \
            "0.179892, 0.600303, 0.75417, 0.943985, 1.19001, 1.58682, 2.2486", \
            "0.24545, 0.840243, 1.07079, 1.3581, 1.71518, 2.15625, 2.81706" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0192473, 0.200106, 0.323328, 0.527121, 0.868357, 1.43708, 2.38496", \
            "0.0346172, 0.200109, 0.32333, 0.527123, 0.868358, 1.43708, 2.38496", \
            "0.050497, 0.200485, 0.32333, 0.527122, 0.868357, 1.43708, 2.38496", \
            "0.0755221, 0.217716, 0.327034, 0.527122, 0.868358, 1.43708, 2.38496", \
            "0.113844, 0.287538, 0.372916, 0.543677, 0.868429, 1.43708, 2.38496", \
            "0.174513, 0.435085, 0.525162, 0.656187, 0.923883, 1.44331, 2.38496", \
            "0.276144, 0.662509, 0.799303, 0.9667, 1.18511, 1.59915, 2.42403" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0205876, 0.0933933, 0.142352, 0.223268, 0.358722, 0.584457, 0.960667", \
            "0.0445545, 0.12907, 0.178122, 0.259112, 0.394617, 0.620385, 0.996618", \
            "0.0575768, 0.164765, 0.213776, 0.294759, 0.430271, 0.656049, 1.03229", \
            "0.0738989, 0.232038, 0.285786, 0.366592, 0.502007, 0.727735, 1.10395", \
            "0.0917877, 0.33027, 0.411359, 0.510551, 0.646338, 0.871743, 1.24776", \
            "0.107054, 0.46272, 0.587431, 0.739227, 0.925593, 1.16076, 1.53594", \
            "0.110435, 0.628842, 0.819615, 1.05383, 1.34097, 1.68966, 2.1151" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0102612, 0.106016, 0.171257, 0.279158, 0.459833, 0.760959, 1.26284", \
            "0.0267353, 0.106032, 0.171261, 0.279159, 0.459835, 0.76096, 1.26284", \
            "0.040949, 0.112653, 0.172028, 0.279159, 0.459835, 0.76096, 1.26284", \
            "0.0644998, 0.144258, 0.190466, 0.283739, 0.459835, 0.76096, 1.26284", \
            "0.10258, 0.222103, 0.263143, 0.331397, 0.477809, 0.761226, 1.26284", \
            "0.164437, 0.351809, 0.411924, 0.486987, 0.593274, 0.818889, 1.27022", \
            "0.268301, 0.561711, 0.656029, 0.768914, 0.908702, 1.08762, 1.42931" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00588723, 0.00643438, 0.00645191, 0.00637943, 0.00610379, 0.00546004, 0.00421397", \
            "0.0057049, 0.00616605, 0.00626024, 0.00626019, 0.00604671, 0.00545132, 0.00423984", \
            "0.0058077, 0.00604505, 0.00614772, 0.00617805, 0.00600455, 0.00544711, 0.00426572", \
            "0.00614769, 0.00600469, 0.00606412, 0.00609535, 0.00595998, 0.00545558, 0.0043256", \
            "0.00701607, 0.00625301, 0.00618772, 0.00613996, 0.00599475, 0.00553515, 0.00447163", \
            "0.00904109, 0.00722448, 0.00691449, 0.00664967, 0.00636811, 0.00587667, 0.00484464", \
            "0.0135091, 0.00991046, 0.00914583, 0.00842041, 0.00774207, 0.00700354, 0.00589112" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "-0.00033334, 6.11489e-05, 8.05685e-05, 9.27874e-05, 0.000100359, 0.000104902, 0.000107527", \
            "-0.000581119, -9.34784e-05, -2.36665e-05, 2.53747e-05, 5.81183e-05, 7.89277e-05, 9.17424e-05", \
            "-0.000486056, -0.000176887, -8.98958e-05, -2.20335e-05, 2.64587e-05, 5.86514e-05, 7.90811e-05", \
            "-0.0001286, -0.000208919, -0.000138682, -6.80361e-05, -9.1192e-06, 3.39017e-05, 6.28558e-05", \
            "0.000795944, 2.79074e-05, -1.2137e-05, -1.04911e-05, 1.32533e-05, 4.12901e-05, 6.47043e-05", \
            "0.0029153, 0.00103457, 0.000725315, 0.000490961, 0.000334654, 0.000241438, 0.000188047", \
            "0.00749413, 0.00390376, 0.00308261, 0.00232502, 0.00167786, 0.00117617, 0.000814535" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0057896;
      rise_capacitance : 0.00578879;
      rise_capacitance_range (0.00578866, 0.00579003);
      fall_capacitance : 0.0057904;
      fall_capacitance_range (0.00578941, 0.0057904);
    }
  }
}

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
            "0.268815, 0.387454, 0.455919, 0.56668, 0.750311, 1.05499, 1.56185", \
            "0.305379, 0.423555, 0.49198, 0.602803, 0.786536, 1.09132, 1.59825", \
            "0.34158, 0.459317, 0.527633, 0.638453, 0.822282, 1.12718, 1.6342", \
            "0.415463, 0.531607, 0.599696, 0.710463, 0.894407, 1.19951, 1.70674", \
            "0.558387, 0.670616, 0.73843, 0.849061, 1.03304, 1.33835, 1.84584", \
            "0.775564, 0.887959, 0.95586, 1.06666, 1.25046, 1.55572, 2.06332", \
            "1.0728, 1.18694, 1.25487, 1.36546, 1.54942, 1.855, 2.36287" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0521438, 0.166166, 0.253834, 0.402271, 0.652772, 1.07088, 1.76773", \
            "0.0519861, 0.166175, 0.253845, 0.402276, 0.652778, 1.07088, 1.76773", \
            "0.0517115, 0.166164, 0.253849, 0.402279, 0.652782, 1.07088, 1.76773", \
            "0.0500712, 0.165921, 0.253774, 0.402262, 0.652777, 1.07089, 1.76773", \
            "0.0457283, 0.164821, 0.253365, 0.402168, 0.652774, 1.07089, 1.76774", \
            "0.0454565, 0.165456, 0.254197, 0.402802, 0.653119, 1.07084, 1.76771", \
            "0.0464723, 0.166308, 0.254679, 0.403383, 0.654101, 1.07218, 1.76862" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.35471, 0.453402, 0.506266, 0.589022, 0.724276, 0.947785, 1.31925", \
            "0.389557, 0.488215, 0.54109, 0.623859, 0.759111, 0.982631, 1.35409", \
            "0.424776, 0.523405, 0.576283, 0.659059, 0.79432, 1.01784, 1.38931", \
            "0.494432, 0.592984, 0.645874, 0.728683, 0.863977, 1.08752, 1.459", \
            "0.617628, 0.716247, 0.769204, 0.852112, 0.987509, 1.21113, 1.58266", \
            "0.807918, 0.907705, 0.960645, 1.04339, 1.17892, 1.40276, 1.77442", \
            "1.08051, 1.1862, 1.23967, 1.32282, 1.45825, 1.68171, 2.05273" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0372833, 0.127642, 0.188555, 0.290981, 0.465216, 0.758192, 1.24794", \
            "0.0373262, 0.127669, 0.188547, 0.290981, 0.465214, 0.758188, 1.24794", \
            "0.0373355, 0.127693, 0.188556, 0.290987, 0.465218, 0.75819, 1.24794", \
            "0.0374804, 0.127764, 0.188617, 0.291006, 0.465221, 0.758198, 1.24795", \
            "0.0381001, 0.128032, 0.188743, 0.291057, 0.465238, 0.7582, 1.24795", \
            "0.0406347, 0.128502, 0.188547, 0.290734, 0.465061, 0.758363, 1.2481", \
            "0.0481581, 0.131514, 0.190443, 0.291357, 0.464574, 0.756786, 1.24692" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0487136, 0.0496318, 0.0499289, 0.0502383, 0.0504892, 0.0506806, 0.0508223", \
            "0.0478332, 0.0486947, 0.0489894, 0.0493107, 0.0495798, 0.0497874, 0.0499408", \
            "0.0480403, 0.0488538, 0.0491379, 0.0494618, 0.0497466, 0.0499733, 0.0501421", \
            "0.0498479, 0.0505692, 0.0508337, 0.0511534, 0.0514593, 0.0517192, 0.0519202", \
            "0.0549499, 0.0555749, 0.0558348, 0.0561408, 0.0564576, 0.0567521, 0.0569964", \
            "0.0650862, 0.0657151, 0.0659757, 0.0662624, 0.0665684, 0.0668719, 0.0671457", \
            "0.0831876, 0.0839878, 0.0842491, 0.0845277, 0.0848193, 0.0851133, 0.0853945" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0589969, 0.0601984, 0.060531, 0.0608131, 0.0610459, 0.0612354, 0.061398", \
            "0.058114, 0.0593072, 0.0596443, 0.0599313, 0.060168, 0.0603607, 0.0605239", \
            "0.0584806, 0.0596658, 0.060005, 0.0602949, 0.0605355, 0.0607303, 0.060896", \
            "0.0604296, 0.0615955, 0.0619382, 0.0622387, 0.0624887, 0.062691, 0.0628606", \
            "0.0650272, 0.0661634, 0.0665141, 0.0668354, 0.06711, 0.0673325, 0.0675144", \
            "0.0739817, 0.0751511, 0.075508, 0.0758529, 0.0761599, 0.0764125, 0.0766169", \
            "0.0911693, 0.0922484, 0.0926056, 0.0929673, 0.0933059, 0.0935951, 0.093831" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      max_transition : 2.5074;
      capacitance : 0.0356136;
      rise_capacitance : 0.0356136;
      rise_capacitance_range (0.0324286, 0.0378909);
      fall_capacitance : 0.0356136;
      fall_capacitance_range (0.0324286, 0.0378909);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.181688, 0.865314, 4.18321");
        }
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          values ("0.251023, 0.864748, 4.18348");
        }
      }
      internal_power () {
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00102794, 0.000135002, -9.07002e-05, -8.76987e-05, 0.000420179, 0.00199772, 0.00587559");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0347856, 0.0338591, 0.0336524, 0.0336326, 0.033981, 0.0351944, 0.038339");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.0203075;
      rise_capacitance : 0.0203179;
      rise_capacitance_range (0.0201777, 0.0204464);
      fall_capacitance : 0.0202971;
      fall_capacitance_range (0.0201701, 0.0204211);
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.227, 0.24988, 0.201805", \
            "0.436889, 0.457081, 0.404757", \
            "0.954654, 1.05888, 1.13824" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "0.292625, 0.327306, 0.31178", \
            "0.499791, 0.528659, 0.511227", \
            "0.91073, 0.900974, 0.87226" \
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
            "-0.107375, -0.218852, -0.202664", \
            "-0.390428, -0.426467, -0.409061", \
            "-0.94759, -1.04413, -1.13879" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 2.5074");
          index_2 ("0.0186, 0.51636, 2.5074");
          values ( \
            "-0.215969, -0.312013, -0.311682", \
            "-0.454539, -0.513427, -0.513439", \
            "-0.904876, -0.899264, -0.876964" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0657937, 0.0653895, 0.0658733, 0.0675988, 0.0713862, 0.0796822, 0.096672");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0891097, 0.0890083, 0.0898201, 0.091973, 0.095882, 0.102474, 0.113647");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00126228, 0.000741384, 0.000565702, 0.000485897, 0.000645527, 0.00129251, 0.00297039");
        }
        fall_power (passive_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0193068, 0.0188872, 0.0187635, 0.018724, 0.0188981, 0.019523, 0.0211309");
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
  cell (ifg_tiehi) {
    area : 15.12;
    cell_leakage_power : 10.2319;
    pin (L_HI) {
      direction : "output";
      function : "1";
      max_capacitance : 1.2;
    }
  }
  cell (ifg_tielo) {
    area : 15.12;
    cell_leakage_power : 8.82516;
    pin (L_LO) {
      direction : "output";
      function : "0";
      max_capacitance : 1.2;
    }
  }
}

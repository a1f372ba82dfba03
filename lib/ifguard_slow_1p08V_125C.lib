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

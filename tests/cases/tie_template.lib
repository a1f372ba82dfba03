/* A library of one delay template, for the tests of the tie bench's load grid */
library (tie_template) {
  capacitive_load_unit (1,pf);
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0936, 1.2");
  }
}

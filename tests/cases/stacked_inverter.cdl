* Clocked inverter with one stack node of each kind, for the tests of strike senses
.SUBCKT stacked_inverter A EN ENB Y VDD VSS
MP1 PMID A VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MP2 Y ENB PMID VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MN2 Y EN NMID VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MN1 NMID A VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
.ENDS

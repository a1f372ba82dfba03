* Nodes of each diffusion kind, for the tests of tie strike senses: NLOW on n+ only, PHIGH on p+ only, Y on both,
* and A on gates only
.SUBCKT tie_senses A Y VDD VSS
MN0 NLOW A VSS sub sg13_lv_nmos w=0.42u l=0.13u ng=1
MP0 PHIGH A VDD well sg13_lv_pmos w=0.6u l=0.13u ng=1
MN1 Y PHIGH VSS sub sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 Y NLOW VDD well sg13_lv_pmos w=0.6u l=0.13u ng=1
RPRING VSS sub ptap1 A=1p P=4u
RNRING VDD well ntap1 A=1p P=4u
.ENDS tie_senses

* ifg_buf_4 buffer
.SUBCKT ifg_buf_4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* Input stage, one finger of each band
MN0 net1 A VSS sub sg13_lv_nmos w=1.6u l=0.13u ng=1
MP0 net1 A VDD well sg13_lv_pmos w=1.78u l=0.13u ng=1
* Output stage, two fingers of each band
MN1 X net1 VSS sub sg13_lv_nmos w=1.6u l=0.13u ng=1
MN2 X net1 VSS sub sg13_lv_nmos w=1.6u l=0.13u ng=1
MP1 X net1 VDD well sg13_lv_pmos w=1.78u l=0.13u ng=1
MP2 X net1 VDD well sg13_lv_pmos w=1.78u l=0.13u ng=1
* Guard rings as the kit's tap devices, area and perimeter from the row template
RPRING VSS sub ptap1 A=2.727p P=23.52u
RNRING VDD well ntap1 A=2.781p P=24.24u
.ENDS ifg_buf_4

* ifg_inv_2 inverter, with the bodies on the rails and the rings as subcircuit calls that the kit LVS does not read as devices
.SUBCKT ifg_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* One finger of each band, the whole channel width that the row gives
MN0 Y A VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.78u l=0.13u ng=1
* Guard rings
XPRING VSS VSS ptap1
XNRING VDD VDD ntap1
.ENDS ifg_inv_2

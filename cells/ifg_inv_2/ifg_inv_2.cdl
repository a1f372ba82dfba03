* ifg_inv_2 inverter
.SUBCKT ifg_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* One finger of each band, the whole channel width that the row gives
MN0 Y A VSS sub sg13_lv_nmos w=1.6u l=0.13u ng=1
MP0 Y A VDD well sg13_lv_pmos w=1.78u l=0.13u ng=1
* Guard rings as the kit's tap devices, area and perimeter from the row template
RPRING VSS sub ptap1 A=1.863p P=17.76u
RNRING VDD well ntap1 A=1.917p P=18.48u
.ENDS ifg_inv_2

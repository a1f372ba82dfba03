* ifg_tap well and substrate ties
.SUBCKT ifg_tap VDD VSS
*.PININFO VDD:B VSS:B
* Guard rings as the kit's tap devices, area and perimeter from the row template
RPRING VSS sub ptap1 A=1.287p P=13.92u
RNRING VDD well ntap1 A=1.341p P=14.64u
.ENDS ifg_tap

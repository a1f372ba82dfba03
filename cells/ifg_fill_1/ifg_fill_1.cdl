* ifg_fill_1 filler, one site
.SUBCKT ifg_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
* Ring bars as the kit's tap devices, two bars in each band, area and perimeter from the row template
RPBARS VSS sub ptap1 A=0.288p P=3.12u
RNBARS VDD well ntap1 A=0.288p P=3.12u
.ENDS ifg_fill_1

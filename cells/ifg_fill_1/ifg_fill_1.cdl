* ifg_fill_1 filler, one site
.SUBCKT ifg_fill_1 VDD VSS
*.PININFO VDD:B VSS:B
* Tie plates that continue the rings
XPPLATE VSS VSS ptap1
XNPLATE VDD VDD ntap1
.ENDS ifg_fill_1

* ifg_tap well and substrate ties
.SUBCKT ifg_tap VDD VSS
*.PININFO VDD:B VSS:B
* Tie plates
XPPLATE VSS VSS ptap1
XNPLATE VDD VDD ntap1
.ENDS ifg_tap

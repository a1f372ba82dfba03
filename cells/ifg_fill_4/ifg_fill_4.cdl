* ifg_fill_4 filler, four sites, with a p+ plate for Activ density
.SUBCKT ifg_fill_4 VDD VSS
*.PININFO VDD:B VSS:B
* Guard rings as the kit's tap devices. The p+ ring, 1.92 by 2.97 um, holds a plate 0.96 um wide that
* joins its bottom and middle bars and leaves two holes of 0.33 by 2.37 um; the n+ ring is the row
* template's closed ring of four sites
RPRING VSS sub ptap1 A=4.1382p P=20.58u
RNRING VDD well ntap1 A=1.917p P=18.48u
.ENDS ifg_fill_4

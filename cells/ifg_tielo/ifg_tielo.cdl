* ifg_tielo constant 0
.SUBCKT ifg_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
* A chain of four devices started by a diode-connected PMOS. Each node is held by one device type, whose
* diffusion a strike can only push the way the node already is: n1 and n3 high on p+, n2 and L_LO low on n+
MP0 n1 n1 VDD well sg13_lv_pmos w=0.6u l=0.13u ng=1
MN0 n2 n1 VSS sub sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 n3 n2 VDD well sg13_lv_pmos w=0.6u l=0.13u ng=1
MN1 L_LO n3 VSS sub sg13_lv_nmos w=0.8u l=0.13u ng=1
* Guard rings as the kit's tap devices, area and perimeter from the row template's closed rings of five sites
RPRING VSS sub ptap1 A=2.151p P=19.68u
RNRING VDD well ntap1 A=2.205p P=20.4u
.ENDS ifg_tielo

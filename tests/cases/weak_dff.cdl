* Unhardened master-slave flip-flop of minimum devices, for the tests of the strike bench
.SUBCKT weak_dff CLK D Q VDD VSS
MN1 CKB CLK VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MP1 CKB CLK VDD VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
MN2 CK CKB VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MP2 CK CKB VDD VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
MN3 D CKB MA VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MP3 D CK MA VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
MN4 MB MA VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MP4 MB MA VDD VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
MN5 MF MB VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MP5 MF MB VDD VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
MN6 MF CK MA VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MP6 MF CKB MA VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
MN7 MB CK SA VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MP7 MB CKB SA VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
MN8 SB SA VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MP8 SB SA VDD VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
MN9 SF SB VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MP9 SF SB VDD VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
MN10 SF CKB SA VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MP10 SF CK SA VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
MN11 Q SA VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MP11 Q SA VDD VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
.ENDS

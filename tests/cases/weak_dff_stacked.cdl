* Unhardened master-slave flip-flop whose master is written by a clocked inverter, so that its write stack
* nodes NM and PM each have one kind of diffusion, for the tests of strike senses
.SUBCKT weak_dff_stacked CLK D Q VDD VSS
MN1 CKB CLK VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MP1 CKB CLK VDD VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
MN2 CK CKB VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MP2 CK CKB VDD VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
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
MN12 DB D VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MP12 DB D VDD VDD sg13_lv_pmos m=1 w=150n l=130n ng=1
MP3A PM DB VDD VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MP3B MA CK PM VDD sg13_lv_pmos m=1 w=300n l=130n ng=1
MN3B MA CKB NM VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
MN3A NM DB VSS VSS sg13_lv_nmos m=1 w=150n l=130n ng=1
.ENDS

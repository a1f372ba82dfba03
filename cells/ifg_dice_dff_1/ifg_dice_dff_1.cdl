* ifg_dice_dff_1 DICE flip-flop, rising edge
.SUBCKT ifg_dice_dff_1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* Master loop M0 to M3, transparent while CLK is low; Mi pulled up under M(i-1), down under M(i+1)
MPMK0 M0 M3 VDD well sg13_lv_pmos w=0.42u l=0.13u ng=1
MNMK0 M0 M1 VSS sub sg13_lv_nmos w=0.42u l=0.13u ng=1
MPMK1 M1 M0 VDD well sg13_lv_pmos w=0.42u l=0.13u ng=1
MNMK1 M1 M2 VSS sub sg13_lv_nmos w=0.42u l=0.13u ng=1
MPMK2 M2 M1 VDD well sg13_lv_pmos w=0.42u l=0.13u ng=1
MNMK2 M2 M3 VSS sub sg13_lv_nmos w=0.42u l=0.13u ng=1
MPMK3 M3 M2 VDD well sg13_lv_pmos w=0.42u l=0.13u ng=1
MNMK3 M3 M0 VSS sub sg13_lv_nmos w=0.42u l=0.13u ng=1
* Local clocks, one inverter of CLK for each master node, shared with the slave node that it feeds
MPC0 CKB0 CLK VDD well sg13_lv_pmos w=0.64u l=0.13u ng=1
MNC0 CKB0 CLK VSS sub sg13_lv_nmos w=0.42u l=0.13u ng=1
MPC1 CKB1 CLK VDD well sg13_lv_pmos w=0.64u l=0.13u ng=1
MNC1 CKB1 CLK VSS sub sg13_lv_nmos w=0.42u l=0.13u ng=1
MPC2 CKB2 CLK VDD well sg13_lv_pmos w=0.64u l=0.13u ng=1
MNC2 CKB2 CLK VSS sub sg13_lv_nmos w=0.42u l=0.13u ng=1
MPC3 CKB3 CLK VDD well sg13_lv_pmos w=0.64u l=0.13u ng=1
MNC3 CKB3 CLK VSS sub sg13_lv_nmos w=0.42u l=0.13u ng=1
* Master data of M1 and M3, one inverter of D for each
MPMD1 MD1 D VDD well sg13_lv_pmos w=0.64u l=0.13u ng=1
MNMD1 MD1 D VSS sub sg13_lv_nmos w=0.42u l=0.13u ng=1
MPMD3 MD3 D VDD well sg13_lv_pmos w=0.64u l=0.13u ng=1
MNMD3 MD3 D VSS sub sg13_lv_nmos w=0.42u l=0.13u ng=1
* Master writes, a clocked inverter into each node: M0 and M2 from D, M1 from MD1, M3 from MD3
MPMW0 MWP0 D VDD well sg13_lv_pmos w=1.2u l=0.13u ng=1
MPME0 M0 CLK MWP0 well sg13_lv_pmos w=1.2u l=0.13u ng=1
MNME0 M0 CKB0 MWN0 sub sg13_lv_nmos w=0.84u l=0.13u ng=1
MNMW0 MWN0 D VSS sub sg13_lv_nmos w=0.84u l=0.13u ng=1
MPMW1 MWP1 MD1 VDD well sg13_lv_pmos w=1.2u l=0.13u ng=1
MPME1 M1 CLK MWP1 well sg13_lv_pmos w=1.2u l=0.13u ng=1
MNME1 M1 CKB1 MWN1 sub sg13_lv_nmos w=0.84u l=0.13u ng=1
MNMW1 MWN1 MD1 VSS sub sg13_lv_nmos w=0.84u l=0.13u ng=1
MPMW2 MWP2 D VDD well sg13_lv_pmos w=1.2u l=0.13u ng=1
MPME2 M2 CLK MWP2 well sg13_lv_pmos w=1.2u l=0.13u ng=1
MNME2 M2 CKB2 MWN2 sub sg13_lv_nmos w=0.84u l=0.13u ng=1
MNMW2 MWN2 D VSS sub sg13_lv_nmos w=0.84u l=0.13u ng=1
MPMW3 MWP3 MD3 VDD well sg13_lv_pmos w=1.2u l=0.13u ng=1
MPME3 M3 CLK MWP3 well sg13_lv_pmos w=1.2u l=0.13u ng=1
MNME3 M3 CKB3 MWN3 sub sg13_lv_nmos w=0.84u l=0.13u ng=1
MNMW3 MWN3 MD3 VSS sub sg13_lv_nmos w=0.84u l=0.13u ng=1
* Slave loop S0 to S3, transparent while CLK is high
MPSK0 S0 S3 VDD well sg13_lv_pmos w=0.42u l=0.13u ng=1
MNSK0 S0 S1 VSS sub sg13_lv_nmos w=0.42u l=0.13u ng=1
MPSK1 S1 S0 VDD well sg13_lv_pmos w=0.42u l=0.13u ng=1
MNSK1 S1 S2 VSS sub sg13_lv_nmos w=0.42u l=0.13u ng=1
MPSK2 S2 S1 VDD well sg13_lv_pmos w=0.42u l=0.13u ng=1
MNSK2 S2 S3 VSS sub sg13_lv_nmos w=0.42u l=0.13u ng=1
MPSK3 S3 S2 VDD well sg13_lv_pmos w=0.42u l=0.13u ng=1
MNSK3 S3 S0 VSS sub sg13_lv_nmos w=0.42u l=0.13u ng=1
* Slave writes, a clocked inverter from one master node each, enabled by that node's local clock:
* S0 from M0, S1 from M3, S2 from M2, S3 from M1
MPSW0 SWP0 M0 VDD well sg13_lv_pmos w=1.2u l=0.13u ng=1
MPSE0 S0 CKB0 SWP0 well sg13_lv_pmos w=1.2u l=0.13u ng=1
MNSE0 S0 CLK SWN0 sub sg13_lv_nmos w=0.84u l=0.13u ng=1
MNSW0 SWN0 M0 VSS sub sg13_lv_nmos w=0.84u l=0.13u ng=1
MPSW1 SWP1 M3 VDD well sg13_lv_pmos w=1.2u l=0.13u ng=1
MPSE1 S1 CKB3 SWP1 well sg13_lv_pmos w=1.2u l=0.13u ng=1
MNSE1 S1 CLK SWN1 sub sg13_lv_nmos w=0.84u l=0.13u ng=1
MNSW1 SWN1 M3 VSS sub sg13_lv_nmos w=0.84u l=0.13u ng=1
MPSW2 SWP2 M2 VDD well sg13_lv_pmos w=1.2u l=0.13u ng=1
MPSE2 S2 CKB2 SWP2 well sg13_lv_pmos w=1.2u l=0.13u ng=1
MNSE2 S2 CLK SWN2 sub sg13_lv_nmos w=0.84u l=0.13u ng=1
MNSW2 SWN2 M2 VSS sub sg13_lv_nmos w=0.84u l=0.13u ng=1
MPSW3 SWP3 M1 VDD well sg13_lv_pmos w=1.2u l=0.13u ng=1
MPSE3 S3 CKB1 SWP3 well sg13_lv_pmos w=1.2u l=0.13u ng=1
MNSE3 S3 CLK SWN3 sub sg13_lv_nmos w=0.84u l=0.13u ng=1
MNSW3 SWN3 M1 VSS sub sg13_lv_nmos w=0.84u l=0.13u ng=1
* Output, a C-element of S1 and S3, which both store not D, as two stacks of the 0.8n and 1.2p inverter
* that it replaces, in parallel and mirrored about the Q drain; Q is driven only while S1 and S3 agree
MNQ3A Q S3 QNA sub sg13_lv_nmos w=0.8u l=0.13u ng=1
MNQ1A QNA S1 VSS sub sg13_lv_nmos w=0.8u l=0.13u ng=1
MNQ3B Q S3 QNB sub sg13_lv_nmos w=0.8u l=0.13u ng=1
MNQ1B QNB S1 VSS sub sg13_lv_nmos w=0.8u l=0.13u ng=1
MPQ3A Q S3 QPA well sg13_lv_pmos w=1.2u l=0.13u ng=1
MPQ1A QPA S1 VDD well sg13_lv_pmos w=1.2u l=0.13u ng=1
MPQ3B Q S3 QPB well sg13_lv_pmos w=1.2u l=0.13u ng=1
MPQ1B QPB S1 VDD well sg13_lv_pmos w=1.2u l=0.13u ng=1
* Guard rings as the kit's tap devices, area and perimeter from the row template at the drawn 50 sites
RPRING VSS sub ptap1 A=15.111p P=106.08u
RNRING VDD well ntap1 A=15.165p P=106.8u
.ENDS ifg_dice_dff_1

* C bridges the two pull-down stacks
.subckt case_bridge Y A B C D E VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP3 Y D VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP4 Y E VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 Y B n2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 n1 C n2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN3 n1 D VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN4 n2 E VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

* both networks conduct for A=0 B=1
.subckt case_fight Y A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

* cross-coupled NOR pair
.subckt case_latch Q QN R S VDD VSS
XP0 p1 R VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Q QN p1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Q R VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 Q QN VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP2 p2 S VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP3 QN Q p2 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN2 QN S VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN3 QN Q VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

* pMOS bulk on its own well port
.subckt case_well Y A VDD VNW VSS
XP0 Y A VDD VNW sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

* n1 has no pull-down
.subckt case_float Y A VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y n1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 Y n1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

* XP0 is wider but not on Y
.subckt case_stage_ab Y A B VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=2.00u l=130.00n ng=1 m=1
XP1 Y B n1 VDD sg13_lv_pmos w=1.50u l=130.00n ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=900.00n l=130.00n ng=1 m=1
.ends

.subckt case_stage_ba Y A B VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=2.00u l=130.00n ng=1 m=1
XP1 Y B n1 VDD sg13_lv_pmos w=800.00n l=130.00n ng=1 m=2
XN0 Y A VSS VSS sg13_lv_nmos w=900.00n l=130.00n ng=1 m=1
XN1 Y B VSS VSS sg13_lv_nmos w=500.00n l=130.00n ng=1 m=1
.ends

.subckt case_nand5 Y A B C D E VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP3 Y D VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP4 Y E VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 n1 B n2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 n2 C n3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN3 n3 D n4 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN4 n4 E VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

.subckt case_nand6 Y A B C D E F VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP3 Y D VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP4 Y E VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP5 Y F VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 n1 B n2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 n2 C n3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN3 n3 D n4 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN4 n4 E n5 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN5 n5 F VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

* seven inputs, past the reader's limit of six
.subckt case_nand7 Y A B C D E F G VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP3 Y D VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP4 Y E VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP5 Y F VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP6 Y G VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 n1 B n2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 n2 C n3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN3 n3 D n4 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN4 n4 E n5 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN5 n5 F n6 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN6 n6 G VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

* an inverter written here under the kit's own name, so that the kit's Liberty has a cell to compare it with
.subckt sg13g2_inv_1 Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

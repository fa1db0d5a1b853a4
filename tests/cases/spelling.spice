.SUBCKT case_spelled Y A VDD VSS
* pull-down written over two lines
XN0 Y A VSS VSS
+ sg13_lv_nmos w = 1.48u l=0.13u
+ ng=2 m=1 $ two fingers
XP0 Y A VDD VDD sg13_lv_pmos w=1120n l=130n ng=1 m=2
.ENDS

.subckt case_twice Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

.subckt case_twice Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends

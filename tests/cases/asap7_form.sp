* Design:	case_nand2
* Program:	"Calibre xACT 3D"

* Start of included file case_nand2.pex.sp.pex

.subckt PM_case_nand2%6 vss 2 3 1
c1 1 vss 0.000800008f $X=0.108 $Y=0.0675
r1 2 1 0.209877 $w=8.1e-08 $l=1.7e-08 $layer=N_src_drn $thickness=1e-09
+ $X=0.0906 $Y=0.0675 $X2=0.108 $Y2=0.0675
r2 3 1 0.209877 $w=8.1e-08 $l=1.7e-08 $layer=N_src_drn $thickness=1e-09
+ $X=0.1253 $Y=0.0675 $X2=0.108 $Y2=0.0675
.ends

.subckt PM_case_nand2%A vss 9 4 6 1
c1 1 vss 0.00696817f $X=0.072 $Y=0.135
r1 9 2 4.31401 $w=1.3e-08 $l=1.85e-08 $layer=M1 $thickness=3.6e-08
r2 2 1 3.86521 $w=1.8e-08 $l=1e-08 $layer=LIG $thickness=4.8e-08
r3 1 4 14.6259 $w=2.1e-08 $l=4.3e-08 $layer=Gate_1 $thickness=5.6e-08
r4 1 6 14.6259 $w=2.1e-08 $l=4.3e-08 $layer=Gate_1 $thickness=5.6e-08
.ends

.subckt PM_case_nand2%B vss 9 4 6 1
c1 1 vss 0.00193893f $X=0.135 $Y=0.135
r1 9 1 7.07951 $w=1.89474e-08 $layer=LIG $thickness=5.17895e-08
r2 1 4 14.6259 $w=2.1e-08 $l=4.3e-08 $layer=Gate_1 $thickness=5.6e-08
r3 1 6 14.6259 $w=2.1e-08 $l=4.3e-08 $layer=Gate_1 $thickness=5.6e-08
.ends

.subckt PM_case_nand2%Y vss 9 5 7 1
c1 1 vss 0.00777317f $X=0.108 $Y=0.216
r1 9 1 19.3796 $a=3.24e-16 $layer=V0LISD
r2 1 7 0.268519 $w=5.4e-08 $l=1.45e-08 $layer=P_src_drn $thickness=1e-09
r3 9 5 0.154321 $w=8.1e-08 $l=1.25e-08 $layer=N_src_drn $thickness=1e-09
.ends

* End of included file case_nand2.pex.sp.pex

.subckt case_nand2 VSS VDD A B Y
M0 N_M0_d N_M0_g vss VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g N_M1_s VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.027
M2 N_M2_d N_M2_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.189
M3 VDD N_M3_g N_M3_s vdd pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.125 $Y=0.189
r_y N_M3_s N_M2_d 0.0462963
x_PM_case_nand2%6 vss N_M0_d N_M1_s N_6_1 PM_case_nand2%6
x_PM_case_nand2%A vss A N_M0_g N_M2_g N_A_1 PM_case_nand2%A
x_PM_case_nand2%B vss B N_M1_g N_M3_g N_B_1
+ PM_case_nand2%B
x_PM_case_nand2%Y vss Y N_M1_d N_M2_d N_Y_1 PM_case_nand2%Y
cc_1 N_6_1 N_A_1 0.016873f $X=0.108 $Y=0.0675
cc_2 N_Y_1 N_B_1 0.0012732f $X=0.1475 $Y=0.0675
.ends

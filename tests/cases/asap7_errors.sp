* Extracted inverters, each with one fault in its nets

.subckt case_no_net VSS VDD A Y
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 N_M1_d A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_case_no_net%Y vss Y N_M0_d N_M1_d PM_case_no_net%Y
.ends

.subckt PM_case_short_to_vss%Y vss 9 5 7
r1 9 5 0.154321
r2 9 7 0.268519
r3 5 vss 0.0308642
.ends

.subckt case_short_to_vss VSS VDD A Y
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 N_M1_d A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_case_short_to_vss%Y vss Y N_M0_d N_M1_d PM_case_short_to_vss%Y
.ends

.subckt PM_case_joined_ports%Y vss 9 5 7 4
r1 9 5 0.154321
r2 9 7 0.268519
r3 7 4 4.31401
.ends

.subckt case_joined_ports VSS VDD A Y
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 N_M1_d A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_case_joined_ports%Y vss Y N_M0_d N_M1_d A PM_case_joined_ports%Y
.ends

.subckt PM_case_device_in_net%Y vss 9 5 7
r1 9 5 0.154321
M9 9 7 vss vss nmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends

.subckt case_device_in_net VSS VDD A Y
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 N_M1_d A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_case_device_in_net%Y vss Y N_M0_d N_M1_d PM_case_device_in_net%Y
.ends

.subckt PM_case_inductor_in_net%Y vss 9 5 7
r1 9 5 0.154321
l1 9 7 1p
.ends

.subckt case_inductor_in_net VSS VDD A Y
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 N_M1_d A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_case_inductor_in_net%Y vss Y N_M0_d N_M1_d PM_case_inductor_in_net%Y
.ends

.subckt PM_case_port_count%Y vss 9 5 7
r1 9 5 0.154321
r2 9 7 0.268519
.ends

.subckt case_port_count VSS VDD A Y
M0 N_M0_d A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 N_M1_d A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_case_port_count%Y vss Y N_M0_d PM_case_port_count%Y
.ends

.subckt case_slvt_model VSS VDD A Y
M0 Y A VSS VSS nmos_slvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
.ends

* a capacitor of a net subcircuit without a value
.subckt PM_case_cap_no_value%Y vss 9 5 7
r1 9 5 0.154321
c1 7 vss
.ends
.subckt case_cap_no_value VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3
M1 Y A VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_case_cap_no_value%Y vss Y N_M0_d N_M1_d PM_case_cap_no_value%Y
.ends

GALE receiver fanout case: sg13g2_nor2_1 with B low, A falling, into an active load of inv_1
* The test puts in place of the loads line an inv_1 with multiplier m, its output loaded by a fanout of one or four
.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.param slew=0.1n cinv=3.734f
VVDD VDD 0 1.2
VVSS VSS 0 0
VA A 0 PWL(0 1.2 0.1n 1.2 {0.1n+slew/0.6} 0)
VB B 0 0
XDUT Y A B VDD VSS sg13g2_nor2_1
{{loads}}

.control
set num_threads=1
tran 1p 3n 0 2p
meas tran d1 trig v(A) val=0.6 fall=1 targ v(Y) val=0.6 rise=1
meas tran s1 trig v(Y) val=0.24 rise=1 targ v(Y) val=0.96 rise=1
echo "GALE $&d1 $&s1"
echo "GALE done"
quit
.endc
.end

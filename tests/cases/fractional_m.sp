GALE fractional multiplier case
.lib cornerMOSlv.lib mos_tt
.include {{netlist}}
.param slew=0.1n cinv=3.734f
VVDD VDD 0 1.2
VVSS VSS 0 0
VA A 0 PWL(0 0 0.1n 0 {0.1n+slew/0.6} 1.2)
XDUT Y A VDD VSS sg13g2_inv_1
{{loads}}

.control
set num_threads=1
tran 1p 3n 0 2p
meas tran d1 trig v(A) val=0.6 rise=1 targ v(Y) val=0.6 fall=1
echo "GALE $&d1"
echo "GALE done"
quit
.endc
.end

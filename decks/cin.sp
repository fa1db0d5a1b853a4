GALE pin capacitance {{cell}} {{pin}} {{corner}}
{{models}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} slew={{pin_slew}} t1=0.1n t2=3.1n {{levels}}

{{supplies}}
{{sources}}
XDUT {{ports}} {{cell}}
{{loadnet}}

.control
set num_threads=1
tran 1p 6.2n 0 {{charge_cap}}
meas tran qrise integ i(VP_{{pin}}) from=0.1n to=3.1n
meas tran qfall integ i(VP_{{pin}}) from=3.1n to=6.1n
echo "GALE $&qrise $&qfall"
echo "GALE done"
quit
.endc
.end

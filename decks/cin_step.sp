GALE pin capacitance by a step through a resistor {{cell}} {{pin}} {{corner}}
{{models}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} rstep={{rstep}}

{{supplies}}
VSTEP STEP 0 PWL(0 0 0.1n 0 0.101n {vdd} 3.1n {vdd} 3.101n 0)
RSTEP STEP {{pin}} {rstep}
XDUT {{ports}} {{cell}}
{{loadnet}}

.control
set num_threads=1
* The 1 ps edge needs a 1 ps cap, because at 10 ps the charge came out 0.5 % low.
tran 1p 6.1n 0 1p
meas tran qrise integ i(VSTEP) from=0.1n to=3.1n
meas tran qfall integ i(VSTEP) from=3.1n to=6.1n
echo "GALE $&qrise $&qfall"
echo "GALE done"
quit
.endc
.end

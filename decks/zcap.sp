GALE output capacitance {{cell}} {{output}} {{corner}}
{{models}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} slew={{pin_slew}} t1=0.1n t2=3.1n {{levels}}

{{supplies}}
{{sources}}
XDUT {{ports}} {{cell}}
* The driver is off, so the ramp on the output sees the output's own capacitance.
VZ {{output}} 0 PWL(0 0 {t1} 0 {t1+slew/{{ramp_share}}} {vdd} {t2} {vdd} {t2+slew/{{ramp_share}}} 0)

.control
set num_threads=1
tran 1p 6.2n 0 {{charge_cap}}
meas tran qrise integ i(VZ) from=0.1n to=3.1n
meas tran qfall integ i(VZ) from=3.1n to=6.1n
echo "GALE $&qrise $&qfall"
echo "GALE done"
quit
.endc
.end

GALE paths {{corner}}
{{models}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} slew={{slew}} t1={{t1}} {{levels}}

{{supplies}}
{{sources}}
{{instances}}
{{starts}}

.control
set num_threads=1
*VECTOR BEGIN
* path {{number}}: {{input}} {{edge}} to {{output}}
{{alter}}
reset
tran 10p {{tstop}} 0 {{tcap}}
meas tran d trig v({{input}}) val={{vin}} {{edge}}=1 targ v({{output}}) val={{vout}} cross=1
meas tran vend find v({{output}}) at={{tend}}
echo "GALE {{number}} $&d $&vend"
destroy all
*VECTOR END
echo "GALE done"
quit
.endc
.end

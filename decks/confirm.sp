GALE confirm {{cell}} {{corner}}
{{models}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} slew=0.1n t1=0.1n t2=3.1n cl={{cload}} {{levels}}

{{supplies}}
{{sources}}
XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 {cl}

.control
set num_threads=1
save {{saves}}
*VECTOR BEGIN
* vector {{vector}}: {{input}} switching, {{side}}
{{alter}}
reset
tran 10p 6.2n 0 10p
meas tran v0 find v({{output}}) at=0.1n
meas tran v1 find v({{output}}) at=3.1n
meas tran v2 find v({{output}}) at=6.1n
echo "GALE {{vector}} $&v0 $&v1 $&v2"
destroy all
*VECTOR END
echo "GALE done"
quit
.endc
.end

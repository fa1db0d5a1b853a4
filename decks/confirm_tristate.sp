GALE confirm three-state {{cell}} {{corner}}
{{models}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} slew=0.1n t1=0.1n t2=3.1n cl={{cload}} zic=0 vhold=0 rhold=1e12 {{levels}}

{{supplies}}
{{sources}}
XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 {cl}
* The hold source is cut off by 1e12 Ohm for enable edges and joined by 1 mOhm for disable edges.
RHOLD {{output}} HOLD {rhold}
VHOLD HOLD 0 {vhold}
.ic v({{output}})={zic}

.control
set num_threads=1
save {{saves}} i(VHOLD)
*VECTOR BEGIN
* vector {{vector}}: {{input}} {{kind}} with {{side}}
{{alter}}
alterparam zic = {{zic}}
alterparam vhold = {{vhold}}
alterparam rhold = {{rhold}}
reset
tran 10p 3.2n 0 10p
meas tran v0 find v({{output}}) at=0.1n
meas tran v1 find v({{output}}) at=3.1n
meas tran i0 find i(VHOLD) at=0.1n
meas tran i1 find i(VHOLD) at=3.1n
echo "GALE {{vector}} $&v0 $&v1 $&i0 $&i1"
destroy all
*VECTOR END
echo "GALE done"
quit
.endc
.end

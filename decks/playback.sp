GALE playback {{cell}} {{corner}} {{load}} load
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} slew=0.1n t1=0.1n t2=1 cl=10f mload=1 cinv={{cinv}} {{levels}}

VVDD VDD 0 {vdd}
VVSS VSS 0 0
{{sources}}
XDUT {{ports}} {{cell}}
{{loadnet}}

.control
set num_threads=1
save {{saves}}
*VECTOR BEGIN
* vector {{vector}}: {{input}} switching, {{side}}
{{alter}}
*POINT BEGIN
* point {{point}}: window and step cap from the training point beside it
let tstop = 1e-10 + {{ramp}} + {{window}}
set tstopv = $&tstop
alterparam slew = {{slew}}
alterparam cl = {{cl}}
alterparam mload = {{mload}}
alterparam lo_{{input}} = 0
alterparam hi_{{input}} = {{vdd}}
reset
tran 10p $tstopv 0 {{tcap}}
meas tran d1 trig v({{input}}) val={{vin_rise}} rise=1 targ v({{output}}) val={{vout_first}} {{first}}=1
meas tran t1 trig v({{output}}) val={{slew_first_from}} {{first}}=1 targ v({{output}}) val={{slew_first_to}} {{first}}=1
set d1v = $&d1
set t1v = $&t1
destroy all
alterparam lo_{{input}} = {{vdd}}
alterparam hi_{{input}} = 0
reset
tran 10p $tstopv 0 {{tcap}}
meas tran d2 trig v({{input}}) val={{vin_fall}} fall=1 targ v({{output}}) val={{vout_second}} {{second}}=1
meas tran t2 trig v({{output}}) val={{slew_second_from}} {{second}}=1 targ v({{output}}) val={{slew_second_to}} {{second}}=1
echo "GALE {{vector}} {{point}} $d1v $t1v $&d2 $&t2"
destroy all
*POINT END
*VECTOR END
echo "GALE done"
quit
.endc
.end

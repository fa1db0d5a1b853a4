GALE playback {{cell}} {{corner}} {{load}} load
{{models}}
.include {{netlist}}
.temp {{temp}}

{{supplies}}
{{sources}}
XDUT {{ports}} {{cell}}
{{loadnet}}

* STOP AT THE LAST CROSSING
.meas tran gale_low when v({{output}})={{slew_low}} cross=1
.meas tran gale_high when v({{output}})={{slew_high}} cross=1
* A slow input can finish a light output before its own 50 % point, so a reference ramp in step with
* the input holds the stop until three quarters of the ramp have passed.
VRAMP GALE_RAMP 0 PWL(0 0 1 0)
.meas tran gale_ramp when v(GALE_RAMP)=0.75 cross=1
.option autostop

.control
set num_threads=1
save {{saves}} v(GALE_RAMP)
*VECTOR BEGIN
* vector {{vector}}: {{input}} switching, {{side}}
{{side_levels}}
*POINT BEGIN
* point {{point}}: stop bound and step cap from the training point beside it
set h = {{ratio}}
let tend = {{t1}} + {{ramp}}
let tstop = tend + {{window}}
set tstopv = $&tstop
{{load_alter}}
alter @VP_{{input}}[pwl] = [ 0 0 {{t1}} 0 $&tend {{vdd}} ]
alter @VRAMP[pwl] = [ 0 0 {{t1}} 0 $&tend 1 ]
tran 10p $tstopv 0 {{tcap}}
meas tran d1 trig v({{input}}) val={{vin_rise}} rise=1 targ v({{output}}) val={{vout_first}} {{first}}=1
meas tran t1 trig v({{output}}) val={{slew_first_from}} {{first}}=1 targ v({{output}}) val={{slew_first_to}} {{first}}=1
set d1v = $&d1
set t1v = $&t1
destroy all
alter @VP_{{input}}[pwl] = [ 0 {{vdd}} {{t1}} {{vdd}} $&tend 0 ]
alter @VRAMP[pwl] = [ 0 0 {{t1}} 0 $&tend 1 ]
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

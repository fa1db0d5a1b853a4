GALE sweep {{cell}} {{corner}} {{load}} load
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} slew=0.1n t1=0.1n t2=2n cl=10f {{levels}}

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
foreach s {{slews}}
  set wprev = 1e-9
  foreach h {{ratios}}
    let ramp = $s / 0.6
    let t2v = 1e-10 + ramp + $wprev
    let tstop = t2v + ramp + $wprev
    let clv = $h * {{cap_per_ratio}}
    alterparam slew = $s
    alterparam cl = $&clv
    alterparam t2 = $&t2v
    reset
    tran 10p $&tstop 0 {{tmax}}
    meas tran d1 trig v({{input}}) val={{vin_rise}} rise=1 targ v({{output}}) val={{vout_first}} {{first}}=1
    meas tran t1 trig v({{output}}) val={{slew_first_from}} {{first}}=1 targ v({{output}}) val={{slew_first_to}} {{first}}=1
    meas tran d2 trig v({{input}}) val={{vin_fall}} fall=1 targ v({{output}}) val={{vout_second}} {{second}}=1
    meas tran t2 trig v({{output}}) val={{slew_second_from}} {{second}}=1 targ v({{output}}) val={{slew_second_to}} {{second}}=1
    echo "GALE {{vector}} $s $h $&d1 $&t1 $&d2 $&t2"
    let w = abs(d1)
    if abs(d2) > w
      let w = abs(d2)
    end
    if t1 > w
      let w = t1
    end
    if t2 > w
      let w = t2
    end
    let w = 6 * w
    set wprev = $&w
    destroy all
  end
end
*VECTOR END
echo "GALE done"
quit
.endc
.end

GALE enable sweep {{cell}} {{corner}} {{load}} load
.lib cornerMOSlv.lib {{section}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} slew=0.1n t1=0.1n t2=1 cl=10f mload=1 cinv={{cinv}} zic=0 {{levels}}

VVDD VDD 0 {vdd}
VVSS VSS 0 0
{{sources}}
XDUT {{ports}} {{cell}}
{{loadnet}}
* The output starts at the rail opposite to the one the enable edge drives it to.
.ic v({{output}})={zic}

.control
set num_threads=1
save {{saves}}
*VECTOR BEGIN
* vector {{vector}}: {{input}} falling enables {{output}} with {{side}}
{{alter}}
alterparam zic = {{zic}}
set tfirst = 1
foreach s {{slews}}
  set wprev = {{first_window}}
  set tprev = $tfirst
  set first = 1
  foreach h {{ratios}}
    let ramp = $s / 0.6
    let tcap = $tprev
    if $first = 1
      if ramp < tcap
        let tcap = ramp
      end
    end
    let tcap = tcap / {{step_divisor}}
    if tcap > {{tmax}}
      let tcap = {{tmax}}
    end
    if tcap < {{tmin}}
      let tcap = {{tmin}}
    end
    let tstop = 1e-10 + ramp + $wprev
    let clv = $h * {{cap_per_ratio}}
    let mv = $h * {{m_per_ratio}}
    alterparam slew = $s
    alterparam cl = $&clv
    alterparam mload = $&mv
    reset
    tran 10p $&tstop 0 $&tcap
    meas tran d1 trig v({{input}}) val={{vin}} fall=1 targ v({{output}}) val={{vout}} {{edge}}=1
    meas tran t1 trig v({{output}}) val={{slew_from}} {{edge}}=1 targ v({{output}}) val={{slew_to}} {{edge}}=1
    echo "GALE {{vector}} $s $h $&d1 $&t1"
    let w = abs(d1)
    if t1 > w
      let w = t1
    end
    let w = 6 * w
    set wprev = $&w
    set tprev = $&t1
    if $first = 1
      set tfirst = $&t1
      set first = 0
    end
    destroy all
  end
end
*VECTOR END
echo "GALE done"
quit
.endc
.end

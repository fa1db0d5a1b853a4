GALE sweep {{cell}} {{corner}} {{load}} load
{{models}}
.include {{netlist}}
.temp {{temp}}

{{supplies}}
{{sources}}
XDUT {{ports}} {{cell}}
{{loadnet}}

* STOP AT THE LAST CROSSING
* Each transient ends once the output has passed both slew thresholds, so its stop time is only a bound.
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
set tfirst = 1
set wfirst = {{first_window}}
foreach s {{slews}}
  set wprev = $wfirst
  set tprev = $tfirst
  set first = 1
  foreach h {{ratios}}
    let ramp = $s / {{ramp_share}}
    let tend = {{t1}} + ramp
    let tcap = $tprev
    if $first = 1
      if ramp < tcap
        let tcap = ramp
      end
    end
    let tcap = tcap / {{step_divisor}}{{ramp_limit}}
    if tcap > {{tmax}}
      let tcap = {{tmax}}
    end
    if tcap < {{tmin}}
      let tcap = {{tmin}}
    end
    let tstop = tend + {{bound}} * $wprev
    set tstopv = $&tstop
    set tcapv = $&tcap
{{load_alter}}
    * Each edge runs from its own operating point, so no internal node keeps charge from the edge
    * before (xnor2_1 net4 floats between two off transistors and would remember it). A point whose
    * output edge asks for a cap under half the one it ran with runs once more with that cap.
    * A transient that stops before its output edge ends ("timestep too small") runs once more with a
    * cap five times finer, and is measured only then.
    set again = 1
    set tries = 0
    while $again = 1
      set ended = 1
      alter @VP_{{input}}[pwl] = [ 0 0 {{t1}} 0 $&tend {{vdd}} ]
      alter @VRAMP[pwl] = [ 0 0 {{t1}} 0 $&tend 1 ]
      tran 10p $tstopv 0 $tcapv
      let lastv = v({{output}})[length(v({{output}})) - 1]
      if lastv {{first_short}} {{slew_first_to}}
        set ended = 0
      end
      if $ended = 1 or $tries = 1
        meas tran d1 trig v({{input}}) val={{vin_rise}} rise=1 targ v({{output}}) val={{vout_first}} {{first}}=1
        meas tran t1 trig v({{output}}) val={{slew_first_from}} {{first}}=1 targ v({{output}}) val={{slew_first_to}} {{first}}=1
        set d1v = $&d1
        set t1v = $&t1
      end
      destroy all
      alter @VP_{{input}}[pwl] = [ 0 {{vdd}} {{t1}} {{vdd}} $&tend 0 ]
      alter @VRAMP[pwl] = [ 0 0 {{t1}} 0 $&tend 1 ]
      tran 10p $tstopv 0 $tcapv
      let lastv = v({{output}})[length(v({{output}})) - 1]
      if lastv {{second_short}} {{slew_second_to}}
        set ended = 0
      end
      if $ended = 1 or $tries = 1
        meas tran d2 trig v({{input}}) val={{vin_fall}} fall=1 targ v({{output}}) val={{vout_second}} {{second}}=1
        meas tran t2 trig v({{output}}) val={{slew_second_from}} {{second}}=1 targ v({{output}}) val={{slew_second_to}} {{second}}=1
        set d2v = $&d2
        set t2v = $&t2
      end
      destroy all
      set again = 0
      if $ended = 0
        if $tries = 0
          echo "GALE retry {{vector}} $s $h"
          let need = $tcapv / 5
          set tcapv = $&need
          set again = 1
        end
      else
        let need = $t1v
        if $t2v < need
          let need = $t2v
        end
        let need = need / {{step_divisor}}
        if need < {{tmin}}
          let need = {{tmin}}
        end
        if $tries = 0
          if need < $tcapv / 2
            set tcapv = $&need
            set again = 1
          end
        end
      end
      set tries = 1
    end
    echo "GALE {{vector}} $s $h $d1v $t1v $d2v $t2v"
    let w = abs($d1v)
    if abs($d2v) > w
      let w = abs($d2v)
    end
    if $t1v > w
      let w = $t1v
    end
    if $t2v > w
      let w = $t2v
    end
    set wprev = $&w
    let tp = $t1v
    if $t2v < tp
      let tp = $t2v
    end
    set tprev = $&tp
    if $first = 1
      set tfirst = $&tp
      set wfirst = $&w
      set first = 0
    end
  end
end
*VECTOR END
echo "GALE done"
quit
.endc
.end

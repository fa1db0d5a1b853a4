GALE enable sweep {{cell}} {{corner}} {{load}} load
{{models}}
.include {{netlist}}
.temp {{temp}}

{{supplies}}
{{sources}}
XDUT {{ports}} {{cell}}
{{loadnet}}
* The output starts at the rail opposite to the one the enable edge drives it to. alter reaches this
* source, where it can't reach a .ic, and the source sets the operating point while the output floats.
* 10 MOhm holds the level against the off driver's leakage and draws under 0.2 uA once it drives.
VSTART ZSTART 0 0
RSTART {{output}} ZSTART {{start_resistor}}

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
* vector {{vector}}: {{input}} falling enables {{output}} with {{side}}
{{side_levels}}
alter @VSTART[dc] = {{zic}}
set tfirst = {{first_slew}}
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
{{load_alter}}
    set tcapv = $&tcap
    * A point whose output edge asks for a cap under half the one it ran with runs once more with that cap.
    set again = 1
    set tries = 0
    while $again = 1
      alter @VP_{{input}}[pwl] = [ 0 {{vdd}} {{t1}} {{vdd}} $&tend 0 ]
      alter @VRAMP[pwl] = [ 0 0 {{t1}} 0 $&tend 1 ]
      tran 10p $&tstop 0 $tcapv
      meas tran d1 trig v({{input}}) val={{vin}} fall=1 targ v({{output}}) val={{vout}} {{edge}}=1
      meas tran t1 trig v({{output}}) val={{slew_from}} {{edge}}=1 targ v({{output}}) val={{slew_to}} {{edge}}=1
      set d1v = $&d1
      set t1v = $&t1
      destroy all
      let need = $t1v / {{step_divisor}}
      if need < {{tmin}}
        let need = {{tmin}}
      end
      set again = 0
      if $tries = 0
        if need < $tcapv / 2
          set tcapv = $&need
          set again = 1
        end
      end
      set tries = 1
    end
    echo "GALE {{vector}} $s $h $d1v $t1v"
    let w = abs($d1v)
    if $t1v > w
      let w = $t1v
    end
    set wprev = $&w
    set tprev = $t1v
    if $first = 1
      set tfirst = $t1v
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

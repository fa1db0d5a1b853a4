GALE disable delay {{cell}} {{corner}}
{{models}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} slew=0.1n t1=0.1n t2=1 vhold=0 {{levels}}

{{supplies}}
{{sources}}
XDUT {{ports}} {{cell}}
* The output is held 5 % of the swing from the opposite rail, as another driver of the bus would hold it,
* so the driver feeds the hold source until the disable edge turns it off. No load or pull resistor sets
* the delay.
VHOLD {{output}} 0 {vhold}

.control
set num_threads=1
save {{saves}} i(VHOLD)
*VECTOR BEGIN
* vector {{vector}}: {{input}} rising disables {{output}} with {{side}}
{{alter}}
alterparam vhold = {{vhold}}
foreach s {{slews}}
  let ramp = $s / {{ramp_share}}
  let tstop = 1e-10 + ramp + 2e-9
  let tcap = ramp / {{step_divisor}}
  if tcap > {{tmax}}
    let tcap = {{tmax}}
  end
  if tcap < {{tmin}}
    let tcap = {{tmin}}
  end
  alterparam slew = $s
  reset
  tran 1p $&tstop 0 $&tcap
  meas tran i0 find i(VHOLD) at=0.1n
  meas tran tin when v({{input}})={{vin}} rise=1
  * The hold current rings back above the share after its first crossing, so the last crossing is taken.
  let ith = {{current_share}} * i0
  let ifrom = {{from_share}} * i0
  let ito = {{to_share}} * i0
  meas tran toff when i(VHOLD)=$&ith td=0.1n cross=last
  meas tran tfrom when i(VHOLD)=$&ifrom td=0.1n cross=last
  meas tran tto when i(VHOLD)=$&ito td=0.1n cross=last
  let d1 = toff - tin
  let t1 = tto - tfrom
  echo "GALE {{vector}} $s $&i0 $&d1 $&t1"
  destroy all
end
*VECTOR END
echo "GALE done"
quit
.endc
.end

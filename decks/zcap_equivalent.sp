GALE equivalent output capacitance {{cell}} {{output}} {{corner}}
{{models}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} slew={{pin_slew}} t1=0.1n t2={{equivalent_t2}} {{levels}}

{{supplies}}
* An inverting driver ({{driver}}) drives the three-state output of the cell under test, whose driver is off.
VDRIVE DIN 0 PWL(0 {vdd} {t1} {vdd} {t1+slew/{{ramp_share}}} 0 {t2} 0 {t2+slew/{{ramp_share}}} {vdd})
{{driver_sides}}
{{driver_pin}}
{{sources}}
XDUT {{ports}} {{cell}}
* The same driver on a plain capacitor, for the capacitor that gives it the same delays.
{{driver_ref}}
CREF REF 0 1f

.control
set num_threads=1
tran 1p {{equivalent_stop}} 0 {{equivalent_cap}}
meas tran drise trig v(DIN) val={{vin_fall}} fall=1 targ v({{output}}) val={{vout_rise}} rise=1
meas tran dfall trig v(DIN) val={{vin_rise}} rise=1 targ v({{output}}) val={{vout_fall}} fall=1
echo "GALE 0 0 $&drise $&dfall"
destroy all
foreach c {{caps}}
  alter @CREF[capacitance] = $c
  tran 1p {{equivalent_stop}} 0 {{equivalent_cap}}
  meas tran drise trig v(DIN) val={{vin_fall}} fall=1 targ v(REF) val={{vout_rise}} rise=1
  meas tran dfall trig v(DIN) val={{vin_rise}} rise=1 targ v(REF) val={{vout_fall}} fall=1
  echo "GALE 1 $c $&drise $&dfall"
  destroy all
end
echo "GALE done"
quit
.endc
.end
